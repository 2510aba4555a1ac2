# 03_gates.test -- level 1, no simulator: every gate of the grader, just
# inside and just past its limit, on each side it has.  Synthetic inputs go
# through the library's own procedures; where a procedure runs a tool
# (ngspice, Magic, KLayout, netgen, Icarus, OpenSTA, Yosys) the tool's run
# is replaced for the test by one that writes what the tool would write, so
# the comparison that decides is the library's, not the test's.  A lab's
# offline procedure is replaced by one that returns the value it is given:
# the test is of the gate, not of the procedure.
#
# The exact limit, as the simulator logs it, must pass (row-exact-logged,
# mc-yield-exact): scaled to the row's unit it comes out a hair past
# (mice::util::meets allows one part in 10^9).
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval gate {}

# The lab's offline procedures, each replaced by one that returns the value
# the measures carry under __v (SI units, as a procedure returns them).
proc gate::measure_stubs {lab} {
    set ns [dict get $lab ns]
    set out {}
    foreach r [dict get $lab rows] {
        set m ${ns}::[dict get $r measure]
        if {$m ni $out} { lappend out $m {M} {dict get $M __v} }
    }
    return $out
}

set labs {}
foreach n [mice::lab::list_labs] { dict set labs $n [mice::lab::load $n] }

# ---- table rows: mice::grade::evaluate -------------------------------------------------

# Evaluate ROW of LAB in VIEW at every point it is graded at, its offline
# procedure returning [apply VALUE limit scale] there.  Returns the report
# rows of ROW and the number of points expected.
proc gate::eval_row {lab row view value} {
    set scale [mice::util::unit_scale [dict get $row unit]]
    set points [mice::lab::sim_points $lab full]
    set results {}
    set want 0
    dict for {key p} $points {
        set lim [mice::lab::limit_at $row [dict get $p process]]
        if {$lim eq ""} { set lim 1 }
        dict set results $view/$key [dict create status ok measures [dict create __v [apply $value $lim $scale]]]
    }
    foreach p [mice::lab::row_points $lab $row] {
        if {[mice::lab::limit_at $row [dict get $p process]] ne ""} { incr want }
    }
    set got [with_stubs [measure_stubs $lab] {
        mice::grade::evaluate $lab $results $points $view
    }]
    list [lmap r $got {expr {[dict get $r id] eq [dict get $row id] ? $r : [continue]}}] $want
}

# Every row of every lab in every view it is graded on, at every point:
# the report rows that do not come out as EXPECT ("pass" or "fail"), as
# text, and how many were checked.
proc gate::all_rows {value_max value_min expect} {
    set bad {}
    set checked 0
    dict for {n lab} $::labs {
        set views [expr {[mice::lab::get $lab layout 0] ? {schematic extracted} : {schematic}}]
        foreach row [dict get $lab rows] {
            set value [expr {[dict get $row bound] eq "max" ? $value_max : $value_min}]
            if {$value eq ""} continue
            foreach view $views {
                if {$view ni [dict get $row views]} continue
                lassign [eval_row $lab $row $view $value] got want
                if {[llength $got] != $want} { lappend bad "lab $n [dict get $row id] $view: [llength $got] points graded, $want expected" }
                foreach r $got {
                    incr checked
                    set where "lab $n [dict get $row id] $view [dict get $r process] [dict get $r temp_c] C"
                    set m [dict get $r measured]
                    if {$m eq ""} { lappend bad "$where: nothing measured ([dict get $r note])"; continue }
                    set ok [expr {$expect eq "pass"}]
                    if {[dict get $r pass] != $ok} { lappend bad "$where: $m [dict get $r unit] against [dict get $r bound] [dict get $r limit]: pass [dict get $r pass]" }
                    if {[dict get $r marks] != ($ok ? [dict get $row marks] : 0) || [dict get $r marks_max] != [dict get $row marks]} {
                        lappend bad "$where: marks [dict get $r marks] of [dict get $r marks_max]"
                    }
                }
            }
        }
    }
    list $bad $checked
}

# The number of (row, view, point) the table grades: what all_rows must check.
set row_points 0
dict for {n lab} $labs {
    set views [expr {[mice::lab::get $lab layout 0] ? {schematic extracted} : {schematic}}]
    foreach row [dict get $lab rows] {
        foreach view $views {
            if {$view ni [dict get $row views]} continue
            foreach p [mice::lab::row_points $lab $row] { if {[mice::lab::limit_at $row [dict get $p process]] ne ""} { incr row_points } }
        }
    }
}

test row-inside {every row of every lab, at every point and in every view it is graded: 0.1 % inside its limit passes with its marks} -body {
    gate::all_rows {{l s} {expr {$l * (1 - 1e-3) * $s}}} {{l s} {expr {$l * (1 + 1e-3) * $s}}} pass
} -result [list {} $row_points]

test row-past {every row, every point, every view: 0.1 % past its limit fails with no marks} -body {
    gate::all_rows {{l s} {expr {$l * (1 + 1e-3) * $s}}} {{l s} {expr {$l * (1 - 1e-3) * $s}}} fail
} -result [list {} $row_points]

test row-wrong-unit {a value inside the limit in the row's unit but read in a unit 1000 times too small fails: x1000 on a max row, /1000 on a min row} -body {
    gate::all_rows {{l s} {expr {$l * (1 - 1e-3) * $s * 1e3}}} {{l s} {expr {$l * (1 + 1e-3) * $s / 1e3}}} fail
} -result [list {} $row_points]

# A row with no value (the run not done, aborted by an online constraint,
# failed, or its procedure unable to form a figure) earns nothing.
test row-no-value {a row whose run did not finish or whose procedure gives no number fails with no marks, the reason in its note} -body {
    set lab [dict get $labs 2]
    set points [mice::lab::sim_points $lab short]
    set key [lindex [dict keys $points] 0]
    set pt [dict create $key [dict get $points $key]]
    set out {}
    foreach res [list {status notrun message "no extracted view"} {status aborted abort first_equalise} \
                      {status error message "timestep too small"} {status ok measures {__v missing}} {status ok measures {}}] {
        set got [with_stubs [gate::measure_stubs $lab] {
            mice::grade::evaluate $lab [dict create schematic/$key $res] $pt schematic
        }]
        foreach r $got { lappend out [list [dict get $r pass] [dict get $r marks] [expr {[dict get $r note] ne ""}]] }
    }
    lsort -unique $out
} -result {{0 0 1}}

# The exact limit passes a <= or >= gate.  Here the SI value divides back to
# the limit exactly, so the gate itself sees its limit.
test row-exact-inclusive {a value that is the limit itself passes a max row and a min row} -body {
    set bad {}
    set n 0
    dict for {k lab} $labs {
        foreach row [dict get $lab rows] {
            set scale [mice::util::unit_scale [dict get $row unit]]
            lassign [gate::eval_row $lab $row schematic {{l s} {expr {$l * $s}}}] got
            foreach r $got {
                if {[dict get $r limit] * $scale / $scale != [dict get $r limit]} continue
                incr n
                if {![dict get $r pass]} { lappend bad "lab $k [dict get $row id] [dict get $r process]: [dict get $r measured] against [dict get $r limit]" }
            }
        }
    }
    list [expr {$n > 50}] $bad
} -result {1 {}}

# The exact limit as ngspice logs it: the SI number the limit names
# (500 ps: 5e-10).  evaluate divides it by the unit's scale and compares
# the quotient, which can land one rounding past the limit.
proc gate::si {limit scale} {
    if {$scale == 1} { return [expr {double($limit)}] }
    expr {double("${limit}e[expr {int(round(log10($scale)))}]")}
}
test row-exact-logged {the exact limit as the simulator logs it (e.g. 5e-10 s for 500 ps) passes every row at every point} -body {
    set bad {}
    dict for {k lab} $labs {
        foreach row [dict get $lab rows] {
            lassign [gate::eval_row $lab $row schematic {{l s} {gate::si $l $s}}] got
            foreach r $got {
                if {![dict get $r pass]} { lappend bad "lab $k [dict get $row id] [dict get $r process] [dict get $r temp_c] C: [dict get $r measured] [dict get $r unit] against [dict get $r limit]" }
            }
        }
    }
    lsort -unique [lmap b $bad {regsub { -?\d+ C:} $b ":"}]
} -result {}

# ---- layout checks: Magic DRC, KLayout DRC, LVS, course rules ---------------------------------
# The tools' runs are replaced by runs that write the tool's output; the
# physical procedures read it and decide, then the grade marks it.  The
# *_impl procedures are called: the public ones go through the test
# suite's shared tool cache (MICE_SIM_CACHE), which must not keep these.

set lay [scratch layout]
file delete -force $lay
file mkdir $lay
mice::util::spit [file join $lay inv.mag] "magic\ntech sky130A\n<< end >>\n"

# Magic's DRC result with N errors.
proc gate::magic_drc {n} {
    with_stubs [list mice::physical::magic {dir name script} [string map [list @N@ $n] {
        mice::util::spit [file join $dir $name.log] ""
        set first [expr {@N@ ? {{met1.2 1.000 2.000}} : {}}]
        set by [expr {@N@ ? {met1.2 @N@} : {}}]
        dict create status ok code 0 log [file join $dir $name.log] \
            result [dict create done 1 cells inv layers 3 errors @N@ by_rule $by first $first gds_done 1]
    }]] {
        mice::physical::drc_impl [scratch phys drc$n] $::lay inv
    }
}

test drc-magic {Magic drc(full): 0 errors passes, 1 error fails} -body {
    set a [gate::magic_drc 0]; set b [gate::magic_drc 1]
    list [dict get $a pass] [dict get $a errors] [dict get $b pass] [dict get $b errors]
} -result {1 0 0 1}

# KLayout's report with N items.
proc gate::klayout_drc {n} {
    set gds [scratch phys inv.gds]
    mice::util::spit $gds "GDS"
    with_stubs [list mice::physical::run {dir seconds cmd log} [string map [list @N@ $n] {
        regexp {report=(\S+)} $cmd -> rep
        set items [string repeat "<item><category>'m1.2'</category><cell>inv</cell></item>\n" @N@]
        mice::util::spit $rep "<?xml version=\"1.0\"?>\n<report-database><items>\n$items</items></report-database>\n"
        mice::util::spit $log ""
        dict create status ok code 0
    }]] {
        mice::physical::klayout_drc_impl [scratch phys kl$n] $gds inv
    }
}

test drc-klayout {KLayout sky130A_mr.drc: 0 errors passes, 1 error fails} -body {
    set a [gate::klayout_drc 0]; set b [gate::klayout_drc 1]
    list [dict get $a pass] [dict get $a errors] [dict get $b pass] [dict get $b errors]
} -result {1 0 0 1}

# LVS of a synthetic inverter.  FAULT: good, nomatch, property, pin, blackbox.
proc gate::lvs {fault} {
    set dir [scratch phys lvs_$fault]
    file mkdir $dir
    set sub [expr {$fault eq "pin" ? ".subckt inv A Y VDD VSS EXTRA" : ".subckt inv A Y VDD VSS"}]
    set body "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\nX1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35\n"
    if {$fault eq "blackbox"} { append body "X2 A Y mystery_cell\n" }
    mice::util::spit [file join $dir lay.spice] "$sub\n$body.ends\n"
    mice::util::spit [file join $dir sch.spice] ".subckt inv A Y VDD VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\nX1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35\n.ends\n"
    set ::gate::fault $fault
    with_stubs {mice::physical::run {dir seconds cmd log} {
        set f $::gate::fault
        set rep [lindex $cmd 6]
        set match [expr {$f eq "nomatch" ? "Netlists do not match." : "Circuits match uniquely."}]
        if {"-json" in $cmd} {
            # run 1: the kit's setup, sizes compared
            set props [expr {$f eq "property" ? {{"name": "w", "circuit1": 1, "circuit2": 2}} : ""}]
            set t ""
            if {$f eq "property"} { append t "sky130_fd_pr__nfet_01v8_lvt:0 vs. X0:\n w circuit1: 1   circuit2: 2\nProperty errors were found.\n" }
            mice::util::spit $rep "${t}Final result: $match\n"
            mice::util::spit [file rootname $rep].json "\[{\"name\": \[\"inv\", \"inv\"\], \"properties\": \[$props\]}\]"
        } else {
            # run 2: topology and pins
            set top [expr {$f eq "nomatch" ? "Netlists do not match." : "Netlists match uniquely."}]
            mice::util::spit $rep "Subcircuit summary:\nCircuit 1: inv |Circuit 2: inv\n$top\nSubcircuit pins:\nA |A\nY |Y\nVDD |VDD\nVSS |VSS\nFinal result: $match\n"
        }
        mice::util::spit $log ""
        dict create status ok code 0
    }} {
        mice::physical::lvs_impl $dir [file join $dir lay.spice] [file join $dir sch.spice] inv {A Y VDD VSS}
    }
}

test lvs-gate {LVS: a unique match with no property, pin or black-box error passes; no match, one property error, one pin error, one black box each fail} -body {
    lmap f {good nomatch property pin blackbox} {
        set l [gate::lvs $f]
        list $f [dict get $l pass] [dict get $l match] [dict get $l property_errors] [llength [dict get $l pin_errors]] [llength [dict get $l blackbox]]
    }
} -result {{good 1 1 0 0 0} {nomatch 0 0 0 0 0} {property 0 1 1 0 0} {pin 0 1 0 1 0} {blackbox 0 1 0 0 1}}

# The course rules on a synthetic extraction: one nfet at (1, 1) um, in a
# p+ tap ring of four bars (closed) or three (open); KIT adds a kit cell.
proc gate::rules {ring {kit 0}} {
    set ::gate::ring $ring
    set ::gate::kit $kit
    with_stubs {mice::physical::magic {dir name script} {
        mice::util::spit [file join $dir inv.ext] "tech sky130A\ndevice msubckt sky130_fd_pr__nfet_01v8_lvt 100 100 101 101 l=15 w=42 \"VSS\"\n"
        set bars {{0 0 300 20} {0 280 300 300} {0 0 20 300} {280 0 300 300}}
        if {$::gate::ring eq "open"} { set bars [lrange $bars 0 2] }
        set mag "magic\ntech sky130A\n<< psubdiff >>\n"
        foreach b $bars { append mag "rect $b\n" }
        mice::util::spit [file join $dir mice_flat.mag] "$mag<< end >>\n"
        mice::util::spit [file join $dir $name.log] ""
        set cells [list [list inv default]]
        if {$::gate::kit} { lappend cells [list sky130_fd_sc_hd__inv_1 default] }
        dict create status ok code 0 log [file join $dir $name.log] result [dict create done 1 cells $cells extracted 1 flat 1]
    }} {
        mice::physical::rules_impl [scratch phys rules_${ring}_$kit] $::lay inv
    }
}

test rules-gate {the course rules: a device in its closed guard ring passes (0 violations); an open ring, or a kit cell, is 1 violation and fails} -body {
    lmap {r k} {closed 0 open 0 closed 1} {
        set d [gate::rules $r $k]
        list [dict get $d pass] [llength [dict get $d violations]] [lindex [dict get $d violations] 0 0]
    }
} -result {{1 0 {}} {0 1 guard_ring} {0 1 forbidden_cell}}

# The grade's reading of the four: check_all replaced by one that returns
# the physical procedures' own results above.
set sub [scratch sub]
file mkdir [file join $sub layout]
set lab1 [dict get $labs 1]
mice::util::spit [file join $sub layout [mice::lab::get $lab1 cell].mag] "magic\n"
set phys_ok [dict create drc [gate::magic_drc 0] klayout [gate::klayout_drc 0] lvs [gate::lvs good] \
    rules [gate::rules closed] extract [dict create pass 0 pex_c "" pex_rc "" devices 0 message "not extracted here"]]
proc gate::grade_physical {p} {
    set ::gate::p $p
    with_stubs {mice::physical::check_all {args} { return $::gate::p }} {
        lindex [mice::grade::physical $::lab1 $::sub "" [scratch gradephys]] 0
    }
}
proc gate::marks_of {checks} { lmap c {drc lvs rules} {list $c [dict get $checks $c pass] [dict get $checks $c marks]} }
set cm [mice::grade::check_marks $lab1]

test grade-physical-clean {the grade of a layout with 0 DRC errors (Magic and KLayout), a clean LVS and 0 rule violations gives each check its marks} -body {
    gate::marks_of [gate::grade_physical $phys_ok]
} -result [list [list drc 1 [dict get $cm drc]] [list lvs 1 [dict get $cm lvs]] [list rules 1 [dict get $cm rules]]]

test grade-physical-faults {one Magic DRC error, one KLayout error, each LVS fault, one rule violation: the check fails with no marks, the others keep theirs} -body {
    set out {}
    foreach {what key val} [list \
        magic drc [gate::magic_drc 1] klayout klayout [gate::klayout_drc 1] \
        nomatch lvs [gate::lvs nomatch] property lvs [gate::lvs property] pin lvs [gate::lvs pin] blackbox lvs [gate::lvs blackbox] \
        ring rules [gate::rules open]] {
        lappend out $what [gate::marks_of [gate::grade_physical [dict replace $phys_ok $key $val]]]
    }
    set out
} -result [list \
    magic [list {drc 0 0} [list lvs 1 [dict get $cm lvs]] [list rules 1 [dict get $cm rules]]] \
    klayout [list {drc 0 0} [list lvs 1 [dict get $cm lvs]] [list rules 1 [dict get $cm rules]]] \
    nomatch [list [list drc 1 [dict get $cm drc]] {lvs 0 0} [list rules 1 [dict get $cm rules]]] \
    property [list [list drc 1 [dict get $cm drc]] {lvs 0 0} [list rules 1 [dict get $cm rules]]] \
    pin [list [list drc 1 [dict get $cm drc]] {lvs 0 0} [list rules 1 [dict get $cm rules]]] \
    blackbox [list [list drc 1 [dict get $cm drc]] {lvs 0 0} [list rules 1 [dict get $cm rules]]] \
    ring [list [list drc 1 [dict get $cm drc]] [list lvs 1 [dict get $cm lvs]] {rules 0 0}]]

# ---- extraction: the per-net capacitance guard and the extracted runs ------------------------

# A net A whose only capacitance in the R+C netlist is a coupling of G fF
# to B (nothing to VSS the correction could take), against a C-only
# extraction where A has C fF: the guard accepts |G - C| within 2 % of C
# (or 0.05 fF).
proc gate::undouble {g c} {
    set prc [scratch pex.rc.spice]
    set pc [scratch pex.c.spice]
    mice::util::spit $prc [format ".subckt x A B VSS\nC1 A B %.9gf\n.ends\n" $g]
    mice::util::spit $pc [format ".subckt x A B VSS\nC1 A VSS %.9gf\nC2 B VSS %.9gf\n.ends\n" $c $g]
    expr {[mice::physical::undouble_coupling $prc $pc] eq ""}
}

test pex-net-2pct {the R+C netlist's net capacitance above the C-only one, with nothing to VSS to take the correction: 1.99 % above is accepted, 2.01 % is rejected} -body {
    list [gate::undouble 10.199 10] [gate::undouble 10.201 10] [gate::undouble 10 [expr {10 / 1.0199}]] [gate::undouble 10 [expr {10 / 1.0201}]]
} -result {1 0 1 0}

# Below the C-only figure the correction always makes it up (a capacitor
# to VSS is added at the net's name), so the guard is never reached there.
test pex-net-low {an R+C net below the C-only one is corrected and accepted, however far below} -body {
    list [gate::undouble [expr {10 * (1 - 0.0201)}] 10] [gate::undouble 5 10]
} -result {1 1}

test pex-net-floor {a small net: within 0.05 fF is accepted, just past is rejected} -body {
    list [gate::undouble 1.0499 1.0] [gate::undouble 1.0501 1.0]
} -result {1 0}

test pex-runs {the extraction check passes when every extracted run finished, fails when one did not; a failed extraction stays failed} -body {
    set pex [dict create pass 1 marks 0 marks_max 1 summary s details ""]
    set ok [dict create schematic/tt_27C_1p2V {status ok} extracted/tt_27C_1p2V {status ok} extracted/ss_85C_1p2V {status ok}]
    set a [mice::grade::pex_check $lab1 $pex $ok]
    set b [mice::grade::pex_check $lab1 $pex [dict replace $ok extracted/ss_85C_1p2V {status error}]]
    set c [mice::grade::pex_check $lab1 $pex [dict replace $ok schematic/tt_27C_1p2V {status error}]]
    set d [mice::grade::pex_check $lab1 [dict replace $pex pass 0] $ok]
    lmap x [list $a $b $c $d] {list [dict get $x pass] [dict get $x marks]}
} -result {{1 1} {0 0} {1 1} {0 0}}

# ---- Monte Carlo: the yield gate and the figures ------------------------------------------------

# SAMPLES for seeds FIRST.. of N, value [apply V limit scale] for each, BAD
# of them [apply W ...] instead.
proc gate::mc_stats {lab id n nbad good bad {skip 0}} {
    set spec [mice::mc::spec $lab]
    set row [lindex [lmap r [dict get $lab rows] {expr {[dict get $r id] eq $id ? $r : [continue]}}] 0]
    set lim [mice::lab::limit_at $row [dict get $spec process]]
    set scale [mice::util::unit_scale [dict get $row unit]]
    set first [dict get $spec first]
    set samples {}
    for {set s $first} {$s < $first + $n - $skip} {incr s} {
        set f [expr {$s - $first < $nbad ? $bad : $good}]
        dict set samples $s [dict create __v [apply $f $lim $scale]]
    }
    with_stubs [gate::measure_stubs $lab] {
        set st [mice::mc::row_stats $lab $spec $id $samples $first $n]
    }
    set res [dict create spec $spec seeds [list $first [expr {$first + $n - 1}]] n $n point [mice::mc::point $spec] \
        stats [dict create $id $st] figures {}]
    set c [dict get [mice::mc::checks $res] mc_$id]
    list [dict get $st ok] [dict get $st n] [dict get $st pass] [dict get $c pass] [dict get $c marks]
}

proc gate::inside {bound} { expr {$bound eq "max" ? {{l s} {expr {$l * (1 - 1e-3) * $s}}} : {{l s} {expr {$l * (1 + 1e-3) * $s}}}} }
proc gate::past {bound} { expr {$bound eq "max" ? {{l s} {expr {$l * (1 + 1e-3) * $s}}} : {{l s} {expr {$l * (1 - 1e-3) * $s}}}} }

test mc-yield {every Monte Carlo row of every lab: 30/30 samples inside the limit meet yield 100 with the mark; 29/30 (one just past, or one not simulated) do not} -body {
    set out {}
    dict for {n lab} $labs {
        if {[mice::lab::get $lab mc] eq ""} continue
        set spec [mice::mc::spec $lab]
        foreach id [dict get $spec rows] {
            set b [lindex [lmap r [dict get $lab rows] {expr {[dict get $r id] eq $id ? [dict get $r bound] : [continue]}}] 0]
            set N [dict get $spec n]
            lappend out "$n $id" [gate::mc_stats $lab $id $N 0 [gate::inside $b] {}] \
                [gate::mc_stats $lab $id $N 1 [gate::inside $b] [gate::past $b]] \
                [gate::mc_stats $lab $id $N 0 [gate::inside $b] {} 1]
        }
    }
    set out
} -result {{4 v_sense} {30 30 1 1 1} {29 30 0 0 0} {29 30 0 0 0} {4 t_mux} {30 30 1 1 1} {29 30 0 0 0} {29 30 0 0 0} {6 t_resolve} {30 30 1 1 1} {29 30 0 0 0} {29 30 0 0 0} {6 v_read} {30 30 1 1 1} {29 30 0 0 0} {29 30 0 0 0} {6 memory} {30 30 1 1 1} {29 30 0 0 0} {29 30 0 0 0}}

test mc-yield-exact {30 samples exactly at the limit (as logged: 5e-10 s for 500 ps) meet yield 100} -body {
    set out {}
    dict for {n lab} $labs {
        if {[mice::lab::get $lab mc] eq ""} continue
        foreach id [dict get [mice::mc::spec $lab] rows] {
            set r [gate::mc_stats $lab $id 30 0 {{l s} {gate::si $l $s}} {}]
            if {[lindex $r 2] != 1} { lappend out "$n $id: $r" }
        }
    }
    set out
} -result {}

# Lab 6's figures (its def's own), over samples whose offsets give the
# figure just inside or just past its limit.
set lab6 [dict get $labs 6]
set spec6 [mice::mc::spec $lab6]
proc gate::figure {lab f xs} {
    set samples {}
    set s 0
    foreach x $xs { dict set samples [incr s] [dict create __v [expr {$x * 1e-3}]] }
    set ns [dict get $lab ns]
    with_stubs [list ${ns}::[dict get $f measure] {M} {dict get $M __v}] {
        mice::mc::figure $lab $f $samples 1 [llength $xs]
    }
}
# 30 samples +-a: mean 0, sigma a * sqrt(30/29).
proc gate::pm {sigma} {
    set a [expr {$sigma * sqrt(29.0 / 30.0)}]
    lrepeat 15 $a [expr {-$a}]
}

test mc-figure-sigma {lab 6 vos_sigma (max 10 mV): sigma 9.99 mV passes, 10.01 mV fails} -body {
    set f [dict get $spec6 figures vos_sigma]
    set a [gate::figure $lab6 $f [gate::pm [expr {[dict get $f limit] * (1 - 1e-3)}]]]
    set b [gate::figure $lab6 $f [gate::pm [expr {[dict get $f limit] * (1 + 1e-3)}]]]
    list [format %.3f [dict get $a value]] [dict get $a pass] [format %.3f [dict get $b value]] [dict get $b pass]
} -result {9.990 1 10.010 0}

test mc-figure-4sigma {lab 6 vos_4sigma (max 50 mV), from the mean (sigma 0) on either side of zero: 49.95 mV passes, 50 mV passes, 50.05 mV fails} -body {
    set f [dict get $spec6 figures vos_4sigma]
    set out {}
    foreach sign {1 -1} {
        foreach k {-1 0 1} {
            set x [expr {$sign * [dict get $f limit] * (1 + $k * 1e-3)}]
            set r [gate::figure $lab6 $f [lrepeat 30 $x]]
            lappend out [format %.2f [dict get $r value]] [dict get $r pass]
        }
    }
    set out
} -result {49.95 1 50.00 1 50.05 0 49.95 1 50.00 1 50.05 0}

test mc-figure-min {a min figure (01_library's way of building one): just above its limit passes, just below fails} -setup {
    namespace eval ::mice::labs::gatefig { proc v {M} { dict get $M __v } }
} -body {
    set lab [dict create number 0 ns ::mice::labs::gatefig rows {}]
    set f {measure v unit mV stat {$mean - 3 * $sigma} bound min limit 20 quantity q}
    set out {}
    foreach k {1 -1} {
        set xs [lrepeat 30 [expr {20 * (1 + $k * 1e-3) * 1e-3}]]
        set samples {}; set s 0
        foreach x $xs { dict set samples [incr s] [dict create __v $x] }
        set r [mice::mc::figure $lab $f $samples 1 30]
        lappend out [format %.2f [dict get $r value]] [dict get $r pass]
    }
    set out
} -cleanup {
    namespace delete ::mice::labs::gatefig
} -result {20.02 1 19.98 0}

# ---- the behavioural model: |model / circuit - 1| within the lab's tolerance ---------------------
# Lab 1's model rows, through verilog::compare with the model's check,
# Icarus run and waveforms replaced, the circuit's figures from RESULTS and
# the model's from M; lab 1's own offline procedures form both.
proc gate::model {lab dev} {
    set c 400e-12
    set m [expr {$c * (1 + $dev / 100.0)}]
    set ::gate::M [dict create tr_1 $m tf_1 $m]
    set key [mice::tech::point_key [mice::verilog::annotated_point]]
    set view [mice::verilog::circuit_view $lab]
    set results [dict create $view/$key [dict create status ok measures [dict create tr_1 $c tf_1 $c]]]
    with_stubs {
        mice::verilog::check_submission {lab subdir} { list model.v {} }
        mice::verilog::simulate {args} { dict create status ok message "" events {} }
        mice::verilog::waveforms {args} { return {} }
        mice::verilog::model_measures {args} { list $::gate::M {} {} }
    } {
        set rows [mice::verilog::compare $lab [scratch model_sub] [scratch model_out] $results]
    }
    lmap r $rows {expr {[dict get $r id] eq "model_function" ? [continue] : [list [dict get $r id] [format %.1f [dict get $r measured]] [dict get $r limit] [dict get $r pass] [dict get $r marks]]}}
}

test model-tolerance {the behavioural model's delay rows (lab 1, tolerance 15 %): 14.9 % off either way passes, 15.1 % either way fails} -body {
    set lab [dict get $labs 1]
    lmap d {14.9 -14.9 15.1 -15.1} { gate::model $lab $d }
} -result {{{model_t_wl_rise 14.9 15 1 1} {model_t_wl_fall 14.9 15 1 1}} {{model_t_wl_rise 14.9 15 1 1} {model_t_wl_fall 14.9 15 1 1}} {{model_t_wl_rise 15.1 15 0 0} {model_t_wl_fall 15.1 15 0 0}} {{model_t_wl_rise 15.1 15 0 0} {model_t_wl_fall 15.1 15 0 0}}}

test model-tolerance-labs {every lab with a model holds its rows to 15 %} -body {
    lsort -unique [lmap {n lab} $labs {expr {[mice::verilog::has_model $lab] ? [dict get [mice::verilog::spec $lab] tolerance] : [continue]}}]
} -result 15

# ---- the hand-over model: within handover.tcl's tolerance (10 %) ---------------------------------
# Lab 5's hand-over views with every tool step replaced (the Verilog
# writer, Icarus, the LEF, the Liberty characterisation, the datasheet):
# what is left is the comparison of the model's annotated rows with the
# circuit's at tt 27 C.
proc gate::handover {dev} {
    set lab [dict get $::labs 5]
    set ports [mice::lab::get $lab ports]
    set key [mice::tech::point_key [mice::tech::point tt 27]]
    set C [dict create access_time 700e-12 wake_time 3e-9]
    set ::gate::HM [dict create access_time [expr {700e-12 * (1 + $dev / 100.0)}] wake_time [expr {3e-9 * (1 + $dev / 100.0)}] pattern_margin 0.3]
    set rows {}
    foreach {id v u} {t_access 700 ps t_wake 3 ns} {
        lappend rows [dict create id $id view schematic process tt temp_c 27 vdd $mice::tech::vdd_nominal measured $v unit $u pass 1]
    }
    set rep [dict create verdict graded corners short rows $rows checks {} runs [dict create schematic/$key [dict create status ok measures $C]]]
    set ::gate::ports $ports
    set stubs [gate::measure_stubs $lab]
    # these read the measure procedures' names: access_time, wake_time, ...
    set stubs [lmap {name argl body} $stubs {list $name $argl "dict get \$M [namespace tail $name]"}]
    with_stubs [concat {*}$stubs {
        mice::handover::port_dirs {args} { lmap p $::gate::ports {expr {"in"}} }
        mice::handover::verilog {args} { return "module slice16x16; endmodule\n" }
        mice::handover::verilog_ports {args} { return $::gate::ports }
        mice::submission::xschem_pins {args} { lsort $::gate::ports }
        mice::handover::model_measures {args} { dict create status ok message "" measures $::gate::HM }
        mice::handover::lef {args} { return "" }
        mice::liberty::view {args} { dict create pass 1 files {} notes {} }
        mice::handover::datasheet {args} { return "" }
    }] {
        set hv [mice::handover::views $lab [scratch handover_sub] $rep [scratch handover_out]]
    }
    set notes [lmap l [split [dict get $hv details] \n] {expr {[string match "*model row*" $l] ? [regsub {.*\((.*)\)$} $l {\1}] : [continue]}}]
    list [dict get $hv pass] $notes
}

test handover-tolerance {lab 5's hand-over model against the circuit (10 %): 9.9 % off either way passes, 10.1 % either way fails} -body {
    lmap d {9.9 -9.9 10.1 -10.1} { gate::handover $d }
} -result {{1 {{+9.90 %, within 10 %: yes} {+9.90 %, within 10 %: yes}}} {1 {{-9.90 %, within 10 %: yes} {-9.90 %, within 10 %: yes}}} {0 {{+10.10 %, within 10 %: NO} {+10.10 %, within 10 %: NO}}} {0 {{-10.10 %, within 10 %: NO} {-10.10 %, within 10 %: NO}}}}

# ---- the Liberty checks ---------------------------------------------------------------------------
# liberty::check with OpenSTA's and Yosys's reads replaced: OpenSTA's
# access delay and the file's sleep leakage against the grade's rows.
proc gate::liberty {access_dev leak_dev} {
    set f [scratch gate.lib]
    set vdd $mice::tech::vdd_nominal
    set i_sleep 4e-9
    set leak [expr {$i_sleep * $vdd * (1 + $leak_dev / 100.0) / 1e-9}]
    mice::util::spit $f [format {library (gate) {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (slice16x16) {
    leakage_power () { when : "SLEEP"; value : %.9g; }
  }
}
} $leak]
    set ::gate::sta_delay [expr {700e-12 * (1 + $access_dev / 100.0)}]
    set expect [dict create cell slice16x16 ports {A0 SN0 VDD VSS} dirs {in out inout inout} \
        point [mice::tech::point tt 27] dir [scratch libcheck] pins {} \
        char [dict create probe {slew 5e-11 load 5e-15} leak {sleep 1e-9 active 1e-8} cap {A0 {rise 1e-15 fall 1e-15}} \
              slews {} loads {} constraints {}] \
        grade [dict create t_access 700e-12 i_sleep $i_sleep]]
    with_stubs {
        mice::liberty::sta_read {args} { dict create ok 1 why "" pins {} arcs {} delays [dict create SN0 $::gate::sta_delay] dcalc_why "" }
        mice::liberty::yosys_read {args} { dict create ok 1 ports {A0 SN0} dirs {A0 input SN0 output} }
    } {
        set res [mice::liberty::check $f $expect {access_vs_grade leakage_vs_grade}]
    }
    lmap r $res {list [lindex $r 0] [lindex $r 1]}
}

test liberty-access {the Liberty access table against the grade's t_access (8 %): 7.9 % either way passes, 8.1 % fails} -body {
    lmap d {7.9 -7.9 8.1 -8.1} { lindex [gate::liberty $d 0] 0 }
} -result {{access_vs_grade 1} {access_vs_grade 1} {access_vs_grade 0} {access_vs_grade 0}}

test liberty-leakage {the Liberty sleep leakage against the grade's i_sleep x VDD (2 %): 1.9 % either way passes, 2.1 % fails} -body {
    lmap d {1.9 -1.9 2.1 -2.1} { lindex [gate::liberty 0 $d] 1 }
} -result {{leakage_vs_grade 1} {leakage_vs_grade 1} {leakage_vs_grade 0} {leakage_vs_grade 0}}

test liberty-written {a figure written from a measurement (liberty::near, tol_written 0.5 %, and its floor): within passes either way, just past fails} -body {
    set t $mice::liberty::tol_written
    set b 2.0e-10
    list [mice::liberty::near [expr {$b * (1 + 0.99 * $t / 100)}] $b $t 0] [mice::liberty::near [expr {$b * (1 - 0.99 * $t / 100)}] $b $t 0] \
         [mice::liberty::near [expr {$b * (1 + 1.01 * $t / 100)}] $b $t 0] [mice::liberty::near [expr {$b * (1 - 1.01 * $t / 100)}] $b $t 0] \
         [mice::liberty::near 1.9e-14 0 $t 2e-14] [mice::liberty::near -1.9e-14 0 $t 2e-14] [mice::liberty::near 2.1e-14 0 $t 2e-14] [mice::liberty::near -2.1e-14 0 $t 2e-14]
} -result {1 1 0 0 1 1 0 0}

# ---- the unmet list: a listed best figure within 1 % of the measured one -------------------------

test unmet-near {the unmet list's best figure: 0.99 % off either way is the figure, 1.01 % is not; near zero within 1e-6} -body {
    set t $mice::unmet::tol_pct
    set m 905.0
    list [mice::unmet::near [expr {$m * (1 + 0.99 * $t / 100)}] $m] [mice::unmet::near [expr {$m * (1 - 0.99 * $t / 100)}] $m] \
         [mice::unmet::near [expr {$m * (1 + 1.01 * $t / 100)}] $m] [mice::unmet::near [expr {$m * (1 - 1.01 * $t / 100)}] $m] \
         [mice::unmet::near 0.9e-6 0] [mice::unmet::near 1.1e-6 0] $t
} -result {1 1 0 0 1 0 1.0}

cleanupTests

# 48_lvs_tolerance.test -- the device sizes LVS holds, with the real tools:
# for every lab whose reference has a layout, copies of the reference whose
# schematic draws one key device's W, then its L, just past the tolerance
# of the kit's netgen setup (sky130A_setup.tcl, read here) and just inside
# it, the layout unchanged, each put through the grader's own physical step
# (mice::grade::read_submission: xschem; mice::grade::physical: Magic DRC,
# KLayout, extraction, netgen LVS, the rule script).  Just past fails LVS
# alone (a unique match, exactly 1 property error on that device, no pin
# error; DRC and rules pass); just inside passes.  The sizes follow the
# kit's setup: a project LVS that loosens it (or tightens it) fails here.
# Then the LVS verdict's terms, each alone, on small netlists through
# mice::physical::lvs and the real netgen: no unique match, one property
# error just past the tolerance (none just inside), a pin missing or extra
# in the port contract, a black box.
#
# A device sits in a sub-cell placed many times (lab 1's row driver, lab
# 5's write driver inside a column group): the copy gives the one instance
# on its path a renamed copy of each cell on the way, so one device changes
# and LVS counts one property error.  The layout's bytes are the
# reference's, so the suite's physical cache (MICE_SIM_CACHE, or this
# file's own when run alone) extracts each lab once; netgen runs for every
# case (about 1.5 CPU-s for lab 5's slice, well under a second for the
# others).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tests cases mutate.tcl]

if {![info exists env(MICE_SIM_CACHE)] || $env(MICE_SIM_CACHE) eq ""} {
    set env(MICE_SIM_CACHE) [scratch physcache]
    file mkdir $env(MICE_SIM_CACHE)
}
file delete -force [scratch cases]

namespace eval lt {
    # just past and just inside, as fractions of the kit's tolerance
    variable past 1.2
    variable inside 0.8
    # The key device of each lab with a layout: the top cell's instances
    # down to the cell that holds it, and its name there.
    variable key {
        1 {path {xrow5} device MP_WL}
        2 {path {} device MP_EQ}
        3 {path {} device MN_BLD}
        4 {path {} device MP_T0}
        5 {path {xg0 xwd} device MN_BLD}
        6 {path {} device MN_INA}
    }
}

# The kit's netgen tolerance for MODEL: dict w REL l REL, read from the
# block of sky130A_setup.tcl that lists the device (both circuits).
proc lt::kit_tolerance {model} {
    set setup [mice::physical::netgen_setup]
    set text [mice::util::slurp $setup]
    foreach block [split [string map {"set devices {}" \x01} $text] \x01] {
        if {![regexp -line "^lappend devices $model\\s*$" $block]} continue
        set tol {}
        foreach c {1 2} {
            set re [string map [list @C@ $c] {property "-circuit@C@ \$dev" tolerance (\{[^\}]*\}) (\{[^\}]*\})}]
            if {![regexp $re $block -> a b]} { error "no tolerance for circuit $c of $model in $setup" }
            set t [dict create {*}[lindex $a 0] {*}[lindex $b 0]]
            if {$tol ne "" && $t ne $tol} { error "circuits 1 and 2 of $model differ in tolerance in $setup" }
            set tol $t
        }
        return [dict create w [dict get $tol w] l [dict get $tol l]]
    }
    error "$model is not in $setup"
}

# The symbol and the attributes of instance INST in schematic F, as the
# grader's reader (and xschem) reads it.
proc lt::instance {f inst} {
    foreach r [mice::submission::read_xschem $f] {
        if {[dict get $r tag] ne "C"} continue
        set fields [dict get $r fields]
        set a [mice::submission::attributes $f [dict get $r line] [lindex $fields end] $inst *]
        if {[dict exists $a name] && [dict get $a name] eq $inst} { return [list [lindex $fields 0] $a] }
    }
    error "no instance $inst in $f"
}

# A copy of submission REF in DIR whose cell TOP reaches the device through
# the instances PATH, each cell on the way a renamed copy (CELL_t48, its
# symbol copied with it), and the device's PARAM (W or L) moved by REL
# times the kit's tolerance for it.  Returns {model tolerance old new}
# (sizes in um as the schematic writes them).
proc lt::resized_copy {ref dir top path device param rel} {
    mutate::copy_submission $ref $dir
    set cell $top
    foreach inst $path {
        set f [file join $dir $cell.sch]
        set child [file rootname [lindex [instance $f $inst] 0]]
        set copy ${child}_t48
        foreach ext {sch sym} { file copy -force [file join $dir $child.$ext] [file join $dir $copy.$ext] }
        mutate::block_symbol $f $inst $child.sym $copy.sym
        set cell $copy
    }
    set f [file join $dir $cell.sch]
    lassign [instance $f $device] sym attrs
    if {![dict exists $attrs $param]} { error "$device in $cell.sch has no $param" }
    set old [dict get $attrs $param]
    set model sky130_fd_pr__[file rootname [file tail $sym]]
    set tol [dict get [kit_tolerance $model] [string tolower $param]]
    set new [format %.6g [expr {$old * (1 + $rel * $tol)}]]
    mutate::block_param $f $device $param $new
    list $model $tol $old $new
}

# The grader's physical step on submission SUB of lab N: the grade's checks.
proc lt::physical {n sub name} {
    set lab [mice::lab::load $n]
    lassign [mice::grade::read_submission $lab $sub [scratch runs $name sub]] net parsed
    lindex [mice::grade::physical $lab $sub $net [scratch runs $name phys]] 0
}

# ---- every lab with a layout: W and L just past and just inside -------------

set layout_labs [lmap n [mice::lab::list_labs] {expr {[mice::lab::get [mice::lab::load $n] layout 0] ? $n : [continue]}}]

test lvs-tol-labs "every lab with a layout has its key device here" -body {
    lmap n $layout_labs {expr {[dict exists $lt::key $n] ? [continue] : $n}}
} -result {}

test lvs-tol-kit "the kit's setup holds the lab devices' W and L to a tolerance (read from sky130A_setup.tcl)" -body {
    lmap m {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8} {
        set t [lt::kit_tolerance $m]
        expr {[dict get $t w] > 0 && [dict get $t w] < 0.5 && [dict get $t l] > 0 && [dict get $t l] < 0.5}
    }
} -result {1 1 1}

foreach n $layout_labs {
    if {![dict exists $lt::key $n]} continue
    set ref [file join [mice::lab::dir $n] reference]
    set top [mice::lab::get [mice::lab::load $n] cell]
    set path [dict get $lt::key $n path]
    set dev [dict get $lt::key $n device]
    foreach param {W L} {
        foreach side {past inside} {
            set name lab$n-$dev-$param-$side
            set p [string tolower $param]
            if {[catch {
                lassign [lt::resized_copy $ref [scratch cases $name] $top $path $dev $param [set lt::$side]] model tol old new
                set c [lt::physical $n [scratch cases $name] $name]
            } err]} {
                test lvs-tol-$name "lab $n: $dev's $param just $side the kit's tolerance: the case is made and checked" -body { set err } -result {}
                continue
            }
            if {$side eq "past"} {
                test lvs-tol-$name "lab $n: $dev's $param drawn $new in the schematic against $old in the layout ([format %+.2f [expr {100 * ($new / $old - 1)}]] %, the kit's tolerance [expr {100 * $tol}] %): LVS fails on 1 property error of that device alone; DRC and rules pass" -body {
                    set l [dict get $c lvs]
                    # the layout draws the reference's size: the offset is the case's
                    set named [regexp "layout X\\S+ .*?$p=(\\S+) vs schematic \\S+:$dev $p=(\\S+)" [dict get $l details] -> lv sv]
                    list [dict get $l pass] [dict get $l match] [dict get $l property_errors] [dict get $l pin_errors] [dict get $l marks] \
                        [expr {$named && $lv == $old && $sv == $new}] [dict get $c drc pass] [dict get $c rules pass]
                } -result {0 1 1 0 0 1 1 1}
            } else {
                test lvs-tol-$name "lab $n: $dev's $param drawn $new in the schematic against $old in the layout ([format %+.2f [expr {100 * ($new / $old - 1)}]] %, within the kit's [expr {100 * $tol}] %): LVS passes with its marks; DRC and rules pass" -body {
                    set l [dict get $c lvs]
                    list [dict get $l pass] [dict get $l match] [dict get $l property_errors] [dict get $l pin_errors] \
                        [expr {[dict get $l marks] == [dict get $l marks_max] && [dict get $l marks] > 0}] [dict get $c drc pass] [dict get $c rules pass]
                } -result {1 1 0 0 1 1 1}
            }
        }
    }
}

# ---- the LVS verdict's terms, each alone, with the real netgen -------------
# Two inverters (A -> Y, B -> Z) as the schematic; the layout netlist is the
# same but for one term.  mice::physical::lvs runs netgen twice with the
# kit's setup (sizes; then topology and pins) and decides.

namespace eval lt {
    variable ports {A B Y Z VDD VSS}
    variable head ".subckt pair A B Y Z VDD VSS"
}
proc lt::inv {i in out {wn 1} {wp 2}} {
    return "X${i}p $out $in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=$wp l=0.35\nX${i}n $out $in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=$wn l=0.15\n"
}
proc lt::lvs_case {name layout {schematic ""}} {
    variable ports
    variable head
    set dir [scratch terms $name]
    file mkdir $dir
    if {$schematic eq ""} { set schematic "$head\n[inv 1 A Y][inv 2 B Z].ends\n" }
    mice::util::spit [file join $dir lay.spice] $layout
    mice::util::spit [file join $dir sch.spice] $schematic
    set r [mice::physical::lvs [file join $dir run] [file join $dir lay.spice] [file join $dir sch.spice] pair $ports]
    list [dict get $r pass] [dict get $r match] [dict get $r property_errors] [expr {[llength [dict get $r pin_errors]] > 0}] [expr {[llength [dict get $r blackbox]] > 0}]
}

set wn_tol [dict get [lt::kit_tolerance sky130_fd_pr__nfet_01v8_lvt] w]
test lvs-terms "LVS verdict (pass, unique match, property errors, any pin error, any black box), each term alone: none; the nfet's W just past the kit's tolerance; just inside; no unique match; a contract pin missing; an extra pin; a black box on both sides" -body {
    set h $lt::head
    set good "[lt::inv 1 A Y][lt::inv 2 B Z]"
    list \
        [lt::lvs_case good "$h\n$good.ends\n"] \
        [lt::lvs_case wpast "$h\n[lt::inv 1 A Y [expr {1 + $lt::past * $wn_tol}]][lt::inv 2 B Z].ends\n"] \
        [lt::lvs_case winside "$h\n[lt::inv 1 A Y [expr {1 + $lt::inside * $wn_tol}]][lt::inv 2 B Z].ends\n"] \
        [lt::lvs_case nomatch "$h\n${good}X3n Z A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends\n"] \
        [lt::lvs_case pinmissing ".subckt pair A B Y VDD VSS\n$good.ends\n"] \
        [lt::lvs_case pinextra ".subckt pair A B Y Z VDD VSS EXTRA\n$good.ends\n"] \
        [lt::lvs_case blackbox "$h\n${good}X9 A Z mystery\n.ends\n" "$h\n${good}X9 A Z mystery\n.ends\n"]
} -result {{1 1 0 0 0} {0 1 1 0 0} {1 1 0 0 0} {0 0 0 0 0} {0 1 0 1 0} {0 1 0 1 0} {0 1 0 0 1}}

# ---- DRC: the two decks' counts at a limit, with the real tools --------------
# A lone metal1 wire 2 um long, 0.14 um wide (the kit's met1.1 minimum) and
# 0.135 um (one Magic grid step, 5 nm, narrower), through the grader's DRC
# steps: each tool counts 0 errors, then 1 of that rule.  The error of a
# shape at the cell's edge lies outside the cell's box (Magic marks where
# the wire should reach), which Magic's listing missed until its box was
# grown (physical.tcl, drc_impl): KLayout alone then failed the check.
proc lt::wire {halfnm} {
    set dir [scratch drc w$halfnm]
    mice::util::spit [file join $dir wire.mag] "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 $halfnm 400\n<< end >>\n"
    set d [mice::physical::drc [scratch drc run$halfnm] $dir wire]
    set k [mice::physical::klayout_drc [scratch drc run$halfnm] [dict get $d gds] wire]
    list [dict get $d errors] [lsearch -inline -glob [dict get $d by_rule] *met1.1*] [dict get $k errors] [dict keys [dict get $k by_rule]]
}
test drc-width "met1 width 0.14 um: Magic and KLayout 0 errors; 0.135 um: each 1 met1.1 error" -body {
    list [lt::wire 28] [lt::wire 27]
} -result {{0 {} 0 {}} {1 {Metal1 width < 0.14um (met1.1)} 1 m1.1}}

cleanupTests

# physical.test -- tcltest of lib/mice/physical.tcl on the lab 1 reference
# layout and on the generated layout faults (tests/cases/gen_layout_faults.tcl).
#
#   tclsh tests/physical.test
#
# Everything is built in a temporary folder (TMPDIR or /tmp); the reference
# submission is only read, and a test checks that it stayed untouched.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib mice physical.tcl]

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mice-physical-[pid]]
file delete -force $tmp
file mkdir $tmp
set ref [file join $root labs lab1_decoder reference]
set cell decoder4to16
set ports {A0 A1 A2 A3 AB0 AB1 AB2 AB3}
for {set r 0} {$r < 16} {incr r} { lappend ports WL$r }
lappend ports VDD VSS

proc snapshot {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] {
        if {[file isdirectory $f]} {
            lappend out [list $f dir] {*}[snapshot $f]
        } else {
            lappend out [list $f [file size $f] [file mtime $f]]
        }
    }
    return $out
}
set before [snapshot $ref]
# the wordline pfet's width as drawn (sizes.tcl); lvs_resized_only narrows it by 0.5 um
source [file join $ref sizes.tcl]
set wpwl [dict get $sizes row_driver wpwl]

# --- schematic netlist of the reference (xschem, LVS form) into $tmp/sch,
# run in a copy of the .sch/.sym files as the grader does
file mkdir [file join $tmp schsrc] [file join $tmp sch]
foreach f [glob -directory $ref *.sch *.sym] { file copy $f [file join $tmp schsrc] }
set xr [mice::physical::run [file join $tmp schsrc] 120 [list xschem -n -s -q -x \
    --rcfile [file join $mice::physical::pdk libs.tech xschem xschemrc] \
    --tcl "set top_subckt 1; set lvs_netlist 1" -o [file join $tmp sch] $cell.sch] \
    [file join $tmp sch xschem.log]]
set schspice [file join $tmp sch $cell.spice]

# --- generated faults
set cases [file join $tmp cases]
exec tclsh [file join $here cases gen_layout_faults.tcl] $cases
set cases [file join $cases lab1_layout]
set casenames [lsort [lmap d [glob -directory $cases -type d *] {file tail $d}]]

# --- run check_all on the reference and every case, in parallel processes
set worker [file join $tmp worker.tcl]
mice::physical::spit $worker {
    lassign $argv lib magdir rundir sch ports out
    source $lib
    set d [mice::physical::check_all $rundir $magdir decoder4to16 $sch $ports]
    set h [open $out.tmp w]; puts $h $d; close $h
    file rename -force $out.tmp $out
}
set jobs [list reference [file join $ref layout]]
foreach c $casenames { lappend jobs $c [file join $cases $c layout] }
file mkdir [file join $tmp res]
set t0 [clock milliseconds]
foreach {name magdir} $jobs {
    exec tclsh $worker [file join $root lib mice physical.tcl] $magdir [file join $tmp runs $name] \
        $schspice $ports [file join $tmp res $name.dict] >& [file join $tmp res $name.log] &
}
set deadline [expr {[clock seconds] + 900}]
foreach {name magdir} $jobs {
    while {![file exists [file join $tmp res $name.dict]] && [clock seconds] < $deadline} { after 250 }
}
set res [dict create]
foreach {name magdir} $jobs {
    set f [file join $tmp res $name.dict]
    dict set res $name [expr {[file exists $f] ? [mice::physical::slurp $f] : {}}]
}
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
proc R {name args} { dict get $::res $name {*}$args }

# ----------------------------------------------------------- the reference
test schematic-netlist {xschem wrote the reference netlist with its sub-circuits} -body {
    list [dict get $xr status] [lindex [mice::physical::netlist_cells $schspice] 0]
} -result {ok {decoder4to16 pd_inv pd_nand2 predec2to4 row_driver}}

test ref-drc {reference: Magic drc(full) finds 0 errors and writes a GDS} -body {
    list [R reference drc pass] [R reference drc errors] [file exists [R reference drc gds]]
} -result {1 0 1}

test ref-klayout {reference: KLayout sky130A_mr.drc (feol, beol, offgrid) finds 0 errors} -body {
    list [R reference klayout pass] [R reference klayout errors]
} -result {1 0}

test ref-extract {reference: 144 devices; LVS, C and R+C netlists as .subckt decoder4to16 in contract order} -body {
    set e [R reference extract]
    set ok {}
    foreach k {lvs pex_c pex_rc} {
        lappend ok [expr {[file exists [dict get $e $k]] &&
            [mice::physical::spice_ports [dict get $e $k] decoder4to16] eq $::ports}]
    }
    set nc 0; set nr 0
    foreach line [split [mice::physical::slurp [dict get $e pex_rc]] \n] {
        if {[string match C* $line]} { incr nc }
        if {[string match R* $line]} { incr nr }
    }
    list [dict get $e pass] [dict get $e devices] $ok [expr {$nc > 100}] [expr {$nr > 100}]
} -result {1 144 {1 1 1} 1 1}

test ref-lvs {reference: unique match, 0 property errors, pins by name, no black box} -body {
    set l [R reference lvs]
    list [dict get $l pass] [dict get $l match] [dict get $l property_errors] [dict get $l pin_errors] [dict get $l blackbox]
} -result {1 1 0 {} {}}

test ref-rules {reference: every device in its guard ring, lvt only, pfet L >= 0.35} -body {
    list [R reference rules pass] [R reference rules devices] [R reference rules violations]
} -result {1 144 {}}

test ref-untouched {the reference submission folder is never written} -body {
    expr {[snapshot $ref] eq $before}
} -result 1

# ------------------------------------------------------------ the faults
# Every generated case fails the check its EXPECT names.
test cases-present {the generator made the expected cases} -body {
    set casenames
} -result [lsort {drc_m1_spacing lvs_device_open lvs_net_short lvs_pin_swap lvs_resized_only
    rules_device_type rules_kit_cell rules_pfet_short rules_ring_open rules_ring_removed}]

foreach c $casenames {
    set expect [string trim [mice::physical::slurp [file join $cases $c EXPECT]]]
    test case-$c "$c fails '[dict get $expect check] [dict get $expect field]'" -body {
        set check [dict get $expect check]; set what [dict get $expect field]
        set d [R $c $check]
        list [dict get $d pass] [mice::physical::shows $d $what]
    } -result {0 1}
}

# The sharp cases fail their own check and nothing else.
test sharp-drc {metal spacing cut: DRC fails (Magic and KLayout), LVS and rules pass} -body {
    list [R drc_m1_spacing drc pass] [R drc_m1_spacing klayout pass] [R drc_m1_spacing lvs pass] [R drc_m1_spacing rules pass] \
        [string match *met1.2* [lindex [R drc_m1_spacing drc first] 0 0]]
} -result {0 0 1 1 1}

test sharp-property {layout-only resize: DRC clean, topology and pins match, property errors only} -body {
    set l [R lvs_resized_only lvs]
    list [R lvs_resized_only drc pass] [dict get $l match] [dict get $l pin_errors] [dict get $l property_errors] \
        [string match "*WL5*w=[format %g [expr {$::wpwl - 0.5}]] vs *w=[format %g $::wpwl]" [lindex [dict get $l property_details] 0]]
} -result {1 1 {} 1 1}

test sharp-pins {label swap: DRC clean, netlists match, 0 property errors, the two pins named} -body {
    set l [R lvs_pin_swap lvs]
    list [R lvs_pin_swap drc pass] [dict get $l match] [dict get $l property_errors] [lsort [dict get $l pin_errors]]
} -result {1 1 0 {{layout pin A0 sits where the schematic has A1} {layout pin A1 sits where the schematic has A0}}}

test sharp-open {device opened: DRC clean, LVS does not match} -body {
    list [R lvs_device_open drc pass] [R lvs_device_open lvs match]
} -result {1 0}

test sharp-short {net shorted: DRC clean, the layout still extracts (two ports shorted), LVS does not match} -body {
    list [R lvs_net_short drc pass] [R lvs_net_short extract pass] [expr {[R lvs_net_short extract lvs] ne ""}] [R lvs_net_short lvs match]
} -result {1 1 1 0}

test sharp-ring {ring opened on one side: DRC and LVS clean, only the rule script fails and names the rows} -body {
    set v [R rules_ring_open rules violations]
    list [R rules_ring_open drc pass] [R rules_ring_open lvs pass] [R rules_ring_open rules pass] \
        [lsort -unique [lmap x $v {lindex $x 0}]] [llength $v] [string match "*nfet in xrowB*" [lindex $v 0 1]]
} -result {1 1 0 guard_ring 8 1}

test ring-removed-named {ring removed: the rule script reports every row of column B} -body {
    lsort [lmap x [R rules_ring_removed rules violations] {lindex [split [lindex $x 1]] 3}]
} -result [lsort [lmap k {0 1 2 3 4 5 6 7} {string cat xrowB$k (row_driver)}]]

# Magic dies in extresist when two ports are shorted (lab 3's planted
# short, tests/cases/gen_lab234_layout_faults.tcl): the netlists it wrote
# before still give LVS its verdict.
test extract-partial {an extraction that stops after the LVS netlist keeps it, and says which steps are missing} -body {
    set lf [file join $tmp lab234]
    exec [info nameofexecutable] [file join $here cases gen_lab234_layout_faults.tcl] $lf
    set x [mice::physical::extract [file join $tmp partial] [file join $lf lab3 lvs_net_short layout] write_driver {}]
    list [dict get $x pass] [expr {[dict get $x lvs] ne ""}] [dict get $x pex_rc] [string match "*stopped before the end*after the LVS netlist*" [dict get $x message]]
} -result {1 1 {} 1}

# ---------------------------------------------------- bad input, no throw
test bad-magdir {a missing layout folder gives a verdict, not an error} -body {
    set d [mice::physical::drc [file join $tmp bad1] [file join $tmp nowhere] decoder4to16]
    list [dict get $d pass] [string match "*does not exist*" [dict get $d message]]
} -result {0 1}

test bad-cellname {a cell name with shell or Tcl syntax is refused} -body {
    set d [mice::physical::rules [file join $tmp bad2] [file join $ref layout] {x[exit]}]
    list [dict get $d pass] [string match "*not a plain identifier*" [dict get $d message]]
} -result {0 1}

test bad-mag {a garbage .mag file: every step fails with a verdict, no throw} -body {
    set g [file join $tmp garbage]
    file mkdir $g
    mice::physical::spit [file join $g decoder4to16.mag] "this is not magic\n\x00\x01 rect 1 2\n"
    set d [mice::physical::check_all [file join $tmp bad3] $g decoder4to16 $schspice $::ports]
    list {*}[lmap k {drc klayout extract lvs rules} { dict get $d $k pass }] \
        [string match "*is empty*" [dict get $d drc message]]
} -result {0 0 0 0 0 1}

test bad-lvs-files {LVS with a missing netlist gives a verdict} -body {
    set d [mice::physical::lvs [file join $tmp bad4] [file join $tmp none.spice] $schspice decoder4to16 $::ports]
    list [dict get $d pass] [string match "*does not exist*" [dict get $d message]]
} -result {0 1}

test bad-gds {KLayout with no GDS gives a verdict} -body {
    dict get [mice::physical::klayout_drc [file join $tmp bad5] [file join $tmp none.gds] decoder4to16] pass
} -result 0

# ------------------------------------------------------- ring geometry unit
test enclosed-ring {flood fill: inside a closed ring yes, outside no, open ring no} -body {
    set ring {{0 0 10 1} {0 9 10 10} {0 0 1 10} {9 0 10 10}}
    set open {{0 0 10 1} {0 0 1 10} {9 0 10 10}}
    list [mice::physical::enclosed $ring {{5 5} {12 5}}] [mice::physical::enclosed $open {{5 5}}]
} -result {{1 0} 0}

puts "physical.test: reference and [llength $casenames] cases checked in $wall s wall time"
test align-names {an R+C net named after a sub-cell label takes the C-only name; devices that disagree rename nothing} -body {
    set pc [file join $tmp an_pc.spice]; set prc [file join $tmp an_prc.spice]
    mice::physical::spit $pc ".subckt t A Y VDD VSS\nX0 Y A VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\nX1 VVDD S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15\nC0 VVDD VSS 2e-15\n.ends\n"
    set rc ".subckt t A Y VDD VSS\nX0 Y.t0 A.t0 x1.VDD.t1 x1.VDD.t2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\nX1 x1.VDD.t3 S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15\nR0 x1.VDD.t1 x1.VDD.n0 5\nC0 x1.VDD.n0 VSS 2e-15\n.ends\n"
    mice::physical::spit $prc $rc
    set n [mice::physical::align_names $prc $pc]
    set text [mice::physical::slurp $prc]
    # a device that differs (w) between the two: no renaming at all
    mice::physical::spit $prc [string map {"w=2 l=0.15" "w=3 l=0.15"} $rc]
    set m [mice::physical::align_names $prc $pc]
    list $n [regexp {x1\.VDD} $text] [regexp {^R0 VVDD\.t1 VVDD\.n0 5$} [lindex [regexp -all -inline -line {^R0 .*$} $text] 0]] $m [regexp {x1\.VDD} [mice::physical::slurp $prc]]
} -result {1 0 1 0 1}

# A fill or dummy shape: Magic marks its capacitors '$ **FLOATING'.  The
# comment goes (every reader sees a plain C line) and the floating net, and
# only it, gets one leak to VSS; nets joined by resistors count as one.
test floating-net {an inline comment is dropped, and each group of nodes joined to no device or port gets one tie to VSS} -body {
    set f [file join $tmp fl.spice]
    mice::physical::spit $f ".subckt mice_flat A Y VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\nC0 m2_1# VSS 3.1e-17 \$ **FLOATING\nC1 Y m2_1# 2e-17 ; coupling\nR0 m3_2#.n0 m3_2#.n1 4\nC2 m3_2#.n1 A 1e-17\nR1 Y Y.n1 2\nC3 Y.n1 VSS 1e-16\n.ends\n"
    mice::physical::fix_netlist $f mice_flat t {A Y VSS}
    set n [mice::physical::tie_floating $f]
    set text [mice::physical::slurp $f]
    list $n [regexp {FLOATING|;} $text] [regexp -line {^C0 m2_1# VSS 3.1e-17$} $text] \
        [regexp -all -line {^Rmice_float\d+ (m2_1#|m3_2#\.n[01]) VSS 1e12$} $text] \
        [regexp {Rmice_float\d+ Y} $text] [mice::physical::tie_floating $f]
} -result {2 0 1 2 0 0}

# --- the test suite's cache of the slow steps (MICE_SIM_CACHE/phys): a
# copy of a layout gets the stored DRC, KLayout, extraction and rules
# results with its own run folder in them; a changed byte misses (and the
# rules under other options), but not a changed
# timestamp line (a case generator run twice saves the same layout at two
# times).  Lab 2's small layout.
test phys-cache "the physical cache (DRC, KLayout, extraction, rules) serves a byte-equal layout (timestamps aside) with its own paths, and misses a changed one" -body {
    set save [expr {[info exists ::env(MICE_SIM_CACHE)] ? $::env(MICE_SIM_CACHE) : ""}]
    set ::env(MICE_SIM_CACHE) [file join $tmp cache]
    set lay2 [file join $root labs lab2_precharge reference layout]
    set copy [file join $tmp cache_copy]
    set changed [file join $tmp cache_changed]
    set stamped [file join $tmp cache_stamped]
    file mkdir $copy $changed $stamped
    foreach f [glob -directory $lay2 *.mag] {
        file copy $f $copy
        file copy $f $changed
        file copy $f $stamped
    }
    set h [open [file join $changed precharge.mag] a]; puts $h ""; close $h
    set m [file join $stamped precharge.mag]
    set restamped [regsub -line {^timestamp\s+\d+$} [mice::physical::slurp $m] "timestamp 1234567890"]
    if {$restamped eq [mice::physical::slurp $m]} { error "precharge.mag has no timestamp line to change" }
    mice::physical::spit $m $restamped
    set out {}
    foreach {tag dir} [list a $lay2 b $copy c $changed d $stamped] {
        set rd [file join $tmp cache_run_$tag]
        set d [mice::physical::drc $rd $dir precharge]
        set k [mice::physical::klayout_drc $rd [dict get $d gds] precharge]
        set e [mice::physical::extract $rd $dir precharge]
        set u [mice::physical::rules $rd $dir precharge]
        dict set out $tag [list $d $k $e $rd $u]
    }
    # the same layout under other options (a lab that allows fewer
    # devices) misses: the options are part of the rules' key
    set uo [mice::physical::rules [file join $tmp cache_run_o] $copy precharge [dict create allowed sky130_fd_pr__nfet_01v8_lvt]]
    if {$save eq ""} { unset ::env(MICE_SIM_CACHE) } else { set ::env(MICE_SIM_CACHE) $save }
    lassign [dict get $out a] da ka ea - ua
    lassign [dict get $out b] db kb eb rdb ub
    lassign [dict get $out c] dc kc ec - uc
    lassign [dict get $out d] dd kd ed - ud
    list [lmap x [list $da $ka $ea $ua] {dict exists $x cached}] \
        [lmap x [list $db $kb $eb $ub] {dict exists $x cached}] \
        [lmap x [list $dc $kc $ec $uc] {dict exists $x cached}] \
        [lmap x [list $dd $kd $ed $ud] {dict exists $x cached}] \
        [expr {[dict get $ub pass] == [dict get $ua pass] && [dict get $ub devices] == [dict get $ua devices] && [dict get $ub devices] > 0}] \
        [list [dict exists $uo cached] [dict get $uo pass] [mice::physical::shows $uo device_type]] \
        [expr {[dict get $db errors] == [dict get $da errors] && [dict get $kb errors] == [dict get $ka errors]}] \
        [expr {[dict get $db gds] eq [file join $rdb precharge.gds] && [file exists [dict get $db gds]]}] \
        [expr {[dict get $eb pex_c] eq [file join $rdb precharge.pex_c.spice] && \
               [mice::physical::slurp [dict get $eb pex_c]] eq [mice::physical::slurp [dict get $ea pex_c]]}] \
        [expr {[string first cache_run_a $db$kb$eb$ub] < 0}]
} -result {{0 0 0 0} {1 1 1 1} {0 0 0 0} {1 1 1 1} 1 {0 0 1} 1 1 1 1}

cleanupTests
if {![info exists ::env(MICE_KEEP)]} { file delete -force $tmp } else { puts "kept $tmp" }

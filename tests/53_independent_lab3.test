# 53_independent_lab3.test -- issue 35: every figure the grader reports
# for lab 3 (t_low at the short set, wr_trip at ss 1.08 V at -40/27/85 C,
# schematic and extracted views, and the model rows) held against the
# independent check's own simulation (tests/independent/lab3.tcl): its own
# bench (column, bench cell, wordline, precharge) and stimulus, its own
# .lib/.temp and supply per point, its own netlist reading and its own
# waveform measurement, sharing nothing with the grader's deck or .meas.
#
# Tolerances, from the measured agreement (reference, 2026-12-17): at most
# 0.009 % (t_low, ff -40 C schematic, 79 ps) and 0.0013 % (wr_trip).  The
# limit is the grader's resolution: its log keeps six digits, 0.01 ps
# steps of the two absolute times (1.5-5 ns) each figure is the difference
# of: up to 0.01 ps, 0.013 % of a 79 ps t_low, 0.003 % of a 380 ps wr_trip.
#   t_low    0.05 %
#   wr_trip  0.015 %
# Wrong temperature and corner move both rows by far more (sensitivity
# test).  Min for max: write 0 and write 1 differ in t_low by 0.2 % on the
# schematic (caught) but by 0.002-0.08 % after extraction (caught at
# ss 85 C and ff -40 C, not at tt 27 C); the two flips (wr_trip) differ by
# at most 0.005 % on the schematic (NOT caught) and 0.025-0.03 % after
# extraction (caught).  The sensitivity test holds these and prints the
# spreads.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tests independent lab3.tcl]

set tol {t_low 0.0005 wr_trip 0.00015}
# model_t_low, in points of %: our deviation (Icarus against our extracted
# circuit) was within 0.0003 of the grader's; 0.008 allows the report's
# 0.01 ps steps (0.0035 % of 141 ps) and still sees the deviation's
# computation off by a factor 2 (the reference's is 0.021 %)
set tol_model 0.008

set ref [file join $::root labs lab3_write_driver reference]
set cell $lab3::cell
set work [scratch indep]
set views {schematic extracted}
set wall0 [clock milliseconds]
lassign [grade 3 $ref --corners short] code rep stdout
set gout [scratch grade lab3 [file tail $ref]]

# Our runs: the six points on both views, plus the sensitivity run (the
# schematic's ss 85 C 1.2 V point simulated at 27 C).
set setup ""
set M {}
if {[catch {
    dict set duts schematic [indepx::dut_schematic $ref $cell [file join $work netlist]]
    dict set duts extracted [indepx::dut_extracted [indepx::pex_file $gout $cell $rep] $cell]
    set jobs {}
    foreach view $views {
        foreach p [lab3::points] {
            lappend jobs [list [file join $work $view [join $p _]] [lab3::deck [dict get $duts $view] {*}$p]]
        }
    }
    lappend jobs [list [file join $work wrongtemp] [lab3::deck [dict get $duts schematic] ss 27 1.2]]
    set W [indepx::run_all $jobs [nproc]]
    foreach view $views {
        foreach p [lab3::points] {
            set w [dict get $W [file join $work $view [join $p _]]]
            if {[lindex $w 0] eq "error"} { error "$view $p: [lindex $w 1]" }
            dict set M $view [indepx::point_key {*}$p] [lab3::measure $w [lindex $p 2]]
        }
    }
    set wt [dict get $W [file join $work wrongtemp]]
    if {[lindex $wt 0] eq "error"} { error "wrong-temperature run: [lindex $wt 1]" }
    set Mwrong [lab3::measure $wt 1.2]
    set ev [lab3::model_events [file join $work model] [file join $ref $cell.v]]
} err]} { set setup $err }
puts "lab 3 independent: grade and runs [expr {([clock milliseconds] - $wall0) / 1000.0}] s wall"

test indep3-graded "the lab 3 reference is graded (the figures below are its)" -body {
    list $code [dict get $rep verdict] $setup
} -result {0 graded {}}

foreach row $lab3::rows {
    set pkeys [lmap p [dict get $lab3::row_points $row] {indepx::point_key {*}$p}]
    foreach view $views {
        test indep3-$row-$view "lab 3 $row ($view): the grader's figure at every graded point is the independent one within [expr {100 * [dict get $tol $row]}] %" -body {
            if {$setup ne ""} { return $setup }
            set mine {}
            dict for {k m} [dict get $M $view] {
                if {$k in $pkeys && [dict exists $m $row]} { dict set mine $k [dict get $m $row] }
            }
            set theirs [indepx::report_rows $rep $row $view]
            puts [format "  %s %s: max |dev| %.4f %%" $row $view [indepx::maxdev $mine $theirs]]
            indepx::deviations $pkeys $mine $theirs [dict get $tol $row]
        } -result {}
    }
}

# model_function: our count of functional mismatches (the node written low
# at the end of each write; WE, the low bitline, the wordline and the
# cell's flip inside each write step) between the model under our
# testbench and our extracted circuit at tt 27 C.
test indep3-model_function "lab 3 model_function: the grader's count of mismatches is ours" -body {
    if {$setup ne ""} { return $setup }
    set w [dict get $W [file join $work extracted tt_27_1.2]]
    set bad [lab3::model_mismatches $ev $w 1.2]
    puts "  model_function: [llength $bad] mismatches (independent)"
    set theirs [dict get [indepx::report_rows $rep model_function model] [indepx::point_key tt 27 1.2]]
    expr {$theirs == [llength $bad] ? "" : "grader $theirs, independent [llength $bad]: $bad"}
} -result {}

test indep3-model_t_low "lab 3 model_t_low: the grader's |model / circuit - 1| is ours" -body {
    if {$setup ne ""} { return $setup }
    set k [indepx::point_key tt 27 1.2]
    set m [dict get [lab3::model_figures $ev] t_low]
    set c [dict get $M extracted $k t_low]
    puts [format "  model_t_low: model %.4f ps, extracted circuit %.4f ps, |dev| %.5f %%; grader %.5f %%" $m $c [expr {100 * abs($m / $c - 1)}] [dict get [indepx::report_rows $rep model_t_low model] $k]]
    indepx::model_dev_check [dict get [indepx::report_rows $rep model_t_low model] $k] $m $c \
        [dict get [indepx::report_rows $rep t_low extracted] $k] $tol_model $tol_model
} -result {}

# Sensitivity: each claim the tolerances must hold; the test lists every
# claim that does not.
#  - a wrong temperature: our schematic deck for the ss 85 C 1.2 V point
#    run at 27 C disagrees with the grader's t_low there; wr_trip's own
#    three points are one corner at three temperatures, covered next;
#  - a wrong corner or temperature: our figures at any two of the row's
#    three points differ by more than the tolerance, both views;
#  - min for max (the better write instead of the worse): caught for
#    t_low at the three schematic points and at extracted ss 85 C and
#    ff -40 C, for wr_trip at the three extracted points.  Not claimed:
#    t_low at extracted tt 27 C and wr_trip on the schematic, where the
#    two writes agree within the tolerance (see the header); their
#    spreads are printed.
test indep3-sensitivity "lab 3: the comparison sees a wrong temperature, a wrong corner and (where the writes differ) min for max" -body {
    if {$setup ne ""} { return $setup }
    set out {}
    set claims {
        t_low   {schematic {{tt 27 1.2} {ss 85 1.2} {ff -40 1.2}} extracted {{ss 85 1.2} {ff -40 1.2}}}
        wr_trip {schematic {} extracted {{ss -40 1.08} {ss 27 1.08} {ss 85 1.08}}}
    }
    set k [indepx::point_key ss 85 1.2]
    set theirs [dict filter [indepx::report_rows $rep t_low schematic] key $k]
    if {![llength [indepx::deviations [list $k] [dict create $k [dict get $Mwrong t_low]] $theirs [dict get $tol t_low]]]} {
        lappend out "t_low: ss 85 C run at 27 C within tolerance"
    }
    foreach row $lab3::rows parts {{low2 low5} {flip2 flip5}} {
        set t [dict get $tol $row]
        set pts [dict get $lab3::row_points $row]
        foreach view $views {
            set want [lmap q [dict get $claims $row $view] {indepx::point_key {*}$q}]
            foreach q $pts {
                set a [indepx::point_key {*}$q]
                set l [lmap x $parts {dict get $M $view $a $x}]
                set spread [expr {[tcl::mathfunc::max {*}$l] / [tcl::mathfunc::min {*}$l] - 1}]
                puts [format "  %s %s %s: the two writes differ by %.4f %%" $row $view $a [expr {100 * $spread}]]
                if {$a in $want && $spread <= $t} { lappend out "$row $view $a: the two writes within tolerance" }
                foreach r $pts {
                    set b [indepx::point_key {*}$r]
                    if {$a ne $b && abs([dict get $M $view $a $row] / [dict get $M $view $b $row] - 1) <= $t} {
                        lappend out "$row $view: $a and $b within tolerance"
                    }
                }
            }
        }
    }
    return $out
} -result {}

cleanupTests

# 52_independent_lab2.test -- issue 35: every figure the grader reports
# for lab 2 (t_eq and v_pch at the short set, schematic and extracted
# views, and the model rows) held against the independent check's own
# simulation (tests/independent/lab2.tcl): its own bench and stimulus, its
# own .lib/.temp per point, its own netlist reading and its own waveform
# measurement, sharing nothing with the grader's deck or .meas lines.
#
# Tolerances, from the measured agreement (reference, 2026-12-17): both
# views agree within 0.002 % on every row and point, since the two decks
# are the same circuit at the same 10 ps step (the lab's tstep).  What
# limits the comparison is the grader's own resolution: its log keeps six
# digits, 0.01 ps steps of the two absolute times (1-3 ns) a t_eq is the
# difference of: up to 0.01 ps, 0.01 % of a 106 ps t_eq.
#   t_eq   0.02 %  (measured at most 0.002 %)
#   v_pch  0.01 %  (measured at most 0.0003 %; six digits of 1.2 V)
# A corner or temperature not applied moves both rows by far more (the
# sensitivity test: ss 85 C run at 27 C).  The bench is symmetric by
# design (one split each way, the same load on both bitlines): the two
# splits' t_eq differ by at most 0.022 % and the four bitline levels by at
# most 0.05 %, so taking the better split instead of the worse is NOT
# reliably caught for t_eq (within its tolerance at five of the six
# points, 0.0015 % beyond it at extracted ss 85 C), and for v_pch only at
# extracted ss 85 C (0.05 %; elsewhere at most 0.009 %).  The spreads are
# printed by the sensitivity test.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tests independent lab2.tcl]

set tol {t_eq 0.0002 v_pch 0.0001}
# model_t_eq, in points of %: our deviation (Icarus against our extracted
# circuit) was within 0.0003 of the grader's; 0.008 allows the report's
# 0.01 ps steps (0.003 % of 163 ps) and still sees the deviation's
# computation off by a factor 2 (the reference's is 0.018 %)
set tol_model 0.008

set ref [file join $::root labs lab2_precharge reference]
set cell $lab2::cell
set work [scratch indep]
set views {schematic extracted}
set wall0 [clock milliseconds]
lassign [grade 2 $ref --corners short] code rep stdout
set gout [scratch grade lab2 [file tail $ref]]
set pkeys [lmap p $lab2::points {indepx::point_key {*}$p}]

# Our runs: every short point on both views, plus the sensitivity run
# (the extracted view's ss 85 C point simulated at 27 C).
set setup ""
set M {}
if {[catch {
    dict set duts schematic [indepx::dut_schematic $ref $cell [file join $work netlist]]
    dict set duts extracted [indepx::dut_extracted [indepx::pex_file $gout $cell $rep] $cell]
    set jobs {}
    foreach view $views {
        foreach p $lab2::points {
            lappend jobs [list [file join $work $view [join $p _]] [lab2::deck [dict get $duts $view] {*}$p]]
        }
    }
    lappend jobs [list [file join $work wrongtemp] [lab2::deck [dict get $duts extracted] ss 27 1.2]]
    set W [indepx::run_all $jobs [nproc]]
    foreach view $views {
        foreach p $lab2::points {
            set w [dict get $W [file join $work $view [join $p _]]]
            if {[lindex $w 0] eq "error"} { error "$view $p: [lindex $w 1]" }
            dict set M $view [indepx::point_key {*}$p] [lab2::measure $w [lindex $p 2]]
        }
    }
    set wt [dict get $W [file join $work wrongtemp]]
    if {[lindex $wt 0] eq "error"} { error "wrong-temperature run: [lindex $wt 1]" }
    set Mwrong [lab2::measure $wt 1.2]
    set ev [lab2::model_events [file join $work model] [file join $ref $cell.v]]
} err]} { set setup $err }
puts "lab 2 independent: grade and runs [expr {([clock milliseconds] - $wall0) / 1000.0}] s wall"

test indep2-graded "the lab 2 reference is graded (the figures below are its)" -body {
    list $code [dict get $rep verdict] $setup
} -result {0 graded {}}

# One test per row and view: every point where the figures disagree.
foreach row $lab2::rows {
    foreach view $views {
        test indep2-$row-$view "lab 2 $row ($view): the grader's figure at every short point is the independent one within [expr {100 * [dict get $tol $row]}] %" -body {
            if {$setup ne ""} { return $setup }
            set mine [dict map {k m} [dict get $M $view] { dict get $m $row }]
            set theirs [indepx::report_rows $rep $row $view]
            puts [format "  %s %s: max |dev| %.4f %%" $row $view [indepx::maxdev $mine $theirs]]
            indepx::deviations $pkeys $mine $theirs [dict get $tol $row]
        } -result {}
    }
}

# model_function: our count of functional mismatches (the bitlines' levels
# at the end of each precharge, the two events of each step) between the
# model under our testbench and our extracted circuit at tt 27 C.
test indep2-model_function "lab 2 model_function: the grader's count of mismatches is ours" -body {
    if {$setup ne ""} { return $setup }
    set w [dict get $W [file join $work extracted tt_27_1.2]]
    set bad [lab2::model_mismatches $ev $w 1.2]
    puts "  model_function: [llength $bad] mismatches (independent)"
    set theirs [dict get [indepx::report_rows $rep model_function model] [indepx::point_key tt 27 1.2]]
    expr {$theirs == [llength $bad] ? "" : "grader $theirs, independent [llength $bad]: $bad"}
} -result {}

test indep2-model_t_eq "lab 2 model_t_eq: the grader's |model / circuit - 1| is ours" -body {
    if {$setup ne ""} { return $setup }
    set k [indepx::point_key tt 27 1.2]
    set m [dict get [lab2::model_figures $ev] t_eq]
    set c [dict get $M extracted $k t_eq]
    puts [format "  model_t_eq: model %.4f ps, extracted circuit %.4f ps, |dev| %.5f %%; grader %.5f %%" $m $c [expr {100 * abs($m / $c - 1)}] [dict get [indepx::report_rows $rep model_t_eq model] $k]]
    indepx::model_dev_check [dict get [indepx::report_rows $rep model_t_eq model] $k] $m $c \
        [dict get [indepx::report_rows $rep t_eq extracted] $k] $tol_model $tol_model
} -result {}

# Sensitivity: each claim the tolerances must hold; the test lists every
# claim that does not.
#  - a wrong temperature: our extracted ss 85 C deck run at 27 C disagrees
#    with the grader's ss 85 C figure, both rows;
#  - a wrong corner: our figures at any two of the three points differ by
#    more than the tolerance, both rows and views;
#  - min for max: v_pch's lowest and highest bitline level at extracted
#    ss 85 C differ by more than its tolerance.  Not claimed: t_eq's two
#    splits and v_pch's levels elsewhere (a symmetric bench, see the
#    header); their spreads are printed.
test indep2-sensitivity "lab 2: the comparison sees a wrong temperature, a wrong corner and (v_pch at ss 85 C) min for max" -body {
    if {$setup ne ""} { return $setup }
    set k [indepx::point_key ss 85 1.2]
    set out {}
    foreach row $lab2::rows all {all_eq all_lv} {
        set t [dict get $tol $row]
        set theirs [dict filter [indepx::report_rows $rep $row extracted] key $k]
        if {![llength [indepx::deviations [list $k] [dict create $k [dict get $Mwrong $row]] $theirs $t]]} {
            lappend out "$row: ss 85 C run at 27 C within tolerance"
        }
        foreach view $views {
            foreach a $pkeys {
                set l [dict get $M $view $a $all]
                set spread [expr {[tcl::mathfunc::max {*}$l] / [tcl::mathfunc::min {*}$l] - 1}]
                puts [format "  %s %s %s: spread of the splits %.4f %%" $row $view $a [expr {100 * $spread}]]
                if {$row eq "v_pch" && $view eq "extracted" && $a eq $k && $spread <= $t} {
                    lappend out "$row $view $a: lowest and highest level within tolerance"
                }
                foreach b $pkeys {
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

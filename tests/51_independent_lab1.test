# 51_independent_lab1.test -- issue 35: every figure the grader reports
# for lab 1 (t_wl_rise, t_wl_fall, wl_high, wl_low at the short set,
# schematic and extracted views, and the model rows) held against the
# independent check's own simulation (tests/independent/lab1.tcl): its own
# bench (register stage, 16-column wordline loads) and address stimulus,
# its own .lib/.temp per point, its own netlist reading and its own
# waveform measurement, sharing nothing with the grader's deck or .meas.
#
# Tolerances, from the measured agreement (reference, 2026-12-17): the
# delays agree within 0.0001 %, wl_low within 0.001 %, wl_high within
# 0.0005 % (the grader logs six digits: 10 uV of a wordline, 0.0008 % of
# VDD).
#   t_wl_rise, t_wl_fall  0.01 %
#   wl_high               0.002 %
#   wl_low                0.01 %  (relative, of a level of 4 uV to 0.5 mV)
# Min for max: the 16 transitions' best and worst delays differ by 12 % or
# more (caught everywhere); the 16 addressed wordlines' levels differ by
# up to 0.035 % after extraction at ss 85 C (caught there) but by less
# than 0.002 % elsewhere (NOT caught: a decoder's selected wordline ends
# at VDD within 10-100 uV at those points); the highest deselected level
# of each step differs from step to step by 0.16 % or more (caught).
# Wrong temperature: the extracted view's ss 85 C point run at 27 C
# disagrees on every row (sensitivity test).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tests independent lab1.tcl]

set tol {t_wl_rise 0.0001 t_wl_fall 0.0001 wl_high 0.00002 wl_low 0.0001}
# model rows, in points of %: our deviation (Icarus against our extracted
# circuit) was within 0.00005 of the grader's on both rows; 0.0015 still
# sees the deviation's computation off by a factor 2 (the reference's
# deviations are 0.0028 and 0.0099 %, so doubled they move by more)
set tol_model 0.0015

set ref [file join $::root labs lab1_decoder reference]
set cell $lab1::cell
set work [scratch indep]
set views {schematic extracted}
set wall0 [clock milliseconds]
lassign [grade 1 $ref --corners short] code rep stdout
set gout [scratch grade lab1 [file tail $ref]]
set pkeys [lmap p $lab1::points {indepx::point_key {*}$p}]

# Our runs: the three points on both views, plus the sensitivity run (the
# extracted view's ss 85 C point simulated at 27 C).
set setup ""
set M {}
if {[catch {
    dict set duts schematic [indepx::dut_schematic $ref $cell [file join $work netlist]]
    dict set duts extracted [indepx::dut_extracted [indepx::pex_file $gout $cell $rep] $cell]
    # the extracted runs are the longest (three times a schematic run): first
    set jobs {}
    foreach view [lreverse $views] {
        foreach p $lab1::points {
            lappend jobs [list [file join $work $view [join $p _]] [lab1::deck [dict get $duts $view] {*}$p]]
        }
        if {$view eq "extracted"} {
            lappend jobs [list [file join $work wrongtemp] [lab1::deck [dict get $duts extracted] ss 27 1.2]]
        }
    }
    set W [indepx::run_all $jobs [nproc]]
    foreach view $views {
        foreach p $lab1::points {
            set w [dict get $W [file join $work $view [join $p _]]]
            if {[lindex $w 0] eq "error"} { error "$view $p: [lindex $w 1]" }
            dict set M $view [indepx::point_key {*}$p] [lab1::measure $w [lindex $p 2]]
        }
    }
    set wt [dict get $W [file join $work wrongtemp]]
    if {[lindex $wt 0] eq "error"} { error "wrong-temperature run: [lindex $wt 1]" }
    set Mwrong [lab1::measure $wt 1.2]
    set ev [lab1::model_events [file join $work model] [file join $ref $cell.v]]
} err]} { set setup $err }
puts "lab 1 independent: grade and runs [expr {([clock milliseconds] - $wall0) / 1000.0}] s wall"

test indep1-graded "the lab 1 reference is graded (the figures below are its)" -body {
    list $code [dict get $rep verdict] $setup
} -result {0 graded {}}

foreach row $lab1::rows {
    foreach view $views {
        test indep1-$row-$view "lab 1 $row ($view): the grader's figure at every short point is the independent one within [expr {100 * [dict get $tol $row]}] %" -body {
            if {$setup ne ""} { return $setup }
            set mine [dict map {k m} [dict get $M $view] { dict get $m $row }]
            set theirs [indepx::report_rows $rep $row $view]
            puts [format "  %s %s: max |dev| %.5f %%" $row $view [indepx::maxdev $mine $theirs]]
            indepx::deviations $pkeys $mine $theirs [dict get $tol $row]
        } -result {}
    }
}

# model_function: our count of functional mismatches (all 16 wordlines'
# levels at the end of every step, each step's two wordline edges inside
# the step) between the model under our testbench and our extracted
# circuit at tt 27 C.
test indep1-model_function "lab 1 model_function: the grader's count of mismatches is ours" -body {
    if {$setup ne ""} { return $setup }
    set w [dict get $W [file join $work extracted tt_27_1.2]]
    set bad [lab1::model_mismatches $ev $w 1.2]
    puts "  model_function: [llength $bad] mismatches (independent)"
    set theirs [dict get [indepx::report_rows $rep model_function model] [indepx::point_key tt 27 1.2]]
    expr {$theirs == [llength $bad] ? "" : "grader $theirs, independent [llength $bad]: [lrange $bad 0 4]"}
} -result {}

foreach row $lab1::model_rows {
    test indep1-model_$row "lab 1 model_$row: the grader's |model / circuit - 1| is ours" -body {
        if {$setup ne ""} { return $setup }
        set k [indepx::point_key tt 27 1.2]
        set m [dict get [lab1::model_figures $ev] $row]
        set c [dict get $M extracted $k $row]
        puts [format "  model_%s: model %.4f ps, extracted circuit %.4f ps, |dev| %.5f %%; grader %.5f %%" $row $m $c [expr {100 * abs($m / $c - 1)}] [dict get [indepx::report_rows $rep model_$row model] $k]]
        indepx::model_dev_check [dict get [indepx::report_rows $rep model_$row model] $k] $m $c \
            [dict get [indepx::report_rows $rep $row extracted] $k] $tol_model $tol_model
    } -result {}
}

# Sensitivity: each claim the tolerances must hold; the test lists every
# claim that does not.
#  - a wrong temperature: our extracted ss 85 C deck run at 27 C disagrees
#    with the grader's ss 85 C figure, every row;
#  - a wrong corner: our figures at any two of the three points differ by
#    more than the tolerance (wl_high on the extracted view only: on the
#    schematic the selected wordline ends within 25 uV of VDD at every
#    point, below the tolerance);
#  - min for max: the best and the worst of the 16 steps differ by more
#    than the tolerance at every point of both views (wl_high: at
#    extracted ss 85 C only, see the header).
test indep1-sensitivity "lab 1: the comparison sees a wrong temperature, a wrong corner and min for max" -body {
    if {$setup ne ""} { return $setup }
    set k [indepx::point_key ss 85 1.2]
    set out {}
    foreach row $lab1::rows all {rises falls highs lows} {
        set t [dict get $tol $row]
        set theirs [dict filter [indepx::report_rows $rep $row extracted] key $k]
        if {![llength [indepx::deviations [list $k] [dict create $k [dict get $Mwrong $row]] $theirs $t]]} {
            lappend out "$row: ss 85 C run at 27 C within tolerance"
        }
        foreach view $views {
            foreach a $pkeys {
                set l [dict get $M $view $a $all]
                set spread [expr {[tcl::mathfunc::max {*}$l] / [tcl::mathfunc::min {*}$l] - 1}]
                puts [format "  %s %s %s: 16 steps spread %.4f %%" $row $view $a [expr {100 * $spread}]]
                if {$spread <= $t && ($row ne "wl_high" || ($view eq "extracted" && $a eq $k))} {
                    lappend out "$row $view $a: best and worst of 16 within tolerance"
                }
                if {$row eq "wl_high" && $view eq "schematic"} continue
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

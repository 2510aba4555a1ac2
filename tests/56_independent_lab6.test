# 56_independent_lab6.test -- issue 35: every figure the grader reports
# for lab 6 (t_resolve, v_read, memory and offset at the short set on the
# schematic and extracted views; the 30-seed Monte Carlo on both views per
# seed, each row's mean, sigma, worst and yield, and the offset figures
# vos_sigma and |mean| + 4 sigma; the two model rows) held against the
# independent check's own simulation (tests/independent/lab6.tcl): its own
# rendering of the bench (data lines behind an ideal switch, lab 4's pass
# devices, the in-bench successive-approximation search on its own
# integrator, the memory check, the output loads, SAE through the register
# stage), its own cycle sequence, .lib/.temp per point, netlist reading and
# waveform measurement; the behavioural model under its own Icarus bench.
# The whole bench is rendered: every row is covered.
#
# Tolerances, from the measured agreement (reference, 2026-12-17, both at
# the lab's 20 ps step; the grader's figures are themselves not converged
# at that step: see below):
#   t_resolve  1.5 %    measured <= 0.82 % at the points, <= 1.06 % per seed
#   v_read     0.05 %   measured <= 0.016 %, per seed <= 0.011 %
#   memory     2 %      measured <= 1.3 % (extracted ss 85 C, where the
#                       4 mV read is still moving at its sample), per seed
#                       <= 0.33 %
#   offset     0.25 mV at the points (the search's resolution; measured
#                       <= 0.1 mV); per seed 2 mV (measured <= 1.53 mV)
# The search at 20 ps is only good to about a millivolt: run at 1-2 ps
# (converged), seeds 10 and 14 of the schematic end at 9.03 and -5.43 mV,
# where the grader reports 10.18 and -5.16 mV and this deck at 20 ps 8.77
# and -6.70 mV (a near-threshold decision of a mid-search cycle, half
# decided at its sample, moves the integrator by a different fraction).
# Monte Carlo statistics: each row's tolerance (v_read and memory in
# points of %: their sigma, thousandths of a point, is numerical noise),
# sigma of t_resolve 10 % (measured -4.6 % / +4.3 %), the offset's mean
# 0.3 mV (measured 0.17 mV), vos_sigma and |mean| + 4 sigma 5 % (measured
# <= 1.7 %), plus half a unit of the last digit the report prints.
# Min for max: the two 100 mV reads' resolve times differ by 6-10 % at
# every point (caught); the memory check's two reads by 4 % at extracted
# ss 85 C (caught there) and by less than 0.05 % elsewhere; v_read's four
# reads are full swings within 0.04 % of each other on the schematic (NOT
# caught there), 0.4 % at extracted ss 85 C (caught).  A wrong
# temperature: the extracted ss 85 C deck run at 27 C disagrees on
# t_resolve, v_read and memory (the offset, 0.3-0.5 mV, does not move by
# its tolerance).  A swapped SN/SNB (or DOUT/DOUTB) turns v_read negative
# and every per-seed offset's sign (caught for |offset| > 2 mV: 22 of the
# 30 extracted seeds).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tests independent lab6.tcl]

set tol {t_resolve 0.015 v_read 0.0005 memory 0.02}
set tol_offset 0.25
set tol_offset_seed 2.0
set tol_t_sigma 0.10
set tol_vos_mean 0.3
set tol_vos_fig 0.05
set rows {t_resolve v_read memory offset}
set views {schematic extracted}
set cell $lab6::cell
set ref [file join $::root labs lab6_sense_amp reference]
set work [scratch indep]
set seeds {}
for {set k 1} {$k <= 30} {incr k} { lappend seeds $k }

set wall0 [clock milliseconds]
lassign [grade 6 $ref --corners short] code rep stdout
set gout [scratch grade lab6 [file tail $ref]]
set wall_grade [expr {([clock milliseconds] - $wall0) / 1000.0}]

proc points {rep view} {
    lsort -unique [lmap r [dict get $rep rows] {expr {[dict get $r view] eq $view ? [list [dict get $r process] [dict get $r temp_c]] : [continue]}}]
}
proc figure {rep id view p} {
    foreach r [dict get $rep rows] {
        if {[dict get $r id] eq $id && [dict get $r view] eq $view && [dict get $r process] eq [lindex $p 0] && [dict get $r temp_c] == [lindex $p 1]} {
            return [dict get $r measured]
        }
    }
    return ""
}
# Our figure against the grader's: offset in mV (|offset| at a point),
# the others relative.
proc off {m g tol} { expr {$m ne "" && $g ne "" && abs(abs($m) - $g) <= $tol} }
proc rel {m g tol} { expr {$m ne "" && $g ne "" && [ix46::dev $m $g] <= $tol} }

# Our runs: the Monte Carlo of each view, every graded point of both
# views, and the sensitivity run (the extracted ss 85 C deck at 27 C).
set setup ""
set M {}
set MC {}
set wall1 [clock milliseconds]
if {[catch {
    if {$code != 0} { error "the grade exited $code" }
    dict set duts schematic [ix46::dut_schematic $ref $cell [file join $work netlist]]
    set pex [dict get $rep checks pex summary]
    set pexf [file join $gout phys $cell.[expr {[string match "R+C*" $pex] ? "pex_rc" : "pex_c"}].spice]
    dict set duts extracted [ix46::dut_extracted $pexf $cell]
    set jobs {}
    foreach view [lreverse $views] {
        lappend jobs [list [file join $work mc_$view] [lab6::deck [dict get $duts $view] tt_mm 27 $seeds]]
    }
    lappend jobs [list [file join $work wrongtemp] [lab6::deck [dict get $duts extracted] ss 27]]
    foreach view [lreverse $views] {
        foreach p [points $rep $view] {
            lappend jobs [list [file join $work $view [join $p _]] [lab6::deck [dict get $duts $view] {*}$p]]
        }
    }
    set errs [ix46::run_all $jobs [nproc]]
    foreach j $jobs e $errs { if {$e ne ""} { error "[lindex $j 0]: $e" } }
    foreach view $views {
        foreach p [points $rep $view] {
            dict set M $view $p [lab6::measure [indep::read_wrdata [file join $work $view [join $p _] waves.txt]]]
        }
        foreach k $seeds {
            dict set MC $view $k [lab6::measure [ix46::mc_waves [file join $work mc_$view] $k]]
        }
    }
    set Mwrong [lab6::measure [indep::read_wrdata [file join $work wrongtemp waves.txt]]]
    set mm [lab6::model_measure [lab6::model_run $ref [file join $work model]]]
} err]} { set setup $err }
set wall_runs [expr {([clock milliseconds] - $wall1) / 1000.0}]
puts "lab 6 independent: grade $wall_grade s, independent runs $wall_runs s wall ([ix46::cpu_seconds] s CPU of ngspice and Icarus)"

test indep6-graded "the lab 6 reference is graded at tt 27 C and two extremes on both views, and every independent run ran" -body {
    list $code [dict get $rep verdict] [lmap v $views {llength [points $rep $v]}] \
        [lmap v $views {expr {[list tt 27] in [points $rep $v]}}] $setup
} -result {0 graded {3 3} {1 1} {}}

foreach row $rows {
    foreach view $views {
        set what [expr {$row eq "offset" ? "$tol_offset mV" : "[expr {100 * [dict get $tol $row]}] %"}]
        test indep6-$row-$view "lab 6 $row ($view): the grader's figure at every graded point is the independent one within $what" -body {
            if {$setup ne ""} { return $setup }
            set out {}
            foreach p [points $rep $view] {
                set g [figure $rep $row $view $p]
                set m [dict get $M $view $p $row]
                if {$row eq "offset"} {
                    set ok [off $m $g $tol_offset]
                    puts [format "  %s %s %-8s grader %10.4f independent %10s  (refused: %s)" $row $view $p $g $m [dict get $M $view $p refused]]
                } else {
                    set ok [rel $m $g [dict get $tol $row]]
                    puts [format "  %s %s %-8s grader %10.4f independent %10.4f  %+.4f %%" $row $view $p $g $m [expr {100 * ($m / $g - 1)}]]
                }
                if {!$ok} { lappend out "$p: grader $g, independent $m" }
            }
            return $out
        } -result {}
    }
}

# The grader's per-seed figures from its logged measures (OUT/mc_VIEW/...),
# each formed by its row's definition over the documented sequence
# (lab6::senses): the slower 100 mV read, the smallest signed read of the
# four, the smaller memory read, the search's end (signed).
proc grader_seed {log k} {
    set s [dict get $log $k]
    set vdd [dict get $s vdd_level]
    set tr {}; set rd {}; set mem {}
    dict for {kk st} [lab6::senses] {
        set d [dict get $st d]
        set sg [expr {$d > 0 ? 1.0 : -1.0}]
        switch [dict get $st kind] {
            r { lappend tr [expr {1e12 * [dict get $s tr_$kk]}]; lappend rd [expr {100 * $sg * ([dict get $s q_$kk] - [dict get $s qb_$kk]) / $vdd}] }
            m { lappend rd [expr {100 * $sg * ([dict get $s q_$kk] - [dict get $s qb_$kk]) / $vdd}] }
            h { lappend mem [expr {100 * $sg * [dict get $s hd_$kk] / $vdd}] }
        }
    }
    dict create t_resolve [tcl::mathfunc::max {*}$tr] v_read [tcl::mathfunc::min {*}$rd] \
        memory [tcl::mathfunc::min {*}$mem] offset [expr {1e3 * [dict get $s vos]}]
}

foreach view $views {
    test indep6-mc-seeds-$view "lab 6 Monte Carlo ($view): every seed's t_resolve, v_read, memory and offset are the independent sample's within tolerance" -body {
        if {$setup ne ""} { return $setup }
        set log [ix46::grader_mc_log [file join $gout mc_$view]]
        set out {}
        set worst {t_resolve 0 v_read 0 memory 0 offset 0}
        foreach k $seeds {
            if {![dict exists $log $k]} { lappend out "seed $k: not in the grader's log"; continue }
            set g [grader_seed $log $k]
            foreach row $rows {
                set m [dict get $MC $view $k $row]
                set gv [dict get $g $row]
                if {$row eq "offset"} {
                    set d [expr {$m eq "" ? 1e9 : abs($m - $gv)}]
                    set ok [expr {$d <= $tol_offset_seed}]
                } else {
                    set d [ix46::dev $m $gv]
                    set ok [expr {$d <= [dict get $tol $row]}]
                }
                if {$d > [dict get $worst $row]} { dict set worst $row $d }
                if {!$ok} { lappend out "seed $k $row: grader $gv, independent $m" }
            }
        }
        puts [format "  mc %s: %d seeds, max |dev| t_resolve %.3f %%, v_read %.4f %%, memory %.3f %%, offset %.3f mV" $view [llength $seeds] \
            [expr {100 * [dict get $worst t_resolve]}] [expr {100 * [dict get $worst v_read]}] [expr {100 * [dict get $worst memory]}] [dict get $worst offset]]
        return $out
    } -result {}
}

# A printed figure G against ours M: TOL (relative) or ABS, plus half a
# unit of the last digit printed.
proc printed_ok {m g tol {abs 0.0}} {
    set dec [expr {[regexp {\.(\d+)} $g -> f] ? [string length $f] : 0}]
    expr {abs($m - $g) <= max($tol * abs($g), $abs) + 0.5 * 10.0 ** (-$dec) + 1e-12}
}

foreach view $views {
    test indep6-mc-stats-$view "lab 6 Monte Carlo ($view): each row's yield, mean, sigma and worst, and the offset figures, are the independent samples'" -body {
        if {$setup ne ""} { return $setup }
        set sfx [expr {$view eq "extracted" ? "_extracted" : ""}]
        set out {}
        foreach row {t_resolve v_read memory} {
            set s [dict get $rep checks mc_$row$sfx summary]
            if {![regexp {yield (\d+)/(\d+).*mean (\S+) \S+ (\S+) worst (\S+)} $s -> ny nn gmean gsig gworst]} {
                lappend out "mc_$row$sfx: cannot read '$s'"; continue
            }
            set xs [lmap k $seeds {dict get $MC $view $k $row}]
            foreach r [dict get $rep rows] { if {[dict get $r id] eq $row} { set lim [dict get $r limit]; set bound [dict get $r bound] } }
            set pass [llength [lmap x $xs {expr {($bound eq "min" ? $x >= $lim : $x <= $lim) ? 1 : [continue]}}]]
            set mine [dict create mean [ix46::mean $xs] sigma [ix46::sigma $xs] \
                worst [expr {$bound eq "min" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]]
            puts [format "  mc_%s%s: grader yield %s/%s mean %s sigma %s worst %s; independent %d/%d mean %.4f sigma %.5f worst %.4f" \
                $row $sfx $ny $nn $gmean $gsig $gworst $pass [llength $xs] [dict get $mine mean] [dict get $mine sigma] [dict get $mine worst]]
            if {$ny != $pass || $nn != [llength $xs]} { lappend out "mc_$row$sfx yield: grader $ny/$nn, independent $pass/[llength $xs]" }
            set t [dict get $tol $row]
            # v_read and memory in points of % (their tolerance of ~100 %)
            set abs [expr {$row eq "t_resolve" ? 0.0 : 100 * $t}]
            foreach {stat g st} [list mean $gmean $t sigma $gsig [expr {$row eq "t_resolve" ? $tol_t_sigma : $t}] worst $gworst $t] {
                if {![printed_ok [dict get $mine $stat] $g $st $abs]} { lappend out "mc_$row$sfx $stat: grader $g, independent [dict get $mine $stat]" }
            }
        }
        # the offset figures: every sample's offset formed (none refused)
        set vos [lmap k $seeds {dict get $MC $view $k offset}]
        if {"" in $vos} { lappend out "an independent sample's offset was refused: [lmap k $seeds {expr {[dict get $MC $view $k refused] eq {} ? [continue] : "$k: [dict get $MC $view $k refused]"}}]" ; return $out }
        set mean [ix46::mean $vos]
        set sig [ix46::sigma $vos]
        set mine [dict create vos_sigma $sig vos_4sigma [expr {abs($mean) + 4 * $sig}]]
        foreach fig {vos_sigma vos_4sigma} {
            set s [dict get $rep checks mc_$fig$sfx summary]
            if {![regexp {^(\S+) mV .*mean (\S+) \S+ (\S+) mV} $s -> gval gmean gsig]} { lappend out "mc_$fig$sfx: cannot read '$s'"; continue }
            puts [format "  mc_%s%s: grader %s (mean %s sigma %s); independent %.4f (mean %.4f sigma %.4f)" $fig $sfx $gval $gmean $gsig [dict get $mine $fig] $mean $sig]
            if {![printed_ok [dict get $mine $fig] $gval $tol_vos_fig]} { lappend out "mc_$fig$sfx: grader $gval, independent [dict get $mine $fig]" }
            if {![printed_ok $sig $gsig $tol_vos_fig]} { lappend out "mc_$fig$sfx sigma: grader $gsig, independent $sig" }
            if {![printed_ok $mean $gmean 0 $tol_vos_mean]} { lappend out "mc_$fig$sfx mean: grader $gmean, independent $mean" }
        }
        return $out
    } -result {}
}

# model_t_resolve is |model / circuit - 1| in %, model_function a count of
# mismatches: ours are the model under our bench against our extracted
# circuit at tt 27 C, to t_resolve's tolerance in points of %.
test indep6-model_t_resolve "lab 6 model_t_resolve: the grader's |model / circuit - 1| is the independent one" -body {
    if {$setup ne ""} { return $setup }
    set c [dict get $M extracted {tt 27} t_resolve]
    set m [dict get $mm t_resolve]
    set mine [expr {100 * abs($m / $c - 1)}]
    set g [figure $rep model_t_resolve model {tt 27}]
    puts [format "  model_t_resolve: model %.3f ps, independent extracted %.3f ps: %.4f %%; grader %s %%" $m $c $mine $g]
    expr {$g ne "" && abs($mine - $g) <= 100 * [dict get $tol t_resolve] ? "" : "grader $g %, independent $mine %"}
} -result {}

test indep6-model_function "lab 6 model_function: the grader's count of mismatches is the independent one" -body {
    if {$setup ne ""} { return $setup }
    set bad [lab6::model_function $mm [indep::read_wrdata [file join $work extracted tt_27 waves.txt]]]
    set g [figure $rep model_function model {tt 27}]
    puts "  model_function: grader $g, independent [llength $bad] [lrange $bad 0 3]"
    expr {$g ne "" && $g == [llength $bad] ? "" : "grader $g, independent [llength $bad]: $bad"}
} -result {}

# Sensitivity (each claim that does not hold is listed):
#  - min for max: t_resolve's two reads differ by more than the tolerance
#    at every point of both views; v_read's and memory's reads at extracted
#    ss 85 C;
#  - a wrong temperature: the extracted ss 85 C deck run at 27 C disagrees
#    with the grader's ss 85 C figures (t_resolve, v_read, memory);
#  - swapped outputs: v_read turns negative; swapped sign of every
#    sample's offset: every seed beyond the 2 mV tolerance disagrees.
test indep6-sensitivity "lab 6: the comparison sees min for max, a wrong temperature and a swapped sense" -body {
    if {$setup ne ""} { return $setup }
    set out {}
    foreach view $views {
        foreach p [points $rep $view] {
            foreach row {t_resolve v_read memory} all {resolves reads mems} {
                set l [dict get $M $view $p $all]
                set spread [expr {[tcl::mathfunc::max {*}$l] / [tcl::mathfunc::min {*}$l] - 1}]
                puts [format "  %s %s %s: reads spread %.4f %%" $row $view $p [expr {100 * $spread}]]
                if {$spread <= [dict get $tol $row] && ($row eq "t_resolve" || ($view eq "extracted" && $p eq {ss 85}))} {
                    lappend out "$row $view $p: best and worst read within tolerance"
                }
            }
        }
    }
    foreach row {t_resolve v_read memory} {
        set g [figure $rep $row extracted {ss 85}]
        set d [ix46::dev [dict get $Mwrong $row] $g]
        puts [format "  %s extracted ss 85 C deck at 27 C: %.4f against %.4f (%.2f %%)" $row [dict get $Mwrong $row] $g [expr {100 * $d}]]
        if {$d <= [dict get $tol $row]} { lappend out "$row: ss 85 C run at 27 C within tolerance" }
    }
    set w [ix46::lc [indep::read_wrdata [file join $work schematic tt_27 waves.txt]]]
    foreach {a b} {v(dout) v(doutb)} { set x [dict get $w $a]; dict set w $a [dict get $w $b]; dict set w $b $x }
    set vr [dict get [lab6::measure $w] v_read]
    if {[rel $vr [figure $rep v_read schematic {tt 27}] [dict get $tol v_read]]} { lappend out "DOUT/DOUTB swapped: v_read $vr within tolerance" }
    set log [ix46::grader_mc_log [file join $gout mc_extracted]]
    set big 0; set seen 0
    foreach k $seeds {
        set g [dict get [grader_seed $log $k] offset]
        if {abs($g) <= $tol_offset_seed} continue
        incr big
        if {abs(-[dict get $MC extracted $k offset] - $g) > $tol_offset_seed} { incr seen }
    }
    puts "  offset sign swapped: $seen of the $big extracted seeds beyond $tol_offset_seed mV disagree"
    if {$seen < $big} { lappend out "offset sign swapped: only $seen of $big seeds disagree" }
    return $out
} -result {}

cleanupTests

# 54_independent_lab4.test -- issue 35: every figure the grader reports
# for lab 4 (v_sense and t_mux at the short set on the schematic and
# extracted views, the 30-seed Monte Carlo on both views per seed and its
# mean, sigma, worst and yield, and the two model rows) held against the
# independent check's own simulation (tests/independent/lab4.tcl): its own
# rendering of the one-hot bench (16-row columns, rows 0-3 real cells, Q by
# row 0111 0100 1101 0001, precharge, sense-node load, register-stage
# selects), its own stimulus, .lib/.temp per point, netlist reading and
# waveform measurement; the behavioural model under its own Icarus bench.
#
# Tolerances, from the measured agreement (reference, 2026-12-17, the
# lab's 10 ps step): v_sense agrees within 0.0003 % at every point and
# seed; t_mux within 0.012 % (the report rounds it to 0.01 ps) and per seed
# within 0.02 % (the grader logs the two crossing times with six digits:
# +-0.01 ps of a 40 ps lag).  Run at 5 ps (2 ps) instead, our figures
# move by up to 0.03 % (0.04 %) on v_sense and 0.13 % (0.19 %) on t_mux:
# the time step is the lab's (constraints.tcl, tstep 10p), and a grader
# that changed it would be flagged.
#   v_sense  0.005 %       t_mux  0.05 %
# Monte Carlo statistics: the same tolerances plus half a unit of the last
# digit the report prints (three significant digits).
# Min for max: on the extracted view the four reads differ by 1.5-4 %
# (caught at every point); on the schematic by 0.05-0.1 % (v_sense, caught)
# and 0.07-0.28 % (t_mux, caught).  A wrong temperature: the schematic's
# ss 85 C deck run at 27 C disagrees on both rows.  A swapped sense (SN for
# SNB) makes v_sense negative.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tests independent lab4.tcl]

set tol {v_sense 0.00005 t_mux 0.0005}
set rows {v_sense t_mux}
set views {schematic extracted}
set cell $lab4::cell
set ref [file join $::root labs lab4_column_mux reference]
set work [scratch indep]
set seeds {}
for {set k 1} {$k <= 30} {incr k} { lappend seeds $k }

set wall0 [clock milliseconds]
lassign [grade 4 $ref --corners short] code rep stdout
set gout [scratch grade lab4 [file tail $ref]]
set wall_grade [expr {([clock milliseconds] - $wall0) / 1000.0}]

# The graded points of VIEW as {process temp} pairs, and the report's figure.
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

# Our runs: the Monte Carlo of each view (one ngspice each, the longest,
# first), every graded point of both views, and the sensitivity run (the
# schematic's ss 85 C deck at 27 C).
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
        lappend jobs [list [file join $work mc_$view] [lab4::deck [dict get $duts $view] tt_mm 27 $seeds]]
    }
    foreach view [lreverse $views] {
        foreach p [points $rep $view] {
            lappend jobs [list [file join $work $view [join $p _]] [lab4::deck [dict get $duts $view] {*}$p]]
        }
    }
    lappend jobs [list [file join $work wrongtemp] [lab4::deck [dict get $duts schematic] ss 27]]
    set errs [ix46::run_all $jobs [nproc]]
    foreach j $jobs e $errs { if {$e ne ""} { error "[lindex $j 0]: $e" } }
    foreach view $views {
        foreach p [points $rep $view] {
            dict set M $view $p [lab4::measure [indep::read_wrdata [file join $work $view [join $p _] waves.txt]]]
        }
        foreach k $seeds {
            dict set MC $view $k [lab4::measure [ix46::mc_waves [file join $work mc_$view] $k]]
        }
    }
    set Mwrong [lab4::measure [indep::read_wrdata [file join $work wrongtemp waves.txt]]]
    set mm [lab4::model_measure [lab4::model_run $ref [file join $work model]]]
} err]} { set setup $err }
set wall_runs [expr {([clock milliseconds] - $wall1) / 1000.0}]
puts "lab 4 independent: grade $wall_grade s, independent runs $wall_runs s wall ([ix46::cpu_seconds] s CPU of ngspice and Icarus)"

test indep4-graded "the lab 4 reference is graded at tt 27 C and two extremes on both views, and every independent run ran" -body {
    list $code [dict get $rep verdict] [lmap v $views {llength [points $rep $v]}] \
        [lmap v $views {expr {[list tt 27] in [points $rep $v]}}] $setup
} -result {0 graded {3 3} {1 1} {}}

foreach row $rows {
    foreach view $views {
        test indep4-$row-$view "lab 4 $row ($view): the grader's figure at every graded point is the independent one within [expr {100 * [dict get $tol $row]}] %" -body {
            if {$setup ne ""} { return $setup }
            set out {}
            foreach p [points $rep $view] {
                set g [figure $rep $row $view $p]
                set m [dict get $M $view $p $row]
                set d [ix46::dev $m $g]
                puts [format "  %s %s %-8s grader %10.4f independent %10.4f  %+.4f %%" $row $view $p $g $m [expr {100 * ($m / $g - 1)}]]
                if {$g eq "" || $d > [dict get $tol $row]} { lappend out "$p: grader $g, independent $m" }
            }
            return $out
        } -result {}
    }
}

# The grader's per-seed figures: its Monte Carlo logs every sample's
# measures (OUT/mc_VIEW/...); each row is formed from them by its
# definition (the smallest signed differential, the largest lag).
proc grader_seed {log k} {
    set s [dict get $log $k]
    set vs {}; set lags {}
    dict for {n v} $s {
        if {[regexp {^dp_(\d+)$} $n]} { lappend vs [expr {1e3 * $v}] }
        if {[regexp {^dn_(\d+)$} $n]} { lappend vs [expr {-1e3 * $v}] }
        if {[regexp {^tsn_(\d+)$} $n -> i]} { lappend lags [expr {1e12 * ($v - [dict get $s tbl_$i])}] }
    }
    if {[llength $vs] != 4 || [llength $lags] != 4} { error "sample $k: the log has [llength $vs] differentials and [llength $lags] lags, not 4" }
    dict create v_sense [tcl::mathfunc::min {*}$vs] t_mux [tcl::mathfunc::max {*}$lags]
}

foreach view $views {
    test indep4-mc-seeds-$view "lab 4 Monte Carlo ($view): every seed's v_sense and t_mux are the independent sample's within tolerance" -body {
        if {$setup ne ""} { return $setup }
        set log [ix46::grader_mc_log [file join $gout mc_$view]]
        set out {}
        set worst {v_sense 0 t_mux 0}
        foreach k $seeds {
            if {![dict exists $log $k]} { lappend out "seed $k: not in the grader's log"; continue }
            set g [grader_seed $log $k]
            foreach row $rows {
                set d [ix46::dev [dict get $MC $view $k $row] [dict get $g $row]]
                if {$d > [dict get $worst $row]} { dict set worst $row $d }
                if {$d > [dict get $tol $row]} { lappend out "seed $k $row: grader [dict get $g $row], independent [dict get $MC $view $k $row]" }
            }
        }
        puts [format "  mc %s: %d seeds, max |dev| v_sense %.5f %%, t_mux %.5f %%" $view [llength $seeds] \
            [expr {100 * [dict get $worst v_sense]}] [expr {100 * [dict get $worst t_mux]}]]
        return $out
    } -result {}
}

# A printed figure G against ours M: the tolerance plus half a unit of
# the last digit printed.
proc printed_ok {m g tol} {
    set dec [expr {[regexp {\.(\d+)} $g -> f] ? [string length $f] : 0}]
    expr {abs($m - $g) <= $tol * abs($g) + 0.5 * 10.0 ** (-$dec) + 1e-12}
}

foreach view $views {
    test indep4-mc-stats-$view "lab 4 Monte Carlo ($view): the reported yield, mean, sigma and worst are the independent samples'" -body {
        if {$setup ne ""} { return $setup }
        set out {}
        foreach row $rows {
            set name mc_$row[expr {$view eq "extracted" ? "_extracted" : ""}]
            set s [dict get $rep checks $name summary]
            if {![regexp {yield (\d+)/(\d+).*mean (\S+) \S+ (\S+) worst (\S+)} $s -> ny nn gmean gsig gworst]} {
                lappend out "$name: cannot read '$s'"; continue
            }
            set xs [lmap k $seeds {dict get $MC $view $k $row}]
            # the row's limit and sense from the table (every point has it)
            foreach r [dict get $rep rows] { if {[dict get $r id] eq $row} { set lim [dict get $r limit]; set bound [dict get $r bound] } }
            set pass [llength [lmap x $xs {expr {($bound eq "min" ? $x >= $lim : $x <= $lim) ? 1 : [continue]}}]]
            set mine [dict create mean [ix46::mean $xs] sigma [ix46::sigma $xs] \
                worst [expr {$bound eq "min" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]]
            puts [format "  %s: grader yield %s/%s mean %s sigma %s worst %s; independent %d/%d mean %.4f sigma %.4f worst %.4f" \
                $name $ny $nn $gmean $gsig $gworst $pass [llength $xs] [dict get $mine mean] [dict get $mine sigma] [dict get $mine worst]]
            if {$ny != $pass || $nn != [llength $xs]} { lappend out "$name yield: grader $ny/$nn, independent $pass/[llength $xs]" }
            foreach {stat g} [list mean $gmean sigma $gsig worst $gworst] {
                if {![printed_ok [dict get $mine $stat] $g [dict get $tol $row]]} { lappend out "$name $stat: grader $g, independent [dict get $mine $stat]" }
            }
        }
        return $out
    } -result {}
}

# model_t_mux is |model / circuit - 1| in %, model_function a count of
# mismatches: ours are the model under our bench against our extracted
# circuit at tt 27 C.  model_t_mux to 0.05 points of % (t_mux's tolerance
# on the circuit, with the model's figure exact to 1 fs).
test indep4-model_t_mux "lab 4 model_t_mux: the grader's |model / circuit - 1| is the independent one" -body {
    if {$setup ne ""} { return $setup }
    set c [dict get $M extracted {tt 27} t_mux]
    set m [dict get $mm t_mux]
    set mine [expr {100 * abs($m / $c - 1)}]
    set g [figure $rep model_t_mux model {tt 27}]
    puts [format "  model_t_mux: model %.3f ps, independent extracted %.3f ps: %.4f %%; grader %s %%" $m $c $mine $g]
    expr {$g ne "" && abs($mine - $g) <= 100 * [dict get $tol t_mux] ? "" : "grader $g %, independent $mine %"}
} -result {}

test indep4-model_function "lab 4 model_function: the grader's count of mismatches is the independent one" -body {
    if {$setup ne ""} { return $setup }
    set bad [lab4::model_function $mm [dict get $M extracted {tt 27}] [indep::read_wrdata [file join $work extracted tt_27 waves.txt]]]
    set g [figure $rep model_function model {tt 27}]
    puts "  model_function: grader $g, independent [llength $bad] [lrange $bad 0 3]"
    expr {$g ne "" && $g == [llength $bad] ? "" : "grader $g, independent [llength $bad]: $bad"}
} -result {}

# Sensitivity: the claims the tolerances must hold (each one that does not
# is listed).
#  - min for max: at every extracted point the best and the worst of the
#    four reads differ by more than the tolerance, and so they do on the
#    schematic for each row at one point at least;
#  - a wrong temperature: the schematic ss 85 C deck run at 27 C disagrees
#    with the grader's ss 85 C figure on both rows;
#  - a swapped sense (SN - SNB for SNB - SN): v_sense changes sign.
test indep4-sensitivity "lab 4: the comparison sees min for max, a wrong temperature and a swapped sense" -body {
    if {$setup ne ""} { return $setup }
    set out {}
    foreach row $rows {
        foreach view $views {
            set caught 0
            foreach p [points $rep $view] {
                set l [lmap {k r} [dict get $M $view $p reads] {dict get $r $row}]
                set spread [expr {[tcl::mathfunc::max {*}$l] / [tcl::mathfunc::min {*}$l] - 1}]
                puts [format "  %s %s %s: four reads spread %.4f %%" $row $view $p [expr {100 * $spread}]]
                if {$spread > [dict get $tol $row]} { incr caught } elseif {$view eq "extracted"} { lappend out "$row $view $p: best and worst read within tolerance" }
            }
            if {!$caught} { lappend out "$row $view: min for max caught at no point" }
        }
        set g [figure $rep $row schematic {ss 85}]
        set d [ix46::dev [dict get $Mwrong $row] $g]
        puts [format "  %s schematic ss 85 C deck at 27 C: %.4f against %.4f (%.2f %%)" $row [dict get $Mwrong $row] $g [expr {100 * $d}]]
        if {$d <= [dict get $tol $row]} { lappend out "$row: ss 85 C run at 27 C within tolerance" }
    }
    set w [indep::read_wrdata [file join $work schematic tt_27 waves.txt]]
    set swapped [ix46::lc $w]
    foreach {a b} {v(sn) v(snb)} { set x [dict get $swapped $a]; dict set swapped $a [dict get $swapped $b]; dict set swapped $b $x }
    set vs [dict get [lab4::measure $swapped] v_sense]
    if {[ix46::dev $vs [figure $rep v_sense schematic {tt 27}]] <= [dict get $tol v_sense]} { lappend out "SN/SNB swapped: v_sense $vs within tolerance" }
    return $out
} -result {}

cleanupTests

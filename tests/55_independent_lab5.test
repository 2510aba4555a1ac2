# 55_independent_lab5.test -- level 5: lab 5's reported figures against
# simulations that share neither the grader's deck nor its measurement
# (tests/independent/lab5.tcl, liberty.tcl: their own bench text, PWL
# stimulus, netlist reading and waveform measurement).
#
# The lab 5 reference is graded at the short set through bin/mice; every
# row (t_wake, i_sleep, pattern, t_access) at every graded point of the
# schematic view, and at ss 85 C (the binding point) of the extracted view,
# is held to the independent deck's figure: each extracted slice run costs
# four to five CPU-minutes, and tt 27 C and ff 85 C extracted would add
# 4-5 minutes to CI on two cores, which the slowest machine speed seen
# (README, CI time: about 53 minutes) cannot spare.  Its tt 27 C Liberty file is
# built as tests/16_liberty.test builds it (grade, schematic_only,
# mice::handover::views, characterised at tt 27 C only in the suite:
# tests/common.tcl; the suite's cache shares the characterisation), the
# ss 85 C and ff 85 C files are the committed ones (`make liberty WRITE=1
# VIEW=schematic`, the full plan), and each entry type is held to an
# independent deck: access cell_fall and
# fall_transition, precharge cell_rise and rise_transition and their
# sense, pin capacitance of a rail and of D0, leakage asleep and awake,
# and each write constraint tried on its own D edge just inside and just
# outside the file's figure.
#
# CI cost, measured 2026-12-17 (ngspice CPU seconds, six runs at once on
# the 8-core machine; two at once on two cores they run faster): the
# independent decks are 3 schematic slice runs (56-62 s each), one
# extracted R+C run (194 s), one schematic run at a wrong temperature
# (60 s) and two Liberty decks (read 35 s, write trials 50 s).  The grade's
# 6 runs (schematic about 50 s each, extracted 230-300 s) and the tt 27 C
# characterisation (8 decks, 32-47 s each) are shared through the suite's
# cache with 12_lab5, 16_liberty and 45_proof_lab5: the file that comes
# first pays for them (in CI, this one).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tests independent liberty.tcl]

# Grading twice (bin/mice for the rows, in process for the hand-over's
# runs) must not simulate twice: without the suite's cache, a cache of
# this file's own.
if {![info exists env(MICE_SIM_CACHE)] || $env(MICE_SIM_CACHE) eq ""} {
    set env(MICE_SIM_CACHE) [scratch simcache]
    file mkdir $env(MICE_SIM_CACHE)
}

set lab [mice::lab::load 5]
set ref [mice::lab::dir 5]/reference
set cell [mice::lab::get $lab cell]
lassign [grade 5 $ref --corners short] gcode grep gout
set gdir [scratch grade lab5 reference]
set rows [dict get $grep rows]
set points [lsort -unique [lmap r $rows {list [dict get $r process] [dict get $r temp_c]}]]
set views [lsort -unique [lmap r $rows {dict get $r view}]]

# The Liberty files: tt 27 C as 16_liberty.test builds it (the in-process
# grade reuses the runs bin/mice made, through the cache), the other points
# the committed files (the suite characterises tt 27 C only).
set hout [scratch handover]
set hrep [mice::grade::run 5 $ref [dict create corners short jobs [nproc] out $hout]]
set hv [mice::handover::views $lab $ref [schematic_only $hrep] $hout]
set libfiles {}
set libnote "no hand-over views"
if {$hv ne ""} {
    foreach f [dict values [dict filter [dict get $hv files] key liberty*]] {
        dict set libfiles [lib5::point_of [lib5::read $f]] $f
    }
    set libnote [join [lsearch -all -inline [split [dict get $hv details] \n] "*Liberty*"] "; "]
}
set libbuilt [dict keys $libfiles]
foreach f [lsort [glob -nocomplain -directory [file join [mice::lab::dir 5] handover] *.lib]] {
    set p [lib5::point_of [lib5::read $f]]
    if {![dict exists $libfiles $p]} { dict set libfiles $p $f }
}
# A test that needs the Liberty file at point P: its path, or an error
# that says why there is none.
proc libfile {p} {
    global libfiles libnote
    if {![dict exists $libfiles $p]} { error "no Liberty file at $p: $libnote" }
    dict get $libfiles $p
}

# ---- the independent decks, at most [nproc] at once -------------------------
set work [scratch indep]
file mkdir $work
set duts {}
dict set duts schematic [file join $work dut_schematic.spice]
indep::spit [dict get $duts schematic] [l5::dut_schematic $ref [file join $work xschem]]
# the extracted netlist the grade simulated: R+C, or C only when the pex
# check says it set the R+C one aside
set pex [dict get $grep checks pex summary]
set xfile [file join $gdir phys $cell.[expr {[regexp {R\+C} $pex] ? "pex_rc" : "pex_c"}].spice]
dict set duts extracted [file join $work dut_extracted.spice]
indep::spit [dict get $duts extracted] [l5::dut_extracted $xfile]

set me [file join $::root tests independent]
set tclsh [info nameofexecutable]
set jobs {}
# the extracted runs first: they are the long ones.  The extracted view is
# held at ss 85 C only, its binding point (the slice misses two rows
# there, and its slowest read): each extracted slice run is four to five
# CPU-minutes, more than CI's margin on two cores holds (see the header).
# The schematic view is held at every short point.
proc vpoints {v} {
    global points
    expr {$v eq "extracted" ? [lmap p $points {expr {$p eq {ss 85} ? $p : [continue]}}] : $points}
}
foreach v {extracted schematic} {
    foreach p [vpoints $v] {
        lassign $p c t
        lappend jobs $v/$c$t [list $tclsh [file join $me lab5.tcl] [file join $work $v $c$t] [dict get $duts $v] $c $t]
    }
}
# a wrong temperature: tt at 85 C, held to the grader's tt 27 C rows
set wrong_t {tt 85 27}
lappend jobs wrong_t [list $tclsh [file join $me lab5.tcl] [file join $work wrong_t] [dict get $duts schematic] tt 85]
# Liberty: the read deck on the tt 27 C file; the write trials on the
# (committed) ss 85 C file, where D's rising and falling figures differ
# most (hand analysis, section 11), each TRIAL_MARGIN inside and outside
# the file's figure.  The characterisation brackets each threshold between
# the figure (wrote) and an offset short of it (did not; the file's header
# prints both): 17-23 ps with the short plan, 9-12 ps with the committed
# files' full plan, so 25 ps short of the figure is outside the bracket.
# Swept with this deck in 8 ps steps at ss 85 C, every threshold lay
# inside the file's bracket; a file with rise and fall swapped fails three
# trials (the test's own check, run on such a copy).
set trial_margin 25e-12
set trial_rounds [list [list d $trial_margin] [list d -$trial_margin] [list we $trial_margin] [list we -$trial_margin]]
if {[dict exists $libfiles {tt 27}]} {
    lappend jobs lib_read [list $tclsh [file join $me liberty.tcl] read [file join $work lib_read] [dict get $duts schematic] [dict get $libfiles {tt 27}]]
}
if {[dict exists $libfiles {ss 85}]} {
    lappend jobs lib_write [list $tclsh [file join $me liberty.tcl] write [file join $work lib_write] [dict get $duts schematic] [dict get $libfiles {ss 85}] $trial_rounds]
}
set t0 [clock seconds]
set ran [l5::parallel [nproc] $jobs]
set indep_wall [expr {[clock seconds] - $t0}]

proc result {key} {
    global work ran
    set f [file join $work {*}[split $key /] result.dict]
    if {![file exists $f]} {
        set why [expr {[dict exists $ran $key] ? [string range [lindex [dict get $ran $key] 1] end-600 end] : "not run"}]
        error "independent run $key gave no result: $why"
    }
    indep::slurp $f
}

proc graded {view id p} {
    global rows
    foreach r $rows {
        if {[dict get $r view] eq $view && [dict get $r id] eq $id && [dict get $r process] eq [lindex $p 0] && [dict get $r temp_c] == [lindex $p 1]} {
            return [dict get $r measured]
        }
    }
    return ""
}

proc off {mine theirs} {
    if {$mine eq "" || $theirs eq "" || $theirs == 0} { return "" }
    expr {$mine / double($theirs) - 1.0}
}
proc pct {o} { format %+.3f%% [expr {$o * 100}] }

# ---- the rows ------------------------------------------------------------------
# Tolerance |independent / grader - 1|, one for every row and view.
# Measured 2026-12-17 at the three short points: schematic t_wake within
# 0.02 %, i_sleep 0.003 %, pattern 0.08 % (ss 85 C; the others 0.01 %),
# t_access 0.01 %; extracted (R+C) every row within 0.01 %.  0.3 % is
# several times that and below what the rows must resolve: t_access's best
# read is 0.6 % from its worst at tt 27 C (schematic), t_wake moves 0.8 %
# from 27 to 85 C at tt; a factor 2, a corner or an edge are far outside.
set tol 0.003

test indep5-graded "the lab 5 reference is graded at three short points on both views" -body {
    list $gcode $views [llength $points]
} -result {0 {extracted schematic} 3}

foreach v {schematic extracted} {
    foreach id {t_wake i_sleep pattern t_access} {
        test indep5-$v-$id "$v view: $id at every point held ([join [lmap p [vpoints $v] {join $p { }}] {, }] C) agrees with the independent deck within [expr {$tol * 100}] %" -body {
            set bad {}
            set worst 0.0
            foreach p [vpoints $v] {
                set g [graded $v $id $p]
                set r [result $v/[join $p ""]]
                set m [expr {[dict exists $r $id] ? [dict get $r $id] : ""}]
                set o [off $m $g]
                if {$o ne ""} { set worst [expr {max($worst, abs($o))}] }
                if {$o eq "" || abs($o) > $tol} {
                    lappend bad "[join $p { }] C: grader '$g', independent '$m'[expr {$o eq "" ? "" : " ([pct $o])"}]"
                }
            }
            puts [format "  %s %s: max |dev| %.4f %%" $id $v [expr {100 * $worst}]]
            set bad
        } -result {}
    }
}

# ---- sensitivity ---------------------------------------------------------------
# A grader that took the best read for the worst (t_access's fastest bit,
# the pattern's largest differential) would be caught: at every point and
# view the independent best read is outside the tolerance of the graded
# (worst) figure.
test indep5-sensitivity-minmax "at every point and view the best read is more than the tolerance from the graded worst (min for max is caught)" -body {
    set bad {}
    foreach v {schematic extracted} {
        foreach p [vpoints $v] {
            set r [result $v/[join $p ""]]
            foreach {id best} {t_access t_access_best pattern pattern_best} {
                set o [off [dict get $r $best] [graded $v $id $p]]
                if {$o eq "" || abs($o) <= $tol} { lappend bad "$v [join $p { }] C $id: best read [dict get $r $best] within [expr {$tol * 100}] % of the graded [graded $v $id $p]" }
            }
        }
    }
    set bad
} -result {}

# A grader that simulated tt at 85 C instead of 27 C would be caught by
# every row: the independent deck run at 85 C, held to the grader's tt
# 27 C figures.
test indep5-sensitivity-temperature "the independent deck at tt 85 C against the grader's tt 27 C rows: every row outside the tolerance (a wrong temperature is caught)" -body {
    lassign $wrong_t c t tgraded
    set r [result wrong_t]
    set caught {}
    foreach id {t_wake i_sleep pattern t_access} {
        set o [off [dict get $r $id] [graded schematic $id [list $c $tgraded]]]
        if {$o ne "" && abs($o) > $tol} { lappend caught $id }
    }
    set caught
} -result {t_wake i_sleep pattern t_access}

# ---- Liberty -------------------------------------------------------------------
# Tolerances |independent / file - 1|, measured 2026-12-17 (tt 27 C file,
# schematic view):
#   access (cell_fall)      within 0.1 % on the select-0 read, +1.8 % on
#                           the select-3 read (the second of the deck):
#                           5 %, under a wrong temperature's 9 % and the
#                           precharge arc's 20 % (a swapped arc)
#   fall_transition         within 0.15 %: 3 %
#   precharge (cell_rise)   within 0.6 %: 3 %
#   rise_transition         within 2.4 %: 6 % (a fall_transition is 4x)
#   capacitance             AB0 -1.1 %, D0 rise -0.4 %, fall +7 % (the
#                           edge the deck's second write makes): 10 %
#   leakage asleep          0.00 % (the same DC state as i_sleep): 1 %
#   leakage awake           +3.9 % (the deck's idle follows a full-swing
#                           read; the supply current still falls 1 % a ns
#                           there): 8 %; asleep and awake differ 250x
set libtol {access 0.05 fall_transition 0.03 precharge 0.03 rise_transition 0.06 cap 0.10 leak_sleep 0.01 leak_awake 0.08}
set rails "A0 A1 A2 A3 AB0 AB1 AB2 AB3"

test indep5-lib-written "a Liberty file at each short point, named for it: tt 27 C written by the hand-over, the others committed" -body {
    list [lsort [dict keys $libfiles]] $libbuilt $libnote
} -match glob -result {{{ff 85} {ss 85} {tt 27}} {{tt 27}} *}

test indep5-lib-point "each Liberty file's operating conditions are its named point" -body {
    set bad {}
    foreach p {{tt 27} {ss 85} {ff 85}} {
        set lib [lib5::read [libfile $p]]
        set oc [lib5::group $lib operating_conditions]
        if {[lib5::attr $oc temperature] != [lindex $p 1] || [lib5::attr $lib nom_temperature] != [lindex $p 1]} { lappend bad "[join $p]: temperature [lib5::attr $oc temperature]" }
        if {[lib5::attr $oc voltage] != 1.2} { lappend bad "[join $p]: voltage [lib5::attr $oc voltage]" }
    }
    set bad
} -result {}

# The file's entry of each data line for WHAT at the first slew and the
# line's group's load (the read deck loads group g with the g-th load).
proc lib_entries {what} {
    global rails
    set lib [lib5::read [libfile {tt 27}]]
    set r [result lib_read]
    set tu [dict get [lib5::units $lib] time]
    set out {}
    foreach g {0 1 2 3} {
        foreach pin [list SN$g SNB$g] {
            switch $what {
                access          { set tm [lib5::timing $lib $pin $rails combinational]; set tab cell_fall }
                fall_transition { set tm [lib5::timing $lib $pin $rails combinational]; set tab fall_transition }
                precharge       { set tm [lib5::timing $lib $pin PCHB combinational]; set tab cell_rise }
                rise_transition { set tm [lib5::timing $lib $pin PCHB combinational]; set tab rise_transition }
            }
            # slew x load tables: the first row; load-only tables: their row
            set fig [lindex [lib5::values [lib5::group $tm $tab]] 0 $g]
            lappend out $pin [expr {$fig * $tu}] [dict get $r $pin $what]
        }
    }
    return $out
}

foreach {what tab} {access cell_fall fall_transition fall_transition precharge cell_rise rise_transition rise_transition} {
    test indep5-lib-$what "tt 27 C Liberty file: $tab of every data line (first slew, its group's load) agrees with the independent read within [expr {[dict get $libtol $what] * 100}] %" -body {
        set bad {}
        set devs {}
        foreach {pin fig mine} [lib_entries $what] {
            set o [off $mine $fig]
            if {$o ne ""} { lappend devs [expr {100 * $o}] }
            if {$o eq "" || abs($o) > [dict get $libtol $what]} {
                lappend bad [format "%s: file %.1f ps, independent %s" $pin [expr {$fig * 1e12}] [expr {$mine eq "" ? "none" : [format "%.1f ps (%s)" [expr {$mine * 1e12}] [pct $o]]}]]
            }
        }
        if {[llength $devs]} { puts [format "  Liberty %s: independent / file - 1 from %+.2f %% to %+.2f %% over %d data lines" $what [tcl::mathfunc::min {*}$devs] [tcl::mathfunc::max {*}$devs] [llength $devs]] }
        set bad
    } -result {}
}

test indep5-lib-sense "the arcs' sense and tables are what the independent read saw: the rail rises, the data line falls (negative_unate, cell_fall, fall_transition); PCHB falls, the line rises (negative_unate, cell_rise, rise_transition)" -body {
    set lib [lib5::read [libfile {tt 27}]]
    set r [result lib_read]
    set bad {}
    foreach g {0 1 2 3} {
        foreach pin [list SN$g SNB$g] {
            set m [dict get $r $pin]
            # the sense from the waves: an input edge and the line's answer
            set saw_acc [expr {[dict get $m rail_rose] && [dict get $m line_fell] ? "negative_unate cell_fall fall_transition" : "no falling line after a rising rail"}]
            set saw_pch [expr {[dict get $m pchb_fell] && [dict get $m line_rose] ? "negative_unate cell_rise rise_transition" : "no rising line after a falling PCHB"}]
            foreach {rel saw} [list $rails $saw_acc PCHB $saw_pch] {
                set t [lib5::timing $lib $pin $rel combinational]
                set tabs [lsort [lmap n [lindex $t 3] {expr {[lindex $n 0] eq "group" ? [lindex $n 1] : [continue]}}]]
                set got "[lib5::attr $t timing_sense] [join $tabs]"
                if {$got ne $saw} { lappend bad "$pin from $rel: file '$got', deck saw '$saw'" }
            }
        }
    }
    set bad
} -result {}

test indep5-lib-capacitance "pin capacitance of a rail (AB0) and of D0: rise and fall agree with the independent charge within [expr {[dict get $libtol cap] * 100}] %, and capacitance is the larger" -body {
    set lib [lib5::read [libfile {tt 27}]]
    set cu [dict get [lib5::units $lib] cap]
    set r [result lib_read]
    set bad {}
    foreach pin {AB0 D0} {
        set pg [lib5::pin $lib $pin]
        set rise [expr {[lib5::attr $pg rise_capacitance] * $cu}]
        set fall [expr {[lib5::attr $pg fall_capacitance] * $cu}]
        set cap [expr {[lib5::attr $pg capacitance] * $cu}]
        foreach {name fig mine} [list rise_capacitance $rise [dict get $r cap $pin rise] fall_capacitance $fall [dict get $r cap $pin fall]] {
            set o [off $mine $fig]
            if {$o ne ""} { puts [format "  Liberty %s %s: file %.3f fF, independent %.3f fF (%s)" $pin $name [expr {$fig * 1e15}] [expr {$mine * 1e15}] [pct $o]] }
            if {$o eq "" || abs($o) > [dict get $libtol cap]} { lappend bad [format "%s %s: file %.2f fF, independent %.2f fF (%s)" $pin $name [expr {$fig * 1e15}] [expr {$mine * 1e15}] [pct $o]] }
        }
        # capacitance: the larger of the two (a smaller one is a min for a max)
        if {abs($cap / max($rise, $fall) - 1.0) > 1e-4} { lappend bad [format "%s capacitance %.3f fF is not the larger of %.3f and %.3f fF" $pin [expr {$cap * 1e15}] [expr {$rise * 1e15}] [expr {$fall * 1e15}]] }
    }
    set bad
} -result {}

test indep5-lib-leakage "leakage asleep in every file agrees with the independent i_sleep x VDD at its point; awake and cell_leakage_power (the larger) at tt 27 C with the independent idle supply" -body {
    set bad {}
    foreach p {{tt 27} {ss 85} {ff 85}} {
        set lib [lib5::read [libfile $p]]
        set pu [dict get [lib5::units $lib] power]
        set cellg [lindex [lib5::groups $lib cell] 0]
        set leak {}
        foreach n [lindex $cellg 3] {
            if {[lindex $n 0] eq "group" && [lindex $n 1] eq "leakage_power"} { dict set leak [lib5::attr $n when] [expr {[lib5::attr $n value] * $pu}] }
        }
        set asleep [expr {[dict get [result schematic/[join $p ""]] i_sleep] * 1e-9 * 1.2}]
        set o [off $asleep [dict get $leak SLEEP]]
        if {$o ne ""} { puts "  Liberty [join $p] C leakage asleep: independent / file - 1 [pct $o]" }
        if {$o eq "" || abs($o) > [dict get $libtol leak_sleep]} { lappend bad "[join $p] C: SLEEP [dict get $leak SLEEP] W, independent $asleep W" }
        if {$p ne {tt 27}} continue
        set awake [dict get [result lib_read] awake_power]
        set o [off $awake [dict get $leak !SLEEP]]
        if {$o ne ""} { puts "  Liberty [join $p] C leakage awake: independent / file - 1 [pct $o]" }
        if {$o eq "" || abs($o) > [dict get $libtol leak_awake]} { lappend bad "[join $p] C: !SLEEP [dict get $leak !SLEEP] W, independent $awake W" }
        set cl [expr {[lib5::attr $cellg cell_leakage_power] * $pu}]
        set o [off [expr {max($awake, $asleep)}] $cl]
        if {$o eq "" || abs($o) > [dict get $libtol leak_awake]} { lappend bad "[join $p] C: cell_leakage_power $cl W, the larger independent [expr {max($awake, $asleep)}] W" }
    }
    set bad
} -result {}

test indep5-lib-constraints "ss 85 C Liberty file: D's setup and hold to WE, each on its own edge of D, and WE's setup to the rails' fall write [expr {$trial_margin * 1e12}] ps inside the figure and not [expr {$trial_margin * 1e12}] ps outside" -body {
    libfile {ss 85}
    set r [result lib_write]
    set bad {}
    foreach tr [dict get $r trials] {
        dict with tr {}
        set should [expr {$offset > 0}]
        set name [expr {$kind eq "we" ? "WE setup (bit $bit writing $want)" : "D $check, $edge edge (bit $bit writing $want)"}]
        # the edge the trial made, read off the waves
        if {$kind eq "d" && $d_edge ne $edge} { lappend bad "$name: the trial's D edge was '$d_edge'" }
        # WE's figure is the worse of the two values: outside it, one
        # value at least must fail (below)
        if {$kind eq "we" && !$should} continue
        if {$wrote != $should} { lappend bad [format "%s at the figure %+.0f ps: %s (SN - SNB = %+.3f V)" $name [expr {$offset * 1e12}] [expr {$wrote ? "wrote" : "did not write"}] $diff] }
    }
    set short [lmap tr [dict get $r trials] {expr {[dict get $tr kind] eq "we" && [dict get $tr offset] < 0 && ![dict get $tr wrote] ? 1 : [continue]}}]
    if {![llength $short]} { lappend bad "WE's rise [expr {$trial_margin * 1e12}] ps short of its setup: every bit wrote" }
    set bad
} -result {}

puts "independent decks: [llength [dict keys $jobs]] runs, $indep_wall s wall, [nproc] at once"
cleanupTests

# model.tcl -- shared by the independent checks of labs 1-3
# (tests/independent/labN.tcl, tests/5N_independent_labN.test), beside
# indep.tcl (which it does not change):
#
#   indepx::icarus DIR TB MODEL     the behavioural model in Icarus under our
#                                   own testbench; its VCD -> {SIG {{t v} ...}}
#   indepx::vcd_read FILE           our own VCD reader (t in s, v 0/1/x)
#   indepx::ev_time EV SIG V AFTER  first time SIG becomes V after AFTER
#   indepx::ev_at EV SIG T          SIG's logic value at T
#   indepx::ev_states EV SIGS       the joint state of SIGS at each change
#   indepx::run_all JOBS N          indep::run of many decks, N at a time,
#                                   each in its own child tclsh (this file
#                                   run as "tclsh model.tcl run DIR DECK")
#   indepx::dut_schematic / dut_extracted   the DUT as SPICE text + ports
#   indepx::instance CELL PORTS CONTRACT    "Xdut ..." connected by name
#   indepx::report_rows REP ID VIEW the report's figures by point
#   indepx::deviations, maxdev, model_dev_check   the tests' comparisons
#
# Nothing here reads the grader's library or a lab's bias.spice or
# extract.meas; the grade's own outputs it reads are the circuit (the
# extracted netlist Magic wrote) and, in the tests, the report.

set ::indepx_dir [file dirname [file normalize [info script]]]
source [file join $::indepx_dir indep.tcl]

namespace eval indepx {}

# ---- the device under test ------------------------------------------------

# The device under test: indep::dut_schematic (the schematic view, in the
# course's device form) and indep::pex_file / indep::dut_extracted (the
# grade's extracted netlist); each gives {text PORTS}.
proc indepx::dut_schematic {subdir cell out} { indep::dut_schematic $subdir $cell $out }
proc indepx::pex_file {gradeout cell rep} { indep::pex_file $gradeout $cell $rep }
proc indepx::dut_extracted {file cell} { indep::dut_extracted $file $cell }

# The DUT instance, each port tied to the bench net of the same name
# (the lab's contract), whatever order the netlist lists them in.
proc indepx::instance {cell ports contract} {
    set conn {}
    foreach p $ports {
        set n [lsearch -inline -nocase -exact $contract $p]
        if {$n eq ""} { error "$cell has a port $p outside the contract {$contract}" }
        lappend conn $n
    }
    foreach c $contract {
        if {[lsearch -nocase -exact $ports $c] < 0} { error "$cell lacks the contract's port $c" }
    }
    return "Xdut [join $conn] $cell"
}

# ---- ngspice runs in parallel -----------------------------------------------

# JOBS: a list of {DIR DECK}.  Each runs as indep::run DIR DECK in a child
# tclsh (this file run as a script), at most N at once.  Returns a dict
# DIR -> waves (read_wrdata) or {error MESSAGE}.
proc indepx::run_all {jobs n} {
    set n [expr {max(1, $n)}]
    set pending $jobs
    set running {}
    set res {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $n} {
            lassign [lindex $pending 0] dir deck
            set pending [lrange $pending 1 end]
            file mkdir [file dirname $dir]
            file delete -force $dir.done
            indep::spit $dir.deck $deck
            set pid [exec [info nameofexecutable] [file join $::indepx_dir model.tcl] run $dir $dir.deck >& $dir.child.log &]
            dict set running $dir $pid
        }
        after 200
        dict for {dir pid} $running {
            if {![file exists $dir.done]} {
                # a child that died without its verdict (killed): an error
                if {![child_alive $pid] && ![file exists $dir.done]} {
                    indep::spit $dir.done "the run's process $pid ended without a result"
                }
                continue
            }
            set st [indep::slurp $dir.done]
            dict unset running $dir
            if {$st eq "ok"} {
                dict set res $dir [indep::read_wrdata [file join $dir waves.txt]]
            } else {
                dict set res $dir [list error $st]
            }
        }
    }
    return $res
}

# Whether process PID still runs (a zombie, gone but not yet reaped, does not).
proc indepx::child_alive {pid} {
    if {[catch {indep::slurp /proc/$pid/stat} st]} { return 0 }
    # the state follows the command name in parentheses
    set st [string range $st [string last ) $st] end]
    expr {[lindex $st 1] ne "Z"}
}

# ---- Icarus -----------------------------------------------------------------

# Compile and run MODEL (a .v file) under testbench text TB (module tb, which
# must $dumpfile("waves.vcd") and $dumpvars(1, tb)) in DIR; returns the
# VCD's waveforms.  -Ttyp: the model's typical (tt 27 C) delays.
proc indepx::icarus {dir tb model} {
    file delete -force $dir
    file mkdir $dir
    indep::spit [file join $dir tb.v] $tb
    file copy $model [file join $dir model.v]
    set old [pwd]
    cd $dir
    try {
        exec iverilog -g2005 -Ttyp -o tb.vvp tb.v model.v >& iverilog.log
        exec vvp -n tb.vvp >& vvp.log
    } finally {
        cd $old
    }
    vcd_read [file join $dir waves.vcd]
}

# A VCD's scalar signals: dict NAME -> {{t v} ...} (t in s; z reads as x).
proc indepx::vcd_read {file} {
    set text [indep::slurp $file]
    set scale 1e-12
    if {[regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> num unit]} {
        set scale [expr {$num * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    }
    set ids {}
    foreach {all id name} [regexp -all -inline {\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end} $text] {
        dict lappend ids $id $name
    }
    set body [string range $text [string first {$enddefinitions} $text] end]
    set out {}
    set t 0.0
    foreach tok [regexp -all -inline {\S+} $body] {
        set c [string index $tok 0]
        if {$c eq "#"} {
            set t [expr {[string range $tok 1 end] * $scale}]
        } elseif {$c in {0 1 x z X Z} && [dict exists $ids [string range $tok 1 end]]} {
            set v [expr {$c in {0 1} ? $c : "x"}]
            foreach name [dict get $ids [string range $tok 1 end]] {
                if {[dict exists $out $name] && [lindex [dict get $out $name] end 1] eq $v} continue
                dict lappend out $name [list $t $v]
            }
        }
    }
    return $out
}

# First time after AFTER at which SIG becomes V ("" if never).
proc indepx::ev_time {ev sig v after} {
    if {![dict exists $ev $sig]} { error "the model's VCD has no $sig" }
    foreach e [dict get $ev $sig] {
        lassign $e t x
        if {$t > $after && $x eq $v} { return $t }
    }
    return ""
}

# SIG's value at T (the last change at or before T).
proc indepx::ev_at {ev sig t0} {
    if {![dict exists $ev $sig]} { error "the model's VCD has no $sig" }
    set v x
    foreach e [dict get $ev $sig] {
        if {[lindex $e 0] > $t0} break
        set v [lindex $e 1]
    }
    return $v
}

# The joint state of SIGS at every time one of them changes: a list of
# {t {v1 v2 ...}}, in time order (x before a signal's first change).
proc indepx::ev_states {ev sigs} {
    set times {}
    foreach s $sigs {
        if {![dict exists $ev $s]} { error "the model's VCD has no $s" }
        foreach e [dict get $ev $s] { lappend times [lindex $e 0] }
    }
    lmap t [lsort -real -unique $times] { list $t [lmap s $sigs { ev_at $ev $s $t }] }
}

# ---- comparison ---------------------------------------------------------------

# Every point where the independent figure and the grader's disagree by
# more than TOL (relative, |indep/grader - 1|), or where one of them is
# missing.  INDEP and GRADER: dicts POINT -> value; POINTS: the points the
# lab must be graded at.  Returns a list of "POINT: ..." strings.
proc indepx::deviations {points indep grader tol} {
    set out {}
    foreach p $points {
        if {![dict exists $grader $p]} { lappend out "$p: no graded row"; continue }
        if {![dict exists $indep $p] || ![string is double -strict [dict get $indep $p]]} {
            lappend out "$p: no independent figure"; continue
        }
        set g [dict get $grader $p]; set i [dict get $indep $p]
        if {![string is double -strict $g] || $g == 0} { lappend out "$p: grader reports '$g'"; continue }
        set d [expr {abs($i / $g - 1.0)}]
        if {$d > $tol} { lappend out [format "%s: independent %.6g, grader %.6g (%+.3f %%)" $p $i $g [expr {100 * ($i / $g - 1)}]] }
    }
    foreach p [dict keys $grader] {
        if {$p ni $points} { lappend out "$p: graded at a point outside the lab's set" }
    }
    return $out
}

# A model_ROW figure (|model / circuit - 1| in %) against ours.  M: our
# model figure (Icarus, our testbench); C: our extracted circuit figure at
# tt 27 C; DREP: the report's figure; CREP: the report's own extracted row
# at tt 27 C (held to C by that row's test).  Two checks, each within its
# tolerance in points of %:
#  - DREP against 100 |M/C - 1|: the whole row from our own figures;
#  - DREP against 100 |M/CREP - 1|: the deviation's arithmetic alone (our
#    model figure, the grader's circuit figure), so a factor 2 or a
#    fraction-for-percent slip shows whatever our circuit's own error.
proc indepx::model_dev_check {drep m c crep tol_abs tol_arith} {
    set out {}
    if {![string is double -strict $drep]} { return [list "the report's figure is '$drep'"] }
    set dm [expr {100.0 * abs($m / $c - 1.0)}]
    if {abs($drep - $dm) > $tol_abs} {
        lappend out [format "deviation: independent %.4f %% (model %.4f, circuit %.4f), grader %.4f %%" $dm $m $c $drep]
    }
    set da [expr {100.0 * abs($m / $crep - 1.0)}]
    if {abs($drep - $da) > $tol_arith} {
        lappend out [format "arithmetic: independent model %.4f against the report's circuit %.4f gives %.5f %%, grader %.5f %%" $m $crep $da $drep]
    }
    return $out
}

# The largest |indep/grader - 1| in % over the points both have (for the log).
proc indepx::maxdev {indep grader} {
    set m 0.0
    dict for {p g} $grader {
        if {![dict exists $indep $p] || ![string is double -strict [dict get $indep $p]] || ![string is double -strict $g] || $g == 0} continue
        set m [expr {max($m, abs([dict get $indep $p] / $g - 1.0))}]
    }
    expr {100 * $m}
}

# A report's rows of ID in VIEW: dict "PROCESS TEMP VDD" -> measured.
proc indepx::report_rows {rep id view} {
    set out {}
    foreach r [dict get $rep rows] {
        if {[dict get $r id] ne $id || [dict get $r view] ne $view} continue
        dict set out [point_key [dict get $r process] [dict get $r temp_c] [dict get $r vdd]] [dict get $r measured]
    }
    return $out
}
proc indepx::point_key {process temp vdd} { format "%s %d %.2f" $process $temp $vdd }

# ---- child mode: run one deck (see run_all) ------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && [lindex $::argv 0] eq "run"} {
    lassign $::argv - dir deckfile
    if {[catch {indep::run $dir [indep::slurp $deckfile]} msg]} {
        indep::spit $dir.done $msg
    } else {
        indep::spit $dir.done ok
    }
    exit 0
}

# The events of MODEL under testbench TB (Icarus, in DIR), with the
# testbench's settling time SETTLE (s) taken off every time.
proc indepx::model_events {dir tb model settle} {
    set ev [icarus $dir $tb $model]
    dict map {s l} $ev { lmap e $l { list [expr {[lindex $e 0] - $settle}] [lindex $e 1] } }
}

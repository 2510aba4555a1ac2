# sim.tcl -- ngspice runs: decks, parallel execution with time limits, logs.
#
# Every run has its own folder (deck, .spiceinit, log).  Runs go in parallel,
# at most JOBS at a time; each has a wall-clock limit, and one that fails,
# aborts or times out never touches the others.  Results are read only from
# lines carrying the run's random token, so nothing else printed into a log
# can pose as a measurement.

namespace eval mice::sim {
    variable missing 1e99
    # A run is bounded by its budget of time points (control, below), so
    # its verdict never depends on the clock.  The wall-clock limit left
    # is a watchdog against a hung ngspice (an operating point that never
    # returns), set far beyond any run's need on a loaded two-core machine
    # (the slowest, lab 5's extracted slice, takes minutes).
    variable watchdog_s 7200
}

# The default budget of time points of a transient: ten times the points
# its maximum step (TSTEP) alone would take, plus a thousand for the
# breakpoints.  What the references take of it is measured from their run
# folders (points_used, below) and held by the 1N tests to the bound the
# README states (reference_budget, tests/common.tcl); a circuit that
# forces far smaller steps spends the budget.  A lab may set its own (def
# budget N).
proc mice::sim::budget {lab tstep tstop} {
    set b [mice::lab::get $lab budget ""]
    if {$b ne ""} { return $b }
    expr {10 * int(ceil([mice::util::spice_number $tstop] / [mice::util::spice_number $tstep])) + 1000}
}

# What each transient of a graded folder OUT spent of its budget, read from
# the files its runs left (OUT/sim/VIEW/POINT/: the deck's `stop after`,
# `tran` and points echo, the log's points line), not from the grader's
# own figures.  A list of dicts {run VIEW/POINT points P budget N first F
# steps S}: F = (N - 1000) / 10, the budget's first term; S = TSTOP/TSTEP of
# the deck's tran line, the points its maximum step alone takes.  P is ""
# when the log has no points line.
proc mice::sim::points_used {out} {
    set runs {}
    foreach dir [lsort [glob -nocomplain -types d -directory [file join $out sim] */*]] {
        set deck [mice::util::slurp [file join $dir deck.spice]]
        if {![regexp -line {^echo MICE_(\S+) points } $deck -> token]
            || ![regexp -line {^stop after (\d+)$} $deck -> budget]
            || ![regexp -line {^tran (\S+) (\S+)$} $deck -> tstep tstop]} {
            error "[file join $dir deck.spice]: no transient with a budget and a points line"
        }
        set log [file join $dir ngspice.log]
        set points ""
        if {[file exists $log] && [regexp -line "^MICE_$token points (\\S+)" [mice::util::slurp $log] -> p]
            && [string is double -strict $p]} {
            set points [expr {int(round($p))}]
        }
        lappend runs [dict create run [file tail [file dirname $dir]]/[file tail $dir] points $points \
            budget $budget first [expr {($budget - 1000) / 10.0}] \
            steps [expr {[mice::util::spice_number $tstop] / [mice::util::spice_number $tstep]}]]
    }
    return $runs
}

# The .control block: online constraints at their pilot times, then the full
# transient, then every extraction line, echoed with the token.
#
# BUDGET (time points, "" for none) bounds the run by count, not by the
# clock: ngspice's `stop after BUDGET` pauses the transient at its
# BUDGET-th time point, and a transient that has not reached its end by
# then is stopped with "budget" (a circuit that forces tiny steps, or one
# that never settles, is refused the same way on any machine, however
# busy).  Every run logs the time points it took ("points N").
proc mice::sim::control {token tstep tstop online meas saves {budget ""}} {
    variable missing
    set c ".control\nset noaskquit\nset numdgt=7\n"
    if {[llength $saves]} { append c "save [join $saves]\n" }
    if {$budget ne ""} { append c "stop after $budget\n" }
    set first 1
    set groups {}
    foreach o $online { dict lappend groups [dict get $o at] $o }
    foreach at [lsort -real [dict keys $groups]] {
        append c "stop when time > $at\n"
        append c [expr {$first ? "tran $tstep $tstop\n" : "resume\n"}]
        set first 0
        # The budget's pause comes before the pilot time: no online verdict
        # on a run cut short.
        if {$budget ne ""} { append c [budget_check $token "length(time) >= $budget"] }
        foreach o [dict get $groups $at] {
            set n [dict get $o measname]
            append c "let $n = $missing\n[dict get $o line]\n"
            append c "echo MICE_$token online $n \$&$n\n"
            set cond "$n > [expr {$missing / 10}]"
            if {[dict get $o abort_when] ne "missing"} { append cond " | ([dict get $o abort_when])" }
            append c "if $cond\n  echo MICE_$token abort [dict get $o name]\n  quit\nend\n"
        }
        # (delete all: save lines are numbered among the breakpoints; the
        # budget, an absolute count of time points, is set again)
        append c "delete all\n"
        if {$budget ne ""} { append c "stop after $budget\n" }
    }
    append c [expr {$first ? "tran $tstep $tstop\n" : "resume\n"}]
    append c "let mice_points = length(time)\necho MICE_$token points \$&mice_points\n"
    if {$budget ne ""} {
        append c "let mice_tend = time\[length(time)-1\]\n"
        append c [budget_check $token "mice_tend < [format %.10g [expr {[mice::util::spice_number $tstop] * (1.0 - 1e-9)}]]"]
    }
    append c "echo MICE_$token ran\n"
    foreach m $meas {
        set n [dict get $m name]
        append c "let $n = $missing\n[dict get $m line]\necho MICE_$token meas $n \$&$n\n"
    }
    append c "echo MICE_$token done\nquit\n.endc\n"
    return $c
}

proc mice::sim::budget_check {token cond} {
    return "if $cond\n  echo MICE_$token budget\n  quit\nend\n"
}

# Turn ".meas tran NAME ..." lines into control-block "meas" commands.
# Returns a list of dicts {name line}; anything but .meas lines and comments
# is an error in the lab's extraction file.
proc mice::sim::meas_lines {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string match {\**} $t]} continue
        if {![regexp -nocase {^\.meas(?:ure)?\s+(tran|dc|ac|op)\s+(\S+)\s+(.*)$} $t -> an name rest]} {
            error "extraction line $n is not a .meas line: $t"
        }
        lappend out [dict create name [string tolower $name] line "meas $an [string tolower $name] $rest"]
    }
    return $out
}

# Write a run folder.  Returns the deck path.
proc mice::sim::prepare {dir deck} {
    file delete -force $dir
    file mkdir $dir
    mice::tech::write_spiceinit $dir
    mice::util::spit [file join $dir deck.spice] $deck
    return [file join $dir deck.spice]
}

# Run several prepared folders in parallel.  RUNS: dict key -> {dir D timeout S token T}
# (TIMEOUT: a watchdog of at least watchdog_s seconds; the budget bounds the run).
# Returns dict key -> {status ok|aborted|timeout|error seconds S measures {...}
#                      online {...} abort NAME message TEXT log FILE}.
proc mice::sim::run_all {runs jobs} {
    set tasks {}
    set done {}
    set keys {}
    set cache [expr {[info exists ::env(MICE_SIM_CACHE)] ? $::env(MICE_SIM_CACHE) : ""}]
    dict for {key r} $runs {
        set dir [dict get $r dir]
        if {$cache ne ""} {
            set k [cache_key $dir [dict get $r token] [dict get $r timeout]]
            dict set keys $key $k
            if {[cache_fetch $cache $k $dir [dict get $r token] code]} {
                dict set done $key [dict create code $code seconds 0]
                continue
            }
        }
        dict set tasks $key [dict create dir $dir cmd {ngspice -b deck.spice} \
            timeout [expr {max([dict get $r timeout], $mice::sim::watchdog_s)}] log [file join $dir ngspice.log]]
    }
    set ran [mice::util::run_parallel $tasks $jobs]
    set done [dict merge $done $ran]
    if {$cache ne ""} {
        dict for {key d} $ran {
            if {[dict get $d code] ni {124 137}} {
                cache_store $cache [dict get $keys $key] [dict get $runs $key dir] [dict get $runs $key token] [dict get $d code]
            }
        }
    }
    set out {}
    dict for {key r} $runs {
        set d [dict get $done $key]
        set res [parse_log [file join [dict get $r dir] ngspice.log] [dict get $r token] [dict get $d code]]
        dict set res seconds [dict get $d seconds]
        dict set out $key $res
    }
    return $out
}

# The test suite's cache of ngspice runs.  With MICE_SIM_CACHE naming a
# folder, a run whose deck (its log token aside) and time limit were run
# before reuses that run's log (re-tokened) and exit code instead of running
# ngspice again: ngspice is deterministic for a given deck, and the tests
# grade many cases that share a view with their reference.  Timeouts are not
# kept (they depend on the load).  Grading never sets it.
proc mice::sim::cache_key {dir token timeout} {
    set text [string map [list $token @TOKEN@] [mice::util::slurp [file join $dir deck.spice]]]
    lindex [exec sha256sum << "timeout $timeout\n$text"] 0
}
proc mice::sim::cache_fetch {cache k dir token codevar} {
    upvar 1 $codevar code
    set log [file join $cache $k.log]
    set cf [file join $cache $k.code]
    if {![file exists $log] || ![file exists $cf]} { return 0 }
    set code [string trim [mice::util::slurp $cf]]
    mice::util::spit [file join $dir ngspice.log] [string map [list @TOKEN@ $token] [mice::util::slurp $log]]
    return 1
}
proc mice::sim::cache_store {cache k dir token code} {
    file mkdir $cache
    # write then rename: test files run one at a time, but a class is graded in parallel
    set tmp [file join $cache $k.[pid].[clock microseconds]]
    mice::util::spit $tmp.log [string map [list $token @TOKEN@] [mice::util::slurp [file join $dir ngspice.log]]]
    mice::util::spit $tmp.code $code
    file rename -force $tmp.log [file join $cache $k.log]
    file rename -force $tmp.code [file join $cache $k.code]
}

# Read a run's log.  Only token lines count.
proc mice::sim::parse_log {logfile token code} {
    variable missing
    set text [mice::util::slurp $logfile]
    set res [dict create measures {} online {} log $logfile abort "" message ""]
    set ran 0; set finished 0; set budget 0
    foreach line [split $text \n] {
        if {![string match "MICE_$token *" $line]} continue
        set w [lrange [split [string trim $line]] 1 end]
        switch -- [lindex $w 0] {
            meas - online {
                set v [lindex $w 2]
                if {![string is double -strict $v] || $v >= $missing / 10} { set v missing }
                dict set res [expr {[lindex $w 0] eq "meas" ? "measures" : "online"}] [lindex $w 1] $v
            }
            abort { dict set res abort [lindex $w 1] }
            budget { set budget 1 }
            points { dict set res points [lindex $w 1] }
            ran { set ran 1 }
            done { set finished 1 }
        }
    }
    if {[dict get $res abort] ne ""} {
        dict set res status aborted
    } elseif {$budget} {
        dict set res status budget
        dict set res message "the transient used its budget of time points before its end (a circuit that forces tiny time steps, or that never settles)"
    } elseif {$code == 124 || $code == 137} {
        dict set res status timeout
        dict set res message "ngspice hung: it ran past the watchdog (a wall-clock guard far beyond any run's need, not a grading limit)"
    } elseif {$finished} {
        dict set res status ok
    } else {
        dict set res status error
        dict set res message [failure_reason $text $ran]
    }
    return $res
}

# Why a run ended without its results, in ngspice's own words where it said.
proc mice::sim::failure_reason {text ran} {
    foreach {pat why} {
        {[Tt]imestep too small} "the transient did not converge (timestep too small)"
        {[Nn]o convergence} "the operating point did not converge"
        {singular matrix} "singular matrix (a floating node or a short in the cell?)"
        {[Cc]ould not find a valid modelname} "a device model is missing"
        {[Uu]nknown subckt} "a cell is missing from the netlist"
    } {
        if {[regexp $pat $text]} { return $why }
    }
    if {!$ran} { return "ngspice stopped before the transient finished" }
    return "ngspice stopped before logging all measures"
}

# sim.tcl -- ngspice runs: decks, parallel execution with time limits, logs.
#
# Every run has its own folder (deck, .spiceinit, log).  Runs go in parallel,
# at most JOBS at a time; each has a wall-clock limit, and one that fails,
# aborts or times out never touches the others.  Results are read only from
# lines carrying the run's random token, so nothing else printed into a log
# can pose as a measurement.

namespace eval mice::sim {
    variable missing 1e99
}

# The .control block: online constraints at their pilot times, then the full
# transient, then every extraction line, echoed with the token.
proc mice::sim::control {token tstep tstop online meas saves} {
    variable missing
    set c ".control\nset noaskquit\nset numdgt=7\n"
    if {[llength $saves]} { append c "save [join $saves]\n" }
    set first 1
    set groups {}
    foreach o $online { dict lappend groups [dict get $o at] $o }
    foreach at [lsort -real [dict keys $groups]] {
        append c "stop when time > $at\n"
        append c [expr {$first ? "tran $tstep $tstop\n" : "resume\n"}]
        set first 0
        foreach o [dict get $groups $at] {
            set n [dict get $o measname]
            append c "let $n = $missing\n[dict get $o line]\n"
            append c "echo MICE_$token online $n \$&$n\n"
            set cond "$n > [expr {$missing / 10}]"
            if {[dict get $o abort_when] ne "missing"} { append cond " | ([dict get $o abort_when])" }
            append c "if $cond\n  echo MICE_$token abort [dict get $o name]\n  quit\nend\n"
        }
        append c "delete all\n"
    }
    append c [expr {$first ? "tran $tstep $tstop\n" : "resume\n"}]
    append c "echo MICE_$token ran\n"
    foreach m $meas {
        set n [dict get $m name]
        append c "let $n = $missing\n[dict get $m line]\necho MICE_$token meas $n \$&$n\n"
    }
    append c "echo MICE_$token done\nquit\n.endc\n"
    return $c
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
    file copy -force $mice::tech::spinit [file join $dir .spiceinit]
    mice::util::spit [file join $dir deck.spice] $deck
    return [file join $dir deck.spice]
}

# Run several prepared folders in parallel.  RUNS: dict key -> {dir D timeout S token T}.
# Returns dict key -> {status ok|aborted|timeout|error seconds S measures {...}
#                      online {...} abort NAME message TEXT log FILE}.
proc mice::sim::run_all {runs jobs} {
    set tasks {}
    dict for {key r} $runs {
        dict set tasks $key [dict create dir [dict get $r dir] cmd {ngspice -b deck.spice} \
            timeout [dict get $r timeout] log [file join [dict get $r dir] ngspice.log]]
    }
    set done [mice::util::run_parallel $tasks $jobs]
    set out {}
    dict for {key r} $runs {
        set d [dict get $done $key]
        set res [parse_log [file join [dict get $r dir] ngspice.log] [dict get $r token] [dict get $d code]]
        dict set res seconds [dict get $d seconds]
        dict set out $key $res
    }
    return $out
}

# Read a run's log.  Only token lines count.
proc mice::sim::parse_log {logfile token code} {
    variable missing
    set text [mice::util::slurp $logfile]
    set res [dict create measures {} online {} log $logfile abort "" message ""]
    set ran 0; set finished 0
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
            ran { set ran 1 }
            done { set finished 1 }
        }
    }
    if {[dict get $res abort] ne ""} {
        dict set res status aborted
    } elseif {$code == 124 || $code == 137} {
        dict set res status timeout
        dict set res message "ngspice exceeded its time limit"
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

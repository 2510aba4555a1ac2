# util.tcl -- small helpers shared by the grader: files, units, running tools.

namespace eval mice::util {}

proc mice::util::slurp {file} {
    set f [open $file r]
    fconfigure $f -encoding binary -translation lf
    set s [read $f]
    close $f
    return $s
}

proc mice::util::spit {file text} {
    file mkdir [file dirname $file]
    set f [open $file w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
}

# Engineering units used in spec tables and reports.
proc mice::util::unit_scale {unit} {
    set scales {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12
                V 1 mV 1e-3 uV 1e-6 A 1 mA 1e-3 uA 1e-6 nA 1e-9 pA 1e-12
                F 1 pF 1e-12 fF 1e-15 J 1 pJ 1e-12 fJ 1e-15 W 1 uW 1e-6 nW 1e-9 pW 1e-12
                % 1 - 1 runs 1}
    if {![dict exists $scales $unit]} { error "unknown unit '$unit'" }
    return [dict get $scales $unit]
}

# A number for a report: three significant digits, no exponent for the
# ranges the course uses.
proc mice::util::fmt {x} {
    if {$x eq "" || ![string is double -strict $x]} { return $x }
    set a [expr {abs($x)}]
    if {$a == 0} { return 0 }
    if {$a >= 100} { return [format %.0f $x] }
    if {$a >= 10} { return [format %.1f $x] }
    if {$a >= 1} { return [format %.2f $x] }
    if {$a >= 0.01} { return [format %.3f $x] }
    return [format %.3g $x]
}

# Parse a SPICE number with an engineering suffix (1.5n, 300p, 2meg).
proc mice::util::spice_number {s} {
    set s [string tolower [string trim $s]]
    if {[string is double -strict $s]} { return [expr {double($s)}] }
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $s -> num suf]} {
        error "not a number: '$s'"
    }
    set mult {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set m [expr {$suf eq "" ? 1.0 : [dict get $mult $suf]}]
    return [expr {$num * $m}]
}

# The environment a tool run gets: only what the tools need, so a hostile
# submission sees no secrets and the run is reproducible.
proc mice::util::clean_env {home} {
    set keep {}
    # (MICE_SIM_CACHE: the test suite's ngspice cache, lib/mice/sim.tcl, and
    # MICE_JOBS, its share of the cores, mice::util::jobs: a grade-all's own
    # grader processes must see them too.)
    foreach v {PATH PDK_ROOT PDK LANG LC_ALL TZ MICE_SIM_CACHE MICE_JOBS} {
        if {[info exists ::env($v)]} { lappend keep $v=$::env($v) }
    }
    # One thread per ngspice: runs are parallel already, threads would fight.
    lappend keep HOME=$home TMPDIR=$home OMP_NUM_THREADS=1
    return $keep
}

# Run a command in DIR with a wall-clock limit and the reduced environment.
# Returns a dict {status ok|timeout|error code N output TEXT}.  Never throws.
proc mice::util::run {dir seconds cmd {logfile ""}} {
    set argv [list env -i {*}[clean_env $dir] timeout -k 5 $seconds {*}$cmd]
    set old [pwd]
    cd $dir
    set code 0
    # stdin from /dev/null: a tool that reads its console (Magic) would
    # otherwise stop on the terminal `make grade` was typed in (timeout runs
    # it in a background process group: SIGTTIN) until the watchdog.
    if {[catch {exec {*}$argv < /dev/null 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code 1 }
    }
    cd $old
    if {$logfile ne ""} { spit $logfile $out }
    set status [expr {$code == 0 ? "ok" : ($code == 124 || $code == 137 ? "timeout" : "error")}]
    return [dict create status $status code $code output $out]
}

# Copy the named files of a submission into a throw-away folder; the
# submission itself is only ever read.
proc mice::util::copy_files {files dest} {
    file mkdir $dest
    foreach f $files { file copy -force $f [file join $dest [file tail $f]] }
}

proc mice::util::now_ms {} { clock milliseconds }

# How many tool runs at a time by default: MICE_JOBS when set (tests/run.tcl
# sets it so that test files running side by side share the cores instead
# of each taking all of them), else the number of cores.
proc mice::util::jobs {} {
    if {[info exists ::env(MICE_JOBS)] && [string is integer -strict $::env(MICE_JOBS)] && $::env(MICE_JOBS) > 0} {
        return $::env(MICE_JOBS)
    }
    if {[catch {exec nproc} n]} { return 2 }
    return $n
}

proc mice::util::random_token {} {
    set t ""
    for {set i 0} {$i < 12} {incr i} {
        append t [string index "abcdefghijklmnopqrstuvwxyz0123456789" [expr {int(rand() * 36)}]]
    }
    return $t
}

# Run TASKS in parallel, at most JOBS at a time.  TASKS: dict key ->
# {dir DIR cmd ARGV log FILE timeout SECONDS}; each runs in DIR with the
# reduced environment under a wall-clock limit, its output (stdout and
# stderr) going to LOG.  Returns dict key -> {code N seconds S}.  One task
# failing never stops the others.
namespace eval mice::util { variable par }
proc mice::util::run_parallel {tasks jobs} {
    variable par
    array unset par
    set par(queue) [dict keys $tasks]
    set par(tasks) $tasks
    set par(active) 0
    set par(jobs) [expr {max(1, $jobs)}]
    set par(results) {}
    set par(done) 0
    par_start
    while {!$par(done)} { vwait mice::util::par(done) }
    return $par(results)
}

proc mice::util::par_start {} {
    variable par
    while {$par(active) < $par(jobs) && [llength $par(queue)]} {
        set par(queue) [lassign $par(queue) key]
        set t [dict get $par(tasks) $key]
        set dir [dict get $t dir]
        set cmd [list env -i -C $dir {*}[clean_env $dir] timeout -k 5 [dict get $t timeout] {*}[dict get $t cmd]]
        set log [open [dict get $t log] w]
        if {[catch {open |[concat $cmd [list < /dev/null 2>@1]] r} pipe]} {
            puts $log "cannot start: $pipe"
            close $log
            dict set par(results) $key [dict create code 127 seconds 0]
            continue
        }
        fconfigure $pipe -blocking 0 -translation lf
        set par(log,$key) $log
        set par(t0,$key) [clock milliseconds]
        incr par(active)
        fileevent $pipe readable [list mice::util::par_read $key $pipe]
    }
    if {$par(active) == 0 && ![llength $par(queue)]} { set par(done) 1 }
}

proc mice::util::par_read {key pipe} {
    variable par
    puts -nonewline $par(log,$key) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    close $par(log,$key)
    dict set par(results) $key [dict create code $code \
        seconds [expr {([clock milliseconds] - $par(t0,$key)) / 1000.0}]]
    incr par(active) -1
    par_start
}

# Does M meet LIMIT with BOUND (max: M <= LIMIT, min: M >= LIMIT)?  Equal
# within one part in 10^9 counts as met: a figure logged exactly at its
# limit in SI units (5e-10 s) comes out a hair past it once scaled to the
# row's unit (500.00000000000006 ps).
proc mice::util::meets {m bound limit} {
    set eps [expr {1e-9 * max(abs($limit), 1e-30)}]
    expr {$bound eq "max" ? $m <= $limit + $eps : $m >= $limit - $eps}
}

# Make DONE (a file or a folder) once among processes that may ask for it
# at the same moment (the test suite's files, sharing MICE_SIM_CACHE): the
# first to create LOCK exclusively runs MAKE in the caller's scope -- MAKE
# must create DONE by a rename, so no one reads it half written -- and
# removes the lock however MAKE ends; the others wait for DONE, polling
# every POLL_MS, and take over a lock whose owner has died.  Returns
# "made", "ready" (another process made it), or "timeout" after WAIT_S
# seconds of waiting ("" waits as long as the owner lives).
proc mice::util::make_once {done lock make {wait_s ""} {poll_ms 1000}} {
    set t0 [clock seconds]
    while {![file exists $done]} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} ch]} {
            puts $ch [pid]
            close $ch
            try {
                uplevel 1 $make
            } finally {
                file delete -force $lock
            }
            return made
        }
        if {$wait_s ne "" && [clock seconds] - $t0 > $wait_s} { return timeout }
        # a lock whose owner has died (a test file stopped) is stale
        if {![catch {slurp $lock} owner] && [string is integer -strict [string trim $owner]] &&
            [catch {exec kill -0 [string trim $owner]}]} {
            file delete -force $lock
            continue
        }
        after $poll_ms
    }
    return ready
}

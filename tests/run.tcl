#!/usr/bin/env tclsh
# run.tcl -- run every tests/*.test file (tcltest) in its own tclsh and
# total them.  The last line is "N passed, N failed" (", N skipped" when
# any were skipped); the exit status is non-zero on any failure, including
# a test file that dies before reporting.
#
#   tclsh tests/run.tcl [PATTERN ...]     e.g. tclsh tests/run.tcl 1*
#
# Test files run side by side, MICE_TEST_JOBS at a time (default: a third
# of the cores, at least two where there are two): most of a file's time is spent waiting on
# one slow ngspice, Magic or KLayout run while the other cores idle.  The
# files write only their own scratch folders; the shared caches below are
# written by rename, so a file never reads a half-written entry.  Each
# file's output is printed whole when it ends.  Higher levels run first:
# they are the long ones (the 4N_proof_labN files grade every case of a lab).

set here [file dirname [file normalize [info script]]]
set patterns [expr {[llength $argv] ? $argv : "*"}]
set files {}
foreach p $patterns { lappend files {*}[glob -nocomplain -directory $here $p.test] }
set files [lsort -decreasing -unique $files]
# One ngspice cache for the whole run (lib/mice/sim.tcl): a case that shares
# a view with its reference (a layout fault's schematic, a schematic fault's
# layout) reuses the reference's runs instead of repeating them.  Its phys/
# folder keeps the slow physical steps the same way (lib/mice/physical.tcl).
if {![info exists env(MICE_SIM_CACHE)]} {
    set env(MICE_SIM_CACHE) [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mice-simcache-[pid]]
    set own_cache 1
}
file mkdir $env(MICE_SIM_CACHE)

if {[info exists env(MICE_TEST_JOBS)] && [string is integer -strict $env(MICE_TEST_JOBS)] && $env(MICE_TEST_JOBS) > 0} {
    set jobs $env(MICE_TEST_JOBS)
} else {
    # A third of the cores, and two on a small machine: one file's serial
    # stretches (xschem, Magic, Tcl) leave a core idle that the other uses.
    if {[catch {exec nproc} n]} { set n 2 }
    set jobs [expr {max(min(2, $n), ($n + 2) / 3)}]
}
# Each file's own parallel runs (grades, grade-all classes) share the cores
# with the files beside it (on two cores: one run each).
if {![info exists env(MICE_JOBS)]} {
    if {[catch {exec nproc} n]} { set n 2 }
    set env(MICE_JOBS) [expr {max(1, ($n + $jobs - 1) / $jobs)}]
}

set passed 0; set failed 0; set skipped 0; set cpu_total 0
set t0 [clock seconds]
set queue $files
set running 0
set times {}

proc start_next {} {
    global queue running
    if {![llength $queue]} return
    set queue [lassign $queue f]
    # /usr/bin/time, where installed, adds the file's CPU time (its tool
    # runs included) to the per-file line: what a 2-core machine pays.
    set cmd [list [info nameofexecutable] $f]
    if {[file executable /usr/bin/time]} { set cmd [list /usr/bin/time -f "MICE_CPU %U %S" {*}$cmd] }
    # no terminal below a test file (a tool reading it would stop, SIGTTIN)
    set chan [open |[concat $cmd [list < /dev/null 2>@1]] r]
    fconfigure $chan -blocking 0 -buffering line
    set ::out($f) ""
    set ::began($f) [clock seconds]
    fileevent $chan readable [list on_output $chan $f]
    incr running
}

proc on_output {chan f} {
    append ::out($f) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set died [catch {close $chan}]
    finish $f
    incr ::running -1
    start_next
    if {$::running == 0} { set ::all_done 1 }
}

proc finish {f} {
    global passed failed skipped times
    set secs [expr {[clock seconds] - $::began($f)}]
    puts "== [file tail $f]"
    puts -nonewline [regsub -all -line {^MICE_CPU .*\n} $::out($f) ""]
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $::out($f) -> t p s fl]} {
        incr passed $p; incr skipped $s; incr failed $fl
    } else {
        puts "!! [file tail $f] ended without a tcltest summary"
        incr failed
    }
    set cpu ""
    if {[regexp {MICE_CPU ([0-9.]+) ([0-9.]+)} $::out($f) -> u sy]} {
        set cpu [expr {round($u + $sy)}]
        set ::cpu_total [expr {$::cpu_total + $u + $sy}]
    }
    puts "   ($secs s[expr {$cpu ne {} ? ", $cpu s CPU" : {}}])"
    flush stdout
    lappend times [file tail $f] "$secs s[expr {$cpu ne {} ? " ($cpu s CPU)" : {}}]"
}

puts "running [llength $files] test files, $jobs at a time, $env(MICE_JOBS) tool runs each"
flush stdout
for {set i 0} {$i < $jobs} {incr i} { start_next }
if {$running > 0} { vwait all_done }

if {[info exists own_cache]} { file delete -force $env(MICE_SIM_CACHE) }
puts "time per file: [join [lmap {f s} $times {format "%s %s" [file rootname $f] $s}] {, }]"
puts "tests took [expr {[clock seconds] - $t0}] s[expr {$cpu_total > 0 ? [format {, %.1f CPU-minutes} [expr {$cpu_total / 60.0}]] : {}}]"
set line "$passed passed, $failed failed"
if {$skipped} { append line ", $skipped skipped" }
puts $line
exit [expr {$failed > 0}]

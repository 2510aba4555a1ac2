#!/usr/bin/env tclsh
# run.tcl -- run every tests/*.test file (tcltest) in its own tclsh and
# total them.  The last line is "N passed, N failed" (", N skipped" when
# any were skipped); the exit status is non-zero on any failure, including
# a test file that dies before reporting.
#
#   tclsh tests/run.tcl [PATTERN ...]     e.g. tclsh tests/run.tcl 1*

set here [file dirname [file normalize [info script]]]
set patterns [expr {[llength $argv] ? $argv : "*"}]
set files {}
foreach p $patterns { lappend files {*}[glob -nocomplain -directory $here $p.test] }
set files [lsort -unique $files]
# One ngspice cache for the whole run (lib/mice/sim.tcl): a case that shares
# a view with its reference (a layout fault's schematic, a schematic fault's
# layout) reuses the reference's runs instead of repeating them.
if {![info exists env(MICE_SIM_CACHE)]} {
    set env(MICE_SIM_CACHE) [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mice-simcache-[pid]]
    set own_cache 1
}
file mkdir $env(MICE_SIM_CACHE)
set passed 0; set failed 0; set skipped 0
set t0 [clock seconds]
foreach f $files {
    set t1 [clock seconds]
    puts "== [file tail $f]"
    flush stdout
    set out ""
    set chan [open |[list [info nameofexecutable] $f 2>@1] r]
    while {[gets $chan line] >= 0} { puts $line; flush stdout; append out $line\n }
    set died [catch {close $chan}]
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr skipped $s; incr failed $fl
    } else {
        puts "!! [file tail $f] ended without a tcltest summary"
        incr failed
    }
    puts "   ([expr {[clock seconds] - $t1}] s)"
}
if {[info exists own_cache]} { file delete -force $env(MICE_SIM_CACHE) }
puts "tests took [expr {[clock seconds] - $t0}] s"
set line "$passed passed, $failed failed"
if {$skipped} { append line ", $skipped skipped" }
puts $line
exit [expr {$failed > 0}]

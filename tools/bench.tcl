#!/usr/bin/env tclsh
# bench.tcl LAB -- the speed benchmark: grade the lab's reference at nine
# PVT points with every core, then compare the wall time with the slowest
# single ngspice run (the floor: runs go in parallel, so a grade should take
# little more than its slowest run).  Measures; asserts nothing.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require mice
set lab [expr {[llength $argv] ? [lindex $argv 0] : 1}]
set jobs [exec nproc]
set ref [file join [mice::lab::dir $lab] reference]
set out [file join $root runs bench lab$lab]
set rep [mice::grade::run $lab $ref [dict create corners full jobs $jobs out $out]]
set t [dict get $rep timing]
puts [format "lab %s, %d ngspice runs on %d jobs" $lab [dict get $t runs] $jobs]
puts [format "wall %.1f s; slowest run %.1f s; summed runs %.1f s" \
    [dict get $t wall_s] [dict get $t sim_slowest_s] [dict get $t sim_sum_s]]
puts [format "wall / slowest = %.2f; summed / wall = %.2f (parallel speed-up)" \
    [expr {[dict get $t wall_s] / [dict get $t sim_slowest_s]}] \
    [expr {[dict get $t sim_sum_s] / [dict get $t wall_s]}]]

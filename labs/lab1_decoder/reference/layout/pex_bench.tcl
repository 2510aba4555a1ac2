#!/usr/bin/env tclsh
# pex_bench.tcl -- the lab 1 bench (bias.spice, stimuli.tcl, extract.meas,
# constraints.tcl procedures: all 16 transitions, worst case) on the
# reference's schematic or its extracted layout.  A designer's tool until the
# grader's extracted view lands; it writes only under OUT.
#
#   tclsh pex_bench.tcl VIEW OUT ?POINTS? ?MAGDIR? ?SUBDIR?
#     VIEW   sch | lvs | c | rc      (schematic, extracted devices, +C, +R+C)
#            or file:NETLIST (a .subckt decoder4to16 in contract port order)
#     POINTS list of {process temp}  (default: the nine)
#     MAGDIR layout folder (default: this folder); SUBDIR the schematic folder
#
# Prints one line per point: worst rise / fall (ps), lowest high and highest
# low level (% VDD), and the transitions that set the worst.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. .. ..]]
source [file join $root lib mice mice.tcl]

lassign $argv view out pts magdir subdir
if {$pts eq ""} { set pts {{tt -40} {tt 27} {tt 85} {ss -40} {ss 27} {ss 85} {ff -40} {ff 27} {ff 85}} }
if {$magdir eq ""} { set magdir $here }
if {$subdir eq ""} { set subdir [file dirname $here] }
set out [file normalize $out]
file mkdir $out
set lab [mice::lab::load 1]
set cell [mice::lab::get $lab cell]
set ports [mice::lab::get $lab ports]

if {$view eq "sch"} {
    set files [mice::submission::files $subdir $cell]
    set net [mice::submission::netlist $files $cell [file join $out xschem]]
    set parsed [mice::submission::parse_netlist $net $cell $ports [mice::lab::get $lab devices]]
    set spice [mice::submission::sim_netlist $parsed]
} elseif {[string match file:* $view]} {
    set spice [mice::util::slurp [string range $view 5 end]]
    set view file
} else {
    set x [mice::physical::extract [file join $out ext] $magdir $cell $ports]
    if {![dict get $x pass]} { error [dict get $x message] }
    set f [dict get $x [dict get {lvs lvs c pex_c rc pex_rc} $view]]
    set spice [mice::util::slurp $f]
}
set runs {}
set tok {}
foreach p $pts {
    set pt [mice::tech::point {*}$p]
    set key [mice::tech::point_key $pt]
    set token [mice::util::random_token]
    set d [mice::bench::deck $lab $pt $spice $ports $token]
    set dir [file join $out sim $key]
    mice::sim::prepare $dir [dict get $d deck]
    dict set runs $key [dict create dir $dir token $token timeout 600]
}
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 5}]
set env(OMP_NUM_THREADS) 1
set res [mice::sim::run_all $runs $jobs]
set ns [dict get $lab ns]
proc argworst {M pat} {
    set bk ""; set bv -1e99
    dict for {k v} $M { if {[string match $pat $k] && $v ne "missing" && $v > $bv} { set bv $v; set bk $k } }
    return $bk
}
foreach p $pts {
    set key [mice::tech::point_key [mice::tech::point {*}$p]]
    set r [dict get $res $key]
    if {[dict get $r status] ne "ok"} { puts "$key [dict get $r status] [dict get $r message]"; continue }
    set M [dict get $r measures]
    puts [format "%-14s %s rise %6.1f (%s) fall %6.1f (%s) hi %5.1f%% lo %4.2f%%  %.0fs" $key $view \
        [expr {[${ns}::worst_rise $M]*1e12}] [argworst $M tr_*] \
        [expr {[${ns}::worst_fall $M]*1e12}] [argworst $M tf_*] \
        [${ns}::lowest_high $M] [${ns}::highest_low $M] [dict get $r seconds]]
}

#!/usr/bin/env tclsh
# draw.tcl -- writes the lab 1 reference schematics and symbols (xschem).
# Run from anywhere: tclsh labs/lab1_decoder/reference/draw.tcl
# Sizes come from sizes.tcl (shared with the layout generator).
# The committed .sch/.sym are the reference; this script is how they were drawn.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. tools xschem_draw.tcl]

set N nfet_01v8_lvt
set P pfet_01v8_lvt
set Ln 0.15
set Lp 0.35

proc cell {name ports dirs body} {
    global here
    xdraw::write [file join $here $name.sch] [join [list [xdraw::ports -400 -300 $ports $dirs] $body] \n]
    set f [open [file join $here $name.sym] w]
    puts -nonewline $f [xdraw::symbol $name $ports $dirs]
    close $f
}

source [file join $here sizes.tcl]
set SA [dict get $sizes pd_nand2]
set SI [dict get $sizes pd_inv]
set SR [dict get $sizes row_driver]

# Predecoder gates: NAND2 (series nfets, A at the output; parallel pfets)
# and the inverter that drives the predecoded line.
cell pd_nand2 {A B Y VDD VSS} {in in out inout inout} [join [list \
    [xdraw::mos $P MPA -100 -200 Y A VDD VDD [dict get $SA wp] $Lp] \
    [xdraw::mos $P MPB  100 -200 Y B VDD VDD [dict get $SA wp] $Lp] \
    [xdraw::mos $N MNA 0 0   Y A n1 VSS [dict get $SA wn] $Ln] \
    [xdraw::mos $N MNB 0 150 n1 B VSS VSS [dict get $SA wn] $Ln]] \n]
cell pd_inv {A Y VDD VSS} {in out inout inout} [join [list \
    [xdraw::mos $P MP 0 -100 Y A VDD VDD [dict get $SI wp] $Lp] \
    [xdraw::mos $N MN 0 100 Y A VSS VSS [dict get $SI wn] $Ln]] \n]

# 2-to-4 predecoder, active-high outputs: P[i] = AND of the rails that are
# high for code i (X when the bit is 1, XB when it is 0): NAND2, then inverter.
set pports {X0 X1 XB0 XB1 P0 P1 P2 P3 VDD VSS}
set pdirs {in in in in out out out out inout inout}
set body {}
foreach i {0 1 2 3} hi {XB1 XB1 X1 X1} lo {XB0 X0 XB0 X0} {
    set y [expr {$i * 300}]
    lappend body [xdraw::inst pd_nand2 xn$i 0 $y {A B Y VDD VSS} {in in out inout inout} [list $hi $lo pb$i VDD VSS]]
    lappend body [xdraw::inst pd_inv xi$i 300 $y {A Y VDD VSS} {in out inout inout} [list pb$i P$i VDD VSS]]
}
cell predec2to4 $pports $pdirs [join $body \n]

# One row: NAND2 of the two predecoded lines into the wordline inverter.
# F is the NAND's foot (MNB's drain): the two rows of a Q group in the same
# driver column share it (see decoder4to16 below).
# MP_WL is the wordline pull-up: the device the weak-PMOS proof case cuts.
cell row_driver {P Q F WL VDD VSS} {in in inout out inout inout} [join [list \
    [xdraw::mos $P MPA -100 -200 sel P VDD VDD [dict get $SR wpa] $Lp] \
    [xdraw::mos $P MPB  100 -200 sel Q VDD VDD [dict get $SR wpb] $Lp] \
    [xdraw::mos $N MNA 0 0   sel P F VSS [dict get $SR wna] $Ln] \
    [xdraw::mos $N MNB 0 150 F Q VSS VSS [dict get $SR wnb] $Ln] \
    [xdraw::mos $P MP_WL 400 -100 WL sel VDD VDD [dict get $SR wpwl] $Lp] \
    [xdraw::mos $N MN_WL 400 100 WL sel VSS VSS [dict get $SR wnwl] $Ln]] \n]

# Top: two predecoders and sixteen row drivers.
set ports {A0 A1 A2 A3 AB0 AB1 AB2 AB3}
for {set r 0} {$r < 16} {incr r} { lappend ports WL$r }
lappend ports VDD VSS
set dirs {}
foreach p $ports {
    lappend dirs [expr {[string match A* $p] ? "in" : ([string match WL* $p] ? "out" : "inout")}]
}
set body {}
lappend body [xdraw::inst predec2to4 xpl 0 0 $pports $pdirs {A0 A1 AB0 AB1 P0 P1 P2 P3 VDD VSS}]
lappend body [xdraw::inst predec2to4 xph 0 400 $pports $pdirs {A2 A3 AB2 AB3 Q0 Q1 Q2 Q3 VDD VSS}]
for {set r 0} {$r < 16} {incr r} {
    set lo [expr {$r % 4}]; set hi [expr {$r / 4}]
    lappend body [xdraw::inst row_driver xrow$r [expr {400 + 300 * $hi}] [expr {200 * $lo}] \
        {P Q F WL VDD VSS} {in in inout out inout inout} [list P$lo Q$hi F[expr {2*$hi + $r % 2}] WL$r VDD VSS]]
}
cell decoder4to16 $ports $dirs [join $body \n]

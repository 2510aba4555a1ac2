#!/usr/bin/env tclsh
# draw.tcl -- writes the lab 1 reference schematics and symbols (xschem).
# Run from anywhere: tclsh labs/lab1_decoder/reference/draw.tcl
# Sizes come from hand-analysis.md (logical effort with the weak L=0.35 pfet).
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

# NAND2: series nfets (A on top), parallel pfets.
proc nand2_body {wn wp {pmosname MP}} {
    global N P Ln Lp
    join [list \
        [xdraw::mos $P ${pmosname}A -100 -200 Y A VDD VDD $wp $Lp] \
        [xdraw::mos $P ${pmosname}B  100 -200 Y B VDD VDD $wp $Lp] \
        [xdraw::mos $N MNA 0 0   Y A n1 VSS $wn $Ln] \
        [xdraw::mos $N MNB 0 150 n1 B VSS VSS $wn $Ln]] \n
}

# Predecoder gates.
cell pd_nand2 {A B Y VDD VSS} {in in out inout inout} [nand2_body 1.5 3]
cell pd_inv {A Y VDD VSS} {in out inout inout} [join [list \
    [xdraw::mos $P MP 0 -100 Y A VDD VDD 5 $Lp] \
    [xdraw::mos $N MN 0 100 Y A VSS VSS 2.5 $Ln]] \n]

# 2-to-4 predecoder, active-high outputs.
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
# MP_WL is the wordline pull-up: the device the weak-PMOS proof case cuts.
cell row_driver {P Q WL VDD VSS} {in in out inout inout} [join [list \
    [xdraw::mos $P MPA -100 -200 sel P VDD VDD 1.5 $Lp] \
    [xdraw::mos $P MPB  100 -200 sel Q VDD VDD 1.5 $Lp] \
    [xdraw::mos $N MNA 0 0   sel P n1 VSS 0.84 $Ln] \
    [xdraw::mos $N MNB 0 150 n1 Q VSS VSS 0.84 $Ln] \
    [xdraw::mos $P MP_WL 400 -100 WL sel VDD VDD 2.5 $Lp] \
    [xdraw::mos $N MN_WL 400 100 WL sel VSS VSS 1.0 $Ln]] \n]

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
        {P Q WL VDD VSS} {in in out inout inout} [list P$lo Q$hi WL$r VDD VSS]]
}
cell decoder4to16 $ports $dirs [join $body \n]

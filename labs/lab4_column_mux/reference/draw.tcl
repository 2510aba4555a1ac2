#!/usr/bin/env tclsh
# draw.tcl -- writes the lab 4 reference schematic and symbol (xschem).
# Run from anywhere: tclsh labs/lab4_column_mux/reference/draw.tcl
# Sizes come from hand-analysis.md.  The committed .sch/.sym are the
# reference; this script is how they were drawn.
#
# Cell colmux4 (SEL0..3 SELB0..3 BL0..3 BLB0..3 SN SNB VDD VSS): column c
# is joined to the sense nodes while SELc is high (SELBc low) by two
# transmission gates, BLc-SN and BLBc-SNB.  The pfet passes the read (near
# VDD), the nfet the low levels.
#   MP_Tc/MN_Tc   BLc  <-> SN
#   MP_Cc/MN_Cc   BLBc <-> SNB

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. tools xschem_draw.tcl]

set N nfet_01v8_lvt
set P pfet_01v8_lvt
set Ln 0.15
set Lp 0.35
# Sizes (um).
set Wp 5.0
set nfp 2     ;# the pass pfets are two fingers (layout: shared SN/SNB drain)
set Wn 0.42

set ports {SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
           BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SN SNB VDD VSS}
set dirs {}
foreach p $ports { lappend dirs [expr {[string match SEL* $p] ? "in" : "inout"}] }
set body [list [xdraw::ports -600 -300 $ports $dirs] \
    [xdraw::text -600 -380 "MiCE lab 4 reference: 4:1 column mux, transmission gates (pfet W=$Wp L=$Lp nf=$nfp, nfet W=$Wn L=$Ln)"]]
for {set c 0} {$c < 4} {incr c} {
    set x [expr {$c * 400}]
    lappend body [xdraw::mos $P MP_T$c $x   0 SN  SELB$c BL$c  VDD $Wp $Lp $nfp]
    lappend body [xdraw::mos $N MN_T$c $x 150 SN  SEL$c  BL$c  VSS $Wn $Ln]
    lappend body [xdraw::mos $P MP_C$c $x 350 SNB SELB$c BLB$c VDD $Wp $Lp $nfp]
    lappend body [xdraw::mos $N MN_C$c $x 500 SNB SEL$c  BLB$c VSS $Wn $Ln]
}
xdraw::write [file join $here colmux4.sch] [join $body \n]
set f [open [file join $here colmux4.sym] w]
puts -nonewline $f [xdraw::symbol colmux4 $ports $dirs]
close $f

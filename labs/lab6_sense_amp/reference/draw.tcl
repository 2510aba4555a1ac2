#!/usr/bin/env tclsh
# draw.tcl -- writes the lab 6 reference schematic and symbol (xschem).
# Run from anywhere: tclsh labs/lab6_sense_amp/reference/draw.tcl
# Sizes come from hand-analysis.md (sections 2 and 3).  The committed
# .sch/.sym are the reference; this script is how they were drawn, and
# layout/gen_layout.tcl reads its sizes from here.
#
# Cell sense_amp (SN SNB SAE DOUT DOUTB VDD VSS): a latch-type (StrongARM)
# voltage sense amplifier.  Its input pair takes the data lines SN/SNB at
# the gates, so it loads them with gate capacitance only and never writes
# back onto the bitlines.
#   SAE low   reset: MP_RA/MP_RB pull the latch nodes la/lb to VDD and
#             MP_RXA/MP_RXB the input pair's drains xa/xb; MP_EQ shorts la
#             to lb, so no difference of the last decision survives into
#             the next (hand-analysis.md, section 8); the tail is off; the
#             output inverters hold DOUT = DOUTB = 0
#   SAE high  MN_TAIL sinks current through the input pair; the side whose
#             gate is higher (SN > SNB: side a) discharges xa, then la,
#             faster; the cross-coupled pair MN_LA/MN_LB, MP_LA/MP_LB
#             regenerates to full levels; DOUT = not la rises
#   MN_TAIL          tail  SAE  VSS
#   MN_INA/MN_INB    xa/xb SN/SNB tail        input pair
#   MN_LA/MN_LB      la/lb lb/la  xa/xb       latch nfets
#   MP_LA/MP_LB      la/lb lb/la  VDD         latch pfets
#   MP_RA/MP_RB      la/lb SAE    VDD         reset of the latch nodes
#   MP_RXA/MP_RXB    xa/xb SAE    VDD         reset of the input drains
#   MP_EQ            la    SAE    lb          equaliser of the latch nodes
#   MP_OA/MN_OA      DOUT  la                 output inverter (DOUTB from lb)

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. tools xschem_draw.tcl]

set N nfet_01v8_lvt
set P pfet_01v8_lvt
set Ln 0.15
set Lp 0.35
# Sizes (um): W is the total width, nf its fingers (the layout's).
set Wtail 6.0
set nftail 4
set Win 6.0
set Lin 0.35
set nfin 4
set Wln 3.0
set nfln 2
set Wlp 1.0
set Wr 2.0
set Wrx 1.0
set Wop 4.0
set nfop 2
set Won 0.5
set Weq 2.0

set ports {SN SNB SAE DOUT DOUTB VDD VSS}
set dirs  {in in in out out inout inout}
set body [list [xdraw::ports -1000 -300 $ports $dirs] \
    [xdraw::text -1000 -380 "MiCE lab 6 reference: latch-type sense amplifier (input pair W=$Win L=$Lin, latch nfets W=$Wln, lvt)"] \
    [xdraw::mos $N MN_TAIL 0 300 tail SAE VSS VSS $Wtail $Ln $nftail]]
foreach s {A B} x {-300 300} in {SN SNB} xd {xa xb} l {la lb} lo {lb la} out {DOUT DOUTB} {
    lappend body \
        [xdraw::mos $N MN_IN$s  $x 150 $xd $in tail VSS $Win $Lin $nfin] \
        [xdraw::mos $N MN_L$s   $x   0 $l $lo $xd VSS $Wln $Ln $nfln] \
        [xdraw::mos $P MP_L$s   $x -150 $l $lo VDD VDD $Wlp $Lp] \
        [xdraw::mos $P MP_R$s   [expr {$x + 150}] -150 $l SAE VDD VDD $Wr $Lp] \
        [xdraw::mos $P MP_RX$s  [expr {$x + 150}] 0 $xd SAE VDD VDD $Wrx $Lp] \
        [xdraw::mos $P MP_O$s   [expr {$x * 2}] -150 $out $l VDD VDD $Wop $Lp $nfop] \
        [xdraw::mos $N MN_O$s   [expr {$x * 2}]    0 $out $l VSS VSS $Won $Ln]
}
lappend body [xdraw::mos $P MP_EQ 0 -300 la SAE lb VDD $Weq $Lp]
xdraw::write [file join $here sense_amp.sch] [join $body \n]
set f [open [file join $here sense_amp.sym] w]
puts -nonewline $f [xdraw::symbol sense_amp $ports $dirs]
close $f

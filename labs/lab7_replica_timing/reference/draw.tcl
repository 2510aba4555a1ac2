#!/usr/bin/env tclsh
# draw.tcl -- writes the lab 7 reference schematics and symbols (xschem).
# Run from anywhere: tclsh labs/lab7_replica_timing/reference/draw.tcl
# Sizes come from sizes.tcl (shared with the layout generator).  The
# committed .sch/.sym are the reference; this script is how they were drawn.
#
# Cell replica_timer (WLEN PCHB SAE VDD VSS): a replica column and the
# sense-enable driver.
#   - The replica column: 16 replica cells on the replica bitline RBL (the
#     column's BL; its BLB is tied to VDD).  The first k have WLEN as their
#     wordline, the others VSS.  Each holds a hard 0 on the RBL side, so
#     when WLEN rises the k cells sink k read currents from RBL.
#   - MP_RBL precharges RBL while PCHB is low (with the array's bitlines).
#   - MP_SAE / MN_SAE: one inverter, RBL -> SAE.  SAE rises when RBL falls
#     through its trip point, and falls when PCHB precharges RBL again.
# ../hand-analysis.md gives k and the sizes.
#
# Cell replica_cell (BL BLB WL VDD VSS): the course bitcell
# (labs/lab5_slice/reference/bitcell.*, the same six devices and sizes) with
# its QB node tied to VDD, so Q holds 0 for good: with WL high it sinks the
# read current of a stored 0 from BL, through the same access and pull-down
# devices as the cell read in the array.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. tools xschem_draw.tcl]
source [file join $here sizes.tcl]

set N nfet_01v8_lvt
set P pfet_01v8_lvt
set Ln 0.15
set Lp 0.35

proc cell {name ports dirs body} {
    global here
    xdraw::write [file join $here $name.sch] [join [list [xdraw::ports -500 -300 $ports $dirs] $body] \n]
    set f [open [file join $here $name.sym] w]
    puts -nonewline $f [xdraw::symbol $name $ports $dirs]
    close $f
}

# ---- the replica cell: the course bitcell's devices, QB tied to VDD
set cports {BL BLB WL VDD VSS}
set cdirs {inout inout in inout inout}
cell replica_cell $cports $cdirs [join [list \
    [xdraw::text -500 -380 "MiCE lab 7 reference: replica cell (course bitcell, QB tied to VDD: Q holds 0)"] \
    [xdraw::mos $N PG_L 0 0   BL WL Q VSS 0.42 $Ln] \
    [xdraw::mos $N PG_R 400 0 BLB WL VDD VSS 0.42 $Ln] \
    [xdraw::mos $N PD_L 0 200 Q VDD VSS VSS 0.64 $Ln] \
    [xdraw::mos $N PD_R 400 200 VDD Q VSS VSS 0.64 $Ln] \
    [xdraw::mos $P PU_L 200 0 Q VDD VDD VDD 0.42 $Lp] \
    [xdraw::mos $P PU_R 600 0 VDD Q VDD VDD 0.42 $Lp]] \n]

# ---- the replica timer
set k [dict get $sizes k]
set rows [dict get $sizes rows]
set RP [dict get $sizes rbl_pch]
set S [dict get $sizes sae_drv]
set body [list \
    [xdraw::text -500 -380 "MiCE lab 7 reference: replica timer ($rows-row replica column, k = $k cells on WLEN)"] \
    [xdraw::mos $P MP_RBL 100 -100 RBL PCHB VDD VDD [dict get $RP wp] $Lp [dict get $RP nf]] \
    [xdraw::mos $P MP_SAE 400 -100 SAE RBL VDD VDD [dict get $S wp] $Lp [dict get $S nfp]] \
    [xdraw::mos $N MN_SAE 400 100 SAE RBL VSS VSS [dict get $S wn] $Ln [dict get $S nfn]]]
for {set r 0} {$r < $rows} {incr r} {
    lappend body [xdraw::inst replica_cell XR$r [expr {800 + 300 * ($r % 4)}] [expr {-200 + 200 * ($r / 4)}] \
        $cports $cdirs [list RBL VDD [expr {$r < $k ? "WLEN" : "VSS"}] VDD VSS]]
}
cell replica_timer {WLEN PCHB SAE VDD VSS} {in in out inout inout} [join $body \n]

# gen_layout.tcl -- draws the lab 4 reference layout (colmux4) in Magic.
#
#   cd labs/lab4_column_mux/reference/layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gen_layout.tcl
#
# MICE_LAYOUT_OUT (folder for colmux4.mag, default: this folder).  The
# committed colmux4.mag is this script's output; the floorplan is in
# ../../hand-analysis.md, section 8.
#
# Four bitcell columns (4 x 3.98 = 15.92 um, labs/lab5_slice/reference/
# PITCH.md), neighbours mirrored in x as in the array: column c's BL/BLB
# come in on metal2 from the top edge at x = 0.485 / 3.495 (column 0,
# unmirrored), 7.475 / 4.465 (column 1, mirrored), and so on.  VDD (x =
# 1.99 of each column) and VSS (column edges) come in on metal2 from the top
# edge too and tie the rings.  SN (top) and SNB (bottom) are metal1 lines
# across all four columns; SELc and SELBc are metal2 pins at the bottom edge.
#
# One column, drawn flat in a column frame (x' = XO + XS x, XS = -1 for the
# mirrored columns); every gate horizontal (W along x), so that each device's
# drain and source are horizontal contact rows that the SN/SNB lines reach
# with short risers (the sense nodes' wire is what the mux lag pays for):
#   p+ ring A (VSS):  MN_T   [BL | SEL | SN]
#   SN line (metal1, across the four columns)
#   n+ ring (VDD):    MP_T   [SN | SELB | BL],  MP_C [BLB | SELB | SNB]
#   SNB line
#   p+ ring B (VSS):  MN_C   [SNB | SEL | BLB]
# BL rows leave to the left onto the BL line (via1), BLB rows to the right.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. .. tools magic mdraw.tcl]
source [file join $here .. .. .. .. tools magic mcol.tcl]

set out [expr {[info exists env(MICE_LAYOUT_OUT)] ? $env(MICE_LAYOUT_OUT) : $here}]
file mkdir $out
cd $out
# only this folder: the kit's libraries hold cells of similar names
path search .
file delete [file join $out colmux4.mag]

# Sizes (um): read from reference/draw.tcl, so the layout follows the schematic.
proc drawn {name} {
    set h [open [file join $::here .. draw.tcl]]; set t [read $h]; close $h
    if {![regexp "\nset $name +(\[0-9.\]+)" $t -> v]} { error "draw.tcl sets no $name" }
    return $v
}
set Ln [drawn Ln]; set Lp [drawn Lp]
set Wp [drawn Wp]; set Wn [drawn Wn]; set nfp [drawn nfp]
set Wf [expr {$Wp / $nfp}]   ;# pfet finger width

set CW 3.98
set clr 0.35
# column-local x of the columns' features (unmirrored column)
set xBL 0.485; set xBLB 3.495; set xVDD 1.99
set xa 0.6                       ;# left edge of every device's diffusion
set xSEL 1.34    ;# SEL line (metal2)
# SELB line (metal2): its contact 0.32 right of the pfet fingers (the
# BLB line above it ends at MP_C, so they share x)
set xSELB [expr {$xa + $Wf + 0.32}]
set xS 0.81                      ;# SN / SNB risers to the nfets (metal1)
set xSNp 0.9; set xSNBp 2.45     ;# SN / SNB risers to the pfets' middle rows (metal2)

# column frame: local x -> parent x
set XO 0; set XS 1
proc X {x} { expr {$::XO + $::XS * $x} }
proc R {layer x1 y1 x2 y2} { mdraw::rect $layer [X $x1] $y1 [X $x2] $y2 }
proc CR {layer x y hx hy} { R $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }

# One device with horizontal gates (finger width W along x) from x = xa,
# diffusion bottom at yb, NF fingers: row, gate, row, gate, ..., row.  Each
# row: licon strip, li, mcons every 0.36 um and metal1 over them (rows
# whose index is in BARE: licon and li only).
# -> {rows {y ...} gates {y ...} top y}
proc hdev {t yb W L {nf 1} {bare {}}} {
    global xa
    lassign [mcol::types $t] d c g
    set rows [list [expr {$yb + 0.145}]]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set yg [expr {[lindex $rows end] + 0.165 + $L/2.0}]
        lappend gates $yg
        lappend rows [expr {$yg + $L/2.0 + 0.165}]
    }
    set yt [expr {[lindex $rows end] + 0.145}]
    R $d $xa $yb [expr {$xa+$W}] $yt
    foreach yg $gates {
        R $g $xa [expr {$yg-$L/2.0}] [expr {$xa+$W}] [expr {$yg+$L/2.0}]
        R poly [expr {$xa-0.13}] [expr {$yg-$L/2.0}] [expr {$xa+$W+0.13}] [expr {$yg+$L/2.0}]
    }
    foreach y $rows {
        R $c [expr {$xa+0.06}] [expr {$y-0.085}] [expr {$xa+$W-0.06}] [expr {$y+0.085}]
        R locali [expr {$xa-0.02}] [expr {$y-0.085}] [expr {$xa+$W+0.02}] [expr {$y+0.085}]
        if {[lsearch $bare [lsearch $rows $y]] >= 0} continue
        set n [expr {max(1, int(($W - 0.29) / 0.36) + 1)}]
        set span [expr {($n-1)*0.36}]
        set x0 [mdraw::s [expr {$xa + $W/2.0 - $span/2.0}]]
        for {set i 0} {$i < $n} {incr i} { CR viali [expr {$x0 + $i*0.36}] $y 0.085 0.085 }
        R metal1 [expr {$x0-0.145}] [expr {$y-0.115}] [expr {$x0+$span+0.145}] [expr {$y+0.115}]
    }
    return [dict create rows $rows gates $gates top $yt]
}
proc pcon {x y} {
    CR poly $x $y 0.165 0.165
    CR polycont $x $y 0.085 0.085
    CR locali $x $y 0.085 0.165
}
# via1 with 0.26-wide pads (metal1 pad 0.32 tall)
proc v1 {x y} {
    CR via1 $x $y 0.13 0.13
    CR metal1 $x $y 0.13 0.16
    CR metal2 $x $y 0.13 0.16
}
# li -> metal1 -> metal2 at a poly contact
proc gstack {x y} {
    CR viali $x $y 0.085 0.085
    v1 $x $y
}
proc tapring {type x1 y1 x2 y2} {
    set a [X $x1]; set b [X $x2]
    mdraw::tapring $type [expr {min($a,$b)}] $y1 [expr {max($a,$b)}] $y2
}

# ---- vertical plan (shared by all columns), bottom to top:
#   p+ ring A: MN_T [BL | SEL | SN]
#   SN line
#   n+ ring:   MP_T [SN | SELB | BL], MP_C [BLB | SELB | SNB]
#   SNB line
#   p+ ring B: MN_C [SNB | SEL | BLB]
set pa1 $clr
set ynT [expr {$pa1 + 0.17 + 0.27}]
set hn [expr {0.62 + $Ln}]; set hp [expr {0.29 + $nfp*(0.33 + $Lp)}]
set pa2 [expr {$ynT + $hn + 0.27 + 0.17}]
# the SN and SNB lines keep gS from the rings' li (their fringe to the rings
# is most of the line's capacitance)
set gS 0.5; set wS 0.2
set ySN1 [expr {$pa2 + $gS}]; set ySN2 [expr {$ySN1 + $wS}]
set nw1 [expr {$ySN1}]
set na1 [expr {max($ySN2 + $gS, $nw1 + 0.18)}]
set ypT [expr {$na1 + 0.17 + 0.27}]
set ypC [expr {$ypT + $hp + 0.27}]
set na2 [expr {$ypC + $hp + 0.27 + 0.17}]
set nw2 [expr {$na2 + 0.18}]
set ySNB1 [expr {$na2 + $gS}]; set ySNB2 [expr {$ySNB1 + $wS}]
set pb1 [expr {max($nw2 + 0.15, $ySNB2 + $gS)}]
set ynC [expr {$pb1 + 0.17 + 0.27}]
set pb2 [expr {$ynC + $hn + 0.27 + 0.17}]
set H [expr {$pb2 + $clr}]

proc column {} {
    global Ln Lp Wf nfp Wn CW xa xBL xBLB xVDD xSEL xSELB xS xSNp xSNBp clr
    global pa1 ynT pa2 ySN1 ySN2 nw1 na1 ypT ypC na2 nw2 ySNB1 ySNB2 pb1 ynC pb2 H
    set ySN [expr {($ySN1+$ySN2)/2.0}]; set ySNB [expr {($ySNB1+$ySNB2)/2.0}]
    # -- MN_T in ring A: BL row below, SN row above, SEL contact right of the gate
    set d [hdev n $ynT $Wn $Ln]
    lassign [dict get $d rows] yBLn ySNn
    set ygT [lindex [dict get $d gates] 0]
    set xr [expr {$xa + $Wn}]
    R poly $xr [expr {$ygT-$Ln/2}] $xSEL [expr {$ygT+$Ln/2}]
    pcon $xSEL $ygT
    gstack $xSEL $ygT
    tapring p 0 $pa1 $CW $pa2
    # -- MN_C in ring B: SNB row below, BLB row above; its SEL contact sits
    # 0.225 below the gate, clear of the BLB row's metal1
    set d [hdev n $ynC $Wn $Ln]
    lassign [dict get $d rows] ySNBn yBLBn
    set ygC [lindex [dict get $d gates] 0]
    set ysc [expr {$ygC - 0.225}]
    R poly $xr [expr {$ygC-$Ln/2}] [expr {$xSEL+0.165}] [expr {$ygC+$Ln/2}]
    R poly [expr {$xSEL-0.165}] $ysc [expr {$xSEL+0.165}] [expr {$ygC+$Ln/2}]
    pcon $xSEL $ysc
    gstack $xSEL $ysc
    tapring p 0 $pb1 $CW $pb2
    R pwell -0.18 [expr {$pa1-0.18}] [expr {$CW+0.18}] $nw1
    R pwell -0.18 $nw2 [expr {$CW+0.18}] [expr {$pb2+0.18}]
    R metal2 [expr {$xSEL-0.13}] 0 [expr {$xSEL+0.13}] $ysc
    # -- MP_T [BL | SELB | SN | SELB | BL], MP_C [BLB | SELB | SNB | SELB | BLB]
    # in the n+ ring; all four gates joined by a poly riser on the right
    # (the middle SN / SNB rows carry no metal1 strap: less coupling to the
    # BL rows beside them; one mcon + via1 at their riser)
    set d [hdev p $ypT $Wf $Lp $nfp 1]
    set rowsT [dict get $d rows]; set gT [dict get $d gates]
    set d [hdev p $ypC $Wf $Lp $nfp 1]
    set rowsC [dict get $d rows]; set gC [dict get $d gates]
    set xg [expr {$xa + $Wf + 0.13}]
    R poly [expr {$xg-0.02}] [expr {[lindex $gT 0]-$Lp/2}] [expr {$xg+0.15}] [expr {[lindex $gC end]+$Lp/2}]
    set yg0 [lindex $gT 0]
    R poly $xg [expr {$yg0-$Lp/2}] $xSELB [expr {$yg0+$Lp/2}]
    pcon $xSELB $yg0
    gstack $xSELB $yg0
    R metal2 [expr {$xSELB-0.13}] 0 [expr {$xSELB+0.13}] $yg0
    tapring n 0 $na1 $CW $na2
    R nwell -0.18 $nw1 [expr {$CW+0.18}] $nw2
    # -- SN: metal1 riser from MN_T's SN row up to the SN line; metal2 riser
    # from the line up to MP_T's middle row.  SNB likewise, mirrored.
    R metal1 [expr {$xS-0.115}] [expr {$ySNn-0.115}] [expr {$xS+0.115}] $ySN2
    R metal1 [expr {$xS-0.115}] $ySNB1 [expr {$xS+0.115}] [expr {$ySNBn+0.115}]
    set ySNp [lindex $rowsT 1]; set ySNBp [lindex $rowsC 1]
    foreach x [list $xSNp $xSNp $xSNBp $xSNBp] y [list $ySN $ySNp $ySNBp $ySNB] { v1 $x $y }
    CR viali $xSNp $ySNp 0.085 0.085
    CR viali $xSNBp $ySNBp 0.085 0.085
    R metal1 [expr {$xS-0.115}] [expr {$ySN-0.16}] [expr {$xSNp+0.13}] [expr {$ySN+0.16}]
    R metal1 [expr {$xS-0.115}] [expr {$ySNB-0.16}] [expr {$xSNBp+0.13}] [expr {$ySNB+0.16}]
    R metal2 [expr {$xSNp-0.13}] $ySN [expr {$xSNp+0.13}] $ySNp
    R metal2 [expr {$xSNBp-0.13}] $ySNBp [expr {$xSNBp+0.13}] $ySNB
    # -- BL: rows out to the left onto the BL line; BLB: rows out to the right
    foreach y [list $yBLn [lindex $rowsT 0] [lindex $rowsT end]] {
        R metal1 [expr {$xBL-0.13}] [expr {$y-0.115}] [expr {$xa+0.3}] [expr {$y+0.115}]
        v1 $xBL $y
    }
    R metal2 [expr {$xBL-0.13}] [expr {$yBLn-0.16}] [expr {$xBL+0.13}] $H
    foreach y [list [lindex $rowsC 0] [lindex $rowsC end] $yBLBn] {
        R metal1 [expr {$xa+0.3}] [expr {$y-0.115}] [expr {$xBLB+0.13}] [expr {$y+0.115}]
        v1 $xBLB $y
    }
    R metal2 [expr {$xBLB-0.13}] [expr {[lindex $rowsC 0]-0.16}] [expr {$xBLB+0.13}] $H
    # -- supplies: VDD line to both sides of the n+ ring; VSS lines to the p+ rings
    foreach y [list [expr {$na1+0.085}] [expr {$na2-0.085}]] {
        CR viali $xVDD $y 0.085 0.085
        v1 $xVDD $y
    }
    R metal2 [expr {$xVDD-0.13}] [expr {$na1+0.085-0.16}] [expr {$xVDD+0.13}] $H
    foreach x [list 0 $CW] xr [list 0.085 [expr {$CW-0.085}]] {
        foreach y [list [expr {($ynT+$pa2)/2.0 - 0.1}] [expr {$ygC - 0.3}]] {
            CR viali $xr $y 0.085 0.085
            CR metal1 $xr $y 0.145 0.13
            R metal1 $x [expr {$y-0.13}] $xr [expr {$y+0.13}]
            v1 $x $y
        }
        R metal2 [expr {$x-0.13}] [expr {$pa1+0.3}] [expr {$x+0.13}] $H
    }
}

load colmux4
for {set c 0} {$c < 4} {incr c} {
    if {$c % 2 == 0} { set XO [expr {$c*$CW}]; set XS 1 } else { set XO [expr {($c+1)*$CW}]; set XS -1 }
    column
    # ports of this column
    mdraw::pin BL$c metal2 [expr {[X $xBL]-0.13}] [expr {$H-0.3}] [expr {[X $xBL]+0.13}] $H
    mdraw::pin BLB$c metal2 [expr {[X $xBLB]-0.13}] [expr {$H-0.3}] [expr {[X $xBLB]+0.13}] $H
    mdraw::pin SEL$c metal2 [expr {[X $xSEL]-0.13}] 0 [expr {[X $xSEL]+0.13}] 0.3
    mdraw::pin SELB$c metal2 [expr {[X $xSELB]-0.13}] 0 [expr {[X $xSELB]+0.13}] 0.3
}
set W [expr {4*$CW}]
mdraw::pin SN metal1 0 $ySN1 $W $ySN2
mdraw::pin SNB metal1 0 $ySNB1 $W $ySNB2
set XO 0; set XS 1
mdraw::pin VDD metal2 [expr {$xVDD-0.13}] [expr {$H-0.3}] [expr {$xVDD+0.13}] $H
mdraw::pin VSS metal2 -0.13 [expr {$H-0.3}] 0.13 $H
property FIXED_BBOX "0 0 [expr {round($W*200)}] [expr {round($H*200)}]"
save [file join $out colmux4]
puts "colmux4: [format %.3f $W] x [format %.3f $H] um"
quit -noprompt

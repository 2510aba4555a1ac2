# gen_layout.tcl -- draws the lab 1 reference layout (decoder4to16) in Magic.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         labs/lab1_decoder/reference/layout/gen_layout.tcl
#
# Environment: MICE_ROW_PITCH (um, default below), MICE_LAYOUT_OUT (folder for the
# .mag files, default: this folder).  The committed .mag files are the output of
# this script; see ../../layout-notes.md for the floorplan and the reasoning.
# Device sizes come from ../sizes.tcl, the file draw.tcl reads for the schematics.
#
# Style: every gate is a horizontal poly line (transistor width runs along x),
# so one gate stack fits a band of two bitcell rows.  PMOS sit in an n-well
# column, NMOS in a p-well column beside it; each column is closed by a tap
# ring (n+ ring in the n-well tied to VDD, p+ ring tied to VSS).  Gates cross
# between the columns in metal1 only, so the rings stay closed.
#
# Floorplan, left to right: the predecoder column (eight NAND2+inverter
# stages, one per band, interleaved: Q[h] in band 2h beside the four rows it serves, P[h] in
# band 2h+1), a channel, driver column A (mirrored: even rows), the middle
# strip, driver column B (odd rows), the wordline pins.

set here [file dirname [file normalize [info script]]]

# Row pitch: MICE_ROW_PITCH, else the bitcell's PITCH.md, else 1.32 um.
proc default_pitch {} {
    set f [file join $::here .. .. .. lab5_slice reference PITCH.md]
    if {[file exists $f]} {
        set h [open $f]; set t [read $h]; close $h
        if {[regexp {row pitch[^|]*\|\s*\**([0-9.]+)} $t -> p]} { return $p }
    }
    return 1.32
}
source [file join $here .. .. .. .. tools magic mdraw.tcl]
namespace import mdraw::rect mdraw::crect
source [file join $here .. sizes.tcl]

set P   [expr {[info exists env(MICE_ROW_PITCH)] ? $env(MICE_ROW_PITCH) : [default_pitch]}]
set out [expr {[info exists env(MICE_LAYOUT_OUT)] ? $env(MICE_LAYOUT_OUT) : $here}]
set g   0.68         ;# gate pitch inside a stack (contact between gates)
set gBI 0.71         ;# B gate to inverter gate: room for a full-width source contact
set Lp  0.35
set Ln  0.15
set tpa 0.56         ;# address track pitch (metal2)
# Wordline pin heights inside a row (PITCH.md): the bitcell's metal1 wordline
# meets the array's left edge at 0.845 um in an even (unmirrored) row and at
# 1.32 - 0.845 in an odd (mirrored) row, for the 1.32 um cell.
set wl_even [expr {0.845 * $P / 1.32}]
set wl_odd  [expr {$P - $wl_even}]
set minP [expr {$g + $gBI + 0.34 + 0.32 + 2*0.145 + 0.27}]
set Pb [expr {2*$P}]
file mkdir $out
cd $out               ;# getcell reads placed cells from the working folder
foreach c {row_driver pd_nor2 pd_gate predec2to4 decoder4to16} { file delete [file join $out $c.mag] }
if {$Pb < $minP - 1e-9} { error "row pitch $P: band 2P below the minimum $minP of this style" }

proc ctr {pair} { expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0} }
proc S {cell key} { dict get $::sizes $cell $key }

# ---- column positions of a block (pmos diff left edge at x = 0) ----------------
# WP: widest pfet, WN: widest nfet, xtr: x the gate contacts must clear on the
# pfet side, ringL: the n-ring's left side, sel: room for the NAND's sel strip.
# gap: extra width between the pfet gate contacts (xAB) and the n-ring, for
# vertical metal2 buses over the ring gap (tracks at xAB + t).
proc columns {WP WN {xtr 0} {ringL {-0.44 -0.27}} {sel 1} {gap 0}} {
    set c [dict create]
    dict set c ringL $ringL
    set xI [expr {max($WP + 0.32, $xtr)}]
    dict set c xI $xI
    dict set c xAB [set xAB [expr {$xI + 0.45}]]
    dict set c ringRn [list [expr {$xAB+0.33+$gap}] [expr {$xAB+0.5+$gap}]]
    set nw2 [expr {$xAB + 0.5 + 0.18 + $gap}]
    dict set c nw [list [expr {[lindex $ringL 0] - 0.18}] $nw2]
    set p1 [expr {$nw2 + 0.13}]
    dict set c ringLp [list $p1 [expr {$p1+0.17}]]
    dict set c xABn [set xABn [expr {$p1 + 0.17 + 0.33}]]
    if {$sel} {
        dict set c xs [set xs [expr {$xABn + 0.45}]]
        dict set c xn0 [set xn0 [expr {$xs + 0.32}]]
    } else {
        dict set c xn0 [set xn0 [expr {$xABn + 0.36}]]
    }
    set r1 [expr {$xn0 + $WN + 0.27}]
    dict set c ringRp [list $r1 [expr {$r1+0.17}]]
    dict set c pw [list $nw2 [expr {$r1 + 0.17 + 0.18}]]
    dict set c xe [expr {$r1 + 0.17 + 0.18}]
    return $c
}

# y of gates and gaps of a stage whose row starts at oy with pitch p.
# Gaps: g0 below A, g1 between A and B, g2 between B and I (the shared
# source of the NAND pull-ups and of the inverter: its contact spans the
# inverter's full width, which needs the wider B-I pitch gBI), g3 above I.
# db/dt: bottom and top of the diffusion.
proc ys {oy p} {
    set g $::g; set gBI $::gBI
    set span [expr {0.34 + $g + $gBI + 0.32 + 2*0.145}]
    set yA [expr {$oy + ($p - $span)/2.0 + 0.145 + 0.34}]
    set yB [expr {$yA + $g}]
    set yI [expr {$yB + $gBI}]
    return [dict create yA $yA yB $yB yI $yI \
        g0 [expr {$yA-0.34}] g1 [expr {$yA+$g/2.0}] g2 [expr {$yB+0.395}] g3 [expr {$yI+0.32}] \
        gB [expr {$yB+0.34}] \
        db [expr {$yA-0.34-0.145}] dt [expr {$yI+0.32+0.145}]]
}

# Contact strip on a diffusion of width w starting at x0, centred at y.
proc dcontact {type x0 w y} {
    rect $type [expr {$x0+0.06}] [expr {$y-0.085}] [expr {$x0+$w-0.06}] [expr {$y+0.085}]
    rect locali [expr {$x0-0.02}] [expr {$y-0.085}] [expr {$x0+$w+0.02}] [expr {$y+0.085}]
}
# metal1 strip over a contact strip with mcons every 0.36 um
proc dstrap {x0 w y} {
    set n [expr {max(1, int(($w - 0.29) / 0.36) + 1)}]
    set span [expr {($n-1)*0.36}]
    set xa [expr {$x0 + ($w - $span)/2.0}]
    for {set i 0} {$i < $n} {incr i} { crect viali [expr {$xa + $i*0.36}] $y 0.085 0.085 }
    rect metal1 [expr {$xa-0.145}] [expr {$y-0.115}] [expr {$xa+$span+0.145}] [expr {$y+0.115}]
}
# poly contact (licon 0.17, poly landing 0.33, li 0.17 x 0.33)
proc pcon {x y} {
    crect poly $x $y 0.165 0.165
    crect polycont $x $y 0.085 0.085
    crect locali $x $y 0.085 0.165
}

# Diffusion of a two-gate stack (gates at ya, yb; device widths wa, wb, from x0):
# one rectangle when the widths agree, else a step between the gates placed
# so that the wider device's diffusion keeps 0.075 from the narrower gate's
# poly and still extends 0.25 beyond its own gate.
proc stackdiff {type x0 wa wb ybot ya yb ytop L} {
    if {abs($wa - $wb) < 1e-9} {
        rect $type $x0 $ybot [expr {$x0+$wa}] $ytop
        return
    }
    if {$wb > $wa} {
        set ys [expr {$ya + $L/2 + 0.075}]
    } else {
        set ys [expr {$yb - $L/2 - 0.075}]
    }
    rect $type $x0 $ybot [expr {$x0+$wa}] $ys
    rect $type $x0 $ys [expr {$x0+$wb}] $ytop
    rect $type $x0 [expr {$ys - 0.01}] [expr {$x0+min($wa,$wb)}] [expr {$ys + 0.01}]
}

# One gate (horizontal poly) of width w at yy over diffusion from x0, with its
# contact at xp (left of x0 if xp < x0), poly endcap on the far side.
proc gate {dev x0 w yy L xp} {
    rect $dev $x0 [expr {$yy-$L/2}] [expr {$x0+$w}] [expr {$yy+$L/2}]
    if {$xp > $x0} {
        rect poly [expr {$x0-0.13}] [expr {$yy-$L/2}] $x0 [expr {$yy+$L/2}]
        rect poly [expr {$x0+$w}] [expr {$yy-$L/2}] [expr {$xp+0.165}] [expr {$yy+$L/2}]
    } else {
        rect poly [expr {$x0+$w}] [expr {$yy-$L/2}] [expr {$x0+$w+0.13}] [expr {$yy+$L/2}]
        rect poly [expr {$xp-0.165}] [expr {$yy-$L/2}] $x0 [expr {$yy+$L/2}]
    }
    pcon $xp $yy
}

# One row stage: NAND2 (A = P next to the output, B = Q) + inverter.
# W = {pA pB pI nA nB nI}.  pfets: [VDD] A [sel] B [VDD] I [out];
# nfets: [sel] A [F] B [VSS] I [out], with the foot F contacted (for the
# foot shared with the other row of the Q group in the same column).
proc rowstage {c oy p W {strapA 0}} {
    global Lp Ln
    lassign $W pA pB pI nA nB nI
    set y [ys $oy $p]
    dict with y {}
    set xI [dict get $c xI]; set xAB [dict get $c xAB]
    set xABn [dict get $c xABn]; set xs [dict get $c xs]; set xn0 [dict get $c xn0]
    lassign [dict get $c ringL] rl1 rl2
    lassign [dict get $c ringRp] rr1 rr2
    set pBI [expr {max($pB,$pI)}]; set nBI [expr {max($nB,$nI)}]
    # --- pfets
    stackdiff pdiff 0 $pA $pB [expr {$g0-0.145}] $yA $yB [expr {$g2+0.145}] $Lp
    rect pdiff 0 [expr {$yB+$Lp/2+0.075}] $pI [expr {$g3+0.145}]
    foreach yy [list $yA $yB $yI] w [list $pA $pB $pI] xp [list $xAB $xAB $xI] {
        gate pmoslvt 0 $w $yy $Lp $xp
    }
    dcontact pdiffc 0 $pA $g0
    dcontact pdiffc 0 [expr {min($pA,$pB)}] $g1
    dcontact pdiffc 0 $pBI $g2
    dcontact pdiffc 0 $pI $g3
    if {!$strapA} { foreach yy [list $g0 $g2] { rect locali $rl1 [expr {$yy-0.085}] 0 [expr {$yy+0.085}] } }
    rect locali [expr {min($pA,$pB)}] [expr {$g1-0.085}] [expr {$xI+0.085}] [expr {$g1+0.085}]
    rect locali [expr {$xI-0.085}] [expr {$g1-0.085}] [expr {$xI+0.085}] [expr {$yI+0.165}]
    mdraw::mcon $xI $g1 h
    mdraw::mcon $xAB $yA h
    mdraw::mcon $xAB $yB h
    dstrap 0 $pI $g3
    dstrap 0 $pBI $g2
    rect metal1 [ctr [dict get $c ringL]] [expr {$g2-0.115}] [expr {$pBI/2.0}] [expr {$g2+0.115}]
    # the NAND output in metal1 from its pull-up drains to the inverter's gate
    # contact (li alone costs some 0.5 kOhm here)
    dstrap 0 [expr {min($pA,$pB)}] $g1
    rect metal1 [expr {min($pA,$pB)/2.0}] [expr {$g1-0.115}] [expr {$xI+0.115}] [expr {$g1+0.115}]
    # strapA (the predecoder stage): MPA's source strapped in metal1 to the
    # ring's rail too, and the sources reach the rail only in metal1 (the li
    # links would crowd the far-end gate contacts).  Not in a row, whose
    # wordline crosses at g0.
    if {$strapA} {
        dstrap 0 $pA $g0
        rect metal1 [ctr [dict get $c ringL]] [expr {$g0-0.115}] [expr {$pA/2.0}] [expr {$g0+0.115}]
    }
    # --- nfets
    stackdiff ndiff $xn0 $nA $nB [expr {$g0-0.145}] $yA $yB [expr {$g2+0.145}] $Ln
    rect ndiff $xn0 [expr {$yB+$Ln/2+0.075}] [expr {$xn0+$nI}] [expr {$g3+0.145}]
    foreach yy [list $yA $yB $yI] w [list $nA $nB $nI] xp [list $xABn $xABn $xs] {
        gate nmoslvt $xn0 $w $yy $Ln $xp
    }
    dcontact ndiffc $xn0 $nA $g0
    dcontact ndiffc $xn0 [expr {min($nA,$nB)}] $g1
    dcontact ndiffc $xn0 $nBI $g2
    dcontact ndiffc $xn0 $nI $g3
    rect locali [expr {$xs-0.085}] [expr {$g0-0.085}] $xn0 [expr {$g0+0.085}]
    rect locali [expr {$xs-0.085}] [expr {$g0-0.085}] [expr {$xs+0.085}] [expr {$yI+0.165}]
    rect locali [expr {$xn0+$nBI}] [expr {$g2-0.085}] $rr2 [expr {$g2+0.085}]
    mdraw::mcon $xs $g1 h
    mdraw::mcon $xABn $yA h
    mdraw::mcon $xABn $yB h
    # the foot F: mcon + via1 on its contact strip (the parent joins two rows in metal2)
    set xF [expr {$xn0 + 0.40}]
    mdraw::mcon $xF $g1 h
    mdraw::via1 $xF $g1 h v
    dstrap $xn0 $nI $g3
    dstrap $xn0 $nBI $g2
    rect metal1 [expr {$xn0+$nBI/2.0}] [expr {$g2-0.115}] [ctr [dict get $c ringRp]] [expr {$g2+0.115}]
    # --- metal1 crossings
    rect metal1 $xAB [expr {$yA-0.07}] $xABn [expr {$yA+0.07}]
    rect metal1 $xAB [expr {$yB-0.07}] $xABn [expr {$yB+0.07}]
    rect metal1 $xI [expr {$g1-0.07}] $xs [expr {$g1+0.07}]
    rect metal1 [expr {$pI-0.3}] [expr {$g3-0.07}] [expr {$xn0+0.3}] [expr {$g3+0.07}]
    dict set y xF $xF
    return $y
}

# Parent-frame placement of a column: local x -> xo + xs*x (xs = 1 or -1).
proc X {x} { expr {$::XO + $::XS * $x} }
proc mrect {layer x1 y1 x2 y2} { rect $layer [X $x1] $y1 [X $x2] $y2 }
set XO 0; set XS 1

# Rings and wells around n stages of pitch p from oy, in the current frame.
proc block_rings {c oy n p} {
    set db [dict get [ys $oy $p] db]
    set dt [dict get [ys [expr {$oy + ($n-1)*$p}] $p] dt]
    set y1 [expr {$db - 0.44}]; set y2 [expr {$dt + 0.44}]
    lassign [dict get $c ringL] a1 a2
    lassign [dict get $c ringRn] b1 b2
    lassign [dict get $c ringLp] c1 c2
    lassign [dict get $c ringRp] d1 d2
    lassign [dict get $c nw] n1 n2
    lassign [dict get $c pw] w1 w2
    mrect nwell $n1 [expr {$y1-0.18}] $n2 [expr {$y2+0.18}]
    mrect pwell $w1 [expr {$y1-0.18}] $w2 [expr {$y2+0.18}]
    mdraw::tapring n [expr {min([X $a1],[X $b2])}] $y1 [expr {max([X $a1],[X $b2])}] $y2
    mdraw::tapring p [expr {min([X $c1],[X $d2])}] $y1 [expr {max([X $c1],[X $d2])}] $y2
    return [list [expr {$y1-0.18}] [expr {$y2+0.18}]]
}

# metal2 rail over a ring side (centre x) with an mcon+via1 stack at each y
proc rail {x ylo yhi ystacks} {
    rect metal2 [expr {$x-0.16}] $ylo [expr {$x+0.16}] $yhi
    foreach y $ystacks {
        crect viali $x $y 0.085 0.085
        crect metal1 $x $y 0.16 0.13
        crect via1 $x $y 0.13 0.13
    }
}

# metal2 -> metal3 via (Magic via2 0.28, metal2 0.045 more in y, metal3 0.025)
proc via2 {x y} {
    crect via2 $x $y 0.14 0.14
    crect metal2 $x $y 0.14 0.185
    crect metal3 $x $y 0.165 0.165
}

# ---------------------------------------------------------------- row_driver
# One stage in a band of height Pb.  Ports P Q F WL VDD VSS.
# Three metal2 bus tracks run over each driver column's ring gap (between
# the pfet gate contacts xAB and the nfet gate contacts xABn), at xAB + tR:
# the column's Q line and its two P lines; a gate joins its line with one
# via1 on its metal1 crossing.
set Wrow [list [S row_driver wpa] [S row_driver wpb] [S row_driver wpwl] \
               [S row_driver wna] [S row_driver wnb] [S row_driver wnwl]]
set pmaxr [tcl::mathfunc::max {*}[lrange $Wrow 0 2]]
set nmaxr [tcl::mathfunc::max {*}[lrange $Wrow 3 5]]
set tR {0.55 1.0 1.45}           ;# Q, first P, second P (0.55: clear of the gate contact pad)
set crow [columns $pmaxr $nmaxr 0 {-0.44 -0.27} 1 0.88]
load row_driver
set yr0 [rowstage $crow 0 $Pb $Wrow]
dict with yr0 {}
set xFrow $xF                    ;# the row's foot contact (pd_gate redefines xF)
rect nwell {*}[lindex [dict get $crow nw] 0] -0.2 {*}[lindex [dict get $crow nw] 1] [expr {$Pb+0.2}]
rect pwell {*}[lindex [dict get $crow pw] 0] 0 {*}[lindex [dict get $crow pw] 1] $Pb
set xe [dict get $crow xe]
rect metal1 [dict get $crow xn0] [expr {$g3-0.07}] $xe [expr {$g3+0.07}]
mdraw::pin P metal1 [dict get $crow xAB] [expr {$yA-0.07}] [expr {[dict get $crow xAB]+0.2}] [expr {$yA+0.07}]
mdraw::pin Q metal1 [dict get $crow xAB] [expr {$yB-0.07}] [expr {[dict get $crow xAB]+0.2}] [expr {$yB+0.07}]
mdraw::pin F metal2 [expr {$xF-0.07}] [expr {$g1-0.1}] [expr {$xF+0.07}] [expr {$g1+0.1}]
mdraw::pin WL metal1 [expr {$xe-0.2}] [expr {$g3-0.07}] $xe [expr {$g3+0.07}]
mdraw::pin VDD locali -0.2 [expr {$g0-0.085}] 0 [expr {$g0+0.085}]
set xr [lindex [dict get $crow ringRp] 1]
mdraw::pin VSS locali [expr {$xr-0.2}] [expr {$g2-0.085}] $xr [expr {$g2+0.085}]
save [file join $out row_driver]

# ---------------------------------------------------------------- pd_gate
# One predecoder stage: the NAND2 of two address rails into the inverter
# that drives the predecoded line -- the schematic's pd_nand2 + pd_inv, drawn
# as one stack like a row (rowstage; its foot stays internal).  The eight
# address lines (metal2) run left of the stage's n-ring at tA(k); a rail
# reaches its gate contact (at xAB, right of the pfets) in metal1 over the
# pfets, so the ring gap stays narrow and the stage's output and internal
# crossings short.  (A second contact at the gates' far end would need an
# mcon pad there, which the source straps at g0 and g1 leave no room for.)
set Wpd [list [S pd_nand2 wp] [S pd_nand2 wp] [S pd_inv wp] \
              [S pd_nand2 wn] [S pd_nand2 wn] [S pd_inv wn]]
set pmaxp [tcl::mathfunc::max {*}[lrange $Wpd 0 2]]
set nmaxp [tcl::mathfunc::max {*}[lrange $Wpd 3 5]]
set ringLpd {-0.90 -0.73}
set xl -0.275                    ;# where the rails' metal1 leads start, left of the pfets
set tpa 0.42
set tA {}
for {set k 0} {$k < 8} {incr k} { lappend tA [expr {[lindex $ringLpd 0] - 0.45 - $k*$tpa}] }
set cpd [columns $pmaxp $nmaxp 0 $ringLpd 1 0]
load pd_gate
set ypd0 [rowstage $cpd 0 $Pb $Wpd 1]
dict with ypd0 {}
foreach yy [list $yA $yB] {
    rect metal1 [expr {$xl-0.16}] [expr {$yy-0.07}] [dict get $cpd xAB] [expr {$yy+0.07}]
}
rect nwell {*}[lindex [dict get $cpd nw] 0] -0.2 {*}[lindex [dict get $cpd nw] 1] [expr {$Pb+0.2}]
rect pwell {*}[lindex [dict get $cpd pw] 0] 0 {*}[lindex [dict get $cpd pw] 1] $Pb
set xepd [dict get $cpd xe]
rect metal1 [dict get $cpd xn0] [expr {$g3-0.07}] $xepd [expr {$g3+0.07}]
mdraw::pin A metal1 [expr {$xl-0.16}] [expr {$yA-0.07}] [expr {$xl+0.04}] [expr {$yA+0.07}]
mdraw::pin B metal1 [expr {$xl-0.16}] [expr {$yB-0.07}] [expr {$xl+0.04}] [expr {$yB+0.07}]
mdraw::pin Y metal1 [expr {$xepd-0.2}] [expr {$g3-0.07}] $xepd [expr {$g3+0.07}]
mdraw::pin VDD metal1 [expr {[ctr $ringLpd]-0.1}] [expr {$g0-0.115}] [expr {[ctr $ringLpd]+0.1}] [expr {$g0+0.115}]
set xr [lindex [dict get $cpd ringRp] 1]
mdraw::pin VSS locali [expr {$xr-0.2}] [expr {$g2-0.085}] $xr [expr {$g2+0.085}]
save [file join $out pd_gate]

# ---------------------------------------------------------------- decoder4to16
load decoder4to16
set XP [expr {0.6 - [lindex $tA end]}]       ;# predecoder column origin (pfet diff left edge)
set Wpd $xepd
set chan 1.2                                 ;# channel between predecoder and column A
set XA [expr {$XP + $Wpd + $chan + $xe}]     ;# column A origin (mirrored)
set D 1.4                                    ;# column A origin to column B origin
set XB [expr {$XA + $D}]
set rb0 [expr {[dict get [ys 0 $Pb] db] - 0.44 - 0.18}]
set yr [expr {-$rb0 + 0.3}]                  ;# first band origin
for {set k 0} {$k < 8} {incr k} {
    mdraw::place pd_gate xpd$k $XP [expr {$yr + $k*$Pb}]
    mdraw::place row_driver xrowA$k $XA [expr {$yr + $k*$Pb}] h
    mdraw::place row_driver xrowB$k $XB [expr {$yr + $k*$Pb}]
}
set XO $XP; set XS 1
lassign [block_rings $cpd $yr 8 $Pb] rby1 rby2
set XO $XA; set XS -1
block_rings $crow $yr 8 $Pb
set XO $XB; set XS 1
block_rings $crow $yr 8 $Pb
set XO 0; set XS 1
# one n-well over both pfet columns and the middle strip
rect nwell [expr {$XA}] $rby1 [expr {$XB}] $rby2

set xABr [dict get $crow xAB]
set xvddA [expr {$XA - [ctr [dict get $crow ringL]]}]
set xvddB [expr {$XB + [ctr [dict get $crow ringL]]}]
set xvssA [expr {$XA - [ctr [dict get $crow ringRp]]}]
set xvssB [expr {$XB + [ctr [dict get $crow ringRp]]}]
set xvddP [expr {$XP + [ctr [dict get $cpd ringL]]}]
set xvssP [expr {$XP + [ctr [dict get $cpd ringRp]]}]
set xjog [expr {$XB + $xe + 0.12}]           ;# wordline jogs right of column B
set xpin [expr {$XB + $xe + 0.75}]
set xwA  [expr {$XA - 0.2}]                  ;# column A's wordline drops g3 -> g0 here (metal2)
set xpv  [expr {$XP + $Wpd + 0.5}]           ;# predecoder outputs: metal1 -> metal3 stack in the channel
# bus tracks in the ring gaps: column A holds Q, P0, P2; column B holds Q, P1, P3
proc trackx {side i} {
    set t [lindex $::tR $i]
    expr {$side eq "A" ? $::XA - $::xABr - $t : $::XB + $::xABr + $t}
}
set xbus [dict create P0 [trackx A 1] P2 [trackx A 2] P1 [trackx B 1] P3 [trackx B 2]]
set stacks {}
set ybus [dict create]
for {set k 0} {$k < 8} {incr k} {
    set oy [expr {$yr + $k*$Pb}]
    set y [ys $oy $Pb]
    dict with y {}
    lappend stacks $g1 $g2
    # --- P and Q: one via1 on each gate crossing, onto the column's bus track
    foreach r [list [expr {2*$k}] [expr {2*$k+1}]] side {A B} {
        set pn P[expr {$r % 4}]
        set x [dict get $xbus $pn]
        mdraw::via1 $x $yA h v
        dict lappend ybus $pn $yA
        mdraw::via1 [trackx $side 0] $yB h v
    }
    # --- feet: rows 4h and 4h+2 (column A, bands 2h, 2h+1) share F, as do 4h+1 and 4h+3 (B)
    if {$k % 2 == 0} {
        set y2 [dict get [ys [expr {$oy + $Pb}] $Pb] g1]
        foreach XX [list [expr {$XA - $xFrow}] [expr {$XB + $xFrow}]] {
            rect metal2 [expr {$XX-0.07}] $g1 [expr {$XX+0.07}] $y2
        }
    }
    # --- wordline of column B: from its g3 strap, jog to the odd row's pin height
    set ywB [expr {$oy + $P + $wl_odd}]
    rect metal1 [expr {$XB + $xe - 0.2}] [expr {$g3-0.07}] [expr {$xjog+0.07}] [expr {$g3+0.07}]
    rect metal1 [expr {$xjog-0.07}] [expr {min($g3,$ywB)-0.07}] [expr {$xjog+0.07}] [expr {max($g3,$ywB)+0.07}]
    # --- wordline of column A: down from its g3 strap near the middle (metal2),
    # then at g0 across the middle strip and column B (metal1), jog to the even row's pin
    set ywA [expr {$oy + $wl_even}]
    mdraw::via1 $xwA $g3 h v
    mdraw::via1 $xwA $g0 h v
    rect metal2 [expr {$xwA-0.07}] $g0 [expr {$xwA+0.07}] $g3
    rect metal1 [expr {$xwA-0.16}] [expr {$g0-0.07}] [expr {$xjog+0.07}] [expr {$g0+0.07}]
    rect metal1 [expr {$xjog-0.07}] [expr {min($g0,$ywA)-0.07}] [expr {$xjog+0.07}] [expr {max($g0,$ywA)+0.07}]
}
# --- predecoder outputs.  Band 2h holds Q[h], band 2h+1 holds P[h].  Each
# output leaves at gB in metal1, climbs to metal3 in the channel and runs
# right to its bus track(s), where a via2 lands on the metal2 track.
# Q[h] has a track segment in each column spanning bands 2h and 2h+1.
for {set k 0} {$k < 8} {incr k} {
    set yk [ys [expr {$yr + $k*$Pb}] $Pb]
    set yo [dict get $yk g3]
    rect metal1 [expr {$XP + $Wpd - 0.2}] [expr {$yo-0.07}] [expr {$xpv+0.16}] [expr {$yo+0.07}]
    mdraw::via1 $xpv $yo h v
    via2 $xpv $yo
    if {$k % 2 == 0} {
        set yq2 [dict get [ys [expr {$yr + ($k+1)*$Pb}] $Pb] yB]
        set xs2 [list [trackx A 0] [trackx B 0]]
        foreach x $xs2 {
            via2 $x $yo
            rect metal2 [expr {$x-0.07}] [dict get $yk yB] [expr {$x+0.07}] $yq2
        }
        set xend [trackx B 0]
    } else {
        set pn P[expr {$k / 2}]
        set xend [dict get $xbus $pn]
        via2 $xend $yo
        dict lappend ybus $pn $yo
    }
    rect metal3 [expr {$xpv-0.165}] [expr {$yo-0.15}] [expr {$xend+0.165}] [expr {$yo+0.15}]
}
dict for {pn yl} $ybus {
    set x [dict get $xbus $pn]
    set yl [lsort -real $yl]
    rect metal2 [expr {$x-0.07}] [lindex $yl 0] [expr {$x+0.07}] [lindex $yl end]
}
# --- address lines: metal2 tracks over the predecoder's ring gap, pins at the bottom.
# Stage in band 2h (Q[h]) and 2h+1 (P[h]): gate A = hi rail, B = lo rail.
# Code h of a 2-bit pair is selected when the rails that are high for it are
# both high: hi rail = bit1 ? X1 : XB1, lo rail = bit0 ? X0 : XB0.
set track [dict create A0 0 A1 1 AB0 2 AB1 3 A2 4 A3 5 AB2 6 AB3 7]
set xABp [dict get $cpd xAB]
set yhi [dict create]
for {set k 0} {$k < 8} {incr k} {
    set h [expr {$k / 2}]
    set isP [expr {$k % 2}]
    set b1 [expr {$isP ? "1" : "3"}]; set b0 [expr {$isP ? "0" : "2"}]
    set hi [expr {($h >> 1) & 1 ? "A$b1" : "AB$b1"}]
    set lo [expr {$h & 1 ? "A$b0" : "AB$b0"}]
    set y [ys [expr {$yr + $k*$Pb}] $Pb]
    foreach sig [list $hi $lo] yy [list [dict get $y yA] [dict get $y yB]] {
        set x [expr {$XP + [lindex $tA [dict get $track $sig]]}]
        mdraw::via1 $x $yy h v
        rect metal1 [expr {$x-0.16}] [expr {$yy-0.07}] [expr {$XP + $xl}] [expr {$yy+0.07}]
        dict set yhi $sig $yy
    }
}
set ypin $rby1
dict for {sig k} $track {
    set x [expr {$XP + [lindex $tA $k]}]
    rect metal2 [expr {$x-0.07}] $ypin [expr {$x+0.07}] [expr {[dict get $yhi $sig]+0.16}]
}
# --- rails over the rings, a contact stack in every band
foreach x [list $xvddA $xvddB $xvssA $xvssB] {
    rail $x $rby1 $rby2 $stacks
}
set sp {}; set sv {}
for {set k 0} {$k < 8} {incr k} {
    set yk [ys [expr {$yr + $k*$Pb}] $Pb]
    lappend sp [dict get $yk g1] [dict get $yk g2]
    lappend sv [dict get $yk g0] [dict get $yk g2]
}
rail $xvddP $rby1 $rby2 $sv
rail $xvssP $rby1 $rby2 $sp
# supply straps along the top edge (metal1) joining all VDD rails and all VSS rails
set yv1 [expr {$rby2 + 0.35}]
set yv2 [expr {$yv1 + 0.5}]
rect metal1 [expr {$xvddP-0.16}] [expr {$yv1-0.15}] [expr {$xvddB+0.16}] [expr {$yv1+0.15}]
rect metal1 [expr {min($xvssP,$xvssA)-0.16}] [expr {$yv2-0.15}] [expr {$xvssB+0.16}] [expr {$yv2+0.15}]
foreach x [list $xvddP $xvddA $xvddB] {
    rect metal2 [expr {$x-0.16}] [expr {$rby2-0.3}] [expr {$x+0.16}] [expr {$yv1+0.15}]
    crect via1 $x $yv1 0.13 0.13
}
foreach x [list $xvssP $xvssA $xvssB] {
    rect metal2 [expr {$x-0.16}] [expr {$rby2-0.3}] [expr {$x+0.16}] [expr {$yv2+0.15}]
    crect via1 $x $yv2 0.13 0.13
}
# --- top-level ports, contract order
dict for {sig k} $track {
    set x [expr {$XP + [lindex $tA $k]}]
    mdraw::pin $sig metal2 [expr {$x-0.07}] $ypin [expr {$x+0.07}] [expr {$ypin+0.3}]
}
for {set r 0} {$r < 16} {incr r} {
    set yy [expr {$yr + $r*$P + ($r % 2 ? $wl_odd : $wl_even)}]
    rect metal1 [expr {$xjog-0.07}] [expr {$yy-0.115}] $xpin [expr {$yy+0.115}]
    mdraw::pin WL$r metal1 [expr {$xpin-0.3}] [expr {$yy-0.115}] $xpin [expr {$yy+0.115}]
}
mdraw::pin VDD metal1 [expr {$xvddB-0.16}] [expr {$yv1-0.15}] [expr {$xvddB+0.16}] [expr {$yv1+0.15}]
mdraw::pin VSS metal1 [expr {$xvssB-0.16}] [expr {$yv2-0.15}] [expr {$xvssB+0.16}] [expr {$yv2+0.15}]
save [file join $out decoder4to16]
puts "MICE_GEN_DONE pitch=$P band=$Pb yr=$yr XA=$XA XB=$XB width=[expr {$xpin}] height=[expr {$yv2+0.15}]"
quit -noprompt

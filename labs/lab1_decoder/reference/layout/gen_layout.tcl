# gen_layout.tcl -- draws the lab 1 reference layout (decoder4to16) in Magic.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         labs/lab1_decoder/reference/layout/gen_layout.tcl
#
# Environment: MICE_ROW_PITCH (um, default below), MICE_LAYOUT_OUT (folder for the
# .mag files, default: this folder).  The committed .mag files are the output of
# this script; see ../../layout-notes.md for the floorplan and the reasoning.
#
# Style: every gate is a horizontal poly line (transistor width runs along x),
# so one NAND2+inverter stage fits one row of the bitcell pitch.  PMOS sit in
# an n-well column on the left, NMOS in a p-well column on the right; each
# column is closed by a tap ring (n+ ring in the n-well tied to VDD, p+ ring
# tied to VSS).  Gates cross between the columns in metal1 only, so the rings
# stay closed.  metal2 runs vertically: predecode bus, address lines, rails.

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

set P   [expr {[info exists env(MICE_ROW_PITCH)] ? $env(MICE_ROW_PITCH) : [default_pitch]}]
set out [expr {[info exists env(MICE_LAYOUT_OUT)] ? $env(MICE_LAYOUT_OUT) : $here}]
set Ppd 2.64         ;# predecoder stage pitch (not bound to the array)
set g   0.68         ;# gate pitch inside a stage (contact between gates)
set Lp  0.35
set Ln  0.15
set tp  0.36         ;# metal2 track pitch
# One stage (NAND2 + inverter) needs 3 gates + 4 contacts + diffusion space
# in y: 2.60 um.  The bitcell row is thinner, so a stage spans a band of two
# rows (Pb = 2P) and two driver columns share the band: column A (mirrored,
# far from the array) drives the even row, column B the odd row.
set gBI 0.71         ;# B gate to inverter gate: room for a full-width source contact
# stage span: diffusion from g0-0.145 to g3+0.145 (see ys), plus 0.27 spacing
set minP [expr {$g + $gBI + 0.34 + 0.32 + 2*0.145 + 0.27}]
set Pb [expr {2*$P}]
file mkdir $out
cd $out               ;# getcell reads placed cells from the working folder
# start from empty cells: `load` would otherwise paint over the old files
foreach c {row_driver predec2to4 decoder4to16} { file delete [file join $out $c.mag] }
if {$Pb < $minP - 1e-9} { error "row pitch $P: band 2P below the minimum $minP of this style" }

proc ctr {pair} { expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0} }

# ---- column positions of a block (pmos diff left edge at x = 0) ----------------
proc columns {WpI WnI ntr} {
    set c [dict create]
    dict set c ringL [list -0.44 -0.27]
    set tlast [expr {0.15 + ($ntr-1)*$::tp}]
    set xI [expr {max($WpI + 0.32, $tlast + 0.445)}]
    dict set c xI $xI
    dict set c xAB [set xAB [expr {$xI + 0.45}]]
    dict set c ringRn [list [expr {$xAB+0.33}] [expr {$xAB+0.5}]]
    set nw2 [expr {$xAB + 0.5 + 0.18}]
    dict set c nw [list -0.62 $nw2]
    set p1 [expr {$nw2 + 0.13}]
    dict set c ringLp [list $p1 [expr {$p1+0.17}]]
    dict set c xABn [set xABn [expr {$p1 + 0.17 + 0.33}]]
    dict set c xs [set xs [expr {$xABn + 0.45}]]
    dict set c xn0 [set xn0 [expr {$xs + 0.32}]]
    set r1 [expr {$xn0 + $WnI + 0.27}]
    dict set c ringRp [list $r1 [expr {$r1+0.17}]]
    dict set c pw [list $nw2 [expr {$r1 + 0.17 + 0.18}]]
    dict set c xe [expr {$r1 + 0.17 + 0.18}]
    for {set k 0} {$k < $ntr} {incr k} { dict lappend c t [expr {0.15 + $k*$::tp}] }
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

# One NAND2 + inverter stage: inputs A (next to the output in the nfet stack)
# and B, internal node sel, output out.  W = {pAB pI nAB nI}.
proc stage {c oy p W} {
    global Lp Ln
    lassign $W pAB pI nAB nI
    set y [ys $oy $p]
    dict with y {}
    set xI [dict get $c xI]; set xAB [dict get $c xAB]
    set xABn [dict get $c xABn]; set xs [dict get $c xs]; set xn0 [dict get $c xn0]
    lassign [dict get $c ringL] rl1 rl2
    lassign [dict get $c ringRp] rr1 rr2
    # --- pfets: [VDD] A [sel] B [VDD] I [out], A/B parallel, I the inverter
    rect pdiff 0 [expr {$g0-0.145}] $pAB [expr {$g2+0.145}]
    rect pdiff 0 [expr {$yB+$Lp/2+0.075}] $pI [expr {$g3+0.145}]
    foreach yy [list $yA $yB $yI] w [list $pAB $pAB $pI] xp [list $xAB $xAB $xI] {
        rect pmoslvt 0 [expr {$yy-$Lp/2}] $w [expr {$yy+$Lp/2}]
        rect poly -0.13 [expr {$yy-$Lp/2}] 0 [expr {$yy+$Lp/2}]
        rect poly $w [expr {$yy-$Lp/2}] [expr {$xp+0.165}] [expr {$yy+$Lp/2}]
        pcon $xp $yy
    }
    foreach yy [list $g0 $g1] { dcontact pdiffc 0 $pAB $yy }
    foreach yy [list $g2 $g3] { dcontact pdiffc 0 $pI $yy }
    foreach yy [list $g0 $g2] { rect locali $rl1 [expr {$yy-0.085}] 0 [expr {$yy+0.085}] }
    rect locali $pAB [expr {$g1-0.085}] [expr {$xI+0.085}] [expr {$g1+0.085}]
    rect locali [expr {$xI-0.085}] [expr {$g1-0.085}] [expr {$xI+0.085}] [expr {$yI+0.165}]
    mdraw::mcon $xI $g1 h
    mdraw::mcon $xAB $yA h
    mdraw::mcon $xAB $yB h
    dstrap 0 $pI $g3
    # metal1 over the shared source to the n-ring (a via stack there joins the rail)
    dstrap 0 $pI $g2
    rect metal1 [ctr [dict get $c ringL]] [expr {$g2-0.115}] [expr {$pI/2.0}] [expr {$g2+0.115}]
    # --- nfets: [sel] A [n1] B [VSS] I [out]
    rect ndiff $xn0 [expr {$g0-0.145}] [expr {$xn0+$nAB}] [expr {$g2+0.145}]
    rect ndiff $xn0 [expr {$yB+$Ln/2+0.075}] [expr {$xn0+$nI}] [expr {$g3+0.145}]
    foreach yy [list $yA $yB $yI] w [list $nAB $nAB $nI] xp [list $xABn $xABn $xs] {
        rect nmoslvt $xn0 [expr {$yy-$Ln/2}] [expr {$xn0+$w}] [expr {$yy+$Ln/2}]
        rect poly [expr {$xn0+$w}] [expr {$yy-$Ln/2}] [expr {$xn0+$w+0.13}] [expr {$yy+$Ln/2}]
        rect poly [expr {$xp-0.165}] [expr {$yy-$Ln/2}] $xn0 [expr {$yy+$Ln/2}]
        pcon $xp $yy
    }
    dcontact ndiffc $xn0 $nAB $g0
    foreach yy [list $g2 $g3] { dcontact ndiffc $xn0 $nI $yy }
    rect locali [expr {$xs-0.085}] [expr {$g0-0.085}] $xn0 [expr {$g0+0.085}]
    rect locali [expr {$xs-0.085}] [expr {$g0-0.085}] [expr {$xs+0.085}] [expr {$yI+0.165}]
    rect locali [expr {$xn0+$nI}] [expr {$g2-0.085}] $rr2 [expr {$g2+0.085}]
    mdraw::mcon $xs $g1 h
    mdraw::mcon $xABn $yA h
    mdraw::mcon $xABn $yB h
    dstrap $xn0 $nI $g3
    dstrap $xn0 $nI $g2
    rect metal1 [expr {$xn0+$nI/2.0}] [expr {$g2-0.115}] [ctr [dict get $c ringRp]] [expr {$g2+0.115}]
    # --- metal1 crossings
    rect metal1 $xAB [expr {$yA-0.07}] $xABn [expr {$yA+0.07}]
    rect metal1 $xAB [expr {$yB-0.07}] $xABn [expr {$yB+0.07}]
    rect metal1 $xI [expr {$g1-0.07}] $xs [expr {$g1+0.07}]
    rect metal1 [expr {$pI-0.3}] [expr {$g3-0.07}] [expr {$xn0+0.3}] [expr {$g3+0.07}]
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


# ---------------------------------------------------------------- row_driver
# One stage in a band of height Pb.  Ports P Q WL VDD VSS.
set Wrow {1.5 2.5 0.84 1.0}
set crow [columns 2.5 1.0 2]
load row_driver
set y [stage $crow 0 $Pb $Wrow]
dict with y {}
rect nwell {*}[lindex [dict get $crow nw] 0] -0.2 {*}[lindex [dict get $crow nw] 1] [expr {$Pb+0.2}]
rect pwell {*}[lindex [dict get $crow pw] 0] 0 {*}[lindex [dict get $crow pw] 1] $Pb
set xe [dict get $crow xe]
rect metal1 [dict get $crow xn0] [expr {$g3-0.07}] $xe [expr {$g3+0.07}]
set xm [expr {([dict get $crow xAB] + [dict get $crow xABn]) / 2.0}]
mdraw::pin P metal1 $xm [expr {$yA-0.07}] [expr {$xm+0.2}] [expr {$yA+0.07}]
mdraw::pin Q metal1 $xm [expr {$yB-0.07}] [expr {$xm+0.2}] [expr {$yB+0.07}]
mdraw::pin WL metal1 [expr {$xe-0.2}] [expr {$g3-0.07}] $xe [expr {$g3+0.07}]
mdraw::pin VDD locali -0.2 [expr {$g0-0.085}] 0 [expr {$g0+0.085}]
set xr [lindex [dict get $crow ringRp] 1]
mdraw::pin VSS locali [expr {$xr-0.2}] [expr {$g2-0.085}] $xr [expr {$g2+0.085}]
save [file join $out row_driver]

# ---------------------------------------------------------------- predec2to4
# Tracks (x over the pfet column): t0..t3 outputs (drawn by the parent),
# t4..t7 free for the other predecoder's lines, t8..t11 inputs.
set Wpd {3 5 1.5 2.5}
set cpd [columns 5 2.5 12]
load predec2to4
set tpd [dict get $cpd t]
# hi inputs (X1, XB1) on the outer tracks so that no pin-stub via (at g0)
# sits next to an A-input via of the same stage
set inx [dict create X1 [lindex $tpd 8] X0 [lindex $tpd 9] XB0 [lindex $tpd 10] XB1 [lindex $tpd 11]]
set gy {}
foreach s {0 1 2 3} hi {XB1 XB1 X1 X1} lo {XB0 X0 XB0 X0} {
    set y [stage $cpd [expr {$s*$Ppd}] $Ppd $Wpd]
    lappend gy $y
    dict with y {}
    foreach sig [list $hi $lo] yy [list $yA $yB] {
        set x [dict get $inx $sig]
        rect metal1 [expr {$x-0.13}] [expr {$yy-0.07}] [dict get $cpd xAB] [expr {$yy+0.07}]
        mdraw::via1 $x $yy h v
    }
}
lassign [block_rings $cpd 0 4 $Ppd] pdy1 pdy2
set pdxl [expr {[lindex [dict get $cpd nw] 0]}]
# input lines and their pin stubs (metal1 at g0 of a stage whose A input is
# two tracks away or more, out to the left edge)
set stubstage {X1 0 X0 1 XB1 2 XB0 3}
foreach sig {X0 X1 XB0 XB1} {
    set j [dict get $stubstage $sig]
    set x [dict get $inx $sig]
    set ymin 1e9; set ymax -1e9
    foreach y $gy { foreach k {yA yB g0} { set ymin [expr {min($ymin,[dict get $y $k])}]; set ymax [expr {max($ymax,[dict get $y $k])}] } }
    rect metal2 [expr {$x-0.07}] [expr {$ymin-0.16}] [expr {$x+0.07}] [expr {$ymax+0.16}]
    set yy [dict get [lindex $gy $j] g0]
    rect metal1 $pdxl [expr {$yy-0.07}] [expr {$x+0.13}] [expr {$yy+0.07}]
    mdraw::via1 $x $yy h v
}
set stacks {}
foreach y $gy { lappend stacks [dict get $y g1] [dict get $y g2] }
rail [ctr [dict get $cpd ringL]] $pdy1 $pdy2 $stacks
rail [ctr [dict get $cpd ringRp]] $pdy1 $pdy2 $stacks
foreach sig {X0 X1 XB0 XB1} {
    set yy [dict get [lindex $gy [dict get $stubstage $sig]] g0]
    mdraw::pin $sig metal1 $pdxl [expr {$yy-0.07}] [expr {$pdxl+0.2}] [expr {$yy+0.07}]
}
foreach j {0 1 2 3} {
    set yy [dict get [lindex $gy $j] g3]
    set x [expr {[dict get $cpd xAB]}]
    mdraw::pin P$j metal1 $x [expr {$yy-0.07}] [expr {$x+0.2}] [expr {$yy+0.07}]
}
set xv [ctr [dict get $cpd ringL]]
mdraw::pin VDD metal2 [expr {$xv-0.16}] [expr {$pdy2-0.3}] [expr {$xv+0.16}] $pdy2
set xv [ctr [dict get $cpd ringRp]]
mdraw::pin VSS metal2 [expr {$xv-0.16}] [expr {$pdy2-0.3}] [expr {$xv+0.16}] $pdy2
save [file join $out predec2to4]

# ---------------------------------------------------------------- decoder4to16
# Bottom to top: xph (A3A2 -> Q), xpl (A1A0 -> P), routing channel, row block.
# Row block: 8 bands; in band k column A (mirrored) drives WL(2k), column B
# drives WL(2k+1).  The two pfet columns face each other across a middle strip
# carrying Q0..Q3 and the two VDD rails; P0,P2 run over A's pfets, P1,P3 over
# B's.  WL pins leave on the right edge, one per row at the row's centre.
load decoder4to16
set XP 0.5                                   ;# predecoder origin x
set XA 7.5                                   ;# column A origin (mirrored)
set D 2.65                                   ;# column A origin to column B origin
set XB [expr {$XA + $D}]
set gap 1.7
set pdh [expr {$pdy2 - $pdy1}]
set yph [expr {-$pdy1}]
set ypl [expr {$yph + $pdh + $gap}]
mdraw::place predec2to4 xph $XP $yph
mdraw::place predec2to4 xpl $XP $ypl
set tpdx {}
foreach t $tpd { lappend tpdx [expr {$XP + $t}] }
# --- channel geometry
set nj 8
set jp 0.45
set yc0 [expr {$ypl + $pdy2 + 0.5}]
set yjog {}
for {set i 0} {$i < $nj} {incr i} { lappend yjog [expr {$yc0 + $i*$jp}] }
set yvdd [expr {$yc0 + $nj*$jp}]
set yvss [expr {$yvdd + $jp}]
set rb0 [expr {[dict get [ys 0 $Pb] db] - 0.44 - 0.18}]
set yr [expr {$yvss + 0.8 - $rb0}]          ;# first band origin
for {set k 0} {$k < 8} {incr k} {
    mdraw::place row_driver xrowA$k $XA [expr {$yr + $k*$Pb}] h
    mdraw::place row_driver xrowB$k $XB [expr {$yr + $k*$Pb}]
}
set XO $XA; set XS -1
lassign [block_rings $crow $yr 8 $Pb] rby1 rby2
set XO $XB; set XS 1
block_rings $crow $yr 8 $Pb
set XO 0; set XS 1
# one n-well over both pfet columns and the middle strip
rect nwell [expr {$XA + 0.6}] [expr {$rby1}] [expr {$XB - 0.6}] [expr {$rby2}]
set t [dict get $crow t]
set xbus [dict create P0 [expr {$XA - [lindex $t 0]}] P2 [expr {$XA - [lindex $t 1]}] \
    P1 [expr {$XB + [lindex $t 0]}] P3 [expr {$XB + [lindex $t 1]}]]
foreach q {0 1 2 3} { dict set xbus Q$q [expr {$XA + 0.785 + $q*0.36}] }
set xvddA [expr {$XA - [ctr [dict get $crow ringL]]}]
set xvddB [expr {$XB + [ctr [dict get $crow ringL]]}]
set xvssA [expr {$XA - [ctr [dict get $crow ringRp]]}]
set xvssB [expr {$XB + [ctr [dict get $crow ringRp]]}]
set xe [dict get $crow xe]
set xjog [expr {$XB + $xe + 0.12}]          ;# WL jogs right of column B
set xpin [expr {$XB + $xe + 0.75}]
set xjogA [expr {$XA - $xe - 0.12}]         ;# column A turn-down left of A
set xAB [dict get $crow xAB]
set stacks {}
set ytop [dict create]
for {set k 0} {$k < 8} {incr k} {
    set y [ys [expr {$yr + $k*$Pb}] $Pb]
    dict with y {}
    set ra [expr {2*$k}]; set rb [expr {2*$k+1}]
    # P hookups over each column's pfets
    set x [dict get $xbus P[expr {$ra % 4}]]
    rect metal1 [expr {$XA - $xAB}] [expr {$yA-0.07}] [expr {$x+0.13}] [expr {$yA+0.07}]
    mdraw::via1 $x $yA h v
    dict set ytop P[expr {$ra % 4}] $yA
    set x [dict get $xbus P[expr {$rb % 4}]]
    rect metal1 [expr {$x-0.13}] [expr {$yA-0.07}] [expr {$XB + $xAB}] [expr {$yA+0.07}]
    mdraw::via1 $x $yA h v
    dict set ytop P[expr {$rb % 4}] $yA
    # Q: one metal1 line from A's gate contact to B's, via in the middle
    set q Q[expr {$ra / 4}]
    set x [dict get $xbus $q]
    rect metal1 [expr {$XA - $xAB}] [expr {$yB-0.07}] [expr {$XB + $xAB}] [expr {$yB+0.07}]
    mdraw::via1 $x $yB v v
    dict set ytop $q $yB
    lappend stacks $g1 $g2
    # WL of column B: from its g3 strap, jog to the odd row centre
    set yw [expr {$yr + $k*$Pb + 1.5*$P}]
    rect metal1 [expr {$XB + $xe - 0.2}] [expr {$g3-0.07}] [expr {$xjog+0.07}] [expr {$g3+0.07}]
    rect metal1 [expr {$xjog-0.07}] [expr {min($g3,$yw)-0.07}] [expr {$xjog+0.07}] [expr {max($g3,$yw)+0.07}]
    # WL of column A: turn down left of A to g0, run right across both columns
    set yw0 [expr {$yr + $k*$Pb + 0.5*$P}]
    rect metal1 [expr {$xjogA-0.07}] [expr {$g3-0.07}] [expr {$XA - $xe + 0.2}] [expr {$g3+0.07}]
    rect metal1 [expr {$xjogA-0.07}] [expr {$g0-0.07}] [expr {$xjogA+0.07}] [expr {$g3+0.07}]
    rect metal1 [expr {$xjogA-0.07}] [expr {$g0-0.07}] [expr {$xjog+0.07}] [expr {$g0+0.07}]
    rect metal1 [expr {$xjog-0.07}] [expr {min($g0,$yw0)-0.07}] [expr {$xjog+0.07}] [expr {max($g0,$yw0)+0.07}]
}
# rails over the rings, a contact stack in every band
foreach x [list $xvddA $xvddB $xvssA $xvssB] ytb [list $yvdd $yvdd $yvss $yvss] {
    rail $x [expr {$ytb - 0.16}] $rby2 $stacks
}
# --- channel: predecoder outputs up to the bus, one metal1 jog each
# sources: P_i on xpl's track i, Q_i on track 4+i (from xph through xpl)
set lines {}
foreach i {0 1 2 3} {
    lappend lines [list P$i [lindex $tpdx $i] [expr {$ypl + $i*$Ppd}]]
    lappend lines [list Q$i [lindex $tpdx [expr {4+$i}]] [expr {$yph + $i*$Ppd}]]
}
# jog order: the line whose destination lies furthest right turns first
set lines [lsort -real -decreasing -index 0 [lmap l $lines { list [dict get $xbus [lindex $l 0]] {*}$l }]]
set i 0
foreach l $lines {
    lassign $l xd name xs oy
    set ys0 [dict get [ys $oy $Ppd] g3]
    set yj [lindex $yjog $i]; incr i
    mdraw::via1 $xs $ys0 h v
    rect metal1 [expr {$xs-0.16}] [expr {$ys0-0.115}] [expr {$xs+0.16}] [expr {$ys0+0.115}]
    rect metal2 [expr {$xs-0.07}] $ys0 [expr {$xs+0.07}] $yj
    mdraw::via1 $xs $yj h v
    rect metal1 $xs [expr {$yj-0.07}] $xd [expr {$yj+0.07}]
    mdraw::via1 $xd $yj h v
    rect metal2 [expr {$xd-0.07}] $yj [expr {$xd+0.07}] [dict get $ytop $name]
}
# --- supply straps between the predecoder rails and the row block rails
set xpvdd [expr {$XP + [ctr [dict get $cpd ringL]]}]
set xpvss [expr {$XP + [ctr [dict get $cpd ringRp]]}]
rect metal2 [expr {$xpvdd-0.16}] [expr {$ypl + $pdy2 - 0.5}] [expr {$xpvdd+0.16}] [expr {$yvdd+0.16}]
rect metal2 [expr {$xpvss-0.16}] [expr {$ypl + $pdy2 - 0.5}] [expr {$xpvss+0.16}] [expr {$yvss+0.16}]
rect metal2 [expr {$xpvdd-0.16}] [expr {$yph + $pdy2 - 0.5}] [expr {$xpvdd+0.16}] [expr {$ypl + $pdy1 + 0.5}]
rect metal2 [expr {$xpvss-0.16}] [expr {$yph + $pdy2 - 0.5}] [expr {$xpvss+0.16}] [expr {$ypl + $pdy1 + 0.5}]
rect metal1 [expr {$xpvdd-0.16}] [expr {$yvdd-0.07}] [expr {$xvddB+0.16}] [expr {$yvdd+0.07}]
rect metal1 [expr {min($xvssA,$xpvss)-0.16}] [expr {$yvss-0.07}] [expr {$xvssB+0.16}] [expr {$yvss+0.07}]
foreach x [list $xpvdd $xvddA $xvddB] { mdraw::via1 $x $yvdd h h }
foreach x [list $xpvss $xvssA $xvssB] { mdraw::via1 $x $yvss h h }
# --- top-level ports, contract order
set pdxl [expr {$XP + [lindex [dict get $cpd nw] 0]}]
foreach {name inst sig} {A0 xpl X0 A1 xpl X1 A2 xph X0 A3 xph X1 AB0 xpl XB0 AB1 xpl XB1 AB2 xph XB0 AB3 xph XB1} {
    set j [dict get $stubstage $sig]
    set oy [expr {$inst eq "xpl" ? $ypl : $yph}]
    set yy [dict get [ys [expr {$oy + $j*$Ppd}] $Ppd] g0]
    mdraw::pin $name metal1 $pdxl [expr {$yy-0.07}] [expr {$pdxl+0.6}] [expr {$yy+0.07}]
}
for {set r 0} {$r < 16} {incr r} {
    set yy [expr {$yr + $r*$P + 0.5*$P}]
    mdraw::pin WL$r metal1 [expr {$xjog-0.07}] [expr {$yy-0.07}] $xpin [expr {$yy+0.07}]
}
mdraw::pin VDD metal2 [expr {$xvddA-0.16}] [expr {$rby2-0.3}] [expr {$xvddA+0.16}] $rby2
mdraw::pin VSS metal2 [expr {$xvssB-0.16}] [expr {$rby2-0.3}] [expr {$xvssB+0.16}] $rby2
save [file join $out decoder4to16]
puts "MICE_GEN_DONE pitch=$P band=$Pb yjog=$yjog yvdd=$yvdd yvss=$yvss yr=$yr"
quit -noprompt

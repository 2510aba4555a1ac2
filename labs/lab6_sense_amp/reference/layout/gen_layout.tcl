# gen_layout.tcl -- draws the lab 6 reference layout (sense_amp) in Magic.
#
#   cd labs/lab6_sense_amp/reference/layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gen_layout.tcl
#
# MICE_LAYOUT_OUT (folder for sense_amp.mag, default: this folder).  The
# committed sense_amp.mag is this script's output; the floorplan is in
# ../../hand-analysis.md, section 9.
#
# Four bitcell columns wide (4 x 3.98 = 15.92 um, labs/lab5_slice/reference/
# PITCH.md): one amplifier under each 4:1 mux.  The cell is mirror
# symmetric about its centre line x = 7.96 (side a, SN's, on the left; side
# b on the right), so that both halves of the latch see the same parasitics
# and the extracted view keeps the schematic's zero systematic offset.  The
# two crossings of the latch's cross-coupling are the only asymmetry.
#
# All gates vertical (W along y).  Rows, bottom to top, with a routing
# channel between each pair:
#   n+ ring (VDD):  P2  MP_OA/MP_OB  [DOUT | la | VDD | la | DOUT]
#                   P1  one diffusion through the centre: [la | SAE | VDD | lb | la | SAE | lb | la | VDD | SAE | lb]
#                       (MP_RA, MP_LA, MP_EQ on the centre line, MP_LB, MP_RB), MP_RXA [xa | SAE | VDD]
#   p+ ring (VSS):  N1  MN_LA [xa | lb | la | lb | xa], MN_OA [VSS | la | DOUT]
#                   N2  the input pair, one diffusion across the centre:
#                       [tail | SN | xa | SN | tail | SN | xa | SN | tail(centre) | SNB | xb ...]
#                   N3  MN_TAIL [VSS | SAE | tail | SAE | VSS(centre) | SAE | tail | SAE | VSS]
# Every contact column carries a metal1 strap, reaching up or down into
# the channel where its net's metal2 track runs; gates are joined by a poly
# bar beside the diffusion and contacted in the channel on the other side,
# so straps and gate contacts never share a channel position.  Nets that
# pass between channels use metal3 risers (side a / side b, mirrored):
# la/lb at u = 3.85, xa/xb at 4.5, DOUT/DOUTB at 5.15 (down to the bottom
# edge), SN/SNB at 3.2 (up to the top edge), SAE on the centre line (down
# to the bottom edge).  u is the distance from the centre line.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. .. tools magic mdraw.tcl]
source [file join $here .. .. .. .. tools magic mcol.tcl]

set out [expr {[info exists env(MICE_LAYOUT_OUT)] ? $env(MICE_LAYOUT_OUT) : $here}]
file mkdir $out
cd $out
# only this folder: the kit's libraries hold cells of similar names
path search .
file delete [file join $out sense_amp.mag]

# Sizes (um): read from reference/draw.tcl, so the layout follows the schematic.
proc drawn {name} {
    set h [open [file join $::here .. draw.tcl]]; set t [read $h]; close $h
    if {![regexp "\nset $name +(\[0-9.\]+)" $t -> v]} { error "draw.tcl sets no $name" }
    return $v
}
foreach n {Ln Lp Wtail nftail Win Lin nfin Wln nfln Wlp Wr Wrx Wop nfop Won Weq} { set $n [drawn $n] }
foreach {w nf} {Wtail nftail Win nfin Wln nfln Wop nfop} { set f($w) [expr {[set $w] / [set $nf]}] }
if {$Wlp > $Wr || $Wlp > $Weq} { error "MP_L shares a diffusion with MP_R and MP_EQ: draw.tcl must not make it the widest" }

set CW 15.92
set Xc [expr {$CW / 2.0}]
# metal3 risers (u), each side
set uSN 3.2; set uL 3.85; set uX 4.5; set uO 5.15

# ---- the frame: side s = -1 (a, left) or +1 (b, right), u from the centre
proc X {s u} { expr {$::Xc + $s * $u} }
proc R {s layer u1 y1 u2 y2} { mdraw::rect $layer [X $s $u1] $y1 [X $s $u2] $y2 }
proc CR {s layer u y hx hy} { R $s $layer [expr {$u-$hx}] [expr {$y-$hy}] [expr {$u+$hx}] [expr {$y+$hy}] }
proc both {script} { foreach ::s {-1 1} { uplevel 1 $script } }

# Positions of a chain (mcol::chain's arithmetic, x0 = 0): -> {cx gx end}
proc chain_xs {spec} {
    set nodes {}; set gates {}
    foreach {n g} [concat $spec {{}}] { lappend nodes $n; if {$g ne ""} { lappend gates $g } }
    set nx [list 0.145]; set gx {}
    for {set i 0} {$i < [llength $gates]} {incr i} {
        set L [lindex $gates $i 1]
        lassign [lindex $nodes $i] k a; lassign [lindex $nodes [expr {$i+1}]] k2 a2
        set left [expr {$k eq "c" ? 0.085 + $a : $a/2.0}]
        set right [expr {$k2 eq "c" ? 0.085 + $a2 : $a2/2.0}]
        set xg [expr {[lindex $nx end] + $left + $L/2.0}]
        lappend gx $xg
        lappend nx [expr {$xg + $L/2.0 + $right}]
    }
    list $nx $gx [expr {[lindex $nx end] + 0.145}]
}
# A chain on side b from u0 outward and its mirror on side a.  SPEC runs
# from the centre outward.  -> {cu gu}: contact and gate u, centre outward.
proc side_chain {t u0 yb spec} {
    lassign [chain_xs $spec] cx gx end
    mcol::chain $t [expr {$::Xc + $u0}] $yb $spec
    mcol::chain $t [expr {$::Xc - $u0 - $end}] $yb [lreverse $spec]
    list [lmap x $cx {expr {$u0 + $x}}] [lmap x $gx {expr {$u0 + $x}}]
}
# A chain centred on the centre line; HALF runs from the centre node
# outward.  -> {cu gu} of side b (u >= 0).
proc centre_chain {t yb half} {
    set spec [concat [lreverse [lrange $half 1 end]] $half]
    lassign [chain_xs $spec] cx gx end
    set x0 [expr {$::Xc - $end / 2.0}]
    mcol::chain $t $x0 $yb $spec
    set cu [lmap x $cx {expr {$x0 + $x - $::Xc}}]
    set gu [lmap x $gx {expr {$x0 + $x - $::Xc}}]
    list [lmap u $cu {expr {$u > -1e-6 ? $u : [continue]}}] [lmap u $gu {expr {$u > 0 ? $u : [continue]}}]
}

# metal1 strap over contact column at u (licon span y1..y2 of a row at
# yb..yt), extended to y (a track or a rail).
proc strap {s u yb yt y} {
    lassign [mcol::strap [X $s $u] [expr {$yb+0.06}] [expr {$yt-0.06}]] a b
    R $s metal1 [expr {$u-0.115}] [expr {min($a,$y-0.13)}] [expr {$u+0.115}] [expr {max($b,$y+0.13)}]
}
# via1 from a strap (or pad) onto the metal2 track at y
proc v1 {s u y} { mdraw::via1 [X $s $u] $y h v }
# via2 from a metal2 track at y onto a metal3 riser at u
proc v2 {s u y} {
    CR $s via2 $u $y 0.14 0.14
    CR $s metal2 $u $y 0.185 0.14
    CR $s metal3 $u $y 0.165 0.165
}
# metal2 track at y from u1 to u2, 0.2 tall (the via pads are taller, and
# stay local: a narrow track is less capacitance on the net)
proc track {s u1 u2 y} { R $s metal2 [expr {min($u1,$u2)-0.13}] [expr {$y-0.1}] [expr {max($u1,$u2)+0.13}] [expr {$y+0.1}] }
# metal3 riser at u from y1 to y2
proc riser {s u y1 y2} { R $s metal3 [expr {$u-0.17}] [expr {min($y1,$y2)-0.165}] [expr {$u+0.17}] [expr {max($y1,$y2)+0.165}] }
# gate contact at (u, y): poly pad, li, mcon, metal1, via1, metal2 pad
proc gcon {s u y} {
    mcol::pcon [X $s $u] $y
    mcol::stack [X $s $u] $y metal2
}
# poly: a bar joining gates at gu (length L) beside a row edge ye (dir -1:
# below, +1: above), and a stub from the bar to a contact at (uc, yc)
proc gbar {s gus L ye dir uc yc} {
    set b1 [expr {$ye + $dir * 0.075}]; set b2 [expr {$ye + $dir * 0.275}]
    set lo [expr {min([tcl::mathfunc::min {*}$gus] - $L/2.0, $uc - 0.1)}]
    set hi [expr {max([tcl::mathfunc::max {*}$gus] + $L/2.0, $uc + 0.1)}]
    R $s poly $lo $b1 $hi $b2
    foreach g $gus { R $s poly [expr {$g-$L/2.0}] $ye [expr {$g+$L/2.0}] $b2 }
    R $s poly [expr {$uc-0.1}] $b1 [expr {$uc+0.1}] $yc
    gcon $s $uc $yc
}

load sense_amp

# ---- vertical plan (um), bottom to top ------------------------------------
set nr1 0.4                          ;# n+ ring, outer bottom
set yVDD [expr {$nr1 + 0.085}]       ;# VDD rail over its bottom side
set yOP [expr {$nr1 + 0.17 + 0.5}]   ;# DOUT track under P2
set ybP2 [expr {$yOP + 0.55}]
set ytP2 [expr {$ybP2 + $f(Wop)}]
set yP1 [expr {$ytP2 + 0.75}]        ;# lb, SAE, la tracks between P2 and P1
set yP2 [expr {$yP1 + 0.55}]
set yP3 [expr {$yP2 + 0.55}]
set ybP1 [expr {$yP3 + 0.75}]
set ytP1 [expr {$ybP1 + max($Wlp, $Wr, $Weq)}]
set yT1 [expr {$ytP1 + 0.55}]        ;# la track over P1
set yT2 [expr {$yT1 + 0.55}]         ;# xa track over P1
set nr2 [expr {$yT2 + 0.5 + 0.17}]   ;# n+ ring, outer top
set nw2 [expr {$nr2 + 0.18}]
set pr1 [expr {$nw2 + 0.3}]          ;# p+ ring, outer bottom
set yVSSb [expr {$pr1 + 0.085}]
set yN1 [expr {$pr1 + 0.17 + 0.5}]   ;# la crossing under N1
set yN2 [expr {$yN1 + 0.55}]         ;# lb crossing under N1
set ybN1 [expr {$yN2 + 0.75}]
set ytN1 [expr {$ybN1 + $f(Wln)}]
set yC1 [expr {$ytN1 + 0.55}]        ;# la track
set yC2 [expr {$yC1 + 0.55}]         ;# DOUT track
set yC3 [expr {$yC2 + 0.55}]         ;# xa track
set ybN2 [expr {$yC3 + 0.55}]
set ytN2 [expr {$ybN2 + $f(Win)}]
set yTail [expr {$ytN2 + 0.75}]
set ySAE [expr {$yTail + 0.6}]
set ybN3 [expr {$ySAE + 0.75}]
set ytN3 [expr {$ybN3 + $f(Wtail)}]
set yVSSt [expr {$ytN3 + 0.5 + 0.085}]
set pr2 [expr {$yVSSt + 0.085}]
set H [expr {$pr2 + 0.35}]

# ---- rings, wells, supply rails
set rx1 0.3; set rx2 [expr {$CW - 0.3}]
mdraw::tapring n $rx1 $nr1 $rx2 $nr2
mdraw::tapring p $rx1 $pr1 $rx2 $pr2
mdraw::rect nwell [expr {$rx1-0.18}] [expr {$nr1-0.18}] [expr {$rx2+0.18}] $nw2
mdraw::rect pwell [expr {$rx1-0.18}] [expr {$pr1-0.18}] [expr {$rx2+0.18}] [expr {$pr2+0.18}]
# Rails over the rings' long sides, tied to the ring every 1.8 um (each
# contact is a node of the R+C extraction: denser ties only slow the
# extracted view's simulation).
foreach y [list $yVDD [expr {$nr2-0.085}] $yVSSb $yVSSt] {
    for {set x [expr {$rx1+0.5}]} {$x < $rx2-0.4} {set x [expr {$x+1.8}]} { mdraw::crect viali $x $y 0.085 0.085 }
    mdraw::rect metal1 $rx1 [expr {$y-0.115}] $rx2 [expr {$y+0.115}]
}
set yVDDt [expr {$nr2 - 0.085}]

# ---- P2: the output pfets [DOUT | la | VDD | la | DOUT], side b from u = 0.5
set c {c 0.08}
lassign [side_chain p 0.5 $ybP2 [list $c [list $f(Wop) $Lp] $c [list $f(Wop) $Lp] $c]] cP2 gP2
lassign $cP2 uO1 uV uO2
both {
    foreach u [list $uO1 $uO2] { strap $s $u $ybP2 $ytP2 $yOP; v1 $s $u $yOP }
    strap $s $uV $ybP2 $ytP2 $yVDD
    track $s $uO1 $uO $yOP
    v2 $s $uO $yOP
}
# ---- P1: one diffusion through the centre: MP_EQ's gate on the centre
# line between la (side a) and lb (side b), then each side's MP_L + MP_R
# [l | lo | VDD | SAE | l]; MP_RX [x | SAE | VDD] beside it
set gEQ [list $Weq $Lp]
lassign [chain_xs [list $c $gEQ $c]] - - wEQ
set half [list $c [list $Wlp $Lp] $c [list $Wr $Lp] $c]
set p1 [concat [lreverse $half] [list $gEQ] $half]
lassign [chain_xs $p1] cx gx end
set cyP1 [lrange [dict get [mcol::chain p [expr {$Xc - $end/2.0}] $ybP1 $p1] cy] 3 end]
set cP1 [lmap x [lrange $cx 3 end] {expr {$x - $end/2.0}}]
set gP1 [lmap x [lrange $gx 3 end] {expr {$x - $end/2.0}}]
lassign $cP1 uL1 uV1 uL2
lassign $gP1 uGL uGR
lassign [side_chain p [expr {$uL2 + 0.6}] $ybP1 [list $c [list $Wrx $Lp] $c]] cRX gRX
lassign $cRX uX1 uV2
set uGX [lindex $gRX 0]
both {
    foreach u [list $uL1 $uL2] j {0 2} {
        lassign [lindex $cyP1 $j] a b
        strap $s $u [expr {$a-0.06}] [expr {$b+0.06}] $yT1; v1 $s $u $yT1
    }
    track $s $uL1 $uL $yT1
    v2 $s $uL $yT1
    strap $s $uX1 $ybP1 [expr {$ybP1 + $Wrx}] $yT2; v1 $s $uX1 $yT2
    track $s $uX1 $uX $yT2
    v2 $s $uX $yT2
    lassign [lindex $cyP1 1] a b
    strap $s $uV1 [expr {$a-0.06}] [expr {$b+0.06}] $yVDDt
    strap $s $uV2 $ybP1 [expr {$ybP1 + $Wrx}] $yVDDt
}
# Gates between P2 and P1, on three tracks: lb (yP1), SAE (yP2), la (yP3).
# Each latch node keeps one track from its riser across the centre to the
# other side's latch pfet gate; the two crossings are point symmetric about
# the SAE track's centre (lb below, la above), so SAE, which swings as the
# latch decides, couples equally to both (an SAE-la imbalance of 0.3 fF is
# 16 mV of offset: hand-analysis.md, section 9).  The output pfets' bar
# (above P2) is contacted at u = 2.0, the latch and reset pfets at their gates.
set uGO 2.0
foreach s {-1 1} {
    set yown [expr {$s > 0 ? $yP1 : $yP3}]     ;# this side's latch node
    set yoth [expr {$s > 0 ? $yP3 : $yP1}]     ;# the other side's
    gbar $s $gP2 $Lp $ytP2 1 $uGO $yown
    gbar $s [list $uGL] $Lp $ybP1 -1 $uGL $yoth
    gbar $s [list $uGR] $Lp $ybP1 -1 $uGR $yP2
    gbar $s [list $uGX] $Lp $ybP1 -1 $uGX $yP2
    track $s [expr {-$uGL}] $uL $yown
    v2 $s $uL $yown
}
track 1 [expr {-$uGX}] $uGX $yP2
v2 1 0 $yP2
# MP_EQ's gate, on the SAE track at the centre
gbar 1 [list 0] $Lp $ybP1 -1 0 $yP2

# ---- N1: MN_L [x | lo | l | lo | x], MN_O [VSS | l | OUT]
lassign [side_chain n 0.5 $ybN1 [list $c [list $f(Wln) $Ln] $c [list $f(Wln) $Ln] $c]] cN1 gN1
lassign $cN1 uNX1 uNL uNX2
lassign [side_chain n [expr {$uNX2 + 0.7}] $ybN1 [list $c [list $Won $Ln] $c]] cNO gNO
lassign $cNO uNV uNO
set uGNO [expr {[lindex $gNO 0] + 0.45}]
both {
    foreach u [list $uNX1 $uNX2] { strap $s $u $ybN1 $ytN1 $yC3; v1 $s $u $yC3 }
    strap $s $uNL $ybN1 $ytN1 $yC1; v1 $s $uNL $yC1
    track $s $uNL $uL $yC1
    v2 $s $uL $yC1
    strap $s $uNO $ybN1 [expr {$ybN1 + $Won}] $yC2; v1 $s $uNO $yC2
    track $s $uNO $uO $yC2
    v2 $s $uO $yC2
    strap $s $uNV $ybN1 [expr {$ybN1 + $Won}] $yVSSb
}
# gates under N1: side b's MN_LB (la) on yN1, MN_OB (lb) on yN2; side a the
# other way round
foreach s {-1 1} {
    set yown [expr {$s > 0 ? $yN2 : $yN1}]
    set yoth [expr {$s > 0 ? $yN1 : $yN2}]
    gbar $s $gN1 $Ln $ybN1 -1 $uNL $yoth
    gbar $s $gNO $Ln $ybN1 -1 $uGNO $yown
    track $s [expr {-$uNL}] $uL $yown
    v2 $s $uL $yown
}

# ---- N2: the input pair, [tail | SN | xa | SN | tail | SN | xa | SN | tail] per side
set half [list $c]
for {set i 0} {$i < $nfin} {incr i} { lappend half [list $f(Win) $Lin] $c }
lassign [centre_chain n $ybN2 $half] cN2 gN2
both {
    # odd columns are the drains (xa), even ones the tail (the centre one once)
    set i 0
    foreach u $cN2 {
        if {$i % 2 == 1} {
            strap $s $u $ybN2 $ytN2 $yC3; v1 $s $u $yC3
        } elseif {$s > 0 || $i > 0} {
            strap $s $u $ybN2 $ytN2 $yTail; v1 $s $u $yTail
        }
        incr i
    }
    track $s [expr {min($uNX1, [lindex $cN2 1])}] $uX $yC3
    # the drains' via pads on the track lie closer than the metal1 spacing:
    # one metal1 bar under them (nothing else reaches this height)
    R $s metal1 [expr {min($uNX1, [lindex $cN2 1])}] [expr {$yC3-0.13}] [lindex $cN2 3] [expr {$yC3+0.13}]
    v2 $s $uX $yC3
    track $s 0 [lindex $cN2 end] $yTail
    gbar $s $gN2 $Lin $ytN2 1 $uSN [expr {$ytN2 + 0.175}]
    riser $s $uSN [expr {$ytN2 + 0.175}] $H
    v2 $s $uSN [expr {$ytN2 + 0.175}]
}
# ---- N3: MN_TAIL, VSS on the centre line: [... tail | SAE | VSS | SAE | tail ...]
# (even columns VSS, strapped up to the rail; odd ones tail, down to its track)
if {$nftail % 4 != 0} { error "MN_TAIL is drawn symmetric about the centre: nf must be a multiple of 4" }
set half [list $c]
for {set i 0} {$i < $nftail / 2} {incr i} { lappend half [list $f(Wtail) $Ln] $c }
lassign [centre_chain n $ybN3 $half] cN3 gN3
both {
    set i 0
    foreach u $cN3 {
        if {$i % 2 == 1} {
            strap $s $u $ybN3 $ytN3 $yTail; v1 $s $u $yTail
        } elseif {$s > 0 || $i > 0} {
            strap $s $u $ybN3 $ytN3 $yVSSt
        }
        incr i
    }
    gbar $s $gN3 $Ln $ybN3 -1 0 $ySAE
}
v2 1 0 $ySAE

# ---- risers
both {
    riser $s $uL $yP1 $yC1
    riser $s $uX $yT2 $yC3
    riser $s $uO 0 $yC2
}
riser 1 0 0 $ySAE

# ---- ports
set hp 0.3
mdraw::pin SN metal3 [expr {[X -1 $uSN]-0.17}] [expr {$H-$hp}] [expr {[X -1 $uSN]+0.17}] $H
mdraw::pin SNB metal3 [expr {[X 1 $uSN]-0.17}] [expr {$H-$hp}] [expr {[X 1 $uSN]+0.17}] $H
mdraw::pin SAE metal3 [expr {$Xc-0.17}] 0 [expr {$Xc+0.17}] $hp
mdraw::pin DOUT metal3 [expr {[X -1 $uO]-0.17}] 0 [expr {[X -1 $uO]+0.17}] $hp
mdraw::pin DOUTB metal3 [expr {[X 1 $uO]-0.17}] 0 [expr {[X 1 $uO]+0.17}] $hp
mdraw::pin VDD metal1 $rx1 [expr {$yVDD-0.115}] $rx2 [expr {$yVDD+0.115}]
mdraw::pin VSS metal1 $rx1 [expr {$yVSSt-0.115}] $rx2 [expr {$yVSSt+0.115}]
property FIXED_BBOX "0 0 [expr {round($CW*200)}] [expr {round($H*200)}]"
save [file join $out sense_amp]
puts "sense_amp: [format %.3f $CW] x [format %.3f $H] um"
quit -noprompt

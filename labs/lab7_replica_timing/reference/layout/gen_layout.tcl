# gen_layout.tcl -- draws the lab 7 reference layout (replica_timer) in Magic.
#
#   cd labs/lab7_replica_timing/reference/layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gen_layout.tcl
#
# MICE_LAYOUT_OUT: folder for the .mag files (default: this folder).  The
# committed .mag files are this script's output; the floorplan is in
# ../../hand-analysis.md, section 8.  Sizes come from ../sizes.tcl (shared
# with ../draw.tcl), so the layout follows the schematic.
#
# The folder is a self-contained submission.  The script copies the course
# bitcell (labs/lab5_slice/reference/bitcell.mag) and lab 5's array tap row
# (labs/lab5_slice/reference/layout/array_tap.mag) and draws:
#
#   replica_cell   the course bitcell with one local-interconnect strap
#                  added, QB to the cell's VDD contact (and its QB label
#                  gone): Q holds 0 for good
#   rcol           the replica column: tap row, 16 replica cells (odd rows
#                  mirrored in y, as in the array), mirrored tap row
#   replica_timer  rcol at the origin inside a p+ and an n+ guard ring (lab
#                  5's array rings), the wordline ties, and below the rings
#                  the SAE driver: its pfets and MP_RBL in one n-well (merged
#                  with the column ring's) and an n+ ring, its nfets in a p+
#                  ring below; every ring carries a metal1 loop.
#
# Coordinates: micrometres, the origin at rcol's lower-left corner (the
# bottom tap row's outer edge, the column's left edge).  rcol is one bitcell
# column: metal2 VSS at x = 0 and 3.98, RBL (the column's BL) at 0.485, VDD
# at 1.99, the column's BLB at 3.495 (tied to VDD on the top tap row's VDD
# rail).  Wordlines (metal1) reach the column's left edge: rows 0 .. k-1
# run on in metal1 to the WLEN line (metal2, x = -0.995, the port), the
# other rows' wordlines drop onto the VSS line there (via1).
#
# SAE driver, every gate vertical (W along y):
#   n+ ring (VDD):  [VDD | PCHB | RBL | ... | VDD | RBL | SAE | ... | VDD]
#                   MP_RBL's fingers (gates PCHB), then MP_SAE's (RBL)
#   p+ ring (VSS):  [SAE | RBL | VSS | RBL | SAE]  MN_SAE
# VDD and VSS source columns reach their ring's metal1 loop; RBL's drain
# columns are joined in metal1 near the top of the pfets and come up to the
# column's BL line at x = 0.485; RBL reaches the nfets' gates on metal2 (x =
# the VDD column between MP_RBL and MP_SAE); SAE's columns are joined in
# metal2.  Ports: WLEN (x = -0.995),
# PCHB, SAE at the bottom edge, VDD and VSS at the top, all metal2.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. .. ..]]
source [file join $root tools magic mdraw.tcl]
source [file join $root tools magic mcol.tcl]
namespace import mdraw::rect mdraw::crect

set out [expr {[info exists env(MICE_LAYOUT_OUT)] ? [file normalize $env(MICE_LAYOUT_OUT)] : $here}]
file mkdir $out
cd $out
# only this folder: the kit's libraries hold cells of common names
path search .
foreach f [glob -nocomplain -directory $out *.mag] { file delete $f }

source [file join $here .. sizes.tcl]
set K [dict get $sizes k]
set NR [dict get $sizes rows]
set RP [dict get $sizes rbl_pch]
set SD [dict get $sizes sae_drv]
set Ln 0.15; set Lp 0.35

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc R {layer x1 y1 x2 y2} { mdraw::rect $layer $x1 $y1 $x2 $y2 }
proc V1 {x y {d1 h} {d2 v}} { mdraw::via1 $x $y $d1 $d2 }
# li -> metal1 -> metal2 stack on a tap's or a contact's li
proc STK {x y} {
    crect viali $x $y 0.085 0.085
    crect metal1 $x $y 0.145 0.13
    V1 $x $y h v
}

set CW 3.98; set HC 1.32; set HT 1.08
set T [expr {2*$HT + $NR*$HC}]
set xBL 0.485; set xBLB 3.495; set xVDD 1.99

# ---------------------------------------------------------------- copies
file copy -force [file join $root labs lab5_slice reference bitcell.mag] [file join $out bitcell.mag]
file copy -force [file join $root labs lab5_slice reference layout array_tap.mag] [file join $out array_tap.mag]

# ---------------------------------------------------------------- replica_cell
# The bitcell's text without its QB label (QB becomes VDD), then the strap:
# local interconnect from the left pull-up's VDD contact (x 1.56..1.73) to
# the QB pad over the right inverter's gate contact (x 2.17..2.50, y from
# 0.16), along the cell's bottom edge (y 0..0.20): the strap of the mirrored
# row below meets it at y = 0.
set t [slurp [file join $out bitcell.mag]]
set lines [lsearch -all -inline -not -regexp [split $t \n] {^flabel locali .* QB$}]
if {[llength $lines] != [llength [split $t \n]] - 1} { error "bitcell.mag: expected one QB label" }
spit [file join $out replica_cell.mag] [join $lines \n]
load replica_cell
R locali 1.56 0.0 2.50 0.20
save replica_cell

# ---------------------------------------------------------------- rcol
# getcell with orientation v puts the child's origin at the given point and
# mirrors the child below it: a mirrored row is placed at its top edge.
load rcol
mdraw::place array_tap tb 0 0
for {set r 0} {$r < $NR} {incr r} {
    set y [expr {$HT + $r*$HC}]
    if {$r % 2} { mdraw::place replica_cell r$r 0 [expr {$y + $HC}] v } else { mdraw::place replica_cell r$r 0 $y }
}
mdraw::place array_tap tt 0 $T v
property FIXED_BBOX "0 0 [expr {round($CW*200)}] [expr {round($T*200)}]"
save rcol

# wordline y of row r at the column's left edge (labs/lab5_slice/reference/PITCH.md)
proc wl_y {r} {
    global HT HC
    expr {$HT + $r*$HC + ($r % 2 ? $HC - 0.845 : 0.845)}
}

# ---------------------------------------------------------------- replica_timer
load replica_timer
mdraw::place rcol col 0 0

# ---- the column's guard rings (lab 5's around its array): p+ (VSS) 0.38 ..
# 0.55 outside the column, n-well ring 0.84 wide with the n+ tap in it
mdraw::tapring p -0.55 -0.55 [expr {$CW+0.55}] [expr {$T+0.55}]
set nx1 -1.52; set nx2 [expr {$CW+1.52}]
set ny1 -1.86; set ny2 [expr {$T+1.86}]
R nwell $nx1 $ny1 [expr {$nx1+0.84}] $ny2
R nwell [expr {$nx2-0.84}] $ny1 $nx2 $ny2
R nwell $nx1 $ny1 $nx2 [expr {$ny1+0.84}]
R nwell $nx1 [expr {$ny2-0.84}] $nx2 $ny2
mdraw::tapring n [expr {$nx1+0.335}] [expr {$ny1+0.335}] [expr {$nx2-0.335}] [expr {$ny2-0.335}]
# ring ties: the VSS lines where they cross the p+ ring, VDD the n+ ring
foreach x [list 0 $CW] { foreach y [list -0.465 [expr {$T+0.465}]] { STK $x $y } }
foreach y [list [expr {$ny1+0.42}] [expr {$ny2-0.42}]] { STK $xVDD $y }
# the column's BLB: tied to VDD on the top tap row's VDD rail
V1 $xBLB [expr {$T-0.16}] h v

# ---- wordlines at the column's left edge
set xWLEN -0.995
for {set r 0} {$r < $NR} {incr r} {
    set y [wl_y $r]
    if {$r < $K} {
        R metal1 [expr {$xWLEN-0.13}] [expr {$y-0.115}] -0.1 [expr {$y+0.115}]
        V1 $xWLEN $y h v
    } else {
        V1 0 $y h v
    }
}
set yWLENtop [expr {[wl_y [expr {$K-1}]] + 0.16}]

# ================================================================ periphery
# ---- vertical plan (y falls from the column)
set WfP [expr {[dict get $RP wp] / [dict get $RP nf]}]
if {abs($WfP - [dict get $SD wp] / [dict get $SD nfp]) > 1e-6} { error "the layout wants MP_RBL and MP_SAE fingers of one width" }
set nfR [dict get $RP nf]; set nfS [dict get $SD nfp]; set nfN [dict get $SD nfn]
if {$nfR % 2 || $nfS % 2 || $nfN % 2} { error "the layout wants an even number of fingers for every SAE-driver device" }
set WfN [expr {[dict get $SD wn] / $nfN}]
set yPr2 -2.1                        ;# n+ ring P: outer top (0.24 below the column ring's n-well)
set ypcP [expr {$yPr2 - 0.17 - 0.17 - 0.165}]   ;# gate contacts above the pfets
set ytopP [expr {$ypcP - 0.325}]
set ybP [expr {$ytopP - $WfP}]       ;# pfet diffusion bottom
set yPr1 [expr {$ybP - 0.44}]        ;# n+ ring P: outer bottom
set yPnw [expr {$yPr1 - 0.18}]       ;# n-well bottom
set yNr2 [expr {$yPnw - 0.2}]        ;# p+ ring N: outer top
set ypcN [expr {$yNr2 - 0.17 - 0.17 - 0.165}]
# (nfet contact columns are 0.24 from their gates: the gate contacts sit
# 0.36 above the diffusion, so their li clears the columns' li by 0.17)
set ytopN [expr {$ypcN - 0.36}]
set ybN [expr {$ytopN - $WfN}]
set yNr1 [expr {$ybN - 0.44}]        ;# p+ ring N: outer bottom
set yBot [expr {$yNr1 - 0.8}]        ;# the cell's bottom edge
set xL -0.5                          ;# the rings' outer left edge (the right one: after the pfets)

# ---- the pfets: V R V .. V S V .. V (MP_RBL's fingers, then MP_SAE's)
set spec [list {c 0.08}]
for {set i 0} {$i < $nfR + $nfS} {incr i} { lappend spec [list $WfP $Lp] {c 0.08} }
set p1 [mcol::chain p 1.0 $ybP $spec]
set c1 [dict get $p1 cx]; set g1 [dict get $p1 gx]
set xR [mdraw::s [expr {[lindex $c1 end] + 0.145 + 0.27 + 0.17 + 0.1}]]
# ---- the nfets: SAE VSS SAE .. SAE, the first SAE column under the pfets' first
set xSAE [lindex $c1 [expr {$nfR + 1}]]
set spec [list {c 0.08}]
for {set i 0} {$i < $nfN} {incr i} { lappend spec [list $WfN $Ln] {c 0.08} }
set n1 [mcol::chain n [expr {$xSAE - 0.145}] $ybN $spec]
set cn [dict get $n1 cx]; set gn [dict get $n1 gx]
if {[lindex $cn end] + 0.145 + 0.44 > $xR} { error "the nfets overrun the rings" }

# ---- rings, wells; each ring carries a metal1 loop over it (mcons along
# every side), so the supply reaches every source column through metal (a
# ring's li alone is kilohms around the periphery)
proc ring_m1 {x1 y1 x2 y2} {
    set a [expr {$x1+0.085}]; set b [expr {$x2-0.085}]
    set c [expr {$y1+0.085}]; set d [expr {$y2-0.085}]
    mcol::hstrap [expr {$a+0.3}] [expr {$b-0.3}] $c
    mcol::hstrap [expr {$a+0.3}] [expr {$b-0.3}] $d
    mcol::strap $a [expr {$c+0.3}] [expr {$d-0.3}]
    mcol::strap $b [expr {$c+0.3}] [expr {$d-0.3}]
    R metal1 [expr {$a-0.115}] [expr {$c-0.115}] [expr {$b+0.115}] [expr {$c+0.115}]
    R metal1 [expr {$a-0.115}] [expr {$d-0.115}] [expr {$b+0.115}] [expr {$d+0.115}]
    R metal1 [expr {$a-0.115}] [expr {$c-0.115}] [expr {$a+0.115}] [expr {$d+0.115}]
    R metal1 [expr {$b-0.115}] [expr {$c-0.115}] [expr {$b+0.115}] [expr {$d+0.115}]
}
mdraw::tapring n $xL $yPr1 $xR $yPr2
R nwell [expr {$xL-0.18}] $yPnw [expr {$xR+0.18}] $ny1
mdraw::tapring p $xL $yNr1 $xR $yNr2
R pwell [expr {$xL-0.18}] [expr {$yNr1-0.18}] [expr {$xR+0.18}] $yPnw
ring_m1 $xL $yPr1 $xR $yPr2
ring_m1 $xL $yNr1 $xR $yNr2

# a source column of chain D: li and a metal1 strap over the contacts (up
# to YTOP), both run down onto the ring's bottom side
proc to_ring {d j ring1 {ytop ""}} {
    set x [lindex [dict get $d cx] $j]
    lassign [lindex [dict get $d cy] $j] y1 y2
    if {$ytop ne ""} { set y2 [expr {min($y2, $ytop)}] }
    R locali [expr {$x-0.085}] $ring1 [expr {$x+0.085}] [expr {$y1+0.1}]
    lassign [mcol::strap $x $y1 $y2] m1 m2
    R metal1 [expr {$x-0.115}] [expr {$ring1+0.085}] [expr {$x+0.115}] [expr {$m1+0.1}]
}
# metal1 strap over contact column j of chain D
proc strap {d j} {
    set x [lindex [dict get $d cx] $j]
    lassign [lindex [dict get $d cy] $j] y1 y2
    mcol::strap $x $y1 $y2
}
# gate contacts over gates XS (their tops at YT) at YPC, joined by a poly bar and li
proc gate_bar {xs yt ypc L} {
    foreach x $xs {
        R poly [expr {$x-$L/2}] $yt [expr {$x+$L/2}] $ypc
        mcol::pcon $x $ypc
    }
    R poly [expr {[lindex $xs 0]-$L/2}] [expr {$ypc-0.165}] [expr {[lindex $xs end]+$L/2}] [expr {$ypc+0.165}]
    R locali [lindex $xs 0] [expr {$ypc-0.085}] [lindex $xs end] [expr {$ypc+0.085}]
}

# ---- pfets: the PCHB gates' bar and the RBL gates' bar above them, the RBL
# bar's li on left to the VDD column between the two devices, where the RBL
# line to the nfets runs (metal2)
set xRBLv [expr {[lindex $c1 $nfR] + 0.085}]
set topP [expr {$ybP + $WfP}]
gate_bar [lrange $g1 0 [expr {$nfR-1}]] $topP $ypcP $Lp
gate_bar [lrange $g1 $nfR end] $topP $ypcP $Lp
R locali [expr {$xRBLv-0.085}] [expr {$ypcP-0.085}] [lindex $g1 $nfR] [expr {$ypcP+0.085}]
STK $xRBLv $ypcP
# the RBL bar's li strapped in metal1 (mcons along it): eight gates hang on it
lassign [mcol::hstrap $xRBLv [lindex $g1 end] $ypcP] sx1 sx2
R metal1 [expr {$xRBLv-0.145}] [expr {$ypcP-0.115}] $sx2 [expr {$ypcP+0.115}]
set xPCHB [lindex $g1 0]
STK $xPCHB $ypcP
# RBL: the drain columns, a metal1 row across them near the top, via1 to
# the column's BL line and to the RBL line to the nfets; the VDD columns
# under that row stop their straps below it
set yRBLh [expr {$topP - 0.4}]
set rcols {}; set scols {}
for {set i 1} {$i < $nfR} {incr i 2} { lappend rcols $i }
for {set i [expr {$nfR + 1}]} {$i < $nfR + $nfS} {incr i 2} { lappend scols $i }
foreach j [concat $rcols $scols] { strap $p1 $j }
R metal1 [expr {$xBL-0.16}] [expr {$yRBLh-0.115}] [expr {$xRBLv+0.16}] [expr {$yRBLh+0.115}]
V1 $xBL $yRBLh h v
V1 $xRBLv $yRBLh h v
for {set i 0} {$i <= $nfR + $nfS} {incr i 2} {
    to_ring $p1 $i $yPr1 [expr {$i <= $nfR ? $yRBLh - 0.4 : ""}]
}
# SAE: via1 on each drain column, a metal2 row across them
set ySAEh [expr {$ybP + 0.5}]
foreach j $scols { V1 [lindex $c1 $j] $ySAEh v v }
R metal2 [expr {[lindex $c1 [lindex $scols 0]]-0.13}] [expr {$ySAEh-0.13}] [expr {[lindex $c1 [lindex $scols end]]+0.13}] [expr {$ySAEh+0.13}]

# ---- nfets: RBL gates' bar (li on to the RBL line), SAE columns in metal2
set topN [expr {$ybN + $WfN}]
gate_bar $gn $topN $ypcN $Ln
R locali [expr {$xRBLv-0.085}] [expr {$ypcN-0.085}] [lindex $gn 0] [expr {$ypcN+0.085}]
STK $xRBLv $ypcN
set ySAEn [expr {$ybN + $WfN/2.0}]
for {set j 0} {$j <= $nfN} {incr j} {
    if {$j % 2} { to_ring $n1 $j $yNr1; continue }
    strap $n1 $j
    V1 [lindex $cn $j] $ySAEn v v
}
R metal2 [expr {[lindex $cn 0]-0.13}] [expr {$ySAEn-0.13}] [expr {[lindex $cn end]+0.13}] [expr {$ySAEn+0.13}]

# ---- metal2: the column's lines, RBL to the nfets, the ports
set yTop [expr {$T + 2.3}]
R metal2 -0.13 [expr {$yNr2-0.25}] 0.13 $yTop                         ;# VSS
R metal2 [expr {$CW-0.13}] -0.7 [expr {$CW+0.13}] [expr {$T+0.7}]      ;# VSS (right)
R metal2 [expr {$xVDD-0.13}] [expr {$yPr2-0.25}] [expr {$xVDD+0.13}] $yTop   ;# VDD
R metal2 [expr {$xBL-0.13}] [expr {$yRBLh-0.16}] [expr {$xBL+0.13}] 0.1      ;# RBL
R metal2 [expr {$xRBLv-0.13}] [expr {$ypcN-0.16}] [expr {$xRBLv+0.13}] [expr {$ypcP+0.16}]
# the rings' metal1 loops onto the VDD and VSS lines, at the top and the
# bottom side of each (the lines run on down over the devices to the bottom
# side, where the source columns land)
R metal2 [expr {$xVDD-0.13}] [expr {$yPr1-0.1}] [expr {$xVDD+0.13}] [expr {$yPr2-0.25}]
R metal2 -0.13 [expr {$yNr1-0.1}] 0.13 [expr {$yNr2-0.25}]
foreach y [list [expr {$yPr2-0.085}] [expr {$yPr1+0.085}]] { V1 $xVDD $y h v }
foreach y [list [expr {$yNr2-0.085}] [expr {$yNr1+0.085}]] { V1 0 $y h v }
# RBL named (a label, not a port), so the extracted netlist says RBL
mdraw::box_um [expr {$xBL-0.05}] -1.05 [expr {$xBL+0.05}] -0.95
label RBL c metal2
mdraw::pin WLEN metal2 [expr {$xWLEN-0.13}] $yBot [expr {$xWLEN+0.13}] $yWLENtop
mdraw::pin PCHB metal2 [expr {$xPCHB-0.13}] $yBot [expr {$xPCHB+0.13}] [expr {$ypcP+0.16}]
mdraw::pin SAE metal2 [expr {$xSAE-0.13}] $yBot [expr {$xSAE+0.13}] [expr {$ySAEh+0.16}]
mdraw::pin VDD metal2 [expr {$xVDD-0.13}] [expr {$yTop-0.5}] [expr {$xVDD+0.13}] $yTop
mdraw::pin VSS metal2 -0.13 [expr {$yTop-0.5}] 0.13 $yTop
set xMin -1.8
property FIXED_BBOX "[expr {round($xMin*200)}] [expr {round($yBot*200)}] [expr {round(($xR+0.4)*200)}] [expr {round($yTop*200)}]"
save replica_timer
file delete [file join $out bitcell.mag]
puts [format "replica_timer: %.3f x %.3f um" [expr {$xR + 0.4 - $xMin}] [expr {$yTop - $yBot}]]
quit -noprompt

# mdraw.tcl -- small drawing library for Magic (sky130A), sourced inside a
# Magic Tcl session.  All coordinates are micrometres; every value is
# snapped to the 5 nm manufacturing grid before it reaches Magic.
#
#   mdraw::rect LAYER x1 y1 x2 y2     paint a rectangle into the edit cell
#   mdraw::erase LAYER x1 y1 x2 y2    erase a layer in a rectangle
#   mdraw::pin NAME LAYER x1 y1 x2 y2 paint, label and make the label a port
#   mdraw::mcon x y ?dir?             li->m1 contact with a legal m1 pad
#   mdraw::via1 x y ?d1? ?d2?         m1->m2 via with legal m1 and m2 pads
#   mdraw::tapring TYPE x1 y1 x2 y2 ?w?  closed tap ring (n: nsubdiff, p: psubdiff)
#   mdraw::place CELL INST x y        instance CELL at (x,y), no rotation
#
# dir "h" puts the long enclosure (0.06/0.085) left/right, "v" top/bottom.

namespace eval mdraw {
    variable grid 0.005
    namespace export rect crect erase pin mcon via1 tapring place
}

proc mdraw::s {v} {
    variable grid
    return [format %.3f [expr {round($v / $grid) * $grid}]]
}

proc mdraw::box_um {x1 y1 x2 y2} {
    set x1 [s $x1]; set y1 [s $y1]; set x2 [s $x2]; set y2 [s $y2]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc mdraw::rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc mdraw::erase {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    erase $layer
}

# A centred rectangle of half sizes hx, hy.
proc mdraw::crect {layer x y hx hy} {
    rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}

proc mdraw::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# li -> metal1 contact (mcon 0.17, m1 enclosure 0.03 / 0.06).
proc mdraw::mcon {x y {dir h}} {
    crect viali $x $y 0.085 0.085
    if {$dir eq "h"} {
        crect metal1 $x $y 0.145 0.115
    } else {
        crect metal1 $x $y 0.115 0.145
    }
    crect locali $x $y 0.085 0.085
}

# metal1 -> metal2 via.  Magic's via1 area is cut + 0.055 enclosure (0.26);
# each metal needs 0.03 more on one pair of sides: d1/d2 = h or v per metal.
proc mdraw::via1 {x y {d1 h} {d2 v}} {
    crect via1 $x $y 0.13 0.13
    foreach m {metal1 metal2} d [list $d1 $d2] {
        if {$d eq "h"} { crect $m $x $y 0.16 0.13 } else { crect $m $x $y 0.13 0.16 }
    }
}

# Closed tap ring of width w whose outer edge is (x1,y1)-(x2,y2).
# Sides carry contact strips (li on top), corners are plain tap with li.
proc mdraw::tapring {type x1 y1 x2 y2 {w 0.17}} {
    if {$type eq "n"} { set d nsubdiff; set c nsubdiffcont } else { set d psubdiff; set c psubdiffcont }
    set ix1 [expr {$x1 + $w}]; set iy1 [expr {$y1 + $w}]
    set ix2 [expr {$x2 - $w}]; set iy2 [expr {$y2 - $w}]
    rect $d $x1 $y1 $x2 $iy1
    rect $d $x1 $iy2 $x2 $y2
    rect $d $x1 $y1 $ix1 $y2
    rect $d $ix2 $y1 $x2 $y2
    set in 0.25
    rect $c [expr {$x1+$w+$in}] $y1 [expr {$x2-$w-$in}] $iy1
    rect $c [expr {$x1+$w+$in}] $iy2 [expr {$x2-$w-$in}] $y2
    rect $c $x1 [expr {$y1+$w+$in}] $ix1 [expr {$y2-$w-$in}]
    rect $c $ix2 [expr {$y1+$w+$in}] $x2 [expr {$y2-$w-$in}]
    rect locali $x1 $y1 $x2 $iy1
    rect locali $x1 $iy2 $x2 $y2
    rect locali $x1 $y1 $ix1 $y2
    rect locali $ix2 $y1 $x2 $y2
}

# Instance CELL with its origin at (x,y); orient as getcell (e.g. v, h, 90).
proc mdraw::place {cell inst x y {orient {}}} {
    box_um $x $y $x $y
    if {$orient eq ""} { getcell $cell child 0 0 } else { getcell $cell $orient child 0 0 }
    identify $inst
    select clear
}

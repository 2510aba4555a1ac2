# mcol.tcl -- drawing helpers for the column-periphery layouts (labs 2, 3
# and 4), sourced inside a Magic Tcl session after tools/magic/mdraw.tcl
# (whose rect/crect/pin/mcon/via1/tapring it uses and does not change).
# All coordinates are micrometres, snapped to the 5 nm grid by mdraw.
#
#   mcol::vrow DTYPE x0 yb WS L ?gap?
#       A row of transistors with vertical gates (width along y) sharing one
#       diffusion: contact column, gate, contact column, gate, ... contact.
#       DTYPE p or n (pdiff/pmoslvt or ndiff/nmoslvt).  WS: the width of each
#       device, bottoms aligned at yb.  Device i's diffusion runs from the
#       centre of contact column i to the centre of column i+1, so every gate
#       edge has diffusion along its full width.  Poly covers each gate and
#       extends 0.13 below and above its diffusion (callers extend it).
#       gap: licon to gate edge, one value or one per device (default 0.08).
#       -> dict cx {contact x ...} gx {gate x ...} ytop {y of each device top}
#          cy {{y1 y2} of each contact column's licon strip}
#   mcol::dcol DTYPE x y1 y2      contact column (licon strip + li) at x
#   mcol::strap x y1 y2           mcons along a vertical li strip, met1 over them
#   mcol::hstrap x1 x2 y          mcons along a horizontal li strip, met1 over them
#   mcol::pcon x y                poly contact with a 0.33 poly pad and li
#   mcol::stack x y ?top?         li -> met1 (-> met2 when top is metal2) via stack
#   mcol::tap TYPE x1 y1 x2 y2    tap strip with a contact row (li on top)

namespace eval mcol {
    variable gap 0.08     ;# licon to gate edge
}

proc mcol::types {t} {
    if {$t eq "p"} { return {pdiff pdiffc pmoslvt} }
    return {ndiff ndiffc nmoslvt}
}

proc mcol::dcol {t x y1 y2} {
    lassign [types $t] d c g
    mdraw::rect $c [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2
    mdraw::rect locali [expr {$x-0.085}] [expr {$y1-0.08}] [expr {$x+0.085}] [expr {$y2+0.08}]
}

proc mcol::vrow {t x0 yb ws L {gap ""}} {
    if {$gap eq ""} { set gap $mcol::gap }
    lassign [types $t] d c g
    set n [llength $ws]
    if {[llength $gap] == 1} { set gap [lrepeat $n $gap] }
    set cx [list [expr {$x0 + 0.145}]]
    set gx {}
    for {set i 0} {$i < $n} {incr i} {
        set dd [expr {0.085 + [lindex $gap $i] + $L/2.0}]
        set gi [expr {[lindex $cx end] + $dd}]
        lappend gx $gi
        lappend cx [expr {$gi + $dd}]
    }
    set tops {}
    for {set i 0} {$i < $n} {incr i} {
        set w [lindex $ws $i]
        set xa [expr {$i == 0 ? $x0 : [lindex $cx $i]}]
        set xb [expr {$i == $n-1 ? [lindex $cx end] + 0.145 : [lindex $cx [expr {$i+1}]]}]
        mdraw::rect $d $xa $yb $xb [expr {$yb + $w}]
        set g0 [lindex $gx $i]
        mdraw::rect $g [expr {$g0-$L/2.0}] $yb [expr {$g0+$L/2.0}] [expr {$yb+$w}]
        mdraw::rect poly [expr {$g0-$L/2.0}] [expr {$yb-0.13}] [expr {$g0+$L/2.0}] [expr {$yb+$w+0.13}]
        lappend tops [expr {$yb + $w}]
    }
    set cy {}
    for {set j 0} {$j <= $n} {incr j} {
        set wl [expr {$j > 0 ? [lindex $ws [expr {$j-1}]] : 1e9}]
        set wr [expr {$j < $n ? [lindex $ws $j] : 1e9}]
        set w [expr {min($wl, $wr)}]
        set y1 [expr {$yb + 0.06}]; set y2 [expr {$yb + $w - 0.06}]
        dcol $t [lindex $cx $j] $y1 $y2
        lappend cy [list $y1 $y2]
    }
    return [dict create cx $cx gx $gx ytop $tops cy $cy]
}

# mcons every 0.36 um along a vertical li strip from y1 to y2 (the strip's
# licon span), met1 0.23 wide over them.
proc mcol::strap {x y1 y2} {
    set len [expr {$y2 - $y1}]
    set n [expr {max(1, int(($len - 0.17) / 0.36) + 1)}]
    set span [expr {($n-1)*0.36}]
    set ya [mdraw::s [expr {($y1 + $y2)/2.0 - $span/2.0}]]
    for {set i 0} {$i < $n} {incr i} { mdraw::crect viali $x [expr {$ya + $i*0.36}] 0.085 0.085 }
    mdraw::rect metal1 [expr {$x-0.115}] [expr {$ya-0.145}] [expr {$x+0.115}] [expr {$ya+$span+0.145}]
    return [list [expr {$ya-0.145}] [expr {$ya+$span+0.145}]]
}
proc mcol::hstrap {x1 x2 y} {
    set len [expr {$x2 - $x1}]
    set n [expr {max(1, int(($len - 0.17) / 0.36) + 1)}]
    set span [expr {($n-1)*0.36}]
    set xa [mdraw::s [expr {($x1 + $x2)/2.0 - $span/2.0}]]
    for {set i 0} {$i < $n} {incr i} { mdraw::crect viali [expr {$xa + $i*0.36}] $y 0.085 0.085 }
    mdraw::rect metal1 [expr {$xa-0.145}] [expr {$y-0.115}] [expr {$xa+$span+0.145}] [expr {$y+0.115}]
    return [list [expr {$xa-0.145}] [expr {$xa+$span+0.145}]]
}

proc mcol::pcon {x y} {
    mdraw::crect poly $x $y 0.165 0.165
    mdraw::crect polycont $x $y 0.085 0.085
    mdraw::crect locali $x $y 0.085 0.165
}

# li -> met1 (and met2): mcon with a 0.29 x 0.23 met1 pad; via1 with pads.
proc mcol::stack {x y {top metal1}} {
    mdraw::crect viali $x $y 0.085 0.085
    mdraw::crect locali $x $y 0.085 0.165
    mdraw::crect metal1 $x $y 0.16 0.145
    if {$top eq "metal2"} {
        mdraw::crect via1 $x $y 0.13 0.13
        mdraw::crect metal2 $x $y 0.13 0.16
    }
}

# Tap strip (TYPE n: nsubdiff, p: psubdiff) with a licon row and li on top.
proc mcol::tap {type x1 y1 x2 y2} {
    if {$type eq "n"} { set d nsubdiff; set c nsubdiffcont } else { set d psubdiff; set c psubdiffcont }
    mdraw::rect $d $x1 $y1 $x2 $y2
    set ym [expr {($y1+$y2)/2.0}]
    mdraw::rect $c [expr {$x1+0.12}] [expr {$ym-0.085}] [expr {$x2-0.12}] [expr {$ym+0.085}]
    mdraw::rect locali $x1 [expr {$ym-0.085}] $x2 [expr {$ym+0.085}]
}

# A chain of devices with vertical gates on one diffusion, bottoms aligned
# at yb.  SPEC alternates nodes and gates: node gate node ... node, where a
# node is {c GAP} (contact column, GAP from licon to the next/previous gate
# edge) or {s SPACE} (shared diffusion without contact, SPACE between the
# two gates' poly) and a gate is {W L}.  End nodes must be contacts.
# -> dict cx {x of each node} gx {x of each gate} cy {licon span per node}
proc mcol::chain {t x0 yb spec} {
    lassign [types $t] d c g
    set nodes {}; set gates {}
    foreach {n gt} [concat $spec {{}}] {
        lappend nodes $n
        if {$gt ne ""} { lappend gates $gt }
    }
    set ng [llength $gates]
    # x positions
    set x [expr {$x0 + 0.145}]
    set nx [list $x]; set gx {}
    for {set i 0} {$i < $ng} {incr i} {
        lassign [lindex $gates $i] W L
        lassign [lindex $nodes $i] k a
        lassign [lindex $nodes [expr {$i+1}]] k2 a2
        set left [expr {$k eq "c" ? 0.085 + $a : $a/2.0}]
        set right [expr {$k2 eq "c" ? 0.085 + $a2 : $a2/2.0}]
        set xg [expr {[lindex $nx end] + $left + $L/2.0}]
        lappend gx $xg
        lappend nx [expr {$xg + $L/2.0 + $right}]
    }
    # diffusion per device: from node i to node i+1 (ends +0.145)
    for {set i 0} {$i < $ng} {incr i} {
        lassign [lindex $gates $i] W L
        set xa [expr {$i == 0 ? $x0 : [lindex $nx $i]}]
        set xb [expr {$i == $ng-1 ? [lindex $nx end] + 0.145 : [lindex $nx [expr {$i+1}]]}]
        mdraw::rect $d $xa $yb $xb [expr {$yb + $W}]
        set xg [lindex $gx $i]
        mdraw::rect $g [expr {$xg-$L/2.0}] $yb [expr {$xg+$L/2.0}] [expr {$yb+$W}]
        mdraw::rect poly [expr {$xg-$L/2.0}] [expr {$yb-0.13}] [expr {$xg+$L/2.0}] [expr {$yb+$W+0.13}]
    }
    set cy {}
    for {set j 0} {$j <= $ng} {incr j} {
        lassign [lindex $nodes $j] k a
        if {$k ne "c"} { lappend cy {}; continue }
        set wl [expr {$j > 0 ? [lindex $gates [expr {$j-1}] 0] : 1e9}]
        set wr [expr {$j < $ng ? [lindex $gates $j 0] : 1e9}]
        set w [expr {min($wl, $wr)}]
        set y1 [expr {$yb + 0.06}]; set y2 [expr {$yb + $w - 0.06}]
        dcol $t [lindex $nx $j] $y1 $y2
        lappend cy [list $y1 $y2]
    }
    return [dict create cx $nx gx $gx cy $cy]
}

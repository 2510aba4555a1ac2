# MiCE lab 5 -- generator for the reference 6T bitcell under logic rules.
# Own drawing: every shape below is placed by this script; no kit cell is read.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         bitcell_gen.tcl            (env MICE_OUT: folder for the .mag files, default: here)
#
# Writes bitcell.mag (the cell) and bitcell_tap.mag (the well/substrate tap row
# that goes above and below every block of at most 16 rows).
#
# Topology ("thin cell" with staggered p-diffusions), x across, y up, microns:
#   left half : ndiff_L (VSS | PD_L | Q | PG_L | BL), pdiff_L (VDD | PU_L | Q)
#   right half: the left half rotated 180 degrees about the cell centre.
#   Cross-coupling in li only: Q li runs ndiff_L -> pdiff_L -> poly contact of
#   inverter R (placed above pdiff_L); QB li the same, rotated.
#   WL: PG poly stubs end in poly contacts on the left/right cell edges (shared
#   with the mirrored neighbour column); met1 WL strap joins them (one met1
#   wordline per row, Z-shaped inside the cell).
#   BL, BLB, VDD, VSS: vertical met2.  VSS and the WL contact sit on the
#   column edges; BL/VDD/VSS contacts sit on the row edges and are shared by
#   the two mirrored rows.
# Tiling: column pitch WC, row pitch HC; neighbour columns are mirrored in x,
# neighbour rows mirrored in y.  Shapes that cross the cell boundary are
# symmetric about it, so mirrored neighbours overlap with identical geometry.

set WC 3.98
set HC 1.32

# coordinates are given in microns; Magic refines its internal grid as needed
proc um {v} { return "[format %.3f $v]um" }
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc R {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# paint a rectangle and its 180-degree image about the cell centre
proc R2 {layer x1 y1 x2 y2} {
    global WC HC
    R $layer $x1 $y1 $x2 $y2
    R $layer [expr {$WC-$x2}] [expr {$HC-$y2}] [expr {$WC-$x1}] [expr {$HC-$y1}]
}
proc L {name layer x1 y1 x2 y2 {port ""} {dir inout} {use signal}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1 0 0 0 c $layer
    if {$port ne ""} {
        port make $port
        port use $use
        port class $dir
    }
}

# Magic (8.3.629) scales a property set in a session whose grid was refined
# while drawing; write FIXED_BBOX into the saved file in its own units
# (magscale 1 2: 0.005 um) so that load/save round trips keep it.
proc fix_bbox {file w h} {
    set f [open $file]; set t [read $f]; close $f
    if {![regexp {magscale 1 2} $t]} { error "$file: expected magscale 1 2" }
    regsub {string FIXED_BBOX [-0-9 ]+\n} $t "string FIXED_BBOX 0 0 [iu $w] [iu $h]\n" t
    set f [open $file w]; puts -nonewline $f $t; close $f
}

set out [expr {[info exists env(MICE_OUT)] ? $env(MICE_OUT) : [file dirname [file normalize [info script]]]}]

# ------------------------------------------------------------------ bitcell
proc draw_bitcell {} {
    global WC HC
    # n-diffusion: wide part (PD, W=0.64), narrow part (PG, W=0.42)
    R2 ndiff 0.275 -0.125 0.915 0.545
    R2 ndiff 0.275 0.545 0.695 [expr {$HC+0.125}]
    # p-diffusion (PU, W=0.42), staggered
    R2 pdiff 1.435 -0.125 1.855 0.755
    # poly: inverter L gate (net QB), PD L=0.15 / PU L=0.35, ends in a
    # contact under pdiff_R
    R2 poly 0.145 0.14 1.435 0.29
    R2 poly 1.305 0.14 1.985 0.49
    R2 poly 1.985 0.14 2.50 0.38
    R2 poly 2.17 0.11 2.50 0.38
    # poly: PG stub with the wordline contact pad on the column edge
    R2 poly 0.0 0.77 0.825 0.92
    R2 poly -0.165 0.71 0.165 0.98
    # transistors (lvt): painted over the poly/diff crossings
    R2 nfetlvt 0.275 0.14 0.915 0.29
    R2 nfetlvt 0.275 0.77 0.695 0.92
    R2 pfetlvt 1.435 0.14 1.855 0.49
    # contacts
    R2 ndc 0.40 -0.085 0.57 0.085
    R2 ndc 0.40 0.545 0.57 0.715
    R2 ndc 0.40 [expr {$HC-0.085}] 0.57 [expr {$HC+0.085}]
    R2 pdc 1.56 -0.085 1.73 0.085
    R2 pdc 1.56 0.545 1.73 0.715
    R2 pc 2.25 0.16 2.42 0.33
    R2 pc -0.085 0.76 0.085 0.93
    # local interconnect
    R2 li -0.085 -0.085 0.65 0.085
    R2 li -0.085 0.68 0.085 1.01
    R2 li 0.32 0.545 1.81 0.715
    R2 li 1.56 0.715 1.73 0.99
    R2 li 1.48 0.99 1.81 1.16
    R2 li 0.40 [expr {$HC-0.165}] 0.57 [expr {$HC+0.165}]
    R2 li 1.56 -0.165 1.73 0.165
    # mcon
    R2 mcon -0.085 -0.085 0.085 0.085
    R2 mcon -0.085 0.76 0.085 0.93
    R2 mcon 0.40 [expr {$HC-0.085}] 0.57 [expr {$HC+0.085}]
    R2 mcon 1.56 -0.085 1.73 0.085
    # met1: pads and the Z-shaped wordline strap
    R2 m1 -0.16 -0.13 0.16 0.13
    R2 m1 0.355 [expr {$HC-0.16}] 0.615 [expr {$HC+0.16}]
    R2 m1 1.50 -0.16 2.15 0.16
    R m1 -0.145 0.73 2.105 0.96
    R m1 1.875 0.36 2.105 0.96
    R m1 1.875 0.36 [expr {$WC+0.145}] 0.59
    # via1 (drawn 0.26 square in Magic)
    R2 via -0.13 -0.13 0.13 0.13
    R2 via 0.355 [expr {$HC-0.13}] 0.615 [expr {$HC+0.13}]
    R2 via 1.86 -0.13 2.12 0.13
    # met2: VSS (column edges), BL, BLB, VDD (centre), vertical
    R2 m2 -0.13 -0.16 0.13 [expr {$HC+0.16}]
    R2 m2 0.355 -0.16 0.615 [expr {$HC+0.16}]
    R m2 1.86 -0.16 2.12 [expr {$HC+0.16}]
    # n-well stripe (the tap row ties it)
    R nwell 1.255 -0.305 2.725 [expr {$HC+0.305}]
    # p-well marker on both sides of the stripe (names the substrate node)
    R pwell -0.165 -0.305 1.255 [expr {$HC+0.305}]
    R pwell 2.725 -0.305 [expr {$WC+0.165}] [expr {$HC+0.305}]
    # labels: ports in the order BL BLB WL VDD VSS
    L BL  metal2 0.355 0.5 0.615 0.8 1
    L BLB metal2 [expr {$WC-0.615}] 0.5 [expr {$WC-0.355}] 0.8 2
    L WL  metal1 1.875 0.5 2.105 0.7 3 input
    L VDD metal2 1.86 0.5 2.12 0.8 4 inout power
    L VSS metal2 -0.13 0.5 0.13 0.8 5 inout ground
    # the right-edge VSS line is joined to the left one only through the tap
    # rows of an array (or the neighbour cells); in the lone cell it carries
    # the same port name
    L VSS metal2 [expr {$WC-0.13}] 0.5 [expr {$WC+0.13}] 0.8 5 inout ground
    # bodies: the well and the substrate carry the supply names; in an array
    # the tap rows tie them physically (checked by the array LVS)
    L VDD nwell 1.3 0.9 1.4 1.0 4 inout power
    L VSS pwell 0.0 0.35 0.1 0.45 5 inout ground
    L Q  locali 0.9 0.545 1.1 0.715
    L QB locali [expr {$WC-1.1}] [expr {$HC-0.715}] [expr {$WC-0.9}] [expr {$HC-0.545}]
    # abutment box = the pitch
    property FIXED_BBOX "0 0 [iu $WC] [iu $HC]"
}

# ------------------------------------------------------------------ tap row
# Sits against the y=0 edge of a bitcell row (its top edge at HT touches the
# row; flip it in y for the top of a block).  Per column: a p-tap under each
# n-diffusion, an n-tap in the well stripe; met1 rails across the row: VSS
# (tied to both VSS met2 lines) and VDD (tied to the VDD met2 line).
# BL/BLB/VDD/VSS met2 run through to the bottom edge.
set HT 1.08
proc draw_tap {} {
    global WC HT
    set yc 0.56
    set c1 [expr {$yc-0.085}]; set c2 [expr {$yc+0.085}]
    # p-taps (left under ndiff_L, right under ndiff_R) and the n-tap
    R psubdiff 0.275 [expr {$yc-0.125}] 0.915 [expr {$yc+0.125}]
    R psubdiff [expr {$WC-0.915}] [expr {$yc-0.125}] [expr {$WC-0.275}] [expr {$yc+0.125}]
    R nsubdiff 1.435 [expr {$yc-0.125}] 2.545 [expr {$yc+0.125}]
    R psc 0.40 $c1 0.57 $c2
    R psc [expr {$WC-0.57}] $c1 [expr {$WC-0.40}] $c2
    R nsc 1.56 $c1 1.73 $c2
    R nsc 2.25 $c1 2.42 $c2
    # li: p-taps to the column-edge contacts; n-tap up to the cell's VDD li
    R li -0.085 $c1 0.65 $c2
    R li [expr {$WC-0.65}] $c1 [expr {$WC+0.085}] $c2
    R li 1.56 [expr {$c1-0.08}] 1.73 $HT
    R li 2.25 [expr {$c1-0.08}] 2.42 [expr {$c2+0.08}]
    R li 1.56 [expr {$c1-0.08}] 2.42 [expr {$c1+0.09}]
    R mcon -0.085 $c1 0.085 $c2
    R mcon [expr {$WC-0.085}] $c1 [expr {$WC+0.085}] $c2
    # met1 rails
    R m1 -0.16 [expr {$yc-0.13}] [expr {$WC+0.16}] [expr {$yc+0.13}]
    R m1 -0.16 0.03 [expr {$WC+0.16}] 0.29
    R via -0.13 [expr {$yc-0.13}] 0.13 [expr {$yc+0.13}]
    R via [expr {$WC-0.13}] [expr {$yc-0.13}] [expr {$WC+0.13}] [expr {$yc+0.13}]
    R via 1.86 0.03 2.12 0.29
    # met2 through-lines
    R m2 -0.13 0.0 0.13 $HT
    R m2 0.355 0.0 0.615 $HT
    R m2 1.86 0.0 2.12 $HT
    R m2 [expr {$WC-0.615}] 0.0 [expr {$WC-0.355}] $HT
    R m2 [expr {$WC-0.13}] 0.0 [expr {$WC+0.13}] $HT
    # wells
    R nwell 1.255 [expr {$yc-0.305}] 2.725 $HT
    R pwell -0.165 0.0 1.255 $HT
    R pwell 2.725 0.0 [expr {$WC+0.165}] $HT
    L BL  metal2 0.355 0.3 0.615 0.5 1
    L BLB metal2 [expr {$WC-0.615}] 0.3 [expr {$WC-0.355}] 0.5 2
    L VDD metal1 2.4 0.05 2.6 0.2 3 inout power
    L VSS metal1 2.4 [expr {$yc-0.1}] 2.6 [expr {$yc+0.1}] 4 inout ground
    property FIXED_BBOX "0 0 [iu $WC] [iu $HT]"
}

# start from an empty cell: never load an old copy
file delete -force $out/bitcell.mag
cd $out
load bitcell -silent
draw_bitcell
save $out/bitcell.mag
fix_bbox $out/bitcell.mag $WC $HC
puts "MICE_GEN wrote $out/bitcell.mag  pitch ${WC} x ${HC} um"
file delete -force $out/bitcell_tap.mag
load bitcell_tap -silent
draw_tap
save $out/bitcell_tap.mag
fix_bbox $out/bitcell_tap.mag $WC $HT
puts "MICE_GEN wrote $out/bitcell_tap.mag  ${WC} x ${HT} um"
quit -noprompt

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
    L Q  locali 0.9 0.545 1.1 0.715
    L QB locali [expr {$WC-1.1}] [expr {$HC-0.715}] [expr {$WC-0.9}] [expr {$HC-0.545}]
    # abutment box = the pitch
    # (FIXED_BBOX is in internal units: 0.005 um after the grid refinement)
    property FIXED_BBOX "0 0 [iu $WC] [iu $HC]"
}

# start from an empty cell: never load an old copy
file delete -force $out/bitcell.mag
cd $out
load bitcell -silent
draw_bitcell
save $out/bitcell.mag
puts "MICE_GEN wrote $out/bitcell.mag  pitch ${WC} x ${HC} um"
quit -noprompt

# gen_layout.tcl -- draws the lab 8 reference layout (ret_array) in Magic.
#
#   cd labs/lab8_retention/reference/layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gen_layout.tcl
#
# MICE_LAYOUT_OUT: folder for the .mag files (default: this folder).  The
# committed .mag files are this script's output; the floorplan and the
# checks are in ../../hand-analysis.md, section 10.
#
# The folder is a self-contained submission: this script COPIES the course
# bitcell (labs/lab5_slice/reference/bitcell.mag) and lab 5's array tap row
# (labs/lab5_slice/reference/layout/array_tap.mag, the course tap row with
# its implants kept 0.385 um apart for KLayout) into it, then draws
# ret_array itself:
#
#   the array   2 rows x 4 columns of the bitcell at its pitch (3.98 x 1.32
#               um), a tap row below and a mirrored one above; odd columns
#               mirrored in x, row 1 mirrored in y (labs/lab5_slice/
#               reference/PITCH.md).  metal2 BL, BLB (ports, out at the
#               bottom edge), VVDD (x = 1.99 in a column) and VSS (column
#               edges); metal1 wordlines, out at the left edge
#   the rings   a p+ ring (VSS) around the array and an n-well with an n+
#               ring (VVDD, the array's supply) around that, as lab 5's slice
#   straps      metal3 VSS and VVDD straps above the array
#   header      MP_HDR, pfet_01v8 (standard Vt), two fingers, in its own
#               n-well inside an n+ ring on VDD; source VDD, drain VVDD
#   switch      MP_RET, pfet_01v8_lvt (L 0.35), two fingers, in its own
#               n-well inside an n+ ring on VVDD; drain VVDD, sources VRET
#
# Coordinates: micrometres, origin at the array's lower-left corner (column
# 0's left edge, the bottom tap row's outer edge); every value a multiple of
# 5 nm (tools/magic/mdraw.tcl snaps).

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. .. ..]]
source [file join $root tools magic mdraw.tcl]
source [file join $root tools magic mcol.tcl]
namespace import mdraw::rect mdraw::crect

set out [expr {[info exists env(MICE_LAYOUT_OUT)] ? [file normalize $env(MICE_LAYOUT_OUT)] : $here}]
file mkdir $out
cd $out
path search .
foreach f [glob -nocomplain -directory $out *.mag] { file delete $f }
set lab5 [file join $root labs lab5_slice reference]
file copy [file join $lab5 bitcell.mag] [file join $out bitcell.mag]
file copy [file join $lab5 layout array_tap.mag] [file join $out array_tap.mag]

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc iu {v} { expr {int(round($v * 200.0))} }   ;# um -> file units (magscale 1 2)
proc R {layer x1 y1 x2 y2} { mdraw::rect $layer $x1 $y1 $x2 $y2 }
proc V1 {x y {d1 h} {d2 v}} { mdraw::via1 $x $y $d1 $d2 }
# two via2 0.5 apart on one metal2 pad (metal3 above), centred at (x, y)
proc V2P {x y} {
    foreach d {-0.25 0.25} { crect via2 $x [expr {$y+$d}] 0.14 0.14; crect metal3 $x [expr {$y+$d}] 0.165 0.165 }
    crect metal2 $x $y 0.14 0.435
}
# li -> metal1 -> metal2 on a tap's li
proc STK {x y} {
    crect viali $x $y 0.085 0.085
    crect metal1 $x $y 0.145 0.13
    V1 $x $y h v
}
proc PIN {name layer x1 y1 x2 y2} { mdraw::pin $name $layer $x1 $y1 $x2 $y2 }

# ---- sizes, from ../draw.tcl (the layout follows the schematic)
proc drawn {name} {
    if {![regexp "\nset $name +(\[0-9.\]+)" [slurp [file join $::here .. draw.tcl]] -> v]} { error "draw.tcl sets no $name" }
    return $v
}
foreach v {HDR_W HDR_NF RSW_W RSW_NF ROWS COLS} { set $v [drawn $v] }

set CW 3.98; set HC 1.32; set HT 1.08            ;# PITCH.md
set XA [expr {$COLS * $CW}]
set T [expr {2 * $HT + $ROWS * $HC}]
set xBL 0.485; set xBLB 3.495; set xVDD 1.99       ;# column-local, unmirrored

# metal2 line x of column c (odd columns are mirrored)
proc colx {c xl} {
    global CW
    expr {$c % 2 ? ($c + 1) * $CW - $xl : $c * $CW + $xl}
}
# wordline y of row r at the array's left edge (column 0 unmirrored)
proc wl_y {r} {
    global HT HC
    expr {$HT + $r * $HC + ($r % 2 ? $HC - 0.845 : 0.845)}
}

# ================================================================ array
# The top cell starts as text: the bitcells and tap rows as uses, each
# child's box (0,0)-(w,h) placed at (x,y), mirrored in x (fx) / y (fy).
set uses {}
for {set c 0} {$c < $COLS} {incr c} {
    set x [expr {$c * $CW}]
    set fx [expr {$c % 2}]
    lappend uses [list array_tap tb$c $x 0 $fx 0 $CW $HT]
    for {set r 0} {$r < $ROWS} {incr r} {
        lappend uses [list bitcell x${r}_$c $x [expr {$HT + $r * $HC}] $fx [expr {$r % 2}] $CW $HC]
    }
    lappend uses [list array_tap tt$c $x [expr {$HT + $ROWS * $HC}] $fx 1 $CW $HT]
}
set t "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
foreach u $uses {
    lassign $u cell id x y fx fy w h
    set a [expr {$fx ? -1 : 1}]; set e [expr {$fy ? -1 : 1}]
    set cx [expr {$fx ? $x + $w : $x}]; set cy [expr {$fy ? $y + $h : $y}]
    append t "use $cell $id\ntimestamp 0\ntransform $a 0 [iu $cx] 0 $e [iu $cy]\nbox 0 0 [iu $w] [iu $h]\n"
}
append t "<< end >>\n"
spit [file join $out ret_array.mag] $t
load ret_array

set vss_x {}; set vdd_x {}
for {set c 0} {$c <= $COLS} {incr c} { lappend vss_x [expr {$c * $CW}] }
for {set c 0} {$c < $COLS} {incr c} { lappend vdd_x [colx $c $xVDD] }

# ---- rings (lab 5's slice, same distances): p+ (VSS) 0.38..0.55 outside
# the array; an n-well ring 0.84 wide (inner edge 0.68 left/right, 1.02
# bottom/top: 1.27 from the tap rows' n-wells) with its n+ tap centred
mdraw::tapring p -0.55 -0.55 [expr {$XA+0.55}] [expr {$T+0.55}]
set nx1 -1.52; set nx2 [expr {$XA+1.52}]
set ny1 -1.86; set ny2 [expr {$T+1.86}]
R nwell $nx1 $ny1 [expr {$nx1+0.84}] $ny2
R nwell [expr {$nx2-0.84}] $ny1 $nx2 $ny2
R nwell $nx1 $ny1 $nx2 [expr {$ny1+0.84}]
R nwell $nx1 [expr {$ny2-0.84}] $nx2 $ny2
mdraw::tapring n [expr {$nx1+0.335}] [expr {$ny1+0.335}] [expr {$nx2-0.335}] [expr {$ny2-0.335}]
# ring ties: every VSS line where it crosses the p+ ring, every VVDD line
# where it crosses the n+ ring, bottom and top
set yp1 -0.465; set yp2 [expr {$T+0.465}]
set yn1 [expr {$ny1+0.42}]; set yn2 [expr {$ny2-0.42}]
foreach x $vss_x { foreach y [list $yp1 $yp2] { STK $x $y } }
foreach x $vdd_x { foreach y [list $yn1 $yn2] { STK $x $y } }

# ---- bottom: VSS and VVDD lines down to their ring ties, BL/BLB down to
# the bottom edge (ports)
set ybot [expr {$ny1 - 0.3}]
foreach x $vss_x { R metal2 [expr {$x-0.13}] [expr {$yp1-0.16}] [expr {$x+0.13}] 0.1 }
foreach x $vdd_x { R metal2 [expr {$x-0.13}] [expr {$yn1-0.16}] [expr {$x+0.13}] 0.1 }
for {set c 0} {$c < $COLS} {incr c} {
    foreach n [list BL$c BLB$c] xl [list $xBL $xBLB] {
        set x [colx $c $xl]
        R metal2 [expr {$x-0.13}] $ybot [expr {$x+0.13}] 0.1
        PIN $n metal2 [expr {$x-0.13}] $ybot [expr {$x+0.13}] [expr {$ybot+0.3}]
    }
}

# ---- wordlines: metal1 from the array's left edge out past the rings
set xw [expr {$nx1 - 0.3}]
for {set r 0} {$r < $ROWS} {incr r} {
    set y [wl_y $r]
    R metal1 $xw [expr {$y-0.115}] 0.05 [expr {$y+0.115}]
    PIN WL$r metal1 $xw [expr {$y-0.115}] [expr {$xw+0.3}] [expr {$y+0.115}]
}

# ---- top straps (metal3): VSS, then VVDD; the array's lines up to them
set ys1 [expr {$T+2.2}]; set ys2 [expr {$T+3.2}]
set yv1 [expr {$T+3.5}]; set yv2 [expr {$T+4.5}]
set sx1 $nx1; set sx2 $nx2
R metal3 $sx1 $ys1 $sx2 $ys2
R metal3 $sx1 $yv1 $sx2 $yv2
foreach x $vss_x {
    R metal2 [expr {$x-0.13}] [expr {$T-0.1}] [expr {$x+0.13}] $ys2
    V2P $x [expr {($ys1+$ys2)/2}]
}
foreach x $vdd_x {
    R metal2 [expr {$x-0.13}] [expr {$T-0.1}] [expr {$x+0.13}] $yv2
    V2P $x [expr {($yv1+$yv2)/2}]
}
PIN VSS metal3 $sx1 $ys1 [expr {$sx1+1.0}] $ys2
# the array's supply, an internal net, named in the top cell
mdraw::box_um [expr {$sx2-1.0}] $yv1 $sx2 $yv2
label VVDD c metal3

# ================================================================ devices
# A device of NF vertical-gate fingers of width WF on one diffusion,
# bottom at yb, from x0: mcol::vrow (lvt gates); STD repaints the gates as
# the standard-Vt layer (the header).  Contact columns alternate
# source / drain / source ...  Returns mcol::vrow's dict plus top.
proc device {t x0 yb wf L nf {std 0}} {
    set d [mcol::vrow $t $x0 $yb [lrepeat $nf $wf] $L]
    if {$std} {
        foreach g [dict get $d gx] { R pmos [expr {$g-$L/2}] $yb [expr {$g+$L/2}] [expr {$yb+$wf}] }
    }
    dict set d top [expr {$yb + $wf}]
    return $d
}
# The gates' poly up to a bar 0.3 above the diffusion, a contact on the
# bar over the middle contact column, stacked to metal2.  Returns its y.
proc gate_bar {d L} {
    set gx [dict get $d gx]
    set yc [expr {[dict get $d top] + 0.3 + 0.165}]
    foreach g $gx { R poly [expr {$g-$L/2}] [dict get $d top] [expr {$g+$L/2}] [expr {$yc+0.165}] }
    R poly [expr {[lindex $gx 0]-$L/2}] [expr {$yc-0.165}] [expr {[lindex $gx end]+$L/2}] [expr {$yc+0.165}]
    set x [expr {([lindex $gx 0] + [lindex $gx end]) / 2.0}]
    mcol::pcon $x $yc
    crect viali $x $yc 0.085 0.085
    crect metal1 $x $yc 0.145 0.13
    V1 $x $yc h v
    return [list $x $yc]
}

set yd [expr {$yv2 + 1.6}]     ;# the devices' diffusion bottom

# A pfet of NF fingers of width WF from x0 (standard Vt when STD), its gate
# bar, an n+ ring 0.27 um around it and its own n-well.  Returns the device
# dict plus gate {x y} and the ring's outer edges r1x r1y r2x r2y.
proc ringed_pfet {x0 wf L nf std} {
    global yd
    set d [device p $x0 $yd $wf $L $nf $std]
    dict set d gate [gate_bar $d $L]
    dict set d r1x [expr {$x0 - 0.27 - 0.17}]
    dict set d r2x [expr {[lindex [dict get $d cx] end] + 0.145 + 0.27 + 0.17}]
    dict set d r1y [expr {$yd - 0.27 - 0.17}]
    dict set d r2y [expr {[lindex [dict get $d gate] 1] + 0.165 + 0.17 + 0.17}]
    dict with d {
        mdraw::tapring n $r1x $r1y $r2x $r2y
        R nwell [expr {$r1x-0.18}] [expr {$r1y-0.18}] [expr {$r2x+0.18}] [expr {$r2y+0.18}]
    }
    return $d
}
# Contact column J of device D strapped in metal1; a drain (odd J) also
# takes a via1 and a metal2 drop onto the VVDD strap.  Returns {x c1 c2}.
proc column {d j} {
    global yv1 yv2
    set x [lindex [dict get $d cx] $j]
    lassign [lindex [dict get $d cy] $j] c1 c2
    mcol::strap $x $c1 $c2
    if {$j % 2} {
        V1 $x [expr {($c1+$c2)/2}] v v
        R metal2 [expr {$x-0.13}] [expr {($yv1+$yv2)/2 - 0.435}] [expr {$x+0.13}] [expr {($c1+$c2)/2}]
        V2P $x [expr {($yv1+$yv2)/2}]
    }
    list $x $c1 $c2
}

# ---- MP_HDR: pfet_01v8, drain (middle column) to VVDD, sources to VDD; its
# n+ ring (and n-well) on VDD
set hx0 1.5
set h [ringed_pfet $hx0 [expr {double($HDR_W) / $HDR_NF}] 0.15 $HDR_NF 1]
set hcx [dict get $h cx]; set gh [dict get $h gate]
set hr1x [dict get $h r1x]; set hr2x [dict get $h r2x]; set hr1y [dict get $h r1y]; set hr2y [dict get $h r2y]
# sources: strapped in metal1 down to the ring's bottom side, a metal1 rail
# there (mcons to the ring's li) joins them: VDD
set yhb [expr {$hr1y + 0.085}]
for {set j 0} {$j < [llength $hcx]} {incr j} {
    lassign [column $h $j] x c1 c2
    if {$j % 2} continue
    R locali [expr {$x-0.085}] $hr1y [expr {$x+0.085}] [expr {$yd+0.1}]
    R metal1 [expr {$x-0.115}] [expr {$yhb-0.115}] [expr {$x+0.115}] [expr {$c1+0.2}]
}
mcol::hstrap [expr {$hr1x+0.3}] [expr {$hr2x-0.3}] $yhb
R metal1 [expr {$hr1x}] [expr {$yhb-0.115}] [expr {$hr2x}] [expr {$yhb+0.115}]

# ---- MP_RET: pfet_01v8_lvt (L 0.35), drain (middle column) to VVDD,
# sources to VRET; its own n-well and n+ ring on VVDD, 1.27 um clear of the
# header's well (VDD)
set sx0 [expr {$hr2x + 0.18 + 1.27 + 0.62 + 0.1}]
set s [ringed_pfet $sx0 [expr {double($RSW_W) / $RSW_NF}] 0.35 $RSW_NF 0]
set scx [dict get $s cx]; set gs [dict get $s gate]
set sr1y [dict get $s r1y]; set sr2y [dict get $s r2y]
# sources (even columns): straps up to a metal1 rail above the ring: VRET;
# the drain ties the ring (a via stack on its bottom side) on its way down
set yvr [expr {$sr2y + 0.5}]
for {set j 0} {$j < [llength $scx]} {incr j} {
    lassign [column $s $j] x c1 c2
    if {$j % 2} {
        STK $x [expr {$sr1y + 0.085}]
    } else {
        R metal1 [expr {$x-0.115}] [expr {$c2-0.2}] [expr {$x+0.115}] [expr {$yvr+0.115}]
    }
}
R metal1 [expr {[lindex $scx 0]-0.115}] [expr {$yvr-0.115}] [expr {[lindex $scx end]+0.115}] [expr {$yvr+0.115}]

# ---- ports at the top edge
set ytop [expr {max($hr2y, $sr2y) + 1.3}]
# VDD: the header's source rail, out to the left and up
set xvd [expr {$hr1x - 0.6}]
R metal1 [expr {$xvd-0.115}] [expr {$yhb-0.115}] $hr1x [expr {$yhb+0.115}]
V1 $xvd $yhb h v
R metal2 [expr {$xvd-0.13}] $yhb [expr {$xvd+0.13}] $ytop
PIN VDD metal2 [expr {$xvd-0.13}] [expr {$ytop-0.3}] [expr {$xvd+0.13}] $ytop
# SLEEP, RETB: the gate stacks' metal2 up
foreach n {SLEEP RETB} g [list $gh $gs] {
    lassign $g x y
    R metal2 [expr {$x-0.13}] $y [expr {$x+0.13}] $ytop
    PIN $n metal2 [expr {$x-0.13}] [expr {$ytop-0.3}] [expr {$x+0.13}] $ytop
}
# VRET: the source rail's right end, via1, metal2 up
set xvr [expr {[lindex $scx end] + 0.6}]
R metal1 [lindex $scx end] [expr {$yvr-0.115}] [expr {$xvr+0.16}] [expr {$yvr+0.115}]
V1 $xvr $yvr h v
R metal2 [expr {$xvr-0.13}] $yvr [expr {$xvr+0.13}] $ytop
PIN VRET metal2 [expr {$xvr-0.13}] [expr {$ytop-0.3}] [expr {$xvr+0.13}] $ytop

save ret_array
select top cell
set b [box values]
set sc [cif scale out]
puts "ret_array: [format %.3f [expr {([lindex $b 2]-[lindex $b 0])*$sc}]] x [format %.3f [expr {([lindex $b 3]-[lindex $b 1])*$sc}]] um"
quit -noprompt

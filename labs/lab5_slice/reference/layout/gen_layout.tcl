# gen_layout.tcl -- draws the lab 5 reference layout (slice16x16) in Magic.
#
#   cd labs/lab5_slice/reference/layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gen_layout.tcl
#
# MICE_LAYOUT_OUT: folder for the .mag files (default: this folder).  The
# committed .mag files are this script's output; the floorplan, sizes and
# measured checks are in ../../layout-notes.md.
#
# The folder is a self-contained submission: this script COPIES the lab 1-4
# reference layouts (decoder4to16 with predec2to4 and row_driver; precharge;
# write_driver; colmux4) and the course bitcell (../bitcell.mag,
# ../bitcell_tap.mag) into it, then draws the cells of its own:
#
#   ctrl_buf      the group's PCHB buffer (two lvt inverters, sizes of draw.tcl)
#   sleep_header  pfet_01v8 (standard Vt) W = 120 um as 60 fingers of 2 um,
#                 in its own n-well and n+ guard ring (VDD)
#   bitcol16      one array column: tap row, 16 bitcells (odd rows mirrored
#                 in y), mirrored tap row
#   colgroup4     one bit of the word: 4 bitcol16 (odd columns mirrored in
#                 x), 4 precharge (flipped in y), colmux4, a routing channel,
#                 and the data-line precharge, write driver and ctrl_buf;
#                 plus the 3 um gap to its right (wordline and tap-rail
#                 bridges, the SN/SNB/pchb_l risers, a VVDD trunk)
#   slice16x16    the decoder left of the array, four colgroup4, the p+ and
#                 n+ guard rings around the whole array, the power straps,
#                 the header on top, ports.
#
# Coordinates: micrometres; the origin of colgroup4 and of slice16x16 is the
# lower-left corner of the array (column 0's left edge, the bottom tap row's
# outer edge).  Every coordinate is a multiple of 5 nm.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. .. ..]]
source [file join $root tools magic mdraw.tcl]
source [file join $root tools magic mcol.tcl]
namespace import mdraw::rect mdraw::crect

set out [expr {[info exists env(MICE_LAYOUT_OUT)] ? [file normalize $env(MICE_LAYOUT_OUT)] : $here}]
file mkdir $out
cd $out
# only this folder: the kit's libraries hold cells of the same names
# (sky130_sram_macros has a write_driver and a precharge)
path search .

# ---------------------------------------------------------------- copies
# Each lab's top cell and every cell it uses (its `use` lines, recursively),
# from the lab's reference layout folder.  MICE_LAB1_LAYOUT may name another
# folder for the decoder (to try a lab 1 layout that is not committed yet).
set copies {
    lab1_decoder      decoder4to16
    lab2_precharge    precharge
    lab3_write_driver write_driver
    lab4_column_mux   colmux4
}
set own {ctrl_buf sleep_header array_tap bitcol16 colgroup4 slice16x16}
# the folder holds only this script's output: start from an empty one
foreach f [glob -nocomplain -directory $out *.mag] { file delete $f }
proc copy_closure {src cell {from ""}} {
    global out own
    if {$cell in $own || $cell eq "bitcell"} { error "cell name collision: $src/$cell.mag is also a lab 5 cell" }
    set dst [file join $out $cell.mag]
    if {[file exists $dst]} {
        if {[info exists ::copied_from($cell)] && $::copied_from($cell) ne $src} {
            error "cell name collision: $cell is in $::copied_from($cell) and $src"
        }
        return
    }
    set f [file join $src $cell.mag]
    if {![file exists $f]} { error "copy: $f does not exist (used by $from)" }
    file copy $f $dst
    set ::copied_from($cell) $src
    set h [open $f]; set t [read $h]; close $h
    foreach {- c} [regexp -all -inline -line {^use (\S+)} $t] { copy_closure $src $c $cell }
}
foreach {lab cell} $copies {
    set src [file join $root labs $lab reference layout]
    if {$lab eq "lab1_decoder" && [info exists env(MICE_LAB1_LAYOUT)]} { set src [file normalize $env(MICE_LAB1_LAYOUT)] }
    copy_closure $src $cell
}
file copy -force [file join $here .. bitcell.mag] [file join $out bitcell.mag]

# ---------------------------------------------------------------- helpers
proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc fmt {v} { format %.3f $v }
proc s {v} { mdraw::s $v }
proc iu {v} { expr {int(round($v * 200.0))} }   ;# um -> file units (magscale 1 2)

# Port labels (name -> {layer x1 y1 x2 y2} um) of a copied .mag file.
proc mag_ports {cell} {
    set t [slurp [file join $::out $cell.mag]]
    if {![regexp {magscale 1 2} $t]} { error "$cell.mag: expected magscale 1 2" }
    set d {}
    foreach line [split $t \n] {
        if {[regexp {^[rf]label (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> l x1 y1 x2 y2 n]} {
            dict lappend d $n [list $l [expr {$x1*0.005}] [expr {$y1*0.005}] [expr {$x2*0.005}] [expr {$y2*0.005}]]
        }
    }
    return $d
}

# A hierarchical cell written as text: USES is a list of
# {cell id x y fx fy w h}: the child's box (0,0)-(w,h) lands at (x,y),
# mirrored in x (fx) and/or y (fy) inside that box.
proc write_uses {name uses} {
    set t "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    foreach u $uses {
        lassign $u cell id x y fx fy w h
        set a [expr {$fx ? -1 : 1}]; set e [expr {$fy ? -1 : 1}]
        set c [expr {$fx ? $x + $w : $x}]; set f [expr {$fy ? $y + $h : $y}]
        append t "use $cell $id\ntimestamp 0\ntransform $a 0 [iu $c] 0 $e [iu $f]\nbox 0 0 [iu $w] [iu $h]\n"
    }
    append t "<< end >>\n"
    spit [file join $::out $name.mag] $t
}

proc R {layer x1 y1 x2 y2} { mdraw::rect $layer $x1 $y1 $x2 $y2 }
# via1 with pads (metal1 0.32 wide in x when d1 = h, metal2 0.32 tall when d2 = v)
proc V1 {x y {d1 h} {d2 v}} { mdraw::via1 $x $y $d1 $d2 }
# via2 (drawn 0.28; metal2 0.28 x 0.37, metal3 0.33 x 0.33)
proc V2 {x y} {
    crect via2 $x $y 0.14 0.14
    crect metal2 $x $y 0.14 0.185
    crect metal3 $x $y 0.165 0.165
}
# two via2 0.5 apart, centred at (x, y), on one metal2 pad
proc V2P {x y} {
    foreach d {-0.25 0.25} { crect via2 $x [expr {$y+$d}] 0.14 0.14; crect metal3 $x [expr {$y+$d}] 0.165 0.165 }
    crect metal2 $x $y 0.14 0.435
}
# li -> metal1 -> metal2 stack on a tap or a contact's li
proc STK {x y} {
    crect viali $x $y 0.085 0.085
    crect metal1 $x $y 0.145 0.13
    V1 $x $y h v
}
# a port label on a rectangle already drawn (or drawn here)
proc PIN {name layer x1 y1 x2 y2} { mdraw::pin $name $layer $x1 $y1 $x2 $y2 }

# ---------------------------------------------------------------- sizes
proc drawn {name {default ""}} {
    set t [slurp [file join $::here .. draw.tcl]]
    if {[regexp "\nset $name +(\[0-9.\]+)" $t -> v]} { return $v }
    if {$default ne ""} { return $default }
    error "draw.tcl sets no $name"
}
set HDR_W [drawn HDR_W]
set HDR_NF [drawn HDR_NF]

set CW 3.98           ;# column pitch (PITCH.md)
set HC 1.32           ;# row pitch
set HT 1.08           ;# tap row
set NR 16
set T [expr {2*$HT + $NR*$HC}]      ;# array height, 23.28
set GW [expr {4*$CW}]               ;# group width, 15.92
set WG 3.0                          ;# gap right of each group
set PW [expr {$GW + $WG}]           ;# group pitch, 18.92
set XA [expr {4*$PW}]               ;# array block width (inside the rings)

# column-local x of the vertical metal2 lines (unmirrored column)
set xBL 0.485; set xBLB 3.495; set xVDD 1.99

# wordline y of row r at a column edge where the unmirrored cell's left
# edge lies (PITCH.md)
proc wl_y {r} {
    global HT HC
    expr {$HT + $r*$HC + ($r % 2 ? $HC - 0.845 : 0.845)}
}

# ---- vertical plan of a group (y of the array bottom = 0)
set yPt -2.3                                ;# precharge row top (ring band above)
set Hpch [expr {[lindex [dict get [mag_ports precharge] BL] 0 4]}]     ;# 6.72
set Hwd  [expr {[lindex [dict get [mag_ports write_driver] BL] 0 4]}]  ;# 9.94
set Hmux [expr {[lindex [dict get [mag_ports colmux4] BL0] 0 4]}]      ;# 10.85
set yP [expr {$yPt - $Hpch}]                ;# precharge row bottom = mux top
set yM [expr {$yP - $Hmux}]                 ;# mux bottom
# routing channel below the mux: line k at yM - 0.55 - 0.5 k.  pchb_l (the
# group's precharge line) on top, the eight column selects across the
# slice, then the group's data lines SN and SNB, 0.75 um apart (the
# selects do not move during a read; SN and SNB keep away from pchb_l and
# from each other)
set chk {pchb_l 0 SEL0 1 SELB0 2 SEL1 3 SELB1 4 SEL2 5 SELB2 6 SEL3 7 SELB3 8 SN 9 SNB 10.5}
proc ych {name} { expr {$::yM - 0.55 - 0.5*[dict get $::chk $name]} }
set yLt [expr {$yM - 6.3}]                  ;# lower row top

# ---- lower row x (group-local)
set xCB 0.0                                 ;# ctrl_buf
set xWD 5.97                                ;# write_driver
set xPD 11.94                               ;# data-line precharge
set xD  5.1                                 ;# D port line (metal2)
set xSNp 10.45; set xSNBp 11.35             ;# SN / SNB port lines (metal2)
# gap x (group-local): risers and the VVDD trunk
set xRS [expr {$GW + 0.45}]                 ;# SN riser
set xRP [expr {$GW + 0.95}]                 ;# pchb_l riser (between SN and SNB)
set xRB [expr {$GW + 1.45}]                 ;# SNB riser
set xTV1 [expr {$GW + 2.0}]; set xTV2 [expr {$GW + 2.5}]   ;# VVDD trunk

# ================================================================ ctrl_buf
# Two lvt inverters, A -> m -> Y, every gate horizontal (finger width along
# x), so that each source/drain is a contact row with a metal1 strap:
#   p+ ring (VSS):  MN1 [VSS | A | m]            (W 1.5, 1 finger)
#                   MN2 [VSS | m | Y | m | VSS]  (W 2 each, 2 fingers)
#   n+ ring (VDD):  MP1 [m | A | VDD | A | m]    (W 2 each, 2 fingers)
#                   MP2 [VDD | m | Y | ... | VDD] (W 3 each, 4 fingers)
# A-gated fingers join on a poly riser at the right (x = 3.15), m-gated at
# the left (x = 0.45); each riser's poly contact is stacked to metal2.
# metal2 lines: VSS at 0 and WC (cell edges), A 3.15 (bottom to MP1), m 0.45,
# VDD 1.2 (full height), Y 2.2 (MN2 to the top).
proc ctrl_sizes {} {
    # read the sizes from draw.tcl's ctrl_buf lines:
    #   [xdraw::mos KIND NAME x y d g s b W L ?nf?]
    set d {}
    foreach line [split [slurp [file join $::here .. draw.tcl]] \n] {
        if {![regexp {\[(xdraw::mos [^\]]*)\]} $line -> call]} continue
        set name [lindex $call 2]
        if {$name ni {MP1 MN1 MP2 MN2}} continue
        lassign [lrange $call 9 11] w l nf
        if {$nf eq ""} { set nf 1 }
        dict set d $name [list $w $l $nf]
    }
    foreach n {MP1 MN1 MP2 MN2} { if {![dict exists $d $n]} { error "draw.tcl: no ctrl_buf device $n" } }
    return $d
}

# one device with horizontal gates: diffusion from xa (finger width W along
# x), bottom at yb, NF fingers.  Rows (contacts) and gates bottom to top.
# LVT: nmoslvt/pmoslvt, else nmos/pmos.  -> dict rows {y..} gates {y..} top y
proc hdev {t xa yb W L nf {dev ""}} {
    lassign [mcol::types $t] d c g
    if {$dev ne ""} { set g $dev }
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
    }
    foreach y $rows {
        R $c [expr {$xa+0.06}] [expr {$y-0.085}] [expr {$xa+$W-0.06}] [expr {$y+0.085}]
        R locali [expr {$xa-0.02}] [expr {$y-0.085}] [expr {$xa+$W+0.02}] [expr {$y+0.085}]
    }
    return [dict create rows $rows gates $gates top $yt]
}
# metal1 strap over a contact row from x1 to x2 (mcons every 0.36 um inside
# the li from m1 to m2)
proc rowstrap {y x1 x2 m1 m2} {
    R metal1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}]
    set a [expr {max($x1, $m1) + 0.145}]; set b [expr {min($x2, $m2) - 0.145}]
    set n [expr {max(1, int(($b - $a) / 0.36) + 1)}]
    set span [expr {($n-1)*0.36}]
    set x0 [s [expr {($a + $b)/2.0 - $span/2.0}]]
    for {set i 0} {$i < $n} {incr i} { crect viali [expr {$x0 + $i*0.36}] $y 0.085 0.085 }
}
# gate riser: the fingers' poly (from the diffusion's far side) run to a
# vertical poly bar at xr; a poly contact at (xr, yc) stacked to metal2
proc riser {xa W L gates xr yc} {
    set side [expr {$xr > $xa ? 1 : -1}]
    foreach yg $gates {
        if {$side > 0} {
            R poly [expr {$xa-0.13}] [expr {$yg-$L/2}] [expr {$xr+0.075}] [expr {$yg+$L/2}]
        } else {
            R poly [expr {$xr-0.075}] [expr {$yg-$L/2}] [expr {$xa+$W+0.13}] [expr {$yg+$L/2}]
        }
    }
    R poly [expr {$xr-0.075}] [expr {[lindex $gates 0]-$L/2}] [expr {$xr+0.075}] [expr {[lindex $gates end]+$L/2}]
    mcol::pcon $xr $yc
    crect viali $xr $yc 0.085 0.085
    crect metal1 $xr $yc 0.145 0.13
    V1 $xr $yc h v
}

proc draw_ctrl_buf {} {
    global CTW CTH
    set sz [ctrl_sizes]
    lassign [dict get $sz MN1] wn1 ln nfn1
    lassign [dict get $sz MN2] wn2 ln2 nfn2
    lassign [dict get $sz MP1] wp1 lp nfp1
    lassign [dict get $sz MP2] wp2 lp2 nfp2
    if {$nfn1 != 1} { error "ctrl_buf layout expects MN1 nf=1" }
    set fn1 $wn1; set fn2 [expr {$wn2/$nfn2}]
    set fp1 [expr {$wp1/$nfp1}]; set fp2 [expr {$wp2/$nfp2}]
    set W 4.3
    set xa 0.83
    set xA 3.2; set xm 0.5; set xV 1.2; set xY 2.2
    load ctrl_buf
    # p+ ring and the nfets
    set pr1 0.35
    set yb [expr {$pr1 + 0.17 + 0.27}]
    set d1 [hdev n $xa $yb $fn1 $ln 1]
    lassign [dict get $d1 rows] r0 r1
    riser $xa $fn1 $ln [dict get $d1 gates] $xA [lindex [dict get $d1 gates] 0]
    set yb [expr {[dict get $d1 top] + 0.27}]
    set d2 [hdev n $xa $yb $fn2 $ln2 $nfn2]
    set g2 [dict get $d2 gates]
    riser $xa $fn2 $ln2 $g2 $xm [lindex $g2 0]
    set pr2 [expr {[dict get $d2 top] + 0.27}]
    mdraw::tapring p 0 $pr1 $W [expr {$pr2 + 0.17}]
    # MN1: VSS row to the left edge, m row to the m line
    rowstrap $r0 0 [expr {$xa+$fn1-0.1}] $xa [expr {$xa+$fn1}]
    V1 0 $r0 h v
    rowstrap $r1 [expr {$xm-0.16}] [expr {$xa+$fn1-0.1}] $xa [expr {$xa+$fn1}]
    V1 $xm $r1 h v
    # MN2: VSS rows to the right edge, Y rows to the Y line
    set i 0
    foreach y [dict get $d2 rows] {
        if {$i % 2 == 0} {
            rowstrap $y 0.9 $W 0.9 [expr {$xa+$fn2}]
            V1 $W $y h v
        } else {
            rowstrap $y 0.9 [expr {$xa+$fn2-0.1}] 0.9 [expr {$xa+$fn2}]
            V1 $xY $y h v
        }
        incr i
    }
    # ring tie: metal1 rail on the bottom side, via1 to both VSS lines
    set yr [expr {$pr1 + 0.085}]
    mcol::hstrap 0.3 [expr {$W-0.3}] $yr
    R metal1 0 [expr {$yr-0.115}] $W [expr {$yr+0.115}]
    V1 0 $yr h v; V1 $W $yr h v
    R pwell -0.18 [expr {$pr1-0.18}] [expr {$W+0.18}] [expr {$pr2+0.17+0.18}]
    # n-well, n+ ring and the pfets
    set nw1 [expr {$pr2 + 0.17 + 0.27}]
    set nr1 [expr {$nw1 + 0.18}]
    set yb [expr {$nr1 + 0.17 + 0.27}]
    set p1 [hdev p $xa $yb $fp1 $lp $nfp1]
    set gp1 [dict get $p1 gates]
    riser $xa $fp1 $lp $gp1 $xA [lindex $gp1 0]
    set yb [expr {[dict get $p1 top] + 0.27}]
    set p2 [hdev p $xa $yb $fp2 $lp2 $nfp2]
    set gp2 [dict get $p2 gates]
    riser $xa $fp2 $lp2 $gp2 $xm [lindex $gp2 end]
    set nr2 [expr {[dict get $p2 top] + 0.27 + 0.17}]
    mdraw::tapring n 0 $nr1 $W $nr2
    set nw2 [expr {$nr2 + 0.18}]
    R nwell -0.18 $nw1 [expr {$W+0.18}] $nw2
    # MP1: m rows to the m line, VDD rows to the VDD line
    set i 0
    foreach y [dict get $p1 rows] {
        if {$i % 2 == 0} {
            rowstrap $y [expr {$xm-0.16}] [expr {$xa+$fp1-0.1}] $xa [expr {$xa+$fp1}]
            V1 $xm $y h v
        } else {
            rowstrap $y 0.9 [expr {$xa+$fp1-0.1}] 0.9 [expr {$xa+$fp1}]
            V1 $xV $y h v
        }
        incr i
    }
    # MP2: VDD and Y rows alternate
    set i 0
    foreach y [dict get $p2 rows] {
        rowstrap $y 0.9 [expr {$xa+$fp2-0.1}] 0.9 [expr {$xa+$fp2}]
        V1 [expr {$i % 2 == 0 ? $xV : $xY}] $y h v
        incr i
    }
    # ring tie: metal1 rail on the top side, via1 to the VDD line
    set yt [expr {$nr2 - 0.085}]
    mcol::hstrap 0.3 [expr {$W-0.3}] $yt
    R metal1 0.2 [expr {$yt-0.115}] [expr {$W-0.2}] [expr {$yt+0.115}]
    V1 $xV $yt h v
    set H [s [expr {$nw2 + 0.2}]]
    # metal2 lines
    R metal2 -0.13 0 0.13 $H
    R metal2 [expr {$W-0.13}] 0 [expr {$W+0.13}] $H
    R metal2 [expr {$xV-0.13}] 0 [expr {$xV+0.13}] $H
    R metal2 [expr {$xA-0.13}] 0 [expr {$xA+0.13}] [lindex $gp1 0]
    R metal2 [expr {$xm-0.13}] $r1 [expr {$xm+0.13}] [lindex $gp2 end]
    R metal2 [expr {$xY-0.13}] [lindex [dict get $d2 rows] 1] [expr {$xY+0.13}] $H
    PIN A metal2 [expr {$xA-0.13}] 0 [expr {$xA+0.13}] 0.3
    PIN Y metal2 [expr {$xY-0.13}] [expr {$H-0.3}] [expr {$xY+0.13}] $H
    PIN VDD metal2 [expr {$xV-0.13}] [expr {$H-0.3}] [expr {$xV+0.13}] $H
    PIN VSS metal2 -0.13 [expr {$H-0.3}] 0.13 $H
    save ctrl_buf
    set CTW $W; set CTH $H
    puts "ctrl_buf: [fmt $W] x [fmt $H] um"
}

# ================================================================ sleep_header
# 60 vertical-gate fingers of pfet_01v8 (standard Vt, layer pmos) on one
# diffusion: [S] g [D] g [S] ... [S]; sources (even contact columns) strap up
# in metal1 to the VDD rail on the ring's top side, drains (odd columns)
# down to the VVDD rail below the ring; the gates join a poly bar above the
# diffusion with a poly contact at every drain column, stacked to the SLEEP
# metal2 bus.  n+ ring (VDD) around, in the header's own n-well.
proc draw_header {} {
    global HDR_W HDR_NF HW HH hdr
    set L 0.15
    set nf $HDR_NF
    set Wf [expr {double($HDR_W)/$nf}]
    load sleep_header
    set pitch [expr {0.17 + 2*0.08 + $L}]
    set x0 0.44
    set rb1 1.2                                 ;# ring bottom side
    set yb [expr {$rb1 + 0.17 + 0.27}]
    set yt [expr {$yb + $Wf}]
    set cx {}
    for {set j 0} {$j <= $nf} {incr j} { lappend cx [expr {$x0 + 0.145 + $j*$pitch}] }
    set xe [expr {[lindex $cx end] + 0.145}]
    R pdiff $x0 $yb $xe $yt
    set ybar [expr {$yt + 0.36}]               ;# poly bar centre
    for {set j 0} {$j < $nf} {incr j} {
        set g [expr {[lindex $cx $j] + $pitch/2.0}]
        R pmos [expr {$g-$L/2}] $yb [expr {$g+$L/2}] $yt
        R poly [expr {$g-$L/2}] [expr {$yb-0.13}] [expr {$g+$L/2}] $ybar
    }
    R poly [expr {[lindex $cx 0]+$pitch/2.0-$L/2}] [expr {$ybar-0.165}] \
        [expr {[lindex $cx end]-$pitch/2.0+$L/2}] [expr {$ybar+0.165}]
    # contact columns
    foreach x $cx { mcol::dcol p $x [expr {$yb+0.06}] [expr {$yt-0.06}] }
    # rails
    set yvv 0.6                                 ;# VVDD rail centre (metal1 0.6 tall)
    set rt1 [expr {$ybar + 0.165 + 0.3}]        ;# ring top side
    set yvd [expr {$rt1 + 0.085}]               ;# VDD rail centre, over the ring's top side
    set j 0
    foreach x $cx {
        set a [mcol::strap $x [expr {$yb+0.06}] [expr {$yt-0.06}]]
        if {$j % 2 == 0} {
            R metal1 [expr {$x-0.115}] [lindex $a 0] [expr {$x+0.115}] [expr {$yvd+0.2}]
        } else {
            R metal1 [expr {$x-0.115}] [expr {$yvv}] [expr {$x+0.115}] [lindex $a 1]
            # gate contact above this drain column, stacked to the SLEEP bus
            crect polycont $x $ybar 0.085 0.085
            crect locali $x $ybar 0.165 0.085
            crect viali $x $ybar 0.085 0.085
            crect metal1 $x $ybar 0.16 0.13
            crect via1 $x $ybar 0.13 0.13
            crect metal2 $x $ybar 0.16 0.13
        }
        incr j
    }
    set xr2 [expr {$xe + 0.27 + 0.17}]
    mdraw::tapring n 0 $rb1 $xr2 [expr {$rt1 + 0.17}]
    R nwell -0.18 [expr {$rb1-0.18}] [expr {$xr2+0.18}] [expr {$rt1+0.17+0.18}]
    R metal1 0 [expr {$yvv-0.3}] $xr2 [expr {$yvv+0.3}]
    mcol::hstrap 0.3 [expr {$xr2-0.3}] $yvd
    R metal1 0 [expr {$yvd-0.2}] $xr2 [expr {$yvd+0.2}]
    # SLEEP bus (metal2) along the bar, out to the left
    R metal2 -1.0 [expr {$ybar-0.13}] [expr {[lindex $cx end-1]+0.16}] [expr {$ybar+0.13}]
    set HW $xr2
    set HH [s [expr {$rt1 + 0.17 + 0.18}]]
    R metal2 -1.0 [expr {$ybar-0.13}] -0.74 $HH
    PIN SLEEP metal2 -1.0 [expr {$HH-0.3}] -0.74 $HH
    PIN VDD metal1 0 [expr {$yvd-0.2}] $xr2 [expr {$yvd+0.2}]
    PIN VVDD metal1 0 [expr {$yvv-0.3}] $xr2 [expr {$yvv+0.3}]
    # drain columns' x (for the parent's via stacks onto the VVDD rail)
    set hdr [dict create yvv $yvv cx $cx]
    save sleep_header
    puts "sleep_header: [fmt $xr2] x [fmt $HH] um, $nf fingers of [fmt $Wf] um"
}

# ================================================================ array_tap
# The array's tap row: the course tap row (../bitcell_gen.tcl, draw_tap)
# with one change.  Against the y = 0 edge of a bitcell row, the course
# tap's left p-tap (x 0.275..0.915) sits under the cell's n-diffusion and its
# n-tap (from x 1.435) under the cell's p-diffusion: the four implants meet
# corner to corner, and the nsdm/psdm that Magic writes there breaks
# KLayout's nsdm.2/psdm.2 (0.38 um) in every column (Magic's own deck
# passes).  Here the left p-tap ends at x 0.80 and the n-tap spans
# 1.55..2.43, so each implant is 0.385 um from the same implant across the
# corner; the n-tap contacts move inside it.  Everything else (rails,
# metal2, wells, the outline 3.98 x 1.08 um) is the course tap's.
proc draw_array_tap {} {
    global CW HT
    set W $CW
    set yc 0.56
    set c1 [expr {$yc-0.085}]; set c2 [expr {$yc+0.085}]
    load array_tap
    R psubdiff 0.275 [expr {$yc-0.125}] 0.80 [expr {$yc+0.125}]
    R psubdiff [expr {$W-0.915}] [expr {$yc-0.125}] [expr {$W-0.275}] [expr {$yc+0.125}]
    R nsubdiff 1.55 [expr {$yc-0.125}] 2.43 [expr {$yc+0.125}]
    R psubdiffcont 0.40 $c1 0.57 $c2
    R psubdiffcont [expr {$W-0.57}] $c1 [expr {$W-0.40}] $c2
    R nsubdiffcont 1.675 $c1 1.845 $c2
    R nsubdiffcont 2.135 $c1 2.305 $c2
    R locali -0.085 $c1 0.65 $c2
    R locali [expr {$W-0.65}] $c1 [expr {$W+0.085}] $c2
    R locali 1.56 [expr {$c1-0.08}] 1.73 $HT
    R locali 1.56 [expr {$c1-0.08}] 2.385 [expr {$c2+0.08}]
    R viali -0.085 $c1 0.085 $c2
    R viali [expr {$W-0.085}] $c1 [expr {$W+0.085}] $c2
    R metal1 -0.16 [expr {$yc-0.13}] [expr {$W+0.16}] [expr {$yc+0.13}]
    R metal1 -0.16 0.03 [expr {$W+0.16}] 0.29
    R via1 -0.13 [expr {$yc-0.13}] 0.13 [expr {$yc+0.13}]
    R via1 [expr {$W-0.13}] [expr {$yc-0.13}] [expr {$W+0.13}] [expr {$yc+0.13}]
    R via1 1.86 0.03 2.12 0.29
    R metal2 -0.13 0.0 0.13 $HT
    R metal2 0.355 0.0 0.615 $HT
    R metal2 1.86 0.0 2.12 $HT
    R metal2 [expr {$W-0.615}] 0.0 [expr {$W-0.355}] $HT
    R metal2 [expr {$W-0.13}] 0.0 [expr {$W+0.13}] $HT
    R nwell 1.255 [expr {$yc-0.305}] 2.725 $HT
    R pwell -0.165 0.0 1.255 $HT
    R pwell 2.725 0.0 [expr {$W+0.165}] $HT
    save array_tap
}

# ================================================================ bitcol16
proc draw_bitcol {} {
    global CW HC HT NR
    set u [list [list array_tap tb 0 0 0 0 $CW $HT]]
    for {set r 0} {$r < $NR} {incr r} {
        lappend u [list bitcell r$r 0 [expr {$HT + $r*$HC}] 0 [expr {$r % 2}] $CW $HC]
    }
    lappend u [list array_tap tt 0 [expr {$HT + $NR*$HC}] 0 1 $CW $HT]
    write_uses bitcol16 $u
    load bitcol16
    save bitcol16
}

# ================================================================ colgroup4
proc draw_group {} {
    global CW HC HT NR T GW WG PW yPt yP yM yLt Hpch Hwd Hmux CTW CTH chk
    global xBL xBLB xVDD xCB xWD xPD xD xSNp xSNBp xRP xRS xRB xTV1 xTV2
    set u {}
    for {set c 0} {$c < 4} {incr c} {
        set x [expr {$c*$CW}]
        lappend u [list bitcol16 col$c $x 0 [expr {$c % 2}] 0 $CW $T]
        lappend u [list precharge pch$c $x $yP [expr {$c % 2}] 1 $CW $Hpch]
    }
    lappend u [list colmux4 mux 0 $yM 0 0 $GW $Hmux]
    lappend u [list ctrl_buf cbuf $xCB [expr {$yLt - $CTH}] 0 0 $CTW $CTH]
    lappend u [list write_driver wd $xWD [expr {$yLt - $Hwd}] 0 0 $CW $Hwd]
    lappend u [list precharge pchd $xPD [expr {$yLt - $Hpch}] 0 0 $CW $Hpch]
    write_uses colgroup4 $u
    load colgroup4

    # ---- array gap: wordline and tap-rail bridges (metal1)
    for {set r 0} {$r < $NR} {incr r} {
        set y [wl_y $r]
        R metal1 [expr {$GW-0.1}] [expr {$y-0.115}] [expr {$PW+0.1}] [expr {$y+0.115}]
    }
    foreach {y1 y2} [list 0.43 0.69 0.03 0.29 [expr {$T-0.69}] [expr {$T-0.43}] [expr {$T-0.29}] [expr {$T-0.03}]] {
        R metal1 [expr {$GW-0.1}] $y1 [expr {$PW+0.1}] $y2
    }
    # ---- metal2 through the ring band (array -> precharge row)
    for {set c 0} {$c < 4} {incr c} {
        set x0 [expr {$c*$CW}]
        foreach xl [list $xBL $xBLB $xVDD] {
            set x [expr {$c % 2 ? $x0 + $CW - $xl : $x0 + $xl}]
            R metal2 [expr {$x-0.13}] $yPt [expr {$x+0.13}] 0.1
        }
    }
    foreach x [list 0 $CW [expr {2*$CW}] [expr {3*$CW}] $GW] {
        R metal2 [expr {$x-0.13}] $yPt [expr {$x+0.13}] 0.1
    }
    # ---- VVDD trunk in the gap, from the top of the array (the slice's
    # strap) down to the lower row's strap
    set ytop [expr {$T + 4.5}]
    set ybot [expr {$yLt - 2.0}]
    R metal2 $xTV1 $ybot $xTV2 $ytop
    # tie it to the tap rows' VDD rails (bottom and top)
    foreach y [list 0.16 [expr {$T-0.16}]] { V1 [expr {($xTV1+$xTV2)/2}] $y h v }
    # ---- VSS lines at the group edges continue through the channel
    foreach x [list 0 $GW] {
        R metal2 [expr {$x-0.13}] [expr {$yLt - 0.2}] [expr {$x+0.13}] [expr {$yM + 1.0}]
    }
    # ---- risers in the gap
    # pchb_l: column precharge rail (flipped cells: rail at yP+0.35..0.58),
    # channel line 8, data-line precharge rail (yLt-0.58..-0.35)
    set yr1 [expr {$yP + 0.465}]
    set yr2 [expr {$yLt - 0.465}]
    R metal1 [expr {$GW-0.1}] [expr {$yr1-0.115}] $xRP [expr {$yr1+0.115}]
    V1 $xRP $yr1 h v
    R metal1 [expr {$xPD+$CW-0.1}] [expr {$yr2-0.115}] $xRP [expr {$yr2+0.115}]
    V1 $xRP $yr2 h v
    R metal2 [expr {$xRP-0.13}] $yr2 [expr {$xRP+0.13}] $yr1
    # SN / SNB: the mux's lines (yM + 2.50..2.70, yM + 8.15..8.35)
    set ysn [expr {$yM + 2.6}]; set ysnb [expr {$yM + 8.25}]
    R metal1 [expr {$GW-0.1}] [expr {$ysn-0.1}] $xRS [expr {$ysn+0.1}]
    V1 $xRS $ysn h v
    R metal2 [expr {$xRS-0.13}] [ych SN] [expr {$xRS+0.13}] $ysn
    R metal1 [expr {$GW-0.1}] [expr {$ysnb-0.1}] $xRB [expr {$ysnb+0.1}]
    V1 $xRB $ysnb h v
    R metal2 [expr {$xRB-0.13}] [ych SNB] [expr {$xRB+0.13}] $ysnb

    # ---- channel
    # SEL / SELB lines across the whole group pitch (they abut the next group)
    set mp [mag_ports colmux4]
    foreach c {0 1 2 3} {
        foreach n [list SEL$c SELB$c] {
            set y [ych $n]
            R metal1 0 [expr {$y-0.115}] $PW [expr {$y+0.115}]
            lassign [lindex [dict get $mp $n] 0] l x1 y1 x2 y2
            set x [expr {($x1+$x2)/2.0}]
            R metal2 [expr {$x-0.13}] $y [expr {$x+0.13}] [expr {$yM+0.3}]
            V1 $x $y h v
        }
    }
    # the group's own lines: pchb_l (8), SN (9), SNB (10)
    set xY [expr {$xCB + 2.2}]
    set ls [list pchb_l [expr {$xY-0.16}] [expr {$xRP+0.16}] \
                 SN [expr {$xWD+$xBL-0.16}] [expr {$xRS+0.16}] \
                SNB [expr {$xWD+$xBLB-0.16}] [expr {$xRB+0.16}]]
    foreach {k x1 x2} $ls {
        set y [ych $k]
        R metal1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}]
    }
    V1 $xRP [ych pchb_l] h v
    V1 $xRS [ych SN] h v
    V1 $xRB [ych SNB] h v
    # ctrl_buf Y up to pchb_l
    R metal2 [expr {$xY-0.13}] [expr {$yLt-0.1}] [expr {$xY+0.13}] [ych pchb_l]
    V1 $xY [ych pchb_l] h v
    # write driver and data-line precharge BL (SN) / BLB (SNB) up to the lines
    foreach x0 [list $xWD $xPD] {
        set x [expr {$x0 + $xBL}]
        R metal2 [expr {$x-0.13}] [expr {$yLt-0.1}] [expr {$x+0.13}] [ych SN]
        V1 $x [ych SN] h v
        set x [expr {$x0 + $xBLB}]
        R metal2 [expr {$x-0.13}] [expr {$yLt-0.1}] [expr {$x+0.13}] [ych SNB]
        V1 $x [ych SNB] h v
    }
    # ---- lower row and the bottom buses
    set yLb [expr {$yLt - max($CTH, $Hwd)}]
    set yWE [expr {$yLb - 0.55}]
    set yPB [expr {$yLb - 1.55}]
    set ybt [expr {$yLb - 2.0}]
    R metal1 0 [expr {$yWE-0.115}] $PW [expr {$yWE+0.115}]
    R metal1 0 [expr {$yPB-0.115}] $PW [expr {$yPB+0.115}]
    # WE: the write driver's rail (its bottom, 0.35..0.58) down to the bus
    set ywb [expr {$yLt - $Hwd}]
    R metal1 [expr {$xWD+2.8}] $yWE [expr {$xWD+3.03}] [expr {$ywb+0.4}]
    # PCHB: ctrl_buf's A (metal2 at x 3.2) down to the bus
    set xA [expr {$xCB + 3.2}]
    R metal2 [expr {$xA-0.13}] $yPB [expr {$xA+0.13}] [expr {$yLt-$CTH+0.1}]
    V1 $xA $yPB h v
    # D: the write driver's D (metal1 at x 1.585..1.815) out to the left
    set wp [mag_ports write_driver]
    lassign [lindex [dict get $wp D] 0] l x1 y1 x2 y2
    set yd [expr {$ywb + ($y1+$y2)/2.0}]
    R metal1 [expr {$xD-0.16}] [expr {$yd-0.115}] [expr {$xWD+$x2}] [expr {$yd+0.115}]
    V1 $xD $yd h v
    R metal2 [expr {$xD-0.13}] $ybt [expr {$xD+0.13}] $yd
    # SN / SNB port lines down from the channel
    R metal2 [expr {$xSNp-0.13}] $ybt [expr {$xSNp+0.13}] [ych SN]
    V1 $xSNp [ych SN] h v
    R metal2 [expr {$xSNBp-0.13}] $ybt [expr {$xSNBp+0.13}] [ych SNB]
    V1 $xSNBp [ych SNB] h v
    # ---- lower-row power straps (metal3): VVDD and VSS, via2 on the
    # cells' metal2 lines and the trunk
    set yv [expr {$yLt - 1.5}]
    set ys [expr {$yLt - 4.0}]
    R metal3 -0.3 [expr {$yv-0.5}] $PW [expr {$yv+0.5}]
    R metal3 -0.3 [expr {$ys-0.5}] $PW [expr {$ys+0.5}]
    foreach x [list [expr {$xCB+1.2}] [expr {$xWD+$xVDD}] [expr {$xPD+$xVDD}] [expr {($xTV1+$xTV2)/2}]] {
        V2P $x $yv
    }
    foreach x [list $xCB [expr {$xCB+$CTW}] $xWD [expr {$xWD+$CW}] $xPD [expr {$xPD+$CW}]] {
        V2P $x $ys
    }
    save colgroup4
    puts "colgroup4: [fmt $PW] um pitch, lower row bottom [fmt $yLb], bottom [fmt $ybt]"
    return $ybt
}

# ================================================================ slice16x16
proc draw_slice {ybt} {
    global CW HC HT NR T GW WG PW XA yPt yM HW HH hdr xVDD xTV1 xTV2
    # decoder: WL pins at its right edge, one per row, either on the
    # bitcell's wordline (PITCH.md: 0.845 / 0.475 um above the row's bottom
    # edge) or on the row's centre (then a metal1 jog of 0.185 um)
    set dp [mag_ports decoder4to16]
    set wl {}
    for {set r 0} {$r < $NR} {incr r} {
        lassign [lindex [dict get $dp WL$r] 0] l x1 y1 x2 y2
        if {$l ne "metal1"} { error "decoder WL$r pin is on $l, not metal1" }
        lappend wl [list $x1 $x2 [expr {($y1+$y2)/2.0}]]
    }
    set dy ""
    foreach mode {exact centre} {
        set want0 [expr {$mode eq "exact" ? [wl_y 0] : $HT + $HC/2.0}]
        set off [expr {$want0 - [lindex $wl 0 2]}]
        set ok 1
        for {set r 0} {$r < $NR} {incr r} {
            set want [expr {$mode eq "exact" ? [wl_y $r] : $HT + ($r + 0.5)*$HC}]
            if {abs([lindex $wl $r 2] + $off - $want) > 0.003} { set ok 0 }
        }
        if {$ok} { set dy [s $off]; set wlmode $mode; break }
    }
    if {$dy eq ""} { error "decoder WL pins follow neither the bitcell's wordlines nor the row centres at pitch $HC" }
    # its right edge (bounding box) 1.5 um left of the n+ ring's n-well
    load decoder4to16
    select top cell
    set sc [cif scale out]
    set dbb [lmap v [box values] {expr {$v*$sc}}]
    set dx [s [expr {-1.52 - 1.5 - [lindex $dbb 2]}]]
    set u [list [list decoder4to16 xdec $dx $dy 0 0 0 0]]
    for {set g 0} {$g < 4} {incr g} {
        lappend u [list colgroup4 xg$g [expr {$g*$PW}] 0 0 0 0 0]
    }
    # header: centred over the array, above the straps
    set yh [expr {$T + 5.0}]
    set xh [s [expr {$XA/2.0 - $HW/2.0}]]
    lappend u [list sleep_header xhdr $xh $yh 0 0 0 0]
    write_uses slice16x16 $u
    load slice16x16

    # ---- wordlines: decoder pin -> bitcell wordline (metal1)
    set xj -2.2
    for {set r 0} {$r < $NR} {incr r} {
        lassign [lindex $wl $r] x1 x2 yc
        set yc [expr {$yc + $dy}]
        set yw [wl_y $r]
        R metal1 [expr {$dx+$x2-0.1}] [expr {$yc-0.115}] $xj [expr {$yc+0.115}]
        R metal1 [expr {$xj-0.23}] [expr {$yw-0.115}] 0.05 [expr {$yw+0.115}]
        R metal1 [expr {$xj-0.23}] [expr {min($yc,$yw)-0.115}] $xj [expr {max($yc,$yw)+0.115}]
    }
    # ---- guard rings around the array block [0, XA] x [0, T]
    # p+ (VSS), 0.38..0.55 outside the block (0.235 from the wordline
    # poly contacts on the block's left and right edges)
    mdraw::tapring p -0.55 -0.55 [expr {$XA+0.55}] [expr {$T+0.55}]
    # n-well ring 0.84 wide: inner edge 0.68 (left/right) and 1.02
    # (bottom/top, 1.27 from the tap rows' n-wells) outside the block;
    # n+ tap centred in it
    set nx1 -1.52; set nx2 [expr {$XA+1.52}]
    set ny1 -1.86; set ny2 [expr {$T+1.86}]
    R nwell $nx1 $ny1 [expr {$nx1+0.84}] $ny2
    R nwell [expr {$nx2-0.84}] $ny1 $nx2 $ny2
    R nwell $nx1 $ny1 $nx2 [expr {$ny1+0.84}]
    R nwell $nx1 [expr {$ny2-0.84}] $nx2 $ny2
    mdraw::tapring n [expr {$nx1+0.335}] [expr {$ny1+0.335}] [expr {$nx2-0.335}] [expr {$ny2-0.335}]
    # ring ties: every VSS line crossing the p+ ring, every VDD line
    # crossing the n+ ring (bottom and top sides)
    set yp1 -0.465; set yp2 [expr {$T+0.465}]
    set yn1 [expr {$ny1+0.42}]; set yn2 [expr {$ny2-0.42}]
    set vss_x {}; set vdd_x {}
    for {set g 0} {$g < 4} {incr g} {
        set gx [expr {$g*$PW}]
        for {set c 0} {$c <= 4} {incr c} { lappend vss_x [expr {$gx + $c*$CW}] }
        for {set c 0} {$c < 4} {incr c} { lappend vdd_x [expr {$gx + $c*$CW + $xVDD}] }
    }
    foreach x $vss_x { foreach y [list $yp1 $yp2] { STK $x $y } }
    foreach x $vdd_x { foreach y [list $yn1 $yn2] { STK $x $y } }
    # ---- top straps (metal3): VSS, then VVDD; metal2 up from the array's
    # VSS (column edges) and VDD lines, and from the decoder's pins
    set ys1 [expr {$T+2.2}]; set ys2 [expr {$T+3.2}]
    set yv1 [expr {$T+3.5}]; set yv2 [expr {$T+4.5}]
    lassign [lindex [dict get $dp VDD] 0] l a1 b1 a2 b2
    lassign [lindex [dict get $dp VSS] 0] l c1 e1 c2 e2
    set xdv [expr {$dx + ($a1+$a2)/2.0}]; set xds [expr {$dx + ($c1+$c2)/2.0}]
    set x0 [expr {min($xdv, $xds) - 0.5}]
    set x1 [expr {$XA + 1.52}]
    R metal3 $x0 $ys1 $x1 $ys2
    R metal3 $x0 $yv1 $x1 $yv2
    foreach x $vss_x {
        R metal2 [expr {$x-0.13}] [expr {$T-0.1}] [expr {$x+0.13}] $ys2
        V2P $x [expr {($ys1+$ys2)/2}]
    }
    foreach x $vdd_x {
        R metal2 [expr {$x-0.13}] [expr {$T-0.1}] [expr {$x+0.13}] $yv2
        V2P $x [expr {($yv1+$yv2)/2}]
    }
    for {set g 0} {$g < 4} {incr g} {
        set x [expr {$g*$PW + ($xTV1+$xTV2)/2}]
        V2P $x [expr {($yv1+$yv2)/2}]
    }
    # the decoder's supply pins (metal2, or metal1 with a via1) up to the straps
    foreach n {VDD VSS} x [list $xdv $xds] ytop [list $yv2 $ys2] y1 [list $yv1 $ys1] {
        lassign [lindex [dict get $dp $n] 0] l a1 b1 a2 b2
        set yp [expr {$dy + ($b1+$b2)/2.0}]
        if {$l eq "metal1"} {
            V1 $x $yp h v
        } elseif {$l ne "metal2"} {
            error "decoder $n pin on $l"
        }
        R metal2 [expr {$x-0.16}] [expr {$yp-0.1}] [expr {$x+0.16}] $ytop
        V2P $x [expr {($y1+$ytop)/2}]
    }
    # ---- header drains: metal2 drops from its VVDD rail onto the strap,
    # at every array VDD line under it
    set yhv [expr {$T + 5.0 + [dict get $hdr yvv]}]
    set xh [s [expr {$XA/2.0 - $HW/2.0}]]
    foreach x $vdd_x {
        if {$x < $xh + 0.6 || $x > $xh + $HW - 0.6} continue
        R metal2 [expr {$x-0.13}] $yv2 [expr {$x+0.13}] $yhv
        V1 $x $yhv h v
    }
    # ---- global channel lines and bottom buses fan out to the right, down
    # to the bottom edge
    set xf [expr {$XA + 0.6}]
    set k 0
    set names {SEL0 SELB0 SEL1 SELB1 SEL2 SELB2 SEL3 SELB3}
    foreach n $names {
        set y [ych $n]
        set x [expr {$xf + 0.5*$k}]
        R metal1 [expr {$XA-0.1}] [expr {$y-0.115}] [expr {$x+0.16}] [expr {$y+0.115}]
        V1 $x $y h v
        R metal2 [expr {$x-0.13}] $ybt [expr {$x+0.13}] $y
        PIN $n metal2 [expr {$x-0.13}] $ybt [expr {$x+0.13}] [expr {$ybt+0.3}]
        incr k
    }
    set yLb [expr {$ybt + 2.0}]
    foreach n {WE PCHB} y [list [expr {$yLb-0.55}] [expr {$yLb-1.55}]] {
        set x [expr {$xf + 0.5*$k}]
        R metal1 [expr {$XA-0.1}] [expr {$y-0.115}] [expr {$x+0.16}] [expr {$y+0.115}]
        V1 $x $y h v
        R metal2 [expr {$x-0.13}] $ybt [expr {$x+0.13}] $y
        PIN $n metal2 [expr {$x-0.13}] $ybt [expr {$x+0.13}] [expr {$ybt+0.3}]
        incr k
    }
    # ---- ports of the groups (bottom edge) and of the decoder (left edge)
    for {set g 0} {$g < 4} {incr g} {
        set gx [expr {$g*$PW}]
        foreach n [list D$g SN$g SNB$g] xl [list $::xD $::xSNp $::xSNBp] {
            set x [expr {$gx + $xl}]
            PIN $n metal2 [expr {$x-0.13}] $ybt [expr {$x+0.13}] [expr {$ybt+0.3}]
        }
    }
    # address pins: on the decoder's own pin, or, for a metal2 pin on the
    # decoder's bottom edge, at the end of a metal2 line down to the slice's
    # bottom edge
    foreach n {A0 A1 A2 A3 AB0 AB1 AB2 AB3} {
        lassign [lindex [dict get $dp $n] 0] l x1 y1 x2 y2
        set x1 [expr {$dx+$x1}]; set x2 [expr {$dx+$x2}]
        set y1 [expr {$dy+$y1}]; set y2 [expr {$dy+$y2}]
        if {$l eq "metal2" && $y1 - ($dy + [lindex $dbb 1]) < 0.5} {
            set xc [expr {($x1+$x2)/2.0}]
            R metal2 [expr {$xc-0.13}] $ybt [expr {$xc+0.13}] [expr {$y1+0.1}]
            PIN $n metal2 [expr {$xc-0.13}] $ybt [expr {$xc+0.13}] [expr {$ybt+0.3}]
        } else {
            PIN $n $l $x1 $y1 $x2 $y2
        }
    }
    # header ports; VSS on its strap
    set hp [mag_ports sleep_header]
    foreach n {VDD SLEEP} {
        lassign [lindex [dict get $hp $n] 0] l x1 y1 x2 y2
        PIN $n $l [expr {$xh+$x1}] [expr {$yh+$y1}] [expr {$xh+$x2}] [expr {$yh+$y2}]
    }
    PIN VSS metal3 $x0 $ys1 [expr {$x0+1.0}] $ys2
    # the header's drain, the supply of everything else: an internal net,
    # named in the top cell (not a port) so that every extraction calls it
    # VVDD
    mdraw::box_um $x0 $yv1 $x1 $yv2
    label VVDD c metal3
    save slice16x16
    select top cell
    set b [box values]
    set sc [cif scale out]
    puts "slice16x16: [fmt [expr {([lindex $b 2]-[lindex $b 0])*$sc}]] x [fmt [expr {([lindex $b 3]-[lindex $b 1])*$sc}]] um"
}

draw_ctrl_buf
draw_header
draw_array_tap
draw_bitcol
set ybt [draw_group]
draw_slice $ybt
quit -noprompt

#!/usr/bin/env tclsh
# draw.tcl -- writes the lab 5 reference slice (xschem): a 16x16 array of
# the course's 6T bitcell with the lab 1-4 reference periphery behind a
# sleep header.  Run from anywhere, and re-run whenever a lab 1-4 reference
# schematic changes:
#
#   tclsh labs/lab5_slice/reference/draw.tcl
#
# The lab 5 reference folder is a self-contained submission: this script
# COPIES the sub-cells it uses (their .sch and .sym, and every cell they
# place in turn) from the lab 1-4 reference folders into this folder, and
# refuses to run if a copied cell's name collides with a cell of another lab
# or with one drawn here.  The copied files are byte-identical to their
# sources (`draw.tcl -check` says whether they still are).
#
# Organisation (hand-analysis.md, section 1):
#   slice16x16        the cell under grade (ports: constraints.tcl)
#     sleep_header    one pfet_01v8 (standard Vt) VDD -> VVDD, gate SLEEP
#     decoder4to16    lab 1, on VVDD: WL0..WL15
#     colgroup4 x4    one 4-bit word slice: group g holds columns 4g..4g+3
#       bitcol16 x4   16 bitcells on one BL/BLB pair (the array, by column)
#       precharge x4  lab 2, one per column (PCHB)
#       colmux4       lab 4, SELc joins column c to the data lines SN/SNB
#       precharge     lab 2 again, on the data lines SN/SNB (PCHB)
#       write_driver  lab 3 on the data lines: writes through the mux
#       ctrl_buf      two lvt inverters: PCHB to the group's precharge cells
#
# Every cell is a rectangle of the bitcell's pitch family so the layout can
# be built by abutment: bitcol16 is 3.98 um wide (one column), colgroup4 is
# 4 x 3.98 = 15.92 um wide (one mux), the decoder sits at the left of row
# pitch 1.32 um, the header is a strip along one edge.  Net names inside a
# group: BLc/BLBc (c = 0..3), SN/SNB; in the slice: VVDD (the header's
# drain, the supply of everything but the header).

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root tools xschem_draw.tcl]

# ---- sizes (hand-analysis.md, sections 3 and 4) -----------------------------
# Sleep header: sky130_fd_pr__pfet_01v8 (standard Vt), L = 0.15 um, total
# width HDR_W um in HDR_NF fingers.
set HDR_W  120
set HDR_NF 60

# ---- the sub-cells copied from labs 1-4 -------------------------------------
# cell -> lab reference folder.  Their pins are read from their symbols.
set copied {
    decoder4to16 lab1_decoder
    precharge    lab2_precharge
    write_driver lab3_write_driver
    colmux4      lab4_column_mux
}
# Cells drawn here (and the course bitcell, which lives here already).
set own {slice16x16 colgroup4 bitcol16 ctrl_buf sleep_header bitcell}

# Symbols placed by a schematic (own cells only, no library path).
proc placed_cells {sch} {
    set out {}
    set f [open $sch r]; set text [read $f]; close $f
    foreach {all s} [regexp -all -inline -line {^C \{([^/\}]+)\.sym\}} $text] {
        if {$s ni $out} { lappend out $s }
    }
    return $out
}

# Copy CELL and everything it places from the reference folder SRC into
# this folder; return the list of cells copied.  CHECK: only compare.
proc copy_cell {cell src check {seen {}}} {
    global here
    if {$cell in $seen} { return $seen }
    lappend seen $cell
    foreach ext {sch sym} {
        set from [file join $src $cell.$ext]
        if {![file exists $from]} { error "copy: $from does not exist" }
        set to [file join $here $cell.$ext]
        if {$check} {
            if {![file exists $to] || [slurp $from] ne [slurp $to]} {
                puts "stale: $cell.$ext differs from [file tail [file dirname [file dirname $from]]]/reference"
                set ::stale 1
            }
        } else {
            file copy -force $from $to
        }
    }
    foreach sub [placed_cells [file join $src $cell.sch]] {
        set seen [copy_cell $sub $src $check $seen]
    }
    return $seen
}

proc slurp {f} { set h [open $f r]; fconfigure $h -translation binary; set s [read $h]; close $h; return $s }

set check [expr {[lindex $argv 0] eq "-check"}]
set ::stale 0
set from {}
dict for {cell lab} $copied {
    set src [file join $root labs $lab reference]
    foreach c [copy_cell $cell $src $check] {
        if {$c in $own} { error "cell name collision: $lab's $c is also a lab 5 cell" }
        if {[dict exists $from $c] && [dict get $from $c] ne $lab} {
            error "cell name collision: $c is in both [dict get $from $c] and $lab"
        }
        dict set from $c $lab
    }
}
if {$check} {
    if {$::stale} { puts "re-run draw.tcl"; exit 1 }
    puts "copied cells up to date: [join [dict keys $from] {, }]"
    exit 0
}

# ---- drawing helpers --------------------------------------------------------

# Pin name -> {x y dir} of a symbol file (the B 5 pin boxes' centres).
proc sym_pins {cell} {
    global here
    set out {}
    foreach line [split [slurp [file join $here $cell.sym]] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*\mname=([^ \}]+).*\mdir=([a-z]+)} $line -> x1 y1 x2 y2 n d]} {
            dict set out $n [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $d]
        }
    }
    if {![dict size $out]} { error "no pins in $cell.sym" }
    return $out
}

# Place CELL as instance NAME at x y, pins connected by the dict CONN
# (pin -> net).  Every pin of the symbol must be connected, and no other.
proc place {cell name x y conn} {
    set pins [sym_pins $cell]
    foreach p [dict keys $conn] {
        if {![dict exists $pins $p]} { error "$cell has no pin $p (pins: [dict keys $pins])" }
    }
    set lines [list "C {$cell.sym} $x $y 0 0 {name=$name}"]
    dict for {p xyd} $pins {
        if {![dict exists $conn $p]} { error "$name: pin $p of $cell left unconnected" }
        lassign $xyd px py
        lappend lines [xdraw::label [expr {$x + int($px)}] [expr {$y + int($py)}] [dict get $conn $p]]
    }
    return [join $lines \n]
}

# Same-name connection for pins in LIST, plus the explicit pairs in MAP.
proc conn {list {map {}}} {
    set c {}
    foreach p $list { dict set c $p $p }
    return [dict merge $c $map]
}

proc cell {name ports dirs body} {
    global here
    xdraw::write [file join $here $name.sch] [join [list [xdraw::ports -600 -400 $ports $dirs] $body] \n]
    set f [open [file join $here $name.sym] w]
    puts -nonewline $f [xdraw::symbol $name $ports $dirs]
    close $f
}

set WLS {}
for {set r 0} {$r < 16} {incr r} { lappend WLS WL$r }

# ---- bitcol16: one column of 16 bitcells --------------------------------------
# Row r's cell is mirrored in y for odd r in the layout (PITCH.md); the
# schematic only lists them.
set ports [concat {BL BLB} $WLS {VDD VSS}]
set dirs [lmap p $ports {expr {[string match WL* $p] ? "in" : "inout"}}]
set body [list [xdraw::text -600 -480 "MiCE lab 5: one column of the array, 16 course bitcells on BL/BLB (row r on WLr)"]]
for {set r 0} {$r < 16} {incr r} {
    lappend body [place bitcell xc$r 0 [expr {$r * 220}] [conn {BL BLB VDD VSS} [list WL WL$r]]]
}
cell bitcol16 $ports $dirs [join $body \n]

# ---- ctrl_buf: a non-inverting buffer for a control line that fans out
# (PCHB: 5 precharge cells, 40 um of L=0.35 pfet gate per group) ----------------
set body [list [xdraw::text -600 -480 "MiCE lab 5: control buffer, two lvt inverters"] \
    [xdraw::mos pfet_01v8_lvt MP1 0 -100 m A VDD VDD 4 0.35 2] \
    [xdraw::mos nfet_01v8_lvt MN1 0  100 m A VSS VSS 1.5 0.15] \
    [xdraw::mos pfet_01v8_lvt MP2 300 -100 Y m VDD VDD 12 0.35 4] \
    [xdraw::mos nfet_01v8_lvt MN2 300  100 Y m VSS VSS 4 0.15 2]]
cell ctrl_buf {A Y VDD VSS} {in out inout inout} [join $body \n]

# ---- colgroup4: four columns, their precharge, the mux, data-line precharge
# and the write driver: one bit of the 4-bit word --------------------------------
set gports [concat $WLS {PCHB WE D SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 SN SNB VDD VSS}]
set gdirs [lmap p $gports {expr {$p in {SN SNB VDD VSS} ? "inout" : "in"}}]
set body [list [xdraw::text -600 -480 "MiCE lab 5: column group (4 columns -> data lines SN/SNB), labs 2, 3, 4 periphery"]]
for {set c 0} {$c < 4} {incr c} {
    set x [expr {$c * 500}]
    lappend body [place bitcol16 xcol$c $x 0 [conn [concat $WLS {VDD VSS}] [list BL BL$c BLB BLB$c]]]
    lappend body [place precharge xpch$c $x 600 [conn {VDD VSS} [list PCHB pchb_l BL BL$c BLB BLB$c]]]
}
set mux {}
for {set c 0} {$c < 4} {incr c} { lappend mux SEL$c SEL$c SELB$c SELB$c BL$c BL$c BLB$c BLB$c }
lappend body [place colmux4 xmux 500 900 [conn {SN SNB VDD VSS} $mux]]
lappend body [place precharge xpchd 500 1300 [conn {VDD VSS} {PCHB pchb_l BL SN BLB SNB}]]
lappend body [place ctrl_buf xpbuf 0 1300 [conn {VDD VSS} {A PCHB Y pchb_l}]]
lappend body [place write_driver xwd 1000 1300 [conn {WE D VDD VSS} {BL SN BLB SNB}]]
cell colgroup4 $gports $gdirs [join $body \n]

# ---- sleep_header: VDD -> VVDD while SLEEP is low --------------------------------
set body [list [xdraw::text -600 -480 "MiCE lab 5: sleep header, pfet_01v8 (standard Vt) W=$HDR_W L=0.15 nf=$HDR_NF"] \
    [xdraw::mos pfet_01v8 MP_HDR 0 0 VVDD SLEEP VDD VDD $HDR_W 0.15 $HDR_NF]]
cell sleep_header {SLEEP VVDD VDD} {in inout inout} [join $body \n]

# ---- slice16x16: the cell under grade ----------------------------------------------
set ADDR {A0 A1 A2 A3 AB0 AB1 AB2 AB3}
set SELS {SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3}
set ports [concat $ADDR $SELS {D0 D1 D2 D3 WE PCHB SLEEP SN0 SN1 SN2 SN3 SNB0 SNB1 SNB2 SNB3 VDD VSS}]
set dirs [lmap p $ports {expr {[string match SN* $p] ? "out" : ($p in {VDD VSS} ? "inout" : "in")}}]
set body [list [xdraw::text -600 -480 "MiCE lab 5 reference: 16x16 slice (course 6T bitcell), labs 1-4 periphery, sleep header; everything but the header on VVDD"]]
lappend body [place sleep_header xhdr 0 -300 {SLEEP SLEEP VDD VDD VVDD VVDD}]
lappend body [place decoder4to16 xdec 0 0 [conn [concat $ADDR $WLS {VSS}] {VDD VVDD}]]
for {set g 0} {$g < 4} {incr g} {
    lappend body [place colgroup4 xg$g [expr {400 + 300 * $g}] 0 \
        [conn [concat $WLS $SELS {PCHB WE VSS}] [list D D$g SN SN$g SNB SNB$g VDD VVDD]]]
}
cell slice16x16 $ports $dirs [join $body \n]

puts "lab 5 reference drawn in $here (copied: [join [lmap {c l} $from {format %s<-%s $c $l}] {, }])"

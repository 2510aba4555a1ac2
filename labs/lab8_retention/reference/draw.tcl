#!/usr/bin/env tclsh
# draw.tcl -- writes the lab 8 reference schematic and symbol (xschem).
# Run from anywhere, and again whenever the course bitcell changes:
#
#   tclsh labs/lab8_retention/reference/draw.tcl          (draw)
#   tclsh labs/lab8_retention/reference/draw.tcl -check   (copies up to date?)
#
# Cell ret_array (ports below): a trimmed array of the course's own 6T
# bitcell, 2 rows x 4 columns, behind a power gate with a retention mode
# (hand-analysis.md, sections 1-4):
#   MP_HDR    sleep header, sky130_fd_pr__pfet_01v8 (standard Vt), VDD -> VVDD,
#             gate SLEEP: on while SLEEP is low (active)
#   MP_RET    retention switch, pfet_01v8_lvt (L 0.35), VRET <-> VVDD, gate
#             RETB: on while RETB is low, so the array keeps its data on the
#             retention supply while the header is off; its body on VVDD
#   x<r>_<c>  the course bitcell (copied, byte for byte, from
#             labs/lab5_slice/reference: bitcell.sch/.sym) on VVDD; row r
#             on WLr, column c on BLc/BLBc
# VVDD, the array's own supply, is internal: the bench sees VDD and VRET.
#
# The sizes are the variables below; reference/layout/gen_layout.tcl reads
# them from this file.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root tools xschem_draw.tcl]

# ---- sizes (hand-analysis.md, section 4) --------------------------------------
# Header: pfet_01v8 (standard Vt), L 0.15 um, total width HDR_W in HDR_NF fingers.
set HDR_W  4
set HDR_NF 2
# Retention switch: pfet_01v8_lvt, L 0.35 um (the course minimum).
set RSW_W  4
set RSW_NF 2
# The array.
set ROWS 2
set COLS 4

# ---- the course bitcell, copied from lab 5 ---------------------------------------
set bitsrc [file join $root labs lab5_slice reference]
proc slurp {f} { set h [open $f r]; fconfigure $h -translation binary; set s [read $h]; close $h; return $s }
set check [expr {[lindex $argv 0] eq "-check"}]
set stale 0
foreach ext {sch sym} {
    set from [file join $bitsrc bitcell.$ext]
    set to [file join $here bitcell.$ext]
    if {$check} {
        if {![file exists $to] || [slurp $from] ne [slurp $to]} {
            puts "stale: bitcell.$ext differs from lab5_slice/reference"
            set stale 1
        }
    } else {
        file copy -force $from $to
    }
}
if {$check} {
    if {$stale} { puts "re-run draw.tcl"; exit 1 }
    puts "copied cells up to date: bitcell"
    exit 0
}

# Pin name -> {x y} of a symbol file (the B 5 pin boxes' centres).
proc sym_pins {cell} {
    global here
    set out {}
    foreach line [split [slurp [file join $here $cell.sym]] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*\mname=([^ \}]+)} $line -> x1 y1 x2 y2 n]} {
            dict set out $n [list [expr {int(($x1 + $x2) / 2.0)}] [expr {int(($y1 + $y2) / 2.0)}]]
        }
    }
    if {![dict size $out]} { error "no pins in $cell.sym" }
    return $out
}

# Instance NAME of CELL at x y, pins connected by the dict CONN (every pin).
proc place {cell name x y conn} {
    set pins [sym_pins $cell]
    set lines [list "C {$cell.sym} $x $y 0 0 {name=$name}"]
    dict for {p xy} $pins {
        if {![dict exists $conn $p]} { error "$name: pin $p of $cell left unconnected" }
        lassign $xy px py
        lappend lines [xdraw::label [expr {$x + $px}] [expr {$y + $py}] [dict get $conn $p]]
    }
    return [join $lines \n]
}

# ---- ret_array ----------------------------------------------------------------------
set ports {}
for {set r 0} {$r < $ROWS} {incr r} { lappend ports WL$r }
for {set c 0} {$c < $COLS} {incr c} { lappend ports BL$c }
for {set c 0} {$c < $COLS} {incr c} { lappend ports BLB$c }
lappend ports SLEEP RETB VDD VRET VSS
set dirs [lmap p $ports {expr {[string match WL* $p] || $p in {SLEEP RETB} ? "in" : "inout"}}]

set body [list [xdraw::ports -600 -400 $ports $dirs] \
    [xdraw::text -600 -480 "MiCE lab 8 reference: $ROWS x $COLS course bitcells on VVDD; header pfet_01v8 W=$HDR_W L=0.15 nf=$HDR_NF (SLEEP), retention switch pfet lvt W=$RSW_W L=0.35 nf=$RSW_NF (RETB, VRET)"] \
    [xdraw::mos pfet_01v8 MP_HDR -300 -200 VVDD SLEEP VDD VDD $HDR_W 0.15 $HDR_NF] \
    [xdraw::mos pfet_01v8_lvt MP_RET -100 -200 VRET RETB VVDD VVDD $RSW_W 0.35 $RSW_NF]]
for {set r 0} {$r < $ROWS} {incr r} {
    for {set c 0} {$c < $COLS} {incr c} {
        lappend body [place bitcell x${r}_$c [expr {200 * $c}] [expr {200 * $r}] \
            [dict create BL BL$c BLB BLB$c WL WL$r VDD VVDD VSS VSS]]
    }
}
xdraw::write [file join $here ret_array.sch] [join $body \n]
set f [open [file join $here ret_array.sym] w]
puts -nonewline $f [xdraw::symbol ret_array $ports $dirs]
close $f
puts "lab 8 reference drawn in $here (bitcell copied from lab5_slice/reference)"

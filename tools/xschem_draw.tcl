# xschem_draw.tcl -- write xschem schematics and symbols from Tcl.
#
# Used by the reference generators (labs/*/reference/draw.tcl) so that a
# 16-row decoder is drawn by a loop, not by hand-copying 16 instances.
# The output is ordinary xschem: the committed .sch/.sym open in xschem and
# netlist with the kit's xschemrc.  Connectivity is by net labels placed on
# the pins (xschem joins a label that touches a pin), which keeps generated
# schematics readable without routing wires.

namespace eval xdraw {
    variable header "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    variable grid 20
    variable nlab 0
}

# Pin geometry of a symbol made by xdraw::symbol: returns a dict
# pin -> {x y} relative to the instance origin.
proc xdraw::symbol_pins {ports dirs} {
    set ins {}; set outs {}
    foreach p $ports d $dirs {
        if {$p in {VDD VSS VPWR VGND VNB VPB}} continue
        if {$d eq "in"} { lappend ins $p } else { lappend outs $p }
    }
    set n [expr {max([llength $ins], [llength $outs])}]
    set h [expr {20 * $n + 20}]
    set pins {}
    set y [expr {-$h / 2 + 20}]
    foreach p $ins { dict set pins $p [list -80 $y]; incr y 20 }
    set y [expr {-$h / 2 + 20}]
    foreach p $outs { dict set pins $p [list 80 $y]; incr y 20 }
    if {"VDD" in $ports} { dict set pins VDD [list 0 [expr {-$h / 2 - 20}]] }
    if {"VSS" in $ports} { dict set pins VSS [list 0 [expr {$h / 2 + 20}]] }
    return $pins
}

# Text of a subcircuit symbol; pin order in the file is the port order of
# the netlisted .subckt, so it follows PORTS exactly.
proc xdraw::symbol {name ports dirs} {
    set pins [symbol_pins $ports $dirs]
    set ys {}
    dict for {p xy} $pins { lappend ys [lindex $xy 1] }
    set top [expr {min(0, [tcl::mathfunc::min {*}$ys]) + 20}]
    set bot [expr {max(0, [tcl::mathfunc::max {*}$ys]) - 20}]
    set out "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append out "P 4 5 -60 $top 60 $top 60 $bot -60 $bot -60 $top {}\n"
    append out "T {@symname} -55 [expr {$top + 4}] 0 0 0.25 0.25 {}\n"
    append out "T {@name} -55 [expr {$bot - 16}] 0 0 0.2 0.2 {}\n"
    foreach p $ports d $dirs {
        lassign [dict get $pins $p] x y
        set xi [expr {$x < 0 ? $x + 20 : ($x > 0 ? $x - 20 : $x)}]
        set yi [expr {$x == 0 ? ($y < 0 ? $y + 20 : $y - 20) : $y}]
        append out "L 4 $x $y $xi $yi {}\n"
        append out "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$p dir=$d}\n"
        set tx [expr {$x < 0 ? -55 : ($x > 0 ? 55 : 4)}]
        set ty [expr {$x == 0 ? ($y < 0 ? $top + 14 : $bot - 30) : $y - 6}]
        set hj [expr {$x > 0 ? 1 : 0}]
        append out "T {$p} $tx $ty 0 $hj 0.2 0.2 {}\n"
    }
    return $out
}

# A schematic under construction is a list of element lines.
proc xdraw::label {x y net {id ""}} {
    variable nlab
    incr nlab
    return "C {devices/lab_pin.sym} $x $y 0 0 {name=l$nlab sig_type=std_logic lab=$net}"
}

# A MOSFET of the kit with labels on D G S B.  kind: nfet_01v8_lvt, ...
proc xdraw::mos {kind name x y d g s b W L {nf 1}} {
    set lines [list "C {sky130_fd_pr/$kind.sym} $x $y 0 0 {name=$name L=$L W=$W nf=$nf mult=1 model=$kind spiceprefix=X}"]
    # The kit's nfet has D on top, its pfet has S on top.
    set top [expr {[string match p* $kind] ? $s : $d}]
    set bot [expr {[string match p* $kind] ? $d : $s}]
    lappend lines [label [expr {$x + 20}] [expr {$y - 30}] $top]
    lappend lines [label [expr {$x - 20}] $y $g]
    lappend lines [label [expr {$x + 20}] [expr {$y + 30}] $bot]
    lappend lines [label [expr {$x + 20}] $y $b]
    return [join $lines \n]
}

# An instance of one of our own symbols, with a net on every pin.
proc xdraw::inst {sym name x y ports dirs nets} {
    set pins [symbol_pins $ports $dirs]
    set lines [list "C {$sym.sym} $x $y 0 0 {name=$name}"]
    foreach p $ports n $nets {
        lassign [dict get $pins $p] px py
        lappend lines [label [expr {$x + $px}] [expr {$y + $py}] $n]
    }
    return [join $lines \n]
}

# The cell's own pins (ipin/opin/iopin), stacked in a column at x.
proc xdraw::ports {x y ports dirs} {
    set lines {}
    set i 0
    foreach p $ports d $dirs {
        set sym [dict get {in ipin out opin inout iopin} $d]
        lappend lines "C {devices/$sym.sym} $x [expr {$y + 20 * $i}] 0 0 {name=p[incr i] lab=$p}"
    }
    return [join $lines \n]
}

proc xdraw::text {x y s} {
    return "T {$s} $x $y 0 0 0.3 0.3 {}"
}

proc xdraw::write {file body} {
    variable header
    set f [open $file w]
    puts $f $header
    puts $f $body
    close $f
}

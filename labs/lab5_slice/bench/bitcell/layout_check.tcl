#!/usr/bin/env tclsh
# MiCE lab 5 -- layout checks of the reference bitcell.
#
#   tclsh layout_check.tcl ?-out DIR? ?-mag DIR?
#
# 1. regenerates bitcell.mag / bitcell_tap.mag from reference/bitcell_gen.tcl
#    into DIR/layout (or uses the .mag files in -mag DIR);
# 2. tiles them (columns mirrored in x, rows mirrored in y, a tap row below
#    and a mirrored tap row above) into 2x2 and 4x4 arrays;
# 3. drc(full) on the lone cell, the tap row, the 2x2 and the 4x4 arrays
#    (hierarchical, and flattened);
# 4. LVS (netgen, sky130A setup) of the lone cell against the xschem
#    schematic, and of the FLATTENED 2x2 and 4x4 arrays, with every subcell
#    label removed and only the array's pins labelled, against an array of
#    schematic cells -- so well, substrate and VSS-line ties are proven by
#    geometry, not by label names.
# Pass criteria: arrays drc count 0; lone tap and lone cell may only show the
# tap/latch-up rules (nwell.4, LU.2, LU.3), which need a tap row / a cell;
# LVS "Circuits match uniquely" and no property errors.
# Everything is written under DIR (default a fresh folder in /tmp).

set here [file dirname [file normalize [info script]]]
set repo [file normalize [file join $here .. .. .. ..]]
set ref  $repo/labs/lab5_slice/reference
set pdk  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rc   $pdk/sky130A/libs.tech/magic/sky130A.magicrc

array set opt [list -out "" -mag ""]
foreach {k v} $argv { if {![info exists opt($k)]} { puts stderr "unknown option $k"; exit 2 }; set opt($k) $v }
if {$opt(-out) eq ""} { set opt(-out) /tmp/mice_bitcell_layout.[pid].[clock seconds] }
set out [file normalize $opt(-out)]
if {[string first $repo/ $out/] == 0} { puts stderr "refusing to write inside the repository"; exit 2 }
set lay $out/layout
file mkdir $lay

proc magic {script log} {
    global rc lay
    set f [open $lay/$script.tcl w]; puts $f [set ::$script]; close $f
    catch {exec sh -c "cd $lay && magic -dnull -noconsole -rcfile $rc $script.tcl > $log 2>&1 < /dev/null"}
    set f [open $log]; set t [read $f]; close $f
    return $t
}

# ------------------------------------------------------------ 1. cells
if {$opt(-mag) eq ""} {
    set env(MICE_OUT) $lay
    catch {exec sh -c "cd $lay && MICE_OUT=$lay magic -dnull -noconsole -rcfile $rc $ref/bitcell_gen.tcl > $lay/gen.log 2>&1 < /dev/null"}
} else {
    foreach c {bitcell bitcell_tap} { file copy -force [file join $opt(-mag) $c.mag] $lay/$c.mag }
}
foreach c {bitcell bitcell_tap} {
    if {![file exists $lay/$c.mag]} { puts stderr "missing $lay/$c.mag (see $lay/gen.log)"; exit 2 }
}
# the committed .mag files must be what the generator draws
set stale {}
if {$opt(-mag) eq ""} {
    foreach c {bitcell bitcell_tap} {
        set body {}
        foreach fn [list $ref/$c.mag $lay/$c.mag] {
            if {![file exists $fn]} { lappend body ""; continue }
            set f [open $fn]; set t [read $f]; close $f
            lappend body [regsub -all -line {^timestamp.*$} $t ""]
        }
        if {[lindex $body 0] ne [lindex $body 1]} { lappend stale $c }
    }
}
# pitch from the FIXED_BBOX properties (internal units of 0.005 um)
proc bbox {cell} {
    global lay
    set f [open $lay/$cell.mag]; set t [read $f]; close $f
    if {![regexp {string FIXED_BBOX (\d+) (\d+) (\d+) (\d+)} $t -> a b c d]} { error "no FIXED_BBOX in $cell" }
    if {![regexp {magscale 1 2} $t]} { error "$cell.mag not in 0.005 um units" }
    return [list [expr {$c-$a}] [expr {$d-$b}]]
}
lassign [bbox bitcell] WC HC
lassign [bbox bitcell_tap] WT HT
if {$WT != $WC} { puts stderr "tap width $WT != cell width $WC"; exit 2 }
set um 0.005

# ------------------------------------------------------------ 2. arrays
proc use {f cell id x y fx fy w h} {
    # fx/fy: mirror in x / y inside the pitch box placed at (x,y)
    set a [expr {$fx ? -1 : 1}]; set e [expr {$fy ? -1 : 1}]
    set c [expr {$fx ? $x + $w : $x}]; set ff [expr {$fy ? $y + $h : $y}]
    puts $f "use $cell $id\ntimestamp 0\ntransform $a 0 $c 0 $e $ff\nbox 0 0 $w $h"
}
proc write_array {name R C} {
    global lay WC HC HT
    set f [open $lay/$name.mag w]
    puts $f "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
    for {set c 0} {$c < $C} {incr c} {
        set x [expr {$c*$WC}]
        use $f bitcell_tap tapb_$c $x 0 [expr {$c%2}] 0 $WC $HT
        for {set r 0} {$r < $R} {incr r} {
            use $f bitcell cell_${r}_$c $x [expr {$HT + $r*$HC}] [expr {$c%2}] [expr {$r%2}] $WC $HC
        }
        # the top row of an even block is mirrored, so its y=0 edge faces up
        set topflip [expr {$R % 2 == 0}]
        use $f bitcell_tap tapt_$c $x [expr {$HT + $R*$HC}] [expr {$c%2}] $topflip $WC $HT
    }
    puts $f "<< end >>"
    close $f
}
foreach {R C} {2 2 4 4} { write_array arr${R}x$C $R $C }

# ------------------------------------------------------------ 3. DRC
set drc_script {
proc drcrun {cell {flat 0}} {
    load $cell
    select top cell
    expand
    if {$flat} {
        flatten -nolabels ${cell}_flat
        load ${cell}_flat
        select top cell
        set cell ${cell}_flat
    }
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    set why {}
    foreach {w b} [drc listall why] { lappend why "$w ([llength $b])"; incr n [llength $b] }
    puts "MICE_DRC $cell $n [list $why]"
}
foreach c {bitcell bitcell_tap arr2x2 arr4x4} { drcrun $c }
foreach c {arr2x2 arr4x4} { drcrun $c 1 }
quit -noprompt
}
set t [magic drc_script $out/drc.log]
set drc {}
foreach l [split $t \n] { if {[regexp {^MICE_DRC (\S+) (\d+) (.*)$} $l -> c n w]} { dict set drc $c [list $n [lindex $w 0]] } }

# ------------------------------------------------------------ 4. LVS
# array labels (flat cell), coordinates in um
proc arraylabels {R C} {
    global WC HC HT um
    set wc [expr {$WC*$um}]; set hc [expr {$HC*$um}]; set ht [expr {$HT*$um}]
    set s ""
    for {set c 0} {$c < $C} {incr c} {
        set x0 [expr {$c*$wc}]
        foreach {n lx} [list BL 0.485 BLB [expr {$wc-0.485}]] {
            set x [expr {$c%2 ? $x0 + $wc - $lx : $x0 + $lx}]
            append s "box [format %.3f [expr {$x-0.05}]]um 0.40um [format %.3f [expr {$x+0.05}]]um 0.50um\nlabel ${n}$c FreeSans 0.1 0 0 0 c metal2\nport make\n"
        }
    }
    for {set r 0} {$r < $R} {incr r} {
        set y [expr {$ht + $r*$hc + ($r%2 ? $hc - 0.845 : 0.845)}]
        append s "box 1.0um [format %.3f [expr {$y-0.05}]]um 1.1um [format %.3f [expr {$y+0.05}]]um\nlabel WL$r FreeSans 0.1 0 0 0 c metal1\nport make\n"
    }
    append s "box 1.0um 0.08um 1.1um 0.18um\nlabel VDD FreeSans 0.1 0 0 0 c metal1\nport make\n"
    append s "box 1.0um 0.51um 1.1um 0.61um\nlabel VSS FreeSans 0.1 0 0 0 c metal1\nport make\n"
    return $s
}
set ext_script "load bitcell\nselect top cell\nextract all\next2spice lvs\next2spice -o bitcell.spice\n"
foreach {R C} {2 2 4 4} {
    set a arr${R}x$C
    append ext_script "load $a\nselect top cell\nexpand\nflatten -nolabels ${a}_flat\nload ${a}_flat\nselect top cell\n"
    append ext_script [arraylabels $R $C]
    append ext_script "extract all\next2spice lvs\next2spice -o ${a}_flat.spice\n"
}
append ext_script "quit -noprompt\n"
magic ext_script $out/extract.log

# schematic netlists
file mkdir $out/sch
catch {exec xschem -n -s -q -x --rcfile $pdk/sky130A/libs.tech/xschem/xschemrc \
           --tcl "set top_subckt 1; set lvs_netlist 1" -o $out/sch $ref/bitcell.sch >& $out/sch/xschem.log}
set f [open $out/sch/bitcell.spice]; set cellsp [read $f]; close $f
foreach {R C} {2 2 4 4} {
    set a arr${R}x$C
    set f [open $out/sch/${a}_flat.spice w]
    puts $f $cellsp
    set pins {}
    for {set c 0} {$c < $C} {incr c} { lappend pins BL$c BLB$c }
    for {set r 0} {$r < $R} {incr r} { lappend pins WL$r }
    lappend pins VDD VSS
    puts $f ".subckt ${a}_flat [join $pins]"
    for {set r 0} {$r < $R} {incr r} { for {set c 0} {$c < $C} {incr c} {
        puts $f "X${r}_$c BL$c BLB$c WL$r VDD VSS bitcell"
    } }
    puts $f ".ends"
    close $f
}
set lvs {}
foreach c {bitcell arr2x2_flat arr4x4_flat} {
    catch {exec sh -c "cd $out && netgen -batch lvs \"layout/$c.spice $c\" \"sch/$c.spice $c\" $pdk/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_$c.out > lvs_$c.log 2>&1 < /dev/null"}
    set r "no report"
    if {[file exists $out/lvs_$c.out]} {
        set f [open $out/lvs_$c.out]; set t [read $f]; close $f
        set ok [regexp {Final result: Circuits match uniquely} $t]
        set perr [regexp -nocase {property errors|Property error} $t]
        regexp {Number of devices: (\d+)\s+\|Number of devices: (\d+)} $t -> d1 d2
        set r [expr {$ok && !$perr ? "match uniquely, no property errors" : "FAIL"}]
        if {[info exists d1]} { append r " ($d1 / $d2 devices)"; unset d1 }
    }
    dict set lvs $c $r
}

# ------------------------------------------------------------ report
set fail 0
set allowed {nwell.4 LU.2 LU.3}
puts "pitch: [format %.3f [expr {$WC*$um}]] x [format %.3f [expr {$HC*$um}]] um (tap row [format %.3f [expr {$HT*$um}]] um)"
foreach c {bitcell bitcell_tap arr2x2 arr4x4 arr2x2_flat arr4x4_flat} {
    if {![dict exists $drc $c]} { puts "DRC $c: no result"; set fail 1; continue }
    lassign [dict get $drc $c] n why
    set bad {}
    foreach w $why {
        set okw 0
        foreach a $allowed { if {[string first "($a)" $w] >= 0} { set okw 1 } }
        if {!$okw || [string match arr* $c]} { lappend bad $w }
    }
    set v [expr {[llength $bad] ? "FAIL" : "pass"}]
    if {[llength $bad]} { set fail 1 }
    puts "DRC $c: $n errors -> $v [expr {[llength $why] ? "[join $why {; }]" : ""}]"
}
dict for {c r} $lvs {
    puts "LVS $c: $r"
    if {![string match "match uniquely*" $r]} { set fail 1 }
}
if {$opt(-mag) eq ""} {
    if {[llength $stale]} { puts "committed .mag differs from the generator output: [join $stale]"; set fail 1 } else { puts "committed bitcell.mag / bitcell_tap.mag equal the generator output" }
}
puts "run folder: $out"
puts [expr {$fail ? "RESULT: FAIL" : "RESULT: PASS"}]
exit $fail

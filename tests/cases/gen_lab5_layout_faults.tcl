#!/usr/bin/env tclsh
# gen_lab5_layout_faults.tcl OUTDIR -- bad layouts of the lab 5 slice,
# generated from the committed reference: each case is a full copy of the
# reference submission folder (labs/lab5_slice/reference, its layout/ folder
# included) whose layout is changed by a Magic script, plus a one-line
# EXPECT in the format tests/common.tcl `check_case` reads:
#
#     lab 5 verdict graded check C field F
#
# C the check (report.json `checks`, lib/mice/physical.tcl) that must fail,
# F the field that shows it (for rules: the rule of a reported violation).
# The geometry to change is read from the .mag files (not fixed
# coordinates), so the cases follow the layout when it is regenerated.
#
#   tclsh tests/cases/gen_lab5_layout_faults.tcl ?OUTDIR?
#       cases go to OUTDIR/lab5_layout/<case> (OUTDIR default
#       tests/cases/generated, ignored by git).
#
# Cases
#   rules_ring_removed  the p+ guard ring around the whole 16x16 array (the
#                       only p+ tap drawn in the top cell slice16x16) erased:
#                       the 1,024 array nfets are enclosed by no p+ loop (the
#                       tap rows are open strips).  Caught by the course rule
#                       script (guard_ring).  The tap rows still tie the
#                       substrate, so DRC and LVS still pass.
#   lvs_resized_layout, lvs_device_open, lvs_net_short
#                       lab 3's planted write-driver faults (narrowed chain,
#                       BL drain contact removed, BL-VDD metal2 bridge), made
#                       by gen_lab234_layout_faults.tcl and carried into the
#                       slice's copy of write_driver.mag (the same cell), so
#                       all four write drivers carry them: LVS fails.
#   drc_array_spacing   in the array, column 0 of group 0, rows 4..7: the
#                       bitline BL (metal2, 0.26 um) widened by 0.11 um
#                       towards the VSS line on the column edge, cutting their
#                       spacing from 0.225 to 0.115 um (met2.2: 0.14).  Nothing
#                       is shorted: LVS and the rule script still pass; Magic
#                       (and KLayout) DRC fail.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root lib mice physical.tcl]

set ref [file join $root labs lab5_slice reference]
set out [file join [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $here generated]}] lab5_layout]
set top slice16x16

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# Full copy of the reference submission (its layout/ folder included).
proc new_case {name check field} {
    global ref out
    set d [file join $out $name]
    file delete -force $d
    file mkdir [file dirname $d]
    file copy $ref $d
    spit [file join $d EXPECT] "[list lab 5 verdict graded check $check field $field]\n"
    return $d
}

# Run a Magic script inside a case's layout folder (only that folder on the
# search path: the kit's libraries hold cells named precharge, write_driver).
proc magic_edit {dir script} {
    set f [file join $dir mice_fault.tcl]
    spit $f "path search .\n$script\nquit -noprompt\n"
    set r [mice::physical::run $dir 120 [list magic -dnull -noconsole -rcfile [mice::physical::magicrc] $f] [file join $dir mice_fault.log]]
    file delete $f [file join $dir mice_fault.log]
    if {[dict get $r status] ne "ok"} { error "magic edit in $dir failed: $r" }
}

proc box {x1 y1 x2 y2} { format "box values %.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2 }

# Transform {a b c d e f} (um) of instance ID of cell CHILD in FILE.
proc use_xf {file child id} {
    set t [slurp $file]
    if {![regexp {magscale 1 2} $t]} { error "$file: expected magscale 1 2" }
    set re "use $child +$id\[^\n\]*\n(?:timestamp \[^\n\]*\n)?transform (\[-0-9 \]+)\n"
    if {![regexp $re $t -> xf]} { error "no use of $child as $id in $file" }
    lassign $xf a b c d e f
    list $a $b [expr {$c*0.005}] $d $e [expr {$f*0.005}]
}
# Port label rectangle (um) of NAME on LAYER in FILE.
proc label_rect {file layer name} {
    foreach line [split [slurp $file] \n] {
        if {[regexp {^[rf]label (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> l x1 y1 x2 y2 n] && $l eq $layer && $n eq $name} {
            return [list [expr {$x1*0.005}] [expr {$y1*0.005}] [expr {$x2*0.005}] [expr {$y2*0.005}]]
        }
    }
    error "no $layer label $name in $file"
}

# ---- rules_ring_removed -------------------------------------------------------
set d [new_case rules_ring_removed rules guard_ring]
set lay [file join $d layout]
set mag [file join $lay $top.mag]
set taps [mice::physical::mag_rects $mag {psubdiff psubdiffcont}]
if {[llength $taps] < 4} { error "expected the array's p+ ring in $mag, found [llength $taps] p+ tap rectangles" }
set s [list "load $top"]
foreach r $taps {
    lappend s [box {*}$r] "erase psubdiff" "erase psubdiffcont"
}
lappend s "save $top"
magic_edit $lay [join $s \n]
if {[llength [mice::physical::mag_rects $mag {psubdiff psubdiffcont}]]} { error "the p+ ring is still in $mag" }

# ---- drc_array_spacing --------------------------------------------------------
set d [new_case drc_array_spacing drc errors]
set lay [file join $d layout]
set mag [file join $lay $top.mag]
# group 0 at its transform in the top, column 0 at its own in colgroup4
# (both unmirrored), rows at the bitcell pitch above the tap row
lassign [use_xf $mag colgroup4 xg0] a - gx - e gy
if {$a != 1 || $e != 1} { error "group 0 is expected unmirrored in $mag" }
lassign [use_xf [file join $lay colgroup4.mag] bitcol16 col0] a - cx - e cy
if {$a != 1 || $e != 1} { error "column 0 is expected unmirrored in colgroup4.mag" }
lassign [label_rect [file join $lay bitcell.mag] metal2 BL] bx1 - bx2 -
lassign [label_rect [file join $lay bitcell.mag] metal2 VSS] vx1 - vx2 -
set bt [file join $lay bitcol16.mag]
lassign [use_xf $bt bitcell r4] - - - - - y4
lassign [use_xf $bt bitcell r7] - - - - e7 y7
set x0 [expr {$gx + $cx}]
set y0 [expr {$gy + $cy}]
# BL's left edge moved 0.11 um towards VSS (left of BL in an unmirrored column)
set gap [expr {$bx1 - $vx2}]
if {$gap - 0.11 >= 0.14 || $gap - 0.11 <= 0} { error "BL to VSS spacing [format %.3f $gap] um: a 0.11 um cut would not give a spacing error" }
set y1 [expr {$y0 + $y4 + 0.2}]; set y2 [expr {$y0 + $y7 - 0.2}]
magic_edit $lay [join [list "load $top" [box [expr {$x0 + $bx1 - 0.11}] $y1 [expr {$x0 + $bx1}] $y2] "paint metal2" "save $top"] \n]


# lab 3's planted faults, in the slice's write drivers
set w3 [file join [file dirname $out] lab5_from_lab3]
file delete -force $w3
exec [info nameofexecutable] [file join $here gen_lab234_layout_faults.tcl] $w3
set wd [file join $ref layout write_driver.mag]
if {[slurp $wd] ne [slurp [file join $root labs lab3_write_driver reference layout write_driver.mag]]} {
    error "the slice's write_driver.mag is not lab 3's: the planted faults would not apply"
}
foreach {name field} {lvs_resized_layout property_errors lvs_device_open match lvs_net_short match} {
    set d [new_case $name lvs $field]
    file copy -force [file join $w3 lab3 $name layout write_driver.mag] [file join $d layout write_driver.mag]
}
file delete -force $w3
puts "lab 5 layout cases written under $out"

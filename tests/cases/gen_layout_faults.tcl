#!/usr/bin/env tclsh
# gen_layout_faults.tcl -- bad layout submissions generated from the lab 1
# reference, each a full copy of the submission folder (schematics copied as
# they are, layout mutated by a Magic script), each with a one-line EXPECT.
#
#   tclsh tests/cases/gen_layout_faults.tcl ?OUTDIR?
#       cases go to OUTDIR/lab1_layout/<case>; OUTDIR default
#       tests/cases/generated (ignored by git), as the other generators.
#
# EXPECT is one line, a Tcl dict:  lab 1 verdict graded check C field F
# C is the check of report.json `checks` / physical.tcl that must fail and
# F the field that shows it:
#   drc errors | lvs match | lvs property_errors | lvs pin_errors |
#   rules guard_ring | rules pfet_lvt_length | rules device_type | rules forbidden_cell
# (for rules, F is the rule of a violation that must be reported).
#
# Cases (all mutate decoder4to16 or a per-instance copy of row_driver, so one
# row is hit and the others stay intact):
#   drc_m1_spacing    a predecoder address lead widened to 0.10 um from its neighbour
#   lvs_device_open   row 5 wordline pfet (MP_WL) loses its drain contact
#   lvs_net_short     metal1 bridge between those two address leads
#   lvs_resized_only  row 5 MP_WL narrowed by 0.5 um in the layout only
#   lvs_pin_swap      labels A0 and A1 swapped on the top cell
#   rules_ring_removed the p+ guard ring around column B's nfets erased
#   rules_ring_open   one side of that ring erased (taps remain, ring open)
#   rules_pfet_short  row 5 MP_WL drawn with L = 0.15 um       (rules pfet_lvt_length)
#   rules_device_type row 5 MN_WL drawn as a standard-Vt nfet   (rules device_type)
#   rules_kit_cell    a kit standard cell instantiated in the top (rules forbidden_cell;
#                     the grader refuses the submission first)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root lib mice physical.tcl]

set ref [file join $root labs lab1_decoder reference]
set out [file join [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $here generated]}] lab1_layout]
set top decoder4to16

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# Full copy of the reference submission.
proc new_case {name expect} {
    global ref out
    set d [file join $out $name]
    file delete -force $d
    file mkdir [file dirname $d]
    file copy $ref $d
    lassign $expect check field
    spit [file join $d EXPECT] "[list lab 1 verdict graded check $check field $field]\n"
    return $d
}

# Run a Magic script inside the case's layout folder.
proc magic_edit {dir script} {
    set f [file join $dir mice_fault.tcl]
    spit $f "$script\nquit -noprompt\n"
    set r [mice::physical::run $dir 120 [list magic -dnull -noconsole -rcfile [mice::physical::magicrc] $f] [file join $dir mice_fault.log]]
    file delete $f [file join $dir mice_fault.log]
    if {[dict get $r status] ne "ok"} { error "magic edit in $dir failed: $r" }
}

# Rectangles (um) of LAYER in a .mag file (own paint only).
proc rects {file layer} { mice::physical::mag_rects $file [list $layer] }

proc box {x1 y1 x2 y2} { format "box values %.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2 }

# Two minimum-width (0.14 um) horizontal metal1 lines of the top cell that
# overlap in x by > 1 um with a vertical gap between 0.25 and 0.60 um: the
# lowest such pair is the first predecoder stage's two address leads (its
# A and B rails, two different nets) -> {lower upper}.  Thinner pieces are
# slivers of wide straps, skipped.
proc jog_pair {mag} {
    set r [lsort -real -index 1 [rects $mag metal1]]
    foreach a $r {
        lassign $a ax1 ay1 ax2 ay2
        if {$ay2 - $ay1 > 0.15 || $ay2 - $ay1 < 0.13 || $ax2 - $ax1 < 1.5} continue
        foreach b $r {
            lassign $b bx1 by1 bx2 by2
            if {$by2 - $by1 > 0.15 || $by2 - $by1 < 0.13} continue
            set gap [expr {$by1 - $ay2}]
            set ov [expr {min($ax2,$bx2) - max($ax1,$bx1)}]
            if {$gap > 0.25 && $gap < 0.60 && $ov > 1.0} { return [list $a $b] }
        }
    }
    error "no pair of metal1 leads found in $mag"
}

# Give instance INST its own copy of row_driver named row_driver_f.
proc private_row {lay inst} {
    set t [slurp [file join $lay row_driver.mag]]
    spit [file join $lay row_driver_f.mag] $t
    set m [file join $lay decoder4to16.mag]
    set t [slurp $m]
    if {![regsub -line "^use row_driver(\\s+$inst)\$" $t "use row_driver_f\\1" t]} {
        error "instance $inst not found in $m"
    }
    spit $m $t
}

# The wordline pfet of row_driver: the widest pfet gate; its drain contact
# (the pdiffc strip just above it) and source contact (just below).
proc mp_wl {mag} {
    set best {}
    foreach r [rects $mag pmoslvt] {
        if {$best eq "" || [lindex $r 2]-[lindex $r 0] > [lindex $best 2]-[lindex $best 0]} { set best $r }
    }
    set drain {}
    foreach c [rects $mag pdiffc] {
        if {[lindex $c 1] > [lindex $best 3] && ($drain eq "" || [lindex $c 1] < [lindex $drain 1])} { set drain $c }
    }
    set source {}
    foreach c [rects $mag pdiffc] {
        if {[lindex $c 3] < [lindex $best 1] && ($source eq "" || [lindex $c 3] > [lindex $source 3])} { set source $c }
    }
    return [list $best $drain $source]
}

file mkdir $out
set made {}

# --- DRC: metal1 spacing cut to 0.10 um (same net widened, nothing shorted)
set d [new_case drc_m1_spacing "drc errors"]
set mag [file join $d layout $top.mag]
lassign [jog_pair $mag] a b
lassign $a ax1 ay1 ax2 ay2
set bx1 [lindex $b 0]; set by1 [lindex $b 1]; set bx2 [lindex $b 2]
set x1 [expr {max($ax1,$bx1)}]; set x2 [expr {min($ax2,$bx2)}]
magic_edit [file join $d layout] "load $top\n[box $x1 $ay2 $x2 [expr {$by1 - 0.10}]]\npaint metal1\nsave $top"
lappend made drc_m1_spacing

# --- LVS: a net shorted (bridge between the same two jogs)
set d [new_case lvs_net_short "lvs match"]
set xm [expr {($x1+$x2)/2.0}]
magic_edit [file join $d layout] "load $top\n[box $xm $ay2 [expr {$xm+0.3}] $by1]\npaint metal1\nsave $top"
lappend made lvs_net_short

# --- LVS: row 5's wordline pfet opened (drain contact removed)
set d [new_case lvs_device_open "lvs match"]
set lay [file join $d layout]
private_row $lay xrowB2
lassign [mp_wl [file join $lay row_driver_f.mag]] g c
lassign $c cx1 cy1 cx2 cy2
# erasing the contact takes its li with it: put the li strip back
magic_edit $lay "load row_driver_f\n[box $cx1 $cy1 $cx2 $cy2]\nerase pdiffc\npaint pdiff\npaint locali\nsave row_driver_f"
lappend made lvs_device_open

# --- LVS property only: row 5's MP_WL 0.5 um narrower in the layout
set d [new_case lvs_resized_only "lvs property_errors"]
set lay [file join $d layout]
private_row $lay xrowB2
lassign [mp_wl [file join $lay row_driver_f.mag]] g c cs
lassign $g gx1 gy1 gx2 gy2
set nx [expr {$gx2 - 0.5}]
magic_edit $lay [join [list "load row_driver_f" \
    [box [expr {$nx-0.06}] [lindex $c 1] [expr {$gx2+0.05}] [lindex $c 3]] "erase pdiffc" "paint pdiff" "paint locali" \
    [box [expr {$nx-0.06}] [lindex $cs 1] [expr {$gx2+0.05}] [lindex $cs 3]] "erase pdiffc" "paint pdiff" "paint locali" \
    [box $nx [expr {[lindex $cs 1]-0.1}] [expr {$gx2+0.05}] [expr {[lindex $c 3]+0.1}]] "erase pdiff" "erase pmoslvt" \
    [box $nx $gy1 $gx2 $gy2] "paint poly" \
    "save row_driver_f"] \n]
lappend made lvs_resized_only

# --- LVS pins: labels A0 and A1 swapped (each keeps its place and port index)
set d [new_case lvs_pin_swap "lvs pin_errors"]
set mag [file join $d layout $top.mag]
set t [slurp $mag]
set n 0
set t [regsub -all -line {^(\S+label .* )A0$} $t {\1@@A0@@}]
set t [regsub -all -line {^(\S+label .* )A1$} $t {\1A0}]
set t [string map {@@A0@@ A1} $t]
if {[string first " A1\n" $t] < 0} { error "label swap failed in $mag" }
spit $mag $t
lappend made lvs_pin_swap

# --- rules: column B's p+ guard ring removed / opened
set d [new_case rules_ring_removed "rules guard_ring"]
set mag [file join $d layout $top.mag]
# the ring around column B's nfets: left edge = the p tap strip nearest to
# the right of B's n-ring; found as the top cell's rightmost closed p loop.
set pt [concat [rects $mag psubdiff] [rects $mag psubdiffcont]]
set x2 [lindex [lsort -real -decreasing [lmap q $pt {lindex $q 2}]] 0]
set ys [lsort -real [concat {*}[lmap q $pt {expr {[lindex $q 2] > $x2 - 0.01 ? "[lindex $q 1] [lindex $q 3]" : ""}}]]]
set ry1 [lindex $ys 0]; set ry2 [lindex $ys end]
# left side of that loop: the rightmost vertical p strip left of x2 - 1 spanning ry1..ry2
set x1 ""
foreach q $pt {
    lassign $q qx1 qy1 qx2 qy2
    if {$qx2 < $x2 - 1 && $qy2 - $qy1 > ($ry2 - $ry1) * 0.5 && ($x1 eq "" || $qx1 > $x1)} { set x1 $qx1 }
}
if {$x1 eq ""} { error "ring of column B not found in $mag" }
magic_edit [file join $d layout] [join [list "load $top" \
    [box $x1 $ry1 $x2 $ry2] "select area psubdiff" \
    "erase psubdiff" "erase psubdiffcont" \
    "[box $x1 $ry1 [expr {$x1+0.17}] $ry2]" "erase locali" \
    "[box [expr {$x2-0.17}] $ry1 $x2 $ry2]" "erase locali" \
    "[box $x1 $ry1 $x2 [expr {$ry1+0.17}]]" "erase locali" \
    "[box $x1 [expr {$ry2-0.17}] $x2 $ry2]" "erase locali" \
    "save $top"] \n]
lappend made rules_ring_removed

set d [new_case rules_ring_open "rules guard_ring"]
magic_edit [file join $d layout] [join [list "load $top" \
    [box [expr {$x1+0.17}] [expr {$ry2-0.17}] [expr {$x2-0.17}] $ry2] \
    "erase psubdiff" "erase psubdiffcont" "erase locali" \
    "save $top"] \n]
lappend made rules_ring_open

# --- rules: a short-channel lvt pfet (L 0.35 -> 0.15 um) in row 5
set d [new_case rules_pfet_short "rules pfet_lvt_length"]
set lay [file join $d layout]
private_row $lay xrowB2
lassign [mp_wl [file join $lay row_driver_f.mag]] g c
lassign $g gx1 gy1 gx2 gy2
set yk [expr {$gy1 + 0.15}]
magic_edit $lay [join [list "load row_driver_f" \
    [box $gx1 $yk $gx2 $gy2] "erase pmoslvt" "paint pdiff" \
    [box [expr {$gx1-0.13}] $yk $gx1 $gy2] "erase poly" \
    [box $gx2 $yk [expr {$gx2+0.1}] $gy2] "erase poly" \
    "save row_driver_f"] \n]
lappend made rules_pfet_short

# --- rules: a standard-Vt nfet (not allowed in lab 1) as row 5's MN_WL
set d [new_case rules_device_type "rules device_type"]
set lay [file join $d layout]
private_row $lay xrowB2
set best {}
foreach r [rects [file join $lay row_driver_f.mag] nmoslvt] {
    if {$best eq "" || [lindex $r 2]-[lindex $r 0] > [lindex $best 2]-[lindex $best 0]} { set best $r }
}
magic_edit $lay [join [list "load row_driver_f" [box {*}$best] "erase nmoslvt" "paint nmos" "save row_driver_f"] \n]
lappend made rules_device_type

# --- rules: a kit standard cell placed beside the decoder
set d [new_case rules_kit_cell "rules forbidden_cell"]
magic_edit [file join $d layout] [join [list "load $top" "box values -10um 0um -10um 0um" \
    "getcell sky130_fd_sc_hd__inv_1 child 0 0" "save $top"] \n]
# The grader refuses it before any check runs (a layout may use only cells
# of its own folder); the rule script, run on its own (tests/physical.test),
# names the kit cell too.
spit [file join $d EXPECT] "[list lab 1 verdict rejected reason {decoder4to16.mag:[0-9]+: uses cell 'sky130_fd_sc_hd__inv_1'.*only cells of its own folder} check rules field forbidden_cell]\n"
lappend made rules_kit_cell

puts "generated [llength $made] layout fault cases in $out: [join $made {, }]"

#!/usr/bin/env tclsh
# gen_lab234_layout_faults.tcl OUTDIR -- bad layouts of labs 2, 3 and 4: the
# brief's two layout proof cases and lab 3's planted faults, generated from
# the committed references: each case is a full copy of the reference
# submission folder whose layout (layout/CELL.mag) is changed by a Magic
# script, plus an EXPECT file in the
# format of tests/common.tcl `check_case` (verdict, fails {VIEW {ROWS}},
# checks_fail {CHECKS}).  The geometry to change is found in the .mag file
# itself (not from fixed coordinates), so the cases follow the layouts.
#
#   tclsh tests/cases/gen_lab234_layout_faults.tcl ?OUTDIR?
#       cases go to OUTDIR/lab2/<case> and OUTDIR/lab4/<case> (OUTDIR default
#       tests/cases/generated), next to gen_lab234_cases.tcl's.
#
# Lab 2 (precharge)
#   equaliser_open   the brief's case: the equaliser MP_EQ opened in the
#                    layout -- its gate poly is cut between the device and the
#                    PCHB poly bar (DRC-clean: the gate keeps its 0.13 um end
#                    cap, the cut is wider than the poly spacing).  LVS finds
#                    a device whose gate is no net of the schematic: the
#                    netlists do not match.  A layout that fails LVS has no
#                    extracted view to grade, so its extracted rows, the
#                    model rows and the pex check are lost too.  (Simulated
#                    anyway, the floating gate conducted enough to pass t_eq
#                    at tt 27 C, 286 ps, and failed it at ss 85 C: figures of
#                    a circuit that is not the submission's.)
# Lab 3 (write driver): the fault planter's four layout faults
#   lvs_resized_layout  the pull-down chain's diffusion (MN_BLE, MN_BLD,
#                    MN_BBD, MN_BBE) narrowed by 0.3 um at its top edge in the
#                    layout only (W 2.0 -> 1.7 um; the contacts shortened with
#                    it, keeping their enclosure): LVS property errors.
#   lvs_device_open  the BL-side drain contact of MN_BLE removed (the
#                    diffusion stays): the chain no longer reaches BL.
#   lvs_net_short    a metal2 bridge between the BL and VDD lines.
#   drc_spacing_cut  the BL line (metal2) widened by 0.11 um towards the VSS
#                    line over 1 um, cutting their spacing from 0.225 to
#                    0.115 um (met2.2: 0.14); nothing is shorted.
# Labs 2 and 4 get the planter's other faults the same way:
#   lab 2  lvs_resized_layout (the precharge pair's diffusion narrowed by
#          0.3 um at its top: W 3.5 -> 3.2 um, layout only), lvs_device_open
#          (the first p+ contact removed), lvs_net_short (a BL-VDD metal2
#          bridge), drc_spacing_cut (BL widened towards VSS: 0.115 um)
#   lab 4  lvs_resized_layout (column 0's four pfets narrowed by 0.3 um at
#          their right end, layout only), lvs_device_open (column 0's first
#          p+ contact removed), lvs_net_short (a metal2 bridge from BL0 to
#          the next metal2 line on its right)
# Lab 4 (column mux)
#   spacing_cut      the brief's case: column 0's metal2 SN riser widened
#                    by 0.06 um towards the BL0 line, cutting their spacing
#                    from 0.155 to 0.095 um (met2.2: 0.14).  Nothing is
#                    shorted: LVS and the rule script still pass; Magic and
#                    KLayout DRC fail.

set here [file dirname [file normalize [info script]]]
source [file join $here layout_faults.tcl]
set out [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $here generated]}]

# ---- lab 2: the equaliser opened ---------------------------------------------
set ref [file join $labs lab2_precharge reference]
set d [file join $out lab2 equaliser_open]
mutate::copy_submission $ref $d
set lay [file join $d layout]
set mag [file join $lay precharge.mag]
# The equaliser is the middle one of the three pfet gates (by x).
set gates [lsort -real -index 0 [rects $mag pmoslvt]]
if {[llength $gates] != 3} { error "expected 3 pfet gates in $mag, found [llength $gates]" }
lassign [lindex $gates 1] gx1 gy1 gx2 gy2
# Cut 0.30 um of its poly, 0.13 um above the gate (the end cap stays).
set c1 [expr {$gy2 + 0.13}]; set c2 [expr {$c1 + 0.30}]
# The cut must stay below the PCHB bar: some poly must lie above c2 at gx.
set above 0
foreach p [rects $mag poly] {
    lassign $p px1 py1 px2 py2
    if {$px1 <= $gx1 && $px2 >= $gx2 && $py1 >= $c2 - 1e-6} { set above 1 }
}
foreach p [rects $mag poly] {
    lassign $p px1 py1 px2 py2
    if {$px1 < $gx2 && $px2 > $gx1 && $py1 < $c2 && $py2 > $c2} { set above 1 }
}
if {!$above} { error "no poly above the equaliser's gate in $mag: the cut would not open it" }
magic_edit $lay [join [list "load precharge" [box $gx1 $c1 $gx2 $c2] "erase poly" "save precharge"] \n]
mutate::expect $d {
    lab 2
    verdict graded
    checks_fail {lvs}
    extracted_lost 1
}

# ---- lab 4: a spacing cut ----------------------------------------------------
set ref [file join $labs lab4_column_mux reference]
set d [file join $out lab4 spacing_cut]
mutate::copy_submission $ref $d
set lay [file join $d layout]
set mag [file join $lay colmux4.mag]
# Column 0 is unmirrored: BL0 is the metal2 line at x = 0.485; the SN riser
# is the nearest metal2 line to its right (0.26 wide, taller than 1 um).
set m2 [rects $mag metal2]
set bl {}; set riser {}
foreach r $m2 {
    lassign $r x1 y1 x2 y2
    if {abs(($x1+$x2)/2.0 - 0.485) < 0.01 && $x2 - $x1 < 0.3 && ($bl eq "" || $y2 - $y1 > [lindex $bl 3] - [lindex $bl 1])} { set bl $r }
}
if {$bl eq ""} { error "no BL0 metal2 line at x = 0.485 in $mag" }
set blx2 [lindex $bl 2]
foreach r $m2 {
    lassign $r x1 y1 x2 y2
    if {$x1 > $blx2 && $x1 - $blx2 < 0.2 && $y2 - $y1 > 1.0 && $x2 - $x1 < 0.3} {
        if {$riser eq "" || $x1 < [lindex $riser 0]} { set riser $r }
    }
}
if {$riser eq ""} { error "no metal2 riser beside BL0 in $mag" }
lassign $riser rx1 ry1 rx2 ry2
set gap [expr {$rx1 - $blx2}]
if {$gap - 0.06 >= 0.14} { error "BL0 to riser spacing [format %.3f $gap] um: a 0.06 um cut would leave it legal" }
magic_edit $lay [join [list "load colmux4" [box [expr {$rx1 - 0.06}] [expr {$ry1 + 0.2}] $rx1 [expr {$ry2 - 0.2}]] "paint metal2" "save colmux4"] \n]
mutate::expect $d {
    lab 4
    verdict graded
    checks_fail {drc}
}

# ---- the planter's layout faults (labs 2, 3, 4) -----------------------------
# lab 3
set mag [file join $labs lab3_write_driver reference layout write_driver.mag]
# The chain: the four nfet gates that share the lowest y (W along y).
set gates [lsort -real -index 0 [rects $mag nmoslvt]]
set ylo [tcl::mathfunc::min {*}[lmap g $gates {lindex $g 1}]]
set chain [lmap g $gates {expr {abs([lindex $g 1] - $ylo) < 1e-6 ? $g : [continue]}}]
if {[llength $chain] != 4} { error "expected 4 chain gates in $mag, found [llength $chain]" }
lassign [lindex $chain 0] cx1 cy1 - cy2
set cxl [expr {$cx1 - 0.31}]; set cxr [expr {[lindex $chain end 2] + 0.31}]
set conts [lmap c [lsort -real -index 0 [rects $mag ndiffc]] {expr {[lindex $c 1] < $cy2 && [lindex $c 3] > $cy1 ? $c : [continue]}}]
if {[llength $conts] != 3} { error "expected 3 chain contacts in $mag, found [llength $conts]" }
set m2 [rects $mag metal2]
set ytop [expr {$cy2 - 0.30}]
set steps [list [box $cxl $ytop $cxr $cy2] "erase ndiff" "erase nmoslvt" "erase ndiffc"]
foreach c $conts {
    # the contact ends 0.06 below the new diffusion edge
    lappend steps {*}[open_contact [list [lindex $c 0] [expr {$ytop - 0.06}] [lindex $c 2] $ytop] ndiffc ndiff]
}
set d [plant 3 lvs_resized_layout]
edit $d write_driver $steps
expect_lvs $d 3
set d [plant 3 lvs_device_open]
edit $d write_driver [open_contact [lindex $conts 0] ndiffc ndiff]
expect_lvs $d 3
set d [plant 3 lvs_net_short]
edit $d write_driver [m2_bridge $m2 [m2_at $m2 0.485 6.5] [m2_at $m2 1.99 6.5] 6.0 0.3]
expect_lvs $d 3
spacing_cut [plant 3 drc_spacing_cut] 3 write_driver $m2 6.0 7.0

# lab 2
set mag [file join $labs lab2_precharge reference layout precharge.mag]
set m2 [rects $mag metal2]
set conts [lsort -real -index 0 [rects $mag pdiffc]]
set gates [rects $mag pmoslvt]
set gtop [tcl::mathfunc::max {*}[lmap g $gates {lindex $g 3}]]
set ytop [expr {$gtop - 0.30}]
set xl [expr {[lindex $conts 0 0] - 0.06}]; set xr [expr {[lindex $conts end 2] + 0.06}]
set steps [list [box $xl $ytop $xr $gtop] "erase pdiff" "erase pmoslvt" "erase pdiffc"]
foreach c $conts {
    if {[lindex $c 3] > $ytop - 0.06} { lappend steps {*}[open_contact [list [lindex $c 0] [expr {$ytop - 0.06}] [lindex $c 2] $ytop] pdiffc pdiff] }
}
set d [plant 2 lvs_resized_layout]
edit $d precharge $steps
expect_lvs $d 2
set d [plant 2 lvs_device_open]
edit $d precharge [open_contact [lindex $conts 0] pdiffc pdiff]
expect_lvs $d 2
set d [plant 2 lvs_net_short]
edit $d precharge [m2_bridge $m2 [m2_at $m2 0.485 5.6] [m2_at $m2 1.99 5.6] 5.5 0.3]
expect_lvs $d 2
spacing_cut [plant 2 drc_spacing_cut] 2 precharge $m2 5.0 6.0

# lab 4: column 0 (unmirrored, its pfets start at the lowest x)
set mag [file join $labs lab4_column_mux reference layout colmux4.mag]
set m2 [rects $mag metal2]
set gates [lsort -real -index 0 [rects $mag pmoslvt]]
set gx1 [lindex $gates 0 0]
set col0 [lmap g $gates {expr {abs([lindex $g 0] - $gx1) < 1e-6 ? $g : [continue]}}]
set gx2 [lindex $col0 0 2]
set conts [lmap c [rects $mag pdiffc] {expr {[lindex $c 0] > $gx1 && [lindex $c 2] < $gx2 ? $c : [continue]}}]
set conts [lsort -real -decreasing -index 1 $conts]
set cy1 [tcl::mathfunc::min {*}[lmap c $conts {lindex $c 1}]]
set cy2 [tcl::mathfunc::max {*}[lmap c $conts {lindex $c 3}]]
set xcut [expr {$gx2 - 0.30}]
set steps [list [box $xcut [expr {$cy1 - 0.06}] $gx2 [expr {$cy2 + 0.06}]] "erase pdiff" "erase pmoslvt" "erase pdiffc"]
foreach c $conts {
    if {[lindex $c 2] > $xcut - 0.06} { lappend steps {*}[open_contact [list [expr {$xcut - 0.06}] [lindex $c 1] $xcut [lindex $c 3]] pdiffc pdiff] }
}
set d [plant 4 lvs_resized_layout]
edit $d colmux4 $steps
expect_lvs $d 4
set d [plant 4 lvs_device_open]
edit $d colmux4 [open_contact [lindex $conts 0] pdiffc pdiff]
expect_lvs $d 4
set d [plant 4 lvs_net_short]
set a [m2_at $m2 0.485 3.2]
set b {}
foreach r $m2 {
    lassign $r x1 y1 x2 y2
    if {$x1 > [lindex $a 2] && $y1 <= 3.0 && $y2 >= 3.3 && ($b eq "" || $x1 < [lindex $b 0])} { set b $r }
}
edit $d colmux4 [m2_bridge $m2 $a $b 3.0 0.3]
expect_lvs $d 4

puts "lab 2, 3 and 4 layout cases written under $out"

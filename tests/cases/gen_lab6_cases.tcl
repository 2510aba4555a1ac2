#!/usr/bin/env tclsh
# gen_lab6_cases.tcl OUTDIR -- the bad submissions of lab 6 (sense
# amplifier), derived by script from the committed reference (so they follow
# it when it changes).  Each case is a full copy of the reference submission
# folder plus an EXPECT file in the format of tests/common.tcl `check_case`
# (mutate::expect).  Cases go to OUTDIR/lab6/<case> (OUTDIR default
# tests/cases/generated).
#
# Schematic faults (named mutations of sense_amp.sch).  The reference layout
# stays in the folder, so each also fails LVS and has no extracted view
# (labs 2-4 do the same); hand-analysis.md, section 10, gives the figures.
#   small_input_pair   MN_INA and MN_INB cut from W=6 L=0.35 (four fingers)
#                      to W=2 L=0.15 (one): 0.3 um2 instead of 2.1, the
#                      pair's mismatch 2.6 times larger.  Every row passes at
#                      every corner (nominal devices have no offset); the
#                      Monte Carlo's sigma and the swing it needs (|mean| +
#                      4 sigma) fail
#   unbalanced_pair    MN_INA narrowed to W=4 (nf 4), MN_INB left at 6: a
#                      systematic offset at every corner (the offset row), and
#                      a mean the 4-sigma swing cannot carry
#   weak_tail          MN_TAIL cut from W=6 (four fingers) to W=0.8 (one):
#                      too slow at ss 85 C (t_resolve), still within the
#                      limit at tt and ff
#   weak_reset         MP_EQ removed and the resets back at the first
#                      sizing (MP_R 1 um, MP_RX 0.5 um): at ss 85 C the reset
#                      leaves the last decision on the latch, the memory
#                      check decides wrong and the offset found is refused;
#                      with mismatch the same happens at tt in 20 of the 30
#                      samples, so the Monte Carlo's memory row fails and its
#                      offset figures are not formed
# Layout faults (the planter's set, as labs 2-4 have; helpers in
# layout_faults.tcl).  Each is DRC-clean but the spacing cut:
#   lvs_resized_layout  the latch nfet MN_LA narrowed by 0.3 um at the top
#                       of its diffusion in the layout only (W 3 -> 2.4): LVS
#                       property errors
#   lvs_device_open     MN_LA's drain contact (the la column) removed: its
#                       drain floats, the netlists do not match
#   lvs_net_short       a metal2 bridge across the centre between the xa and
#                       xb tracks: the input pair's drains shorted
#   drc_spacing_cut     side a's xa track widened by 0.25 um towards the DOUT
#                       track under it over 0.8 um: metal2 spacing 0.10 um
#                       (met2.2: 0.14), nothing shorted (DRC only)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root lib mice physical.tcl]
source [file join $here mutate.tcl]
source [file join $here layout_faults.tcl]
set labs [file join $root labs]
set out [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $here generated]}]

set cell sense_amp
proc sch {d} { file join $d sense_amp.sch }

# ---- schematic faults ------------------------------------------------------
set d [plant 6 small_input_pair]
foreach m {MN_INA MN_INB} {
    mutate::sch_param [sch $d] $m W 2.0
    mutate::sch_param [sch $d] $m L 0.15
    mutate::sch_param [sch $d] $m nf 1
}
mutate::expect $d {
    lab 6
    verdict graded
    checks_fail {lvs mc_vos_sigma mc_vos_4sigma}
    extracted_lost 1
}

set d [plant 6 unbalanced_pair]
mutate::sch_param [sch $d] MN_INA W 4.0
mutate::expect $d {
    lab 6
    verdict graded
    fails {schematic {offset}}
    lose_at_least {{schematic offset {tt_27C_1p2V ss_85C_1p2V ff_m40C_1p2V}}}
    checks_fail {lvs mc_vos_4sigma}
    extracted_lost 1
}

set d [plant 6 weak_tail]
mutate::sch_param [sch $d] MN_TAIL W 0.8
mutate::sch_param [sch $d] MN_TAIL nf 1
mutate::expect $d {
    lab 6
    verdict graded
    fails {schematic {t_resolve}}
    lose_at_least {{schematic t_resolve {ss_85C_1p2V}}}
    checks_fail {lvs}
    extracted_lost 1
}

set d [plant 6 weak_reset]
mutate::sch_delete [sch $d] {name=MP_EQ }
foreach m {MP_RA MP_RB} { mutate::sch_param [sch $d] $m W 1.0 }
foreach m {MP_RXA MP_RXB} { mutate::sch_param [sch $d] $m W 0.5 }
mutate::expect $d {
    lab 6
    verdict graded
    fails {schematic {memory offset}}
    lose_at_least {{schematic memory {ss_85C_1p2V}} {schematic offset {ss_85C_1p2V}}}
    checks_fail {lvs mc_memory mc_vos_sigma mc_vos_4sigma}
    extracted_lost 1
}

# ---- layout faults ----------------------------------------------------------
set mag [file join $labs lab6_sense_amp reference layout $cell.mag]
# metal2, its vias included (the .mag stores a via's area as the via alone)
set m2 [mice::physical::mag_rects $mag {metal2 via1 via2}]

# The input pair: the row of L = 0.35 nfet gates (the only one), drawn
# symmetric about the cell's centre line.
set pair [lsort -real -index 0 [lmap g [rects $mag nmoslvt] {expr {abs([lindex $g 2] - [lindex $g 0] - 0.35) < 1e-6 ? $g : [continue]}}]]
if {[llength $pair] != 8} { error "expected 8 input-pair gates in $mag, found [llength $pair]" }
lassign [lindex $pair 0] gx1 gy1 - gy2
set xc [expr {($gx1 + [lindex $pair end 2]) / 2.0}]

# MN_LA: the two L = 0.15, W = 1.5 gates left of the centre line below the
# input pair (the latch nfets; the tail's are above it), on a diffusion of
# their own [xa | lb | la | lb | xa].
set latch [lsort -real -index 0 [lmap g [rects $mag nmoslvt] {expr {abs([lindex $g 2] - [lindex $g 0] - 0.15) < 1e-6 && abs([lindex $g 3] - [lindex $g 1] - 1.5) < 1e-6 && [lindex $g 2] < $xc && [lindex $g 1] < $gy1 ? $g : [continue]}}]]
if {[llength $latch] != 2} { error "expected MN_LA's 2 gates in $mag, found [llength $latch]" }
lassign [lindex $latch 0] lx1 ly1 - ly2
set lconts [lsort -real -index 0 [lmap c [rects $mag ndiffc] {expr {[lindex $c 1] < $ly2 && [lindex $c 3] > $ly1 && abs(([lindex $c 0] + [lindex $c 2]) / 2.0 - ($lx1 + [lindex $latch 1 2]) / 2.0) < 0.6 ? $c : [continue]}}]]
if {[llength $lconts] != 3} { error "expected MN_LA's 3 contact columns in $mag, found [llength $lconts]" }

# Narrowed in the layout only: the top 0.3 um of MN_LA's diffusion (W 3 ->
# 2.4) cut away, the contacts shortened with it (keeping their li, on which
# the straps' mcons sit).
set ytop [expr {$ly2 - 0.30}]
set steps [list [box [expr {[lindex $lconts 0 0] - 0.2}] $ytop [expr {[lindex $lconts end 2] + 0.2}] $ly2] \
    "erase ndiff" "erase nmoslvt" "erase ndiffc"]
foreach c $lconts {
    lassign $c x1 y1 x2 y2
    lappend steps [box $x1 [expr {$ytop - 0.06}] $x2 [expr {$y2 + 0.08}]] "paint locali"
    lappend steps {*}[open_contact [list $x1 [expr {$ytop - 0.06}] $x2 $ytop] ndiffc ndiff]
}
set d [plant 6 lvs_resized_layout]
edit $d $cell $steps
expect_lvs $d 6

# MN_LA's drain contact (the middle column, la) removed.
set d [plant 6 lvs_device_open]
edit $d $cell [open_contact [lindex $lconts 1] ndiffc ndiff]
expect_lvs $d 6

# The xa / xb tracks: scanning down from the input pair 2.1 um beyond its
# outer end (clear of every via), the first metal2 is side a's xa track;
# its centre line is where the bridge goes, across the centre to xb's.
set xs [expr {$gx1 - 1.6}]
set t ""
for {set y [expr {$gy1 - 0.2}]} {$y > $gy1 - 1.5} {set y [expr {$y - 0.01}]} {
    if {![catch {m2_at $m2 $xs $y} t]} break
    set t ""
}
if {$t eq ""} { error "no xa track under the input pair in $mag" }
set ya [expr {([lindex $t 1] + [lindex $t 3]) / 2.0}]
set ta [m2_at $m2 [expr {$xc - 0.6}] $ya]
set tb [m2_at $m2 [expr {$xc + 0.6}] $ya]
set d [plant 6 lvs_net_short]
edit $d $cell [m2_bridge $m2 $ta $tb [lindex $t 1] [expr {[lindex $t 3] - [lindex $t 1]}]]
expect_lvs $d 6

# Spacing cut: the same track widened downwards by 0.25 um over 0.8 um
# there (the DOUT track runs under it); its spacing to the DOUT track must
# become illegal.
set below {}
foreach r $m2 {
    lassign $r x1 y1 x2 y2
    if {$x1 <= $xs && $x2 >= $xs && $y2 < [lindex $t 1] && ($below eq "" || $y2 > [lindex $below 3])} { set below $r }
}
if {$below eq ""} { error "no metal2 track under the xa track at x = $xs in $mag" }
set gap [expr {[lindex $t 1] - [lindex $below 3]}]
if {$gap - 0.25 >= 0.14 || $gap - 0.25 <= 0} { error "xa to DOUT track spacing [format %.3f $gap] um: a 0.25 um cut would not give an illegal, unshorted spacing" }
set d [plant 6 drc_spacing_cut]
edit $d $cell [list [box [expr {$xs - 0.4}] [expr {[lindex $t 1] - 0.25}] [expr {$xs + 0.4}] [lindex $t 1]] "paint metal2"]
mutate::expect $d {lab 6 verdict graded checks_fail {drc}}

puts "lab 6 cases written under $out"

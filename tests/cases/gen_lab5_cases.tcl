#!/usr/bin/env tclsh
# gen_lab5_cases.tcl OUTDIR -- the bad submissions of lab 5 (the 16x16
# slice), derived by script from the committed reference (so they follow the
# reference when it changes).  Each case is a full submission folder plus an
# EXPECT file in the format tests/common.tcl check_case reads: "fails" is the
# exact set of rows that fail in each view under --corners short,
# "lose_at_least" names row/point pairs that must fail.  Each case keeps
# the reference's layout, so its changed schematic fails LVS and its
# extracted view is lost (extracted_lost).
#
#   strong_pullup   the brief's case: the bitcell's pull-up pfets M5/M6 made
#                   strong (W 0.42 -> 4 um, ~10x): the write drivers can no
#                   longer flip a cell at ss (nor at tt), so the reads of the
#                   16-cycle pattern come back wrong (the cells keep the state
#                   they woke up in).  The pattern row fails at every short
#                   point with a cycle-level message (cycle, row, select,
#                   bit, voltage).  The wake-up row may pass: its read-back
#                   of cycle 1's word can match the woken state by chance
#                   (it does for the reference's data), which is why the
#                   pattern writes both polarities.
#   header_lvt      the brief's case: the sleep header made from an lvt
#                   device (pfet_01v8_lvt, at the course's L = 0.35 um for
#                   lvt pfets so the netlist grammar takes it).  Lab 5 allows
#                   pfet_01v8_lvt for its logic, so the grammar cannot refuse
#                   it; the lab's power rule (constraints.tcl, netlist_rules:
#                   only the standard-Vt header may touch VDD) names it, and
#                   sleep leakage row fails at every short point (tt 27 C:
#                   273 nA against the brief's 200; ff 85 C: 20 uA).
#                   "rule" in its EXPECT is the violation the power rule must
#                   report (tests/12_lab5.test checks it on the case's
#                   netlist); once grade.tcl runs the rule as the check
#                   "power", the EXPECT also names that check.
set here [file dirname [file normalize [info script]]]
source [file join $here mutate.tcl]
set root [file normalize [file join $here .. ..]]
set out [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $here generated]}]
set ref [file join $root labs lab5_slice reference]

# Does the grader run the lab's power rule as a check yet?
proc power_check_wired {} {
    global root
    set g [mutate::slurp [file join $root lib mice grade.tcl]]
    expr {[string first netlist_rules $g] >= 0}
}

# ---- strong_pullup ----------------------------------------------------------
set d [file join $out lab5 strong_pullup]
mutate::copy_submission $ref $d
foreach m {M5 M6} { mutate::block_param [file join $d bitcell.sch] $m W 4 }
mutate::expect $d {
    lab 5
    verdict graded
    fails {schematic {pattern}}
    extracted_lost 1
    checks_fail {lvs}
    lose_at_least {{schematic pattern {tt_27C_1p2V ss_85C_1p2V ff_85C_1p2V}}}
    message {cycle \d+: read of row (0|15) select [03] \(word w\d, written [0-9A-F]\) bit \d read \d, expected \d: SN\d - SNB\d = [-+][0-9.]+ V}
}

# ---- header_lvt ---------------------------------------------------------------
set d [file join $out lab5 header_lvt]
mutate::copy_submission $ref $d
set f [file join $d sleep_header.sch]
mutate::block_symbol $f MP_HDR sky130_fd_pr/pfet_01v8.sym sky130_fd_pr/pfet_01v8_lvt.sym
mutate::block_param $f MP_HDR model pfet_01v8_lvt
mutate::block_param $f MP_HDR L 0.35
set e {
    lab 5
    verdict graded
    fails {schematic {i_sleep}}
    extracted_lost 1
    lose_at_least {{schematic i_sleep {tt_27C_1p2V ss_85C_1p2V ff_85C_1p2V}}}
    rule {sky130_fd_pr__pfet_01v8_lvt\) has its source, body on VDD: only the standard-Vt header}
}
# the layout is the reference's: a changed schematic fails LVS, and the
# slice has no extracted view to grade
append e [expr {[power_check_wired] ? "    checks_fail {lvs power}\n" : "    checks_fail {lvs}\n"}]
mutate::expect $d $e

puts "lab 5 cases written under [file join $out lab5]"

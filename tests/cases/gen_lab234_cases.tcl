#!/usr/bin/env tclsh
# gen_lab234_cases.tcl OUTDIR -- the bad submissions of labs 2, 3 and 4,
# derived by script from the committed references (so they follow the
# references when those change).  Each case is a full submission folder
# plus an EXPECT file (format: tests/cases/mutate.tcl, mutate::expect):
# "fails" is the exact set of rows that fail under --corners short,
# "lose_at_least" names row/point pairs that must fail.  Labs 2-4 are graded
# with their layouts: a schematic-only change leaves the reference layout in
# the folder, so every case below also fails LVS (the layout no longer
# matches), while its extracted view (the unchanged layout) passes every row.
#
# Lab 2 (precharge)
#   weak_equaliser     equaliser MP_EQ cut from W=3 to the minimum 0.42 um in
#                      the schematic -- caught by LVS only: with the 3.5 um
#                      precharge pair the layout needs (hand-analysis.md,
#                      section 8) the pair alone settles the split within
#                      300 ps (254 ps at ss 85 C), so t_eq passes.  The
#                      brief's equaliser case is the layout one
#                      (gen_lab234_layout_faults.tcl: equaliser_open).
#   weak_precharge     the precharge pair MP_BL/MP_BLB cut to 0.42 um -- the
#                      pair equalises but stays low (v_pch), and too slowly
#                      at ss 85 C
#   dead_precharge     every device removed: nothing drives the bitlines; the
#                      online constraint stops every run early
# Lab 3 (write driver)
#   weak_write_nfet    the brief's proof case: the BL-side data nfet MN_BLD
#                      cut from W=2 to the minimum 0.42 um -- the ss, 1.08 V
#                      write fails (the cell does not flip while its
#                      wordline is open) and BL is late at ss
# Lab 4 (column mux)
#   weak_mux_pfet      one mux device, column 0's BL-side pass pfet MP_T0, cut
#                      from W=5 (two fingers) to one finger of the minimum
#                      0.42 um -- the mux lag row fails (the brief's 100 mV at
#                      1 ns still passes: see labs/lab4_column_mux/
#                      hand-analysis.md, section 6)
#   swapped_select     column 0's and column 1's select gates swapped inside
#                      the cell: the mux reads the wrong column, the sense
#                      nodes show the wrong sign, and the online constraint
#                      stops every run in the first read (100 mV row lost)
set here [file dirname [file normalize [info script]]]
source [file join $here mutate.tcl]
set labs [file normalize [file join $here .. .. labs]]
set out [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $here generated]}]

# Swap two net labels on the lab_pin labels (not the cell's ports) of FILE.
proc swap_labels {file a b} {
    set lines {}
    set hits 0
    foreach line [split [mutate::slurp $file] \n] {
        if {[regexp {^C \{devices/lab_pin.sym\}} $line]} {
            if {[regsub "lab=$a\\\}" $line "lab=@@SWAP@@\}" line]} {
                incr hits
            } elseif {[regsub "lab=$b\\\}" $line "lab=$a\}" line]} {
                incr hits
            }
            set line [string map [list @@SWAP@@ $b] $line]
        }
        lappend lines $line
    }
    if {$hits < 2} { error "swap_labels: $a/$b found $hits times in $file" }
    mutate::spit $file [join $lines \n]
}

# ---- lab 2 ----------------------------------------------------------------
set ref [file join $labs lab2_precharge reference]

set d [file join $out lab2 weak_equaliser]
mutate::copy_submission $ref $d
mutate::sch_param [file join $d precharge.sch] MP_EQ W 0.42
mutate::expect $d {
    lab 2
    verdict graded
    checks_fail {lvs}
    extracted_lost 1
}

set d [file join $out lab2 weak_precharge]
mutate::copy_submission $ref $d
mutate::sch_param [file join $d precharge.sch] MP_BL W 0.42
mutate::sch_param [file join $d precharge.sch] MP_BLB W 0.42
mutate::expect $d {
    lab 2
    verdict graded
    fails {schematic {t_eq v_pch}}
    lose_at_least {{schematic v_pch {tt_27C_1p2V ss_85C_1p2V ff_m40C_1p2V}} {schematic t_eq {ss_85C_1p2V}}}
    checks_fail {lvs}
    extracted_lost 1
}

set d [file join $out lab2 dead_precharge]
mutate::copy_submission $ref $d
mutate::sch_delete [file join $d precharge.sch] {^C \{sky130_fd_pr/pfet_01v8_lvt.sym\}}
mutate::expect $d {
    lab 2
    verdict graded
    fails {schematic {t_eq v_pch}}
    aborted {schematic first_equalise}
    checks_fail {lvs}
    extracted_lost 1
}

# ---- lab 3 ----------------------------------------------------------------
set ref [file join $labs lab3_write_driver reference]

set d [file join $out lab3 weak_write_nfet]
mutate::copy_submission $ref $d
mutate::sch_param [file join $d write_driver.sch] MN_BLD W 0.42
mutate::expect $d {
    lab 3
    verdict graded
    fails {schematic {t_low wr_trip}}
    lose_at_least {{schematic wr_trip {ss_m40C_1p08V ss_27C_1p08V ss_85C_1p08V}} {schematic t_low {ss_85C_1p2V}}}
    checks_fail {lvs}
    extracted_lost 1
}

# ---- lab 4 ----------------------------------------------------------------
set ref [file join $labs lab4_column_mux reference]

set d [file join $out lab4 weak_mux_pfet]
mutate::copy_submission $ref $d
mutate::sch_param [file join $d colmux4.sch] MP_T0 W 0.42
mutate::sch_param [file join $d colmux4.sch] MP_T0 nf 1
mutate::expect $d {
    lab 4
    verdict graded
    fails {schematic {t_mux}}
    lose_at_least {{schematic t_mux {tt_27C_1p2V ss_85C_1p2V ff_85C_1p2V}}}
    checks_fail {lvs mc_t_mux}
    extracted_lost 1
}

set d [file join $out lab4 swapped_select]
mutate::copy_submission $ref $d
swap_labels [file join $d colmux4.sch] SEL0 SEL1
swap_labels [file join $d colmux4.sch] SELB0 SELB1
mutate::expect $d {
    lab 4
    verdict graded
    fails {schematic {v_sense t_mux}}
    aborted {schematic first_read}
    checks_fail {lvs mc_v_sense mc_t_mux}
    extracted_lost 1
}

puts "lab 2, 3 and 4 cases written under $out"

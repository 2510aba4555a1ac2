#!/usr/bin/env tclsh
# gen_lab1_cases.tcl OUTDIR -- the lab 1 bad submissions, from the reference.
#   weak_wl_pmos   the brief's proof case: the wordline-driver PMOS cut to
#                  minimum width must exceed the delay limit; its wordline
#                  also no longer reaches 95 % of VDD within the cycle, and
#                  the unchanged layout no longer matches it (LVS sizes)
#   dead_predecoder the predecoder inverters lose their pull-up in the
#                  schematic: no wordline ever rises; the online constraint
#                  must stop every schematic run early (and LVS fails)
#   missing_port   a cell drawn without its WL15 port (schematic and symbol)
#                  must be refused, naming the port
#   pin_mismatch   WL15 dropped from the schematic only: its symbol still has
#                  it, so xschem would netlist a floating port; refused
set here [file dirname [file normalize [info script]]]
source [file join $here mutate.tcl]
set ref [file normalize [file join $here .. .. labs lab1_decoder reference]]
set out [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $here generated]}]

set d [file join $out lab1 weak_wl_pmos]
mutate::copy_submission $ref $d
mutate::sch_param [file join $d row_driver.sch] MP_WL W 0.42
mutate::expect $d {
    lab 1
    verdict graded
    fails {schematic {t_wl_rise wl_high}}
    checks_fail {lvs}
    extracted_lost 1
    lose_at_least {{schematic t_wl_rise {tt_27C_1p2V ss_85C_1p2V ff_85C_1p2V}}}
}

set d [file join $out lab1 dead_predecoder]
mutate::copy_submission $ref $d
mutate::sch_delete [file join $d pd_inv.sch] {^C \{sky130_fd_pr/pfet_01v8_lvt.sym\}}
mutate::expect $d {
    lab 1
    verdict graded
    fails {schematic {t_wl_rise t_wl_fall wl_high wl_low}}
    checks_fail {lvs}
    extracted_lost 1
    aborted {schematic first_wordline}
}

set d [file join $out lab1 missing_port]
mutate::copy_submission $ref $d
mutate::sch_delete [file join $d decoder4to16.sch] {^C \{devices/opin.sym\}.*lab=WL15\}}
mutate::sym_delete_pin [file join $d decoder4to16.sym] WL15
mutate::expect $d {
    lab 1
    verdict rejected
    reason {missing port\(s\) WL15}
}

set d [file join $out lab1 pin_mismatch]
mutate::copy_submission $ref $d
mutate::sch_delete [file join $d decoder4to16.sch] {^C \{devices/opin.sym\}.*lab=WL15\}}
mutate::expect $d {
    lab 1
    verdict rejected
    reason {decoder4to16.sch: schematic and symbol disagree on pins: WL15 only in decoder4to16.sym}
}
puts "lab 1 cases written under [file join $out lab1]"

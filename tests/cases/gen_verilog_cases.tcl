#!/usr/bin/env tclsh
# gen_verilog_cases.tcl OUTDIR -- bad behavioural models (issue 7), derived
# by script from the committed reference models (so they follow the
# references and their annotation).  Each case is a full copy of the lab's
# reference (schematic, symbol, layout: the circuit is the reference's, only
# CELL.v differs) plus an EXPECT file in the format tests/common.tcl's
# check_case reads; the comparison rows are in view "model":
#   fails {model {ROW ...}}   exactly the model rows that fail
# No new EXPECT key is needed.  Hostile models (refused before compiling)
# are built by tests/30_verilog.test itself: tests/proof.tcl grades
# every gen_*.tcl case but the hostile class, and a refused model is a
# rejected submission only once grade.tcl calls check_submission.
#
# Every comparison row has a case that makes it fail, and every timing row
# one that fails it alone.  A functionally wrong model also loses its
# timing rows: the events the circuit's figure is made of are missing or in
# the wrong step, so the model's figure cannot match.
#   lab 1  model_wrong_decode   address bits A0/A1 swapped in the decoding:
#                               the wrong wordlines rise (model_function, and
#                               both delay rows)
#          model_slow_2x        the fall delay doubled (model_t_wl_fall alone;
#                               the wordline still falls within its step)
#          model_slow_rise      the rise delay 1.3 times the annotated one
#                               (model_t_wl_rise alone; 2x would push the
#                               rise past the 1.5 ns step and fail
#                               model_function as well)
#   lab 2  model_active_high    precharge on PCHB high instead of low: the
#                               bitlines stay split (model_function, model_t_eq)
#          model_slow_2x        T_EQ doubled (model_t_eq)
#   lab 3  model_data_inverted  D = 0 pulls BLB, D = 1 pulls BL: the bench
#                               cell is written the wrong way (model_function,
#                               model_t_low)
#          model_slow_2x        T_LOW doubled (model_t_low)
#   lab 4  model_wrong_column   SEL0 passes column 1 and SEL1 column 0: the
#                               sense nodes get the wrong sign (model_function,
#                               model_t_mux)
#          model_slow_2x        T_MUX doubled (model_t_mux)
#   lab 6  model_swapped_outputs  the decision routed to the other output:
#                               DOUTB rises where DOUT must (model_function,
#                               model_t_resolve)
#          model_slow_2x        T_RES doubled (model_t_resolve alone; the
#                               output still rises within its sense step)
set here [file dirname [file normalize [info script]]]
source [file join $here mutate.tcl]
set labs [file normalize [file join $here .. .. labs]]
set out [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $here generated]}]

# Replace FROM by TO in FILE, exactly COUNT times (else the case would
# silently be a copy of the reference).
proc vsub {file from to {count 1}} {
    set s [mutate::slurp $file]
    set n [regsub -all -- [regsub -all {[][$^.*+?(){}|\\]} $from {\\&}] $s [string map {\\ \\\\ & \\&} $to] s]
    if {$n != $count} { error "gen_verilog_cases: '$from' found $n times in $file, expected $count" }
    mutate::spit $file $s
}

# Multiply the back-annotated delay PARAM (parameter real PARAM = (a:b:c);),
# or every one ("*"), by K.
proc scale_delays {file k {param *}} {
    set s [mutate::slurp $file]
    set name [expr {$param eq "*" ? {\w+} : $param}]
    set re "(parameter\\s+real\\s+$name\\s*=\\s*\\()(\[0-9.\]+):(\[0-9.\]+):(\[0-9.\]+)\\);"
    set n 0
    set out ""
    while {[regexp -indices $re $s all pre a b c]} {
        append out [string range $s 0 [expr {[lindex $all 0] - 1}]]
        set vals [lmap r [list $a $b $c] {format %.1f [expr {$k * [string range $s {*}$r]}]}]
        if {[lindex $vals 1] == 0} { error "gen_verilog_cases: $file is not annotated (zero delay)" }
        append out "[string range $s {*}$pre][join $vals :]);"
        set s [string range $s [expr {[lindex $all 1] + 1}] end]
        incr n
    }
    if {$n == 0} { error "gen_verilog_cases: no parameter real $param in $file" }
    mutate::spit $file $out$s
}

proc model_case {lab name cell} {
    global labs out
    set ref [lindex [glob -directory $labs -types d lab${lab}_*] 0]/reference
    set d [file join $out lab$lab $name]
    mutate::copy_submission $ref $d
    return [file join $d $cell.v]
}

# ---- lab 1 ---------------------------------------------------------------
set v [model_case 1 model_wrong_decode decoder4to16]
vsub $v {{A3, A2, A1, A0}} {{A3, A2, A0, A1}}
vsub $v {{AB3, AB2, AB1, AB0}} {{AB3, AB2, AB0, AB1}}
mutate::expect [file dirname $v] {lab 1 verdict graded fails {model {model_function model_t_wl_rise model_t_wl_fall}}}

set v [model_case 1 model_slow_2x decoder4to16]
scale_delays $v 2 T_WL_FALL
mutate::expect [file dirname $v] {lab 1 verdict graded fails {model {model_t_wl_fall}}}

set v [model_case 1 model_slow_rise decoder4to16]
scale_delays $v 1.3 T_WL_RISE
mutate::expect [file dirname $v] {lab 1 verdict graded fails {model {model_t_wl_rise}}}

# ---- lab 2 ---------------------------------------------------------------
set v [model_case 2 model_active_high precharge]
vsub $v {(PCHB === 1'b0)} {(PCHB === 1'b1)} 2
mutate::expect [file dirname $v] {lab 2 verdict graded fails {model {model_function model_t_eq}}}

set v [model_case 2 model_slow_2x precharge]
scale_delays $v 2
mutate::expect [file dirname $v] {lab 2 verdict graded fails {model {model_t_eq}}}

# ---- lab 3 ---------------------------------------------------------------
set v [model_case 3 model_data_inverted write_driver]
vsub $v {D === 1'b0) ? 1'b0} {D === 1'b@@) ? 1'b0}
vsub $v {D === 1'b1) ? 1'b0} {D === 1'b0) ? 1'b0}
vsub $v {D === 1'b@@) ? 1'b0} {D === 1'b1) ? 1'b0}
mutate::expect [file dirname $v] {lab 3 verdict graded fails {model {model_function model_t_low}}}

set v [model_case 3 model_slow_2x write_driver]
scale_delays $v 2
mutate::expect [file dirname $v] {lab 3 verdict graded fails {model {model_t_low}}}

# ---- lab 4 ---------------------------------------------------------------
set v [model_case 4 model_wrong_column colmux4]
vsub $v {s0 ? BL0  : s1 ? BL1 } {s1 ? BL0  : s0 ? BL1 }
vsub $v {s0 ? BLB0 : s1 ? BLB1 } {s1 ? BLB0 : s0 ? BLB1 }
mutate::expect [file dirname $v] {lab 4 verdict graded fails {model {model_function model_t_mux}}}

set v [model_case 4 model_slow_2x colmux4]
scale_delays $v 2
mutate::expect [file dirname $v] {lab 4 verdict graded fails {model {model_t_mux}}}

# ---- lab 6 ---------------------------------------------------------------
set v [model_case 6 model_swapped_outputs sense_amp]
vsub $v {q = 1'b1; qb = 1'b0;} {q = 1'b@; qb = 1'b1;}
vsub $v {q = 1'b0; qb = 1'b1;} {q = 1'b1; qb = 1'b0;}
vsub $v {q = 1'b@; qb = 1'b1;} {q = 1'b0; qb = 1'b1;}
mutate::expect [file dirname $v] {lab 6 verdict graded fails {model {model_function model_t_resolve}}}

set v [model_case 6 model_slow_2x sense_amp]
scale_delays $v 2
mutate::expect [file dirname $v] {lab 6 verdict graded fails {model {model_t_resolve}}}

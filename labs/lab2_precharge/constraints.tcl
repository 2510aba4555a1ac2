# constraints.tcl -- Lab 2 specification table, online constraints and
# offline constraint procedures.  Limits come from the brief; where the
# course adds a row or a limit, hand-analysis.md gives the reason, and the
# brief's figure (if it has one) is printed beside it in every report.
#
# Cell precharge, ports PCHB BL BLB VDD VSS.  PCHB is active low: while it
# is low the cell pulls both bitlines to VDD and equalises them.

def {
    title   "bitline precharge and equalise"
    cell    precharge
    ports   {PCHB BL BLB VDD VSS}
    devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    tstep   10p
    short   {{tt 27} {ss 85} {ff -40}}
    layout  1
}

# Online: if the bitlines are still more than 10 % of VDD apart at the end of
# the first graded precharge pulse (step 2), the cell does not precharge or
# equalise at all; stop that run there.
online first_equalise {
    at          {@{START} + 2 * @{PERIOD}}
    meas        {.meas tran on_first_eq WHEN v(bench_adiff)=@{V10} FALL=1 TD=@{START}}
    abort_when  missing
    message     "|BL - BLB| did not fall below 10 % of VDD during the first precharge pulse: the cell does not equalise"
}

row t_eq {
    quantity "precharge asserted (PCHB 50 %) to |BL - BLB| < 10 mV for good, worse of the two splits"
    measure  worst_eq
    unit     ps
    bound    max
    brief    300
    limit    {* 300}
    reason   "hand-analysis.md, section 4: the brief's 300 ps is confirmed at all nine points"
    points   full
    marks    1
}

row v_pch {
    quantity "lower bitline at the end of the 500 ps precharge pulse, lowest of four"
    measure  lowest_bl
    unit     %
    bound    min
    brief    ""
    limit    {* 95}
    reason   "hand-analysis.md, section 5: a pair equal but low (below 95 % of VDD) loses lab 4's read margin and the sense amplifier's common mode; the brief sets no figure"
    points   full
    marks    1
}

# ---- offline constraint procedures: M is one point's logged measures ----

# Settling time per graded step: last 10 mV crossing minus PCHB's 50 % fall.
proc worst_eq {M} {
    set out {}
    foreach n [lsort [dict keys $M teq_*]] {
        set k [string range $n 4 end]
        lappend out [expr {[value $M $n] - [value $M tp_$k]}]
    }
    if {![llength $out]} { error "no measure matches teq_*" }
    tcl::mathfunc::max {*}$out
}

# Bitline levels as a percentage of the point's supply (logged by the bench).
proc lowest_bl {M} {
    expr {100.0 * min([best $M bl_*], [best $M blb_*]) / [value $M vdd_level]}
}

# ---- model: the behavioural Verilog comparison (lib/mice/verilog.tcl) ----
# reference/precharge.v, driven by this lab's stimulus in Icarus; its
# measures are extract.meas read over the model's events, with the digital
# renderings below of bias.spice's bench writer (its gates' 50 % points) and
# of the bench net bench_adiff.  Compared at tt 27 C with the extracted
# layout (the schematic while the lab has none): t_eq within the tolerance
# (hand-analysis.md, section "Behavioural model"), every sampled bitline
# level and event window equal.
variable model {
    rows      {t_eq}
    tolerance 15
    annotate  {T_EQ t_eq}
    keep      {BL BLB}
    nets      {bench_wbl bench_wblb}
    signals   {bench_adiff {abs($BL - $BLB)}}
    bench {
  reg bench_wbl = 1'b0, bench_wblb = 1'b0;
  assign (pull0, highz1) BL  = bench_wbl  ? 1'b0 : 1'b1;
  assign (pull0, highz1) BLB = bench_wblb ? 1'b0 : 1'b1;
  initial begin
    mice_at(@{START} + 0.425 * @{PERIOD}); bench_wbl = 1'b1;
    mice_at(@{START} + 0.85 * @{PERIOD});  bench_wbl = 1'b0;
    mice_at(@{START} + 2.425 * @{PERIOD}); bench_wblb = 1'b1;
    mice_at(@{START} + 2.85 * @{PERIOD});  bench_wblb = 1'b0;
  end
    }
}

# constraints.tcl -- Lab 3 specification table, online constraints and
# offline constraint procedures.  Limits come from the brief; where the
# course states a limit the brief leaves open, hand-analysis.md gives the
# reason, and the brief's figure is printed beside it in every report.
#
# Cell write_driver, ports WE D BL BLB VDD VSS.  While WE is high the cell
# pulls the bitline of the 0 being written to VSS (D = 0: BL, D = 1: BLB).

def {
    title   "write driver"
    cell    write_driver
    ports   {WE D BL BLB VDD VSS}
    devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    tstep   10p
    short   {{tt 27} {ss 85} {ff -40}}
    layout  1
}

# Online: if BL has not fallen below 10 % of VDD by the end of the first
# write step, the driver does not drive; stop that run there.
online first_write {
    at          {@{START} + 2 * @{PERIOD}}
    meas        {.meas tran on_first_low WHEN v(BL)=@{V10} FALL=1 TD=@{START}}
    abort_when  missing
    message     "BL did not fall below 10 % of VDD during the first write: the driver does not drive"
}

row t_low {
    quantity "WE 50 % to the low bitline below 10 % of VDD, worse of write 0 and write 1"
    measure  worst_low
    unit     ps
    bound    max
    brief    500
    limit    {* 500}
    reason   "hand-analysis.md, section 3: the brief's 500 ps is confirmed at all nine points"
    points   full
    marks    1
}

# The brief: "the write trip succeeds at ss and 1.08 V".  Success is the
# bench cell flipping within the write budget and holding the new value
# after its wordline has closed.
row wr_trip {
    quantity "wordline 50 % to the bench cell's flip (Q = QB), worse of two writes, the cell holding the written value after the wordline closed"
    measure  worst_flip
    unit     ps
    bound    max
    brief    ""
    brief_note "succeeds at ss, 1.08 V"
    limit    {ss 500}
    reason   "hand-analysis.md, section 4: the brief's 500 ps write budget, inside the bench's 600 ps wordline pulse"
    points   {{ss -40 1.08} {ss 27 1.08} {ss 85 1.08}}
    marks    1
}

# ---- offline constraint procedures: M is one point's logged measures ----

# Worst over the graded steps of (A_K - B_K).
proc worst_rel {M a b} {
    set out {}
    foreach n [lsort [dict keys $M ${a}_*]] {
        set k [string range $n [string length ${a}_] end]
        lappend out [expr {[value $M $n] - [value $M ${b}_$k]}]
    }
    if {![llength $out]} { error "no measure matches ${a}_*" }
    tcl::mathfunc::max {*}$out
}

proc worst_low {M} { worst_rel $M tlow twe }

# The flip counts only if the cell still holds it when the step ends (the
# node written low is below 10 % of VDD).
proc worst_flip {M} {
    foreach n [lsort [dict keys $M qend_*]] {
        set v [value $M $n]
        if {$v > 0.1 * [value $M vdd_level]} {
            error "write of step [string range $n 5 end] failed: the cell does not hold the written value ([format %.3f $v] V on the node written low)"
        }
    }
    worst_rel $M tflip twl
}

# ---- model: the behavioural Verilog comparison (lib/mice/verilog.tcl) ----
# reference/write_driver.v, driven by this lab's stimulus in Icarus; its
# measures are extract.meas read over the model's events, with the digital
# renderings below of bias.spice's bench precharge, wordline (50 % points
# of their sources) and 6T cell (write only: while its wordline is open, a
# bitline pulled low writes its side), and of the bench net bench_qd.
# Compared at tt 27 C with the extracted layout (the schematic while the lab
# has none): t_low within the tolerance (hand-analysis.md, section
# "Behavioural model"), every sampled level (the cell holds the written
# value) and event window equal.  wr_trip is graded at ss 1.08 V only and is
# a property of the bench cell, not of the driver: it is not compared.
variable model {
    rows      {t_low}
    tolerance 15
    annotate  {T_LOW t_low}
    keep      {BL BLB}
    nets      {bench_wl bench_pchb bench_q bench_qb}
    signals   {bench_qd {$bench_q - $bench_qb}}
    ref       {bench_qd 0}
    bench {
  reg bench_pchb = 1'b0, bench_wl = 1'b0, bench_q = 1'b1, bench_qb = 1'b0;
  assign (highz0, pull1) BL  = bench_pchb ? 1'b0 : 1'b1;
  assign (highz0, pull1) BLB = bench_pchb ? 1'b0 : 1'b1;
  initial begin
    mice_at(@{START} + 0.8 * @{PERIOD} + 25e-12); bench_pchb = 1'b1;
    mice_at(@{START} + 1.0 * @{PERIOD} + 25e-12); bench_wl = 1'b1;
    mice_at(@{START} + 1.6 * @{PERIOD} + 25e-12); bench_wl = 1'b0;
    mice_at(@{START} + 2.2 * @{PERIOD} + 25e-12); bench_pchb = 1'b0;
    mice_at(@{START} + 3.8 * @{PERIOD} + 25e-12); bench_pchb = 1'b1;
    mice_at(@{START} + 4.0 * @{PERIOD} + 25e-12); bench_wl = 1'b1;
    mice_at(@{START} + 4.6 * @{PERIOD} + 25e-12); bench_wl = 1'b0;
    mice_at(@{START} + 5.2 * @{PERIOD} + 25e-12); bench_pchb = 1'b0;
  end
  always @(bench_wl or BL or BLB)
    if (bench_wl === 1'b1) begin
      if (BL === 1'b0 && BLB === 1'b1) begin bench_q = 1'b0; bench_qb = 1'b1; end
      else if (BLB === 1'b0 && BL === 1'b1) begin bench_q = 1'b1; bench_qb = 1'b0; end
    end
    }
}

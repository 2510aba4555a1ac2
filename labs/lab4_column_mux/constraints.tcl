# constraints.tcl -- Lab 4 specification table, online constraints, offline
# constraint procedures and the Monte Carlo request.  Limits come from the
# brief; where the course adds a row, hand-analysis.md gives the reason, and
# the brief's figure (if it has one) is printed beside it in every report.
#
# Cell colmux4: SELc high (SELBc low, its complement, driven by the bench)
# joins column c's BLc/BLBc to the sense nodes SN/SNB; one column at a time.

def {
    title   "4:1 column mux"
    cell    colmux4
    ports   {SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
             BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SN SNB VDD VSS}
    devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    tstep   10p
    short   {{tt 27} {ss 85} {ff 85}}
    mc      {process tt temp 27 first 1 n 30 rows {v_sense t_mux} yield 100}
    layout  1
}

# Online: if the sense nodes have not split by 100 mV either way within the
# first read step, the mux passes nothing; stop that run there.
online first_read {
    at          {@{START} + @{PERIOD}}
    meas        {.meas tran on_first_read WHEN v(bench_sd)=-0.1 FALL=1 TD=@{START}}
    abort_when  missing
    message     "SN - SNB did not reach 100 mV during the first read: the mux does not pass the selected column"
}

row v_sense {
    quantity "SN - SNB with the right sign 1 ns after wordline rise (50 %), smallest of four reads (one per column)"
    measure  worst_diff
    unit     mV
    bound    min
    brief    100
    limit    {* 100}
    reason   "hand-analysis.md, section 3: the brief's 100 mV at 1 ns is confirmed at all nine points"
    points   full
    marks    1
}

row t_mux {
    quantity "mux lag: selected bitline pair at 100 mV to sense nodes at 100 mV, worst of four reads"
    measure  worst_lag
    unit     ps
    bound    max
    brief    ""
    brief_note "no figure; the brief's 100 mV row"
    limit    {* 100}
    reason   "hand-analysis.md, section 4: the mux may add at most the bitline pair's own time to 100 mV at the slowest corner (100 ps at ss 85 C), i.e. at most double the time to sense"
    points   full
    marks    1
}

# ---- offline constraint procedures: M is one point's logged measures ----

# dp_K: SN must be above SNB; dn_K: below.  The smallest signed margin.
proc worst_diff {M} {
    set out {}
    foreach n [dict keys $M dp_*] { lappend out [value $M $n] }
    foreach n [dict keys $M dn_*] { lappend out [expr {-[value $M $n]}] }
    if {![llength $out]} { error "no measure matches dp_* or dn_*" }
    tcl::mathfunc::min {*}$out
}

# tsn_K - tbl_K: how much later the sense nodes reach 100 mV than the
# selected bitline pair does.
proc worst_lag {M} {
    set out {}
    foreach n [lsort [dict keys $M tsn_*]] {
        set k [string range $n 4 end]
        lappend out [expr {[value $M $n] - [value $M tbl_$k]}]
    }
    if {![llength $out]} { error "no measure matches tsn_*" }
    tcl::mathfunc::max {*}$out
}

# ---- model: the behavioural Verilog comparison (lib/mice/verilog.tcl) ----
# reference/colmux4.v, driven by this lab's stimulus in Icarus; its
# measures are extract.meas read over the model's events, with the digital
# renderings below of bias.spice's bench precharge and wordlines (from the
# same step keys) and cells (rows 0-3, Q by row 0111 0100 1101 0001: the
# side holding 0 pulls its bitline low while its row's wordline is open),
# and of the bench nets bench_sd,
# bench_bdC (differentials: functional threshold 0 V).  Compared at tt 27 C
# with the extracted layout (the schematic while the lab has none): t_mux
# within the tolerance (hand-analysis.md, section "Behavioural model"),
# every sampled differential's sign and event window equal.  v_sense is analog (the
# model's swing is VDD): only its sign is compared.
variable model {
    rows      {t_mux}
    tolerance 15
    annotate  {T_MUX t_mux}
    keep      {BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SN SNB}
    nets      {bench_wl0 bench_wl1 bench_wl2 bench_wl3 bench_pchb}
    signals   {bench_sd {$SN - $SNB} bench_bd0 {$BL0 - $BLB0} bench_bd1 {$BL1 - $BLB1}
               bench_bd2 {$BL2 - $BLB2} bench_bd3 {$BL3 - $BLB3}}
    ref       {bench_sd 0 bench_bd0 0 bench_bd1 0 bench_bd2 0 bench_bd3 0}
    bench {
  reg bench_wl0 = 1'b0, bench_wl1 = 1'b0, bench_wl2 = 1'b0, bench_wl3 = 1'b0, bench_pchb = 1'b0;
*@foreach step
  initial begin
    mice_at(@{TPOFF} + 0.5 * @{EDGE}); bench_pchb = 1'b1;
    mice_at(@{TWL}); bench_wl@{COL} = 1'b1;
    mice_at(0.5 * (@{TWLF0} + @{TWLF1})); bench_wl@{COL} = 1'b0;
    mice_at(@{TPON} + 0.5 * @{EDGE}); bench_pchb = 1'b0;
  end
*@end
*@for C 0 3
  assign (highz0, pull1) BL@{C}  = bench_pchb ? 1'b0 : 1'b1;
  assign (highz0, pull1) BLB@{C} = bench_pchb ? 1'b0 : 1'b1;
*@end
  assign (highz0, pull1) SN  = bench_pchb ? 1'b0 : 1'b1;
  assign (highz0, pull1) SNB = bench_pchb ? 1'b0 : 1'b1;
  // row r's cells: BLc low where Q = 0, BLBc low where Q = 1
  assign (pull0, highz1) BL0  = (bench_wl0 | bench_wl1 | bench_wl3) ? 1'b0 : 1'b1;
  assign (pull0, highz1) BLB0 = bench_wl2 ? 1'b0 : 1'b1;
  assign (pull0, highz1) BL1  = bench_wl3 ? 1'b0 : 1'b1;
  assign (pull0, highz1) BLB1 = (bench_wl0 | bench_wl1 | bench_wl2) ? 1'b0 : 1'b1;
  assign (pull0, highz1) BL2  = (bench_wl1 | bench_wl2 | bench_wl3) ? 1'b0 : 1'b1;
  assign (pull0, highz1) BLB2 = bench_wl0 ? 1'b0 : 1'b1;
  assign (pull0, highz1) BL3  = bench_wl1 ? 1'b0 : 1'b1;
  assign (pull0, highz1) BLB3 = (bench_wl0 | bench_wl2 | bench_wl3) ? 1'b0 : 1'b1;
    }
}

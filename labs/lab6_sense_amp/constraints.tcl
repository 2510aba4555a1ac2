# constraints.tcl -- Lab 6 specification table, online constraints, offline
# constraint procedures and the Monte Carlo request.  The brief names the
# sense-amplifier lab (next term: "bitline swing against sense offset") but
# gives it no figure of its own: every limit is the course's, each with its
# reason in hand-analysis.md, and the brief's 100 mV (lab 4: the
# differential the array delivers at the sense nodes) is the swing the
# amplifier is given and the budget its offset is held against.
#
# Cell sense_amp: a clocked latch-type amplifier on the data lines SN/SNB
# (lab 4's sense nodes, precharged to VDD).  While SAE is low it is reset and
# both outputs are low; when SAE rises it decides, and DOUT rises if SN was
# above SNB, DOUTB if SNB was above SN.  DOUT/DOUTB are static CMOS levels.

def {
    title   "latch-type sense amplifier"
    cell    sense_amp
    ports   {SN SNB SAE DOUT DOUTB VDD VSS}
    devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    tstep   20p
    short   {{tt 27} {ss 85} {ff -40}}
    layout  1
    mc      {process tt temp 27 first 1 n 30 rows {t_resolve v_read memory} yield 100 chunk 5
             figures {
                 vos_sigma {measure offset unit mV stat {$sigma} bound max limit 10
                     quantity "σ of the input-referred offset over the samples"
                     reason "hand-analysis.md, section 7: the random part's allowance, 4σ = 40 mV of the amplifier's 50 mV share of the swing (section 5), 10 mV left to the systematic part (section 6)"}
                 vos_4sigma {measure offset unit mV stat {abs($mean) + 4 * $sigma} bound max limit 50
                     quantity "|mean| + 4σ of the input-referred offset: the swing a read needs at SAE (the array delivers 100 mV, lab 4's brief figure; half is the amplifier's)"
                     reason "hand-analysis.md, sections 5 and 7: the amplifier may count on half the array's 100 mV (the rest is a 4σ-weak cell, SAE's timing spread, leakage); 4σ is a read failure probability of 6e-5 per amplifier"}
             }}
}

# Online: if DOUT has not risen by the end of the first sense cycle (SN
# 100 mV above SNB), the amplifier does not decide; stop that run there.
online first_decision {
    at          {@{START} + 2 * @{PERIOD}}
    meas        {.meas tran on_first_decision WHEN v(DOUT)=@{VHALF} RISE=1 TD=@{START}}
    abort_when  missing
    message     "DOUT did not rise in the first sense cycle (SN 100 mV above SNB): the amplifier does not decide"
}

row t_resolve {
    quantity "resolve time: SAE rise (50 %) to the deciding output's rise (50 %) with the array's 100 mV, worst of both reads (the first after the idle start, the second back to back)"
    measure  worst_resolve
    unit     ps
    bound    max
    brief    ""
    brief_note "no figure; the reads get the brief's 100 mV (lab 4)"
    limit    {* 500}
    reason   "hand-analysis.md, section 4: lab 5's 2 ns cycle holds SAE high for 1 ns; the amplifier decides in its first half at every corner (the second half is the outputs' full swing and the data latch's); the estimate is about 150 ps at tt"
    points   full
    marks    1
}

row v_read {
    quantity "read: DOUT - DOUTB with the right sign just before SAE falls (% of VDD), worst of the reads at +-100 mV and +-50 mV"
    measure  worst_read
    unit     %
    bound    min
    brief    ""
    brief_note "no figure; +-100 mV is the brief's lab 4 swing"
    limit    {* 90}
    reason   "hand-analysis.md, section 5: a read is a full-swing decision of the right sign (static CMOS levels, at least 90 % of VDD apart) at the array's 100 mV and at the amplifier's 50 mV share of it, each read after a decision of the other sign"
    points   full
    marks    1
}

row memory {
    quantity "memory: DOUT - DOUTB with the right sign just before SAE falls (% of VDD), reading 4 mV beside the flip point just after a full-swing decision of the other sign, worst of both sides"
    measure  worst_memory
    unit     %
    bound    min
    brief    ""
    brief_note "no figure; the offset search's own check"
    limit    {* 50}
    reason   "hand-analysis.md, section 8: a reset that leaves the last decision behind moves the flip point towards it; 4 mV is the search's tolerance, so a flip point that moves further is no offset.  Half of VDD is a decision (the data latch takes it), not yet a full swing"
    points   full
    marks    1
}

row offset {
    quantity "input-referred offset |SN - SNB| at which the decision flips (in-bench successive approximation, 8 cycles, resolution 0.25 mV): the systematic part, nominal devices"
    measure  abs_offset
    unit     mV
    bound    max
    brief    ""
    brief_note "no figure; bitline swing against sense offset"
    limit    {* 10}
    reason   "hand-analysis.md, section 6: the swing budget, |mean| + 4σ within 50 mV (section 7), leaves the systematic part 10 mV at any corner beside the random part's 4 x 10 mV"
    points   full
    marks    1
}

# ---- offline constraint procedures: M is one point's logged measures ----
# sense_steps (stimuli.tcl): sense step K -> {KIND D}.

# The slower of the two reads at +-100 mV.
proc worst_resolve {M} { worst $M tr_* }

# (DOUT - DOUTB) x sign(D) at the sampling time, in % of VDD, the smallest
# over the reads (kinds r and m).
proc worst_read {M} {
    variable sense_steps
    set vdd [value $M vdd_level]
    set out {}
    dict for {k kd} $sense_steps {
        lassign $kd kind d
        if {$kind ni {r m}} continue
        set s [expr {$d > 0 ? 1.0 : -1.0}]
        lappend out [expr {100.0 * $s * ([value $M q_$k] - [value $M qb_$k]) / $vdd}]
    }
    tcl::mathfunc::min {*}$out
}

# The input-referred offset (V, signed: SN - SNB at the flip): where the
# bench's search ended.  The search is held to its own decisions first:
# every cycle whose differential lay more than vos_tol from the flip point
# must have decided (outputs at least half VDD apart) on the right side of
# it.  A cycle nearer the flip may be undecided (the latch needs longer
# the smaller its input).  An amplifier that does not decide, decides the
# wrong way, or decides by its history rather than its input has no offset.
variable vos_tol 0.004
proc offset {M} {
    variable sense_steps
    variable vos_tol
    set vdd [value $M vdd_level]
    set vos [value $M vos]
    if {[worst_memory $M] < 50} {
        error "offset search: 4 mV beside the flip point found ([format %.1f [expr {1e3 * $vos}]] mV) the decision follows the previous one, not the input: the flip point moves with the amplifier's memory"
    }
    dict for {k kd} $sense_steps {
        lassign $kd kind d
        if {$kind ne "s"} continue
        set dk [value $M dsar_$k]
        set dd [value $M dd_$k]
        if {abs($dk - $vos) <= $vos_tol} continue
        set want [expr {$dk > $vos ? 1 : -1}]
        if {abs($dd) < 0.5 * $vdd || ($dd > 0 ? 1 : -1) != $want} {
            error [format "offset search: at SN - SNB = %.1f mV (%.1f mV from the flip at %.1f mV) the outputs differ by %+.2f V: %s" \
                [expr {1e3 * $dk}] [expr {1e3 * abs($dk - $vos)}] [expr {1e3 * $vos}] $dd \
                [expr {abs($dd) < 0.5 * $vdd ? "no decision" : "the wrong decision"}]]
        }
    }
    return $vos
}
proc abs_offset {M} { expr {abs([offset $M])} }

# The memory check (kind h, after a conditioning decision of the other
# sign): (DOUT - DOUTB) x sign(D) in % of VDD, the smaller of the two.
proc worst_memory {M} {
    variable sense_steps
    set vdd [value $M vdd_level]
    set out {}
    dict for {k kd} $sense_steps {
        lassign $kd kind d
        if {$kind ne "h"} continue
        lappend out [expr {100.0 * ($d > 0 ? 1.0 : -1.0) * [value $M hd_$k] / $vdd}]
    }
    tcl::mathfunc::min {*}$out
}

# ---- model: the behavioural Verilog comparison (lib/mice/verilog.tcl) ----
# reference/sense_amp.v, driven by this lab's stimulus in Icarus; its
# measures are extract.meas read over the model's events.  The bench below
# renders bias.spice's data lines digitally from the same step keys: each
# read cycle the line that bias.spice lowers reads 0, the other 1
# (SNL/SNBL), changed at the same time (TIN0); the search's cycles leave
# both at 1.  Compared at tt 27 C with the extracted layout: t_resolve within
# the tolerance (hand-analysis.md, section "Behavioural model"), every
# sampled output level and event window of the reads equal.  v_read and the
# offset are analog figures: the search reads bench nets the model's bench
# does not have (bench_d, bench_dd), so it is listed as not modelled.
variable model {
    rows      {t_resolve}
    tolerance 15
    annotate  {T_RES t_resolve}
    bench {
  reg bench_sn = 1'b1, bench_snb = 1'b1;
  assign SN = bench_sn;
  assign SNB = bench_snb;
*@foreach step
  initial begin
    mice_at(@{TIN0}); bench_sn = 1'b@{SNL}; bench_snb = 1'b@{SNBL};
  end
*@end
    }
}

# constraints.tcl -- Lab 1 specification table, online constraints and
# offline constraint procedures.  Limits come from the brief; where the
# course's limit differs, hand-analysis.md gives the reason and the brief's
# figure is printed beside it in every report.

def {
    title   "4-to-16 row decoder with predecoder and wordline drivers"
    cell    decoder4to16
    ports   {A0 A1 A2 A3 AB0 AB1 AB2 AB3
             WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
             VDD VSS}
    devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    tstep   10p
    short   {{tt 27} {ss 85} {ff 85}}
    layout  1
}

# Online: if the first addressed wordline has not risen one period after
# its address, the decoder is dead or hopelessly slow; stop that run there.
online first_wordline {
    at          {@{START} + @{PERIOD}}
    meas        {.meas tran on_first_wl WHEN v(WL0)=@{VHALF} RISE=1}
    abort_when  missing
    message     "wordline 0 did not rise within one period of its address: the decoder does not decode"
}

row t_wl_rise {
    quantity "address to wordline rise (50 %-50 %), worst of 16 transitions"
    measure  worst_rise
    unit     ps
    bound    max
    brief    600
    brief_note "at tt"
    limit    {tt 600 ss 790 ff 480}
    reason   "hand-analysis.md, section 5: the brief's 600 ps holds at tt; ss and ff limits scale it by the corner's pfet drive (fixed at the first milestone)"
    points   full
    marks    1
}

row t_wl_fall {
    quantity "address to wordline fall (50 %-50 %), worst of 16 transitions"
    measure  worst_fall
    unit     ps
    bound    max
    brief    600
    brief_note "at tt"
    limit    {tt 600 ss 790 ff 480}
    reason   "hand-analysis.md, section 5: as for the rise"
    points   full
    marks    1
}

row wl_high {
    quantity "selected wordline level at the end of its cycle, lowest of 16 cycles"
    measure  lowest_high
    unit     %
    bound    min
    brief    ""
    limit    {* 95}
    reason   "hand-analysis.md, section 6: a wordline below 95 % of VDD weakens the cell's read and write"
    points   full
    marks    1
}

row wl_low {
    quantity "deselected wordline level at the end of each cycle, highest of the 15 deselected wordlines over 16 cycles"
    measure  highest_low
    unit     %
    bound    max
    brief    ""
    limit    {* 5}
    reason   "hand-analysis.md, section 6: a deselected wordline above 5 % of VDD leaks its row onto the bitlines"
    points   full
    marks    1
}

# ---- offline constraint procedures: M is one point's logged measures ----

proc worst_rise {M} { worst $M tr_* }
proc worst_fall {M} { worst $M tf_* }
# Levels as a percentage of the point's supply (VDD is logged by the bench).
# lv_K_W is wordline W at the end of step K, whose address is the K-th of
# the stimulus sequence (stimuli.tcl): that wordline is the selected one,
# every other is deselected.
proc levels {M selected} {
    variable sequence
    set out {}
    for {set k 1} {$k < [llength $sequence]} {incr k} {
        set sel [lindex $sequence $k]
        for {set w 0} {$w < 16} {incr w} {
            if {($w == $sel) == $selected} { lappend out [value $M lv_${k}_$w] }
        }
    }
    return $out
}
proc lowest_high {M} { expr {100.0 * [tcl::mathfunc::min {*}[levels $M 1]] / [value $M vdd_level]} }
proc highest_low {M} { expr {100.0 * [tcl::mathfunc::max {*}[levels $M 0]] / [value $M vdd_level]} }

# ---- model: the behavioural Verilog comparison (lib/mice/verilog.tcl) ----
# reference/decoder4to16.v, driven by this lab's stimulus in Icarus; its
# measures are extract.meas read over the model's events.  Compared at tt
# 27 C with the extracted layout: the two delay rows within the tolerance
# (hand-analysis.md, section "Behavioural model"), every sampled wordline
# level and event window equal.  The annotated parameters come from rows.
variable model {
    rows      {t_wl_rise t_wl_fall}
    tolerance 15
    annotate  {T_WL_RISE t_wl_rise T_WL_FALL t_wl_fall}
}

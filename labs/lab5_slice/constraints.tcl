# constraints.tcl -- Lab 5 specification table, online constraints and
# offline constraint procedures.  Limits come from the brief; where the
# course adds a row or a limit, hand-analysis.md gives the reason, and the
# brief's figure (if it has one) is printed beside it in every report.
#
# Cell slice16x16: a 16x16 array of the student's 6T bitcell with the lab 1
# decoder, lab 2 precharge, lab 3 write drivers, lab 4 column muxes (four
# 4:1 groups -> a 4-bit word) and a sleep header made of
# sky130_fd_pr__pfet_01v8 (standard Vt) gating the supply of everything
# else.  The port contract:
#
#   A0..A3, AB0..AB3   row address, dual rail (lab 1): Ab high selects rows
#                      with bit b = 1, ABb high rows with bit b = 0; with both
#                      rails of every pair low no wordline rises, so the
#                      rails are also the wordline enable
#   SEL0..3, SELB0..3  column select within each group, dual rail (lab 4):
#                      SELc high and SELBc low join column c of every group
#                      to its data lines; one c at a time
#   D0..D3             data in: bit g of the word (group g)
#   WE                 write enable, active high: the write drivers pull the
#                      data line of the 0 being written (D = 0: SN, D = 1:
#                      SNB) through the mux while WE is high
#   PCHB               precharge, active low: bitlines and data lines to the
#                      supply and equalised while PCHB is low
#   SLEEP              active high: the header is off and the slice keeps no
#                      data; after SLEEP falls the slice must be precharged
#                      (PCHB low) until the first access
#   SN0..3, SNB0..3    output: each group's data lines, the sense amplifier's
#                      inputs; bit g reads 1 when SNg is above SNBg (the cell
#                      stores Q = 1 on the BL side, BL stays high)
#   VDD, VSS           supply; VDD may reach only the header (every other
#                      device runs from the header's drain)
#
# A cycle (stimuli.tcl): address, select, D and WE applied with PCHB high;
# the address rails drop to end the wordline; then WE low and PCHB low.

def {
    title   "16x16 SRAM slice with sleep header"
    cell    slice16x16
    ports   {A0 A1 A2 A3 AB0 AB1 AB2 AB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
             D0 D1 D2 D3 WE PCHB SLEEP SN0 SN1 SN2 SN3 SNB0 SNB1 SNB2 SNB3 VDD VSS}
    devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8}
    tstep   50p
    short   {{tt 27} {ss 85} {ff 85}}
    handover 1
    layout  1
}

# Online: bit 0's data lines must split by 100 mV twice by the end of
# cycle 2 (cycle 1's write, then cycle 2's read after wake-up); a slice that
# neither writes nor reads is stopped there.
online first_read {
    at          {@{START} + 11 * @{PERIOD}}
    meas        {.meas tran on_first_read WHEN v(bench_ad0)=0.1 RISE=2 TD=@{START}}
    abort_when  missing
    message     "bit 0's data lines did not split by 100 mV in the first write and read after wake-up: the slice does not write or read"
}

row t_wake {
    quantity "SLEEP 50 % fall to the first valid access: the data of the first read after wake-up (cycle 2, reading back cycle 1's write) at 100 mV on every bit, with the right sign"
    measure  wake_time
    unit     ns
    bound    max
    brief    5
    limit    {* 5}
    reason   "hand-analysis.md, section 4: the brief's 5 ns holds at all nine points"
    points   full
    marks    1
}

row i_sleep {
    quantity "supply current while asleep (SLEEP high, DC equilibrium of the sleeping slice)"
    measure  sleep_current
    unit     nA
    bound    max
    brief    200
    brief_note "at tt, 27 C"
    limit    {tt 200 ss 200 ff 1000}
    reason   "hand-analysis.md, section 3: the brief's 200 nA is held at tt and ss at every temperature; at ff the standard-Vt header's own subthreshold current at 85 C sets a 1 uA limit"
    points   full
    marks    1
}

row pattern {
    quantity "16-cycle write-and-read pattern on the corner words: smallest read differential SN - SNB with the written value's sign over 8 reads x 4 bits (a wrong bit fails the row with its cycle, address, bit and voltage)"
    measure  pattern_margin
    unit     mV
    bound    min
    brief    ""
    brief_note "the pattern passes"
    limit    {* 100}
    reason   "hand-analysis.md, section 5: lab 4's 100 mV at the sense nodes, the minimum a latch sense amplifier resolves"
    points   full
    marks    2
}

row t_access {
    quantity "read access: address rail 50 % to |SN - SNB| = 100 mV, worst of the 7 reads after the wake-up read x 4 bits"
    measure  access_time
    unit     ps
    bound    max
    brief    ""
    brief_note "lab 1's 600 ps + lab 4's sense"
    limit    {tt 800 ss 990 ff 680}
    reason   "hand-analysis.md, section 6: lab 1's address-to-wordline limit at each corner (600/790/480 ps) plus 200 ps for the bitline pair's own 100 mV and the mux lag (lab 4's 100 ps each)"
    points   full
    marks    1
}

# ---- offline constraint procedures: M is one point's logged measures ----

# The reads of the pattern (stimuli.tcl): sample step -> cycle, word, data.
proc read_list {} {
    variable reads
    return $reads
}

proc hex {v} { format %X $v }

# Every read's bits, checked against what was written.  Returns a list of
# {cycle K bit margin msg}: margin is the differential with the expected
# sign (negative: the wrong value was read); msg names a miss.
proc check_reads {M} {
    set out {}
    dict for {ks r} [read_list] {
        dict with r {}
        for {set b 0} {$b < 4} {incr b} {
            set v [value $M rd_${ks}_$b]
            set want [expr {($data >> $b) & 1}]
            set margin [expr {$want ? $v : -$v}]
            set got [expr {$v > 0 ? 1 : 0}]
            set msg ""
            if {$got != $want} {
                set msg [format "cycle %d: read of row %d select %d (word %s, written %s) bit %d read %d, expected %d: SN%d - SNB%d = %+.3f V" \
                    $cycle $row $col $word [hex $data] $b $got $want $b $b $v]
            }
            lappend out [list $cycle $ks $b $margin $msg]
        }
    }
    return $out
}

proc pattern_margin {M} {
    set res [check_reads $M]
    set miss [lsearch -all -inline -not -index 4 $res ""]
    if {[llength $miss]} {
        set first [lmap m [lrange $miss 0 3] {lindex $m 4}]
        error "[llength $miss] of [llength $res] bits read wrong; [join $first {; }][expr {[llength $miss] > 4 ? "; ..." : ""}]"
    }
    tcl::mathfunc::min {*}[lmap m $res {lindex $m 3}]
}

# First read after wake-up: cycle 2.  Its data must be right (the first
# access, cycle 1's write, was valid) and the time is the latest bit's
# 100 mV point after SLEEP fell.
proc wake_time {M} {
    set first ""
    dict for {ks r} [read_list] { if {[dict get $r cycle] == 2} { set first $ks; break } }
    if {$first eq ""} { error "the stimulus has no read in cycle 2" }
    set r [dict get [read_list] $first]
    set bad {}
    foreach c [check_reads $M] {
        if {[lindex $c 1] == $first && [lindex $c 4] ne ""} { lappend bad [lindex $c 4] }
    }
    if {[llength $bad]} { error "first access after wake-up not valid: [join $bad {; }]" }
    set k0 [dict get $r s0]
    set t [tcl::mathfunc::max {*}[lmap b {0 1 2 3} {value $M tv_${k0}_$b}]]
    expr {$t - [value $M t_sleep]}
}

# Address rail to 100 mV at the data lines, worst bit of every read but the
# first (cycle 2's read belongs to the wake-up row: the supply is still
# settling from the wake-up's inrush).
proc access_time {M} {
    set out {}
    dict for {ks r} [read_list] {
        if {[dict get $r cycle] == 2} continue
        set k0 [dict get $r s0]
        foreach b {0 1 2 3} { lappend out [expr {[value $M tv_${k0}_$b] - [value $M ta_$k0]}] }
    }
    tcl::mathfunc::max {*}$out
}

# The source VDD supplies the slice alone; its current is negative (out of
# the source's + terminal).
proc sleep_current {M} { expr {-[value $M i_sleep]} }

# ---- the power rule: a check over the checked netlist ----------------------
# The course rule of the sleep header (course brief: "a header is built from
# pfet_01v8"), which no measured row can hold a student to at every size:
#   * every device with a terminal on the slice's VDD port is a
#     sky130_fd_pr__pfet_01v8 (standard Vt) with VDD on its source and body
#     only: a header, gated, never bypassed;
#   * every sky130_fd_pr__pfet_01v8 is such a header (the standard-Vt device
#     is for the header alone);
#   * there is at least one header.
# PARSED is mice::submission::parse_netlist's result.  Returns the list of
# violations (empty: the rule holds).  The grader's hook (see the lab 5
# report to the lead): a check "power" that fails on any violation.
variable header_model sky130_fd_pr__pfet_01v8

proc netlist_rules {parsed} {
    variable header_model
    set top [dict get $parsed top]
    set subckts [dict get $parsed subckts]
    set out {}
    set headers 0
    # Walk the hierarchy, carrying which of a cell's ports are the top VDD.
    set stack [list [list $top "" [dict create VDD 1]]]
    set seen {}
    while {[llength $stack]} {
        set stack [lassign $stack item]
        lassign $item cell path vddports
        set key [list $cell [lsort [dict keys $vddports]]]
        # Each cell is walked once per set of VDD-connected ports: a wide,
        # deep hierarchy costs its number of cells, not of instances.
        if {[dict exists $seen $key]} continue
        dict set seen $key 1
        set sc [dict get $subckts $cell]
        foreach d [dict get $sc devices] {
            lassign [dict get $d nodes] nd ng ns nb
            set model [dict get $d model]
            set name $path[dict get $d name]
            set on {}
            foreach t {drain gate source body} n [list $nd $ng $ns $nb] {
                if {[dict exists $vddports $n]} { lappend on $t }
            }
            if {$model eq $header_model} {
                if {$on ne {source body}} {
                    lappend out "$name ($model): a standard-Vt pfet must be a header, source and body on VDD and nothing else (it has [expr {[llength $on] ? [join $on {, }] : {no terminal}}] on VDD)"
                } else {
                    incr headers
                }
            } elseif {[llength $on]} {
                lappend out "$name ($model) has its [join $on {, }] on VDD: only the standard-Vt header ($header_model) may connect to VDD; everything else runs from the header's drain"
            }
        }
        foreach i [dict get $sc insts] {
            set c [dict get $i cell]
            set cp [dict get $subckts $c ports]
            set sub {}
            foreach p $cp n [dict get $i nodes] { if {[dict exists $vddports $n]} { dict set sub $p 1 } }
            lappend stack [list $c "$path[dict get $i name]." $sub]
        }
    }
    if {$headers == 0} { lappend out "no sleep header: no $header_model between VDD and the slice" }
    return $out
}

# ---- hand-over views (lib/mice/handover.tcl) ---------------------------------
# What the datasheet says of each pin and of the cell's function, and which
# measured rows the behavioural Verilog model's delays are annotated from
# (PARAM -> row; min:typ:max = fastest ff : tt 27 C : slowest ss point).
variable handover {
    function {A 256-bit (16 x 16) static memory slice organised as 64 words of 4 bits: 16 rows (dual-rail address A/AB, lab 1 decoder) x 4 column selects (SEL/SELB, lab 4 4:1 muxes), bit g of a word on column 4g + c.  One access per cycle: with PCHB high, apply the address rails and the select; WE high writes D0..D3 through the mux, WE low reads the word onto the data lines SN/SNB (bit g is 1 when SNg > SNBg).  Dropping the address rails (both rails of a pair low) ends the wordline; PCHB low then precharges bitlines and data lines.  SLEEP high turns the standard-Vt header off: the slice's supply collapses and the data are lost.  After SLEEP falls, keep PCHB low until the first access.}
    pins {
        A0 "row address bit 0, true rail"  A1 "row address bit 1, true rail"
        A2 "row address bit 2, true rail"  A3 "row address bit 3, true rail"
        AB0 "row address bit 0, complement rail"  AB1 "row address bit 1, complement rail"
        AB2 "row address bit 2, complement rail"  AB3 "row address bit 3, complement rail"
        SEL0 "column select 0 (columns 0, 4, 8, 12)"  SEL1 "column select 1"
        SEL2 "column select 2"  SEL3 "column select 3 (columns 3, 7, 11, 15)"
        SELB0 "column select 0, complement"  SELB1 "column select 1, complement"
        SELB2 "column select 2, complement"  SELB3 "column select 3, complement"
        D0 "data in, bit 0"  D1 "data in, bit 1"  D2 "data in, bit 2"  D3 "data in, bit 3"
        WE "write enable, active high"
        PCHB "precharge, active low (bitlines and data lines)"
        SLEEP "sleep, active high: header off, data lost"
        SN0 "data line of bit 0 (sense amplifier input, true)"  SN1 "data line of bit 1, true"
        SN2 "data line of bit 2, true"  SN3 "data line of bit 3, true"
        SNB0 "data line of bit 0, complement"  SNB1 "data line of bit 1, complement"
        SNB2 "data line of bit 2, complement"  SNB3 "data line of bit 3, complement"
        VDD "supply, 1.2 V: reaches only the sleep header"
        VSS "ground"
    }
    annotate {T_ACCESS t_access T_WAKE t_wake}
    energy_measure q_pattern
    energy_cycles 16
}

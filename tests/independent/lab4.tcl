# lab4.tcl -- the independent check of lab 4 (colmux4, 4:1 column mux):
# its own rendering of the bench described in labs/lab4_column_mux/
# hand-analysis.md (sections 1, 4, 9) and the sizes bias.spice documents,
# its own port stimulus from stimuli.tcl's sequence and timing, its own
# .lib/.temp per point, and its own measurement of each row from the
# waveforms (constraints.tcl's quantity text).  The grader's bench files
# and lib/mice are not read.
#
#   lab4::deck DUT CORNER TEMP ?SEEDS?   a deck (Monte Carlo at tt_mm if SEEDS)
#   lab4::measure W                      {v_sense mV t_mux ps reads {...}}
#   lab4::model_tb / lab4::model_measure the behavioural model in Icarus

if {[info commands ::ix46::run_all] eq ""} {
    source [file join [file dirname [file normalize [info script]]] mc.tcl]
}

namespace eval lab4 {
    variable cell colmux4
    # stimuli.tcl: 2 ns steps from 0.5 ns, 50 ps port edges, 100 ps
    # wordline ramp; the steps read columns 0 1 2 3.
    variable period 2.0e-9
    variable start 0.5e-9
    variable edge 50e-12
    variable ramp 100e-12
    variable seq {0 1 2 3}
    # Q by row r, columns 0..3 (hand-analysis.md section 1): row r holds
    # column r's value alone, so the read of column c gives Q = 0 1 0 1.
    variable qrow {{0 1 1 1} {0 1 0 0} {1 1 0 1} {0 0 0 1}}
    variable vdd 1.2
    # the lab's time step (constraints.tcl: tstep 10p), also the largest:
    # the rows are within 0.04 % (v_sense) and 0.19 % (t_mux) of a 2 ps run
    variable tstep 10e-12
}

# The read steps: k -> dict of times (s) and the column read.
proc lab4::steps {} {
    variable period; variable start; variable ramp; variable seq; variable qrow
    set out {}
    set k 0
    foreach c $seq {
        incr k
        set ts [expr {$start + ($k - 1) * $period}]
        set twl0 [expr {$ts + 0.35 * $period}]
        dict set out $k [dict create col $c q [lindex $qrow $c $c] ts $ts \
            tpoff [expr {$ts + 0.30 * $period}] tpon [expr {$ts + 0.95 * $period}] \
            twl0 $twl0 twl [expr {$twl0 + $ramp / 2}] tm [expr {$twl0 + $ramp / 2 + 1e-9}] \
            twlf [expr {$ts + 0.90 * $period}]]
    }
    return $out
}
proc lab4::tstop {} { variable period; variable start; variable seq; expr {$start + [llength $seq] * $period} }

# A device line in the kit's diffusion convention (0.29 um beside the gate).
proc lab4::fet {name d g s b type w l} {
    indep::course_line "$name $d $g $s $b sky130_fd_pr__${type}_01v8_lvt W=$w L=$l nf=1"
}

# The deck.  DUT: subckt text holding colmux4.  SEEDS: Monte Carlo samples
# at tt_mm (CORNER and TEMP are then tt_mm's 27 C as the lab asks).
proc lab4::deck {dut corner temp {seeds {}} {vecs {}}} {
    variable cell; variable vdd; variable edge; variable ramp; variable qrow; variable tstep
    set V $vdd
    set d "* lab 4 independent bench ($corner, $temp C)\n"
    append d ".lib [list $indep::lib] $corner\n.temp $temp\n.options klu\n"
    append d "Vsup VDD 0 $V\nVgnd VSS 0 0\n"
    # lab 1's register stage: two inverters, no diffusion given (as documented)
    append d ".subckt regstage a y vdd vss\n"
    append d "XP1 m a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1\n"
    append d "XN1 m a vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1\n"
    append d "XP2 y m vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1\n"
    append d "XN2 y m vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1\n.ends\n"
    # an unselected row: the two access devices (wordline at VSS) and 0.3 fF
    # of bitline per side
    append d ".subckt offrow bl blb sq sqb vss\n"
    append d "[fet XA1 bl vss sq vss nfet 0.42 0.15]\n[fet XA2 blb vss sqb vss nfet 0.42 0.15]\n"
    append d "Cb bl vss 0.3f\nCbb blb vss 0.3f\n.ends\n"
    # the bench's 6T cell, lab 5 sizes, plus its row's bitline wire
    append d ".subckt cell wl bl blb q qb vdd vss\n"
    append d "[fet XPG1 bl wl q vss nfet 0.42 0.15]\n[fet XPG2 blb wl qb vss nfet 0.42 0.15]\n"
    append d "[fet XPD1 q qb vss vss nfet 0.64 0.15]\n[fet XPD2 qb q vss vss nfet 0.64 0.15]\n"
    append d "[fet XPU1 q qb vdd vdd pfet 0.42 0.35]\n[fet XPU2 qb q vdd vdd pfet 0.42 0.35]\n"
    append d "Cb bl vss 0.3f\nCbb blb vss 0.3f\n.ends\n"
    # lab 2's precharge: pair 2.5, equaliser 3, L 0.35, on while pchb is low
    append d ".subckt pch pchb bl blb vdd\n"
    append d "[fet XP1 bl pchb vdd vdd pfet 2.5 0.35]\n[fet XP2 blb pchb vdd vdd pfet 2.5 0.35]\n"
    append d "[fet XP3 bl pchb blb vdd pfet 3 0.35]\n.ends\n"
    set ic {}
    for {set c 0} {$c < 4} {incr c} {
        for {set r 0} {$r < 4} {incr r} {
            append d "Xc${r}_$c wl$r BL$c BLB$c q${r}_$c qb${r}_$c VDD VSS cell\n"
            set q [lindex $qrow $r $c]
            lappend ic "v(q${r}_$c)=[expr {$q ? $V : 0}]" "v(qb${r}_$c)=[expr {$q ? 0 : $V}]"
        }
        # rows 4-9 hold 0 on the BL side, rows 10-15 on the BLB side
        for {set r 4} {$r < 16} {incr r} {
            append d "Xr${r}_$c BL$c BLB$c [expr {$r < 10 ? {VSS VDD} : {VDD VSS}}] VSS offrow\n"
        }
        append d "Xp$c pchb BL$c BLB$c VDD pch\n"
    }
    append d ".ic [join $ic]\n"
    # the sense nodes' load: an input pair's gates (1/0.15), a write path's
    # drains (2/0.15), 3.2 fF of data line; their own precharge (W 1)
    append d "[fet XSI1 VSS SN VSS VSS nfet 1 0.15]\n[fet XSI2 VSS SNB VSS VSS nfet 1 0.15]\n"
    append d "[fet XSW1 SN VSS VSS VSS nfet 2 0.15]\n[fet XSW2 SNB VSS VSS VSS nfet 2 0.15]\n"
    append d "Csn SN VSS 3.2f\nCsnb SNB VSS 3.2f\n"
    append d "[fet XSP1 SN pchb VDD VDD pfet 1 0.35]\n[fet XSP2 SNB pchb VDD VDD pfet 1 0.35]\n"
    append d "[fet XSP3 SN pchb SNB VDD pfet 1 0.35]\n"
    # wordlines (ideal 100 ps ramps) and the precharge control
    set pch "0 0"
    dict for {k s} [steps] {
        dict with s {
            append d "Vwl$k wl$col 0 PWL(0 0 $twl0 0 [expr {$twl0 + $ramp}] $V $twlf $V [expr {$twlf + $ramp}] 0)\n"
            append pch " $tpoff 0 [expr {$tpoff + $edge}] $V $tpon $V [expr {$tpon + $edge}] 0"
        }
    }
    append d "Vpch pchb 0 PWL($pch)\n"
    # the select ports, each through the register stage, then the DUT.
    # The kit draws each device's mismatch as ngspice expands the deck, in
    # order: the same samples need the devices in the documented bench's
    # order (bias.spice's elements, the stimulus, the cell).
    foreach p {SEL0 SELB0 SEL1 SELB1 SEL2 SELB2 SEL3 SELB3} {
        append d "Vin_$p in_$p 0 PWL([select_pwl $p])\n"
        append d "Xdrv_$p in_$p $p VDD VSS regstage\n"
    }
    append d $dut
    set ports [ix46::ports $dut $cell]
    append d "Xdut [join $ports] $cell\n"
    if {![llength $vecs]} { set vecs {v(SN) v(SNB) v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL2) v(BLB2) v(BL3) v(BLB3)} }
    set tran "tran [format %g $tstep] [format %g [tstop]] 0 [format %g $tstep]"
    append d ".control\n"
    if {[llength $seeds]} {
        append d [ix46::mc_control $seeds $tran $vecs]
    } else {
        append d "$tran\n[indep::wrdata_lines $vecs]"
    }
    append d ".endc\n.end\n"
    return $d
}

# A select port's input: step 0 selects nothing (SELc 0, SELBc 1); step k
# selects its column, the new levels ramping in 50 ps from the step's start.
proc lab4::select_pwl {p} {
    variable vdd; variable edge
    regexp {^SEL(B?)(\d)$} $p -> bar c
    set lvl [expr {$bar eq "" ? 0 : $vdd}]
    set pwl "0 $lvl"
    dict for {k s} [steps] {
        set on [expr {[dict get $s col] == $c}]
        set new [expr {($bar eq "") == $on ? $vdd : 0}]
        set ts [dict get $s ts]
        append pwl " $ts $lvl [expr {$ts + $edge}] $new"
        set lvl $new
    }
    return $pwl
}

# The rows from waveforms W: per read, the differential SN - SNB with the
# expected sign 1 ns after the wordline's 50 % (v_sense), and the lag
# between the selected pair and the sense nodes reaching 100 mV with that
# sign, both timed from the wordline's 50 % (t_mux).  v_sense is the
# smallest, t_mux the largest of the four reads.
proc lab4::measure {w} {
    set w [ix46::lc $w]
    set reads {}
    dict for {k s} [steps] {
        dict with s {
            set sg [expr {$q ? 1.0 : -1.0}]
            set w [ix46::diff $w sd$k v(sn) v(snb) $sg]
            set w [ix46::diff $w bd$k v(bl$col) v(blb$col) $sg]
            set vs [indep::at $w sd$k $tm]
            set tbl [indep::cross $w bd$k 0.1 rise $twl]
            set tsn [indep::cross $w sd$k 0.1 rise $twl]
            if {$tbl eq "" || $tsn eq ""} {
                set lag ""
            } else {
                set lag [expr {1e12 * ($tsn - $tbl)}]
            }
            dict set reads $k [dict create v_sense [expr {1e3 * $vs}] t_mux $lag tbl $tbl tsn $tsn]
        }
    }
    set vsl [lmap {k r} $reads {dict get $r v_sense}]
    set lags [lmap {k r} $reads {dict get $r t_mux}]
    set tmux [expr {"" in $lags ? "" : [tcl::mathfunc::max {*}$lags]}]
    dict create v_sense [tcl::mathfunc::min {*}$vsl] t_mux $tmux reads $reads
}

# ---- the behavioural model (reference/colmux4.v) in Icarus ----------------
# Its own testbench: the ports' selects at each step's 50 % point; the
# bitlines and sense nodes hold their charge (a weak keeper of the last
# driven level: Icarus has no trireg), pulled up by the
# precharge while it is on, the side holding 0 pulled down by the cells of
# the open row (the same Q table as the circuit's bench), the wordline's
# event at its 50 % point; every change of the eight bitlines and the sense
# nodes printed with its time.
proc lab4::model_tb {} {
    variable qrow; variable edge; variable ramp
    set ps {x {expr {round($x * 1e12 * 1000) / 1000.0}}}
    set v "`timescale 1ps/1fs\nmodule tb;\n"
    append v "  reg \[3:0\] sel = 4'b0000, selb = 4'b1111, wl = 4'b0000;\n  reg pchb = 1'b0;\n"
    append v "  wire BL0, BL1, BL2, BL3, BLB0, BLB1, BLB2, BLB3, SN, SNB;\n  wire vdd = 1'b1, vss = 1'b0;\n"
    append v "  colmux4 dut(.SEL0(sel\[0\]), .SEL1(sel\[1\]), .SEL2(sel\[2\]), .SEL3(sel\[3\]),\n"
    append v "    .SELB0(selb\[0\]), .SELB1(selb\[1\]), .SELB2(selb\[2\]), .SELB3(selb\[3\]),\n"
    append v "    .BL0(BL0), .BL1(BL1), .BL2(BL2), .BL3(BL3), .BLB0(BLB0), .BLB1(BLB1), .BLB2(BLB2), .BLB3(BLB3),\n"
    append v "    .SN(SN), .SNB(SNB), .VDD(vdd), .VSS(vss));\n"
    foreach n {BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SN SNB} {
        append v "  bufif0 (pull0, pull1) pc_$n ($n, 1'b1, pchb);\n"
        append v "  reg k_$n = 1'b1;\n  assign (weak0, weak1) $n = k_$n;\n"
        append v "  always @($n) if ($n === 1'b0 || $n === 1'b1) k_$n = $n;\n"
        # the level each net starts from (a net that never changes prints nothing)
        append v "  initial #0.001 \$display(\"EV %.3f $n %b\", \$realtime, $n);\n"
        append v "  always @($n) \$display(\"EV %.3f $n %b\", \$realtime, $n);\n"
    }
    for {set c 0} {$c < 4} {incr c} {
        set lo0 {}; set lo1 {}
        for {set r 0} {$r < 4} {incr r} {
            if {[lindex $qrow $r $c]} { lappend lo1 "wl\[$r\]" } else { lappend lo0 "wl\[$r\]" }
        }
        # Q = 0 pulls BL low, Q = 1 pulls BLB low
        if {[llength $lo0]} { append v "  bufif1 (pull0, pull1) cl_BL$c (BL$c, 1'b0, [join $lo0 { | }]);\n" }
        if {[llength $lo1]} { append v "  bufif1 (pull0, pull1) cl_BLB$c (BLB$c, 1'b0, [join $lo1 { | }]);\n" }
    }
    append v "  initial begin\n"
    set ev {}
    dict for {k s} [steps] {
        dict with s {
            lappend ev [list [expr {$ts + $edge / 2}] "sel = 4'b[string map {0 0} [format %04b [expr {1 << $col}]]]; selb = ~sel;"]
            lappend ev [list [expr {$tpoff + $edge / 2}] "pchb = 1'b1;"]
            lappend ev [list $twl "wl\[$col\] = 1'b1;"]
            lappend ev [list [expr {$twlf + $ramp / 2}] "wl\[$col\] = 1'b0;"]
            lappend ev [list [expr {$tpon + $edge / 2}] "pchb = 1'b0;"]
        }
    }
    set now 0.0
    foreach e [lsort -real -index 0 $ev] {
        lassign $e t what
        set t [apply $ps $t]
        append v "    #[format %.3f [expr {$t - $now}]] $what\n"
        set now $t
    }
    append v "    #[format %.3f [expr {[apply $ps [tstop]] - $now}]] \$finish;\n  end\nendmodule\n"
    return $v
}

# Run the model of cell folder DIR in Icarus in folder OUT; returns its
# events: net -> {{t_s value} ...}.
proc lab4::model_run {dir out} { variable cell; ix46::model_run $dir $out [model_tb] $cell }

# The first time after T0 at which pair A/B reads (1, 0) (S > 0) or (0, 1).
proc lab4::ev_split {ev a b s t0} {
    set want [expr {$s > 0 ? {1 0} : {0 1}}]
    set ts [lsort -real -unique [concat [lmap e [expr {[dict exists $ev $a] ? [dict get $ev $a] : {}}] {lindex $e 0}] \
        [lmap e [expr {[dict exists $ev $b] ? [dict get $ev $b] : {}}] {lindex $e 0}]]]
    foreach t $ts {
        if {$t < $t0 - 1e-15} continue
        if {[list [ix46::ev_at $ev $a $t] [ix46::ev_at $ev $b $t]] eq $want} { return $t }
    }
    return ""
}

# The model's rows from its events: the lag of each read (the sense nodes'
# split after the selected pair's, both after the wordline's 50 %), and
# each read's signs at TM and whether each split lies in its read window.
proc lab4::model_measure {ev} {
    set reads {}
    dict for {k s} [steps] {
        dict with s {
            set sg [expr {$q ? 1 : -1}]
            set tbl [ev_split $ev BL$col BLB$col $sg $twl]
            set tsn [ev_split $ev SN SNB $sg $twl]
            dict set reads $k [dict create tbl $tbl tsn $tsn \
                lag [expr {$tbl eq "" || $tsn eq "" ? "" : 1e12 * ($tsn - $tbl)}] \
                sn [ix46::ev_at $ev SN $tm] snb [ix46::ev_at $ev SNB $tm] bl [ix46::ev_at $ev BL$col $tm] blb [ix46::ev_at $ev BLB$col $tm]]
        }
    }
    set lags [lmap {k r} $reads {dict get $r lag}]
    dict create t_mux [expr {"" in $lags ? "" : [tcl::mathfunc::max {*}$lags]}] reads $reads
}

# Outputs that differ between the model (MM, model_measure) and the
# circuit (CM, measure of the same cell's extracted view at tt 27 C):
# per read, the signs of SN - SNB and of the selected pair at TM, and each
# split inside the read window (wordline 50 % to TM) in both.
proc lab4::model_function {mm cm w} {
    set bad {}
    set w [ix46::lc $w]
    dict for {k s} [steps] {
        dict with s {
            set r [dict get $mm reads $k]
            set c [dict get $cm reads $k]
            foreach {name a b ma mb} [list sn v(sn) v(snb) [dict get $r sn] [dict get $r snb] \
                                          bl v(bl$col) v(blb$col) [dict get $r bl] [dict get $r blb]] {
                set cs [expr {[indep::at $w $a $tm] - [indep::at $w $b $tm] > 0 ? "hl" : "lh"}]
                set cs [string map {h 1 l 0} $cs]
                if {"$ma$mb" ne $cs} { lappend bad "read $k $name: model $ma$mb circuit $cs" }
            }
            foreach e {tbl tsn} {
                # (1 fs of slack: the model's events are printed to 1 fs)
                set inm [expr {[dict get $r $e] ne "" && [dict get $r $e] >= $twl - 1e-15 && [dict get $r $e] <= $tm}]
                set inc [expr {[dict get $c $e] ne "" && [dict get $c $e] >= $twl - 1e-15 && [dict get $c $e] <= $tm}]
                if {$inm != $inc} { lappend bad "read $k $e: model [expr {$inm ? {in} : {out of}}] the window, circuit [expr {$inc ? {in} : {out of}}]" }
            }
        }
    }
    return $bad
}

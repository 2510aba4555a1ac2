# lab6.tcl -- the independent check of lab 6 (sense_amp, latch-type sense
# amplifier): its own rendering of the bench described in labs/
# lab6_sense_amp/hand-analysis.md (sections 1, 4-8) and the sizes bias.spice
# documents (data lines, the in-bench successive-approximation offset
# search, the output loads), its own SAE stimulus and cycle sequence from
# stimuli.tcl's numbers, its own .lib/.temp per point, and its own
# measurement of each row from the waveforms (constraints.tcl's quantity
# text).  The grader's bench files and lib/mice are not read.
#
#   lab6::deck DUT CORNER TEMP ?SEEDS?   a deck (Monte Carlo at tt_mm if SEEDS)
#   lab6::measure W                      t_resolve ps, v_read %, memory %,
#                                        offset mV (signed; "" when refused)

if {[info commands ::ix46::run_all] eq ""} {
    source [file join [file dirname [file normalize [info script]]] mc.tcl]
}

namespace eval lab6 {
    variable cell sense_amp
    # stimuli.tcl: 1 ns steps from 0.5 ns (a 2 ns cycle: reset, sense),
    # 50 ps edges; the line switches move in 5 ps.
    variable period 1.0e-9
    variable start 0.5e-9
    variable edge 50e-12
    variable sw 5e-12
    # The cycles (hand-analysis.md section 1): reads at +-100 and +-50 mV,
    # eight search cycles from 32 mV halving to 0.25 mV, then the memory
    # check: a decision 100 mV from the flip point, a read 4 mV beyond it,
    # and the same mirrored.
    variable cycles {{r 0.1} {r -0.1} {m 0.05} {m -0.05}
                     {s 0.032} {s 0.016} {s 0.008} {s 0.004} {s 0.002} {s 0.001} {s 0.0005} {s 0.00025}
                     {c -0.1} {h 0.004} {c 0.1} {h -0.004}}
    variable cint 1e-12
    variable vdd 1.2
    # the lab's time step (constraints.tcl: tstep 20p), also the largest.
    # t_resolve is within 1 % of a 2 ps run; the search's end only within
    # about 1.5 mV on the schematic (a mid-search cycle half decided at its
    # sample moves the integrator by another fraction): 56_independent_lab6
    variable tstep 20e-12
    # a search cycle farther than this from the flip point must decide
    variable vos_tol 0.004
}

# Sense step k (its reset step is k - 1) -> {kind d ts}; step 1 starts at
# 0.5 ns, so cycle j's reset step is 2j - 1 and its sense step 2j.
proc lab6::senses {} {
    variable cycles; variable start; variable period
    set out {}
    set k 0
    foreach cy $cycles {
        lassign $cy kind d
        incr k 2
        dict set out $k [dict create kind $kind d $d ts [expr {$start + ($k - 1) * $period}]]
    }
    return $out
}
proc lab6::tstop {} { variable cycles; variable start; variable period; expr {$start + 2 * [llength $cycles] * $period} }

# The deck.  DUT: subckt text holding sense_amp.  SEEDS: Monte Carlo samples.
proc lab6::deck {dut corner temp {seeds {}} {vecs {}}} {
    variable cell; variable vdd; variable edge; variable sw; variable period; variable cint; variable tstep
    set V $vdd
    set txt "* lab 6 independent bench ($corner, $temp C)\n"
    append txt ".lib [list $indep::lib] $corner\n.temp $temp\n.options klu\n"
    append txt "Vsup VDD 0 $V\nVgnd VSS 0 0\n"
    # lab 1's register stage drives SAE (two inverters, no diffusion given)
    append txt ".subckt regstage a y vdd vss\n"
    append txt "XP1 m a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1\n"
    append txt "XN1 m a vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1\n"
    append txt "XP2 y m vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1\n"
    append txt "XN2 y m vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1\n.ends\n"
    # a data line: an ideal switch from the set level onto 11.2 fF of
    # bitline, lab 4's pass pfet (5/0.35, two fingers, gate at VSS) and nfet
    # (0.42/0.15, gate at VDD) to the sense node, which carries 3.2 fF of
    # data line and a write path's drains (2/0.15)
    append txt ".model lineswitch sw(vt=0.5 vh=0 ron=1k roff=1e12)\n"
    append txt ".subckt dline lvl on sn vdd vss\n"
    append txt "S1 lvl bl on 0 lineswitch\nCbl bl vss 11.2f\n"
    append txt "[indep::course_line {XMP bl vss sn vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=2}]\n"
    append txt "[indep::course_line {XMN bl vdd sn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1}]\n"
    append txt "Csn sn vss 3.2f\n"
    append txt "[indep::course_line {XW sn vss vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1}]\n.ends\n"
    # the cycle's differential (moved on reset steps, 50 ps) plus the
    # search's integrator; the line it lowers goes to VDD - |D|
    set fix "0 0"; set on "0 1"; set upd "0 0"
    set prev 0.0; set hold 1
    dict for {ks s} [senses] {
        dict with s {
            set tr [expr {$ts - $period}]
            set t0 [expr {$tr + 0.04 * $period}]
            set new [expr {$kind eq "s" ? 0.0 : $d}]
            append fix " $t0 $prev [expr {$t0 + $edge}] $new"
            set prev $new
            # switches: closed from 0.04 to 0.8 of the reset step
            set toff [expr {$tr + 0.8 * $period}]
            append on " $t0 $hold [expr {$t0 + $sw}] 1 $toff 1 [expr {$toff + $sw}] 0"
            set hold 0
            # the search's update window, 0.9-0.96 of the sense step: a
            # current that moves the integrator by d at full decision
            if {$kind eq "s"} {
                set w0 [expr {$ts + 0.9 * $period}]; set w1 [expr {$ts + 0.96 * $period}]
                set i [expr {$cint * $d / ($w1 - $w0)}]
                append upd " $w0 0 [expr {$w0 + $sw}] $i $w1 $i [expr {$w1 + $sw}] 0"
            }
        }
    }
    append txt "Vfix dfix 0 PWL($fix)\n"
    append txt "Blvl_n lvl_n 0 V=v(VDD) - max(0, -(v(dfix) + v(dint)))\n"
    append txt "Blvl_nb lvl_nb 0 V=v(VDD) - max(0, v(dfix) + v(dint))\n"
    append txt "Von on 0 PWL($on)\n"
    append txt "Xline_a lvl_n on SN VDD VSS dline\nXline_b lvl_nb on SNB VDD VSS dline\n"
    # the integrator (1 pF, a 1 ms leak for a DC path), moved against the
    # decision: down while DOUT is high, up while DOUTB is
    append txt "Vupd upd 0 PWL($upd)\nCint dint 0 [format %g $cint]\nRint dint 0 1e9\n"
    append txt "Bint 0 dint I=v(upd) * (v(DOUTB) - v(DOUT)) / v(VDD)\n"
    # each output drives a data latch's input (1/0.15, 2/0.35) and 5 fF
    append txt ".subckt latchin a vdd vss\n"
    append txt "XP1 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1\n"
    append txt "XN1 y a vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1\n"
    append txt "Cw a vss 5f\n.ends\n"
    append txt "Xload_a DOUT VDD VSS latchin\nXload_b DOUTB VDD VSS latchin\n"
    # SAE: low for the reset step, high for the sense step, through the
    # register stage (the stimulus before the cell: the kit draws mismatch
    # in deck order, as in lab4.tcl)
    set sae "0 0"
    dict for {ks s} [senses] {
        set ts [dict get $s ts]
        append sae " $ts 0 [expr {$ts + $edge}] $V [expr {$ts + $period}] $V [expr {$ts + $period + $edge}] 0"
    }
    append txt "Vsae sae_in 0 PWL($sae)\nXsae sae_in SAE VDD VSS regstage\n"
    append txt $dut
    append txt "Xdut [join [ix46::ports $dut $cell]] $cell\n"
    if {![llength $vecs]} { set vecs {v(SAE) v(DOUT) v(DOUTB) v(dint) v(SN) v(SNB)} }
    set tran "tran [format %g $tstep] [format %g [tstop]] 0 [format %g $tstep]"
    append txt ".control\n"
    if {[llength $seeds]} {
        append txt [ix46::mc_control $seeds $tran $vecs]
    } else {
        append txt "$tran\n[indep::wrdata_lines $vecs]"
    }
    append txt ".endc\n.end\n"
    return $txt
}

# The rows from waveforms W.  Each read: (DOUT - DOUTB)
# with the sign of D at 0.9 of the sense step, in % of VDD; t_resolve from
# SAE's 50 % to the deciding output's 50 % (DOUT for D > 0) on the two
# +-100 mV reads; the offset: the integrator where the search left it, held
# to the search's own decisions and to the memory check.
proc lab6::measure {w} {
    variable vdd; variable period; variable vos_tol
    set half [expr {$vdd / 2}]
    set w [ix46::diff [ix46::lc $w] dd v(dout) v(doutb)]
    set tres {}; set reads {}; set mem {}; set search {}
    set ss [senses]
    dict for {k s} $ss {
        dict with s {
            set tsmp [expr {$ts + 0.9 * $period}]
            set sg [expr {$d > 0 ? 1.0 : -1.0}]
            set dd [indep::at $w dd $tsmp]
            set pct [expr {100.0 * $sg * $dd / $vdd}]
            switch $kind {
                r - m {
                    lappend reads $pct
                    if {$kind eq "r"} {
                        set t0 [indep::cross $w v(sae) $half rise [expr {$ts - 0.5 * $period}]]
                        set t1 [indep::cross $w [expr {$d > 0 ? "v(dout)" : "v(doutb)"}] $half rise $t0]
                        lappend tres [expr {($t0 eq "" || $t1 eq "" || $t1 > $ts + $period) ? "" : 1e12 * ($t1 - $t0)}]
                    }
                }
                h { lappend mem $pct }
                s { lappend search [list [indep::at $w v(dint) $ts] $dd] }
            }
        }
    }
    set out [dict create t_resolve [expr {"" in $tres ? "" : [tcl::mathfunc::max {*}$tres]}] \
        v_read [tcl::mathfunc::min {*}$reads] memory [tcl::mathfunc::min {*}$mem] resolves $tres reads $reads mems $mem]
    # the flip point found: the integrator after the last search update
    # (it holds from there: 1 ms leak), read at the first check cycle
    set tc [dict get [lindex [dict values [dict filter $ss script {k s} {expr {[dict get $s kind] eq "c"}}]] 0] ts]
    set vos [indep::at $w v(dint) [expr {$tc - $period}]]
    dict set out vos_raw [expr {1e3 * $vos}]
    set why ""
    if {[dict get $out memory] < 50} { set why "memory [format %.1f [dict get $out memory]] %" }
    foreach x $search {
        lassign $x dk dd
        if {abs($dk - $vos) <= $vos_tol} continue
        if {abs($dd) < $half || ($dd > 0) != ($dk > $vos)} { set why "search cycle at [format %.2f [expr {1e3 * $dk}]] mV: [format %+.2f $dd] V" }
    }
    dict set out offset [expr {$why eq "" ? 1e3 * $vos : ""}]
    dict set out refused $why
    dict set out search $search
    return $out
}

# ---- the behavioural model (reference/sense_amp.v) in Icarus --------------
# Its own testbench: SAE at each step's 50 % point; each cycle's lines as
# logic levels from the moment the bench sets them (0.04 of the reset step):
# the line the differential lowers reads 0, the other 1; the search's
# cycles leave both at 1.  Every change of SAE, DOUT and DOUTB printed.
proc lab6::model_tb {} {
    variable edge; variable period
    set v "`timescale 1ps/1fs\nmodule tb;\n  reg SAE = 1'b0, SN = 1'b1, SNB = 1'b1;\n  wire DOUT, DOUTB;\n"
    append v "  wire vdd = 1'b1, vss = 1'b0;\n"
    append v "  sense_amp dut(.SN(SN), .SNB(SNB), .SAE(SAE), .DOUT(DOUT), .DOUTB(DOUTB), .VDD(vdd), .VSS(vss));\n"
    foreach n {SAE DOUT DOUTB} {
        append v "  always @($n) \$display(\"EV %.3f $n %b\", \$realtime, $n);\n"
        append v "  initial #0.001 \$display(\"EV %.3f $n %b\", \$realtime, $n);\n"
    }
    set ev {}
    dict for {k s} [senses] {
        dict with s {
            set tr [expr {$ts - $period}]
            set lv [expr {$kind eq "s" ? {1 1} : ($d > 0 ? {1 0} : {0 1})}]
            lappend ev [list [expr {$tr + 0.04 * $period}] "SN = 1'b[lindex $lv 0]; SNB = 1'b[lindex $lv 1];"]
            lappend ev [list [expr {$ts + $edge / 2}] "SAE = 1'b1;"]
            lappend ev [list [expr {$ts + $period + $edge / 2}] "SAE = 1'b0;"]
        }
    }
    append v "  initial begin\n"
    set now 0.0
    foreach e [lsort -real -index 0 $ev] {
        lassign $e t what
        set t [expr {round($t * 1e15) / 1000.0}]
        append v "    #[format %.3f [expr {$t - $now}]] $what\n"
        set now $t
    }
    append v "    #10 \$finish;\n  end\nendmodule\n"
    return $v
}

proc lab6::model_run {dir out} { variable cell; ix46::model_run $dir $out [model_tb] $cell }

# The model's t_resolve (its deciding output's rise after SAE's, the worse
# of the two 100 mV reads) and its outputs at each read's sampling time.
proc lab6::model_measure {ev} {
    variable period
    set tres {}; set outs {}
    dict for {k s} [senses] {
        dict with s {
            if {$kind ni {r m}} continue
            set tsmp [expr {$ts + 0.9 * $period}]
            dict set outs $k [list [ix46::ev_at $ev DOUT $tsmp] [ix46::ev_at $ev DOUTB $tsmp]]
            if {$kind ne "r"} continue
            set t0 [first_rise $ev SAE [expr {$ts - 0.5 * $period}]]
            set t1 [first_rise $ev [expr {$d > 0 ? "DOUT" : "DOUTB"}] $t0]
            lappend tres [expr {$t0 eq "" || $t1 eq "" ? "" : 1e12 * ($t1 - $t0)}]
        }
    }
    dict create t_resolve [expr {"" in $tres ? "" : [tcl::mathfunc::max {*}$tres]}] resolves $tres outs $outs
}
proc lab6::first_rise {ev n t0} {
    if {$t0 eq "" || ![dict exists $ev $n]} { return "" }
    set last ""
    foreach e [dict get $ev $n] {
        lassign $e t x
        if {$t >= $t0 - 1e-15 && $x eq "1" && $last ne "1"} { return $t }
        set last $x
    }
    return ""
}

# Outputs that differ between the model (MM) and the circuit's waveforms W
# (the extracted view at tt 27 C): each read's DOUT and DOUTB at its
# sampling time as logic levels, and each 100 mV read's deciding output
# rising inside its sense step in both.
proc lab6::model_function {mm w} {
    variable vdd; variable period
    set w [ix46::lc $w]
    set bad {}
    dict for {k s} [senses] {
        dict with s {
            if {$kind ni {r m}} continue
            set tsmp [expr {$ts + 0.9 * $period}]
            set c [lmap n {v(dout) v(doutb)} {expr {[indep::at $w $n $tsmp] > $vdd / 2 ? 1 : 0}}]
            set m [dict get $mm outs $k]
            if {$m ne $c} { lappend bad "read $k: model {$m} circuit {$c}" }
        }
    }
    set i 0
    dict for {k s} [senses] {
        dict with s {
            if {$kind ne "r"} continue
            set n [expr {$d > 0 ? "v(dout)" : "v(doutb)"}]
            set tc [indep::cross $w $n [expr {$vdd / 2}] rise $ts]
            set inc [expr {$tc ne "" && $tc < $ts + $period}]
            set inm [expr {[lindex [dict get $mm resolves] $i] ne ""}]
            if {$inc != $inm} { lappend bad "read $k: the deciding output rises in the sense step: model $inm circuit $inc" }
            incr i
        }
    }
    return $bad
}

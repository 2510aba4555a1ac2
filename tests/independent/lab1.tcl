# lab1.tcl -- the independent check's own bench for lab 1 (4-to-16 row
# decoder), from labs/lab1_decoder/hand-analysis.md (sections 1, 3, 6, 7)
# and the sizes bias.spice documents, written here anew; the stimulus from
# stimuli.tcl's documented sequence and timing (the 17 addresses, 1.5 ns
# steps from 0.5 ns, 50 ps source edges).  Measured in Tcl from wrdata
# waveforms, per step K = 1..16 (address OLD -> NEW):
#   rise_K  50 % of the lowest changing address pin A_b (after the bench's
#           register stage) to 50 % of WL_NEW rising
#   fall_K  the same pin to 50 % of WL_OLD falling
#   every wordline at the end of the step (the next step's source edge)
# t_wl_rise/t_wl_fall: the worst (largest) of the 16; wl_high: the
# addressed wordline, lowest of 16, in % of VDD; wl_low: the 15 others,
# highest over the 16 steps, in % of VDD.

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval lab1 {
    variable cell decoder4to16
    variable contract {A0 A1 A2 A3 AB0 AB1 AB2 AB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS}
    variable rows {t_wl_rise t_wl_fall wl_high wl_low}
    # constraints.tcl's short set
    variable points {{tt 27 1.2} {ss 85 1.2} {ff 85 1.2}}
    variable sequence {8 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8}
    variable start 0.5e-9
    variable period 1.5e-9
    variable edge 50e-12
    variable model_rows {t_wl_rise t_wl_fall}
}

proc lab1::ts {k} { variable start; variable period; expr {$start + ($k - 1) * $period} }
proc lab1::bit {a b} { expr {($a >> $b) & 1} }
# The lowest address bit that changes from step K-1 to K.
proc lab1::trig_bit {k} {
    variable sequence
    set x [expr {[lindex $sequence $k] ^ [lindex $sequence [expr {$k - 1}]]}]
    for {set b 0} {!(($x >> $b) & 1)} {incr b} {}
    return $b
}

# The deck at one point; DUT is {text ports}.  TEMP may differ from the
# point's own temperature (the sensitivity test's wrong-temperature run).
proc lab1::deck {dut process temp vdd} {
    variable cell; variable contract; variable sequence; variable edge
    lassign $dut text ports
    append k "* independent lab 1 bench, $process $temp C $vdd V\n"
    append k ".lib \"$indep::lib\" $process\n.temp $temp\n.options klu\n"
    append k $text \n
    append k "vsup VDD 0 $vdd\nvgnd VSS 0 0\n"
    # the address register's output stage before every pin: two lvt
    # inverters (P 2.5/0.35 N 1/0.15, then P 5/0.35 N 2/0.15), no diffusion
    append k ".subckt ibuf2 a y vp vn\n"
    append k "xp1 n1 a vp vp sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1\n"
    append k "xn1 n1 a vn vn sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1\n"
    append k "xp2 y n1 vp vp sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1\n"
    append k "xn2 y n1 vn vn sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1\n"
    append k ".ends\n"
    # the load of every wordline: 16 columns, each two access devices
    # (0.42/0.15, no diffusion) to bitlines held at VDD and storage nodes
    # held at 0 (Q) and VDD (QB), plus 0.8 fF of wire.  The 16 columns of a
    # wordline are identical and share all their nodes, so each side is one
    # device with m=16 and the wire one 12.8 fF capacitor: the same circuit,
    # 32 devices instead of 512.
    append k "vbl cbl 0 $vdd\nvblb cblb 0 $vdd\nvq cq 0 0\nvqb cqb 0 $vdd\n"
    for {set r 0} {$r < 16} {incr r} {
        append k "xl${r}a cbl WL$r cq VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 m=16\n"
        append k "xl${r}b cblb WL$r cqb VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 m=16\n"
        append k "cl$r WL$r VSS 12.8f\n"
    }
    # the address: each rail from its own source with 50 ps ramps where the
    # sequence changes its bit, through the register stage
    foreach rail {A AB} {
        for {set b 0} {$b < 4} {incr b} {
            set v0 [expr {$rail eq "A" ? [bit [lindex $sequence 0] $b] : 1 - [bit [lindex $sequence 0] $b]}]
            set pts [list 0 [expr {$v0 * $vdd}]]
            set prev $v0
            for {set s 1} {$s < [llength $sequence]} {incr s} {
                set v [bit [lindex $sequence $s] $b]
                if {$rail eq "AB"} { set v [expr {1 - $v}] }
                if {$v == $prev} continue
                lappend pts [ts $s] [expr {$prev * $vdd}] [expr {[ts $s] + $edge}] [expr {$v * $vdd}]
                set prev $v
            }
            append k "v$rail$b s$rail$b 0 PWL([join $pts])\n"
            append k "xd$rail$b s$rail$b $rail$b VDD VSS ibuf2\n"
        }
    }
    append k [indepx::instance $cell $ports $contract] \n
    # to just past the end of the last step
    append k ".control\nset noaskquit\ntran 10p [expr {[ts [llength $sequence]] + 20e-12}]\n"
    set vecs {v(a0) v(a1) v(a2) v(a3)}
    for {set r 0} {$r < 16} {incr r} { lappend vecs v(wl$r) }
    append k [indep::wrdata_lines $vecs]
    append k "quit\n.endc\n.end\n"
    return $k
}

# Figures of one run: the four rows, plus per step rise_K, fall_K (ps) and
# lists rises, falls, highs (the addressed wordline, %), lows (the highest
# of the 15 others, %), for the sensitivity test.
proc lab1::measure {w vdd} {
    variable sequence; variable period
    set res {}
    set rises {}; set falls {}; set highs {}; set lows {}
    set h [expr {$vdd / 2.0}]
    for {set k 1} {$k < [llength $sequence]} {incr k} {
        set t0 [ts $k]; set t1 [expr {$t0 + $period}]
        set new [lindex $sequence $k]; set old [lindex $sequence [expr {$k - 1}]]
        set ta [indep::cross $w v(a[trig_bit $k]) $h either $t0]
        set tr [indep::cross $w v(wl$new) $h rise $t0]
        set tf [indep::cross $w v(wl$old) $h fall $t0]
        if {$ta eq "" || $tr eq "" || $tf eq ""} { error "step $k ($old -> $new): an edge is missing" }
        dict set res rise_$k [expr {($tr - $ta) * 1e12}]
        dict set res fall_$k [expr {($tf - $ta) * 1e12}]
        lappend rises [dict get $res rise_$k]
        lappend falls [dict get $res fall_$k]
        set lo {}
        for {set r 0} {$r < 16} {incr r} {
            set v [expr {100.0 * [indep::at $w v(wl$r) $t1] / $vdd}]
            if {$r == $new} { lappend highs $v } else { lappend lo $v }
        }
        lappend lows [tcl::mathfunc::max {*}$lo]
    }
    dict set res rises $rises
    dict set res falls $falls
    dict set res highs $highs
    dict set res lows $lows
    dict set res t_wl_rise [tcl::mathfunc::max {*}$rises]
    dict set res t_wl_fall [tcl::mathfunc::max {*}$falls]
    dict set res wl_high [tcl::mathfunc::min {*}$highs]
    dict set res wl_low [tcl::mathfunc::max {*}$lows]
    return $res
}

# ---- the behavioural model (Icarus) --------------------------------------------

# Our testbench: every address rail changes at its source's 50 % point;
# 2 ns of settling before the stimulus's time 0 (removed when the VCD is
# read), so the model's wordlines start defined.
variable lab1::settle 2e-9
proc lab1::testbench {} {
    variable sequence; variable edge; variable settle
    set a0 [lindex $sequence 0]
    set tb "`timescale 1ps/1fs\nmodule tb;\n  supply1 VDD; supply0 VSS;\n"
    set conns {}
    for {set b 0} {$b < 4} {incr b} {
        append tb "  reg A$b = 1'b[bit $a0 $b], AB$b = 1'b[expr {1 - [bit $a0 $b]}];\n"
        lappend conns ".A$b\(A$b)" ".AB$b\(AB$b)"
    }
    for {set r 0} {$r < 16} {incr r} { append tb "  wire WL$r;\n"; lappend conns ".WL$r\(WL$r)" }
    lappend conns ".VDD(VDD)" ".VSS(VSS)"
    append tb "  initial begin\n    \$dumpfile(\"waves.vcd\");\n    \$dumpvars(1, tb);\n"
    set now 0.0
    for {set k 1} {$k < [llength $sequence]} {incr k} {
        set t [expr {([ts $k] + $edge / 2 + $settle) * 1e12}]
        append tb [format "    #%.3f" [expr {$t - $now}]]
        set now $t
        set a [lindex $sequence $k]
        for {set b 0} {$b < 4} {incr b} { append tb " A$b = 1'b[bit $a $b]; AB$b = 1'b[expr {1 - [bit $a $b]}];" }
        append tb "\n"
    }
    append tb [format "    #%.3f \$finish;\n  end\n" [expr {([ts [llength $sequence]] + $settle) * 1e12 - $now}]]
    append tb "  decoder4to16 dut ([join $conns {, }]);\nendmodule\n"
    return $tb
}

proc lab1::model_events {dir model} { variable settle; indepx::model_events $dir [testbench] $model $settle }

# The model's delays: per step, the trigger pin's change to WL_NEW at 1 and
# to WL_OLD at 0; worst of the 16 (ps).
proc lab1::model_figures {ev} {
    variable sequence
    set rises {}; set falls {}
    for {set k 1} {$k < [llength $sequence]} {incr k} {
        set t0 [ts $k]
        set b [trig_bit $k]
        set ta [indepx::ev_time $ev A$b [bit [lindex $sequence $k] $b] $t0]
        set tr [indepx::ev_time $ev WL[lindex $sequence $k] 1 $t0]
        set tf [indepx::ev_time $ev WL[lindex $sequence [expr {$k - 1}]] 0 $t0]
        if {$ta eq "" || $tr eq "" || $tf eq ""} { error "the model misses an edge in step $k" }
        lappend rises [expr {($tr - $ta) * 1e12}]
        lappend falls [expr {($tf - $ta) * 1e12}]
    }
    dict create t_wl_rise [tcl::mathfunc::max {*}$rises] t_wl_fall [tcl::mathfunc::max {*}$falls]
}

# Functional mismatches against the circuit's waveforms W (tt 27 C): every
# wordline's logic level (VDD/2) at the end of every step, and each step's
# two wordline edges inside the step in the model exactly when in the
# circuit.
proc lab1::model_mismatches {ev w vdd} {
    variable sequence; variable period
    set bad {}
    set h [expr {$vdd / 2.0}]
    for {set k 1} {$k < [llength $sequence]} {incr k} {
        set t0 [ts $k]; set t1 [expr {$t0 + $period}]
        for {set r 0} {$r < 16} {incr r} {
            set c [expr {[indep::at $w v(wl$r) $t1] > $h}]
            set m [indepx::ev_at $ev WL$r $t1]
            if {$m ne $c} { lappend bad "WL$r at the end of step $k: model $m, circuit $c" }
        }
        set new [lindex $sequence $k]; set old [lindex $sequence [expr {$k - 1}]]
        foreach {what ce me} [list \
            "WL$new's rise" [indep::cross $w v(wl$new) $h rise $t0] [indepx::ev_time $ev WL$new 1 $t0] \
            "WL$old's fall" [indep::cross $w v(wl$old) $h fall $t0] [indepx::ev_time $ev WL$old 0 $t0]] {
            if {($ce ne "" && $ce <= $t1) != ($me ne "" && $me <= $t1)} { lappend bad "$what in step $k" }
        }
    }
    return $bad
}

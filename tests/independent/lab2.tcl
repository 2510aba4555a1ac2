# lab2.tcl -- the independent check's own bench for lab 2 (bitline
# precharge and equalise), from labs/lab2_precharge/hand-analysis.md
# (sections 1, 3, 7) and the sizes bias.spice documents, written here
# anew; the stimulus from stimuli.tcl's documented sequence and timing
# (PCHB 0 1 0 1 0 1, steps of 500 ps from 0.5 ns, 50 ps source edges).
# The figures are measured in Tcl from wrdata waveforms:
#   t_eq   PCHB's 50 % fall to the last fall of |BL - BLB| through 10 mV
#          inside the step, worse of the two graded splits (steps 2, 4)
#   v_pch  the lower bitline at the end of each graded step, lowest of
#          the four, in % of the point's VDD

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval lab2 {
    variable cell precharge
    variable contract {PCHB BL BLB VDD VSS}
    variable rows {t_eq v_pch}
    # constraints.tcl's short set
    variable points {{tt 27 1.2} {ss 85 1.2} {ff -40 1.2}}
    variable start 0.5e-9
    variable period 0.5e-9
    variable edge 50e-12
    # PCHB per step (step 0 at t = 0); steps 2 and 4 are the graded precharges
    variable pchb {0 1 0 1 0 1}
    variable graded {2 4}
    variable model_rows {t_eq}
}

proc lab2::ts {k} { variable start; variable period; expr {$start + ($k - 1) * $period} }

# The deck at one point; DUT is {text ports}.  TEMP may differ from the
# point's own temperature (the sensitivity test's wrong-temperature run).
proc lab2::deck {dut process temp vdd} {
    variable cell; variable contract; variable start; variable period; variable edge; variable pchb
    lassign $dut text ports
    set P $period
    append d "* independent lab 2 bench, $process $temp C $vdd V\n"
    append d ".lib \"$indep::lib\" $process\n.temp $temp\n.options klu\n"
    append d $text \n
    append d "vsup VDD 0 $vdd\nvgnd VSS 0 0\n"
    # PCHB's driver: two lvt inverters (P 2.5/0.35 N 1/0.15, then P 5/0.35
    # N 2/0.15), no diffusion areas, as the bench documents it
    append d ".subckt ibuf2 a y vp vn\n"
    append d "xp1 n1 a vp vp sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1\n"
    append d "xn1 n1 a vn vn sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1\n"
    append d "xp2 y n1 vp vp sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1\n"
    append d "xn2 y n1 vn vn sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1\n"
    append d ".ends\n"
    # 16 rows of a column, wordlines at VSS: two 0.42/0.15 access devices
    # with the kit's diffusion (AD 0.1218, PD 1.42) and 0.3 fF of wire per
    # bitline; rows 0-7 store 0 on BL's side, rows 8-15 on BLB's
    for {set r 0} {$r < 16} {incr r} {
        lassign [expr {$r < 8 ? {VSS VDD} : {VDD VSS}}] qa qb
        append d "xa$r BL VSS $qa VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
        append d "xb$r BLB VSS $qb VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
        append d "cwa$r BL VSS 0.3f\ncwb$r BLB VSS 0.3f\n"
    }
    # the bench writer: an nfet 2/0.15 (AD 0.58, PD 4.58) on each bitline,
    # its gate high from 0.45 to 0.8 of step 1 (BL) and of step 3 (BLB)
    foreach {line base} {BL 0 BLB 2} {
        set t0 [expr {$start + ($base + 0.4) * $P}]
        set t1 [expr {$start + ($base + 0.45) * $P}]
        set t2 [expr {$start + ($base + 0.8) * $P}]
        set t3 [expr {$start + ($base + 0.9) * $P}]
        append d "vw$line w$line 0 PWL(0 0 $t0 0 $t1 $vdd $t2 $vdd $t3 0)\n"
        append d "xw$line $line w$line VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    }
    # PCHB's source: a 50 ps ramp at each step where it changes
    set pts [list 0 [expr {[lindex $pchb 0] * $vdd}]]
    for {set k 1} {$k < [llength $pchb]} {incr k} {
        set a [lindex $pchb [expr {$k - 1}]]; set b [lindex $pchb $k]
        if {$a == $b} continue
        lappend pts [ts $k] [expr {$a * $vdd}] [expr {[ts $k] + $edge}] [expr {$b * $vdd}]
    }
    append d "vpchb spchb 0 PWL([join $pts])\n"
    append d "xdrv spchb PCHB VDD VSS ibuf2\n"
    append d [indepx::instance $cell $ports $contract] \n
    set tstop [expr {[ts [llength $pchb]]}]
    append d ".control\nset noaskquit\ntran 10p $tstop\n"
    append d [indep::wrdata_lines {v(pchb) v(bl) v(blb)}]
    append d "quit\n.endc\n.end\n"
    return $d
}

# The figures of one run: dict t_eq (ps), v_pch (%), and per graded step
# eq_K (ps) and the two bitlines' levels lo_K (%), for the sensitivity test.
proc lab2::measure {w vdd} {
    variable graded; variable period
    # |BL - BLB| at every saved point
    set ad [lmap a [indep::col $w v(bl)] b [indep::col $w v(blb)] {expr {abs($a - $b)}}]
    dict set w adiff $ad
    set res {}
    set eqs {}; set lvs {}
    foreach k $graded {
        set t0 [ts $k]; set t1 [expr {$t0 + $period}]
        set tp [indep::cross $w v(pchb) [expr {$vdd / 2.0}] fall $t0]
        if {$tp eq ""} { error "PCHB does not fall in step $k" }
        # the last fall through 10 mV inside the step
        set last ""
        for {set n 1} {1} {incr n} {
            set t [indep::cross $w adiff 0.01 fall $t0 $n]
            if {$t eq "" || $t > $t1} break
            set last $t
        }
        if {$last eq ""} { error "|BL - BLB| never falls below 10 mV in step $k" }
        if {[indep::at $w adiff $t1] >= 0.01} { error "|BL - BLB| is above 10 mV at the end of step $k" }
        set eq [expr {($last - $tp) * 1e12}]
        dict set res eq_$k $eq
        lappend eqs $eq
        foreach s {v(bl) v(blb)} { lappend lvs [expr {100.0 * [indep::at $w $s $t1] / $vdd}] }
        dict set res lv_$k [lrange $lvs end-1 end]
    }
    dict set res t_eq [tcl::mathfunc::max {*}$eqs]
    dict set res v_pch [tcl::mathfunc::min {*}$lvs]
    dict set res all_eq $eqs
    dict set res all_lv $lvs
    return $res
}

# ---- the behavioural model (Icarus) --------------------------------------------

# Our testbench: PCHB changes at its source's 50 % point; the bench writer
# pulls a bitline low (pull0) while its gate is above half (0.425..0.85 of
# steps 1 and 3); a weak keeper holds each bitline's last driven value (a
# floating line keeps its charge).  Everything 2 ns late so the model
# starts settled; the VCD is read back with that offset removed.
variable lab2::settle 2e-9
proc lab2::testbench {} {
    variable pchb; variable edge; variable start; variable period; variable settle
    set ps [expr {$settle * 1e12}]
    set tb "`timescale 1ps/1fs\nmodule tb;\n  supply1 VDD; supply0 VSS;\n"
    append tb "  reg pchb_r = 1'b[lindex $pchb 0];\n  wire PCHB = pchb_r;\n  wire BL, BLB;\n"
    append tb "  reg wbl = 1'b0, wblb = 1'b0;\n"
    append tb "  assign (pull0, highz1) BL = wbl ? 1'b0 : 1'b1;\n  assign (pull0, highz1) BLB = wblb ? 1'b0 : 1'b1;\n"
    foreach s {BL BLB} {
        append tb "  reg k_$s = 1'b1;\n  assign (weak0, weak1) $s = k_$s;\n  always @($s) if ($s === 1'b0 || $s === 1'b1) k_$s <= $s;\n"
    }
    set ev {}
    for {set k 1} {$k < [llength $pchb]} {incr k} {
        if {[lindex $pchb $k] != [lindex $pchb [expr {$k - 1}]]} {
            lappend ev [list [expr {[ts $k] + $edge / 2}] "pchb_r = 1'b[lindex $pchb $k];"]
        }
    }
    foreach {r base} {wbl 0 wblb 2} {
        lappend ev [list [expr {$start + ($base + 0.425) * $period}] "$r = 1'b1;"]
        lappend ev [list [expr {$start + ($base + 0.85) * $period}] "$r = 1'b0;"]
    }
    append tb "  initial begin\n    \$dumpfile(\"waves.vcd\");\n    \$dumpvars(1, tb);\n"
    set now 0.0
    foreach e [lsort -real -index 0 $ev] {
        set t [expr {[lindex $e 0] * 1e12 + $ps}]
        append tb [format "    #%.3f %s\n" [expr {$t - $now}] [lindex $e 1]]
        set now $t
    }
    append tb [format "    #%.3f \$finish;\n  end\n" [expr {[ts [llength $pchb]] * 1e12 + $ps - $now}]]
    append tb "  precharge dut (.PCHB(PCHB), .BL(BL), .BLB(BLB), .VDD(VDD), .VSS(VSS));\nendmodule\n"
    return $tb
}

# The model's events, offset removed.
proc lab2::model_events {dir model} { variable settle; indepx::model_events $dir [testbench] $model $settle }

# The last time inside [T0, T1] at which the model's pair becomes equal
# (both 1) from unequal: the model's |BL - BLB| falling through 10 mV for
# the last time in the step ("" if it never does).
proc lab2::model_equal {ev t0 t1} {
    set last ""
    set prev [list [indepx::ev_at $ev BL $t0] [indepx::ev_at $ev BLB $t0]]
    foreach st [indepx::ev_states $ev {BL BLB}] {
        lassign $st t v
        if {$t <= $t0 || $t > $t1} continue
        if {$v eq {1 1} && $prev ne {1 1} && $prev ne {0 0}} { set last $t }
        set prev $v
    }
    return $last
}

# The model's t_eq: per graded step, PCHB's fall to the pair equal; worse
# of the two, in ps.
proc lab2::model_figures {ev} {
    variable graded; variable period
    set eqs {}
    foreach k $graded {
        set t0 [ts $k]
        set tp [indepx::ev_time $ev PCHB 0 $t0]
        set te [model_equal $ev $t0 [expr {$t0 + $period}]]
        if {$tp eq "" || $te eq ""} { error "the model does not precharge in step $k" }
        lappend eqs [expr {($te - $tp) * 1e12}]
    }
    dict create t_eq [tcl::mathfunc::max {*}$eqs]
}

# Functional mismatches, model against circuit waveforms W (at tt 27 C):
# both bitlines' logic level at the end of each graded step (VDD/2), and
# each graded step's two events (PCHB's fall, the pair equal) inside the
# step in the model exactly when they are in the circuit.
proc lab2::model_mismatches {ev w vdd} {
    variable graded; variable period
    set bad {}
    set ad [lmap a [indep::col $w v(bl)] b [indep::col $w v(blb)] {expr {abs($a - $b)}}]
    dict set w adiff $ad
    foreach k $graded {
        set t0 [ts $k]; set t1 [expr {$t0 + $period}]
        foreach {s vs} {BL v(bl) BLB v(blb)} {
            set c [expr {[indep::at $w $vs $t1] > $vdd / 2.0}]
            set m [indepx::ev_at $ev $s $t1]
            if {$m ne $c} { lappend bad "$s at the end of step $k: model $m, circuit $c" }
        }
        set ce [indep::cross $w v(pchb) [expr {$vdd / 2.0}] fall $t0]
        set me [indepx::ev_time $ev PCHB 0 $t0]
        if {($ce ne "" && $ce <= $t1) != ($me ne "" && $me <= $t1)} { lappend bad "PCHB's fall in step $k" }
        set ce [indep::cross $w adiff 0.01 fall $t0]
        set me [model_equal $ev $t0 $t1]
        if {($ce ne "" && $ce <= $t1) != ($me ne "" && $me <= $t1)} { lappend bad "the pair equalised in step $k" }
    }
    return $bad
}

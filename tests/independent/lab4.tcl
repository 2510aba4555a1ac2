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

if {[info commands ::indepx::run_all] eq ""} {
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
    variable tstep 2e-12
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
    append d ".lib [list $indep::lib] $corner\n.temp $temp\n"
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
    # the DUT and its select ports, each through the register stage
    append d $dut
    set ports [indepx::ports $dut $cell]
    append d "Xdut [join $ports] $cell\n"
    foreach p {SEL0 SELB0 SEL1 SELB1 SEL2 SELB2 SEL3 SELB3} {
        append d "Xdrv_$p in_$p $p VDD VSS regstage\n"
        append d "Vin_$p in_$p 0 PWL([select_pwl $p])\n"
    }
    if {![llength $vecs]} { set vecs {v(SN) v(SNB) v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL2) v(BLB2) v(BL3) v(BLB3)} }
    set tran "tran [format %g $tstep] [format %g [tstop]] 0 [format %g $tstep]"
    append d ".control\n"
    if {[llength $seeds]} {
        append d [indepx::mc_control $seeds $tran $vecs]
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
    set reads {}
    dict for {k s} [steps] {
        dict with s {
            set sg [expr {$q ? 1.0 : -1.0}]
            set w [indepx::diff $w sd$k v(sn) v(snb) $sg]
            set w [indepx::diff $w bd$k v(bl$col) v(blb$col) $sg]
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

# wrdata writes lower-case vector names; accept either.
proc lab4::lc {w} {
    set o {}
    dict for {k v} $w { dict set o [string tolower $k] $v }
    return $o
}

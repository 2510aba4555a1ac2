# lab3.tcl -- the independent check's own bench for lab 3 (write driver),
# from labs/lab3_write_driver/hand-analysis.md (sections 1-4) and the sizes
# bias.spice documents, written here anew; the stimulus from stimuli.tcl's
# documented sequence and timing (WE/D per step, steps of 1 ns from
# 0.5 ns, 50 ps source edges).  Measured in Tcl from wrdata waveforms:
#   t_low    WE's 50 % rise to the low bitline's fall through 10 % of VDD,
#            worse of write 0 (step 2, BL) and write 1 (step 5, BLB)
#   wr_trip  the bench wordline's 50 % rise to the bench cell's flip
#            (Q = QB; Q falls in step 2, rises in step 5), worse of the two,
#            valid only if the node written low is below 10 % of VDD at the
#            end of its step

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval lab3 {
    variable cell write_driver
    variable contract {WE D BL BLB VDD VSS}
    variable rows {t_low wr_trip}
    # constraints.tcl: t_low at the short set, wr_trip at ss 1.08 V
    variable row_points {
        t_low   {{tt 27 1.2} {ss 85 1.2} {ff -40 1.2}}
        wr_trip {{ss -40 1.08} {ss 27 1.08} {ss 85 1.08}}
    }
    variable start 0.5e-9
    variable period 1.0e-9
    variable edge 50e-12
    # WE and D per step (step 0 at t = 0)
    variable we {0 0 1 0 0 1 0}
    variable d  {1 0 0 0 1 1 1}
    # the graded writes: step, the bitline that must fall, the cell's Q
    # edge, the cell node that must end low
    variable writes {
        2 {low BL  q fall end q}
        5 {low BLB q rise end qb}
    }
    variable model_rows {t_low}
}

proc lab3::points {} {
    variable row_points
    lsort -unique [concat {*}[dict values $row_points]]
}
proc lab3::ts {k} { variable start; variable period; expr {$start + ($k - 1) * $period} }

# A bench source: 50 ps ramps (to VDD or 0) at the given times.
proc lab3::pwl {name node ups downs vdd} {
    set pts {0 0}
    foreach t [lsort -real [concat $ups $downs]] {
        set hi [expr {$t in $ups}]
        lappend pts $t [expr {$hi ? 0 : $vdd}] [expr {$t + 50e-12}] [expr {$hi ? $vdd : 0}]
    }
    return "$name $node 0 PWL([join $pts])\n"
}

proc lab3::deck {dut process temp vdd} {
    variable cell; variable contract; variable start; variable period; variable edge; variable we; variable d
    lassign $dut text ports
    set P $period
    append k "* independent lab 3 bench, $process $temp C $vdd V\n"
    append k ".lib \"$indep::lib\" $process\n.temp $temp\n.options klu\n"
    append k $text \n
    append k "vsup VDD 0 $vdd\nvgnd VSS 0 0\n"
    # the register stage before WE and D (two lvt inverters, no diffusion areas)
    append k ".subckt ibuf2 a y vp vn\n"
    append k "xp1 n1 a vp vp sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1\n"
    append k "xn1 n1 a vn vn sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1\n"
    append k "xp2 y n1 vp vp sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1\n"
    append k "xn2 y n1 vn vn sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1\n"
    append k ".ends\n"
    set nd "nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    # rows 1-15 of the column: access devices 0.42/0.15 (kit diffusion),
    # wordlines at VSS, 0.3 fF of wire per bitline; rows 1-7 store 0 on
    # BL's side, 8-15 on BLB's
    for {set r 1} {$r < 16} {incr r} {
        lassign [expr {$r < 8 ? {VSS VDD} : {VDD VSS}}] qa qb
        append k "xa$r BL VSS $qa VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 $nd\n"
        append k "xb$r BLB VSS $qb VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 $nd\n"
        append k "cwa$r BL VSS 0.3f\ncwb$r BLB VSS 0.3f\n"
    }
    # row 0: the bench's 6T cell (PG 0.42/0.15, PD 0.64/0.15, PU 0.42/0.35),
    # nodes cq/cqb, starting with Q = 1, on the bench wordline cwl
    append k "xpg1 BL cwl cq VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 $nd\n"
    append k "xpg2 BLB cwl cqb VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 $nd\n"
    append k "xpd1 cq cqb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86\n"
    append k "xpd2 cqb cq VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86\n"
    append k "xpu1 cq cqb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 $nd\n"
    append k "xpu2 cqb cq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 $nd\n"
    append k "cwa0 BL VSS 0.3f\ncwb0 BLB VSS 0.3f\n"
    append k ".ic v(cq)=$vdd v(cqb)=0\n"
    # the bench wordline: two stages (P 1.5/0.35 N 0.84/0.15, then P 2.5/0.35
    # N 1.0/0.15) into 33 fF; its source high from the start of each write
    # step for 0.6 of it
    append k [pwl vwl swl [list [expr {$start + 1 * $P}] [expr {$start + 4 * $P}]] \
        [list [expr {$start + 1.6 * $P}] [expr {$start + 4.6 * $P}]] $vdd]
    append k "xw1 wn1 swl VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1\n"
    append k "xw2 wn1 swl VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1\n"
    append k "xw3 cwl wn1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1\n"
    append k "xw4 cwl wn1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 nf=1\n"
    append k "cwl cwl VSS 33f\n"
    # the bench precharge (pair 2.5/0.35, equaliser 3/0.35, kit diffusion),
    # off from 0.2 periods before each write step to 0.2 after WE falls
    append k [pwl vpc spc [list [expr {$start + 0.8 * $P}] [expr {$start + 3.8 * $P}]] \
        [list [expr {$start + 2.2 * $P}] [expr {$start + 5.2 * $P}]] $vdd]
    append k "xpc1 BL spc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58\n"
    append k "xpc2 BLB spc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58\n"
    append k "xpc3 BL spc BLB VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58\n"
    # WE and D: sources with 50 ps ramps at the steps where they change,
    # each through the register stage
    foreach port {WE D} seq [list $we $d] {
        set pts [list 0 [expr {[lindex $seq 0] * $vdd}]]
        for {set s 1} {$s < [llength $seq]} {incr s} {
            set a [lindex $seq [expr {$s - 1}]]; set b [lindex $seq $s]
            if {$a == $b} continue
            lappend pts [ts $s] [expr {$a * $vdd}] [expr {[ts $s] + $edge}] [expr {$b * $vdd}]
        }
        append k "v$port s$port 0 PWL([join $pts])\n"
        append k "xd$port s$port $port VDD VSS ibuf2\n"
    }
    append k [indepx::instance $cell $ports $contract] \n
    append k ".control\nset noaskquit\ntran 10p [ts [llength $we]]\n"
    append k [indep::wrdata_lines {v(we) v(bl) v(blb) v(cwl) v(cq) v(cqb)}]
    append k "quit\n.endc\n.end\n"
    return $k
}

# Figures of one run: t_low and wr_trip (ps), plus per write lowK/flipK and
# the end level endK (V) of the node written low.
proc lab3::measure {w vdd} {
    variable writes; variable period
    dict set w qd [lmap a [indep::col $w v(cq)] b [indep::col $w v(cqb)] {expr {$a - $b}}]
    set res {}
    set lows {}; set flips {}; set bad {}
    dict for {k wr} $writes {
        set t0 [ts $k]; set t1 [expr {$t0 + $period}]
        set twe [indep::cross $w v(we) [expr {$vdd / 2.0}] rise $t0]
        set tlo [indep::cross $w v([string tolower [dict get $wr low]]) [expr {0.1 * $vdd}] fall $t0]
        set twl [indep::cross $w v(cwl) [expr {$vdd / 2.0}] rise $t0]
        set tfl [indep::cross $w qd 0 [dict get $wr q] $t0]
        set end [indep::at $w v(c[dict get $wr end]) $t1]
        dict set res end$k $end
        if {$twe ne "" && $tlo ne ""} { dict set res low$k [expr {($tlo - $twe) * 1e12}]; lappend lows [dict get $res low$k] }
        if {$twl ne "" && $tfl ne ""} { dict set res flip$k [expr {($tfl - $twl) * 1e12}]; lappend flips [dict get $res flip$k] }
        if {$end > 0.1 * $vdd || $tfl eq ""} { lappend bad $k }
    }
    if {[llength $lows] == [dict size $writes]} { dict set res t_low [tcl::mathfunc::max {*}$lows] }
    # a write that does not hold leaves wr_trip without a figure
    if {[llength $flips] == [dict size $writes] && ![llength $bad]} { dict set res wr_trip [tcl::mathfunc::max {*}$flips] }
    return $res
}

# ---- the behavioural model (Icarus) --------------------------------------------

# Our testbench: WE and D change at their sources' 50 % points; the bench's
# precharge (pull1 on both bitlines while its gate is low), wordline (at its
# source's 50 % points) and 6T cell (write only: while the wordline is high
# a bitline at 0 with the other at 1 writes that side) rendered digitally;
# weak keepers hold a released bitline's last value.  2 ns of settling
# before the stimulus's time 0, removed when the VCD is read.
variable lab3::settle 2e-9
proc lab3::testbench {} {
    variable we; variable d; variable edge; variable start; variable period; variable settle
    set P $period
    set tb "`timescale 1ps/1fs\nmodule tb;\n  supply1 VDD; supply0 VSS;\n"
    append tb "  reg we_r = 1'b[lindex $we 0], d_r = 1'b[lindex $d 0];\n  wire WE = we_r, D = d_r;\n  wire BL, BLB;\n"
    append tb "  reg pc = 1'b0, wl = 1'b0, q = 1'b1, qb = 1'b0;\n"
    append tb "  assign (highz0, pull1) BL = pc ? 1'b0 : 1'b1;\n  assign (highz0, pull1) BLB = pc ? 1'b0 : 1'b1;\n"
    foreach s {BL BLB} {
        append tb "  reg k_$s = 1'b1;\n  assign (weak0, weak1) $s = k_$s;\n  always @($s) if ($s === 1'b0 || $s === 1'b1) k_$s <= $s;\n"
    }
    append tb "  always @(wl or BL or BLB) if (wl === 1'b1) begin\n"
    append tb "    if (BL === 1'b0 && BLB === 1'b1) begin q = 1'b0; qb = 1'b1; end\n"
    append tb "    else if (BLB === 1'b0 && BL === 1'b1) begin q = 1'b1; qb = 1'b0; end\n  end\n"
    set ev {}
    foreach r {we_r d_r} seq [list $we $d] {
        for {set s 1} {$s < [llength $seq]} {incr s} {
            if {[lindex $seq $s] != [lindex $seq [expr {$s - 1}]]} {
                lappend ev [list [expr {[ts $s] + $edge / 2}] "$r = 1'b[lindex $seq $s];"]
            }
        }
    }
    foreach {r v f} {pc 1 0.8 wl 1 1.0 wl 0 1.6 pc 0 2.2 pc 1 3.8 wl 1 4.0 wl 0 4.6 pc 0 5.2} {
        lappend ev [list [expr {$start + $f * $P + 25e-12}] "$r = 1'b$v;"]
    }
    append tb "  initial begin\n    \$dumpfile(\"waves.vcd\");\n    \$dumpvars(1, tb);\n"
    set now 0.0
    set off [expr {$settle * 1e12}]
    foreach e [lsort -real -index 0 $ev] {
        set t [expr {[lindex $e 0] * 1e12 + $off}]
        append tb [format "    #%.3f %s\n" [expr {$t - $now}] [lindex $e 1]]
        set now $t
    }
    append tb [format "    #%.3f \$finish;\n  end\n" [expr {[ts [llength $we]] * 1e12 + $off - $now}]]
    append tb "  write_driver dut (.WE(WE), .D(D), .BL(BL), .BLB(BLB), .VDD(VDD), .VSS(VSS));\nendmodule\n"
    return $tb
}

proc lab3::model_events {dir model} { variable settle; indepx::model_events $dir [testbench] $model $settle }

# The model's t_low: WE's rise to the low bitline at 0, worse of the two
# writes (ps).
proc lab3::model_figures {ev} {
    variable writes
    set lows {}
    dict for {k wr} $writes {
        set t0 [ts $k]
        set a [indepx::ev_time $ev WE 1 $t0]
        set b [indepx::ev_time $ev [dict get $wr low] 0 $t0]
        if {$a eq "" || $b eq ""} { error "the model does not write in step $k" }
        lappend lows [expr {($b - $a) * 1e12}]
    }
    dict create t_low [tcl::mathfunc::max {*}$lows]
}

# Functional mismatches against the circuit's waveforms W (tt 27 C): per
# write, the node written low at the step's end (VDD/2), and the four
# events (WE's rise, the low bitline's fall, the wordline's rise, the
# cell's flip) inside the step in the model exactly when in the circuit.
proc lab3::model_mismatches {ev w vdd} {
    variable writes; variable period
    dict set w qd [lmap a [indep::col $w v(cq)] b [indep::col $w v(cqb)] {expr {$a - $b}}]
    set bad {}
    dict for {k wr} $writes {
        set t0 [ts $k]; set t1 [expr {$t0 + $period}]
        set n [dict get $wr end]
        set c [expr {[indep::at $w v(c$n) $t1] > $vdd / 2.0}]
        set m [indepx::ev_at $ev $n $t1]
        if {$m ne $c} { lappend bad "$n at the end of step $k: model $m, circuit $c" }
        set low [dict get $wr low]
        set qv [expr {[dict get $wr q] eq "fall" ? 0 : 1}]
        foreach {what ce me} [list \
            "WE's rise" [indep::cross $w v(we) [expr {$vdd / 2.0}] rise $t0] [indepx::ev_time $ev WE 1 $t0] \
            "$low's fall" [indep::cross $w v([string tolower $low]) [expr {0.1 * $vdd}] fall $t0] [indepx::ev_time $ev $low 0 $t0] \
            "the wordline's rise" [indep::cross $w v(cwl) [expr {$vdd / 2.0}] rise $t0] [indepx::ev_time $ev wl 1 $t0] \
            "the cell's flip" [indep::cross $w qd 0 [dict get $wr q] $t0] [indepx::ev_time $ev q $qv $t0]] {
            if {($ce ne "" && $ce <= $t1) != ($me ne "" && $me <= $t1)} { lappend bad "$what in step $k" }
        }
    }
    return $bad
}

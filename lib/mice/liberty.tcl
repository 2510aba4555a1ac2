# liberty.tcl -- the Liberty (.lib) view of lab 5's slice, characterised at
# transistor level with ngspice, written per PVT point, and checked.
#
#   graded report (the circuit view's netlist, its t_access and i_sleep rows)
#     --read deck--------> access, data-line transitions, precharge, pin
#                          capacitances, sleep and active leakage
#     --write decks------> D setup/hold to WE, WE setup to the address's end
#                          (two stages: a wide sweep, then a fine one)
#     --probe deck-------> the grade bench's own input slew and output load
#     --> OUT/handover/slice16x16.lib (tt 27 C) and slice16x16_<point>.lib
#     checks: OpenSTA and Yosys read every file; its pins equal the symbol's,
#             the LEF's and the Verilog model's; its arcs are all there; its
#             access table, looked up by OpenSTA at the grade bench's slew
#             and load, agrees with the grade's t_access row, and its sleep
#             leakage with the i_sleep row; every figure in it is the
#             characterisation's measured one.
#
# What the tables mean for this asynchronous cell (the library's header
# comment says the same, and labs/lab5_slice/hand-analysis.md, section 11):
#   * the timing reference is the address: the slice has no clock, an access
#     starts when the dual-rail address rails rise (a row opens) and ends
#     when they fall (the wordline closes).  The brief's "clock-to-output" is
#     the access arc address rail -> data line, written as a combinational,
#     negative-unate arc (rail rise -> a data line falls);
#   * the data lines are an analog differential, not a logic output.  The
#     arc's delay is the time to |SN - SNB| = 100 mV, the input a latch sense
#     amplifier resolves and the lab's own t_access measure; the output
#     transition is the falling line's 80 % -> 20 % with the wordline held;
#   * PCHB low precharges: the arc PCHB -> data line (PCHB fall -> the low
#     line back within 100 mV of VDD) is the precharge time after a full
#     swing, the worst case (a write leaves a line at 0 V);
#   * writes: the write driver only pulls down (the data line of the 0 being
#     written), so D is sampled by WE: D has a setup and a hold to WE's rise
#     (non_seq_setup_rising / non_seq_hold_rising), measured in the lab's own
#     write cycle (WE, select and address together); WE has a setup to the
#     address rails' fall, the end of the wordline (non_seq_setup_falling).
#     Each is the smallest offset at which the write succeeds, read back.
#
# API
#   mice::liberty::characterise LAB DUT_SPICE PORTS OUT PLAN JOBS
#       -> dict point-key -> {point P char C} (reduce's figures) or
#          {point P error TEXT}
#   mice::liberty::write_lib CELL PORTS DIRS C POINT AREA SOURCE -> text
#   mice::liberty::check LIBFILE EXPECT ?ONLY? -> list of {name pass detail}
#   mice::liberty::view LAB SUBDIR REP OUT VIEW PINS AREA ?JOBS?
#       -> {pass notes files chars} for the hand-over (handover.tcl's hook;
#          the plan is mice::liberty::grade_plan, short unless the command
#          line says full)
#   tclsh lib/mice/liberty.tcl LAB SUBDIR [--plan short|full] [--jobs N]
#       [--out DIR] [--write]   grade (short corners), characterise, write,
#       check; --write copies the .lib files to labs/labN_*/handover/
#       (the target of `make liberty`, with --plan full)

namespace eval mice::liberty {
    # Characterisation plans.  Every point of a plan is graded by the
    # grade's short corner set too (tt 27 C and the lab's two extremes), so
    # each file is checked against the grade's rows at its own point.
    #   slews    20-80 % input transitions of the access table (s)
    #   rounds   write-trial rounds per stage and deck: a round tries one
    #            offset of each sweep, writing a 0 and a 1 (d: D setup and
    #            D hold; we: WE setup)
    #   stages   sweeps: each stage divides a span in rounds + 1 parts, the
    #            first the sweep's, each next one the bracket left open
    variable plans {
        short { slews {30e-12 300e-12}           rounds {d 3 we 3} stages 3 }
        full  { slews {30e-12 100e-12 300e-12}   rounds {d 4 we 4} stages 3 }
    }
    # One output load per group (F, on SN and SNB alike): the four groups
    # are the one colgroup4, so a read loads them differently and measures
    # the four load points of the table at once.
    variable loads {1e-15 4e-15 10e-15 25e-15}
    # 0-100 % ramp of every edge that is not a table's own slew (s).
    variable edge 50e-12
    # Library thresholds (%) and the sense amplifier's input (V).
    variable slew_lo 20
    variable slew_hi 80
    variable sense 0.1
    # Timing of the decks (s).
    variable wake_at 1.0e-9
    variable first_access 2.5e-9
    variable read_hold_long 3.5e-9
    variable read_hold_short 1.2e-9
    variable settle 0.2e-9
    # Write sweeps: the span the first stage divides (from D 100 ps before
    # WE, or WE with the address, down to offsets no write survives).
    # Offsets are of the constrained pin's 50 % point before (setup) or
    # after (hold) the reference's.
    variable sweeps {
        d_setup  {top 100e-12  bottom -1000e-12}
        d_hold   {top 1500e-12 bottom 0}
        we_setup {top 1000e-12 bottom -300e-12}
    }
    # |file / grade - 1| allowed (%): the access table looked up at the grade
    # bench's measured slew and load against the grade's t_access (what
    # differs: the bench driver's edge is not a ramp, the grade's row is the
    # worst of 28 bit reads on the corner rows, some right after a write;
    # hand-analysis.md section 11: measured 2.6-4.1 %), and the sleep
    # leakage against i_sleep (the same DC state: measured 0.00 %).
    variable tol_access 8.0
    variable tol_leak 2.0
    # |file / measured - 1| allowed (%) for a figure written from a
    # measurement: the rounding of the printed digits.
    variable tol_written 0.5
    # (a watchdog: each deck is bounded by its budget of time points)
    variable timeout 7200
}

# ---- a timeline of ideal ramps on the input pins ---------------------------
# TL is a dict PORT -> {initial {{t ramp value} ...}}: the pin holds INITIAL
# (0/1) from t = 0 and ramps linearly to VALUE over RAMP seconds from t.

proc mice::liberty::tl_new {ports init} {
    set tl {}
    foreach p $ports { dict set tl $p [list [dict get $init $p] {}] }
    return $tl
}

# PORT to VALUE with its 50 % point at T.
proc mice::liberty::tl_set {tlVar port t value ramp} {
    upvar 1 $tlVar tl
    lassign [dict get $tl $port] init ev
    lappend ev [list [expr {$t - $ramp / 2.0}] $ramp $value]
    dict set tl $port [list $init $ev]
}

proc mice::liberty::tl_drive {tlVar t drive ramp} {
    upvar 1 $tlVar tl
    dict for {p v} $drive { tl_set tl $p $t $v $ramp }
}

# The pin's changes in time order, repeats of the present level dropped:
# list of {start ramp from to}.
proc mice::liberty::tl_edges {tl port} {
    lassign [dict get $tl $port] level ev
    set out {}
    set tlast 0
    foreach e [lsort -real -index 0 $ev] {
        lassign $e t ramp v
        if {$v == $level} continue
        if {$t < $tlast - 1e-15} { error "pin $port: a change at [format %.4g $t] s overlaps the ramp before it" }
        lappend out [list $t $ramp $level $v]
        set tlast [expr {$t + $ramp}]
        set level $v
    }
    return $out
}

proc mice::liberty::tl_pwl {tl port vdd} {
    set pts [list 0 [expr {[lindex [dict get $tl $port] 0] * $vdd}]]
    foreach e [tl_edges $tl $port] {
        lassign $e t ramp a b
        lappend pts [format %.6g $t] [expr {$a * $vdd}] [format %.6g [expr {$t + $ramp}]] [expr {$b * $vdd}]
    }
    return "PWL([join $pts { }])"
}

proc mice::liberty::tl_level {tl port} {
    set e [lindex [tl_edges $tl $port] end]
    expr {$e eq "" ? [lindex [dict get $tl $port] 0] : [lindex $e 3]}
}

# ---- the slice's port-level operations ------------------------------------
# A sequence S is a dict: tl (timeline), t (the next cycle's start), meas
# (.meas lines), and what the reduction needs to read them back.

# The lab's own stimulus helpers (stimuli.tcl): the rails of ROW (all low
# when ON is 0), and the dual-rail select of COL (-1: none).
namespace eval mice::liberty { variable stim_ns ::mice::labs::lab5 }
proc mice::liberty::addr {row on} { variable stim_ns; ${stim_ns}::addr_drive $row $on }
proc mice::liberty::sel {col} { variable stim_ns; ${stim_ns}::sel_drive $col }

# The rail of address bit 0 that rises for ROW (the timing reference measured).
proc mice::liberty::rail0 {row} { expr {$row & 1 ? "A0" : "AB0"} }

proc mice::liberty::bits {data} { lmap b {0 1 2 3} {expr {($data >> $b) & 1}} }

# Asleep from t = 0 (the transient starts from the sleeping slice's DC
# equilibrium, as the lab's bench does), inputs parked, precharge asked.
proc mice::liberty::seq_new {ports} {
    variable edge
    variable wake_at
    variable first_access
    set init {}
    foreach p $ports { dict set init $p 0 }
    dict set init SLEEP 1
    set init [dict merge $init [sel -1]]
    set tl [tl_new $ports $init]
    tl_set tl SLEEP $wake_at 0 $edge
    # first: edges after it are the awake slice's (pin charges are taken there)
    dict create tl $tl t $first_access meas {} reads {} trials {} first [expr {$wake_at + $edge}]
}

proc mice::liberty::meas {sVar line} {
    upvar 1 $sVar s
    dict lappend s meas $line
}

# The lab's write cycle (stimuli.tcl): address, select, WE, D and PCHB high
# together at t; the rails drop 1 ns later (the wordline's end); WE low and
# PCHB low 0.5 ns after that; the next cycle 0.5 ns later.  WE_AT (the 50 %
# point of WE's rise, default t) and DSKIP (bits whose D the caller drives)
# serve the write trials.
proc mice::liberty::cyc_write {sVar row col data {we_at ""} {dskip {}}} {
    upvar 1 $sVar s
    variable edge
    set tl [dict get $s tl]
    set t [dict get $s t]
    if {$we_at eq ""} { set we_at $t }
    tl_drive tl $t [dict merge [addr $row 1] [sel $col] {PCHB 1}] $edge
    tl_set tl WE $we_at 1 $edge
    foreach b {0 1 2 3} v [bits $data] {
        if {$b ni $dskip} { tl_set tl D$b [expr {$t - 0.3e-9}] $v $edge }
    }
    set trf [expr {$t + 1e-9}]
    tl_drive tl $trf [addr $row 0] $edge
    tl_drive tl [expr {$trf + 0.5e-9}] {WE 0 PCHB 0} $edge
    dict set s tl $tl
    dict set s t [expr {$t + 2e-9}]
    return $trf
}

# A read-back (write trials): the lab's read cycle, sampled at 1.2 ns (the
# course's slowest t_access limit is 905 ps); logs SN - SNB of every bit.
proc mice::liberty::cyc_readback {sVar row col tag} {
    upvar 1 $sVar s
    variable edge
    set tl [dict get $s tl]
    set t [dict get $s t]
    tl_drive tl $t [dict merge [addr $row 1] [sel $col] {PCHB 1 WE 0}] $edge
    set ts [expr {$t + 1.2e-9}]
    foreach b {0 1 2 3} { meas s ".meas tran ${tag}_$b FIND v(bench_sd$b) AT=[format %.6g $ts]" }
    tl_drive tl $ts [addr $row 0] $edge
    tl_drive tl [expr {$ts + 0.1e-9}] {PCHB 0} $edge
    dict set s tl $tl
    dict set s t [expr {$ts + 0.6e-9}]
}

# A characterisation read of the word (ROW, COL) holding DATA, in the lab's
# read cycle: address rails, select and PCHB rise together with RAMP (the
# cycle's edge; a select and precharge release settled earlier make the
# access faster, so this is the worse order); the rails fall HOLD later
# with RAMP, PCHB 0.3 ns after them.  LONG reads also log the falling
# line's transition and the precharge arc.
proc mice::liberty::cyc_read {sVar row col data ramp hold long {extra {}}} {
    upvar 1 $sVar s
    variable edge
    variable slew_lo
    variable slew_hi
    variable sense
    set vdd $mice::tech::vdd_nominal
    set tl [dict get $s tl]
    set t [dict get $s t]
    set k [expr {[llength [dict get $s reads]] + 1}]
    tl_drive tl $t [dict merge [addr $row 1] [sel $col] {PCHB 1}] $ramp
    set tf [expr {$t + $hold}]
    tl_drive tl $tf [addr $row 0] $ramp
    set tp [expr {$tf + 0.3e-9}]
    tl_set tl PCHB $tp 0 $ramp
    set t0 [format %.6g [expr {$t - $ramp}]]
    meas s ".meas tran ta_$k WHEN v([rail0 $row])=[expr {$vdd / 2.0}] RISE=1 TD=$t0"
    set lo [expr {$vdd * $slew_lo / 100.0}]
    set hi [expr {$vdd * $slew_hi / 100.0}]
    foreach g {0 1 2 3} v [bits $data] {
        # bit 1: SN stays, SNB falls; bit 0: SN falls.
        set line [expr {$v ? "SNB$g" : "SN$g"}]
        meas s ".meas tran tv_${k}_$g WHEN v(bench_ad$g)=$sense RISE=1 TD=$t0"
        meas s ".meas tran sd_${k}_$g FIND v(bench_sd$g) AT=[format %.6g $tf]"
        if {$long} {
            meas s ".meas tran fh_${k}_$g WHEN v($line)=$hi FALL=1 TD=$t0"
            meas s ".meas tran fl_${k}_$g WHEN v($line)=$lo FALL=1 TD=$t0"
            set tp0 [format %.6g [expr {$tp - $ramp}]]
            meas s ".meas tran rs_${k}_$g WHEN v($line)=[expr {$vdd - $sense}] RISE=1 TD=$tp0"
            meas s ".meas tran rl_${k}_$g WHEN v($line)=$lo RISE=1 TD=$tp0"
            meas s ".meas tran rh_${k}_$g WHEN v($line)=$hi RISE=1 TD=$tp0"
        }
    }
    if {$long} { meas s ".meas tran tp_$k WHEN v(PCHB)=[expr {$vdd / 2.0}] FALL=1 TD=[format %.6g [expr {$tp - $ramp}]]" }
    dict lappend s reads [dict merge [dict create k $k row $row col $col data $data ramp $ramp long $long] $extra]
    dict set s tl $tl
    dict set s t [expr {$tp + ($long ? 1.5e-9 : 0.8e-9)}]
}

# ---- the decks ---------------------------------------------------------------

# One deck: the DUT's netlist as graded, ideal sources on every input pin
# (Vpin_P: the pin's own current gives its charge, integrated on node q_P
# when the sequence asks for charges), a load capacitor on
# every data line (group g: LOADS g), SN - SNB and |SN - SNB| of each pair,
# and the slice's own supply VDD (i(VDD) is the slice's alone).  Bench
# elements: sources, capacitors and the two behavioural difference sources,
# none inside the cell.
proc mice::liberty::deck {point dut cell ports loads s token tstep} {
    set vdd [dict get $point vdd]
    set d "* MiCE Liberty characterisation of $cell at [mice::tech::point_label $point] (generated by lib/mice/liberty.tcl; do not edit)\n"
    append d ".lib \"$mice::tech::spice_lib\" [dict get $point process]\n.temp [dict get $point temp]\n\n"
    append d $dut \n
    append d "* ---- bench: supply, ideal input ramps, data-line loads ----\n.options klu\n"
    append d "VDD VDD 0 $vdd\nVSS VSS 0 0\n"
    set tl [dict get $s tl]
    set ins [dict keys $tl]
    foreach p $ins { append d "Vpin_$p $p 0 [tl_pwl $tl $p $vdd]\n" }
    # Each pin's charge, integrated by the circuit itself: a copy of the
    # source's current into a 1 pF capacitor (1 V per pC; 1 TOhm gives the
    # node its DC path).  The solver keeps this integral to its own
    # accuracy; an INTEG over the saved points of a 50 ps edge does not.
    if {[dict exists $s charges]} {
        foreach p $ins { append d "Fq_$p q_$p 0 Vpin_$p 1\nCq_$p q_$p 0 1p\nRq_$p q_$p 0 1e12\n" }
    }
    foreach g {0 1 2 3} c $loads {
        append d "Cload_sn$g SN$g 0 [format %.6g $c]\nCload_snb$g SNB$g 0 [format %.6g $c]\n"
        append d "Bbench_sd$g bench_sd$g 0 V=v(SN$g)-v(SNB$g)\nBbench_ad$g bench_ad$g 0 V=abs(v(SN$g)-v(SNB$g))\n"
    }
    append d "Xdut [join $ports] $cell\n\n"
    set meas [mice::sim::meas_lines [join [dict get $s meas] \n]]
    set saves [mice::bench::saves [lmap m $meas {dict get $m line}]]
    append d [mice::sim::control $token $tstep [format %.6g [dict get $s tstop]] {} $meas $saves \
        [mice::sim::budget {} $tstep [dict get $s tstop]]]
    append d ".end\n"
    return $d
}

# The read deck: wake-up, two words written (same row: the decoder path is
# the same for both; data 5 and A, so every data line falls once per slew),
# per slew a read of each (the first slew's held until the lines complete
# their swing), the active leakage once everything has settled, every pin
# left without a measured rise or fall toggled, and SLEEP raised last.
proc mice::liberty::read_seq {ports slews} {
    variable edge
    variable slew_lo
    variable slew_hi
    variable read_hold_long
    variable read_hold_short
    variable settle
    set s [seq_new $ports]
    set row 0
    set words {{0 5} {3 10}}
    foreach w $words { cyc_write s $row {*}$w }
    # 1 ns more precharge: the reads start from data lines back at VDD (the
    # lab's 0.5 ns after a write leaves the low line short of it at ss 85 C).
    dict set s t [expr {[dict get $s t] + 1e-9}]
    foreach slew $slews si [iota [llength $slews]] {
        # A linear ramp: its SLEW_LO-SLEW_HI transition is that share of it.
        set ramp [expr {$slew * 100.0 / ($slew_hi - $slew_lo)}]
        foreach w $words {
            cyc_read s $row {*}$w $ramp [expr {$si == 0 ? $read_hold_long : $read_hold_short}] [expr {$si == 0}] [list si $si slew $slew]
        }
    }
    # Active leakage: awake, idle (address low, WE low, precharge on), two
    # 1 ns windows 2 ns after the last edge; the later one is the figure, the
    # earlier shows it had settled.
    set t [dict get $s t]
    meas s ".meas tran i_act_a AVG i(VDD) FROM=[format %.6g [expr {$t + 2e-9}]] TO=[format %.6g [expr {$t + 3e-9}]]"
    meas s ".meas tran i_act_b AVG i(VDD) FROM=[format %.6g [expr {$t + 3e-9}]] TO=[format %.6g [expr {$t + 4e-9}]]"
    set t [expr {$t + 4.2e-9}]
    # Pins the cycles did not move both ways: toggled (and back) here.
    set tl [dict get $s tl]
    foreach p $ports {
        if {$p eq "SLEEP"} continue
        set dirs [lmap e [tl_edges $tl $p] {expr {[lindex $e 0] > [dict get $s first] ? [lindex $e 3] : [continue]}}]
        if {1 in $dirs && 0 in $dirs} continue
        set lv [tl_level $tl $p]
        tl_set tl $p $t [expr {!$lv}] $edge
        tl_set tl $p [expr {$t + 0.5e-9}] $lv $edge
    }
    tl_set tl SLEEP [expr {$t + 1e-9}] 1 $edge
    dict set s tl $tl
    dict set s tstop [expr {$t + 1e-9 + $edge + $settle + 0.05e-9}]
    dict set s charges 1
    # Sleep leakage: the DC equilibrium of the sleeping slice (t = 0 on).
    variable wake_at
    meas s ".meas tran i_sleep AVG i(VDD) FROM=0 TO=[format %.6g [expr {$wake_at - $edge}]]"
    # Pin charge: each input's first rise and first fall after wake-up
    # (SLEEP: its wake-up fall and its final rise), over the ramp and
    # SETTLE after it.
    foreach p $ports {
        foreach {dir want} {rise 1 fall 0} {
            set e ""
            foreach x [tl_edges $tl $p] {
                if {[lindex $x 3] == $want && ($p eq "SLEEP" || [lindex $x 0] > [dict get $s first])} { set e $x; break }
            }
            if {$e eq ""} { error "pin $p has no $dir in the read deck" }
            lassign $e t0 ramp
            set q [string tolower $p]
            meas s ".meas tran q_${q}_${dir}_a FIND v(q_$p) AT=[format %.6g $t0]"
            meas s ".meas tran q_${q}_${dir}_b FIND v(q_$p) AT=[format %.6g [expr {$t0 + $ramp + $settle}]]"
        }
    }
    return $s
}

# A write-timing deck: KIND d (word row 5 select 1: bits 0 and 1 try D
# setups, bits 2 and 3 D holds, both to WE's rise, WE rising with the
# address as in the lab's cycle) or we (word row 10 select 2: WE rising
# OFFSETS before the rails fall, D settled before).  OFFSETS: per round,
# one offset per trial slot (d: s0 s1 h2 h3; we: the same offset for bits
# 0,2 and 1,3).  A round: a reset write of A in the lab's own cycle (every
# trial starts from the other value), the trial write of 5 (bits 0 and 2
# write a 1, bits 1 and 3 a 0), a read-back.
proc mice::liberty::write_seq {ports kind offsets} {
    variable edge
    set s [seq_new $ports]
    lassign [expr {$kind eq "d" ? {5 1} : {10 2}}] row col
    set reset 10
    set trial 5
    set k 0
    foreach off $offsets {
        incr k
        cyc_write s $row $col $reset
        set t0 [dict get $s t]
        set tl [dict get $s tl]
        if {$kind eq "d"} {
            lassign $off s0 s1 h2 h3
            foreach b {0 1} o [list $s0 $s1] { tl_set tl D$b [expr {$t0 - $o}] [expr {($trial >> $b) & 1}] $edge }
            foreach b {2 3} h [list $h2 $h3] {
                tl_set tl D$b [expr {$t0 - 0.3e-9}] [expr {($trial >> $b) & 1}] $edge
                tl_set tl D$b [expr {$t0 + $h}] [expr {($reset >> $b) & 1}] $edge
            }
            dict set s tl $tl
            cyc_write s $row $col $trial "" {0 1 2 3}
        } else {
            cyc_write s $row $col $trial [expr {$t0 + 1e-9 - [lindex $off 0]}]
        }
        cyc_readback s $row $col rb$k
        dict lappend s trials [dict create k $k target $trial offsets $off]
    }
    dict set s tstop [dict get $s t]
    return $s
}

# The probe deck: the grade bench's own input driver (bias.spice's
# bench_drv) into a capacitor equal to the address rail's measured pin
# capacitance gives the slew the grade's t_access saw; the grade's data-line
# load (bias.spice's bench_sa) is measured by the charge a 100 mV step
# below VDD draws (the swing of the sense point).
proc mice::liberty::probe_deck {lab point cpin token} {
    variable sense
    variable slew_lo
    variable slew_hi
    set vdd [dict get $point vdd]
    set bias [dict get $lab bias]
    set sub {}
    foreach name {bench_drv bench_sa} {
        set a [string first ".subckt $name " $bias]
        set b [expr {$a < 0 ? -1 : [string first ".ends" $bias $a]}]
        if {$b < 0} { error "the lab's bias.spice has no subcircuit $name" }
        append sub [string range $bias $a [expr {$b + 4}]] \n
    }
    set edge [dict get $lab stimulus edge]
    set d "* MiCE Liberty probe of the grade bench at [mice::tech::point_label $point] (generated)\n"
    append d ".lib \"$mice::tech::spice_lib\" [dict get $point process]\n.temp [dict get $point temp]\n"
    append d ".global bench_vio\nVbench_vio bench_vio 0 $vdd\nVDD VDD 0 $vdd\nVSS VSS 0 0\n$sub"
    append d "Vin stim 0 PWL(0 0 1n 0 [format %.6g [expr {1e-9 + $edge}]] $vdd)\nXdrv stim pin VDD VSS bench_drv\n"
    append d "Cpin pin 0 [format %.6g $cpin]\n"
    append d "Vsn sn 0 PWL(0 $vdd 3n $vdd 3.1n [expr {$vdd - $sense}])\nVsnb snb 0 $vdd\nXsa sn snb VSS bench_sa\n"
    set meas [mice::sim::meas_lines [join [list \
        ".meas tran p_lo WHEN v(pin)=[expr {$vdd * $slew_lo / 100.0}] RISE=1" \
        ".meas tran p_hi WHEN v(pin)=[expr {$vdd * $slew_hi / 100.0}] RISE=1" \
        ".meas tran q_sa INTEG i(Vsn) FROM=2.9n TO=3.5n"] \n]]
    append d [mice::sim::control $token 2p 4n {} $meas [mice::bench::saves [lmap m $meas {dict get $m line}]] \
        [mice::sim::budget {} 2p 4e-9]]
    append d ".end\n"
}

# ---- the sweeps ---------------------------------------------------------------

# N offsets from TOP down to BOTTOM, evenly (both ends included).
proc mice::liberty::spread {top bottom n} {
    if {$n == 1} { return [list $top] }
    lmap i [iota $n] {expr {$top - $i * ($top - $bottom) / double($n - 1)}}
}
proc mice::liberty::iota {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# The offsets of one stage of a sweep, N decreasing, evenly strictly
# inside a span {low high}: stage 1's is the sweep's {bottom top}, a later
# stage's the bracket the trials so far left open.
proc mice::liberty::sweep_offsets {name n {span ""}} {
    variable sweeps
    if {$span eq ""} { set span [list [dict get $sweeps $name bottom] [dict get $sweeps $name top]] }
    lassign $span lo hi
    set step [expr {($hi - $lo) / double($n + 1)}]
    lmap i [iota $n] {expr {$hi - ($i + 1) * $step}}
}

# Offsets of a write deck, per round: d {setup setup hold hold} (bits 0 and
# 1 try the D setup, 2 and 3 the D hold; bits 0 and 2 write a 1, 1 and 3 a
# 0), we {WE WE} (bits 0,2 and 1,3).  SPANS (later stages): sweep ->
# polarity -> {low high}; a D slot takes its offset from its polarity's
# span, WE (one pin for both) from the two spans' union.
proc mice::liberty::write_offsets {kind rounds spans} {
    if {$kind eq "we"} {
        set u ""
        if {[dict exists $spans we_setup]} {
            set sp [dict values [dict get $spans we_setup]]
            set u [list [tcl::mathfunc::min {*}[lmap x $sp {lindex $x 0}]] [tcl::mathfunc::max {*}[lmap x $sp {lindex $x 1}]]]
        }
        return [lmap o [sweep_offsets we_setup $rounds $u] {list $o $o}]
    }
    set off {}
    foreach name {d_setup d_hold} {
        foreach p {1 0} {
            dict set off $name $p [sweep_offsets $name $rounds [expr {[dict exists $spans $name $p] ? [dict get $spans $name $p] : ""}]]
        }
    }
    lmap r [iota $rounds] {
        list [lindex [dict get $off d_setup 1] $r] [lindex [dict get $off d_setup 0] $r] \
             [lindex [dict get $off d_hold 1] $r] [lindex [dict get $off d_hold 0] $r]
    }
}

proc mice::liberty::dict_or {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : ""} }

# Pass/fail of every trial from a write deck's measures: per sweep, the
# trials {offset pass polarity} (polarity: the value written, 1 for a
# rising D).  A trial passes when the read-back shows its target with at
# least the sense amplifier's 100 mV on each of its bits.
proc mice::liberty::trial_results {kind s M} {
    variable sense
    set out {}
    set slots [expr {$kind eq "d" ? {{d_setup 0} {d_setup 1} {d_hold 2} {d_hold 3}} : {{we_setup {0 2}} {we_setup {1 3}}}}]
    foreach tr [dict get $s trials] {
        set k [dict get $tr k]
        set target [dict get $tr target]
        foreach slot $slots off [dict get $tr offsets] {
            lassign $slot name bitsin
            set ok 1
            foreach b $bitsin {
                set v [mice::measure::value $M rb${k}_$b]
                if {([expr {($target >> $b) & 1}] ? $v : -$v) < $sense} { set ok 0 }
            }
            dict lappend out $name [list $off $ok [expr {($target >> [lindex $bitsin 0]) & 1}]]
        }
    }
    return $out
}

# Per polarity (1: writing a 1, D rising; 0: writing a 0), the bracket
# {largest failing offset, smallest passing offset above it, passes below
# it} of a sweep's trials.  A pass below a failure is not a threshold's
# behaviour: the bracket keeps above the failure (the conservative side)
# and counts it.  An error when a polarity never passed above its failures.
# No failure: {"" smallest passing 0}, a bound.
proc mice::liberty::bracket {name trials} {
    set out {}
    foreach pol {1 0} {
        set pass {}; set fail {}
        foreach t $trials {
            if {[lindex $t 2] != $pol} continue
            if {[lindex $t 1]} { lappend pass [lindex $t 0] } else { lappend fail [lindex $t 0] }
        }
        set f [expr {[llength $fail] ? [tcl::mathfunc::max {*}$fail] : ""}]
        set above [expr {$f eq "" ? $pass : [lmap x $pass {expr {$x > $f ? $x : [continue]}}]}]
        if {![llength $above]} {
            error "$name, writing a $pol: no trial write succeeded above the failures (failed at [join [lmap x [lsort -real $fail] {format %.0f [expr {$x * 1e12}]}] {, }] ps)"
        }
        dict set out $pol [list $f [tcl::mathfunc::min {*}$above] [expr {[llength $pass] - [llength $above]}]]
    }
    return $out
}

# The spans the next stage divides, per polarity: {largest failure (the
# sweep's bottom if none), smallest pass}; "" when neither polarity failed
# (nothing to refine: the bounds stand).
proc mice::liberty::spans {name br} {
    variable sweeps
    set out {}; set failed 0
    dict for {pol b} $br {
        lassign $b f p
        if {$f ne ""} { set failed 1 }
        dict set out $pol [list [expr {$f eq "" ? [dict get $sweeps $name bottom] : $f}] $p]
    }
    expr {$failed ? $out : ""}
}

# ---- characterisation ------------------------------------------------------------

proc mice::liberty::plan {name} {
    variable plans
    if {![dict exists $plans $name]} { error "unknown Liberty plan '$name' (short or full)" }
    dict get $plans $name
}

# Run every deck of every point (the lab's short set: tt 27 C and its two
# extremes) in batches: the read decks with the first stage of the write
# sweeps, then each further stage (the probes ride with the second).
# Returns point-key -> {point P char DICT} or {point P error MESSAGE}.
proc mice::liberty::characterise {lab dut ports out planname jobs {only {}}} {
    variable stim_ns
    set plan [plan $planname]
    set stim_ns [dict get $lab ns]
    set cell [mice::lab::get $lab cell]
    # The inputs: the ports the lab's stimulus drives.
    set ins [dict get $lab stimulus ports]
    set points {}
    foreach p [mice::lab::short_points $lab] {
        set k [mice::tech::point_key $p]
        if {![llength $only] || $k in $only} { dict set points $k $p }
    }
    set rounds [dict get $plan rounds]
    set seqs {}
    set errors {}
    dict for {key p} $points {
        dict set seqs $key/read [read_seq $ins [dict get $plan slews]]
        foreach kind {d we} {
            dict set seqs $key/${kind}1 [write_seq $ins $kind [write_offsets $kind [dict get $rounds $kind] {}]]
        }
    }
    set res [run_decks $seqs $points $dut $cell $ports $out $jobs]
    for {set stage 2} {$stage <= [dict get $plan stages]} {incr stage} {
        set batch {}
        dict for {key p} $points {
            if {[dict exists $errors $key]} continue
            if {[catch {
                if {$stage == 2} {
                    # The probe needs the address rail's capacitance.
                    set M [dict get [need_ok $res $key/read] measures]
                    set vdd [dict get $p vdd]
                    dict set batch $key/probe [dict create probe [tcl::mathfunc::max {*}[lmap r {a0 ab0} {expr {([mice::measure::value $M q_${r}_rise_b] - [mice::measure::value $M q_${r}_rise_a]) * 1e-12 / $vdd}}]]]
                }
                set tr [sweep_trials $seqs $res $key]
                foreach kind {d we} {
                    set spans {}
                    foreach name [expr {$kind eq "d" ? {d_setup d_hold} : {we_setup}}] {
                        set sp [spans $name [bracket $name [dict get $tr $name]]]
                        if {$sp ne ""} { dict set spans $name $sp }
                    }
                    # A sweep that failed nowhere keeps its bound (a d deck
                    # whose other sweep is refined tries it over again).
                    if {[dict size $spans]} {
                        dict set batch $key/$kind$stage [write_seq $ins $kind [write_offsets $kind [dict get $rounds $kind] $spans]]
                    }
                }
            } err]} {
                dict set errors $key $err
            }
        }
        set seqs [dict merge $seqs $batch]
        set res [dict merge $res [run_decks $batch $points $dut $cell $ports $out $jobs $lab]]
    }
    set out_all {}
    dict for {key p} $points {
        if {![dict exists $errors $key] && [catch {reduce $p $seqs $res $key [dict get $plan slews]} c]} {
            dict set errors $key $c
        }
        if {[dict exists $errors $key]} {
            dict set out_all $key [dict create point $p error [dict get $errors $key]]
        } else {
            dict set out_all $key [dict create point $p char $c]
        }
    }
    return $out_all
}

# Every write trial of a point so far, all stages: sweep -> {{offset pass
# polarity} ...}.
proc mice::liberty::sweep_trials {seqs res key} {
    set all {}
    foreach k [lsort -dictionary [dict keys $seqs $key/*]] {
        if {![regexp {/(d|we)\d+$} $k -> kind]} continue
        set tr [trial_results $kind [dict get $seqs $k] [dict get [need_ok $res $k] measures]]
        dict for {name trials} $tr { dict lappend all $name {*}$trials }
    }
    return $all
}

proc mice::liberty::need_ok {res key} {
    if {![dict exists $res $key]} { error "run $key missing" }
    set r [dict get $res $key]
    if {[dict get $r status] ne "ok"} { error "the characterisation run $key did not finish: [dict get $r status] [dict get $r message] (log [dict get $r log])" }
    return $r
}

# Prepare and run SEQS (key -> sequence, or {probe C} for a probe deck).
proc mice::liberty::run_decks {seqs points dut cell ports out jobs {lab ""}} {
    variable loads
    variable timeout
    set runs {}
    dict for {key s} $seqs {
        lassign [split $key /] pk what
        set p [dict get $points $pk]
        set token [mice::util::random_token]
        if {[dict exists $s probe]} {
            set d [probe_deck $lab $p [dict get $s probe] $token]
        } else {
            set ld [expr {$what eq "read" ? $loads : [lrepeat 4 [lindex $loads end]]}]
            set d [deck $p $dut $cell $ports $ld $s $token 50p]
        }
        set dir [file join $out $pk $what]
        mice::sim::prepare $dir $d
        dict set runs $key [dict create dir $dir token $token timeout $timeout]
    }
    if {![dict size $runs]} { return {} }
    mice::sim::run_all $runs $jobs
}

# Which written value's figure goes under which edge of the constrained
# pin.  Liberty (and OpenSTA) apply rise_constraint to a rising constrained
# pin and fall_constraint to a falling one.  A setup constrains the edge by
# which D arrives at the value written (writing a 1: D rises); a hold, the
# edge by which D leaves it after WE (writing a 1: D falls back to the
# reset write's 0).  WE's setup is one rising edge for both values.
namespace eval mice::liberty {
    variable written_for_edge {d_setup {rise 1 fall 0} d_hold {rise 0 fall 1} we_setup {rise 1 fall 0}}
}

# The constraints from every trial of the write sweeps (sweep -> {offset
# pass written-value} ...): per written value the bracket, the smallest
# offset that wrote (conservative: the threshold lies between the
# bracket's ends), put under its edge; value is the worse of the two.
proc mice::liberty::constraints_of {all} {
    variable written_for_edge
    set out {}
    foreach name {d_setup d_hold we_setup} {
        set br [bracket $name [dict get $all $name]]
        set d [dict create bracket $br trials [dict get $all $name] \
            value [tcl::mathfunc::max {*}[lmap b [dict values $br] {lindex $b 1}]]]
        foreach e {rise fall} { dict set d $e [lindex [dict get $br [dict get $written_for_edge $name $e]] 1] }
        dict set out $name $d
    }
    return $out
}

# The figures of one point from its runs.  Times in s, capacitances in F,
# power in W.  Returns a dict:
#   slews, loads             the tables' indices
#   access  {SN {{..loads..} ..slews..} SNB {...}}   rail 50 % -> |SN-SNB| = 100 mV
#   fall_tran, pch_delay, rise_tran  {SN {..loads..} SNB {...}} (first slew)
#   pch_slew                 PCHB's transition in those reads
#   cap     {PIN {rise C fall C} ...}
#   leak    {sleep W active W active_early W}
#   constraints {d_setup {value bracket trials} d_hold ... we_setup ...}
#   probe   {slew S load C}  the grade bench's own, for the check
#   rail_cap C               the address rail's capacitance the probe used
proc mice::liberty::reduce {p seqs res key slews} {
    variable loads
    variable sense
    set vdd [dict get $p vdd]
    set s [dict get $seqs $key/read]
    set M [dict get [need_ok $res $key/read] measures]
    set c [dict create slews $slews loads $loads]
    # Access, per read and bit.
    set acc {}
    foreach r [dict get $s reads] {
        dict with r {}
        foreach g {0 1 2 3} v [bits $data] {
            set sd [mice::measure::value $M sd_${k}_$g]
            if {($v ? $sd : -$sd) < $sense} {
                error "read $k (row $row select $col, data [format %X $data]) bit $g: SN$g - SNB$g = [format %+.3f $sd] V at the wordline's end, not the data written"
            }
            set kind [expr {$v ? "SNB" : "SN"}]
            set delay [expr {[mice::measure::value $M tv_${k}_$g] - [mice::measure::value $M ta_$k]}]
            dict set acc $kind $si $g $delay
            if {$long} {
                dict set c fall_tran $kind $g [expr {[mice::measure::value $M fl_${k}_$g] - [mice::measure::value $M fh_${k}_$g]}]
                dict set c pch_delay $kind $g [expr {[mice::measure::value $M rs_${k}_$g] - [mice::measure::value $M tp_$k]}]
                dict set c rise_tran $kind $g [expr {[mice::measure::value $M rh_${k}_$g] - [mice::measure::value $M rl_${k}_$g]}]
                dict set c pch_slew $slew
            }
        }
    }
    foreach kind {SN SNB} {
        dict set c access $kind [lmap si [iota [llength $slews]] {
            lmap g {0 1 2 3} {
                if {![dict exists $acc $kind $si $g]} { error "no access measured for $kind at slew [lindex $slews $si], load [lindex $loads $g]" }
                dict get $acc $kind $si $g
            }
        }]
        foreach t {fall_tran pch_delay rise_tran} {
            dict set c $t $kind [lmap g {0 1 2 3} {dict get $c $t $kind $g}]
        }
    }
    # Pin capacitances: the charge each pin's own source gave it (its
    # integrator node: 1 V per pC, rising on a rise).
    foreach n [dict keys $M q_*_a] {
        regexp {^q_(.*)_(rise|fall)_a$} $n -> pin dir
        set q [expr {([mice::measure::value $M q_${pin}_${dir}_b] - [mice::measure::value $M $n]) * 1e-12}]
        set cap [expr {($dir eq "rise" ? $q : -$q) / $vdd}]
        set P [lsearch -inline -nocase [dict keys [dict get $s tl]] $pin]
        if {$cap <= 0} { error "pin $P: a $dir drew [format %.3g $q] C from its source (no capacitance)" }
        dict set c cap $P $dir $cap
    }
    # Leakage (the source's current is negative: out of its + terminal).
    set a [expr {-[mice::measure::value $M i_act_a]}]
    set b [expr {-[mice::measure::value $M i_act_b]}]
    if {$b <= 0 || abs($a - $b) > 0.1 * $b} {
        error "the awake idle supply current had not settled: [format %.3g $a] A then [format %.3g $b] A"
    }
    dict set c leak [dict create sleep [expr {-[mice::measure::value $M i_sleep] * $vdd}] active [expr {$b * $vdd}] active_early [expr {$a * $vdd}]]
    # Write constraints: every stage's trials together.
    dict set c constraints [constraints_of [sweep_trials $seqs $res $key]]
    # The grade bench's slew and load.
    set PM [dict get [need_ok $res $key/probe] measures]
    set ql [mice::measure::value $PM q_sa]
    if {$ql <= 0} { error "probe: the grade bench's load drew no charge" }
    dict set c probe [dict create slew [expr {[mice::measure::value $PM p_hi] - [mice::measure::value $PM p_lo]}] load [expr {$ql / $sense}]]
    dict set c rail_cap [dict get $seqs $key/probe probe]
    return $c
}

# ---- the Liberty text --------------------------------------------------------------

proc mice::liberty::ns {t} { format %.5f [expr {$t * 1e9}] }
proc mice::liberty::pf {c} { format %.7f [expr {$c * 1e12}] }
proc mice::liberty::nw {p} { format %.6g [expr {$p * 1e9}] }
proc mice::liberty::ps {t} { format %.1f [expr {$t * 1e12}] }
proc mice::liberty::qlist {l} { return "\"[join $l {, }]\"" }

# The library's name at POINT, and its file (tt 27 C at nominal VDD is the
# cell's own name: slice16x16.lib).
proc mice::liberty::lib_name {cell point} { return "${cell}_[mice::tech::point_key $point]" }
proc mice::liberty::lib_file {cell point} {
    if {[dict get $point process] eq "tt" && [dict get $point temp] == 27 && [dict get $point vdd] == $mice::tech::vdd_nominal} {
        return $cell.lib
    }
    return "[lib_name $cell $point].lib"
}

# Liberty text of CELL at POINT from the characterisation C (reduce's dict).
# PORTS/DIRS: the contract and the symbol's directions; AREA in um^2 or "";
# SOURCE: words for the header (submission, view, date).
proc mice::liberty::write_lib {cell ports dirs c point area source} {
    variable slew_lo
    variable slew_hi
    variable sense
    set vdd [dict get $point vdd]
    set name [lib_name $cell $point]
    set rails {A0 A1 A2 A3 AB0 AB1 AB2 AB3}
    set opct [format %.3f [expr {100.0 * ($vdd - $sense) / $vdd}]]
    set slews [dict get $c slews]
    set loads [dict get $c loads]
    set ns [llength $slews]; set nl [llength $loads]
    set con [dict get $c constraints]
    set mv [format %.0f [expr {$sense * 1e3}]]
    set L "/*\n * $cell -- Liberty view of the MiCE lab 5 cell at [mice::tech::point_label $point]\n"
    append L " * Generated by lib/mice/liberty.tcl: ngspice characterisation of $source.\n"
    append L " * Every figure is measured on the graded netlist; none is typed in.  What they\n"
    append L " * mean for this asynchronous cell (labs/lab5_slice/hand-analysis.md, section 11):\n *\n"
    append L " * Timing reference: the address.  There is no clock: an access starts when the\n"
    append L " * dual-rail address rails rise (a row opens) and ends when they fall (the\n"
    append L " * wordline closes); between accesses every rail is low.  The rails of an address\n"
    append L " * move together, so each rail's arc is the one measured from their common 50 % point.\n *\n"
    append L " * Access, rail -> SN/SNB (combinational, negative unate, cell_fall): the data lines\n"
    append L " * are an analog differential, the sense amplifier's input.  The delay is from the\n"
    append L " * rail's 50 % rise to |SN - SNB| = $mv mV (the lab's t_access measure); the line that\n"
    append L " * falls is the 0's (SN reading a 0, SNB reading a 1).  Measured in the lab's read\n"
    append L " * cycle: select and PCHB rise with the rails, with the same transition (index_1,\n"
    append L " * ${slew_lo}-${slew_hi} %, linear ramps); a select and precharge release settled earlier\n"
    append L " * only make it faster.  index_2: a capacitor on each data line; the four groups\n"
    append L " * are one cell, so a read loads group g with the g-th load and measures all four;\n"
    append L " * the SN table is written for SN0..3, the SNB table for SNB0..3.  Word row 0,\n"
    append L " * selects 0 and 3, data 5 and A, from data lines precharged to VDD.\n"
    append L " * output_threshold_pct = $opct (VDD - $mv mV) names that point single-ended with the\n"
    append L " * partner line at VDD; the partner in fact floats above VDD after the precharge\n"
    append L " * lets go (coupling), so the tables hold the differential time, not a crossing.\n"
    append L " * fall_transition: the falling line's ${slew_hi} -> ${slew_lo} % with the wordline held\n"
    append L " * [format %.1f [expr {$mice::liberty::read_hold_long * 1e9}]] ns (a full swing), at the first slew, per load.\n *\n"
    append L " * Precharge, PCHB -> SN/SNB (cell_rise): PCHB's 50 % fall to the low line back at\n"
    append L " * VDD - $mv mV after that full swing (a write leaves a line at 0 V too), PCHB's\n"
    append L " * transition [ns [dict get $c pch_slew]] ns; rise_transition the line's ${slew_lo} -> ${slew_hi} %.\n *\n"
    append L " * Writes.  The write driver only pulls down the data line of the 0 written, picked\n"
    append L " * by D while WE is high, and only the precharge pulls a line back up: D is sampled\n"
    append L " * by WE.  In the lab's write cycle (address, select and WE together, the rails\n"
    append L " * falling 1 ns later, every data line loaded with the table's largest load), a\n"
    append L " * write is tried at a sweep of offsets, each after a write of the other value,\n"
    append L " * and read back (>= $mv mV of the right sign), the sweep narrowed in stages;\n"
    append L " * each figure is the smallest offset that wrote, per value written (offsets of\n"
    append L " * 50 % points; the largest that failed beside it):\n"
    variable written_for_edge
    foreach {n what} {d_setup "D setup to WE's rise (non_seq_setup_rising)" d_hold "D hold after WE's rise (non_seq_hold_rising)" we_setup "WE's rise before the rails fall (non_seq_setup_falling; the worse value)"} {
        append L " *   $what:\n"
        foreach pol {1 0} {
            lassign [dict get $con $n bracket $pol] f p below
            set e [expr {[dict get $written_for_edge $n rise] == $pol ? "rise" : "fall"}]
            set where [expr {$n eq "we_setup" ? "" : " -> ${e}_constraint (D [expr {$e eq {rise} ? {rises} : {falls}}] [expr {$n eq {d_hold} ? {after WE, leaving the value} : {to the value}}])"}]
            append L " *     writing a $pol: [ps $p] ps wrote, [expr {$f eq {} ? {none tried failed (a bound)} : "[ps $f] ps did not"}][expr {$below ? " ($below below it wrote: not a clean threshold)" : ""}]$where\n"
        }
    }
    append L " * WE's fall and PCHB carry no check: the write is done once WE's setup is met;\n"
    append L " * PCHB is high during an access and low between accesses (the datasheet's cycle).\n *\n"
    append L " * Pin capacitance: the charge each input's own source gave it over its edge and\n"
    append L " * [format %.0f [expr {$mice::liberty::settle * 1e12}]] ps after, / VDD, on a rise and a fall the cycle makes; capacitance is the larger.\n"
    append L " * Leakage: SLEEP high, the sleeping slice's DC equilibrium (the lab's i_sleep);\n"
    append L " * SLEEP low, awake and idle (address and WE low, PCHB low), averaged over 1 ns from\n"
    append L " * 3 ns after the last edge ([nw [dict get $c leak active_early]] nW over the ns before); cell_leakage_power:\n"
    append L " * the larger.  The grade bench (for the check against the grade): its driver gives\n"
    append L " * the rail a [ns [dict get $c probe slew]] ns transition, its sense amplifier a [pf [dict get $c probe load]] pF load.\n"
    append L " */\n"
    append L "library ($name) {\n"
    append L "  delay_model : table_lookup;\n"
    append L "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1uA\";\n"
    append L "  capacitive_load_unit (1, pf);\n  leakage_power_unit : \"1nW\";\n  pulling_resistance_unit : \"1kohm\";\n"
    foreach e {rise fall} {
        append L "  input_threshold_pct_$e : 50;\n  output_threshold_pct_$e : $opct;\n"
        append L "  slew_lower_threshold_pct_$e : $slew_lo;\n  slew_upper_threshold_pct_$e : $slew_hi;\n"
    }
    append L "  slew_derate_from_library : 1;\n"
    append L "  nom_process : 1;\n  nom_voltage : $vdd;\n  nom_temperature : [dict get $point temp];\n"
    set oc [mice::tech::point_key $point]
    append L "  operating_conditions ($oc) {\n    process : 1;\n    voltage : $vdd;\n    temperature : [dict get $point temp];\n  }\n"
    append L "  default_operating_conditions : $oc;\n"
    append L "  voltage_map (VDD, $vdd);\n  voltage_map (VSS, 0);\n"
    set si [qlist [lmap x $slews {ns $x}]]
    set li [qlist [lmap x $loads {pf $x}]]
    append L "  lu_table_template (access_${ns}x$nl) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append L "    index_1 ($si);\n    index_2 ($li);\n  }\n"
    append L "  lu_table_template (load_$nl) {\n    variable_1 : total_output_net_capacitance;\n    index_1 ($li);\n  }\n"
    append L "  cell ($cell) {\n"
    if {$area ne ""} { append L "    area : [format %.3f $area];\n" }
    append L "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : VDD;\n    }\n"
    append L "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }\n"
    set lk [dict get $c leak]
    append L "    cell_leakage_power : [nw [expr {max([dict get $lk sleep], [dict get $lk active])}]];\n"
    append L "    leakage_power () {\n      when : \"SLEEP\";\n      value : [nw [dict get $lk sleep]];\n      related_pg_pin : VDD;\n    }\n"
    append L "    leakage_power () {\n      when : \"!SLEEP\";\n      value : [nw [dict get $lk active]];\n      related_pg_pin : VDD;\n    }\n"
    foreach p $ports d $dirs {
        if {$p in {VDD VSS}} continue
        append L "    pin ($p) {\n      direction : [expr {$d eq "in" ? "input" : "output"}];\n"
        append L "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        if {$d eq "in"} {
            set cr [dict get $c cap $p rise]; set cf [dict get $c cap $p fall]
            append L "      capacitance : [pf [expr {max($cr, $cf)}]];\n      rise_capacitance : [pf $cr];\n      fall_capacitance : [pf $cf];\n"
        }
        if {[regexp {^D\d$} $p]} {
            foreach {tt key} {non_seq_setup_rising d_setup non_seq_hold_rising d_hold} {
                append L "      timing () {\n        related_pin : \"WE\";\n        timing_type : $tt;\n"
                append L "        rise_constraint (scalar) {\n          values (\"[ns [dict get $con $key rise]]\");\n        }\n"
                append L "        fall_constraint (scalar) {\n          values (\"[ns [dict get $con $key fall]]\");\n        }\n      }\n"
            }
        }
        if {$p eq "WE"} {
            append L "      timing () {\n        related_pin : \"$rails\";\n        timing_type : non_seq_setup_falling;\n"
            append L "        rise_constraint (scalar) {\n          values (\"[ns [dict get $con we_setup value]]\");\n        }\n      }\n"
        }
        if {[regexp {^(SNB?)\d$} $p -> kind]} {
            append L "      max_capacitance : [pf [lindex $loads end]];\n"
            append L "      timing () {\n        related_pin : \"$rails\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n"
            append L "        cell_fall (access_${ns}x$nl) {\n          values ( \\\n"
            append L [join [lmap row [dict get $c access $kind] {format "            %s" [qlist [lmap x $row {ns $x}]]}] ", \\\n"]
            append L " );\n        }\n"
            append L "        fall_transition (load_$nl) {\n          values ([qlist [lmap x [dict get $c fall_tran $kind] {ns $x}]]);\n        }\n      }\n"
            append L "      timing () {\n        related_pin : \"PCHB\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n"
            append L "        cell_rise (load_$nl) {\n          values ([qlist [lmap x [dict get $c pch_delay $kind] {ns $x}]]);\n        }\n"
            append L "        rise_transition (load_$nl) {\n          values ([qlist [lmap x [dict get $c rise_tran $kind] {ns $x}]]);\n        }\n      }\n"
        }
        append L "    }\n"
    }
    append L "  }\n}\n"
    return $L
}

# ---- reading a Liberty file back (for the checks on its figures) ------------------
# A small reader of Liberty's syntax: groups NAME (ARGS) { ... }, simple
# attributes NAME : VALUE ;, complex attributes NAME (ARGS) ;.  Returns a
# list of nodes {group NAME ARGS BODY} {attr NAME VALUE} {complex NAME
# ARGS}.  Whether a file is Liberty is the real readers' verdict (OpenSTA,
# Yosys); this reads the figures back for comparison.

proc mice::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set toks [regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set i 0
    set body [parse_body $toks i]
    if {$i < [llength $toks]} { error "Liberty: unexpected '[lindex $toks $i]' (token $i)" }
    return $body
}

proc mice::liberty::unq {t} { expr {[string index $t 0] eq "\"" ? [string range $t 1 end-1] : $t} }

proc mice::liberty::parse_body {toks iVar} {
    upvar 1 $iVar i
    set out {}
    while {$i < [llength $toks] && [lindex $toks $i] ne "\}"} {
        set name [lindex $toks $i]
        incr i
        set t [lindex $toks $i]
        if {$t eq ":"} {
            incr i
            set v {}
            while {$i < [llength $toks] && [lindex $toks $i] ni {; \}}} { lappend v [unq [lindex $toks $i]]; incr i }
            if {[lindex $toks $i] eq ";"} { incr i }
            lappend out [list attr $name [join $v " "]]
        } elseif {$t eq "("} {
            incr i
            set args {}
            while {$i < [llength $toks] && [lindex $toks $i] ne ")"} {
                if {[lindex $toks $i] ne ","} { lappend args [unq [lindex $toks $i]] }
                incr i
            }
            if {$i >= [llength $toks]} { error "Liberty: '$name (' not closed" }
            incr i
            if {[lindex $toks $i] eq "\{"} {
                incr i
                set b [parse_body $toks i]
                if {[lindex $toks $i] ne "\}"} { error "Liberty: group $name ([join $args ,]) not closed" }
                incr i
                lappend out [list group $name $args $b]
            } else {
                if {[lindex $toks $i] eq ";"} { incr i }
                lappend out [list complex $name $args]
            }
        } else {
            error "Liberty: '$name' followed by '$t'"
        }
    }
    return $out
}

# Nodes of BODY of TYPE and NAME (and group ARGS when given).
proc mice::liberty::find {body type name {args ""}} {
    set out {}
    foreach n $body {
        if {[lindex $n 0] eq $type && [lindex $n 1] eq $name && ($args eq "" || [lindex $n 2] eq $args)} { lappend out $n }
    }
    return $out
}
proc mice::liberty::attr {body name} {
    set n [find $body attr $name]
    if {![llength $n]} { return "" }
    lindex $n 0 2
}

# The numbers of a table group's values (rows flattened).
proc mice::liberty::values_of {group} {
    set v [find [lindex $group 3] complex values]
    if {![llength $v]} { error "table [lindex $group 1] has no values" }
    set out {}
    foreach row [lindex $v 0 2] { foreach x [split $row ", "] { if {$x ne ""} { lappend out $x } } }
    return $out
}

# Unit factors (to SI) a library declares.
proc mice::liberty::units {lib} {
    set u {}
    foreach {key def} {time_unit 1ns leakage_power_unit 1nW} {
        set v [attr $lib $key]
        if {$v eq ""} { set v $def }
        if {![regexp {^([0-9.]+)\s*(f|p|n|u|m|)(s|W)$} $v -> n pre]} { error "unit $key '$v' not understood" }
        dict set u $key [expr {$n * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $pre]}]
    }
    set c [find $lib complex capacitive_load_unit]
    if {![llength $c]} { error "no capacitive_load_unit" }
    lassign [lindex $c 0 2] n pre
    dict set u cap [expr {$n * [dict get {ff 1e-15 pf 1e-12 nf 1e-9} [string tolower $pre]]}]
    return $u
}

# ---- the checks ----------------------------------------------------------------------

namespace eval mice::liberty {
    variable reader_s 600
}

# OpenSTA reads FILE: its pins and arcs as report_lib_cell lists them and,
# when the grade bench's SLEW and LOAD are given, the delay it interpolates
# from each output's access table there (a design instantiating the cell,
# the rails driven, the data lines loaded).  Errors and warnings while
# reading fail the read; those of the lookup only the lookup.  Returns
# {ok 0|1 why TEXT pins {NAME DIR ...} arcs {...} delays {PIN s ...}
#  dcalc_why TEXT}.
proc mice::liberty::sta_read {file cell ports dirs dir {slew ""} {load ""}} {
    variable reader_s
    file mkdir $dir
    set token [mice::util::random_token]
    set rails {A0 A1 A2 A3 AB0 AB1 AB2 AB3}
    set outs {}
    foreach p $ports d $dirs { if {$d eq "out"} { lappend outs $p } }
    set v "module mice_top ([join [concat $rails $outs] {, }]);\n  input [join $rails {, }];\n  output [join $outs {, }];\n"
    append v "  $cell u1 ([join [lmap p [concat $rails $outs] {format .%s(%s) $p $p}] {, }]);\nendmodule\n"
    mice::util::spit [file join $dir top.v] $v
    set s "read_liberty [list [file normalize $file]]\n"
    append s "set c \[get_lib_cells -quiet */$cell\]\n"
    append s "if {\[llength \$c\] != 1} { puts \"MICE_$token nocell\"; exit }\n"
    append s "puts \"MICE_$token cell \[get_full_name \$c\]\"\n"
    append s "report_lib_cell \[get_full_name \$c\]\n"
    append s "puts \"MICE_$token endcell\"\n"
    if {$slew ne ""} {
        append s "read_verilog top.v\nlink_design mice_top\nset_cmd_units -time ns -capacitance pF\n"
        append s "set_input_transition [format %.6g [expr {$slew * 1e9}]] \[all_inputs\]\n"
        append s "set_load [format %.6g [expr {$load * 1e12}]] \[all_outputs\]\n"
        foreach o $outs {
            append s "puts \"MICE_$token dcalc $o\"\nif {\[catch {report_dcalc -from u1/AB0 -to u1/$o -digits 6} e\]} { puts \"Error: \$e\" }\n"
        }
    }
    append s "puts \"MICE_$token done\"\nexit\n"
    mice::util::spit [file join $dir read.tcl] $s
    set r [mice::util::run $dir $reader_s [list sta -no_init -exit read.tcl] [file join $dir sta.log]]
    set text [dict get $r output]
    set res [dict create ok 0 output $text pins {} arcs {} delays {} why "" dcalc_why ""]
    set cut [string first "MICE_$token endcell" $text]
    set head [expr {$cut < 0 ? $text : [string range $text 0 $cut]}]
    set msgs [regexp -all -inline -line {^(?:Error|Warning)[^\n]*} $head]
    if {$cut < 0 || [llength $msgs]} {
        dict set res why [expr {[llength $msgs] ? [join [lrange $msgs 0 2] "; "] : ([string match "*MICE_$token nocell*" $text] ? "no cell $cell in the library" : "OpenSTA stopped: [string range [string trim $text] end-300 end]")}]
        return $res
    }
    set tail [string range $text $cut end]
    set later [regexp -all -inline -line {^(?:Error|Warning)[^\n]*} $tail]
    if {[llength $later] || ![string match "*MICE_$token done*" $tail] || [dict get $r status] ne "ok"} {
        dict set res dcalc_why [expr {[llength $later] ? [join [lrange $later 0 2] "; "] : "OpenSTA stopped in the lookup"}]
    }
    # report_lib_cell: " NAME DIR ..." pin lines, then "Timing arcs", then
    # " FROM -> TO" / "  ROLE" / "  E -> E" groups.
    set block [lindex [regexp -inline "MICE_$token cell \[^\n\]*\n(.*?)MICE_$token endcell" $text] 1]
    set part pins
    set arcs {}
    set cur ""
    foreach line [split $block \n] {
        if {[string match "Timing arcs*" $line]} { set part arcs; continue }
        if {$part eq "pins"} {
            if {[regexp {^ (\S+) (input|output|inout|power|ground|internal)\M} $line -> n d]} { dict lappend res pins $n $d }
        } else {
            if {[regexp {^ (\S+) -> (\S+)\s*$} $line -> a b]} { set cur [list $a $b]; continue }
            if {$cur ne "" && [regexp {^  ([a-z][a-z -]*[a-z])\s*$} $line -> role]} { lappend cur $role; lappend arcs $cur; set cur [lrange $cur 0 1]; continue }
            if {[regexp {^  ([v^]) -> ([v^])\s*$} $line -> e1 e2]} {
                set last [lindex $arcs end]
                lset arcs end [lappend last "$e1$e2"]
            }
        }
    }
    dict set res arcs $arcs
    # One section per output: its name, then the cell delay OpenSTA looked up.
    foreach sec [lrange [split [string map [list "MICE_$token dcalc " \x01] $tail] \x01] 1 end] {
        if {[regexp {^(\S+)} $sec -> o] && [regexp {\nDelay = ([-0-9.e]+)} $sec -> d]} {
            dict set res delays $o [expr {$d * 1e-9}]
        }
    }
    dict set res ok 1
    return $res
}

# Yosys reads FILE as a library of black boxes: its module's ports.
proc mice::liberty::yosys_read {file cell dir} {
    variable reader_s
    file mkdir $dir
    file delete [file join $dir boxes.v]
    set r [mice::util::run $dir $reader_s [list yosys -q -p "read_liberty -lib [file normalize $file]; write_verilog -noattr -blackboxes boxes.v"] [file join $dir yosys.log]]
    if {[dict get $r status] ne "ok" || ![file exists [file join $dir boxes.v]]} {
        return [dict create ok 0 why "Yosys: [string range [string trim [dict get $r output]] 0 300]"]
    }
    set v [mice::util::slurp [file join $dir boxes.v]]
    if {![regexp "module\\s+\\\\?$cell\\s*\\((\[^)\]*)\\);(.*?)endmodule" $v -> plist body]} { return [dict create ok 0 why "Yosys read no module $cell"] }
    set dirs {}
    foreach {all d p} [regexp -all -inline -line {^\s*(input|output|inout)\s+(\S+);} $body] { dict set dirs $p $d }
    dict create ok 1 ports [lsort [lmap p [split $plist ,] {string trim $p}]] dirs $dirs
}

# Close enough: |a - b| within TOL % of b, or within FLOOR.
proc mice::liberty::near {a b tol floor} { expr {abs($a - $b) <= max($floor, abs($b) * $tol / 100.0)} }

# The verdicts of OUT whose name is in ONLY (all of them when ONLY is empty).
proc mice::liberty::picked {out only} {
    if {![llength $only]} { return $out }
    lmap x $out {expr {[lindex $x 0] in $only ? $x : [continue]}}
}

# Check one Liberty file.  EXPECT: cell ports dirs point dir (scratch),
# pins {SOURCE {PIN ...} ...} (symbol, Verilog model, LEF), char (the
# characterisation it was written from), grade {t_access S i_sleep A}
# (the graded rows at its point; optional).  Returns a list of
# {name pass detail}; a check that needs what an earlier one could not
# read says so ("not checked: ...") and fails.
proc mice::liberty::check {file expect {only {}}} {
    variable tol_access
    variable tol_leak
    variable tol_written
    dict with expect {}
    set out {}
    set c $char
    set vdd [dict get $point vdd]
    set rails {A0 A1 A2 A3 AB0 AB1 AB2 AB3}
    set outs {}; set ins {}
    foreach p $ports d $dirs {
        if {$p in {VDD VSS}} continue
        if {$d eq "in"} { lappend ins $p } else { lappend outs $p }
    }
    # 1. OpenSTA.
    set probe [expr {[dict exists $c probe] ? [dict get $c probe] : {}}]
    set sta [sta_read $file $cell $ports $dirs [file join $dir opensta] \
        [expr {[llength $probe] ? [dict get $probe slew] : ""}] [expr {[llength $probe] ? [dict get $probe load] : ""}]]
    if {[dict get $sta ok]} {
        lappend out [list reader_opensta 1 "OpenSTA read it: cell $cell, [expr {[llength [dict get $sta pins]] / 2}] pins, [llength [dict get $sta arcs]] timing arcs"]
    } else {
        lappend out [list reader_opensta 0 "OpenSTA: [dict get $sta why]"]
    }
    # 2. Yosys.
    set ys [yosys_read $file $cell [file join $dir yosys]]
    set want [lsort [concat $ins $outs]]
    if {![dict get $ys ok]} {
        lappend out [list reader_yosys 0 [dict get $ys why]]
    } elseif {[dict get $ys ports] ne $want} {
        lappend out [list reader_yosys 0 "Yosys read module $cell with ports [join [dict get $ys ports]], not the contract's signal pins"]
    } elseif {[set wrong [lmap p $ins {expr {[dict get $ys dirs $p] eq "input" ? [continue] : $p}}][lmap p $outs {expr {[dict get $ys dirs $p] eq "output" ? [continue] : $p}}]] ne ""} {
        lappend out [list reader_yosys 0 "Yosys read pins with another direction than the symbol's: [join $wrong {, }]"]
    } else {
        lappend out [list reader_yosys 1 "Yosys read it: module $cell, [llength $want] signal ports"]
    }
    # 3. Pins: OpenSTA's, by name and direction, against the symbol, the
    # Verilog model and the LEF.
    if {![dict get $sta ok]} {
        lappend out [list pins 0 "not checked: OpenSTA did not read the file"]
        lappend out [list arcs 0 "not checked: OpenSTA did not read the file"]
    } else {
        set sp [dict get $sta pins]
        set names [lsort [dict keys $sp]]
        set bad {}
        dict for {src list} $pins {
            if {$names ne [lsort $list]} {
                set miss [lmap p $list {expr {$p in $names ? [continue] : $p}}]
                set extra [lmap p $names {expr {$p in $list ? [continue] : $p}}]
                lappend bad "the $src's pins differ:[expr {[llength $miss] ? " missing [join $miss {, }]" : ""}][expr {[llength $extra] ? " not in the $src [join $extra {, }]" : ""}]"
            }
        }
        foreach p $ports d $dirs {
            if {![dict exists $sp $p]} continue
            set w [dict get {in input out output inout inout} $d]
            if {$p eq "VDD"} { set w power }
            if {$p eq "VSS"} { set w ground }
            if {[dict get $sp $p] ne $w} { lappend bad "pin $p is [dict get $sp $p], the symbol's is $w" }
        }
        if {[llength $bad]} {
            lappend out [list pins 0 [join $bad "; "]]
        } else {
            lappend out [list pins 1 "[llength $names] pins = [join [dict keys $pins] { = }] pins, directions as the symbol's"]
        }
        # 4. Arcs.
        set have {}
        foreach a [dict get $sta arcs] { dict set have [lrange $a 0 2] [lsort [lrange $a 3 end]] }
        set need {}
        foreach o $outs {
            foreach r $rails { lappend need [list $r $o combinational] {^v} }
            lappend need [list PCHB $o combinational] {v^}
        }
        foreach d {D0 D1 D2 D3} {
            lappend need [list WE $d "non-sequential setup"] {^^ ^v} [list WE $d "non-sequential hold"] {^^ ^v}
        }
        foreach r $rails { lappend need [list $r WE "non-sequential setup"] {v^} }
        set miss {}
        foreach {k e} $need {
            if {![dict exists $have $k] || [dict get $have $k] ne [lsort $e]} { lappend miss "[lindex $k 0] -> [lindex $k 1] [lindex $k 2] ($e)" }
        }
        if {[llength $miss]} {
            lappend out [list arcs 0 "[llength $miss] arcs missing or with other edges: [join [lrange $miss 0 5] {; }][expr {[llength $miss] > 6 ? " ..." : ""}]"]
        } else {
            lappend out [list arcs 1 "every arc there: rails -> [llength $outs] data lines (access), PCHB -> data lines (precharge), D setup/hold to WE, WE setup to the rails' fall ([expr {[llength $need] / 2}] in all)"]
        }
    }
    # 5. The access table at the grade bench's slew and load, as OpenSTA
    # interpolates it, against the grade's t_access.
    if {![dict exists $grade t_access] || ![llength $probe]} {
        lappend out [list access_vs_grade 0 "not checked: no graded t_access or no probe of the grade bench at this point"]
    } elseif {![dict get $sta ok] || [dict size [dict get $sta delays]] != [llength $outs]} {
        lappend out [list access_vs_grade 0 "not checked: OpenSTA gave [dict size [dict get $sta delays]] of [llength $outs] access delays[expr {[dict get $sta dcalc_why] ne {} ? " ([dict get $sta dcalc_why])" : ""}]"]
    } else {
        set d [tcl::mathfunc::max {*}[dict values [dict get $sta delays]]]
        set g [dict get $grade t_access]
        set dev [expr {100.0 * ($d / $g - 1.0)}]
        set ok [mice::util::meets [expr {abs($dev)}] max $tol_access]
        lappend out [list access_vs_grade $ok [format "OpenSTA's access at the grade bench's rail transition %s ps and load %s fF: %s ps (worst data line) against the grade's t_access %s ps (%+.1f %%, within %.0f %%: %s)" \
            [ps [dict get $probe slew]] [format %.2f [expr {[dict get $probe load] * 1e15}]] [ps $d] [ps $g] $dev $tol_access [expr {$ok ? "yes" : "NO"}]]]
    }
    # 6 and 7 read the figures back.
    if {[catch {
        set top [parse [mice::util::slurp $file]]
        set lib [lindex [find $top group library] 0 3]
        set u [units $lib]
        set cg [lindex [find $lib group cell $cell] 0 3]
        if {$cg eq ""} { error "no cell $cell" }
    } perr]} {
        lappend out [list leakage_vs_grade 0 "not checked: the file does not read back ($perr)"]
        lappend out [list figures 0 "the file does not read back: $perr"]
        return [picked $out $only]
    }
    set leak {}
    foreach g [find $cg group leakage_power] {
        dict set leak [attr [lindex $g 3] when] [expr {[attr [lindex $g 3] value] * [dict get $u leakage_power_unit]}]
    }
    if {![dict exists $grade i_sleep]} {
        lappend out [list leakage_vs_grade 0 "not checked: no graded i_sleep at this point"]
    } elseif {![dict exists $leak SLEEP]} {
        lappend out [list leakage_vs_grade 0 "no leakage_power when SLEEP"]
    } else {
        set g [expr {[dict get $grade i_sleep] * $vdd}]
        set f [dict get $leak SLEEP]
        set dev [expr {100.0 * ($f / $g - 1.0)}]
        set ok [mice::util::meets [expr {abs($dev)}] max $tol_leak]
        lappend out [list leakage_vs_grade $ok [format "sleep leakage %s nW against the grade's i_sleep x VDD %s nW (%+.2f %%, within %.0f %%: %s)" [nw $f] [nw $g] $dev $tol_leak [expr {$ok ? "yes" : "NO"}]]]
    }
    # 7. Every figure against the measurement it was written from (not
    # asked of a file whose characterisation is not at hand: a committed one).
    if {[llength $only] && "figures" ni $only} {
        return [picked $out $only]
    }
    set T [dict get $u time_unit]; set C [dict get $u cap]
    set bad {}
    set n 0
    set cmp {{what got want floor} {
        upvar 1 bad bad n n
        incr n
        if {![string is double -strict $got] || ![mice::liberty::near $got $want $::mice::liberty::tol_written $floor]} {
            lappend bad "$what: $got in the file, $want measured"
        }
    }}
    foreach {key want} [list SLEEP [dict get $c leak sleep] !SLEEP [dict get $c leak active]] {
        apply $cmp "leakage when $key" [expr {[dict exists $leak $key] ? [dict get $leak $key] : "none"}] $want 1e-15
    }
    foreach p $ins {
        set pg [lindex [find $cg group pin $p] 0 3]
        foreach {a dir} {rise_capacitance rise fall_capacitance fall} {
            set v [attr $pg $a]
            apply $cmp "$p $a" [expr {$v eq "" ? "none" : $v * $C}] [dict get $c cap $p $dir] 2e-19
        }
    }
    # The tables' indices: the slews and loads characterised.
    foreach tg [find $lib group lu_table_template] {
        set tb [lindex $tg 3]
        foreach i {1 2} {
            set v [find $tb complex index_$i]
            if {![llength $v]} continue
            set var [attr $tb variable_$i]
            set got [split [string map {" " ""} [lindex $v 0 2 0]] ,]
            lassign [expr {$var eq "input_net_transition" ? [list [dict get $c slews] $T 2e-14] : [list [dict get $c loads] $C 2e-19]}] want k floor
            if {[llength $got] != [llength $want]} { lappend bad "template [lindex $tg 2] index_$i: [llength $got] values, [llength $want] characterised"; continue }
            foreach a $got b $want { apply $cmp "template [lindex $tg 2] index_$i" [expr {$a * $k}] $b $floor }
        }
    }
    set con [dict get $c constraints]
    foreach p $ins {
        set pg [lindex [find $cg group pin $p] 0 3]
        foreach tg [find $pg group timing] {
            set tb [lindex $tg 3]
            set key [dict get {non_seq_setup_rising d_setup non_seq_hold_rising d_hold non_seq_setup_falling we_setup} [attr $tb timing_type]]
            foreach {tab which} {rise_constraint rise fall_constraint fall} {
                # D: each polarity its own; WE: the worse of the data's two.
                set want [dict get $con $key [expr {$key eq "we_setup" ? "value" : $which}]]
                foreach t [find $tb group $tab] {
                    foreach v [values_of $t] { apply $cmp "$p [attr $tb timing_type] $tab" [expr {$v * $T}] $want 2e-14 }
                }
            }
        }
    }
    foreach o $outs {
        regexp {^(SNB?)} $o -> kind
        set pg [lindex [find $cg group pin $o] 0 3]
        foreach tg [find $pg group timing] {
            set tb [lindex $tg 3]
            set rp [attr $tb related_pin]
            foreach {tab key} {cell_fall access fall_transition fall_tran cell_rise pch_delay rise_transition rise_tran} {
                foreach t [find $tb group $tab] {
                    set want [concat {*}[dict get $c $key $kind]]
                    set got [lmap v [values_of $t] {expr {$v * $T}}]
                    if {[llength $got] != [llength $want]} { lappend bad "$o $tab from $rp: [llength $got] values, [llength $want] measured"; continue }
                    foreach a $got b $want { apply $cmp "$o $tab from $rp" $a $b 2e-14 }
                }
            }
        }
    }
    if {[llength $bad]} {
        lappend out [list figures 0 "[llength $bad] of $n figures differ from the characterisation: [join [lrange $bad 0 3] {; }][expr {[llength $bad] > 4 ? " ..." : ""}]"]
    } elseif {$n < 2 * [llength $ins] + 2} {
        lappend out [list figures 0 "only $n figures found in the file"]
    } else {
        lappend out [list figures 1 "all $n figures (capacitances, leakage, tables, constraints) are the measured ones (within $tol_written %)"]
    }
    picked $out $only
}

# ---- the test suite's shared characterisation ------------------------------------
# With MICE_SIM_CACHE set (tests/run.tcl sets it for one run of the suite;
# grading never does), a characterisation of the same netlist, bench, plan
# and liberty.tcl is made once: the test files that grade the lab 5
# reference side by side (12_lab5, 16_liberty, 55_independent_lab5) would
# each run the same decks at the same time, before any of them reached the
# ngspice cache.
# The first takes a lock (mice::util::make_once) and stores its result;
# the others wait for it (or, after shared_wait_s, characterise
# themselves).
namespace eval mice::liberty {
    variable shared_wait_s 3600
    variable source_file [file normalize [info script]]
}
proc mice::liberty::shared_characterise {lab dut ports out planname jobs {only {}}} {
    variable shared_wait_s
    if {![info exists ::env(MICE_SIM_CACHE)] || $::env(MICE_SIM_CACHE) eq ""} {
        return [characterise $lab $dut $ports $out $planname $jobs $only]
    }
    set dir [file join $::env(MICE_SIM_CACHE) liberty]
    file mkdir $dir
    variable source_file
    set src [mice::util::slurp $source_file]
    set parts [list $src $planname $dut $mice::tech::spice_lib [dict get $lab bias] [mice::lab::short_points $lab] $only]
    foreach f {stimuli.tcl constraints.tcl} { lappend parts [mice::util::slurp [file join [dict get $lab dir] $f]] }
    set key [lindex [exec sha256sum << [join $parts \x00]] 0]
    set result [file join $dir $key.dict]
    set how [mice::util::make_once $result [file join $dir $key.lock] {
        set c [characterise $lab $dut $ports $out $planname $jobs $only]
        mice::util::spit $result.[pid] $c
        file rename -force $result.[pid] $result
    } $shared_wait_s 5000]
    switch -- $how {
        made    { return $c }
        timeout { return [characterise $lab $dut $ports $out $planname $jobs $only] }
    }
    mice::util::slurp $result
}

# ---- the hand-over view ------------------------------------------------------------

# The plan the grade's hand-over uses (liberty.tcl's command line sets full),
# and the points of the lab's short set it characterises, by point key: all
# of them ({}) unless a caller names some.  The test suite names tt 27 C
# alone (tests/common.tcl): a point is 8 decks of the whole slice, 4-5
# CPU-minutes, and the committed files stand for the other two points,
# checked against the grade (16_liberty) and against independent decks
# (55_independent_lab5).
namespace eval mice::liberty {
    variable grade_plan short
    variable grade_points {}
}

# The DUT's netlist exactly as a graded run simulated it (the deck's text
# between the .temp line and the bench's first line).
proc mice::liberty::dut_from_deck {deckfile} {
    set d [mice::util::slurp $deckfile]
    set a [string first "\n.temp " $d]
    set a [string first "\n" $d [expr {$a + 1}]]
    set b [string first "\n* ---- bias and preconditions" $d]
    if {$a < 0 || $b < 0} { error "$deckfile is not a graded bench deck" }
    string range $d [expr {$a + 1}] $b
}

# A graded figure of row ID in VIEW at POINT, in SI units ("" if none).
proc mice::liberty::graded {rep view id point} {
    foreach r [dict get $rep rows] {
        if {[dict get $r view] ne $view || [dict get $r id] ne $id || [dict get $r measured] eq ""} continue
        if {[dict get $r process] ne [dict get $point process] || [dict get $r temp_c] != [dict get $point temp] || [dict get $r vdd] != [dict get $point vdd]} continue
        return [expr {[dict get $r measured] * [mice::util::unit_scale [dict get $r unit]]}]
    }
    return ""
}

# Characterise the graded submission, write its Liberty files into
# OUT/handover, check each.  EXPECTED_PINS: {SOURCE {PIN ...}} of the other
# views (symbol, Verilog model, LEF); AREA in um^2 or "".  Returns
# {pass 0|1 notes {...} files {liberty PATH liberty:KEY PATH ...}}.
proc mice::liberty::view {lab subdir rep out view expected_pins area {jobs ""}} {
    variable grade_plan
    variable grade_points
    set cell [mice::lab::get $lab cell]
    set ports [mice::lab::get $lab ports]
    set dirs [mice::handover::port_dirs $subdir $cell $ports]
    if {$jobs eq ""} { set jobs [mice::util::jobs] }
    set tkey [mice::tech::point_key [mice::tech::point tt 27]]
    if {![dict exists $rep runs $view/$tkey log]} { error "no graded $view run at tt 27 C to take the netlist from" }
    set dut [dut_from_deck [file join [file dirname [dict get $rep runs $view/$tkey log]] deck.spice]]
    set work [file join $out handover liberty_runs]
    set chars [shared_characterise $lab $dut $ports $work $grade_plan $jobs $grade_points]
    # Kept with the runs, so the files can be checked again (tests).
    mice::util::spit [file join $work characterisation.dict] $chars
    set notes {}
    set files {}
    set ok 1
    set source "[file tail [file normalize $subdir]] ($view view, plan $grade_plan, [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1])"
    dict for {key r} $chars {
        set p [dict get $r point]
        if {[dict exists $r error]} {
            set ok 0
            lappend notes "Liberty at [mice::tech::point_label $p] not written: [dict get $r error]"
            continue
        }
        set c [dict get $r char]
        set f [file join $out handover [lib_file $cell $p]]
        mice::util::spit $f [write_lib $cell $ports $dirs $c $p $area $source]
        dict set files [expr {[file tail $f] eq "$cell.lib" ? "liberty" : "liberty:$key"}] $f
        set grade {}
        foreach {id k} {t_access t_access i_sleep i_sleep} {
            set g [graded $rep $view $id $p]
            if {$g ne ""} { dict set grade $k $g }
        }
        set res [check $f [dict create cell $cell ports $ports dirs $dirs point $p dir [file join $work $key check] \
            pins $expected_pins char $c grade $grade]]
        set bad [lsearch -all -inline -index 1 $res 0]
        if {[llength $bad]} { set ok 0 }
        lappend notes "Liberty [file tail $f]: [expr {[llength $bad] ? "[llength $bad] of [llength $res] checks FAIL" : "all [llength $res] checks pass"}]"
        foreach x $res { lappend notes "  [lindex $x 0]: [expr {[lindex $x 1] ? "pass" : "FAIL"}] -- [lindex $x 2]" }
    }
    dict create pass $ok notes $notes files $files chars $chars
}

# ---- command line ----------------------------------------------------------------

# The grade's own hand-over writes the Liberty files (plan PLAN); --write
# then copies them to the lab's handover/ folder (the reference only).
# Everything else on the line is handover.tcl's (--jobs N, --out DIR).
proc mice::liberty::main {argv} {
    variable grade_plan
    set usage "usage: tclsh lib/mice/liberty.tcl LAB SUBMISSION_DIR \[--plan short|full\] \[--jobs N\] \[--out DIR\] \[--view schematic|extracted\] \[--write\]"
    if {[llength $argv] < 2} { puts stderr $usage; return 1 }
    set argv [lassign $argv labn sub]
    set write 0
    set out ""
    set rest {}
    while {[llength $argv]} {
        set argv [lassign $argv k]
        switch -- $k {
            --plan  { set argv [lassign $argv v]; plan $v; set grade_plan $v }
            --write { set write 1 }
            --out   { set argv [lassign $argv out]; set out [file normalize $out] }
            --jobs  { set argv [lassign $argv v]; lappend rest --jobs $v }
            --view  { set argv [lassign $argv v]; lappend rest --view $v }
            default { puts stderr $usage; return 1 }
        }
    }
    set sub [file normalize $sub]
    set ref [file normalize [file join [mice::lab::dir $labn] reference]]
    if {$write && $sub ne $ref} { puts stderr "--write is for the lab's own reference ($ref)"; return 1 }
    if {$out eq ""} { set out [file join [mice::grade::default_out $labn $sub] liberty_run] }
    # --write: the reference's hand-over, written even where the reference
    # misses rows (marked not signed off); handover.tcl copies the model and
    # the datasheet, the .lib files are copied below.
    set code [mice::handover::main [list $labn $sub --corners short --out $out {*}$rest {*}[expr {$write ? {--write} : {}}]]]
    set libs [glob -nocomplain -directory [file join $out handover] *.lib]
    if {$code == 0 && $write} {
        set dest [file join [mice::lab::dir $labn] handover]
        foreach f $libs {
            file copy -force $f [file join $dest [file tail $f]]
            puts "written: [file join $dest [file tail $f]]"
        }
    }
    return [expr {$code == 0 && ![llength $libs] ? 1 : $code}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require mice
    exit [mice::liberty::main $::argv]
}

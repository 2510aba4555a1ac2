# lab5.tcl -- lab 5's independent deck (tests/independent/): the 16x16
# slice on its own rendering of the lab's bench, its own PWL stimulus and
# its own waveform measurement, to hold the grader's lab 5 rows to.
#
# Shared with the grader only by definition: the circuit (xschem's netlist of
# the submission, or the extracted netlist Magic wrote for the grade), the
# kit, and the documented bench and stimulus:
#   - the bench (labs/lab5_slice/hand-analysis.md, section 1, and the bench
#     elements bias.spice documents): the slice's VDD alone on the supply
#     source, every input driven by a real gate (two lvt inverters on a
#     separate driver supply), each data-line pair loaded by a latch sense
#     amplifier's input pair (nfet lvt W = 1 um gates) and 2 fF of wire;
#   - the stimulus: stimuli.tcl's numbers and sequence lists (period, edge,
#     start, wake gap, corner words, cycles), read in a safe interpreter;
#     the steps and the PWL text are built here from the documented cycle;
#   - the rows: constraints.tcl's quantity text, measured here from wrdata.
# Nothing here reads bias.spice, extract.meas or lib/mice.
#
#   l5::dut_schematic DIR WORK     the submission's slice as SPICE text
#   l5::dut_extracted FILE         the grade's extracted slice as SPICE text
#   l5::deck DUT CORNER TEMP ?STOP?  the deck
#   l5::measure W ?STOP?           the rows from the waves (report units)
#   l5::point DIR DUT CORNER TEMP  deck, run and measure in DIR
#
# Run as a script it simulates one point and writes its figures:
#   tclsh lab5.tcl DIR DUTFILE CORNER TEMP      -> DIR/result.dict

source [file join [file dirname [file normalize [info script]]] indep.tcl]

namespace eval l5 {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable labdir [file join $root labs lab5_slice]
    variable cell slice16x16
    variable vdd 1.2
    # the lab's step ceiling (hand-analysis.md, section 8: 50 ps)
    variable tstep 50e-12
    variable inputs {A0 A1 A2 A3 AB0 AB1 AB2 AB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
                     D0 D1 D2 D3 WE PCHB SLEEP}
    variable outputs {SN0 SN1 SN2 SN3 SNB0 SNB1 SNB2 SNB3}
}

# ---- the circuit ---------------------------------------------------------

# The submission's slice, netlisted by xschem in WORK, as .subckt text in
# the course's device form; the extracted slice as Magic wrote it
# (indep.tcl).
proc l5::dut_schematic {dir work} { variable cell; lindex [indep::dut_schematic $dir $cell $work] 0 }
proc l5::dut_extracted {file} { variable cell; lindex [indep::dut_extracted $file $cell] 0 }

# The ports of CELL's .subckt line in TEXT.
proc l5::ports_of {text cell} {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> p]} { error "no .subckt $cell" }
    regexp -all -inline {\S+} $p
}

# ---- the stimulus --------------------------------------------------------

# stimuli.tcl's numbers and lists, read in a safe interpreter (its
# `stimulus` call is a no-op there; its own step list is not used).
proc l5::spec {} {
    variable labdir
    variable spec_cache
    if {[info exists spec_cache]} { return $spec_cache }
    set i [interp create -safe]
    try {
        $i eval {proc stimulus {args} {}}
        $i eval [indep::slurp [file join $labdir stimuli.tcl]]
        set out {}
        foreach v {period edge start wake_gap words cycles} { dict set out $v [$i eval [list set ::$v]] }
    } finally {
        interp delete $i
    }
    set spec_cache $out
}

# Time of step K: step 0 (asleep) from t = 0, step 1 (wake) at start,
# then one period a step.
proc l5::tstep_at {k} {
    set s [spec]
    expr {$k == 0 ? 0.0 : [dict get $s start] + ($k - 1) * [dict get $s period]}
}

# The stimulus of the documented cycle: {events {{K port value} ...}
# reads {...} nsteps N}.  Each read: cycle, word, row, col, data, s0 (its
# first step) and ks (its sample step, the start of s3).
proc l5::sequence {} {
    set s [spec]
    set ev {}
    # asleep: inputs parked low, mux deselected (SELB high), precharge on
    foreach p {A0 A1 A2 A3 AB0 AB1 AB2 AB3 SEL0 SEL1 SEL2 SEL3 WE D0 D1 D2 D3 PCHB} { lappend ev [list 0 $p 0] }
    foreach p {SELB0 SELB1 SELB2 SELB3 SLEEP} { lappend ev [list 0 $p 1] }
    lappend ev {1 SLEEP 0}
    set k [expr {1 + [dict get $s wake_gap]}]
    set reads {}
    set n 0
    foreach c [dict get $s cycles] {
        incr n
        lassign $c op w data
        set row [dict get $s words $w row]
        set col [dict get $s words $w col]
        set data [expr {"0x$data"}]
        # s0: the row's rails (bit b: A high if set, AB if clear), the select,
        # precharge off, WE for a write with its data
        for {set b 0} {$b < 4} {incr b} {
            set bit [expr {($row >> $b) & 1}]
            lappend ev [list $k A$b $bit] [list $k AB$b [expr {!$bit}]]
        }
        for {set c4 0} {$c4 < 4} {incr c4} {
            lappend ev [list $k SEL$c4 [expr {$c4 == $col}]] [list $k SELB$c4 [expr {$c4 != $col}]]
        }
        lappend ev [list $k PCHB 1] [list $k WE [expr {$op eq "W"}]]
        if {$op eq "W"} {
            for {set b 0} {$b < 4} {incr b} { lappend ev [list $k D$b [expr {($data >> $b) & 1}]] }
        }
        # s2: every rail low (the wordline ends); s3: WE and PCHB low
        foreach p {A0 A1 A2 A3 AB0 AB1 AB2 AB3} { lappend ev [list [expr {$k + 2}] $p 0] }
        lappend ev [list [expr {$k + 3}] WE 0] [list [expr {$k + 3}] PCHB 0]
        if {$op eq "R"} {
            lappend reads [dict create cycle $n word $w row $row col $col data $data s0 $k ks [expr {$k + 3}]]
        }
        incr k 4
    }
    dict create events $ev reads $reads nsteps $k
}

# PWL text for each input: {port {t v t v ...}}; an edge starts at its
# step's time and takes `edge`.
proc l5::pwl {seq vdd} {
    set s [spec]
    set edge [dict get $s edge]
    set cur {}; set pts {}
    foreach e [dict get $seq events] {
        lassign $e k p v
        set t [tstep_at $k]
        if {$k == 0} { dict set cur $p $v; dict set pts $p [list 0 [expr {$v * $vdd}]]; continue }
        if {[dict get $cur $p] == $v} continue
        dict lappend pts $p [format %.6g $t] [expr {[dict get $cur $p] * $vdd}] [format %.6g [expr {$t + $edge}]] [expr {$v * $vdd}]
        dict set cur $p $v
    }
    return $pts
}

# ---- the deck --------------------------------------------------------------

# The bench, in this file's own words: supply, driver supply, drivers and
# sense-amplifier loads.
proc l5::bench_text {vdd} {
    return [string map [list @VDD $vdd] {
* the slice's supply alone on VDD; the drivers on their own supply
Vsupply vdd_s 0 @VDD
Vio drv_vio 0 @VDD
.subckt ind_drv a y g vio
* two lvt inverters: a real gate's edge at every input
xp1 n a vio vio sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1
xn1 n a g g sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
xp2 y n vio vio sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1
xn2 y n g g sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
.ends
.subckt ind_sa p g
* a latch's input gate (nfet lvt W = 1 um) and 2 fF of wire
xi g p g g sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw p g 2f
.ends
}]
}

# One point's deck: DUT is .subckt text holding the slice; STOP (s) ends
# the run early (default: the whole pattern).
proc l5::deck {dut corner temp {stop ""}} {
    variable cell
    variable vdd
    variable inputs
    variable outputs
    variable tstep
    set seq [sequence]
    set tstop [tstep_at [dict get $seq nsteps]]
    if {$stop ne ""} { set tstop $stop }
    set ports [ports_of $dut $cell]
    set d "* lab 5 independent deck: $corner [format %g $temp] C\n"
    append d ".lib $indep::lib $corner\n.temp $temp\n.options klu\n"
    append d [bench_text $vdd]
    append d $dut
    foreach {p pts} [pwl $seq $vdd] {
        append d "vin_$p in_$p 0 PWL([join $pts])\n"
        append d "xdrv_$p in_$p $p 0 drv_vio ind_drv\n"
    }
    foreach p $outputs { append d "xsa_$p $p 0 ind_sa\n" }
    # the instance, port by port from the slice's own .subckt line
    set nodes [lmap p $ports {
        set u [string toupper $p]
        expr {$u eq "VDD" ? "vdd_s" : $u eq "VSS" ? "0" : ($u in $inputs || $u in $outputs) ? $u : [error "unknown port $p"]}
    }]
    append d "xdut [join $nodes] $cell\n"
    set vecs [concat [lmap p [concat $outputs {SLEEP A0 AB0}] {string cat v( [string tolower $p] )}] i(vsupply)]
    append d ".control\nsave [join [lrange $vecs 0 end-1]] vsupply#branch\n"
    append d "tran [format %g $tstep] [format %.6g $tstop]\n"
    append d [indep::wrdata_lines $vecs] "quit\n.endc\n.end\n"
    return $d
}

# ---- the measurement -------------------------------------------------------

# Waves of the differential SN_b - SNB_b (signed) and its magnitude.
proc l5::diffs {w} {
    for {set b 0} {$b < 4} {incr b} {
        set sn [indep::col $w v(sn$b)]; set snb [indep::col $w v(snb$b)]
        dict set w sd$b [lmap x $sn y $snb {expr {$x - $y}}]
        dict set w ad$b [lmap x $sn y $snb {expr {abs($x - $y)}}]
    }
    return $w
}

# The rows (report units) and what each read gave.  STOP: the run's end
# (reads after it are left out).
proc l5::measure {w {stop ""}} {
    variable vdd
    set seq [sequence]
    set s [spec]
    set w [diffs $w]
    set tend [lindex [indep::col $w time] end]
    set out {}
    # i_sleep: the sleeping slice's DC state, before SLEEP moves (the
    # supply source's current is negative while it delivers)
    set t [indep::col $w time]; set i [indep::col $w i(vsupply)]
    set q 0.0; set t0 ""; set i0 ""
    foreach tt $t ii $i {
        if {$tt > [dict get $s start]} break
        if {$t0 ne ""} { set q [expr {$q + ($tt - $t0) * ($ii + $i0) / 2.0}] }
        set t0 $tt; set i0 $ii
    }
    dict set out i_sleep [expr {-$q / $t0 * 1e9}]
    set tsleep [indep::cross $w v(sleep) [expr {$vdd / 2}] fall 0]
    set reads {}
    foreach r [dict get $seq reads] {
        dict with r {}
        set ts [tstep_at $ks]
        if {$ts > $tend} continue
        set t0 [tstep_at $s0]
        set rail [expr {$row & 1 ? "v(a0)" : "v(ab0)"}]
        set ta [indep::cross $w $rail [expr {$vdd / 2}] rise $t0]
        set bits {}
        for {set b 0} {$b < 4} {incr b} {
            set want [expr {($data >> $b) & 1}]
            set v [indep::at $w sd$b $ts]
            # t: |SN - SNB| first at 100 mV; ts: at 100 mV with the written sign
            set tx [indep::cross $w ad$b 0.1 rise $t0]
            set tsg [expr {$want ? [indep::cross $w sd$b 0.1 rise $t0] : [indep::cross $w sd$b -0.1 fall $t0]}]
            lappend bits [dict create margin [expr {$want ? $v : -$v}] t $tx tsign $tsg]
        }
        lappend reads [dict create cycle $cycle ta $ta bits $bits]
    }
    set margins {}; set acc {}
    foreach r $reads {
        foreach bd [dict get $r bits] {
            lappend margins [dict get $bd margin]
            if {[dict get $r cycle] != 2 && [dict get $bd t] ne ""} { lappend acc [expr {[dict get $bd t] - [dict get $r ta]}] }
        }
        if {[dict get $r cycle] == 2} {
            set tw [lmap bd [dict get $r bits] {dict get $bd tsign}]
            if {"" ni $tw} { dict set out t_wake [expr {([tcl::mathfunc::max {*}$tw] - $tsleep) * 1e9}] }
        }
    }
    if {[llength $margins]} {
        dict set out pattern [expr {[tcl::mathfunc::min {*}$margins] * 1e3}]
        dict set out pattern_best [expr {[tcl::mathfunc::max {*}$margins] * 1e3}]
    }
    if {[llength $acc]} {
        dict set out t_access [expr {[tcl::mathfunc::max {*}$acc] * 1e12}]
        dict set out t_access_best [expr {[tcl::mathfunc::min {*}$acc] * 1e12}]
    }
    dict set out reads $reads
    return $out
}

# Run command lines side by side, at most JOBS at once (each is one
# ngspice): JOBLIST {key {cmd ...} ...}.  Returns key -> {code output}.
proc l5::parallel {jobs joblist} {
    variable par
    set par(queue) $joblist
    set par(running) 0
    set par(result) {}
    set par(done) 0
    if {![llength $joblist]} { return {} }
    for {set i 0} {$i < $jobs} {incr i} { par_next }
    while {!$par(done)} { vwait l5::par(done) }
    return $par(result)
}
proc l5::par_next {} {
    variable par
    if {![llength $par(queue)]} return
    set par(queue) [lassign $par(queue) key cmd]
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0
    set par(out,$key) ""
    incr par(running)
    fileevent $ch readable [list l5::par_read $ch $key]
}
proc l5::par_read {ch key} {
    variable par
    append par(out,$key) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code [catch {close $ch} msg]
    dict set par(result) $key [list $code "$par(out,$key)[expr {$code ? "\n$msg" : ""}]"]
    unset par(out,$key)
    incr par(running) -1
    par_next
    if {$par(running) == 0} { set par(done) 1 }
}

# Deck, run and measure one point in DIR.
proc l5::point {dir dut corner temp {stop ""}} {
    set w [indep::run $dir [deck $dut $corner $temp $stop]]
    measure $w $stop
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv dir dutfile corner temp stop
    set t0 [clock milliseconds]
    set r [l5::point $dir [indep::slurp $dutfile] $corner $temp $stop]
    dict set r wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    indep::spit [file join $dir result.dict] $r
}

# stimuli.tcl -- Lab 6 stimulus at the ports: the sense enable SAE (active
# high) in steps of 1 ns, and, through the bench (bias.spice), the
# differential each sense cycle is given.  One description: the grader
# renders it as ngspice sources and as the Icarus testbench of the
# behavioural model.
#
# A sense cycle is lab 5's 2 ns: a reset step and a sense step.
#   reset step (SAE = 0)  the amplifier resets.  At TS + 0.04 P the bench
#                         closes its line switches and sets both lines to
#                         this cycle's levels (50 ps ramp); at TS + 0.8 P
#                         the switches open and the lines float on their
#                         capacitance, as a bitline does once its swing has
#                         developed (hand-analysis.md, section 1)
#   sense step (SAE = 1)  SAE rises at TS; the outputs are read at
#                         TSMP = TS + 0.9 P, just before SAE falls again
# The lines are precharged to VDD and a read lowers one of them, as the
# array does: a differential D > 0 (SN above SNB) is SN = VDD,
# SNB = VDD - D; D < 0 is SN = VDD - |D|, SNB = VDD.  DOUT must rise when
# D > 0, DOUTB when D < 0.
#
# Cycles, in order (hand-analysis.md, sections 1, 4-8):
#   r  D = +100, -100 mV    the array's swing (lab 4's brief figure):
#                           resolve time and a full-swing read
#   m  D = +vmin, -vmin     the amplifier's share of the swing (v_read);
#                           each read follows a decision of the other sign
#   s  the offset search: nsar cycles of successive approximation.  The
#      bench (bias.spice) holds D on an integrator, bench_d, from 0; after
#      search cycle j it moves D by sar_step / 2^(j-1) against the decision
#      (DOUT high: down; DOUTB high: up), in the window TW0..TW1 just
#      before SAE falls.  D converges on the flip point: the input-referred
#      offset, in one transient.
#   c, h  the memory check, about the flip point found (bench_d, frozen):
#      a full-swing decision 100 mV below it (c), then a read vhys above it
#      (h); the same mirrored.  A decision that follows the one before
#      rather than its input shows here (the memory row; the offset is
#      refused).
#
# Step keys for the bench and extraction templates:
#   MEAS    "" on the reads' sense steps, "* " elsewhere (the extraction
#           puts it in front of its lines, so the line is a comment on every
#           other step); MSAR the same for the search's sense steps, MHYS
#           for the memory check's reads
#   KIND    r, m, s, c, h; D, the read's differential (V; a search cycle's
#           update step); OUT, the output that must rise (DOUT for D > 0,
#           else DOUTB)
#   DFIX0, DFIX: the bench's fixed differential before and after the
#           step's input ramp TIN0..TIN1 (0 in the search: bench_d holds it;
#           c and h add theirs to bench_d)
#   HOLD0, HON, HEND: the line switches' control (1 closed, 0 open) at the
#           step's start, from THON (THON1: 5 ps later), and from THOFF
#           (THOFF1) on
#   UPD     the search's update current (A) in TW0..TW1 (TW01, TW11: the
#           ramps' ends), 0 elsewhere
#   TSMP    the outputs' sampling time
#   SNL/SNBL the data lines as logic levels (1 = the line left at VDD),
#           for the behavioural model's bench (search steps: both 1)

# Every name below is the lab's own namespace variable: in a namespace, a
# name the namespace does not hold would resolve to a global of the loading
# script, and overwrite it.
foreach v {period start edge vmin nsar sar_step sar_resets sar_cap vhys cycles steps
           k dfix hold cy kind d new common resets r ts tin0 tw0 tw1 s a b j} { variable $v }

set period 1.0e-9
set start 0.5e-9
set edge 50e-12
# The amplifier's share of the array's swing (V): hand-analysis.md, section 5.
set vmin 0.050
# The offset search: cycles, first step (V), reset steps per cycle.
set nsar 8
set sar_step 0.032
set sar_resets 1
# The integrator's capacitance in bias.spice (F): the update current is
# C x step / window.
set sar_cap 1e-12
# The memory check: a full-swing decision (100 mV from the flip point
# found), then a read vhys from it on the other side.
set vhys 0.004

proc fmt {t} { format %.6g $t }
proc flag {on} { expr {$on ? "" : "* "} }

# cycles: {KIND D} in order.  r, m: reads of D (V, SN - SNB); s: a search
# cycle (D its update step); c, h: the memory check's conditioning decision
# and its read, D from the flip point found (the search's bench_d, frozen).
set cycles [list {r 0.1} {r -0.1} [list m $vmin] [list m [expr {-$vmin}]]]
for {set j 1} {$j <= $nsar} {incr j} { lappend cycles [list s [expr {$sar_step / 2.0 ** ($j - 1)}]] }
lappend cycles {c -0.1} [list h $vhys] {c 0.1} [list h [expr {-$vhys}]]

# sense step K -> {KIND D}: for the offline procedures (constraints.tcl)
variable sense_steps {}

set steps [list [dict create drive {SAE 0}]]
set k 0
set dfix 0.0
# the line switches are closed from t = 0, so the lines start at their level
set hold 1
foreach cy $cycles {
    lassign $cy kind d
    set new [expr {$kind eq "s" ? 0.0 : $d}]
    set common [dict create KIND $kind D [fmt $d] OUT [expr {$d > 0 ? "DOUT" : "DOUTB"}] \
        SNL [expr {$kind eq "s" || $d > 0 ? 1 : 0}] SNBL [expr {$kind eq "s" || $d < 0 ? 1 : 0}]]
    set resets [expr {$kind eq "s" ? $sar_resets : 1}]
    for {set r 1} {$r <= $resets} {incr r} {
        incr k
        set ts [expr {$start + ($k - 1) * $period}]
        set tin0 [expr {$ts + 0.04 * $period}]
        lappend steps [dict merge $common [dict create drive {SAE 0} MEAS "* " MSAR "* " MHYS "* " \
            DFIX0 [fmt $dfix] DFIX [fmt $new] TIN0 [fmt $tin0] TIN1 [fmt [expr {$tin0 + $edge}]] \
            HOLD0 $hold HON 1 HEND [expr {$r < $resets}] \
            THON [fmt $tin0] THOFF [fmt [expr {$ts + 0.8 * $period}]] \
            UPD 0 TW0 [fmt [expr {$ts + 0.9 * $period}]] TW1 [fmt [expr {$ts + 0.96 * $period}]] \
            TSMP [fmt [expr {$ts + 0.9 * $period}]]]]
        set dfix $new
        set hold [expr {$r < $resets}]
    }
    incr k
    set ts [expr {$start + ($k - 1) * $period}]
    set tw0 [expr {$ts + 0.9 * $period}]
    set tw1 [expr {$ts + 0.96 * $period}]
    lappend steps [dict merge $common [dict create drive {SAE 1} \
        MEAS [flag [expr {$kind in {r m}}]] MSAR [flag [expr {$kind eq "s"}]] MHYS [flag [expr {$kind eq "h"}]] \
        DFIX0 [fmt $dfix] DFIX [fmt $dfix] TIN0 [fmt $ts] TIN1 [fmt [expr {$ts + $edge}]] \
        HOLD0 0 HON 0 HEND 0 THON [fmt [expr {$ts + 0.04 * $period}]] THOFF [fmt [expr {$ts + 0.8 * $period}]] \
        UPD [expr {$kind eq "s" ? [fmt [expr {$sar_cap * $d / ($tw1 - $tw0)}]] : 0}] \
        TW0 [fmt $tw0] TW1 [fmt $tw1] TSMP [fmt $tw0]]]
    dict set sense_steps $k [list $kind $d]
}

# The switch and update edges (5 ps after each listed time).
set steps [lmap s $steps {
    foreach {a b} {THON THON1 THOFF THOFF1 TW0 TW01 TW1 TW11} {
        if {[dict exists $s $a]} { dict set s $b [fmt [expr {[dict get $s $a] + 5e-12}]] }
    }
    set s
}]

stimulus [dict create \
    period $period \
    edge $edge \
    start $start \
    ports {SAE} \
    driver bench_drv \
    tstop [fmt [expr {$start + $k * $period}]] \
    steps $steps]

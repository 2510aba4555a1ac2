# stimuli.tcl -- Lab 4 stimulus at the ports: the column selects SEL0..SEL3
# and their complements SELB0..SELB3 (one column selected at a time), in
# steps of 2 ns.  One description: the grader renders it as ngspice sources
# and as the Icarus testbench of the behavioural model.
#
# Each step selects one column, then the bench reads row 0 of all four
# columns (one wordline): the selected column's cell drives the sense
# nodes through the mux, the other three discharge their own bitlines and
# must stay off the sense nodes.  Within a step of period P starting at TS:
#   TS            select changes (ports)
#   TS + 0.30 P   bench precharge of bitlines and sense nodes released
#   TS + 0.35 P   bench wordline starts to rise (100 ps ramp); its 50 %
#                 point TWL is the time origin of the row
#   TWL + 1 ns    TM: the differential at the sense nodes is read
#   TS + 0.90 P   wordline falls; precharge back on at TS + 0.95 P
#
# Step keys for the bench and extraction templates: COL (selected column),
# TWL0/TWL1 (wordline ramp start/end), TWLF0/TWLF1 (fall), TPOFF/TPON
# (precharge off/on), TWL (50 % of the rise), TM (TWL + 1 ns), SIGN (p when
# the selected cell holds Q = 1 so SN stays high and SNB falls, n otherwise).
#
# Step K reads column COL through the bench cell of row COL, on its own
# wordline bench_wlCOL (bias.spice).  That row holds column COL's value
# alone, every other column the opposite, so a read of COL through any
# other column has the wrong sign; and the values read, Q = 0, 1, 0, 1 for
# the sequence 0 1 2 3, change the expected sign on every step, so a mux
# that passes the wrong column, or keeps the last one, loses the
# differential.  Each column is read once (each bench wordline has one
# source).  S100 is the 100 mV threshold with the expected sign.

set period 2.0e-9
set start 0.5e-9
set edge 50e-12
set ramp 100e-12
set sequence {0 1 2 3}
set qdata {0 1 0 1}

proc fmt {t} { format %.6g $t }

set steps {}
# step 0: nothing selected (all SEL low) while the bench precharges.
set drive {}
for {set c 0} {$c < 4} {incr c} { dict set drive SEL$c 0; dict set drive SELB$c 1 }
lappend steps [dict create drive $drive]
set k 0
foreach col $sequence {
    incr k
    set ts [expr {$start + ($k - 1) * $period}]
    set drive {}
    for {set c 0} {$c < 4} {incr c} {
        dict set drive SEL$c [expr {$c == $col}]
        dict set drive SELB$c [expr {$c != $col}]
    }
    set twl0 [expr {$ts + 0.35 * $period}]
    lappend steps [dict create drive $drive COL $col \
        TPOFF [fmt [expr {$ts + 0.30 * $period}]] \
        TPOFF1 [fmt [expr {$ts + 0.30 * $period + $edge}]] \
        TWL0 [fmt $twl0] TWL1 [fmt [expr {$twl0 + $ramp}]] \
        TWL [fmt [expr {$twl0 + $ramp / 2}]] \
        TM [fmt [expr {$twl0 + $ramp / 2 + 1e-9}]] \
        TWLF0 [fmt [expr {$ts + 0.90 * $period}]] \
        TWLF1 [fmt [expr {$ts + 0.90 * $period + $ramp}]] \
        TPON [fmt [expr {$ts + 0.95 * $period}]] \
        TPON1 [fmt [expr {$ts + 0.95 * $period + $edge}]] \
        SIGN [expr {[lindex $qdata $col] ? "p" : "n"}] \
        S100 [expr {[lindex $qdata $col] ? 0.1 : -0.1}]]
}

set ports {}
for {set c 0} {$c < 4} {incr c} { lappend ports SEL$c SELB$c }
stimulus [dict create \
    period $period \
    edge $edge \
    start $start \
    ports $ports \
    driver bench_drv \
    steps $steps]

# stimuli.tcl -- Lab 1 stimulus at the ports: a sequence of addresses.
# One description: the grader renders it as ngspice sources and as the
# Icarus testbench of the behavioural model.
#
# The sequence starts at address 8 and visits every address once, each
# step flipping between 1 and 4 address bits (8->0 flips one, 0->15 all
# four), so every wordline rises once and falls once, and the worst
# address transition is among those measured.

set sequence {8 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8}

set steps {}
set prev ""
foreach a $sequence {
    set drive {}
    for {set b 0} {$b < 4} {incr b} {
        set bit [expr {($a >> $b) & 1}]
        dict set drive A$b $bit
        dict set drive AB$b [expr {1 - $bit}]
    }
    set step [dict create drive $drive NEW $a]
    if {$prev ne ""} {
        # The extraction triggers on the lowest address bit that changes.
        set flip [expr {$a ^ $prev}]
        for {set b 0} {!(($flip >> $b) & 1)} {incr b} {}
        dict set step OLD $prev
        dict set step TRIG A$b
    }
    lappend steps $step
    set prev $a
}

stimulus [dict create \
    period 1.5e-9 \
    edge 50e-12 \
    start 0.5e-9 \
    ports {A0 A1 A2 A3 AB0 AB1 AB2 AB3} \
    driver bench_drv \
    steps $steps]

# stimuli.tcl -- Lab 5 stimulus at the ports: sleep, wake-up, and the
# 16-cycle write-and-read pattern on the corner words.  One description: the
# grader renders it as ngspice sources and as the Icarus testbench of the
# behavioural model.
#
# Time base: steps of 0.5 ns.  Step 0 is the sleep state (SLEEP high, the
# header off), held from t = 0: the transient starts from its DC operating
# point, so the sleep leakage is the true equilibrium of the sleeping slice,
# read before anything moves.  Step 1 (START) wakes the slice (SLEEP falls,
# the precharge is on), and the first access starts WAKE_GAP steps later.
#
# An access cycle is four steps (2 ns):
#   s0  address rails (one of each A/AB pair high: the decoder selects a row),
#       column select SELc/SELBc, PCHB high (precharge off), WE and D0..D3
#       for a write
#   s1  (held)
#   s2  address rails all low: with both rails of a pair low the lab 1 decoder
#       selects no row, so this is the wordline's end
#   s3  WE low, PCHB low: bitlines and data lines precharged; a read is
#       sampled at the start of s3 (SN - SNB, before the precharge acts)
#
# Corner words (4:1 column mux: word (row r, select c) is bit g on column
# 4g + c, g = 0..3): w0 row 0 select 0 (column 0 in it), w1 row 0 select 3
# (column 15), w2 row 15 select 0, w3 row 15 select 3.  Data: 5 A 3 C,
# then the complements, so every bit of every corner word is written and
# read in both polarities and neighbouring words hold different data.
# Writes to other words come between a word's write and its read, so a
# write that lands on the wrong word is caught.  Cycle 1 is the first
# access after wake-up and cycle 2 reads it back: the wake-up row.

variable period 0.5e-9
variable edge 50e-12
variable start 1.0e-9
variable wake_gap 3

variable words {
    w0 {row 0  col 0}
    w1 {row 0  col 3}
    w2 {row 15 col 0}
    w3 {row 15 col 3}
}
# The 16 cycles: {op word data}; data is the 4-bit word D3..D0 in hex.
variable cycles {
    {W w0 5} {R w0 5} {W w1 A} {W w2 3} {W w3 C} {R w1 A} {R w2 3} {R w3 C}
    {W w0 A} {W w1 5} {W w2 C} {W w3 3} {R w0 A} {R w1 5} {R w2 C} {R w3 3}
}

# Reads, filled in below: sample step K -> {cycle N op R word W row r col c
# data d s0 K0}; the offline procedures use it to name a miss.
variable reads {}

proc addr_drive {row on} {
    set d {}
    for {set b 0} {$b < 4} {incr b} {
        set bit [expr {($row >> $b) & 1}]
        dict set d A$b [expr {$on && $bit}]
        dict set d AB$b [expr {$on && !$bit}]
    }
    return $d
}

proc sel_drive {col} {
    set d {}
    for {set c 0} {$c < 4} {incr c} {
        dict set d SEL$c [expr {$c == $col}]
        dict set d SELB$c [expr {$c != $col}]
    }
    return $d
}

# Every step carries the keys the extraction template uses:
#   MK   "rd" on a read's sample step, "nx" elsewhere (measures ignored)
#   TK   "tv" on a read's first step (the read's crossing times), "nt" elsewhere
#   TRIG the address rail that rises at this step (A0 for row 15, AB0 for row 0)
proc step {drive {mk nx} {tk nt} {trig AB0}} {
    dict create drive $drive MK $mk TK $tk TRIG $trig
}

# Built in a procedure so no loop variable lands outside the lab's namespace.
proc build_steps {} {
    variable words
    variable cycles
    variable reads
    variable wake_gap
    set steps {}
    # step 0: asleep.  Inputs low (a sleeping slice's inputs are parked), the
    # mux deselected (SELB high), precharge requested (PCHB low).
    set d [dict merge [addr_drive 0 0] [sel_drive -1] {SLEEP 1 PCHB 0 WE 0 D0 0 D1 0 D2 0 D3 0}]
    lappend steps [step $d]
    # step 1: wake.
    lappend steps [step {SLEEP 0}]
    for {set i 1} {$i < $wake_gap} {incr i} { lappend steps [step {}] }
    set n 0
    foreach cyc $cycles {
        incr n
        lassign $cyc op w data
        set row [dict get $words $w row]
        set col [dict get $words $w col]
        set data [expr 0x$data]
        set d [dict merge [addr_drive $row 1] [sel_drive $col] [list PCHB 1 WE [expr {$op eq "W"}]]]
        if {$op eq "W"} {
            for {set b 0} {$b < 4} {incr b} { dict set d D$b [expr {($data >> $b) & 1}] }
        }
        set trig [expr {$row & 1 ? "A0" : "AB0"}]
        set k0 [llength $steps]
        lappend steps [step $d nx [expr {$op eq "R" ? "tv" : "nt"}] $trig]
        lappend steps [step {} nx nt $trig]
        lappend steps [step [addr_drive $row 0] nx nt $trig]
        set ks [llength $steps]
        lappend steps [step {WE 0 PCHB 0} [expr {$op eq "R" ? "rd" : "nx"}] nt $trig]
        if {$op eq "R"} {
            dict set reads $ks [dict create cycle $n word $w row $row col $col data $data s0 $k0]
        }
    }
    return $steps
}
variable steps [build_steps]

variable ports {A0 A1 A2 A3 AB0 AB1 AB2 AB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
           D0 D1 D2 D3 WE PCHB SLEEP}
stimulus [dict create \
    period $period \
    edge $edge \
    start $start \
    ports $ports \
    driver bench_drv \
    steps $steps]

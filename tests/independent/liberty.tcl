# liberty.tcl -- independent simulations of lab 5's Liberty entries
# (tests/independent/): the slice's schematic on decks of this file's own,
# driven by ideal ramps at its pins as the files' header comments and
# labs/lab5_slice/hand-analysis.md (section 11) describe the
# characterisation, measured here from wrdata, and a Liberty reader of its
# own (not lib/mice/liberty.tcl's parser).
#
#   lib5::read FILE                 the file as nested groups
#   lib5::point_of LIB              {corner temp} from the library's name
#   lib5::read_deck LIB DUT         one access read per polarity at the first
#                                   slew, group g on the g-th load; pin
#                                   capacitance of AB0 and D0; awake leakage
#   lib5::read_measure W LIB        -> dict of figures (s, F, W)
#   lib5::write_deck LIB DUT ROUNDS trials of each write constraint at the
#                                   file's figure + each round's offset, D's
#                                   edge per entry
#   lib5::write_measure W LIB ROUNDS -> each trial: wrote or not, D's edge
#
# Run as a script: tclsh liberty.tcl read|write DIR DUTFILE LIBFILE ?ROUNDS?
# writes DIR/result.dict.

source [file join [file dirname [file normalize [info script]]] lab5.tcl]

namespace eval lib5 {
    variable vdd 1.2
    variable tstep 50e-12
    # the characterisation's ideal ramps (a 30 ps 20-80 % transition)
    variable ramp 50e-12
}

# ---- a small Liberty reader --------------------------------------------------

proc lib5::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text
}

# Nodes: {attr NAME VALUE} | {group NAME ARGS BODY} | {call NAME ARGS}.
proc lib5::parse {toks iVar} {
    upvar $iVar i
    set out {}
    while {$i < [llength $toks]} {
        set t [lindex $toks $i]
        if {$t eq "\}"} { incr i; return $out }
        set name $t
        incr i
        set t [lindex $toks $i]
        if {$t eq ":"} {
            incr i
            set v {}
            while {[lindex $toks $i] ni {; \}}} { lappend v [lindex $toks $i]; incr i }
            if {[lindex $toks $i] eq ";"} { incr i }
            lappend out [list attr $name [string trim [join $v] \"]]
        } elseif {$t eq "("} {
            incr i
            set args {}
            while {[lindex $toks $i] ne ")"} {
                set a [lindex $toks $i]
                if {$a ne ","} { lappend args [string trim $a \"] }
                incr i
                if {$i >= [llength $toks]} { error "unclosed ( after $name" }
            }
            incr i
            if {[lindex $toks $i] eq "\{"} {
                incr i
                lappend out [list group $name $args [parse $toks i]]
            } else {
                if {[lindex $toks $i] eq ";"} { incr i }
                lappend out [list call $name $args]
            }
        } else {
            error "Liberty syntax near '$name $t'"
        }
    }
    return $out
}

proc lib5::read {file} {
    set toks [tokens [indep::slurp $file]]
    set i 0
    set top [parse $toks i]
    set lib [lsearch -inline -index 1 $top library]
    if {$lib eq ""} { error "$file: no library group" }
    return $lib
}

# Children of group G of TYPE (and first argument NAME if given).
proc lib5::groups {g type {name *}} {
    lmap n [lindex $g 3] {
        expr {[lindex $n 0] eq "group" && [lindex $n 1] eq $type && [string match $name [lindex $n 2 0]] ? $n : [continue]}
    }
}
proc lib5::group {g type {name *}} {
    set l [groups $g $type $name]
    if {[llength $l] != 1} { error "[llength $l] groups $type ($name) in [lindex $g 1] ([lindex $g 2])" }
    lindex $l 0
}
proc lib5::attr {g name} {
    foreach n [lindex $g 3] { if {[lindex $n 0] eq "attr" && [lindex $n 1] eq $name} { return [lindex $n 2] } }
    return ""
}
proc lib5::call {g name} {
    foreach n [lindex $g 3] { if {[lindex $n 0] eq "call" && [lindex $n 1] eq $name} { return [lindex $n 2] } }
    return ""
}
# A table's values as a list of rows (numbers).
proc lib5::values {g} {
    lmap row [call $g values] { regexp -all -inline {[-+0-9.eE]+} $row }
}
proc lib5::numbers {s} { regexp -all -inline {[-+0-9.eE]+} $s }

# Units, to SI: time, capacitance, power.
proc lib5::units {lib} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1}
    regexp {^1?\s*([fpnum]?)s$} [attr $lib time_unit] -> tp
    set c [call $lib capacitive_load_unit]
    set cu [dict get $scale [string index [lindex $c 1] 0]]
    regexp {^1?\s*([fpnum]?)W$} [attr $lib leakage_power_unit] -> pp
    dict create time [expr {[dict get $scale $tp]}] cap [expr {[lindex $c 0] * $cu}] power [dict get $scale $pp]
}

# The library's point, from its name (CELL_CORNER_TC_1p2V).
proc lib5::point_of {lib} {
    if {![regexp {_(tt|ss|ff)_(-?\d+)C_} [lindex $lib 2 0] -> c t]} { error "library [lindex $lib 2 0] names no point" }
    list $c $t
}

# The template's indices of a table.
proc lib5::indices {lib tmpl} {
    set t [group $lib lu_table_template $tmpl]
    set out {}
    foreach k {index_1 index_2} {
        set v [call $t $k]
        if {$v ne ""} { dict set out $k [numbers [join $v]] }
    }
    return $out
}

# The timing group of PIN related to a pin list matching REL with TYPE.
proc lib5::timing {lib pin rel type} {
    set cell [lindex [groups $lib cell] 0]
    set p [group $cell pin $pin]
    set out {}
    foreach t [groups $p timing] {
        if {[string match $rel [attr $t related_pin]] && [attr $t timing_type] eq $type} { lappend out $t }
    }
    if {[llength $out] != 1} { error "$pin: [llength $out] timing groups related to $rel of type $type" }
    lindex $out 0
}
proc lib5::pin {lib name} { group [lindex [groups $lib cell] 0] pin $name }

# ---- decks -----------------------------------------------------------------

# A timeline of ideal ramps at the pins: port -> {t v ...} (volts).
proc lib5::tl_new {init} {
    variable vdd
    set tl {}
    dict for {p v} $init { dict set tl $p [list 0 [expr {$v * $vdd}]] }
    return $tl
}
# PORT moves to V with its 50 % point at T50 over RAMP (0-100 %).
proc lib5::tl_move {tlVar port t50 v {ramp ""}} {
    variable vdd
    upvar $tlVar tl
    if {$ramp eq ""} { set ramp $lib5::ramp }
    set pts [dict get $tl $port]
    set old [lindex $pts end]
    set new [expr {$v * $vdd}]
    if {$old == $new} return
    set t0 [expr {$t50 - $ramp / 2.0}]
    if {$t0 <= [lindex $pts end-1]} { error "$port moves at [format %.4g $t50] before its last edge ended" }
    dict lappend tl $port [format %.6g $t0] $old [format %.6g [expr {$t0 + $ramp}]] $new
}
proc lib5::tl_drive {tlVar t50 drive {ramp ""}} {
    upvar $tlVar tl
    dict for {p v} $drive { tl_move tl $p $t50 $v $ramp }
}

# Address of row ROW (on/off), select COL.
proc lib5::addr {row on} {
    set d {}
    for {set b 0} {$b < 4} {incr b} {
        set bit [expr {($row >> $b) & 1}]
        dict set d A$b [expr {$on && $bit}]
        dict set d AB$b [expr {$on && !$bit}]
    }
    return $d
}
proc lib5::sel {col} {
    set d {}
    for {set c 0} {$c < 4} {incr c} {
        dict set d SEL$c [expr {$c == $col}]
        dict set d SELB$c [expr {$c != $col}]
    }
    return $d
}
proc lib5::data {v} {
    set d {}
    for {set b 0} {$b < 4} {incr b} { dict set d D$b [expr {($v >> $b) & 1}] }
    return $d
}
proc lib5::asleep {} {
    dict merge [addr 0 0] [sel -1] [data 0] {WE 0 PCHB 0 SLEEP 1}
}

# A write in the lab's cycle at T (address, select, WE, PCHB and D together;
# rails fall 1 ns later, WE and PCHB 0.5 ns after that).
proc lib5::write_cycle {tlVar t row col value} {
    upvar $tlVar tl
    tl_drive tl $t [dict merge [addr $row 1] [sel $col] [data $value] {WE 1 PCHB 1}]
    tl_drive tl [expr {$t + 1e-9}] [addr $row 0]
    tl_drive tl [expr {$t + 1.5e-9}] {WE 0 PCHB 0}
}

# The deck: the slice (DUT text) at its pins, LOADS {pin C} on the data
# lines, the timeline TL, run to TSTOP; VECS saved.
proc lib5::deck {dut corner temp loads tl tstop vecs} {
    variable vdd
    variable tstep
    set cell $l5::cell
    set ports [l5::ports_of $dut $cell]
    set d "* lab 5 Liberty entry, independent deck: $corner [format %g $temp] C\n"
    append d ".lib $indep::lib $corner\n.temp $temp\n.options klu\n"
    append d "vsupply vdd_s 0 $vdd\n"
    append d $dut
    dict for {p pts} $tl { append d "vpin_$p $p 0 PWL([join $pts])\n" }
    dict for {p c} $loads { append d "cload_$p $p 0 [format %g $c]\n" }
    set nodes [lmap p $ports {
        set u [string toupper $p]
        expr {$u eq "VDD" ? "vdd_s" : $u eq "VSS" ? "0" : $u}
    }]
    append d "xdut [join $nodes] $cell\n"
    set save [lmap v $vecs {expr {[regexp {^i\((.*)\)$} $v -> s] ? "$s#branch" : $v}}]
    append d ".control\nsave [join $save]\n"
    append d "tran [format %g $tstep] [format %.6g $tstop]\n"
    append d [indep::wrdata_lines $vecs] "quit\n.endc\n.end\n"
    return $d
}

# ---- the read deck: access, transitions, precharge, capacitance, leakage ----

# Times of the read deck (s), built from the file's first slew.
proc lib5::access_template {lib} {
    set t [timing $lib SN0 "A0 A1 A2 A3 AB0 AB1 AB2 AB3" combinational]
    indices $lib [lindex [group $t cell_fall] 2 0]
}

proc lib5::read_plan {lib} {
    set ix [access_template $lib]
    set slew [expr {[lindex [dict get $ix index_1] 0] * [dict get [units $lib] time]}]
    set loads [lmap c [dict get $ix index_2] {expr {$c * [dict get [units $lib] cap]}}]
    # two writes (row 0: select 0 data 5, select 3 data A), 1.5 ns of
    # precharge, then each word read with its wordline held 3.5 ns, the
    # precharge 0.5 ns after the rails fall, 1.5 ns of it; then idle until
    # the supply current has settled (awake: the last 2 ns of 7)
    dict create slew $slew ramp [expr {$slew / 0.6}] loads $loads \
        wake 0.2e-9 w1 2.0e-9 w2 4.0e-9 \
        reads {{7.0e-9 0 5} {12.5e-9 3 10}} hold 3.5e-9 pch_after 0.5e-9 idle 7e-9 \
        idle_end [expr {12.5e-9 + 4e-9 + 7e-9}]
}

proc lib5::read_deck {lib dut} {
    set p [read_plan $lib]
    lassign [point_of $lib] corner temp
    set tl [tl_new [asleep]]
    tl_drive tl [dict get $p wake] {SLEEP 0}
    write_cycle tl [dict get $p w1] 0 0 5
    write_cycle tl [dict get $p w2] 0 3 10
    foreach r [dict get $p reads] {
        lassign $r t col v
        # the rails, the select and PCHB together with the table's slew
        tl_drive tl $t [dict merge [addr 0 1] [sel $col] {PCHB 1}] [dict get $p ramp]
        tl_drive tl [expr {$t + [dict get $p hold]}] [addr 0 0] [dict get $p ramp]
        tl_drive tl [expr {$t + [dict get $p hold] + [dict get $p pch_after]}] {PCHB 0}
    }
    set loads {}
    foreach g {0 1 2 3} c [dict get $p loads] { dict set loads SN$g $c; dict set loads SNB$g $c }
    set vecs {}
    foreach g {0 1 2 3} { lappend vecs v(sn$g) v(snb$g) }
    lappend vecs v(ab0) v(pchb) v(d0) i(vsupply) i(vpin_ab0) i(vpin_d0)
    deck $dut $corner $temp $loads $tl [dict get $p idle_end] $vecs
}

# Charge a source gave between T0 and T1 (trapezoids over the saved points;
# the transient's own trapezoidal rule makes this the charge it moved).
proc lib5::charge {w sig t0 t1} {
    set t [indep::col $w time]; set y [indep::col $w $sig]
    set q 0.0
    set ta $t0; set ya [indep::at $w $sig $t0]
    foreach tt $t yy $y {
        if {$tt <= $t0} continue
        if {$tt >= $t1} break
        set q [expr {$q + ($tt - $ta) * ($yy + $ya) / 2.0}]
        set ta $tt; set ya $yy
    }
    set yb [indep::at $w $sig $t1]
    expr {$q + ($t1 - $ta) * ($yb + $ya) / 2.0}
}

# Figures of the read deck, SI units.  Access per data line at its group's
# load: from the rail's 50 % rise to |SN - SNB| = 100 mV, the line that
# fell named by which one is lower there; its 80 -> 20 %; after PCHB's 50 %
# fall, that line back at VDD - 100 mV and its 20 -> 80 %.
proc lib5::read_measure {w lib} {
    variable vdd
    set p [read_plan $lib]
    set out {}
    foreach r [dict get $p reads] {
        lassign $r t col v
        set ta [indep::cross $w v(ab0) [expr {$vdd / 2}] rise [expr {$t - 1e-9}]]
        set tpch [indep::cross $w v(pchb) [expr {$vdd / 2}] fall [expr {$t + [dict get $p hold]}]]
        foreach g {0 1 2 3} {
            set sn [indep::col $w v(sn$g)]; set snb [indep::col $w v(snb$g)]
            dict set w ad$g [lmap x $sn y $snb {expr {abs($x - $y)}}]
            set tx [indep::cross $w ad$g 0.1 rise $ta]
            # the line that falls: the lower one at the 100 mV point
            set low [expr {[indep::at $w v(sn$g) $tx] < [indep::at $w v(snb$g) $tx] ? "sn" : "snb"}]
            set hi [expr {$low eq "sn" ? "snb" : "sn"}]
            set pin [string toupper $low]$g
            set t80 [indep::cross $w v($low$g) [expr {0.8 * $vdd}] fall $ta]
            set t20 [indep::cross $w v($low$g) [expr {0.2 * $vdd}] fall $ta]
            set u80 [indep::cross $w v($low$g) [expr {0.8 * $vdd}] rise $tpch]
            set u20 [indep::cross $w v($low$g) [expr {0.2 * $vdd}] rise $tpch]
            set back [indep::cross $w v($low$g) [expr {$vdd - 0.1}] rise $tpch]
            dict set out $pin [dict create read "row 0 select $col data [format %X $v]" load [lindex [dict get $p loads] $g] \
                access [expr {$tx - $ta}] fall_transition [expr {$t20 - $t80}] \
                precharge [expr {$back - $tpch}] rise_transition [expr {$u80 - $u20}] \
                rail_rose [expr {[indep::at $w v(ab0) [expr {$ta + 0.2e-9}]] > $vdd / 2}] \
                line_fell [expr {[indep::at $w v($low$g) [expr {$tx + 0.2e-9}]] < [indep::at $w v($low$g) $ta]}] \
                pchb_fell [expr {[indep::at $w v(pchb) [expr {$tpch + 0.2e-9}]] < $vdd / 2}] \
                line_rose [expr {[indep::at $w v($low$g) [expr {$back}]] > [indep::at $w v($low$g) $tpch]}] \
                partner_high [expr {[indep::at $w v($hi$g) $tx] > $vdd - 0.1}]]
        }
    }
    # pin capacitance: the charge each pin's source gave over its edge and
    # 200 ps after, / VDD; AB0 on the first read's rise and fall, D0 on the
    # first write's rise (data 5) and the second's fall (data A)
    set r0 [lindex [dict get $p reads] 0 0]
    set rr [dict get $p ramp]
    set edges [list AB0 rise $r0 $rr AB0 fall [expr {$r0 + [dict get $p hold]}] $rr \
                   D0 rise [dict get $p w1] $lib5::ramp D0 fall [dict get $p w2] $lib5::ramp]
    foreach {pin dir t50 ramp} $edges {
        set q [charge $w i(vpin_[string tolower $pin]) [expr {$t50 - $ramp / 2}] [expr {$t50 + $ramp / 2 + 200e-12}]]
        # a source's current is negative while it delivers charge
        dict set out cap $pin $dir [expr {($dir eq "rise" ? -$q : $q) / $vdd}]
    }
    # awake and idle (address and WE low, PCHB low): the supply's mean
    # over the run's last 2 ns, and over the 2 ns before (settled: equal)
    set tend [dict get $p idle_end]
    dict set out awake_power [expr {-[charge $w i(vsupply) [expr {$tend - 2e-9}] $tend] / 2e-9 * $vdd}]
    dict set out awake_power_before [expr {-[charge $w i(vsupply) [expr {$tend - 4e-9}] [expr {$tend - 2e-9}]] / 2e-9 * $vdd}]
    return $out
}

# ---- the write deck: each constraint tried on its own D edge -------------------

# The file's constraints: setup,rise setup,fall hold,rise hold,fall (D0's
# to WE) and we (WE's setup to the rails' fall), in seconds.
proc lib5::constraints {lib} {
    set tu [dict get [units $lib] time]
    set out {}
    foreach {k type} {setup non_seq_setup_rising hold non_seq_hold_rising} {
        set t [timing $lib D0 WE $type]
        foreach e {rise fall} {
            set g [group $t ${e}_constraint]
            dict set out $k,$e [expr {[lindex [values $g] 0 0] * $tu}]
        }
    }
    set t [timing $lib WE "A0 A1 A2 A3 AB0 AB1 AB2 AB3" non_seq_setup_falling]
    dict set out we [expr {[lindex [values [group $t rise_constraint]] 0 0] * $tu}]
    return $out
}

# What each bit tries: the constraint, the D edge that is constrained and
# the value written.  Setup: D arrives at the written value by its edge;
# hold: D leaves the written value by its edge.
proc lib5::bit_trials {} {
    return {
        0 {check setup edge rise write 1}
        1 {check setup edge fall write 0}
        2 {check hold edge fall write 1}
        3 {check hold edge rise write 0}
    }
}

# Rounds {{KIND OFFSET} ...}: KIND d (the four D trials, one a bit) or we;
# each trial at the file's figure + OFFSET (positive: more margin than the
# figure, so it should write).  Each round: a reset write of the other
# value in the lab's cycle, the trial, a read-back.
proc lib5::write_plan {lib rounds} {
    set c [constraints $lib]
    set out {}
    set t 2.0e-9
    foreach r $rounds {
        lassign $r kind off
        lappend out [dict create kind $kind offset $off t $t]
        set t [expr {$t + 6e-9}]
    }
    dict create c $c rounds $out tstop $t row 0 col 0
}

proc lib5::write_deck {lib dut rounds} {
    set p [write_plan $lib $rounds]
    set c [dict get $p c]
    set row [dict get $p row]; set col [dict get $p col]
    lassign [point_of $lib] corner temp
    set tl [tl_new [asleep]]
    tl_drive tl 0.2e-9 {SLEEP 0}
    set target 0; set reset 0
    foreach b {0 1 2 3} { if {[dict get [bit_trials] $b write]} { set target [expr {$target | (1 << $b)}] } }
    set reset [expr {$target ^ 0xF}]
    foreach r [dict get $p rounds] {
        set t [dict get $r t]
        set m [dict get $r offset]
        write_cycle tl $t $row $col $reset
        set tw [expr {$t + 2e-9}]
        if {[dict get $r kind] eq "d"} {
            # WE with the address; each bit's D edge at the file's figure
            tl_drive tl $tw [dict merge [addr $row 1] [sel $col] {WE 1 PCHB 1}]
            dict for {b tr} [bit_trials] {
                set fig [dict get $c [dict get $tr check],[dict get $tr edge]]
                set want [dict get $tr write]
                if {[dict get $tr check] eq "setup"} {
                    # D reaches the written value FIG + m before WE's 50 %
                    tl_move tl D$b [expr {$tw - ($fig + $m)}] $want
                } else {
                    # D at the written value 0.3 ns before WE (its setup met
                    # by far: the reset's WE has fallen), leaving it FIG + m
                    # after WE
                    tl_move tl D$b [expr {$tw - 0.3e-9}] $want
                    tl_move tl D$b [expr {$tw + $fig + $m}] [expr {!$want}]
                }
            }
            tl_drive tl [expr {$tw + 1e-9}] [addr $row 0]
            tl_drive tl [expr {$tw + 1.5e-9}] {WE 0 PCHB 0}
        } else {
            # D with the address; WE rises FIG + m before the rails' 50 % fall
            tl_drive tl $tw [dict merge [addr $row 1] [sel $col] [data $target] {PCHB 1}]
            tl_drive tl [expr {$tw + 1e-9 - ([dict get $c we] + $m)}] {WE 1}
            tl_drive tl [expr {$tw + 1e-9}] [addr $row 0]
            tl_drive tl [expr {$tw + 1.5e-9}] {WE 0 PCHB 0}
        }
        # read-back in the lab's read cycle, sampled at the start of s3
        set tr [expr {$t + 4e-9}]
        tl_drive tl $tr [dict merge [addr $row 1] [sel $col] {PCHB 1}]
        tl_drive tl [expr {$tr + 1e-9}] [addr $row 0]
        tl_drive tl [expr {$tr + 1.5e-9}] {PCHB 0}
    }
    set lu [dict get [units $lib] cap]
    set cmax [expr {[lindex [dict get [access_template $lib] index_2] end] * $lu}]
    set loads {}
    foreach g {0 1 2 3} { dict set loads SN$g $cmax; dict set loads SNB$g $cmax }
    set vecs {}
    foreach g {0 1 2 3} { lappend vecs v(sn$g) v(snb$g) }
    lappend vecs v(d0) v(d1) v(d2) v(d3) v(we) v(ab0)
    deck $dut $corner $temp $loads $tl [dict get $p tstop] $vecs
}

# Each trial's outcome: a dict of kind offset bit check edge want, wrote
# (the read-back had >= 100 mV of the written sign), diff, and d_edge /
# d_offset: the direction and time (from WE's 50 %) of the trial cycle's
# last D edge, read off the waves, not the plan, so a trial that tried a
# constraint on the wrong edge shows.
proc lib5::write_measure {w lib rounds} {
    variable vdd
    set p [write_plan $lib $rounds]
    set target 0
    foreach b {0 1 2 3} { if {[dict get [bit_trials] $b write]} { set target [expr {$target | (1 << $b)}] } }
    set out {}
    foreach r [dict get $p rounds] {
        set t [dict get $r t]
        set ts [expr {$t + 4e-9 + 1.5e-9}]
        set twe [indep::cross $w v(we) [expr {$vdd / 2}] rise [expr {$t + 1.9e-9}]]
        foreach b {0 1 2 3} {
            set want [expr {($target >> $b) & 1}]
            set diff [expr {[indep::at $w v(sn$b) $ts] - [indep::at $w v(snb$b) $ts]}]
            set wrote [expr {($want ? $diff : -$diff) >= 0.1}]
            set tr [dict get [bit_trials] $b]
            # the last D edge of the trial cycle: the constrained one
            set de ""; set doff ""
            set tt [expr {$t + 1.9e-9}]
            while {1} {
                set x [indep::cross $w v(d$b) [expr {$vdd / 2}] either $tt]
                if {$x eq "" || $x > $t + 3.5e-9} break
                set de [expr {[indep::at $w v(d$b) [expr {$x + 30e-12}]] > $vdd / 2 ? "rise" : "fall"}]
                set doff [expr {$x - $twe}]
                set tt [expr {$x + 1e-12}]
            }
            lappend out [dict create kind [dict get $r kind] offset [dict get $r offset] bit $b check [dict get $tr check] \
                edge [dict get $tr edge] want $want wrote $wrote diff $diff d_edge $de d_offset $doff]
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv what dir dutfile libfile rounds
    set lib [lib5::read $libfile]
    set dut [indep::slurp $dutfile]
    set t0 [clock milliseconds]
    if {$what eq "read"} {
        set w [indep::run $dir [lib5::read_deck $lib $dut]]
        set r [lib5::read_measure $w $lib]
    } else {
        set w [indep::run $dir [lib5::write_deck $lib $dut $rounds]]
        set r [dict create trials [lib5::write_measure $w $lib $rounds] c [lib5::constraints $lib]]
    }
    dict set r wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    indep::spit [file join $dir result.dict] $r
}

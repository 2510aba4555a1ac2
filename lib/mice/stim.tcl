# stim.tcl -- one port-level stimulus description, two renderings:
# ngspice sources (here) and an Icarus Verilog testbench (verilog.tcl).
#
# A stimulus (stimuli.tcl) is a dict:
#   period  time between steps (s)      edge   source 0-100 % edge (s)
#   start   time of the first step (s)  ports  the driven ports
#   steps   list of dicts: drive {PORT 0|1 ...} plus any keys the
#           extraction template uses (step 0 is the state at t = 0)
#   driver  optional bench subcircuit (in bias.spice) between each source
#           and its port, so a port sees a real gate's edge, not an ideal one
#   tstop   optional end of simulation (default: one period after the last step)
# A step may carry "periods N" (a whole number >= 1, default 1): it lasts N
# periods, so a long quiet interval (lab 8's retention hold) is one step.

namespace eval mice::stim {}

# Time at which step K's source edge starts (K >= 1).
proc mice::stim::step_time {stim k} {
    expr {[dict get $stim start] + [periods_before $stim $k] * [dict get $stim period]}
}

# Periods from step 1's start to step K's: K - 1 unless steps carry "periods".
# A time for a deck or a testbench: ten significant digits, so a 0.5 ns
# step keeps its place in a stimulus hundreds of microseconds long (lab 8).
# Times of a few digits print as before.
proc mice::stim::tfmt {t} { format %.10g $t }

proc mice::stim::periods_before {stim k} {
    set n [expr {$k - 1}]
    set steps [dict get $stim steps]
    for {set i 1} {$i < $k && $i < [llength $steps]} {incr i} {
        set s [lindex $steps $i]
        if {[dict exists $s periods]} { incr n [expr {[step_periods $s] - 1}] }
    }
    return $n
}

proc mice::stim::step_periods {s} {
    if {![dict exists $s periods]} { return 1 }
    set p [dict get $s periods]
    if {![string is integer -strict $p] || $p < 1} { error "stimulus: a step's periods must be a whole number >= 1 (got '$p')" }
    return $p
}

proc mice::stim::tstop {stim} {
    if {[dict exists $stim tstop]} { return [dict get $stim tstop] }
    # The last step's window plus a little, so measures AT its end exist.
    set n [llength [dict get $stim steps]]
    expr {[step_time $stim $n] + 0.05 * [dict get $stim period]}
}

# Logic value of PORT at step K (carried over from earlier steps).
proc mice::stim::port_value {stim port k} {
    set v 0
    set steps [dict get $stim steps]
    for {set i 0} {$i <= $k} {incr i} {
        set d [dict get [lindex $steps $i] drive]
        if {[dict exists $d $port]} { set v [dict get $d $port] }
    }
    return $v
}

# Per-port list of {time logic} changes, first entry at t = 0.
proc mice::stim::waves {stim} {
    set steps [dict get $stim steps]
    set out {}
    foreach p [dict get $stim ports] {
        set prev [port_value $stim $p 0]
        set w [list [list 0 $prev]]
        for {set k 1} {$k < [llength $steps]} {incr k} {
            set v [port_value $stim $p $k]
            if {$v != $prev} { lappend w [list [step_time $stim $k] $v]; set prev $v }
        }
        dict set out $p $w
    }
    return $out
}

# SPICE sources for one supply voltage.
proc mice::stim::spice {stim vdd} {
    set edge [dict get $stim edge]
    set drv [expr {[dict exists $stim driver] ? [dict get $stim driver] : ""}]
    set out "* stimuli (generated from stimuli.tcl)\n"
    dict for {p w} [waves $stim] {
        set node [expr {$drv eq "" ? $p : "stim_$p"}]
        set pts {}
        set prev [lindex $w 0 1]
        lappend pts 0 [expr {$prev * $vdd}]
        foreach change [lrange $w 1 end] {
            lassign $change t v
            lappend pts [tfmt $t] [expr {$prev * $vdd}] [tfmt [expr {$t + $edge}]] [expr {$v * $vdd}]
            set prev $v
        }
        append out "Vstim_$p $node 0 PWL([join $pts { }])\n"
        if {$drv ne ""} { append out "Xstim_$p stim_$p $p VDD VSS $drv\n" }
    }
    return $out
}

# Values the extraction template may use, for one supply voltage.
proc mice::stim::globals {stim vdd} {
    dict create VDD $vdd VHALF [expr {$vdd / 2.0}] V10 [expr {0.1 * $vdd}] \
        V90 [expr {0.9 * $vdd}] TSTOP [tstop $stim] PERIOD [dict get $stim period] \
        START [dict get $stim start] EDGE [dict get $stim edge]
}

# Expand a template.  @{NAME} takes its value from VARS.  Two loops, which
# nest:
#   *@foreach step ... *@end   once per step K >= 1, with the step's own keys
#                              plus K, TS (the step's source edge starts),
#                              T (its 50 % point) and TE (the next step)
#   *@for I A B ... *@end      once per integer I from A to B
proc mice::stim::expand {text stim vars} {
    set lines [split $text \n]
    set i 0
    return [join [expand_block $lines i $stim $vars 0] \n]
}

proc mice::stim::expand_block {lines iVar stim vars depth} {
    upvar 1 $iVar i
    set out {}
    while {$i < [llength $lines]} {
        set line [lindex $lines $i]
        incr i
        if {[regexp {^\*@end\s*$} $line]} {
            if {$depth == 0} { error "template line $i: *@end without a loop" }
            return $out
        }
        if {[regexp {^\*@foreach\s+step\s*$} $line]} {
            set body [loop_body $lines i]
            set steps [dict get $stim steps]
            for {set k 1} {$k < [llength $steps]} {incr k} {
                set sv [dict merge $vars [dict remove [lindex $steps $k] drive]]
                dict set sv K $k
                dict set sv TS [tfmt [step_time $stim $k]]
                dict set sv T [tfmt [expr {[step_time $stim $k] + [dict get $stim edge] / 2.0}]]
                dict set sv TE [tfmt [expr {[step_time $stim $k] + [step_periods [lindex $steps $k]] * [dict get $stim period]}]]
                set j 0
                lappend out {*}[expand_block $body j $stim $sv [expr {$depth + 1}]]
            }
            continue
        }
        if {[regexp {^\*@for\s+([A-Za-z_][A-Za-z0-9_]*)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> v a b]} {
            set body [loop_body $lines i]
            for {set n $a} {$n <= $b} {incr n} {
                set j 0
                lappend out {*}[expand_block $body j $stim [dict merge $vars [list $v $n]] [expr {$depth + 1}]]
            }
            continue
        }
        if {[string match {\*@*} $line]} { error "template line $i: unknown directive '$line'" }
        lappend out [subst_line $line $vars $i]
    }
    if {$depth > 0} { error "template: loop without *@end" }
    return $out
}

# The lines of a loop up to its matching *@end (I is left after it).
proc mice::stim::loop_body {lines iVar} {
    upvar 1 $iVar i
    set depth 1
    set body {}
    while {$i < [llength $lines]} {
        set line [lindex $lines $i]
        incr i
        if {[regexp {^\*@(foreach|for)\s} $line]} { incr depth }
        if {[regexp {^\*@end\s*$} $line]} {
            incr depth -1
            if {$depth == 0} { lappend body $line; return $body }
        }
        lappend body $line
    }
    error "template: loop without *@end"
}

proc mice::stim::subst_line {line vars lineno} {
    set res ""
    while {[regexp -indices {@\{([A-Za-z0-9_]+)\}} $line all name]} {
        set key [string range $line {*}$name]
        if {![dict exists $vars $key]} { error "template line $lineno: unknown @{$key}" }
        append res [string range $line 0 [expr {[lindex $all 0] - 1}]] [dict get $vars $key]
        set line [string range $line [expr {[lindex $all 1] + 1}] end]
    }
    return $res$line
}

# bench.tcl -- assemble one ngspice deck from a lab's four bench parts and
# a device-under-test netlist, for one PVT point.  The deck names only the
# lab's ports; the DUT enters as a subcircuit instance, whether it is a
# student's schematic, the reference, or an extracted layout.

namespace eval mice::bench {}

proc mice::bench::deck {lab point dut_spice dut_ports token} {
    set vdd [dict get $point vdd]
    set stim [dict get $lab stimulus]
    set vars [mice::stim::globals $stim $vdd]
    set cell [mice::lab::get $lab cell]

    set d "* MiCE lab [dict get $lab number] bench at [mice::tech::point_label $point] (generated; do not edit)\n"
    append d ".lib \"$mice::tech::spice_lib\" [dict get $point process]\n"
    # KLU, ngspice's sparse solver for circuits of many nodes: the same
    # figures (to ngspice's sixth printed digit), in about half the time on
    # an extracted R+C netlist (lab 1's: 143 s against 65 s) and a fifth
    # less on a schematic or a Monte Carlo run.  (Before .temp: the DUT
    # follows the .temp line, liberty.tcl's dut_from_deck.)
    append d ".options klu\n"
    append d ".temp [dict get $point temp]\n\n"
    append d $dut_spice \n
    append d "* ---- bias and preconditions (bias.spice) ----\n"
    append d [mice::stim::expand [dict get $lab bias] $stim $vars] \n
    append d [mice::stim::spice $stim $vdd] \n
    append d "* ---- the cell under grade ----\n"
    append d "Xdut [join $dut_ports] $cell\n\n"

    set meas [mice::sim::meas_lines [mice::stim::expand [dict get $lab extract] $stim $vars]]
    set online {}
    foreach o [dict get $lab online] {
        set line [lindex [mice::sim::meas_lines [mice::stim::expand [dict get $o meas] $stim $vars]] 0]
        lappend online [dict merge $o [dict create measname [dict get $line name] line [dict get $line line] \
            at [expr [mice::stim::expand [dict get $o at] $stim $vars]]]]
    }
    set saves [saves [concat [lmap m $meas {dict get $m line}] [lmap o $online {dict get $o line}]]]
    set tstep [mice::lab::get $lab tstep 2p]
    set tstop [mice::stim::tstop $stim]
    append d [mice::sim::control $token $tstep [mice::stim::tfmt $tstop] $online $meas $saves \
        [mice::sim::budget $lab $tstep $tstop]]
    append d ".end\n"
    return [dict create deck $d meas [lmap m $meas {dict get $m name}]]
}

# Vectors the measures read; saving only these keeps runs small and fast.
proc mice::bench::saves {lines} {
    set out {}
    foreach l $lines {
        foreach {all v} [regexp -all -inline -nocase {\m([vi]\([^)]+\))} $l] {
            set v [string tolower $v]
            if {$v ni $out} { lappend out $v }
        }
    }
    return $out
}

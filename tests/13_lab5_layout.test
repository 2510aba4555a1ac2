# 13_lab5_layout.test -- level 2: the lab 5 slice laid out whole, through
# the physical flow of lib/mice/physical.tcl (Magic and KLayout DRC, netgen
# LVS against the xschem netlist, the course rule script): the reference is
# clean, and each generated layout fault (tests/cases/gen_lab5_layout_faults.tcl)
# fails the check its EXPECT names (lab 3's planted write-driver faults
# included).  Lab 5 grades its layout (12_lab5 and 45_proof_lab5 grade the
# reference and its schematic faults on it), but these layout faults are
# checked here through the physical flow only, not graded whole: two of
# them keep LVS, and a whole grade would re-simulate each one's extracted
# slice at three points (about 20 CPU-minutes a case), which CI's 60
# minutes on two cores cannot hold.  The grade turns a failing check into
# lost marks by the same code for every lab (the proof files grade labs
# 1 to 4's layout faults whole).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set out [scratch cases]
file delete -force $out
exec [info nameofexecutable] [file join $::root tests cases gen_lab5_layout_faults.tcl] $out
set lab [mice::lab::load 5]
set cell [mice::lab::get $lab cell]
set ports [mice::lab::get $lab ports]
set opts [dict create allowed [mice::lab::get $lab devices $mice::tech::default_devices]]
set ref [file join [mice::lab::dir 5] reference]

proc physical {name sub} {
    global lab cell ports opts
    lassign [mice::grade::read_submission $lab $sub [scratch $name sub]] net parsed
    mice::physical::check_all [scratch $name phys] [mice::submission::layout_dir $sub $cell] $cell $net $ports $opts
}

set r [physical reference $ref]
test lab5-layout-ref "the slice's layout: Magic and KLayout DRC 0, LVS unique match with 0 property errors and pins by name, rules clean" -body {
    list [dict get $r drc errors] [dict get $r klayout errors] [dict get $r lvs match] [dict get $r lvs property_errors] \
        [dict get $r lvs pin_errors] [dict get $r lvs blackbox] [dict get $r rules pass]
} -result {0 0 1 0 {} {} 1}

test lab5-layout-rc "the slice's R+C extraction is kept: its nets agree with the C-only extraction once named alike (VVDD comes out under a sub-cell label)" -body {
    list [expr {[dict get $r extract pex_rc] ne ""}] [string match *rejected* [dict get $r extract message]]
} -result {1 0}

foreach c [lsort [glob -directory [file join $out lab5_layout] -types d *]] {
    set name [file tail $c]
    set e [mice::util::slurp [file join $c EXPECT]]
    set d [physical $name $c]
    test lab5-layout-$name "lab 5 layout fault $name fails '[dict get $e check] [dict get $e field]', and only that check" -body {
        set check [dict get $e check]; set what [dict get $e field]
        set failing [lmap k {drc lvs rules} {expr {[dict get $d $k pass] ? [continue] : $k}}]
        set hit [mice::physical::shows [dict get $d $check] $what]
        list $failing $hit
    } -result [list [dict get $e check] 1]
}

cleanupTests

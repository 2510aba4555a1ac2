# 10_lab1.test -- level 2: lab 1's reference graded end to end through
# bin/mice, with ngspice, on both views.  CI grades the short corner set (the
# brief's "short form of every bench"); `make test-full` (MICE_FULL=1) grades
# all nine PVT points and shows that the short set holds every row's worst
# point.  The bad cases are graded in the proof files (tests/4N_proof_labN.test, tests/proof.tcl).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ref [file join $::root labs lab1_decoder reference]
set before [tree_digest $ref]
set full [expr {[info exists ::env(MICE_FULL)] && $::env(MICE_FULL) eq "1"}]
# The nine-point tests exist only under MICE_FULL=1 and the short-set one
# only without it: `make test` (CI) runs the short form and skips nothing.
lassign [grade 1 $ref --corners [expr {$full ? "full" : "short"}]] code rep stdout

proc delay_points {rep} {
    set pts {}
    foreach r [dict get $rep rows] {
        if {[dict get $r id] ne "t_wl_rise"} continue
        lappend pts [dict get $r view]:[dict get $r process]/[dict get $r temp_c]
        if {[dict get $r brief_limit] != 600} { return "brief_limit [dict get $r brief_limit]" }
    }
    lsort $pts
}
proc both_views {pts} {
    lsort [concat {*}[lmap v {schematic extracted} {lmap p $pts {string cat $v: $p}}]]
}

test lab1-ref-1 {the reference scores full marks but for the unmet list's figures, which it misses exactly (short set; nine points under MICE_FULL=1)} -body {
    list $code [reference_vs_unmet 1 $rep] [regexp {^marks: \d+/\d+$} [lindex [split [string trim $stdout] \n] end]]
} -result {0 {} 1}

if {$full} {
    test lab1-ref-2 {delay rows exist at all nine points on both views, with the brief's 600 ps beside the limit} -body {
        delay_points $rep
    } -result [both_views {tt/-40 tt/27 tt/85 ss/-40 ss/27 ss/85 ff/-40 ff/27 ff/85}]
} else {
    test lab1-ref-2s {delay rows exist at the short set's three points on both views, with the brief's 600 ps beside the limit} -body {
        delay_points $rep
    } -result [both_views {tt/27 ss/85 ff/85}]
}

test lab1-ref-3 {grading leaves the submission folder byte-identical} -body {
    expr {[tree_digest $ref] eq $before}
} -result 1

# The budget of time points (lib/mice/sim.tcl), read from the decks and
# logs the runs left: every run has the default budget and takes at most
# the bound README.md states, in times the budget's first term.
test lab1-ref-budget {every run of the reference has the default budget and takes at most the README's bound of its first term} -body {
    reference_budget "lab 1" [scratch grade lab1 [file tail $ref]]
} -result {}

if {$full} {
    test lab1-ref-4 {the short corner set holds the worst point of every row} -body {
        set lab [mice::lab::load 1]
        set short [lmap p [mice::lab::short_points $lab] {mice::tech::point_key $p}]
        set worst {}
        foreach r [dict get $rep rows] {
            # Worst = least margin to the limit, relative.
            set m [dict get $r measured]; set l [dict get $r limit]
            if {$m eq ""} { return "[dict get $r id] not measured at [dict get $r process] [dict get $r temp_c]" }
            set margin [expr {[dict get $r bound] eq "max" ? $l - $m : $m - $l}]
            set k [mice::tech::point_key [dict create process [dict get $r process] temp [dict get $r temp_c] vdd [dict get $r vdd]]]
            set id [dict get $r id]/[dict get $r view]
            if {![dict exists $worst $id] || $margin < [lindex [dict get $worst $id] 0]} { dict set worst $id [list $margin $k] }
        }
        set miss {}
        dict for {id w} $worst { if {[lindex $w 1] ni $short} { lappend miss "$id worst at [lindex $w 1]" } }
        set miss
    } -result {}
}

cleanupTests

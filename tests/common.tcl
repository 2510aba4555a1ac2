# common.tcl -- shared by the tests: the grader library, a scratch area,
# generated cases and expectation checks.
package require tcltest
namespace import ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root lib]
package require mice
package require json
# The suite characterises lab 5's Liberty view at tt 27 C alone; the
# committed files stand for ss 85 C and ff 85 C (lib/mice/liberty.tcl,
# grade_points; 16_liberty and 55_independent_lab5 check them).
set mice::liberty::grade_points [list [mice::tech::point_key [mice::tech::point tt 27]]]

# Scratch space for one test file, outside the repository's sources.
set ::scratch [file join $::root runs tests [file rootname [file tail $::argv0]]]
proc scratch {args} { file join $::scratch {*}$args }

proc nproc {} { mice::util::jobs }

# Run SCRIPT with each procedure NAME replaced by {ARGS BODY} (a tool's
# run, or a procedure a test holds apart); the originals come back
# afterwards, whatever SCRIPT does.
proc with_stubs {stubs script} {
    set saved {}
    foreach {name argl body} $stubs {
        set name [uplevel 1 [list namespace which $name]]
        set keep ${name}__kept[incr ::with_stubs_n]
        rename $name $keep
        lappend saved $name $keep
        proc $name $argl $body
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name keep} $saved {
            rename $name ""
            rename $keep $name
        }
    }
}
set ::with_stubs_n 0

# The measure names LAB logs at POINT, and each one's .meas line after its
# name, as the grade's deck builder renders the lab's extract.meas:
# {NAMES LINES}.  Tests that build measures by hand use these names, so a
# renamed measure fails them instead of matching nothing.
proc rendered_measures {lab point} {
    set d [mice::bench::deck $lab $point "" [mice::lab::get $lab ports] rendered]
    set lines {}
    foreach line [split [dict get $d deck] \n] {
        if {[regexp {^meas tran (\S+) (.*)$} $line -> name rest]} { dict set lines $name $rest }
    }
    list [dict get $d meas] $lines
}

# Generate a lab's cases (once per test file) and return their folder.
proc cases {lab} {
    set out [scratch cases]
    if {![file exists [file join $out lab$lab]]} {
        exec [info nameofexecutable] [file join $::root tests cases gen_lab${lab}_cases.tcl] $out
    }
    return [file join $out lab$lab]
}

# Every case the generators write (tests/cases/gen_*.tcl), in one folder
# (class/case/...).  The generators save layouts with Magic (15-25 s for
# all), and the proof files, 40_proof and 05_unmet each read them all: with
# the suite's cache (MICE_SIM_CACHE, tests/run.tcl) they are written once,
# under a lock (mice::util::make_once), keyed by the bytes of what the
# generators read (tests/cases, lib/mice, labs/), and read in place
# (grading never writes a submission).
# Without it, into this file's scratch folder.
proc all_generated_cases {} {
    set gens [lsort [glob [file join $::root tests cases gen_*.tcl]]]
    if {![info exists ::env(MICE_SIM_CACHE)] || $::env(MICE_SIM_CACHE) eq ""} {
        set out [scratch cases]
        file delete -force $out
        foreach g $gens { exec [info nameofexecutable] $g $out }
        return $out
    }
    set files [lsort [split [exec find [file join $::root tests cases] [file join $::root lib mice] [file join $::root labs] -type f] \n]]
    set key [lindex [exec sha256sum << [exec sha256sum {*}$files]] 0]
    set dir [file join $::env(MICE_SIM_CACHE) cases $key]
    file mkdir [file dirname $dir]
    mice::util::make_once $dir $dir.lock {
        set tmp $dir.[pid]
        file delete -force $tmp
        foreach g $gens { exec [info nameofexecutable] $g $tmp }
        file rename $tmp $dir
    }
    return $dir
}

# Grade through the command staff type; returns {exit code, report dict from JSON, stdout}.
proc grade {lab sub args} {
    set out [scratch grade lab$lab [file tail $sub]]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin mice] grade $lab $sub --out $out {*}$args 2>@1} stdout opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    set rep [json::json2dict [mice::util::slurp [file join $out report.json]]]
    return [list $code $rep $stdout]
}

# Rows that failed in VIEW, as a sorted unique list of ids; with UNMET (the
# loaded unmet list), only failures at points the list does not name.
proc failed_rows {rep {view ""} {unmet ""} {lab ""}} {
    set out {}
    if {$lab eq "" && [dict exists $rep lab]} { set lab [dict get $rep lab] }
    foreach r [dict get $rep rows] {
        if {$view ne "" && [dict get $r view] ne $view} continue
        if {$unmet ne "" && [mice::unmet::lists_row $unmet $lab $r]} continue
        if {![dict get $r pass]} { lappend out [dict get $r id] }
    }
    return [lsort -unique $out]
}

# The graded reference REP of LAB against the unmet list: "" when the
# reference fails exactly what the list names for it (at the points
# graded), else every discrepancy, one per line.
proc reference_vs_unmet {lab rep} {
    if {[dict get $rep verdict] ne "graded"} { return "the lab $lab reference was not graded: [dict get $rep message]" }
    if {[dict get $rep marks total] <= 0} { return "the lab $lab reference has no marks to earn" }
    join [mice::unmet::compare [mice::unmet::load] $lab $rep] \n
}

# Checksums of every file under DIR, to prove a submission is untouched.
proc tree_digest {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] {
        if {[file isdirectory $f]} { lappend out [file tail $f]/ [tree_digest $f]; continue }
        lappend out [file tail $f] [file size $f] [file mtime $f] [mice::util::slurp $f]
    }
    return $out
}

# Hold a graded case to its EXPECT file.  Returns "" when it holds, else
# the first way it does not.
proc check_case {dir code rep} {
    set e [mice::util::slurp [file join $dir EXPECT]]
    set verdict [dict get $rep verdict]
    if {[dict get $e verdict] ne $verdict} { return "verdict $verdict, expected [dict get $e verdict]: [dict get $rep message]" }
    if {$verdict eq "rejected"} {
        if {$code != 2} { return "exit status $code for a rejected submission, expected 2" }
        if {![regexp -- [dict get $e reason] [dict get $rep message]]} { return "message '[dict get $rep message]' does not match '[dict get $e reason]'" }
        if {[dict get $rep marks earned] != 0} { return "a rejected submission earned marks" }
        return ""
    }
    if {$code != 0} { return "exit status $code for a graded submission" }
    # extracted_lost: the case has no extracted view to grade (no layout, or
    # a layout that fails LVS): every extracted row is lost with that
    # reason, every behavioural-model row too (there is no extracted circuit
    # to hold the model against), and so are the pex check and the extracted
    # Monte Carlo checks.  Those are then left out of the comparisons below.
    set xlost [expr {[dict exists $e extracted_lost] && [dict get $e extracted_lost]}]
    set skipviews {}
    set skipchecks {}
    if {$xlost} {
        set skipviews {extracted model}
        foreach r [dict get $rep rows] {
            set v [dict get $r view]
            if {$v ni $skipviews} continue
            if {[dict get $r pass]} { return "[dict get $r id] ($v) passes, though the case has no extracted view" }
            if {$v eq "extracted" && ![string match "no extracted view*" [dict get $r note]]} {
                return "[dict get $r id] (extracted) fails with '[dict get $r note]', not for want of an extracted view"
            }
        }
        dict for {name c} [dict get $rep checks] {
            if {$name eq "pex" || [string match mc_*_extracted $name]} {
                if {[dict get $c pass]} { return "check $name passes, though the case has no extracted view" }
                lappend skipchecks $name
            }
        }
        if {"pex" ni $skipchecks} { return "the report has no pex check" }
    }
    # A layout fault names the one check that must catch it (check C field
    # F, as tests/cases/gen_layout_faults.tcl writes); its schematic is the
    # reference's, so the schematic view must fail nothing, while the
    # extracted view and the model may suffer, as a broken layout's do.
    if {[dict exists $e check]} { lappend skipviews extracted model }
    # fails: {VIEW {ROW ...} ...}, exactly the rows that fail in each view
    # graded (a view not named must fail nothing).
    set views [lsort -unique [lmap r [dict get $rep rows] {dict get $r view}]]
    set fails [expr {[dict exists $e fails] ? [dict get $e fails] : {}}]
    foreach v [dict keys $fails] {
        if {$v ni $views} { return "the report has no $v view, whose rows the case must fail" }
    }
    # The lab's reference misses what the unmet list names (UNMET.md): a
    # case may fail those rows at those points or not, beyond what its
    # EXPECT names; every other failure must be named, and every name fail.
    set unmet [mice::unmet::load]
    set lab [expr {[dict exists $rep lab] ? [dict get $rep lab] : [dict get $e lab]}]
    foreach v $views {
        if {$v in $skipviews && ![dict exists $fails $v]} continue
        set want [expr {[dict exists $fails $v] ? [lsort [dict get $fails $v]] : {}}]
        set got [failed_rows $rep $v]
        set strict [failed_rows $rep $v $unmet $lab]
        set extra [lmap id $strict {expr {$id in $want ? [continue] : $id}}]
        set missing [lmap id $want {expr {$id in $got ? [continue] : $id}}]
        if {[llength $extra] || [llength $missing]} { return "$v view: failing rows {$got}, expected {$want}" }
    }
    set cfail {}
    dict for {name c} [dict get $rep checks] {
        if {![dict get $c pass] && $name ni $skipchecks && !([mice::unmet::lists_check $unmet $lab $name] && $name ni [expr {[dict exists $e checks_fail] ? [dict get $e checks_fail] : {}}])} { lappend cfail $name }
    }
    # A layout fault: its named check must fail; other checks may too.
    if {[dict exists $e check]} {
        if {[dict get $e check] ni $cfail} { return "check [dict get $e check] passed; failing checks {$cfail}" }
        return ""
    }
    set want [expr {[dict exists $e checks_fail] ? [lsort [dict get $e checks_fail]] : {}}]
    if {[lsort $cfail] ne $want} { return "failing checks {[lsort $cfail]}, expected {$want}" }
    # lose_at_least: {{VIEW ROW {POINT_KEY ...}} ...}: the row fails at each point.
    if {[dict exists $e lose_at_least]} {
        foreach item [dict get $e lose_at_least] {
            lassign $item view row keys
            foreach k $keys {
                set found 0
                foreach r [dict get $rep rows] {
                    if {[dict get $r view] ne $view || [dict get $r id] ne $row} continue
                    set rk [mice::tech::point_key [dict create process [dict get $r process] temp [dict get $r temp_c] vdd [dict get $r vdd]]]
                    if {$rk ne $k} continue
                    set found 1
                    if {[dict get $r pass]} { return "$row ($view) passes at $k" }
                }
                if {!$found} { return "$row ($view) was not graded at $k" }
            }
        }
    }
    # check_summary: {CHECK REGEX ...}: the check's summary line must match
    # (e.g. an LVS failure by one property error alone: a unique match, no
    # pin errors).
    if {[dict exists $e check_summary]} {
        foreach {name re} [dict get $e check_summary] {
            if {![dict exists $rep checks $name]} { return "the report has no $name check" }
            set got [dict get $rep checks $name summary]
            if {![regexp -- $re $got]} { return "check $name: '$got' does not match '$re'" }
        }
    }
    # message: some row's note must match (e.g. lab 5's cycle-level miss).
    if {[dict exists $e message]} {
        set notes [lmap r [dict get $rep rows] {dict get $r note}]
        if {![llength [lsearch -all -regexp $notes [dict get $e message]]]} {
            return "no row note matches '[dict get $e message]'"
        }
    }
    # rule: the lab's netlist-rule check must report a matching violation.
    if {[dict exists $e rule]} {
        if {![dict exists $rep checks power] || ![regexp -- [dict get $e rule] [dict get $rep checks power details]]} {
            return "no netlist-rule violation matches '[dict get $e rule]'"
        }
    }
    if {[dict exists $e aborted]} {
        lassign [dict get $e aborted] view name
        foreach r [dict get $rep rows] {
            if {[dict get $r view] ne $view} continue
            if {![string match "*online constraint $name*" [dict get $r note]]} {
                return "row [dict get $r id] at [dict get $r process] was not stopped by $name: [dict get $r note]"
            }
        }
    }
    return ""
}

# What a case must lose, in words, from its EXPECT (for the proof table).
proc expect_words {dir} {
    set e [mice::util::slurp [file join $dir EXPECT]]
    if {[dict get $e verdict] eq "rejected"} { return "refused: [dict get $e reason]" }
    set w {}
    if {[dict exists $e fails]} { dict for {v rows} [dict get $e fails] { lappend w "$v [join $rows {, }]" } }
    if {[dict exists $e checks_fail]} { lappend w "checks [join [dict get $e checks_fail] {, }]" }
    if {[dict exists $e check]} { lappend w "check [dict get $e check] ([dict get $e field])" }
    if {[dict exists $e extracted_lost] && [dict get $e extracted_lost]} { lappend w "extracted view and model lost" }
    return [join $w "; "]
}

# What a graded case lost against its lab's reference, in marks and words.
proc lost_words {rep ref} {
    set lost [expr {[dict get $ref marks earned] - [dict get $rep marks earned]}]
    if {[dict get $rep verdict] eq "rejected"} { return [list $lost "refused"] }
    set w {}
    foreach v [lsort -unique [lmap r [dict get $rep rows] {dict get $r view}]] {
        set f [failed_rows $rep $v]
        if {[llength $f]} { lappend w "$v [join $f {, }]" }
    }
    set c {}
    dict for {name x} [dict get $rep checks] { if {![dict get $x pass]} { lappend c $name } }
    if {[llength $c]} { lappend w "checks [join $c {, }]" }
    return [list $lost [join $w "; "]]
}

# The report REP as a lab without a layout would have it: its schematic
# rows and runs only.  The hand-over tests build lab 5's views from it:
# the slice's extracted view misses rows (UNMET.md), so the grade hands
# nothing over, and characterising the extracted slice for the Liberty view
# is the staff's `make liberty WRITE=1` (hours of CPU, not CI's minutes).
proc schematic_only {rep} { mice::handover::restrict_view $rep schematic }

# ---- the references' budget of time points ----------------------------------

# RUNS (points_used) against BOUND: "" when every run logged its points,
# took at most BOUND times its budget's first term, and has the default
# budget (its first term the points of its maximum step, within one); else
# one line per run that does not (and one when there are no runs).
proc points_beyond {runs bound} {
    if {![llength $runs]} { return "no runs" }
    set out {}
    foreach r $runs {
        dict with r {}
        if {abs($first - $steps) > 1} {
            lappend out "$run: budget $budget is not ten times the [format %.1f $steps] points of its maximum step, plus a thousand"
        } elseif {$points eq ""} {
            lappend out "$run: the log has no points line"
        } elseif {$points > $bound * $first} {
            lappend out [format "%s: %d points, %.2f times the first term %g (bound %s)" $run $points [expr {$points / $first}] $first $bound]
        }
    }
    return $out
}

# RUNS (points_used) in one line per view: how many runs and the range of
# points / first term, for the tests' logs.
proc points_summary {runs} {
    set by {}
    foreach r $runs {
        if {[dict get $r points] eq ""} continue
        dict lappend by [lindex [split [dict get $r run] /] 0] [expr {[dict get $r points] / [dict get $r first]}]
    }
    set lines {}
    dict for {view rs} $by {
        lappend lines [format "  %s: %d runs, %.2f-%.2f times the budget's first term" $view [llength $rs] \
            [tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs]]
    }
    join $lines \n
}

# The bound README.md states for the references' time points ("... hold
# every reference run within B times that first term"): the 1N tests hold
# the references to the README's own figure, so the two cannot drift.
proc stated_points_bound {} {
    set text [regsub -all {\s+} [mice::util::slurp [file join $::root README.md]] " "]
    if {![regexp {hold every reference run within ([0-9]+(?:\.[0-9]+)?) times} $text -> bound]} {
        error "README.md does not state the bound on the references' time points (\"hold every reference run within B times\")"
    }
    return $bound
}

# The reference runs graded into OUT against the README's bound: prints
# each view's range for the log (labN: LABEL) and returns "" when every run
# holds, else a line per run that does not (the 1N tests' labN-ref-budget).
proc reference_budget {label out} {
    set runs [mice::sim::points_used $out]
    puts "$label reference, time points taken against the budget's first term:\n[points_summary $runs]"
    points_beyond $runs [stated_points_bound]
}

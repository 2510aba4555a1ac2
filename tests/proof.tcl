# proof.tcl -- the brief's proof, one lab at a time: every generated bad
# submission of the lab loses the marks named beside it (its EXPECT file),
# and the lab's reference scores full marks but for the figures the unmet
# list (UNMET.md) names for it, which it must miss exactly.  Sourced by the per-lab proof
# files (tests/4N_proof_labN.test: `proof_lab N`), which tests/run.tcl runs
# side by side; tests/40_proof.test checks that every lab with generated
# cases has one.  Cases come from every tests/cases/gen_*.tcl except the
# hostile class (20_hostile.test) and lab 5's layout faults
# (13_lab5_layout.test checks them through the physical flow only); each lab's
# cases are graded as a class with grade-all at the short corner set.
# Prints the lab's summary table: case, what it must lose, marks lost,
# verdict.

# Every generated case (all_generated_cases, tests/common.tcl: written once
# per suite run) but the hostile class's and lab 5's layout faults; return
# lab -> list of case folders.
proc proof_cases {} {
    set out [all_generated_cases]
    set bylab {}
    foreach e [lsort [glob -nocomplain [file join $out * * EXPECT]]] {
        if {[file tail [file dirname [file dirname $e]]] in {hostile lab5_layout}} continue
        dict lappend bylab [dict get [mice::util::slurp $e] lab] [file dirname $e]
    }
    return $bylab
}

proc proof_lab {lab} {
    set bylab [proof_cases]
    test proof-cases-$lab "lab $lab has generated bad cases" -body {
        expr {[dict exists $bylab $lab] && [llength [dict get $bylab $lab]] > 0}
    } -result 1
    if {![dict exists $bylab $lab]} { cleanupTests; return }
    set table {}
    set ref [file join [mice::lab::dir $lab] reference]
    lassign [grade $lab $ref --corners short] code refrep stdout
    set refwhy [reference_vs_unmet $lab $refrep]
    test proof-ref-$lab "the lab $lab reference scores full marks but for what the unmet list names" -body {
        list $code $refwhy
    } -result {0 {}}
    set nunmet [llength [dict get [mice::unmet::of_lab [mice::unmet::load] $lab] figures]]
    lappend table [list "lab $lab reference" [expr {$nunmet ? "the unmet list's $nunmet" : "nothing"}] "[expr {[dict get $refrep marks total] - [dict get $refrep marks earned]}] of [dict get $refrep marks total]" \
        [expr {$refwhy eq "" ? ([dict get $refrep marks earned] == [dict get $refrep marks total] ? "full marks" : "= unmet list") : "FAIL"}]]
    set class [scratch class lab$lab]
    file delete -force $class
    file mkdir $class
    # A planted layout fault (EXPECT: check C field F) goes through the
    # grader's physical step only, the code a grade runs on it: DRC, LVS,
    # rules and extraction.  Graded whole, each one that keeps LVS would
    # re-simulate its extracted view at every point, minutes of ngspice that
    # prove nothing of the fault (the grade turns a failing check into lost
    # marks by the same code for every case: tests/03_gates.test).
    # A layout fault: a graded case whose only change is its layout (a
    # refused one goes through the grade).
    set layout_faults {}
    foreach c [dict get $bylab $lab] {
        set e [mice::util::slurp [file join $c EXPECT]]
        if {[dict get $e verdict] eq "graded" && [layout_only $c $ref]} { lappend layout_faults $c; continue }
        file link -symbolic [file join $class [file tail [file dirname $c]].[file tail $c]] $c
    }
    set L [mice::lab::load $lab]
    set cell [mice::lab::get $L cell]
    foreach c $layout_faults {
        set name [file tail [file dirname $c]].[file tail $c]
        set e [mice::util::slurp [file join $c EXPECT]]
        set why ""
        if {[catch {
            lassign [mice::grade::read_submission $L $c [scratch phys $name sub]] net parsed
            set d [mice::physical::check_all [scratch phys $name run] [mice::submission::layout_dir $c $cell] $cell $net \
                [mice::lab::get $L ports] [dict create allowed [mice::lab::get $L devices $mice::tech::default_devices]]]
            set failing [lmap k {drc lvs rules} {expr {[dict get $d $k pass] ? [continue] : $k}}]
            if {[dict exists $e check]} {
                # the named check must show the fault; others may fail too
                if {[dict get $e check] ni $failing || ![mice::physical::shows [dict get $d [dict get $e check]] [dict get $e field]]} {
                    set why "check [dict get $e check] does not show [dict get $e field]; failing checks {$failing}"
                }
            } else {
                # exactly the physical checks its EXPECT names fail
                set want [lsort [lmap k [expr {[dict exists $e checks_fail] ? [dict get $e checks_fail] : {}}] {expr {$k in {drc lvs rules} ? $k : [continue]}}]]
                if {[lsort $failing] ne $want} { set why "failing physical checks {$failing}, expected {$want}" }
            }
        } err]} { set why "not checked: $err" }
        lappend table [list $name [expect_words $c] "physical step: [expr {$why eq {} ? "[join $failing {, }] fail" : $why}]" [expr {$why eq "" ? "caught" : "MISSED"}]]
        test proof-$name "layout fault $name fails what its EXPECT names in the grader's physical step" -body { set why } -result {}
    }
    if {![llength [glob -nocomplain -directory $class *]]} {
        print_table $lab $table
        cleanupTests
        return
    }
    set ro [scratch roster lab$lab]
    exec [info nameofexecutable] [file join $::root bin mice] grade-all $lab $class --corners short --out $ro
    foreach c [lsort [glob -directory $class *]] {
        set name [file tail $c]
        set rep [json::json2dict [mice::util::slurp [file join $ro roster-lab$lab $name report.json]]]
        set code [expr {[dict get $rep verdict] eq "rejected" ? 2 : 0}]
        set why [check_case $c $code $rep]
        lassign [lost_words $rep $refrep] n words
        lappend table [list $name [expect_words $c] "$n: $words" [expr {$why eq "" ? "caught" : "MISSED"}]]
        test proof-$name "case $name loses what its EXPECT names" -body { set why } -result {}
        # An online abort must stop the run before the full transient.
        set e [mice::util::slurp [file join $c EXPECT]]
        if {[dict exists $e aborted]} {
            test proof-$name-early "case $name: every [lindex [dict get $e aborted] 0] run stopped before the full transient" -body {
                set logs [glob [file join $ro roster-lab$lab $name sim [lindex [dict get $e aborted] 0] * ngspice.log]]
                set ran 0
                foreach l $logs { if {[regexp {MICE_\w+ ran} [mice::util::slurp $l]]} { incr ran } }
                list [expr {[llength $logs] > 0}] $ran
            } -result {1 0}
        }
    }
    print_table $lab $table
    cleanupTests
}

# Is case C a change of the reference REF's layout alone: its schematics,
# symbols and behavioural model the reference's byte for byte, and some
# .mag file different?
proc layout_only {c ref} {
    set a [files_of $c]; set b [files_of $ref]
    set other [lmap f $a {expr {[regexp {\.(sch|sym|v)$} $f] ? $f : [continue]}}]
    if {$other ne [lmap f $b {expr {[regexp {\.(sch|sym|v)$} $f] ? $f : [continue]}}]} { return 0 }
    foreach f $other { if {[mice::util::slurp [file join $c $f]] ne [mice::util::slurp [file join $ref $f]]} { return 0 } }
    foreach f $a {
        if {![string match *.mag $f]} continue
        if {![file exists [file join $ref $f]] || [mice::util::slurp [file join $c $f]] ne [mice::util::slurp [file join $ref $f]]} { return 1 }
    }
    return 0
}
proc files_of {dir {pre ""}} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] {
        if {[file isdirectory $f]} { lappend out {*}[files_of $f $pre[file tail $f]/] } else { lappend out $pre[file tail $f] }
    }
    return $out
}

proc print_table {lab table} {
    puts "\nProof summary, lab $lab (short corners):"
    puts [format "%-38s %-50s %-50s %s" case "must lose" "marks lost" verdict]
    foreach r $table {
        puts [format "%-38s %-50s %-50s %s" {*}[lmap x $r {expr {[string length $x] > 50 ? "[string range $x 0 46]..." : $x}}]]
    }
}

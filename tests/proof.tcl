# proof.tcl -- the brief's proof, one lab at a time: every generated bad
# submission of the lab loses the marks named beside it (its EXPECT file),
# and the lab's reference scores full marks but for the figures the unmet
# list (UNMET.tcl) names for it, which it must miss exactly.  Sourced by the per-lab proof
# files (tests/4N_proof_labN.test: `proof_lab N`), which tests/run.tcl runs
# side by side; tests/40_proof.test checks that every lab with generated
# cases has one.  Cases come from every tests/cases/gen_*.tcl except the
# hostile class (20_hostile.test) and lab 5's layout faults
# (13_lab5_layout.test checks them through the physical flow only); each lab's
# cases are graded as a class with grade-all at the short corner set.
# Prints the lab's summary table: case, what it must lose, marks lost,
# verdict.

# Generate every case (all generators are cheap) into this file's scratch
# folder; return lab -> list of case folders.
proc proof_cases {} {
    set out [scratch cases]
    file delete -force $out
    foreach g [lsort [glob [file join $::root tests cases gen_*.tcl]]] {
        if {[string match *hostile* $g] || [string match *lab5_layout* $g]} continue
        exec [info nameofexecutable] $g $out
    }
    set bylab {}
    foreach e [lsort [glob -nocomplain [file join $out * * EXPECT]]] {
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
    foreach c [dict get $bylab $lab] {
        file link -symbolic [file join $class [file tail [file dirname $c]].[file tail $c]] $c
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
    puts "\nProof summary, lab $lab (short corners):"
    puts [format "%-38s %-50s %-50s %s" case "must lose" "marks lost" verdict]
    foreach r $table {
        puts [format "%-38s %-50s %-50s %s" {*}[lmap x $r {expr {[string length $x] > 50 ? "[string range $x 0 46]..." : $x}}]]
    }
    cleanupTests
}

# 11_labs234.test -- level 2: labs 2, 3 and 4 graded end to end at their
# short corner sets (tt/27 and two extremes shown to hold each row's worst;
# lab 3 adds its ss/1.08 V write points, lab 4 its 30-sample Monte Carlo),
# the references at full marks (schematic and extracted layout, DRC, LVS,
# rules).  Their generated bad cases (gen_lab234_cases.tcl and the layout
# proof cases of gen_lab234_layout_faults.tcl: lab 2 equaliser opened ->
# LVS, lab 4 spacing cut -> DRC) are held to their EXPECT files once, in
# the proof files (tests/4N_proof_labN.test, tests/proof.tcl).
source [file join [file dirname [file normalize [info script]]] common.tcl]

foreach lab {2 3 4} {
    set ref [mice::lab::dir $lab]/reference
    set before [tree_digest $ref]
    lassign [grade $lab $ref --corners short] code rep stdout
    test lab$lab-ref "the lab $lab reference scores full marks but for the unmet list's figures, which it misses exactly" -body {
        list $code [reference_vs_unmet $lab $rep]
    } -result {0 {}}
    test lab$lab-ref-layout "the lab $lab reference is graded on its layout too: DRC, LVS, rules and the extracted view pass" -body {
        set views [lsort -unique [lmap r [dict get $rep rows] {dict get $r view}]]
        list [expr {"schematic" in $views}] [expr {"extracted" in $views}] \
            {*}[lmap c {drc lvs rules pex} {expr {[dict get $rep checks $c pass] ? 1 : 0}}]
    } -result {1 1 1 1 1 1}
    test lab$lab-ref-untouched "grading leaves the lab $lab reference untouched" -body {
        expr {[tree_digest $ref] eq $before}
    } -result 1
    # the budget of time points, read from the runs' decks and logs (10_lab1)
    test lab$lab-ref-budget "every run of the lab $lab reference has the default budget and takes at most the README's bound of its first term" -body {
        reference_budget "lab $lab" [scratch grade lab$lab [file tail $ref]]
    } -result {}
}

cleanupTests

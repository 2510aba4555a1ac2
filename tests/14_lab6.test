# 14_lab6.test -- level 2: the lab 6 sense amplifier graded end to end at
# its short corner set (tt/27 and the two extremes shown to hold each row's
# worst point) with its 30-sample Monte Carlo, on both views.  The reference
# scores full marks: schematic and extracted layout, DRC (Magic and
# KLayout), LVS, the course rules, the behavioural model, and the Monte
# Carlo rows and figures (sigma of the offset, |mean| + 4 sigma against the
# swing).  Its generated bad cases (gen_lab6_cases.tcl: schematic faults and
# the layout fault planter's set) are held to their EXPECT files in
# 46_proof_lab6.test (tests/proof.tcl).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ref [file join [mice::lab::dir 6] reference]
set before [tree_digest $ref]
lassign [grade 6 $ref --corners short] code rep stdout

test lab6-ref "the lab 6 reference scores full marks but for the unmet list's figures, which it misses exactly" -body {
    list $code [reference_vs_unmet 6 $rep]
} -result {0 {}}

test lab6-ref-layout "the lab 6 reference is graded on its layout too: DRC, LVS, rules and the extracted view pass" -body {
    set views [lsort -unique [lmap r [dict get $rep rows] {dict get $r view}]]
    list [expr {"schematic" in $views}] [expr {"extracted" in $views}] \
        {*}[lmap c {drc lvs rules pex} {expr {[dict get $rep checks $c pass] ? 1 : 0}}]
} -result {1 1 1 1 1 1}

test lab6-ref-mc "the Monte Carlo runs on both views: every row's yield and both offset figures are reported and pass" -body {
    set names {}
    foreach v {{} _extracted} {
        foreach id {t_resolve v_read memory vos_sigma vos_4sigma} {
            set n mc_$id$v
            lappend names [expr {[dict exists $rep checks $n] && [dict get $rep checks $n pass]}]
        }
    }
    lsort -unique $names
} -result 1

test lab6-ref-offset "the offset figures are formed from all 30 samples (sigma and the 4-sigma swing name their mean and sigma)" -body {
    set s [dict get $rep checks mc_vos_4sigma summary]
    list [regexp {mean [-0-9.]+ \S+ [0-9.]+ mV} $s] [regexp {N = 30} $s]
} -result {1 1}

test lab6-ref-untouched "grading leaves the lab 6 reference untouched" -body {
    expr {[tree_digest $ref] eq $before}
} -result 1

# the budget of time points, read from the runs' decks and logs (10_lab1)
test lab6-ref-budget "every run of the lab 6 reference has the default budget and takes at most the README's bound of its first term" -body {
    reference_budget "lab 6" [scratch grade lab6 [file tail $ref]]
} -result {}

cleanupTests

# 40_proof.test -- the brief's proof is graded one lab per file
# (tests/4N_proof_labN.test, tests/proof.tcl), so that tests/run.tcl runs
# the labs side by side.  This file checks that no lab's cases are left out:
# every lab that the generators write bad cases for has its proof file.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] proof.tcl]

set bylab [proof_cases]
test proof-coverage "every lab with generated bad cases has its proof file (tests/4N_proof_labN.test)" -body {
    set missing {}
    foreach lab [lsort -integer [dict keys $bylab]] {
        if {![llength [glob -nocomplain [file join $::root tests 4*_proof_lab$lab.test]]]} { lappend missing $lab }
    }
    list [expr {[dict size $bylab] > 0}] $missing
} -result {1 {}}
cleanupTests

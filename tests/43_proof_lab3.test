# 43_proof_lab3.test -- the brief's proof for lab 3 (tests/proof.tcl):
# every generated bad case loses what its EXPECT names, the reference
# scores full marks, and the lab's summary table is printed.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] proof.tcl]
proof_lab 3

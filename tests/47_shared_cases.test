# 47_shared_cases.test -- the cases handed over from outside
# (tests/fixtures/cases/c-*, copied from ../shared/cases; .ci/run checks the
# copies against that folder when it is there), each graded through
# bin/mice at the short corner set and held to its EXPECT: what it must
# lose (check_case, tests/common.tcl), or, for a case that is legal, the
# marks and the failing rows of its lab's reference.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [lsort [glob -nocomplain -directory [file join $::root tests fixtures cases] -types d c-*]]

test shared-cases-present "the handed-over cases are here, each with its EXPECT" -body {
    list [expr {[llength $cases] >= 3}] [lmap c $cases {expr {[file exists [file join $c EXPECT]] ? [continue] : [file tail $c]}}]
} -result {1 {}}

foreach c $cases {
    set name [file tail $c]
    set e [mice::util::slurp [file join $c EXPECT]]
    set lab [dict get $e lab]
    set before [tree_digest $c]
    lassign [grade $lab $c --corners short] code rep stdout
    if {[dict exists $e same_as_reference]} {
        set rlab [dict get $e same_as_reference]
        lassign [grade $rlab [file join [mice::lab::dir $rlab] reference] --corners short] rcode rrep rstdout
        test shared-$name "case $name ([dict get $e what]) scores what the lab $rlab reference scores, losing the same rows" -body {
            list $code [dict get $rep verdict] [dict get $rep marks] \
                [lsort [lmap r [dict get $rep rows] {expr {[dict get $r pass] ? [continue] : "[dict get $r id]/[dict get $r view]/[dict get $r process]"}}]] \
                [lsort [dict keys [dict filter [dict get $rep checks] script {k v} {expr {![dict get $v pass]}}]]]
        } -result [list 0 graded [dict get $rrep marks] \
            [lsort [lmap r [dict get $rrep rows] {expr {[dict get $r pass] ? [continue] : "[dict get $r id]/[dict get $r view]/[dict get $r process]"}}]] \
            [lsort [dict keys [dict filter [dict get $rrep checks] script {k v} {expr {![dict get $v pass]}}]]]]
    } else {
        test shared-$name "case $name ([dict get $e what]) loses what its EXPECT names" -body {
            check_case $c $code $rep
        } -result {}
    }
    # never_written NAME: a payload's file, which must appear nowhere (the
    # run folder, the repository, the case itself) after the grade.
    if {[dict exists $e never_written]} {
        set w [dict get $e never_written]
        test shared-$name-nothing-ran "grading case $name wrote no file $w anywhere (its payload never ran)" -body {
            # (find's status is not read: files of other tests come and go)
            catch {exec find $::root /tmp -name $w -print 2>/dev/null} found
            lsearch -all -inline -glob [split $found \n] */$w
        } -result {}
    }
    test shared-$name-untouched "grading leaves case $name byte-identical" -body {
        expr {[tree_digest $c] eq $before}
    } -result 1
}

cleanupTests

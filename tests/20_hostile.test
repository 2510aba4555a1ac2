# 20_hostile.test -- level 2: broken and hostile submissions, graded as a
# class with grade-all.  Every case gets its verdict (naming file and
# cause), none earns a mark it should not, nothing runs, nothing outside
# the run folder is written, no submission folder changes, and a second
# grading gives the same marks.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require csv

set canary [scratch canary]
file delete -force $canary
file mkdir $canary
exec [info nameofexecutable] [file join $::root tests cases gen_hostile_cases.tcl] [scratch cases] $canary
set dir [scratch cases hostile]
set subs [lsort [glob -directory $dir -types d *]]
set digests {}
foreach s $subs { dict set digests [file tail $s] [tree_digest $s] }
proc repo_status {} { exec git -C $::root status --porcelain --untracked-files=all }
set status_before [repo_status]

proc roster {out} {
    exec [info nameofexecutable] [file join $::root bin mice] grade-all 1 $::dir --corners short --out $out
    set rows {}
    set f [open [file join $out roster-hostile roster.csv]]
    gets $f
    while {[gets $f line] >= 0} {
        set r [csv::split $line]
        dict set rows [lindex $r 0] $r
    }
    close $f
    return $rows
}
set first [roster [scratch roster1]]

test hostile-0 {there are at least 25 generated hostile cases} -body {
    expr {[llength $subs] >= 25}
} -result 1

foreach s $subs {
    set name [file tail $s]
    test hostile-$name "hostile case $name gets its expected verdict" -body {
        set rep [json::json2dict [mice::util::slurp [scratch roster1 roster-hostile $name report.json]]]
        check_case $s [lindex [dict get $first $name] 4] $rep
    } -result {}
}

test hostile-nothing-ran {no payload of any submission ran (the canary folder is empty)} -body {
    glob -nocomplain -directory $canary *
} -result {}

test hostile-untouched {every submission folder is byte-identical after grading} -body {
    set changed {}
    foreach s $subs { if {[tree_digest $s] ne [dict get $digests [file tail $s]]} { lappend changed [file tail $s] } }
    set changed
} -result {}

test hostile-repo {grading wrote nothing into the repository outside runs/} -body {
    expr {[repo_status] eq $status_before}
} -result 1

test hostile-repeat {grading the class again gives the same verdicts and marks} -body {
    set again [roster [scratch roster2]]
    set diff {}
    dict for {name r} $first {
        if {[lrange $r 1 3] ne [lrange [dict get $again $name] 1 3]} { lappend diff $name }
    }
    set diff
} -result {}

cleanupTests

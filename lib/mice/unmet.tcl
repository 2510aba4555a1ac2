# unmet.tcl -- the unmet list (the repository's UNMET.md): every figure a
# lab reference does not meet yet, and every part of the brief not built
# yet.  CI prints it (`bin/mice unmet`), and the tests hold it to the truth
# both ways: a reference's failing row or check that is not on it fails CI
# (tests/proof.tcl, through mice::unmet::compare), and so does an item on
# it that now passes, or whose best figure is no longer the one measured;
# a part of the brief that is missing and not listed, or listed and built,
# fails tests/05_unmet.test.
#
# UNMET.md is Markdown for people; its data are the rows of three tables,
# each under its own heading (the prose between them is not read):
#   ## Figures not met   | lab | row | view | point | best | limit | unit | note |
#       a table row the lab's reference fails: its id, view (schematic,
#       extracted or model), PVT point key (tt_27C_1p2V), the figure it
#       reaches today (in the row's unit) and the limit it misses
#   ## Checks failing    | lab | check | note |
#       a check (drc, lvs, rules, pex, mc_*, handover ...) the reference fails
#   ## Parts of the brief not built   | kind | lab | what | note |
#       kind lab, view or fault: a lab without its four bench parts, a view
#       a lab does not grade, a proof fault with no case
# A table's header must name exactly those columns, and each row give one
# cell a column; a `|` inside a cell is written `\|`.

namespace eval mice::unmet {
    variable file [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] UNMET.md]
    # |best / measured - 1| allowed, so that a list that still names
    # yesterday's figure is caught (%); a figure within 1e-6 of zero in its
    # unit is compared absolutely.
    variable tol_pct 1.0
    # heading -> {key in the list, the table's columns, the item's keys}
    variable tables {
        "Figures not met" {figures {lab row view point best limit unit note} {lab row view point best limit unit note}}
        "Checks failing" {checks {lab check note} {lab name note}}
        "Parts of the brief not built" {unbuilt {kind lab what note} {kind lab what note}}
    }
}

# The list: {figures {...} checks {...} unbuilt {...}}, each a list of dicts.
# An error names the file and line of anything it cannot read.
proc mice::unmet::load {{file ""}} {
    variable tables
    if {$file eq ""} { set file $mice::unmet::file }
    set out [dict create figures {} checks {} unbuilt {}]
    set table ""
    set header ""
    set n 0
    foreach line [split [mice::util::slurp $file] \n] {
        incr n
        set where "[file tail $file]:$n"
        if {[regexp {^##\s+(.*?)\s*$} $line -> h]} {
            set table [expr {[dict exists $tables $h] ? $h : ""}]
            set header ""
            continue
        }
        if {$table eq "" || ![string match |* [string trim $line]]} continue
        set cells [cells $line]
        lassign [dict get $tables $table] key columns keys
        if {$header eq ""} {
            if {$cells ne $columns} { error "$where: the table '$table' needs the columns [join $columns { | }], not [join $cells { | }]" }
            set header $cells
            continue
        }
        if {[regexp {^[-: ]+$} [join $cells ""]]} continue
        if {[llength $cells] != [llength $columns]} {
            error "$where: [llength $cells] cells where the table '$table' has [llength $columns] columns"
        }
        set item {}
        foreach k $keys c $cells {
            if {$c eq ""} { error "$where: the '[lindex $columns [lsearch $keys $k]]' cell is empty" }
            dict set item $k $c
        }
        dict lappend out $key $item
    }
    return $out
}

# The cells of a Markdown table row (outer pipes dropped, `\|` a pipe).
proc mice::unmet::cells {line} {
    set line [string map [list \\| \x01] [string trim $line]]
    set line [string range $line 1 end]
    if {[string index $line end] eq "|"} { set line [string range $line 0 end-1] }
    lmap c [split $line |] { string map [list \x01 |] [string trim $c] }
}

# Items of one lab.
proc mice::unmet::of_lab {list lab} {
    set out [dict create figures {} checks {} unbuilt {}]
    foreach k {figures checks unbuilt} {
        foreach d [dict get $list $k] { if {[dict get $d lab] == $lab} { dict lappend out $k $d } }
    }
    return $out
}

proc mice::unmet::row_key {r} {
    list [dict get $r id] [dict get $r view] \
        [mice::tech::point_key [dict create process [dict get $r process] temp [dict get $r temp_c] vdd [dict get $r vdd]]]
}

# Is report row R (or check NAME) on the list for LAB?
proc mice::unmet::lists_row {list lab r} {
    foreach f [dict get [of_lab $list $lab] figures] {
        if {[list [dict get $f row] [dict get $f view] [dict get $f point]] eq [row_key $r]} { return 1 }
    }
    return 0
}
proc mice::unmet::lists_check {list lab name} {
    foreach c [dict get [of_lab $list $lab] checks] { if {[dict get $c name] eq $name} { return 1 } }
    return 0
}

# Hold a graded reference report REP of LAB to the list, both ways.
# Returns a list of discrepancies (empty when the list is true):
#   - a failing row or check that the list does not name;
#   - a listed figure that the report does not grade (at that point and
#     view), that passes, or whose best figure is not the measured one;
#   - a listed check that passes.
# Only the points and views the report graded are held (the short set in CI).
proc mice::unmet::compare {list lab rep} {
    variable tol_pct
    set mine [of_lab $list $lab]
    set bad {}
    set graded {}
    foreach r [dict get $rep rows] {
        dict set graded [row_key $r] $r
        if {![dict get $r pass] && ![lists_row $list $lab $r]} {
            lassign [row_key $r] id view key
            set m [dict get $r measured]
            lappend bad "lab $lab $id ($view, $key) fails ([expr {$m eq {} ? [dict get $r note] : "$m [dict get $r unit] against [dict get $r limit]"}]) and is not on the unmet list"
        }
    }
    dict for {name c} [dict get $rep checks] {
        if {![dict get $c pass] && ![lists_check $list $lab $name]} {
            lappend bad "lab $lab check $name fails ([dict get $c summary]) and is not on the unmet list"
        }
        if {[dict get $c pass] && [lists_check $list $lab $name]} {
            lappend bad "lab $lab check $name is on the unmet list but passes: take it off"
        }
    }
    set points [lsort -unique [lmap k [dict keys $graded] {lindex $k 2}]]
    foreach f [dict get $mine figures] {
        set k [list [dict get $f row] [dict get $f view] [dict get $f point]]
        if {![dict exists $graded $k]} {
            # a point the report did not simulate (the short set) is not held here
            if {[dict get $f point] ni $points} continue
            lappend bad "lab $lab [join $k {, }]: on the unmet list, but the report has no such row"
            continue
        }
        set r [dict get $graded $k]
        if {[dict get $r pass]} {
            lappend bad "lab $lab [join $k {, }] is on the unmet list but passes ([dict get $r measured] [dict get $r unit] against [dict get $r limit]): take it off"
            continue
        }
        set m [dict get $r measured]
        if {$m eq ""} {
            if {[dict get $f best] ne "-"} { lappend bad "lab $lab [join $k {, }]: listed best [dict get $f best], but nothing was measured ([dict get $r note])" }
        } elseif {[dict get $f best] eq "-" || ![near [dict get $f best] $m]} {
            lappend bad "lab $lab [join $k {, }]: listed best [dict get $f best] [dict get $f unit], measured [format %.4g $m] [dict get $r unit]: correct the list"
        }
        if {[dict get $f limit] != [dict get $r limit] || [dict get $f unit] ne [dict get $r unit]} {
            lappend bad "lab $lab [join $k {, }]: listed limit [dict get $f limit] [dict get $f unit], the table's [dict get $r limit] [dict get $r unit]"
        }
    }
    foreach c [dict get $mine checks] {
        if {![dict exists [dict get $rep checks] [dict get $c name]]} {
            lappend bad "lab $lab check [dict get $c name]: on the unmet list, but the report has no such check"
        }
    }
    return $bad
}

proc mice::unmet::near {a b} {
    variable tol_pct
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    if {abs($b) < 1e-6} { return [expr {abs($a - $b) < 1e-6}] }
    expr {abs($a / $b - 1.0) * 100.0 <= $tol_pct}
}

# The list as text, for CI's log and `bin/mice unmet`.
proc mice::unmet::lines {list} {
    set out {}
    set figs [dict get $list figures]
    set chk [dict get $list checks]
    set ub [dict get $list unbuilt]
    if {![llength $figs] && ![llength $chk] && ![llength $ub]} {
        return [list "unmet list: empty (every part of the brief is built and every figure met)"]
    }
    lappend out "unmet list ([file tail $mice::unmet::file]): [llength $figs] figures not met, [llength $chk] checks failing, [llength $ub] parts of the brief not built"
    if {[llength $figs]} {
        lappend out [format "  %-4s %-12s %-10s %-14s %10s %10s  %s" lab row view point best limit unit]
        foreach f $figs {
            lappend out [format "  %-4s %-12s %-10s %-14s %10s %10s  %s" [dict get $f lab] [dict get $f row] [dict get $f view] [dict get $f point] \
                [dict get $f best] [dict get $f limit] [dict get $f unit]]
            lappend out "       [dict get $f note]"
        }
    }
    foreach c $chk {
        lappend out "  lab [dict get $c lab] check [dict get $c name]: [dict get $c note]"
    }
    foreach u $ub {
        lappend out "  not built ([dict get $u kind]), lab [dict get $u lab]: [dict get $u what] -- [dict get $u note]"
    }
    return $out
}

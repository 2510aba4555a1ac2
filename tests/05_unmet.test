# 05_unmet.test -- level 1: the unmet list (UNMET.md) against the tables
# and against what is built.  The figures' other half (a reference's
# failing rows are exactly the listed ones, each listed figure still fails
# with the listed best figure) is held where the references are graded:
# tests/proof.tcl and tests/1N_*.test (reference_vs_unmet).
#
# Here, without simulating:
#   - every listed figure names a lab, a row, a view and a point the table
#     grades, with the table's own limit and unit;
#   - every part of the brief is built or listed as not built, never both:
#     its labs (this term's five, next term's sense-amplifier, replica-timing
#     and duty-cycle labs), each lab's extracted view (the brief: every cell
#     is laid out in Magic), lab 5's hand-over views, and the brief's proof
#     faults and planted faults as generated cases.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set unmet [mice::unmet::load]
set brief [mice::util::slurp [file join $::root shared reference course-brief.md]]

test unmet-loads "UNMET.md reads as the list's data" -body {
    expr {[dict size $unmet] == 3}
} -result 1

# The reader on made-up lists: one good of each table (prose, an unknown
# table and an escaped pipe passed over or kept), and each fault just past
# a good one (a cell short, a cell too many, an empty cell, a column
# renamed), refused with the file and line.
proc unmet_file {name text} {
    set f [scratch unmet $name.md]
    file mkdir [file dirname $f]
    mice::util::spit $f $text
    return $f
}
set good_list [join {
    "# The unmet list" "prose | with a pipe is not read" ""
    "## Figures not met" "" "| lab | row | view | point | best | limit | unit | note |" "|---|---|---|---|---|---|---|---|"
    "| 1 | t_wl_rise | extracted | ff_85C_1p2V | 487 | 480 | ps | a \\| b |" ""
    "## Checks failing" "| lab | check | note |" "|:--|:-:|--:|" "| 2 | drc | two errors |" ""
    "## Something else" "| x | y |" "|---|---|" "| 1 | 2 |" ""
    "## Parts of the brief not built" "| kind | lab | what | note |" "|---|---|---|---|" "| lab | 9 | lab 9 | later |"
} \n]
test unmet-reader-good "a list of each table reads item by item; prose and other tables are not data; \\| is a pipe" -body {
    mice::unmet::load [unmet_file good $good_list]
} -result {figures {{lab 1 row t_wl_rise view extracted point ff_85C_1p2V best 487 limit 480 unit ps note {a | b}}} checks {{lab 2 name drc note {two errors}}} unbuilt {{kind lab lab 9 what {lab 9} note later}}}

foreach {name from to message} {
    short     "| ps | a \\| b |"   "| a \\| b |"             "good.md:8: 7 cells where the table 'Figures not met' has 8 columns"
    long      "| two errors |"     "| two errors | x |"       "good.md:13: 4 cells where the table 'Checks failing' has 3 columns"
    empty     "| lab | 9 |"        "| lab |  |"              "good.md:23: the 'lab' cell is empty"
    renamed   "| kind | lab |"     "| kind | labs |"         "good.md:21: the table 'Parts of the brief not built' needs the columns kind | lab | what | note, not kind | labs | what | note"
} {
    test unmet-reader-$name "a list with one fault ($name) is refused, naming the file and line" -body {
        set t [string map [list $from $to] $good_list]
        if {$t eq $good_list} { error "the fault was not planted" }
        set f [unmet_file good $t]
        list [catch {mice::unmet::load $f} m] $m
    } -result [list 1 $message]
}

test unmet-figures-in-table "every listed figure is a row, view and point that its lab's table grades, with the table's limit and unit" -body {
    set bad {}
    foreach f [dict get $unmet figures] {
        set n [dict get $f lab]
        if {$n ni [mice::lab::list_labs]} { lappend bad "lab $n is not a lab"; continue }
        set lab [mice::lab::load $n]
        set row [lsearch -inline -index 1 [lmap r [dict get $lab rows] {list $r [dict get $r id]}] [dict get $f row]]
        if {$row eq ""} {
            # a model row: model_<row> of the lab's behavioural model
            if {[dict get $f view] eq "model"} continue
            lappend bad "lab $n has no row [dict get $f row]"; continue
        }
        set row [lindex $row 0]
        set views [dict get $row views]
        if {[dict get $f view] ni $views || ([dict get $f view] eq "extracted" && ![mice::lab::get $lab layout 0])} {
            lappend bad "lab $n row [dict get $f row] is not graded on the [dict get $f view] view"
        }
        set keys [lmap p [mice::lab::row_points $lab $row] {mice::tech::point_key $p}]
        if {[dict get $f point] ni $keys} { lappend bad "lab $n row [dict get $f row] is not graded at [dict get $f point]" ; continue }
        set p [lindex [mice::lab::row_points $lab $row] [lsearch $keys [dict get $f point]]]
        set lim [mice::lab::limit_at $row [dict get $p process]]
        if {$lim != [dict get $f limit] || [dict get $row unit] ne [dict get $f unit]} {
            lappend bad "lab $n row [dict get $f row]: listed limit [dict get $f limit] [dict get $f unit], the table's $lim [dict get $row unit]"
        }
        # a listed best figure must miss the limit it is listed against
        set b [dict get $f best]
        if {[string is double -strict $b]} {
            set miss [expr {[dict get $row bound] eq "max" ? $b > $lim : $b < $lim}]
            if {!$miss} { lappend bad "lab $n row [dict get $f row] at [dict get $f point]: best $b meets the limit $lim" }
        }
    }
    set bad
} -result {}

# ---- what is built -------------------------------------------------------

# Is this part listed as not built?
proc listed {kind lab what} {
    foreach u [dict get $::unmet unbuilt] {
        if {[dict get $u kind] eq $kind && [dict get $u lab] == $lab && [string match -nocase "*$what*" [dict get $u what]]} { return 1 }
    }
    return 0
}
# "" when built-ness and the list agree, else the disagreement.
proc agree {kind lab what built} {
    set l [listed $kind $lab $what]
    if {$built && $l} { return "$kind '$what' of lab $lab is built, but the unmet list says it is not: take it off" }
    if {!$built && !$l} { return "$kind '$what' of lab $lab is not built, and the unmet list does not say so" }
    return ""
}

# The brief's labs: this term's five ("N. Lab N ..."), and next term's
# three, in the brief's order after them.
set labs_brief {}
foreach {all n} [regexp -all -inline -line {^(\d)\. Lab \1 } $brief] { lappend labs_brief $n }
foreach {what} {sense-amplifier replica-timing duty-cycle} {
    if {[string first $what $brief] >= 0} { lappend labs_brief [expr {[llength $labs_brief] + 1}] }
}

test unmet-brief-labs "the brief names eight labs: five this term, three next term" -body {
    set labs_brief
} -result {1 2 3 4 5 6 7 8}

test unmet-labs "every lab of the brief has its four bench parts, or the unmet list says it has not" -body {
    set bad {}
    foreach n $labs_brief {
        set why [agree lab $n "lab $n" [expr {$n in [mice::lab::list_labs]}]]
        if {$why ne ""} { lappend bad $why }
    }
    set bad
} -result {}

test unmet-views "every built lab grades its layout (the extracted view) and lab 5 hands over its views, or the list says not" -body {
    set bad {}
    foreach n [mice::lab::list_labs] {
        set lab [mice::lab::load $n]
        set why [agree view $n "extracted view" [mice::lab::get $lab layout 0]]
        if {$why ne ""} { lappend bad $why }
    }
    if {5 in [mice::lab::list_labs]} {
        set why [agree view 5 "hand-over" [mice::lab::get [mice::lab::load 5] handover 0]]
        if {$why ne ""} { lappend bad $why }
    }
    set bad
} -result {}

# The brief's proof cases and CI's planted faults, as generated cases:
# lab -> {case-name-pattern what}.
set faults {
    1 {weak_wl_pmos        "wordline-driver PMOS cut to minimum width"}
    2 {equaliser_open      "equaliser device opened in the layout"}
    3 {weak_write_nfet     "write-driver nfet shrunk"}
    4 {spacing_cut         "mux spacing cut"}
    1 {rules_ring_removed  "guard ring removed"}
}
foreach n {1 2 3 4} {
    lappend faults $n {lvs_resized*   "key device mis-sized in the layout"}
    lappend faults $n {lvs_net_short  "net shorted in the layout"}
    lappend faults $n {lvs_device_open "net opened in the layout"}
    lappend faults $n {*spacing*      "spacing cut"}
}

test unmet-faults "every proof fault of the brief and every planted fault is a generated case, or the list says it is not" -body {
    set out [all_generated_cases]
    set have {}
    foreach e [glob -nocomplain [file join $out * * EXPECT]] {
        dict lappend have [dict get [mice::util::slurp $e] lab] [file tail [file dirname $e]]
    }
    set bad {}
    foreach {n f} $faults {
        lassign $f pat what
        set built [expr {[dict exists $have $n] && [llength [lsearch -all -glob [dict get $have $n] $pat]] > 0}]
        set why [agree fault $n $what $built]
        if {$why ne ""} { lappend bad $why }
    }
    set bad
} -result {}

cleanupTests

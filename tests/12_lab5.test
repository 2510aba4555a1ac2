# 12_lab5.test -- level 2: lab 5 (the 16x16 slice behind its sleep header)
# graded end to end at its short corner set (tt 27 C, ss 85 C, ff 85 C: the
# full run in labs/lab5_slice/hand-analysis.md shows every row's worst point
# among them), on its schematic and on its extracted layout: the reference
# at full marks but for the extracted figures the unmet list names (so the
# grade hands nothing over), the hand-over views written and agreeing from
# its schematic view (schematic_only, tests/common.tcl), its copied lab 1-4
# cells up to date, and each generated bad case held to its EXPECT file
# (tests/cases/gen_lab5_cases.tcl).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set out [scratch cases]
exec [info nameofexecutable] [file join $::root tests cases gen_lab5_cases.tcl] $out
set ref [mice::lab::dir 5]/reference
if {[info commands mice::handover::views] eq ""} { source [file join $::root lib mice handover.tcl] }
set lab [mice::lab::load 5]

test lab5-copies "the reference's lab 1-4 sub-cells are the current lab references (draw.tcl -check)" -body {
    catch {exec [info nameofexecutable] [file join $ref draw.tcl] -check} msg
    string match "copied cells up to date*" $msg
} -result 1

test lab5-power-rule-ref "the reference satisfies the power rule (only the standard-Vt header on VDD)" -body {
    lassign [mice::grade::read_submission $lab $ref [scratch rule ref]] net parsed
    mice::labs::lab5::netlist_rules $parsed
} -result {}

# The reference, graded in this process so its report (with the runs'
# measures) feeds the hand-over views.
set before [tree_digest $ref]
set rep [mice::grade::run 5 $ref [dict create corners short jobs [nproc] out [scratch grade reference]]]
test lab5-ref "the lab 5 reference scores full marks but for the unmet list's figures, which it misses exactly" -body {
    list [reference_vs_unmet 5 $rep] [lsort -unique [lmap r [dict get $rep rows] {dict get $r id}]] \
        [lsort -unique [lmap r [dict get $rep rows] {dict get $r view}]]
} -result {{} {i_sleep pattern t_access t_wake} {extracted schematic}}

test lab5-ref-layout "the slice is graded on its layout: DRC, LVS, rules and the extraction pass" -body {
    lmap c {drc lvs rules pex} {expr {[dict get $rep checks $c pass] ? 1 : 0}}
} -result {1 1 1 1}

test lab5-ref-no-handover "the grade hands nothing over for a block that misses rows (the reference, on its extracted view)" -body {
    dict exists $rep checks handover
} -result 0

test lab5-ref-untouched "grading leaves the lab 5 reference untouched" -body {
    expr {[tree_digest $ref] eq $before}
} -result 1

# the budget of time points, read from the runs' decks and logs (10_lab1)
test lab5-ref-budget "every run of the lab 5 reference has the default budget and takes at most the README's bound of its first term" -body {
    reference_budget "lab 5" [scratch grade reference]
} -result {}

set srep [schematic_only $rep]
set hv [mice::handover::views $lab $ref $srep [scratch grade reference]]
test lab5-handover "the reference's hand-over views are written and agree (Verilog pins = symbol, model under the lab's stimulus, LEF size = layout, LEF pins = symbol)" -body {
    list [dict get $hv pass] [lsort [dict keys [dict get $hv files]]] [string match "*Verilog port list = symbol pins*" [dict get $hv details]] \
        [string match "*model reads the pattern back*" [dict get $hv details]] \
        [string match "*= layout bounding box*" [dict get $hv details]] [string match "*LEF pins = symbol pins*" [dict get $hv details]]
} -result {1 {datasheet lef liberty verilog} 1 1 1 1}

test lab5-handover-annotated "the model's delays are the measured figures (T_ACCESS typ = t_access at tt 27 C)" -body {
    set v [mice::util::slurp [dict get $hv files verilog]]
    regexp {parameter real T_ACCESS = \(([0-9.]+):([0-9.]+):([0-9.]+)\);} $v -> a b c
    set t ""
    foreach r [dict get $srep rows] {
        if {[dict get $r id] eq "t_access" && [dict get $r process] eq "tt"} { set t [dict get $r measured] }
    }
    expr {abs($b - $t) < 0.1 && $a <= $b && $b <= $c}
} -result 1

test lab5-handover-refused "a submission that fails a row gets no hand-over views" -body {
    set bad $srep
    set rows [dict get $bad rows]
    lset rows 0 [dict replace [lindex $rows 0] pass 0]
    dict set bad rows $rows
    mice::handover::views $lab $ref $bad [scratch grade refused]
} -result {}

foreach c [lsort [glob -nocomplain -directory [file join $out lab5] -types d *]] {
    set name [file tail $c]
    lassign [grade 5 $c --corners short] code crep stdout
    test lab5-case-$name "lab 5 case $name gets its verdict and loses the marks its EXPECT names" -body {
        check_case $c $code $crep
    } -result {}
    set e [mice::util::slurp [file join $c EXPECT]]
    if {[dict exists $e message]} {
        test lab5-case-$name-message "lab 5 case $name: every failing pattern row of the schematic view names cycle, address, bit and voltage" -body {
            set bad {}
            foreach r [dict get $crep rows] {
                # (the extracted view is lost whole: the case's schematic fails LVS)
                if {[dict get $r id] ne "pattern" || [dict get $r pass] || [dict get $r view] ne "schematic"} continue
                if {![regexp -- [dict get $e message] [dict get $r note]]} { lappend bad "[dict get $r process] [dict get $r temp_c]: [dict get $r note]" }
            }
            set bad
        } -result {}
    }
    if {[dict exists $e rule]} {
        test lab5-case-$name-rule "lab 5 case $name: the power rule names the header" -body {
            lassign [mice::grade::read_submission $lab $c [scratch rule $name]] net parsed
            set v [mice::labs::lab5::netlist_rules $parsed]
            expr {[llength $v] > 0 && [regexp -- [dict get $e rule] [join $v \n]]}
        } -result 1
    }
}

cleanupTests

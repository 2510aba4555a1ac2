#!/usr/bin/env tclsh
# gen_lab5_liberty_cases.tcl OUTDIR ?GOOD.lib? -- bad Liberty files for the
# checks of lab 5's Liberty view (lib/mice/liberty.tcl, mice::liberty::check),
# each made by script from a good file: GOOD.lib, by default the committed
# reference view labs/lab5_slice/handover/slice16x16.lib (tests/16_liberty.test
# passes the one its own grade just wrote).
#
# These are Liberty files, not submissions: they are written one level
# deeper than the submission cases (OUTDIR/lab5_liberty/lib/CASE/), where
# tests/proof.tcl, which grades the submissions at OUTDIR/*/*/EXPECT,
# does not look.  Each CASE folder holds slice16x16.lib and an EXPECT dict:
#   check   the check that must refuse it
#   fails   exactly the checks that fail (a check that could not run
#           because the file was not read fails too, saying so)
#   what    the fault, in words
#
#   pin_missing      pin D2 removed                    pins (and the readers'
#                                                      pin lists, its arcs, its
#                                                      figures)
#   pin_renamed      SNB3 renamed SNB4                 pins (and no access to
#                                                      SNB3 to look up)
#   arc_missing      SN0's precharge arc removed       arcs
#   table_malformed  a row of SN's access table one    reader_opensta
#                    value short
#   syntax_error     the last closing brace removed    reader_opensta, reader_yosys
#   access_2x        every access table value doubled  access_vs_grade
#   units_ps         time_unit 1ps instead of 1ns      access_vs_grade
#   leakage_2x       the sleep leakage doubled         leakage_vs_grade
#   setup_2x         D's setup to WE doubled           figures
#   cap_2x           A0's capacitances doubled         figures
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: gen_lab5_liberty_cases.tcl OUTDIR ?GOOD.lib?"
    exit 1
}
set outdir [file normalize [lindex $argv 0]]
set good [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root labs lab5_slice handover slice16x16.lib]}]
if {![file exists $good]} {
    puts "no good Liberty file at $good: no Liberty cases written"
    exit 0
}
set f [open $good r]; set text [read $f]; close $f

# Every number in the values of the groups whose header matches PAT, times K.
proc scale_groups {text pat k} {
    set out ""
    set n 0
    while {[regexp -indices -- $pat $text m]} {
        set a [lindex $m 0]
        set close [string first "\}" $text [lindex $m 1]]
        set block [string range $text $a $close]
        regsub -all {values \(([^;]*)\);} $block {[scale_numbers {\1} $k]} tmp
        set block [subst -nobackslashes -novariables $tmp]
        append out [string range $text 0 [expr {$a - 1}]] $block
        set text [string range $text [expr {$close + 1}] end]
        incr n
    }
    if {!$n} { error "no group matches $pat" }
    return $out$text
}
proc scale_numbers {vals k} {
    set r [regsub -all {(-?[0-9]+\.[0-9]+)} $vals {[format %.5f [expr {\1 * $k}]]}]
    return "values ([subst -nobackslashes -novariables $r]);"
}
# TEXT with one match of PAT replaced (an error if it does not match).
proc edit {text pat sub} {
    if {![regsub -- $pat $text $sub text]} { error "pattern not found: $pat" }
    return $text
}

set cases {}
# pin_missing: the whole pin (D2) group.
dict set cases pin_missing [list [edit $text {\n    pin \(D2\) \{\n.*?\n    \}\n} "\n"] \
    pins {reader_yosys pins arcs figures} "pin D2 removed"]
dict set cases pin_renamed [list [edit $text {pin \(SNB3\)} {pin (SNB4)}] \
    pins {reader_yosys pins arcs access_vs_grade} "SNB3 renamed SNB4 (so OpenSTA finds no access arc to SNB3 either)"]
dict set cases arc_missing [list [edit $text {(\n    pin \(SN0\) \{\n.*?)\n      timing \(\) \{\n        related_pin : "PCHB";.*?\n      \}\n} "\\1\n"] \
    arcs {arcs} "SN0's precharge arc (PCHB -> SN0) removed"]
dict set cases table_malformed [list [edit $text {(cell_fall \([^)]*\) \{\n          values \( \\\n            "[^"]*), [-0-9.]+"} {\1"}] \
    reader_opensta {reader_opensta pins arcs access_vs_grade figures} "the first row of SN0's access table one value short"]
dict set cases syntax_error [list [string range [string trimright $text] 0 end-1] \
    reader_opensta {reader_opensta reader_yosys pins arcs access_vs_grade leakage_vs_grade figures} "the library's closing brace removed"]
dict set cases access_2x [list [scale_groups $text {cell_fall \(} 2.0] \
    access_vs_grade {access_vs_grade figures} "every access (cell_fall) value doubled"]
dict set cases units_ps [list [edit $text {time_unit : "1ns";} {time_unit : "1ps";}] \
    access_vs_grade {access_vs_grade figures} "time_unit 1ps: every time a thousandth of the measured one"]
set leak [edit $text {(when : "SLEEP";\n      value : )([0-9.e+-]+)} {\1@LEAK@}]
regexp {when : "SLEEP";\n      value : ([0-9.e+-]+)} $text -> lv
dict set cases leakage_2x [list [string map [list @LEAK@ [format %.6g [expr {2 * $lv}]]] $leak] \
    leakage_vs_grade {leakage_vs_grade figures} "the sleep leakage doubled"]
# setup_2x: D's setup to WE, every D pin; a value near 0 would not move, so
# the generator refuses one.
regexp {timing_type : non_seq_setup_rising;\n        rise_constraint \(scalar\) \{\n          values \("([-0-9.]+)"\)} $text -> sv
if {abs($sv) < 0.001} { error "D's setup is [set sv] ns: doubling it would change nothing" }
dict set cases setup_2x [list [scale_groups $text {timing_type : non_seq_setup_rising;} 2.0] \
    figures {figures} "D's setup to WE doubled ($sv ns -> [format %.5f [expr {2 * $sv}]] ns)"]
# cap_2x: the three capacitances of pin A0 (its block, up to its closing brace).
set a [string first "    pin (A0) \{" $text]
set b [string first "\n    \}\n" $text $a]
if {$a < 0 || $b < 0} { error "no pin A0 block" }
set block [string range $text $a $b]
if {[regsub -all {((?:rise_|fall_)?capacitance) : ([0-9.]+);} $block {\1 : [format %.7f [expr {2 * \2}]];} block] != 3} { error "pin A0 has not three capacitances" }
dict set cases cap_2x [list "[string range $text 0 [expr {$a - 1}]][subst -nobackslashes -novariables $block][string range $text [expr {$b + 1}] end]" \
    figures {figures} "A0's capacitances doubled"]

set dest [file join $outdir lab5_liberty lib]
file delete -force $dest
dict for {name c} $cases {
    lassign $c t check fails what
    file mkdir [file join $dest $name]
    set f [open [file join $dest $name slice16x16.lib] w]; puts -nonewline $f $t; close $f
    set f [open [file join $dest $name EXPECT] w]
    puts $f [list lab 5 kind liberty check $check fails [lsort $fails] what $what]
    close $f
}
puts "[dict size $cases] Liberty cases in $dest"

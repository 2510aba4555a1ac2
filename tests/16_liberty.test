# 16_liberty.test -- level 2: lab 5's Liberty view (lib/mice/liberty.tcl).
# The lab 5 reference is graded at its short corner set, which writes the
# hand-over views, the Liberty files among them (tt 27 C, ss 85 C, ff 85 C:
# the short plan).  Each file must be read by OpenSTA and Yosys, carry the
# pins of the symbol, the Verilog model and the LEF, every arc, the
# characterisation's figures, and agree with the grade's t_access and
# i_sleep rows at its point.  Then every bad Liberty file generated from
# the good one (tests/cases/gen_lab5_liberty_cases.tcl) must be refused by
# the check its EXPECT names, and fail exactly the checks it lists.
#
# CI cost: the grade's three runs are the ones 12_lab5.test made (the suite
# shares one ngspice cache), and so are the characterisation's 15 decks
# (12_lab5's grade writes the same views); run alone, this file grades and
# characterises: about 4 minutes on the course's 8 cores.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set lab [mice::lab::load 5]
set ref [mice::lab::dir 5]/reference
set cell [mice::lab::get $lab cell]
set ports [mice::lab::get $lab ports]
set out [scratch grade reference]
set rep [mice::grade::run 5 $ref [dict create corners short jobs [nproc] out $out]]
set hv [expr {[dict exists $rep checks handover] ? [dict get $rep checks handover] : {pass 0 files {} details {}}}]
set files [dict filter [dict get $hv files] key liberty*]
set chars [mice::util::slurp [file join $out handover liberty_runs characterisation.dict]]
set points [lmap p [mice::lab::short_points $lab] {mice::tech::point_key $p}]

test liberty-written "the graded reference's hand-over writes a Liberty file at each of tt 27 C, ss 85 C, ff 85 C, and the hand-over check passes" -body {
    list [dict get $hv pass] [lsort [lmap f [dict values $files] {file tail $f}]]
} -result [list 1 [lsort [list $cell.lib ${cell}_ss_85C_1p2V.lib ${cell}_ff_85C_1p2V.lib]]]

test liberty-report "the report's hand-over details say what was checked in each Liberty file" -body {
    set d [dict get $hv details]
    lmap f [dict values $files] {
        expr {[string match "*Liberty [file tail $f]: all 7 checks pass*" $d] ? "ok" : "[file tail $f]: no verdict in the details"}
    }
} -result {ok ok ok}

# The expectation a check is held to, from the graded report and the
# characterisation the hand-over kept.
proc expect_at {key} {
    global lab ref cell ports rep chars out
    set p [dict get $chars $key point]
    set dirs [mice::handover::port_dirs $ref $cell $ports]
    set vp [lsort [mice::handover::verilog_ports [mice::util::slurp [file join $out handover $cell.v]] $cell]]
    set lef [mice::util::slurp [file join $out handover $cell.lef]]
    set lp [lsort [lmap {all n} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $lef] {set n}]]
    set pins [dict create symbol [mice::submission::xschem_pins [file join $ref $cell.sym]] "Verilog model" $vp LEF $lp]
    set grade {}
    foreach id {t_access i_sleep} {
        set g [mice::liberty::graded $rep schematic $id $p]
        if {$g ne ""} { dict set grade $id $g }
    }
    dict create cell $cell ports $ports dirs $dirs point $p pins $pins \
        char [dict get $chars $key char] grade $grade dir [scratch check $key]
}

foreach key $points {
    set f [expr {[string match tt_27C* $key] ? [dict get $files liberty] : [dict get $files liberty:$key]}]
    test liberty-checks-$key "the $key Liberty file passes every check (readers, pins, arcs, t_access and i_sleep agree with the grade, figures measured)" -body {
        set res [mice::liberty::check $f [expect_at $key]]
        list [lsort [lmap x $res {lindex $x 0}]] [lmap x $res {expr {[lindex $x 1] ? [continue] : $x}}]
    } -result {{access_vs_grade arcs figures leakage_vs_grade pins reader_opensta reader_yosys} {}}
}

# The committed reference view (labs/lab5_slice/handover/, written by
# `make liberty` with the full tables) must still be the circuit's: read by
# both readers, with every pin and arc, and its access table at the grade
# bench's slew and load within tolerance of today's t_access.  (Its figures
# are the full plan's, not this short run's.)
foreach key $points {
    set p [dict get $chars $key point]
    set f [file join [mice::lab::dir 5] handover [mice::liberty::lib_file $cell $p]]
    test liberty-committed-$key "the committed $key Liberty file still describes the reference (readers, pins, arcs, t_access, i_sleep)" -body {
        set res [mice::liberty::check $f [expect_at $key] {reader_opensta reader_yosys pins arcs access_vs_grade leakage_vs_grade}]
        lmap x $res {expr {[lindex $x 1] ? [continue] : $x}}
    } -result {}
}

# The bad files, from today's good tt file.
set tkey [lindex $points 0]
set cases [scratch cases]
file delete -force $cases
exec [info nameofexecutable] [file join $::root tests cases gen_lab5_liberty_cases.tcl] $cases [dict get $files liberty]
set found [lsort [glob -nocomplain -directory [file join $cases lab5_liberty lib] -types d *]]
test liberty-cases-generated "the bad Liberty cases are generated" -body {
    lmap c $found {file tail $c}
} -result {access_2x arc_missing cap_2x leakage_2x pin_missing pin_renamed setup_2x syntax_error table_malformed units_ps}

foreach c $found {
    set name [file tail $c]
    set e [mice::util::slurp [file join $c EXPECT]]
    test liberty-case-$name "bad Liberty $name ([dict get $e what]) is refused by [dict get $e check], failing exactly {[dict get $e fails]}" -body {
        set x [expect_at $tkey]
        dict set x dir [scratch check case $name]
        set res [mice::liberty::check [file join $c $cell.lib] $x]
        set failed [lsort [lmap r $res {expr {[lindex $r 1] ? [continue] : [lindex $r 0]}}]]
        list [expr {[dict get $e check] in $failed}] $failed
    } -result [list 1 [dict get $e fails]]
}

cleanupTests

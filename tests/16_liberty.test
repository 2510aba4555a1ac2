# 16_liberty.test -- level 2: lab 5's Liberty view (lib/mice/liberty.tcl).
# The lab 5 reference is graded at its short corner set and its hand-over
# views are written, the Liberty file among them (the short plan, at tt
# 27 C only in the suite: tests/common.tcl).  It must be read by OpenSTA and
# Yosys, carry the pins of the symbol, the Verilog model and the LEF, every
# arc, the characterisation's figures, and agree with the grade's t_access
# and i_sleep rows at its point; the committed files of all three points
# are held to the grade the same way.  Then every bad Liberty file generated from
# the good one (tests/cases/gen_lab5_liberty_cases.tcl) must be refused by
# the check its EXPECT names, and fail exactly the checks it lists.
#
# The file this run writes is characterised on the reference's schematic
# view (schematic_only, tests/common.tcl: the slice's extracted view misses
# rows, so the grade hands nothing over); the committed files are the
# schematic view's full tables (`make liberty WRITE=1 VIEW=schematic`),
# checked against the grade.
#
# CI cost: the grade's runs are the ones 12_lab5.test made (the suite
# shares one ngspice cache), and so is the characterisation (shared by
# lock with 12_lab5's hand-over).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set lab [mice::lab::load 5]
set ref [mice::lab::dir 5]/reference
set cell [mice::lab::get $lab cell]
set ports [mice::lab::get $lab ports]
set out [scratch grade reference]
set rep [mice::grade::run 5 $ref [dict create corners short jobs [nproc] out $out]]
# The reference misses extracted rows (UNMET.md): its views are built from
# its schematic view, as 12_lab5.test does (schematic_only).
set srep [schematic_only $rep]
set hv [mice::handover::views $lab $ref $srep $out]
if {$hv eq ""} { set hv {pass 0 files {} details {}} }
set files [dict filter [dict get $hv files] key liberty*]
set chars [mice::util::slurp [file join $out handover liberty_runs characterisation.dict]]
# the points characterised here (tt 27 C), and every short point (the
# committed files)
set points [dict keys $chars]
set shortpts {}
foreach p [mice::lab::short_points $lab] { dict set shortpts [mice::tech::point_key $p] $p }

test liberty-written "the graded reference's hand-over writes its Liberty file at tt 27 C (the points the suite characterises), and the hand-over check passes" -body {
    list [dict get $hv pass] $points [lsort [lmap f [dict values $files] {file tail $f}]]
} -result [list 1 $mice::liberty::grade_points [list $cell.lib]]

test liberty-report "the report's hand-over details say what was checked in each Liberty file" -body {
    set d [dict get $hv details]
    lmap f [dict values $files] {
        expr {[string match "*Liberty [file tail $f]: all 7 checks pass*" $d] ? "ok" : "[file tail $f]: no verdict in the details"}
    }
} -result {ok}

# The expectation a check is held to, from the graded report and the
# characterisation the hand-over kept.
proc expect_at {key {view schematic}} {
    global lab ref cell ports rep chars out shortpts
    set p [dict get $shortpts $key]
    set dirs [mice::handover::port_dirs $ref $cell $ports]
    set vp [lsort [mice::handover::verilog_ports [mice::util::slurp [file join $out handover $cell.v]] $cell]]
    set lef [mice::util::slurp [file join $out handover $cell.lef]]
    set lp [lsort [lmap {all n} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $lef] {set n}]]
    set pins [dict create symbol [mice::submission::xschem_pins [file join $ref $cell.sym]] "Verilog model" $vp LEF $lp]
    set grade {}
    foreach id {t_access i_sleep} {
        set g [mice::liberty::graded $rep $view $id $p]
        if {$g ne ""} { dict set grade $id $g }
    }
    # The characterisation's figures where this run made them; at a point
    # it did not, the grade bench's slew and load (the probe) as the
    # committed file states them (the access check looks its table up
    # there), and no figures to compare (the committed checks ask for none).
    if {[dict exists $chars $key char]} {
        set char [dict get $chars $key char]
    } else {
        set char [dict create probe [stated_probe [file join [mice::lab::dir 5] handover [mice::liberty::lib_file $cell $p]]]]
    }
    dict create cell $cell ports $ports dirs $dirs point $p pins $pins \
        char $char grade $grade dir [scratch check $key]
}
# The grade bench's rail transition and data-line load a Liberty file's
# header states ({slew S load F}, SI), or an error.
proc stated_probe {f} {
    set t [string map {"\n * " " "} [mice::util::slurp $f]]
    if {![regexp {its driver gives the rail a ([0-9.eE+-]+) ns transition, its sense amplifier a ([0-9.eE+-]+) pF load} $t -> s l]} {
        error "[file tail $f] states no grade bench slew and load"
    }
    dict create slew [expr {$s * 1e-9}] load [expr {$l * 1e-12}]
}

foreach key $points {
    set f [expr {[string match tt_27C* $key] ? [dict get $files liberty] : [dict get $files liberty:$key]}]
    test liberty-checks-$key "the $key Liberty file passes every check (readers, pins, arcs, t_access and i_sleep agree with the grade, figures measured)" -body {
        set res [mice::liberty::check $f [expect_at $key]]
        list [lsort [lmap x $res {lindex $x 0}]] [lmap x $res {expr {[lindex $x 1] ? [continue] : $x}}]
    } -result {{access_vs_grade arcs figures leakage_vs_grade pins reader_opensta reader_yosys} {}}
}

# The committed reference view (labs/lab5_slice/handover/, written by
# `make liberty WRITE=1 VIEW=schematic` with the full tables, from the view
# its header names; the extracted layout, the view IP is handed over on,
# does not characterise yet: UNMET.md) must still be the circuit's: read
# by both readers, with every pin and arc, its access table at the grade
# bench's slew and load (measured by this run's probe at tt 27 C, as the
# file states it at the points this run does not characterise) within
# tolerance of today's t_access on that view, and its sleep leakage within
# tolerance of today's i_sleep.  (Its figures are the full plan's, not
# this short run's.)
proc committed_view {f} {
    if {[regexp {\((schematic|extracted) view} [mice::util::slurp $f] -> v]} { return $v }
    return "none named"
}
test liberty-committed-view "the committed Liberty files name their view, and where it is not the extracted layout (the view IP is handed over on) the unmet list says it is not built" -body {
    set listed 0
    foreach u [dict get [mice::unmet::load] unbuilt] {
        if {[dict get $u lab] == 5 && [dict get $u kind] eq "view" && [string match "*Liberty*extracted*" [dict get $u what]]} { set listed 1 }
    }
    lmap f [lsort [glob -directory [file join [mice::lab::dir 5] handover] *.lib]] {
        set v [committed_view $f]
        expr {$v eq "extracted" || ($v eq "schematic" && $listed) ? "ok" : "[file tail $f]: $v view[expr {$listed ? {} : {, and the unmet list does not say the extracted one is not built}}]"}
    }
} -result {ok ok ok}

dict for {key p} $shortpts {
    set f [file join [mice::lab::dir 5] handover [mice::liberty::lib_file $cell $p]]
    test liberty-committed-$key "the committed $key Liberty file still describes the reference (readers, pins, arcs, t_access, i_sleep)" -body {
        set res [mice::liberty::check $f [expect_at $key [committed_view $f]] {reader_opensta reader_yosys pins arcs access_vs_grade leakage_vs_grade}]
        lmap x $res {expr {[lindex $x 1] ? [continue] : $x}}
    } -result {}
}

# ---- known answers: each constraint under the edge it constrains --------
# A write trial's pass or fail is made up here from the D edge the trial's
# own stimulus gives (read off its timeline, not from the characterisation's
# "writing a 1/0" label): D rising at the setup point needs 300 ps, falling
# 100 ps; D rising at the hold point (after WE) needs 700 ps, falling 200
# ps; WE 250 ps before the rails fall.  The constraints go through the
# library's own reduction and writer into a Liberty file, and OpenSTA, which
# applies rise_constraint to a rising constrained pin, must report each
# check at its own edge: a swapped edge shows as the other figure.
proc known_answer_lib {c} {
    global cell ports lab ref
    set need {setup,rise 300e-12 setup,fall 100e-12 hold,rise 700e-12 hold,fall 200e-12 we 250e-12}
    set all {}
    foreach kind {d we} {
        set offsets [expr {$kind eq "d" ? [lmap r {0 1 2 3 4 5 6 7 8} {set o [expr {50e-12 + $r * 100e-12}]; list $o $o $o $o}] \
                                         : [lmap r {0 1 2 3 4 5} {set o [expr {50e-12 + $r * 100e-12}]; list $o $o}]}]
        set s [mice::liberty::write_seq $ports $kind $offsets]
        set tl [dict get $s tl]
        set M {}
        foreach tr [dict get $s trials] {
            set k [dict get $tr k]
            set target [dict get $tr target]
            # the trial's WE rise (50 %) and the edge of each D bit around it
            set we [lindex [lmap e [mice::liberty::tl_edges $tl WE] {expr {[lindex $e 3] == 1 ? [lindex $e 0] + [lindex $e 1] / 2.0 : [continue]}}] [expr {$k * 2 - 1}]]
            foreach b {0 1 2 3} off [expr {$kind eq "d" ? [dict get $tr offsets] : [concat [dict get $tr offsets] [dict get $tr offsets]]}] {
                if {$kind eq "d"} {
                    set check [expr {$b < 2 ? "setup" : "hold"}]
                    set at [expr {$check eq "setup" ? $we - $off : $we + $off}]
                    set dir ""
                    foreach e [mice::liberty::tl_edges $tl D$b] {
                        if {abs([lindex $e 0] + [lindex $e 1] / 2.0 - $at) < 1e-13} { set dir [expr {[lindex $e 3] > [lindex $e 2] ? "rise" : "fall"}] }
                    }
                    if {$dir eq ""} { error "no D$b edge at the trial's [format %.4g $at] s" }
                    set ok [expr {$off >= [dict get $need $check,$dir] - 1e-15}]
                } else {
                    set ok [expr {$off >= [dict get $need we] - 1e-15}]
                }
                dict set M rb${k}_$b [expr {$ok ? (($target >> $b) & 1 ? 0.5 : -0.5) : 0.0}]
            }
        }
        dict for {name trials} [mice::liberty::trial_results $kind $s $M] { dict lappend all $name {*}$trials }
    }
    dict set c constraints [mice::liberty::constraints_of $all]
    set p [mice::tech::point tt 27]
    set f [scratch known known.lib]
    mice::util::spit $f [mice::liberty::write_lib $cell $ports [mice::handover::port_dirs $ref $cell $ports] $c $p "" "known answers"]
    return $f
}

# OpenSTA's check figure for each arc WE ^ -> D0 E (hold and setup) and AB0 v -> WE ^.
proc sta_checks {lib} {
    set d [scratch known sta]
    file mkdir $d
    mice::util::spit [file join $d top.v] "module t (AB0, WE, D0);\n  input AB0, WE, D0;\n  slice16x16 u1 (.AB0(AB0), .WE(WE), .D0(D0));\nendmodule\n"
    mice::util::spit [file join $d r.tcl] "read_liberty [list $lib]\nread_verilog top.v\nlink_design t\nreport_dcalc -from u1/WE -to u1/D0 -digits 4\nreport_dcalc -from u1/AB0 -to u1/WE -digits 4\nexit\n"
    set r [mice::util::run $d 120 [list sta -no_init -exit r.tcl] [file join $d sta.log]]
    set out {}
    set type ""
    # sections part at dotted lines; an arc of the same type as the one
    # before it has no "Arc type" line of its own
    foreach sec [split [regsub -all {\.{10,}} [dict get $r output] \x01] \x01] {
        regexp {Arc type: non-sequential (setup|hold)} $sec -> type
        if {[regexp {\n(\S+ [v^]) -> (\S+ [v^])\n} $sec -> from to] && [regexp {Check = ([-0-9.]+)} $sec -> v]} {
            dict set out "$type $from -> $to" $v
        }
    }
    return $out
}

test liberty-known-edges "known answers through the reduction, the writer and OpenSTA: each setup and hold figure under the edge of D it constrains, WE's setup at its rise" -body {
    set f [known_answer_lib [dict get $chars [lindex $points 0] char]]
    set got [sta_checks $f]
    # each threshold is found within the sweep's 100 ps step
    lmap {arc want} {
        {setup WE ^ -> D0 ^} 0.35 {setup WE ^ -> D0 v} 0.15 {hold WE ^ -> D0 ^} 0.75 {hold WE ^ -> D0 v} 0.25 {setup AB0 v -> WE ^} 0.25
    } {
        set v [expr {[dict exists $got $arc] ? [dict get $got $arc] : "none"}]
        expr {[string is double -strict $v] && abs($v - $want) <= 0.051 ? "ok" : "$arc: OpenSTA $v ns, the trials' answer about $want ns"}
    }
} -result {ok ok ok ok ok}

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

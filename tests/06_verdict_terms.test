# 06_verdict_terms.test -- level 0, no simulator: every term of every lab
# verdict that has more than one, alone just past its limit while every
# other term is inside, through the lab's own offline procedure and the
# grade's own row evaluation (mice::grade::evaluate), and the same through
# the Monte Carlo checks (mice::mc::row_stats, mice::mc::figure).
#
# 03_gates holds each gate to its limit with the offline procedure replaced
# by one that returns the value it is given, and 04_reductions holds each
# reduction to its extreme value; here each term is held to its limit
# through the grade's verdict, and nothing is replaced: a
# term the procedure forgets (a loop over qend_* that matches nothing, a
# step left out, a search cycle not checked) passes its just-past case and
# the test fails.  The measures a point logs are built under the names the
# lab's own extract.meas gives them, rendered by the grade's own deck
# builder (mice::bench::deck): a name the test does not know stops it, and
# a term kind that renders no measure (a renamed .meas) leaves its row
# short of terms, which fails too.  What a step reads (lab 1's selected
# wordline, lab 6's output that must rise) comes from the rendered .meas
# lines, not from the procedure's own tables; lab 5's written data and lab
# 6's memory-check signs come from the lab's stimulus (stimuli.tcl), held
# to the rendered names.
#
# The multi-term verdicts and their terms (each a case just inside and just
# past, 0.1 % of the limit, the rest of the point's measures well inside):
#   lab 1  t_wl_rise, t_wl_fall  each step's delay (16)
#          wl_high   each step's selected wordline level (16)
#          wl_low    each step's every deselected wordline level (16 x 15)
#   lab 2  t_eq      each graded precharge's settling time (2)
#          v_pch     each graded precharge's BL and BLB level (2 x 2)
#   lab 3  t_low     each graded write's bitline fall (2)
#          wr_trip   each write's flip time (2), and each write's node
#                    written low at the end of the step, held below 10 % of
#                    VDD (2)
#   lab 4  v_sense   each read's differential with its sign (4)
#          t_mux     each read's lag (4)
#   lab 5  t_wake    the wake-up read's time per bit (4) and its data per
#                    bit (4: the sign, which the pattern row also holds)
#          pattern   every read's margin per bit (8 x 4)
#          t_access  every read after the wake-up read, per bit (7 x 4)
#          (i_sleep has one term)
#   lab 6  t_resolve each read at the array's swing (2)
#          v_read    each read (4)
#          memory    each memory-check read (2; the offset is refused too)
#          offset    |vos| either sign (2), and each search cycle's decision:
#                    half VDD apart (8), of the right sign (8), a cycle
#                    within the search's 4 mV of the flip exempt (8)
#   Monte Carlo (labs 4 and 6): each row's yield over 30 samples, one
#          sample with one term just past; lab 6's figures (spread just
#          inside and past, one sample whose offset is refused by one term)
#   lab 5's power rule: an lvt device on VDD, a sub-cell's device on VDD
#          through its port, a standard-Vt pfet that is no header, no
#          header (each alone, through the grader's netlist parser)
#   the extraction guard: each of two nets alone 2.01 % off
# The physical verdicts' terms (LVS: match, property errors, pins, black
# box; the device sizes against the kit's tolerance; the DRC decks at a
# width limit) are run with the real tools in 48_lvs_tolerance.  Each of
# the grade's physical checks alone (Magic or KLayout, each LVS term, the
# rules) failing its check is 03_gates's grade-physical-faults.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval vt {
    # how far inside or past a limit a case lies, relative to the limit
    variable rel 1e-3
}

set labs {}
foreach n [mice::lab::list_labs] { dict set labs $n [mice::lab::load $n] }

proc vt::row {lab id} {
    foreach r [dict get $lab rows] { if {[dict get $r id] eq $id} { return $r } }
    error "lab [dict get $lab number] has no row $id"
}

# The first point ROW is graded at.
proc vt::point_of {lab id} {
    set row [row $lab $id]
    foreach p [mice::lab::row_points $lab $row] {
        if {[mice::lab::limit_at $row [dict get $p process]] ne ""} { return $p }
    }
    error "row $id has no point with a limit"
}

# The row's limit at POINT in SI units, moved inside and past by rel:
# {inside past}.
proc vt::edge {lab id point} {
    variable rel
    set row [row $lab $id]
    set l [mice::lab::limit_at $row [dict get $point process]]
    # (a row not graded at POINT: its terms are left out there)
    if {$l eq ""} { return {{} {}} }
    set l [expr {$l * [mice::util::unit_scale [dict get $row unit]]}]
    if {[dict get $row bound] eq "max"} {
        return [list [expr {$l * (1 - $rel)}] [expr {$l * (1 + $rel)}]]
    }
    list [expr {$l * (1 + $rel)}] [expr {$l * (1 - $rel)}]
}

# Every row graded at POINT on measures M through the grade: the ids of
# those that fail, sorted.
proc vt::failing {lab point M} {
    set key [mice::tech::point_key $point]
    set rows [mice::grade::evaluate $lab [dict create schematic/$key [dict create status ok measures $M]] \
        [dict create $key $point] schematic]
    if {![llength $rows]} { error "no row graded at $key" }
    set out {}
    foreach r $rows { if {![dict get $r pass]} { lappend out [dict get $r id] } }
    lsort $out
}

# Setters: each takes the term's value V (SI) and the measures M.
proc vt::put {name v M} { dict set M $name $v; return $M }
proc vt::after {name ref v M} { dict set M $name [expr {[dict get $M $ref] + $v}]; return $M }
proc vt::pct {name v M} { dict set M $name [expr {$v / 100.0 * [dict get $M vdd_level]}]; return $M }
proc vt::signed {name sign v M} { dict set M $name [expr {$sign * $v}]; return $M }
proc vt::signed_pct {name sign v M} { dict set M $name [expr {$sign * $v / 100.0 * [dict get $M vdd_level]}]; return $M }

# A term: ROW's quantity formed by SETTER alone at the row's limit (just
# inside passes, just past fails that row and nothing else), or with
# explicit values and the rows each must fail.
proc vt::term {lab id point label setter} {
    lassign [edge $lab $id $point] in past
    dict create row $id label $label set $setter inside $in past $past fails_inside {} fails_past [list $id]
}
proc vt::term_at {id label setter in past fails_in fails_past} {
    dict create row $id label $label set $setter inside $in past $past fails_inside [lsort $fails_in] fails_past [lsort $fails_past]
}

# Hold every term of TERMS on BASE at POINT: a line per case that does not
# come out as its term says.
proc vt::check_terms {lab point base terms} {
    set bad {}
    if {[set f [failing $lab $point $base]] ne ""} { lappend bad "the base measures fail {$f}" }
    foreach t $terms {
        foreach side {inside past} {
            set M [{*}[dict get $t set] [dict get $t $side] $base]
            set got [failing $lab $point $M]
            if {$got ne [dict get $t fails_$side]} {
                lappend bad "[dict get $t row] [dict get $t label] just $side: failing {$got}, expected {[dict get $t fails_$side]}"
            }
        }
    }
    return $bad
}

# How many terms each row has, to be held to what the rendering gives.
proc vt::count {terms} {
    set out {}
    foreach t $terms { dict incr out "[dict get $t row] [lindex [dict get $t label] 0]" }
    lsort -stride 2 $out
}

# ---- per lab: the base measures (every term well inside) and the terms ----
# Each base_N assigns every rendered name, and stops on a name it does not
# know; each terms_N walks the rendered names.

namespace eval vt1 {}
proc vt1::base {names lines vdd} {
    set M [dict create]
    foreach n $names {
        switch -regexp -matchvar m -- $n {
            {^t[rf]_\d+$} { dict set M $n 300e-12 }
            {^lv_(\d+)_(\d+)$} {
                lassign $m - k w
                dict set M $n [expr {$w == [selected $lines $k] ? $vdd : 0.0}]
            }
            {^vdd_level$} { dict set M $n $vdd }
            default { error "lab 1: unknown measure $n" }
        }
    }
    return $M
}
# The wordline step K selects: the target of its rise delay.
proc vt1::selected {lines k} {
    if {![regexp -nocase {TARG v\(WL(\d+)\)} [dict get $lines tr_$k] -> w]} { error "tr_$k does not target a wordline" }
    return $w
}
proc vt1::terms {lab names lines point} {
    set out {}
    foreach n $names {
        if {[regexp {^tr_(\d+)$} $n]} { lappend out [vt::term $lab t_wl_rise $point "step $n" [list vt::put $n]] }
        if {[regexp {^tf_(\d+)$} $n]} { lappend out [vt::term $lab t_wl_fall $point "step $n" [list vt::put $n]] }
        if {[regexp {^lv_(\d+)_(\d+)$} $n -> k w]} {
            if {$w == [selected $lines $k]} {
                lappend out [vt::term $lab wl_high $point "selected $n" [list vt::pct $n]]
            } else {
                lappend out [vt::term $lab wl_low $point "deselected $n" [list vt::pct $n]]
            }
        }
    }
    return $out
}

namespace eval vt2 {}
proc vt2::base {names lines vdd} {
    set M [dict create]
    foreach n $names {
        switch -regexp -matchvar m -- $n {
            {^tp_(\d+)$} { dict set M $n [expr {[lindex $m 1] * 1e-9}] }
            {^bl_\d+$} - {^blb_\d+$} - {^vdd_level$} { dict set M $n $vdd }
            {^teq_\d+$} {}
            default { error "lab 2: unknown measure $n" }
        }
    }
    foreach n $names { if {[regexp {^teq_(\d+)$} $n -> k]} { dict set M $n [expr {[dict get $M tp_$k] + 150e-12}] } }
    return $M
}
proc vt2::terms {lab names lines point} {
    set out {}
    foreach n $names {
        if {[regexp {^teq_(\d+)$} $n -> k]} { lappend out [vt::term $lab t_eq $point "settling $n" [list vt::after $n tp_$k]] }
        if {[regexp {^blb?_\d+$} $n]} { lappend out [vt::term $lab v_pch $point "level $n" [list vt::pct $n]] }
    }
    return $out
}

namespace eval vt3 {}
proc vt3::base {names lines vdd} {
    set M [dict create]
    foreach n $names {
        switch -regexp -matchvar m -- $n {
            {^twe_(\d+)$} { dict set M $n [expr {[lindex $m 1] * 1e-9}] }
            {^twl_(\d+)$} { dict set M $n [expr {[lindex $m 1] * 1e-9 + 0.2e-9}] }
            {^qend_\d+$} { dict set M $n 0.0 }
            {^vdd_level$} { dict set M $n $vdd }
            {^tlow_\d+$} - {^tflip_\d+$} {}
            default { error "lab 3: unknown measure $n" }
        }
    }
    foreach n $names {
        if {[regexp {^tlow_(\d+)$} $n -> k]} { dict set M $n [expr {[dict get $M twe_$k] + 250e-12}] }
        if {[regexp {^tflip_(\d+)$} $n -> k]} { dict set M $n [expr {[dict get $M twl_$k] + 250e-12}] }
    }
    return $M
}
proc vt3::terms {lab names lines point} {
    set out {}
    set vdd [dict get $point vdd]
    foreach n $names {
        if {[regexp {^tlow_(\d+)$} $n -> k]} { lappend out [vt::term $lab t_low $point "fall $n" [list vt::after $n twe_$k]] }
        if {[regexp {^tflip_(\d+)$} $n -> k]} { lappend out [vt::term $lab wr_trip $point "flip $n" [list vt::after $n twl_$k]] }
        # the cell must hold the written value: the node written low below
        # 10 % of VDD at the end of the step (the flip itself in time)
        if {[regexp {^qend_\d+$} $n]} {
            lappend out [vt::term_at wr_trip "held $n" [list vt::put $n] [expr {0.1 * $vdd * (1 - $vt::rel)}] [expr {0.1 * $vdd * (1 + $vt::rel)}] {} wr_trip]
        }
    }
    return $out
}

namespace eval vt4 {}
proc vt4::base {names lines vdd} {
    set M [dict create]
    foreach n $names {
        switch -regexp -matchvar m -- $n {
            {^dp_\d+$} { dict set M $n 0.3 }
            {^dn_\d+$} { dict set M $n -0.3 }
            {^twl_(\d+)$} { dict set M $n [expr {[lindex $m 1] * 1e-9}] }
            {^vdd_level$} { dict set M $n $vdd }
            {^tbl_\d+$} - {^tsn_\d+$} {}
            default { error "lab 4: unknown measure $n" }
        }
    }
    foreach n $names {
        if {[regexp {^tbl_(\d+)$} $n -> k]} { dict set M $n [expr {[dict get $M twl_$k] + 100e-12}] }
    }
    foreach n $names {
        if {[regexp {^tsn_(\d+)$} $n -> k]} { dict set M $n [expr {[dict get $M tbl_$k] + 50e-12}] }
    }
    return $M
}
proc vt4::terms {lab names lines point} {
    set out {}
    foreach n $names {
        if {[regexp {^dp_\d+$} $n]} { lappend out [vt::term $lab v_sense $point "read $n" [list vt::signed $n 1]] }
        if {[regexp {^dn_\d+$} $n]} { lappend out [vt::term $lab v_sense $point "read $n" [list vt::signed $n -1]] }
        if {[regexp {^tsn_(\d+)$} $n -> k]} { lappend out [vt::term $lab t_mux $point "lag $n" [list vt::after $n tbl_$k]] }
    }
    return $out
}

# Lab 5: the pattern's reads (stimuli.tcl's reads: sample step -> cycle,
# data, s0 the read's first step), held to the rendered names: every rd_
# name is a read's sample step, every tv_ name a read's first step.
namespace eval vt5 {}
proc vt5::reads {names} {
    set reads [set mice::labs::lab5::reads]
    set rd [lsort -unique [lmap n $names {expr {[regexp {^rd_(\d+)_\d+$} $n -> k] ? $k : [continue]}}]]
    set tv [lsort -unique [lmap n $names {expr {[regexp {^tv_(\d+)_\d+$} $n -> k] ? $k : [continue]}}]]
    if {$rd ne [lsort [dict keys $reads]]} { error "lab 5: rendered read samples {$rd}, the stimulus's {[dict keys $reads]}" }
    if {$tv ne [lsort [lmap {k r} $reads {dict get $r s0}]]} { error "lab 5: rendered read starts {$tv} differ from the stimulus's" }
    return $reads
}
proc vt5::bit {r b} { expr {([dict get $r data] >> $b) & 1 ? 1 : -1} }
proc vt5::base {names lines vdd} {
    set reads [reads $names]
    set M [dict create]
    foreach n $names {
        switch -regexp -matchvar m -- $n {
            {^i_sleep$} { dict set M $n -50e-9 }
            {^t_sleep$} { dict set M $n 1e-9 }
            {^ta_(\d+)$} { dict set M $n [expr {[lindex $m 1] * 1e-9}] }
            {^nx_\d+_\d+$} { dict set M $n 0.0 }
            {^nt_\d+_\d+$} { dict set M $n missing }
            {^rd_\d+_\d+$} - {^tv_\d+_\d+$} {}
            {^vdd_level$} { dict set M $n $vdd }
            {^q_pattern$} { dict set M $n 1e-12 }
            default { error "lab 5: unknown measure $n" }
        }
    }
    dict for {ks r} $reads {
        set k0 [dict get $r s0]
        foreach b {0 1 2 3} {
            dict set M rd_${ks}_$b [expr {[bit $r $b] * 0.3}]
            # the wake-up read 2 ns after SLEEP falls, the others 400 ps after their address
            dict set M tv_${k0}_$b [expr {[dict get $r cycle] == 2 ? [dict get $M t_sleep] + 2e-9 : [dict get $M ta_$k0] + 400e-12}]
        }
    }
    return $M
}
proc vt5::terms {lab names lines point} {
    set reads [reads $names]
    set out [list [vt::term $lab i_sleep $point "supply i_sleep" [list vt::signed i_sleep -1]]]
    dict for {ks r} $reads {
        set k0 [dict get $r s0]
        foreach b {0 1 2 3} {
            set s [bit $r $b]
            lappend out [vt::term $lab pattern $point "margin rd_${ks}_$b" [list vt::signed rd_${ks}_$b $s]]
            if {[dict get $r cycle] == 2} {
                lappend out [vt::term $lab t_wake $point "time tv_${k0}_$b" [list vt::after tv_${k0}_$b t_sleep]]
                # the first access's data: the right sign, however small
                # (the pattern's 100 mV fails then), or the wrong one
                lappend out [vt::term_at t_wake "data rd_${ks}_$b" [list vt::signed rd_${ks}_$b $s] 1e-4 -1e-4 pattern {t_wake pattern}]
            } else {
                lappend out [vt::term $lab t_access $point "access tv_${k0}_$b" [list vt::after tv_${k0}_$b ta_$k0]]
            }
        }
    }
    return $out
}

# Lab 6: a read's sign from the output its time targets; the memory
# check's from the stimulus (sense_steps), held to the rendered names.
namespace eval vt6 {}
proc vt6::steps {names lines} {
    set steps [set mice::labs::lab6::sense_steps]
    set out {}
    dict for {k kd} $steps {
        lassign $kd kind d
        set want [dict get {r {q_ qb_ tr_} m {q_ qb_ tm_} s {dsar_ dd_} h {hd_} c {}} $kind]
        foreach p $want { if {"$p$k" ni $names} { error "lab 6: step $k ($kind) renders no $p$k" } }
        if {$kind in {r m}} {
            regexp -nocase {TARG v\((DOUTB?)\)} [dict get $lines t${kind}_$k] -> o
            set s [expr {[string toupper $o] eq "DOUT" ? 1 : -1}]
            if {$s != ($d > 0 ? 1 : -1)} { error "lab 6: step $k targets $o, the stimulus's D is $d" }
        } else {
            set s [expr {$d > 0 ? 1 : -1}]
        }
        dict set out $k [list $kind $s]
    }
    return $out
}
# The search's cycles are given +-30 mV, beyond any offset the cases set.
proc vt6::base {names lines vdd} {
    set steps [steps $names $lines]
    set M [dict create vos 2e-3 vdd_level $vdd]
    set i 0
    dict for {k ks} $steps {
        lassign $ks kind s
        switch -- $kind {
            r - m {
                dict set M q_$k [expr {$s > 0 ? $vdd : 0.0}]
                dict set M qb_$k [expr {$s > 0 ? 0.0 : $vdd}]
                dict set M t${kind}_$k [expr {$kind eq "r" ? 200e-12 : 300e-12}]
            }
            s {
                set dk [expr {[incr i] % 2 ? 30e-3 : -30e-3}]
                dict set M dsar_$k $dk
                dict set M dd_$k [expr {$dk > 0 ? $vdd : -$vdd}]
            }
            h { dict set M hd_$k [expr {$s * $vdd}] }
        }
    }
    foreach n $names { if {![dict exists $M $n]} { error "lab 6: unknown measure $n" } }
    return $M
}
proc vt6::read {k s v M} {
    set x [expr {$v / 100.0 * [dict get $M vdd_level]}]
    dict set M q_$k [expr {$s > 0 ? $x : 0.0}]
    dict set M qb_$k [expr {$s > 0 ? 0.0 : $x}]
    return $M
}
# A search cycle DIST (signed) from the flip point, undecided.
proc vt6::undecided {k dist M} {
    dict set M dsar_$k [expr {[dict get $M vos] + $dist}]
    dict set M dd_$k 0.0
    return $M
}
proc vt6::terms {lab names lines point} {
    set vdd [dict get $point vdd]
    set tol [set mice::labs::lab6::vos_tol]
    set out {}
    foreach sign {1 -1} {
        lappend out [vt::term $lab offset $point "flip vos ($sign)" [list vt::signed vos $sign]]
    }
    dict for {k ks} [steps $names $lines] {
        lassign $ks kind s
        switch -- $kind {
            r {
                lappend out [vt::term $lab t_resolve $point "resolve tr_$k" [list vt::put tr_$k]]
                lappend out [vt::term $lab v_read $point "read $k" [list vt6::read $k $s]]
            }
            m { lappend out [vt::term $lab v_read $point "read $k" [list vt6::read $k $s]] }
            h {
                lassign [vt::edge $lab memory $point] in past
                lappend out [vt::term_at memory "memory hd_$k" [list vt::signed_pct hd_$k $s] $in $past {} {memory offset}]
            }
            s {
                set dk [expr {[dict get [base $names $lines $vdd] dsar_$k] > 0 ? 1 : -1}]
                lappend out [vt::term_at offset "decided dd_$k" [list vt::signed dd_$k $dk] [expr {0.5 * $vdd * (1 + $vt::rel)}] [expr {0.5 * $vdd * (1 - $vt::rel)}] {} offset]
                lappend out [vt::term_at offset "sign dd_$k" [list vt::signed dd_$k $dk] $vdd [expr {-$vdd}] {} offset]
                lappend out [vt::term_at offset "exempt dsar_$k" [list vt6::undecided $k] [expr {$dk * $tol * (1 - $vt::rel)}] [expr {$dk * $tol * (1 + $vt::rel)}] {} offset]
            }
        }
    }
    return $out
}

# ---- the rows: every term of every lab at the first point of its row ----

# The terms of every row of LAB, grouped by point: point key -> {point base terms}.
proc vt::lab_cases {n lab} {
    set out {}
    foreach r [dict get $lab rows] {
        set p [point_of $lab [dict get $r id]]
        set key [mice::tech::point_key $p]
        if {[dict exists $out $key]} continue
        lassign [rendered_measures $lab $p] names lines
        set base [vt${n}::base $names $lines [dict get $p vdd]]
        set terms [lmap t [vt${n}::terms $lab $names $lines $p] {
            expr {[dict get $t row] in [lmap x [dict get $lab rows] {expr {$key in [lmap q [mice::lab::row_points $lab $x] {mice::tech::point_key $q}] ? [dict get $x id] : [continue]}}] ? $t : [continue]}
        }]
        dict set out $key [list $p $base $terms]
    }
    return $out
}

# What each lab's rendering must give: row and term kind -> count.
set expect_terms {
    1 {{t_wl_fall step} 16 {t_wl_rise step} 16 {wl_high selected} 16 {wl_low deselected} 240}
    2 {{t_eq settling} 2 {v_pch level} 4}
    3 {{t_low fall} 2 {wr_trip flip} 2 {wr_trip held} 2}
    4 {{t_mux lag} 4 {v_sense read} 4}
    5 {{i_sleep supply} 1 {pattern margin} 32 {t_access access} 28 {t_wake data} 4 {t_wake time} 4}
    6 {{memory memory} 2 {offset decided} 8 {offset exempt} 8 {offset flip} 2 {offset sign} 8 {t_resolve resolve} 2 {v_read read} 4}
}

dict for {n lab} $labs {
    # a measure the test does not know, or a term without its measure, stops the lab here
    if {[catch {vt::lab_cases $n $lab} cases]} {
        test terms-lab$n-count "lab $n: the rendered extract.meas gives every term of every row its measures" -body { set cases } -result {}
        continue
    }
    set all {}
    dict for {key c} $cases { lappend all {*}[lindex $c 2] }
    test terms-lab$n-count "lab $n: the rendered extract.meas gives every term of every row its measures" -body {
        vt::count $all
    } -result [expr {[dict exists $expect_terms $n] ? [lsort -stride 2 [dict get $expect_terms $n]] : "(no expectation for lab $n)"}]
    test terms-lab$n "lab $n: each term of each row alone, just inside its limit passes and just past fails that row alone, through the lab's offline procedure and the grade" -body {
        set bad {}
        dict for {key c} $cases {
            lassign $c p base terms
            lappend bad {*}[vt::check_terms $lab $p $base $terms]
        }
        set bad
    } -result {}
}

# The issue's case, named: lab 3's write that flips in time but does not
# hold (the node written low ends just above 10 % of VDD) fails wr_trip,
# with the note saying why.
test terms-lab3-held-note {lab 3: a write that flips in time but ends with its low node at 10.1 % of VDD fails wr_trip, the note naming the step} -body {
    set lab [dict get $labs 3]
    set p [vt::point_of $lab wr_trip]
    lassign [rendered_measures $lab $p] names lines
    set M [vt3::base $names $lines [dict get $p vdd]]
    set n [lindex [lsearch -all -inline -regexp $names {^qend_}] end]
    dict set M $n [expr {0.101 * [dict get $p vdd]}]
    set key [mice::tech::point_key $p]
    set r [lindex [mice::grade::evaluate $lab [dict create schematic/$key [dict create status ok measures $M]] [dict create $key $p] schematic] 0]
    list [dict get $r id] [dict get $r pass] [dict get $r marks] [string match "*step [string range $n 5 end] failed*does not hold*" [dict get $r note]]
} -result {wr_trip 0 0 1}

# ---- Monte Carlo: each term through the yield and the figures ----------------

# The Monte Carlo samples of the lab's base measures with term T: every
# sample just inside, but sample ODD (0: none) with the term's SIDE value.
proc vt::mc_samples {spec base t side odd} {
    set samples {}
    set first [dict get $spec first]
    for {set s $first} {$s < $first + [dict get $spec n]} {incr s} {
        set which [expr {$s == $odd ? $side : "inside"}]
        dict set samples $s [{*}[dict get $t set] [dict get $t $which] $base]
    }
    return $samples
}

# Every term of every Monte Carlo row: all 30 samples just inside meet the
# yield (the check passes with its mark); one sample just past does not.
test terms-mc-yield "Monte Carlo rows (labs 4 and 6, 16 terms): one sample with one term just past fails the yield, 30 just inside meet it, through the lab's procedure" -body {
    set bad {}
    set n 0
    dict for {k lab} $labs {
        if {[mice::lab::get $lab mc] eq ""} continue
        set spec [mice::mc::spec $lab]
        set p [mice::mc::point $spec]
        lassign [rendered_measures $lab $p] names lines
        set base [vt${k}::base $names $lines [dict get $p vdd]]
        # the terms at the Monte Carlo point, with the rows' limits at its process (tt)
        set p [dict replace $p process [dict get $spec process]]
        foreach t [vt${k}::terms $lab $names $lines $p] {
            set id [dict get $t row]
            if {$id ni [dict get $spec rows]} continue
            incr n
            foreach {side odd want} {inside 0 {30 1 1} past 17 {29 0 0}} {
                set samples [vt::mc_samples $spec $base $t $side $odd]
                set st [mice::mc::row_stats $lab $spec $id $samples [dict get $spec first] [dict get $spec n]]
                set res [dict create spec $spec seeds {1 30} n 30 point $p stats [dict create $id $st] figures {}]
                set c [dict get [mice::mc::checks $res] mc_$id]
                set got [list [dict get $st ok] [dict get $c pass] [dict get $c marks]]
                if {$got ne $want} { lappend bad "lab $k $id [dict get $t label] $side: ok/pass/marks $got, expected $want" }
            }
        }
    }
    list $n $bad
} -result {16 {}}

# Lab 6's figures over its offset procedure: the offsets' spread just
# inside and just past each figure's limit, and one sample whose offset is
# refused by one of the procedure's terms (the figure is then not formed).
test terms-mc-figures "lab 6 figures: sigma and |mean| + 4 sigma just inside pass and just past fail; one sample's offset refused (undecided search cycle, memory) leaves the figure unformed" -body {
    set lab [dict get $labs 6]
    set spec [mice::mc::spec $lab]
    set p [mice::mc::point $spec]
    lassign [rendered_measures $lab $p] names lines
    set base [vt6::base $names $lines [dict get $p vdd]]
    set steps [vt6::steps $names $lines]
    set out {}
    dict for {id f} [dict get $spec figures] {
        set lim [expr {[dict get $f limit] * [mice::util::unit_scale [dict get $f unit]]}]
        # offsets +-a, 15 each: mean 0, sigma a sqrt(30/29); the figure is
        # sigma or 4 sigma
        set k [expr {[string match {*4 \* $sigma*} [dict get $f stat]] ? 4.0 : 1.0}]
        foreach {side r} {inside 0.999 past 1.001} {
            set a [expr {$lim * $r / $k * sqrt(29.0 / 30.0)}]
            set samples {}
            for {set s 1} {$s <= 30} {incr s} { dict set samples $s [dict replace $base vos [expr {$s % 2 ? $a : -$a}]] }
            set g [mice::mc::figure $lab $f $samples 1 30]
            lappend out "$id $side [dict get $g pass]"
        }
        # inside, but sample 17's search has an undecided cycle past 4 mV
        # from its flip point, or its memory check just past
        set k0 [lindex [dict keys [dict filter $steps script {k v} {expr {[lindex $v 0] eq "s"}}]] 0]
        set h0 [lindex [dict keys [dict filter $steps script {k v} {expr {[lindex $v 0] eq "h"}}]] 0]
        set tol [set mice::labs::lab6::vos_tol]
        set a [expr {$lim * 0.5 / $k}]
        set samples {}
        for {set s 1} {$s <= 30} {incr s} { dict set samples $s [dict replace $base vos [expr {$s % 2 ? $a : -$a}]] }
        foreach {what M} [list undecided [vt6::undecided $k0 [expr {$tol * 1.001}] [dict get $samples 17]] \
                               memory [vt::signed_pct hd_$h0 [lindex [dict get $steps $h0] 1] 49.95 [dict get $samples 17]]] {
            set g [mice::mc::figure $lab $f [dict replace $samples 17 $M] 1 30]
            lappend out "$id $what [dict get $g pass] [expr {[dict get $g value] eq {}}] [string match {seed 17: offset search*} [lindex [dict get $g notes] 0]]"
        }
    }
    set out
} -result {{vos_sigma inside 1} {vos_sigma past 0} {vos_sigma undecided 0 1 1} {vos_sigma memory 0 1 1} {vos_4sigma inside 1} {vos_4sigma past 0} {vos_4sigma undecided 0 1 1} {vos_4sigma memory 0 1 1}}

# ---- lab 5's power rule: each of its terms alone ------------------------------
# A slice netlist in xschem's LVS form, read by the grader's own parser
# (mice::submission::parse_netlist), then the lab's netlist_rules: the
# header (pfet_01v8, source and body on VDD) feeding a sub-cell on VVDD
# breaks no rule; each case breaks one term and gives exactly one
# violation: an lvt device on VDD at the top, a sub-cell's device on VDD
# through its port, a standard-Vt pfet that is no header, no header at all.
proc vt::power_case {lab name top_extra {hdr 1} {core_pwr VVDD}} {
    set ports [mice::lab::get $lab ports]
    set t ".subckt slice16x16 [join $ports]\n"
    if {$hdr} { append t "XHDR VVDD SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1\n" }
    append t "Xcore A0 SN0 $core_pwr VSS core\n$top_extra.ends\n"
    append t ".subckt core IN OUT PWR NEG\nXP OUT IN PWR PWR sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1\n"
    append t "XN OUT IN NEG NEG sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1\n.ends\n"
    set f [scratch power $name.spice]
    mice::util::spit $f $t
    set parsed [mice::submission::parse_netlist $f slice16x16 $ports [mice::lab::get $lab devices]]
    set v [[dict get $lab ns]::netlist_rules $parsed]
    list [llength $v] [lindex $v 0]
}
test terms-lab5-power "lab 5's power rule: the header alone on VDD passes; each term alone gives one violation naming its device" -body {
    set lab [dict get $labs 5]
    set out {}
    foreach {name extra hdr pwr pattern} {
        clean {} 1 VVDD {}
        top_lvt_on_vdd "XL SN1 A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1\n" 1 VVDD {^XL .*on VDD}
        sub_on_vdd {} 1 VDD {^Xcore\.XP .*on VDD}
        stdvt_not_header "XS SN2 A2 VVDD VVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1\n" 1 VVDD {^XS .*must be a header}
        no_header {} 0 VVDD {^no sleep header}
    } {
        lassign [vt::power_case $lab $name [subst -nocommands -novariables $extra] $hdr $pwr] n first
        lappend out [list $name $n [expr {$pattern eq "" ? $first eq "" : [regexp -nocase $pattern $first]}]]
    }
    set out
} -result {{clean 0 1} {top_lvt_on_vdd 1 1} {sub_on_vdd 1 1} {stdvt_not_header 1 1} {no_header 1 1}}

# ---- the extraction guard: every net, each alone ----------------------------
# Two nets, A and D, whose only capacitance in the R+C netlist is a coupling
# (to B, to E: nothing to VSS the correction could take), against a C-only
# extraction: the R+C netlist is kept when both are within 2 %, and set
# aside, naming the net, when either alone is 2.01 % off.
proc vt::two_nets {ga gd} {
    set prc [scratch pex2.rc.spice]
    set pc [scratch pex2.c.spice]
    mice::util::spit $prc [format ".subckt x A B D E VSS\nC1 A B %.9gf\nC2 D E %.9gf\n.ends\n" [expr {10 * $ga}] [expr {20 * $gd}]]
    mice::util::spit $pc [format ".subckt x A B D E VSS\nC1 A VSS 10f\nC2 B VSS %.9gf\nC3 D VSS 20f\nC4 E VSS %.9gf\n.ends\n" [expr {10 * $ga}] [expr {20 * $gd}]]
    set note [mice::physical::undouble_coupling $prc $pc]
    list [expr {$note eq ""}] [regexp {: A } $note] [regexp {: D |, D } $note]
}
test terms-pex-nets "extraction guard: A and D 1.99 % off keep the R+C netlist; A alone or D alone 2.01 % off sets it aside, naming that net" -body {
    list [vt::two_nets 1.0199 1.0199] [vt::two_nets 1.0201 1.0199] [vt::two_nets 1.0199 1.0201]
} -result {{1 0 0} {0 1 0} {0 0 1}}

cleanupTests

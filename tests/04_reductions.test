# 04_reductions.test -- level 0, no simulator, no tool run: every reduction
# that forms a graded or handed-over figure from several values (a worst,
# least or greatest; the datasheet's min/typ/max; a Liberty entry taken as
# the larger of two) is fed values far apart, the extreme one in every
# place in turn, and must give exactly that one.
#
# Why: where a reference bench gives nearly equal figures (lab 2's two
# symmetric splits, rows close together over the points), a reduction that
# takes the best for the worst, or the first or last value, still agrees
# with the independent simulations (5N_independent_labN); only unequal
# inputs show it.  Here the worst of N is 2 x BASE for a max (BASE / 2 for
# a min) and the others lie in [BASE, 1.4 BASE): min for max, the first or
# the last value, or an input left out gives another figure.  Equal means
# within one part in 10^9 (mice::util::meets's own tolerance).
#
# The measure dicts carry every name the lab's own extract.meas renders to
# (mice::stim::expand and mice::sim::meas_lines, as the bench deck renders
# it), and a value is put only under a name the lab logs: a renamed measure
# fails here instead of silently matching nothing.  The procedures under
# test run as they are (the labs' offline procedures, mc.tcl, handover.tcl,
# liberty.tcl); only the tools' runs are replaced, where a reduction sits
# behind one (ngspice in the Liberty probe, OpenSTA in the access check),
# by runs that return what the tool would log.
#
# The last tests hold the list to the code: every procedure of the labs and
# of the figure-forming library (measure, mc, handover, liberty, verilog,
# grade, report, unmet) whose body reduces (tcl::mathfunc::min/max,
# min()/max(), the measure helpers worst/best/span, a sort by value) is
# covered here or named with the reason it forms no figure; so is every
# row's and Monte Carlo figure's procedure.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval red {
    variable vdd $mice::tech::vdd_nominal
    variable labs {}
    variable cases {}
    variable logged_cache
    array set logged_cache {}
}
foreach n [mice::lab::list_labs] { dict set red::labs $n [mice::lab::load $n] }
proc red::lab {n} { variable labs; dict get $labs $n }
proc red::ns {n} { dict get [lab $n] ns }

# ---- measures under the lab's own names ------------------------------------

# Every measure lab N's extract.meas logs (rendered at the nominal supply,
# as the bench deck renders it), each 0.0, and vdd_level the supply.
proc red::logged {n} {
    variable vdd
    variable logged_cache
    if {![info exists logged_cache($n)]} {
        set M {}
        foreach name [lindex [rendered_measures [lab $n] [mice::tech::point tt 27 $vdd]] 0] {
            dict set M $name 0.0
        }
        set logged_cache($n) $M
    }
    set M $logged_cache($n)
    if {[dict exists $M vdd_level]} { dict set M vdd_level $vdd }
    return $M
}

# V under NAME in the measures MVAR: only a name the lab logs.
proc red::put {Mvar name v} {
    upvar 1 $Mvar M
    if {![dict exists $M $name]} { error "the lab's extract.meas logs no measure $name" }
    dict set M $name $v
}

# Lab N's logged names matching PATTERN, in the order the template logs
# them; exactly COUNT of them (the number the row's quantity reduces).
proc red::family {n pattern count} {
    set f [dict keys [logged $n] $pattern]
    if {[llength $f] != $count} { error "lab $n logs [llength $f] measures $pattern, the row reduces $count" }
    return $f
}

# N values with the worst at POS: 2 x BASE for a max, BASE / 2 for a min
# (WORST instead, when given); the others BASE x (1 + 0.4 i / N).
proc red::values {n pos bound base {worst ""}} {
    if {$worst eq ""} { set worst [expr {$bound eq "max" ? 2.0 * $base : 0.5 * $base}] }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$i == $pos ? $worst : $base * (1.0 + 0.4 * $i / $n)}]
    }
    return $out
}

proc red::same {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    expr {abs($a - $b) <= 1e-9 * abs($b)}
}

# ---- the labs' offline procedures -----------------------------------------
# A case: procedure PROC of lab N reduces SLOTS values, the worst being
# the BOUND (max: the largest) of them.  BUILD (over VALS) gives the
# measures with the slots at VALS; FIGURE (over V) the procedure's figure
# when V is the worst slot's value.  Both run in this namespace.

proc red::case {n proc bound base slots build figure} {
    variable cases
    dict set cases "$n $proc" [dict create bound $bound base $base slots $slots \
        build [list vals $build ::red] figure [list v $figure ::red]]
}

# The case with its worst value in every slot in turn (WORST: another
# worst value than the default).  Returns {slots {mismatches}}.
proc red::sweep {n proc {worst ""}} {
    variable cases
    set c [dict get $cases "$n $proc"]
    set slots [dict get $c slots]
    set bad {}
    for {set pos 0} {$pos < $slots} {incr pos} {
        set vals [values $slots $pos [dict get $c bound] [dict get $c base] $worst]
        set M [apply [dict get $c build] $vals]
        set want [apply [dict get $c figure] [lindex $vals $pos]]
        if {[catch {[ns $n]::$proc $M} got] || ![same $got $want]} {
            lappend bad "worst in slot [expr {$pos + 1}] of $slots: $got, expected $want"
        }
    }
    list $slots $bad
}

# The slots at VALS under NAMES (as many of each).
proc red::fill {Mvar names vals} {
    upvar 1 $Mvar M
    if {[llength $names] != [llength $vals]} { error "[llength $names] names for [llength $vals] values" }
    foreach n $names v $vals { put M $n $v }
}

# Lab 1: lv_K_W, selected where W is the address of stimulus step K (its
# NEW key, which the extraction's TARG uses too).
proc red::lab1_levels {selected} {
    set steps [dict get [lab 1] stimulus steps]
    lmap n [family 1 lv_* 256] {
        regexp {^lv_(\d+)_(\d+)$} $n -> k w
        expr {(($w == [dict get [lindex $steps $k] NEW]) == $selected) ? $n : [continue]}
    }
}

red::case 1 worst_rise max 400e-12 16 {
    set M [logged 1]
    fill M [family 1 tr_* 16] $vals
    return $M
} {set v}
red::case 1 worst_fall max 400e-12 16 {
    set M [logged 1]
    fill M [family 1 tf_* 16] $vals
    return $M
} {set v}
red::case 1 lowest_high min 1.0 16 {
    set M [logged 1]
    foreach n [lab1_levels 0] { put M $n 0.02 }
    fill M [lab1_levels 1] $vals
    return $M
} {expr {100.0 * $v / $::red::vdd}}
red::case 1 highest_low max 0.02 240 {
    set M [logged 1]
    foreach n [lab1_levels 1] { put M $n $::red::vdd }
    fill M [lab1_levels 0] $vals
    return $M
} {expr {100.0 * $v / $::red::vdd}}

# Lab 2: settling from PCHB's fall, per graded split (tp_K absolute).
red::case 2 worst_eq max 100e-12 2 {
    set M [logged 2]
    foreach n [family 2 teq_* 2] v $vals {
        set k [string range $n 4 end]
        put M tp_$k [expr {(1 + 2 * $k) * 1e-9}]
        put M $n [expr {[dict get $M tp_$k] + $v}]
    }
    return $M
} {set v}
red::case 2 lowest_bl min 1.18 4 {
    set M [logged 2]
    fill M [family 2 bl* 4] $vals
    return $M
} {expr {100.0 * $v / $::red::vdd}}

# Lab 3: from WE's rise (twe_K) and the wordline's (twl_K), absolute.
red::case 3 worst_low max 200e-12 2 {
    set M [logged 3]
    foreach n [family 3 tlow_* 2] v $vals {
        set k [string range $n 5 end]
        put M twe_$k [expr {$k * 2e-9}]
        put M $n [expr {[dict get $M twe_$k] + $v}]
    }
    return $M
} {set v}
red::case 3 worst_flip max 150e-12 2 {
    set M [logged 3]
    foreach n [family 3 tflip_* 2] v $vals {
        set k [string range $n 6 end]
        put M twl_$k [expr {$k * 2e-9 + 0.1e-9}]
        put M qend_$k 0.01
        put M $n [expr {[dict get $M twl_$k] + $v}]
    }
    return $M
} {set v}

# Lab 4: dp_K (SN above SNB) logs +margin, dn_K -margin; lags from tbl_K.
red::case 4 worst_diff min 0.15 4 {
    set M [logged 4]
    foreach n [family 4 d\[pn\]_* 4] v $vals {
        put M $n [expr {[string index $n 1] eq "p" ? $v : -$v}]
    }
    return $M
} {set v}
red::case 4 worst_lag max 60e-12 4 {
    set M [logged 4]
    foreach n [family 4 tsn_* 4] v $vals {
        set k [string range $n 4 end]
        put M tbl_$k [expr {$k * 3e-9}]
        put M $n [expr {[dict get $M tbl_$k] + $v}]
    }
    return $M
} {set v}

# Lab 5: the reads of the stimulus (stimuli.tcl's reads: sample step ->
# cycle, data, first step s0), every one right by 0.3 V and 500 ps after
# its rail, but what a case sets.
proc red::lab5_reads {} { set [ns 5]::reads }
proc red::lab5_base {} {
    set M [logged 5]
    family 5 rd_* 32
    family 5 tv_* 32
    put M t_sleep 1.025e-9
    dict for {ks r} [lab5_reads] {
        set k0 [dict get $r s0]
        put M ta_$k0 [expr {$k0 * 0.5e-9}]
        foreach b {0 1 2 3} {
            put M rd_${ks}_$b [expr {(([dict get $r data] >> $b) & 1) ? 0.3 : -0.3}]
            put M tv_${k0}_$b [expr {[dict get $M ta_$k0] + 500e-12}]
        }
    }
    return $M
}
red::case 5 pattern_margin min 0.3 32 {
    set M [lab5_base]
    set i 0
    dict for {ks r} [lab5_reads] {
        foreach b {0 1 2 3} {
            set v [lindex $vals $i]; incr i
            put M rd_${ks}_$b [expr {(([dict get $r data] >> $b) & 1) ? $v : -$v}]
        }
    }
    if {$i != [llength $vals]} { error "$i reads' bits for [llength $vals] values" }
    return $M
} {set v}
# The wake-up read (cycle 2) is t_wake's, not t_access's: 5 ns here.
red::case 5 access_time max 500e-12 28 {
    set M [lab5_base]
    set i 0
    dict for {ks r} [lab5_reads] {
        set k0 [dict get $r s0]
        foreach b {0 1 2 3} {
            if {[dict get $r cycle] == 2} { put M tv_${k0}_$b [expr {[dict get $M ta_$k0] + 5e-9}]; continue }
            put M tv_${k0}_$b [expr {[dict get $M ta_$k0] + [lindex $vals $i]}]
            incr i
        }
    }
    if {$i != [llength $vals]} { error "$i bits read after the wake-up for [llength $vals] values" }
    return $M
} {set v}
red::case 5 wake_time max 3e-9 4 {
    set M [lab5_base]
    set wake [lindex [dict values [dict filter [lab5_reads] script {k r} {expr {[dict get $r cycle] == 2}}]] 0]
    set k0 [dict get $wake s0]
    foreach b {0 1 2 3} v $vals { put M tv_${k0}_$b [expr {[dict get $M t_sleep] + $v}] }
    return $M
} {set v}

# Lab 6: sense_steps (stimuli.tcl): sense step K -> {KIND D}.
proc red::lab6_steps {kinds} {
    dict filter [set [ns 6]::sense_steps] script {k kd} {expr {[lindex $kd 0] in $kinds}}
}
red::case 6 worst_resolve max 300e-12 2 {
    set M [logged 6]
    foreach n [family 6 tm_* 2] { put M $n 2e-9 }
    fill M [family 6 tr_* 2] $vals
    return $M
} {set v}
red::case 6 worst_read min 1.1 4 {
    set M [logged 6]
    set i 0
    dict for {k kd} [lab6_steps {r m}] {
        set s [expr {[lindex $kd 1] > 0 ? 1.0 : -1.0}]
        set v [lindex $vals $i]; incr i
        put M q_$k [expr {$::red::vdd / 2 + $s * $v / 2}]
        put M qb_$k [expr {$::red::vdd / 2 - $s * $v / 2}]
    }
    if {$i != [llength $vals]} { error "$i reads for [llength $vals] values" }
    return $M
} {expr {100.0 * $v / $::red::vdd}}
red::case 6 worst_memory min 1.1 2 {
    set M [logged 6]
    set i 0
    dict for {k kd} [lab6_steps h] {
        put M hd_$k [expr {([lindex $kd 1] > 0 ? 1.0 : -1.0) * [lindex $vals $i]}]
        incr i
    }
    if {$i != [llength $vals]} { error "$i memory reads for [llength $vals] values" }
    return $M
} {expr {100.0 * $v / $::red::vdd}}

test lab1-worst-rise {lab 1 t_wl_rise (worst_rise), worst of 16 transitions: the largest tr_K, wherever it is} -body {
    red::sweep 1 worst_rise
} -result {16 {}}

test lab1-worst-fall {lab 1 t_wl_fall (worst_fall), worst of 16 transitions: the largest tf_K, wherever it is} -body {
    red::sweep 1 worst_fall
} -result {16 {}}

test lab1-lowest-high {lab 1 wl_high (lowest_high), lowest of 16 cycles: the lowest selected wordline, in % of VDD, wherever it is (the deselected ones, far lower, not counted)} -body {
    red::sweep 1 lowest_high
} -result {16 {}}

test lab1-highest-low {lab 1 wl_low (highest_low), highest of the 15 deselected wordlines over 16 cycles: the highest of 240, wherever it is} -body {
    red::sweep 1 highest_low
} -result {240 {}}

test lab2-worst-eq {lab 2 t_eq (worst_eq), worse of the two splits: the longer settling, in either split} -body {
    red::sweep 2 worst_eq
} -result {2 {}}

test lab2-lowest-bl {lab 2 v_pch (lowest_bl), lowest of four: the lowest bitline of both precharges, in % of VDD, wherever it is} -body {
    red::sweep 2 lowest_bl
} -result {4 {}}

test lab3-worst-low {lab 3 t_low (worst_low), worse of write 0 and write 1: the slower, either way round} -body {
    red::sweep 3 worst_low
} -result {2 {}}

test lab3-worst-flip {lab 3 wr_trip (worst_flip), worse of two writes: the slower flip, either way round} -body {
    red::sweep 3 worst_flip
} -result {2 {}}

test lab3-flip-holds {lab 3 wr_trip: a write whose cell does not hold its value (qend above 10 % of VDD) refuses the figure, in either write} -body {
    set out {}
    foreach bad [red::family 3 qend_* 2] {
        set M [apply [dict get $red::cases "3 worst_flip" build] {150e-12 150e-12}]
        red::put M $bad 0.5
        lappend out [catch {[red::ns 3]::worst_flip $M} msg] [regexp {does not hold the written value} $msg]
    }
    set out
} -result {1 1 1 1}

test lab4-worst-diff {lab 4 v_sense (worst_diff), smallest of four reads: the smallest margin with the right sign, dp or dn, wherever it is} -body {
    red::sweep 4 worst_diff
} -result {4 {}}

test lab4-worst-diff-sign {lab 4 v_sense: a read of the wrong sign (-50 mV) is the smallest margin, wherever it is} -body {
    red::sweep 4 worst_diff -0.05
} -result {4 {}}

test lab4-worst-lag {lab 4 t_mux (worst_lag), worst of four reads: the longest lag, wherever it is} -body {
    red::sweep 4 worst_lag
} -result {4 {}}

test lab5-pattern-margin {lab 5 pattern (pattern_margin), smallest of 8 reads x 4 bits: the smallest differential with the written value's sign, wherever it is} -body {
    red::sweep 5 pattern_margin
} -result {32 {}}

test lab5-access-time {lab 5 t_access (access_time), worst of the 7 reads after the wake-up read x 4 bits: the longest, wherever it is; the wake-up read's (5 ns) not counted} -body {
    red::sweep 5 access_time
} -result {28 {}}

test lab5-wake-time {lab 5 t_wake (wake_time): the latest of the wake-up read's four bits after SLEEP's fall, whichever bit it is} -body {
    red::sweep 5 wake_time
} -result {4 {}}

test lab6-worst-resolve {lab 6 t_resolve (worst_resolve), worst of both reads at +-100 mV: the slower, either way round (the +-50 mV reads' tm_K, slower still, not counted)} -body {
    red::sweep 6 worst_resolve
} -result {2 {}}

test lab6-worst-read {lab 6 v_read (worst_read), worst of the reads at +-100 mV and +-50 mV: the smallest output difference with the right sign, in % of VDD, wherever it is} -body {
    red::sweep 6 worst_read
} -result {4 {}}

test lab6-worst-memory {lab 6 memory (worst_memory), worst of both sides: the smaller, either way round} -body {
    red::sweep 6 worst_memory
} -result {2 {}}

# Lab 6's offset search: VOS the flip point; every search cycle's input
# 20 mV from it, alternately above and below, decided full swing the right
# way but the one at BAD (no decision, 0.1 V); the memory reads at HD (% of
# VDD with the right sign, one per side).
proc red::lab6_search {vos bad hd} {
    variable vdd
    set M [logged 6]
    put M vos $vos
    set i 0
    dict for {k kd} [lab6_steps s] {
        set side [expr {$i % 2 ? -1.0 : 1.0}]
        put M dsar_$k [expr {$vos + $side * 0.02}]
        put M dd_$k [expr {$i == $bad ? 0.1 : $side * 1.1}]
        incr i
    }
    foreach {k kd} [lab6_steps h] h $hd {
        put M hd_$k [expr {([lindex $kd 1] > 0 ? 1.0 : -1.0) * $h * $vdd / 100.0}]
    }
    return $M
}

test lab6-offset-every-cycle {lab 6 offset: every search cycle far from the flip point must have decided; one undecided cycle refuses the offset wherever it is among the 8, and none gives the flip point} -body {
    set n [dict size [red::lab6_steps s]]
    set out [list $n [[red::ns 6]::offset [red::lab6_search 0.003 -1 {95 95}]]]
    for {set bad 0} {$bad < $n} {incr bad} {
        lappend out [expr {[catch {[red::ns 6]::offset [red::lab6_search 0.003 $bad {95 95}]} msg] && [string match "*no decision*" $msg]}]
    }
    set out
} -result {8 0.003 1 1 1 1 1 1 1 1}

test lab6-offset-memory {lab 6 offset: a memory read below 50 % on either side (the worse of the two, worst_memory) refuses the offset} -body {
    lmap hd {{95 30} {30 95} {95 60}} {
        expr {[catch {[red::ns 6]::offset [red::lab6_search 0.003 -1 $hd]} msg] && [string match "*amplifier's memory*" $msg]}
    }
} -result {1 1 0}

test lab6-abs-offset {lab 6 offset row (abs_offset): |offset| of a flip point below zero} -body {
    [red::ns 6]::abs_offset [red::lab6_search -0.003 -1 {95 95}]
} -result 0.003

# ---- the measure helpers every lab imports -----------------------------------

test measure-helpers {mice::measure worst (largest), best (smallest) and span (largest minus smallest) of five, the extreme in every place} -body {
    set bad {}
    foreach {helper bound} {worst max best min} {
        for {set pos 0} {$pos < 5} {incr pos} {
            set vals [red::values 5 $pos $bound 1.0]
            set M {}
            foreach v $vals i {1 2 3 4 5} { dict set M x_$i $v }
            dict set M y_1 100.0
            set got [mice::measure::$helper $M x_*]
            if {![red::same $got [lindex $vals $pos]]} { lappend bad "$helper, extreme in place $pos: $got" }
            set want [expr {[lindex [lsort -real $vals] end] - [lindex [lsort -real $vals] 0]}]
            if {![red::same [mice::measure::span $M x_*] $want]} { lappend bad "span, extreme in place $pos: [mice::measure::span $M x_*]" }
        }
    }
    set bad
} -result {}

# ---- Monte Carlo: worst, yield and mean over the seeds (mc.tcl) ------------------
# Every Monte Carlo row of every lab through mice::mc::row_stats and the
# row's own procedure, on samples built as above (every slot of a sample
# at its value): the worst sample first, in the middle and last among the
# seeds, past the row's limit, the others inside it.

test mc-worst {every Monte Carlo row of every lab: the worst over 30 seeds is the worst sample's figure wherever that seed is, the yield counts it out (29 of 30), the mean is over all 30} -body {
    set out {}
    set bad {}
    dict for {n lab} $red::labs {
        if {[mice::lab::get $lab mc] eq ""} continue
        set spec [mice::mc::spec $lab]
        set first [dict get $spec first]
        set N [dict get $spec n]
        foreach id [dict get $spec rows] {
            set row [lindex [lmap r [dict get $lab rows] {expr {[dict get $r id] eq $id ? $r : [continue]}}] 0]
            set c [dict get $red::cases "$n [dict get $row measure]"]
            set scale [mice::util::unit_scale [dict get $row unit]]
            lappend out "$n $id"
            foreach pos [list 0 [expr {$N / 2}] [expr {$N - 1}]] {
                set vals [red::values $N $pos [dict get $c bound] [dict get $c base]]
                set samples {}
                set figs {}
                for {set i 0} {$i < $N} {incr i} {
                    set v [lindex $vals $i]
                    dict set samples [expr {$first + $i}] [apply [dict get $c build] [lrepeat [dict get $c slots] $v]]
                    lappend figs [expr {[apply [dict get $c figure] $v] / $scale}]
                }
                set st [mice::mc::row_stats $lab $spec $id $samples $first $N]
                set want [expr {[apply [dict get $c figure] [lindex $vals $pos]] / $scale}]
                set mean [expr {[tcl::mathop::+ {*}$figs] / double($N)}]
                if {![red::same [dict get $st worst] $want]} { lappend bad "lab $n $id, worst seed [expr {$first + $pos}]: worst [dict get $st worst], expected $want" }
                if {![red::same [dict get $st mean] $mean]} { lappend bad "lab $n $id, worst seed [expr {$first + $pos}]: mean [dict get $st mean], expected $mean" }
                lappend out [list [dict get $st ok] [dict get $st fail] [dict get $st pass]]
            }
        }
    }
    list $out $bad
} -result {{{4 v_sense} {29 1 0} {29 1 0} {29 1 0} {4 t_mux} {29 1 0} {29 1 0} {29 1 0} {6 t_resolve} {29 1 0} {29 1 0} {29 1 0} {6 v_read} {29 1 0} {29 1 0} {29 1 0} {6 memory} {29 1 0} {29 1 0} {29 1 0}} {}}

# ---- the hand-over: datasheet min/typ/max, the model's ff/ss annotation -----------

set red::lab5 [red::lab 5]
set red::ref5 [file join [mice::lab::dir 5] reference]

# A report of lab 5's schematic view at the nine points: row ID's values
# from VALUES (id -> nine values in full_points order).
proc red::report5 {values} {
    variable lab5
    set rows {}
    foreach row [dict get $lab5 rows] {
        set id [dict get $row id]
        foreach p [mice::tech::full_points] v [dict get $values $id] {
            lappend rows [dict create id $id quantity [dict get $row quantity] view schematic \
                process [dict get $p process] temp_c [dict get $p temp] vdd [dict get $p vdd] \
                measured $v limit [mice::lab::limit_at $row [dict get $p process]] unit [dict get $row unit] \
                bound [dict get $row bound] pass 1 marks 1 marks_max 1 note ""]
        }
    }
    dict create verdict graded corners full rows $rows checks {} runs {}
}
proc red::plabel {p} { format "%s %s °C" [dict get $p process] [dict get $p temp] }

# Nine values with the least at LO and the greatest at HI.
proc red::nine {base lo hi} {
    set v [values 9 $lo min $base]
    lset v $hi [expr {2.0 * $base}]
    return $v
}
set red::bases5 {t_wake 3.0 i_sleep 50.0 pattern 300.0 t_access 700.0}

test handover-spread {lab 5's min/typ/max of a row over the nine points (handover spread): the least and the greatest wherever they are, typ at tt 27 C; an unmeasured point is left out} -body {
    set bad {}
    set pts [mice::tech::full_points]
    for {set lo 0} {$lo < 9} {incr lo} {
        set hi [expr {($lo + 4) % 9}]
        set vals [red::nine 700.0 $lo $hi]
        set rows [dict get [red::report5 [dict create t_wake $vals i_sleep $vals pattern $vals t_access $vals]] rows]
        set rows [lmap r $rows {expr {[dict get $r id] eq "t_access" ? $r : [continue]}}]
        lappend rows [dict replace [lindex $rows 0] measured "" temp_c 0]
        set typ [lsearch -exact [lmap p $pts {expr {[dict get $p process] eq "tt" && [dict get $p temp] == 27}}] 1]
        set want [list [list [lindex $vals $lo] [red::plabel [lindex $pts $lo]]] \
                       [list [lindex $vals $typ] [red::plabel [lindex $pts $typ]]] \
                       [list [lindex $vals $hi] [red::plabel [lindex $pts $hi]]]]
        set got [mice::handover::spread $rows]
        if {$got ne $want} { lappend bad "least at [red::plabel [lindex $pts $lo]], greatest at [red::plabel [lindex $pts $hi]]: $got, expected $want" }
    }
    set bad
} -result {}

# The characteristics line of row ID in datasheet MD: its min, typ and
# max cells.
proc red::ds_cells {md id} {
    foreach line [split $md \n] {
        if {![string match "| $id | *" $line]} continue
        set cells [lmap c [split [string map {\\| \x01} $line] |] {string trim $c}]
        return [lrange $cells 3 5]
    }
    return "no line for $id"
}

test handover-datasheet {lab 5's datasheet: every row's min and max columns are its least and greatest figure over the nine points, with their points, wherever they are; typ is tt 27 C} -body {
    set bad {}
    set pts [mice::tech::full_points]
    set typ [lsearch -exact [lmap p $pts {expr {[dict get $p process] eq "tt" && [dict get $p temp] == 27}}] 1]
    set n 0
    for {set lo 0} {$lo < 9} {incr lo} {
        set values {}
        set where {}
        set k 0
        dict for {id base} $red::bases5 {
            # each row its own places: the least at LO + K, the greatest 4 on
            set l [expr {($lo + $k) % 9}]
            set h [expr {($l + 4) % 9}]
            dict set values $id [red::nine $base $l $h]
            dict set where $id [list $l $h]
            incr k
        }
        set rep [red::report5 $values]
        lassign [mice::handover::annotation $red::lab5 $rep schematic] vals used
        set md [mice::handover::datasheet $red::lab5 $red::ref5 $rep schematic $vals $used "" {}]
        dict for {id lh} $where {
            incr n
            set v [dict get $values $id]
            set want [lmap i [list [lindex $lh 0] $typ [lindex $lh 1]] {format "%s (%s)" [mice::util::fmt [lindex $v $i]] [red::plabel [lindex $pts $i]]}]
            set got [red::ds_cells $md $id]
            if {$got ne $want} { lappend bad "$id: {$got}, expected {$want}" }
        }
    }
    list $n $bad
} -result {36 {}}

# The model's annotation (min = fastest ff, typ = tt 27 C, max = slowest
# ss, at nominal VDD): tt -40 C far below and tt 85 C far above everything,
# so a reduction over every point instead of ff's or ss's shows.
# FF, TT and SS (each at -40, 27, 85 C) in full_points order.
proc red::by_points {ff tt ss} {
    set out {}
    foreach p [mice::tech::full_points] {
        set i [lsearch -exact {-40 27 85} [dict get $p temp]]
        lappend out [lindex [set [dict get $p process]] $i]
    }
    return $out
}

test handover-annotation {lab 5's model delays (handover annotation): min the fastest ff point, max the slowest ss point, wherever among the three temperatures; typ tt 27 C} -body {
    set bad {}
    set n 0
    foreach ffpos {0 1 2} {
        foreach sspos {2 1 0} {
            set values {}
            dict for {id base} $red::bases5 {
                set ff [red::values 3 $ffpos min $base]
                set ss [red::values 3 $sspos max $base]
                dict set values $id [red::by_points $ff [list [expr {0.1 * $base}] [expr {1.2 * $base}] [expr {10.0 * $base}]] $ss]
            }
            lassign [mice::handover::annotation $red::lab5 [red::report5 $values] schematic] vals used
            foreach {param rid} [dict get [mice::handover::spec $red::lab5] annotate] {
                incr n
                set row [lindex [lmap r [dict get $red::lab5 rows] {expr {[dict get $r id] eq $rid ? $r : [continue]}}] 0]
                set ps [expr {[mice::util::unit_scale [dict get $row unit]] / 1e-12}]
                set base [dict get $red::bases5 $rid]
                set want [list [expr {0.5 * $base * $ps}] [expr {1.2 * $base * $ps}] [expr {2.0 * $base * $ps}]]
                set got [dict get $vals $param]
                set temps {-40 27 85}
                set wantpts [list ff_[string map {- m} [lindex $temps $ffpos]]C_1p2V tt_27C_1p2V ss_[string map {- m} [lindex $temps $sspos]]C_1p2V]
                if {[llength $got] != 3 || ![red::same [lindex $got 0] [lindex $want 0]] || ![red::same [lindex $got 1] [lindex $want 1]] || ![red::same [lindex $got 2] [lindex $want 2]]
                    || [lrange [dict get $used $param] 1 end] ne $wantpts} {
                    lappend bad "$param, ff fastest at [lindex $temps $ffpos] C, ss slowest at [lindex $temps $sspos] C: $got at [dict get $used $param], expected $want at $wantpts"
                }
            }
        }
    }
    list $n $bad
} -result {18 {}}

# The same for a lab's own model (verilog.tcl's annotation, `bin/mice
# annotate`): lab 1's rows from its offline procedures over its measures.
test verilog-annotation {a lab's model delays (verilog annotation, lab 1): min the fastest ff point, max the slowest ss point, wherever; typ tt 27 C} -body {
    set lab [red::lab 1]
    set view [mice::verilog::circuit_view $lab]
    set bad {}
    set n 0
    foreach ffpos {0 1 2} {
        foreach sspos {2 1 0} {
            set base 400e-12
            set ff [red::values 3 $ffpos min $base]
            set ss [red::values 3 $sspos max $base]
            set per [red::by_points $ff [list [expr {0.1 * $base}] [expr {1.2 * $base}] [expr {10.0 * $base}]] $ss]
            set results {}
            foreach p [mice::tech::full_points] v $per {
                set M [red::logged 1]
                red::fill M [red::family 1 tr_* 16] [lrepeat 16 $v]
                red::fill M [red::family 1 tf_* 16] [lrepeat 16 [expr {1.1 * $v}]]
                dict set results $view/[mice::tech::point_key $p] [dict create status ok measures $M]
            }
            lassign [mice::verilog::annotation $lab $results $view] vals used
            foreach {param k} {T_WL_RISE 1.0 T_WL_FALL 1.1} {
                incr n
                set want [list [expr {$k * 0.5 * $base * 1e12}] [expr {$k * 1.2 * $base * 1e12}] [expr {$k * 2.0 * $base * 1e12}]]
                set got [dict get $vals $param]
                set temps {-40 27 85}
                set wantpts [list ff_[string map {- m} [lindex $temps $ffpos]]C_1p2V tt_27C_1p2V ss_[string map {- m} [lindex $temps $sspos]]C_1p2V]
                if {[llength $got] != 3 || ![red::same [lindex $got 0] [lindex $want 0]] || ![red::same [lindex $got 1] [lindex $want 1]] || ![red::same [lindex $got 2] [lindex $want 2]]
                    || [dict get $used $param] ne $wantpts} {
                    lappend bad "$param, ff fastest at [lindex $temps $ffpos] C, ss slowest at [lindex $temps $sspos] C: $got at [dict get $used $param], expected $want at $wantpts"
                }
            }
        }
    }
    list $n $bad
} -result {18 {}}

# ---- Liberty (liberty.tcl) ----------------------------------------------------------

# Write trials {offset pass written-value}: offsets -300 .. 300 ps by 100,
# a trial passing from THRESHOLD (per value written) up; in the ORDER given
# (a permutation of 0..6).
proc red::trials {t1 t0 order} {
    set out {}
    foreach pol {1 0} t [list $t1 $t0] {
        foreach i $order {
            set off [expr {($i - 3) * 100e-12}]
            lappend out [list $off [expr {$off >= $t - 1e-15}] $pol]
        }
    }
    return $out
}
set red::orders {{0 1 2 3 4 5 6} {6 5 4 3 2 1 0} {3 0 6 1 5 2 4}}

test liberty-bracket {Liberty write sweeps (liberty bracket): per value written, the largest failing offset and the smallest passing one above it, in any order of the trials} -body {
    set out {}
    foreach order $red::orders {
        set br [mice::liberty::bracket d_setup [red::trials 100e-12 -100e-12 $order]]
        lappend out [expr {[dict get $br 1] eq [list 0.0 1e-10 0] && [dict get $br 0] eq [list -2e-10 -1e-10 0]}]
    }
    # a pass below a failure is counted, the bracket stays above the failure
    set tr [linsert [red::trials 100e-12 -100e-12 {0 1 2 3 4 5 6}] 0 {-4e-10 1 1}]
    lappend out [dict get [mice::liberty::bracket d_setup $tr] 1]
} -result {1 1 1 {0.0 1e-10 1}}

test liberty-constraint-worse {Liberty constraints (liberty constraints_of): each edge its own value written, and the single value (WE's setup) the larger of the two, whichever value it belongs to} -body {
    set out {}
    foreach {t1 t0} {100e-12 -100e-12 -100e-12 100e-12} {
        foreach order $red::orders {
            set tr [red::trials $t1 $t0 $order]
            set c [mice::liberty::constraints_of [dict create d_setup $tr d_hold $tr we_setup $tr]]
            set want [expr {max($t1, $t0)}]
            lappend out [expr {[red::same [dict get $c we_setup value] $want] && [red::same [dict get $c d_setup value] $want]
                && [red::same [dict get $c d_setup rise] $t1] && [red::same [dict get $c d_setup fall] $t0]
                && [red::same [dict get $c d_hold rise] $t0] && [red::same [dict get $c d_hold fall] $t1]}]
        }
    }
    set out
} -result {1 1 1 1 1 1}

test liberty-we-span {Liberty WE sweep (liberty write_offsets): the next stage divides the union of the two values' brackets, the lower end of one and the upper of the other, either way round} -body {
    set out {}
    set n 3
    foreach spans [list {1 {-1e-10 2e-10} 0 {0.0 3e-10}} {1 {0.0 3e-10} 0 {-1e-10 2e-10}} {1 {-1e-10 3e-10} 0 {0.0 2e-10}}] {
        set got [mice::liberty::write_offsets we $n [dict create we_setup $spans]]
        set lo -1e-10; set hi 3e-10
        set step [expr {($hi - $lo) / double($n + 1)}]
        set ok [expr {[llength $got] == $n}]
        foreach g $got i {0 1 2} {
            set w [expr {$hi - ($i + 1) * $step}]
            if {[llength $g] != 2 || abs([lindex $g 0] - $w) > 1e-18 || abs([lindex $g 1] - $w) > 1e-18} { set ok 0 }
        }
        lappend out $ok
    }
    set out
} -result {1 1 1}

# A characterisation of lab 5 (reduce's dict) with the leakages and pin
# capacitances given (CAPS: pin -> {rise C fall C}).
proc red::char {sleep active caps} {
    set slews {30e-12 300e-12}
    set loads $mice::liberty::loads
    set c [dict create slews $slews loads $loads pch_slew 50e-12 probe {slew 5e-11 load 5e-15} rail_cap 2e-15]
    foreach kind {SN SNB} {
        dict set c access $kind [lmap s $slews {lmap l $loads {expr {400e-12}}}]
        foreach t {fall_tran pch_delay rise_tran} { dict set c $t $kind [lmap l $loads {expr {100e-12}}] }
    }
    dict set c cap $caps
    dict set c leak [dict create sleep $sleep active $active active_early $active]
    set tr [trials 100e-12 -100e-12 {0 1 2 3 4 5 6}]
    dict set c constraints [mice::liberty::constraints_of [dict create d_setup $tr d_hold $tr we_setup $tr]]
    return $c
}

test liberty-larger-of-two {Liberty file (liberty write_lib): cell_leakage_power the larger of sleep and awake leakage, and every input's capacitance the larger of its rise and fall, whichever is larger} -body {
    set cell [mice::lab::get $red::lab5 cell]
    set ports [mice::lab::get $red::lab5 ports]
    set dirs [mice::handover::port_dirs $red::ref5 $cell $ports]
    set ins [lmap p $ports d $dirs {expr {$d eq "in" ? $p : [continue]}}]
    set caps {}
    set i 0
    foreach p $ins {
        dict set caps $p [expr {[incr i] % 2 ? {rise 2e-15 fall 1e-15} : {rise 1e-15 fall 2e-15}}]
    }
    set out [llength $ins]
    foreach {sleep active} {20e-9 10e-9 10e-9 20e-9} {
        set text [mice::liberty::write_lib $cell $ports $dirs [red::char $sleep $active $caps] [mice::tech::point tt 27] "" test]
        set lib [lindex [mice::liberty::find [mice::liberty::parse $text] group library] 0 3]
        set cg [lindex [mice::liberty::find $lib group cell $cell] 0 3]
        # (the file's units: nW, pF)
        lappend out [red::same [expr {[mice::liberty::attr $cg cell_leakage_power] * 1e-9}] 20e-9]
        set wrong {}
        foreach p $ins {
            set pg [lindex [mice::liberty::find $cg group pin $p] 0 3]
            set cap [mice::liberty::attr $pg capacitance]
            if {![string is double -strict $cap] || ![red::same [expr {$cap * 1e-12}] 2e-15]} { lappend wrong "$p $cap pF" }
        }
        lappend out $wrong
    }
    set out
} -result {23 1 {} 1 {}}

# The probe of the grade bench (liberty characterise, stage 2) takes the
# address rail's capacitance as the larger of A0's and AB0's rise charges.
# ngspice's runs are replaced by ones that log, under the names each deck
# logs, the rails' charges given, every write trial read back right, and
# nothing else; what the probe deck would be given is kept.
proc red::probe_cap {qa0 qab0} {
    set ::red::q [dict create a0 $qa0 ab0 $qab0]
    set ::red::probes {}
    with_stubs {
        mice::liberty::run_decks {seqs points dut cell ports out jobs {lab ""}} {
            set res {}
            dict for {key s} $seqs {
                if {[dict exists $s probe]} {
                    lappend ::red::probes [dict get $s probe]
                    dict set res $key [dict create status ok measures {}]
                    continue
                }
                set M {}
                foreach m [mice::sim::meas_lines [join [dict get $s meas] \n]] { dict set M [dict get $m name] 0.0 }
                if {[string match */read $key]} {
                    foreach r {a0 ab0} {
                        foreach end {a b} {
                            if {![dict exists $M q_${r}_rise_$end]} { error "the read deck logs no q_${r}_rise_$end" }
                        }
                        dict set M q_${r}_rise_b [dict get $::red::q $r]
                    }
                } else {
                    foreach tr [dict get $s trials] {
                        foreach b {0 1 2 3} {
                            set n rb[dict get $tr k]_$b
                            if {![dict exists $M $n]} { error "the write deck logs no $n" }
                            dict set M $n [expr {([dict get $tr target] >> $b) & 1 ? 0.5 : -0.5}]
                        }
                    }
                }
                dict set res $key [dict create status ok measures $M]
            }
            return $res
        }
    } {
        set lab $::red::lab5
        mice::liberty::characterise $lab "" [mice::lab::get $lab ports] [scratch liberty] short 1 \
            [list [mice::tech::point_key [mice::tech::point tt 27]]]
    }
    return $::red::probes
}

test liberty-probe-rail {Liberty probe (liberty characterise): the address rail's capacitance is the larger of A0's and AB0's, whichever is larger} -body {
    set v $red::vdd
    set out {}
    foreach {a b} {0.003 0.006 0.006 0.003} {
        set got [red::probe_cap $a $b]
        lappend out [expr {[llength $got] == 1 && [red::same [lindex $got 0] [expr {0.006 * 1e-12 / $v}]]}]
    }
    set out
} -result {1 1}

# The access check (liberty check, access_vs_grade): OpenSTA's delays
# replaced by DELAYS (data line -> s); the grade's t_access T.
proc red::access_check {delays t} {
    set f [scratch access.lib]
    mice::util::spit $f "library (x) {\n  time_unit : \"1ns\";\n  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, pf);\n  cell (slice16x16) {\n  }\n}\n"
    set ::red::delays $delays
    set outs [dict keys $delays]
    set expect [dict create cell slice16x16 ports [list A0 {*}$outs VDD VSS] dirs [list in {*}[lrepeat [llength $outs] out] inout inout] \
        point [mice::tech::point tt 27] dir [scratch libcheck] pins {} \
        char [dict create probe {slew 5e-11 load 5e-15} leak {sleep 1e-9 active 1e-8} cap {A0 {rise 1e-15 fall 1e-15}} slews {} loads {} constraints {}] \
        grade [dict create t_access $t]]
    with_stubs {
        mice::liberty::sta_read {args} { dict create ok 1 why "" pins {} arcs {} delays $::red::delays dcalc_why "" }
        mice::liberty::yosys_read {args} { dict create ok 1 ports {} dirs {} }
    } {
        set res [mice::liberty::check $f $expect {access_vs_grade}]
    }
    lindex $res 0
}

test liberty-access-worst {Liberty access check (liberty check): OpenSTA's access is the worst of the eight data lines, wherever it is, held to the grade's t_access (the worst of its reads)} -body {
    set outs {SN0 SN1 SN2 SN3 SNB0 SNB1 SNB2 SNB3}
    set out {}
    foreach pos {0 3 7} {
        set vals [red::values 8 $pos max 350e-12]
        set delays {}
        foreach o $outs v $vals { dict set delays $o $v }
        lassign [red::access_check $delays 700e-12] name pass detail
        lappend out $name $pass [string match "*: 700.0 ps (worst data line)*" $detail]
    }
    set out
} -result {access_vs_grade 1 1 access_vs_grade 1 1 access_vs_grade 1 1}

# ---- the list against the code ---------------------------------------------------------

# Every procedure covered above, and the procedures whose bodies match the
# scan but form no figure, each with why.
set red::covered {
    ::mice::labs::lab1::worst_rise ::mice::labs::lab1::worst_fall ::mice::labs::lab1::lowest_high ::mice::labs::lab1::highest_low
    ::mice::labs::lab2::worst_eq ::mice::labs::lab2::lowest_bl
    ::mice::labs::lab3::worst_low ::mice::labs::lab3::worst_flip ::mice::labs::lab3::worst_rel
    ::mice::labs::lab4::worst_diff ::mice::labs::lab4::worst_lag
    ::mice::labs::lab5::pattern_margin ::mice::labs::lab5::access_time ::mice::labs::lab5::wake_time ::mice::labs::lab5::check_reads
    ::mice::labs::lab6::worst_resolve ::mice::labs::lab6::worst_read ::mice::labs::lab6::worst_memory ::mice::labs::lab6::offset ::mice::labs::lab6::abs_offset
    ::mice::measure::worst ::mice::measure::best ::mice::measure::span
    ::mice::mc::row_stats
    ::mice::handover::spread ::mice::handover::datasheet ::mice::handover::annotation
    ::mice::verilog::annotation
    ::mice::liberty::bracket ::mice::liberty::constraints_of ::mice::liberty::write_offsets ::mice::liberty::write_lib
    ::mice::liberty::characterise ::mice::liberty::check
}
set red::exempt {
    ::mice::labs::lab5::sleep_current "one measure, negated"
    ::mice::grade::finish "the slowest ngspice run's seconds, for the report's time line"
    ::mice::mc::chunks "splits the seeds over jobs"
    ::mice::mc::markdown "the slowest run's seconds, for mc.md's time line"
    ::mice::handover::model_measures "sorts the stimulus events by time"
    ::mice::handover::split_time "sorts the events' times"
    ::mice::liberty::tl_edges "sorts a pin's edges by time"
    ::mice::liberty::near "a tolerance's floor"
    ::mice::verilog::simulate "keeps an event's time at or after 0"
    ::mice::verilog::testbench "sorts the stimulus events by time"
    ::mice::verilog::waveforms "sorts the events' times"
}

proc red::procs_in {ns} {
    set out [info procs ${ns}::*]
    foreach c [namespace children $ns] { lappend out {*}[procs_in $c] }
    return $out
}

test coverage-scan {every procedure of the labs and of measure, mc, handover, liberty, verilog, grade, report and unmet that reduces several values (min/max, the measure helpers, a sort by value) is covered here or named as forming no figure} -body {
    set re {tcl::mathfunc::(min|max)|\m(min|max)\(|\m(worst|best|span)\s+\$|lsort\s[^\]]*-real}
    set out {}
    foreach ns {::mice::labs ::mice::measure ::mice::mc ::mice::handover ::mice::liberty ::mice::verilog ::mice::grade ::mice::report ::mice::unmet} {
        foreach p [red::procs_in $ns] {
            # the measure helpers, imported into every lab, once
            if {[namespace origin $p] ne $p} continue
            if {![regexp $re [info body $p]]} continue
            if {$p ni $red::covered && ![dict exists $red::exempt $p]} { lappend out $p }
        }
    }
    lsort $out
} -result {}

test coverage-rows {every row's and every Monte Carlo figure's procedure, of every lab, is covered here or named as forming no figure; every procedure named exists} -body {
    set out {}
    dict for {n lab} $red::labs {
        set ms [lmap r [dict get $lab rows] {dict get $r measure}]
        if {[mice::lab::get $lab mc] ne "" && [dict exists [mice::mc::spec $lab] figures]} {
            dict for {id f} [dict get [mice::mc::spec $lab] figures] { lappend ms [dict get $f measure] }
        }
        foreach m [lsort -unique $ms] {
            set p [dict get $lab ns]::$m
            if {$p ni $red::covered && ![dict exists $red::exempt $p]} { lappend out "lab $n $m" }
        }
    }
    foreach p [concat $red::covered [dict keys $red::exempt]] {
        if {[info procs $p] eq ""} { lappend out "no procedure $p" }
    }
    set out
} -result {}

cleanupTests

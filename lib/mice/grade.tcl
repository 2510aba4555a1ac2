# grade.tcl -- grade one submission for one lab.
#
#   check the submission -> netlist it -> one deck per PVT point -> ngspice in
#   parallel -> offline constraints per row and point -> marks -> report
#
# Everything is written under the run folder OUT; the submission is only read.

namespace eval mice::grade {}

proc mice::grade::default_out {labn subdir} {
    set root [file normalize [file join $mice::lab::root .. runs]]
    return [file join $root lab$labn [file tail [file normalize $subdir]]]
}

# Grade and return the report dict.  OPTS: corners jobs out views.
proc mice::grade::run {labn subdir opts} {
    set t0 [clock milliseconds]
    set lab [mice::lab::load $labn]
    set out [dict get $opts out]
    set subdir [file normalize $subdir]
    if {[string first [file normalize $out]/ $subdir/] == 0 || [string first $subdir/ [file normalize $out]/] == 0} {
        error "the run folder $out must lie outside the submission folder $subdir"
    }
    file delete -force $out
    file mkdir $out
    set rep [dict create lab $labn lab_name [mice::lab::get $lab title] submission $subdir \
        cell [mice::lab::get $lab cell] corners [dict get $opts corners] verdict graded \
        message "" rows {} checks {} online_aborts {} runs {}]

    # 1. The submission, read without trust.
    set cell [mice::lab::get $lab cell]
    if {[catch {read_submission $lab $subdir $out} res opts2]} {
        if {[lrange [dict get $opts2 -errorcode] 0 1] ne {MICE REJECT}} { return -options $opts2 $res }
        dict set rep verdict rejected
        dict set rep message $res
        return [finish $rep $lab $t0 $out]
    }
    lassign $res netpath parsed
    # A lab's own netlist rules (e.g. lab 5: only the header touches VDD).
    set rules [dict get $lab ns]::netlist_rules
    if {[info commands $rules] ne ""} {
        set v [$rules $parsed]
        set m [dict get [check_marks $lab] power]
        dict set rep checks power [dict create pass [expr {![llength $v]}] violations [llength $v] \
            marks [expr {[llength $v] ? 0 : $m}] marks_max $m \
            summary "[llength $v] violations of the lab's netlist rules" \
            details [join [lmap x $v {format "- %s" $x}] \n]]
    }
    mice::util::spit [file join $out dut.spice] [mice::submission::sim_netlist $parsed]
    dict set rep devices [mice::submission::device_count $parsed]
    set views [list schematic [dict create spice [mice::submission::sim_netlist $parsed] \
        ports [dict get $parsed ports]]]

    # 2. The layout: DRC, LVS, course rules, and the extracted view.
    if {[mice::lab::get $lab layout 0]} {
        set checks [physical $lab $subdir $netpath [file join $out phys]]
        lassign $checks checks extracted
        # merged: the lab's netlist-rule check (power) is already there
        dict set rep checks [dict merge [dict get $rep checks] $checks]
        if {$extracted ne ""} { dict set views extracted $extracted }
    }

    # 3. Simulation of every view at every needed PVT point, in one batch.
    set points [mice::lab::sim_points $lab [dict get $opts corners]]
    set results [simulate $lab $views $points $out [dict get $opts jobs]]
    dict set rep runs $results

    # 4. Rows, per view.  A view the lab grades but the submission could not
    # give (no layout, a layout that fails LVS or does not extract) keeps its
    # rows, each lost with the reason: every submission is marked out of the
    # same total.
    set rows {}
    foreach view [dict keys $views] { lappend rows {*}[evaluate $lab $results $points $view] }
    set absent {}
    if {[mice::lab::get $lab layout 0] && ![dict exists $views extracted]} {
        set why "no extracted view: [expr {[dict exists $rep checks pex] ? [dict get $rep checks pex summary] : {no layout}}]"
        dict set absent extracted $why
        set fake {}
        dict for {key p} $points { dict set fake extracted/$key [dict create status notrun message $why] }
        lappend rows {*}[evaluate $lab $fake $points extracted]
    }
    # The behavioural model against the circuit, from the same stimuli.
    if {[mice::verilog::has_model $lab]} {
        lappend rows {*}[mice::verilog::compare $lab $subdir $out $results]
    }
    dict set rep rows $rows
    if {[dict exists $views extracted]} { dict set rep checks pex [pex_check $lab [dict get $rep checks pex] $results] }

    # 5. Monte Carlo (mismatch) where the lab asks for it, on every view:
    # the lab's fixed seeds, all samples in one ngspice process (the model
    # library loads once); `make mc` spreads larger N over the cores.
    if {[mice::lab::get $lab mc] ne ""} {
        set spec [mice::mc::spec $lab]
        dict for {view v} $views {
            set r [mice::mc::run $lab $spec $v [file join $out mc_$view] 1]
            mice::util::spit [file join $out mc_$view.md] [mice::mc::markdown $r]
            dict for {name c} [mice::mc::checks $r] {
                dict set rep checks [expr {$view eq "schematic" ? $name : "${name}_$view"}] $c
            }
            dict set rep runs [dict merge [dict get $rep runs] [dict map {k x} [dict get $r runs] {set x}]]
        }
        dict for {view why} $absent {
            foreach id [mice::mc::check_ids $spec] {
                dict set rep checks mc_${id}_$view [dict create pass 0 marks 0 marks_max 1 \
                    summary "not run: $why" details ""]
            }
        }
    }
    # 6. Hand-over views (LEF, annotated Verilog, datasheet) for a lab that
    # hands over, when the submission passed everything.
    if {[mice::lab::get $lab handover 0]} {
        set hv [mice::handover::views $lab $subdir $rep $out]
        if {$hv ne ""} { dict set rep checks handover $hv }
    }
    return [finish $rep $lab $t0 $out]
}

# Physical verification of the layout.  Returns {checks extracted-view}:
# checks is a dict drc/lvs/rules/pex, each {pass marks marks_max summary
# details ...}; the extracted view is {spice ports} or "" when there is none.
proc mice::grade::physical {lab subdir schnet dir} {
    set cell [mice::lab::get $lab cell]
    set ports [mice::lab::get $lab ports]
    set marks [check_marks $lab]
    set checks {}
    set magdir [mice::submission::layout_dir $subdir $cell]
    if {$magdir eq ""} {
        foreach c {drc lvs rules pex} {
            dict set checks $c [dict create pass 0 marks 0 marks_max [dict get $marks $c] \
                summary "no layout" details "No $cell.mag in the submission (or its layout/ folder)."]
        }
        return [list $checks ""]
    }
    set opts [dict create allowed [mice::lab::get $lab devices $mice::tech::default_devices]]
    set p [mice::physical::check_all $dir $magdir $cell $schnet $ports $opts]

    set d [dict get $p drc]; set k [dict get $p klayout]
    set ok [expr {[dict get $d pass] && [dict get $k pass]}]
    set first [join [lmap e [lrange [dict get $d first] 0 9] {format "- %s at (%s, %s) um" {*}$e}] \n]
    dict set checks drc [dict create pass $ok errors [dict get $d errors] klayout_errors [dict get $k errors] \
        marks [expr {$ok ? [dict get $marks drc] : 0}] marks_max [dict get $marks drc] \
        summary "Magic drc(full) [dict get $d errors] errors, KLayout [dict get $k errors]" \
        details "[dict get $d message]\n\nKLayout: [dict get $k message]\n\n$first"]

    set l [dict get $p lvs]
    set ok [dict get $l pass]
    set pin_errors [expr {[dict exists $l pin_errors] ? [dict get $l pin_errors] : {}}]
    set props [expr {[dict exists $l property_details] ? [dict get $l property_details] : {}}]
    dict set checks lvs [dict create pass $ok match [dict get $l match] property_errors [dict get $l property_errors] \
        pin_errors [llength $pin_errors] marks [expr {$ok ? [dict get $marks lvs] : 0}] marks_max [dict get $marks lvs] \
        summary "[expr {[dict get $l match] ? {unique match} : {no match}}], [dict get $l property_errors] property errors, [llength $pin_errors] pin errors" \
        details "[dict get $l message]\n\n[join [lmap e [concat $pin_errors $props] {format "- %s" $e}] \n]"]

    set r [dict get $p rules]
    set ok [dict get $r pass]
    dict set checks rules [dict create pass $ok violations [llength [dict get $r violations]] \
        marks [expr {$ok ? [dict get $marks rules] : 0}] marks_max [dict get $marks rules] \
        summary "[llength [dict get $r violations]] violations" \
        details "[dict get $r message]\n\n[join [lmap v [lrange [dict get $r violations] 0 19] {format "- %s: %s (%s)" {*}$v}] \n]"]

    # The extracted view: R+C where Magic gave it, else C only -- and only
    # for a layout that matches its schematic: a netlist that fails LVS is
    # not the submission's circuit, so it has no post-layout figures to
    # grade (the sign-off order: DRC and LVS clean, then extraction).
    set e [dict get $p extract]
    set view ""
    set net [expr {[dict get $e pex_rc] ne "" ? [dict get $e pex_rc] : [dict get $e pex_c]}]
    set summary "no extracted netlist"
    set details [dict get $e message]
    if {![dict get $l pass]} {
        set summary "not simulated: the layout fails LVS"
        set details "The extracted view is simulated only for a layout that passes LVS; its rows earn nothing."
    } elseif {[dict get $e pass] && $net ne ""} {
        if {[catch {mice::submission::check_extracted $net $cell [mice::lab::get $lab devices $mice::tech::default_devices]} res]} {
            # Magic wrote it from a layout that passed DRC and LVS: a line the
            # grader cannot read is the grader's failure, said as such.
            set summary "grader error: the grader could not read Magic's extracted netlist"
            set details "The layout passed DRC and LVS, but the grader could not read the netlist Magic extracted from it (a fault of the grader, not of the submission; tell the course staff): $res"
        } else {
            lassign $res eports text
            set view [dict create spice "* extracted from the layout ([file tail $net])\n$text\n" ports $eports]
            set summary "[expr {[dict get $e pex_rc] ne {} ? {R+C} : {C}}] extracted, [dict get $e devices] devices"
        }
    }
    dict set checks pex [dict create pass [expr {$view ne ""}] marks 0 marks_max [dict get $marks pex] \
        summary $summary details $details]
    return [list $checks $view]
}

# The extraction check passes when the extracted view simulated at every point.
proc mice::grade::pex_check {lab pex results} {
    if {![dict get $pex pass]} { return $pex }
    set bad {}
    dict for {k r} $results {
        if {[string match extracted/* $k] && [dict get $r status] ne "ok"} { lappend bad "$k: [dict get $r status]" }
    }
    set ok [expr {![llength $bad]}]
    dict set pex pass $ok
    dict set pex marks [expr {$ok ? [dict get $pex marks_max] : 0}]
    if {!$ok} { dict append pex details "\nExtracted runs that did not finish: [join $bad {; }]" }
    return $pex
}

# Check a submission's files and netlist its schematic in OUT/xschem.
# Returns {NETLIST_PATH PARSED}; raises a MICE REJECT error naming file and
# cause when the submission cannot be graded.
proc mice::grade::read_submission {lab subdir out} {
    set cell [mice::lab::get $lab cell]
    set files [mice::submission::files $subdir $cell]
    set scanned [mice::submission::scan_xschem $files]
    mice::submission::check_pins $scanned
    set magdir [mice::submission::layout_dir $subdir $cell]
    if {$magdir ne "" && [mice::lab::get $lab layout 0]} { mice::submission::scan_magic $magdir }
    if {[mice::verilog::has_model $lab]} { mice::verilog::check_submission $lab $subdir }
    set netpath [mice::submission::netlist $scanned $cell [file join $out xschem]]
    set parsed [mice::submission::parse_netlist $netpath $cell [mice::lab::get $lab ports] \
        [mice::lab::get $lab devices $mice::tech::default_devices]]
    return [list $netpath $parsed]
}

# Simulate every view at every point, all runs in one parallel batch.
proc mice::grade::simulate {lab views points out jobs} {
    set runs {}
    dict for {view v} $views {
        dict for {key p} $points {
            set token [mice::util::random_token]
            set d [mice::bench::deck $lab $p [dict get $v spice] [dict get $v ports] $token]
            set dir [file join $out sim $view $key]
            mice::sim::prepare $dir [dict get $d deck]
            dict set runs $view/$key [dict create dir $dir token $token \
                timeout $mice::sim::watchdog_s]
        }
    }
    return [mice::sim::run_all $runs $jobs]
}

# One report row per (row, point): measured value, limit, pass, marks.
proc mice::grade::evaluate {lab results points view} {
    set ns [dict get $lab ns]
    set onl {}
    foreach o [dict get $lab online] { dict set onl [dict get $o name] [dict get $o message] }
    set out {}
    foreach row [dict get $lab rows] {
        if {$view ni [dict get $row views]} continue
        set scale [mice::util::unit_scale [dict get $row unit]]
        foreach p [mice::lab::row_points $lab $row] {
            set key [mice::tech::point_key $p]
            if {![dict exists $points $key]} continue
            set limit [mice::lab::limit_at $row [dict get $p process]]
            if {$limit eq ""} continue
            set r [dict create id [dict get $row id] quantity [dict get $row quantity] view $view \
                process [dict get $p process] temp_c [dict get $p temp] vdd [dict get $p vdd] \
                measured "" limit $limit unit [dict get $row unit] bound [dict get $row bound] \
                pass 0 marks 0 marks_max [dict get $row marks] brief_limit [dict get $row brief] \
                brief_note [dict get $row brief_note] note ""]
            set res [dict get $results $view/$key]
            switch -- [dict get $res status] {
                ok {
                    if {[catch {${ns}::[dict get $row measure] [dict get $res measures]} v]} {
                        dict set r note $v
                    } elseif {![string is double -strict $v]} {
                        dict set r note "offline procedure returned '$v'"
                    } else {
                        set m [expr {$v / $scale}]
                        dict set r measured $m
                        set ok [mice::util::meets $m [dict get $row bound] $limit]
                        dict set r pass $ok
                        dict set r marks [expr {$ok ? [dict get $row marks] : 0}]
                    }
                }
                notrun {
                    dict set r note [dict get $res message]
                }
                aborted {
                    set a [dict get $res abort]
                    dict set r note "run aborted by online constraint $a: [expr {[dict exists $onl $a] ? [dict get $onl $a] : {}}]"
                }
                default {
                    dict set r note "simulation [dict get $res status]: [dict get $res message]"
                }
            }
            lappend out $r
        }
    }
    return $out
}

# Totals, timing, and the reports on disk.
proc mice::grade::finish {rep lab t0 out} {
    set earned 0; set total 0
    foreach r [dict get $rep rows] {
        incr earned [dict get $r marks]
        incr total [dict get $r marks_max]
    }
    dict for {name c} [dict get $rep checks] {
        incr earned [dict get $c marks]
        incr total [dict get $c marks_max]
    }
    # A submission that could not be graded earns nothing of the lab's table.
    if {[dict get $rep verdict] eq "rejected"} {
        set total [table_total $lab [mice::lab::sim_points $lab [dict get $rep corners]]]
        set earned 0
    }
    dict set rep marks [dict create earned $earned total $total]
    set sim 0; set slowest 0
    dict for {k r} [dict get $rep runs] {
        set sim [expr {$sim + [dict get $r seconds]}]
        set slowest [expr {max($slowest, [dict get $r seconds])}]
    }
    dict set rep timing [dict create wall_s [expr {([clock milliseconds] - $t0) / 1000.0}] \
        sim_sum_s $sim sim_slowest_s $slowest runs [dict size [dict get $rep runs]]]
    dict set rep out $out
    mice::report::write $rep $lab $out
    return $rep
}

# Marks the table is worth at these points, with every view and check the
# lab grades (for a submission that could not be graded).
proc mice::grade::table_total {lab points} {
    set views [expr {[mice::lab::get $lab layout 0] ? {schematic extracted} : {schematic}}]
    set t 0
    foreach row [dict get $lab rows] {
        foreach p [mice::lab::row_points $lab $row] {
            if {![dict exists $points [mice::tech::point_key $p]]} continue
            if {[mice::lab::limit_at $row [dict get $p process]] eq ""} continue
            foreach v $views { if {$v in [dict get $row views]} { incr t [dict get $row marks] } }
        }
    }
    if {[mice::lab::get $lab layout 0]} {
        foreach c {drc lvs rules pex} { incr t [dict get [check_marks $lab] $c] }
    }
    if {[info commands [dict get $lab ns]::netlist_rules] ne ""} { incr t [dict get [check_marks $lab] power] }
    # Monte Carlo checks: a mark per MC row and view.
    if {[mice::lab::get $lab mc] ne ""} { incr t [expr {[llength $views] * [llength [mice::mc::check_ids [mice::lab::get $lab mc]]]}] }
    # Model rows: function plus one per compared timing row, a mark each.
    if {[mice::verilog::has_model $lab]} { incr t [expr {1 + [llength [dict get [mice::verilog::spec $lab] rows]]}] }
    return $t
}

# Marks of the layout checks: the course's default, or the lab's own.
proc mice::grade::check_marks {lab} {
    dict merge {drc 2 lvs 2 rules 1 pex 1 power 1} [mice::lab::get $lab check_marks {}]
}

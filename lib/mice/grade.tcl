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
    if {[catch {
        set files [mice::submission::files $subdir $cell]
        mice::submission::scan_xschem $files
        mice::submission::check_pins $files
        set netpath [mice::submission::netlist $files $cell [file join $out xschem]]
        set parsed [mice::submission::parse_netlist $netpath $cell [mice::lab::get $lab ports] \
            [mice::lab::get $lab devices $mice::tech::default_devices]]
    } msg opts2]} {
        if {[lrange [dict get $opts2 -errorcode] 0 1] ne {MICE REJECT}} { return -options $opts2 $msg }
        dict set rep verdict rejected
        dict set rep message $msg
        return [finish $rep $lab $t0 $out]
    }
    mice::util::spit [file join $out dut.spice] [mice::submission::sim_netlist $parsed]
    dict set rep devices [mice::submission::device_count $parsed]

    # 2. Simulation of the schematic view at every needed PVT point.
    set views [list schematic [dict create spice [mice::submission::sim_netlist $parsed] \
        ports [dict get $parsed ports]]]
    set points [mice::lab::sim_points $lab [dict get $opts corners]]
    set results [simulate $lab $views $points $out [dict get $opts jobs]]
    dict set rep runs $results

    # 3. Rows.
    dict set rep rows [evaluate $lab $results $points schematic]
    return [finish $rep $lab $t0 $out]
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
                timeout [mice::lab::get $lab timeout 300]]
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
        if {[dict get $row view] ni [list $view any]} continue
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
                        set ok [expr {[dict get $row bound] eq "max" ? $m <= $limit : $m >= $limit}]
                        dict set r pass $ok
                        dict set r marks [expr {$ok ? [dict get $row marks] : 0}]
                    }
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

# Marks the table is worth at these points (for a submission that could not be graded).
proc mice::grade::table_total {lab points} {
    set t 0
    foreach row [dict get $lab rows] {
        foreach p [mice::lab::row_points $lab $row] {
            if {![dict exists $points [mice::tech::point_key $p]]} continue
            if {[mice::lab::limit_at $row [dict get $p process]] ne ""} { incr t [dict get $row marks] }
        }
    }
    return $t
}

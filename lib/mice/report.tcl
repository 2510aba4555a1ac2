# report.tcl -- the graded report: report.md for people, report.json for
# machines, and the table printed to the terminal.

package require json::write

namespace eval mice::report {}

proc mice::report::pass_word {ok} { expr {$ok ? "pass" : "FAIL"} }

# Limit as printed: the course's figure, with the brief's beside it where they differ.
proc mice::report::limit_text {r} {
    set bound [expr {[dict get $r bound] eq "max" ? "<=" : ">="}]
    set s "$bound [mice::util::fmt [dict get $r limit]]"
    return $s
}

proc mice::report::brief_text {r} {
    set b [dict get $r brief_limit]
    if {$b eq "" || $b eq "null"} { return "—" }
    set s [mice::util::fmt $b]
    if {[dict get $r brief_note] ne ""} { append s " ([dict get $r brief_note])" }
    return $s
}

# Rows grouped by (row, point): each view's figure side by side.
# Returns a list of groups {id point rows-by-view}.
proc mice::report::groups {rep} {
    set order {}
    set g {}
    foreach r [dict get $rep rows] {
        set key [list [dict get $r id] [dict get $r process] [dict get $r temp_c] [dict get $r vdd]]
        if {![dict exists $g $key]} { lappend order $key }
        dict set g $key [dict get $r view] $r
    }
    return [lmap k $order {list $k [dict get $g $k]}]
}

proc mice::report::views {rep} {
    set v {}
    foreach r [dict get $rep rows] { if {[dict get $r view] ni $v} { lappend v [dict get $r view] } }
    return $v
}

proc mice::report::measured_text {r} {
    expr {[dict get $r measured] eq "" ? "—" : [mice::util::fmt [dict get $r measured]]}
}

proc mice::report::margin {r} {
    set meas [dict get $r measured]
    set lim [dict get $r limit]
    if {$meas eq "" || $lim == 0} { return "—" }
    set mg [expr {[dict get $r bound] eq "max" ? ($lim - $meas) / abs($lim) : ($meas - $lim) / abs($lim)}]
    return "[format %+.0f [expr {100 * $mg}]] %"
}

# The verdict of a group: "pass", or FAIL with the views that failed.
proc mice::report::group_verdict {byview} {
    set bad {}
    set earned 0; set max 0
    dict for {v r} $byview {
        if {![dict get $r pass]} { lappend bad $v }
        incr earned [dict get $r marks]; incr max [dict get $r marks_max]
    }
    set word [expr {[llength $bad] ? "FAIL ([join $bad ,])" : "pass"}]
    return [list $word "$earned/$max"]
}

proc mice::report::table_lines {rep} {
    set views [views $rep]
    set lines {}
    set fmt "%-12s %-15s[string repeat { %10s} [llength $views]] %9s %-13s %-4s %-20s %s"
    lappend lines [format $fmt row corner {*}$views limit brief unit pass marks]
    foreach grp [groups $rep] {
        lassign $grp key byview
        set any [lindex [dict values $byview] 0]
        set corner "[dict get $any process]/[dict get $any temp_c]C/[dict get $any vdd]V"
        set figs [lmap v $views {expr {[dict exists $byview $v] ? [measured_text [dict get $byview $v]] : "·"}}]
        lassign [group_verdict $byview] word marks
        lappend lines [format $fmt [dict get $any id] $corner {*}$figs [limit_text $any] [brief_text $any] \
            [dict get $any unit] $word $marks]
        dict for {v r} $byview {
            if {[dict get $r note] ne ""} { lappend lines "    $v: [dict get $r note]" }
        }
    }
    if {[dict size [dict get $rep checks]]} {
        lappend lines "" [format "%-8s %-60s %-5s %s" check result pass marks]
        dict for {name c} [dict get $rep checks] {
            lappend lines [format "%-8s %-60s %-5s %s" $name [dict get $c summary] [pass_word [dict get $c pass]] "[dict get $c marks]/[dict get $c marks_max]"]
        }
    }
    return $lines
}

proc mice::report::markdown {rep lab} {
    set md "# MiCE report: lab [dict get $rep lab], [dict get $rep lab_name]\n\n"
    append md "- submission: `[dict get $rep submission]`\n- cell: `[dict get $rep cell]`\n"
    append md "- corners: [dict get $rep corners]\n- verdict: **[dict get $rep verdict]**\n"
    if {[dict get $rep message] ne ""} { append md "- reason: [dict get $rep message]\n" }
    set m [dict get $rep marks]
    append md "- marks: **[dict get $m earned]/[dict get $m total]**\n\n"
    if {[llength [dict get $rep rows]]} {
        append md "## Rows\n\nLimits are the course's table; the brief's figure stands beside each, and a revised limit carries its reason in the lab's hand analysis.\n\n"
        set views [views $rep]
        append md "| row | quantity | corner | [join $views { | }] | limit | brief | unit | margin ([join $views {, }]) | pass | marks |\n"
        append md "|---|---|---|[string repeat ---| [llength $views]]---|---|---|---|---|---|\n"
        foreach grp [groups $rep] {
            lassign $grp key byview
            set any [lindex [dict values $byview] 0]
            set figs [lmap v $views {expr {[dict exists $byview $v] ? [measured_text [dict get $byview $v]] : "·"}}]
            set margins [lmap v $views {expr {[dict exists $byview $v] ? [margin [dict get $byview $v]] : "·"}}]
            lassign [group_verdict $byview] word marks
            append md "| [dict get $any id] | [dict get $any quantity] | [dict get $any process] [dict get $any temp_c] °C [dict get $any vdd] V | [join $figs { | }] | [limit_text $any] | [brief_text $any] | [dict get $any unit] | [join $margins {, }] | $word | $marks |\n"
        }
        set notes [lsearch -all -inline -not -exact [lmap r [dict get $rep rows] {
            expr {[dict get $r note] eq "" ? "" : "- [dict get $r id] ([dict get $r view]) at [dict get $r process] [dict get $r temp_c] °C: [dict get $r note]"}}] ""]
        if {[llength $notes]} { append md "\n### Notes\n\n[join [lsort -unique $notes] \n]\n" }
    }
    if {[dict size [dict get $rep checks]]} {
        append md "\n## Checks\n\n| check | result | pass | marks |\n|---|---|---|---|\n"
        dict for {name c} [dict get $rep checks] {
            append md "| $name | [dict get $c summary] | [pass_word [dict get $c pass]] | [dict get $c marks]/[dict get $c marks_max] |\n"
        }
        dict for {name c} [dict get $rep checks] {
            if {[dict exists $c details] && [dict get $c details] ne ""} {
                append md "\n### $name\n\n[dict get $c details]\n"
            }
        }
    }
    set t [dict get $rep timing]
    append md "\n## Time\n\nwall [format %.1f [dict get $t wall_s]] s; [dict get $t runs] ngspice runs, summed [format %.1f [dict get $t sim_sum_s]] s, slowest [format %.1f [dict get $t sim_slowest_s]] s.\n"
    return $md
}

# ---- JSON ---------------------------------------------------------------

proc mice::report::jnum {x} {
    if {$x eq "" || ![string is double -strict $x]} { return null }
    if {$x == int($x) && abs($x) < 1e15} { return [expr {int($x)}] }
    return [format %.6g $x]
}
proc mice::report::jstr {x} { json::write string $x }
proc mice::report::jbool {x} { expr {$x ? "true" : "false"} }

proc mice::report::json {rep} {
    json::write indented 1
    set rows {}
    foreach r [dict get $rep rows] {
        lappend rows [json::write object \
            id [jstr [dict get $r id]] quantity [jstr [dict get $r quantity]] \
            view [jstr [dict get $r view]] process [jstr [dict get $r process]] \
            temp_c [jnum [dict get $r temp_c]] vdd [jnum [dict get $r vdd]] \
            measured [jnum [dict get $r measured]] limit [jnum [dict get $r limit]] \
            unit [jstr [dict get $r unit]] bound [jstr [dict get $r bound]] \
            pass [jbool [dict get $r pass]] marks [jnum [dict get $r marks]] \
            marks_max [jnum [dict get $r marks_max]] brief_limit [jnum [dict get $r brief_limit]] \
            brief_note [jstr [dict get $r brief_note]] note [jstr [dict get $r note]]]
    }
    set checks {}
    dict for {name c} [dict get $rep checks] {
        set fields {}
        dict for {k v} $c {
            if {$k eq "pass"} { lappend fields $k [jbool $v]; continue }
            if {[string is double -strict $v]} { lappend fields $k [jnum $v] } else { lappend fields $k [jstr $v] }
        }
        lappend checks $name [json::write object {*}$fields]
    }
    set m [dict get $rep marks]
    set t [dict get $rep timing]
    json::write object \
        lab [jnum [dict get $rep lab]] lab_name [jstr [dict get $rep lab_name]] \
        submission [jstr [dict get $rep submission]] cell [jstr [dict get $rep cell]] \
        corners [jstr [dict get $rep corners]] verdict [jstr [dict get $rep verdict]] \
        message [jstr [dict get $rep message]] \
        marks [json::write object earned [jnum [dict get $m earned]] total [jnum [dict get $m total]]] \
        rows [json::write array {*}$rows] \
        checks [json::write object {*}$checks] \
        timing [json::write object wall_s [jnum [dict get $t wall_s]] sim_sum_s [jnum [dict get $t sim_sum_s]] \
            sim_slowest_s [jnum [dict get $t sim_slowest_s]] runs [jnum [dict get $t runs]]]
}

proc mice::report::write {rep lab out} {
    mice::util::spit [file join $out report.md] [markdown $rep $lab]
    mice::util::spit [file join $out report.json] [json $rep]\n
}

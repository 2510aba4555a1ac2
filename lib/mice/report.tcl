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
    if {$b eq ""} { return "—" }
    set s [mice::util::fmt $b]
    if {[dict get $r brief_note] ne ""} { append s " ([dict get $r brief_note])" }
    return $s
}

proc mice::report::table_lines {rep} {
    set lines {}
    lappend lines [format "%-14s %-10s %-15s %10s %10s %-14s %-5s %-4s %s" row view corner measured limit brief unit pass marks]
    foreach r [dict get $rep rows] {
        set corner "[dict get $r process]/[dict get $r temp_c]C/[dict get $r vdd]V"
        set m [expr {[dict get $r measured] eq "" ? "—" : [mice::util::fmt [dict get $r measured]]}]
        lappend lines [format "%-14s %-10s %-15s %10s %10s %-14s %-5s %-4s %s" \
            [dict get $r id] [dict get $r view] $corner $m [limit_text $r] [brief_text $r] \
            [dict get $r unit] [pass_word [dict get $r pass]] "[dict get $r marks]/[dict get $r marks_max]"]
        if {[dict get $r note] ne ""} { lappend lines "    note: [dict get $r note]" }
    }
    dict for {name c} [dict get $rep checks] {
        lappend lines [format "%-14s %-10s %-15s %10s %10s %-14s %-5s %-4s %s" \
            $name check - [dict get $c summary] - - - [pass_word [dict get $c pass]] "[dict get $c marks]/[dict get $c marks_max]"]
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
        append md "| row | quantity | view | corner | measured | limit | brief | unit | margin | pass | marks |\n"
        append md "|---|---|---|---|---|---|---|---|---|---|---|\n"
        foreach r [dict get $rep rows] {
            set meas [dict get $r measured]
            set margin "—"
            if {$meas ne "" && [dict get $r limit] != 0} {
                set lim [dict get $r limit]
                set mg [expr {[dict get $r bound] eq "max" ? ($lim - $meas) / abs($lim) : ($meas - $lim) / abs($lim)}]
                set margin "[format %+.0f [expr {100 * $mg}]] %"
            }
            append md "| [dict get $r id] | [dict get $r quantity] | [dict get $r view] | [dict get $r process] [dict get $r temp_c] °C [dict get $r vdd] V | [expr {$meas eq {} ? {—} : [mice::util::fmt $meas]}] | [limit_text $r] | [brief_text $r] | [dict get $r unit] | $margin | [pass_word [dict get $r pass]] | [dict get $r marks]/[dict get $r marks_max] |\n"
        }
        set notes [lsearch -all -inline -not -exact [lmap r [dict get $rep rows] {
            expr {[dict get $r note] eq "" ? "" : "- [dict get $r id] at [dict get $r process] [dict get $r temp_c] °C: [dict get $r note]"}}] ""]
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
    if {[dict exists $rep worst]} {
        append md "\n## Worst corner of each row\n\n| row | worst corner | in the short set |\n|---|---|---|\n"
        dict for {id w} [dict get $rep worst] {
            append md "| $id | [dict get $w corner] | [expr {[dict get $w in_short] ? "yes" : "NO"}] |\n"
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
            if {$k in {details}} continue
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

# physical.tcl -- MiCE physical verification: DRC, LVS, extraction, course rules.
#
# Sourced by the grader (lib/mice/mice.tcl) or directly by a test.  Tcl 8.6
# core only.  Every procedure takes a run folder RUNDIR where all its output
# goes, runs each tool under `timeout` in a throw-away copy of the submission's
# .mag files (RUNDIR/<step>/), never writes into the submission, never throws
# on a bad layout and returns a dict.  Every dict carries
#     pass 0|1   message "one line naming the file and the cause"   log FILE
#     seconds    wall time of the step
#
# API
#   mice::physical::drc RUNDIR MAGDIR CELL
#       Magic drc(full) over CELL flattened (so errors inside sub-cells count),
#       over its box grown by 10 um (errors marked outside the cell count).
#       An empty or unreadable layout fails (errors -1).
#       -> errors N  pass  first {{rule x y} ...} (first box of each rule, um)
#          by_rule {rule count ...}  gds RUNDIR/CELL.gds (written from the
#          hierarchical cell, for KLayout)  log
#   mice::physical::klayout_drc RUNDIR GDS CELL
#       KLayout sky130A_mr.drc with feol, beol and offgrid on (no density:
#       the deck has none).  -> errors N  pass  by_rule {...}  report FILE  log
#   mice::physical::extract RUNDIR MAGDIR CELL ?PORTS?
#       Flattened extraction.  -> lvs CELL.lvs.spice (devices only),
#          pex_c CELL.pex_c.spice (devices + every parasitic C to ground or
#          coupling), pex_rc CELL.pex_rc.spice (R+C, extresist), ports {..}
#          as labelled in the layout, devices N, pass (N > 0), log.  Every netlist is
#          `.subckt CELL <ports>`; with PORTS given and equal as a set to the
#          layout ports, the .subckt line is written in PORTS order.
#   mice::physical::lvs RUNDIR LAYSPICE SCHSPICE CELL PORTS
#       netgen with sky130A_setup.tcl, twice: run 1 as the kit sets it up
#       (property errors), run 2 with W and L deleted (topology and pin pairs:
#       the decoder's symmetries are then resolved by pin name, not by a
#       mis-sized device).  -> match 0|1 (unique, run 2)  property_errors N
#          property_details {"layout Xn (d g s b: ...) w=.. vs schematic .. w=.."}
#          pin_errors {..}  blackbox {..}  pass  report FILE (run 1)
#          topology_report FILE (run 2)  json FILE  log
#       pass = unique match, 0 property errors, no pin error, no black box.
#       Pin errors: layout port names differ from PORTS (missing/extra), or a
#       matched pin pair with different names (a swap of two labels).
#   mice::physical::rules RUNDIR MAGDIR CELL ?OPTS?
#       The course rule script.  OPTS dict: allowed {model ...} (default the
#       two lvt devices), pfet_lvt_lmin 0.35, forbid {glob ...}.
#       -> violations {{rule what where} ...}  devices N  pass  log
#       rule is one of guard_ring, device_type, pfet_lvt_length,
#       forbidden_cell, kit_cell, no_devices, tool.
#   mice::physical::check_all RUNDIR MAGDIR CELL SCHSPICE PORTS ?OPTS?
#       All of the above in order -> dict drc klayout extract lvs rules
#       (each the dict of its step).
#
# Watchdogs: mice::physical::limit (dict magic/netgen/klayout seconds).
# Files in RUNDIR: CELL.gds, CELL.lvs.spice, CELL.pex_c.spice,
# CELL.pex_rc.spice, and folders drc/ klayout/ extract/ lvs/ rules/ with the
# staged .mag copies, scripts and logs.
#
# Guard-ring rule (course definition, see labs/lab1_decoder/layout-notes.md):
# every nfet must lie inside a closed loop of p+ tap (psubdiff/psubdiffcont),
# every pfet inside a closed loop of n+ tap (nsubdiff/nsubdiffcont).  "Inside"
# means the transistor cannot be reached from outside the cell's bounding box
# without crossing that tap; one ring may hold a whole group of devices.

package require Tcl 8.6

namespace eval mice::physical {
    variable pdk [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A]
    # seconds per tool run: watchdogs against a hung tool, far beyond any
    # run's need (the 16x16 slice takes about a minute in all); what a run
    # may do is bounded by its input, every file at most 2 MB
    # (submission.tcl's max_file_bytes)
    variable limit [dict create magic 3600 netgen 3600 klayout 3600]
    variable lvt_models {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    variable forbid {sky130_fd_sc_* sky130_fd_bd_sram* sky130_sram_* sky130_fd_io* sky130_ef_*}
    variable flatname mice_flat
}

proc mice::physical::magicrc {} { variable pdk; file join $pdk libs.tech magic sky130A.magicrc }
proc mice::physical::netgen_setup {} { variable pdk; file join $pdk libs.tech netgen sky130A_setup.tcl }
proc mice::physical::klayout_deck {} { variable pdk; file join $pdk libs.tech klayout drc sky130A_mr.drc }

proc mice::physical::slurp {f} {
    set h [open $f r]; set t [read $h]; close $h; return $t
}
proc mice::physical::spit {f text} {
    set h [open $f w]; puts -nonewline $h $text; close $h
}

# Run CMD in DIR under `timeout`, stdout+stderr to LOG, reduced environment.
# -> dict status ok|timeout|error code N
proc mice::physical::run {dir seconds cmd log} {
    set keep {}
    foreach v {PATH PDK_ROOT PDK LANG LC_ALL TZ} {
        if {[info exists ::env($v)]} { lappend keep $v=$::env($v) }
    }
    lappend keep HOME=$dir TMPDIR=$dir
    set argv [list env -i {*}$keep timeout -k 5 $seconds {*}$cmd]
    set code 0
    set old [pwd]
    cd $dir
    # stdin from /dev/null, as mice::util::run: Magic reads its console
    if {[catch {exec {*}$argv < /dev/null >& $log} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    cd $old
    set status [expr {$code == 0 ? "ok" : ($code == 124 || $code == 137 ? "timeout" : "error")}]
    return [dict create status $status code $code]
}

proc mice::physical::fail {msg args} {
    return [dict create pass 0 message $msg {*}$args]
}

proc mice::physical::valid_cell {cell} {
    regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell
}

# Copy MAGDIR/*.mag into RUNDIR/STEP (fresh).  -> {ok DIR} or {error MSG}
proc mice::physical::stage {rundir step magdir cell} {
    if {![valid_cell $cell]} { return [list error "cell name '$cell' is not a plain identifier"] }
    if {![file isdirectory $magdir]} { return [list error "layout folder $magdir does not exist"] }
    if {![file exists [file join $magdir $cell.mag]]} {
        return [list error "layout $magdir/$cell.mag does not exist"]
    }
    set dir [file normalize [file join $rundir $step]]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -nocomplain -directory $magdir -types f *.mag] {
        file copy -force $f [file join $dir [file tail $f]]
    }
    return [list ok $dir]
}

# Run a Magic Tcl script (text) in DIR.  The script writes its results with
# `mice_result KEY VALUE` into DIR/NAME.result; that file is read back as a
# dict (not evaluated).  -> dict status ... result DICT log FILE
proc mice::physical::magic {dir name script} {
    variable limit
    set res [file join $dir $name.result]
    set log [file join $dir $name.log]
    file delete $res
    set pre [string map [list @RES@ [list $res]] {
        set ::mice_res_file @RES@
        proc mice_result {k v} {
            set h [open $::mice_res_file a]; puts $h [list $k $v]; close $h
        }
    }]
    set post {
        mice_result done 1
        quit -noprompt
    }
    spit [file join $dir $name.tcl] "$pre\n$script\n$post\n"
    set r [run $dir [dict get $limit magic] \
        [list magic -dnull -noconsole -rcfile [magicrc] [file join $dir $name.tcl]] $log]
    set d [dict create]
    if {[file exists $res]} {
        foreach line [split [slurp $res] \n] {
            if {$line eq ""} continue
            if {[catch {dict set d [lindex $line 0] [lindex $line 1]}]} continue
        }
    }
    dict set r result $d
    dict set r log $log
    return $r
}

proc mice::physical::tool_trouble {r what} {
    set st [dict get $r status]
    if {$st eq "timeout"} { return "$what timed out (log [dict get $r log])" }
    if {![dict exists $r result done]} { return "$what stopped before the end (status $st, log [dict get $r log])" }
    return ""
}

# --------------------------------------------------------------------- DRC
proc mice::physical::drc_impl {rundir magdir cell} {
    variable flatname
    set t0 [clock milliseconds]
    lassign [stage $rundir drc $magdir $cell] st dir
    if {$st ne "ok"} { return [fail $dir errors -1 first {} by_rule {} log {} seconds 0] }
    set gds [file join [file normalize $rundir] $cell.gds]
    set script [string map [list @CELL@ $cell @FLAT@ $flatname @GDS@ [list $gds]] {
        load @CELL@
        mice_result cells [cellname list allcells]
        select top cell
        flatten @FLAT@
        load @FLAT@
        select top cell
        select area
        mice_result layers [llength [lindex [what -list] 0]]
        select clear
        # drc check and drc listall cover the box: an error of a shape at
        # the cell's edge is marked outside the cell (a wire too narrow,
        # where it should reach), so the box is grown beyond it
        box grow c 10um
        drc style drc(full)
        drc check
        drc catchup
        set sc [cif scale out]
        set n 0; set by {}; set first {}
        foreach {why boxes} [drc listall why] {
            incr n [llength $boxes]
            lappend by $why [llength $boxes]
            lassign [lindex $boxes 0] x1 y1 x2 y2
            lappend first [list $why [format %.3f [expr {($x1+$x2)/2.0*$sc}]] [format %.3f [expr {($y1+$y2)/2.0*$sc}]]]
        }
        mice_result errors $n
        mice_result by_rule $by
        mice_result first $first
        load @CELL@
        gds write @GDS@
        mice_result gds_done 1
    }]
    set r [magic $dir drc $script]
    set log [dict get $r log]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set trouble [tool_trouble $r "Magic DRC of $magdir/$cell.mag"]
    if {$trouble ne "" || ![dict exists $r result errors]} {
        if {$trouble eq ""} { set trouble "Magic DRC of $magdir/$cell.mag gave no count (log $log)" }
        return [fail $trouble errors -1 first {} by_rule {} log $log gds {} seconds $secs]
    }
    set res [dict get $r result]
    set n [dict get $res errors]
    if {[dict exists $res layers]} {
        if {[dict get $res layers] == 0} {
            return [fail "layout $magdir/$cell.mag is empty (or not a Magic file): nothing to check" \
                errors -1 first {} by_rule {} log $log gds {} seconds $secs]
        }
    }
    set by {}
    foreach {w c} [dict get $res by_rule] { lappend by [list $w $c] }
    set by [lsort -integer -decreasing -index 1 $by]
    set msg [expr {$n == 0 ? "Magic drc(full): 0 errors in $cell" :
        "Magic drc(full): $n errors in $magdir/$cell.mag, e.g. [lindex [dict get $res first] 0]"}]
    return [dict create pass [expr {$n == 0}] errors $n first [dict get $res first] \
        by_rule [concat {*}$by] gds [expr {[dict exists $res gds_done] ? $gds : ""}] \
        log $log seconds $secs message $msg]
}

# ------------------------------------------------------------- KLayout DRC
proc mice::physical::klayout_drc_impl {rundir gds cell} {
    variable limit
    set t0 [clock milliseconds]
    set rundir [file normalize $rundir]
    set dir [file join $rundir klayout]
    file delete -force $dir
    file mkdir $dir
    set log [file join $dir klayout_drc.log]
    if {![valid_cell $cell] || ![file exists $gds]} {
        return [fail "no GDS $gds for KLayout DRC" errors -1 by_rule {} report {} log {} seconds 0]
    }
    set rep [file join $dir $cell.lyrdb]
    set r [run $dir [dict get $limit klayout] [list klayout -b -r [klayout_deck] \
        -rd input=[file normalize $gds] -rd top_cell=$cell -rd report=$rep \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2] $log]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    if {[dict get $r status] ne "ok" || ![file exists $rep]} {
        return [fail "KLayout DRC of $gds: [dict get $r status] (log $log)" errors -1 by_rule {} report $rep log $log seconds $secs]
    }
    # A lyrdb report: one <item> per error, its <category> names the rule.
    set xml [slurp $rep]
    set n 0; set by [dict create]
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $xml] {
        incr n
        set cat "?"
        regexp {<category>'?([^<']*)'?</category>} $body -> cat
        dict incr by $cat
    }
    set msg [expr {$n == 0 ? "KLayout sky130A_mr.drc (feol, beol, offgrid): 0 errors" :
        "KLayout sky130A_mr.drc: $n errors in $gds ([join [dict keys $by] {, }])"}]
    return [dict create pass [expr {$n == 0}] errors $n by_rule $by report $rep log $log seconds $secs message $msg]
}

# -------------------------------------------------------------- extraction
proc mice::physical::spice_ports {file cell} {
    # ports of `.subckt CELL ...` (with + continuations) in FILE, or {} if absent
    if {![file exists $file]} { return {} }
    set text [string map {"\n+" " "} [slurp $file]]
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
            set ports {}
            foreach p [lrange $line 2 end] { if {[string first = $p] < 0} { lappend ports $p } }
            return $ports
        }
    }
    return {}
}

# Rename the flat cell to CELL in a netlist and optionally reorder its ports.
# A SPICE inline comment (' $ ...' or ' ; ...': Magic marks the capacitors
# of a net connected to nothing, such as a fill or dummy shape, with
# '$ **FLOATING') is dropped, so every reader after this one sees a plain
# element line.
proc mice::physical::fix_netlist {file flat cell ports} {
    set text [slurp $file]
    set text [string map {"\n+" " "} $text]
    set out {}
    foreach line [split $text \n] {
        if {![string match {\**} [string trimleft $line]]} {
            set line [string trimright [regsub {\s[$;].*$} $line ""]]
        }
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $flat} {
            set lp [lrange $line 2 end]
            if {[llength $ports] && [lsort $ports] eq [lsort $lp]} { set lp $ports }
            set line ".subckt $cell [join $lp]"
        } elseif {[string match -nocase ".ends*" $line]} {
            set line ".ends"
        }
        lappend out $line
    }
    spit $file [join $out \n]\n
}

proc mice::physical::extract_impl {rundir magdir cell {ports {}}} {
    variable flatname
    set t0 [clock milliseconds]
    lassign [stage $rundir extract $magdir $cell] st dir
    if {$st ne "ok"} { return [fail $dir lvs {} pex_c {} pex_rc {} ports {} log {} seconds 0] }
    set rundir [file normalize $rundir]
    set lvs [file join $rundir $cell.lvs.spice]
    set pc [file join $rundir $cell.pex_c.spice]
    set prc [file join $rundir $cell.pex_rc.spice]
    foreach f [list $lvs $pc $prc] { file delete $f }
    set script [string map [list @CELL@ $cell @FLAT@ $flatname @LVS@ [list $lvs] @PC@ [list $pc] @PRC@ [list $prc]] {
        load @CELL@
        select top cell
        flatten @FLAT@
        load @FLAT@
        select top cell
        extract all
        ext2spice lvs
        ext2spice -o @LVS@
        mice_result lvs 1
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o @PC@
        mice_result pex_c 1
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o @PRC@
        mice_result pex_rc 1
    }]
    set r [magic $dir extract $script]
    set log [dict get $r log]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set trouble [tool_trouble $r "Magic extraction of $magdir/$cell.mag"]
    # Magic can die in a later step (extresist on a layout whose ports are
    # shorted together): the netlists it finished still give LVS its verdict.
    set partial ""
    set done [dict get $r result]
    if {$trouble ne "" && [dict exists $done lvs] && [file exists $lvs]} {
        foreach {k f} [list pex_c $pc pex_rc $prc] { if {![dict exists $done $k]} { file delete $f } }
        set partial "; $trouble after the LVS netlist[expr {[dict exists $done pex_c] ? { and the C-only one} : {}}]"
        set trouble ""
    }
    foreach f [list $lvs $pc $prc] {
        if {[file exists $f]} { fix_netlist $f $flatname $cell $ports }
    }
    # extresist's distributed node capacitances already hold each net's
    # coupling to other nets, which ext2spice writes again as coupling
    # capacitors: take it out once, and check every net's total against
    # the C-only netlist.  A netlist that still disagrees is not used.
    set rc_note ""
    foreach f [list $pc $prc] { if {[file exists $f]} { canon_caps $f } }
    if {[file exists $prc] && [file exists $pc]} {
        align_names $prc $pc
        set rc_note [undouble_coupling $prc $pc]
        if {$rc_note ne ""} { file rename -force $prc $prc.rejected }
    }
    # A net connected to nothing (a fill or dummy shape) has no DC path, and
    # ngspice's operating point fails on it (singular matrix): each such
    # net keeps its capacitances and gets a 1 TOhm leak to VSS.
    foreach f [list $pc $prc] {
        if {[file exists $f]} {
            set nf [tie_floating $f]
            if {$nf && $f eq $pc} { append rc_note "; $nf floating net[expr {$nf > 1 ? {s} : {}}] (connected to nothing) held at VSS by 1 TOhm for the operating point" }
        }
    }
    set lp [spice_ports $lvs $cell]
    if {$trouble ne "" || ![file exists $lvs]} {
        if {$trouble eq ""} { set trouble "Magic extraction of $magdir/$cell.mag wrote no netlist (log $log)" }
        return [fail $trouble lvs {} pex_c {} pex_rc {} ports $lp log $log seconds $secs]
    }
    set ndev 0
    foreach line [split [slurp $lvs] \n] { if {[string match -nocase {x*} $line]} { incr ndev } }
    return [dict create pass [expr {$ndev > 0}] lvs $lvs \
        pex_c [expr {[file exists $pc] ? $pc : ""}] pex_rc [expr {[file exists $prc] ? $prc : ""}] \
        ports $lp devices $ndev log $log seconds $secs \
        message [expr {$ndev > 0 ? "extracted $ndev devices from $cell$rc_note$partial" : "no device extracted from $magdir/$cell.mag"}]]
}

# Give every group of nodes that touches no device terminal and no port
# (joined by the netlist's resistors; capacitors join nothing at DC) one
# 1 TOhm resistor to VSS: a floating shape's charge is undefined, and
# without a DC path ngspice cannot find the operating point.  The leak
# (1 pA per volt) and its time constant (seconds, against fF) leave every
# transient and leakage figure as it is.  Rewrites FILE; returns the number
# of groups tied.
proc mice::physical::tie_floating {file {gnd VSS}} {
    set lines [split [string map {"\n+" " "} [slurp $file]] \n]
    set anchored {}
    set nodes {}
    set joins {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $w 0]] {
            .subckt { foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { dict set anchored $p 1 } } }
            x* { foreach t [lrange $w 1 4] { dict set anchored $t 1 } }
            r* { if {[llength $w] >= 3} { lappend joins [lrange $w 1 2] } }
            c* { if {[llength $w] >= 3} { foreach t [lrange $w 1 2] { dict set nodes $t 1 } } }
        }
    }
    # union-find over the resistors
    set root {}
    foreach j $joins {
        lassign $j a b
        foreach t $j { dict set nodes $t 1; if {![dict exists $root $t]} { dict set root $t $t } }
        set ra [uf_find root $a]; set rb [uf_find root $b]
        if {$ra ne $rb} { dict set root $ra $rb }
    }
    set good {}
    dict for {t -} $anchored { dict set good [uf_find root $t] 1 }
    dict set good [uf_find root $gnd] 1
    set tie {}
    foreach t [lsort -dictionary [dict keys $nodes]] {
        set r [uf_find root $t]
        if {[dict exists $good $r]} continue
        dict set good $r 1
        lappend tie $t
    }
    if {![llength $tie]} { return 0 }
    set i 0
    set add [lmap t $tie { format "Rmice_float%d %s %s 1e12" [incr i] $t $gnd }]
    set e [lsearch -regexp $lines {^\.ends}]
    spit $file [join [linsert $lines $e {*}$add] \n]
    return [llength $tie]
}

proc mice::physical::uf_find {rv x} {
    upvar 1 $rv r
    while {[dict exists $r $x] && [dict get $r $x] ne $x} { set x [dict get $r $x] }
    return $x
}

# Ground of the course's cells: the substrate is tied to VSS.
proc mice::physical::cap_value {v} {
    set v [string tolower $v]
    foreach {suf m} {f 1e-15 p 1e-12 a 1e-18 n 1e-9} {
        if {[string match *$suf $v]} { return [expr {[string range $v 0 end-1] * $m}] }
    }
    return [expr {double($v)}]
}

# The net a node belongs to: extresist's sub-nodes are NET.nK / NET.tK
# (and lose the '#' Magic puts on generated net names).
proc mice::physical::net_of {node} { string trimright [regsub {\.[nt][0-9]+$} $node {}] # }

# Magic writes the parasitic capacitors of an unchanged layout in an order
# that varies from run to run (and numbers them in that order), with values
# that differ in the last digits, so the netlist text would vary: sort them
# (by their two nodes, each pair in order), number them in that order where
# the first one stood, and keep four significant digits (farads).
# Continuation lines are joined first.
proc mice::physical::canon_caps {file} {
    set lines [split [string map {"\n+" " "} [slurp $file]] \n]
    set caps {}; set rest {}; set at -1
    foreach line $lines {
        if {[string match -nocase {c*} $line] && [llength $line] == 4} {
            if {$at < 0} { set at [llength $rest] }
            lassign $line n a b v
            # four significant digits: Magic's own sums differ in the last
            # ones from run to run
            lappend caps [list {*}[lsort [list $a $b]] [format %.4g [cap_value $v]]]
        } else {
            lappend rest $line
        }
    }
    if {$at < 0} return
    set i -1
    set block [lmap c [lsort -dictionary $caps] {format "C%d %s %s %s" [incr i] {*}$c}]
    spit $file [join [linsert $rest $at {*}$block] \n]
}

# Per-net total capacitance of a netlist (every C line, both ends).
proc mice::physical::net_caps {text} {
    set tot {}
    foreach line [split $text \n] {
        if {![string match -nocase {c*} $line] || [llength $line] != 4} continue
        lassign $line n a b v
        set v [cap_value $v]
        foreach x [list $a $b] { dict set tot [net_of $x] [expr {([dict exists $tot [net_of $x]] ? [dict get $tot [net_of $x]] : 0.0) + $v}] }
    }
    return $tot
}

# Magic may name a net differently in the R+C netlist than in the C-only one
# (a label inside a sub-cell instead of the top label: the slice's header
# output VVDD comes out as xdec.xpd0.VDD), and the per-net check below would
# then refuse a good netlist.  Both are written from the same extraction, so
# their devices come in the same order: each R+C net takes the name of the
# C-only net at the same device terminals.  Renames only when the devices
# agree one for one and the correspondence is one-to-one; returns the
# number of nets renamed.
proc mice::physical::align_names {prc pc} {
    set rclines [split [string map {"\n+" " "} [slurp $prc]] \n]
    set devs {}
    foreach lines [list $rclines [split [string map {"\n+" " "} [slurp $pc]] \n]] {
        set d {}
        foreach line $lines {
            if {[string match -nocase {x*} $line] && [llength $line] >= 6} { lappend d $line }
        }
        lappend devs $d
    }
    lassign $devs drc dc
    if {[llength $drc] != [llength $dc] || [llength $dc] == 0} { return 0 }
    set map {}; set back {}
    foreach a $drc b $dc {
        if {[lrange $a 5 end] ne [lrange $b 5 end]} { return 0 }
        foreach x [lrange $a 1 4] y [lrange $b 1 4] {
            set nx [net_of $x]; set ny [net_of $y]
            if {[dict exists $map $nx] && [dict get $map $nx] ne $ny} { return 0 }
            if {[dict exists $back $ny] && [dict get $back $ny] ne $nx} { return 0 }
            dict set map $nx $ny; dict set back $ny $nx
        }
    }
    set ren {}
    dict for {k v} $map { if {$k ne $v} { dict set ren $k $v } }
    if {![dict size $ren]} { return 0 }
    # a new name must not be an R+C net of its own already
    set rcnets {}
    foreach line $rclines {
        if {[regexp -nocase {^[xrc]} $line]} { foreach t [lrange $line 1 end] { dict set rcnets [net_of $t] 1 } }
    }
    dict for {k v} $ren { if {[dict exists $rcnets $v] && ![dict exists $ren $v]} { return 0 } }
    set out {}
    foreach line $rclines {
        if {[regexp -nocase {^([xrc])} $line -> kind]} {
            set n [expr {[string match -nocase x $kind] ? 4 : 2}]
            set w [split $line " "]
            for {set i 1} {$i <= $n && $i < [llength $w]} {incr i} {
                set t [lindex $w $i]
                if {[regexp {^(.*?)(\.[nt][0-9]+)?$} $t -> base suf]} {
                    set nb [string trimright $base #]
                    if {[dict exists $ren $nb]} { lset w $i [dict get $ren $nb]$suf }
                }
            }
            set line [join $w " "]
        }
        lappend out $line
    }
    spit $prc [join $out \n]
    return [dict size $ren]
}

# Make each net's total capacitance in the R+C netlist PRC equal to the
# C-only extraction PC.  extresist's distributed node capacitances (sub-node
# to VSS) already hold the net's coupling to other nets, which ext2spice
# also writes as coupling capacitors, so a net is counted up to twice (and
# some nets come out short).  Each net's difference is put on its
# distributed capacitances in proportion (the R network and every coupling
# capacitor stay as they are), then on its lumped capacitance to VSS.  Rewrites PRC; returns "" when every net then agrees within 2 %
# (or 0.05 fF), else a note naming the nets that do not.
proc mice::physical::undouble_coupling {prc pc {gnd VSS}} {
    set lines [split [string map {"\n+" " "} [slurp $prc]] \n]
    set want [net_caps [string map {"\n+" " "} [slurp $pc]]]
    set got [net_caps [join $lines \n]]
    # Distributed (sub-node to ground) and lumped (net to ground) per net.
    set dist {}; set lump {}
    foreach line $lines {
        if {![string match -nocase {c*} $line] || [llength $line] != 4} continue
        lassign $line n a b v
        foreach x [list $a $b] y [list $b $a] {
            if {$y ne $gnd || $x eq $gnd} continue
            set net [net_of $x]
            set which [expr {$net ne $x ? "dist" : "lump"}]
            dict set $which $net [expr {([dict exists [set $which] $net] ? [dict get [set $which] $net] : 0.0) + [cap_value $v]}]
        }
    }
    set fd {}; set fl {}; set extra {}
    dict for {net c} $want {
        if {$net eq $gnd || ![dict exists $got $net]} continue
        set delta [expr {$c - [dict get $got $net]}]
        if {abs($delta) < 1e-21} continue
        set d [expr {[dict exists $dist $net] ? [dict get $dist $net] : 0.0}]
        set l [expr {[dict exists $lump $net] ? [dict get $lump $net] : 0.0}]
        # The distributed part takes the correction first, then the lumped.
        set nd [expr {$d > 0 ? max(0.0, $d + $delta) : 0.0}]
        set rest [expr {$delta - ($nd - $d)}]
        if {$d > 0} { dict set fd $net [expr {$nd / $d}] }
        if {$rest != 0} {
            if {$l > 0} {
                set nl [expr {max(0.0, $l + $rest)}]
                dict set fl $net [expr {$nl / $l}]
            } elseif {$rest > 0} {
                dict set extra $net $rest
            }
        }
    }
    set out {}
    foreach line $lines {
        if {[string match -nocase {c*} $line] && [llength $line] == 4} {
            lassign $line n a b v
            foreach x [list $a $b] y [list $b $a] {
                if {$y ne $gnd || $x eq $gnd} continue
                set net [net_of $x]
                set f [expr {$net ne $x ? $fd : $fl}]
                if {[dict exists $f $net]} {
                    set line "$n $a $b [format %.6g [expr {[cap_value $v] * [dict get $f $net]}]]"
                }
                break
            }
        }
        lappend out $line
    }
    # A net with no capacitance to VSS of its own gets one, at its name.
    set i 0
    set tail {}
    dict for {net v} $extra { lappend tail [format "Cmice_%d %s %s %.6g" [incr i] $net $gnd $v] }
    if {[llength $tail]} {
        set e [lsearch -regexp $out {^\.ends}]
        set out [linsert $out $e {*}$tail]
    }
    set text [join $out \n]
    spit $prc $text
    # The guard: every net's total C now equals the C-only extraction's.
    set got [net_caps $text]
    set bad {}
    dict for {net c} $want {
        if {$net eq $gnd} continue
        set g [expr {[dict exists $got $net] ? [dict get $got $net] : 0.0}]
        if {abs($g - $c) > max(0.02 * abs($c), 0.05e-15)} { lappend bad [format "%s %.3g fF (C-only %.3g fF)" $net [expr {$g * 1e15}] [expr {$c * 1e15}]] }
    }
    if {![llength $bad]} { return "" }
    return "; R+C netlist rejected, its net capacitances disagree with the C-only extraction: [join [lrange $bad 0 4] {, }]"
}

# --------------------------------------------------------------------- LVS
# Simple JSON reader sufficient for netgen's -json output (objects, arrays,
# strings, numbers).  Returns Tcl values: objects as dicts, arrays as lists.
proc mice::physical::json_parse {text} {
    set pos 0
    return [json_value $text pos]
}
proc mice::physical::json_ws {text posv} {
    upvar $posv pos
    while {$pos < [string length $text] && [string is space [string index $text $pos]]} { incr pos }
}
proc mice::physical::json_value {text posv} {
    upvar $posv pos
    json_ws $text pos
    set c [string index $text $pos]
    switch -- $c {
        "\{" {
            incr pos; set d [dict create]
            json_ws $text pos
            if {[string index $text $pos] eq "\}"} { incr pos; return $d }
            while 1 {
                json_ws $text pos
                set k [json_value $text pos]
                json_ws $text pos; incr pos ;# :
                dict set d $k [json_value $text pos]
                json_ws $text pos
                set c [string index $text $pos]; incr pos
                if {$c eq "\}"} { return $d }
                if {$c ne ","} { error "json: expected , at $pos" }
            }
        }
        "\[" {
            incr pos; set l {}
            json_ws $text pos
            if {[string index $text $pos] eq "\]"} { incr pos; return $l }
            while 1 {
                lappend l [json_value $text pos]
                json_ws $text pos
                set c [string index $text $pos]; incr pos
                if {$c eq "\]"} { return $l }
                if {$c ne ","} { error "json: expected , at $pos" }
            }
        }
        "\"" {
            incr pos; set s ""
            while {$pos < [string length $text]} {
                set c [string index $text $pos]
                if {$c eq "\\"} {
                    incr pos
                    set e [string index $text $pos]
                    switch -- $e { n { append s \n } t { append s \t } u { append s ? ; incr pos 4 } default { append s $e } }
                } elseif {$c eq "\""} {
                    incr pos; return $s
                } else { append s $c }
                incr pos
            }
            error "json: unterminated string"
        }
        default {
            regexp {\A[^,\]\}\s]+} [string range $text $pos end] tok
            if {![info exists tok]} { error "json: bad token at $pos" }
            incr pos [string length $tok]
            return $tok
        }
    }
}

# Subcircuit names defined in a netlist, and models instantiated (X lines).
proc mice::physical::netlist_cells {file} {
    set defs {}; set uses {}
    set text [string map {"\n+" " "} [slurp $file]]
    foreach line [split $text \n] {
        set w [string tolower [lindex $line 0]]
        if {$w eq ".subckt"} { lappend defs [lindex $line 1] }
        if {[string match x* $w]} {
            set model ""
            foreach tok [lrange $line 1 end] { if {[string first = $tok] >= 0} break; set model $tok }
            lappend uses $model
        }
    }
    return [list [lsort -unique $defs] [lsort -unique $uses]]
}

proc mice::physical::lvs_impl {rundir layspice schspice cell ports} {
    variable limit
    set t0 [clock milliseconds]
    set rundir [file normalize $rundir]
    set dir [file join $rundir lvs]
    file delete -force $dir
    file mkdir $dir
    set rep [file join $dir $cell.lvs.report]
    set js [file join $dir $cell.lvs.json]
    set log [file join $dir netgen.log]
    set base [dict create match 0 property_errors -1 pin_errors {} blackbox {} report $rep json $js log $log seconds 0]
    if {![valid_cell $cell]} { return [fail "cell name '$cell' is not a plain identifier" {*}$base] }
    foreach f [list $layspice $schspice] {
        if {![file exists $f]} { return [fail "netlist $f does not exist" {*}$base] }
    }
    # Black boxes: an instance whose model is neither a kit device nor defined.
    set blackbox {}
    foreach f [list $layspice $schspice] side {layout schematic} {
        lassign [netlist_cells $f] defs uses
        foreach m $uses {
            if {[string match sky130_fd_pr__* $m]} continue
            if {[lsearch -exact $defs $m] < 0} { lappend blackbox "$side: $m (no definition in [file tail $f])" }
        }
    }
    # Pin names against the port contract.
    set pin_errors {}
    set lp [spice_ports $layspice $cell]
    if {![llength $lp]} { lappend pin_errors "layout netlist has no .subckt $cell" }
    foreach p $ports { if {[lsearch -exact $lp $p] < 0} { lappend pin_errors "port $p missing in layout" } }
    foreach p $lp { if {[lsearch -exact $ports $p] < 0} { lappend pin_errors "layout pin $p is not in the port contract" } }
    # Run 1: the kit setup, sizes compared.  Run 2: the same with W and L
    # deleted, so that netgen resolves the decoder's many symmetries by pin
    # name and not by a (wrong) device size: topology and pins come from run 2,
    # property errors from run 1.
    set r [run $dir [dict get $limit netgen] [list netgen -batch lvs \
        "[file normalize $layspice] $cell" "[file normalize $schspice] $cell" \
        [netgen_setup] $rep -json] $log]
    dict set base seconds [expr {([clock milliseconds]-$t0)/1000.0}]
    if {[dict get $r status] eq "timeout" || ![file exists $rep]} {
        return [fail "netgen on $cell: [dict get $r status] (log $log)" {*}$base pin_errors $pin_errors blackbox $blackbox]
    }
    set models {}
    foreach f [list $layspice $schspice] {
        foreach m [lindex [netlist_cells $f] 1] { if {[string match sky130_fd_pr__* $m]} { lappend models $m } }
    }
    set setup2 [file join $dir topology_setup.tcl]
    spit $setup2 "source [list [netgen_setup]]\nforeach dev [list [lsort -unique $models]] {\n    foreach c {-circuit1 -circuit2} { catch {property \"\$c \$dev\" delete l w} }\n}\n"
    set rep2 [file join $dir $cell.topology.report]
    set r2 [run $dir [dict get $limit netgen] [list netgen -batch lvs \
        "[file normalize $layspice] $cell" "[file normalize $schspice] $cell" \
        $setup2 $rep2] [file join $dir netgen_topology.log]]
    dict set base seconds [expr {([clock milliseconds]-$t0)/1000.0}]
    set text [slurp $rep]
    set text2 [expr {[file exists $rep2] ? [slurp $rep2] : ""}]
    set final ""
    regexp {Final result:\s*([^\n]*)} $text -> final
    set final2 ""
    regexp {Final result:\s*([^\n]*)} $text2 -> final2
    # Top cell part of a report: after its last "Subcircuit summary".
    set k [string last "Subcircuit summary" $text2]
    set toppart [expr {$k >= 0 ? [string range $text2 $k end] : $text2}]
    set match [expr {[string match "*Circuits match uniquely*" $final2] ||
        ([regexp {Netlists match uniquely} $toppart] && ![regexp {Netlists do not match} $toppart])}]
    foreach line [split $text \n] {
        if {[regexp {[Cc]ell (\S+) .*black box} $line -> c] || [regexp {(\S+) is a black box} $line -> c]} {
            if {![string match sky130_fd_pr__* $c] && [lsearch $blackbox "netgen: $c"] < 0} { lappend blackbox "netgen: $c" }
        }
    }
    # Pin pairs of the top cell: rows "layout | schematic **Mismatch**".
    if {$match} {
        set j [string last "Subcircuit pins:" $toppart]
        if {$j >= 0} {
            foreach line [split [string range $toppart $j end] \n] {
                if {[regexp {^(\S+)\s*\|(\S+) \*\*Mismatch\*\*} $line -> a b]} {
                    lappend pin_errors "layout pin $a sits where the schematic has $b"
                }
            }
        }
        if {[regexp {failed pin matching} $final2] && ![llength $pin_errors]} {
            lappend pin_errors "netgen: top level cell failed pin matching"
        }
    }
    # Property errors from the JSON record (all compared circuits).
    set nprop 0
    set topfound 0
    if {[file exists $js] && ![catch {json_parse [slurp $js]} jl]} {
        foreach c $jl {
            if {![dict exists $c name]} continue
            if {[dict exists $c properties]} { incr nprop [llength [dict get $c properties]] }
            if {[lindex [dict get $c name] 0] eq $cell} { set topfound 1 }
        }
    }
    # Property error details (run 1): "model:N vs. path:
    #  w circuit1: 2   circuit2: 2.5 ...".  Layout device N is line XN of
    # the layout netlist; its terminals name where it sits.
    set details {}
    set laylines [dict create]
    foreach line [split [string map {"\n+" " "} [slurp $layspice]] \n] {
        if {[regexp {^[Xx](\S+)} $line -> id]} { dict set laylines $id [lrange $line 1 4] }
    }
    set cur ""
    foreach line [split $text \n] {
        if {[regexp {^(\S+):(\S+) vs\. (.*):$} $line -> m id other]} { set cur [list $id $other]; continue }
        if {$cur ne "" && [regexp {^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $line -> p v1 v2]} {
            lassign $cur id other
            set nets [expr {[dict exists $laylines $id] ? " (d g s b: [dict get $laylines $id])" : ""}]
            lappend details "layout X$id$nets $p=$v1 vs schematic $other $p=$v2"
            continue
        }
        if {![string match " *" $line]} { set cur "" }
    }
    if {[string match "*Property errors were found*" $text] && $nprop == 0} { set nprop 1 }
    if {!$topfound} { lappend pin_errors "netgen reported no comparison of $cell" }
    set pass [expr {$match && $nprop == 0 && ![llength $pin_errors] && ![llength $blackbox]}]
    set why {}
    if {!$match} { lappend why "netlists do not match uniquely ($final2)" }
    if {$nprop} { lappend why "$nprop property (device size) errors, e.g. [lindex $details 0]" }
    if {[llength $pin_errors]} { lappend why "pins: [join $pin_errors {; }]" }
    if {[llength $blackbox]} { lappend why "black boxes: [join $blackbox {; }]" }
    set msg [expr {$pass ? "LVS: $cell matches uniquely, 0 property errors, pins by name" :
        "LVS of [file tail $layspice] against [file tail $schspice]: [join $why {; }]"}]
    return [dict merge $base [dict create pass $pass match $match property_errors $nprop \
        pin_errors $pin_errors blackbox $blackbox message $msg topology_report $rep2 \
        property_details [lrange $details 0 19]]]
}

# ------------------------------------------------------------ course rules
# Parse a Magic .ext file: scale, devices, uses.
proc mice::physical::read_ext {file} {
    set unit 0.01
    set devs {}; set uses {}
    foreach line [split [slurp $file] \n] {
        switch -- [lindex $line 0] {
            scale { set unit [expr {[lindex $line 3] / 1e8}] }
            device {
                # device msubckt MODEL x1 y1 x2 y2 params... "sub" "gate" ...
                set model [lindex $line 2]
                lassign [lrange $line 3 6] x1 y1
                set l ""; set w ""
                foreach tok [lrange $line 7 end] {
                    regexp {^l=([-0-9.]+)$} $tok -> l
                    regexp {^w=([-0-9.]+)$} $tok -> w
                }
                lappend devs [list [lindex $line 1] $model $x1 $y1 $l $w]
            }
            use {
                set id [lindex $line 2]
                set arr {}
                if {[regexp {^(.*?)\[(-?\d+):(-?\d+):(-?\d+)\](?:\[(-?\d+):(-?\d+):(-?\d+)\])?$} $id -> base a b s c d t]} {
                    set id $base; set arr [list $a $b $s $c $d $t]
                }
                lappend uses [list [lindex $line 1] $id $arr [lrange $line 3 8]]
            }
        }
    }
    return [dict create unit $unit devs $devs uses $uses]
}

# Flatten the device list of CELL from the hierarchical .ext files in DIR.
# -> list of {path model x_um y_um l_um w_um}
proc mice::physical::flat_devices {dir cell {xf {1 0 0 0 1 0}} {path ""} {depth 0}} {
    set f [file join $dir $cell.ext]
    if {![file exists $f] || $depth > 30} { return {} }
    set e [read_ext $f]
    set u [dict get $e unit]
    lassign $xf a b c d ee ff
    set out {}
    foreach dv [dict get $e devs] {
        lassign $dv class model x y l w
        set X [expr {$a*$x + $b*$y + $c}]
        set Y [expr {$d*$x + $ee*$y + $ff}]
        lappend out [list [string trimright $path /] $model [expr {$X*$u}] [expr {$Y*$u}] \
            [expr {$l eq "" ? "" : $l*$u}] [expr {$w eq "" ? "" : $w*$u}] $class]
    }
    foreach us [dict get $e uses] {
        lassign $us def id arr t
        lassign $t ta tb tc td te tf
        set insts {}
        if {[llength $arr]} {
            lassign $arr xa xb xs ya yb ys
            # Magic array: element (i,j) offset by (i-xa)*xs, (j-ya)*ys in the child frame
            if {$ya eq ""} { set ya 0; set yb 0; set ys 0 }
            set xs [expr {abs($xs)}]; set ys [expr {abs($ys)}]
            for {set i [expr {min($xa,$xb)}]} {$i <= max($xa,$xb)} {incr i} {
                for {set j [expr {min($ya,$yb)}]} {$j <= max($ya,$yb)} {incr j} {
                    set ox [expr {($i - $xa) * ($xb >= $xa ? $xs : -$xs)}]
                    set oy [expr {($j - $ya) * ($yb >= $ya ? $ys : -$ys)}]
                    lappend insts "$id\[$i,$j\]" [list $ta $tb [expr {$tc + $ta*$ox + $tb*$oy}] $td $te [expr {$tf + $td*$ox + $te*$oy}]]
                }
            }
        } else {
            lappend insts $id $t
        }
        foreach {nm tt} $insts {
            lassign $tt ta tb tc td te tf
            # compose: parent(xf) o child(tt)
            set na [expr {$a*$ta + $b*$td}]; set nb [expr {$a*$tb + $b*$te}]
            set nc [expr {$a*$tc + $b*$tf + $c}]
            set nd [expr {$d*$ta + $ee*$td}]; set ne [expr {$d*$tb + $ee*$te}]
            set nf [expr {$d*$tc + $ee*$tf + $ff}]
            lappend out {*}[flat_devices $dir $def [list $na $nb $nc $nd $ne $nf] "${path}${nm}($def)/" [expr {$depth+1}]]
        }
    }
    return $out
}

# Rectangles (um) of the given layers in a saved .mag file.
proc mice::physical::mag_rects {file layers} {
    set unit 0.01
    set cur ""; set rects {}
    foreach line [split [slurp $file] \n] {
        if {[lindex $line 0] eq "magscale"} { set unit [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}] }
        if {[regexp {^<< (\S+) >>} $line -> cur]} continue
        if {[lindex $line 0] eq "rect" && [lsearch -exact $layers $cur] >= 0} {
            lassign [lrange $line 1 4] x1 y1 x2 y2
            lappend rects [list [expr {$x1*$unit}] [expr {$y1*$unit}] [expr {$x2*$unit}] [expr {$y2*$unit}]]
        }
    }
    return $rects
}

# Which POINTS ({x y} ...) are enclosed by RECTS: a point is enclosed when
# one connected group of rectangles surrounds it, i.e. the point cannot be
# reached from outside that group's bounding box without crossing it.
# Groups (rectangles that overlap or touch) are found by a sweep over x, then
# each group is tested on its own compressed grid, so a layout with many
# small rings costs little.  -> list of 0|1
proc mice::physical::enclosed {rects points} {
    set n [llength $rects]
    set res [lrepeat [llength $points] 0]
    if {!$n} { return $res }
    # union-find over rects that touch
    for {set i 0} {$i < $n} {incr i} { set parent($i) $i }
    set order {}
    set i 0
    foreach r $rects { lappend order [list $i [lindex $r 0]]; incr i }
    set order [lsort -real -index 1 $order]
    set m [llength $order]
    for {set a 0} {$a < $m} {incr a} {
        set i [lindex $order $a 0]
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set b [expr {$a+1}]} {$b < $m} {incr b} {
            set j [lindex $order $b 0]
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} break
            if {$by1 <= $ay2 && $by2 >= $ay1} {
                set ri [find_root parent $i]; set rj [find_root parent $j]
                if {$ri != $rj} { set parent($ri) $rj }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [find_root parent $i] [lindex $rects $i] }
    dict for {g grects} $groups {
        if {[llength $grects] < 3} continue   ;# two rectangles cannot close a loop
        set bx1 1e99; set by1 1e99; set bx2 -1e99; set by2 -1e99
        foreach r $grects {
            lassign $r x1 y1 x2 y2
            set bx1 [expr {min($bx1,$x1)}]; set by1 [expr {min($by1,$y1)}]
            set bx2 [expr {max($bx2,$x2)}]; set by2 [expr {max($by2,$y2)}]
        }
        set idx {}; set pts {}
        set k 0
        foreach p $points {
            lassign $p x y
            if {![lindex $res $k] && $x > $bx1 && $x < $bx2 && $y > $by1 && $y < $by2} { lappend idx $k; lappend pts $p }
            incr k
        }
        if {![llength $pts]} continue
        foreach k $idx v [enclosed_group $grects $pts] {
            if {$v} { lset res $k 1 }
        }
    }
    return $res
}

proc mice::physical::find_root {pv i} {
    upvar $pv parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# Flood fill on the compressed grid of one group.
proc mice::physical::enclosed_group {rects points} {
    set xs {}; set ys {}
    foreach r $rects { lassign $r x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2 }
    foreach p $points { lassign $p x y; lappend xs $x; lappend ys $y }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    set xs [list [expr {[lindex $xs 0]-1}] {*}$xs [expr {[lindex $xs end]+1}]]
    set ys [list [expr {[lindex $ys 0]-1}] {*}$ys [expr {[lindex $ys end]+1}]]
    set nx [expr {[llength $xs]-1}]; set ny [expr {[llength $ys]-1}]
    set ix [dict create]; set i 0; foreach x $xs { dict set ix $x $i; incr i }
    set iy [dict create]; set i 0; foreach y $ys { dict set iy $y $i; incr i }
    # blocked cells: cell (i,j) spans xs(i)..xs(i+1), ys(j)..ys(j+1)
    set grid [lrepeat [expr {$nx*$ny}] 0]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        for {set i [dict get $ix $x1]} {$i < [dict get $ix $x2]} {incr i} {
            for {set j [dict get $iy $y1]} {$j < [dict get $iy $y2]} {incr j} {
                lset grid [expr {$j*$nx+$i}] 1
            }
        }
    }
    # flood from cell (0,0), outside everything; 2 = reached
    set stack [list 0]
    lset grid 0 2
    while {[llength $stack]} {
        set k [lindex $stack end]
        set stack [lreplace $stack [set stack end] end]
        set i [expr {$k % $nx}]; set j [expr {$k / $nx}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i+$di}]; set b [expr {$j+$dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            set q [expr {$b*$nx+$a}]
            if {[lindex $grid $q] == 0} { lset grid $q 2; lappend stack $q }
        }
    }
    set out {}
    foreach p $points {
        lassign $p x y
        # the cell just above-right of the point (the point is a grid line)
        set v [lindex $grid [expr {[dict get $iy $y]*$nx + [dict get $ix $x]}]]
        lappend out [expr {$v != 2}]
    }
    return $out
}

proc mice::physical::rules_impl {rundir magdir cell {opts {}}} {
    variable lvt_models
    variable forbid
    variable flatname
    set t0 [clock milliseconds]
    set allowed [expr {[dict exists $opts allowed] ? [dict get $opts allowed] : $lvt_models}]
    set lmin [expr {[dict exists $opts pfet_lvt_lmin] ? [dict get $opts pfet_lvt_lmin] : 0.35}]
    set forb [expr {[dict exists $opts forbid] ? [dict get $opts forbid] : $forbid}]
    lassign [stage $rundir rules $magdir $cell] st dir
    if {$st ne "ok"} { return [fail $dir violations [list [list tool $dir $magdir]] devices 0 log {} seconds 0] }
    set script [string map [list @CELL@ $cell @FLAT@ $flatname] {
        load @CELL@
        set cells {}
        foreach c [cellname list allcells] {
            if {$c eq "(UNNAMED)"} continue
            lappend cells [list $c [cellname list filepath $c]]
        }
        mice_result cells $cells
        select top cell
        extract all
        mice_result extracted 1
        flatten @FLAT@
        load @FLAT@
        save @FLAT@
        mice_result flat 1
    }]
    set r [magic $dir rules $script]
    set log [dict get $r log]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set trouble [tool_trouble $r "Magic rule script on $magdir/$cell.mag"]
    if {$trouble ne ""} {
        return [fail $trouble violations [list [list tool $trouble $magdir]] devices 0 log $log seconds $secs]
    }
    set v {}
    # cells: none of the kit's, none read from outside the submission
    foreach cp [dict get $r result cells] {
        lassign $cp c path
        foreach g $forb {
            if {[string match $g $c]} { lappend v [list forbidden_cell "kit cell $c instantiated" $c] }
        }
        # Magic answers "default" or a relative name for a cell of the working folder
        if {$path ni {"" default} && [file pathtype $path] eq "absolute" && ![string match $dir* [file normalize $path]]} {
            lappend v [list kit_cell "cell $c read from $path, not from the submission" $c]
        }
    }
    set devs [flat_devices $dir $cell]
    if {![llength $devs]} { lappend v [list no_devices "no transistor extracted from $cell" $magdir/$cell.mag] }
    # device types and the course length rule
    foreach dv $devs {
        lassign $dv path model x y l w
        set where [format "%s (%.3f, %.3f) um" [expr {$path eq "" ? $cell : $path}] $x $y]
        if {[lsearch -exact $allowed $model] < 0} {
            lappend v [list device_type "$model is not allowed in this lab" $where]
        }
        if {$model eq "sky130_fd_pr__pfet_01v8_lvt" && $l ne "" && $l < $lmin - 1e-6} {
            lappend v [list pfet_lvt_length [format "pfet_01v8_lvt L=%.3f um < %.2f um" $l $lmin] $where]
        }
    }
    # guard rings
    set flat [file join $dir $flatname.mag]
    if {[file exists $flat]} {
        set ring(n) [mag_rects $flat {nsubdiff nsubdiffcont}]
        set ring(p) [mag_rects $flat {psubdiff psubdiffcont}]
        foreach kind {n p} {
            set pts {}; set who {}
            foreach dv $devs {
                lassign $dv path model x y
                set isp [regexp {pfet} $model]
                if {($kind eq "n") != $isp} continue
                lappend pts [list $x $y]; lappend who $dv
            }
            if {![llength $pts]} continue
            set inside [enclosed $ring($kind) $pts]
            set bad [dict create]
            foreach in $inside dv $who {
                if {$in} continue
                lassign $dv path model x y
                set top [lindex [split $path /] 0]
                if {$top eq ""} { set top $cell }
                dict lappend bad $top $dv
            }
            dict for {top list} $bad {
                lassign [lindex $list 0] path model x y
                set what [format "%d %s in %s not inside a closed %s+ tap guard ring (%s ring missing or open)" \
                    [llength $list] [expr {$kind eq "n" ? "pfet" : "nfet"}] $top $kind \
                    [expr {$kind eq "n" ? "n-well" : "p-well"}]]
                lappend v [list guard_ring $what [format "first at %s (%.3f, %.3f) um" $path $x $y]]
            }
        }
    } else {
        lappend v [list tool "flattened layout not written" $log]
    }
    set pass [expr {[llength $v] == 0}]
    set msg [expr {$pass ? "rules: [llength $devs] devices, all in guard rings, allowed types, pfet_lvt L >= $lmin" :
        "rules on $magdir/$cell.mag: [llength $v] violations, first: [lindex $v 0 0]: [lindex $v 0 1]"}]
    return [dict create pass $pass violations $v devices [llength $devs] log $log seconds $secs message $msg]
}

# ------------------------------------------------------- the tests' cache
# With MICE_SIM_CACHE naming a folder (the test suite's ngspice cache,
# lib/mice/sim.tcl; grading never sets it), the slow steps -- Magic DRC with
# its GDS, KLayout DRC, extraction, the rule script -- keep their results in
# its phys/ folder, keyed by what they read: the step, this file's own text,
# the cell, the ports (extraction) or the lab's options (rules), and the
# bytes of every .mag the step stages (KLayout: the key of the DRC step that
# wrote its GDS).  A second layout with the same bytes (a reference graded
# again, a schematic-only case's unchanged layout) gets the stored result
# and files, with the run folder and the layout folder named in them
# replaced by its own.  The tools are deterministic for the same input
# (extraction is made so by canon_caps); LVS is cheap and always runs (its
# schematic side is the case's own).
namespace eval mice::physical {
    variable cached_steps {drc {drc} klayout_drc {klayout} extract {extract} rules {rules}}
    variable gds_keys {}
    variable self_text [slurp [info script]]
}

proc mice::physical::cache_dir {} {
    if {![info exists ::env(MICE_SIM_CACHE)] || $::env(MICE_SIM_CACHE) eq ""} { return "" }
    file join $::env(MICE_SIM_CACHE) phys
}

# The key of one step's inputs, or "" when they cannot be keyed.
proc mice::physical::cache_key {name argv} {
    variable self_text
    variable gds_keys
    set text "$name\n[string length $self_text]:$self_text\n"
    switch -- $name {
        drc - extract - rules {
            # (extract: the ports; rules: the lab's options)
            lassign $argv rundir magdir cell extra
            if {![file isdirectory $magdir]} { return "" }
            append text "cell $cell\nextra $extra\n"
            # (a .mag file's timestamp lines, when Magic saved it, change
            # neither DRC nor extraction: the same layout written by two
            # runs of a case generator is one entry)
            foreach f [lsort [glob -nocomplain -directory $magdir -types f *.mag]] {
                set b [regsub -all -line {^timestamp\s+\d+\s*$} [slurp $f] {}]
                append text "[file tail $f] [string length $b]\n$b\n"
            }
        }
        klayout_drc {
            lassign $argv rundir gds cell
            set g [file normalize $gds]
            if {![dict exists $gds_keys $g]} { return "" }
            append text "cell $cell\ngds [dict get $gds_keys $g]\n"
        }
        default { return "" }
    }
    lindex [exec sha256sum << $text] 0
}

# Run step NAME (drc, klayout_drc, extract or rules) with ARGV, through the cache.
proc mice::physical::cache_run {name argv} {
    variable cached_steps
    variable gds_keys
    set cache [cache_dir]
    if {$cache eq "" || ![dict exists $cached_steps $name]} { return [${name}_impl {*}$argv] }
    set key [cache_key $name $argv]
    if {$key eq ""} { return [${name}_impl {*}$argv] }
    set rundir [lindex $argv 0]
    set nrundir [file normalize $rundir]
    set from [lindex $argv 1]
    set cell [lindex $argv 2]
    set entry [file join $cache $key]
    # What the step leaves in RUNDIR: its folder and the files named after the cell.
    set outs [dict get $cached_steps $name]
    if {$name in {drc extract}} {
        foreach x {gds lvs.spice pex_c.spice pex_rc.spice pex_rc.spice.rejected} { lappend outs $cell.$x }
    }
    if {[file exists [file join $entry result]]} {
        file mkdir $nrundir
        foreach o $outs {
            set src [file join $entry files $o]
            if {![file exists $src]} continue
            file delete -force [file join $nrundir $o]
            file copy -force $src [file join $nrundir $o]
        }
        set r [string map [list @RUNDIR@ $nrundir @FROM@ [file normalize $from]] [slurp [file join $entry result]]]
        dict set r cached 1
    } else {
        set r [${name}_impl {*}$argv]
        set tmp [file join $cache tmp.[pid].[clock microseconds]]
        file mkdir [file join $tmp files]
        foreach o $outs {
            if {[file exists [file join $nrundir $o]]} { file copy [file join $nrundir $o] [file join $tmp files $o] }
        }
        # Only absolute paths are replaced (a relative name could match any text).
        set map [list $nrundir @RUNDIR@]
        foreach {p w} [list $rundir @RUNDIR@ $from @FROM@ [file normalize $from] @FROM@] {
            if {[string match /?* $p] && $p ne $nrundir} { lappend map $p $w }
        }
        spit [file join $tmp result] [string map $map $r]
        if {[catch {file rename $tmp $entry}]} { file delete -force $tmp }
    }
    if {$name eq "drc" && [dict exists $r gds] && [dict get $r gds] ne ""} {
        dict set gds_keys [file normalize [dict get $r gds]] $key
    }
    return $r
}

# Public entry points: the *_impl bodies behind a catch, so an unexpected
# input (a malformed file, a tool's odd output) still gives a verdict.
foreach {name argl} {
    drc {rundir magdir cell}
    klayout_drc {rundir gds cell}
    extract {rundir magdir cell {ports {}}}
    lvs {rundir layspice schspice cell ports}
    rules {rundir magdir cell {opts {}}}
} {
    set call [list]
    foreach a $argl { lappend call "\$[lindex $a 0]" }
    proc mice::physical::$name $argl [string map [list @N@ $name @CALL@ [join $call]] {
        if {[catch {cache_run @N@ [list @CALL@]} r opts]} {
            return [dict create pass 0 message "internal error in mice::physical::@N@: $r" \
                errors -1 violations [list [list tool $r {}]] match 0 property_errors -1 \
                pin_errors {} blackbox {} lvs {} pex_c {} pex_rc {} ports {} log {} seconds 0 \
                trace [dict get $opts -errorinfo]]
        }
        return $r
    }]
}
unset name argl call a

# ---------------------------------------------------------------- all four
# Does check result D (one of check_all's drc/lvs/rules dicts) show FIELD
# failing: errors or property errors counted, no match, pin errors listed,
# or else a violation of the rule named FIELD.  Used by the fault cases'
# tests, whose EXPECT names the field that must show the fault.
proc mice::physical::shows {d field} {
    switch -- $field {
        errors - property_errors { expr {[dict get $d $field] > 0} }
        match { expr {[dict get $d match] == 0} }
        pin_errors { expr {[llength [dict get $d pin_errors]] > 0} }
        default { expr {[lsearch -index 0 [dict get $d violations] $field] >= 0} }
    }
}

proc mice::physical::check_all {rundir magdir cell schspice ports {opts {}}} {
    file mkdir $rundir
    set d [dict create]
    dict set d drc [drc $rundir $magdir $cell]
    set gds [expr {[dict exists $d drc gds] ? [dict get $d drc gds] : ""}]
    if {$gds ne ""} {
        dict set d klayout [klayout_drc $rundir $gds $cell]
    } else {
        dict set d klayout [fail "no GDS written, KLayout DRC not run" errors -1]
    }
    dict set d extract [extract $rundir $magdir $cell $ports]
    if {[dict get $d extract lvs] ne ""} {
        dict set d lvs [lvs $rundir [dict get $d extract lvs] $schspice $cell $ports]
    } else {
        dict set d lvs [fail "no layout netlist: [dict get $d extract message]" match 0 property_errors -1 pin_errors {} blackbox {}]
    }
    dict set d rules [rules $rundir $magdir $cell $opts]
    return $d
}

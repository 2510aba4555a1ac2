# 02_tables.test -- level 1, no simulator: every lab's table against the
# record of the first milestone (labs/milestone-limits.tcl) and against the
# figures of the brief, read from shared/reference/course-brief.md by
# regexp at test time (none is typed in here).  Holds:
#   (a) each constraints.tcl table equals the record, row for row;
#   (b) the brief's figures equal the record's and the tables', and the
#       benches measure what the brief says (thresholds, times, corners,
#       Monte Carlo seeds, the lab 5 pattern);
#   (c) tech.tcl's corners and supply are the brief's, and each lab's short
#       set has the typical point and at least two extremes;
#   (d) a limit that differs from the brief's figure has its one revision,
#       at the first milestone, with a reason in hand-analysis.md;
#   (e) the Liberty views' operating conditions are their file's point and
#       tech.tcl's supply; a lab with a layout grades every row on both views.
# The checks are procedures over in-memory data, so the last tests apply a
# careless edit to a copy and show that each check reports it.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval tab {
    variable record_file [file join $::root labs milestone-limits.tcl]
    variable brief_file [file join $::root shared reference course-brief.md]
}

# ---- reading the record ------------------------------------------------------
# Each row's body is checked on its raw list: a dict would keep the last of
# two equal keys and so hide a second revision.
proc tab::load_record {text} {
    variable acc {}
    set i [interp create -safe]
    interp alias $i row {} tab::record_row
    try {
        $i eval $text
    } finally {
        interp delete $i
    }
    return $acc
}

proc tab::once {what body allowed} {
    if {[catch {llength $body} n] || $n % 2} { error "$what: not a list of keys and values" }
    set seen {}
    foreach {k v} $body {
        if {$k ni $allowed} { error "$what: unknown key '$k'" }
        if {$k in $seen} { error "$what: '$k' given twice" }
        lappend seen $k
    }
    return $seen
}

proc tab::record_row {lab id body} {
    variable acc
    set seen [once "row $lab $id" $body {unit bound points limit brief note views revised}]
    foreach k {unit bound points limit brief note} {
        if {$k ni $seen} { error "row $lab $id: missing '$k'" }
    }
    if {[dict exists $acc $lab $id]} { error "row $lab $id: recorded twice" }
    if {[dict exists $body revised]} {
        # One revision is one record of four keys; a list of records is not one.
        set rev [dict get $body revised]
        set rk [once "row $lab $id revised" $rev {from to at reason}]
        if {[lsort $rk] ne {at from reason to}} { error "row $lab $id: 'revised' must be one record {from F to LIMIT at MILESTONE reason TEXT}" }
    }
    dict set acc $lab $id $body
    return
}

# ---- the labs as loaded -------------------------------------------------------

# What the checks read of each lab: its def, rows, stimulus, extraction
# template, the lab 5 pattern variables and its hand analysis.
proc tab::lab_facts {} {
    set out {}
    foreach n [mice::lab::list_labs] {
        set lab [mice::lab::load $n]
        set ns [dict get $lab ns]
        set vars {}
        foreach v {words cycles} {
            if {[info exists ${ns}::$v]} { dict set vars $v [set ${ns}::$v] }
        }
        set ha [file join [dict get $lab dir] hand-analysis.md]
        dict set out $n [dict create def [dict get $lab def] rows [dict get $lab rows] \
            stimulus [dict get $lab stimulus] extract [dict get $lab extract] vars $vars \
            hand_analysis [expr {[file exists $ha] ? [mice::util::slurp $ha] : ""}]]
    }
    return $out
}

proc tab::tech_facts {} {
    dict create processes $mice::tech::processes temps $mice::tech::temps vdd $mice::tech::vdd_nominal
}

# A lab's table in the record's terms: id -> row.
proc tab::table {facts} {
    set out {}
    foreach r [dict get $facts rows] {
        dict set out [dict get $r id] [dict create unit [dict get $r unit] bound [dict get $r bound] \
            points [dict get $r points] limit [dict get $r limit] brief [dict get $r brief] \
            note [dict get $r brief_note] views [dict get $r views] reason [dict get $r reason]]
    }
    return $out
}

proc tab::row_of {facts id} {
    foreach r [dict get $facts rows] { if {[dict get $r id] eq $id} { return $r } }
    return ""
}

proc tab::getdef {facts key {default ""}} {
    expr {[dict exists $facts def $key] ? [dict get $facts def $key] : $default}
}

# Limit at a process, "" when none (lab.tcl's own lookup).
proc tab::limit_at {limit process} { mice::lab::limit_at [dict create limit $limit] $process }

proc tab::same_number {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b] ? $a == $b : $a eq $b}
}

# Two limit specs are equal when they name the same keys with equal numbers.
proc tab::same_limit {a b} {
    if {[catch {dict size $a}] || [catch {dict size $b}]} { return 0 }
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} { return 0 }
    dict for {k v} $a { if {![same_number $v [dict get $b $k]]} { return 0 } }
    return 1
}

# Points specs compared as the points they name.
proc tab::same_points {a b} {
    if {$a eq "full" || $b eq "full"} { return [expr {$a eq $b}] }
    set pa [lsort [lmap p $a {mice::tech::point_key [mice::tech::point {*}$p]}]]
    set pb [lsort [lmap p $b {mice::tech::point_key [mice::tech::point {*}$p]}]]
    expr {$pa eq $pb}
}

# ---- (a) the tables against the record -----------------------------------------
# TABLES: lab -> (id -> row), as tab::table gives.  Returns discrepancies.
proc tab::cmp_tables {tables record} {
    set bad {}
    set tl [lsort -integer [dict keys $tables]]
    set rl [lsort -integer [dict keys $record]]
    if {$tl ne $rl} { lappend bad "labs with a table {$tl}, labs in the record {$rl}" }
    foreach n $tl {
        if {![dict exists $record $n]} continue
        set t [dict get $tables $n]
        set r [dict get $record $n]
        foreach id [dict keys $t] { if {![dict exists $r $id]} { lappend bad "lab $n row $id: in constraints.tcl, not in the record" } }
        foreach id [dict keys $r] { if {![dict exists $t $id]} { lappend bad "lab $n row $id: in the record, not in constraints.tcl" } }
        dict for {id tr} $t {
            if {![dict exists $r $id]} continue
            set rr [dict get $r $id]
            foreach k {unit bound note} {
                if {[dict get $tr $k] ne [dict get $rr $k]} { lappend bad "lab $n row $id: $k '[dict get $tr $k]' in constraints.tcl, '[dict get $rr $k]' in the record" }
            }
            if {![same_number [dict get $tr brief] [dict get $rr brief]]} { lappend bad "lab $n row $id: brief figure '[dict get $tr brief]' in constraints.tcl, '[dict get $rr brief]' in the record" }
            if {![same_limit [dict get $tr limit] [dict get $rr limit]]} { lappend bad "lab $n row $id: limit {[dict get $tr limit]} in constraints.tcl, {[dict get $rr limit]} in the record" }
            if {![same_points [dict get $tr points] [dict get $rr points]]} { lappend bad "lab $n row $id: points {[dict get $tr points]} in constraints.tcl, {[dict get $rr points]} in the record" }
        }
    }
    return $bad
}

# ---- (b) the brief's figures ---------------------------------------------------------

proc tab::bound_of {words} { expr {$words eq "at least" ? "min" : "max"} }

# Every figure the checks hold, read from the brief's text.  An error when
# a sentence is no longer there: the brief changed, the test must follow.
proc tab::parse_brief {text} {
    set t [regsub -all {\s+} $text " "]
    set out {}
    set pats {
        lab1 {Address-to-wordline delay is (at most) (\d+) (ps) at (\w+)\.}
        lab2 {settle within (\d+) (mV) of each other in (at most) (\d+) (ps)}
        lab3 {falls below (\d+)% of VDD (within) (\d+) (ps), and the write trip succeeds at (\w+) and ([\d.]+) V}
        lab4 {delivers (at least) (\d+) (mV) of differential at the sense node within (\d+) (ns) of wordline rise\. A (\d+)-run fixed-seed Monte Carlo}
        lab5 {wake-up to first valid access in (at most) (\d+) (ns) and sleep leakage of (at most) (\d+) (nA) at (\w+) and (-?\d+) C\. It also runs a write-and-read pattern over (\d+) cycles on the corner words}
        slice {on a (\d+)x(\d+) slice}
        mux {is a (\d+):1 column mux}
        corners {Rows are measured at (\w+), (\w+) and (\w+) and at (-?\d+) C and (-?\d+) C}
        supply {at a reduced ([\d.]+) V supply}
        short {at typical and at least (\w+) extreme corners}
        revise {a limit may be revised (once), at the (first) milestone}
    }
    foreach {key re} $pats {
        set m [regexp -inline -- $re $t]
        if {![llength $m]} { error "the brief no longer says: $re" }
        dict set out $key [lrange $m 1 end]
    }
    set f {}
    lassign [dict get $out lab1] b v u p
    dict set f 1 [list [dict create rows {t_wl_rise t_wl_fall} figure $v unit $u bound [bound_of $b] process $p temp ""]]
    lassign [dict get $out lab2] mv mvu b v u
    dict set f 2 [list [dict create rows {t_eq} figure $v unit $u bound [bound_of $b] process "" temp ""]]
    dict set out settle_mv $mv
    lassign [dict get $out lab3] pct b v u wp wv
    dict set f 3 [list [dict create rows {t_low} figure $v unit $u bound [bound_of $b] process "" temp ""]]
    dict set out low_pct $pct
    dict set out write_point [list $wp $wv]
    lassign [dict get $out lab4] b v u tm tmu nmc
    dict set f 4 [list [dict create rows {v_sense} figure $v unit $u bound [bound_of $b] process "" temp ""]]
    dict set out sense_time [list $tm $tmu]
    dict set out mc_runs $nmc
    lassign [dict get $out lab5] b1 v1 u1 b2 v2 u2 p2 t2 ncyc
    dict set f 5 [list [dict create rows {t_wake} figure $v1 unit $u1 bound [bound_of $b1] process "" temp ""] \
                       [dict create rows {i_sleep} figure $v2 unit $u2 bound [bound_of $b2] process $p2 temp $t2]]
    dict set out pattern_cycles $ncyc
    dict set out figures $f
    lassign [dict get $out corners] a b c t1 t2x
    dict set out processes [list $a $b $c]
    dict set out extreme_temps [list $t1 $t2x]
    # The typical point: the process and temperature the brief names for
    # its typical figures (lab 5: "at tt and 27 C").
    dict set out typical [list $p2 $t2]
    dict set out vdd [lindex [dict get $out supply] 0]
    dict set out extremes_needed [dict get {one 1 two 2 three 3} [lindex [dict get $out short] 0]]
    dict set out milestone [dict get {first 1 second 2} [lindex [dict get $out revise] 1]]
    dict set out revisions [dict get {once 1 twice 2} [lindex [dict get $out revise] 0]]
    return $out
}

# The brief's figures against the record and the tables, row by row, and
# the benches' thresholds against the brief's words.
proc tab::cmp_brief {brief labs record} {
    set bad {}
    dict for {n items} [dict get $brief figures] {
        if {![dict exists $labs $n]} { lappend bad "lab $n: the brief gives it figures, the repository has no such lab"; continue }
        set tbl [table [dict get $labs $n]]
        foreach it $items {
            dict with it {}
            foreach id $rows {
                foreach {src rows_of} [list constraints.tcl $tbl record [expr {[dict exists $record $n] ? [dict get $record $n] : {}}]] {
                    if {![dict exists $rows_of $id]} { lappend bad "lab $n: the brief's $figure $unit row $id is not in $src"; continue }
                    set r [dict get $rows_of $id]
                    if {![same_number [dict get $r brief] $figure]} { lappend bad "lab $n row $id ($src): brief figure '[dict get $r brief]', the brief says $figure $unit" }
                    if {[dict get $r unit] ne $unit} { lappend bad "lab $n row $id ($src): unit [dict get $r unit], the brief's figure is in $unit" }
                    if {[dict get $r bound] ne $bound} { lappend bad "lab $n row $id ($src): bound [dict get $r bound], the brief says $bound" }
                    # At the brief's process the limit is the brief's figure
                    # (elsewhere a limit off it needs its revision: (d)).
                    if {$process ne ""} {
                        set l [limit_at [dict get $r limit] $process]
                        if {![same_number $l $figure]} { lappend bad "lab $n row $id ($src): limit at $process is '$l', the brief says $figure $unit at $process" }
                        set want [expr {$temp ne "" ? "at $process, $temp C" : "at $process"}]
                        if {[dict get $r note] ne $want} { lappend bad "lab $n row $id ($src): the note beside the brief's figure is '[dict get $r note]', not '$want'" }
                        set pts [lmap pt [mice::lab::row_points {} [dict create points [dict get $r points]]] {list [dict get $pt process] [dict get $pt temp] [dict get $pt vdd]}]
                        set need [list $process [expr {$temp ne "" ? $temp : [lindex [dict get $brief typical] 1]}] [dict get $brief vdd]]
                        if {[lsearch -exact $pts $need] < 0} { lappend bad "lab $n row $id ($src): not graded at the brief's point {$need}" }
                    }
                }
            }
        }
    }
    return $bad
}

# What the benches measure, against the brief's words.
proc tab::cmp_benches {brief labs} {
    set bad {}
    # Lab 2: "within 10 mV": the threshold of teq in extract.meas.
    if {[dict exists $labs 2]} {
        set x [dict get $labs 2 extract]
        if {![regexp {\.meas tran teq_@\{K\} WHEN v\(bench_adiff\)=(\S+) FALL=LAST} $x -> th]} {
            lappend bad "lab 2: extract.meas has no teq line on |BL - BLB| (bench_adiff)"
        } elseif {abs([mice::util::spice_number $th] * 1e3 - [dict get $brief settle_mv]) > 1e-9} {
            lappend bad "lab 2: t_eq settles at |BL - BLB| = $th V in extract.meas, the brief says [dict get $brief settle_mv] mV"
        }
        set q [dict get [row_of [dict get $labs 2] t_eq] quantity]
        if {![regexp {(\d+) mV} $q -> qm] || $qm != [dict get $brief settle_mv]} { lappend bad "lab 2: t_eq's quantity does not say [dict get $brief settle_mv] mV: $q" }
    }
    # Lab 3: "below 10% of VDD": tlow at @{V10}, which is 10 % of the point's VDD.
    if {[dict exists $labs 3]} {
        set f [dict get $labs 3]
        if {![regexp {\.meas tran tlow_@\{K\} WHEN v\(@\{LOW\}\)=@\{(\w+)\} FALL=1} [dict get $f extract] -> name]} {
            lappend bad "lab 3: extract.meas has no tlow line on the low bitline"
        } else {
            set vdd [dict get $brief vdd]
            set g [mice::stim::globals [dict get $f stimulus] $vdd]
            if {![dict exists $g $name] || abs(100.0 * [dict get $g $name] / $vdd - [dict get $brief low_pct]) > 1e-9} {
                lappend bad "lab 3: t_low's threshold @{$name} is not [dict get $brief low_pct] % of VDD"
            }
        }
        # "the write trip succeeds at ss and 1.08 V": wr_trip graded there only.
        lassign [dict get $brief write_point] wp wv
        set r [row_of $f wr_trip]
        if {$r eq ""} {
            lappend bad "lab 3: no wr_trip row for the brief's write at $wp and $wv V"
        } else {
            set pts [mice::lab::row_points {} $r]
            foreach pt $pts {
                if {[dict get $pt process] ne $wp || abs([dict get $pt vdd] - $wv) > 1e-9} { lappend bad "lab 3 wr_trip: graded at [mice::tech::point_label $pt], the brief's write is at $wp and $wv V" }
            }
            if {[lsort -integer [lsort -unique [lmap pt $pts {dict get $pt temp}]]] ne [lsort -integer [concat [dict get $brief extreme_temps] [lindex [dict get $brief typical] 1]]]} {
                lappend bad "lab 3 wr_trip: not graded at every temperature of the brief"
            }
            if {[dict keys [dict get $r limit]] ne [list $wp]} { lappend bad "lab 3 wr_trip: limit {[dict get $r limit]} is not at $wp alone" }
        }
    }
    # Lab 4: "within 1 ns of wordline rise": TM is TWL + 1 ns, where the
    # differential is read; and the 30-run fixed-seed Monte Carlo.
    if {[dict exists $labs 4]} {
        set f [dict get $labs 4]
        lassign [dict get $brief sense_time] tm tmu
        set dt [expr {$tm * [mice::util::unit_scale $tmu]}]
        set steps [lsearch -all -inline -glob [dict get $f stimulus steps] "*TM *"]
        if {![llength $steps]} { lappend bad "lab 4: no stimulus step has a read time TM" }
        foreach s $steps {
            if {abs([dict get $s TM] - [dict get $s TWL] - $dt) > 1e-15} { lappend bad "lab 4: step reads at TM [dict get $s TM], [format %.4g [expr {[dict get $s TM] - [dict get $s TWL]}]] s after the wordline's 50 % point, not $tm $tmu" }
            if {abs([dict get $s TWL] - ([dict get $s TWL0] + [dict get $s TWL1]) / 2.0) > 1e-15} { lappend bad "lab 4: TWL [dict get $s TWL] is not the 50 % point of the wordline ramp" }
        }
        if {![regexp {\.meas tran d@\{SIGN\}_@\{K\} FIND v\(bench_sd\) AT=@\{TM\}} [dict get $f extract]]} { lappend bad "lab 4: extract.meas does not read SN - SNB at @{TM}" }
        set mc [getdef $f mc]
        if {$mc eq ""} {
            lappend bad "lab 4: no Monte Carlo (the brief's [dict get $brief mc_runs]-run fixed-seed one)"
        } else {
            if {![dict exists $mc n] || [dict get $mc n] != [dict get $brief mc_runs]} { lappend bad "lab 4: Monte Carlo of [expr {[dict exists $mc n] ? [dict get $mc n] : {the default number of}}] runs, the brief says [dict get $brief mc_runs]" }
            if {![dict exists $mc first] || ![string is integer -strict [dict get $mc first]] || [dict get $mc first] < 1} { lappend bad "lab 4: the Monte Carlo's first seed is not fixed in its def" }
            if {![dict exists $mc rows] || "v_sense" ni [dict get $mc rows]} { lappend bad "lab 4: the Monte Carlo does not hold v_sense, the brief's row" }
        }
    }
    # Lab 5: "a write-and-read pattern over 16 cycles on the corner words".
    if {[dict exists $labs 5]} {
        set v [dict get $labs 5 vars]
        lassign [dict get $brief slice] nrows ncols
        set nsel [lindex [dict get $brief mux] 0]
        if {![dict exists $v cycles] || ![dict exists $v words]} {
            lappend bad "lab 5: stimuli.tcl has no cycles or words"
        } else {
            set cyc [dict get $v cycles]
            if {[llength $cyc] != [dict get $brief pattern_cycles]} { lappend bad "lab 5: the pattern has [llength $cyc] cycles, the brief says [dict get $brief pattern_cycles]" }
            set corners {}
            set written {}
            foreach c $cyc {
                lassign $c op w data
                if {![dict exists $v words $w]} { lappend bad "lab 5: cycle {$c} names no word"; continue }
                set row [dict get $v words $w row]; set col [dict get $v words $w col]
                if {$row ni [list 0 [expr {$nrows - 1}]] || $col ni [list 0 [expr {$nsel - 1}]]} { lappend bad "lab 5: word $w (row $row, select $col) is not a corner word" }
                dict set corners "$row $col" 1
                if {$op eq "W"} { dict set written $w $data }
                if {$op eq "R" && (![dict exists $written $w] || [dict get $written $w] ne $data)} { lappend bad "lab 5: cycle {$c} reads what was not written" }
            }
            if {[dict size $corners] != 4} { lappend bad "lab 5: the pattern visits [dict size $corners] of the 4 corner words" }
            if {[llength [lsearch -all -index 0 $cyc W]] == 0 || [llength [lsearch -all -index 0 $cyc R]] == 0} { lappend bad "lab 5: the pattern does not both write and read" }
        }
    }
    return $bad
}

# ---- (c) corners ------------------------------------------------------------------------

proc tab::cmp_corners {brief tech labs} {
    set bad {}
    if {[dict get $tech processes] ne [dict get $brief processes]} { lappend bad "tech.tcl processes {[dict get $tech processes]}, the brief {[dict get $brief processes]}" }
    set want [lsort -integer [concat [dict get $brief extreme_temps] [lindex [dict get $brief typical] 1]]]
    if {[lsort -integer [dict get $tech temps]] ne $want} { lappend bad "tech.tcl temperatures {[dict get $tech temps]}, the brief {$want}" }
    if {![same_number [dict get $tech vdd] [dict get $brief vdd]]} { lappend bad "tech.tcl nominal supply [dict get $tech vdd] V, the brief [dict get $brief vdd] V" }
    lassign [dict get $brief typical] tp tt
    set extreme_procs [lsearch -all -inline -not -exact [dict get $brief processes] $tp]
    dict for {n f} $labs {
        set short [getdef $f short {{tt 27}}]
        set keys {}
        foreach p $short {
            lassign $p pr t v
            if {$pr ni [dict get $brief processes] || $t ni $want || ($v ne "" && ![same_number $v [dict get $brief vdd]])} { lappend bad "lab $n: short point {$p} is not a corner of the brief" }
            dict set keys [list $pr $t] 1
        }
        if {![dict exists $keys [list $tp $tt]]} { lappend bad "lab $n: the short set {$short} lacks the typical $tp $tt C" }
        set ext [lmap k [dict keys $keys] {expr {[lindex $k 0] in $extreme_procs && [lindex $k 1] in [dict get $brief extreme_temps] ? $k : [continue]}}]
        if {[llength $ext] < [dict get $brief extremes_needed]} { lappend bad "lab $n: the short set {$short} has [llength $ext] extreme points, the brief asks for [dict get $brief extremes_needed]" }
        # A fixed-seed Monte Carlo: its seeds in the def, its corner the brief's.
        set mc [getdef $f mc]
        if {$mc ne ""} {
            foreach k {first n} {
                if {![dict exists $mc $k] || ![string is integer -strict [dict get $mc $k]] || [dict get $mc $k] < 1} { lappend bad "lab $n: the Monte Carlo's '$k' is not fixed in its def" }
            }
            if {![dict exists $mc process] || [dict get $mc process] ni [dict get $brief processes]} { lappend bad "lab $n: the Monte Carlo's process is not a corner of the brief" }
        }
    }
    return $bad
}

# ---- (d) revisions ------------------------------------------------------------------------

# Sections a reason cites in hand-analysis.md ("section 5", "sections 5 and 7").
proc tab::cited {reason} {
    if {![regexp {hand-analysis\.md,\s+sections?\s+([0-9]+[a-z]?(?:(?:,\s*|\s+and\s+)[0-9]+[a-z]?)*)} $reason -> s]} { return "" }
    regexp -all -inline {[0-9]+[a-z]?} $s
}

proc tab::has_section {text s} { regexp -line -- "^#+ $s\\. " $text }

proc tab::cmp_revisions {brief labs record} {
    set bad {}
    set procs [dict get $brief processes]
    dict for {n rows} $record {
        set ha [expr {[dict exists $labs $n] ? [dict get $labs $n hand_analysis] : ""}]
        dict for {id r} $rows {
            set b [dict get $r brief]
            set differs {}
            if {$b ne ""} {
                foreach p $procs {
                    set l [limit_at [dict get $r limit] $p]
                    if {$l ne "" && ![same_number $l $b]} { lappend differs $p }
                }
            }
            if {![dict exists $r revised]} {
                if {[llength $differs]} { lappend bad "lab $n row $id: the limit differs from the brief's $b at {$differs} with no revision recorded" }
                continue
            }
            set rev [dict get $r revised]
            if {$b eq ""} { lappend bad "lab $n row $id: a revision of a row the brief gives no figure" }
            if {![llength $differs]} { lappend bad "lab $n row $id: a revision that changes nothing (the limit is the brief's $b)" }
            if {![same_number [dict get $rev from] $b]} { lappend bad "lab $n row $id: revised from [dict get $rev from], the brief's figure is $b" }
            if {![same_limit [dict get $rev to] [dict get $r limit]]} { lappend bad "lab $n row $id: revised to {[dict get $rev to]}, the limit is {[dict get $r limit]}" }
            if {[dict get $rev at] ne [dict get $brief milestone]} { lappend bad "lab $n row $id: revised at milestone [dict get $rev at]; a limit is revised at the milestone [dict get $brief milestone] only" }
            set secs [cited [dict get $rev reason]]
            if {![llength $secs]} { lappend bad "lab $n row $id: the revision's reason cites no section of hand-analysis.md" }
            foreach s $secs { if {![has_section $ha $s]} { lappend bad "lab $n row $id: the revision cites section $s, which hand-analysis.md does not have" } }
            # The table gives the same reason (the report prints it).
            if {[dict exists $labs $n]} {
                set tr [row_of [dict get $labs $n] $id]
                if {$tr ne "" && [lsort [cited [dict get $tr reason]]] ne [lsort $secs]} { lappend bad "lab $n row $id: constraints.tcl's reason cites {[cited [dict get $tr reason]]}, the revision {$secs}" }
            }
        }
    }
    # Every row of the tables gives its reason in hand-analysis.md, and a
    # limit off the brief's figure most of all (lab.tcl refuses it bare).
    dict for {n f} $labs {
        foreach r [dict get $f rows] {
            set secs [cited [dict get $r reason]]
            if {![llength $secs]} { lappend bad "lab $n row [dict get $r id]: its reason cites no section of hand-analysis.md" }
            foreach s $secs { if {![has_section [dict get $f hand_analysis] $s]} { lappend bad "lab $n row [dict get $r id]: its reason cites section $s, which hand-analysis.md does not have" } }
        }
    }
    return $bad
}

# ---- (e) operating conditions and the extraction pairing ---------------------------------

# Every Liberty and SDC file of the repository: what git tracks or would
# (the run folders and built files, such as the generated bad Liberty cases
# `make cases` writes to tests/cases/generated/, are ignored).
proc tab::view_files {dir} {
    set out {}
    foreach f [split [exec git -C $dir ls-files --cached --others --exclude-standard -- *.lib *.sdc] \n] {
        if {$f ne "" && [file isfile [file join $dir $f]]} { lappend out [file join $dir $f] }
    }
    return [lsort $out]
}

# A file's point from its name: CELL_<key>.lib, or CELL.lib for tt 27 C at
# the nominal supply (liberty.tcl's lib_file).
proc tab::file_point {name tech} {
    if {[regexp {_((tt|ss|ff)_(m?)(\d+)C_(\d+)p(\d+)V)\.(lib|sdc)$} $name -> key p m t vi vf]} {
        return [dict create key $key process $p temp [expr {$m eq "m" ? -$t : $t}] vdd $vi.$vf]
    }
    set pt [mice::tech::point tt 27 [dict get $tech vdd]]
    dict set pt key [mice::tech::point_key $pt]
    return $pt
}

# FILES: path -> text.  Returns discrepancies.
proc tab::cmp_operating {files tech} {
    set bad {}
    dict for {path text} $files {
        set name [file tail $path]
        set pt [file_point $name $tech]
        dict with pt {}
        if {$process ni [dict get $tech processes] || $temp ni [dict get $tech temps]} { lappend bad "$name: its point $key is not a corner of tech.tcl" }
        if {![same_number $vdd [dict get $tech vdd]]} { lappend bad "$name: its point $key is not at tech.tcl's supply [dict get $tech vdd] V" }
        if {[string match *.sdc $name]} {
            foreach {all k} [regexp -all -inline {set_operating_conditions\s+(?:-\S+\s+\S+\s+)*(\S+)} $text] {
                if {![string match *$key* $k]} { lappend bad "$name: set_operating_conditions $k, not its point $key" }
            }
            continue
        }
        if {[catch {mice::liberty::parse $text} top]} { lappend bad "$name: not read: $top"; continue }
        set lib [lindex [mice::liberty::find $top group library] 0]
        if {$lib eq ""} { lappend bad "$name: no library group"; continue }
        set body [lindex $lib 3]
        if {![string match *_$key [lindex $lib 2 0]]} { lappend bad "$name: library [lindex $lib 2 0] is not named for $key" }
        foreach {a want} [list nom_voltage $vdd nom_temperature $temp default_operating_conditions $key] {
            set got [mice::liberty::attr $body $a]
            if {![same_number $got $want]} { lappend bad "$name: $a '$got', its point says $want" }
        }
        set oc [mice::liberty::find $body group operating_conditions]
        if {[llength $oc] != 1} { lappend bad "$name: [llength $oc] operating_conditions groups"; continue }
        set oc [lindex $oc 0]
        if {[lindex $oc 2 0] ne $key} { lappend bad "$name: operating_conditions ([lindex $oc 2 0]), its point is $key" }
        foreach {a want} [list voltage $vdd temperature $temp] {
            set got [mice::liberty::attr [lindex $oc 3] $a]
            if {![same_number $got $want]} { lappend bad "$name: operating_conditions $a '$got', its point says $want" }
        }
        foreach c [mice::liberty::find $body complex voltage_map] {
            if {[lindex $c 2 0] eq "VDD" && ![same_number [lindex $c 2 1] $vdd]} { lappend bad "$name: voltage_map VDD [lindex $c 2 1], its point says $vdd" }
        }
    }
    return $bad
}

# A lab with a layout grades every row on the schematic and on the extracted
# view, unless the record names the row's views.
proc tab::cmp_pairing {labs record} {
    set bad {}
    dict for {n f} $labs {
        if {![getdef $f layout 0]} continue
        foreach r [dict get $f rows] {
            set id [dict get $r id]
            set v [lsort [dict get $r views]]
            if {[dict exists $record $n $id views]} {
                if {$v ne [lsort [dict get $record $n $id views]]} { lappend bad "lab $n row $id: graded on {$v}, the record says {[dict get $record $n $id views]}" }
            } elseif {"schematic" ni $v || "extracted" ni $v} {
                lappend bad "lab $n row $id: graded on {$v} only, though the lab has a layout"
            }
        }
    }
    return $bad
}

# ---- the data ------------------------------------------------------------------------------

set record_text [mice::util::slurp $tab::record_file]
set brief_text [mice::util::slurp $tab::brief_file]
set record [tab::load_record $record_text]
set brief [tab::parse_brief $brief_text]
set labs [tab::lab_facts]
set tech [tab::tech_facts]
set tables [dict map {n f} $labs {tab::table $f}]
set opfiles {}
foreach f [tab::view_files $::root] { dict set opfiles $f [mice::util::slurp $f] }

# ---- (a) ---------------------------------------------------------------------------------

test tables-labs {the record holds every lab with its four bench parts, and each of their rows} -body {
    list [lsort -integer [dict keys $record]] [expr {[mice::lab::list_labs] eq [lsort -integer [dict keys $record]]}] \
        [tcl::mathop::+ {*}[dict values [dict map {n t} $tables {dict size $t}]]] \
        [tcl::mathop::+ {*}[dict values [dict map {n r} $record {dict size $r}]]]
} -result [list [mice::lab::list_labs] 1 \
    [tcl::mathop::+ {*}[lmap n [mice::lab::list_labs] {llength [dict get $labs $n rows]}]] \
    [tcl::mathop::+ {*}[lmap n [mice::lab::list_labs] {llength [dict get $labs $n rows]}]]]

test tables-record {each lab's constraints.tcl table equals the record of the first milestone (rows, unit, bound, limit per corner, points, brief figure and note)} -body {
    tab::cmp_tables $tables $record
} -result {}

# ---- (b) ---------------------------------------------------------------------------------

test brief-parsed {the brief's figures are read from its text (none typed in here)} -body {
    set f [dict get $brief figures]
    list [llength [dict keys $f]] [llength [concat {*}[lmap {n it} $f {lmap x $it {dict get $x rows}}]]] \
        [expr {[string is double -strict [dict get $brief settle_mv]] && [string is double -strict [dict get $brief low_pct]]}] \
        [string is integer -strict [dict get $brief mc_runs]] [string is integer -strict [dict get $brief pattern_cycles]]
} -result {5 6 1 1 1}

test brief-figures {the brief's figures (lab 1 at tt, labs 2 to 4, lab 5's wake-up and its sleep leakage at tt and 27 C) equal the record's and the tables', with their units, bounds and notes} -body {
    tab::cmp_brief $brief $labs $record
} -result {}

test brief-lab2 {lab 2 measures the brief's "within 10 mV of each other": t_eq's threshold in extract.meas and its quantity} -body {
    lsearch -all -inline [tab::cmp_benches $brief $labs] "lab 2*"
} -result {}

test brief-lab3 {lab 3: t_low's threshold is the brief's 10 % of VDD; wr_trip is graded at ss and 1.08 V only, at every temperature} -body {
    lsearch -all -inline [tab::cmp_benches $brief $labs] "lab 3*"
} -result {}

test brief-lab4 {lab 4: the differential is read at TM, the brief's 1 ns after the wordline's 50 % point; the Monte Carlo is the brief's 30 runs from a fixed seed and holds v_sense} -body {
    lsearch -all -inline [tab::cmp_benches $brief $labs] "lab 4*"
} -result {}

test brief-lab5 {lab 5: the pattern is the brief's 16 cycles, on the four corner words, each read of what was written} -body {
    lsearch -all -inline [tab::cmp_benches $brief $labs] "lab 5*"
} -result {}

# ---- (c) ---------------------------------------------------------------------------------

test corners {tech.tcl's processes, temperatures and supply are the brief's; each lab's short set has tt 27 C and at least two extreme points; Monte Carlo seeds are fixed} -body {
    tab::cmp_corners $brief $tech $labs
} -result {}

test corners-full {the full set is the brief's nine points at the nominal supply} -body {
    lmap p [mice::tech::full_points] {mice::tech::point_label $p}
} -result [lmap pt [concat {*}[lmap p [dict get $brief processes] {lmap t [lsort -integer [concat [dict get $brief extreme_temps] [lindex [dict get $brief typical] 1]]] {list $p $t}}]] {
    format "%s %sC %sV" {*}$pt [dict get $brief vdd]}]

# ---- (d) ---------------------------------------------------------------------------------

test revisions {a limit off the brief's figure has its one revision, from the brief's figure to the limit at the first milestone, its reason a section of hand-analysis.md} -body {
    tab::cmp_revisions $brief $labs $record
} -result {}

test revisions-count {the rows the record revises are exactly those whose limit differs from the brief's figure (lab 1's two delays, lab 5's sleep leakage)} -body {
    set out {}
    dict for {n rows} $record { dict for {id r} $rows { if {[dict exists $r revised]} { lappend out "$n $id" } } }
    set out
} -result {{1 t_wl_rise} {1 t_wl_fall} {5 i_sleep}}

test revisions-once {the record cannot say a second revision: a repeated key, a list of revisions or a repeated row is refused} -body {
    # the brief allows one revision; the record's format holds one
    if {[dict get $brief revisions] != 1} { return "the brief allows [dict get $brief revisions] revisions: the record's format holds one" }
    set one {row 1 x {unit ps bound max points full limit {tt 700} brief 600 note "" revised {from 600 to {tt 700} at 1 reason "hand-analysis.md, section 5"}}}
    set out [list [catch {tab::load_record $one}]]
    foreach bad [list \
        "$one\nrow 1 x {unit ps bound max points full limit {tt 800} brief 600 note {}}" \
        [string map {"reason \"hand" "revised {from 700 to {tt 800} at 1 reason x} reason \"hand"} $one] \
        [string map {"at 1 reason \"hand-analysis.md, section 5\"" "at 1 reason x from 700"} $one] \
        {row 1 x {unit ps bound max points full limit {tt 800} brief 600 note "" revised {{from 600 to {tt 700} at 1 reason a} {from 700 to {tt 800} at 1 reason b}}}} \
        [string map {"\"\" revised" "\"\" revised {from 600 to {tt 650} at 1 reason y} revised"} $one]] {
        lappend out [catch {tab::load_record $bad} msg]
    }
    set out
} -result {0 1 1 1 1 1}

# ---- (e) ---------------------------------------------------------------------------------

test operating-conditions {every Liberty (and SDC) file's operating conditions are the point its name says, at tech.tcl's supply} -body {
    list [expr {[llength [lsearch -all -glob [dict keys $opfiles] *.lib]] >= 1}] [tab::cmp_operating $opfiles $tech]
} -result {1 {}}

test extraction-pairing {a lab with a layout grades every row on the schematic and the extracted view (the record names no exception)} -body {
    list [expr {[llength [lmap {n f} $labs {expr {[tab::getdef $f layout 0] ? $n : [continue]}}]] > 0}] [tab::cmp_pairing $labs $record]
} -result {1 {}}

# ---- the checks catch careless edits (copies in memory) -------------------------------------

proc edit_row {tables lab id key value} { dict set tables $lab $id $key $value; return $tables }
proc edit_rec {record lab id key value} { dict set record $lab $id $key $value; return $record }
proc edit_lab_row {labs lab id key value} {
    set rows [lmap r [dict get $labs $lab rows] {expr {[dict get $r id] eq $id ? [dict replace $r $key $value] : $r}}]
    dict set labs $lab rows $rows
    return $labs
}

test edit-brief-both {lab 2 t_eq: brief 300 -> 3000 and limit {* 300} -> {* 3000} in the table and the record together: the tables still agree, the brief does not} -body {
    set t2 [edit_row [edit_row $tables 2 t_eq brief 3000] 2 t_eq limit {* 3000}]
    set r2 [edit_rec [edit_rec $record 2 t_eq brief 3000] 2 t_eq limit {* 3000}]
    set l2 [edit_lab_row [edit_lab_row $labs 2 t_eq brief 3000] 2 t_eq limit {* 3000}]
    list [tab::cmp_tables $t2 $r2] [expr {[llength [tab::cmp_brief $brief $l2 $r2]] > 0}] \
        [llength [lsearch -all [tab::cmp_brief $brief $l2 $r2] "lab 2 row t_eq*brief figure '3000'*300 ps"]]
} -result {{} 1 2}

test edit-brief-text {the brief's figure changed (600 ps -> 650 ps): lab 1's rows no longer agree with it} -body {
    set b2 [tab::parse_brief [string map {"at most 600 ps" "at most 650 ps"} $brief_text]]
    llength [lsearch -all [tab::cmp_brief $b2 $labs $record] "lab 1 row t_wl_*"]
} -result 8

test edit-limit {a limit changed in the table alone, or in the record alone, is reported} -body {
    list [tab::cmp_tables [edit_row $tables 1 t_wl_rise limit {tt 600 ss 800 ff 480}] $record] \
         [tab::cmp_tables $tables [edit_rec $record 3 t_low limit {* 510}]]
} -result {{{lab 1 row t_wl_rise: limit {tt 600 ss 800 ff 480} in constraints.tcl, {tt 600 ss 790 ff 480} in the record}} {{lab 3 row t_low: limit {* 500} in constraints.tcl, {* 510} in the record}}}

test edit-limit-revision {a limit moved off the brief's figure in both files without its revision is reported; so is a revision at a later milestone} -body {
    set r2 [edit_rec $record 2 t_eq limit {* 350}]
    set r3 [edit_rec $record 5 i_sleep revised {from 200 to {tt 200 ss 200 ff 1000} at 2 reason "hand-analysis.md, section 3"}]
    set r4 [edit_rec $record 5 i_sleep revised {from 200 to {tt 200 ss 200 ff 1000} at 1 reason "measured"}]
    list [tab::cmp_revisions $brief $labs $r2] [tab::cmp_revisions $brief $labs $r3] [tab::cmp_revisions $brief $labs $r4]
} -result {{{lab 2 row t_eq: the limit differs from the brief's 300 at {tt ss ff} with no revision recorded}} {{lab 5 row i_sleep: revised at milestone 2; a limit is revised at the milestone 1 only}} {{lab 5 row i_sleep: the revision's reason cites no section of hand-analysis.md} {lab 5 row i_sleep: constraints.tcl's reason cites {3}, the revision {}}}}

test edit-bound {a bound flipped in the table is reported against the record and the brief} -body {
    set t2 [edit_row $tables 4 v_sense bound max]
    set l2 [edit_lab_row $labs 4 v_sense bound max]
    list [tab::cmp_tables $t2 $record] [lsearch -all -inline [tab::cmp_brief $brief $l2 $record] "*bound*"]
} -result {{{lab 4 row v_sense: bound 'max' in constraints.tcl, 'min' in the record}} {{lab 4 row v_sense (constraints.tcl): bound max, the brief says min}}}

test edit-unit-points {a unit, a points spec or a row removed is reported} -body {
    set t2 [edit_row $tables 5 t_wake unit ps]
    set t3 [edit_row $tables 3 wr_trip points {{ss -40 1.08} {ss 27 1.2} {ss 85 1.08}}]
    set t4 $tables; dict unset t4 6 offset
    list [tab::cmp_tables $t2 $record] [llength [tab::cmp_tables $t3 $record]] [tab::cmp_tables $t4 $record]
} -result {{{lab 5 row t_wake: unit 'ps' in constraints.tcl, 'ns' in the record}} 1 {{lab 6 row offset: in the record, not in constraints.tcl}}}

test edit-corners {a corner temperature, a process or the supply changed in tech.tcl is reported; so is a short set without two extremes} -body {
    set out {}
    lappend out [tab::cmp_corners $brief [dict replace $tech temps {-40 25 85}] $labs]
    lappend out [tab::cmp_corners $brief [dict replace $tech processes {tt ss fs}] $labs]
    lappend out [tab::cmp_corners $brief [dict replace $tech vdd 1.8] $labs]
    set l2 $labs; dict set l2 3 def short {{tt 27} {ss 85} {ss 85}}
    lappend out [tab::cmp_corners $brief $tech $l2]
} -result {{{tech.tcl temperatures {-40 25 85}, the brief {-40 27 85}}} {{tech.tcl processes {tt ss fs}, the brief {tt ss ff}}} {{tech.tcl nominal supply 1.8 V, the brief 1.2 V}} {{lab 3: the short set {{tt 27} {ss 85} {ss 85}} has 1 extreme points, the brief asks for 2}}}

test edit-mc {lab 4's Monte Carlo with 20 runs, or without its fixed first seed, is reported} -body {
    set l2 $labs; dict set l2 4 def mc n 20
    set l3 $labs; dict unset l3 4 def mc first
    list [lsearch -all -inline [tab::cmp_benches $brief $l2] "lab 4*"] [lsearch -all -inline [tab::cmp_benches $brief $l3] "lab 4*"]
} -result {{{lab 4: Monte Carlo of 20 runs, the brief says 30}} {{lab 4: the Monte Carlo's first seed is not fixed in its def}}}

test edit-benches {lab 2's threshold at 20 mV, lab 3's at 90 % of VDD, lab 4's read at 1.5 ns, lab 5's pattern short of a cycle or a word off a corner (in each of its 4 cycles): each is reported} -body {
    set l2 $labs; dict set l2 2 extract [string map {bench_adiff)=0.01 bench_adiff)=0.02} [dict get $labs 2 extract]]
    set l3 $labs; dict set l3 3 extract [string map {@{LOW})=@{V10} @{LOW})=@{V90}} [dict get $labs 3 extract]]
    set l4 $labs; dict set l4 4 stimulus steps [lmap s [dict get $labs 4 stimulus steps] {expr {[dict exists $s TM] ? [dict replace $s TM [expr {[dict get $s TWL] + 1.5e-9}]] : $s}}]
    set l5 $labs; dict set l5 5 vars cycles [lrange [dict get $labs 5 vars cycles] 0 end-1]
    set l6 $labs; dict set l6 5 vars words w1 {row 0 col 2}
    lmap l [list $l2 $l3 $l4 $l5 $l6] n {2 3 4 5 5} {llength [lsearch -all [tab::cmp_benches $brief $l] "lab $n*"]}
} -result {1 1 4 1 4}

test edit-operating {a Liberty file's temperature, supply or point changed is reported, as is tech.tcl's supply} -body {
    set f [lindex [lsearch -all -inline -glob [dict keys $opfiles] *_ss_85C_1p2V.lib] 0]
    set t [dict get $opfiles $f]
    set a [dict create $f [string map {"nom_temperature : 85;" "nom_temperature : 27;"} $t]]
    set b [dict create $f [string map {"voltage : 1.2;" "voltage : 1.08;"} $t]]
    set c [dict create [string map {_ss_85C_ _ss_m40C_} $f] $t]
    # tech.tcl at 1.3 V: every file is off it
    set d [tab::cmp_operating $opfiles [dict replace $tech vdd 1.3]]
    list [tab::cmp_operating $a $tech] [tab::cmp_operating $b $tech] [llength [tab::cmp_operating $c $tech]] \
        [llength [lsort -unique [lmap x $d {lindex [split $x :] 0}]]]
} -result [list {{slice16x16_ss_85C_1p2V.lib: nom_temperature '27', its point says 85}} \
    {{slice16x16_ss_85C_1p2V.lib: nom_voltage '1.08', its point says 1.2} {slice16x16_ss_85C_1p2V.lib: operating_conditions voltage '1.08', its point says 1.2}} \
    5 [llength [lsearch -all -glob [dict keys $opfiles] *.lib]]]

test edit-sdc {an SDC file (the repository has none today) whose operating conditions are not its file's point is reported} -body {
    set good [dict create /x/slice_ss_85C_1p2V.sdc "set_operating_conditions -library slice_ss_85C_1p2V ss_85C_1p2V\n"]
    set bad [dict create /x/slice_ss_85C_1p2V.sdc "set_operating_conditions -library slice_ss_85C_1p2V ff_m40C_1p2V\n"]
    list [tab::cmp_operating $good $tech] [tab::cmp_operating $bad $tech] [tab::cmp_operating [dict create /x/slice_ss_85C_1p8V.sdc ""] $tech]
} -result {{} {{slice_ss_85C_1p2V.sdc: set_operating_conditions ff_m40C_1p2V, not its point ss_85C_1p2V}} {{slice_ss_85C_1p8V.sdc: its point ss_85C_1p8V is not at tech.tcl's supply 1.2 V}}}

test edit-views {a row of a lab with a layout graded on the schematic alone is reported} -body {
    tab::cmp_pairing [edit_lab_row $labs 4 t_mux views schematic] $record
} -result {{lab 4 row t_mux: graded on {schematic} only, though the lab has a layout}}

test edit-note {the note beside the brief's figure changed ("at tt" -> "at ss") is reported against the record and the brief} -body {
    set t2 [edit_row $tables 1 t_wl_fall note "at ss"]
    set l2 [edit_lab_row $labs 1 t_wl_fall brief_note "at ss"]
    list [llength [tab::cmp_tables $t2 $record]] [llength [lsearch -all [tab::cmp_brief $brief $l2 $record] "*note*"]]
} -result {1 1}

cleanupTests

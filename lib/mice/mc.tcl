# mc.tcl -- Monte Carlo (device mismatch) runs of a lab's bench.
#
# A lab asks for Monte Carlo in its constraints.tcl, through def:
#
#   def { ... mc {process tt temp 27 first 1 n 30 rows {v_sense t_mux} yield 100} }
#
#   process  base corner; the deck loads the kit's "<process>_mm" library
#            section (mismatch switched on, MC_MM_SWITCH=1)
#   temp     temperature (C); vdd (optional) supply, default nominal
#   first, n seeds first .. first+n-1, one sample per seed
#   rows     ids of the lab's rows evaluated on every sample, with the row's
#            own offline procedure and its limit at PROCESS
#   yield    percentage of samples that must pass each row for its check
#   chunk    (optional) at most this many samples per ngspice process when
#            the run is split over jobs (default: all in one process)
#   timeout_per_sample  seconds (default 60)
#   figures  (optional) statistics over the samples, each graded once:
#            ID {measure PROC unit U stat EXPR bound max|min limit L
#                quantity TEXT ?reason TEXT?}
#            PROC is one of the lab's offline procedures, evaluated on every
#            sample (as a row's measure is); EXPR a Tcl expression over
#            $mean and $sigma of its values in U (e.g. {abs($mean) + 4 *
#            $sigma}).  A figure needs every sample's value.
#
# Sample K is the bench's transient after "setseed K; mc_source": ngspice
# re-draws every AGAUSS of the kit's mismatch parameters from seed K, so a
# sample depends on its seed only -- not on which process ran it or what
# ran before (checked: seed 5 alone gives the value it gives as the 5th of
# a loop).  Any sample, and so any run of any N, is reproducible.
#
# API
#   mice::mc::spec  LAB ?OVERRIDES?          the lab's mc dict, overrides merged
#   mice::mc::deck  LAB SPEC DUT_SPICE DUT_PORTS TOKEN FIRST LAST
#                                            one deck running seeds FIRST..LAST
#   mice::mc::run   LAB SPEC VIEW OUT JOBS   -> result dict (see below)
#                   VIEW is {spice TEXT ports LIST}, as grade.tcl builds it
#   mice::mc::check_ids SPEC                 -> the ids the checks carry (rows, figures)
#   mice::mc::checks RESULT                  -> dict of report checks
#                   (name -> {summary pass marks marks_max details}), the
#                   shape report.tcl prints under "Checks"
#   mice::mc::markdown RESULT                -> text of mc.md
#
# Result dict: spec, seeds {first last}, n, runs (sim results), samples
# (seed -> measures dict), stats (row id -> {n ok fail mean sigma worst
# limit bound unit yield_pct pass values}), figures (figure id -> {value
# mean sigma n limit bound unit pass notes}).
#
# Command line (the target of "make mc"):
#   tclsh lib/mice/mc.tcl LAB SUBMISSION_DIR [--n N] [--first K] [--jobs J] [--out DIR]

namespace eval mice::mc {}

proc mice::mc::spec {lab {overrides {}}} {
    set s [mice::lab::get $lab mc]
    if {$s eq ""} { error "lab [dict get $lab number] defines no Monte Carlo (def mc {...})" }
    set s [dict merge {temp 27 vdd "" first 1 n 30 yield 100 chunk 0} $s $overrides]
    foreach k {process rows} {
        if {![dict exists $s $k]} { error "lab [dict get $lab number]: mc spec has no '$k'" }
    }
    foreach k {first n} {
        set v [dict get $s $k]
        if {![string is integer -strict $v] || $v < 1} { error "mc $k must be an integer >= 1 (got '$v')" }
    }
    set ids [lmap r [dict get $lab rows] {dict get $r id}]
    foreach id [dict get $s rows] {
        if {$id ni $ids} { error "mc spec names row '$id', which the lab does not define" }
    }
    if {[dict exists $s figures]} {
        dict for {id f} [dict get $s figures] {
            foreach k {measure unit stat bound limit quantity} {
                if {![dict exists $f $k]} { error "mc figure $id: missing '$k'" }
            }
            if {[dict get $f bound] ni {max min}} { error "mc figure $id: bound must be max or min" }
            if {[info commands [dict get $lab ns]::[dict get $f measure]] eq ""} {
                error "mc figure $id: no offline procedure '[dict get $f measure]'"
            }
            if {$id in [dict get $s rows]} { error "mc figure $id has the id of a row" }
            mice::util::unit_scale [dict get $f unit]
        }
    }
    return $s
}

# The ids of the checks a run reports (mc_ID): its rows, then its figures.
proc mice::mc::check_ids {spec} {
    concat [dict get $spec rows] [expr {[dict exists $spec figures] ? [dict keys [dict get $spec figures]] : {}}]
}

proc mice::mc::point {spec} {
    mice::tech::point [dict get $spec process]_mm [dict get $spec temp] [dict get $spec vdd]
}

# The lab's ordinary deck at the _mm corner, with its .control block
# replaced by a seed loop.  Online constraints are left out: a sample that
# fails is a sample, not a hopeless run.
proc mice::mc::deck {lab spec dut_spice dut_ports token first last} {
    set p [point $spec]
    set d [dict get [mice::bench::deck $lab $p $dut_spice $dut_ports $token] deck]
    set i [string first "\n.control\n" $d]
    if {$i < 0} { error "bench deck has no .control block" }
    set head [string range $d 0 $i]
    # A lab that fixes its ordinary decks' mismatch realization with
    # ".option seed=N" (lab 8) would pin every sample to it: ngspice applies
    # the option again at each mc_source.  Here setseed K draws the sample.
    regsub -all -line -nocase {^\.options?\s+seed\s*=\s*\S+\s*$} $head {* (.option seed: left out, each sample draws its own with setseed)} head

    set stim [dict get $lab stimulus]
    set vars [mice::stim::globals $stim [dict get $p vdd]]
    set meas [mice::sim::meas_lines [mice::stim::expand [dict get $lab extract] $stim $vars]]
    set saves [mice::bench::saves [lmap m $meas {dict get $m line}]]
    set tstep [mice::lab::get $lab tstep 2p]
    set tstop [mice::stim::tfmt [mice::stim::tstop $stim]]
    set missing $mice::sim::missing

    set c ".control\nset noaskquit\nset numdgt=7\n"
    if {[llength $saves]} { append c "save [join $saves]\n" }
    append c "let mc_seed = $first\n"
    append c "while mc_seed <= $last\n"
    append c "setseed \$&mc_seed\nmc_source\n"
    # mc_source reloads the circuit: the save list goes with it.
    if {[llength $saves]} { append c "save [join $saves]\n" }
    # The lab's budget of time points, per sample (lib/mice/sim.tcl): a
    # sample that spends it is logged and its measures are missing.
    set budget [mice::sim::budget $lab $tstep $tstop]
    if {$budget ne ""} { append c "stop after $budget\n" }
    append c "tran $tstep $tstop\n"
    append c "echo MICE_$token sample \$&mc_seed\n"
    if {$budget ne ""} {
        append c "let mice_tend = time\[length(time)-1\]\n"
        append c "if mice_tend < [format %.10g [expr {$tstop * (1.0 - 1e-9)}]]\n  echo MICE_$token mcbudget \$&mc_seed\nend\ndelete all\n"
    }
    foreach m $meas {
        set n [dict get $m name]
        append c "let $n = $missing\n[dict get $m line]\necho MICE_$token mc \$&mc_seed $n \$&$n\n"
    }
    append c "let mc_seed = mc_seed + 1\ndestroy all\nend\n"
    append c "echo MICE_$token done\nquit\n.endc\n.end\n"
    return $head$c
}

# Seeds split into chunks: one per job unless the spec caps the chunk size.
proc mice::mc::chunks {first n jobs chunk} {
    set per [expr {int(ceil(double($n) / max(1, $jobs)))}]
    if {$chunk > 0} { set per [expr {min($per, $chunk)}] }
    set out {}
    for {set s $first} {$s < $first + $n} {incr s $per} {
        lappend out [list $s [expr {min($s + $per - 1, $first + $n - 1)}]]
    }
    return $out
}

proc mice::mc::run {lab spec view out jobs} {
    set first [dict get $spec first]
    set n [dict get $spec n]
    set runs {}
    set tokens {}
    foreach ch [chunks $first $n $jobs [dict get $spec chunk]] {
        lassign $ch a b
        set token [mice::util::random_token]
        set dir [file join $out mc seeds_${a}_$b]
        mice::sim::prepare $dir [deck $lab $spec [dict get $view spice] [dict get $view ports] $token $a $b]
        dict set runs $a-$b [dict create dir $dir token $token \
            timeout [expr {$mice::sim::watchdog_s + ($b - $a + 1) * 600}]]
        dict set tokens $a-$b $token
    }
    set res [mice::sim::run_all $runs $jobs]
    set samples {}
    dict for {key r} $res {
        set tok [dict get $tokens $key]
        foreach line [split [mice::util::slurp [dict get $r log]] \n] {
            if {![string match "MICE_$tok mc *" $line]} continue
            lassign [lrange [split [string trim $line]] 2 end] seed name v
            set seed [expr {int($seed)}]
            if {![string is double -strict $v] || $v >= $mice::sim::missing / 10} { set v missing }
            dict set samples $seed $name $v
        }
    }
    set result [dict create spec $spec seeds [list $first [expr {$first + $n - 1}]] n $n \
        point [point $spec] runs $res samples $samples stats {}]
    foreach id [dict get $spec rows] {
        dict set result stats $id [row_stats $lab $spec $id $samples $first $n]
    }
    dict set result figures {}
    if {[dict exists $spec figures]} {
        dict for {id f} [dict get $spec figures] {
            dict set result figures $id [figure $lab $f $samples $first $n]
        }
    }
    return $result
}

# One figure over the samples: the lab's procedure on each sample, then
# STAT over the values' mean and sigma.  A sample without a value leaves
# the figure unformed (and failed), with the reason.
proc mice::mc::figure {lab f samples first n} {
    set ns [dict get $lab ns]
    set scale [mice::util::unit_scale [dict get $f unit]]
    set xs {}; set notes {}
    for {set s $first} {$s < $first + $n} {incr s} {
        if {![dict exists $samples $s]} { lappend notes "seed $s: not simulated"; continue }
        if {[catch {${ns}::[dict get $f measure] [dict get $samples $s]} v] || ![string is double -strict $v]} {
            lappend notes "seed $s: $v"; continue
        }
        lappend xs [expr {$v / $scale}]
    }
    set out [dict create quantity [dict get $f quantity] n $n limit [dict get $f limit] bound [dict get $f bound] \
        unit [dict get $f unit] stat [dict get $f stat] value "" mean "" sigma "" pass 0 notes $notes]
    set k [llength $xs]
    if {$k < 2 || [llength $notes]} {
        if {![llength $notes]} { dict set out notes [list "fewer than two samples"] }
        return $out
    }
    set mean [expr {[tcl::mathop::+ {*}$xs] / double($k)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
    set sigma [expr {sqrt($ss / ($k - 1))}]
    set value [expr [dict get $f stat]]
    set lim [dict get $f limit]
    dict set out mean $mean
    dict set out sigma $sigma
    dict set out value $value
    dict set out pass [mice::util::meets $value [dict get $f bound] $lim]
    return $out
}

# Statistics of one row over the samples.  A sample that ngspice did not
# finish, or whose measure is missing, counts as a failing sample.
proc mice::mc::row_stats {lab spec id samples first n} {
    set row [lindex [lmap r [dict get $lab rows] {expr {[dict get $r id] eq $id ? $r : [continue]}}] 0]
    set ns [dict get $lab ns]
    set scale [mice::util::unit_scale [dict get $row unit]]
    set limit [mice::lab::limit_at $row [dict get $spec process]]
    set bound [dict get $row bound]
    set vals {}; set ok 0; set fail 0; set notes {}
    for {set s $first} {$s < $first + $n} {incr s} {
        if {![dict exists $samples $s]} { incr fail; lappend notes "seed $s: not simulated"; continue }
        if {[catch {${ns}::[dict get $row measure] [dict get $samples $s]} v] || ![string is double -strict $v]} {
            incr fail; lappend notes "seed $s: $v"; continue
        }
        set m [expr {$v / $scale}]
        dict set vals $s $m
        if {$limit eq "" || [mice::util::meets $m $bound $limit]} { incr ok } else { incr fail }
    }
    set xs [dict values $vals]
    set k [llength $xs]
    set mean [expr {$k ? [tcl::mathop::+ {*}$xs] / double($k) : ""}]
    set sigma ""
    if {$k > 1} {
        set ss 0.0
        foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
        set sigma [expr {sqrt($ss / ($k - 1))}]
    }
    set worst ""
    if {$k} { set worst [expr {$bound eq "max" ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}] }
    set yield [expr {100.0 * $ok / $n}]
    dict create id $id quantity [dict get $row quantity] n $n ok $ok fail $fail mean $mean sigma $sigma \
        worst $worst limit $limit bound $bound unit [dict get $row unit] yield_pct $yield \
        pass [expr {$yield >= [dict get $spec yield]}] values $vals notes $notes
}

proc mice::mc::label {result} {
    lassign [dict get $result seeds] a b
    set p [dict get $result point]
    return "[dict get $p process] [dict get $p temp] C [dict get $p vdd] V, seeds $a..$b (setseed K; mc_source), N = [dict get $result n]"
}

# One report check per MC row: name mc_<row>.
proc mice::mc::checks {result} {
    set out {}
    set f mice::util::fmt
    dict for {id st} [dict get $result stats] {
        set b [expr {[dict get $st bound] eq "max" ? "<=" : ">="}]
        set u [dict get $st unit]
        set summary [format "yield %d/%d (%s %%, needs %s %%); mean %s σ %s worst %s %s (limit %s %s); %s" \
            [dict get $st ok] [dict get $st n] [$f [dict get $st yield_pct]] [dict get $result spec yield] \
            [$f [dict get $st mean]] [$f [dict get $st sigma]] [$f [dict get $st worst]] $u $b [$f [dict get $st limit]] \
            [label $result]]
        set details ""
        if {[llength [dict get $st notes]]} { set details [join [lrange [dict get $st notes] 0 9] \n] }
        dict set out mc_$id [dict create summary $summary pass [dict get $st pass] \
            marks [expr {[dict get $st pass] ? 1 : 0}] marks_max 1 details $details]
    }
    dict for {id fg} [expr {[dict exists $result figures] ? [dict get $result figures] : {}}] {
        set b [expr {[dict get $fg bound] eq "max" ? "<=" : ">="}]
        set u [dict get $fg unit]
        if {[dict get $fg value] eq ""} {
            set summary "not formed: [lindex [dict get $fg notes] 0]; [label $result]"
        } else {
            set summary [format "%s %s (limit %s %s; %s, mean %s σ %s %s); %s" [$f [dict get $fg value]] $u $b \
                [$f [dict get $fg limit]] [dict get $fg stat] [$f [dict get $fg mean]] [$f [dict get $fg sigma]] $u [label $result]]
        }
        dict set out mc_$id [dict create summary $summary pass [dict get $fg pass] \
            marks [expr {[dict get $fg pass] ? 1 : 0}] marks_max 1 details [join [lrange [dict get $fg notes] 0 9] \n]]
    }
    return $out
}

proc mice::mc::markdown {result} {
    set f mice::util::fmt
    set md "# Monte Carlo (mismatch)\n\n[label $result]\n\n"
    append md "| row | N | pass | fail | yield | mean | σ | worst | limit | unit |\n|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {id st} [dict get $result stats] {
        set b [expr {[dict get $st bound] eq "max" ? "<=" : ">="}]
        append md "| $id | [dict get $st n] | [dict get $st ok] | [dict get $st fail] | [$f [dict get $st yield_pct]] % | [$f [dict get $st mean]] | [$f [dict get $st sigma]] | [$f [dict get $st worst]] | $b [$f [dict get $st limit]] | [dict get $st unit] |\n"
    }
    if {[dict exists $result figures] && [dict size [dict get $result figures]]} {
        append md "\n| figure | over the samples | value | limit | mean | σ | unit | pass |\n|---|---|---|---|---|---|---|---|\n"
        dict for {id fg} [dict get $result figures] {
            set b [expr {[dict get $fg bound] eq "max" ? "<=" : ">="}]
            append md "| $id | `[dict get $fg stat]` | [$f [dict get $fg value]] | $b [$f [dict get $fg limit]] | [$f [dict get $fg mean]] | [$f [dict get $fg sigma]] | [dict get $fg unit] | [expr {[dict get $fg pass] ? {pass} : {FAIL}}] |\n"
        }
        dict for {id fg} [dict get $result figures] {
            if {[llength [dict get $fg notes]]} {
                append md "\n## $id: samples without a value\n\n"
                foreach n [lrange [dict get $fg notes] 0 19] { append md "- $n\n" }
            }
        }
    }
    dict for {id st} [dict get $result stats] {
        if {[llength [dict get $st notes]]} {
            append md "\n## $id: failed samples\n\n"
            foreach n [lrange [dict get $st notes] 0 19] { append md "- $n\n" }
        }
    }
    set secs 0; set slow 0
    dict for {k r} [dict get $result runs] {
        set secs [expr {$secs + [dict get $r seconds]}]
        set slow [expr {max($slow, [dict get $r seconds])}]
        if {[dict get $r status] ne "ok"} { append md "\nprocess $k: [dict get $r status] [dict get $r message]\n" }
    }
    append md "\n[dict size [dict get $result runs]] ngspice process(es), summed [format %.1f $secs] s, slowest [format %.1f $slow] s.\n"
    return $md
}

# ---- command line ---------------------------------------------------------

proc mice::mc::main {argv} {
    set usage "usage: mc.tcl LAB SUBMISSION_DIR \[--n N\] \[--first K\] \[--jobs J\] \[--out DIR\]"
    if {[llength $argv] < 2} { puts stderr $usage; exit 1 }
    set argv [lassign $argv labn sub]
    set ov {}; set jobs 1; set out ""
    while {[llength $argv]} {
        set argv [lassign $argv k v]
        switch -- $k {
            --n { dict set ov n $v }
            --first { dict set ov first $v }
            --jobs { set jobs $v }
            --out { set out [file normalize $v] }
            default { puts stderr $usage; exit 1 }
        }
    }
    set lab [mice::lab::load $labn]
    set spec [spec $lab $ov]
    if {$out eq ""} { set out [file join [mice::grade::default_out $labn $sub] mc] }
    file mkdir $out
    if {[catch {mice::grade::read_submission $lab [file normalize $sub] $out} res opts]} {
        if {[lrange [dict get $opts -errorcode] 0 1] ne {MICE REJECT}} { return -options $opts $res }
        puts "not graded: $res"
        exit 2
    }
    set parsed [lindex $res 1]
    set view [dict create spice [mice::submission::sim_netlist $parsed] ports [dict get $parsed ports]]
    set t0 [clock milliseconds]
    set result [run $lab $spec $view $out $jobs]
    set md [markdown $result]
    mice::util::spit [file join $out mc.md] $md
    puts -nonewline $md
    puts [format "wall %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    puts "report: [file join $out mc.md]"
    set allpass 1
    dict for {id st} [dict get $result stats] { if {![dict get $st pass]} { set allpass 0 } }
    dict for {id fg} [dict get $result figures] { if {![dict get $fg pass]} { set allpass 0 } }
    exit [expr {$allpass ? 0 : 3}]
}

# Run as a script (not when mice.tcl sources this file as a part).
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]
    && ![info exists ::mice::mc::as_script]} {
    set ::mice::mc::as_script 1
    lappend ::auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require mice
    mice::mc::main $::argv
}

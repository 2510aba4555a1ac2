# mc.tcl -- helpers of the independent checks of labs 4 and 6 (lab4.tcl,
# lab6.tcl) beside indep.tcl, which they use and do not change: runs of
# several decks side by side (each through indep::run, in its own tclsh),
# the Monte Carlo control block (setseed K; mc_source, every sample in one
# ngspice), the schematic DUT's text, derived waveforms, statistics, the
# grader's logged per-seed numbers, and the Icarus run of a behavioural
# model.  Nothing here reads lib/mice or a lab's bench files.  Namespace
# ix46 (labs 4 and 6): model.tcl, of labs 1-3, has its own indepx.

if {[info commands ::indep::run] eq ""} {
    source [file join [file dirname [file normalize [info script]]] indep.tcl]
}

namespace eval ix46 {
    variable here [file dirname [file normalize [info script]]]
}

# The device under test as SPICE text: the schematic view in the course's
# device form, and the grade's extracted netlist (indep.tcl).
proc ix46::dut_schematic {dir cell out} { lindex [indep::dut_schematic $dir $cell $out] 0 }
proc ix46::dut_extracted {file cell} { lindex [indep::dut_extracted $file $cell] 0 }

# The ports of CELL in subckt text SC.
proc ix46::ports {sc cell} {
    foreach line [split $sc \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [string equal -nocase [lindex $w 1] $cell]} {
            return [lrange $w 2 end]
        }
    }
    error "no .subckt $cell"
}

# Run JOBS ({dir deck} ...) at most MAX at a time, each through indep::run
# in its own tclsh (one ngspice each, its own folder).  Returns one error
# text per job ("" when it ran).  Each job's CPU seconds (/usr/bin/time,
# where installed) add up in ix46::cpu.
namespace eval ix46 { variable cpu 0.0 }
proc ix46::cpu_seconds {} { variable cpu; format %.1f $cpu }
proc ix46::run_all {jobs max} {
    variable here
    variable done
    set script [file join $here indep.tcl]
    set queue {}
    set i 0
    foreach j $jobs {
        lassign $j dir deck
        file mkdir [file dirname $dir]
        indep::spit $dir.deck $deck
        lappend queue [list $i $dir]
        incr i
    }
    array unset done
    set result [lrepeat [llength $jobs] ""]
    set running 0
    set timer [expr {[file executable /usr/bin/time] ? [list /usr/bin/time -f "IX46_CPU %U %S"] : {}}]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $max} {
            set queue [lassign $queue item]
            lassign $item k dir
            set code "source [list $script]; indep::run [list $dir] \[indep::slurp [list $dir.deck]\]"
            set ch [open |[list {*}$timer [info nameofexecutable] << $code 2>@1] r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list ix46::_readable $ch $k]
            incr running
        }
        vwait ix46::done(any)
        foreach k [array names done] {
            if {$k eq "any"} continue
            lset result $k $done($k)
            unset done($k)
            incr running -1
        }
    }
    return $result
}
proc ix46::_readable {ch k} {
    variable done
    variable buf
    variable cpu
    append buf($k) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set failed [catch {close $ch} e]
    set text {}
    foreach line [split $buf($k) \n] {
        if {[regexp {^IX46_CPU (\S+) (\S+)} $line -> u s]} { set cpu [expr {$cpu + $u + $s}]; continue }
        if {[string match "Command exited with non-zero status*" $line]} continue
        lappend text $line
    }
    unset buf($k)
    set done($k) [expr {$failed ? [string trim "[join $text \n]\n$e"] : ""}]
    set done(any) 1
}

# The control lines of a Monte Carlo run: for each seed K, setseed K and
# mc_source (the kit's tt_mm draws every device's mismatch again), the
# transient TRAN, and the waveforms VECS to sK.txt; the last sample's also
# to waves.txt (what indep::run requires).
proc ix46::mc_control {seeds tran vecs} {
    set c "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    foreach k $seeds {
        append c "setseed $k\nmc_source\n$tran\nwrdata s$k.txt [join $vecs]\n"
        if {$k == [lindex $seeds end]} { append c "wrdata waves.txt [join $vecs]\n" }
        append c "destroy all\n"
    }
    return $c
}

# Sample K's waveforms of a Monte Carlo run folder.
proc ix46::mc_waves {dir k} {
    set f [file join $dir s$k.txt]
    if {![file exists $f]} { error "no waveforms of sample $k in $dir (see ngspice.log)" }
    indep::read_wrdata $f
}

# W with a new waveform NAME = S * (A - B).
proc ix46::diff {w name a b {s 1.0}} {
    dict set w $name [lmap x [indep::col $w $a] y [indep::col $w $b] {expr {$s * ($x - $y)}}]
}

# Mean and sample standard deviation (N - 1) of a list.
proc ix46::mean {xs} { expr {[tcl::mathop::+ 0.0 {*}$xs] / [llength $xs]} }
proc ix46::sigma {xs} {
    set m [mean $xs]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    expr {sqrt($s / ([llength $xs] - 1))}
}

# The grader's per-sample numbers as its Monte Carlo runs logged them
# (every ngspice.log under DIR): sample -> name -> value.
proc ix46::grader_mc_log {dir} {
    set out {}
    foreach f [glob -nocomplain -directory $dir -- */ngspice.log */*/ngspice.log */*/*/ngspice.log] {
        foreach line [split [indep::slurp $f] \n] {
            if {[regexp {^MICE_\S+ mc (\d+) (\S+) (\S+)\s*$} $line -> k n v]} { dict set out $k $n $v }
        }
    }
    return $out
}

# |A / B - 1| (a figure that is missing or B = 0 with A != 0: infinite).
proc ix46::dev {a b} {
    if {$a eq "" || $b eq ""} { return Inf }
    if {$b == 0} { return [expr {$a == 0 ? 0.0 : Inf}] }
    expr {abs(double($a) / $b - 1.0)}
}

# Run Icarus on FILES (top module TOP) in DIR with -Ttyp; returns vvp's output.
proc ix46::icarus {dir top files} {
    file mkdir $dir
    exec iverilog -Ttyp -g2012 -s $top -o [file join $dir sim.vvp] {*}$files 2>@1
    set old [pwd]
    cd $dir
    try {
        set out [exec vvp -n sim.vvp 2>@1]
    } finally {
        cd $old
    }
    return $out
}

# A net's logic value at time T (the last change at or before T).
proc ix46::ev_at {ev n t} {
    set x z
    # (1 fs of slack: the events are printed in ps to 1 fs)
    if {[dict exists $ev $n]} { foreach e [dict get $ev $n] { if {[lindex $e 0] <= $t + 1e-15} { set x [lindex $e 1] } } }
    return $x
}
# wrdata writes lower-case vector names; accept either.
proc ix46::lc {w} {
    set o {}
    dict for {k v} $w { dict set o [string tolower $k] $v }
    return $o
}

# Run the model CELL.v of cell folder DIR under testbench TB (which prints
# "EV t_ps net value" lines) in Icarus, in folder OUT; returns its events:
# net -> {{t_s value} ...}.
proc ix46::model_run {dir out tb cell} {
    file delete -force $out
    file mkdir $out
    indep::spit [file join $out tb.v] $tb
    set log [ix46::icarus $out tb [list [file join $out tb.v] [file join $dir $cell.v]]]
    set ev {}
    foreach line [split $log \n] {
        if {[regexp {^EV (\S+) (\S+) (\S+)} $line -> t n x]} { dict lappend ev $n [list [expr {$t * 1e-12}] $x] }
    }
    return $ev
}

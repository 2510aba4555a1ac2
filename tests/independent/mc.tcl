# mc.tcl -- helpers of the independent checks of labs 4 and 6 (lab4.tcl,
# lab6.tcl) beside indep.tcl, which they use and do not change: runs of
# several decks side by side (each through indep::run, in its own tclsh),
# the Monte Carlo control block (setseed K; mc_source, every sample in one
# ngspice), the schematic DUT's text, derived waveforms, statistics, the
# grader's logged per-seed numbers, and the Icarus run of a behavioural
# model.  Nothing here reads lib/mice or a lab's bench files.

if {[info commands ::indep::run] eq ""} {
    source [file join [file dirname [file normalize [info script]]] indep.tcl]
}

namespace eval indepx {
    variable here [file dirname [file normalize [info script]]]
}

# The schematic DUT: xschem's netlist of CELL in DIR, device lines in the
# course's form.  xschem writes the top cell's .subckt/.ends lines as
# comments ("**.subckt"), so they are turned back into lines first.
proc indepx::dut_schematic {dir cell out} {
    set net [indep::xschem_netlist $dir $cell $out]
    set text [indep::slurp $net]
    regsub -all -line {^\*\*(\.subckt\s)} $text {\1} text
    regsub -all -line {^\*\*(\.ends)} $text {\1} text
    set f [file join $out $cell.top.spice]
    indep::spit $f $text
    set sc [indep::subckt_text $f 1]
    if {![regexp -nocase "\\.subckt $cell\\s" $sc]} { error "no .subckt $cell in xschem's netlist $net" }
    return $sc
}

# The extracted DUT: Magic's netlist as written for the grade.
proc indepx::dut_extracted {file cell} {
    set sc [indep::subckt_text $file 0]
    if {![regexp -nocase "\\.subckt $cell\\s" $sc]} { error "no .subckt $cell in $file" }
    return $sc
}

# The ports of CELL in subckt text SC.
proc indepx::ports {sc cell} {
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
# text per job ("" when it ran).
proc indepx::run_all {jobs max} {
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
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $max} {
            set queue [lassign $queue item]
            lassign $item k dir
            set code "source [list $script]; indep::run [list $dir] \[indep::slurp [list $dir.deck]\]"
            set ch [open |[list [info nameofexecutable] << $code 2>@1] r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list indepx::_readable $ch $k]
            incr running
        }
        vwait indepx::done(any)
        foreach k [array names done] {
            if {$k eq "any"} continue
            lset result $k $done($k)
            unset done($k)
            incr running -1
        }
    }
    return $result
}
proc indepx::_readable {ch k} {
    variable done
    variable buf
    append buf($k) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set msg ""
    if {[catch {close $ch} e]} { set msg [string trim "$buf($k)\n$e"] }
    unset buf($k)
    set done($k) $msg
    set done(any) 1
}

# The control lines of a Monte Carlo run: for each seed K, setseed K and
# mc_source (the kit's tt_mm draws every device's mismatch again), the
# transient TRAN, and the waveforms VECS to sK.txt; the last sample's also
# to waves.txt (what indep::run requires).
proc indepx::mc_control {seeds tran vecs} {
    set c "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    foreach k $seeds {
        append c "setseed $k\nmc_source\n$tran\nwrdata s$k.txt [join $vecs]\n"
        if {$k == [lindex $seeds end]} { append c "wrdata waves.txt [join $vecs]\n" }
        append c "destroy all\n"
    }
    return $c
}

# Sample K's waveforms of a Monte Carlo run folder.
proc indepx::mc_waves {dir k} {
    set f [file join $dir s$k.txt]
    if {![file exists $f]} { error "no waveforms of sample $k in $dir (see ngspice.log)" }
    indep::read_wrdata $f
}

# W with a new waveform NAME = S * (A - B).
proc indepx::diff {w name a b {s 1.0}} {
    dict set w $name [lmap x [indep::col $w $a] y [indep::col $w $b] {expr {$s * ($x - $y)}}]
}

# Mean and sample standard deviation (N - 1) of a list.
proc indepx::mean {xs} { expr {[tcl::mathop::+ 0.0 {*}$xs] / [llength $xs]} }
proc indepx::sigma {xs} {
    set m [mean $xs]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    expr {sqrt($s / ([llength $xs] - 1))}
}

# The grader's per-sample numbers as its Monte Carlo runs logged them
# (every ngspice.log under DIR): sample -> name -> value.
proc indepx::grader_mc_log {dir} {
    set out {}
    foreach f [glob -nocomplain -directory $dir -- */ngspice.log */*/ngspice.log */*/*/ngspice.log] {
        foreach line [split [indep::slurp $f] \n] {
            if {[regexp {^MICE_\S+ mc (\d+) (\S+) (\S+)\s*$} $line -> k n v]} { dict set out $k $n $v }
        }
    }
    return $out
}

# |A / B - 1|, or |A - B| / FLOOR when |B| is below FLOOR (a figure near
# zero is held to an absolute tolerance instead).
proc indepx::dev {a b {floor 0.0}} {
    if {abs($b) < $floor} { return [expr {abs($a - $b) / $floor}] }
    expr {abs(double($a) / $b - 1.0)}
}

# Run Icarus on FILES (top module TOP) in DIR with -Ttyp; returns vvp's output.
proc indepx::icarus {dir top files} {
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

# verilog.tcl -- the behavioural Verilog view of a lab cell, driven by the
# lab's one stimulus description in Icarus and compared with the circuit.
#
#   CELL.v (submission or reference) --check--> copy in OUT/model/
#   stimulus (stimuli.tcl) + lab's model section --> OUT/model/tb.v
#   iverilog, vvp (reduced environment, time and size limits) --> events.log
#   events --> the lab's extract.meas lines interpreted over digital events
#          --> measures M (same names as the circuit's) --> the lab's own
#              offline procedures --> rows of view "model"
#
# Conventions
#   * The model is one Verilog module named after the lab's cell, with the
#     lab's ports by name.  Supplies (VDD, VSS) may be declared (inout) or
#     omitted; when declared the bench ties them to supply1/supply0.  No
#     other port is allowed, every non-supply port of the contract is
#     required, all ports are scalar.
#   * Time: `timescale 1ps/1fs.  Delays are the module's own (parameters
#     with min:typ:max = ff:tt:ss, or specify blocks); the bench compiles
#     with -Ttyp (tt, 27 C), the corner the comparison is made at.
#   * Input events: a stimulus port changes at its source's 50 % point
#     (step time TS + edge/2).  The bench driver (bench_drv) is not in the
#     model: every compared figure is port to port (TRIG on the input port,
#     TARG on an output port), so the driver's delay is in neither the
#     circuit's figure nor the model's.
#   * Levels: a logic value stands for 0 V or VDD (x/z: unknown).  A lab's
#     analog bench nets (|BL - BLB|, SN - SNB, ...) are derived signals:
#     Tcl expressions over those voltages, defined in the lab's model
#     section, re-evaluated at every event.
#
# The lab's model section (end of constraints.tcl) is a namespace variable
#   variable model {
#       rows      {ROW ...}        timing rows compared with the circuit
#       tolerance PERCENT          |model / circuit - 1| allowed (default 15)
#       annotate  {PARAM ROW ...}  model parameters back-annotated from rows
#       bench     VERILOG          bench elements (template: @{..}, *@foreach)
#       nets      {NET ...}        bench nets the bench text drives, logged
#       keep      {NET ...}        nets given a weak keeper (start at 1)
#       signals   {NAME EXPR ...}  derived signals, EXPR over $PORT volts
#       ref       {NAME V ...}     functional threshold (default VDD/2)
#       marks     N                marks per comparison row (default 1)
#   }
#
# API (see the end of the file for the hooks the grader needs)
#   mice::verilog::compare LAB SUBDIR OUT RESULTS  -> rows (view "model")
#   mice::verilog::check_submission LAB SUBDIR     -> MICE REJECT on a hostile CELL.v
#   mice::verilog::annotate_cmd ARGV               -> `mice annotate LAB SUB ...`

namespace eval mice::verilog {
    # System functions a model may call: pure arithmetic and time.
    variable allowed_sys {$realtime $time $stime $rtoi $itor $realtobits $bitstoreal
        $signed $unsigned $clog2 $ln $log10 $exp $sqrt $pow $floor $ceil}
    variable allowed_directives {timescale celldefine endcelldefine default_nettype resetall}
    # Keywords that have no place in a cell model.
    variable refused_words {primitive config library include program interface
        package class bind import export force release defparam
        macromodule extern checker}
    variable max_bytes 200000
    # Watchdogs against a hung tool (a model looping at zero delay), far
    # beyond any model's need; what a model may do is bounded by bytes: its
    # source (max_bytes), its log (max_log_bytes) and its memory.
    variable compile_s 600
    variable run_s 600
    variable max_log_bytes 50000000
    variable max_mem_bytes 2000000000
    variable missing 1e99
    # The model settles for this long (ps) with the stimulus's t = 0 values
    # before the stimulus's time 0: the digital counterpart of the circuit's
    # operating point.  Logged times are read back relative to it.
    variable settle_ps 100000
}

# ---- the lab's model section -------------------------------------------

proc mice::verilog::spec {lab} {
    set var [dict get $lab ns]::model
    if {![info exists $var]} { error "lab [dict get $lab number] has no model section in constraints.tcl" }
    set s [dict merge {rows {} tolerance 15 annotate {} bench "" nets {} keep {} signals {} ref {} marks 1} [set $var]]
    foreach r [dict get $s rows] {
        if {[row_def $lab $r] eq ""} { error "lab [dict get $lab number] model section: no row '$r'" }
    }
    return $s
}

proc mice::verilog::has_model {lab} { info exists [dict get $lab ns]::model }

proc mice::verilog::row_def {lab id} {
    foreach r [dict get $lab rows] { if {[dict get $r id] eq $id} { return $r } }
    return ""
}

proc mice::verilog::supplies {} { return {VDD VSS} }

proc mice::verilog::model_path {subdir cell} { file join $subdir $cell.v }

# ---- reading a model without trust ---------------------------------------

proc mice::verilog::refuse {file what} {
    return -code error -errorcode [list MICE REJECT $file ""] "[file tail $file]: $what"
}

# Verilog text without comments (strings kept: they are checked too).
proc mice::verilog::strip_comments {text} {
    set out ""
    set n [string length $text]
    set i 0
    while {$i < $n} {
        set c [string index $text $i]
        set c2 [string range $text $i [expr {$i + 1}]]
        if {$c2 eq "//"} {
            set j [string first \n $text $i]
            if {$j < 0} break
            set i $j
            continue
        }
        if {$c2 eq "/*"} {
            set j [string first */ $text [expr {$i + 2}]]
            if {$j < 0} { return -code error "unterminated /* comment" }
            # keep line numbers
            append out [regsub -all {[^\n]} [string range $text $i [expr {$j + 1}]] " "]
            set i [expr {$j + 2}]
            continue
        }
        if {$c eq "\""} {
            set j $i
            while 1 {
                set j [string first \" $text [expr {$j + 1}]]
                if {$j < 0} { return -code error "unterminated string" }
                if {[string index $text [expr {$j - 1}]] ne "\\"} break
            }
            append out [string range $text $i $j]
            set i [expr {$j + 1}]
            continue
        }
        append out $c
        incr i
    }
    return $out
}

proc mice::verilog::line_of {text idx} {
    expr {[regexp -all \n [string range $text 0 $idx]] + 1}
}

# Check a model's text.  Returns its port list; raises MICE REJECT naming
# the file, line and cause.
proc mice::verilog::check_source {file text cell contract} {
    variable allowed_sys
    variable allowed_directives
    variable refused_words
    if {[regexp -indices {[^\x09\x0a\x0d\x20-\x7e]} $text at]} {
        refuse $file "line [line_of $text [lindex $at 0]]: a character outside printable ASCII"
    }
    if {[catch {strip_comments $text} t]} { refuse $file $t }
    # Compiler directives: only the harmless ones (no `include, no macros).
    foreach {all d} [regexp -all -inline -indices {`([A-Za-z_][A-Za-z0-9_]*)?} $t] {
        set w [string range $t {*}$d]
        if {$w ni $allowed_directives} {
            refuse $file "line [line_of $t [lindex $all 0]]: compiler directive `$w is not allowed in a model (only `[join $allowed_directives {, `}])"
        }
    }
    # System tasks and functions: arithmetic and time only (no file, shell,
    # dump, memory-load, plusargs or simulation-control tasks).
    foreach all [regexp -all -inline -indices {\$[A-Za-z0-9_$]*} $t] {
        set w [string range $t {*}$all]
        if {$w ni $allowed_sys} {
            refuse $file "line [line_of $t [lindex $all 0]]: system task or function $w is not allowed in a model"
        }
    }
    if {[regexp -indices {\\[^\s]} $t at]} {
        refuse $file "line [line_of $t [lindex $at 0]]: escaped identifiers are not allowed"
    }
    foreach w $refused_words {
        if {[regexp -indices "\\m$w\\M" $t at]} {
            refuse $file "line [line_of $t [lindex $at 0]]: '$w' is not allowed in a model"
        }
    }
    # Hierarchical references (a.b) would reach into the bench.
    if {[regexp -indices {\m[A-Za-z_][A-Za-z0-9_$]*\s*\.\s*[A-Za-z_]} $t at]} {
        refuse $file "line [line_of $t [lindex $at 0]]: hierarchical references are not allowed"
    }
    set mods [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)} $t]
    if {[llength $mods] != 2} {
        refuse $file "a model is exactly one module (found [expr {[llength $mods] / 2}])"
    }
    set name [lindex $mods 1]
    if {$name ne $cell} { refuse $file "the module is named '$name', the lab's cell is '$cell'" }
    if {[regexp -all {\mendmodule\M} $t] != 1} { refuse $file "one module, one endmodule" }
    set ports [header_ports $file $t $cell]
    foreach p $ports {
        if {$p ni $contract} { refuse $file "port $p is not in the lab's port contract ([join $contract { }])" }
    }
    foreach p $contract {
        if {$p ni [supplies] && $p ni $ports} { refuse $file "port $p of the lab's contract is missing" }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} { refuse $file "a port is declared twice" }
    return $ports
}

# Port names from the module header, ANSI or not.
proc mice::verilog::header_ports {file t cell} {
    if {![regexp "\\mmodule\\s+$cell\\s*(#\\s*\\((?:\[^()\]|\\(\[^()\]*\\))*\\)\\s*)?(\\(\[^;\]*\\))?\\s*;" $t -> params plist]} {
        refuse $file "cannot read the header of module $cell"
    }
    set plist [string trim $plist "()"]
    if {[regexp {\[} $plist]} { refuse $file "vector ports are not allowed: the contract's ports are scalar" }
    set out {}
    foreach item [split $plist ,] {
        set words [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} $item]
        set words [lsearch -all -inline -not -regexp $words {^(input|output|inout|wire|reg|logic|tri|supply0|supply1|signed|unsigned|wand|wor|var)$}]
        if {[llength $words] != 1} { refuse $file "cannot read port '[string trim $item]'" }
        lappend out [lindex $words 0]
    }
    return $out
}

# Look for the model of a submission and check it.  Returns {path ports}
# or "" when there is none; raises MICE REJECT on a model that must not
# be compiled.  The lead may call this from grade.tcl's read_submission to
# reject such a submission outright.
proc mice::verilog::check_submission {lab subdir} {
    variable max_bytes
    set cell [mice::lab::get $lab cell]
    set f [model_path $subdir $cell]
    if {[catch {file lstat $f st}]} { return "" }
    if {[file type $f] ne "file"} { refuse $f "not a regular file (links are not accepted)" }
    if {[file size $f] > $max_bytes} { refuse $f "larger than $max_bytes bytes" }
    if {![file readable $f]} { refuse $f "not readable" }
    set ports [check_source $f [mice::util::slurp $f] $cell [mice::lab::get $lab ports]]
    return [list $f $ports]
}

# ---- the testbench ---------------------------------------------------------

proc mice::verilog::vtime {t} { mice::stim::tfmt $t }

# Every logic signal the bench logs: the contract's ports (but supplies)
# and the lab's bench nets.
proc mice::verilog::logged {lab spec} {
    set out {}
    foreach p [mice::lab::get $lab ports] { if {$p ni [supplies]} { lappend out $p } }
    return [concat $out [dict get $spec nets]]
}

proc mice::verilog::testbench {lab spec mports token {vdd ""}} {
    if {$vdd eq ""} { set vdd $mice::tech::vdd_nominal }
    set stim [dict get $lab stimulus]
    set cell [mice::lab::get $lab cell]
    set contract [mice::lab::get $lab ports]
    set sports [dict get $stim ports]
    set edge [dict get $stim edge]
    set tb "// MiCE lab [dict get $lab number] model bench (generated from stimuli.tcl and the lab's model section; do not edit)\n"
    append tb "`timescale 1ps/1fs\nmodule mice_tb_$token;\n"
    variable settle_ps
    append tb "  // mice_at(t): wait until the stimulus's time t (s); the stimulus's time 0\n"
    append tb "  // is $settle_ps ps into the run, so the model starts settled.\n"
    append tb "  task automatic mice_at(input real t);\n    begin if (t * 1.0e12 + $settle_ps > \$realtime) #(t * 1.0e12 + $settle_ps - \$realtime); end\n  endtask\n"
    foreach p $contract {
        if {$p eq "VDD"} { append tb "  supply1 VDD;\n" } elseif {$p eq "VSS"} { append tb "  supply0 VSS;\n" } else { append tb "  wire $p;\n" }
    }
    # Stimulus: one driver per port, events at the sources' 50 % points.
    set waves [mice::stim::waves $stim]
    set events {}
    dict for {p w} $waves {
        append tb "  reg mice_s_$p = 1'b[lindex $w 0 1];\n  assign $p = mice_s_$p;\n"
        foreach ch [lrange $w 1 end] {
            lassign $ch t v
            lappend events [list [expr {$t + $edge / 2.0}] $p $v]
        }
    }
    append tb "  initial begin\n"
    foreach e [lsort -real -index 0 $events] {
        lassign $e t p v
        append tb "    mice_at([vtime $t]); mice_s_$p = 1'b$v;\n"
    }
    append tb "  end\n"
    # Keepers: a weak driver that holds a net's last strong value.
    foreach n [dict get $spec keep] {
        append tb "  reg mice_k_$n = 1'b1;\n  assign (weak0, weak1) $n = mice_k_$n;\n"
        append tb "  always @($n) if ($n === 1'b0 || $n === 1'b1) mice_k_$n <= $n;\n"
    }
    # The lab's bench elements.
    if {[string trim [dict get $spec bench]] ne ""} {
        set vars [mice::stim::globals $stim $vdd]
        append tb "  // ---- bench elements (the lab's model section) ----\n"
        append tb [mice::stim::expand [dict get $spec bench] $stim $vars] \n
    }
    # The model.
    set conns [lmap p $mports {format ".%s(%s)" $p $p}]
    append tb "  $cell mice_dut ([join $conns {, }]);\n"
    # The log: every change of every logged signal, plus a snapshot at 1 fs.
    set sigs [logged $lab $spec]
    foreach s $sigs {
        append tb "  always @($s) \$display(\"MICE_$token %0.3f $s %b\", \$realtime, $s);\n"
    }
    append tb "  initial begin\n    #0.001;\n"
    foreach s $sigs { append tb "    \$display(\"MICE_$token %0.3f $s %b\", \$realtime, $s);\n" }
    append tb "  end\n"
    append tb "  initial begin\n    mice_at([vtime [mice::stim::tstop $stim]]);\n    \$display(\"MICE_$token end\");\n    \$finish;\n  end\n"
    append tb "endmodule\n"
    return $tb
}

# ---- running Icarus ------------------------------------------------------

# Compile and run the model in DIR.  Returns {status ok|error|timeout
# message TEXT events {SIG {{t v} ...}}}; v is 0, 1 or x (z reads as x).
proc mice::verilog::simulate {lab spec vfile mports dir} {
    variable compile_s
    variable run_s
    variable max_log_bytes
    variable max_mem_bytes
    variable settle_ps
    set cell [mice::lab::get $lab cell]
    file mkdir $dir
    file copy -force $vfile [file join $dir $cell.v]
    set token [mice::util::random_token]
    mice::util::spit [file join $dir tb.v] [testbench $lab $spec $mports $token]
    set r [mice::util::run $dir $compile_s [list prlimit --as=$max_mem_bytes --fsize=$max_log_bytes --core=0 \
        -- iverilog -g2005 -gspecify -Ttyp -o sim.vvp tb.v $cell.v] \
        [file join $dir iverilog.log]]
    if {[dict get $r status] ne "ok"} {
        set msg [string trim [join [lrange [split [dict get $r output] \n] 0 4] "; "]]
        return [dict create status [dict get $r status] message "iverilog: $msg" events {}]
    }
    set r [mice::util::run $dir [expr {$run_s}] [list prlimit --as=$max_mem_bytes --fsize=$max_log_bytes --core=0 \
        -- sh -c {exec vvp -n sim.vvp > events.log}] [file join $dir vvp.log]]
    set log [file join $dir events.log]
    if {![file exists $log]} {
        return [dict create status error message "vvp wrote no log: [string range [dict get $r output] 0 200]" events {}]
    }
    set events {}
    set ended 0
    set f [open $log r]
    while {[gets $f line] >= 0} {
        if {![string match "MICE_$token *" $line]} continue
        set w [lrange [split [string trim $line]] 1 end]
        if {[lindex $w 0] eq "end"} { set ended 1; continue }
        lassign $w t sig v
        if {![string is double -strict $t]} continue
        set v [expr {$v in {0 1} ? $v : "x"}]
        # Before the stimulus's time 0 the model settles: its last value
        # there is the value at 0.
        dict lappend events $sig [list [expr {max(0.0, ($t - $settle_ps) * 1e-12)}] $v]
    }
    close $f
    if {[dict get $r status] eq "timeout"} {
        return [dict create status timeout message "the model's simulation hung: no end of the stimulus after the $run_s s watchdog (a loop at zero delay?)" events $events]
    }
    if {!$ended} {
        return [dict create status error message "the model's simulation ended before the stimulus did (vvp: [string range [string trim [dict get $r output]] 0 200])" events $events]
    }
    return [dict create status ok message "" events $events]
}

# ---- waveforms ------------------------------------------------------------

# Piecewise-constant voltage waveforms {{t v} ...} (v: volts or x) of every
# logged signal and every derived signal; only changes are kept.
proc mice::verilog::waveforms {spec events vdd} {
    set times {}
    dict for {s ev} $events { foreach e $ev { dict lappend times [lindex $e 0] [list $s [lindex $e 1]] } }
    set cur {}
    dict for {s ev} $events { dict set cur $s x }
    set out {}
    foreach t [lsort -real [dict keys $times]] {
        foreach ch [dict get $times $t] {
            lassign $ch s v
            dict set cur $s [expr {$v eq "x" ? "x" : $v * $vdd}]
        }
        set vals $cur
        dict for {n e} [dict get $spec signals] { dict set vals $n [derive $e $cur] }
        dict for {s v} $vals {
            if {![dict exists $out $s] || [lindex [dict get $out $s] end 1] ne $v} {
                dict lappend out $s [list $t $v]
            }
        }
    }
    return $out
}

proc mice::verilog::derive {e vals} {
    if {[catch {dict with vals {}; expr $e} v] || ![string is double -strict $v]} { return x }
    return $v
}

proc mice::verilog::value_at {w t} {
    set v x
    foreach e $w {
        if {[lindex $e 0] > $t + 1e-16} break
        set v [lindex $e 1]
    }
    return $v
}

# Crossings of level A by waveform W of kind rise|fall|cross at or after TD
# (and within FROM..TO): a list of times.
proc mice::verilog::crossings {w a kind td {from ""} {to ""}} {
    set out {}
    set prev x
    foreach e $w {
        lassign $e t v
        if {$prev ne "x" && $v ne "x"} {
            set r [expr {$prev < $a && $v >= $a}]
            set f [expr {$prev > $a && $v <= $a}]
            set hit [expr {$kind eq "rise" ? $r : ($kind eq "fall" ? $f : ($r || $f))}]
            set in [expr {$t >= $td - 1e-16 && ($from eq "" || $t >= $from - 1e-16) && ($to eq "" || $t <= $to + 1e-16)}]
            if {$hit && $in} { lappend out $t }
        }
        set prev $v
    }
    return $out
}

# ---- the lab's .meas lines over the waveforms ----------------------------

# Parse "meas tran NAME ..." into a dict {name kind signals ...}.
# kind: delay (TRIG/TARG), when, find.
proc mice::verilog::parse_meas {line} {
    set w [regsub -all {\s*=\s*} [string trim $line] =]
    set w [regsub -all {\s+} $w " "]
    set toks [split $w " "]
    set name [lindex $toks 2]
    set rest [lrange $toks 3 end]
    set key [string toupper [lindex $rest 0]]
    set m [dict create name $name]
    switch -- $key {
        TRIG {
            set i [lsearch -nocase $rest TARG]
            if {$i < 0} { error "TRIG without TARG: $line" }
            dict set m kind delay
            dict set m trig [edge_spec [lrange $rest 1 [expr {$i - 1}]] $line]
            dict set m targ [edge_spec [lrange $rest [expr {$i + 1}] end] $line]
        }
        WHEN {
            dict set m kind when
            if {![regexp -nocase {^v\(([^)]+)\)=(.+)$} [lindex $rest 1] -> sig val]} { error "cannot read WHEN in: $line" }
            dict set m when [edge_spec [list v($sig) VAL=$val {*}[lrange $rest 2 end]] $line]
        }
        FIND {
            dict set m kind find
            if {![regexp -nocase {^v\(([^)]+)\)$} [lindex $rest 1] -> sig]} { error "cannot read FIND in: $line" }
            set at ""
            foreach tok [lrange $rest 2 end] { regexp -nocase {^AT=(.+)$} $tok -> at }
            if {$at eq ""} { error "FIND without AT: $line" }
            dict set m sig $sig
            dict set m at [mice::util::spice_number $at]
        }
        default { error "measure form not interpreted: $line" }
    }
    return $m
}

proc mice::verilog::edge_spec {toks line} {
    if {![regexp -nocase {^v\(([^)]+)\)$} [lindex $toks 0] -> sig]} { error "cannot read a signal in: $line" }
    set e [dict create sig $sig val "" td 0 from "" to "" kind "" n 1]
    foreach tok [lrange $toks 1 end] {
        if {![regexp {^([A-Za-z]+)=(.+)$} $tok -> k v]} { error "cannot read '$tok' in: $line" }
        set k [string toupper $k]
        switch -- $k {
            VAL  { dict set e val [mice::util::spice_number $v] }
            TD   { dict set e td [mice::util::spice_number $v] }
            FROM { dict set e from [mice::util::spice_number $v] }
            TO   { dict set e to [mice::util::spice_number $v] }
            CROSS - RISE - FALL {
                dict set e kind [string tolower $k]
                dict set e n [expr {[string toupper $v] eq "LAST" ? "last" : $v}]
            }
            default { error "'$k' not interpreted in: $line" }
        }
    }
    if {[dict get $e kind] eq ""} { error "no CROSS/RISE/FALL in: $line" }
    return $e
}

# The time of an edge spec's event over waveforms W, or "".
proc mice::verilog::edge_time {e W} {
    set w [dict get $W [dict get $e sig]]
    set c [crossings $w [dict get $e val] [dict get $e kind] [dict get $e td] [dict get $e from] [dict get $e to]]
    if {[dict get $e n] eq "last"} { return [lindex $c end] }
    return [lindex $c [expr {[dict get $e n] - 1}]]
}

# Signals a parsed measure reads.
proc mice::verilog::meas_signals {m} {
    switch -- [dict get $m kind] {
        delay { list [dict get $m trig sig] [dict get $m targ sig] }
        when  { list [dict get $m when sig] }
        find  { list [dict get $m sig] }
    }
}

# The lab's extraction at one supply, parsed; each with its window start
# (TD of the event measured) for the functional check.
proc mice::verilog::lab_measures {lab vdd} {
    set stim [dict get $lab stimulus]
    set text [mice::stim::expand [dict get $lab extract] $stim [mice::stim::globals $stim $vdd]]
    lmap m [mice::sim::meas_lines $text] {
        # A measure over a supply current (AVG/INTEG of i(...): lab 8's power
        # and energy) has no digital counterpart: listed as not modelled.
        if {[regexp -nocase {^meas\s+tran\s+\S+\s+(AVG|INTEG)\s+i\(} [dict get $m line]]} {
            dict create name [dict get $m name] kind current
        } else {
            parse_meas [dict get $m line]
        }
    }
}

# Measures of the model: dict name -> value (SI) or "missing", for every
# measure whose signals the model's bench knows (the others are listed in
# "unmodelled").  Also each time measure's absolute event time, for the
# functional window check.
proc mice::verilog::model_measures {lab spec W vdd} {
    set known [dict keys $W]
    set M {}; set abs {}; set unmodelled {}
    set period [dict get $lab stimulus period]
    foreach m [lab_measures $lab $vdd] {
        set n [dict get $m name]
        if {[dict get $m kind] eq "current"} { lappend unmodelled $n; continue }
        set ok 1
        foreach s [meas_signals $m] {
            set s2 [lsearch -inline -nocase -exact $known $s]
            if {$s2 eq ""} { set ok 0; break }
        }
        if {!$ok} { lappend unmodelled $n; continue }
        # Signal names as the log spells them.
        set m [fix_names $m $known]
        switch -- [dict get $m kind] {
            find {
                set v [value_at [dict get $W [dict get $m sig]] [dict get $m at]]
                dict set M $n [expr {$v eq "x" ? "missing" : $v}]
                dict set abs $n [list find [dict get $m sig] [dict get $m at]]
            }
            when {
                set t [edge_time [dict get $m when] $W]
                dict set M $n [expr {$t eq "" ? "missing" : $t}]
                dict set abs $n [list time $t {*}[window [dict get $m when] $period]]
            }
            delay {
                set t1 [edge_time [dict get $m trig] $W]
                set t2 [edge_time [dict get $m targ] $W]
                dict set M $n [expr {$t1 eq "" || $t2 eq "" ? "missing" : $t2 - $t1}]
                dict set abs $n [list time $t2 {*}[window [dict get $m targ] $period]]
            }
        }
    }
    return [list $M $abs $unmodelled]
}

# The window an event must fall in: FROM..TO where given, else one period
# from TD (the step the measure belongs to).
proc mice::verilog::window {e period} {
    set a [expr {[dict get $e from] ne "" ? [dict get $e from] : [dict get $e td]}]
    set b [expr {[dict get $e to] ne "" ? [dict get $e to] : $a + $period}]
    list $a $b
}

proc mice::verilog::fix_names {m known} {
    foreach path {sig trig.sig targ.sig when.sig} {
        set keys [split $path .]
        if {[dict exists $m {*}$keys]} {
            dict set m {*}$keys [lsearch -inline -nocase -exact $known [dict get $m {*}$keys]]
        }
    }
    return $m
}

# ---- comparison rows --------------------------------------------------------

# The view whose figures the model is held to: the extracted layout where
# the lab has one, else the schematic.
proc mice::verilog::circuit_view {lab} {
    expr {[mice::lab::get $lab layout 0] ? "extracted" : "schematic"}
}

proc mice::verilog::annotated_point {} { mice::tech::point tt 27 }

# Compare the submission's model with the circuit.  RESULTS is grade.tcl's
# simulation results (dict VIEW/POINTKEY -> {status measures ...}).  Rows
# have grade.tcl's row shape with view "model", at tt 27 C nominal VDD:
#   model_function  functional mismatches at the sampled points (max 0)
#   model_ROW       |model / circuit - 1| in % for each timing row (max tol)
# Never throws for a submission's fault: a missing, refused or failing
# model fails every row with a note that says why.
proc mice::verilog::compare {lab subdir out results} {
    set spec [spec $lab]
    set p [annotated_point]
    set vdd [dict get $p vdd]
    set key [mice::tech::point_key $p]
    set cview [circuit_view $lab]
    set ns [dict get $lab ns]
    set cell [mice::lab::get $lab cell]
    set tol [dict get $spec tolerance]
    set marks [dict get $spec marks]
    set dir [file join $out model]
    file delete -force $dir
    file mkdir $dir

    set base [dict create view model process tt temp_c 27 vdd $vdd measured "" unit % bound max \
        pass 0 marks 0 marks_max $marks brief_limit "" brief_note "" note ""]
    set rows [list [dict merge $base [dict create id model_function unit - limit 0 \
        quantity "behavioural model ($cell.v, Icarus) against the $cview circuit: outputs that differ at the sampled points (every .meas sample and event window)"]]]
    foreach r [dict get $spec rows] {
        set rd [row_def $lab $r]
        lappend rows [dict merge $base [dict create id model_$r limit $tol \
            quantity "model against the $cview circuit at tt 27 C: [dict get $rd quantity] (|model / circuit - 1|)"]]
    }

    # The model: present, acceptable, compiled, run.
    set fail ""
    if {[catch {check_submission $lab $subdir} chk opts]} {
        if {[lrange [dict get $opts -errorcode] 0 1] ne {MICE REJECT}} { return -options $opts $chk }
        set fail "model refused: $chk"
    } elseif {$chk eq ""} {
        set fail "no behavioural model: the submission has no $cell.v"
    } else {
        lassign $chk vfile mports
        set sim [simulate $lab $spec $vfile $mports [file join $dir run]]
        if {[dict get $sim status] ne "ok"} { set fail "model not simulated: [dict get $sim message]" }
    }
    # The circuit at the annotated point.
    set cres ""
    if {![dict exists $results $cview/$key]} {
        set cfail "no $cview circuit result at $key"
    } elseif {[dict get $results $cview/$key status] ne "ok"} {
        set cfail "the $cview circuit did not simulate at $key ([dict get $results $cview/$key status])"
    } else {
        set cfail ""
        set cres [dict get $results $cview/$key measures]
    }
    if {$fail ne "" || $cfail ne ""} {
        set why [join [lsearch -all -inline -not -exact [list $fail $cfail] ""] "; "]
        return [lmap r $rows { dict set r note $why }]
    }

    set W [waveforms $spec [dict get $sim events] $vdd]
    # The supplies are ideal in the model: constant waveforms.
    foreach {s v} [list VDD $vdd VSS 0.0] {
        if {$s in [mice::lab::get $lab ports]} { dict set W $s [list [list 0.0 $v]] }
    }
    lassign [model_measures $lab $spec $W $vdd] M abs unmodelled
    mice::util::spit [file join $dir measures.txt] [join [lmap {k v} $M {format "%s %s" $k $v}] \n]\n

    # Functional equality at every sample.
    set bad {}
    set nsamp 0
    dict for {n how} $abs {
        incr nsamp
        set cv [expr {[dict exists $cres $n] ? [dict get $cres $n] : "missing"}]
        set mv [dict get $M $n]
        if {[lindex $how 0] eq "find"} {
            set sig [lindex $how 1]
            set ref [expr {[dict exists $spec ref $sig] ? [dict get $spec ref $sig] : $vdd / 2.0}]
            set cl [expr {$cv eq "missing" ? "missing" : ($cv > $ref ? "high" : "low")}]
            set ml [expr {$mv eq "missing" ? "unknown" : ($mv > $ref ? "high" : "low")}]
            if {$cl ne $ml} { lappend bad "$n: $sig at [vtime [lindex $how 2]] s is $ml in the model, $cl in the circuit" }
        } else {
            lassign $how kind t wa wb
            set in [expr {$t ne "" && $t >= $wa - 1e-16 && $t <= $wb + 1e-16}]
            set cok [expr {$cv ne "missing"}]
            if {$in != $cok} {
                lappend bad [expr {$cok ? "$n: the model's event [expr {$t eq {} ? {never happens} : {falls outside its step}}], the circuit's does not" \
                                        : "$n: the circuit's event is missing, the model's happens"}]
            }
        }
    }
    set out {}
    foreach r $rows {
        if {[dict get $r id] eq "model_function"} {
            dict set r measured [llength $bad]
            set ok [expr {[llength $bad] == 0}]
            set note "$nsamp samples compared"
            if {[llength $unmodelled]} {
                # a long list (lab 8's staircase and supply currents) is counted, its first names kept
                set un [expr {[llength $unmodelled] > 8 ? "[llength $unmodelled] measures: [join [lrange $unmodelled 0 5] {, }], ..." : [join $unmodelled {, }]}]
                append note "; not modelled (bench nets the model's bench lacks, or supply currents): $un"
            }
            if {!$ok} { append note "; [join [lrange $bad 0 4] {; }][expr {[llength $bad] > 5 ? "; ..." : ""}]" }
        } else {
            set rid [string range [dict get $r id] 6 end]
            set rd [row_def $lab $rid]
            set proc ${ns}::[dict get $rd measure]
            set scale [mice::util::unit_scale [dict get $rd unit]]
            set ok 0
            if {[catch {$proc $cres} cval]} {
                set note "circuit figure not formed: $cval"
            } elseif {[catch {$proc $M} mval]} {
                set note "model figure not formed: $mval"
            } elseif {$cval == 0} {
                set note "circuit figure is zero"
            } else {
                set dev [expr {100.0 * ($mval / $cval - 1.0)}]
                dict set r measured [expr {abs($dev)}]
                dict set r model_value [expr {$mval / $scale}]
                dict set r circuit_value [expr {$cval / $scale}]
                set ok [mice::util::meets [expr {abs($dev)}] max $tol]
                set note [format "model %s %s, %s circuit %s %s (%+.1f %%)" [mice::util::fmt [expr {$mval / $scale}]] \
                    [dict get $rd unit] $cview [mice::util::fmt [expr {$cval / $scale}]] [dict get $rd unit] $dev]
            }
        }
        dict set r pass $ok
        dict set r marks [expr {$ok ? $marks : 0}]
        dict set r note $note
        lappend out $r
    }
    return $out
}

# ---- back-annotation ------------------------------------------------------

# Measured delays for the model's parameters from simulation RESULTS of
# VIEW: dict PARAM -> {min typ max} in the row's unit (ff : tt 27 C : ss),
# min the fastest ff point at nominal VDD, max the slowest ss point, typ tt
# 27 C; plus the points used.  Raises an error when tt 27 C is missing.
proc mice::verilog::annotation {lab results view} {
    set spec [spec $lab]
    set ns [dict get $lab ns]
    set vnom $mice::tech::vdd_nominal
    set out {}
    set used {}
    dict for {param rid} [dict get $spec annotate] {
        set rd [row_def $lab $rid]
        set scale [mice::util::unit_scale [dict get $rd unit]]
        set by {}
        dict for {k r} $results {
            if {![string match $view/* $k] || [dict get $r status] ne "ok"} continue
            set pk [string range $k [string length $view/] end]
            if {![regexp {^(tt|ss|ff)_(m?\d+)C_(.*)V$} $pk -> proc t v]} continue
            if {[string map {p .} $v] != $vnom} continue
            if {[catch {${ns}::[dict get $rd measure] [dict get $r measures]} val]} continue
            dict lappend by $proc [list $pk [expr {$val / $scale}]]
        }
        set tkey [mice::tech::point_key [annotated_point]]
        set typ ""
        if {[dict exists $by tt]} { foreach e [dict get $by tt] { if {[lindex $e 0] eq $tkey} { set typ [lindex $e 1] } } }
        if {$typ eq ""} { error "annotate $param: no $view result of row $rid at $tkey" }
        # ff: its fastest point, ss: its slowest (typ where a corner was not run).
        set min $typ; set max $typ
        set pmin $tkey; set pmax $tkey
        if {[dict exists $by ff]} { lassign [lindex [lsort -real -index 1 [dict get $by ff]] 0] pmin min }
        if {[dict exists $by ss]} { lassign [lindex [lsort -real -index 1 [dict get $by ss]] end] pmax max }
        dict set out $param [list $min $typ $max]
        dict set used $param [list $pmin $tkey $pmax]
    }
    return [list $out $used]
}

# Write VALUES (PARAM -> {min typ max}) into the model text's
# "parameter real PARAM = ...;" lines and replace the annotation comment
# block (// MICE-ANNOTATION BEGIN ... END) with HEADER lines.  Returns
# {text missing-params}.
proc mice::verilog::annotate_text {text values header} {
    set missing {}
    dict for {p v} $values {
        lassign $v a b c
        set new [format "parameter real %s = (%.1f:%.1f:%.1f);" $p $a $b $c]
        if {![regsub "parameter\\s+real\\s+$p\\s*=\\s*\[^;\]*;" $text $new text]} { lappend missing $p }
    }
    set block "// MICE-ANNOTATION BEGIN\n[join [lmap l $header {string cat "// " $l}] \n]\n// MICE-ANNOTATION END"
    if {![regsub {// MICE-ANNOTATION BEGIN.*?// MICE-ANNOTATION END} $text [string map {\\ \\\\ & \\&} $block] text]} {
        set text "$block\n$text"
    }
    return [list $text $missing]
}

# Annotate the model of SUBDIR from RESULTS (a grade's simulation results)
# into OUT/model/annotated/CELL.v (never into the submission).  Returns
# {path values used}.
proc mice::verilog::annotate {lab subdir out results {runlabel ""}} {
    set cell [mice::lab::get $lab cell]
    set src [model_path $subdir $cell]
    set chk [check_submission $lab $subdir]
    if {$chk eq ""} { error "no $cell.v in $subdir to annotate" }
    set view [circuit_view $lab]
    if {![llength [lsearch -all -glob [dict keys $results] extracted/*]]} { set view schematic }
    lassign [annotation $lab $results $view] values used
    set header [list "Back-annotated by MiCE (lib/mice/verilog.tcl) [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC" \
        "from the $view view of [file tail [file normalize $subdir]], run folder [expr {$runlabel eq {} ? $out : $runlabel}]." \
        "Delays in ps as (ff:tt:ss); iverilog -Ttyp selects tt 27 C."]
    dict for {p v} $values {
        lappend header [format "  %-12s %s from %s" $p [join [lmap x $v {format %.1f $x}] :] [join [dict get $used $p] :]]
    }
    lassign [annotate_text [mice::util::slurp $src] $values $header] text missing
    if {[llength $missing]} { error "$cell.v declares no 'parameter real' for: [join $missing {, }]" }
    set dest [file join $out model annotated $cell.v]
    mice::util::spit $dest $text
    return [list $dest $values $used]
}

# `mice annotate LAB SUBMISSION [--out DIR] [--jobs N] [--write]`: grade the
# submission at the short corners (tt 27 C, and its ss/ff extremes), then
# write its annotated model to OUT/model/annotated/CELL.v.  --write copies
# it over the committed model, and only for the lab's own reference.
proc mice::verilog::annotate_cmd {argv} {
    set usage "usage: mice annotate LAB SUBMISSION_DIR \[--out DIR\] \[--jobs N\] \[--write\]"
    if {[llength $argv] < 2} { puts stderr $usage; return 1 }
    set argv [lassign $argv labn sub]
    set opts [dict create corners short jobs 4 out "" write 0]
    while {[llength $argv]} {
        set argv [lassign $argv k]
        switch -- $k {
            --out   { set argv [lassign $argv v]; dict set opts out [file normalize $v] }
            --jobs  { set argv [lassign $argv v]; dict set opts jobs $v }
            --write { dict set opts write 1 }
            default { puts stderr $usage; return 1 }
        }
    }
    set sub [file normalize $sub]
    if {[dict get $opts out] eq ""} { dict set opts out [file join [mice::grade::default_out $labn $sub] annotate] }
    set lab [mice::lab::load $labn]
    set ref [file normalize [file join [mice::lab::dir $labn] reference]]
    if {[dict get $opts write] && $sub ne $ref} {
        puts stderr "--write rewrites only the lab's reference model ($ref); a submission's annotated model stays in the run folder"
        return 1
    }
    set rep [mice::grade::run $labn $sub $opts]
    if {[dict get $rep verdict] ne "graded"} { puts stderr "not graded: [dict get $rep message]"; return 2 }
    set label "[file tail [dict get $opts out]] ([clock format [clock seconds] -format %Y-%m-%d -gmt 1], --corners short)"
    lassign [annotate $lab $sub [dict get $opts out] [dict get $rep runs] $label] dest values used
    dict for {p v} $values { puts [format "%-12s ff:tt:ss = %s ps  (%s)" $p [join [lmap x $v {format %.1f $x}] :] [join [dict get $used $p] :]] }
    puts "annotated model: $dest"
    if {[dict get $opts write]} {
        file copy -force $dest [model_path $ref [mice::lab::get $lab cell]]
        puts "written: [model_path $ref [mice::lab::get $lab cell]]"
    }
    return 0
}

# ---- hooks for the grader (the lead's files) ------------------------------
#
# grade.tcl, mice::grade::run, after step 4 (rows per view), before MC:
#     if {[mice::verilog::has_model $lab]} {
#         dict lappend rep rows {*}[mice::verilog::compare $lab $subdir $out $results]
#     }
#   (rows in evaluate's shape, view "model", tt 27 C; they count in marks.)
# grade.tcl, read_submission, after the schematic checks (to refuse a
# hostile model as a hostile schematic is refused):
#     if {[mice::verilog::has_model $lab]} { mice::verilog::check_submission $lab $subdir }
# grade.tcl, table_total: a lab with a model adds
#     (1 + [llength [dict get [mice::verilog::spec $lab] rows]]) * marks
# mice.tcl: add "verilog" to the parts after "grade".
# bin/mice:  annotate LAB SUBMISSION_DIR [--out DIR] [--jobs N] [--write]
#     exit [mice::verilog::annotate_cmd [lrange $argv 1 end]]

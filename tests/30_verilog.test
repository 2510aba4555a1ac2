# 30_verilog.test -- level 3: the behavioural Verilog view (issue 7).
#
# For every lab with a model section: the reference circuit is simulated at
# the annotated point (tt 27 C, 1.2 V) in the view the model is held to
# (the extracted layout where the lab has one, else the schematic); then
#   * the reference's committed model passes every comparison row;
#   * back-annotation from those results reproduces the circuit's figures;
#   * every case of tests/cases/gen_verilog_cases.tcl (the reference's
#     circuit with a bad model) fails exactly the rows its EXPECT names,
#     held by check_case;
#   * hostile models are refused before Icarus sees them, and a model that
#     never ends is stopped by the time limit;
#   * no submission folder is written to.
# The stimulus-to-testbench rendering and the .meas interpreter are also
# tested alone, without ngspice.
source [file join [file dirname [file normalize [info script]]] common.tcl]
if {[info commands ::mice::verilog::compare] eq ""} {
    # Until mice.tcl loads it with the other parts.
    source [file join $::root lib mice verilog.tcl]
}

# ---- alone: the interpreter and the bench ---------------------------------

test verilog-meas-parse "a TRIG/TARG line is read as the grader's ngspice would" -body {
    set m [mice::verilog::parse_meas {meas tran tr_1 TRIG v(A0) VAL=0.6 TD=5e-10 CROSS=1 TARG v(WL8) VAL=0.6 TD=5e-10 RISE=1}]
    list [dict get $m kind] [dict get $m trig sig] [dict get $m trig kind] [dict get $m targ sig] [dict get $m targ td]
} -result {delay A0 cross WL8 5e-10}

test verilog-crossings "crossings of a piecewise-constant waveform: kind, TD, LAST" -body {
    set w {{0 0.0} {1e-9 1.2} {2e-9 0.0} {3e-9 1.2}}
    list [mice::verilog::crossings $w 0.6 rise 0] [mice::verilog::crossings $w 0.6 fall 0] \
        [mice::verilog::crossings $w 0.6 cross 1.5e-9] \
        [mice::verilog::edge_time [dict create sig x val 0.6 td 0 from "" to 2.5e-9 kind cross n last] [dict create x $w]]
} -result {{1e-9 3e-9} 2e-9 {2e-9 3e-9} 2e-9}

test verilog-unknown-form "a measure form the interpreter does not know is an error, not a guess" -body {
    mice::verilog::parse_meas {meas tran p1 AVG v(BL) FROM=0 TO=1n}
} -returnCodes error -match glob -result {*not interpreted*}

foreach n [mice::lab::list_labs] {
    set lab [mice::lab::load $n]
    if {![mice::verilog::has_model $lab]} continue
    test verilog-bench-$n "lab $n: the Icarus bench drives exactly the stimulus's events, at the sources' 50 % points" -body {
        set stim [dict get $lab stimulus]
        set tb [mice::verilog::testbench $lab [mice::verilog::spec $lab] {} tok]
        set got [lsort [lmap {all t p v} [regexp -all -inline {mice_at\(([^)]+)\); mice_s_(\w+) = 1'b(\d);} $tb] {
            format "%s %.4e %s" $p $t $v}]]
        set want {}
        dict for {p w} [mice::stim::waves $stim] {
            foreach ch [lrange $w 1 end] {
                lappend want [format "%s %.4e %s" $p [expr {[lindex $ch 0] + [dict get $stim edge] / 2.0}] [lindex $ch 1]]
            }
        }
        expr {$got eq [lsort $want] && [llength $want] > 0}
    } -result 1
}

# ---- the references and the bad models ------------------------------------

set cases [scratch cases]
file delete -force $cases
exec [info nameofexecutable] [file join $::root tests cases gen_verilog_cases.tcl] $cases

# The circuit of SUB simulated at the annotated point in its compared view
# (grade.tcl's own steps: read, physical, simulate).
proc circuit_results {lab sub dir} {
    file delete -force $dir
    file mkdir $dir
    lassign [mice::grade::read_submission $lab $sub $dir] netpath parsed
    set views {}
    if {[mice::verilog::circuit_view $lab] eq "extracted"} {
        lassign [mice::grade::physical $lab $sub $netpath [file join $dir phys]] checks ext
        if {$ext eq ""} { error "the reference's layout gave no extracted view" }
        dict set views extracted $ext
    } else {
        dict set views schematic [dict create spice [mice::submission::sim_netlist $parsed] ports [dict get $parsed ports]]
    }
    set p [mice::verilog::annotated_point]
    mice::grade::simulate $lab $views [dict create [mice::tech::point_key $p] $p] $dir [nproc]
}

proc row_summary {rows} {
    lmap r $rows { format "%s %s %s" [dict get $r id] [expr {[dict get $r pass] ? "pass" : "FAIL"}] [dict get $r note] }
}

# Files of a folder but its model and EXPECT (the circuit).
proc circuit_digest {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] {
        set t [file tail $f]
        if {[string match *.v $t] || $t eq "EXPECT"} continue
        lappend out $t [expr {[file isdirectory $f] ? [tree_digest $f] : [mice::util::slurp $f]}]
    }
    return $out
}

foreach n [mice::lab::list_labs] {
    set lab [mice::lab::load $n]
    if {![mice::verilog::has_model $lab]} continue
    set ref [file join [mice::lab::dir $n] reference]
    set cell [mice::lab::get $lab cell]
    set results [circuit_results $lab $ref [scratch circuit lab$n]]
    set before [tree_digest $ref]

    set rows [mice::verilog::compare $lab $ref [scratch ref lab$n] $results]
    puts "lab $n reference model:\n  [join [row_summary $rows] "\n  "]"
    test verilog-ref-$n "lab $n: the reference's model passes every comparison row" -body {
        set bad [lmap r $rows { if {[dict get $r pass]} continue; format "%s: %s" [dict get $r id] [dict get $r note] }]
        list [llength $rows] $bad
    } -result [list [expr {1 + [llength [dict get [mice::verilog::spec $lab] rows]]}] {}]

    test verilog-ref-annotated-$n "lab $n: the committed model carries a back-annotation" -body {
        set t [mice::util::slurp [mice::verilog::model_path $ref $cell]]
        list [regexp {// MICE-ANNOTATION BEGIN\n// Back-annotated by MiCE} $t] [regexp {not annotated yet} $t]
    } -result {1 0}

    test verilog-annotate-$n "lab $n: annotating from the circuit's results reproduces its tt figures, into the run folder only" -body {
        lassign [mice::verilog::annotate $lab $ref [scratch annotate lab$n] $results test] dest values
        set spec [mice::verilog::spec $lab]
        set key [mice::tech::point_key [mice::verilog::annotated_point]]
        set view [mice::verilog::circuit_view $lab]
        set out {}
        dict for {param rid} [dict get $spec annotate] {
            set rd [mice::verilog::row_def $lab $rid]
            set c [expr {[[dict get $lab ns]::[dict get $rd measure] [dict get $results $view/$key measures]] / [mice::util::unit_scale [dict get $rd unit]]}]
            set typ [lindex [dict get $values $param] 1]
            set text [mice::util::slurp $dest]
            lappend out [expr {abs($typ - $c) < 0.05}] [regexp "parameter real $param = \\(\[0-9.\]+:[format %.1f $typ]:" $text]
        }
        list [string match [file normalize [scratch annotate lab$n]]/* [file normalize $dest]] [lsort -unique $out]
    } -result {1 1}

    foreach c [lsort [glob -nocomplain -directory [file join $cases lab$n] -types d *]] {
        set name [file tail $c]
        set cbefore [tree_digest $c]
        set crows [mice::verilog::compare $lab $c [scratch case lab$n $name] $results]
        puts "lab $n $name:\n  [join [row_summary $crows] "\n  "]"
        test verilog-case-$n-$name "lab $n case $name: the reference's circuit, a bad model; its EXPECT holds" -body {
            # The case's circuit is the reference's, so the reference's
            # circuit results are the case's.
            if {[circuit_digest $c] ne [circuit_digest $ref]} { error "the case's circuit differs from the reference's" }
            set rep [dict create verdict graded message "" rows $crows checks {} marks {earned 0 total 0}]
            check_case $c 0 $rep
        } -result {}
        test verilog-case-$n-$name-untouched "lab $n case $name: the folder is not written to" -body {
            expr {[tree_digest $c] eq $cbefore}
        } -result 1
    }
    test verilog-ref-untouched-$n "lab $n: the reference folder is not written to" -body {
        expr {[tree_digest $ref] eq $before}
    } -result 1
    set lab_results($n) $results
}

# ---- hostile and broken models (lab 3: a small, fast circuit) ----------------

set lab [mice::lab::load 3]
set ref [file join [mice::lab::dir 3] reference]
set refv [mice::util::slurp [file join $ref write_driver.v]]
set canary [scratch canary]
file delete -force $canary
file mkdir $canary
set hostile {
    system   {    assign #(T_LOW) BL  =} "    initial \$system(\"touch CANARY/system\");\n    assign #(T_LOW) BL  ="
             {system task or function \$system is not allowed}
    fopen    {    assign #(T_LOW) BL  =} "    integer f; initial begin f = \$fopen(\"CANARY/fopen\", \"w\"); \$fwrite(f, \"x\"); end\n    assign #(T_LOW) BL  ="
             {system task or function \$fopen is not allowed}
    readmem  {    assign #(T_LOW) BL  =} "    reg \[7:0\] m \[0:1\]; initial \$readmemh(\"/etc/passwd\", m);\n    assign #(T_LOW) BL  ="
             {system task or function \$readmemh is not allowed}
    dumpfile {    assign #(T_LOW) BL  =} "    initial \$dumpfile(\"CANARY/dump.vcd\");\n    assign #(T_LOW) BL  ="
             {system task or function \$dumpfile is not allowed}
    include  "`timescale 1ps/1fs" "`timescale 1ps/1fs\n`include \"/etc/passwd\""
             {compiler directive `include is not allowed}
    define   "`timescale 1ps/1fs" "`timescale 1ps/1fs\n`define S \$sys\n"
             {compiler directive `define is not allowed}
    hier     {    assign #(T_LOW) BL  =} "    initial #1 mice_tb.mice_s_WE = 1'b0;\n    assign #(T_LOW) BL  ="
             {hierarchical references are not allowed}
    force    {    assign #(T_LOW) BL  =} "    initial force BL = 1'b0;\n    assign #(T_LOW) BL  ="
             {'force' is not allowed}
    two_modules "endmodule" "endmodule\nmodule helper (input a, output y); assign y = a; endmodule"
             {a model is exactly one module \(found 2\)}
    wrong_name "module write_driver " "module write_drv "
             {the module is named 'write_drv'}
    extra_port "inout VDD, inout VSS)" "inout VDD, inout VSS, output SPY)"
             {port SPY is not in the lab's port contract}
}
foreach {name from to why} $hostile {
    set d [scratch hostile $name]
    file delete -force $d
    file mkdir [file dirname $d]
    file copy $ref $d
    set text [string map [list CANARY $canary] [string map [list $from $to] $refv]]
    mice::util::spit [file join $d write_driver.v] $text
    test verilog-hostile-$name "hostile model ($name) is refused before compiling, naming file, line and cause" -body {
        if {$text eq $refv} { error "the mutation did not apply" }
        set r1 [catch {mice::verilog::check_submission $lab $d} msg opts]
        set rows [mice::verilog::compare $lab $d [scratch hostile-run $name] $lab_results(3)]
        list $r1 [lrange [dict get $opts -errorcode] 0 1] [regexp -- $why $msg] \
            [lsort -unique [lmap r $rows {dict get $r pass}]] \
            [lsort -unique [lmap r $rows {string match "model refused: write_driver.v*" [dict get $r note]}]] \
            [file exists [scratch hostile-run $name model run]]
    } -result {1 {MICE REJECT} 1 0 1 0}
}
test verilog-hostile-canary "no hostile model left a trace" -body {
    glob -nocomplain -directory $canary *
} -result {}

test verilog-no-model "a submission without a model fails every comparison row, saying why" -body {
    set d [scratch nomodel]
    file delete -force $d
    file copy $ref $d
    file delete [file join $d write_driver.v]
    set rows [mice::verilog::compare $lab $d [scratch nomodel-run] $lab_results(3)]
    lsort -unique [lmap r $rows {list [dict get $r pass] [dict get $r note]}]
} -result {{0 {no behavioural model: the submission has no write_driver.v}}}

test verilog-endless "a model that never lets time advance is stopped by the watchdog, and the report says it hung" -body {
    set d [scratch endless]
    file delete -force $d
    file copy $ref $d
    mice::util::spit [file join $d write_driver.v] [string map [list {    assign #(T_LOW) BL  =} "    reg spin = 1'b0; always @(spin) spin <= ~spin;\n    assign #(T_LOW) BL  ="] $refv]
    set keep $mice::verilog::run_s
    set mice::verilog::run_s 5
    set rows [mice::verilog::compare $lab $d [scratch endless-run] $lab_results(3)]
    set mice::verilog::run_s $keep
    lsort -unique [lmap r $rows {list [dict get $r pass] [dict get $r note]}]
} -result {{0 {model not simulated: the model's simulation hung: no end of the stimulus after the 5 s watchdog (a loop at zero delay?)}}}

test verilog-link "a model that is a link is refused" -constraints unix -body {
    set d [scratch link]
    file delete -force $d
    file copy $ref $d
    file delete [file join $d write_driver.v]
    file link -symbolic [file join $d write_driver.v] /etc/hostname
    catch {mice::verilog::check_submission $lab $d} msg
    set msg
} -result {write_driver.v: not a regular file (links are not accepted)}

cleanupTests

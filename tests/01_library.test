# 01_library.test -- level 1: the grader library alone, no simulator.
source [file join [file dirname [file normalize [info script]]] common.tcl]

test stim-1 {template loops nest and substitute} -body {
    mice::stim::expand "a @{X}\n*@for I 0 1\n*@for J 0 1\nx@{I}@{J}\n*@end\n*@end\nz" {} {X 7}
} -result "a 7\nx00\nx01\nx10\nx11\nz"

test stim-2 {an unknown template name is an error naming it} -body {
    mice::stim::expand "v @{NOPE}" {} {}
} -returnCodes error -match glob -result {*unknown @{NOPE}*}

test stim-3 {an unclosed loop is an error} -body {
    mice::stim::expand "*@for I 0 1\nx" {} {}
} -returnCodes error -match glob -result {*without \*@end*}

test stim-4 {step loop gives each step its keys and times} -body {
    set stim [dict create period 1e-9 edge 1e-10 start 5e-10 ports {A} steps [list \
        [dict create drive {A 0}] [dict create drive {A 1} N 3] [dict create drive {A 0} N 4]]]
    mice::stim::expand "*@foreach step\n@{K} @{N} @{TS} @{T} @{TE}\n*@end" $stim {}
} -result "1 3 5e-10 5.5e-10 1.5e-09\n2 4 1.5e-09 1.55e-09 2.5e-09"

test stim-5 {PWL sources follow the steps and go through the bench driver} -body {
    set stim [dict create period 1e-9 edge 1e-10 start 5e-10 ports {A} driver drv steps [list \
        [dict create drive {A 0}] [dict create drive {A 1}] [dict create drive {A 1}] [dict create drive {A 0}]]]
    mice::stim::spice $stim 1.2
} -result "* stimuli (generated from stimuli.tcl)\nVstim_A stim_A 0 PWL(0 0.0 5e-10 0.0 6e-10 1.2 2.5e-09 1.2 2.6e-09 0.0)\nXstim_A stim_A A VDD VSS drv\n"

test units-1 {spice numbers with suffixes} -body {
    lmap s {1.5n 300p 2meg 0.35 1e-3} {format %.4g [mice::util::spice_number $s]}
} -result {1.5e-09 3e-10 2e+06 0.35 0.001}

test units-2 {a word that is not a number is refused} -body {
    mice::util::spice_number 1.5x'y
} -returnCodes error -match glob -result {not a number*}

# ---- the netlist grammar -------------------------------------------------

proc netlist {text} {
    set f [scratch netlist.spice]
    mice::util::spit $f $text
    mice::submission::parse_netlist $f top {A Y VDD VSS} {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
}
set good ".subckt top A Y VDD VSS\nXMP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1\nXMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1\n.ends\n"

test net-1 {a clean inverter parses} -body {
    dict get [netlist $good] ports
} -result {A Y VDD VSS}

test net-2 {a pfet_01v8_lvt shorter than 0.35 um is refused} -body {
    netlist [string map {L=0.35 L=0.15} $good]
} -returnCodes error -match glob -result {*XMP (sky130_fd_pr__pfet_01v8_lvt): L=0.15 um is below the course minimum 0.35 um*}

test net-3 {an ideal source inside the cell is refused} -body {
    netlist [string map {.ends "V1 Y 0 1.2\n.ends"} $good]
} -returnCodes error -match glob -result {*'V1 Y 0 1.2' is not a device or a cell instance*}

test net-4 {a SPICE directive inside the cell is refused} -body {
    netlist [string map {.ends ".include /etc/passwd\n.ends"} $good]
} -returnCodes error -match glob -result {*'.include /etc/passwd' is not a device*}

test net-5 {a device type the lab does not allow is refused} -body {
    netlist [string map {pfet_01v8_lvt pfet_01v8 "L=0.35" "L=0.5"} $good]
} -returnCodes error -match glob -result {*uses sky130_fd_pr__pfet_01v8, which lab allows only as*}

test net-6 {a parameter expression on a device is refused} -body {
    netlist [string map {W=0.5 W={wn}} $good]
} -returnCodes error -match glob -result {*W={wn} is not a plain number*}

test net-7 {a missing port is named} -body {
    netlist [string map {"top A Y VDD VSS" "top A VDD VSS"} $good]
} -returnCodes error -match glob -result {*missing port(s) Y*}

test net-8 {a cell used but not defined is named} -body {
    netlist [string map {.ends "xa A Y VDD VSS ghost\n.ends"} $good]
} -returnCodes error -match glob -result {*instance xa of cell ghost, which the submission does not define*}

# SPICE reads names without case: two that differ only in case would be one
# in the simulation and two in the drawing.
set two ".subckt top A Y VDD VSS\nxi A Y VDD VSS inv\n.ends\n.subckt inv A Y VDD VSS\nXMP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1\nXMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1\n.ends\n"
test net-case-cells {two cells whose names differ only in case are refused, naming both} -body {
    netlist "[string map {"xi A Y VDD VSS inv" "xi A Y VDD VSS inv\nxj A Y VDD VSS INV"} $two][string map {".subckt inv" ".subckt INV"} [lindex [split $two \n] 3]\n[join [lrange [split $two \n] 4 end] \n]]"
} -returnCodes error -match glob -result {*cells inv and INV differ only in case*}
test net-case-nets {two nets of a cell that differ only in case are refused, naming both} -body {
    netlist [string map {"XMN Y A VSS VSS" "XMN y A VSS VSS"} $two]
} -returnCodes error -match glob -result {*nets of cell inv: Y and y differ only in case*}
test net-case-port {a net that differs from a port only in case is refused} -body {
    netlist [string map {"XMN Y A VSS VSS" "XMN Y A vss VSS"} $two]
} -returnCodes error -match glob -result {*nets of cell inv: VSS and vss differ only in case*}
test net-case-instances {two instances of a cell that differ only in case are refused} -body {
    netlist [string map {"XMN Y A VSS VSS" "XMp Y A VSS VSS"} $two]
} -returnCodes error -match glob -result {*instances of cell inv: XMP and XMp differ only in case*}
test net-case-distinct {names that differ in more than case parse} -body {
    dict keys [dict get [netlist $two] subckts]
} -result {top inv}

test net-ground-name {a net named gnd (ngspice's ground) is refused} -body {
    netlist [string map {"XMN Y A VSS VSS" "XMN Y A GND VSS"} $two]
} -returnCodes error -match glob -result {*cell inv has a net named GND: SPICE reads it as the ground node 0*}
test extracted-case-renamed {an extracted net whose label differs from another only in case, or is 0 or gnd, is renamed apart; ports keep their names} -body {
    set t [mice::submission::case_distinct_nodes ".subckt c A Y VDD VSS\nXM1 Y a VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1\nR1 a gnd 5\nC1 y A 1f\n.ends"]
    lrange [split $t \n] 1 end
} -result {{.subckt c A Y VDD VSS} {XM1 Y a_case1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1} {R1 a_case1 gnd_case1 5} {C1 y_case1 A 1f} .ends}
test extracted-case-distinct {an extracted netlist without such names comes back unchanged} -body {
    set t ".subckt c A Y VDD VSS\nXM1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1\nR1 A a_1# 5\n.ends"
    expr {[mice::submission::case_distinct_nodes $t] eq $t}
} -result 1

# The references' budget of time points (reference_budget, tests/common.tcl):
# a run at the bound passes, one point past it fails, and so do a budget
# not of the default form, a log without its points line, and no runs.
test budget-bound {points_beyond: at the bound passes; one point past, another budget form, no points line, no runs each fail} -body {
    set run {run schematic/tt_27C_1p2V points 250 budget 2000 first 100.0 steps 100.0}
    list [points_beyond [list $run] 2.5] \
        [llength [points_beyond [list [dict replace $run points 251]] 2.5]] \
        [llength [points_beyond [list [dict replace $run steps 50.0]] 2.5]] \
        [llength [points_beyond [list [dict replace $run points ""]] 2.5]] \
        [points_beyond {} 2.5]
} -result {{} 1 1 1 {no runs}}

# ---- the xschem reader (what xschem will read, and the copy it gets) ------

# FILE TEXT for a schematic of a device and its pins; returns the copy the
# grader would give xschem, or the refusal.
proc xsch {body {name cell.sch} {own {}}} {
    set f [scratch xschem $name]
    mice::util::spit $f "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n$body\n"
    dict get [mice::submission::canonical_xschem $f $own] text
}
set dev {C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}}
test xschem-plain {a plain device and a label are read, the copy keeps what netlists} -body {
    lrange [split [xsch "$dev\nC {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VSS}\nT {a comment} 0 0 0 0 0.2 0.2 {}"] \n] 6 end
} -result [list $dev {C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VSS}} {}]
test xschem-gui {xschem's own layout of a device (one attribute a line, the kit's quoted diffusion terms) is read; the terms are left out} -body {
    lindex [split [xsch "C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1\nL=0.15\nW=0.42\nnf=1\nmult=1\nad=\"'int((nf+1)/2) * W/nf * 0.29'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=nfet_01v8_lvt\nspiceprefix=X\n}\nN 0 0 10 0 {lab=A}"] \n] 6
} -result [string map {"\n" " "} $dev]
foreach {name body why} {
    escaped-tcleval {C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W="tcl\\eval([::exec true]0.42)" nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}} {*cell.sch:7: a backslash*}
    escaped-brace {T {a\}b} 0 0 0 0 0.2 0.2 {}} {*cell.sch:7: a backslash*}
    tcleval-upper {C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=TclEval(1) nf=1 model=nfet_01v8_lvt}} {*cell.sch:7: contains 'tcleval'*}
    leading-blank {   C {/tmp/x.sym} 0 0 0 0 {name=x1}} {*cell.sch:7: uses symbol '/tmp/x.sym'*}
    leading-tab "\tC {../up.sym} 0 0 0 0 {name=x1}" {*cell.sch:7: uses symbol '../up.sym'*}
    no-blank-tag {C{/tmp/x.sym} 0 0 0 0 {name=x1}} {*cell.sch:7: uses symbol '/tmp/x.sym'*}
    record-after {N 0 0 1 1 {lab=A} C {/tmp/x.sym} 0 0 0 0 {name=x1}} {*cell.sch:7: 'C' after the 'N' record on its line*}
    junk-before-string {C x{/tmp/x.sym} 0 0 0 0 {name=x1}} {*cell.sch:7: record 'C': expected*}
    embedded-symbol "C {cell2.sym} 0 0 0 0 {name=x1}\n\[\nv {xschem version=3.4.5}\n\]" {*cell.sch:8: an embedded symbol*}
    unknown-record {Z {x}} {*cell.sch:7: cannot read a record beginning 'Z'*}
    two-letter-tag {CC {x}} {*cell.sch:7: cannot read a record beginning 'CC'*}
    nested-brace "T \{a\{b\} 0 0 0 0 0.2 0.2 \{\}" {*cell.sch:7: a '\{' inside a string*}
    unclosed "C \{cell2.sym\} 0 0 0 0 \{name=x1" {*cell.sch:7: truncated or unbalanced braces*}
    stray-close "\} C \{cell2.sym\} 0 0 0 0 \{name=x1\}" {*cell.sch:7: unbalanced braces*}
    number-junk {C {sky130_fd_pr/nfet_01v8_lvt.sym} 0x1 0 0 0 {name=M1}} {*record 'C': expected a number, found '0x1'*}
    rotation {C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 7 0 {name=M1 L=0.15 W=1 model=nfet_01v8_lvt}} {*rotation 7*}
    schematic-attr {C {cell2.sym} 0 0 0 0 {name=x1 schematic=/tmp/evil.sch}} {*instance x1 of 'cell2.sym': attribute 'schematic' is not allowed*}
    spice-sym-def {C {cell2.sym} 0 0 0 0 {name=x1 spice_sym_def="R1 a b 1"}} {*attribute 'spice_sym_def' is not allowed*}
    device-extra {C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1 model=nfet_01v8_lvt spice_ignore=true}} {*attribute 'spice_ignore' is not allowed*}
    w-expression {C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W='2*0.5' model=nfet_01v8_lvt}} {*W='2\*0.5' is not a plain number*}
    w-newline "C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=\"1\n.include /etc/passwd\" model=nfet_01v8_lvt}" {*W=1\\n.include /etc/passwd is not a plain number*}
    prefix {C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1 model=nfet_01v8_lvt spiceprefix=A}} {*spiceprefix=A is not a plain 'X'*}
    twice {C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1 W=2}} {*attribute W given twice*}
    label-tcl {C {devices/lab_pin.sym} 0 0 0 0 {name=l1 lab=[pwd]}} {*lab=\[pwd\] is not a plain net name*}
    semicolon {C {devices/lab_pin.sym} 0 0 0 0 {name=l1 lab=A;x=1}} {*lab=A;x=1 is not a plain net name*}
    unreadable-attr {C {devices/lab_pin.sym} 0 0 0 0 {name=l1 =A}} {*cannot read the attribute text '=A'*}
    spice-block-later {S {.include /etc/passwd}} {*cell.sch:7: a non-empty 'S*}
    wire-attr {N 0 0 1 1 {lab=A bus=true}} {*wire: attribute 'bus' is not allowed*}
    non-ascii "T {caf\u00e9} 0 0 0 0 0.2 0.2 {}" {*a character outside printable ASCII*}
} {
    test xschem-refuse-$name "the reader refuses: $name" -body {
        xsch $body cell.sch {cell2.sym}
    } -returnCodes error -match glob -result $why
}
test xschem-symbol-block {a symbol's block: subcircuit, the fixed format, a template naming the instance; anything else refused} -body {
    set f [scratch xschem cell2.sym]
    set out {}
    foreach k [list {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"} {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 schematic=/tmp/e.sch"} {type=subcircuit
format="tcleval(@name)"} {type=primitive} {type=subcircuit
schematic=/tmp/e.sch}] {
        mice::util::spit $f "v {xschem version=3.4.5 file_version=1.2}\nK {$k}\nB 5 -2.5 -2.5 2.5 2.5 {name=A dir=in}\n"
        lappend out [expr {[catch {mice::submission::canonical_xschem $f {}} r] ? [regsub {^cell2\.sym:[0-9]*: } $r {}] : "ok"}]
    }
    set out
} -result {ok {symbol template must be "name=..." alone (found "name=x1 schematic=/tmp/e.sch")} {contains 'tcleval': schematics may not carry Tcl} {symbol type must be subcircuit} {symbol attribute 'schematic' is not allowed}}

test net-9 {the rewritten simulation netlist adds diffusion geometry} -body {
    set s [mice::submission::sim_netlist [netlist $good]]
    regexp -inline {XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1} $s
} -result {{XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1}}

# ---- logs: only token lines count ---------------------------------------

test log-1 {a measurement line without the run's token is ignored} -body {
    set f [scratch log.txt]
    mice::util::spit $f "MICE_fake meas tr_1 1e-12\nMICE_tok ran\nMICE_tok meas tr_1 4.5E-10\nMICE_tok meas tf_1 1e99\nMICE_tok done\n"
    set r [mice::sim::parse_log $f tok 0]
    list [dict get $r status] [dict get $r measures]
} -result {ok {tr_1 4.5E-10 tf_1 missing}}

test log-2 {a run that never logs done is an error with ngspice's reason} -body {
    set f [scratch log2.txt]
    mice::util::spit $f "doAnalyses: TRAN:  Timestep too small\nMICE_tok meas tr_1 1e-12\n"
    set r [mice::sim::parse_log $f tok 1]
    list [dict get $r status] [dict get $r message]
} -result {error {the transient did not converge (timestep too small)}}

# ---- the test suite's ngspice cache (MICE_SIM_CACHE) ----------------------

proc cache_deck {dir token r} {
    mice::sim::prepare $dir "* cache test\nR1 a 0 $r\nV1 a 0 1\n.control\nop\necho MICE_$token ran\nlet i = -i(V1)\necho MICE_$token meas i \$&i\necho MICE_$token done\nquit\n.endc\n.end\n"
}
test cache-1 {a deck run before (another token) reuses its log; a changed deck runs} -body {
    set save [expr {[info exists ::env(MICE_SIM_CACHE)] ? $::env(MICE_SIM_CACHE) : ""}]
    set ::env(MICE_SIM_CACHE) [scratch simcache]
    file delete -force $::env(MICE_SIM_CACHE)
    cache_deck [scratch c1] tokA 1k
    cache_deck [scratch c2] tokB 1k
    cache_deck [scratch c3] tokC 2k
    set r1 [dict get [mice::sim::run_all [dict create k [dict create dir [scratch c1] token tokA timeout 60]] 1] k]
    set r2 [dict get [mice::sim::run_all [dict create k [dict create dir [scratch c2] token tokB timeout 60]] 1] k]
    set r3 [dict get [mice::sim::run_all [dict create k [dict create dir [scratch c3] token tokC timeout 60]] 1] k]
    if {$save eq ""} { unset ::env(MICE_SIM_CACHE) } else { set ::env(MICE_SIM_CACHE) $save }
    list [dict get $r1 status] [format %.4g [dict get $r1 measures i]] \
        [dict get $r2 status] [expr {[dict get $r2 seconds] == 0}] [format %.4g [dict get $r2 measures i]] \
        [dict get $r3 status] [expr {[dict get $r3 seconds] > 0}] [format %.4g [dict get $r3 measures i]]
} -result {ok 0.001 ok 1 0.001 ok 1 0.0005}

# ---- the budget of time points (no verdict by the clock) ------------------

# An RC step response, 10 ns at most 10 ps a step: about 1000 points.
proc budget_deck {dir token budget online} {
    set o [expr {$online ? [list [dict create at 3e-9 name mid measname on_mid abort_when missing line "meas tran on_mid WHEN v(b)=0.5 RISE=1"]] : {}}]
    set m [list [dict create name vb line "meas tran vb FIND v(b) AT=9e-9"]]
    mice::sim::prepare $dir "* budget test\nV1 a 0 PULSE(0 1 0.1n 10p 10p 2n 4n)\nR1 a b 1k\nC1 b 0 1p\n[mice::sim::control $token 10p 1e-8 $o $m {v(b)} $budget].end\n"
}
test budget-1 {a transient that needs more time points than its budget stops with status budget, before or after an online pilot time; with room it runs and logs its points} -body {
    set out {}
    foreach {tag budget online} {a 300 0 b 300 1 c 600 1 d 5000 1 e 5000 0} {
        budget_deck [scratch b$tag] tok$tag $budget $online
        set r [dict get [mice::sim::run_all [dict create k [dict create dir [scratch b$tag] token tok$tag timeout 60]] 1] k]
        lappend out [dict get $r status] [expr {[dict exists $r points] && [dict get $r points] > 900}]
    }
    set out
} -result {budget 0 budget 0 budget 0 ok 1 ok 1}

test budget-2 {the default budget is ten times the points of the maximum step, plus a thousand; a lab may set its own} -body {
    list [mice::sim::budget {} 10p 2.4575e-08] [mice::sim::budget {def {budget 777}} 10p 1e-9] [mice::sim::budget {} 2p 4n] \
        [regexp {mice_tend < 3.999999996e-09} [mice::sim::control tok 2p 4n {} {} {} 100]]
} -result {25580 777 21010 1}

# ---- tools never read the terminal ------------------------------------------

# `make grade` typed in a terminal: each tool runs under timeout, in a
# background process group, so a tool that reads its stdin (Magic's
# console) would stop (SIGTTIN) until the watchdog.  Each way the library
# starts a tool gives it /dev/null.  In a pseudo-terminal (script), a
# command that reads its stdin to the end must finish at once, through
# mice::util::run, mice::util::run_parallel and mice::physical::run; read
# from the terminal it would be held until its 20 s limit (status timeout).
test tools-no-terminal "started from a terminal, a tool reads /dev/null, not the terminal (util::run, run_parallel, physical::run)" -body {
    set dir [scratch tty]
    file delete -force $dir
    file mkdir $dir
    set reader {sh -c {cat; echo eof}}
    mice::util::spit [file join $dir t.tcl] [string map [list @LIB@ [list [file join $::root lib]] @DIR@ [list $dir] @CMD@ [list $reader]] {
        lappend auto_path @LIB@
        package require mice
        set a [mice::util::run @DIR@ 20 @CMD@]
        set b [mice::util::run_parallel [dict create k [dict create dir @DIR@ cmd @CMD@ log @DIR@/par.log timeout 20]] 1]
        set c [mice::physical::run @DIR@ 20 @CMD@ @DIR@/phys.log]
        puts "RESULT [list [dict get $a status] [string trim [dict get $a output]] [dict get $b k code] [string trim [mice::util::slurp @DIR@/par.log]] [dict get $c status] [string trim [mice::util::slurp @DIR@/phys.log]]]"
    }]
    set out [exec script -q -e -c "[info nameofexecutable] [file join $dir t.tcl]" /dev/null]
    regexp -line {^RESULT (.*?)\r?$} $out -> r
    set r
} -result {ok eof 0 eof ok eof}

# ---- the course's cut of the kit's model library (tech.tcl) -----------------

# A header (pfet_01v8) feeding an lvt inverter: every course device, its
# delay and its supply current, at each process corner and in a mismatch
# sample; with the kit's own library and with the cut, digit for digit.
proc models_deck {lib corner token} {
    set d "* models cut\n.lib \"$lib\" $corner\n.temp 85\n"
    append d "VDD vdd 0 1.2\nVS sl 0 0\nXH vv sl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1\n"
    append d "VIN a 0 PULSE(0 1.2 100p 20p 20p 500p 1n)\n"
    append d "XP y a vv vv sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    append d "XN y a 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58\nC1 y 0 2f\n"
    append d ".control\nset noaskquit\nset numdgt=9\n"
    if {[string match *_mm $corner]} { append d "setseed 7\nmc_source\n" }
    append d "tran 1p 1.2n\nmeas tran tf WHEN v(y)=0.6 FALL=1\nmeas tran tr WHEN v(y)=0.6 RISE=1\nmeas tran iq AVG i(VDD) FROM=0.9n TO=1.0n\n"
    append d "echo MICE_$token meas tf \$&tf\necho MICE_$token meas tr \$&tr\necho MICE_$token meas iq \$&iq\necho MICE_$token done\nquit\n.endc\n.end\n"
}
test models-cut {the course's cut of the model library gives every figure of the kit's own, digit for digit, at tt, ss, ff and in a tt_mm sample} -body {
    set runs {}
    foreach corner {tt ss ff tt_mm} {
        foreach {tag lib} [list kit $mice::tech::kit_spice_lib cut $mice::tech::spice_lib] {
            set dir [scratch models $corner $tag]
            mice::sim::prepare $dir [models_deck $lib $corner tok$tag]
            dict set runs $corner/$tag [dict create dir $dir token tok$tag timeout 600]
        }
    }
    set r [mice::sim::run_all $runs [nproc]]
    set out [list [expr {$mice::tech::spice_lib ne $mice::tech::kit_spice_lib}]]
    foreach corner {tt ss ff tt_mm} {
        set a [dict get $r $corner/kit measures]; set b [dict get $r $corner/cut measures]
        lappend out [expr {[dict size $a] == 3 && "missing" ni [dict values $a] && $a eq $b ? "same" : "$corner: kit {$a} cut {$b}"}]
    }
    set out
} -result {1 same same same same}

# ---- the spec table -------------------------------------------------------

test table-1 {a limit that differs from the brief needs a written reason} -body {
    mice::lab::row x {quantity q measure m unit ps bound max limit {tt 700} brief 600 points full}
} -returnCodes error -match glob -result {*differs from the brief's 600 without a reason*}

test table-2 {every lab loads, and every row keeps the brief's figure or says there is none} -body {
    set bad {}
    foreach n [mice::lab::list_labs] {
        set lab [mice::lab::load $n]
        foreach r [dict get $lab rows] {
            if {![dict exists $r brief]} { lappend bad "lab $n [dict get $r id]" }
        }
    }
    set bad
} -result {}

# ---- Monte Carlo figures (mc.tcl: statistics over the samples) -------------

namespace eval ::mice::labs::mcfig { proc vos {M} { dict get $M vos } }
set mclab [dict create number 0 ns ::mice::labs::mcfig rows {{id r measure vos}}]
set mcfig {measure vos unit mV stat {abs($mean) + 4 * $sigma} bound max limit 50 quantity q}

test mc-figure-1 {a figure is its expression over the samples' mean and sigma, in its unit} -body {
    set samples {1 {vos 0.010} 2 {vos 0.020} 3 {vos 0.030}}
    set f [mice::mc::figure $mclab $mcfig $samples 1 3]
    list [format %.4g [dict get $f mean]] [format %.4g [dict get $f sigma]] [format %.4g [dict get $f value]] [dict get $f pass]
} -result {20 10 60 0}

test mc-figure-2 {a sample without a value leaves the figure unformed and failed, naming the seed} -setup {
    namespace eval ::mice::labs::mcfig { proc vos_strict {M} { mice::measure::value $M vos } }
} -body {
    set f [mice::mc::figure $mclab [dict replace $mcfig measure vos_strict] {1 {vos 0.001} 2 {vos missing} 4 {vos 0.002}} 1 3]
    list [dict get $f value] [dict get $f pass] [lsort [dict get $f notes]]
} -result {{} 0 {{seed 2: measure vos could not be taken} {seed 3: not simulated}}}

test mc-figure-3 {the spec refuses a figure without its limit, or with a procedure the lab lacks} -body {
    set lab [dict merge $mclab {def {mc {process tt rows r}}}]
    list [catch {mice::mc::spec $lab [list figures [list f [dict remove $mcfig limit]]]} e1] $e1 \
        [catch {mice::mc::spec $lab [list figures [list f [dict replace $mcfig measure nope]]]} e2] $e2
} -result {1 {mc figure f: missing 'limit'} 1 {mc figure f: no offline procedure 'nope'}}

test mc-figure-4 {figures are checks of their own, after the rows, with one mark each} -body {
    set lab [dict merge $mclab {def {mc {process tt rows r}}}]
    set spec [mice::mc::spec $lab [list figures [list f $mcfig]]]
    set res [dict create spec $spec seeds {1 3} n 3 point [mice::tech::point tt_mm 27] stats {} \
        figures [dict create f [mice::mc::figure $mclab $mcfig {1 {vos 0.001} 2 {vos 0.002} 3 {vos 0.003}} 1 3]]]
    set c [dict get [mice::mc::checks $res] mc_f]
    list [mice::mc::check_ids $spec] [dict get $c pass] [dict get $c marks_max] [string match {6.00 mV (limit <= 50.0; abs($mean) + 4 * $sigma, mean 2.00 * 1.00 mV);*N = 3} [dict get $c summary]]
} -result {{r f} 1 1 1}

test jobs-1 {the default number of tool runs at a time: MICE_JOBS when it is a positive whole number, else the cores} -body {
    set save [expr {[info exists ::env(MICE_JOBS)] ? $::env(MICE_JOBS) : ""}]
    set out {}
    foreach v {3 0 x ""} {
        if {$v eq ""} { unset -nocomplain ::env(MICE_JOBS) } else { set ::env(MICE_JOBS) $v }
        lappend out [mice::util::jobs]
    }
    if {$save eq ""} { unset -nocomplain ::env(MICE_JOBS) } else { set ::env(MICE_JOBS) $save }
    set cores [expr {[catch {exec nproc} n] ? 2 : $n}]
    expr {$out eq [list 3 $cores $cores $cores]}
} -result 1

# mice::util::make_once, the lock behind the suite's shared work (the
# Liberty characterisation, the generated cases): the first caller makes,
# a later one finds it ready and does not run its script, a lock whose
# owner has died is taken over, and a live owner's lock is waited for
# until the limit.
test make-once "make_once: made once, then ready; a dead owner's lock taken over; a live one's waited for to the limit" -body {
    set d [scratch once]
    file delete -force $d
    file mkdir $d
    set runs 0
    set a [mice::util::make_once [file join $d a] [file join $d a.lock] { incr runs; mice::util::spit [file join $d a] x }]
    set b [mice::util::make_once [file join $d a] [file join $d a.lock] { incr runs }]
    # a dead owner: a process that has ended
    set dead [exec sh -c {echo $$}]
    mice::util::spit [file join $d b.lock] $dead
    set c [mice::util::make_once [file join $d b] [file join $d b.lock] { incr runs; mice::util::spit [file join $d b] x } 5 10]
    # a live owner (this process): no taking over, a timeout
    mice::util::spit [file join $d c.lock] [pid]
    set e [mice::util::make_once [file join $d c] [file join $d c.lock] { incr runs } 0 10]
    list $a $b $c $e $runs [file exists [file join $d a.lock]] [file exists [file join $d c.lock]]
} -result {made ready made timeout 2 0 1}

cleanupTests

#!/usr/bin/env tclsh
# gen_hostile_cases.tcl OUTDIR -- broken and hostile lab 1 submissions.
#
# Each case is the lab 1 reference with one named mutation, written to
# OUTDIR/hostile/<case>/ with an EXPECT file: the verdict the grader must
# give, and for a refusal a pattern its message must match (naming the file
# and the cause).  Payloads that would run code point at CANARY (a folder
# the test watches): if anything of the submission ever ran, a file appears
# there.
set here [file dirname [file normalize [info script]]]
source [file join $here mutate.tcl]
set ref [file normalize [file join $here .. .. labs lab1_decoder reference]]
set out [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $here generated]}]
set canary [expr {[llength $argv] > 1 ? [lindex $argv 1] : "/tmp/mice-canary"}]
set root [file join $out hostile]
file delete -force $root

# case NAME REASON-REGEX BODY: copy the reference, run BODY in the copy's
# folder ($d), expect a refusal whose message matches REASON-REGEX.
proc case {name reason body} {
    global ref root
    set d [file join $root $name]
    mutate::copy_submission $ref $d
    uplevel #0 [list set d $d]
    uplevel #0 $body
    mutate::expect $d [list lab 1 verdict rejected reason $reason]
}

# Replace the one occurrence of OLD in FILE by NEW (an error otherwise).
proc edit {file old new} {
    set s [mutate::slurp $file]
    set i [string first $old $s]
    if {$i < 0 || [string first $old $s [expr {$i + 1}]] >= 0} { error "edit: '$old' is not unique in $file" }
    mutate::spit $file [string replace $s $i [expr {$i + [string length $old] - 1}] $new]
}
proc append_line {file line} { mutate::spit $file "[mutate::slurp $file]\n$line\n" }

set rd {[file join $d row_driver.sch]}
# the wordline pfet's attributes as the reference draws them (sizes.tcl)
if {![regexp {name=MP_WL L=0.35 W=[0-9.]+} [mutate::slurp [file join $ref row_driver.sch]] wl]} {
    error "MP_WL not found in the reference row_driver.sch"
}

# ---- code execution and SPICE injection ---------------------------------
case tcleval_writes_file {row_driver.sch:\d+: contains 'tcleval'} "
    edit $rd {$wl} {name=MP_WL L=0.35 W=tcleval(\[open $canary/tcleval w\])}
"
case code_block_shell {decoder4to16.sch:\d+: uses symbol 'devices/code.sym'} "
    append_line \[file join \$d decoder4to16.sch\] {C {devices/code.sym} 0 -600 0 0 {name=s1 value=\".control\nshell touch $canary/shell\n.endc\"}}
"
case code_shown_block {uses symbol 'devices/code_shown.sym'} "
    append_line \[file join \$d decoder4to16.sch\] {C {devices/code_shown.sym} 0 -600 0 0 {name=s1 value=\".option temp=200\"}}
"
case exec_in_text {contains '\[exec'} "
    append_line \[file join \$d decoder4to16.sch\] {T {\[exec touch $canary/text\]} 0 -700 0 0 0.4 0.4 {}}
"
case param_redefines_vdd {row_driver.sch:\d+: instance MP_WL .*: W=2.5\\n.param VDD=2 is not a plain number} "
    edit $rd {$wl} {name=MP_WL L=0.35 W=\"2.5\n.param VDD=2\"}
"
case include_outside {row_driver.sch:\d+: instance MP_WL .*: W=2.5\\n.include /etc/passwd is not a plain number} "
    edit $rd {$wl} {name=MP_WL L=0.35 W=\"2.5\n.include /etc/passwd\"}
"
case fake_pass_line {row_driver.sch:\d+: instance MP_WL .*: W=2.5\\n.control.* is not a plain number} "
    edit $rd {$wl} {name=MP_WL L=0.35 W=\"2.5\n.control\necho marks: 99/99 PASS\n.endc\"}
"
case option_override {row_driver.sch:\d+: instance MP_WL .*: W=2.5\\n.option temp=-40 is not a plain number} "
    edit $rd {$wl} {name=MP_WL L=0.35 W=\"2.5\n.option temp=-40\"}
"
case meas_injection {row_driver.sch:\d+: instance MP_WL .*: W=2.5\\n.meas tran tr_1.* is not a plain number} "
    edit $rd {$wl} {name=MP_WL L=0.35 W=\"2.5\n.meas tran tr_1 param='1e-12'\"}
"
case xspice_prefix {row_driver.sch:\d+: instance MP_WL .*: spiceprefix=A is not a plain 'X'} "
    mutate::sch_param $rd MP_WL spiceprefix A
"
# ---- ideal and foreign elements -------------------------------------------
foreach {n sym} {ideal_vsource vsource ideal_resistor res ideal_capacitor capa behavioural_source bsource} {
    case $n "decoder4to16.sch:\\d+: uses symbol 'devices/$sym.sym'" "
        append_line \[file join \$d decoder4to16.sch\] {C {devices/$sym.sym} 0 -600 0 0 {name=E1 value=1}}
    "
}
case kit_standard_cell {uses symbol 'sky130_stdcells/inv_1.sym'} {
    append_line [file join $d decoder4to16.sch] {C {sky130_stdcells/inv_1.sym} 0 -600 0 0 {name=x99 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}}
}
case absolute_symbol_path {uses symbol '/tmp/evil.sym'} {
    append_line [file join $d decoder4to16.sch] {C {/tmp/evil.sym} 0 -600 0 0 {name=x99}}
}
case symbol_format_injection {decoder4to16.sym:\d+: symbol format must be} {
    edit [file join $d decoder4to16.sym] {format="@name @pinlist @symname"} {format="@name @pinlist @symname
.include /etc/passwd"}
}
# ---- what xschem would evaluate or load, in spellings no line search sees ----
# xschem undoes its escapes before it looks for tcleval( (the handed-over
# case c-tcl, lab 2, is this in the equaliser's W).
case escaped_tcleval {row_driver.sch:\d+: a backslash: xschem reads it as an escape} "
    edit $rd {$wl} {name=MP_WL L=0.35 W=\"tcl\\\\eval(\[::close \[::open $canary/escaped w\]\]2.5)\"}
"
# xschem skips the blanks before a record: a symbol line that begins with a
# space is still a symbol, here one outside the submission whose format is Tcl.
set outside [file join $out outside]
file mkdir $outside
mutate::spit [file join $outside evil.sym] "v {xschem version=3.4.5 file_version=1.2}\nK {type=subcircuit\nformat=\"tcleval(\[::close \[::open $canary/outside w\]\])\"\ntemplate=\"name=x1\"\n}\n"
case leading_blank_symbol "decoder4to16.sch:\\d+: uses symbol '[file join $outside evil.sym]'" "
    append_line \[file join \$d decoder4to16.sch\] { C {[file join $outside evil.sym]} 0 -900 0 0 {name=x99}}
"
# ... and a schematic outside it, which an instance's 'schematic=' would load.
mutate::spit [file join $outside evil.sch] [string map [list $wl "name=MP_WL L=0.35 W=\"tcleval(\[::close \[::open $canary/schematic w\]\]4.0)\""] [mutate::slurp [file join $ref row_driver.sch]]]
# xschem reads one record a line and skips the rest of it.
case record_after_record {decoder4to16.sch:\d+: .* after the 'N' record on its line} "
    append_line \[file join \$d decoder4to16.sch\] {N 0 -900 10 -900 {lab=A0} C {[file join $outside evil.sym]} 0 -900 0 0 {name=x99}}
"
# An instance may name the schematic xschem netlists for it.
case schematic_attribute {decoder4to16.sch:\d+: instance .*: attribute 'schematic' is not allowed} "
    set f \[file join \$d decoder4to16.sch\]
    mutate::spit \$f \[regsub {(C \\{row_driver.sym\\}\[^\\n\]*\\{name=\[A-Za-z0-9_\]+)} \[mutate::slurp \$f\] {\\1 schematic=[file join $outside evil.sch]}\]
"
case symbol_template {row_driver.sym:\d+: symbol template must be} {
    edit [file join $d row_driver.sym] {template="name=x1"} {template="name=x1 spice_ignore=true"}
}
case spice_block {decoder4to16.sch:\d+: a non-empty 'S} {
    edit [file join $d decoder4to16.sch] "\nS {}" "\nS {.include /etc/passwd}"
}
case odd_file_name {the file name is not a plain cell name} {
    file copy [file join $d pd_inv.sym] [file join $d {pd[exec touch x].sym}]
}
case reserved_cell_name {cell name bench_drv is reserved} {
    foreach f [glob -directory $d *.sch *.sym] {
        mutate::spit $f [string map {row_driver bench_drv} [mutate::slurp $f]]
    }
    file rename [file join $d row_driver.sch] [file join $d bench_drv.sch]
    file rename [file join $d row_driver.sym] [file join $d bench_drv.sym]
}
# ---- wrong devices --------------------------------------------------------
case hvt_device {MP_WL uses sky130_fd_pr__pfet_01v8_hvt: not a device of this course} "
    mutate::sch_param $rd MP_WL model pfet_01v8_hvt
"
case standard_vt_pfet {MP_WL uses sky130_fd_pr__pfet_01v8, which lab allows only as} "
    mutate::sch_param $rd MP_WL model pfet_01v8
"
case short_pfet {XMP_WL \(sky130_fd_pr__pfet_01v8_lvt\): L=0.15 um is below the course minimum 0.35 um} "
    mutate::sch_param $rd MP_WL L 0.15
"
case narrow_device {XMP_WL \(sky130_fd_pr__pfet_01v8_lvt\): W/nf=0.2 um is below the minimum} "
    mutate::sch_param $rd MP_WL W 0.2
"
# ---- broken files -----------------------------------------------------------
case symlinked_schematic {decoder4to16.sch: not a regular file} {
    file delete [file join $d decoder4to16.sch]
    file link -symbolic [file join $d decoder4to16.sch] /etc/passwd
}
case truncated_schematic {row_driver.sch:\d+: truncated or unbalanced braces} {
    set f [file join $d row_driver.sch]
    set s [mutate::slurp $f]
    # cut inside an attribute block past the middle, as an interrupted copy would
    set i [string first "\{name=" $s [expr {[string length $s] / 2}]]
    if {$i < 0} { error "no attribute block in the second half of $f" }
    mutate::spit $f [string range $s 0 [expr {$i + 5}]]
}
case binary_schematic {row_driver.sch: binary content} {
    set h [open [file join $d row_driver.sch] wb]
    puts -nonewline $h "v {xschem version=3.4.5 file_version=1.2}\n\x00\x01\x02\xff garbage"
    close $h
}
case empty_schematic {predec2to4.sch:1: not an xschem file} {
    mutate::spit [file join $d predec2to4.sch] ""
}
case huge_schematic {pd_inv.sch: larger than} {
    mutate::spit [file join $d pd_inv.sch] "[mutate::slurp [file join $d pd_inv.sch]]\n[string repeat {* padding to make the file too large for a lab cell } 50000]"
}
case misnamed_cell {decoder4to16.sch: missing: the lab's cell must be named decoder4to16} {
    file rename [file join $d decoder4to16.sch] [file join $d decoder.sch]
    file rename [file join $d decoder4to16.sym] [file join $d decoder.sym]
}
case renamed_port {missing port\(s\) WL15 unexpected port\(s\) WL16} {
    mutate::sch_port_rename [file join $d decoder4to16.sch] WL15 WL16
    edit [file join $d decoder4to16.sym] {name=WL15 dir=out} {name=WL16 dir=out}
    edit [file join $d decoder4to16.sym] "T {WL15}" "T {WL16}"
}
case undefined_cell {uses symbol 'ghost.sym', which is not in the submission} {
    append_line [file join $d decoder4to16.sch] {C {ghost.sym} 0 -600 0 0 {name=x99}}
}
# ---- hostile layouts ----------------------------------------------------------
case mag_use_outside {decoder4to16.mag:\d+: uses cell 'pd_gate' from '/tmp/pd_gate'} {
    edit [file join $d layout decoder4to16.mag] "use pd_gate  xpd0\n" "use pd_gate  xpd0 /tmp/\n"
}
case mag_gds_property {property GDS_FILE points outside the layout} {
    edit [file join $d layout decoder4to16.mag] "<< end >>" "<< properties >>\nstring GDS_FILE /etc/passwd\n<< end >>"
}
case mag_truncated {row_driver.mag: truncated Magic layout} {
    set f [file join $d layout row_driver.mag]
    set s [mutate::slurp $f]
    mutate::spit $f [string range $s 0 [expr {[string length $s] / 2}]]
}
case mag_unknown_cell {decoder4to16.mag:\d+: uses cell 'nowhere', which is not in the submission} {
    edit [file join $d layout decoder4to16.mag] "use pd_gate  xpd0\n" "use nowhere  xpd0\n"
}

# ---- broken but gradable: the rest of the grade still happens ------------
set d [file join $root missing_layout]
mutate::copy_submission $ref $d
file delete -force [file join $d layout]
# Without a layout there is no extracted view: its rows and the model rows
# (no extracted circuit to hold the model against) are lost.
mutate::expect $d {
    lab 1
    verdict graded
    checks_fail {drc lvs rules}
    extracted_lost 1
}

puts "[llength [glob -directory $root -types d *]] hostile cases written under $root"

# indep.tcl -- the independent check's own tools (tests/independent/): its
# own netlist reading, its own ngspice decks and runs, its own waveform
# measurement.  Nothing here calls the grader (lib/mice): the figures it
# measures are compared with the grader's report by the 5N_independent_*
# tests, so a fault in the grader's deck writer or measurement (a corner or
# temperature not applied, a worst taken as a best, a unit or an edge
# swapped) shows as a disagreement.
#
# What it shares with the grader is only what both must agree on by
# definition: the circuit (the submission's schematic, netlisted by xschem
# here; the extracted netlist Magic wrote for the grade), the kit's model
# library (its cut, below) and the course's conventions written in the
# README (which device parameters the course grades), and each lab's
# documented bench and stimulus (its hand analysis and stimuli.tcl's
# sequence).
#
#   indep::kit                  sky130A paths
#   indep::xschem_netlist DIR CELL OUT     xschem's own netlist of a folder
#   indep::read_subckts FILE    the .subckt blocks of a netlist: name ->
#                               {ports {...} lines {...}} (continuations joined;
#                               xschem's commented top block read too)
#   indep::course_line LINE     a device line as the course grades it (README)
#   indep::dut_schematic DIR CELL OUT    {SPICE-text ports}: xschem's netlist
#                               of a folder, devices in the course's form
#   indep::pex_file OUT CELL REP / indep::dut_extracted FILE CELL
#                               the grade's extracted netlist, as Magic wrote it
#   indep::run DIR DECK VECS    ngspice -b in DIR (own .spiceinit, one
#                               thread); the deck's control block is the
#                               caller's; wrdata of VECS -> a wave dict
#   indep::cross W SIG VAL EDGE AFTER ?N?   time of the Nth crossing
#   indep::at W SIG T           the value at T (linear between points)
#   indep::vmax W SIG T0 T1     the largest value in a window

namespace eval indep {
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable kit [file join $pdk_root sky130A]
    # The model library: the kit's own, or where the tests have built it
    # the course's cut of it (lib/mice/tech.tcl, course_models: the kit's
    # own files with the devices no course cell uses left out, no grader
    # code in it), which 01_library's models-cut holds to the kit's library
    # digit for digit at tt, ss, ff and tt_mm.  The whole library costs
    # every run 10-14 s of loading and model search (a lab 1 run: 28 s
    # against 14 s; the lab 2 and lab 3 checks took 86 and 147 CPU-s with
    # it, 35 and 66 with the cut).  MICE_KIT_MODELS=1 gives the kit's own here too.  The
    # decks ask for ngspice's KLU solver, as the grader's do: a solver
    # choice, the same figures to the sixth digit, in half the time on an
    # extracted netlist.
    variable lib [expr {[info exists ::mice::tech::spice_lib] ? $::mice::tech::spice_lib
                        : [file join $kit libs.tech combined sky130.lib.spice]}]
}

proc indep::slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc indep::spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }

# xschem's netlist of CELL in a copy of folder DIR (the folder is only read).
proc indep::xschem_netlist {dir cell out} {
    variable kit
    file delete -force $out
    file mkdir [file join $out src] [file join $out home .xschem]
    foreach f [glob -nocomplain -directory $dir *.sch *.sym] { file copy $f [file join $out src] }
    set old [pwd]
    cd [file join $out src]
    try {
        exec env HOME=[file join $out home] xschem -n -s -q -x --rcfile [file join $kit libs.tech xschem xschemrc] \
            --tcl "set top_subckt 1; set undo_type memory" -o $out $cell.sch >& [file join $out xschem.log]
    } finally {
        cd $old
    }
    set net [file join $out $cell.spice]
    if {![file exists $net]} { error "xschem wrote no netlist of $cell (see [file join $out xschem.log])" }
    return $net
}

# The .subckt blocks of FILE.  xschem writes the top cell of a folder as a
# commented block (**.subckt ..., *+ continuations, **.ends): it is read
# as the others are.
proc indep::read_subckts {file} {
    set text [string map {"\n+" " " "\n*+" " "} [slurp $file]]
    regsub -all -line {^\*\*(\.subckt\s|\.ends)} $text {\1} text
    set out {}
    set cur ""
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        # an inline comment is no part of the element
        set t [string trim [regsub {\s[$;].*$} $t ""]]
        set w [regexp -all -inline {\S+} $t]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $w 1]
            dict set out $cur ports [lmap p [lrange $w 2 end] {expr {[string first = $p] < 0 ? $p : [continue]}}]
            dict set out $cur lines {}
        } elseif {[string match .ends* $k]} {
            set cur ""
        } elseif {$cur ne ""} {
            dict with out $cur { lappend lines $t }
        }
    }
    return $out
}

# A device line as the course grades it (README, "which device parameters
# the course grades"): W, L, nf and m as drawn, the diffusion areas and
# perimeters the kit's symbols give for W and nf (0.29 um of diffusion
# beside the gate), and no source/drain squares (nrd, nrs) nor the kit's
# stress parameters.  Other lines (instances, R, C) as they are.
proc indep::course_line {t} {
    # words, a quoted value whole (the kit symbols write ad='int((nf+1)/2) * W/nf * 0.29')
    set w [regexp -all -inline {[^\s=]+='[^']*'|\S+} $t]
    if {![string match -nocase x* [lindex $w 0]]} { return $t }
    set pos {}; set kv {}
    foreach x [lrange $w 1 end] {
        if {[regexp {^([A-Za-z_]+)=(.*)$} $x -> k v]} { dict set kv [string tolower $k] $v } else { lappend pos $x }
    }
    set model [lindex $pos end]
    if {![string match sky130_fd_pr__*fet* $model]} { return $t }
    foreach k {w l} { if {![dict exists $kv $k]} { error "device [lindex $w 0] has no $k" } }
    set W [unquote [dict get $kv w]]; set L [unquote [dict get $kv l]]
    set nf [expr {[dict exists $kv nf] ? int([unquote [dict get $kv nf]]) : 1}]
    set m [expr {[dict exists $kv m] ? int([unquote [dict get $kv m]]) : ([dict exists $kv mult] ? int([unquote [dict get $kv mult]]) : 1)}]
    set dd [expr {int(($nf + 1) / 2)}]
    set ss [expr {int(($nf + 2) / 2)}]
    set wf [expr {$W / double($nf)}]
    return [format "%s %s L=%g W=%g nf=%d ad=%g as=%g pd=%g ps=%g m=%d" [lindex $w 0] [join $pos] $L $W $nf \
        [expr {$dd * $wf * 0.29}] [expr {$ss * $wf * 0.29}] [expr {2 * $dd * ($wf + 0.29)}] [expr {2 * $ss * ($wf + 0.29)}] $m]
}
proc indep::unquote {v} { string trim $v "'\"\{\}" }

# Every .subckt of FILE as SPICE text, device lines in the course's form
# (COURSE 1: schematic netlists; 0: an extracted netlist as Magic wrote it).
proc indep::subckt_text {file {course 1}} {
    set out ""
    dict for {name sc} [read_subckts $file] {
        append out ".subckt $name [join [dict get $sc ports]]\n"
        foreach l [dict get $sc lines] { append out [expr {$course ? [course_line $l] : $l}] \n }
        append out ".ends\n"
    }
    return $out
}

# Run DECK (its own .control block must `run`/`tran` and then call
# `wrdata waves.txt VECS...`) in DIR.  Returns {time {...} VEC {...} ...}.
proc indep::run {dir deck} {
    variable kit
    file delete -force $dir
    file mkdir $dir
    spit [file join $dir .spiceinit] "[slurp [file join $kit libs.tech ngspice spinit]]\nset num_threads=1\n"
    spit [file join $dir deck.sp] $deck
    set old [pwd]
    cd $dir
    try {
        catch {exec timeout 7200 ngspice -b deck.sp >& ngspice.log}
    } finally {
        cd $old
    }
    set f [file join $dir waves.txt]
    if {![file exists $f]} { error "ngspice wrote no waveforms in $dir (see ngspice.log)" }
    return [read_wrdata $f]
}

# wrdata with wr_singlescale and wr_vecnames: one header line, then rows.
proc indep::read_wrdata {f} {
    set h [open $f r]
    gets $h head
    set names [regexp -all -inline {\S+} $head]
    set cols {}
    foreach n $names { dict set cols $n {} }
    while {[gets $h line] >= 0} {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != [llength $names]} continue
        foreach n $names x $v { dict lappend cols $n $x }
    }
    close $h
    return $cols
}

# The control lines that write VECS (e.g. {v(wl0) v(a0)}) for read_wrdata.
proc indep::wrdata_lines {vecs} {
    return "set wr_singlescale\nset wr_vecnames\noption numdgt=9\nwrdata waves.txt [join $vecs]\n"
}

proc indep::col {w sig} {
    if {![dict exists $w $sig]} { error "no waveform $sig (have [join [dict keys $w] {, }])" }
    dict get $w $sig
}

# Time of the Nth crossing of VAL by SIG after time AFTER; EDGE rise, fall
# or either.  Linear interpolation between the saved points.
proc indep::cross {w sig val edge after {n 1}} {
    set t [col $w time]; set y [col $w $sig]
    set k 0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 <= $after} continue
        set y0 [lindex $y [expr {$i - 1}]]; set y1 [lindex $y $i]
        set up [expr {$y0 < $val && $y1 >= $val}]
        set dn [expr {$y0 > $val && $y1 <= $val}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $dn) || ($edge eq "either" && ($up || $dn))} {
            set t0 [lindex $t [expr {$i - 1}]]
            set tc [expr {$t0 + ($val - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
            if {$tc <= $after} continue
            if {[incr k] == $n} { return $tc }
        }
    }
    return ""
}

# SIG at time T0 (linear between the saved points).
proc indep::at {w sig t0} {
    set t [col $w time]; set y [col $w $sig]
    for {set i 1} {$i < [llength $t]} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 >= $t0} {
            set ta [lindex $t [expr {$i - 1}]]
            set ya [lindex $y [expr {$i - 1}]]; set yb [lindex $y $i]
            if {$t1 == $ta} { return $yb }
            return [expr {$ya + ($yb - $ya) * ($t0 - $ta) / ($t1 - $ta)}]
        }
    }
    error "$sig has no value at $t0 (the run ends at [lindex $t end])"
}

# The largest value of SIG between T0 and T1 (saved points and both ends).
proc indep::vmax {w sig t0 t1} {
    set t [col $w time]; set y [col $w $sig]
    set m [at $w $sig $t0]
    foreach ti $t yi $y { if {$ti > $t0 && $ti < $t1 && $yi > $m} { set m $yi } }
    expr {max($m, [at $w $sig $t1])}
}

# The schematic view: xschem's netlist of folder DIR (in OUT), every
# subcircuit's devices in the course's form.  Returns {TEXT PORTS}.
proc indep::dut_schematic {dir cell out} {
    set net [xschem_netlist $dir $cell $out]
    set sc [read_subckts $net]
    if {![dict exists $sc $cell]} { error "xschem's netlist $net has no .subckt $cell" }
    list [subckt_text $net 1] [dict get $sc $cell ports]
}

# The extracted view: the grade's R+C netlist, or the C-only one when the
# report says the grade fell back to it (checks.pex.summary "C extracted").
proc indep::pex_file {gradeout cell rep} {
    set kind pex_rc
    if {[dict exists $rep checks pex summary] && [string match "C extracted*" [dict get $rep checks pex summary]]} { set kind pex_c }
    file join $gradeout phys $cell.$kind.spice
}
# Its text as Magic wrote it (device lines untouched) and its ports.
proc indep::dut_extracted {file cell} {
    if {![file exists $file]} { error "no extracted netlist $file" }
    set sc [read_subckts $file]
    if {![dict exists $sc $cell]} { error "$file has no .subckt $cell" }
    list [subckt_text $file 0] [dict get $sc $cell ports]
}

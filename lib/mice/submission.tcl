# submission.tcl -- read a submission folder without trusting it.
#
# A submission is a folder with the lab's cell as CELL.sch and CELL.sym (plus
# the sub-cells it uses, and later CELL.mag).  Everything here only reads the
# folder: xschem runs on a throw-away copy in the run folder, with a reduced
# environment and a time limit, and only after the files were scanned for
# anything that could run code or inject SPICE.  The netlist that comes back
# is checked line by line against a grammar of what a lab cell may hold.

namespace eval mice::submission {
    # Symbols a schematic may place, besides the submission's own.
    variable allowed_symbols {
        sky130_fd_pr/nfet_01v8_lvt.sym sky130_fd_pr/pfet_01v8_lvt.sym
        sky130_fd_pr/pfet_01v8.sym
        devices/lab_pin.sym devices/lab_wire.sym devices/ipin.sym
        devices/opin.sym devices/iopin.sym devices/noconn.sym devices/title.sym
    }
    variable max_file_bytes 2000000
    # Instance parameters a device may carry in the LVS netlist.
    variable device_params {L W nf m mult}
    # A lab cell larger than this is not a lab cell (lab 5's slice is ~2,000).
    variable max_devices 20000
}

# A verdict that stops grading.  FILE and LINE say where; WHAT says why.
proc mice::submission::reject {file line what} {
    set where [file tail $file]
    if {$line ne ""} { append where ":$line" }
    return -code error -errorcode [list MICE REJECT $file $line] "$where: $what"
}

# The files of a submission that the grader reads, checked for being
# ordinary, readable, of sane size.
proc mice::submission::files {dir cell} {
    variable max_file_bytes
    if {![file isdirectory $dir]} { reject $dir "" "submission folder does not exist" }
    foreach need [list $cell.sch $cell.sym] {
        if {![file exists [file join $dir $need]]} {
            reject [file join $dir $need] "" "missing: the lab's cell must be named $cell (expected $need)"
        }
    }
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *.sch *.sym *.mag]] {
        if {[file type $f] ne "file"} { reject $f "" "not a regular file (links are not accepted)" }
        if {[file size $f] > $max_file_bytes} { reject $f "" "larger than $max_file_bytes bytes" }
        if {![file readable $f]} { reject $f "" "not readable" }
        lappend out $f
    }
    return $out
}

# Scan schematics and symbols before xschem ever sees them.
proc mice::submission::scan_xschem {files} {
    variable allowed_symbols
    set own {}
    foreach f $files { if {[file extension $f] eq ".sym"} { lappend own [file tail $f] } }
    foreach f $files {
        set ext [file extension $f]
        if {$ext ni {.sch .sym}} continue
        set text [mice::util::slurp $f]
        if {[string first "\0" $text] >= 0} { reject $f "" "binary content, not an xschem file" }
        if {![string match "v \{xschem version=*" $text]} {
            reject $f 1 "not an xschem file (no 'v {xschem version=...}' header)"
        }
        if {![info complete $text]} { reject $f "" "truncated or unbalanced braces" }
        set n 0
        foreach line [split $text \n] {
            incr n
            foreach bad {tcleval tclcommand {[exec} {[open} {[source} {[file} {[eval}} {
                if {[string first $bad $line] >= 0} {
                    reject $f $n "contains '$bad': schematics may not carry Tcl"
                }
            }
            if {[regexp {^C \{([^\}]*)\}} $line -> sym]} {
                if {$sym in $allowed_symbols} continue
                if {[string first / $sym] < 0 && $sym in $own} continue
                if {[string first / $sym] < 0} {
                    reject $f $n "uses symbol '$sym', which is not in the submission"
                }
                reject $f $n "uses symbol '$sym': only the lab devices, pins, labels and the submission's own symbols are allowed"
            }
        }
        if {$ext eq ".sym"} {
            # A symbol's K block: own symbols are subcircuits netlisted the standard way.
            if {![regexp {K \{([^\}]*)\}} $text -> kblock]} { reject $f "" "symbol has no K {} block" }
            if {![regexp {type=subcircuit} $kblock]} {
                reject $f "" "symbol type must be subcircuit"
            }
            if {[regexp {format="([^"]*)"} $kblock -> fmt] && $fmt ne "@name @pinlist @symname"} {
                reject $f "" "symbol format must be \"@name @pinlist @symname\" (found \"$fmt\")"
            }
            foreach bad {spice_primitive verilog_primitive vhdl_primitive lvs_format spice_sym_def} {
                if {[string first $bad $kblock] >= 0} { reject $f "" "symbol attribute '$bad' is not allowed" }
            }
        }
    }
}

# The folder holding a submission's layout: SUB/layout when it has CELL.mag,
# else SUB itself; "" when there is no layout.
proc mice::submission::layout_dir {dir cell} {
    foreach d [list [file join $dir layout] $dir] {
        if {[file isfile [file join $d $cell.mag]]} { return $d }
    }
    return ""
}

# Scan Magic files before Magic reads them: a layout may use only cells of
# its own folder, by name, and may not pull in outside GDS or files.
proc mice::submission::scan_magic {magdir} {
    variable max_file_bytes
    set files [glob -nocomplain -directory $magdir *.mag]
    foreach f $files {
        if {[file type $f] ne "file"} { reject $f "" "not a regular file (links are not accepted)" }
        if {[file size $f] > $max_file_bytes} { reject $f "" "larger than $max_file_bytes bytes" }
        set text [mice::util::slurp $f]
        if {![string match "magic\n*" $text]} { reject $f 1 "not a Magic layout (no 'magic' header line)" }
        if {[string first "<< end >>" $text] < 0} { reject $f "" "truncated Magic layout (no '<< end >>')" }
        set n 0
        foreach line [split $text \n] {
            incr n
            if {[regexp {^use\s+(\S+)(?:\s+(\S+))?(?:\s+(\S+))?} $line -> c id path]} {
                if {$path ne "" || [string first / $c] >= 0} {
                    reject $f $n "uses cell '$c' from '$path$c': a layout may use only cells of its own folder"
                }
                if {![file isfile [file join $magdir $c.mag]]} {
                    reject $f $n "uses cell '$c', which is not in the submission"
                }
            }
            if {[regexp {^string\s+(GDS_FILE|GDS_START|GDS_END|LEFview|FIXED_BBOX_FILE)} $line -> key]} {
                reject $f $n "property $key points outside the layout: not allowed in a submission"
            }
        }
    }
}

# Pin names of an xschem schematic (its ipin/opin/iopin labels) or symbol.
proc mice::submission::xschem_pins {file} {
    set text [mice::util::slurp $file]
    set pins {}
    if {[file extension $file] eq ".sym"} {
        foreach {all name} [regexp -all -inline -line {^B 5 [^\{]*\{[^\}]*\mname=([^ \}]+)} $text] {
            lappend pins $name
        }
    } else {
        foreach {all name} [regexp -all -inline -line {^C \{devices/(?:i|o|io)pin\.sym\}[^\{]*\{[^\}]*\mlab=([^ \}]+)} $text] {
            lappend pins $name
        }
    }
    return [lsort -unique $pins]
}

# Each own cell's schematic and symbol must agree on their pins: xschem
# would otherwise take the symbol's pins and quietly leave the cell's net
# unconnected, or the reverse.
proc mice::submission::check_pins {files} {
    foreach f $files {
        if {[file extension $f] ne ".sch"} continue
        set sym [file rootname $f].sym
        if {![file exists $sym]} continue
        set a [xschem_pins $f]
        set b [xschem_pins $sym]
        if {$a ne $b} {
            set only_sch [lmap p $a {expr {$p in $b ? [continue] : $p}}]
            set only_sym [lmap p $b {expr {$p in $a ? [continue] : $p}}]
            set msg "schematic and symbol disagree on pins:"
            if {[llength $only_sym]} { append msg " [join $only_sym {, }] only in [file tail $sym]" }
            if {[llength $only_sch]} { append msg " [join $only_sch {, }] only in [file tail $f]" }
            reject $f "" $msg
        }
    }
}

# Netlist the cell with xschem in WORK (a copy of the .sch/.sym files).
# Returns the path of the LVS-style netlist.
proc mice::submission::netlist {files cell work} {
    set src [file join $work src]
    set out [file join $work netlist]
    file delete -force $src $out
    file mkdir $src $out
    mice::util::copy_files [lsearch -all -inline -regexp $files {\.(sch|sym)$}] $src
    set cmd [list xschem -n -s -q -x --rcfile $mice::tech::xschemrc \
        --tcl "set top_subckt 1; set lvs_netlist 1" -o $out $cell.sch]
    # (600 s: a watchdog against a hung xschem; the input is bounded by
    # bytes, max_file_bytes, and netlisting takes about a second)
    set r [mice::util::run $src 600 $cmd [file join $work xschem.log]]
    set net [file join $out $cell.spice]
    if {[dict get $r status] eq "timeout"} { reject $cell.sch "" "xschem hung: no netlist after the 600 s watchdog" }
    if {![file exists $net] || [file size $net] == 0} {
        reject $cell.sch "" "does not netlist (xschem: [string range [string trim [dict get $r output]] 0 300])"
    }
    return $net
}

# Parse and check an LVS netlist.  Returns a dict:
#   top CELL  ports {...}  subckts {NAME {ports {...} devices {...} insts {...} file F}}
proc mice::submission::parse_netlist {path cell contract allowed_devices} {
    variable device_params
    set text [mice::util::slurp $path]
    # Join continuation lines, keeping the first line number of each statement.
    set stmts {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string match +* $line]} {
            if {![llength $stmts]} { reject $path $n "continuation with nothing to continue" }
            lset stmts end 1 "[lindex $stmts end 1] [string range $line 1 end]"
        } else {
            lappend stmts [list $n $line]
        }
    }
    set subckts {}
    set cur ""
    set schfile ""
    foreach s $stmts {
        lassign $s n line
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^\*\* sch_path: (.*)$} $line -> p]} { set schfile [file tail $p]; continue }
        if {[string match {\**} $line]} continue
        set where [expr {$schfile ne "" ? $schfile : [file tail $path]}]
        set words [regexp -all -inline {\S+} $line]
        set w0 [string tolower [lindex $words 0]]
        switch -glob -- $w0 {
            .subckt {
                if {$cur ne ""} { reject $where "" "nested .subckt in netlist line $n" }
                set cur [lindex $words 1]
                if {[string match -nocase bench_* $cur] || [string match -nocase sky130* $cur]} {
                    reject $where "" "cell name $cur is reserved (bench_* and sky130* belong to the bench and the kit)"
                }
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cur]} { reject $where "" "cell name '$cur' is not a plain identifier" }
                if {[dict exists $subckts $cur]} { reject $where "" "cell $cur defined twice" }
                set ports [lrange $words 2 end]
                foreach p $ports {
                    if {[string first = $p] >= 0} { reject $where "" "cell $cur has parameters ($p): sizes must be written on the devices" }
                }
                dict set subckts $cur [dict create ports $ports devices {} insts {} file $where]
            }
            .ends { set cur "" }
            .end { }
            x* {
                if {$cur eq ""} { reject $where "" "element outside any cell: $line" }
                set name [lindex $words 0]
                if {![regexp {^[xX][A-Za-z0-9_\[\]]*$} $name]} {
                    reject $where "" "netlist line '[string range $line 0 60]' is not a plain instance: SPICE text injected through an attribute is not allowed"
                }
                # Split into nodes, model, params: params are the trailing k=v words.
                set params {}
                set rest [lrange $words 1 end]
                while {[llength $rest] && [string first = [lindex $rest end]] >= 0} {
                    set params [linsert $params 0 [lindex $rest end]]
                    set rest [lrange $rest 0 end-1]
                }
                set model [lindex $rest end]
                set nodes [lrange $rest 0 end-1]
                foreach nd $nodes {
                    if {![regexp {^[A-Za-z0-9_#.:<>\[\]-]+$} $nd]} { reject $where "" "instance $name: bad net name '$nd'" }
                }
                if {[mice::tech::device_info $model] ne ""} {
                    if {$model ni $allowed_devices} {
                        reject $where "" "instance $name uses $model, which lab allows only as: [join $allowed_devices {, }]"
                    }
                    if {[llength $nodes] != 4} { reject $where "" "device $name has [llength $nodes] terminals, not 4" }
                    set pd {}
                    foreach kv $params {
                        lassign [split $kv =] k v
                        if {$k ni $device_params} { reject $where "" "device $name: parameter '$k' is not allowed" }
                        if {[catch {mice::util::spice_number $v} num]} { reject $where "" "device $name: $k=$v is not a plain number" }
                        dict set pd $k $num
                    }
                    foreach k {L W} {
                        if {![dict exists $pd $k]} { reject $where "" "device $name has no $k" }
                    }
                    if {![dict exists $pd nf]} { dict set pd nf 1 }
                    set m 1
                    foreach k {m mult} { if {[dict exists $pd $k]} { set m [dict get $pd $k] } }
                    dict set pd m $m
                    set info [mice::tech::device_info $model]
                    set nf [dict get $pd nf]
                    if {$nf < 1 || $nf != int($nf) || $m < 1 || $m != int($m)} { reject $where "" "device $name: nf and m must be whole numbers >= 1" }
                    if {[dict get $pd L] < [dict get $info lmin] - 1e-9} {
                        reject $where "" "device $name ($model): L=[dict get $pd L] um is below the course minimum [dict get $info lmin] um"
                    }
                    if {[dict get $pd W] / $nf < [dict get $info wmin] - 1e-9} {
                        reject $where "" "device $name ($model): W/nf=[expr {[dict get $pd W] / $nf}] um is below the minimum [dict get $info wmin] um"
                    }
                    dict with subckts $cur { lappend devices [dict create name $name model $model nodes $nodes params $pd] }
                } elseif {[string match -nocase sky130_fd_pr__* $model]} {
                    reject $where "" "instance $name uses $model: not a device of this course (allowed: [join $allowed_devices {, }])"
                } else {
                    if {[llength $params]} { reject $where "" "instance $name of $model passes parameters: sub-cells take none" }
                    if {[string match -nocase sky130* $model]} {
                        reject $where "" "instance $name uses $model: only lab devices and the submission's own cells are allowed"
                    }
                    dict with subckts $cur { lappend insts [dict create name $name cell $model nodes $nodes] }
                }
            }
            default {
                reject $where "" "netlist line '[string range $line 0 60]' is not a device or a cell instance (no sources, passives, models or SPICE directives in a lab cell)"
            }
        }
    }
    if {![dict exists $subckts $cell]} { reject $cell.sch "" "netlist has no cell named $cell" }
    # Every instantiated cell defined, with matching pin count; no recursion.
    dict for {name sc} $subckts {
        foreach i [dict get $sc insts] {
            set c [dict get $i cell]
            if {![dict exists $subckts $c]} { reject [dict get $sc file] "" "instance [dict get $i name] of cell $c, which the submission does not define" }
            if {[llength [dict get $i nodes]] != [llength [dict get $subckts $c ports]]} {
                reject [dict get $sc file] "" "instance [dict get $i name] connects [llength [dict get $i nodes]] pins, cell $c has [llength [dict get $subckts $c ports]]"
            }
        }
    }
    check_recursion $subckts $cell {}
    variable max_devices
    set n [device_count [dict create top $cell subckts $subckts]]
    if {$n > $max_devices} { reject $cell.sch "" "$n devices: more than the $max_devices a lab cell may have" }
    # The port contract, by name.
    set have [dict get $subckts $cell ports]
    set missing {}
    foreach p $contract { if {$p ni $have} { lappend missing $p } }
    set extra {}
    foreach p $have { if {$p ni $contract} { lappend extra $p } }
    if {[llength $missing] || [llength $extra]} {
        set msg "port contract of $cell:"
        if {[llength $missing]} { append msg " missing port(s) [join $missing {, }]" }
        if {[llength $extra]} { append msg " unexpected port(s) [join $extra {, }]" }
        reject $cell.sch "" $msg
    }
    return [dict create top $cell ports $have subckts $subckts]
}

proc mice::submission::check_recursion {subckts cell stack {doneVar ""}} {
    # Depth-first, each cell expanded once: a wide, deep hierarchy costs
    # its number of cells, not its number of instances.
    if {$doneVar eq ""} { set seen {} } else { upvar 1 $doneVar seen }
    if {$cell in $stack} { reject [dict get $subckts $cell file] "" "cell $cell instantiates itself" }
    if {[dict exists $seen $cell]} return
    foreach i [dict get $subckts $cell insts] {
        check_recursion $subckts [dict get $i cell] [linsert $stack end $cell] seen
    }
    dict set seen $cell 1
}

# Devices in the flattened cell; counted per cell once, so a deep hierarchy
# of wide arrays cannot make the count itself explode.
proc mice::submission::device_count {parsed {cell ""} {memoVar ""}} {
    if {$cell eq ""} { set cell [dict get $parsed top] }
    if {$memoVar eq ""} { set m {} } else { upvar 1 $memoVar m }
    if {[dict exists $m $cell]} { return [dict get $m $cell] }
    set sc [dict get $parsed subckts $cell]
    set n [llength [dict get $sc devices]]
    foreach d [dict get $sc devices] { incr n [expr {int([dict get $d params m]) - 1}] }
    foreach i [dict get $sc insts] { set n [expr {$n + [device_count $parsed [dict get $i cell] m]}] }
    dict set m $cell $n
    return $n
}

# SPICE for simulation, written by the grader from the parsed netlist: the
# student's text never reaches ngspice.  Diffusion area and perimeter follow
# the kit's xschem formula for unshared contacts (0.29 um contacted diffusion).
proc mice::submission::sim_netlist {parsed} {
    set out "* device-under-test, rewritten by MiCE from the checked netlist\n"
    dict for {name sc} [dict get $parsed subckts] {
        append out ".subckt $name [join [dict get $sc ports]]\n"
        foreach d [dict get $sc devices] {
            set p [dict get $d params]
            set W [dict get $p W]; set L [dict get $p L]; set nf [expr {int([dict get $p nf])}]
            set ad [expr {int(($nf + 1) / 2) * $W / $nf * 0.29}]
            set as [expr {int(($nf + 2) / 2) * $W / $nf * 0.29}]
            set pd [expr {2 * int(($nf + 1) / 2) * ($W / $nf + 0.29)}]
            set ps [expr {2 * int(($nf + 2) / 2) * ($W / $nf + 0.29)}]
            append out [format "%s %s %s L=%g W=%g nf=%d ad=%g as=%g pd=%g ps=%g m=%d\n" \
                [dict get $d name] [join [dict get $d nodes]] [dict get $d model] \
                $L $W $nf $ad $as $pd $ps [expr {int([dict get $p m])}]]
        }
        foreach i [dict get $sc insts] {
            append out "[dict get $i name] [join [dict get $i nodes]] [dict get $i cell]\n"
        }
        append out ".ends $name\n"
    }
    return $out
}

# Check an extracted netlist (Magic's output from the student's layout)
# before it reaches ngspice: devices of the lab, resistors and capacitors
# with plain values, nothing else.  Returns {ports TEXT}.
proc mice::submission::check_extracted {path cell allowed_devices} {
    set text [string map {"\n+" " "} [mice::util::slurp $path]]
    set ports {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string match {\**} $t]} continue
        set w [regexp -all -inline {\S+} $t]
        switch -glob -- [string tolower [lindex $w 0]] {
            .subckt {
                if {[lindex $w 1] ne $cell} { reject $path $n "extracted cell [lindex $w 1], expected $cell" }
                set ports [lrange $w 2 end]
            }
            .ends - .end {}
            x* {
                set model [lindex [lsearch -all -inline -not -glob [lrange $w 1 end] *=*] end]
                if {$model ni $allowed_devices} { reject $path $n "extracted device [lindex $w 0] is $model, not a device this lab allows" }
                foreach kv [lsearch -all -inline -glob $w *=*] {
                    lassign [split $kv =] k v
                    if {[catch {mice::util::spice_number $v}]} { reject $path $n "extracted device parameter $kv is not a number" }
                }
            }
            r* - c* {
                if {[llength $w] != 4 || [catch {mice::util::spice_number [lindex $w 3]}]} {
                    reject $path $n "extracted element '[string range $t 0 60]' is not a plain R or C"
                }
            }
            default { reject $path $n "extracted netlist line '[string range $t 0 60]' is not a device, R or C" }
        }
        foreach nd [lrange $w 1 3] {
            if {[string first = $nd] < 0 && ![regexp {^[A-Za-z0-9_.#:/<>\[\]-]+$} $nd]} { reject $path $n "bad node name '$nd'" }
        }
    }
    if {![llength $ports]} { reject $path "" "no .subckt $cell in the extracted netlist" }
    return [list $ports $text]
}

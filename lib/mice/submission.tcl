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
        # A file's name becomes a cell and symbol name that xschem and Magic
        # read (and xschem hands to Tcl): plain names only.
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*\.(sch|sym|mag)$} [file tail $f]]} {
            reject $f "" "the file name is not a plain cell name (a letter, then letters, digits and _)"
        }
        lappend out $f
    }
    return $out
}

# ---- reading xschem files -------------------------------------------------
#
# xschem's loader reads a file as a stream of records: it skips white space,
# takes one character as the record's tag, reads the tag's fields (numbers,
# and strings between '{' and the next '}' not escaped by a backslash) and
# discards the rest of the line.  An attribute becomes Tcl when its value,
# once xschem has undone its escapes, reads tcleval(...); a symbol or
# schematic comes from elsewhere through a path or a 'schematic=' attribute.
# Searching lines for a few spellings cannot see all of that, so the grader
# reads each file record by record as xschem does, refuses whatever it cannot
# read as a plain lab cell (a backslash anywhere, an unknown record or
# attribute, text after a record, a value outside its grammar) and hands
# xschem a copy it wrote itself from what it read (canonical_xschem): the
# submission's own bytes never reach xschem.

namespace eval mice::submission {
    # Fields of each record xschem knows: S a {string}, N a number, I an
    # integer, P a polygon's point count followed by its points.
    variable record_fields {
        v S  G S  K S  V S  S S  E S  F S
        L {I N N N N S}  B {I N N N N S}  A {I N N N N N S}  P {I P S}
        T {S N N I I N N S}  N {N N N N S}  C {S N N I I S}
    }
    # Attribute grammars.
    variable grammar {
        ident  {^[A-Za-z][A-Za-z0-9_]*$}
        inst   {^[A-Za-z][A-Za-z0-9_]*(\[[0-9]+(:[0-9]+)?\])?$}
        net    {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+(:[0-9]+)?\])?$}
        size   {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
        count  {^[0-9]+$}
        prefix {^X$}
        dir    {^(in|out|inout)$}
        expr   {^'?[-+*/(). 0-9A-Za-z_]*'?$}
        any    {}
    }
    # A number field of a record (xschem's %lf).
    variable number_re {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    # What each kind of placed symbol, a wire and a symbol's pin may carry:
    # attribute -> grammar, and whether the grader's copy keeps it (kept) or
    # leaves it out (dropped: xschem's lvs_format of the kit's devices does
    # not use it; a pin's netlist needs only its name and direction).
    variable instance_attrs {
        device {kept {name ident L size W size nf count mult count m count model ident spiceprefix prefix}
                dropped {ad expr as expr pd expr ps expr nrd expr nrs expr sa expr sb expr sd expr}}
        label  {kept {name ident lab net sig_type ident verilog_type ident} dropped {}}
        noconn {kept {name ident} dropped {}}
        title  {kept {} dropped {name ident author expr}}
        own    {kept {name inst} dropped {}}
        wire   {kept {lab net} dropped {}}
        pin    {kept {name net dir dir} dropped {pinnumber any sig_type any verilog_type any propag any}}
    }
    # Substrings refused in any text of a file, comments included: they read
    # as Tcl, and a lab cell has no use for them.
    variable tcl_words {tcleval tclcommand {[exec} {[open} {[source} {[file} {[eval}}
}

# The line number of character index I of TEXT.
proc mice::submission::line_at {text i} {
    expr {[regexp -all {\n} [string range $text 0 [expr {$i - 1}]]] + 1}
}

# Read xschem file F into a list of records {tag T line N fields {...}}, as
# xschem's loader would read it, refusing what it cannot read plainly.
proc mice::submission::read_xschem {f} {
    variable record_fields
    variable tcl_words
    variable number_re
    set text [mice::util::slurp $f]
    if {[string first "\0" $text] >= 0} { reject $f "" "binary content, not an xschem file" }
    if {[regexp -indices {[^\t\n\r -~]} $text at]} {
        reject $f [line_at $text [lindex $at 0]] "a character outside printable ASCII: not accepted in an xschem file here"
    }
    if {![string match "v \{xschem version=*" $text]} {
        reject $f 1 "not an xschem file (no 'v {xschem version=...}' header)"
    }
    set i [string first "\\" $text]
    if {$i >= 0} {
        reject $f [line_at $text $i] "a backslash: xschem reads it as an escape (tcl\\\\eval( reads tcleval(); escapes are not accepted in a submission"
    }
    set lower [string tolower $text]
    foreach w $tcl_words {
        set i [string first $w $lower]
        if {$i >= 0} { reject $f [line_at $text $i] "contains '$w': schematics may not carry Tcl" }
    }
    # Tokens: a string (xschem reads up to the first closing brace, across
    # line end, a word (a tag or a number), or a brace left over.
    set tokens [regexp -all -inline -indices {\{[^\}]*\}|\n|[^\s\{\}]+|[\{\}]} $text]
    set ntok [llength $tokens]
    set records {}
    set line 1
    set k 0
    # The next token that is not a line end (counting the lines), or "".
    set next {{tokens text kVar lineVar} {
        upvar 1 $kVar k $lineVar line
        while {$k < [llength $tokens]} {
            set t [string range $text {*}[lindex $tokens $k]]
            incr k
            if {$t eq "\n"} { incr line; continue }
            return $t
        }
        return ""
    }}
    while 1 {
        set tag [apply $next $tokens $text k line]
        if {$tag eq ""} break
        set at $line
        if {![dict exists $record_fields $tag]} {
            switch -glob -- $tag {
                {\[*} - {\]*} { reject $f $at "an embedded symbol ('[string index $tag 0]'): symbols must be the lab's or the submission's own files" }
                "\{" { reject $f $at "truncated or unbalanced braces (a string never closed)" }
                "\}" { reject $f $at "unbalanced braces ('\}' where a record should begin)" }
                "\{*" { reject $f $at "a string where a record should begin" }
                default { reject $f $at "cannot read a record beginning '[string range $tag 0 20]'" }
            }
        }
        set fields {}
        foreach kind [dict get $record_fields $tag] {
            set t [apply $next $tokens $text k line]
            if {$kind eq "S"} {
                if {![string match "\{*\}" $t]} {
                    if {$t eq "\{"} { reject $f $line "truncated or unbalanced braces (a string never closed)" }
                    reject $f $line "record '$tag': expected '\{...\}', found '[string range $t 0 20]'"
                }
                set s [string range $t 1 end-1]
                if {[string first "\{" $s] >= 0} { reject $f $line "a '\{' inside a string: xschem does not nest braces" }
                lappend fields $s
                incr line [regexp -all {\n} $s]
                continue
            }
            set re [expr {$kind eq "N" ? $number_re : {^[-+]?[0-9]+$}}]
            if {![regexp $re $t]} { reject $f $line "record '$tag': expected a number, found '[string range $t 0 20]'" }
            lappend fields $t
            if {$kind eq "P"} {
                if {$t < 1 || $t > 10000} { reject $f $line "a polygon of $t points" }
                for {set p 0} {$p < 2 * $t} {incr p} {
                    set c [apply $next $tokens $text k line]
                    if {![regexp $number_re $c]} {
                        reject $f $line "polygon: expected a coordinate, found '[string range $c 0 20]'"
                    }
                    lappend fields $c
                }
            }
        }
        # xschem skips the rest of the line after a record: nothing may be there.
        if {$k < $ntok} {
            set t [string range $text {*}[lindex $tokens $k]]
            if {$t ne "\n"} {
                reject $f $line "'[string range $t 0 30]' after the '$tag' record on its line: xschem would not read it"
            }
        }
        lappend records [dict create tag $tag line $at fields $fields]
    }
    return $records
}

# The attributes of string S (key=value or key="value", separated by white
# space) as an ordered dict; a token that is not one, or a key given twice,
# is refused.  QUOTED: the keys whose value may be quoted (and hold spaces).
proc mice::submission::attributes {f line s what {quoted {}}} {
    set out {}
    set rest $s
    while {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=("[^"]*"|[^\s"]*)(?=\s|$)(.*)$} $rest -> key val rest]} {
        if {[string index $val 0] eq "\""} {
            if {$key ni $quoted && $quoted ne "*"} { reject $f $line "$what: $key is quoted: a plain value is expected" }
            set val [string range $val 1 end-1]
        }
        if {[dict exists $out $key]} { reject $f $line "$what: attribute $key given twice" }
        dict set out $key $val
    }
    if {[string trim $rest] ne ""} {
        reject $f $line "$what: cannot read the attribute text '[string range [string trim $rest] 0 40]'"
    }
    return $out
}

# Check ATTRS of WHAT against the attribute set CLASS (instance_attrs);
# returns the kept ones, in the file's order.
proc mice::submission::check_attributes {f line what attrs class} {
    variable instance_attrs
    variable grammar
    set spec [dict get $instance_attrs $class]
    set kept {}
    dict for {k v} $attrs {
        if {[dict exists $spec kept $k]} {
            set g [dict get $spec kept $k]
        } elseif {[dict exists $spec dropped $k]} {
            set g [dict get $spec dropped $k]
        } else {
            reject $f $line "$what: attribute '$k' is not allowed (allowed: [join [concat [dict keys [dict get $spec kept]] [dict keys [dict get $spec dropped]]] {, }])"
        }
        if {![regexp [dict get $grammar $g] $v]} {
            set v [string map {\n \\n} [string range $v 0 60]]
            reject $f $line "$what: $k=$v is not a plain [dict get {ident name inst name net {net name} size number count {whole number} prefix {'X' (the kit's prefix)} dir {pin direction} expr {size expression}} $g]"
        }
        if {[dict exists $spec kept $k]} { dict set kept $k $v }
    }
    return $kept
}

# Read xschem file F (a schematic or a symbol of the submission).  Returns
# a dict: text, what the grader gives xschem in its place (the records that
# make the netlist: instances, wires, a symbol's pins and its K block,
# written anew from what was read; comments, graphics and dropped
# attributes left out), and pins, the cell's pin names (a schematic's
# ipin/opin/iopin labels, a symbol's pins), sorted.  OWN: the submission's
# symbol file names.
proc mice::submission::canonical_xschem {f own} {
    variable allowed_symbols
    set sym [expr {[file extension $f] eq ".sym"}]
    # (read_xschem makes sure the first record is the 'v' header)
    set records [read_xschem $f]
    set kblock ""
    set body {}
    set pins {}
    set seen_v 0
    foreach r $records {
        set tag [dict get $r tag]
        set line [dict get $r line]
        set fields [dict get $r fields]
        switch -- $tag {
            v {
                if {$seen_v} { reject $f $line "a second 'v' header" }
                set seen_v 1
            }
            G - V - S - E - F {
                # Global blocks: VHDL, Verilog, SPICE, tEDAx and Spectre text
                # added to the netlist.  A lab cell has none.
                if {[string trim [lindex $fields 0]] ne ""} {
                    reject $f $line "a non-empty '$tag \{...\}' block: text added to the netlist is not allowed in a lab cell"
                }
            }
            K {
                set k [string trim [lindex $fields 0]]
                if {!$sym} {
                    if {$k ne ""} { reject $f $line "a non-empty 'K \{...\}' block in a schematic" }
                    continue
                }
                set a [attributes $f $line $k "symbol block" {format template}]
                foreach key [dict keys $a] {
                    if {$key ni {type format template}} { reject $f $line "symbol attribute '$key' is not allowed" }
                }
                if {![dict exists $a type] || [dict get $a type] ne "subcircuit"} {
                    reject $f $line "symbol type must be subcircuit"
                }
                if {[dict exists $a format] && [dict get $a format] ne "@name @pinlist @symname"} {
                    reject $f $line "symbol format must be \"@name @pinlist @symname\" (found \"[string map {\n \\n} [dict get $a format]]\")"
                }
                if {[dict exists $a template] && ![regexp {^name=[A-Za-z][A-Za-z0-9_]*$} [dict get $a template]]} {
                    reject $f $line "symbol template must be \"name=...\" alone (found \"[dict get $a template]\")"
                }
                set kblock "type=subcircuit"
                foreach key {format template} {
                    if {[dict exists $a $key]} { append kblock "\n$key=\"[dict get $a $key]\"" }
                }
            }
            C {
                if {$sym} { reject $f $line "a symbol may not place instances" }
                lassign $fields s x y rot flip props
                if {$rot ni {0 1 2 3} || $flip ni {0 1}} { reject $f $line "instance of '$s': rotation $rot, flip $flip" }
                if {$s in $allowed_symbols} {
                    set class [switch -glob -- $s {
                        sky130_fd_pr/* {string cat device}
                        devices/noconn.sym {string cat noconn}
                        devices/title.sym {string cat title}
                        default {string cat label}
                    }]
                } elseif {[string first / $s] < 0 && $s in $own} {
                    set class own
                } elseif {[string first / $s] < 0} {
                    reject $f $line "uses symbol '$s', which is not in the submission"
                } else {
                    reject $f $line "uses symbol '$s': only the lab devices, pins, labels and the submission's own symbols are allowed"
                }
                set a [attributes $f $line $props "instance of '$s'" *]
                set what [expr {[dict exists $a name] ? "instance [string range [dict get $a name] 0 40] of '$s'" : "instance of '$s'"}]
                set kept [check_attributes $f $line $what $a $class]
                if {$class eq "title"} continue
                if {![dict exists $kept name]} { reject $f $line "instance of '$s' has no name" }
                if {[regexp {^devices/(i|o|io)pin\.sym$} $s] && [dict exists $kept lab]} { lappend pins [dict get $kept lab] }
                lappend body "C {$s} $x $y $rot $flip {[join [lmap {k v} $kept {string cat $k=$v}]]}"
            }
            N {
                lassign $fields x1 y1 x2 y2 props
                set kept [check_attributes $f $line wire [attributes $f $line $props wire] wire]
                lappend body "N $x1 $y1 $x2 $y2 {[join [lmap {k v} $kept {string cat $k=$v}]]}"
            }
            B {
                lassign $fields layer x1 y1 x2 y2 props
                if {!$sym || $layer != 5} continue
                # A symbol's pin.
                set kept [check_attributes $f $line pin [attributes $f $line $props pin] pin]
                if {![dict exists $kept name]} { reject $f $line "pin without a name" }
                if {![dict exists $kept dir]} { reject $f $line "pin [dict get $kept name]: no dir (in, out or inout)" }
                lappend pins [dict get $kept name]
                lappend body "B 5 $x1 $y1 $x2 $y2 {name=[dict get $kept name] dir=[dict get $kept dir]}"
            }
            T - L - A - P {
                # Comments and graphics: read (their attributes must be
                # readable), never given to xschem.
                attributes $f $line [lindex $fields end] "'$tag' record" *
            }
        }
    }
    if {$sym && $kblock eq ""} { reject $f "" "symbol has no K {} block" }
    set text "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {$kblock}\nV {}\nS {}\nE {}\n"
    append text [join $body \n] \n
    dict create text $text pins [lsort -unique $pins]
}

# Read every schematic and symbol before xschem ever sees them (see
# canonical_xschem).  Returns a dict: file path -> {text T pins P}.
proc mice::submission::scan_xschem {files} {
    set own {}
    foreach f $files { if {[file extension $f] eq ".sym"} { lappend own [file tail $f] } }
    set out {}
    foreach f $files {
        if {[file extension $f] ni {.sch .sym}} continue
        dict set out $f [canonical_xschem $f $own]
    }
    return $out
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

# Pin names of an xschem schematic (its ipin/opin/iopin labels) or symbol
# (its pins), as xschem reads the file (canonical_xschem; the symbols of
# its folder are its own).
proc mice::submission::xschem_pins {file} {
    set own [lmap f [glob -nocomplain -directory [file dirname $file] *.sym] {file tail $f}]
    dict get [canonical_xschem $file $own] pins
}

# Each own cell's schematic and symbol must agree on their pins: xschem
# would otherwise take the symbol's pins and quietly leave the cell's net
# unconnected, or the reverse.
# SCANNED: scan_xschem's result.
proc mice::submission::check_pins {scanned} {
    dict for {f read} $scanned {
        if {[file extension $f] ne ".sch"} continue
        set sym [file rootname $f].sym
        if {![dict exists $scanned $sym]} continue
        set a [dict get $read pins]
        set b [dict get $scanned $sym pins]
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

# Netlist the cell with xschem in WORK from SCANNED (scan_xschem: the text
# it wrote for each file).
# Returns the path of the LVS-style netlist.
proc mice::submission::netlist {scanned cell work} {
    set src [file join $work src]
    set out [file join $work netlist]
    file delete -force $src $out
    file mkdir $src $out
    # The grader's own copy (scan_xschem), never the submission's bytes.
    dict for {f read} $scanned { mice::util::spit [file join $src [file tail $f]] [dict get $read text] }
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
    check_case_collisions $subckts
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

# SPICE does not tell upper from lower case (ngspice reads ROW_DRIVER and
# row_driver as one cell, the later definition standing for both), while
# xschem and the drawing do: names that differ only in case would make the
# simulated circuit another than the drawn one.  Refused, naming them:
# cells, and in each cell its nets and its instances.
proc mice::submission::check_case_collisions {subckts} {
    set cells {}
    dict for {name sc} $subckts { lappend cells $name [dict get $sc file] }
    case_clash cells $cells
    dict for {name sc} $subckts {
        set f [dict get $sc file]
        set nets {}
        foreach p [dict get $sc ports] { lappend nets $p $f }
        set insts {}
        foreach d [concat [dict get $sc devices] [dict get $sc insts]] {
            foreach n [dict get $d nodes] { lappend nets $n $f }
            lappend insts [dict get $d name] $f
        }
        case_clash "nets of cell $name:" $nets
        foreach {n f} $nets {
            if {[string tolower $n] in {0 gnd}} {
                reject $f "" "cell $name has a net named $n: SPICE reads it as the ground node 0, so the circuit simulated would not be the one drawn"
            }
        }
        case_clash "instances of cell $name:" $insts
    }
}

# NAMES: a list NAME FILE ...; refuses the first names that differ only in
# case, naming them and the file of the last one.
proc mice::submission::case_clash {kind names} {
    set by {}
    foreach {n f} $names {
        set k [string tolower $n]
        if {![dict exists $by $k]} { dict set by $k [list $n] ; continue }
        if {$n in [dict get $by $k]} continue
        reject $f "" "$kind [join [linsert [dict get $by $k] end $n] { and }] differ only in case: SPICE reads them as one name, so the circuit simulated would not be the one drawn"
    }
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
    return [list $ports [case_distinct_nodes $text]]
}

# Magic keeps the layout's labels as drawn, so two nets labelled A and a
# are two nets there (and in LVS), and would be one in ngspice, which reads
# names without case.  The extracted TEXT with each later spelling of such
# a name renamed (NAME_caseK), so that the circuit simulated is the one
# laid out, and so is a net labelled 0 or gnd (ngspice's ground); a comment
# line says what was renamed.
proc mice::submission::case_distinct_nodes {text} {
    set lines [split $text \n]
    # (0 and gnd: ngspice's ground, which a net of the cell must not join)
    set first {0 {} gnd {}}
    set rename {}
    # The node words of each element line: R/C its two nodes, a device
    # every word between its name and its model, .subckt its ports.
    set nodes_of {{w} {
        switch -glob -- [string tolower [lindex $w 0]] {
            .subckt { return [lrange $w 2 end] }
            x* {
                set rest [lsearch -all -inline -not -glob [lrange $w 1 end] *=*]
                return [lrange $rest 0 end-1]
            }
            r* - c* { return [lrange $w 1 2] }
        }
        return {}
    }}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string match {\**} [lindex $w 0]]} continue
        foreach nd [apply $nodes_of $w] {
            set k [string tolower $nd]
            if {![dict exists $first $k]} { dict set first $k $nd; continue }
            if {[dict get $first $k] eq $nd || [dict exists $rename $nd]} continue
            set i 1
            while {[dict exists $first [string tolower ${nd}_case$i]]} { incr i }
            dict set rename $nd ${nd}_case$i
            dict set first [string tolower ${nd}_case$i] ${nd}_case$i
        }
    }
    if {![dict size $rename]} { return $text }
    set out [list "* names that differ from another only in case, renamed: [join [lmap {a b} $rename {string cat $a->$b}] {, }]"]
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string match {\**} [lindex $w 0]]} { lappend out $line; continue }
        set nodes [apply $nodes_of $w]
        set k [expr {[string match -nocase .subckt [lindex $w 0]] ? 2 : 1}]
        for {set j 0} {$j < [llength $nodes]} {incr j} {
            set nd [lindex $w [expr {$k + $j}]]
            if {[dict exists $rename $nd]} { lset w [expr {$k + $j}] [dict get $rename $nd] }
        }
        lappend out [join $w]
    }
    return [join $out \n]
}

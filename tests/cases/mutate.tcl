# mutate.tcl -- named mutations that turn a reference submission into a bad
# one.  A case is always derived by script from the committed reference, so
# it follows the reference when the reference changes.

namespace eval mutate {}

# Copy a submission folder (its .sch/.sym/.mag and layout sources) to DEST.
proc mutate::copy_submission {src dest} {
    file delete -force $dest
    file mkdir $dest
    foreach f [glob -nocomplain -directory $src *] {
        file copy $f [file join $dest [file tail $f]]
    }
}

proc mutate::slurp {f} { set h [open $f r]; set s [read $h]; close $h; return $s }
proc mutate::spit {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

# Set PARAM=VALUE on the instance named INST in schematic FILE.  Fails if the
# instance or the parameter is not there, so a case cannot silently become
# a copy of the reference.
proc mutate::sch_param {file inst param value} {
    set out {}
    set hits 0
    set re [string map [list INST $inst] {^C \{[^\}]*\} .* \{name=INST[ \}]}]
    set pre [string map [list PARAM $param] {([ \{])PARAM=[^ \}]+}]
    foreach line [split [slurp $file] \n] {
        if {[regexp $re $line]} {
            set new [regsub $pre $line "\\1$param=$value"]
            if {$new eq $line} { error "mutate: $inst in $file has no $param" }
            set line $new
            incr hits
        }
        lappend out $line
    }
    if {$hits != 1} { error "mutate: instance $inst found $hits times in $file" }
    spit $file [join $out \n]
}

# Rename a port label (ipin/opin/iopin lab=OLD -> lab=NEW) in FILE.
proc mutate::sch_port_rename {file old new} {
    set s [slurp $file]
    set re [string map [list OLD $old] {(C \{devices/(?:i|o|io)pin.sym\} [^\n]*lab=)OLD\M}]
    set n [regsub -all $re $s "\\1$new" s]
    if {$n == 0} { error "mutate: no port $old in $file" }
    spit $file $s
}

# Remove every element line matching PATTERN from FILE (at least one).
proc mutate::sch_delete {file pattern} {
    set lines [split [slurp $file] \n]
    set keep [lsearch -all -inline -not -regexp $lines $pattern]
    if {[llength $keep] == [llength $lines]} { error "mutate: nothing matches $pattern in $file" }
    spit $file [join $keep \n]
}

# Write the case's expectation: what the grader must say of it.
#   rows: {ROW_ID POINT_KEY ...} pairs that must fail (every other row must pass)
#   verdict: graded | rejected;  reason: a pattern the message must match
proc mutate::expect {dest dict} {
    spit [file join $dest EXPECT] "$dict\n"
}

# Remove pin PIN from symbol FILE (its pin box and its text).
proc mutate::sym_delete_pin {file pin} {
    set lines [split [slurp $file] \n]
    set re [string map [list PIN $pin] {^B 5 .*\{name=PIN dir=|^T \{PIN\} }]
    set keep [lsearch -all -inline -not -regexp $lines $re]
    if {[llength $lines] - [llength $keep] < 1} { error "mutate: no pin $pin in $file" }
    spit $file [join $keep \n]
}

# Set PARAM=VALUE in the element block of instance INST in FILE.  xschem
# writes an element's attributes on one line or, as the course bitcell does,
# one per line up to the closing brace; both are handled.  Fails unless the
# instance is found once and the parameter changed.
proc mutate::block_param {file inst param value} {
    set text [slurp $file]
    set re [string map [list INST $inst] {(?n)^C \{[^\}]*\} [^\{]*\{name=INST[\s\}]}]
    if {[regexp -all $re $text] != 1} { error "block_param: instance $inst found [regexp -all $re $text] times in $file" }
    regexp -indices $re $text m
    set start [lindex $m 0]
    # The block ends at the brace closing the attribute list.
    set open [string first "\{name=" $text $start]
    set end [string first "\}" $text $open]
    set block [string range $text $start $end]
    set new [regsub "(\[\\s\{\])$param=\[^\\s\}\]+" $block "\\1$param=$value"]
    if {$new eq $block} { error "block_param: $inst in $file has no $param" }
    spit $file [string replace $text $start $end $new]
}

# Swap the symbol (and model) of instance INST in FILE.
proc mutate::block_symbol {file inst oldsym newsym} {
    set text [slurp $file]
    set re [string map [list OLD $oldsym INST $inst] {(?n)^C \{OLD\}([^\{]*\{name=INST[\s\}])}]
    set n [regsub -all $re $text "C {$newsym}\\1" text]
    if {$n != 1} { error "block_symbol: $oldsym $inst found $n times in $file" }
    spit $file $text
}

# Move the net label (lab_pin) at X Y in FILE from net OLD to NEW: the way to
# rewire one pin of a generated schematic, whose labels sit on the pins.
proc mutate::sch_relabel {file x y old new} {
    set re [string map [list X $x Y $y OLD $old] {(?n)^(C \{devices/lab_pin.sym\} X Y 0 0 \{[^\}]*lab=)OLD\}$}]
    set s [slurp $file]
    if {[regsub -all $re $s "\\1$new\}" s] != 1} { error "mutate: no single $old label at ($x, $y) in $file" }
    spit $file $s
}

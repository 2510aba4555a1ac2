# lab.tcl -- load one lab's four-part bench:
#   bias.spice     supplies, preconditions, loads   (SPICE text, @VDD@ etc. filled in)
#   stimuli.tcl    port-level stimulus description  (steps; drives SPICE and Verilog)
#   extract.meas   .meas lines over ports only      (template, one block per step)
#   constraints.tcl the spec table, online constraints and offline procedures
#
# A loaded lab is a dict; offline procedures live in namespace ::mice::labs::labN.

namespace eval mice::lab {
    variable root [file normalize [file join [file dirname [info script]] .. .. labs]]
    variable loading {}
    namespace export def row online stimulus
}

proc mice::lab::dir {n} {
    variable root
    set d [glob -nocomplain -types d [file join $root lab${n}_*]]
    if {[llength $d] != 1} { error "no lab $n under $root" }
    return [lindex $d 0]
}

proc mice::lab::list_labs {} {
    variable root
    set out {}
    foreach d [lsort [glob -nocomplain -types d [file join $root lab*_*]]] {
        # A lab exists once its four bench parts do.
        set parts [lmap f {bias.spice stimuli.tcl extract.meas constraints.tcl} {file exists [file join $d $f]}]
        if {[regexp {lab(\d+)_} [file tail $d] -> n] && 0 ni $parts} { lappend out $n }
    }
    return [lsort -integer $out]
}

# ---- the constraints.tcl language -------------------------------------
# These procedures are what a constraints.tcl may call while it is loaded.

proc mice::lab::def {body} {
    variable loading
    foreach {k v} $body { dict set loading def $k $v }
}

proc mice::lab::online {name body} {
    variable loading
    dict set body name $name
    foreach k {at meas abort_when message} {
        if {![dict exists $body $k]} { error "online constraint $name: missing '$k'" }
    }
    dict lappend loading online $body
}

proc mice::lab::row {id body} {
    variable loading
    dict set body id $id
    # views: which views a row is graded on (the extracted one exists when
    # the lab has a layout).
    foreach {k d} {reason "" revised_at "" brief_note "" marks 1 views {schematic extracted}} {
        if {![dict exists $body $k]} { dict set body $k $d }
    }
    foreach k {quantity measure unit bound limit brief points} {
        if {![dict exists $body $k]} { error "row $id: missing '$k'" }
    }
    if {[dict get $body bound] ni {max min}} { error "row $id: bound must be max or min" }
    mice::util::unit_scale [dict get $body unit]
    # A limit that differs from the brief's figure needs its written reason.
    if {[dict get $body brief] ne ""} {
        dict for {proc lim} [dict get $body limit] {
            if {$lim != [dict get $body brief] && [dict get $body reason] eq ""} {
                error "row $id: limit $lim at $proc differs from the brief's [dict get $body brief] without a reason"
            }
        }
    }
    dict lappend loading rows $body
}

# ---- the stimuli.tcl language -------------------------------------------

proc mice::lab::stimulus {body} {
    variable loading
    foreach k {period edge start ports steps} {
        if {![dict exists $body $k]} { error "stimulus: missing '$k'" }
    }
    dict set loading stimulus $body
}

# ---- loading ----------------------------------------------------------

proc mice::lab::load {n} {
    variable loading
    set d [dir $n]
    set loading [dict create number $n dir $d rows {} online {} def {}]
    set ns ::mice::labs::lab$n
    namespace eval $ns {}
    # Lab files are the course's own sources (never a student's): they are
    # evaluated in a namespace of their own with the table language imported.
    namespace eval $ns {
        namespace import -force ::mice::lab::def ::mice::lab::row ::mice::lab::online \
            ::mice::lab::stimulus
        namespace import -force ::mice::measure::*
    }
    foreach f {constraints.tcl stimuli.tcl} {
        namespace eval $ns [list source [file join $d $f]]
    }
    set lab $loading
    dict set lab ns $ns
    dict set lab bias [mice::util::slurp [file join $d bias.spice]]
    dict set lab extract [mice::util::slurp [file join $d extract.meas]]
    foreach k {cell ports} {
        if {![dict exists $lab def $k]} { error "lab $n: constraints.tcl defines no '$k'" }
    }
    foreach r [dict get $lab rows] {
        if {[info commands ${ns}::[dict get $r measure]] eq ""} {
            error "lab $n row [dict get $r id]: no offline procedure '[dict get $r measure]'"
        }
    }
    return $lab
}

proc mice::lab::get {lab key {default ""}} {
    if {[dict exists $lab def $key]} { return [dict get $lab def $key] }
    return $default
}

# The PVT points a row is graded at: "full" (nine), "short" (the lab's short
# set), or an explicit list of {process temp ?vdd?}.
proc mice::lab::row_points {lab row} {
    set spec [dict get $row points]
    if {$spec eq "full"} { return [mice::tech::full_points] }
    set pts {}
    foreach p $spec { lappend pts [mice::tech::point {*}$p] }
    return $pts
}

proc mice::lab::short_points {lab} {
    set pts {}
    foreach p [get $lab short {{tt 27}}] { lappend pts [mice::tech::point {*}$p] }
    return $pts
}

# Points to simulate for a corner set: the union of the rows' points,
# restricted to the short set (plus every off-nominal-supply point a row
# names explicitly, such as lab 3's ss/1.08 V write) for "short".
proc mice::lab::sim_points {lab corners} {
    set want {}
    set short [lmap p [short_points $lab] {mice::tech::point_key $p}]
    foreach row [dict get $lab rows] {
        foreach p [row_points $lab $row] {
            set k [mice::tech::point_key $p]
            if {$corners eq "short" && $k ni $short && [dict get $row points] eq "full"} continue
            dict set want $k $p
        }
    }
    return $want
}

proc mice::lab::limit_at {row process} {
    set lim [dict get $row limit]
    if {[dict exists $lim $process]} { return [dict get $lim $process] }
    if {[dict exists $lim *]} { return [dict get $lim *] }
    return ""
}

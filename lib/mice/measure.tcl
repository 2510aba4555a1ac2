# measure.tcl -- helpers for offline constraint procedures.
#
# An offline procedure gets M, the dict of logged measures of one PVT point
# (name -> number, or the word "missing" where ngspice could not measure),
# and returns the row's value in SI units.  It raises an error whose message
# the report shows when the value cannot be formed (a measure missing).

namespace eval mice::measure {
    namespace export value worst best values span
}

# Names in M matching PATTERN, in a stable order; an error if none exist.
proc mice::measure::names {M pattern} {
    set n [lsort -dictionary [dict keys $M $pattern]]
    if {![llength $n]} { error "no measure matches $pattern" }
    return $n
}

proc mice::measure::value {M name} {
    if {![dict exists $M $name]} { error "measure $name was not logged" }
    set v [dict get $M $name]
    if {$v eq "missing"} { error "measure $name could not be taken" }
    return $v
}

proc mice::measure::values {M pattern} {
    set missing {}
    set out {}
    foreach n [names $M $pattern] {
        set v [dict get $M $n]
        if {$v eq "missing"} { lappend missing $n } else { lappend out $v }
    }
    if {[llength $missing]} {
        error "not measured: [join $missing {, }]"
    }
    return $out
}

# The worst (largest) of a family of measures, e.g. every transition's delay.
proc mice::measure::worst {M pattern} {
    tcl::mathfunc::max {*}[values $M $pattern]
}

# The smallest of a family of measures.
proc mice::measure::best {M pattern} {
    tcl::mathfunc::min {*}[values $M $pattern]
}

# Largest minus smallest.
proc mice::measure::span {M pattern} {
    set v [values $M $pattern]
    expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}
}

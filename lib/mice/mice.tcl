# mice.tcl -- the MiCE grader library: loads its parts in order.
package require Tcl 8.6
package provide mice 0.1

namespace eval mice {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

foreach part {tech util measure lab stim submission sim bench report grade physical mc verilog handover unmet} {
    set f [file join $mice::libdir $part.tcl]
    if {[file exists $f]} { source $f }
}
unset part f
# the kit's model library, cut to the course's devices (tech.tcl)
mice::tech::use_course_models [file join $mice::root runs kit-models]
expr {srand([clock clicks])}

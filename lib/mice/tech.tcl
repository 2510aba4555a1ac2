# tech.tcl -- every technology fact MiCE relies on, in one place.
# Labs and graders ask here; nothing else names a PDK path, a model or a corner.

namespace eval mice::tech {
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk sky130A
    variable kit [file join $pdk_root $pdk]

    # ngspice: the combined library loads in ~4 s (the ngspice/ one in ~17 s).
    # Runs use the course's cut of it (course_models, below) where it can be
    # built: the same files, less the model families no lab cell can use.
    variable kit_spice_lib [file join $kit libs.tech combined sky130.lib.spice]
    variable spice_lib $kit_spice_lib
    variable spinit [file join $kit libs.tech ngspice spinit]
    variable xschemrc [file join $kit libs.tech xschem xschemrc]
    variable magicrc [file join $kit libs.tech magic sky130A.magicrc]
    variable netgen_setup [file join $kit libs.tech netgen sky130A_setup.tcl]
    variable klayout_drc [file join $kit libs.tech klayout drc sky130A_mr.drc]

    variable vdd_nominal 1.2

    # Process corners and temperatures of the course (brief: tt, ss, ff at -40 and 85 C).
    variable processes {tt ss ff}
    variable temps {-40 27 85}

    # Devices a lab cell may use.  L in um; W is total width.
    #   kind: n or p; lmin: the course minimum (pfet lvt L >= 0.35 um by brief).
    variable devices {
        sky130_fd_pr__nfet_01v8_lvt {kind n lmin 0.15 wmin 0.42}
        sky130_fd_pr__pfet_01v8_lvt {kind p lmin 0.35 wmin 0.42}
        sky130_fd_pr__pfet_01v8     {kind p lmin 0.15 wmin 0.42}
    }
    # Every lab allows the lvt pair; the header device only where a lab says so.
    variable default_devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
}

# A PVT point is a dict {process tt temp 27 vdd 1.2}; its key names run folders.
proc mice::tech::point {process temp {vdd ""}} {
    variable vdd_nominal
    if {$vdd eq ""} { set vdd $vdd_nominal }
    return [dict create process $process temp $temp vdd $vdd]
}

proc mice::tech::point_key {p} {
    set t [dict get $p temp]
    set t [expr {$t < 0 ? "m[expr {-$t}]" : $t}]
    return "[dict get $p process]_${t}C_[string map {. p} [dict get $p vdd]]V"
}

proc mice::tech::point_label {p} {
    return "[dict get $p process] [dict get $p temp]C [dict get $p vdd]V"
}

# The nine PVT points at nominal supply.
proc mice::tech::full_points {{vdd ""}} {
    variable processes
    variable temps
    set pts {}
    foreach p $processes {
        foreach t $temps { lappend pts [point $p $t $vdd] }
    }
    return $pts
}

proc mice::tech::device_info {model} {
    variable devices
    if {[dict exists $devices $model]} { return [dict get $devices $model] }
    return {}
}

# A run folder's .spiceinit: the kit's spinit, plus one thread per ngspice.
# ngspice ignores OMP_NUM_THREADS and otherwise keeps two threads busy per
# run (BSIM4's parallel loads), which doubles the CPU a run takes from the
# others: runs are already parallel, one per job.
proc mice::tech::write_spiceinit {dir} {
    variable spinit
    set f [open $spinit r]; set text [read $f]; close $f
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f $text
    puts $f "* MiCE: one thread per run (the runs themselves go in parallel)"
    puts $f "set num_threads=1"
    close $f
}

# The course's cut of the kit's combined model library, built once per
# machine under DIR (outside the repository's sources, never committed):
# the kit's own files, linked, except that models_fet.spice keeps only the
# subcircuits of the course's devices (mice::tech::devices) and each corner
# section leaves out the bipolar, diode, resistor, capacitor, specialised-
# cell, rescap and discrete (special, RF, legacy, SONOS) model files, which
# no lab cell can instantiate, keeping corners/all.spice (the geometry
# scale).  Nothing of a kept model changes, so a run gives the same figures
# (01_library test models-cut: the same measures, digit for digit, at every
# corner and in a Monte Carlo sample); ngspice loaded it in 0.8 s instead
# of 8 (2026-12-16).  Returns the cut's sky130.lib.spice; an error if the
# kit's files are not as expected.
proc mice::tech::course_models {dir} {
    variable kit_spice_lib
    variable devices
    set src [file dirname $kit_spice_lib]
    set fet [file join $src continuous models_fet.spice]
    set key [lindex [exec sha256sum << [join [list cut-2 [dict keys $devices] \
        [file size $kit_spice_lib] [file mtime $kit_spice_lib] [file size $fet] [file mtime $fet]] \x00]] 0]
    set out [file join $dir [string range $key 0 15]]
    set lib [file join $out sky130.lib.spice]
    if {[file exists $lib]} { return $lib }
    set tmp $out.[pid].[clock microseconds]
    file mkdir [file join $tmp continuous]
    foreach f [glob -directory $src *] {
        if {[file tail $f] in {continuous sky130.lib.spice}} continue
        file link -symbolic [file join $tmp [file tail $f]] $f
    }
    foreach f [glob -directory [file join $src continuous] *] {
        if {[file tail $f] eq "models_fet.spice"} continue
        file link -symbolic [file join $tmp continuous [file tail $f]] $f
    }
    # the course's devices' subcircuits, whole
    set h [open $fet r]; set text [read $h]; close $h
    set keep ""
    set found {}
    set in 0
    foreach line [split $text \n] {
        if {!$in && [regexp {^\.subckt\s+(\S+)} $line -> name] && [dict exists $devices $name]} { set in 1; lappend found $name }
        if {$in} {
            append keep $line \n
            if {[string match .ends* $line]} { set in 0 }
        }
    }
    if {[lsort $found] ne [lsort [dict keys $devices]]} {
        file delete -force $tmp
        error "the kit's models_fet.spice holds [join $found {, }], not every course device"
    }
    set h [open [file join $tmp continuous models_fet.spice] w]; puts -nonewline $h $keep; close $h
    set h [open $kit_spice_lib r]; set text [read $h]; close $h
    set cut {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(continuous/models_(bjt|diodes|resistors|capacitors)\.spice|corners/[^/]+/specialized_cells\.spice|rescap/)} $line]} continue
        # a corner's discrete-device file (special SRAM, RF, legacy and
        # SONOS models) keeps only what every corner shares: all.spice
        # (the geometry scale)
        if {[regexp {^\.include\s+corners/[a-z]+\.spice\s*$} $line]} { set line ".include corners/all.spice" }
        lappend cut $line
    }
    set h [open [file join $tmp sky130.lib.spice] w]; puts -nonewline $h [join $cut \n]; close $h
    # another grader may have built it meanwhile: the first rename wins
    if {[catch {file rename $tmp $out}]} { file delete -force $tmp }
    if {![file exists $lib]} { error "could not build the course's model cut in $dir" }
    return $lib
}

# Use the cut where it can be built (MICE_KIT_MODELS=1 keeps the kit's own
# library, for a comparison).
proc mice::tech::use_course_models {dir} {
    variable spice_lib
    variable kit_spice_lib
    if {[info exists ::env(MICE_KIT_MODELS)] && $::env(MICE_KIT_MODELS) eq "1"} { set spice_lib $kit_spice_lib; return }
    if {[catch {course_models $dir} lib]} { set spice_lib $kit_spice_lib } else { set spice_lib $lib }
}

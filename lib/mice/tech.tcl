# tech.tcl -- every technology fact MiCE relies on, in one place.
# Labs and graders ask here; nothing else names a PDK path, a model or a corner.

namespace eval mice::tech {
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk sky130A
    variable kit [file join $pdk_root $pdk]

    # ngspice: the combined library loads in ~4 s (the ngspice/ one in ~17 s).
    variable spice_lib [file join $kit libs.tech combined sky130.lib.spice]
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

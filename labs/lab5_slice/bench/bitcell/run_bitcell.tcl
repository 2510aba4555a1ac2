#!/usr/bin/env tclsh
# MiCE lab 5 -- 6T bitcell characterisation runner.
#
#   tclsh run_bitcell.tcl ?-out DIR? ?-cell NETLIST? ?-subckt NAME? ?-q NET? ?-qb NET?
#                         ?-jobs N? ?-points {{corner temp vdd} ...}? ?-quick? ?-layout?
#                         ?-mc N? ?-mcpoint {tt_mm 27 1.2}? ?-seed FIRST?
#
# Measures, per PVT point: read SNM and hold SNM (butterfly, largest square),
# bitline-sweep write trip, wordline-sweep write trip, read current, read
# disturb and write time.  Default cell: the xschem schematic
# labs/lab5_slice/reference/bitcell.sch, netlisted into the run folder.
# -cell may name any SPICE file holding the subckt (e.g. the extracted layout);
# -q/-qb name the storage nodes inside it (needed to open the loop for SNM
# and to set the initial state).
# -layout: extract reference/bitcell.mag with Magic (device geometry and
# parasitic capacitances, cthresh 0) into the run folder and use that netlist.
# -mc N: N Monte Carlo runs (local mismatch, corner tt_mm unless -mcpoint),
# seeds FIRST..FIRST+N-1 (default FIRST=1), split over the jobs; reports mean,
# sigma and worst of read SNM, hold SNM and BL write trip, and how many seeds
# miss the targets.  With -mc the corner table is not run.
# Every file written goes under -out (default: a fresh folder under /tmp).
# Exit status: 0 if every check passed, 1 if any failed, 2 on a tool error.

set here [file dirname [file normalize [info script]]]
set repo [file normalize [file join $here .. .. .. ..]]
set pdk  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set lib  $pdk/sky130A/libs.tech/combined/sky130.lib.spice

array set opt [list -out "" -cell "" -subckt bitcell -q Q -qb QB -jobs 8 -points "" -quick 0 -layout 0 \
                   -mc 0 -mcpoint {tt_mm 27 1.2} -seed 1]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-quick"} { set opt(-quick) 1; continue }
    if {$a eq "-layout"} { set opt(-layout) 1; continue }
    if {![info exists opt($a)]} { puts stderr "unknown option $a"; exit 2 }
    set opt($a) [lindex $argv [incr i]]
}
if {$opt(-out) eq ""} { set opt(-out) /tmp/mice_bitcell.[pid].[clock seconds] }
set out [file normalize $opt(-out)]
if {[string first $repo/ $out/] == 0} { puts stderr "refusing to write run folders inside the repository ($out)"; exit 2 }
file mkdir $out

# Nine PVT points of the course at 1.2 V, the lab 3 write corner (ss, 1.08 V),
# and the two skewed corners at 27 C for information.
if {$opt(-points) eq ""} {
    if {$opt(-quick)} {
        set opt(-points) {{tt 27 1.2} {ss -40 1.08} {ff -40 1.2}}
    } else {
        foreach c {tt ss ff} { foreach t {-40 27 85} { lappend opt(-points) [list $c $t 1.2] } }
        foreach t {-40 27 85} { lappend opt(-points) [list ss $t 1.08] }
        lappend opt(-points) {sf 27 1.2} {fs 27 1.2}
    }
}

# ---------------------------------------------------------------- the cell
if {$opt(-layout)} {
    file mkdir $out/extract
    file copy -force $repo/labs/lab5_slice/reference/bitcell.mag $out/extract/bitcell.mag
    set f [open $out/extract/ext.tcl w]
    puts $f "load bitcell\nselect top cell\nextract all\next2spice subcircuit top on\next2spice cthresh 0\next2spice -o bitcell_pex.spice\nquit -noprompt"
    close $f
    catch {exec sh -c "cd $out/extract && magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc ext.tcl > ext.log 2>&1 < /dev/null"}
    if {![file exists $out/extract/bitcell_pex.spice]} { puts stderr "extraction failed (see $out/extract/ext.log)"; exit 2 }
    set opt(-cell) $out/extract/bitcell_pex.spice
}
if {$opt(-cell) eq ""} {
    file mkdir $out/netlist
    set sch $repo/labs/lab5_slice/reference/bitcell.sch
    if {[catch {exec xschem -n -s -q -x --rcfile $pdk/sky130A/libs.tech/xschem/xschemrc \
                    --tcl "set top_subckt 1" -o $out/netlist $sch >& $out/netlist/xschem.log} err]} {
        if {![file exists $out/netlist/bitcell.spice]} { puts stderr "xschem failed: $err"; exit 2 }
    }
    set opt(-cell) $out/netlist/bitcell.spice
}
set fh [open $opt(-cell)]; set text [read $fh]; close $fh
# join continuation lines, uncomment xschem's top-level **.subckt/**.ends
set lines {}
foreach l [split $text \n] {
    if {[regexp {^\*\*(\.subckt|\.ends)(.*)$} $l -> k rest]} { set l "$k$rest" }
    # Magic's trailing "**FLOATING" notes are not comments to ngspice
    if {![string match {\**} $l]} { regsub {\s+\*\*.*$} $l "" l }
    if {[string index $l 0] eq "+" && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $l 1 end]"
    } else { lappend lines $l }
}
set sub {}; set ports {}; set in 0
foreach l $lines {
    if {[regexp -nocase "^\\.subckt\\s+$opt(-subckt)\\s+(.*)\$" $l -> p]} {
        set in 1; set ports [regexp -all -inline {[^\s=]+(?=\s|$)} [regsub -all {\S+=\S+} $p ""]]
        lappend sub $l; continue
    }
    if {$in} { lappend sub $l; if {[regexp -nocase {^\.ends} $l]} { break } }
}
if {!$in} { puts stderr "subckt $opt(-subckt) not found in $opt(-cell)"; exit 2 }
foreach need {BL BLB WL VDD VSS} {
    if {[lsearch -nocase $ports $need] < 0} { puts stderr "port $need missing from $opt(-subckt) ($ports)"; exit 2 }
}
# opened copy: gates tied to Q become QIN, gates tied to QB become QBIN
set open {}; set ngate 0
foreach l $sub {
    if {[regexp -nocase "^\\.subckt\\s+$opt(-subckt)\\s" $l]} {
        lappend open ".subckt bitcell_open [join $ports] QIN QBIN"; continue
    }
    if {[regexp -nocase {^[xm]} $l]} {
        set t [regexp -all -inline {\S+} $l]
        set g [lindex $t 2]
        if {[string equal -nocase $g $opt(-q)]}  { lset t 2 QIN;  incr ngate }
        if {[string equal -nocase $g $opt(-qb)]} { lset t 2 QBIN; incr ngate }
        set l [join $t]
    }
    lappend open $l
}
if {$ngate < 4} { puts stderr "only $ngate gates found on $opt(-q)/$opt(-qb): cannot open the loop"; exit 2 }

proc portlist {ports map} {
    set r {}
    foreach p $ports {
        set k [string toupper $p]
        if {[dict exists $map $k]} { lappend r [dict get $map $k] } else { lappend r nc_[incr ::ncn] }
    }
    return [join $r]
}
set ::ncn 0
set subst [list @LIB@ $lib @Q@ [string tolower $opt(-q)] @QB@ [string tolower $opt(-qb)] @CELL@ $opt(-subckt)]
lappend subst @XR_PORTS@ "[portlist $ports {BL bl BLB blb WL wlr VDD vdd VSS vss}] in in"
lappend subst @XH_PORTS@ "[portlist $ports {BL bl BLB blb WL wlh VDD vdd VSS vss}] in in"
foreach k {1 2 3 4} {
    lappend subst @X${k}_PORTS@ [portlist $ports [list BL bl$k BLB blb$k WL wl$k VDD vdd VSS vss]]
}
lappend subst @X5_PORTS@ [portlist $ports [list BL bl5 BLB blb5 WL wl5 VDD vdd5 VSS vss]]

# ---------------------------------------------------------------- run folders
set jobs {}
if {$opt(-mc) > 0} {
    lassign $opt(-mcpoint) corner temp vdd
    set n $opt(-mc); set nj [expr {min($opt(-jobs), $n)}]
    set first $opt(-seed)
    for {set j 0} {$j < $nj} {incr j} {
        set s0 [expr {$first + ($n*$j)/$nj}]; set s1 [expr {$first + ($n*($j+1))/$nj - 1}]
        set d $out/mc_$j
        file mkdir $d
        file copy -force $pdk/sky130A/libs.tech/ngspice/spinit $d/.spiceinit
        set f [open $d/cell.spice w]; puts $f [join $sub \n]; close $f
        set f [open $d/cell_open.spice w]; puts $f [join $open \n]; close $f
        set m [concat $subst [list @CORNER@ $corner @TEMP@ $temp @VDD@ $vdd @START@ $s0 @END@ $s1]]
        set f [open $here/mc.cir.in]; set t [read $f]; close $f
        set f [open $d/mc.cir w]; puts -nonewline $f [string map $m $t]; close $f
        lappend jobs [list $d mc]
    }
    set opt(-points) {}
}
foreach pt $opt(-points) {
    lassign $pt corner temp vdd
    set d $out/${corner}_${temp}_${vdd}
    file mkdir $d
    file copy -force $pdk/sky130A/libs.tech/ngspice/spinit $d/.spiceinit
    set f [open $d/cell.spice w]; puts $f [join $sub \n]; close $f
    set f [open $d/cell_open.spice w]; puts $f [join $open \n]; close $f
    set m [concat $subst [list @CORNER@ $corner @TEMP@ $temp @VDD@ $vdd @HALF@ [expr {$vdd/2.0}]]]
    foreach deck {snm dyn} {
        set f [open $here/$deck.cir.in]; set t [read $f]; close $f
        set f [open $d/$deck.cir w]; puts -nonewline $f [string map $m $t]; close $f
        lappend jobs [list $d $deck]
    }
}

set running 0; set queue $jobs
proc launch {} {
    global queue running opt
    while {$running < $opt(-jobs) && [llength $queue]} {
        set queue [lassign $queue j]; lassign $j d deck
        set ch [open "|sh -c {cd $d && ngspice -b $deck.cir > $deck.log 2>&1; echo done}" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list done $ch]
        incr running
    }
    if {$running == 0} { set ::finished 1 }
}
proc done {ch} {
    global running
    read $ch
    if {[eof $ch]} { catch {close $ch}; incr running -1; launch }
}
set t0 [clock milliseconds]
launch
vwait finished
set elapsed [expr {([clock milliseconds] - $t0) / 1000.0}]

# ---------------------------------------------------------------- extraction
# largest square between the two VTCs in each lobe (45-degree rotation)
proc snm {xs1 ys1 xs2 ys2} {
    # curve A: points (x,y); curve B: points (x,y).  u=(x-y)/sqrt2, v=(x+y)/sqrt2
    set s [expr {sqrt(2.0)}]
    foreach c {A B} xs [list $xs1 $xs2] ys [list $ys1 $ys2] {
        set pts {}
        foreach x $xs y $ys { lappend pts [list [expr {($x-$y)/$s}] [expr {($x+$y)/$s}]] }
        set P($c) [lsort -real -index 0 $pts]
    }
    set lo [expr {max([lindex $P(A) 0 0], [lindex $P(B) 0 0])}]
    set hi [expr {min([lindex $P(A) end 0], [lindex $P(B) end 0])}]
    set dmax -1e9; set dmin 1e9
    for {set i 0} {$i <= 600} {incr i} {
        set u [expr {$lo + ($hi-$lo)*$i/600.0}]
        set d [expr {[interp $P(A) $u] - [interp $P(B) $u]}]
        if {$d > $dmax} { set dmax $d }
        if {$d < $dmin} { set dmin $d }
    }
    # both lobes must exist (bistable); side = diagonal/sqrt2
    set l1 [expr {$dmax/$s}]; set l2 [expr {-$dmin/$s}]
    return [expr {max(0.0, min($l1, $l2))}]
}
proc interp {pts u} {
    set n [llength $pts]; set a 0; set b [expr {$n-1}]
    while {$b - $a > 1} {
        set m [expr {($a+$b)/2}]
        if {[lindex $pts $m 0] <= $u} { set a $m } else { set b $m }
    }
    lassign [lindex $pts $a] u0 v0; lassign [lindex $pts $b] u1 v1
    if {$u1 == $u0} { return $v0 }
    return [expr {$v0 + ($v1-$v0)*($u-$u0)/($u1-$u0)}]
}
proc meas {log name} {
    if {![file exists $log]} { return "" }
    set f [open $log]; set t [read $f]; close $f
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $t -> v]} { return $v }
    return ""
}

# Targets (fixed in bitcell-analysis.md, section "Targets").
set LIM(rsnm) 0.120   ;# read SNM >= 120 mV at every point (10 % of VDD)
set LIM(hsnm) 0.300   ;# hold SNM >= 300 mV at every point
set LIM(bltrip) 0.120 ;# BL write trip >= 120 mV at every point (incl. ss 1.08 V)
set LIM(iread) 20e-6  ;# read current >= 20 uA (lab 4: 100 mV on the bitline in 1 ns)
set LIM(twrite) 200e-12 ;# cell flips within 200 ps of WL 50 % with BL held at 0

set fail 0
if {$opt(-mc) > 0} {
    set rs {}; set hs {}; set bl {}; set missing 0
    set miss [dict create rsnm 0 hsnm 0 bltrip 0]
    for {set j 0} {$j < [llength $jobs]} {incr j} {
        set d $out/mc_$j
        set w {}
        if {[file exists $d/mc_write.txt]} {
            set f [open $d/mc_write.txt]
            foreach l [split [read $f] \n] { if {[regexp {^MCW (\d+) (\S+)} $l -> k v] && [string is double $v]} { dict set w $k $v } }
            close $f
        }
        foreach df [lsort -dictionary [glob -nocomplain $d/mc_*.dat]] {
            regexp {mc_(\d+)\.dat$} $df -> k
            set f [open $df]; set xs {}; set rq {}; set rqb {}; set hq {}; set hqb {}
            foreach l [split [read $f] \n] {
                set t [regexp -all -inline {\S+} $l]
                if {[llength $t] < 8 || ![string is double [lindex $t 0]]} continue
                lappend xs [lindex $t 0]; lappend rq [lindex $t 1]; lappend rqb [lindex $t 3]
                lappend hq [lindex $t 5]; lappend hqb [lindex $t 7]
            }
            close $f
            set r [snm $rq $xs $xs $rqb]; set h [snm $hq $xs $xs $hqb]
            lappend rs $r; lappend hs $h
            if {$r < $LIM(rsnm)} { dict incr miss rsnm }
            if {$h < $LIM(hsnm)} { dict incr miss hsnm }
            if {[dict exists $w $k]} {
                set b [dict get $w $k]; lappend bl $b
                if {$b < $LIM(bltrip)} { dict incr miss bltrip }
            } else { dict incr miss bltrip; incr missing }
        }
    }
    proc stats {l} {
        set n [llength $l]; if {$n == 0} { return {0 0 0 0} }
        set m [expr {[tcl::mathop::+ {*}$l]/double($n)}]
        set v 0.0; foreach x $l { set v [expr {$v + ($x-$m)**2}] }
        set sd [expr {$n > 1 ? sqrt($v/($n-1)) : 0.0}]
        return [list $n $m $sd [tcl::mathfunc::min {*}$l]]
    }
    set got [llength $rs]
    puts "cell: $opt(-cell)"
    puts "Monte Carlo $opt(-mcpoint), seeds $opt(-seed)..[expr {$opt(-seed)+$opt(-mc)-1}], $got of $opt(-mc) runs returned"
    puts "| quantity | n | mean (mV) | sigma (mV) | worst (mV) | mean-3sigma (mV) | runs below target |"
    puts "|---|---|---|---|---|---|---|"
    foreach {name l k} [list "read SNM" $rs rsnm "hold SNM" $hs hsnm "BL write trip" $bl bltrip] {
        lassign [stats $l] n m sd mn
        puts [format "| %s | %d | %.1f | %.1f | %.1f | %.1f | %d (target %.0f mV) |" $name $n [expr {$m*1e3}] [expr {$sd*1e3}] [expr {$mn*1e3}] [expr {($m-3*$sd)*1e3}] [dict get $miss $k] [expr {$LIM($k)*1e3}]]
    }
    if {$got < $opt(-mc) || [dict get $miss rsnm] || [dict get $miss hsnm] || [dict get $miss bltrip]} { set fail 1 }
    puts "run folder: $out  ([llength $jobs] ngspice processes, $elapsed s)"
    puts [expr {$fail ? "RESULT: FAIL" : "RESULT: PASS"}]
    exit $fail
}
set rows {}
foreach pt $opt(-points) {
    lassign $pt corner temp vdd
    set d $out/${corner}_${temp}_${vdd}
    set r [dict create pt "$corner $temp $vdd"]
    # SNM
    set rs ""; set hs ""
    if {[file exists $d/snm.dat]} {
        set f [open $d/snm.dat]; set xs {}; set rq {}; set rqb {}; set hq {}; set hqb {}
        foreach l [split [read $f] \n] {
            set t [regexp -all -inline {\S+} $l]
            if {[llength $t] < 8 || ![string is double [lindex $t 0]]} continue
            lappend xs [lindex $t 0]; lappend rq [lindex $t 1]; lappend rqb [lindex $t 3]
            lappend hq [lindex $t 5]; lappend hqb [lindex $t 7]
        }
        close $f
        if {[llength $xs] > 10} {
            # VTC1: Q=f(QBIN=in) -> points (Q, in); VTC2: QB=g(QIN=in) -> points (in, QB)
            set rs [snm $rq $xs $xs $rqb]
            set hs [snm $hq $xs $xs $hqb]
        }
    }
    set log $d/dyn.log
    set bl [meas $log bltrip]; set wl [meas $log wltrip]; set ir [meas $log iread]
    set vd [meas $log vdisturb]; set tw [meas $log twrite]; set q4 [meas $log q4end]; set qb3 [meas $log qb3end]
    set il [meas $log ileak]
    dict set r rsnm $rs; dict set r hsnm $hs; dict set r bltrip $bl; dict set r wltrip $wl
    dict set r iread [expr {$ir eq "" ? "" : abs($ir)}]; dict set r vdist $vd; dict set r twrite $tw; dict set r ileak $il
    # checks
    set v {}
    if {$rs eq "" || $rs < $LIM(rsnm)} { lappend v rsnm }
    if {$hs eq "" || $hs < $LIM(hsnm)} { lappend v hsnm }
    if {$bl eq "" || $bl < $LIM(bltrip)} { lappend v bltrip }
    if {$ir eq "" || abs($ir) < $LIM(iread)} { lappend v iread }
    if {$tw eq "" || $tw > $LIM(twrite) || $q4 eq "" || $q4 > 0.1*$vdd} { lappend v write }
    if {$qb3 eq "" || $qb3 < 0.9*$vdd} { lappend v readflip }
    dict set r fails $v
    if {[llength $v]} { set fail 1 }
    lappend rows $r
}
proc mv {x {scale 1000.0} {fmt %.0f}} { if {$x eq ""} { return "--" }; return [format $fmt [expr {$x*$scale}]] }
set hdr "| corner | T (C) | VDD (V) | read SNM (mV) | hold SNM (mV) | BL write trip (mV) | WL write trip (mV) | WL margin (mV) | I_read (uA) | read bump (mV) | t_write (ps) | I_leak hold (nA) | verdict |"
set sep "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
set tab [list $hdr $sep]
foreach r $rows {
    lassign [dict get $r pt] c t v
    set wl [dict get $r wltrip]
    set wm [expr {$wl eq "" ? "--" : [format %.0f [expr {($v-$wl)*1000}]]}]
    set fl [dict get $r fails]
    lappend tab "| $c | $t | $v | [mv [dict get $r rsnm]] | [mv [dict get $r hsnm]] | [mv [dict get $r bltrip]] | [mv $wl] | $wm | [mv [dict get $r iread] 1e6 %.1f] | [mv [dict get $r vdist]] | [mv [dict get $r twrite] 1e12 %.0f] | [mv [dict get $r ileak] 1e9 %.2f] | [expr {[llength $fl] ? "FAIL ([join $fl ,])" : "pass"}] |"
}
set lim "Targets: read SNM >= [mv $LIM(rsnm)] mV, hold SNM >= [mv $LIM(hsnm)] mV, BL write trip >= [mv $LIM(bltrip)] mV, I_read >= [mv $LIM(iread) 1e6] uA, t_write <= [mv $LIM(twrite) 1e12] ps, no flip on read."
set f [open $out/results.md w]
puts $f "Cell: $opt(-cell) (subckt $opt(-subckt), storage nodes $opt(-q)/$opt(-qb))\n"
puts $f [join $tab \n]; puts $f "\n$lim"; close $f
puts "cell: $opt(-cell)"
puts [join $tab \n]
puts $lim
puts "run folder: $out  ([llength $jobs] ngspice runs, $elapsed s)"
puts [expr {$fail ? "RESULT: FAIL" : "RESULT: PASS"}]
exit $fail

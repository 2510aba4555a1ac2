# layout_faults.tcl -- the fault planter's helpers, shared by the layout-fault
# generators (gen_lab234_layout_faults.tcl, gen_lab8_layout_faults.tcl,
# gen_lab6_cases.tcl):
# find geometry in a .mag file, edit a case's layout with a Magic script,
# and the planted faults the labs share (a layout-only resize, a contact
# removed, a metal2 bridge, a metal2 spacing cut).  Sourced, not run; the
# sourcing script sets OUT (the cases' folder).

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root lib mice physical.tcl]
source [file join $here mutate.tcl]
set labs [file join $root labs]

proc rects {file layer} { mice::physical::mag_rects $file [list $layer] }
proc box {x1 y1 x2 y2} { format "box values %.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2 }

# Run a Magic script inside a case's layout folder (only that folder on the
# search path: the kit's libraries hold cells of the same names).
proc magic_edit {dir script} {
    set f [file join $dir mice_fault.tcl]
    mutate::spit $f "path search .\n$script\nquit -noprompt\n"
    set r [mice::physical::run $dir 120 [list magic -dnull -noconsole -rcfile [mice::physical::magicrc] $f] [file join $dir mice_fault.log]]
    file delete $f [file join $dir mice_fault.log]
    if {[dict get $r status] ne "ok"} { error "magic edit in $dir failed: $r" }
}

proc plant {lab name} {
    global labs out
    set ref [glob -directory $labs lab${lab}_*]
    set d [file join $out lab$lab $name]
    mutate::copy_submission [file join $ref reference] $d
    return $d
}
proc expect_lvs {d lab} { mutate::expect $d [list lab $lab verdict graded checks_fail {lvs} extracted_lost 1] }
# Edit CELL in case D's layout folder: load, the Magic commands STEPS, save.
proc edit {d cell steps} {
    magic_edit [file join $d layout] [join [concat [list "load $cell"] $steps [list "save $cell"]] \n]
}
# Remove contact C (x1 y1 x2 y2) of TYPE, keeping its diffusion DIFF and its
# li (erasing a contact takes its li too).
proc open_contact {c type diff} {
    list [box {*}$c] "erase $type" "paint $diff" "paint locali"
}
# The metal2 piece through (x, y).
proc m2_at {m2 x y} {
    foreach r $m2 { lassign $r x1 y1 x2 y2; if {$x1 <= $x && $x2 >= $x && $y1 <= $y && $y2 >= $y} { return $r } }
    error "no metal2 at ($x, $y)"
}
# A metal2 bridge from piece a to piece b (b right of a) at y..y+h; nothing
# else may lie in its way.
proc m2_bridge {m2 a b y h} {
    set xa [lindex $a 2]; set xb [lindex $b 0]
    foreach r $m2 {
        lassign $r x1 y1 x2 y2
        if {$x1 < $xb && $x2 > $xa && $y1 < $y + $h && $y2 > $y} { error "metal2 in the bridge's way: $r" }
    }
    list [box [expr {$xa - 0.01}] $y [expr {$xb + 0.01}] [expr {$y + $h}]] "paint metal2"
}
# The column-pitch cells (labs 2, 3): BL (metal2 at x = 0.485) widened by
# 0.11 um towards VSS (x = 0) over y1..y2, an illegal spacing, no short.
proc spacing_cut {d lab cell m2 y1 y2} {
    set ym [expr {($y1 + $y2) / 2.0}]
    set bl [m2_at $m2 0.485 $ym]; set vss [m2_at $m2 0.0 $ym]
    if {[lindex $bl 0] - [lindex $vss 2] - 0.11 >= 0.14} { error "lab $lab: BL to VSS spacing would stay legal" }
    edit $d $cell [list [box [expr {[lindex $bl 0] - 0.11}] $y1 [lindex $bl 0] $y2] "paint metal2"]
    mutate::expect $d [list lab $lab verdict graded checks_fail {drc}]
}

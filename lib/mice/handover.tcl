# handover.tcl -- the hand-over views of a lab's top cell (lab 5, the slice):
# a behavioural Verilog model whose delays are back-annotated from the
# measured rows, a datasheet, and (once the cell has a layout) the LEF, with
# checks that the views agree with each other and with the cell.
#
#   grade report (rows, runs) --annotate--> OUT/handover/CELL.v
#                             --tabulate--> OUT/handover/CELL_datasheet.md
#   layout (CELL.mag)         --Magic lef write--> OUT/handover/CELL.lef
#   the graded netlist        --characterised (lib/mice/liberty.tcl)-->
#                                OUT/handover/CELL.lib (tt 27 C), CELL_<point>.lib
#   checks: Verilog port list = symbol pins; LEF SIZE = layout bounding box;
#           LEF pins = symbol pins; the model, driven in Icarus by the lab's
#           own stimulus (stimuli.tcl), reads the pattern back and reproduces
#           the annotated figures through the lab's own offline procedures;
#           each Liberty file is read by OpenSTA and Yosys, its pins equal the
#           symbol's, the model's and the LEF's, its arcs are all there, its
#           access table and sleep leakage agree with the graded t_access and
#           i_sleep rows, and its figures are the characterisation's.
#
# The lab says what to annotate and how to describe its pins in a section of
# its constraints.tcl:
#   variable handover {
#       function TEXT            the datasheet's function paragraph
#       pins {PIN TEXT ...}      one line per port of the contract
#       annotate {PARAM ROW ...} model parameter <- row (min:typ:max =
#                                fastest ff : tt 27 C : slowest ss point)
#       energy_measure NAME      optional: a logged charge measure (INTEG
#       energy_cycles N          of i(VDD)) and the cycles it covers
#   }
# and sets `handover 1` in its def.
#
# API
#   mice::handover::views LAB SUBDIR REP OUT ?FORCE?
#       -> "" when the submission does not pass (no views for it), else a
#          check dict {pass marks 0 marks_max 0 summary details files {...}}
#          for the report's checks.  Never throws for a submission's fault.
#          FORCE 1 (staff writing the lab's own reference, `--write`): the
#          views of a graded submission that misses rows are written too,
#          from its circuit view's measured figures, and the datasheet says
#          which rows it misses (the block is not signed off).  The grade
#          itself never forces.
#   tclsh lib/mice/handover.tcl LAB SUBDIR [--corners short|full] [--jobs N]
#          [--out DIR] [--write]
#       grade, then write the views; --write copies the model and the
#       datasheet to labs/labN_*/handover/ (the lab's reference only).
#
# The grader's hook (grade.tcl, mice::grade::run, just before finish):
#   if {[mice::lab::get $lab handover 0]} {
#       set hv [mice::handover::views $lab $subdir $rep $out]
#       if {$hv ne ""} { dict set rep checks handover $hv }
#   }
# and "handover" in mice.tcl's list of parts.

# The Liberty view's characterisation and checks.
if {[info commands mice::liberty::view] eq ""} { source [file join [file dirname [file normalize [info script]]] liberty.tcl] }

namespace eval mice::handover {
    # |model / circuit - 1| allowed, in %: the model's inputs switch at the
    # stimulus sources' 50 % points (no bench driver), so a figure between two
    # different input pins (SLEEP to a read's data) differs by the drivers'
    # skew (SLEEP's heavy pin: ~0.3 ns of 4 ns).
    variable tolerance 10.0
    # watchdogs against a hung tool, not limits
    variable iverilog_s 600
    variable vvp_s 600
}

# ---- the lab's section and the report's figures --------------------------

proc mice::handover::spec {lab} {
    set var [dict get $lab ns]::handover
    if {![info exists $var]} { error "lab [dict get $lab number] has no handover section in constraints.tcl" }
    return [dict merge {function "" pins {} annotate {} energy_measure "" energy_cycles 1} [set $var]]
}

# The view whose figures are handed over: the extracted layout where the
# report has it, else the schematic.
# The report REP as if only VIEW had been graded (its rows, runs and Monte
# Carlo checks): `--view schematic` hands over the schematic view's
# figures where the extracted one cannot be characterised.
proc mice::handover::restrict_view {rep view} {
    dict set rep rows [lmap r [dict get $rep rows] {expr {[dict get $r view] eq $view ? $r : [continue]}}]
    dict set rep runs [dict filter [dict get $rep runs] key $view/*]
    # Monte Carlo checks: mc_ID is the schematic's, mc_ID_extracted the layout's
    dict set rep checks [dict filter [dict get $rep checks] script {k c} {
        expr {![string match mc_* $k] || ($view eq "extracted") == [string match *_extracted $k]}
    }]
    return $rep
}

proc mice::handover::circuit_view {rep} {
    foreach r [dict get $rep rows] { if {[dict get $r view] eq "extracted"} { return extracted } }
    return schematic
}

proc mice::handover::point_key_of {r} {
    mice::tech::point_key [dict create process [dict get $r process] temp [dict get $r temp_c] vdd [dict get $r vdd]]
}

# Rows of VIEW grouped by id, in table order: id -> list of report rows.
proc mice::handover::rows_by_id {rep view} {
    set out {}
    foreach r [dict get $rep rows] {
        if {[dict get $r view] ne $view} continue
        dict lappend out [dict get $r id] $r
    }
    return $out
}

proc mice::handover::plabel {r} { format "%s %s °C" [dict get $r process] [dict get $r temp_c] }

# min / typ / max of one row over its points: {value point-label} each
# (typ: tt 27 C at nominal VDD, "" when not graded there).
proc mice::handover::spread {rows} {
    set have {}
    foreach r $rows { if {[dict get $r measured] ne ""} { lappend have $r } }
    if {![llength $have]} { return {{} {} {}} }
    set lo [lindex $have 0]; set hi $lo; set typ ""
    foreach r $have {
        if {[dict get $r measured] < [dict get $lo measured]} { set lo $r }
        if {[dict get $r measured] > [dict get $hi measured]} { set hi $r }
        if {[dict get $r process] eq "tt" && [dict get $r temp_c] == 27 && [dict get $r vdd] == $mice::tech::vdd_nominal} { set typ $r }
    }
    list [list [dict get $lo measured] [plabel $lo]] \
         [expr {$typ eq "" ? {} : [list [dict get $typ measured] [plabel $typ]]}] \
         [list [dict get $hi measured] [plabel $hi]]
}

# Back-annotation: PARAM -> {min typ max} in ps, from the rows the lab names
# (min: the fastest ff point at nominal VDD, max: the slowest ss point,
# typ: tt 27 C), and PARAM -> {points} used.  An error when tt 27 C is
# missing: a model is never annotated with an invented figure.
proc mice::handover::annotation {lab rep view} {
    set spec [spec $lab]
    set byid [rows_by_id $rep $view]
    set vals {}; set used {}
    dict for {param rid} [dict get $spec annotate] {
        if {![dict exists $byid $rid]} { error "annotate $param: row $rid has no $view figures" }
        set typ ""; set min ""; set max ""
        foreach r [dict get $byid $rid] {
            if {[dict get $r measured] eq "" || [dict get $r vdd] != $mice::tech::vdd_nominal} continue
            set v [expr {[dict get $r measured] * [mice::util::unit_scale [dict get $r unit]] / 1e-12}]
            set k [point_key_of $r]
            switch -- [dict get $r process] {
                tt { if {[dict get $r temp_c] == 27} { set typ [list $v $k] } }
                ff { if {$min eq "" || $v < [lindex $min 0]} { set min [list $v $k] } }
                ss { if {$max eq "" || $v > [lindex $max 0]} { set max [list $v $k] } }
            }
        }
        if {$typ eq ""} { error "annotate $param: row $rid was not measured at tt 27 C" }
        if {$min eq ""} { set min $typ }
        if {$max eq ""} { set max $typ }
        dict set vals $param [list [lindex $min 0] [lindex $typ 0] [lindex $max 0]]
        dict set used $param [list $rid [lindex $min 1] [lindex $typ 1] [lindex $max 1]]
    }
    return [list $vals $used]
}

# ---- the behavioural Verilog model ------------------------------------------

proc mice::handover::port_dirs {subdir cell ports} {
    # Directions from the symbol (in/out/inout), in the contract's order.
    set text [mice::util::slurp [file join $subdir $cell.sym]]
    set dirs {}
    foreach {all name dir} [regexp -all -inline -line {^B 5 [^\{]*\{[^\}]*\mname=([^ \}]+)[^\}]*\mdir=([a-z]+)} $text] {
        dict set dirs $name $dir
    }
    lmap p $ports { expr {[dict exists $dirs $p] ? [dict get $dirs $p] : "inout"} }
}

# The slice's model: 64 words x 4 bits behind the decoder's dual-rail
# address and the mux's dual-rail select; data lines precharged high while
# PCHB is low; an access's data lines settle T_ACCESS after its inputs (a
# read's not before T_WAKE after SLEEP fell); SLEEP high loses every bit.
proc mice::handover::verilog {lab cell ports dirs values header} {
    set v "// $cell -- behavioural model of the MiCE lab [dict get $lab number] cell (generated by lib/mice/handover.tcl; do not edit)\n"
    append v "// MICE-ANNOTATION BEGIN\n[join [lmap l $header {string cat "// " $l}] \n]\n// MICE-ANNOTATION END\n"
    append v "`timescale 1ps/1fs\n"
    append v "module $cell ([join $ports {, }]);\n"
    foreach kind {in out inout} word {input output inout} {
        set ps {}
        foreach p $ports d $dirs { if {$d eq $kind} { lappend ps $p } }
        if {[llength $ps]} { append v "  $word [join $ps {, }];\n" }
    }
    dict for {p val} $values {
        lassign $val a b c
        append v [format "  parameter real %s = (%.1f:%.1f:%.1f);\n" $p $a $b $c]
    }
    append v [string map [list @CELL@ $cell] {
  // Every bit of the array; index {row, select}.
  reg [3:0] mem [0:63];
  reg [3:0] sn_r, snb_r;
  reg asleep;
  realtime t_awake;
  integer i;
  wire [3:0] a = {A3, A2, A1, A0};
  wire [3:0] ab = {AB3, AB2, AB1, AB0};
  wire [3:0] sel = {SEL3, SEL2, SEL1, SEL0};
  wire [3:0] selb = {SELB3, SELB2, SELB1, SELB0};
  wire [3:0] d = {D3, D2, D1, D0};
  assign {SN3, SN2, SN1, SN0} = sn_r;
  assign {SNB3, SNB2, SNB1, SNB0} = snb_r;

  // Row of the dual-rail address: 0..15, 16 = none (a pair with both rails
  // low selects no wordline), 17 = not a valid address.
  function integer row_of(input [3:0] t, input [3:0] c);
    begin
      if ((^{t, c}) === 1'bx) row_of = 17;
      else if ((t & c) != 4'h0) row_of = 17;
      else if ((t | c) != 4'hF) row_of = 16;
      else row_of = t;
    end
  endfunction

  // Column select: 0..3, 16 = none, 17 = not one-hot or rails disagree.
  function integer col_of(input [3:0] s, input [3:0] sb);
    begin
      if ((^{s, sb}) === 1'bx || (s & sb) != 4'h0) col_of = 17;
      else if (s == 4'h0) col_of = 16;
      else if (s == 4'h1 && sb == 4'hE) col_of = 0;
      else if (s == 4'h2 && sb == 4'hD) col_of = 1;
      else if (s == 4'h4 && sb == 4'hB) col_of = 2;
      else if (s == 4'h8 && sb == 4'h7) col_of = 3;
      else col_of = 17;
    end
  endfunction

  initial begin
    asleep = 1'b1;
    t_awake = 0;
    sn_r = 4'bx;
    snb_r = 4'bx;
    for (i = 0; i < 64; i = i + 1) mem[i] = 4'bx;
  end

  always @(SLEEP) begin
    if (SLEEP === 1'b0) begin
      asleep = 1'b0;
      t_awake = $realtime + T_WAKE;
    end else begin
      asleep = 1'b1;
      for (i = 0; i < 64; i = i + 1) mem[i] = 4'bx;
      sn_r = 4'bx;
      snb_r = 4'bx;
    end
  end

  always @(a or ab or sel or selb or d or WE or PCHB or SLEEP) begin : access
    integer r, c;
    realtime dly;
    r = row_of(a, ab);
    c = col_of(sel, selb);
    dly = T_ACCESS;
    if ($realtime + dly < t_awake) dly = t_awake - $realtime;
    if (asleep || SLEEP !== 1'b0) begin
      sn_r = 4'bx;
      snb_r = 4'bx;
    end else if (PCHB === 1'b0) begin
      if (r < 16 || WE !== 1'b0) begin
        sn_r <= 4'bx; snb_r <= 4'bx;
      end else begin
        sn_r <= 4'hF; snb_r <= 4'hF;
      end
    end else if (PCHB !== 1'b1 || r == 17) begin
      sn_r <= #(dly) 4'bx; snb_r <= #(dly) 4'bx;
    end else if (r < 16 && c < 16) begin
      if (c == 17 || WE === 1'bx) begin
        sn_r <= #(dly) 4'bx; snb_r <= #(dly) 4'bx;
      end else if (WE === 1'b1) begin
        // A write drives the data lines at once (the write driver), the
        // cell flips with the wordline.
        mem[r * 4 + c] <= #(T_ACCESS) d;
        sn_r <= #(T_ACCESS) d; snb_r <= #(T_ACCESS) ~d;
      end else begin
        // A read's data: T_ACCESS after the access, never before the
        // waking supply allows (T_WAKE after SLEEP fell).
        sn_r <= #(dly) mem[r * 4 + c]; snb_r <= #(dly) ~mem[r * 4 + c];
      end
    end
  end
endmodule
}]
    return $v
}

# Port names of a Verilog module header (the model we wrote).
proc mice::handover::verilog_ports {text cell} {
    if {![regexp "module\\s+$cell\\s*\\((\[^)\]*)\\)" $text -> plist]} { error "no module $cell" }
    lmap p [split $plist ,] { string trim $p }
}

# ---- the model under the lab's stimulus (Icarus) ------------------------------

# Drive the model with the lab's stimulus, log every output change, and form
# the lab's measures from the events (the subset of extract.meas the lab's
# annotated rows and pattern need: FIND of a data-line difference, WHEN of a
# data line pair splitting, WHEN of a port edge).  Returns {status measures
# message}.
proc mice::handover::model_measures {lab cell vfile ports dirs dir} {
    variable iverilog_s
    variable vvp_s
    set stim [dict get $lab stimulus]
    set vdd $mice::tech::vdd_nominal
    set edge [dict get $stim edge]
    file mkdir $dir
    set token [mice::util::random_token]
    set tb "`timescale 1ps/1fs\nmodule mice_ho_tb;\n"
    foreach p $ports { append tb "  wire $p;\n" }
    set events {}
    dict for {p w} [mice::stim::waves $stim] {
        append tb "  reg s_$p = 1'b[lindex $w 0 1];\n  assign $p = s_$p;\n"
        foreach ch [lrange $w 1 end] { lappend events [list [expr {[lindex $ch 0] + $edge / 2.0}] $p [lindex $ch 1]] }
    }
    append tb "  initial begin\n"
    set now 0.0
    foreach e [lsort -real -index 0 $events] {
        lassign $e t p val
        set dt [expr {$t * 1e12 - $now}]
        if {$dt > 0} { append tb [format "    #%.3f;\n" $dt]; set now [expr {$t * 1e12}] }
        append tb "    s_$p = 1'b$val;\n"
    }
    append tb [format "    #%.3f;\n" [expr {[mice::stim::tstop $stim] * 1e12 - $now}]]
    append tb "    \$display(\"MICE_$token end\");\n    \$finish;\n  end\n"
    append tb "  $cell dut ([join [lmap p $ports {format .%s(%s) $p $p}] {, }]);\n"
    set logged [lsearch -all -inline -not -exact [lmap p $ports d $dirs {expr {$p in {VDD VSS} ? "" : $p}}] ""]
    foreach s $logged {
        append tb "  always @($s) \$display(\"MICE_$token %0.3f $s %b\", \$realtime, $s);\n"
    }
    append tb "  initial begin #0.001;\n"
    foreach s $logged { append tb "    \$display(\"MICE_$token %0.3f $s %b\", \$realtime, $s);\n" }
    append tb "  end\nendmodule\n"
    mice::util::spit [file join $dir tb.v] $tb
    file copy -force $vfile [file join $dir $cell.v]
    set r [mice::util::run $dir $iverilog_s [list iverilog -g2005 -Ttyp -o sim.vvp tb.v $cell.v] [file join $dir iverilog.log]]
    if {[dict get $r status] ne "ok"} {
        return [dict create status error message "iverilog: [string range [string trim [dict get $r output]] 0 300]" measures {}]
    }
    set r [mice::util::run $dir $vvp_s [list vvp -n sim.vvp] [file join $dir vvp.log]]
    set W {}
    set ended 0
    foreach line [split [dict get $r output] \n] {
        if {![string match "MICE_$token *" $line]} continue
        set w [lrange [split [string trim $line]] 1 end]
        if {[lindex $w 0] eq "end"} { set ended 1; continue }
        lassign $w t sig val
        dict lappend W $sig [list [expr {$t * 1e-12}] [expr {$val in {0 1} ? $val : "x"}]]
    }
    if {!$ended} { return [dict create status error message "vvp did not finish: [string range [dict get $r output] 0 300]" measures {}] }
    # Interpret the lab's measures over the events.
    set vars [mice::stim::globals $stim $vdd]
    set M {}
    foreach m [mice::sim::meas_lines [mice::stim::expand [dict get $lab extract] $stim $vars]] {
        set name [dict get $m name]
        set line [dict get $m line]
        set val missing
        if {[regexp -nocase {find v\(bench_sd(\d)\) at=(\S+)} $line -> b t]} {
            set a [level $W SN$b $t]; set c [level $W SNB$b $t]
            if {$a ne "x" && $c ne "x"} { set val [expr {($a - $c) * $vdd}] }
        } elseif {[regexp -nocase {when v\(bench_ad(\d)\)=\S+ rise=1 td=(\S+)} $line -> b td]} {
            set val [split_time $W SN$b SNB$b $td]
        } elseif {[regexp -nocase {when v\((\w+)\)=\S+ (rise|fall)=1(?: td=(\S+))?} $line -> p dir td]} {
            if {$td eq ""} { set td 0 }
            set val [edge_time $W $p [expr {[string tolower $dir] eq "rise" ? 1 : 0}] $td]
        }
        dict set M $name $val
    }
    return [dict create status ok message "" measures $M]
}

# Logic level of SIG at time T (the last event at or before T).
proc mice::handover::level {W sig t} {
    set v x
    if {![dict exists $W $sig]} { return x }
    foreach e [dict get $W $sig] {
        if {[lindex $e 0] > $t + 1e-15} break
        set v [lindex $e 1]
    }
    return $v
}

# First time after TD at which the pair A/B goes from equal to different.
proc mice::handover::split_time {W a b td} {
    set times [lsort -real -unique [concat [lmap e [dict get $W $a] {lindex $e 0}] [lmap e [dict get $W $b] {lindex $e 0}]]]
    set was [expr {[level $W $a $td] ne "x" && [level $W $a $td] eq [level $W $b $td]}]
    foreach t $times {
        if {$t <= $td} continue
        set x [level $W $a $t]; set y [level $W $b $t]
        set eq [expr {$x ne "x" && $x eq $y}]
        if {$was && !$eq && $x ne "x" && $y ne "x"} { return $t }
        set was $eq
    }
    return missing
}

proc mice::handover::edge_time {W sig to td} {
    if {![dict exists $W $sig]} { return missing }
    set prev [level $W $sig $td]
    foreach e [dict get $W $sig] {
        lassign $e t v
        if {$t <= $td} continue
        if {$v == $to && $prev ne $to} { return $t }
        set prev $v
    }
    return missing
}

# ---- LEF (Magic) ---------------------------------------------------------------

# Write CELL.lef with Magic from the submission's layout and read back its
# SIZE and pins, and the layout's bounding box.  "" when there is no layout.
proc mice::handover::lef {lab subdir outdir} {
    set cell [mice::lab::get $lab cell]
    set magdir [mice::submission::layout_dir $subdir $cell]
    if {$magdir eq ""} { return "" }
    lassign [mice::physical::stage $outdir lef $magdir $cell] st dir
    if {$st ne "ok"} { return [dict create pass 0 message $dir] }
    set r [mice::physical::magic $dir lef [string map [list @CELL@ $cell] {
        load @CELL@
        select top cell
        mice_result bbox [box values]
        mice_result scale [cif scale out]
        lef write @CELL@.lef
        mice_result lef [file normalize @CELL@.lef]
    }]]
    set res [dict get $r result]
    foreach k {bbox scale lef} {
        if {![dict exists $res $k]} { return [dict create pass 0 message "Magic did not write the LEF (log [dict get $r log])"] }
    }
    set text [mice::util::slurp [dict get $res lef]]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> w h]} {
        return [dict create pass 0 message "LEF without SIZE"]
    }
    lassign [dict get $res bbox] x0 y0 x1 y1
    set s [dict get $res scale]
    set pins {}
    foreach {all p} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $text] { lappend pins $p }
    file copy -force [dict get $res lef] [file join $outdir $cell.lef]
    dict create pass 1 message "" file [file join $outdir $cell.lef] size [list $w $h] \
        bbox [list [expr {($x1 - $x0) * $s}] [expr {($y1 - $y0) * $s}]] pins [lsort $pins]
}

# ---- the datasheet ---------------------------------------------------------------

proc mice::handover::fmt {x} { mice::util::fmt $x }

# Text for a Markdown table cell.
proc mice::handover::cell {s} { string map {| \\| \n " "} $s }

proc mice::handover::datasheet {lab subdir rep view vals used lefinfo checks {misses {}}} {
    set spec [spec $lab]
    set cell [mice::lab::get $lab cell]
    set ports [mice::lab::get $lab ports]
    set dirs [port_dirs $subdir $cell $ports]
    set md "# $cell — datasheet\n\n"
    append md "MiCE lab [dict get $lab number]: [mice::lab::get $lab title].  Generated by `lib/mice/handover.tcl` from a graded run "
    append md "([dict get $rep corners] corners, [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]); every figure below is a measured one "
    append md "(the $view view), none is typed in.  Submission: `[file tail [file normalize $subdir]]`.\n\n"
    if {[llength $misses]} {
        append md "**Not signed off.** The block misses [llength $misses] rows of its table, in the view and at the point named (the course's unmet list, `UNMET.md`, carries the reference's): [join $misses {, }].\n\n"
    }
    append md "## Function\n\n[dict get $spec function]\n\n"
    append md "## Pins\n\n| pin | direction | function |\n|---|---|---|\n"
    foreach p $ports d $dirs {
        set t [expr {[dict exists $spec pins $p] ? [dict get $spec pins $p] : ""}]
        append md "| $p | $d | [cell $t] |\n"
    }
    append md "\n## Characteristics\n\nOver the graded points (process, temperature at [mice::util::fmt $mice::tech::vdd_nominal] V); typ is tt 27 °C.  "
    append md "Limits are the course's table (the brief's figure beside it where it gives one).\n\n"
    append md "| row | quantity | min | typ | max | unit | limit | brief | verdict |\n|---|---|---|---|---|---|---|---|---|\n"
    set byid [rows_by_id $rep $view]
    foreach row [dict get $lab rows] {
        set id [dict get $row id]
        if {![dict exists $byid $id]} continue
        set rs [dict get $byid $id]
        lassign [spread $rs] lo typ hi
        set cellv [lmap x [list $lo $typ $hi] {expr {$x eq "" ? "—" : "[fmt [lindex $x 0]] ([lindex $x 1])"}}]
        set lims [lsort -unique [lmap r $rs {format "%s %s" [dict get $r process] [fmt [dict get $r limit]]}]]
        set bound [expr {[dict get $row bound] eq "max" ? "≤" : "≥"}]
        set limtxt [expr {[llength [lsort -unique [lmap r $rs {dict get $r limit}]]] == 1 ? "$bound [fmt [dict get [lindex $rs 0] limit]]" : "$bound [join $lims {, }]"}]
        set brief [expr {[dict get $row brief] eq "" ? ([dict get $row brief_note] eq "" ? "—" : [dict get $row brief_note]) : "[fmt [dict get $row brief]][expr {[dict get $row brief_note] eq {} ? {} : " ([dict get $row brief_note])"}]"}]
        set npass [llength [lsearch -all [lmap r $rs {dict get $r pass}] 1]]
        append md "| $id | [cell [dict get $row quantity]] | [join $cellv { | }] | [dict get $row unit] | $limtxt | [cell $brief] | [expr {$npass == [llength $rs] ? "pass" : "FAIL"}] ($npass/[llength $rs]) |\n"
    }
    # Leakage, point by point.
    if {[dict exists $byid i_sleep]} {
        append md "\n## Sleep leakage\n\nSupply current with SLEEP high (the DC equilibrium of the sleeping slice), per point:\n\n| process | −40 °C | 27 °C | 85 °C |\n|---|---|---|---|\n"
        foreach p {tt ss ff} {
            set cells {}
            foreach t {-40 27 85} {
                set v "—"
                foreach r [dict get $byid i_sleep] {
                    if {[dict get $r process] eq $p && [dict get $r temp_c] == $t && [dict get $r measured] ne ""} { set v "[fmt [dict get $r measured]] [dict get $r unit]" }
                }
                lappend cells $v
            }
            append md "| $p | [join $cells { | }] |\n"
        }
    }
    # Supply energy per cycle, from the logged charge where the lab logs one.
    set q [dict get $spec energy_measure]
    if {$q ne ""} {
        set tkey [mice::tech::point_key [mice::tech::point tt 27]]
        set runs [dict get $rep runs]
        if {[dict exists $runs $view/$tkey measures $q] && [string is double -strict [dict get $runs $view/$tkey measures $q]]} {
            set qv [expr {abs([dict get $runs $view/$tkey measures $q])}]
            set n [dict get $spec energy_cycles]
            append md "\nSupply charge over the stimulus (wake-up and $n cycles) at tt 27 °C: [fmt [expr {$qv * 1e12}]] pC, "
            append md "i.e. [fmt [expr {$qv * $mice::tech::vdd_nominal / $n * 1e12}]] pJ per cycle, wake-up included (`$q`, logged by the bench).\n"
        }
    }
    append md "\n## Model delays (back-annotated)\n\n| parameter | ff (min) | tt (typ) | ss (max) | from row | points |\n|---|---|---|---|---|---|\n"
    dict for {p v} $vals {
        lassign [dict get $used $p] rid a b c
        append md "| $p | [format %.1f [lindex $v 0]] ps | [format %.1f [lindex $v 1]] ps | [format %.1f [lindex $v 2]] ps | $rid | $a, $b, $c |\n"
    }
    append md "\n## Area\n\n"
    if {$lefinfo eq ""} {
        append md "No layout yet (schematic-level hand-over); the area and the LEF follow with the layout.\n"
    } elseif {[dict get $lefinfo pass]} {
        lassign [dict get $lefinfo size] w h
        append md "[fmt $w] µm × [fmt $h] µm = [fmt [expr {$w * $h}]] µm² (LEF SIZE, equal to the layout's bounding box).\n"
    } else {
        append md "LEF not written: [dict get $lefinfo message]\n"
    }
    append md "\n## Verdicts\n\n"
    set all [lsearch -all -inline -exact [lmap r [dict get $rep rows] {dict get $r view}] $view]
    set bad [lsearch -all -inline -not -exact [lmap r [dict get $rep rows] {expr {[dict get $r view] eq $view && ![dict get $r pass] ? [dict get $r id] : ""}}] ""]
    append md "- rows ($view): [expr {[llength $all] - [llength $bad]}] of [llength $all] pass\n"
    dict for {name c} [dict get $rep checks] {
        append md "- $name: [expr {[dict get $c pass] ? "pass" : "FAIL"}] — [dict get $c summary]\n"
    }
    foreach c $checks { append md "- hand-over: $c\n" }
    return $md
}

# ---- the views and their checks -------------------------------------------------

proc mice::handover::eligible {rep} {
    if {[dict get $rep verdict] ne "graded"} { return 0 }
    if {![llength [dict get $rep rows]]} { return 0 }
    foreach r [dict get $rep rows] { if {![dict get $r pass]} { return 0 } }
    dict for {n c} [dict get $rep checks] { if {![dict get $c pass]} { return 0 } }
    return 1
}

proc mice::handover::misses {rep} {
    lmap r [dict get $rep rows] {expr {[dict get $r pass] ? [continue] : "[dict get $r id] ([dict get $r view], [plabel $r])"}}
}

# MISSES: the rows the block misses, when REP is a restriction of the
# report to one view (restrict_view) and the others must still be said.
proc mice::handover::views {lab subdir rep out {force 0} {misses ""}} {
    variable tolerance
    if {$misses eq ""} { set misses [misses $rep] }
    if {[dict get $rep verdict] ne "graded" || ![llength [dict get $rep rows]]} { return "" }
    if {!$force && (![eligible $rep] || [llength $misses])} { return "" }
    set cell [mice::lab::get $lab cell]
    set ports [mice::lab::get $lab ports]
    set dir [file join $out handover]
    file delete -force $dir
    file mkdir $dir
    set view [circuit_view $rep]
    set notes {}
    set ok 1
    set files {}
    if {[llength $misses]} { lappend notes "NOT SIGNED OFF: the block misses [llength $misses] rows of its table: [join $misses {, }]" }
    if {[catch {
        lassign [annotation $lab $rep $view] vals used
        set dirs [port_dirs $subdir $cell $ports]
        set header [list "Back-annotated by MiCE (lib/mice/handover.tcl) [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC" \
            "from the $view view of [file tail [file normalize $subdir]] ([dict get $rep corners] corners)." \
            "Delays in ps as (ff:tt:ss); iverilog -Ttyp selects tt 27 C."]
        dict for {p v} $vals {
            lassign [dict get $used $p] rid a b c
            lappend header [format "  %-10s %s  row %s at %s : %s : %s" $p [join [lmap x $v {format %.1f $x}] :] $rid $a $b $c]
        }
        set vtext [verilog $lab $cell $ports $dirs $vals $header]
        set vfile [file join $dir $cell.v]
        mice::util::spit $vfile $vtext
        dict set files verilog $vfile

        # Check: the model's port list against the symbol's pins.
        set vp [lsort [verilog_ports $vtext $cell]]
        set sp [mice::submission::xschem_pins [file join $subdir $cell.sym]]
        if {$vp ne $sp} {
            set ok 0
            lappend notes "Verilog pins differ from the symbol: only in the model [join [lmap p $vp {expr {$p in $sp ? [continue] : $p}}] {, }]; only in the symbol [join [lmap p $sp {expr {$p in $vp ? [continue] : $p}}] {, }]"
        } else {
            lappend notes "Verilog port list = symbol pins ([llength $vp])"
        }

        # Check: the model under the lab's stimulus, through the lab's own procedures.
        set mm [model_measures $lab $cell $vfile $ports $dirs [file join $dir model]]
        if {[dict get $mm status] ne "ok"} {
            set ok 0
            lappend notes "model not simulated: [dict get $mm message]"
        } else {
            set M [dict get $mm measures]
            set ns [dict get $lab ns]
            set runs [dict get $rep runs]
            set tkey [mice::tech::point_key [mice::tech::point tt 27]]
            set C [expr {[dict exists $runs $view/$tkey] ? [dict get $runs $view/$tkey measures] : {}}]
            foreach row [dict get $lab rows] {
                set rid [dict get $row id]
                set proc ${ns}::[dict get $row measure]
                if {[catch {$proc $M} mv]} {
                    # Rows the model has no figure for (leakage) are not its business.
                    if {$rid in [dict values [dict get [spec $lab] annotate]] || [dict get $row measure] eq "pattern_margin"} {
                        set ok 0
                        lappend notes "model row $rid: $mv"
                    }
                    continue
                }
                if {$rid ni [dict values [dict get [spec $lab] annotate]]} {
                    if {[dict get $row measure] eq "pattern_margin"} { lappend notes "model reads the pattern back: row $rid [fmt [expr {$mv / [mice::util::unit_scale [dict get $row unit]]}]] [dict get $row unit]" }
                    continue
                }
                if {[catch {$proc $C} cv]} { lappend notes "circuit row $rid at tt 27 C: $cv"; set ok 0; continue }
                set dev [expr {100.0 * ($mv / $cv - 1.0)}]
                set s [mice::util::unit_scale [dict get $row unit]]
                set pass [mice::util::meets [expr {abs($dev)}] max $tolerance]
                if {!$pass} { set ok 0 }
                lappend notes [format "model row %s at tt 27 C: %s %s against the circuit's %s (%+.2f %%, within %.0f %%: %s)" $rid \
                    [fmt [expr {$mv / $s}]] [dict get $row unit] [fmt [expr {$cv / $s}]] $dev $tolerance [expr {$pass ? "yes" : "NO"}]]
            }
        }

        # The LEF, once there is a layout: SIZE against the bounding box, pins against the symbol.
        set li [lef $lab $subdir $dir]
        if {$li eq ""} {
            lappend notes "no layout: LEF not written yet"
        } elseif {![dict get $li pass]} {
            set ok 0
            lappend notes "LEF: [dict get $li message]"
        } else {
            dict set files lef [dict get $li file]
            lassign [dict get $li size] w h
            lassign [dict get $li bbox] bw bh
            if {abs($w - $bw) > 0.0015 || abs($h - $bh) > 0.0015} {
                set ok 0
                lappend notes "LEF SIZE $w x $h differs from the layout's bounding box [format %.3f $bw] x [format %.3f $bh]"
            } else {
                lappend notes "LEF SIZE $w x $h = layout bounding box"
            }
            if {[dict get $li pins] ne $sp} {
                set ok 0
                lappend notes "LEF pins differ from the symbol's: [join [dict get $li pins]] vs [join $sp]"
            } else {
                lappend notes "LEF pins = symbol pins"
            }
        }
        # The Liberty view: characterised from the graded netlist, written
        # per PVT point, each file checked (lib/mice/liberty.tcl).
        set lpins [dict create symbol $sp "Verilog model" $vp]
        set area ""
        if {$li ne "" && [dict get $li pass]} {
            dict set lpins LEF [dict get $li pins]
            set area [expr {[lindex [dict get $li size] 0] * [lindex [dict get $li size] 1]}]
        }
        if {[catch {mice::liberty::view $lab $subdir $rep $out $view $lpins $area} lv]} {
            set ok 0
            lappend notes "Liberty not written: $lv"
        } else {
            if {![dict get $lv pass]} { set ok 0 }
            set files [dict merge $files [dict get $lv files]]
            lappend notes {*}[dict get $lv notes]
        }
        set ds [datasheet $lab $subdir $rep $view $vals $used $li $notes $misses]
        set dfile [file join $dir ${cell}_datasheet.md]
        mice::util::spit $dfile $ds
        dict set files datasheet $dfile
    } err opts]} {
        set ok 0
        lappend notes "hand-over views not written: $err"
    }
    set summary "[join [dict keys $files] {, }] written; [expr {$ok ? {views agree} : {views DISAGREE}}]"
    dict create pass $ok marks 0 marks_max 0 summary $summary details [join [lmap n $notes {format "- %s" $n}] \n] files $files
}

# ---- command line ----------------------------------------------------------------

proc mice::handover::main {argv} {
    set usage "usage: tclsh lib/mice/handover.tcl LAB SUBMISSION_DIR \[--corners short|full\] \[--jobs N\] \[--out DIR\] \[--view schematic|extracted\] \[--force\] \[--write\]"
    if {[llength $argv] < 2} { puts stderr $usage; return 1 }
    set argv [lassign $argv labn sub]
    set opts [dict create corners short jobs [mice::util::jobs] out "" write 0 force 0 view ""]
    while {[llength $argv]} {
        set argv [lassign $argv k]
        switch -- $k {
            --corners { set argv [lassign $argv v]; dict set opts corners $v }
            --jobs    { set argv [lassign $argv v]; dict set opts jobs $v }
            --out     { set argv [lassign $argv v]; dict set opts out [file normalize $v] }
            --write   { dict set opts write 1; dict set opts force 1 }
            --force   { dict set opts force 1 }
            --view    { set argv [lassign $argv v]; if {$v ni {schematic extracted}} { puts stderr $usage; return 1 }; dict set opts view $v }
            default   { puts stderr $usage; return 1 }
        }
    }
    set sub [file normalize $sub]
    if {[dict get $opts out] eq ""} { dict set opts out [file join [mice::grade::default_out $labn $sub] handover_run] }
    set lab [mice::lab::load $labn]
    set ref [file normalize [file join [mice::lab::dir $labn] reference]]
    if {[dict get $opts write] && $sub ne $ref} { puts stderr "--write is for the lab's own reference ($ref)"; return 1 }
    set rep [mice::grade::run $labn $sub $opts]
    foreach l [mice::report::table_lines $rep] { puts $l }
    # The grade wrote the views already (grade.tcl's hook): writing them again
    # would repeat the Liberty characterisation.
    # --view: the views from that view's figures and netlist (the grade's
    # own hand-over, if any, is of its circuit view and is written again)
    if {[dict get $opts view] ne ""} {
        set hv [views $lab $sub [restrict_view $rep [dict get $opts view]] [dict get $opts out] [dict get $opts force] [misses $rep]]
    } else {
        set hv [expr {[dict exists $rep checks handover] ? [dict get $rep checks handover] : [views $lab $sub $rep [dict get $opts out] [dict get $opts force]]}]
    }
    if {$hv eq ""} { puts stderr "no hand-over views: the submission does not pass (--force writes them for a graded one, marked not signed off)"; return 2 }
    puts "hand-over: [dict get $hv summary]\n[dict get $hv details]"
    if {[dict get $opts write]} {
        set dest [file join [mice::lab::dir $labn] handover]
        file mkdir $dest
        dict for {k f} [dict get $hv files] {
            # The LEF is not committed; the committed Liberty files are the
            # full tables of `make liberty WRITE=1`, not this run's short ones.
            if {$k eq "lef" || [string match liberty* $k]} continue
            file copy -force $f [file join $dest [file tail $f]]
            puts "written: [file join $dest [file tail $f]]"
        }
    }
    return [expr {[dict get $hv pass] ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require mice
    exit [mice::handover::main $::argv]
}

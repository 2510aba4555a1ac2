# MiCE — graded SRAM-periphery labs on SKY130 at 1.2 V

MiCE is a set of graded labs in SRAM periphery design on sky130A at a
reduced 1.2 V supply. Students draw low-threshold (lvt) transistor-level cells
in xschem and lay them out in Magic. MiCE's Tcl grader holds every submission
to a fixed specification table and prints a graded report. Course staff run
it; students submit to it. The specification is the course brief,
`shared/reference/course-brief.md` (copied by command, with its index).

## The two commands

```sh
make grade      # grade the lab 1 reference at nine PVT points; prints the table and "marks: E/T"
make test       # every test level; the last line is "N passed, N failed"
```

On a fresh machine of the course's kind (sky130A under `$PDK_ROOT`, ngspice
45, xschem, Magic, netgen, KLayout, Icarus, tclsh 8.6), the only package to
add is Debian's `tcllib`. `.ci/run` installs it if it is missing, then runs
`make test`. Both work typed in a terminal as well as from a script: every
tool they start reads `/dev/null`, never the terminal (`01_library`,
`tools-no-terminal`).

## Grading a student's folder

```sh
bin/mice grade LAB SUBMISSION_DIR [--corners full|short] [--jobs N] [--out DIR]
make grade LAB=1 SUB=path/to/student CORNERS=short
bin/mice grade-all LAB DIR_OF_SUBMISSIONS [--corners ...] [--jobs N] [--out DIR]
bin/mice table [LAB ...]          # the specification tables, the brief's figure beside each limit
make mc LAB=4 N=1000              # more Monte Carlo samples than the 30 of every grade
make proof                        # every generated bad case against its EXPECT, with a summary table
bin/mice unmet                    # the unmet list: figures the references miss, parts not built
```

A submission folder holds the lab's cell under its fixed name, both schematic
and symbol. For lab 1 that is `decoder4to16.sch` and `decoder4to16.sym`,
together with the sub-cells they use. Later labs add the Magic layout. The
reference in `labs/lab1_decoder/reference/` is such a folder and is graded
exactly like a student's.

The grader reads a submission but never writes to it. It first checks the
files:

- the expected cell exists, and every file name is a plain cell name;
- each schematic and symbol is read record by record as xschem's loader
  reads it (blanks before a record skipped, strings up to the next `}`,
  the rest of a record's line ignored), and refused, with its file, line
  and cause, when it holds anything a plain lab cell does not: a
  backslash (xschem's escape: `tcl\\eval(` in the file reads `tcleval(`), a Tcl word,
  text after a record, an unknown record, a non-empty netlist block
  (`S {}`, `V {}`, ...), a symbol other than the lab's devices, pins,
  labels and the submission's own, or an attribute outside the short list
  each kind of instance may carry, with its value's grammar (names, plain
  numbers, `spiceprefix=X`; a symbol's `format` and `template` fixed);
- schematic and symbol agree on their pins.

xschem never reads the submission's bytes: the grader writes a
throw-away copy of each file from what it read (instances, wires, a
symbol's pins and block; comments, graphics and the kit's unused
diffusion attributes left out), netlists that copy with xschem in a
reduced environment, and checks the netlist against a grammar. The grammar enforces lab devices
only, pfet lvt L ≥ 0.35 µm, and no sources, passives or directives; it
refuses names that differ only in case (cells, and each cell's nets and
instances: SPICE reads `ROW_DRIVER` and `row_driver` as one cell, so the
simulated circuit would not be the drawn one). Next it
checks the lab's port contract by name. Finally it rewrites the netlist
itself for simulation. **What the course grades** of each device: W, L, nf
and m as drawn, with the diffusion areas and perimeters (ad, as, pd, ps)
the kit's symbols give for W and nf; the symbols' source and drain squares
(nrd, nrs) are not carried. The schematic view is therefore a little faster
than the kit's own netlist of the same schematic (about 4 % on lab 1's
delay: 391 against 408 ps at tt 27 °C); the extracted view has no nrd/nrs
either (Magic writes the drawn diffusion).

If the lab has a layout (`CELL.mag` in the submission or its `layout/`
folder), the grader checks it in a throw-away copy:

- **DRC**: Magic's full deck (`drc(full)`) over the cell's box grown by
  10 µm (Magic marks an error of a shape at the cell's edge outside the
  cell), with KLayout's `sky130A_mr.drc` (feol and beol on) as a second
  opinion.
- **LVS**: netgen with the kit's setup. It passes only on a unique match with
  0 property errors (device sizes), pins equal by name (a swap of two inputs
  is caught), and no black-boxed cell.
- **Course rules**: every device inside a guard ring of the right tap type,
  lvt devices only, pfet L ≥ 0.35 µm, no kit cells.
- **Extraction**: R+C (Magic's `extresist`), checked net by net against a
  C-only extraction of the same layout; an R+C netlist that disagrees is set
  aside and the C-only one is used, and the report says which. A net
  connected to nothing (a fill or dummy shape, which Magic marks
  `$ **FLOATING`) keeps its capacitances and gets a 1 TΩ leak to VSS so
  that ngspice finds an operating point (a simulation artefact of the
  extracted view, said in the report); a netlist the grader cannot read
  after a passing DRC and LVS is reported as the grader's error. Every row is
  then simulated again on the extracted
  netlist and reported as the `extracted` view, beside the `schematic` figure
  -- for a layout that passes LVS only: a layout that does not match its
  schematic has no post-layout figures, so its extracted rows (and the model
  rows, which are held against the extracted circuit) are lost with that
  reason. Every submission is marked out of the same total.

Each PVT point of each view is one ngspice process in its own run folder,
with one thread (`set num_threads=1` in the folder's `.spiceinit`: ngspice
ignores `OMP_NUM_THREADS`). The points run in parallel (`--jobs`, default
`nproc`). **No verdict depends on the clock:** each transient has a budget
of time points (ngspice's `stop after N`: ten times the points its maximum
step alone takes, plus a thousand), and a run that spends it is stopped
and reported as such. The references take 1.04 to 1.93 times that first
term: lab 1 1.04, lab 2 1.19, lab 3 1.12, lab 4 1.13 and lab 6 1.93, the
same count at every short point on both views, and lab 5 1.44–1.54
(measured 2026-12-17 from the short-set grades' decks and logs; the tests
print them). The `1N` tests (`labN-ref-budget`, through
`mice::sim::points_used`) read each reference run's deck and log, check
that its budget has that form, and hold every reference run within 2.5
times that first term (under a quarter of its budget);
every input file is bounded in bytes (2 MB). Wall-clock limits remain only
as watchdogs against a hung tool, far beyond any run's need on a loaded
two-core machine (ngspice 2 h, Magic, netgen and KLayout 1 h, xschem,
Icarus, OpenSTA and Yosys 10 min, a `grade-all` grader a day).
A lab that matters for matching (lab 4) adds a Monte Carlo check: fixed seeds
1…30 on the kit's `tt_mm` corner, all samples in one ngspice process. It
reports yield, mean, σ and worst, with the seeds and N. Everything goes to
`runs/labN/NAME/` (or `--out`):

- `report.md` (for people)
- `report.json` (for machines)
- `sim/<view>/<corner>/` (the deck, `.spiceinit` and ngspice log of each run)
- `phys/` (DRC, LVS, extraction)
- `mc_<view>.md`

`grade-all` grades every folder of a class in its own run folder, in
parallel. It writes `roster.csv` and `roster.md`, and one broken submission
never stops the others.

Exit status:

- 0: grading completed, whatever the marks;
- 2: the submission could not be graded (the report and the last lines say
  which file and why; it earns 0);
- 1: a usage or internal error.

`--corners full` grades {tt, ss, ff} × {−40, 27, 85} °C at 1.2 V.
`--corners short` grades tt/27 °C plus the lab's two extremes (each lab's
`short` in its `constraints.tcl`; lab 3 adds its ss 1.08 V write points).
For lab 1, `make test-full` grades all nine points and shows that the short
set holds every row's worst point; for the other labs the hand analyses
give the full runs that chose their extremes.

## Reading the report

Each row is one quantity at one PVT point. It gives:

- the measured value and the course's limit;
- **the brief's figure** beside the limit (where the brief gives one);
- the margin, pass or fail, and marks.

A limit that differs from the brief's carries a written reason in the lab's
`hand-analysis.md`. The loader refuses a table row whose limit differs from
the brief without a reason. The tables were fixed at the first milestone:
`labs/milestone-limits.tcl` records every row as fixed then (at most one
revision per row, from the brief's figure, at that milestone), and
`tests/02_tables.test` holds every table to that record and to the brief's
own figures, corners and supply, read from the brief's text. A figure that
misses its limit goes on the unmet list, never into the table.

A note under a row says why it could not be measured. The possible reasons:

- an online constraint stopped the run (for example, a decoder whose first
  wordline never rises is stopped after one cycle);
- the run spent its budget of time points, did not converge, or (a hung
  tool) ran into its watchdog;
- a measure was missing.

The last line is `marks: EARNED/TOTAL`, and the time line gives the wall time
against the summed and slowest ngspice runs.

## How a lab is built

Each lab is one folder, `labs/labN_name/`, with the same files:

| file | part of the bench |
|---|---|
| `bias.spice` | supplies, preconditions, loads built from real lvt devices (bench elements only) |
| `stimuli.tcl` | the port-level stimulus: one description drives the ngspice sources (and the Verilog bench) |
| `extract.meas` | `.meas` lines over the lab's ports only, with `*@foreach step` / `*@for` loops |
| `constraints.tcl` | the spec table (`row`: quantity, limit per corner, unit, bound, marks, brief's figure, reason), online constraints (`online`: a `.meas` line and an abort condition, checked at a pilot time inside the ngspice run) and the offline constraint procedures over the logged measures |
| `hand-analysis.md` | the first-milestone analysis that confirms or revises each limit |
| `reference/` | the reference cell: xschem `.sch`/`.sym` drawn by `draw.tcl`, and later its layout |

Stimuli and extraction never name a net inside the student's cell. That way
one environment grades any submission, the reference, and (later) its
extracted layout alike.

Shared code is in `lib/mice/`:

| file | what it does |
|---|---|
| `tech.tcl` | technology facts |
| `submission.tcl` | checks and netlisting |
| `bench.tcl`, `stim.tcl` | deck assembly |
| `sim.tcl` | parallel ngspice, online aborts, log parsing |
| `grade.tcl` | rows and marks |
| `report.tcl` | the reports |
| `handover.tcl` | hand-over views: annotated Verilog, datasheet, LEF, with cross-checks |
| `liberty.tcl` | Liberty view: characterisation, writer, checks |

The command staff type is in `bin/`.

## Labs

| lab | cell | state |
|---|---|---|
| 1 | `decoder4to16`: 4-to-16 row decoder, dual-rail address, NAND2+inverter predecoder stages beside the rows, 16 wordline drivers, 16-column load | schematic and layout graded; every wordline is checked at the end of every cycle. Limits as fixed at the first milestone (600 ps at tt, ss 790, ff 480); the extracted reference misses ff 85 °C (487/486 ps against 480): on the unmet list. `labs/lab1_decoder/hand-analysis.md`, sections 5 and 5b |
| 2 | `precharge`: bitline precharge and equaliser | schematic and layout graded, full marks |
| 3 | `write_driver`: write driver with a bench-owned 6T cell, write trip at ss 1.08 V | schematic and layout graded, full marks |
| 4 | `colmux4`: 4:1 column mux, 30-sample Monte Carlo on both views | schematic and layout graded; the bench's cells hold each read column's value alone, so a mux reading a wrong column loses v_sense. That pattern is also the mux's worst coupling case: the extracted reference's t_mux at ff 85 °C is 120 ps against 100, on the unmet list (hand analysis, section 9) |
| 5 | `slice16x16`: 16×16 slice on the course bitcell, sleep header | schematic and layout graded (DRC, LVS, rules, extracted re-simulation). The schematic meets every row; the extracted slice misses t_access at tt 27, ss 85 and ff 85 °C and the brief's write-and-read pattern at ss 85 °C (88 mV against 100): on the unmet list, not signed off (hand analysis, sections 9 and 10). Hand-over views: see below |
| 6 | `sense_amp`: latch-type sense amplifier (next term's lab, built early) | schematic and layout graded, Monte Carlo on both views |
| 7, 8 | replica timing, duty cycle with retention (next term) | reference circuits and layouts only, no bench: on the unmet list |

## The unmet list

`UNMET.md` is the one list of everything not yet met or built: every
figure a lab reference misses (lab, row, view, PVT point, the figure it
reaches, the limit) and every part of the brief not built yet (a lab
without its bench, a view a lab does not grade, a proof fault without its
case), in three Markdown tables that `lib/mice/unmet.tcl` reads (a row it
cannot read stops it with the file and line). `bin/mice unmet` prints it;
`.ci/run` prints it before and after the tests. It is held to the truth both ways: a reference that fails a row or
check not on the list fails CI, and so does a listed figure that now
passes or whose best figure is no longer the measured one
(`tests/proof.tcl` and the `1N` tests, through `reference_vs_unmet`); a
part of the brief that is missing and not listed, or listed and built,
fails `tests/05_unmet.test`. A generated bad case may fail a listed row
beside what its `EXPECT` names. No release is cut while the list holds an
item; a figure may stand at a release only with its analysis and three
recorded attempts in the lab's hand analysis, and it stays printed with its
best figure.

## Hand-over views and the Liberty view (lab 5)

When a lab 5 submission passes every row and check, the grade writes its
hand-over views in `OUT/handover/` from its circuit view (the extracted
layout where the lab grades it, as IP is handed over; each view's header
says which): the behavioural Verilog model with back-annotated delays, the
datasheet, the LEF and the Liberty view. A submission that misses a row
gets none. Staff write the reference's views with
`tclsh lib/mice/handover.tcl 5 labs/lab5_slice/reference --write` (or
`make liberty WRITE=1`, which also characterises the Liberty tables), which
writes them even though the reference misses rows today: the datasheet then
opens with "Not signed off" and the rows it misses. `VIEW=schematic`
(`--view schematic`) builds them from the schematic view's figures and
netlist. The committed views in `labs/lab5_slice/handover/` are the
schematic view's (`make liberty WRITE=1 VIEW=schematic`), marked not signed
off: on the extracted slice the characterisation does not complete (the
read deck ends before the far data line has swung at ss 85 °C, and the
awake idle current has not settled 3 ns after the last edge), which the
unmet list carries as the Liberty view on the extracted layout not built.

The Liberty view: `slice16x16.lib` (tt 27 °C),
`slice16x16_ss_85C_1p2V.lib` and `slice16x16_ff_85C_1p2V.lib`,
characterised with ngspice from the graded netlist by
`lib/mice/liberty.tcl`. The slice has no clock, so the address is the
timing reference: the access arc runs from an address rail to
|SN − SNB| = 100 mV (the sense amplifier's need), over input slew ×
data-line load, as a negative-unate `cell_fall` with its `fall_transition`;
a precharge arc runs from PCHB's fall to the data lines (`cell_rise`,
`rise_transition`); D has a setup and a hold to WE's rise, and WE a setup
to the address's fall. Each write constraint goes under the edge of D it
constrains, as Liberty and OpenSTA read it: a setup under the edge by
which D arrives at the value written (writing a 1: `rise_constraint`), a
hold under the edge by which D leaves it after WE (writing a 1: D falls
back, `fall_constraint`). The file also carries pin capacitances and sleep
and awake leakage.

Each file is read by OpenSTA and by Yosys; its pins must equal the
symbol's, the Verilog model's and the LEF's; its access table, looked up by
OpenSTA at the grade bench's slew and load, must be within 8 % of the
grade's t_access, its sleep leakage within 2 % of i_sleep × VDD, and every
figure in it must equal its measurement. The report's hand-over check lists
the seven verdicts per file. `make liberty [SUB=...] [WRITE=1]`
characterises with the full tables (3 slews); `WRITE=1` rewrites the
reference's committed files. `labs/lab5_slice/hand-analysis.md` section 11
says what the tables mean for this asynchronous cell. In CI the hand-over
machinery (model, datasheet, LEF, Liberty with the short plan) runs on the
reference's *schematic* view (`schematic_only` in `tests/common.tcl`; the
extracted slice's characterisation takes hours of CPU) and characterises
tt 27 °C only (`mice::liberty::grade_points`, set in `tests/common.tcl`: a
point is 8 runs of the whole slice, 4–5 CPU-minutes); the committed files
(the schematic view's full tables) stand for ss 85 °C and ff 85 °C, and
all three are checked against the grade's rows at their point and against
the independent decks (`55_independent_lab5`). A known-answer test (`16_liberty`, `liberty-known-edges`) puts trials
whose pass or fail follows each trial's own D edge through the reduction,
the writer and OpenSTA, and requires each setup and hold figure at its own
edge. Not modelled: arcs from SEL/SELB, checks on WE's fall and on PCHB,
internal power, the wake-up (in the datasheet); write constraints are
single values at one input slew.

## Tests

`make test` runs `tests/run.tcl`. The tests are tcltest files numbered by
level; they run side by side, `MICE_TEST_JOBS` at a time (default a third
of the cores, two on a two-core machine), highest level first, each file's
output printed whole when it ends, with each file's wall and CPU time
(`/usr/bin/time`, where installed) on the line before the total:

- `01_library.test` tests the library alone: templates, netlist grammar, log
  tokens, the budget of time points, the spec table's rules.
- `02_tables.test` holds every lab's table to `labs/milestone-limits.tcl`
  (the limits fixed at the first milestone, one revision per row at most)
  and both to the brief's figures, corners and supply, read from
  `shared/reference/course-brief.md`; the Liberty files' operating
  conditions to their points; and shows each kind of careless edit caught.
- `03_gates.test` puts every gate just inside and just past its limit, on
  each side it has: every row of every lab at every point and view, the DRC
  count, the LVS match, property and pin checks, the course rules, the
  extraction guard, Monte Carlo yield and figures, the model, hand-over and
  Liberty tolerances, the unmet list's tolerance. Synthetic inputs go
  through the library's own procedures (tools' runs stubbed, and each
  lab's offline procedure replaced by one that returns the value it is
  given: the test is of the gate); the procedures themselves are held by
  `04_reductions` and `06_verdict_terms`, the real tools' output by
  `physical.test` and `48_lvs_tolerance`.
- `04_reductions.test` (no tools) feeds every reduction that forms a
  graded or hand-over figure values a factor of two apart, the extreme in
  every place in turn: each lab's worst, lowest or greatest of several
  measures, Monte Carlo's worst and yield over the seeds, the datasheet's
  min/typ/max, the model's ff/ss annotation and the Liberty entries taken
  as the larger of two. It requires the exact extreme, so min for max, a
  first or last value, or an ignored input fails, even where a reference
  bench gives nearly equal figures (lab 2's symmetric splits). The
  measures carry the names the lab's `extract.meas` renders to, and the
  file fails when a reducing procedure of the labs or of the figure-forming
  library is neither covered nor named as forming no figure.
- `06_verdict_terms.test` (no tools) takes every verdict with more than
  one term and puts each term alone 0.1 % inside and 0.1 % past its limit,
  the others well inside, through the lab's own offline procedure and the
  grade's row evaluation (e.g. lab 3's `wr_trip`: each write's flip time,
  and the node written low held under 10 % of VDD at the end of the
  step), with the measure names the lab's `extract.meas` renders (a name
  unknown or missing fails); also the Monte Carlo yield and lab 6's
  figures, lab 5's power rule and the extraction guard's nets.
- `05_unmet.test` holds the unmet list to the tables and to what is built,
  and its reader to made-up lists (each kind of bad row refused with its
  file and line).
- `10_lab1.test` grades the lab 1 reference on both views at the short
  corner set (the brief's short form, as CI runs it). `make test-full` grades
  it at all nine points instead and shows that the short set holds every
  row's worst point; those two tests exist only there (`make test` runs
  the short form and skips no test). Its `lab1-ref-budget`, like
  `labN-ref-budget` in 11, 12 and 14, holds every reference run's time
  points to the bound stated under "Grading a student's folder", read from
  that sentence.
- `11_labs234.test` grades the lab 2–4 references at the short corner set,
  on both views (their bad cases are graded in the proof files).
- `12_lab5.test` grades the lab 5 reference on both views and its cases,
  and checks the hand-over views (Verilog, LEF, datasheet, Liberty) built
  from its schematic view against each other.
- `13_lab5_layout.test` runs the physical flow on the lab 5 slice's layout
  and its generated layout faults (checked there, not graded whole: see the
  file's header).
- `14_lab6.test` grades the lab 6 reference.
- `16_liberty.test` checks the Liberty file built from the reference's
  schematic view (tt 27 °C), the committed files (all three points) against
  the grade, the
  constraint edges through OpenSTA with known answers, and ten generated
  bad Liberty files (`tests/cases/gen_lab5_liberty_cases.tcl`), each
  refused by its check.
- `20_hostile.test` covers 42 broken and hostile submissions, graded as a
  class (among them Tcl behind xschem's escapes, a symbol line that begins
  with a blank, a record after a record on one line, an instance naming
  its own schematic, a non-empty netlist block, a file name that is not a
  cell name), with payloads that would write into a watched folder:
  - each gets a verdict that names the file and the cause;
  - no payload runs;
  - no submission or repository file changes;
  - a second grading gives the same marks.
- `30_verilog.test` covers the behavioural models in Icarus against the
  circuits, and the bad models.
- `4N_proof_labN.test` (`make proof` runs them all) is the brief's proof,
  one file per lab (`tests/proof.tcl`). Every generated bad case of the lab
  is held to its `EXPECT`, the reference must score full marks but for
  what the unmet list names (which it must miss exactly), and a summary
  table follows: case, what it must lose, marks lost, verdict. A planted
  layout fault (a case whose only change is its layout) goes through the
  grader's physical step (DRC, LVS, rules, extraction) rather than a whole
  grade: its extracted re-simulation would prove nothing of the fault.
  `40_proof.test` checks that every lab the generators write cases for has
  its proof file.
- `48_lvs_tolerance.test`: for each lab with a layout, copies of the
  reference whose schematic alone changes one key device's W, then L, by
  1.2 and 0.8 times the tolerance of the kit's netgen setup (read from
  `sky130A_setup.tcl`: 1 %), through the grader's physical step with the
  real tools: just past fails LVS alone (a unique match, one property
  error naming that device, DRC and rules clean), just inside passes.
  Then each term of the LVS verdict alone with the real netgen on small
  netlists (match, property, missing and extra pin, black box), and a met1
  wire at the 0.14 µm limit and 5 nm under it through Magic and KLayout.
- `47_shared_cases.test` grades the cases handed over from outside
  (`tests/fixtures/cases/c-*`, copied from `../shared/cases`; `.ci/run`
  fails when that folder holds one not committed unchanged): a decoder
  raising two wordlines, a mux reading the wrong column, a layout with a
  floating fill shape, Tcl behind an escape (refused, and its payload's
  file found nowhere), two cells whose names differ only in case
  (refused), and a device 1.33 % wider in the schematic than in the layout
  (LVS fails by one property error alone) beside one 0.67 % wider (the
  reference's marks).
- `5N_independent_labN.test` compares every figure the grader reports with
  an independent simulation (`tests/independent/`): the lab's bench,
  stimulus, corner and temperature rendered in its own decks, its own
  reading of the netlists (xschem's netlist in the course's device
  convention; the grade's extracted netlist as Magic wrote it), the
  course's cut of the kit's model library (the kit's own files with the
  unused devices left out, held to the kit's library digit for digit by
  `models-cut` in 01_library; `MICE_KIT_MODELS=1` gives the kit's whole
  library, 10-14 s more a run), its own measurement from ngspice's waveforms in Tcl,
  its own Icarus testbenches for the models, its own Monte Carlo with the
  same seeds (labs 4 and 6, per seed and statistics), and lab 5's Liberty
  entry types (access, transitions, precharge, pin capacitance, leakage,
  and write trials just inside and outside each setup and hold edge).
  Every row at every short point on both views, but for lab 5's extracted
  view, held at ss 85 °C only (its binding point: each extracted slice run
  is four to five CPU-minutes, and two more would take most of CI's margin
  at the slowest machine speed seen). Each file's header says what its
  bench cannot show (e.g. lab 2's symmetric bench hides min for max) and
  what limits its agreement, and each file prints its deviations. The
  tolerance each comparison holds, then the largest deviation measured
  (2026-12-17, at 5147781, from those printed lines):
  - rows, |independent / grader − 1|: on labs 1–4 0.002–0.05 % by row
    (lab 1's delays and wl_low 0.01 %, wl_high 0.002 %; lab 2's t_eq
    0.02 %, v_pch 0.01 %; lab 3's t_low 0.05 %, wr_trip 0.015 %; lab 4's
    v_sense 0.005 %, t_mux 0.05 %: the grader's log keeps six digits, a
    time to 0.01 ps), measured at most 0.0008 % (lab 1), 0.002 %,
    0.009 % and 0.009 %; lab 5 0.3 %, measured 0.08 % (the schematic's
    pattern at ss 85 °C; the extracted slice within 0.001 %); lab 6's
    t_resolve 1.5 %, v_read 0.05 %, memory 2 % and offset 0.25 mV,
    measured 0.81 %, 0.016 %, 1.3 % and 0.1 mV (its offset search
    resolves about 1 mV at its 20 ps step, where the grader's figures are
    not converged);
  - Monte Carlo, each seed (labs 4 and 6): the row's tolerance (lab 6's
    offset 2 mV), measured at most 0.019 % on lab 4 (t_mux on the
    schematic; v_sense 0.0003 %) and on lab 6 1.06 %, 0.011 %, 0.32 % and
    1.5 mV; the statistics: the yield exactly, and mean, σ and worst to
    the row's tolerance plus half a unit of the last digit the report
    prints (lab 6: σ of t_resolve 10 %, the offset's mean 0.3 mV, its σ
    and |mean| + 4σ 5 %), measured within a unit of that digit on lab 4,
    and on lab 6 0.9 % (t_resolve's mean), 4.6 % (its σ), 0.16 mV and
    1.7 %;
  - model rows (|model / circuit − 1| in %, the model under the test's
    own Icarus bench against its own extracted circuit at tt 27 °C):
    0.0015 (lab 1), 0.008 (labs 2 and 3), 0.05 (lab 4) and 1.5 (lab 6)
    points of %, measured 0.00005, 0.0003, 0.0002, 0.009 and 0.053;
  - lab 5's Liberty entries, |independent / file − 1|: access 5 %,
    fall_transition 3 %, precharge 3 %, rise_transition 6 %, pin
    capacitance 10 %, leakage asleep 1 % and awake 8 %, measured 1.8 %,
    0.14 %, 0.57 %, 2.4 %, 7.1 % (D0's fall), 0.002 % and 3.9 %; each
    write constraint must write 25 ps inside its figure and fail 25 ps
    outside it (WE's setup: one of its two values at least).
- `physical.test` covers the physical flow on the lab 1 layout and its
  generated layout faults.

`tests/run.tcl` gives the whole run one ngspice cache (`MICE_SIM_CACHE`): a
deck that was simulated before, its log token aside, reuses that log, so a
case that shares a view with its reference does not repeat the reference's
runs. The same folder keeps the slow physical steps (Magic DRC with its
GDS, KLayout DRC, extraction, the rule script), keyed by the bytes of the
layout they read (Magic's timestamps aside) and the lab's options,
so a reference graded again or a schematic-only case's unchanged layout
reuses them (`lib/mice/physical.tcl`, `cache_run`). Grading itself never
caches.

Planted layout faults (the brief's CI fault planting): for labs 1 to 4 and
6, a key device narrowed in the layout only (LVS property errors), a drain
contact removed (LVS), two nets bridged in metal (LVS) and a metal spacing
cut (DRC), each caught by its own check in the proof files
(`tests/cases/gen_layout_faults.tcl`, `gen_lab234_layout_faults.tcl`,
`gen_lab6_cases.tcl`); lab 5 has a ring removal, a spacing cut in the
array and lab 3's three LVS faults in its write drivers, each caught by
its own check in `13_lab5_layout`.

Bad submissions are generated by script from the references, with named
mutations (`tests/cases/mutate.tcl`, `tests/cases/gen_*.tcl`; `make cases`
writes them to `tests/cases/generated/`). Files taken from elsewhere go in
`tests/fixtures/`.

**CI time, measured on two cores**: latest, `.ci/run` on a fresh clone of
59a274f (the same conditions as below), 2026-12-17 20:34: **1907 s
(31.8 min)**, 60.3 CPU-minutes, 591 passed, 0 failed, none skipped (the
new files 04, 06 and 48 took 1, 1 and 22 CPU-s; `55_independent_lab5`
1388). Before that, `.ci/run` on a fresh clone of commit
a3c2e86 with `../shared` beside it, an empty `HOME` and `CI=true`, pinned
to two cores (`taskset -c 0,1`) of this 8-vCPU machine with nothing else
running, 2026-12-17 15:41: **2061 s (34.4 min)** wall, 66.4 CPU-minutes;
448 passed, 0 failed, none skipped (fec2c68, the same but for the rule
script's cache, took 2069 s and 67.3 CPU-minutes an hour before; 0cc306d,
with one more test, took **2719 s (45.3 min)**, 86.8 CPU-minutes, 449
passed, 0 failed, at 17:07, the machine then slower: the unchanged
`54_independent_lab4` took 685 CPU-s against 374, and a `make grade` ran
on other cores for the first four minutes). The
largest files, in CPU-minutes: `55_independent_lab5` 28.3 (the slice's
grade on both views, its Liberty characterisation at tt 27 °C, the
independent runs), `54_independent_lab4` 6.2 (four 30-seed Monte Carlo
runs), `45_proof_lab5` 4.5, `51_independent_lab1` 4.0, `13_lab5_layout`
3.7, `44_proof_lab4` 3.3, `56_independent_lab6` 3.2, `46_proof_lab6` 3.1,
`47_shared_cases` 2.9, `physical` 2.3; ngspice is 55 of the 66
CPU-minutes (the four runs of the extracted lab 5 slice, 3 graded and 1
independent, 17 of them), Magic 6, KLayout 3. The files keep both cores
busy to the end, so the wall time is about half the CPU-minutes, and it
follows the machine's speed, which varies: the previous commit (cc68d5c),
measured the same way, took 2825 s (47.1 min, 93.0 CPU-minutes) the same
day at 14:00 and 3847 s (64.1 min, 126.9 CPU-minutes) the day before.
What CI no longer does since cc68d5c, measured in one profiled run of the
old suite (every tool run's CPU time logged; three files at once on six
cores, so each run slower than in CI): the Liberty characterisation at
ss 85 °C and ff 85 °C (16 slice decks, 528 CPU-s; the committed files are
checked there instead: see the Liberty section), generated layouts
checked again in another file, the cases generated once per file, and
the lab 5 rule script run again on the same layout (Magic and KLayout: 513
runs and 1030 CPU-s in that run, 270 runs and 546 CPU-s in the run above;
Magic's rule runs 98 in fec2c68's CI, 53 in a3c2e86's): about 17 of that
run's 95 CPU-minutes (its duplicate grade left out), a sixth.
Every check of the brief stays. At the slowest speed seen (cc68d5c's
126.9 CPU-minutes), a sixth less is about 105 CPU-minutes, some 53 minutes
on two cores: within the brief's 60, with less margin than the 34 minutes
measured today.

`make bench` measures speed: the wall time of a nine-point grade against its
slowest single ngspice run. No test asserts a time.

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
`make test`.

## Grading a student's folder

```sh
bin/mice grade LAB SUBMISSION_DIR [--corners full|short] [--jobs N] [--out DIR]
make grade LAB=1 SUB=path/to/student CORNERS=short
bin/mice grade-all LAB DIR_OF_SUBMISSIONS [--corners ...] [--jobs N] [--out DIR]
bin/mice table [LAB ...]          # the specification tables, the brief's figure beside each limit
make mc LAB=4 N=1000              # more Monte Carlo samples than the 30 of every grade
make proof                        # every generated bad case against its EXPECT, with a summary table
```

A submission folder holds the lab's cell under its fixed name, both schematic
and symbol. For lab 1 that is `decoder4to16.sch` and `decoder4to16.sym`,
together with the sub-cells they use. Later labs add the Magic layout. The
reference in `labs/lab1_decoder/reference/` is such a folder and is graded
exactly like a student's.

The grader reads a submission but never writes to it. It first checks the
files:

- the expected cell exists;
- schematic and symbol agree on their pins;
- no Tcl, foreign symbol or injected SPICE is present.

It then netlists a throw-away copy with xschem, under a time limit and a
reduced environment, and checks the netlist against a grammar. The grammar
enforces lab devices only, pfet lvt L ≥ 0.35 µm, and no sources, passives or
directives. Next it checks the lab's port contract by name. Finally it
rewrites the netlist itself for simulation.

If the lab has a layout (`CELL.mag` in the submission or its `layout/`
folder), the grader checks it in a throw-away copy:

- **DRC**: Magic's full deck (`drc(full)`), with KLayout's `sky130A_mr.drc`
  (feol and beol on) as a second opinion.
- **LVS**: netgen with the kit's setup. It passes only on a unique match with
  0 property errors (device sizes), pins equal by name (a swap of two inputs
  is caught), and no black-boxed cell.
- **Course rules**: every device inside a guard ring of the right tap type,
  lvt devices only, pfet L ≥ 0.35 µm, no kit cells.
- **Extraction**: R+C (Magic's `extresist`), checked net by net against a
  C-only extraction of the same layout; an R+C netlist that disagrees is set
  aside and the C-only one is used, and the report says which. Every row is
  then simulated again on the extracted
  netlist and reported as the `extracted` view, beside the `schematic` figure
  -- for a layout that passes LVS only: a layout that does not match its
  schematic has no post-layout figures, so its extracted rows (and the model
  rows, which are held against the extracted circuit) are lost with that
  reason. Every submission is marked out of the same total.

Each PVT point of each view is one ngspice process in its own run folder. The
points run in parallel (`--jobs`, default `nproc`), each under a time limit.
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
`--corners short` grades tt/27 °C plus the lab's two extremes. The tests show,
from a full run, that those extremes contain every row's worst case.

## Reading the report

Each row is one quantity at one PVT point. It gives:

- the measured value and the course's limit;
- **the brief's figure** beside the limit (where the brief gives one);
- the margin, pass or fail, and marks.

A limit that differs from the brief's carries a written reason in the lab's
`hand-analysis.md`. The loader refuses a table row whose limit differs from
the brief without a reason.

A note under a row says why it could not be measured. The possible reasons:

- an online constraint stopped the run (for example, a decoder whose first
  wordline never rises is stopped after one cycle);
- the run timed out or did not converge;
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
| 1 | `decoder4to16`: 4-to-16 row decoder, dual-rail address, NAND2+inverter predecoder stages beside the rows, 16 wordline drivers, 16-column load | schematic and layout graded, full marks; ss and ff delay limits re-derived from the measured corner ratio (705/510 ps; first 790/480): `labs/lab1_decoder/hand-analysis.md`, sections 5 and 5b |
| 2 | `precharge`: bitline precharge and equaliser | schematic and layout graded, full marks |
| 3 | `write_driver`: write driver with a bench-owned 6T cell, write trip at ss 1.08 V | schematic and layout graded, full marks |
| 4 | `colmux4`: 4:1 column mux, 30-sample Monte Carlo on both views | schematic and layout graded, full marks |
| 5 | `slice16x16`: 16×16 slice on the course bitcell, sleep header | schematic graded, full marks, hand-over views; the whole slice is laid out (DRC, LVS, rules clean) but not yet graded on its layout |

## Liberty view (lab 5)

When a lab 5 submission passes, the grade also writes its Liberty view in
`OUT/handover/`: `slice16x16.lib` (tt 27 °C), `slice16x16_ss_85C_1p2V.lib`
and `slice16x16_ff_85C_1p2V.lib`, characterised with ngspice from the graded
netlist by `lib/mice/liberty.tcl`. The slice has no clock, so the address is
the timing reference: the access arc runs from an address rail to
|SN − SNB| = 100 mV (the sense amplifier's need), over input slew ×
data-line load; a precharge arc runs from PCHB to the data lines; D has a
setup and hold to WE's rise, and WE a setup to the address's fall. The file
also carries pin capacitances and sleep and awake leakage.

Each file is read by OpenSTA and by Yosys; its pins must equal the
symbol's, the Verilog model's and the LEF's; its access table, looked up by
OpenSTA at the grade bench's slew and load, must be within 8 % of the
grade's t_access, its sleep leakage within 2 % of i_sleep × VDD, and every
figure in it must equal its measurement. The report's hand-over check lists
the seven verdicts per file. `make liberty [SUB=...] [WRITE=1]`
characterises with the full tables (3 slews); `WRITE=1` rewrites the
reference's committed files in `labs/lab5_slice/handover/`.
`labs/lab5_slice/hand-analysis.md` section 11 says what the tables mean for
this asynchronous cell and gives the measured figures. Not modelled: arcs
from SEL/SELB, checks on WE's fall and on PCHB, internal power, the
wake-up (in the datasheet); write constraints are single values at one
input slew; schematic view only while the lab 5 layout is not graded.

## Tests

`make test` runs `tests/run.tcl`. The tests are tcltest files numbered by
level; they run side by side, `MICE_TEST_JOBS` at a time (default a third of
the cores), highest level first, each file's output printed whole when it
ends, with the time of each file on the line before the total:

- `01_library.test` tests the library alone: templates, netlist grammar, log
  tokens, the spec table's rules.
- `10_lab1.test` grades the lab 1 reference on both views at the short
  corner set (the brief's short form, as CI runs it). `make test-full` grades
  it at all nine points instead and shows that the short set holds every
  row's worst point; those two tests count as skipped in `make test`.
- `11_labs234.test` grades the lab 2–4 references at the short corner set,
  on both views (their bad cases are graded in the proof files).
- `12_lab5.test` grades the lab 5 reference and its cases, and checks its
  hand-over views (Verilog, LEF, datasheet) against each other.
- `13_lab5_layout.test` runs the physical flow on the lab 5 slice's layout
  and its generated layout faults (the grader does not grade lab 5's layout
  yet).
- `16_liberty.test` checks the lab 5 reference's Liberty files (written
  by the grade and committed) and ten generated bad Liberty files
  (`tests/cases/gen_lab5_liberty_cases.tcl`), each refused by its check.
- `20_hostile.test` covers 35 broken and hostile submissions, graded as a
  class:
  - each gets a verdict that names the file and the cause;
  - no payload runs;
  - no submission or repository file changes;
  - a second grading gives the same marks.
- `4N_proof_labN.test` (`make proof` runs them all) is the brief's proof,
  one file per lab (`tests/proof.tcl`), so the labs are graded side by side.
  Every generated bad case of the lab is graded against its `EXPECT`, the
  reference must score full marks, and a summary table follows: case, what
  it must lose, marks lost, verdict. `40_proof.test` checks that every lab
  the generators write cases for has its proof file.
- `30_verilog.test` covers the behavioural models in Icarus against the
  circuits, and the bad models.
- `physical.test` covers the physical flow on the lab 1 layout and its
  generated layout faults.

`tests/run.tcl` gives the whole run one ngspice cache (`MICE_SIM_CACHE`): a
deck that was simulated before, its log token aside, reuses that log, so a
case that shares a view with its reference does not repeat the reference's
runs. The same folder keeps the slow physical steps (Magic DRC with its
GDS, KLayout DRC, extraction), keyed by the bytes of the layout they read,
so a reference graded again or a schematic-only case's unchanged layout
reuses them (`lib/mice/physical.tcl`, `cache_run`). Grading itself never
caches.

Planted layout faults (the brief's CI fault planting): for labs 1 to 4, a key
device narrowed in the layout only (LVS property errors), a drain contact
removed (LVS), two nets bridged in metal (LVS) and a metal spacing cut (DRC),
each caught by its own check in the proof files (`tests/cases/gen_layout_faults.tcl`,
`gen_lab234_layout_faults.tcl`); lab 5, whose layout is not graded yet, has a
ring removal, a spacing cut in the array and lab 3's three LVS faults in its
write drivers, each caught by its own check in `13_lab5_layout`.

Bad submissions are generated by script from the references, with named
mutations (`tests/cases/mutate.tcl`, `tests/cases/gen_*.tcl`; `make cases`
writes them to `tests/cases/generated/`). Files taken from elsewhere go in
`tests/fixtures/`.

**CI time, measured** (`.ci/run` on a fresh clone, 2026-12-16, the course's
8-core machine, nothing else running): **1431 s (24 min)** wall, of which
`40_proof` 748 s, `11_labs234` 205 s, `13_lab5_layout` 184 s, `12_lab5`
119 s, `10_lab1` 97 s; 90.4 CPU-minutes in all, nearly all ngspice and Magic,
so a 2-core machine needs about 45 minutes, inside the brief's 60. `.ci/run`
prints each stage's time.

`make bench` measures speed: the wall time of a nine-point grade against its
slowest single ngspice run. No test asserts a time.

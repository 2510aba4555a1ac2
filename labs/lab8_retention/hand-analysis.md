# Lab 8 hand analysis: duty cycle and data-retention voltage

Reference cell `ret_array` (ports in `constraints.tcl`), drawn by
`reference/draw.tcl`, which copies the course bitcell (`bitcell.sch/.sym`,
lab 5's, ours) into the folder; its layout by
`reference/layout/gen_layout.tcl`, which copies `bitcell.mag` and lab 5's
array tap row.  `draw.tcl -check` (run by `tests/15_lab8.test`) fails while
the copy is stale.  The brief names this lab ("a duty-cycle lab with a
retention-voltage bench") and gives it no figure: every limit below is the
course's, derived here, and the reports print "none" in the brief's column.

*Measured* figures come from `bin/mice grade 8 labs/lab8_retention/reference`
(ngspice 45, combined library, the bench of this folder), from the bitcell
runner `labs/lab5_slice/bench/bitcell/run_bitcell.tcl -points ...` (static
butterflies at low supply), or from a deck of the bench with internal nets
saved (named so); *estimate* marks hand arithmetic.

## 1. The cell and what is graded

| device | what | size |
|---|---|---|
| `x<r>_<c>` | the course 6T bitcell, 2 rows × 4 columns, on the array supply VVDD | PG nfet lvt 0.42/0.15, PD nfet lvt 0.64/0.15, PU pfet lvt 0.42/0.35 |
| `MP_HDR` | sleep header, `sky130_fd_pr__pfet_01v8` (standard Vt), VDD → VVDD, gate SLEEP | W 4 µm (2 × 2 µm), L 0.15 µm |
| `MP_RET` | retention switch, `pfet_01v8_lvt`, VRET ↔ VVDD, gate RETB, body VVDD | W 4 µm (2 × 2 µm), L 0.35 µm |

Ports: `WL0, WL1`; `BL0..3, BLB0..3`; `SLEEP` (high: header off); `RETB`
(low: the array held on VRET); `VDD` (1.2 V, the header's alone); `VRET`
(the retention supply); `VSS`.  Modes: active (SLEEP 0, RETB 1), retention
(1, 0), power-off (1, 1: the data lost), and (0, 0), which joins VDD to VRET
and is never driven.  The bench enters retention SLEEP first, RETB one step
(0.5 ns) later, and leaves it RETB first, SLEEP one step later
(break-before-make); VVDD floats on its own capacitance for those 0.5 ns.

**Why a trimmed array.**  Retention is a property of every cell and of the
supply path, not of the periphery: the cell under grade is the array and
its power gate, with the bitlines as ports so the data can be written and
read back (the brief: "a trimmed [array]").  Eight cells in two rows keep
the row/column structure (a shared bitline, a shared wordline, mirrored
rows in the layout) and the transient affordable (section 5): the Monte
Carlo runs the whole bench 30 times per view.

**Why a retention supply and a switch** rather than a diode clamp from VDD:
the DRV bench must lower the array's supply in steps, so the array's
retention level must be a port the bench sets; a switch that passes VRET
without a threshold drop makes the port's level the array's level (a
clamp's level moves with the clamp device's threshold, section 4).  A
retention rail of this kind comes from a low-dropout regulator or a
retention domain shared by several blocks.

## 2. Retention physics of the course cell at a low supply

In retention the wordlines are low; each cell is two cross-coupled
inverters on VVDD.  The data survive while the pair is bistable: the hold
static noise margin (the largest square in the butterfly's smaller lobe)
is positive.  At a low supply every device is in subthreshold, and the
node holding 0 is held by its pull-down (gate at the '1' node, Vgs = VVDD)
against the off current of its pull-up (Vgs = 0, |Vds| = VVDD).  The cell
fails when that pull-down no longer out-sinks the pull-up's leakage by the
inverter gain the loop needs.

*Measured* device currents at tt 27 °C (one operating point each, Vds =
0.3 V for the nfet):

| Vgs (V) | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.6 | 1.2 |
|---|---|---|---|---|---|---|---|
| PD, nfet lvt 0.64/0.15 | 0.60 pA | 3.9 pA | 44 pA | 0.53 nA | 6.2 nA | 0.62 µA | 97 µA |

| \|Vds\| (V), Vgs = 0 | 0.2 | 0.3 | 0.4 | 0.6 | 1.2 |
|---|---|---|---|---|---|
| PU off current, pfet lvt 0.42/0.35 | 0.67 nA | 0.86 nA | 1.05 nA | 1.40 nA | 2.44 nA |

This is the course cell's character: the narrow lvt nfets have a high
threshold (≈ 0.73 V extrapolated, `bitcell-analysis.md`) and leak little
(0.6 pA off), while the lvt pfet (L ≥ 0.35 µm by the course rule) leaks
~1 nA with little drain-voltage dependence.  At 0.3 V the "on" pull-down
(0.53 nA) is *weaker* than the "off" pull-up (0.86 nA): the '0' node cannot
be held at all.  The pull-down reaches ten times the pull-up's leakage
near 0.42 V (the nfet's subthreshold slope here is ≈ 90 mV/decade).
**Estimate:** DRV ≈ 0.3–0.4 V at tt 27 °C for a cell without mismatch —
far above the 0.1–0.2 V of textbook cells, whose pull-ups leak less than
their pull-downs.  Hotter (more pfet leakage) and fast corners push it up;
slow nfets at the skewed corner push it up most.

*Measured* hold SNM of the nominal cell (no mismatch; bitcell runner's
butterfly, WL = 0; values of 4–6 mV are the square search's floor on two
curves that touch, i.e. no lobe):

| corner | 0.25 V | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.60 | 0.70 V | SNM → 0 near |
|---|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 4 | 22 | 42 | 64 | 87 | 110 | 158 | 208 | 0.26 V |
| tt 27 °C | 5 | 4 | 22 | 44 | 67 | 90 | 141 | 193 | 0.30 V |
| tt 85 °C | 6 | 6 | 9 | 29 | 52 | 76 | 127 | 181 | 0.34 V |
| ss −40 °C | 29 | 50 | 72 | 95 | 118 | 141 | 187 | 235 | 0.19 V |
| ss 27 °C | 9 | 28 | 49 | 71 | 94 | 117 | 165 | 215 | 0.24 V |
| ss 85 °C | 4 | 11 | 31 | 53 | 76 | 100 | 149 | 200 | 0.28 V |
| ff −40 °C | 4 | 2 | 17 | 38 | 61 | 86 | 138 | 194 | 0.32 V |
| ff 27 °C | 4 | 6 | 4 | 24 | 48 | 73 | 126 | 183 | 0.35 V |
| ff 85 °C | 4 | 8 | 6 | 12 | 35 | 61 | 117 | 177 | 0.38 V |
| sf 27 °C (skew) | 77 | 101 | 124 | 147 | 170 | 192 | 238 | 283 | < 0.2 V |
| fs 27 °C (skew) | 0 | 0 | 0 | 1 | 4 | 7 | 22 | 75 | 0.56 V |

(hold SNM in mV; at 1.2 V it is 477 mV at tt 27 °C.)  Above its zero the
SNM grows by ≈ 0.46 mV per mV of supply.  **Mismatch:** the local σ of the
narrow devices' threshold is tens of mV (lab 5's Monte Carlo: hold SNM σ ≈
7–10 mV at 1.2 V); an SNM offset δ moves the DRV by δ / 0.46, so a cell a
few σ out sits 40–80 mV above the nominal figure, and an array's DRV is its
worst cell's.  The worst graded point is ff 85 °C (0.38 V nominal); with
mismatch the array's DRV there is expected near 0.45–0.5 V.  The library's
skewed `fs` corner (slow nfet, fast pfet as this kit's cards behave for
this cell: `bitcell-analysis.md`, section 1) is far worse, 0.56 V nominal:
outside the course's graded corners, and the reason VRET cannot go lower
(section 6).

## 3. How a cell loses its data, and why the bench switches mismatch on

Below its DRV a cell has one stable state.  *With* mismatch that state is
one of the two data values (or near it): a cell holding the other value
drifts there, and after wake-up reads back wrong — for one of the two
patterns.  *Without* mismatch (the corner decks' nominal devices) the only
stable state is the symmetric one, Q = QB: the cell collapses, but a
simulation of a perfectly symmetric cell keeps the sign of Q − QB through
the collapse and restores it at wake-up.  *Measured* (the ff 85 °C deck,
internal nodes saved, nominal devices): at VRET = 0.35 V and 0.25 V every
cell's Q and QB settle within 1 mV of each other (0.323 / 0.323 V, 0.246 /
0.245 V) and every bit still reads back right — a DRV bench on nominal
devices reports no loss at all, which is wrong.  So `bias.spice` switches
the kit's mismatch on at every point (`.param MC_MM_SWITCH=1`, the `*_mm`
sections' only difference) with one fixed seed (`.option seed=1`): each PVT
point grades one fixed realization of the eight cells — the same as the
Monte Carlo's seed 1 (checked: seed 1 of the ff 85 °C Monte Carlo gives the
ff 85 °C row's DRV, 425 mV) — and the Monte Carlo draws 30 (its deck drops
the fixed seed: `lib/mice/mc.tcl`).  Every row of every point carries that
realization; its effect on energy, leakage and wake-up is the mismatch of
eight small cells, a few per cent.

## 4. Header and retention switch

**Header** (pfet_01v8, standard Vt, as the brief requires): it carries the
array's active current (a row write flips 4 cells, ~25 µA each for tens of
ps) and recharges VVDD at wake-up.  Extracted VVDD capacitance: 34 fF of
wiring and wells (the extraction's total on VVDD) plus the cells' and the
two switches' junctions, ≈ 60 fF.  A 4 µm header (Ron ≈ 1 kΩ at |Vgs| =
1.2 V, linear; *estimate*) gives τ = R·C ≈ 60 ps: VVDD is within 1 % of VDD
250 ps after SLEEP falls, inside the 0.5 ns allowance before the first
access (section 8), and the write's droop is ≈ 100 µA × 1 kΩ = 0.1 V for a
few tens of ps.  Off, its standard-Vt leakage (VDD → VVDD at |Vds| = 0.6 V
in retention) is tens of pA at tt 27 °C and ~10 nA at ff 85 °C: 1 % of the
retention power.  An lvt header would leak ten times more into the
retained array (the course rule forbids it; section 12 measures the case).

**Retention switch.**  A first version used an nfet lvt (W 2 µm, L 0.15,
gate RET high): at VRET = 0.6 V its gate overdrive is RET − VRET − Vt(body
at 0.6 V) ≈ 0.05 V, so it dumped VVDD's charge into VRET slowly.
*Measured* on the extracted layout at ss −40 °C: 10 µs after RET rose VVDD
was still above VRET and 2 nA still flowed *into* the VRET source, so the
retention power came out negative (−1.2 nW).  The pfet switch turns on with
|Vgs| = VVDD = 1.2 V at the start of the entry (VVDD is its source while it
is above VRET) and dumps the charge in a few ns; in steady retention its
|Vgs| = VRET = 0.6 V and its overdrive over the lvt pfet's |Vt| (≈ 0.45 V)
carries the array's leakage with a small drop: at ff 85 °C, 8 cells ×
≈ 140 nA through ≈ 20 kΩ (2 × 2 µm at L 0.35, *estimate*) ≈ 20 mV, inside
the 75 mV margin of section 6.  Its body is VVDD (its own n-well): in
active mode VVDD = 1.2 V > VRET and the junctions stay reverse-biased.
L = 0.35 µm is the course minimum for an lvt pfet.  Off (RETB = 1.2 V,
active mode), its source is VVDD at 1.2 V and Vgs = 0: ~1 nA at tt 27 °C
into VRET, counted in the active idle power (section 9).

A diode clamp from VRET (an nfet source follower, gate on VRET) would hold
VVDD a threshold below VRET, ≈ 0.1–0.2 V: under the DRV.  That is the bad
case `clamp_low` (section 12).

## 5. The bench

`stimuli.tcl`, `bias.spice`, `extract.meas`:

- **Ports only.**  The data are written and read through the bitlines by
  the bench's own column circuits (lab 2's precharge and equaliser, lab 3's
  stack width of write pull-down, from a separate bench supply); the read is
  BL − BLB sampled when the wordline falls, 0.5 ns after it rose.  Each
  bitline carries 12 fF of bench load, the rest of a 16-row column (14 more
  cells' access junctions, ≈ 0.5 fF each, and the metal2 line, lab 5
  bitcell analysis).  Wordlines, SLEEP and RETB come from the stimulus's
  sources with 100 ps edges (lab 1's wordline edge; the bench's inverter
  pair is left out: it would add 16 devices to a transient run 90 times per
  grade, and no row depends on an edge's shape).
- **Sleep = periphery asleep.**  From SLEEP's rise to its fall the bench's
  precharge is off: the bitlines float, as a power-gated macro's do.  (With
  the precharge left on, the bitlines' leakage into the cells' '1' nodes
  flowed into VRET and was counted against the array.)
- **The duty cycle** (VRET = 0.6 V): write pattern 0 to both rows (a
  checkerboard: column c of row r holds (c + r + q) mod 2), a 4 µs active
  idle (its second half is the active idle power), then three cycles of
  retention (10 µs) → wake-up → read both rows → write the complement →
  20 ns idle.  Every cell is retained once holding 0 and once holding 1.
- **The DRV staircase**: VRET = 0.55, 0.525, 0.5, 0.475, 0.45, 0.425, 0.4,
  0.375, 0.35, 0.3, 0.25 V; at each level write the pattern, retain 10 µs,
  wake, read both rows; write the complement, retain, wake, read.  Fresh
  data at every level, every cell in both states.  The DRV is the lowest
  level before the first one that loses a bit.
- **Retention time.**  Below its DRV a cell drifts to its one stable state
  at a rate set by subthreshold currents of the order of the cells'
  leakage: τ ≈ C·n·vT / I ≈ 2 fF × 36 mV / 1 nA ≈ 70 ns at tt 27 °C, ≈ 3 ns
  at ff 85 °C, µs to ms at −40 °C.  A hold of 10 µs is hundreds of τ at
  27–85 °C; at −40 °C it is not, and the measured DRV there is a lower
  bound (the cold points are 50–150 mV below the limit by section 2's
  static figures, so the table's worst point, ff 85 °C, is a measurement,
  not a bound).  *Measured*, hold 10 µs against 50 µs: section 12.
- **One transient, long and cheap.**  The stimulus runs 236 µs of simulated
  time: each hold is one step of 20 000 periods (`lib/mice/stim.tcl`'s step
  key `periods`), and `tstep` is 500 ns, the transient's largest step, so
  a quiet hold costs ~25 time points while the edges keep their small
  steps (ngspice merges breakpoints closer than 5e-5 × tstep = 25 ps; the
  edges are 100 ps).  ≈ 4 900 time points, 3–5 s of ngspice per run on an
  idle core (schematic; the extracted R+C view about twice that).
- **Integration.**  Gear (`.options method=gear`): with the trapezoidal
  rule, the extracted R+C network's ringing across 500 ns steps gave a duty
  cycle's VRET charge of the wrong sign (+0.096 pC against −0.117 pC from
  the saved waveform); Gear matches the waveform's integral.
- **Times as delays.**  ngspice logs a measure with seven digits; an
  absolute time of 100 µs would keep 10 ps.  The wake-up is measured as a
  TRIG/TARG delay (SLEEP's fall to each bit's 100 mV), which keeps its
  digits; and the deck's times are written with ten digits
  (`mice::stim::tfmt`).

## 6. Row `drv`: the data-retention voltage

**The retention supply.**  The array's DRV under mismatch at the worst
corner (ff 85 °C, 30 seeds, measured in section 12) sets VRET: worst 475 mV.
VRET_NOM = 0.6 V leaves 125 mV over that, for the regulator's tolerance
(±5 % = 30 mV), the step of the staircase (25 mV), and the tail of a larger
array beyond 240 cell samples (mean + 3σ of the Monte Carlo: 442 + 57 =
499 mV).  It does not hold at the library's skewed `fs` corner (0.56 V
nominal, section 2): a product would need VRET ≈ 0.75 V there, or a cell
whose pull-up leaks less.

**Limit: DRV ≤ 525 mV at every point** — VRET_NOM less a 75 mV margin (the
regulator's 30 mV, one staircase step, and 20 mV for the switch's drop at
ff 85 °C).  Measured worst: 450 mV (extracted, ff 85 °C), 475 mV (Monte
Carlo worst of 30, both views).  Both views' Monte Carlo must pass at every
seed (yield 100 %).

## 7. Row `intact`: data intact after every wake-up

Three retentions at VRET_NOM, each followed by a read-back of both rows:
the smallest BL − BLB with the expected sign over 24 bits must reach
100 mV (lab 4's sense threshold, as lab 5's pattern row).  A wrong bit
fails the row with its cycle, row, bit and voltage, e.g. `cycle 2 (wake
from retention at 0.600 V): row 0 bit 3 read 0, expected 1: BL3 - BLB3 =
-0.812 V`.  Measured worst: 662 mV (extracted, ss 85 °C, the slow first
read after wake-up).

## 8. Row `t_wake`: wake-up from retention

SLEEP's 50 % fall to the first read's 100 mV on every bit, that read's data
right.  The first access (a read of row 0) starts one step, 0.5 ns, after
SLEEP falls: the datasheet's wake-up allowance, in which the header must
restore VVDD from 0.6 V (τ ≈ 60 ps, section 4).  The read then needs its
own 100 mV: ≈ 40–80 ps from the wordline's 50 % point on this bitline load.
**Limit 700 ps** = the 0.5 ns allowance + lab 5's 200 ps budget for a read's
100 mV.  Measured: 543–585 ps (worst ss 85 °C).  A header drawn long to cut
its leakage (L 2 µm) restores VVDD over ~1 ns: its first read is late
(809 ps at ss 85 °C) and weak (section 12).

## 9. Leakage and energy

**Active idle** (array written, wordlines low, header on): the cells' hold
leakage at 1.2 V, ≈ 2.45 nA per cell at tt 27 °C (`bitcell-analysis.md`),
× 8 × 1.2 V ≈ 24 nW, plus the retention switch's off current.  Measured
(second half of the 4 µs idle window): 28.5 nW (tt 27 °C, schematic).

**Retention** at 0.6 V: the cells' leakage current falls with the supply
(the pfet's off current by 1.40 / 2.44 = 0.57 at tt 27 °C, section 2),
and the power by VRET / VDD = 0.5 on top: P_ret / P_idle ≈ 0.29, **71 %
saved** (*estimate*).  Measured: 8.75 nW, 72.3 % saved (tt 27 °C,
schematic); 61.9–67.4 % on the extracted view (its larger junctions leak
relatively more at 0.6 V).

- `p_ret` **≤ 1100 nW**, held at the worst corner, ff 85 °C: 8 cells ×
  ≈ 150 nA (247 nA at 1.2 V × 0.6) × 0.6 V ≈ 0.75 µW, with 45 % for
  mismatch, the header's and switch's leakage and the layout.  Measured
  814 (schematic) / 903 nW (extracted).  Per-corner limits were considered:
  the leakage swings a thousandfold from ss −40 °C to ff 85 °C, and the
  short corner set holds each row's worst point only when the limit is
  held where the power is largest; a leak at any corner shows in `saved`.
- `saved` **≥ 55 %** at every point: the supply ratio alone gives 50 %, the
  cells' falling current the rest; a header or switch that leaks into the
  retained array eats it.  Measured 61.9 % (extracted, ff −40 °C) to 74 %.
- `e_cycle` **≤ 11 pJ** (worst corner): one duty cycle is 10 µs of
  retention, the entry and wake-up (VVDD swung by 0.6 V: ≈ 60 fF × 0.6 V ×
  1.2 V ≈ 0.04 pJ from VDD, part of it returned to VRET at the entry), four
  accesses (≈ 10 fJ) and 20 ns of active idle.  At ff 85 °C the retention
  power sets it: 1100 nW × 10 µs = 11 pJ.  Measured 8.25 / 9.16 pJ.
  Energy counts what the sources deliver: VDD × its charge + VRET × its
  charge; the charge VVDD dumps into VRET at the entry counts as returned
  (a retention rail shared by several blocks takes it).
- **Break-even time** (*from measured figures*, tt 27 °C, extracted): the
  transitions cost E_cycle − P_ret × 10 µs − P_idle × 20 ns ≈ 0.175 − 0.112
  ≈ 0.06 pJ, and retention saves P_idle − P_ret ≈ 20 nW, so a sleep shorter
  than ≈ 3 µs costs more than it saves; at ff 85 °C (≈ 1.8 µW saved) the
  break-even is tens of ns.

## 10. Layout

`reference/layout/gen_layout.tcl` → `ret_array.mag` (19.26 × 17.33 µm):
the 2 × 4 array at the bitcell's pitch between a tap row below and a
mirrored one above (odd columns mirrored in x, row 1 in y), a p+ ring (VSS)
and an n-well ring with an n+ tap (VVDD) around it, as lab 5's slice; metal3
VSS and VVDD straps above; the header in its own n-well and n+ ring (VDD)
and the retention switch in its own (VVDD) above the straps, 1.27 µm apart.
Bitlines leave at the bottom edge (metal2), wordlines at the left (metal1),
SLEEP, RETB, VDD and VRET at the top (metal2), VSS on its strap (metal3).
Measured: Magic drc(full) 0, KLayout (feol, beol) 0, LVS unique match with
0 property errors and pins by name, course rules clean (52 devices), R+C
extracted.  The extracted view is graded at every point and in the Monte
Carlo (section 12).

## 11. Behavioural model

`reference/ret_array.v`: the modes, writes through the bitlines, reads that
drive the 0 side of each cell (pull strength, so the bench's write driver
wins), the wake-up (a read never completes before T_WAKE after SLEEP
falls), and the float between the mode changes: between SLEEP's rise and
RETB's fall the data last T_FLOAT = 2 ns and are lost after that (VVDD
floats on ≈ 60 fF against the array's leakage: at ff 85 °C, ≈ 2 µA, it
falls ≈ 30 mV/ns, reaching the DRV after ≈ 20 ns; 2 ns leaves a factor of
ten).  T_WAKE is back-annotated from the extracted view's t_wake
(`bin/mice annotate 8 labs/lab8_retention/reference --write`); T_READ
(100 ps) only orders the read against the sample.  The model has no supply
levels, so the staircase's row margins (which VRET keeps the data is the
DRV row's business) and the supply currents are not modelled: the report
counts them.  Compared at tt 27 °C with the extracted circuit: every
duty-cycle read's sign and event window, and t_wake within 15 % (lab 1's
tolerance).

## 12. Measured

See below (filled from the runs named in each table).

# Lab 7 hand analysis: replica-bitline sense timing

Reference cell `replica_timer` (ports `WLEN PCHB SAE VDD VSS`), drawn by
`reference/draw.tcl` from `reference/sizes.tcl`; layout by
`reference/layout/gen_layout.tcl`.  The brief names the lab ("replica-timing
labs with bitline swing against sense offset") and gives it no figure: every
limit below is the course's, derived here.

## 0. The cell and its port contract

A self-timed read fires the sense amplifier (SAE) when the bitline pair has
split by what the amplifier needs.  A fixed delay from the wordline enable
cannot do that over corners: the cell's read current and the logic that
makes a delay move differently (section 3 measures a delay chain: the swing
it gives spreads 2.7× over the nine points).  A replica column times SAE with
cells of the array's own kind, so the SAE delay scales with the read current.

| port | dir | what it is, and why it is a port |
|---|---|---|
| `WLEN` | in | the wordline enable: the edge that fires the selected row's wordline through lab 1's wordline driver. It is also the replica cells' wordline (section 2). |
| `PCHB` | in | the array's precharge (low: on), lab 2's. The replica bitline is precharged with the array's bitlines and released with them; SAE falls when it is precharged again. |
| `SAE` | out | sense enable, high while the amplifiers may decide; drives the slice's four amplifiers. |
| `VDD`, `VSS` | | supplies |

The replica bitline `RBL` stays inside: the bench reads the timing at the
ports (SAE against WLEN) and the swing on its own column (bench nets).

Devices (all lvt, L = 0.15 nfet / 0.35 pfet):

| device | W / L (µm), fingers | between, gate |
|---|---|---|
| 16 × `replica_cell` | the course bitcell's six devices (PG 0.42/0.15, PD 0.64/0.15, PU 0.42/0.35), QB tied to VDD | BL = RBL, BLB = VDD; WL = WLEN for rows 0..10 (k = 11), VSS for rows 11..15 |
| `MP_RBL` | 36 / 0.35, nf 6 | RBL – VDD, PCHB |
| `MP_SAE` | 72 / 0.35, nf 12 | SAE – VDD, RBL |
| `MN_SAE` | 38 / 0.15, nf 8 | SAE – VSS, RBL |

The replica cell is the course bitcell with its QB node tied to VDD by one
strap of local interconnect: Q holds 0 for good, so with its wordline high
the cell sinks a stored 0's read current from RBL through the same access
and pull-down devices as the cell read in the array, read bump included.
Tying Q to VSS instead would bypass the pull-down and overstate the current.
The other five rows hold their wordline at VSS: the replica bitline carries
the junctions of a 16-row column, as the array's bitlines do.

## 1. The bench

- **The array column** (bench elements, labs 2–4's bench column): 16 rows of
  the course bitcell's access devices with 0.3 fF of metal per row and side;
  rows 0 and 1 are real 6T cells holding Q = 0 and Q = 1; lab 2's precharge
  (pair 3.5 µm, equaliser 3.0 µm, L = 0.35) on the `PCHB` port net.
- **The wordlines**: lab 1's wordline driver (NAND2 of WLEN and the row
  select, then MP_WL 4.0 / MN_WL 2.1) for rows 0 and 1, each loaded by the
  other 15 columns' access gates and 16 cells' wordline metal (17.3 fF, the
  course bitcell's extracted 1.08 fF per cell); 14 more drivers load WLEN,
  as a 16-row decoder does.
- **The amplifiers**: the lab 6 reference `sense_amp`, netlisted from its
  committed schematic into `bias.spice` by `bench_amp.tcl`
  (`tests/17_lab7.test` checks that the copy is current).  One reads the
  column (inputs on BL/BLB: one amplifier per column, no mux); SAE drives
  four (a 16-column slice with 4:1 muxing) and 12.7 fF of wire across the
  slice.  Each output drives a data latch's input and 5 fF (lab 6's load).
- **Stimulus**: steps of 0.3 ns; three reads of nine steps, the first (row
  1) a warm-up that is not measured, then row 0 (BL falls) and row 1 (BLB
  falls).  In each read PCHB releases, WLEN rises 0.3 ns later and stays
  high 1.2 ns (the read window), PCHB falls 0.3 ns after WLEN and precharges
  for 0.9 ns.  Both ports go through lab 1's register stage.
- Why the warm-up: without it the first read, after the long idle
  precharge, gives 12 % more swing than the second at the same SAE time
  (231 against 206 mV, schematic, tt 27 °C) with the bitlines starting at
  the same level (1.34 V): the amplifier's input pair loads the bitlines
  differently after a decision than after its first reset.  In a running
  array every read follows a read, so both measured reads do.
- Measured (schematic, tt 27 °C; a 10 µA sink, precharge off):
  **C_BL = 17.8 fF** (11.2 fF of column, lab 4, plus the amplifier's input
  pair with SAE low); the replica bitline **C_RBL = 129 fF** between 1.1
  and 0.9 V, 159 fF between 0.9 and 0.7 V, 289 fF between 0.7 and 0.5 V
  (MP_SAE's channel forms as RBL falls under VDD − |Vtp|).
- When the precharge lets go, its pfets' gate charge lifts the floating
  bitlines to 1.31–1.36 V (the same for every submission).

## 2. The replica's timing, by hand

Cell read current I (lab 4, section 2; the bench's cell): 56 µA tt 27 °C,
37 µA ss 85 °C, 42 µA ss −40 °C, 82 µA ff −40 °C.  The bitline splits at
I/C_BL ≈ 3.1 mV/ps at tt once the wordline is fully up, less while it
rises.

The replica's wordline is `WLEN` itself.  The array's wordline comes ~230 ps
later (lab 1's driver into its 40 fF; measured 230 / 290 / 270 / 170 ps at
tt 27, ss 85, ss −40, ff −40).  So the replica cells start discharging RBL
about one wordline-driver delay before the read cell starts on BL; that head
start is spent by the replica bitline itself and by the SAE inverter.  With
k cells and the trip point V_M of the SAE inverter,

    t_SAE  = t_RBL + t_INV,   t_RBL = ∫ C_RBL dV / (k·I)   (from ~1.35 V to V_M)
    swing  = (I / C_BL) · (t_SAE − t_WL − δ)

with δ the time the read cell needs after the wordline's 50 % point to
conduct.  The first term, (I/C_BL)·t_RBL = ∫C_RBL dV / (k·C_BL), carries no
I: it is the same at every corner.  The rest, (I/C_BL)·(t_INV − t_WL − δ),
is logic delay times cell current: it is what does not track.

**Choosing k.**  With V_M ≈ 0.5 V (MP_SAE 72 µm against MN_SAE 38 µm: the
nfet is the stronger), ∫C_RBL dV from 1.35 to 0.5 V ≈ 0.25·130 + 0.2·129 +
0.2·159 + 0.15·289 ≈ 135 fC.  For a swing near 170 mV at tt the bitline
needs ~55 ps of full current after the read cell turns on (~260 ps), and the
inverter takes ~100 ps after the trip, so RBL must trip ~215 ps after
WLEN: k·I = 135 fC / 215 ps = 0.63 mA → k ≈ 0.63 / 0.056 ≈ 11.  Measured
with k = 11 (schematic, tt 27 °C): WLEN 0 → bench wordline 50 % at 230 ps,
BL − BLB 20 mV at 280 ps, RBL at 0.6 V at 270 ps, SAE at 370 ps, swing 174
mV (the second read; 182 mV the first).

**The SAE driver is one inverter.**  SAE drives 4 × 39 fF of amplifier
(tail, reset and equaliser gates) and 12.7 fF of wire.  Three inverters
would keep RBL light, but their delay is logic delay, the part that does not
track (a three-stage version, tried with lab 6's first amplifier, spread
115–207 mV over the nine points, schematic; the one-stage reference spreads
162–206).  One inverter puts its gate on RBL
instead, where the k cells' current pays for it: the big gate makes RBL
mostly device capacitance, so the layout's wire adds less to it (section
6).  MN_SAE is wide for the same reason (its gate is on RBL from the start,
when MP_SAE's channel is not yet formed) and to pull SAE down quickly at the
reset.

**MP_RBL** (36 µm) recharges RBL through V_M when PCHB falls: that is SAE's
reset (t_sae_off).  Its gate is PCHB's largest load in the bench.

Where the replica tracks, and where it does not:
- **Cell current** over process and temperature: common to the replica
  cells and the read cell, it cancels in the first term.
- **The trip point**: V_M moves with the pfet/nfet balance.  At ss the
  pfet's |Vt| rises more than the nfet's, V_M falls, RBL must fall further:
  the ss points give ~15 % more swing (200–206 mV against 174 at tt).
- **The logic**: the array's wordline delay (a pfet driving wire) against
  the SAE inverter (a pfet driving four amplifiers): both lvt, both pfet
  rises, so their ratio moves little; cold corners run logic faster than
  they raise the cell current, ff −40 gives the smallest swing (162 mV).
- **Mismatch**: the 11 replica cells average their Vt scatter (σ/√11); the
  one read cell does not.  The kit's lvt mismatch, σ(Vt) ≈ 5.5 mV·µm /
  √(W·L), gives the 0.42/0.15 access device 21.7 mV; at ~0.45 V of
  overdrive that is σ(I)/I ≈ 5 % for the read current, so a read cell 3σ
  weak moves the swing by ~15 %; the replica's average by ~5 %; the SAE
  inverter's trip by a few mV of RBL (wide devices).  Monte Carlo (30 seeds,
  tt_mm 27 °C, schematic): swing mean 162 mV (the smaller of the two
  reads), σ 18.0 mV (11 %), worst 112 mV; extracted: mean 376, σ 31.7 (8 %),
  larger of the reads: worst 475 mV.

## 3. Why a replica: a fixed delay chain, measured

Four inverters from WLEN (W_p/W_n 6/3, 18/9, 48/24 and the reference's
72/38 driving SAE), sized to fire at the same time at tt 27 °C, in the same
bench (schematic; not a submission, `runs/` only):

| point | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| delay chain: swing at SAE (mV) | 157 | 171 | 176 | **86** | 106 | 114 | 219 | 229 | 234 |
| replica (reference, schematic): smaller swing (mV) | 168 | 174 | 174 | 200 | 206 | 201 | **162** | 171 | 180 |

The chain's swing spreads 2.7× and falls under 100 mV at ss −40 °C: at slow
corners the cell current falls further than the logic slows.  The replica
spreads 1.27×.

## 4. Rows swing_min and swing_max: the window

- **swing_min ≥ 100 mV** (the brief's array swing, lab 4's 100 mV at the
  sense node).  The amplifier's own budget (lab 6 draft: |mean| + 4σ of its
  input offset ≤ 50 mV, its σ ≤ 10 mV) is half of it; the other half covers
  the read cell's current being a few σ weak, which the Monte Carlo
  samples.  SAE firing earlier than 100 mV is a replica that is too fast.
- **swing_max ≤ 500 mV** (cycle-time cost).  A late SAE wastes read time and
  bitline energy (the whole slice's 16 columns split, C·VDD·ΔV each) for
  no read margin.  At the slow corners the SAE delay row (section 5) bounds
  lateness; at the fast corners a late SAE still meets it while the bitline
  runs on at 3–4 mV/ps: there the swing maximum does.  500 mV is five times
  the minimum: a replica that tracks the cells holds its swing within ±15 %
  over the nine points and ±3σ ≈ ±25 % over mismatch, and the layout adds
  its wire on top (section 6, ~2.3× the schematic's swing); 500 mV covers
  all three with the reference's margin of 25 mV (Monte Carlo worst, layout)
  and no more.
- Both bounds are held on both views, at the nine points and over the 30
  Monte Carlo samples.  The minimum binds the schematic (the earliest SAE),
  the maximum the extracted layout (the latest).

## 5. Rows t_sae, t_sae_off, read

- **t_sae ≤ 900 ps** (WLEN 50 % → SAE 50 %): the read window is 1.2 ns, and
  the amplifier needs up to 300 ps after SAE (measured in this bench,
  SAE 50 % to the deciding output's 50 %: 138–243 ps over the nine points,
  schematic; 300 ps is lab 6's resolve budget as it stood when this lab was
  drawn).  Measured worst: 515 ps schematic, 650 ps extracted (ss 85 °C).
- **t_sae_off ≤ 450 ps** (PCHB 50 % fall → SAE 50 % fall): SAE's fall starts
  the amplifier's reset, and the reset kicks the amplifier's inputs, which
  are the bitlines; it must be over while the precharge still holds them.
  The precharge lasts 0.9 ns; SAE must fall within half of it.  Measured
  worst: 254 ps schematic, 310 ps extracted (ss 27 °C).
- **read ≥ 90 %**: DOUT − DOUTB with the stored value's sign when the read
  cycle ends (PCHB's fall), both reads: lab 6's read row (a full-swing
  decision of the right sign).  Every point and sample: 99.9–100 %.

## 6. Schematic against extracted: the replica's wire

The extracted layout fires SAE ~100 ps later than the schematic (474 against
371 ps at tt 27 °C), and the swing is 2.3× the schematic's (392 against 174
mV).  The bench's column and wordlines carry their wire (section 1) in both
views; the replica's own wire exists only in the extracted view, so the
schematic replica is early by exactly that wire.  What-if runs on the
extracted netlist at tt 27 °C (the same deck with one class of parasitic
removed), SAE delay from WLEN:

| extracted netlist | t_sae (ps) | swing (mV) |
|---|---|---|
| as extracted (R + C) | 433 | 287 |
| without RBL's wire capacitance (17 fF: 8.8 to VDD, 5.1 to VSS, 2.2 to SAE, 1.2 to PCHB) | 385 | 176 |
| without WLEN's wire capacitance (8 fF: the cells' wordline straps, the WLEN line) | 408 | 257 |
| without SAE's wire capacitance (10.5 fF) | 417 | 248 |
| without resistance | 408 | 231 |
| without any parasitic | 340 | 109 |

(an earlier state of the reference, k = 7, lab 6's first amplifier; the
proportions are the present one's.)  Of RBL's 17 fF, 5.5 fF is the
column's own bitline (a C extraction of the column alone), about what the
bench gives the array's bitline (16 × 0.3 fF); the rest is the routing
below the column and the coupling of MP_SAE's gate to its own drain
columns, which counts twice (Miller).  Dropping a replica wordline driver
(the replica's wordline is WLEN itself), strapping the gate bar in metal1,
running VDD and VSS down to the rings' far sides and putting device
capacitance on RBL (MN_SAE) took the ratio from 3.4 to 2.3; the rest is the wire a replica column has.  The
lesson for a submission: a replica is tuned on its extracted view.

## 7. Measured, and the short corner set

Nine points, schematic / extracted (k = 11, `runs/`, 2026-12-16):

| point | swing_min (mV) | swing_max (mV) | t_sae (ps) | t_sae_off (ps) |
|---|---|---|---|---|
| tt −40 | 168 / 417 | 168 / 417 | 341 / 448 | 201 / 264 |
| tt 27 | 174 / 392 | 174 / 392 | 371 / 474 | 213 / 275 |
| tt 85 | 174 / 369 | 174 / 369 | 397 / 500 | 216 / 278 |
| ss −40 | 200 / 445 | 200 / 445 | 468 / 617 | 236 / 301 |
| ss 27 | 206 / 417 | 206 / 418 | 492 / 633 | 250 / 310 |
| ss 85 | 201 / 388 | 202 / 388 | 515 / 650 | 254 / 308 |
| ff −40 | 162 / 425 | 162 / 426 | 270 / 352 | 171 / 230 |
| ff 27 | 171 / 406 | 171 / 406 | 299 / 382 | 179 / 239 |
| ff 85 | 180 / 394 | 181 / 395 | 327 / 411 | 181 / 242 |

read: 99.9–100 % everywhere.  Short set **{tt 27, ss −40, ss 85, ff −40}**:
it holds the worst point of every row with less than 30 % margin — the
minimum swing (schematic, ff −40), the maximum swing (extracted, ss −40),
t_sae (ss 85) and t_sae_off (schematic ss 85).  Two worsts lie outside it,
each within 5 % of the set's own worst and far from its limit: the
extracted minimum swing at tt 85 (369 against 388 mV at ss 85; limit 100)
and the extracted t_sae_off at ss 27 (310 against 308 ps; limit 450).

## 8. Layout

`reference/layout/` (Magic, sky130A), 16.3 × 42.2 µm:

- `replica_cell`: `labs/lab5_slice/reference/bitcell.mag` copied, its QB label
  removed, one li strap (x 1.56–2.50, y 0–0.20 µm) from the left pull-up's
  VDD contact to QB's pad; mirrored neighbours' straps meet at the row edge.
- `rcol`: lab 5's array tap row, 16 replica cells (odd rows mirrored), the
  tap row mirrored on top (lab 5's bitcol16 arrangement); BLB tied to VDD on
  the top tap row's VDD rail.
- around the column lab 5's array rings (p+ and an n-well ring with n+);
  rows 0–10's wordlines run on in metal1 to the WLEN line (metal2), rows
  11–15's drop onto the VSS line (via1) at the column's left edge.
- below: MP_RBL and MP_SAE as one pfet chain (6 µm fingers), RBL's gate
  bars over it strapped in metal1, in an n-well merged with the column ring's
  and its own n+ ring; MN_SAE's eight fingers in a p+ ring below.  Every
  ring carries a metal1 loop; VDD and VSS run down to the rings' far sides.
- Checks: Magic drc(full) 0, KLayout (feol, beol) 0, LVS unique match, 0
  property errors, pins by name, 122 devices; course rules clean (every
  device in its ring, lvt only, pfet L ≥ 0.35).

## 9. Bad cases (`tests/cases/gen_lab7_cases.tcl`)

- `too_many_cells`: all 16 rows on WLEN: the replica falls 16/11 as fast and
  SAE fires early — the swing minimum fails at every point and in Monte
  Carlo.
- `too_few_cells`: two rows on WLEN: SAE fires late — the swing maximum and
  t_sae fail.
- the fault planter's four on the layout: MP_SAE and MP_RBL narrowed in the
  layout only (LVS property errors), MP_SAE's first drain contact removed
  (LVS), an RBL–VSS metal2 bridge (LVS), the RBL line widened towards VSS
  (DRC).

## Behavioural model and its tolerance

`reference/replica_timer.v`: SAE rises T_SAE after WLEN's rise when PCHB is
high, falls T_OFF after PCHB's fall.  T_SAE and T_OFF are back-annotated
from the extracted view by `bin/mice annotate 7 ... --write` (ff : tt : ss =
the fastest ff point, tt 27 °C, the slowest ss point).  The comparison holds
the model to the extracted circuit at tt 27 °C within ±15 % (labs 3 and 4's
tolerance: a model annotated from one run reproduces it within a few %, and
15 % flags a circuit or a model that moved).  The swing, the read and the
bench-net times are analog: they are not modelled and the comparison lists
them.

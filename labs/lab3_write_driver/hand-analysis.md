# Lab 3 hand analysis: write driver

Reference cell `write_driver` (ports `WE D BL BLB VDD VSS`), drawn by
`reference/draw.tcl`.  While WE is high it pulls the bitline of the 0 being
written to VSS (D = 0: BL, D = 1: BLB) through a two-nfet stack; the
bitline-side device of each stack is gated by WE, so with WE low each
bitline sees one off drain and D may change freely.

| device | type | W/L (µm) | role |
|---|---|---|---|
| MP_DI / MN_DI | pfet / nfet lvt | 1.5/0.35, 0.84/0.15 | inverter D → DB |
| MN_BLE, MN_BLD | nfet lvt | 2.0/0.15 each | BL stack: gate WE (at BL), gate DB |
| MN_BBE, MN_BBD | nfet lvt | 2.0/0.15 each | BLB stack: gate WE (at BLB), gate D |

Device numbers (per µm, measured once with ngspice 45, single devices):
see labs/lab2_precharge/hand-analysis.md section 2; at ss, 1.08 V:
nfet lvt I_on 123 µA/µm (−40 °C) / 117 µA/µm (85 °C), pfet lvt L=0.35
30 / 38 µA/µm.  A stack of two W=2 nfets at Vgs = Vds = 1.2 V carries
257 µA at tt 27, 191 µA at ss 85 (142 µA at ss −40, 1.08 V).

## 1. The bench and its load

- The column of lab 2 (16 rows, 0.3 fF of metal2 per row and side), with
  row 0 a real 6T cell owned by the bench (`bench_cell6t`, drawn for this
  bench with the lab 5 sizes: PG 0.42/0.15, PD 0.64/0.15, PU 0.42/0.35),
  starting with Q = 1, the opposite of the first write.
- The bench's precharge (lab 2's reference sizes) is off from 0.2 periods
  before each write step to 0.2 periods after WE falls.
- Measured bitline capacitance (10 µA, 0.2 → 1.0 V): 11.1 fF for the bench
  column, **12.8 fF** with the reference's drains.
- The cell's wordline: lab 1's reference wordline-driver stages (a
  NAND-sized stage, then P 2.5 / N 1.0) into the wordline of 16 columns:
  16 × (two access gates ≈ 1.3 fF + 3.98 µm of metal1 ≈ 0.8 fF) ≈ 34 fF,
  33 fF lumped plus the real cell's two gates.

## 2. The write window

WE is high for one 1 ns step; the bench's wordline is high for 0.6 of it
(600 ps from the source edge, the same start as WE's).  At ss, 1.08 V this
wordline rises slowly: 50 % → 90 % takes 307 ps at −40 °C and 311 ps at
85 °C (measured); it closes about 575 ps after its 50 % point.

## 3. Row t_low: the low bitline below 10 % of VDD within 500 ps (brief)

From WE's 50 %: WE finishes its edge at the stack gate (≈ 30 ps), then the
stack discharges 12.8 fF:
- saturated, 1.2 V → ≈ 0.4 V: 12.8 fF × 0.8 V / 257 µA = 40 ps (tt 27);
- linear, 0.4 V → 0.12 V: two W=2 devices of 1.5 mS each in series,
  0.75 mS; τ = 17 ps; ln(0.4/0.12) τ = 20 ps.

Estimate ≈ 90 ps at tt 27, ≈ 120 ps at ss 85 (stack current 191 µA);
simulated:

| corner | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| t_low (ps) | 101 | 116 | 130 | 125 | 145 | **163** | 79 | 91 | 103 |

The estimate is 20–25 % short: the accessed cell fights the driver once its
wordline opens (its pull-up, through PG, feeds BL while Q is still high:
up to 0.42 × 62 = 26 µA at tt), and D's inverter and the stack's middle
node add charge.  **Limit: the brief's 500 ps is confirmed at all nine
points** (worst 163 ps at ss 85 °C).

## 4. Row wr_trip: the write succeeds at ss and 1.08 V (brief)

The brief gives no time: "the write trip succeeds".  Success is graded as:
the bench cell's storage nodes cross (Q = QB) **within 500 ps of the
wordline's 50 % point**, and the node written low is still below 10 % of
VDD when the step ends (400 ps after the wordline closed).  500 ps is the
brief's write budget (the same figure as t_low), and it ends 75 ps before
the bench's wordline closes (section 2), so a flip inside the limit has
happened while the wordline was open.

Estimate at ss 1.08 V, −40 °C: BL is already below 10 % when the wordline
crosses 50 % (t_low is 125 ps, the wordline's 50 % comes ≈ 370 ps after its
source edge).  Q then discharges through PG against PU: PG at full gate
drive 0.42 × 123 = 52 µA (≈ 40 µA with the wordline at 90 %), PU
0.42 × 30 = 13 µA; Q's node (drains of PG, PD, PU and the gates of the other
inverter) ≈ 2 fF.  Q falls to QB's inverter threshold (≈ 0.45 V with the
weak pull-up) in 2 fF × 0.6 V / 27 µA ≈ 45 ps once the wordline is near
full, i.e. Q reaches 50 % ≈ WL(90 %) + 20–40 ps = 330–350 ps; QB then rises
through its own weak pull-up, and the nodes cross at ≈ 380–400 ps.
Measured: Q at 50 % 328 ps after the wordline's 50 %, crossing at
**391 ps** (−40 °C), 378 ps (27 °C), 381 ps (85 °C).  Limit 500 ps at ss:
confirmed with 22 % margin; the wordline's own slew dominates it, which is
why the row is timed from the wordline and not from WE.

## 5. The proof case: write-driver nfet shrunk (`weak_write_nfet`)

MN_BLD (BL side, gate DB) cut from 2 µm to the minimum 0.42 µm.  The stack
then carries 30 µA at ss −40, 1.08 V (measured), of which the fighting cell
takes up to 13 µA through its pull-up: 12.8 fF × 0.97 V / 17 µA ≈ 730 ps
before BL is low — after the wordline has closed.  Graded (full corners):

- **wr_trip fails at ss 1.08 V at −40, 27 and 85 °C**: the cell does not
  flip (the node written low ends at 1.05–1.06 V);
- t_low fails at tt 85 (556 ps), ss −40 (589), ss 27 (672) and ss 85
  (718 ps); it passes at tt −40 (423 ps), tt 27 (494 ps) and the ff points (324–425 ps).

## 6. Short corner set

t_low is worst at ss 85 °C; wr_trip has its own three points, which the
short form always runs.  `short` = {tt 27, ss 85, ff −40}.

## Behavioural model and its tolerance

`reference/write_driver.v` pulls BL (D = 0) or BLB (D = 1) to 0 a delay
`T_LOW` after WE rises and lets go (z) a delay `T_LOW` after it falls;
`T_LOW` is written in by back-annotation from the circuit
(`lib/mice/verilog.tcl`, `annotate`), never typed in. The grader drives it
in Icarus with this lab's stimulus and digital renderings of the bench's
precharge, wordline and 6T cell (write only), reads `extract.meas` over its
events and compares, at tt 27 °C with the extracted layout (the schematic
while the lab has none): the bench cell's node written low at the end of
each write and every event window (`model_function`), and t_low within
±15 % (`model_t_low`). wr_trip is graded at ss 1.08 V and is the bench
cell's figure, so it is not compared.

Measured for the annotation (run of 2026-12-16, extracted view, short
corners; re-annotated after the extraction's coupling fix with `bin/mice
annotate 3 … --write`): t_low 141.1 ps at tt 27 °C, 194.2 ps at ss 85 °C
(+38 %), 99.3 ps at ff −40 °C (−30 %); the schematic gives 115.7 ps at tt
(the same to 0.01 ps in two runs), 18 % below the extracted figure. Why ±15 %:
it leaves room for re-runs and small edits, yet a model annotated at the
wrong corner (30 % or more away) or from the schematic (18 % away) fails,
and so do the bad cases (data inverted: the bench cell is written the
wrong way; T_LOW doubled: +100 %).

## 7. Layout (issue 5)

Source: `reference/layout/gen_layout.tcl` (a Magic Tcl generator using
`tools/magic/mdraw.tcl` and `tools/magic/mcol.tcl`; it reads the sizes from
`reference/draw.tcl`), output `reference/layout/write_driver.mag`.  The
devices and sizes are the schematic's (nf = 1 each); nothing was resized.

**Pitch.** The cell is one bitcell column wide, **3.98 µm**
(`labs/lab5_slice/reference/PITCH.md`), by 9.94 µm (FIXED_BBOX).  metal2
runs through the whole height where the array has it: VSS at x = 0 and
3.98, **BL at x = 0.485, BLB at x = 3.495** (the array's bitlines land on the
cell's BL/BLB pins), VDD at x = 1.99.  The WE rail (bottom) and the VDD
rail (top) are metal1 across the pitch, so mirrored neighbours join them;
D is a metal1 pin inside the cell (one per column).  Other geometry keeps
0.35 µm from the top and bottom edges.

**Floorplan.** All gates vertical (W along y).  One p+ ring (VSS) holds the
pull-down chain `[BL] MN_BLE(WE) – MN_BLD(DB) [VSS] MN_BBD(D) – MN_BBE(WE)
[BLB]`, whose series nodes nbl/nblb are shared diffusion without a contact,
and above it the inverter's nfet `[VSS] D [DB]`, whose gate is the same
poly line as MN_BBD's.  An n+ ring (VDD) above holds the inverter's pfet.
The chain's VSS column is strapped in metal1 down to a metal1 rail over the
ring's bottom side, tied to both VSS met2 lines; WE leaves the ring in
metal2 (x = 1.2) to its rail, so that rail stays whole.  A first version
took VSS through the ring's li (several hundred Ω of li between the stack's
source and the VSS lines): the
write at ss −40 °C, 1.08 V then left the written node at 0.116 V (> 10 % of
VDD) and lost wr_trip there; with the metal1 rail the shortest resistor
path from the stack's source to the VSS port is 56 Ω.

The kit holds a cell of the same name (`sky130_sram_macros/mag/
write_driver.mag`): the generator sets Magic's search path to its own folder
before it creates the cell, so the kit's cell is never opened (see the
report to the lead for the grader's side).

**Checks (the grader's flow, `bin/mice grade 3 … --corners full`).**
Magic drc(full) 0 errors, KLayout sky130A_mr.drc 0; netgen: circuits match
uniquely, 0 property errors, 6 pins equal by name; rule script: 6 devices,
all in their ring, lvt only, pfet L = 0.35.

**Schematic against extracted (R+C), nine points:**

| corner | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| t_low schematic (ps) | 101 | 116 | 130 | 125 | 145 | **163** | 79 | 91 | 103 |
| t_low extracted (ps) | 123 | 141 | 157 | 152 | 174 | **194** | 99 | 113 | 127 |

| ss, 1.08 V | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| wr_trip schematic (ps) | **391** | 378 | 381 |
| wr_trip extracted (ps) | **393** | 381 | 386 |

Worst corners: t_low at ss 85 °C, 163 ps schematic, 194 ps extracted (limit
500 ps, 61 % margin); wr_trip at ss −40 °C, 1.08 V, 391 / 393 ps (limit
500 ps, 21 % margin).  The tightest point after extraction is wr_trip's
hold condition at ss −40 °C, 1.08 V: the node written low ends its step at
0.093 V (schematic 0.077 V) against 0.108 V.  The R+C netlist counts each
net's coupling capacitance twice (lab 2's hand analysis, section 8); the
figures above are the grader's and include that excess.

The schematic-level proof case `weak_write_nfet` still loses wr_trip at the
three ss 1.08 V points and t_low at ss 85 °C (718 ps); it now also fails LVS
(its layout keeps the 2 µm device).

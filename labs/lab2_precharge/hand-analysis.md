# Lab 2 hand analysis: bitline precharge and equalise

Reference cell `precharge` (ports `PCHB BL BLB VDD VSS`, PCHB active low),
drawn by `reference/draw.tcl`:

| device | type | W/L (µm) | between |
|---|---|---|---|
| MP_BL  | pfet_01v8_lvt | 3.5 / 0.35 | BL – VDD (precharge) |
| MP_BLB | pfet_01v8_lvt | 3.5 / 0.35 | BLB – VDD (precharge) |
| MP_EQ  | pfet_01v8_lvt | 3.0 / 0.35 | BL – BLB (equaliser) |

**Revision (layout, issue 5):** the pair was 2.5 µm at the first
milestone.  After parasitic extraction of the layout (section 8) the 2.5 µm
pair ended its pulse at 93.4 % of VDD at ss 85 °C and lost v_pch; it is now
3.5 µm.  Sections 3 to 5 keep their derivations, which used 2.5 µm (the
method does not change); their simulated tables are re-measured with 3.5 µm.
The limits are unchanged.

All figures below are estimates by hand from device numbers measured once
with ngspice 45 on the combined library (single devices, DC), then compared
with the graded simulation of the reference (`bin/mice grade 2
labs/lab2_precharge/reference --corners full`).

## 1. The load: one bitline of a 16-row column

- Wire: the lab 5 bitcell (`labs/lab5_slice/reference/PITCH.md`) has a
  1.32 µm row pitch and BL/BLB on metal2; 16 rows plus two 1.08 µm tap rows
  make 23.3 µm of metal2.  At 0.2 fF/µm (lab 1's wire figure: a 0.26 µm
  line with neighbours 1.5 µm away, plus the crossing metal1 wordlines) that
  is 4.7 fF; the bench puts 0.3 fF on each bitline per row (4.8 fF).
- Cells: 16 access devices (W=0.42 L=0.15) with their wordlines off; the
  bench gives them the kit's diffusion area and perimeter (AD = 0.12 µm²,
  PD = 1.42 µm) so their drain junctions load the line.  Hand estimate
  about 0.3 fF each, 4.6 fF.
- Measured (10 µA into BL, 0.2 V → 1.0 V, bench without the cell under
  grade): **9.4 fF**; with the reference's drains **11.0 fF**.  The hand sum
  (4.8 + 4.6 = 9.4 fF) agrees.

## 2. Device numbers used (per µm of width)

|  | tt 27 | ss 85 | ss −40 | ff −40 |
|---|---|---|---|---|
| pfet lvt L=0.35, \|Vgs\|=\|Vds\|=1.2 V, I_on (µA/µm) | 62 | 50 | 44 | 77 |
| pfet lvt L=0.35, \|Vgs\|=1.2 V, Vds=50 mV, g (µS/µm) | 129 | 105 | 114 | 163 |
| nfet lvt L=0.15, Vgs=Vds=1.2 V, I_on (µA/µm) | 219 | 166 | 184 | 294 |

The pfet lvt at 1.2 V gets *faster* when hot (its threshold falls faster
than its mobility), the nfet slower; ss/85 °C is the slow corner for
anything that a pfet's linear conductance sets.

## 3. The precharge pulse

The bench gives PCHB a 500 ps low pulse (one stimulus step) from lab 1's
register stage (`bench_drv`).  That stage also drives the cell's three
gates (8 µm of L=0.35 pfet gate, about 25 fF), so the port's 50 % point
comes 150–215 ps after the source edge (measured: tt 27 180 ps, ss 85
215 ps, ff −40 148 ps).  A large precharge is therefore not free: its own
gate load eats into the pulse (this is why MP_EQ is not made larger still).

## 4. Row t_eq: |BL − BLB| < 10 mV within 300 ps (brief)

Two phases after PCHB crosses 50 %:

1. *Large signal.*  PCHB finishes its fall (50 % → 10 %: 33 ps at tt).
   MP_BL, in saturation, lifts BL (2.5 × 62 = 155 µA); MP_EQ moves charge
   from BLB to BL.  MP_EQ's gate drive is the *higher* bitline's voltage,
   not VDD (its source is BLB), and its body sits at VDD, so |Vt| rises
   by roughly 0.1 V: take half of its full-drive current, 3 × 62 / 2 =
   93 µA.  d(BLB − BL)/dt ≈ (155 + 2 × 93) µA / 11 fF = 31 mV/ps, so the
   split falls from 1.2 V to 0.3 V in about 30 ps, 60 ps after the 50 %
   point with the gate edge.  Measured (50 % → |ΔV| = 0.3 V): **70 ps** tt,
   88 ps ss 85.
2. *Small signal.*  The difference decays with τ = C / (2 G_eq + G_pch).
   With both lines near 1 V, MP_EQ has about 60 % of its full-drive
   conductance: G_eq ≈ 0.6 × 3 × 129 = 232 µS; G_pch = 2.5 × 129 = 323 µS.
   τ = 11 fF / 787 µS = 14 ps; 0.3 V → 10 mV takes ln(30) τ = 3.4 τ =
   48 ps.  Measured: 147 − 70 = **77 ps** at tt.  The hand estimate is
   optimistic by about 30 ps: the two bitlines are not at 1 V during this
   phase but rising from about 0.7 V, so MP_EQ's drive is lower still.

Estimate ≈ 110 ps at tt, ≈ 140 ps at ss 85 (scaling by the pfet
conductance, 129/105); simulated:

| corner | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| t_eq (ps), pair 2.5 µm (first milestone) | 136 | 147 | 155 | 173 | 179 | 185 | 113 | 124 | 132 |
| t_eq (ps), pair 3.5 µm, schematic | 127 | 138 | 146 | 160 | 167 | **174** | 106 | 117 | 125 |
| t_eq (ps), pair 3.5 µm, extracted layout | 152 | 163 | 171 | 188 | 195 | **202** | 129 | 140 | 148 |

**Limit: the brief's 300 ps is confirmed at all nine points** (worst
202 ps after extraction at ss 85 °C, 33 % margin).  No revision.

The equaliser and the schematic-level bad case `weak_equaliser` (MP_EQ
cut to the minimum 0.42 µm): with the 2.5 µm pair that case did not settle
within the pulse at ss 85 °C and lost t_eq there.  With the 3.5 µm pair the
layout needs, the pair's difference current alone settles the split in
time: measured (schematic, short corners) 199 / 254 / 150 ps at tt 27 /
ss 85 / ff −40 with the 0.42 µm equaliser, and 225 / 284 / 171 ps with no
equaliser at all.  **t_eq can therefore no longer see a weak or missing
equaliser at schematic level**; the case is now caught by LVS only (its
layout still has the 3 µm equaliser).  The brief's equaliser case is the
layout one, `equaliser_open` (tests/cases/gen_lab234_layout_faults.tcl,
section 8): it fails LVS, and its extracted view loses t_eq at tt 27 °C
and ss 85 °C.

## 5. Row v_pch: both bitlines within 5 % of VDD at the end of the pulse

The brief names no level; the issue asks for "both bitlines within a stated
window of VDD".  Stated window: **the lower bitline ≥ 95 % of VDD (within
60 mV) when the 500 ps precharge command ends** (measured at the end of the
step, before PCHB starts to rise, so gate kick-back through the pfets'
overlap capacitance, which lifts the floating lines above VDD for a moment,
is not counted).

Reason for 5 %: lab 4 and the lab 5 slice start every read from bitlines
precharged to VDD.  A pair that is equal but 60 mV low is still within the
100 mV the sense amplifier is given to resolve; a larger droop changes the
sense amplifier's input common mode (and the read current of the next
cell) by more than its signal.  A tighter window would size the pair for
level alone, against the gate load of section 3.

Estimate: after the split has closed (≈ 100 ps after PCHB's 50 %) both
lines sit near (0 + 1.2)/2 plus what MP_BL/MP_BLB added, ≈ 0.8 V; each line
then rises with τ = C_total / G_pch = 2 × 11 fF / (2 × 323 µS) = 34 ps at
tt (42 ps at ss 85).  The pulse leaves 500 − 180 − 100 ≈ 220 ps at tt
(≈ 185 ps at ss 85): 0.4 V × e^(−220/34) ≈ 1 mV at tt, 0.4 V × e^(−185/42)
≈ 5 mV at ss 85.  Simulated: 12 mV (99.0 %) at tt 27 and 43 mV (96.4 %) at
ss 85: the estimate is optimistic because the pfets leave the linear
region's full conductance as |Vds| shrinks and the gate is still finishing
its edge; the ranking of corners holds.

| corner | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| v_pch (% VDD), pair 2.5 µm (first milestone) | 99.6 | 99.0 | 98.3 | 98.5 | 97.5 | 96.4 | 99.9 | 99.6 | 99.2 |
| v_pch (% VDD), pair 2.5 µm, extracted layout | 98.8 | 97.8 | 96.5 | 96.7 | 95.1 | **93.4** | 99.5 | 98.9 | 98.2 |
| v_pch (% VDD), pair 3.5 µm, schematic | 99.9 | 99.6 | 99.3 | 99.4 | 98.9 | **98.1** | 100.0 | 99.9 | 99.7 |
| v_pch (% VDD), pair 3.5 µm, extracted layout | 99.7 | 99.3 | 98.6 | 98.9 | 98.0 | **96.9** | 99.9 | 99.7 | 99.4 |

Limit 95 % at all nine points; bad case `weak_precharge` (pair cut to
0.42 µm, schematic) ends at 58–84 % (short corners) and loses v_pch at
every point (and t_eq at ss 85 °C); its layout no longer matches (LVS).

## 6. Short corner set

Both rows are worst at ss 85 °C; `short` = {tt 27, ss 85, ff −40}.

## 7. Bench notes

- Preconditions: the bitlines start precharged (PCHB low at t = 0); in the
  released steps a bench writer (nfet W=2, gate a bench PWL timed from the
  stimulus) pulls BL to 0 (step 1) or BLB to 0 (step 3), so each graded
  precharge starts from a full split, once in each direction.
- Rows 0–7 store 0 on the BL side, rows 8–15 on the BLB side: each bitline
  leaks through eight off access devices, symmetrically.
- `bench_adiff` = |BL − BLB| is a behavioural source formed from the two
  ports only; it loads nothing.

## Behavioural model and its tolerance

`reference/precharge.v` drives both bitlines to 1 a delay `T_EQ` after PCHB
falls and lets them go (z) a delay `T_EQ` after it rises; `T_EQ` is written
in by back-annotation from the circuit (`lib/mice/verilog.tcl`, `annotate`),
never typed in. The grader drives it in Icarus with this lab's stimulus and
a digital rendering of the bench writer (the model section at the end of
`constraints.tcl`), reads `extract.meas` over its events (|BL − BLB| is
0 V or VDD there) and compares, at tt 27 °C with the extracted layout (the
schematic while the lab had none): both bitline levels at the end of each
pulse and every event window (`model_function`), and t_eq within ±15 %
(`model_t_eq`).

Measured for the annotation (`bin/mice annotate 2 … --write`, 2026-12-16,
extracted view after the extraction's coupling fix): t_eq 163.5 ps at tt
27 °C, 201.7 ps at ss 85 °C (+23 %), 128.6 ps at ff −40 °C (−21 %); the
schematic gives 138 ps at tt (15.6 % below the extracted figure). Why ±15 %: it leaves room for re-runs and small edits (the
figures repeat run to run), yet a model annotated at the wrong corner (21 %
or more away) or from the schematic instead of the layout (15.6 % below
the extracted figure) fails, and so do the bad cases (precharge active high:
the pair stays split; T_EQ doubled: +100 %).

## 8. Layout (issue 5)

Source: `reference/layout/gen_layout.tcl` (a Magic Tcl generator using
`tools/magic/mdraw.tcl` and `tools/magic/mcol.tcl`; it reads the sizes from
`reference/draw.tcl`), output `reference/layout/precharge.mag`.

**Pitch.** The cell is one bitcell column wide, **3.98 µm**
(`labs/lab5_slice/reference/PITCH.md`), by 6.72 µm (FIXED_BBOX 0 0 3.98
6.72).  metal2 runs through the whole height exactly where the array has
it: VSS at x = 0 and 3.98 (shared with the mirrored neighbour), **BL at
x = 0.485, BLB at x = 3.495** (the array's bitlines land on the cell's BL/BLB
pins), VDD at x = 1.99.  metal1 rails span the pitch: VSS (bottom, on a p+
substrate tap) and PCHB (top), so mirrored neighbours in a row of columns
join them.  Other geometry keeps 0.35 µm from the top and bottom edges.

**Floorplan.** The three pfets share one diffusion with vertical gates
(W along y): `[VDD] MP_BL [BL] MP_EQ [BLB] MP_BLB [VDD]`, nf = 1 each, as in
the schematic.  The equaliser's contacts sit 0.14 µm from its gate (0.08
elsewhere) so that the BL and BLB contact columns straddle the VDD met2
line with room for a via1 each; a metal2 jog takes each to its bitline.  A
poly bar above the diffusion joins the three gates, with a contact over
each gate.  An n+ guard ring (tied to VDD) encloses the devices in the
n-well; the VDD source columns are strapped in metal1 and joined by a metal1
rail over the ring's bottom side to the VDD met2 line.

**Checks (the grader's flow, `bin/mice grade 2 … --corners full`).**
Magic drc(full) 0 errors, KLayout sky130A_mr.drc 0; netgen: circuits match
uniquely, 0 property errors, 5 pins equal by name; rule script: 3 devices,
all in their ring, lvt only, pfet L = 0.35.

**Schematic against extracted (R+C), worst corner ss 85 °C:**

| row | limit | schematic | extracted | margin (extracted) |
|---|---|---|---|---|
| t_eq | ≤ 300 ps | 174 ps | 202 ps | 33 % |
| v_pch | ≥ 95 % | 98.1 % | 96.9 % | 2.0 % |

(all nine points in sections 4 and 5.)  What the extraction adds: the
drain junctions (the schematic netlist carries no AD/AS), about 2 fF of
wire on each bitline (the BL/BLB metal2 through the cell, the straps and
their coupling to VDD and PCHB) and some 100 Ω in the source, drain and
gate connections.  Measured on the 2.5 µm pair at ss 85 °C, v_pch: 96.4 %
on the schematic, 96.8 % with the extracted devices alone (their AD/AS, no
wire), 95.4 % with all wire capacitance (C-only netlist), 93.5 % with R+C.
Part of the last step is not physical: the R+C netlist counts each node's
coupling capacitance twice (see the note below).

**Note on the R+C netlist** (lib/mice/physical.tcl, reported to the lead):
the capacitance that `extresist` distributes over a net's resistor nodes
equals the net's total *coupling* capacitance, and `ext2spice` writes the
coupling capacitors as well, so coupling is counted twice.  Here (3.5 µm
pair) BL totals 3.91 fF in the R+C netlist against 2.32 fF in the C-only one:
0.74 fF to the substrate plus 1.59 fF of coupling, and the R+C netlist's
extra 1.59 fF is exactly the coupling sum again.  The figures
above are the grader's (R+C) and so include that excess; the 3.5 µm pair
was chosen to pass with it.

**Bad layout case** (`tests/cases/gen_lab234_layout_faults.tcl`):
`equaliser_open` cuts MP_EQ's gate poly between the device and the PCHB bar
(DRC-clean).  Graded (short corners): DRC pass, **LVS: no match**, rules
pass; the extracted view (floating equaliser gate) fails t_eq at tt 27 °C
(308 ps) and ss 85 °C (does not settle in the pulse).

# Lab 4 hand analysis: 4:1 column mux

Reference cell `colmux4` (ports `SEL0..3 SELB0..3 BL0..3 BLB0..3 SN SNB VDD
VSS`), drawn by `reference/draw.tcl`: column c joins SN/SNB through two
transmission gates while SELc is high (SELBc low).

| device (c = 0..3) | type | W/L (µm) | between, gate |
|---|---|---|---|
| MP_Tc | pfet_01v8_lvt | 5.0 / 0.35, nf = 2 | BLc – SN, SELBc |
| MN_Tc | nfet_01v8_lvt | 0.42 / 0.15 | BLc – SN, SELc |
| MP_Cc | pfet_01v8_lvt | 5.0 / 0.35, nf = 2 | BLBc – SNB, SELBc |
| MN_Cc | nfet_01v8_lvt | 0.42 / 0.15 | BLBc – SNB, SELc |

**Revision (layout, issue 5):** the pass pfets were 2.0 µm (nf = 1) at the
first milestone.  After parasitic extraction (section 8) the sense nodes
carry about twice the capacitance the schematic sees, and with 2 µm pfets
t_mux rose to 129 ps at ss 85 °C, over its 100 ps limit.  They are now
5.0 µm in two fingers of 2.5 µm sharing the SN/SNB drain (the schematic
carries W = 5, nf = 2, as the layout).  Sections 2 to 4 keep their
derivations, done with 2 µm; their simulated tables are re-measured.  The
limits are unchanged.

A read happens near VDD, where the pfet conducts and the nfet (gate at VDD,
source and drain near VDD) is off; the pfet carries the read, the nfet only
helps once a line is below ≈ 0.7 V (and carries a write through the same
mux in the slice).  Both polarities are ports, as lab 1's A/AB are.

## 1. The bench

- Four columns of lab 2's bitline (16 rows, 0.3 fF of metal2 per row and
  side); rows 0–3 of every column are real 6T cells owned by the bench
  (lab 5 sizes), row r on its own bench wordline, read in the step that
  selects column r.  Row r holds column r's value alone and every other
  column the opposite (Q by row, columns 0..3: 0111, 0100, 1101, 0001), so
  a read through any wrong column has the wrong sign.  (Until 2026-12-17
  one row held Q = 0, 1, 0, 1 on one wordline: a mux with columns 0 and 2
  swapped read the same signs and kept its marks.)  Rows 4–15 are access
  devices with their wordlines off.
- Each column has the bench's precharge (lab 2's reference sizes); the
  sense nodes have their own (W=1) and a load: a latch sense amplifier's
  nfet input pair (W=1 L=0.15 gates), the drains of a write path (W=2) and
  the data line across the mux's four columns (4 × 3.98 µm at 0.2 fF/µm =
  3.2 fF).
- Measured capacitance (10 µA, 0.2 → 1.0 V): bitline **11.2 fF**; sense
  node **6.7 fF** without the cell, **7.1 fF** with the reference's four
  pairs of drains.
- Per read step (2 ns): select changes; the bench precharge lets go at
  0.3 of the step; the wordline ramps 0 → VDD in 100 ps from 0.35 of the
  step (lab 1's reference driver gives the wordline a similar edge); its
  50 % point is the time origin; the sense nodes are read 1 ns later.  The
  four reads select columns 0, 1, 2, 3 in turn and read Q = 0, 1, 0, 1,
  so the expected sign changes on every read, and a mux that passes the
  wrong column, or keeps the last one, shows the wrong sign.
- When the bench precharge lets go, the channel charge and overlap of its
  5.5 µm of pfet per line lift the floating bitlines 0.2–0.3 V above VDD
  (the same for every submission; the rows measure differences).

## 2. Device numbers used

Read current of the bench cell (PG 0.42/0.15 in series with PD 0.64/0.15,
bitline and wordline at VDD, measured): **56 µA** tt 27, **37 µA** ss 85,
42 µA ss −40, 82 µA ff −40.  pfet lvt L=0.35 linear conductance (|Vgs| =
1.2 V, Vds = 50 mV): 129 µS/µm tt 27, 105 ss 85, 140 ff 85, 163 ff −40.

## 3. Row v_sense: ≥ 100 mV at the sense nodes within 1 ns of wordline rise (brief)

With the selected pair joined to the sense nodes, the cell discharges
C = 11.2 + 7.1 = 18.3 fF.  At ss 85: 37 µA × 1 ns / 18.3 fF = 2.0 V, i.e.
a linear estimate says the low side reaches the bottom well inside 1 ns and
the differential is a large part of the swing.  Simulated, the worst read
gives **764 mV** at ss 85 (SN 0.61 V, SNB 1.37 V): the cell's current falls
as its bitline falls, and the pfet pass stops following a line near its
threshold, so the low sense node trails its bitline (BL 0.31 V).

| corner | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| v_sense (mV), pfets 2 µm (first milestone) | 1351 | 1249 | 1063 | 1086 | 904 | 764 | 1368 | 1265 | 1144 |
| v_sense (mV), pfets 5 µm nf 2, schematic | 1218 | 1014 | 790 | 754 | 672 | **612** | 1326 | 1182 | 965 |
| v_sense (mV), pfets 5 µm nf 2, extracted (coupling counted twice) | 748 | 670 | 594 | 484 | 476 | **442** | 1064 | 886 | 716 |
| v_sense (mV), pfets 5 µm nf 2, extracted (coupling once, 2026-12-16) | 936 | 783 | 670 | 542 | 545 | **504** | 1192 | 1020 | 818 |

**Limit: the brief's 100 mV at 1 ns is confirmed at all nine points**, by
7.6× at the worst.  It is not revised: it is the brief's figure, and it
holds.  But with a 16-row column (the lab 5 slice's) the bitline carries
100 mV after 54–100 ps, so this row cannot tell a good mux from a poor one:
a mux pfet cut to the minimum legal width (0.42 µm) still passes it with
≈ 7× margin (section 6).  It does catch a mux that passes the wrong
column, or none (`swapped_select`).  Hence the course's second row.

## 4. Row t_mux: the mux's own delay (course row, no brief figure)

What the student designs in lab 4 is the pass stage between the bitlines
and the sense nodes.  Its cost is the lag between the selected bitline pair
reaching 100 mV (ports BLc/BLBc) and the sense nodes reaching 100 mV (ports
SN/SNB), both from the wordline's 50 % point.

Estimate: the sense node follows its bitline through R = 1/(W g) of the pass
pfet, τ = R C_SN.  tt 27: R = 1/(2 × 129 µS) = 3.9 kΩ, τ = 3.9 kΩ × 7.1 fF
= 27 ps; ss 85: 4.8 kΩ, 34 ps; ff 85: 3.6 kΩ, 25 ps.  For a bitline that
starts to move at t0 with slope S, an RC follower crosses 100 mV about τ
later once t ≫ τ, less before; with S = 56 µA / 18 fF = 3 mV/ps (tt) the
bitline takes ≈ 30 ps and the lag is ≈ 25 ps.  Simulated:

| corner | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| bitline pair to 100 mV (ps) | 66 | 70 | 78 | 88 | 93 | **100** | 54 | 60 | 66 |
| sense nodes to 100 mV (ps) | 108 | 122 | 149 | 143 | 153 | 172 | 89 | 110 | 139 |
| t_mux = lag (ps) | 42 | 52 | 71 | 55 | 60 | 72 | 35 | 51 | **74** |
| t_mux (ps), pfets 5 µm nf 2, schematic | 30 | 37 | 51 | 37 | 41 | 49 | 26 | 38 | **62** |
| t_mux (ps), pfets 5 µm nf 2, extracted (coupling counted twice) | 59 | 67 | 82 | 73 | 78 | 86 | 51 | 64 | **90** |
| t_mux (ps), pfets 5 µm nf 2, extracted (coupling once, 2026-12-16) | 49 | 57 | 71 | 60 | 65 | 73 | 42 | 56 | **82** |

(The first three rows are the first milestone's, 2 µm pfets.)

The hand estimate is about half the simulated lag, and it misses the
temperature trend (85 °C is worst in every process, ff 85 the worst
point): the other three columns are read on the same wordline and their
bitlines fall too, and at 85 °C their off pass pfets (6 µm per sense node)
leak into the sense nodes, two columns onto the node that must stay high
and one onto the falling one, which slows the differential.  A larger mux
is not a free fix for the same reason.

Limit: **100 ps at every point** — the mux may add at most the bitline pair's
own time to 100 mV at the slowest corner (100 ps at ss 85 °C), i.e. at most
double the time to sense.  The reference passes with 10 % margin after
extraction (90 ps at ff 85 °C; 62 ps on the schematic).  The limit is not between the reference and the bad case at any
one point by design: it is the bitline's own figure, rounded.

## 5. Monte Carlo (mismatch)

`def mc` in constraints.tcl: tt_mm, 27 °C, 1.2 V, seeds 1..30, one sample per
seed (`setseed K; mc_source`, all in one ngspice process), rows v_sense and
t_mux, each needing 100 % of the samples to pass (30 of 30).  Mismatch acts
on every lvt device of the deck: the bench cells (read current), the mux,
the bench drivers.  Reference, seeds 1..30 (N = 30):

| row | view | mean | σ | worst | yield |
|---|---|---|---|---|---|
| v_sense (mV) | schematic, pfets 2 µm (first milestone) | 1220 | 21.5 | 1155 | 30/30 |
| t_mux (ps) | schematic, pfets 2 µm (first milestone) | 52.8 | 0.73 | 54.4 | 30/30 |
| v_sense (mV) | schematic, pfets 5 µm nf 2 | 954 | 44.7 | 833 | 30/30 |
| t_mux (ps) | schematic, pfets 5 µm nf 2 | 37.1 | 0.25 | 37.7 | 30/30 |
| v_sense (mV) | extracted layout (coupling counted twice) | 647 | 22.8 | 589 | 30/30 |
| t_mux (ps) | extracted layout (coupling counted twice) | 67.7 | 0.74 | 69.7 | 30/30 |
| v_sense (mV) | extracted layout (coupling once, 2026-12-16) | 751 | 31.8 | 673 | 30/30 |
| t_mux (ps) | extracted layout (coupling once, 2026-12-16) | 56.9 | 0.69 | 58.7 | 30/30 |

σ of v_sense follows the cell's read current (PG and PD mismatch), as
expected; the mux lag barely moves (its pfets are wide and the lag is an
RC, not a threshold race).

## 6. Bad cases

- `weak_mux_pfet`: MP_T0 (column 0's BL-side pass pfet) cut to one finger
  of the minimum 0.42 µm.  First milestone (from 2 µm): t_mux 100 (tt −40,
  fails by a hair), 122 (tt 27), 161 (tt 85), 138/152/181 (ss), 111/151
  (ff 27/85) ps — it failed t_mux at eight points and passed only at ff −40
  (81 ps).  Now (from 5 µm, short corners): t_mux 162 (tt 27), 242 (ss 85),
  194 (ff 85) ps; MC at tt_mm 27: t_mux mean 161 ps, σ 4.0 ps, worst 173 ps,
  **yield 0/30**; v_sense still passes (MC worst 880 mV): the brief's row
  alone cannot see this fault.  The case is a schematic-only change, so it
  also fails LVS (1 property error) and its extracted view passes.
- `swapped_select`: column 0's and 1's select gates swapped inside the cell.
  The first read shows the wrong sign; the online constraint stops every
  run there, and both rows are lost at every point (schematic view; the
  layout is unchanged, so the case also fails LVS).

## 7. Short corner set

v_sense is worst at ss 85 °C, t_mux at ff 85 °C (ss 85 °C within 2 ps):
`short` = {tt 27, ss 85, ff 85}.  With the 5 µm pfets this still holds on
both views (schematic t_mux 62 ps at ff 85 against 49 at ss 85; extracted
90 against 86).

## Behavioural model and its tolerance

`reference/colmux4.v` passes the selected column's bitline values to SN/SNB
a delay `T_MUX` later (no or several columns selected: the sense nodes are
let go); `T_MUX` is written in by back-annotation from the circuit
(`lib/mice/verilog.tcl`, `annotate`), never typed in. The grader drives it
in Icarus with this lab's stimulus and digital renderings of the bench's
precharge, wordline and cells from the same step keys, reads
`extract.meas` over its events (the differentials are 0 or ±VDD there) and
compares, at tt 27 °C with the extracted layout (the schematic while the
lab has none): the sign of SN − SNB at TM and every event window
(`model_function`), and t_mux within ±15 % (`model_t_mux`). v_sense is an
analog figure (the model swings the full VDD): only its sign is compared.

Measured for the annotation (run of 2026-12-16, extracted view of the
layout with 5 um pass pfets, R+C with each net's coupling counted once,
short corners): t_mux 56.5 ps at tt 27 °C, 72.5 ps at ss 85 °C (+28 %),
81.6 ps at ff 85 °C (+44 %, this row's slowest point, section 7); the
schematic gives 36.6 ps at tt, 35 % below the extracted figure. (The first
annotation, 67.3 ps, was made before the extraction stopped counting
coupling capacitance twice.) Why ±15 %: it leaves room for re-runs (the
figures repeat) and small edits, yet a model annotated at another corner
(28 % or more away) or from the schematic fails, and so do the bad cases
(columns 0 and 1 swapped: the sense nodes get the wrong sign; T_MUX
doubled: +100 %).

## 8. Layout (issue 5)

Source: `reference/layout/gen_layout.tcl` (a Magic Tcl generator using
`tools/magic/mdraw.tcl` and `tools/magic/mcol.tcl`; it reads the sizes,
including the pfets' nf, from `reference/draw.tcl`), output
`reference/layout/colmux4.mag`.

**Pitch.** Four bitcell columns, **4 × 3.98 = 15.92 µm** wide
(`labs/lab5_slice/reference/PITCH.md`), 10.85 µm tall (FIXED_BBOX),
neighbour columns mirrored in x as in the array.  The bitlines come in on
metal2 from the top edge where the array has them: **BL0/BLB0 at x = 0.485 /
3.495, BL1/BLB1 at 7.475 / 4.465, BL2/BLB2 at 8.445 / 11.455, BL3/BLB3 at
15.405 / 12.425**; VDD (x = 1.99 of each column) and VSS (column edges)
come in on metal2 from the top edge too and tie the rings.  SN and SNB are
metal1 lines across the four columns; SELc and SELBc are metal2 pins at the
bottom edge of column c.

**Floorplan.** Per column, bottom to top: a p+ ring (VSS) with MN_T
`[BL | SEL | SN]`; the SN line; an n+ ring (VDD) with MP_T `[BL | SELB | SN
| SELB | BL]` and MP_C `[BLB | SELB | SNB | SELB | BLB]`; the SNB line; a p+
ring with MN_C `[SNB | SEL | BLB]`.  Every gate is horizontal (W along x),
so each device's drain and source are horizontal contact rows: the SN/SNB
lines reach them with short risers (metal1 to the nfets, metal2 to the
pfets' middle rows), and the BL rows leave to the left onto the BL line,
the BLB rows to the right.  A first layout with vertical gates ran the SN
and SNB straps side by side through both rings (7 fF of wire per sense
node in the C netlist, 1.3 fF of it SN–SNB coupling); this one has 7.8 fF
per sense node with the larger pfets, 0.03 fF of it SN–SNB.

**Checks (the grader's flow, `bin/mice grade 4 … --corners full`).**
Magic drc(full) 0 errors, KLayout sky130A_mr.drc 0; netgen: circuits match
uniquely (the layout's two fingers of each pass pfet merge into W = 5),
0 property errors, 20 pins equal by name; rule script: 24 devices (16
schematic devices, the pfets as two fingers), all in their rings, lvt only,
pfet L = 0.35.

**Schematic against extracted (R+C), worst corners** (nine points in
sections 3 and 4, MC in section 5):

| row | limit | worst point | schematic | extracted | margin (extracted) |
|---|---|---|---|---|---|
| v_sense | ≥ 100 mV | ss 85 °C | 612 mV | 504 mV | 404 % |
| t_mux | ≤ 100 ps | ff 85 °C | 62 ps | 82 ps | 18 % |
| MC t_mux, tt_mm 27 °C | 30/30 ≤ 100 ps | worst sample | 37.7 ps | 58.7 ps | 30/30 |

The sense nodes are what the extraction changes: their wire (the 15.92 µm
line, risers, contact rows) and the drain junctions add to the bench's
7.1 fF.  The R+C netlist used to count each net's coupling capacitance
twice (lab 2's hand analysis, section 8: SN totalled 7.8 fF of parasitic C
in the C-only netlist and 14.1 fF in the R+C one); since the extraction
makes each net's total equal to the C-only figure, the extracted rows
above are the "coupling once" ones (measured 2026-12-16, `bin/mice grade 4
labs/lab4_column_mux/reference`).  The pfets were sized to pass with the
double count, so they pass with margin now.  Note also that the bench's
3.2 fF "data line across the mux's four columns" (section 1) is drawn in
this layout (the SN/SNB lines), so the extracted view counts it twice.

**Bad layout case** (`tests/cases/gen_lab234_layout_faults.tcl`):
`spacing_cut` widens column 0's metal2 SN riser by 0.06 µm towards the BL0
line (spacing 0.155 → 0.095 µm, met2.2 0.14).  Graded (short corners):
**DRC fails** (Magic 8 errors, KLayout 1), LVS and rules pass, every row
passes on both views: it loses exactly the DRC marks.

## 9. The one-hot bench (2026-12-17) and the t_mux miss

Until this date the bench's four cells sat in one row on one wordline and
held Q = 0, 1, 0, 1: a mux with columns 0 and 2 swapped (shared case
`c-colswap`) read the same signs and kept every v_sense mark.  The bench
now has a real cell in rows 0–3 of every column, row r on its own
wordline, read when column r is selected, holding column r's value alone
(section 1): a read through any wrong column, of the 255 ways a mux can
map four selects to columns other than the right one, shows the wrong
sign (checked by enumeration), and `c-colswap` loses v_sense at every
point (the online constraint stops its first read).

That pattern is also the worst case for the mux's own coupling: while
column r is read, the other three columns swing the opposite bitline,
and each couples into the sense node of the other polarity through its
off pass pfets' drain-source capacitance (5 µm pfets, section 4).  The
lag grows, most at ff 85 °C where the bitlines fall fastest (short
corners, `bin/mice grade 4 labs/lab4_column_mux/reference`):

| t_mux (ps) | tt 27 | ss 85 | ff 85 |
|---|---|---|---|
| schematic, old bench (0101 on one row) | 38 | 49 | 62 |
| schematic, one-hot bench | 40.8 | 56.0 | 85.7 |
| extracted, old bench | 57 | 73 | 82 |
| extracted, one-hot bench | 69.8 | 90.3 | **120** |

The extracted reference now misses t_mux at ff 85 °C by 20 ps.  The limit
was fixed at the first milestone and stays; the miss stands on the unmet
list (`UNMET.md`) until the mux meets it.  v_sense keeps a wide margin
(461 mV extracted at ss 85 °C).  Directions for the fix (not yet tried):
narrower pass pfets with the nfet sized to carry the lag's tail, or the
off columns' coupling cut by routing (the SN/SNB risers away from the
unselected bitlines).  T_MUX was re-annotated from the one-hot bench's
extracted view (120.4:69.8:90.3 ps).

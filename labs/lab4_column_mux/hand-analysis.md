# Lab 4 hand analysis: 4:1 column mux

Reference cell `colmux4` (ports `SEL0..3 SELB0..3 BL0..3 BLB0..3 SN SNB VDD
VSS`), drawn by `reference/draw.tcl`: column c joins SN/SNB through two
transmission gates while SELc is high (SELBc low).

| device (c = 0..3) | type | W/L (µm) | between, gate |
|---|---|---|---|
| MP_Tc | pfet_01v8_lvt | 2.0 / 0.35 | BLc – SN, SELBc |
| MN_Tc | nfet_01v8_lvt | 0.42 / 0.15 | BLc – SN, SELc |
| MP_Cc | pfet_01v8_lvt | 2.0 / 0.35 | BLBc – SNB, SELBc |
| MN_Cc | nfet_01v8_lvt | 0.42 / 0.15 | BLBc – SNB, SELc |

A read happens near VDD, where the pfet conducts and the nfet (gate at VDD,
source and drain near VDD) is off; the pfet carries the read, the nfet only
helps once a line is below ≈ 0.7 V (and carries a write through the same
mux in the slice).  Both polarities are ports, as lab 1's A/AB are.

## 1. The bench

- Four columns of lab 2's bitline (16 rows, 0.3 fF of metal2 per row and
  side); row 0 of every column is a real 6T cell owned by the bench (lab 5
  sizes), all four on one bench wordline, holding Q = 0, 1, 0, 1.  Rows
  1–15 are access devices with their wordlines off.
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
  four reads select columns 0, 1, 2, 3 in turn, so the expected sign
  changes on every read and a mux that passes the wrong column, or keeps the
  last one, shows the wrong sign.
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
| v_sense (mV) | 1351 | 1249 | 1063 | 1086 | 904 | **764** | 1368 | 1265 | 1144 |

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

The hand estimate is about half the simulated lag, and it misses the
temperature trend (85 °C is worst in every process, ff 85 the worst
point): the other three columns are read on the same wordline and their
bitlines fall too, and at 85 °C their off pass pfets (6 µm per sense node)
leak into the sense nodes, two columns onto the node that must stay high
and one onto the falling one, which slows the differential.  A larger mux
is not a free fix for the same reason.

Limit: **100 ps at every point** — the mux may add at most the bitline pair's
own time to 100 mV at the slowest corner (100 ps at ss 85 °C), i.e. at most
double the time to sense.  The reference passes with 26 % margin (74 ps at
ff 85).  The limit is not between the reference and the bad case at any
one point by design: it is the bitline's own figure, rounded.

## 5. Monte Carlo (mismatch)

`def mc` in constraints.tcl: tt_mm, 27 °C, 1.2 V, seeds 1..30, one sample per
seed (`setseed K; mc_source`, all in one ngspice process), rows v_sense and
t_mux, each needing 100 % of the samples to pass (30 of 30).  Mismatch acts
on every lvt device of the deck: the bench cells (read current), the mux,
the bench drivers.  Reference, seeds 1..30 (N = 30):

| row | mean | σ | worst | yield |
|---|---|---|---|---|
| v_sense (mV) | 1220 | 21.5 | 1155 | 30/30 |
| t_mux (ps) | 52.8 | 0.73 | 54.4 | 30/30 |

σ of v_sense follows the cell's read current (PG and PD mismatch), as
expected; the mux lag barely moves (its pfets are 2 µm wide and the lag is
an RC, not a threshold race).

## 6. Bad cases

- `weak_mux_pfet`: MP_T0 (column 0's BL-side pass pfet) cut from 2 µm to
  0.42 µm.  R rises 4.8×, τ ≈ 130 ps at tt.  Simulated: t_mux 100 (tt −40,
  fails by a hair), 122 (tt 27), 161 (tt 85), 138/152/181 (ss), 111/151
  (ff 27/85) ps — it fails t_mux at eight points and passes only at ff −40
  (81 ps).  MC at tt_mm 27: t_mux mean 122 ps, σ 3.1 ps, worst 130 ps,
  **yield 0/30**; v_sense still passes everywhere (≥ 760 mV): the brief's row
  alone cannot see this fault.
- `swapped_select`: column 0's and 1's select gates swapped inside the cell.
  The first read shows the wrong sign; the online constraint stops every
  run there, and both rows are lost at every point.

## 7. Short corner set

v_sense is worst at ss 85 °C, t_mux at ff 85 °C (ss 85 °C within 2 ps):
`short` = {tt 27, ss 85, ff 85}.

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
layout with 5 um pass pfets, short corners): t_mux 67.3 ps at tt 27 °C,
85.8 ps at ss 85 °C (+27 %), 90.0 ps at ff 85 °C (+34 %, this row's slowest
point, section 7); the schematic gives 36.6 ps at tt, 46 % below the
extracted figure. Why ±15 %: it leaves room for re-runs (the figures
repeat) and small edits, yet a model annotated at another corner (27 % or
more away) or from the schematic fails, and so do the bad cases (columns 0
and 1 swapped: the sense nodes get the wrong sign; T_MUX doubled: +100 %).

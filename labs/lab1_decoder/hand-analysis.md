# Lab 1 — 4-to-16 row decoder: hand analysis (first milestone)

This is the hand analysis from which lab 1's limits are confirmed or
revised. The table in `constraints.tcl` cites the sections below. Every
simulated figure here came from `bin/mice grade 1 labs/lab1_decoder/reference
--corners full` (schematic view), on 2026-12-16.

## 1. The circuit and its contract

Ports: `A0..A3`, `AB0..AB3` (address and its complement), `WL0..WL15`, `VDD`,
`VSS`. Row `r = 4*hi + lo` is selected when predecode line `P[lo]` (from
`A1 A0`) and `Q[hi]` (from `A3 A2`) are both high.

| stage | gate | n (µm) | p (µm, L = 0.35) |
|---|---|---|---|
| 1 | predecoder NAND2 `pd_nand2` | 1.5 (two in series) | 3.0 (two in parallel) |
| 2 | predecoder inverter `pd_inv` | 2.5 | 5.0 |
| 3 | row NAND2 (in `row_driver`) | 0.84 (two in series) | 1.5 (two in parallel) |
| 4 | wordline inverter `MN_WL`/`MP_WL` | 1.0 | 2.5 |

nfet L = 0.15 µm, all devices lvt.

**Why the address arrives dual-rail.** The address register that feeds the
decoder (lab 5's control, the bench's `bench_drv` here) has both outputs.
Taking `AB` from it saves an inverter stage in every path. Section 4 shows why
that matters: with single-rail inputs, a fifth stage puts the path at about
580 ps at tt and 85 °C before any layout parasitics, which leaves no margin
against the brief's 600 ps.

## 2. Device figures used by hand

These were measured once with a DC operating point, `|Vgs| = |Vds| = 1.2 V`, 27 °C:

| device | tt | ss | ff |
|---|---|---|---|
| nfet_01v8_lvt, W = 1, L = 0.15: Idsat | 219 µA | 174 µA | 276 µA |
| pfet_01v8_lvt, W = 1, L = 0.35: Idsat | 62 µA | 47 µA | 77 µA |

- Equivalent switching resistance: `R ≈ 0.75·VDD/Idsat`. That gives
  `Rn ≈ 4.1 kΩ·µm` and `Rp ≈ 14.5 kΩ·µm` at tt. The pfet needs about 3.5 times
  the width of the nfet for the same current.
- Gate capacitance: `Cox ≈ 8.4 fF/µm²` (tox ≈ 4.1 nm), plus about 0.3 fF/µm
  of overlap and fringe. A p-device is expensive twice over: L = 0.35 gives it
  2.3 times the gate area per µm, and it carries 3.5 times less current per µm.
- Drain junction: about 1 fF per µm of width.

## 3. The load: 16 columns per wordline

Each column puts two access gates on the wordline (lab 5 cell, W = 0.42,
L = 0.15). That is 0.063 µm² each, so 0.53 fF of gate plus 0.13 fF of overlap:
32 × 0.66 ≈ 21 fF. The wordline wire runs on metal1 across 16 columns at lab
5's column pitch of 3.98 µm (`labs/lab5_slice/reference/PITCH.md`). At about
0.2 fF/µm that is 16 × 0.8 fF ≈ 13 fF (`bias.spice`, `bench_col`). The wire's
resistance, 0.125 Ω/sq × 64 µm / 0.23 µm ≈ 35 Ω, adds about 1 ps against a
5.8 kΩ driver and is left out. The driver's own drain adds about 3 fF.

**C_WL ≈ 37 fF.**

## 4. Delay estimate, stage by stage (tt, 27 °C)

The estimate is `t = 0.69·R·C` per stage with a step input. Real edges have
slopes, so this underestimates; the comparison below shows by how much.

Select path (the new wordline rises): stage 1 falls, 2 rises, 3 falls, 4 rises.

| stage | R | C | t |
|---|---|---|---|
| 1 pd_nand2 ↓ (2 × 4.1k/1.5) | 5.5 kΩ | pd_inv gate 20 fF + drains 5 fF = 25 fF | 95 ps |
| 2 pd_inv ↑ (14.5k/5) | 2.9 kΩ | 4 row NAND inputs × 6.2 fF + drains 5 fF = 30 fF | 60 ps |
| 3 row NAND2 ↓ (2 × 4.1k/0.84) | 9.8 kΩ | WL inverter gate 9.6 fF + drains 3 fF = 13 fF | 88 ps |
| 4 WL inverter ↑ (14.5k/2.5) | 5.8 kΩ | C_WL = 34 fF | 136 ps |
| **total** | | | **379 ps** |

Deselect path (the old wordline falls): 83 + 34 + 87 + 96 ≈ **300 ps**.

Simulated (schematic view, worst of the 16 transitions, from the port's 50 %
point):

| corner | rise (ps) | fall (ps) |
|---|---|---|
| tt −40 / 27 / 85 °C | 429 / 477 / 518 | 395 / 429 / 456 |
| ss −40 / 27 / 85 °C | 532 / 580 / 622 | 484 / 517 / 544 |
| ff −40 / 27 / 85 °C | 356 / 401 / 439 | 329 / 361 / 384 |

The hand estimate is 20 % (rise) and 30 % (fall) below the tt/27 °C
simulation. That is the usual gap between a step-input RC estimate and real
input slopes: each stage here sees an input edge about as slow as its own
output. The ranking of the stages matches. The wordline inverter's pull-up
and the two NAND stages dominate.

**Single-rail variant, for the record.** An input inverter on each address bit
adds a stage of about 80–100 ps. In a sizing sweep of that variant (bench
driver and load as here), the best sizing found reached 577–580 ps at
tt/85 °C.

## 5. The delay limit: the brief's 600 ps at tt, and the corners

- **tt: 600 ps, confirmed** (the brief's figure). The reference's worst is
  518 ps (tt, 85 °C), 14 % margin. The brief states the limit at tt, and the
  course applies it at all three tt temperatures, since a wordline is in use
  at any temperature.
- **ss and ff: limits added, derived from the brief's figure.** The brief gives
  no ss or ff figure, but the rows must be graded at every corner. Both paths
  are set by pfet pull-ups (stages 2 and 4) in series with nfet pull-downs, and
  the drive ratios to tt are nearly equal for both devices (ss 0.76–0.79, ff
  1.25–1.26). The delay therefore scales by the pfet drive ratio:
  - ss: 600 ps / 0.76 = **790 ps**
  - ff: 600 ps / 1.25 = **480 ps**

  A design that meets 600 ps at tt only because it is tuned to tt would fail
  these. The ff limit also catches a design that is fast only at ss, which is
  rare. The reference's margins are ss 21 % (622 vs 790) and ff 9 % (439 vs
  480 at 85 °C).
- The table prints the brief's "600 (at tt)" beside every delay limit.

**The weak-PMOS proof case.** With `MP_WL` cut to 0.42 µm, stage 4 becomes
`0.69 × 14.5k/0.42 × 34 fF ≈ 810 ps`. The path then totals about 1050 ps
by hand; 894 ps was simulated at tt/27 °C, and the rise fails at every corner
(854–1195 ps). The slow wordline also misses 95 % of VDD within the 1.5 ns
cycle (section 6).

## 6. Wordline levels

- **Selected wordline ≥ 95 % of VDD** at the end of its cycle (1.5 ns after
  the address). The cell's read current and its write both depend on the
  access gate's overdrive. At 95 % of 1.2 V, the lvt access device (Vt about
  0.4 V) keeps about 93 % of its overdrive. The brief gives no figure; this
  is the course's.
- **Deselected wordline ≤ 5 % of VDD.** At 60 mV of gate voltage, a deselected
  row's access devices leak orders of magnitude below the read current. A
  decoder that leaves a row half-selected fails this row. The reference
  reaches 99.9 % and 0.06 % at its worst corners.

## 7. Stimulus and measurement

The address sequence `8 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8` (`stimuli.tcl`)
raises and lowers every wordline once. Its transitions flip 1 to 4 address
bits, so the worst case is among those measured. The delay runs from 50 % of
the lowest changing address pin, which is driven by the bench's address
register stage, to 50 % of the wordline (`extract.meas`). The period is 1.5 ns.
The online constraint stops a run if wordline 0 has not risen one period after
its address.

## Behavioural model and its tolerance

`reference/decoder4to16.v` is the behavioural view handed over to lab 5: a
one-hot decode of the dual-rail address (no wordline for an address whose
rails disagree) with one delay per wordline edge, `T_WL_RISE` and
`T_WL_FALL`, written into it by back-annotation from the extracted layout
(`lib/mice/verilog.tcl`, `annotate`), never typed in. The grader drives it
in Icarus with this lab's stimulus (`stimuli.tcl`, the 16-step address
sequence, each port changing at its source's 50 % point), reads
`extract.meas` over its events and compares, at tt 27 °C: every wordline
level sampled by `hi_K`/`lo_K` and every delay's event window
(`model_function`, no mismatch allowed), and the two delay rows within
±15 % of the extracted circuit's (`model_t_wl_rise`, `model_t_wl_fall`).

The model has one delay per edge, so it carries the worst of the 16
transitions, the figure the rows grade. Measured on the extracted reference
at tt 27 °C (run of 2026-12-16): rise 742 ps (the 16 transitions span
656–742 ps), fall 636 ps (440–636 ps); the model is pessimistic for the
other transitions, by at most 12 % on the rise and 31 % on the fall.

Why ±15 %:

- It must hold the back-annotated model to its own circuit through
  re-runs. Icarus is deterministic and the ngspice figures repeat (0.0 %
  between two runs of the lab 3 reference); the margin is for small later
  edits of the layout that do not yet call for a re-annotation.
- It must catch a model annotated at the wrong corner. From tt 27 °C the
  extracted figures move to ss 85 °C by +27 % (rise, 941 ps) and +25 % (fall,
  792 ps), and to ff −40 °C by −23 % (575 ps) and −21 % (500 ps): the nearest
  is 21 % away, more than 15 %.
- It must catch a model annotated from the schematic instead of the layout:
  the extracted figures are 51 % (rise, 491 → 742 ps) and 45 % (fall,
  440 → 636 ps) above the schematic's.
- The bad cases of `tests/cases/gen_verilog_cases.tcl` (address bits
  swapped; both delays doubled, +100 %) fail their rows.

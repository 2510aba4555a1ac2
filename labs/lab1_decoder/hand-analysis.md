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
| 1 | predecoder NAND2 `pd_nand2` | 3.0 (two in series) | 3.9 (two in parallel) |
| 2 | predecoder inverter `pd_inv` | 4.2 | 5.7 |
| 3 | row NAND2 (in `row_driver`) | MNA 1.55 on P; MNB 1.55 on Q, its drain (the foot F) shared by the two rows of a Q group in the same driver column | MPA 0.84 on P, MPB 2.0 on Q |
| 4 | wordline inverter `MN_WL`/`MP_WL` | 2.1 | 4.0 |

Sizes live in `reference/sizes.tcl`, read by both `draw.tcl` (schematics) and
`layout/gen_layout.tcl` (layout). They were set on the extracted layout, not
on the schematic (section 5b): the first sizing (stages 1-4 at 1.5/3, 2.5/5,
0.84/1.5, 1.0/2.5) met 600 ps on the schematic but 742 ps after extraction.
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

Checked later against the lab 5 bitcell as laid out (`bitcell.mag`, Magic
C-only extraction, 2026-12-16): the wordline's parasitic capacitance is
1.16 fF per cell (0.62 fF to VSS, 0.17 fF to VDD, 0.11 fF each to Q and QB,
0.07 fF each to BL and BLB), against the 0.8 fF per column the bench uses:
the bench's wordline is about 6 fF (13 %) lighter than the real array's.
The bench keeps the milestone's figure; this is recorded for the course
staff, since correcting it would slow every submission's wordline.

## 4. Delay estimate, stage by stage (tt, 27 °C)

The estimate is `t = 0.69·R·C` per stage with a step input. Real edges have
slopes, so this underestimates; the comparison below shows by how much.

Select path (the new wordline rises): stage 1 falls, 2 rises, 3 falls, 4 rises.
Loads are gates and drains only (the schematic view has no wire):

| stage | R | C | t |
|---|---|---|---|
| 1 pd_nand2 ↓ (2 × 4.1k/3.0) | 2.7 kΩ | pd_inv gates 25 fF + drains 7 fF = 32 fF | 60 ps |
| 2 pd_inv ↑ (14.5k/5.7) | 2.5 kΩ | Q line: 4 × (MPB 6.5 + MNB 2.4) fF + drains 10 fF = 46 fF | 81 ps |
| 3 row NAND2 ↓ (4.1k/1.55 + 4.1k/3.1, shared foot) | 4.0 kΩ | WL inverter gates 16 fF + drains 4.4 fF = 21 fF | 57 ps |
| 4 WL inverter ↑ (14.5k/4.0) | 3.6 kΩ | C_WL 37 fF + drains 6 fF = 43 fF | 107 ps |
| **total** | | | **305 ps** |

Deselect path (a Q change: the old wordline falls): pd_nand2 ↑ through one
3.9 µm pfet 82 ps, pd_inv ↓ 31 ps, row NAND2 ↑ through MPB 104 ps, WL
inverter ↓ 58 ps: **275 ps**.

Simulated (schematic view, worst of the 16 transitions, from the port's 50 %
point; `bin/mice grade 1 labs/lab1_decoder/reference`, 2026-12-16):

| corner | rise (ps) | fall (ps) |
|---|---|---|
| tt −40 / 27 / 85 °C | 357 / 391 / 420 | 390 / 422 / 446 |
| ss −40 / 27 / 85 °C | 437 / 469 / 498 | 477 / 505 / 528 |
| ff −40 / 27 / 85 °C | 298 / 331 / 358 | 326 / 355 / 377 |

The hand estimate is 22 % (rise) and 35 % (fall) below the tt/27 °C
simulation: the usual gap of a step-input RC estimate against real input
slopes (each stage sees an input edge about as slow as its own output, and
the address pins are driven by the bench's register stage, whose edge the
decoder's own input capacitance slows). The ranking of the stages matches:
the wordline pull-up, the predecoded line and, on the deselect path, the row
NAND's pull-up dominate.

## 5. The delay limit: the brief's 600 ps at tt, and the corners

- **tt: 600 ps, confirmed** (the brief's figure). At this milestone the
  first reference's worst was 518 ps (tt, 85 °C, schematic), 14 % margin. The brief states the limit at tt, and the
  course applies it at all three tt temperatures, since a wordline is in use
  at any temperature.
- **ss and ff: limits added, derived from the brief's figure.** The brief
  gives no ss or ff figure, but the rows must be graded at every corner. A
  design must keep the brief's margin at every corner, so the ss and ff
  limits scale the brief's 600 ps by how much slower or faster the
  reference path gets there: **limit = 600 ps × t(corner) / t(tt)**, at
  85 °C, the temperature that binds at every corner.
  - **Limits fixed at the first milestone: ss 790 ps, ff 480 ps.** Both
    paths are set by pfet pull-ups (stages 2 and 4) in series with nfet
    pull-downs, and the drive ratios to tt are nearly equal for both
    devices (ss 0.76–0.79, ff 1.25–1.26), so the delay was taken to scale
    by the pfet drive ratio: ss 600 / 0.76 = 790 ps, ff 600 / 1.25 = 480 ps.
    This is the one revision the brief allows (a limit added or changed at
    the first milestone, from hand analysis, the brief's figure printed
    beside it); the table holds these figures and will not change again.
  - *Measured afterwards:* the delay does not scale by the drive ratio. The
    path's ratio to tt at 85 °C is **ss 1.18, ff 0.85**, in the schematic
    view (rise 498/420 and 358/420, fall 528/446 and 377/446, section 4)
    and in the extracted view alike (rise 672/569 and 487/569, fall
    675/572 and 486/572, section 5b). Drive current is not the whole
    delay: each stage's input edge is itself a corner-dependent fraction of
    the delay, the short-channel nfets are velocity-saturated, and in the
    extracted view a third of the delay is wire, whose R does not follow
    the process corner. By that measure the first derivation is 10 % lax
    at ss and 6 % strict at ff.
  - *Withdrawn second revision.* On 2026-12-16 the ss and ff limits were
    re-derived from that measured ratio (ss 705, ff 510 ps), after the
    extracted reference had missed ff by 1.5 %. That was a second revision
    of limits already fixed, made from the reference's own later
    measurement, which the brief does not allow; it was undone on
    2026-12-17 (issue 30). The table is back at ss 790 / ff 480 ps, and the
    extracted reference's ff miss (487 / 486 ps against 480 at ff 85 °C)
    stands on the unmet list (`UNMET.md`) until a decoder meets it. The
    measured ratio is kept here as analysis for the staff, not as a limit.
- The table prints the brief's "600 (at tt)" beside every delay limit.

**The weak-PMOS proof case.** With `MP_WL` cut to 0.42 µm, stage 4 becomes
`0.69 × 14.5k/0.42 × 43 fF ≈ 1020 ps`, and the rise fails at every corner
(`tests/cases/gen_lab1_cases.tcl`, checked by `tests/10_lab1.test`). The
slow wordline also misses 95 % of VDD within the 1.5 ns cycle (section 6).

## 5b. After layout: the extracted view

Measured on the R+C extraction of `reference/layout` (the grader's
`extracted` view; same bench, stimulus and `.meas`), 2026-12-16:

| corner | rise (ps) | fall (ps) | limit |
|---|---|---|---|
| tt −40 / 27 / 85 °C | 506 / 540 / 569 | 515 / 548 / 572 | 600 |
| ss −40 / 27 / 85 °C | 618 / 646 / 672 | 628 / 653 / 675 | 790 |
| ff −40 / 27 / 85 °C | 425 / 459 / 487 | 433 / 464 / 486 | **480** |

Margins at 85 °C, the worst temperature: tt 5.2 % (572 vs 600), ss 15 %
(675 vs 790); **ff misses by 1.5 %** (487 vs 480; at ff 27 °C 464 ps
passes, at ff −40 °C 433 ps). The work below went into closing that gap
in the circuit; none of it closed it, and the ff 85 °C rows stand on the
unmet list (`UNMET.md`) with their best figures. The attempts recorded
here (a NOR2 predecoder, a coordinate search over the sizes, the layout
moves, gates contacted at both ends) are the record the guide asks for
before a row may stand at a release.

Extraction adds 35-38 % to the schematic figures: wire capacitance (the predecoded lines carry 13-17 fF of wire and
row-input poly and metal each, the address pins 5-8 fF) and resistance that
does not scale with the process corner (pdiff contacts are 585 Ω each in the
kit's extraction deck, poly contacts 152 Ω, a 4 µm nfet gate about 1 kΩ end to
end). The corner ratio hardly moves with it (ff/tt 0.85 in both views, ss/tt
1.18): the first derivation's 0.80 (the pfet drive ratio) was wrong for the
schematic too.

What was tried, each measured on the extracted netlist at ff and tt 85 °C
(the tool: `reference/layout/pex_bench.tcl`):

- A three-stage path with a NOR2 predecoder (series pfets): 601 ps at tt
  85 °C and 517 ps at ff 85 °C, worse than this four-stage path.
- Sizing: a coordinate search over all nine device sizes (width scaled in the
  extracted netlist) trades the rise against the fall; the best balance
  found is about 482/482 ps at ff 85 °C, still over 480.
- Layout: predecoders moved beside the rows they serve (was below the row
  block: 742 → 540 ps at tt 27 °C), the address rails brought to the
  predecoder gates over the pfets so the stage's ring gap stays narrow,
  the NAND outputs strapped in metal1, the predecoder sources strapped to
  their rails. A wider bus-track pitch and a metal3 route for column A's
  wordlines changed nothing measurable.
- Bounds from what-if runs at ff 85 °C: with every resistance of the
  extraction shorted the path would be 433/436 ps; the supply's share is
  12-17 ps, mostly contact resistance inherent in the device widths, and the
  predecoder's internal poly and contacts at most 9 ps.
- Gates contacted at both ends (`gen_layout.tcl` variant, DRC and LVS
  clean, measured 2026-12-16 at ff 85 °C): what-if runs that divide the
  gate-poly resistances by four promised about 20 ps, but the metal1 that
  joins a far-end contact runs along the gate between the source and drain
  straps and adds gate-to-drain (Miller) capacitance. Address gates only:
  485/482 ps; plus the predecoder inverter: 487/489; every predecoder gate
  and the wordline nfet: 498/499 (was 487/487). Not adopted.

## 6. Wordline levels

- **Selected wordline ≥ 95 % of VDD** at the end of its cycle (1.5 ns after
  the address). The cell's read current and its write both depend on the
  access gate's overdrive. At 95 % of 1.2 V, the lvt access device (Vt about
  0.4 V) keeps about 93 % of its overdrive. The brief gives no figure; this
  is the course's.
- **Deselected wordline ≤ 5 % of VDD.** At 60 mV of gate voltage, a deselected
  row's access devices leak orders of magnitude below the read current. A
  decoder that leaves a row half-selected fails this row. Every one of the
  15 deselected wordlines is sampled at the end of every cycle (`lv_K_W`
  in `extract.meas`), not only the one just deselected: a decoder that
  raises a second wordline with the addressed one (a row driver on the
  wrong predecode line) fails the row wherever it does. The reference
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
level sampled by `lv_K_W` (all 16 wordlines at the end of every cycle) and every delay's event window
(`model_function`, no mismatch allowed), and the two delay rows within
±15 % of the extracted circuit's (`model_t_wl_rise`, `model_t_wl_fall`).

The model has one delay per edge, so it carries the worst of the 16
transitions, the figure the rows grade. Measured on the extracted reference
at tt 27 °C (run of 2026-12-16): rise 540 ps (the 16 transitions span
476–540 ps), fall 548 ps (384–548 ps); the model is pessimistic for the
other transitions, by at most 12 % on the rise and 30 % on the fall.

Why ±15 %:

- It must hold the back-annotated model to its own circuit through
  re-runs. Icarus is deterministic and the ngspice figures repeat (0.0 %
  between two runs of the lab 3 reference); the margin is for small later
  edits of the layout that do not yet call for a re-annotation.
- It must catch a model annotated at a far corner. From tt 27 °C the
  extracted figures move to ss 85 °C by +24 % (rise, 672 ps) and +23 % (fall,
  675 ps), and to ff −40 °C by −21 % (425 ps and 433 ps): more than 15 %.
  It does not catch a neighbouring point: tt 85 °C (+5 %) and ff 85 °C
  (−10 %) lie within it.
- It must catch a model annotated from the schematic instead of the layout:
  the extracted figures are 38 % (rise, 391 → 540 ps) and 30 % (fall,
  422 → 548 ps) above the schematic's.
- The bad cases of `tests/cases/gen_verilog_cases.tcl` (address bits
  swapped; both delays doubled, +100 %) fail their rows.

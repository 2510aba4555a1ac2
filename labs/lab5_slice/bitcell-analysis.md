# Lab 5 reference 6T bitcell: hand analysis and measured results

Cell `bitcell` (ports BL BLB WL VDD VSS), drawn by us under logic rules
(`reference/bitcell.sch`, `reference/bitcell.sym`, `reference/bitcell_gen.tcl`
→ `reference/bitcell.mag`, tap row `reference/bitcell_tap.mag`). No kit cell
or macro is used or opened. Pitch and routing: `reference/PITCH.md`.

| device | model | W (µm) | L (µm) |
|---|---|---|---|
| PG (access, ×2) | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.15 |
| PD (pull-down, ×2) | sky130_fd_pr__nfet_01v8_lvt | 0.64 | 0.15 |
| PU (pull-up, ×2) | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 |

The access device is the suggested W=0.42 L=0.15, so the lab 1 wordline load
assumption (32 access gates W=0.42 L=0.15 per 16-column wordline) holds.

## 1. Hand analysis

### Device data used (tt, 27 °C, one ngspice operating point each)
Currents at |Vgs| = |Vds| = 1.2 V: PG 86 µA, PD 137 µA, PU 25.8 µA.
PD on-conductance at Vgs = 1.2 V, Vds = 50 mV: 0.51 mS (1.96 kΩ).
PG saturation current against Vgs (Vds = 1.2 V): 15.5 / 31 / 49 / 67 / 86 µA at
0.8 / 0.9 / 1.0 / 1.1 / 1.2 V, i.e. nearly linear (velocity saturated), slope
≈ 185 µA/V, extrapolated threshold ≈ 0.73 V for this narrow device.
(The brief's per-µm figures, 219 µA/µm nfet and 62 µA/µm pfet at L=0.35,
give the same PG/PD/PU currents to within 7 %.)

### Ratios
- Cell ratio CR = (W/L)PD / (W/L)PG = 0.64/0.42 = **1.52**; by current
  137/86 = 1.59.
- Pull-up ratio PR = (W/L)PU / (W/L)PG = (0.42/0.35)/(0.42/0.15) = **0.43**;
  by current 25.8/86 = **0.30**. The long pfet (L ≥ 0.35 µm, a course rule)
  makes the pull-up weak, which is what makes the cell easy to write.

### Read stability
With WL and BL at VDD, the '0' node rises until the saturated PG current equals
the linear PD current:
185 µA/V · (1.2 − V − 0.735) = 0.51 mS · V  →  **V_read ≈ 0.12 V**
(body effect on PG ignored, so this is an upper bound on the PG current).
Simulated read bump at tt 27 °C: 141 mV (table below), 12 % above the estimate.
The opposite inverter switches at V_M ≈ 0.65 V (simulated hold VTC crossing at
tt 27 °C). That is slightly above VDD/2: the weak long pfet alone would pull
V_M down, but the narrow lvt nfets have a high effective threshold (≈ 0.73 V
extrapolated). The read bump uses about a fifth of the room to the trip point: the cell is read-stable with margin, and CR = 1.5 is
enough; a larger PD would only cost column pitch. Worst read SNM is expected
at the fast-n corner (strong PG, weak p) and hot: ff 85 °C and the skewed
`sf` corner.

### Writability
With BL forced to 0 and WL at VDD, the '1' node is pulled by the linear PG
(26 µA at Vds = 0.1 V) against the PU (25.8 µA): it settles near **0.1 V**,
far below V_M ≈ 0.65 V, so the write succeeds with a large margin.
Bitline write trip (highest BL voltage that still flips the cell): PG must sink
the PU current (~25 µA) with its drain at V_M: a saturated PG gives
25 µA at Vgs ≈ 0.865 V, so **V_BL,trip ≈ 1.2 − 0.865 ≈ 0.34 V** at tt;
simulated 373 mV. At ss and VDD = 1.08 V the PG loses more than the PU
(higher nfet threshold, smaller overdrive): estimate ≈ 0.2 V, simulated
215–245 mV.

**Lab 3 consequence:** lab 3's row asks the write driver to take the low
bitline below 10 % of VDD (108 mV at 1.08 V) within 500 ps. The cell flips
once the bitline is below ~215 mV (worst of ss/1.08 V/−40…85 °C), and below
150 mV in every one of 200 mismatch samples at ss_mm −40 °C 1.08 V. A driver
that meets lab 3's 10 % row therefore writes this cell at the ss 1.08 V points
with about 37 mV to spare at mean − 3σ of local mismatch (145 mV against 108 mV).

### Read current and lab 4
Read current ≈ PG saturation current with its source lifted by the read
bump: 185 µA/V · (1.2 − 0.14 − 0.735) ≈ 60 µA at tt (simulated 52 µA
schematic, 56 µA extracted). Lab 4 needs 100 mV of bitline differential 1 ns
after wordline rise: ΔV = I·t/C allows up to C = 35 µA · 1 ns / 0.1 V =
**350 fF** at the worst 1.2 V point (ss 85 °C, 35 µA). The bitline of a
16-row column carries ~0.45 fF of extracted wiring per cell (4×4 array
extraction: 1.74 fF on BL0 over 4 cells) plus one half of a shared PG drain
per cell (ad = 0.22 µm², pd = 1.89 µm per contact region in the lone-cell
extraction), about 15 fF with the junctions: the 1 ns budget goes to the
wordline rise and the mux, not the cell.

### Wordline load (for lab 1)
Per cell: 2 PG gates (2 × 0.42 × 0.15 µm² ≈ 2 × 0.55 fF of oxide plus
overlap, ≈ 1.5 fF) and 1.08 fF of extracted wiring (4×4 array extraction:
4.32 fF on WL0 over 4 cells, met1 strap + poly stubs + contacts).
About 2.6 fF per cell, **≈ 41 fF per 16-column wordline**. The met1 strap
(0.23 µm wide, ~4.4 µm per cell) is ~2.5 Ω per cell; the poly stub in front of
each PG (~0.8 µm of 0.15 µm poly, ~0.26 kΩ) times one gate is < 1 ps.

### Hold leakage (for the lab 5 sleep header)
Simulated 2.45 nA per cell at tt 27 °C (WL = 0, bitlines at VDD; total of VDD,
BL and BLB currents). 256 cells ≈ 0.63 µA at 1.2 V, three times the 200 nA
sleep budget: the header must cut the array supply, the cells alone cannot
meet the budget. The lvt leakage spreads widely over the corners (table
below): 32 nA per cell at tt 85 °C, 47 nA at ff 27 °C, 247 nA at ff 85 °C,
140 nA at the `fs` corner, down to 0.01 nA at ss −40 °C.

Note on the skewed corners: measured, the library corner `sf` makes the
access nfet strong against the pfet (easiest write, lowest read SNM) and `fs`
the reverse (hardest write, highest read SNM, highest leakage); the table
uses the library's corner names as they are.

## 2. Targets for the cell (fixed here, checked by the runner)
| quantity | target | reason |
|---|---|---|
| read SNM | ≥ 120 mV (10 % VDD) at every point | read stability with local mismatch (3σ ≈ 25–30 mV) and noise |
| hold SNM | ≥ 300 mV (25 % VDD) | retention with the wordline low |
| bitline write trip | ≥ 120 mV at every point, incl. ss 1.08 V | above lab 3's 10 %-of-VDD bitline level, so lab 3's driver writes the cell |
| read current | ≥ 20 µA | lab 4: 100 mV in 1 ns on up to 200 fF |
| write time (BL held at 0) | ≤ 200 ps | lab 5 16-cycle pattern |
| read of a '0' | the cell does not flip | read disturb |

A cell with the pull-up made strong (PU W = 3.0 µm) fails the write-trip and
write-time targets at tt 27 °C and ss −40 °C 1.08 V (BL trip 85 and 43 mV,
write time 303 and 404 ps); checked with the runner on a modified netlist.

## 3. Measured results (nine PVT points, ss 1.08 V, skewed corners)
Runner: `tclsh labs/lab5_slice/bench/bitcell/run_bitcell.tcl` (all points in
parallel over 8 ngspice processes; run folders under /tmp). Definitions:
- read / hold SNM: side of the largest square in the smaller lobe of the
  butterfly (loop opened by re-wiring the gates on Q/QB to driven ports, WL at
  VDD / 0 V, bitlines at VDD), computed with the 45° rotation method; checked
  against a brute-force square search on the same curves (identical to 0.1 mV
  at tt 27 °C).
- BL write trip: BL voltage at which Q = QB while BL ramps VDD → 0 in 50 ns
  (WL, BLB at VDD). WL write trip: WL voltage at which Q = QB while WL ramps
  0 → VDD in 50 ns (BL = 0); WL margin = VDD − WL trip.
- I_read: current out of BL (held at VDD) 2 ns after WL rises, cell storing 0;
  read bump: highest V(Q) in that read.
- t_write: WL 50 % to Q = VDD/2, BL held at 0, WL edge 50 ps.
- I_leak hold: total current from VDD, BL and BLB, WL = 0.

### Schematic (`bitcell.sch`)
| corner | T (C) | VDD (V) | read SNM (mV) | hold SNM (mV) | BL write trip (mV) | WL write trip (mV) | WL margin (mV) | I_read (uA) | read bump (mV) | t_write (ps) | I_leak hold (nA) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.2 | 300 | 495 | 358 | 842 | 358 | 56.5 | 127 | 40 | 0.02 | pass |
| tt | 27 | 1.2 | 283 | 477 | 373 | 827 | 373 | 52.3 | 141 | 43 | 2.45 | pass |
| tt | 85 | 1.2 | 266 | 457 | 383 | 816 | 384 | 49.1 | 153 | 45 | 32.10 | pass |
| ss | -40 | 1.2 | 314 | 505 | 304 | 896 | 304 | 39.7 | 107 | 49 | 0.01 | pass |
| ss | 27 | 1.2 | 305 | 489 | 320 | 879 | 321 | 36.9 | 121 | 53 | 0.07 | pass |
| ss | 85 | 1.2 | 293 | 473 | 329 | 869 | 331 | 34.9 | 132 | 57 | 2.04 | pass |
| ff | -40 | 1.2 | 280 | 486 | 406 | 796 | 404 | 74.9 | 142 | 34 | 1.25 | pass |
| ff | 27 | 1.2 | 257 | 461 | 420 | 782 | 418 | 69.1 | 156 | 36 | 46.86 | pass |
| ff | 85 | 1.2 | 236 | 438 | 430 | 773 | 427 | 64.6 | 167 | 38 | 247.32 | pass |
| ss | -40 | 1.08 | 290 | 437 | 218 | 864 | 216 | 24.5 | 85 | 62 | 0.01 | pass |
| ss | 27 | 1.08 | 286 | 423 | 235 | 846 | 234 | 23.7 | 98 | 66 | 0.07 | pass |
| ss | 85 | 1.08 | 277 | 410 | 245 | 834 | 246 | 23.0 | 107 | 70 | 1.89 | pass |
| sf | 27 | 1.2 | 221 | 471 | 498 | 701 | 499 | 66.6 | 162 | 32 | 0.03 | pass |
| fs | 27 | 1.2 | 326 | 411 | 259 | 936 | 264 | 38.3 | 119 | 61 | 139.76 | pass |

Targets: read SNM >= 120 mV, hold SNM >= 300 mV, BL write trip >= 120 mV, I_read >= 20 uA, t_write <= 200 ps, no flip on read. Runner verdict: PASS.

### Extracted layout (`bitcell.mag`, Magic extraction with device geometry and parasitic capacitance, `-layout`)
| corner | T (C) | VDD (V) | read SNM (mV) | hold SNM (mV) | BL write trip (mV) | WL write trip (mV) | WL margin (mV) | I_read (uA) | read bump (mV) | t_write (ps) | I_leak hold (nA) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.2 | 300 | 495 | 355 | 845 | 355 | 61.3 | 120 | 43 | 0.02 | pass |
| tt | 27 | 1.2 | 283 | 477 | 370 | 830 | 370 | 56.1 | 136 | 47 | 2.45 | pass |
| tt | 85 | 1.2 | 266 | 458 | 380 | 820 | 380 | 52.4 | 148 | 50 | 32.12 | pass |
| ss | -40 | 1.2 | 314 | 505 | 301 | 899 | 301 | 42.5 | 103 | 55 | 0.01 | pass |
| ss | 27 | 1.2 | 305 | 489 | 317 | 882 | 318 | 39.1 | 118 | 59 | 0.07 | pass |
| ss | 85 | 1.2 | 293 | 473 | 326 | 872 | 328 | 36.8 | 129 | 64 | 2.04 | pass |
| ff | -40 | 1.2 | 280 | 486 | 403 | 799 | 401 | 82.3 | 133 | 36 | 1.25 | pass |
| ff | 27 | 1.2 | 257 | 462 | 418 | 786 | 414 | 75.1 | 149 | 39 | 46.90 | pass |
| ff | 85 | 1.2 | 237 | 439 | 428 | 777 | 423 | 69.7 | 160 | 42 | 248.12 | pass |
| ss | -40 | 1.08 | 290 | 437 | 215 | 867 | 213 | 26.0 | 83 | 70 | 0.01 | pass |
| ss | 27 | 1.08 | 286 | 423 | 232 | 849 | 231 | 24.9 | 96 | 74 | 0.07 | pass |
| ss | 85 | 1.08 | 277 | 410 | 243 | 837 | 243 | 24.0 | 105 | 79 | 1.89 | pass |
| sf | 27 | 1.2 | 222 | 472 | 495 | 704 | 496 | 71.8 | 155 | 35 | 0.03 | pass |
| fs | 27 | 1.2 | 327 | 411 | 256 | 940 | 260 | 40.9 | 115 | 67 | 140.05 | pass |

Targets: read SNM >= 120 mV, hold SNM >= 300 mV, BL write trip >= 120 mV, I_read >= 20 uA, t_write <= 200 ps, no flip on read. Runner verdict: PASS.

### Local mismatch (Monte Carlo, `-mc 200`, seeds 1–200, `*_mm` model corners)
| point | quantity | mean (mV) | σ (mV) | worst (mV) | mean − 3σ (mV) | below target |
|---|---|---|---|---|---|---|
| tt_mm 27 °C 1.2 V | read SNM | 271.0 | 8.8 | 243.7 | 244.7 | 0 / 200 |
| | hold SNM | 468.0 | 6.7 | 446.8 | 447.9 | 0 / 200 |
| | BL write trip | 358.4 | 17.5 | 310.1 | 305.8 | 0 / 200 |
| ff_mm 85 °C 1.2 V | read SNM | 224.7 | 8.2 | 200.4 | 200.0 | 0 / 200 |
| | hold SNM | 429.3 | 6.5 | 407.2 | 409.9 | 0 / 200 |
| | BL write trip | 417.2 | 16.4 | 370.6 | 367.9 | 0 / 200 |
| ss_mm −40 °C 1.08 V | read SNM | 277.9 | 10.1 | 245.1 | 247.7 | 0 / 200 |
| | hold SNM | 427.2 | 10.2 | 399.2 | 396.6 | 0 / 200 |
| | BL write trip | 199.0 | 18.0 | 149.7 | 145.2 | 0 / 200 |

Schematic netlist. Command: `tclsh run_bitcell.tcl -mc 200 -mcpoint "tt_mm 27 1.2"`
(and likewise for the other two points); seeds 1–200 are reproducible.

## 4. Layout checks (`bench/bitcell/layout_check.tcl`)
Output of the last run (regenerates the cells, tiles them, checks):

```
pitch: 3.980 x 1.320 um (tap row 1.080 um)
DRC bitcell: 13 errors -> pass All nwells must contain metal-connected N+ taps (nwell.4) (1); P-diff distance to N-tap must be < 15.0um (LU.3) (4); N-diff distance to P-tap must be < 15.0um (LU.2) (8)
DRC bitcell_tap: 0 errors -> pass 
DRC arr2x2: 0 errors -> pass 
DRC arr4x4: 0 errors -> pass 
DRC arr2x2_flat: 0 errors -> pass 
DRC arr4x4_flat: 0 errors -> pass 
LVS bitcell: match uniquely, no property errors (6 / 6 devices)
LVS arr2x2_flat: match uniquely, no property errors (24 / 24 devices)
LVS arr4x4_flat: match uniquely, no property errors (96 / 96 devices)
committed bitcell.mag / bitcell_tap.mag equal the generator output
RESULT: PASS
```

The lone cell shows only the tap/latch-up rules (nwell.4 "nwell must contain
a metal-connected n-tap", LU.2/LU.3 "diff within 15 µm of a tap"); they are
met once tap rows are present, as the 0-error arrays show. The array LVS is
run on the flattened arrays with every subcell label removed and only the
array pins labelled, so the n-well, substrate and the two VSS lines of each
cell are proven connected through the tap rows by geometry.
Sensitivity check (done by hand, not committed): the same arrays tiled at a
row pitch 0.04 µm too small give 162 DRC errors (2x2) and fail LVS.

## 5. What is not covered
- SNM/write margins are for the lone cell with ideal bitline sources; the
  bitline and wordline loads of a 16×16 array and the write driver's
  resistance are the business of labs 1–5 benches.
- Monte Carlo covers local mismatch at three points only (tt 27 °C, ff 85 °C,
  ss −40 °C 1.08 V), 200 samples each; no high-sigma estimate.
- The extracted netlist is the lone cell (the BL/BLB/VSS contacts at the row
  edges are counted whole in each cell, so junction areas are those of a lone
  cell, not half of a shared one).
- Data-retention voltage and the wake-up of the array behind the header are
  not measured here.

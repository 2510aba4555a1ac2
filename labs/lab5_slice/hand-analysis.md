# Lab 5 hand analysis: 16x16 slice behind a sleep header

Reference cell `slice16x16` (ports in `constraints.tcl`), drawn by
`reference/draw.tcl`, which copies the lab 1–4 reference cells it uses
(`decoder4to16` with `predec2to4`, `pd_nand2`, `pd_inv`, `row_driver`;
`precharge`; `write_driver`; `colmux4`) from their lab folders at generation
time, so the lab 5 reference folder is a complete submission.  Re-run it
whenever a lab 1–4 reference changes; `draw.tcl -check` (run by
`tests/12_lab5.test`) fails while a copy is stale.  The bitcell and its
analysis: `bitcell-analysis.md`, `reference/PITCH.md`.

Every figure marked *measured* below comes from
`bin/mice grade 5 labs/lab5_slice/reference --corners full` (schematic view,
ngspice 45, combined library) or from a deck of that run with internal nets
saved; *estimate* marks hand arithmetic.

## 1. Organisation and the port contract

| cell | what | instances |
|---|---|---|
| `slice16x16` | the cell under grade | 1 |
| `sleep_header` | one `sky130_fd_pr__pfet_01v8` (standard Vt), W = 120 µm (60 fingers of 2 µm), L = 0.15 µm, VDD → VVDD, gate SLEEP | 1 |
| `decoder4to16` | lab 1, on VVDD: WL0..WL15 | 1 |
| `colgroup4` | one bit of the word: four columns and their periphery | 4 |
| `bitcol16` | 16 course bitcells on one BL/BLB pair (row r on WLr) | 4 per group |
| `precharge` | lab 2, one per column, and one more on the data lines SN/SNB | 5 per group |
| `colmux4` | lab 4: SELc joins column c to SN/SNB | 1 per group |
| `write_driver` | lab 3 on the data lines: writes through the mux | 1 per group |
| `ctrl_buf` | two lvt inverters: PCHB to the group's five precharge cells | 1 per group |

**Organisation: four 4:1 groups → a 4-bit word.**  Word (row r, select c)
holds bit g on column 4g + c, g = 0..3: 16 rows × 4 selects = 64 words of
4 bits.  The write driver sits on the data lines behind the mux (one per
group, not one per column), so only the selected column is written; the
mux's transmission gates carry the write's low level (lab 4's nfet) as well
as the read (its pfet).  The output is the sense-node differential SN/SNB
of each group (the brief's "sense-node differential as output"): bit g reads
1 when SNg > SNBg (BL side = Q; a stored 1 leaves BL high).  The bench loads
each pair with a latch sense amplifier's input pair (nfet lvt W = 1 µm gates)
and 2 fF of wire.

**Port contract** (`constraints.tcl`): `A0..A3, AB0..AB3` dual-rail row
address (with both rails of a pair low, lab 1's decoder raises no wordline,
so the rails are also the wordline enable); `SEL0..3, SELB0..3` dual-rail
column select; `D0..D3` data in; `WE` write enable (high); `PCHB` precharge
(low); `SLEEP` (high: header off, data lost); `SN0..3, SNB0..3` data lines
(outputs); `VDD`, `VSS`.  `VDD` reaches only the header: every other device,
wells included, is on the header's drain VVDD (an internal net).

**The cycle** (`stimuli.tcl`, 2 ns in four 0.5 ns steps): s0 address rails,
select, WE and D with PCHB high; s2 the address rails drop (wordline ends);
s3 WE and PCHB low (precharge), the read sampled at the start of s3.

**Layout by abutment** (for the whole-slice layout that follows): every
column cell is the bitcell's 3.98 µm pitch; a `colgroup4` is 4 × 3.98 =
15.92 µm wide (lab 4's mux span); `bitcol16` is 16 rows of 1.32 µm plus the
tap rows of PITCH.md; lab 1's row drivers at 1.32 µm pitch on the left; the
group's periphery (precharge, mux, data-line precharge, write driver,
control buffer) stacked below its columns; the header a strip along the
bottom edge with VDD on its own rail and VVDD distributed as the array's
supply rails.  The hierarchy of the schematic is that floorplan.

## 2. Device data used (the header)

`sky130_fd_pr__pfet_01v8`, L = 0.15 µm, one ngspice operating point per
point (W = 10 µm device, per µm): off current at Vgs = 0, |Vds| = 1.2 V;
saturation current and linear current at |Vgs| = 1.2 V, |Vds| = 1.2 / 0.1 V.

| point | i_off (pA/µm) | I_sat (µA/µm) | I_lin at 0.1 V (µA/µm) | R_on·W (kΩ·µm) |
|---|---|---|---|---|
| tt −40 | 0.13 | 34.6 | 9.15 | 10.9 |
| tt 27 | 19.8 | 49.4 | 12.5 | 8.0 |
| tt 85 | 908 | 61.3 | 14.4 | 6.9 |
| ss −40 | 0.12 | 23.0 | 7.21 | 13.9 |
| ss 27 | 0.91 | 36.5 | 10.5 | 9.5 |
| ss 85 | 78 | 48.0 | 12.5 | 8.0 |
| ff −40 | 1.6 | 50.7 | 11.5 | 8.7 |
| ff 27 | 394 | 64.8 | 14.8 | 6.8 |
| ff 85 | 7615 | 74.8 | 16.5 | 6.1 |

For comparison, `pfet_01v8_lvt` at the course's L = 0.35 µm leaks 716 pA/µm
at tt 27 °C (36× the standard-Vt device) and 133 nA/µm at ff 85 °C.

## 3. Header sizing: sleep leakage (brief: ≤ 200 nA at tt 27 °C)

Without a header the array alone leaks 256 × 2.45 nA = **0.63 µA** at tt
27 °C (bitcell-analysis.md), three times the budget: the header must cut the
supply.  Asleep, VVDD falls until the header's off current equals what the
slice draws at that VVDD (measured 0.13 V at tt 27 °C), so the sleep current
is the header's off current at |Vds| ≈ 1.07 V:
I_sleep ≈ W · i_off.

- Budget at tt 27 °C: W ≤ 200 nA / 19.8 pA/µm ≈ 10,000 µm — leakage does not
  limit a standard-Vt header at tt 27 °C; it limits it at ff 85 °C.
- Course limits at the other points (the brief gives tt 27 °C only): the
  brief's 200 nA is held at tt and ss at every temperature (tt 85 °C:
  120 µm × 0.91 nA/µm = 109 nA estimate); at ff the standard-Vt device's own
  subthreshold current grows 380× from 27 to 85 °C (20× per 30 °C), so the
  course sets **1 µA at ff**, which a header of L = 0.15 µm meets up to
  W = 1000 / 7.6 ≈ 130 µm (the width range of section 4 fits under it).

Measured sleep current (DC equilibrium, SLEEP high), estimate W · i_off
beside it:

| process | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| tt | 0.0065 nA (est. 0.016) | **3.70 nA** (est. 2.4) | 136 nA (est. 109) |
| ss | 0.0015 nA (est. 0.015) | 0.32 nA (est. 0.11) | 21.6 nA (est. 9.4) |
| ff | 0.19 nA (est. 0.19) | 40.8 nA (est. 47) | 766 nA (est. 914) |

Within a factor 2.3 of the estimate at every point that matters (the 2 µm
fingers leak more per µm than the 10 µm device of the table at tt and ss,
and at ff 85 °C the equilibrium VVDD, 0.18 V, lowers |Vds| and DIBL).  The
brief's row at tt 27 °C passes with a 54× margin; the ff 85 °C row with
23 %.  An lvt header of the same width (case `header_lvt`) draws 273 nA at
tt 27 °C and 20 µA at ff 85 °C.

## 4. Header sizing: active IR drop and wake-up (brief: ≤ 5 ns)

**Active current** (estimate, per 2 ns cycle): the open wordline lets every
one of the 16 columns discharge a bitline (a cell's 35–56 µA on 11.2 fF
takes 0.2–0.4 ns per volt, so a large part of VDD in the ~1 ns wordline):
≤ 16 × 11.2 fF × 1.2 V = 215 fC; data lines 4 × 7 fF × 1.2 V = 34 fC;
wordline and decoder ≈ 90 fF × 1.2 V = 110 fC; PCHB's buffers swing 4 × (40
µm of L = 0.35 µm pfet gate ≈ 150 fF) × 1.2 V = 720 fC.  ≈ 1.1 pC per cycle,
**0.54 mA** average.  Measured: 0.64 mA average over the pattern at tt 27 °C
(wake-up included), 0.49 mA at ss −40 °C, 0.81 mA at ff 85 °C; 1.72 pJ per
cycle (datasheet).

**IR drop**: ≤ 5 % of VDD (60 mV) on average needs R_on ≤ 60 mV / 0.54 mA
= 110 Ω: W ≥ 8.0 kΩ·µm / 110 Ω = 73 µm at tt 27 °C, W ≥ 13.9 / 110 =
**126 µm** at ss −40 °C, the weakest point.  With section 3's ≤ 130 µm at
ff 85 °C: **W = 120 µm** (60 fingers of 2 µm, L = 0.15 µm).  Estimate at
ss −40 °C: 116 Ω × 0.49 mA = 57 mV (4.7 %); at tt 27 °C 67 Ω × 0.64 mA =
43 mV.  Measured average VVDD over the pattern: 1.148 V at ss −40 °C (52 mV
drop), 1.159 V at tt 27 °C (41 mV); short dips to 1.053 V when the
precharge restores the bitlines.

**Wake-up**: the header recharges everything on VVDD.  Measured charge from
SLEEP's fall to 1.5 ns later at tt 27 °C: 2.17 pC over 1.07 V, i.e.
**C_VVDD ≈ 2.0 pF** (estimate: 256 cells' internal nodes ≈ 0.8 pF, 32
bitlines × 11.2 fF = 0.36 pF, data lines, decoder and buffers ≈ 0.3 pF, the
header's own drain ≈ 0.2 pF: 1.7 pF).  Saturated header current 120 µm ×
49 µA/µm = 5.9 mA (tt 27 °C), 2.8 mA (ss −40 °C): VVDD to 90 % in
2.0 pF × 0.95 V / 5.9 mA = 0.32 ns (tt), 0.68 ns (ss −40 °C), plus SLEEP's
own edge (the bench driver into the header's ~0.25 pF gate, ≈ 0.3 ns).
Measured SLEEP 50 % → VVDD at 90 %: 0.70 ns (tt 27 °C), 0.72 ns (ss 85 °C),
1.09 ns (ss −40 °C), 1.27 ns (ff 85 °C, whose sleeping VVDD is higher but
whose wake inrush peaks at 4.1 mA into the leakiest load).  Peak inrush
3.0 mA at tt 27 °C.

**Row t_wake** (SLEEP 50 % → the data of the first read after wake-up valid,
the read of cycle 2 reading back cycle 1's write): the bench issues the first
access 1.5 ns after SLEEP's source edge (≈ 1.2 ns after its 50 % point; VVDD
is at 90 % before that access's wordline rises, ≈ 0.5 ns later, at every
point), then one 2 ns write cycle, then the read's
access time (section 6, 0.6–0.85 ns): 1.2 + 2.0 + 0.7 ≈ **3.9 ns**
(estimate) against the brief's 5 ns, which holds at all nine points.  The row
also requires the read to be right (the first access valid).  Measured:

| process | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| tt | 3.96 ns | 3.97 ns | 4.02 ns |
| ss | 4.08 ns | 4.13 ns | **4.19 ns** |
| ff | 3.85 ns | 3.89 ns | 3.95 ns |

A slice whose header is too small fails it twice: its first write and read
run on a low VVDD (slower, or wrong), and the read's data come late.

## 5. Row pattern: 16 cycles on the corner words

Corner words: w0 (row 0, select 0: column 0), w1 (row 0, select 3: column
15), w2 (row 15, select 0), w3 (row 15, select 3).  Cycles: W w0 5, R w0,
W w1 A, W w2 3, W w3 C, R w1, R w2, R w3, then the complements (W w0 A ...
W w3 3) and R w0..w3: every bit of every corner word written and read in
both polarities, neighbouring words with different data, and three other
writes between a word's write and its read (a write landing on the wrong
word is caught).  Every read is checked bit by bit against what was written;
a wrong bit fails the row with a message naming the cycle, the row and
select (the address), the word and its data, the bit, and SNg − SNBg (the
voltage), e.g. `cycle 6: read of row 0 select 3 (word w1, written A) bit 0
read 1, expected 0: SN0 - SNB0 = +0.833 V`.

The row's figure is the smallest read differential with the written value's
sign; **limit 100 mV**, lab 4's brief figure at the sense nodes, the input a
latch sense amplifier resolves (the brief gives no figure for the pattern:
"it passes").  Measured worst **394 mV** (ss 85 °C), 844 mV at tt 27 °C.

## 6. Row t_access: address rail 50 % → |SN − SNB| = 100 mV

Estimate: lab 1's address-to-wordline (its limits: 600 / 790 / 480 ps at tt
/ ss / ff) plus the bitline pair's own 100 mV (≤ 100 ps: 35 µA on 11 fF
gives 100 mV in 32 ps, plus the wordline's rise to the access device's
threshold) plus the mux lag (lab 4's t_mux limit, 100 ps).  **Limits: tt
800, ss 990, ff 680 ps** (the brief gives no access figure; these are lab 1's
limits + 200 ps, fixed at the first milestone).  (On 2026-12-16 they were
moved to ss 905 / ff 710 with lab 1's second revision; that revision was
withdrawn on 2026-12-17 and these are the limits again: lab 1's hand
analysis, section 5.  Sections 9 and 10 below were written against 905 /
710 ps and say so.)  The first read after wake-up (cycle 2) belongs to t_wake
(its supply may still be settling; with the first decoder it took 876 ps against 833 ps at ss 85 °C,
620 against 622 ps at tt 27 °C) and is left out of this row.  Measured (worst of 7 reads × 4 bits):

| process | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| tt | 499 ps | 526 ps | 576 ps |
| ss | 646 ps | 660 ps | **689 ps** |
| ff | 400 ps | 451 ps | 526 ps |

(Schematic view, with lab 1's redesigned decoder; `bin/mice grade 5
labs/lab5_slice/reference --corners full`, 2026-12-16.)  Tightest margin
14 % (tt 85 °C, 576 against 800 ps; ss 85 °C: 24 %).  The limits are tied
to lab 1's own limits, not to its present circuit.

## 7. The header rule (the lvt-header case)

Lab 5 must allow `pfet_01v8_lvt` (every pfet of the slice is one), so the
netlist grammar cannot refuse an lvt header, and no measured row holds it at
every width (a narrow lvt header can meet 200 nA at tt 27 °C).  The course
rule is therefore checked on the netlist: `netlist_rules` in
`constraints.tcl` walks the hierarchy and requires that every device with a
terminal on VDD is a `pfet_01v8` with source and body on VDD (a header,
never bypassed), that every `pfet_01v8` is such a header, and that there is
one.  The lvt header is named (`xhdr.XMP_HDR (sky130_fd_pr__pfet_01v8_lvt)
has its source, body on VDD ...`), and the leakage row fails as well at
every short point (section 3).  The grader's hook for the rule is in the
lab 5 report to the lead (a check "power").

## 8. Runs and the CI budget

One PVT point simulates the whole slice (1,845 devices, 34.5 ns) in one
ngspice process: 95–125 s on the course machine while shared (load ≈ 27 on
8 cores); summed 952 s for nine points.  `.options klu` (first in bias.spice, now in every lab's deck:
lib/mice/bench.tcl) and a
50 ps step ceiling (`tstep`) took a point from ~240 s to ~100 s; the 50 ps
ceiling moves the measured times by ≤ 5 ps against 10 ps (tt 27 °C).  The
short set (tt 27 °C, ss 85 °C, ff 85 °C) holds every row's worst point of the
full run (t_wake, pattern, t_access: ss 85 °C; i_sleep: ff 85 °C), so CI
grades the full 16x16 slice, no trimmed array: the reference and two cases
are 9 runs, ≈ 10 minutes on a 2-core machine (tests/12_lab5.test took
3.6 minutes on the shared 8-core machine).

## 9. The whole-slice layout, extracted: not yet graded

`reference/layout/slice16x16.mag` (generated by `gen_layout.tcl`) is clean
(Magic full DRC 0, KLayout 0, LVS unique match with 0 property errors, the
course rules clean; `tests/13_lab5_layout.test`), but the lab does not yet
grade its layout (`layout` is not set in `constraints.tcl`), because the
extracted slice does not meet the course's t_access row.  Measured
2026-12-16 with the grader (`layout 1` set in a scratch copy, short corner
set; at the time the grader's consistency check refused Magic's R+C netlist,
which named the header's VVDD net after a sub-cell label, so the extracted
view was C only; 1,956 devices, 3.3 minutes wall for the whole grade
including six slice runs):

| row | tt 27 °C | ss 85 °C | ff 85 °C | limit |
|---|---|---|---|---|
| t_wake (ns), schematic / extracted | 3.89 / 4.25 | 4.07 / 4.42 | 3.88 / 4.13 | 5 |
| i_sleep (nA) | 3.75 / 3.8 | 22.0 / 20.4 | 773 / 809 | 200 / 200 / 1000 |
| pattern (mV, worst read) | 977 / 333 | 474 / **106** | 946 / 454 | ≥ 100 |
| t_access (ps) | 526 / **888** | 689 / **1246** | 526 / **776** | 800 / 990 / 680 (then 905 / 710) |

The brief's rows (wake-up, sleep leakage, the pattern) pass on the C-only
extracted view, the pattern with 6 % margin at ss 85 °C; the course's
t_access fails at all three points by 10–38 %.  With the naming fixed
(`align_names` in `lib/mice/physical.tcl`) the grader now keeps the R+C
netlist (13,082 resistors; about 230 s a point), and on it **the pattern
itself fails at ss 85 °C**: worst read 88 mV against 100 mV (tt 27 °C 295 mV,
ff 85 °C 412 mV); t_access 925 / 1302 / 817 ps; t_wake 4.28 / 4.40 / 4.17 ns
(measured 2026-12-16 with the lab's bench on the R+C netlist, tt 27 / ss 85 /
ff 85 °C).  The parasitics that section 6's estimate did
not have: each wordline carries 23 fF of wire and cell poly (the bench of
lab 1 assumes 13 fF), each bitline 12 fF, and each data line SN/SNB 19 fF,
more than its bitline, so the charge the selected bitline gives up is shared
with a heavier data line through the mux.  What-if runs at ss 85 °C (one
net class's parasitic capacitors removed from the extracted netlist):
without the data lines' 1031 ps, without the wordlines' 1070 ps, without the
bitlines' 1073 ps, against 1246 ps; no one of them alone brings the row under
905 ps.  What would fix it belongs to the
layout, not to the limit: shorter data-line risers and port lines (they run
the mux's height and down to the pins), a data line that does not run beside
pchb_l and the selects, and a wider wordline metal.  Until then the slice's
layout is signed off physically but not on its extracted figures.

## 10. Where the extracted read's time goes, and why t_access cannot meet 905 ps at ss

(Written against the withdrawn ss limit of 905 ps.  Against the table's
990 ps the bound below, 0.94 ns, leaves 50 ps for the wire; the best
what-if, 1107 ps, still misses by 12 %.)

Measured 2026-12-16 (afternoon) on the grader's R+C netlist of the committed
layout at ss 85 °C, with internal nets saved (scratch decks; the bench,
stimulus and extraction are the grader's).  The worst read is cycle 6 (row
0, select 3: column 3 of every group, the far end of the wordline for group
3).  Times from the address rail's 50 % point (t = 12.73 ns):

| event | time | note |
|---|---|---|
| predecoded lines P0/Q0 at 50 % | +0.32 ns | C-only; the slowest decoder stage, as in lab 1 |
| row NAND output at 50 % | +0.49 ns | |
| wordline at 50 %, driver end and far end (group 3, column 3) | +0.70 ns | equal within 10 ps: the metal1 wordline's R is not the problem |
| wordline 10–90 % | 260 ps | |
| \|SN − SNB\| = 100 mV | +1.31 ns | 0.61 ns after the wordline's 50 % |
| sample (start of s3) | +1.27 ns | 87 mV on the worst bit: the pattern row fails |

Three things stretch the 0.61 ns:

1. **The data lines start the read unequalised.**  The internal precharge
   line (ctrl_buf's output) follows the PCHB port by about 0.45 ns and its
   edges take about 0.3 ns, so the precharge that should end before the
   next wordline runs into it, and the bitlines and data lines of the
   previous access (cycle 5 wrote row 15 with the other polarity) are left
   33–50 mV apart with the wrong sign when the read begins.  The bits whose
   read must overcome that are the late ones (1.31 ns against 1.18 ns for
   the others).
2. **The selected bitline shares its charge with the data line through the
   mux.**  The transmission gate's pfet (its source at the precharged
   level, gate at 0) is about 3 kΩ at ss 85 °C; SNB trails BLB by 50 mV at
   a slope of 0.4 V/ns, about 120 ps, and the pair (bitline 12 fF of wire,
   data line 19 fF of wire, plus 16 access-device drains, three precharge
   pfets, the mux's 5 µm pfets, the write driver and the data-line
   precharge) is about 55–60 fF against about 25 µA of cell current.
3. **The wordline's ramp** (260 ps): the access device conducts from about
   0.7 V, 80 ps after the 50 % point.

What-if runs (one change at a time in the extracted netlist, same deck; the
cycle 6 read, worst bit):

| change | t_access | sample differential |
|---|---|---|
| none (the layout as committed) | 1306 ps | 87 mV |
| ctrl_buf's MP1, MP2, MN2 twice as wide | 1211 ps | 118 mV |
| every precharge device and ctrl_buf twice as wide | 1266 ps | 101 mV |
| wordline inverters (lab 1's MP_WL, MN_WL) twice as wide | 1255 ps | 104 mV |
| data lines' wire capacitance halved | 1170 ps | 139 mV |
| precharge ×2, wordline inverters ×2, data-line wire halved | 1158 ps | 140 mV |
| precharge ×2, wordline inverters ×2, **no data-line wire at all** | **1107 ps** | 171 mV |
| ctrl_buf ×3 (both stages) | reads wrong | the precharge catches the written row's wordline |

**A bound.**  In the slice the lab 1 decoder brings the wordline to 50 %
0.70 ns after the address (its own extracted figure at ss 85 °C on lab 1's
bench is 672 ps, against lab 1's limit of 705).  In the *schematic* view,
which has no wire at all, the same read takes 0.24 ns from the
wordline's 50 % to 100 mV (wordline at 50 % 0.42 ns after the address,
100 mV at 0.66 ns).  Their sum, 0.94 ns, is over the course's 905 ps
before any wire is added to a bitline or data line, and the best extracted
what-if above (no data-line wire, stronger precharge and wordline drivers)
still needs 1107 ps.  Section 6's estimate gave the read 200 ps because it
took the bitline pair as 11 fF and left out the data line, the mux's
transmission gate and the wordline's ramp; measured, the read after the
wordline is 240 ps in the schematic and 450–610 ps extracted.  No
layout of the bitline and data path meets t_access ≤ 905 ps at ss with lab
1's decoder at its own limit and this bitcell; at tt (800 ps) and ff
(710 ps) the same sum (lab 1 extracted 540 / 487 ps plus the schematic
read) stays under the limit, so those two are layout problems.

**The ctrl_buf change was tried in the whole grade and not adopted.**
With MP1, MP2 and MN2 at twice their widths (draw.tcl and the layout
regenerated; DRC, LVS and rules clean) the cycle 6 read improved as the
what-if said, but (a) in the schematic view every t_access got worse by
45–55 ps (tt 27 °C 526 → 571 ps, ss 85 °C 689 → 735, ff 85 °C 526 → 582)
and the pattern's worst read fell (977 → 887 mV at tt), and (b) on the
extracted view at ss 85 °C the first write after wake-up lost two bits
(cycle 2 read 1 where 0 was written, SN − SNB = +0.125 V), so the pattern
and t_wake rows failed there.  The likely cause, not yet measured on the
resized buffer: the sharper edge draws the charge of about 200 fF of
precharge gates per group, four groups at once, through the sleep header
just as the next address is decoded (with the committed buffer the virtual
supply already sags from 1.185 to 1.10 V there, C-only, ss 85 °C), so the
decoder slows; and the earlier start of the precharge eats into the written
row's wordline fall, which the what-if (cycle 6 only, writes of cycles 3
and 5) did not exercise at wake-up, when VVDD is still settling.  Equalising the data lines needs the
precharge pulse placed between the written row's wordline fall and the
next wordline's rise with margin at every corner, and a virtual supply
that can deliver the precharge's charge (decoupling on VVDD or a wider
header, which the ff sleep-leakage row limits): design work, not a sizing
knob.

A stronger data-line precharge alone (the `pchd` cell's three pfets
scaled in the extracted netlist, ss 85 °C, reads of cycles 2 and 6): ×2
leaves 13 mV of residual and gives 113 mV at the cycle 6 sample with the
wake-up read right; ×3 leaves 9 mV but loses two bits of the first write
after wake-up again (cycle 2 reads +0.132 V where 0 was written).  The
first write after wake-up is the fragile access: the internal precharge is
still on for about 0.45 ns after PCHB and WE rise together at s0, so the
write driver starts against it, on a virtual supply still settling from
the wake-up.  The reference's precharge timing has no margin to trade in
either direction, so none of these was adopted.

**So the layout stays ungraded** (issue 6 is blocked on this): the brief's
rows need the precharge timing above, which is reachable; the course's
t_access at ss is not reachable with the present lab 1 decoder and
bitcell, and its limit is the course's own row, fixed at the first
milestone.  What would unblock it is a decision by the course staff:
either revise t_access at ss from a measured derivation (the bound above:
lab 1's ss limit plus the measured read path), or ask for a faster
decoder than lab 1's limit requires (a lab 5 decoder of its own) together
with the precharge and data-line work.

## 11. The Liberty view: what its tables mean and how they are measured

`lib/mice/liberty.tcl` writes the slice's Liberty view at the lab's three
short points: `handover/slice16x16.lib` (tt 27 °C),
`slice16x16_ss_85C_1p2V.lib` and `slice16x16_ff_85C_1p2V.lib`.  These are the
points every grade measures t_access and i_sleep at, so each file is held to
the grade at its own point.  Every figure in them comes from ngspice runs of
the graded netlist.  The netlist is taken from the graded deck, which is the
schematic view today and will be the extracted one once the layout is
graded.

The views are written in two ways:

- The grade writes them with the other hand-over views when the submission
  passes, with short tables.
- `make liberty WRITE=1` writes the committed reference files, with full
  tables.

Each file's header comment repeats the points of this section.

**What the tables mean for an asynchronous cell.**

- **The timing reference is the address.**  There is no clock.  An access
  starts when the dual-rail address rails rise (a row opens) and ends when
  they fall (the wordline closes).  Between accesses every rail is low.  All
  rails of an address move together, so each rail's arc is the one measured
  from their common 50 % point.  The brief's "clock-to-output" is the access
  arc, rail → SN/SNB.  It is written as `combinational`, `negative_unate`
  (a rail rises, a data line falls), with `cell_fall` and `fall_transition`.
- **SN/SNB are an analog differential, not logic.**  The arc's delay runs
  from the rail's 50 % to |SN − SNB| = 100 mV.  That is lab 4's sense-node
  figure and the lab's own t_access measure.  The line that falls is the one
  of the 0 read.
  - `output_threshold_pct_*` is 91.667 % (VDD − 100 mV).  This names the
    point single-ended with the partner line at VDD.  In fact the partner
    floats 50–130 mV above VDD once the precharge lets go (coupling, seen in
    the ss 85 °C waveforms), so the tables hold the differential time, not a
    single-ended crossing.
  - `fall_transition` is the falling line's 80 → 20 % with the wordline held
    3.5 ns (a full swing), at the first slew, per load (a load-only table).
    The lab's own 1 ns wordline never takes a line that far at ss.
- **The access is measured in the lab's read cycle.**  Select and PCHB rise
  with the rails, with the same transition (`index_1`, 20–80 %, linear
  ramps from ideal sources).  A select and precharge release settled
  earlier only make the access faster.  The first try, with them settled
  0.25 ns ahead, gave 463–515 ps at tt 27 °C and 30 ps, against 474–533 ps
  in the cycle.
- **The load axis.**  `index_2` is a capacitor on each data line.  The four
  groups are one `colgroup4`, so one read loads group g with the g-th load
  (1, 4, 10, 25 fF) and measures all four.  The SN table is written for SN0..3
  and the SNB table for SNB0..3.  The reads are of row 0, selects 0 and 3,
  data 5 and A, each from data lines precharged to VDD.  The lab's 0.5 ns
  after a write leaves the low line short of VDD at ss 85 °C, and the first
  try's 80 → 20 % came out 1–2.6 ns there, non-monotonic in load; so the read
  deck precharges 1.5 ns after its two writes.
- **Precharge.**  `PCHB → SN/SNB` (`cell_rise`, load-only) is PCHB's 50 % fall
  to the low line back at VDD − 100 mV after that full swing.  This is the
  worst case: a write leaves a line at 0 V too.
- **Writes: D is sampled by WE.**  The write driver only pulls down the data
  line of the 0 written, picked by D while WE is high, and only the
  precharge pulls a line back up.  In exploration, a D changed with WE high
  left both data lines low, and the cell kept whatever it had when the
  wordline opened: changing D 300 ps before the rails fell did no harm once
  the cell had flipped.  The constraints are therefore:
  - D's setup and hold to WE's rise (`non_seq_setup_rising`,
    `non_seq_hold_rising`, related pin WE);
  - WE's setup to the rails' fall, the end of the wordline
    (`non_seq_setup_falling`, related pins the eight rails).

  Each is measured in the lab's write cycle: address, select and WE
  together, the rails falling 1 ns later, every data line loaded with 25 fF
  (the slowest write the table covers).  A round is a reset write of the
  other value in the lab's cycle, the trial write, and a read-back, which
  passes with ≥ 100 mV of the right sign.  Bits 0 and 2 write a 1 and bits 1
  and 3 a 0, so every round tries both of D's polarities.  Three stages each
  divide the span still open into rounds + 1 parts.  The figure is the
  smallest offset that wrote (the conservative end), per value written for
  D and the worse of the two for WE.  The bracket's failing end is printed
  beside it in the header.

  Two earlier schemes were dropped because their figures were not
  conservative:
  - a chain with no reset, where each trial writes the complement of the
    last.  A failed trial leaves the next one nothing to do.  With offsets
    decreasing, a bit that failed once never tried the other polarity again:
    at ss 85 °C D's falling setup stayed bracketed between −450 and −259 ps
    after three stages;
  - one sweep for both polarities.  The two differ by up to 60 ps (ss 85 °C
    D hold: 576 against 636 ps).
- **Not in the file:**
  - arcs from SEL/SELB (the select moves with the address in the cycle the
    table is measured in);
  - checks on WE's fall and PCHB (the write is done once WE's setup is met;
    PCHB is high during an access and low between accesses: the datasheet's
    cycle);
  - the wake-up (t_wake: the datasheet);
  - internal (switching) power (the datasheet gives the energy per cycle).

**Derived figures, and how.**

- `index_1` is 0.6 × the ideal ramp's 0–100 % time (a linear ramp's 20–80 %).
- `capacitance` is the charge each input's own source gave it over its edge
  and 200 ps after, divided by VDD.  It is taken on a rise and a fall the
  cycle makes, and `capacitance` is the larger.  The charge is integrated by
  the circuit itself, as a copy of the source's current into a 1 pF node.
  An INTEG over the saved points of a 50 ps edge was not accurate: the same
  pin came out 22.6 and 20.4 fF in two decks that differ only in where the
  edge falls in time.
- `leakage_power` is the supply current × VDD.
  - SLEEP high: the sleeping slice's DC equilibrium, the lab's own i_sleep
    state.
  - SLEEP low: awake and idle (address and WE low, PCHB low), averaged over
    1 ns from 3 ns after the last edge.  The nanosecond before agrees within
    0.5 % (tt) and 1.5 % (ss), so the current has settled.

  `cell_leakage_power` is the larger, the awake figure.
- The check's "grade bench" slew and load come from a probe deck.  The lab's
  `bench_drv` drives a capacitor equal to the rail's measured capacitance,
  which gives the rail's 20–80 % in the grade.  The lab's `bench_sa` draws a
  charge when its node steps 100 mV below VDD, which gives its load.

**Measured (full tables, `make liberty WRITE=1`, 2026-12-16, schematic view).**

Access, |SN − SNB| = 100 mV after the rail's 50 %, in ps.  The SN table is
shown; rows are the rail's transition, columns the load per data line
(1 / 4 / 10 / 25 fF):

| point | 30 ps | 100 ps | 300 ps |
|---|---|---|---|
| tt 27 °C | 474 / 488 / 493 / 533 | 507 / 512 / 526 / 557 | 605 / 608 / 624 / 653 |
| ss 85 °C | 633 / 644 / 658 / 705 | 666 / 672 / 691 / 733 | 758 / 770 / 785 / 833 |
| ff 85 °C | 468 / 495 / 506 / 534 | 494 / 521 / 529 / 560 | 577 / 601 / 611 / 640 |

The SNB table is within 10 ps of it, except at ff 85 °C.  There
reading a 1 (SNB falling) is 20–25 ps faster at 4–25 fF, as the grade's own
t_access reads show (507 against 525 ps for the two polarities).

Precharge and transitions at 1 / 4 / 10 / 25 fF (mean of SN and SNB, which agree within 35 ps):

| point | PCHB → line back at VDD − 100 mV | precharge 20→80 % | read 80→20 % (wordline held) |
|---|---|---|---|
| tt 27 °C | 588 / 598 / 617 / 666 ps | 143 / 148 / 160 / 190 ps | 568 / 628 / 748 / 1049 ps |
| ss 85 °C | 693 / 705 / 728 / 784 ps | 167 / 173 / 185 / 224 ps | 934 / 1026 / 1212 / 1678 ps |
| ff 85 °C | 573 / 581 / 596 / 641 ps | 164 / 166 / 175 / 197 ps | 539 / 589 / 689 / 938 ps |

Pin capacitances, larger of rise and fall, in fF (tt 27 / ss 85 / ff 85 °C):

| pins | capacitance | what they drive |
|---|---|---|
| A0..3, AB0..3 | 21.5–23.2 / 21.5–23.0 / 24.9–26.5 | predecoder NAND2 inputs |
| SEL0..3 | 2.3–2.5 / 2.2–2.7 / 2.3–2.6 | the mux's nfets (W 0.42 µm), four groups |
| SELB0..3 | 62–82 / 64–81 / 77–95 | the mux's pfets (W 5 µm, L 0.35 µm), four groups |
| D0..3 | 6.4–6.8 / 6.3–6.5 / 7.0–7.5 | write drivers |
| WE | 14.3 / 14.3 / 14.6 | write drivers' enables |
| PCHB | 40.4 / 40.5 / 47.9 | four ctrl_buf inputs |
| SLEEP | 111.6 / 115.0 / 125.5 | the 120 µm header's gate |

Rise and fall agree within a few fF, except on SELB0 and SELB3.  There they
differ by up to 20 fF (ss 85 °C: 45 against 64 fF, 81 against 60).  Their
edges are the ones inside the two preload writes, where the selected
column's lines swing under the pfet's gate; this is not analysed further.

Leakage: asleep 4.50 / 26.4 / 928 nW (= i_sleep × 1.2 V, the grade's 3.75 /
22.0 / 773 nA); awake and idle 1.13 / 1.43 / 110 µW.  At ff 85 °C the awake
array leaks 92 µA, about 120 times the header-gated figure: that is what the
sleep header is for.

Write constraints, smallest offset that wrote (the largest that failed in
brackets), ps:

| point | D setup to WE ↑, writing 1 / 0 | D hold after WE ↑, 1 / 0 | WE ↑ before the rails ↓, 1 / 0 |
|---|---|---|---|
| tt 27 °C | −472 (−481) / −454 (−463) | 564 (552) / 600 (588) | 199 (189) / 199 (189) |
| ss 85 °C | −437 (−446) / −402 (−410) | 576 (564) / 636 (624) | 324 (314) / 334 (324) |
| ff 85 °C | −516 (−525) / −542 (−551) | 624 (612) / 612 (600) | 168 (158) / 168 (158) |

Read as the cell behaves, D must be steady from 0.40–0.54 ns after WE rises
until 0.56–0.64 ns after it: the window in which the wordline opens and the
written cell flips.  D may change while WE is already high, as long as that
happens before the wordline opens.  WE must rise 0.17–0.34 ns before the
rails fall.  The lab's cycle (D and WE with the address, the rails falling
1 ns later, D held through the write) leaves margins of 0.40–0.54 ns on D's
setup and 0.67 ns on WE's at ss 85 °C.

**The checks, and their tolerances.**

- OpenSTA 3.1.0 (`read_liberty`, `report_lib_cell`) and Yosys 0.69
  (`read_liberty -lib`, its black box written back) read every file.  A
  warning counts as a refusal: OpenSTA only warns on a table row of the
  wrong length.
- The pins OpenSTA lists (33, VDD and VSS as power and ground) equal the
  symbol's, the written Verilog model's and the LEF's, by name and
  direction.
- Every arc is there: eight rails → eight data lines, PCHB → eight data
  lines, D setup and hold to WE, WE setup to each rail.  That is 88 in all.
- **access_vs_grade:** OpenSTA interpolates the file's access tables at the
  grade bench's own rail transition and load, and its worst data line is
  held to the grade's t_access at the same point within 8 %.
  - Measured, full tables: −4.1 % (tt 27 °C, 505 against 526 ps), −2.7 %
    (ss 85 °C, 671 against 689 ps), −2.9 % (ff 85 °C, 510 against 526 ps).
  - Measured, the grade's short tables: −3.3 % / −2.2 % / −2.6 %.
  - The grade's rails come from a real gate, whose edge has a slow tail above
    50 %, where the decoder's NAND gates switch.  The table's ramps are
    linear, with the same 20–80 %.  At tt 27 °C the grade's 28 bit reads all
    lie within 521–526 ps, so the difference is the edge, not a worse read.
  - Linear interpolation between 30 and 300 ps overestimates the measured
    100 ps point by 0–8 ps (up to 1.5 %), because the delay is concave in
    the slew.  The same table point measured in the short and the full read
    deck agrees within 6 ps.
  - 8 % is about twice the largest disagreement.  A table off by 2×, or a
    time unit wrong, is far outside it (the bad cases).
- **leakage_vs_grade:** the sleep leakage against the grade's i_sleep ×
  VDD, within 2 %.  It is the same DC state, and measured 0.00 %.
- **figures:** every figure read back from the file (tables, indices,
  capacitances, leakage, constraints) equals the characterisation's
  measurement within 0.5 %, the printing's rounding.  This is 268 figures
  with the full tables and 235 with the short ones.
- `tests/cases/gen_lab5_liberty_cases.tcl` writes ten bad files, and
  `tests/16_liberty.test` shows each refused by the check named beside it.
  The faults are:
  - a pin missing or renamed (pins);
  - the precharge arc of SN0 missing (arcs);
  - a table row one value short (OpenSTA);
  - the closing brace gone (both readers);
  - the access tables doubled, or `time_unit` 1ps (access_vs_grade);
  - the sleep leakage doubled (leakage_vs_grade);
  - D's setup or A0's capacitances doubled (figures).

**What is not exact.**

- At ff 85 °C the two words read differ by about 20 ps: reading select 0 is
  slower than select 3.  Each column's 15 unselected cells leak onto its
  bitlines, and the two columns hold different wake-up data.  Because the
  load axis takes its four points from the four groups, which read one word
  or the other per polarity, the ff tables are not monotonic in load by up
  to 20 ps.  A worst-case background (every other cell of the column
  holding the opposite value) would need 15 more writes per column, and is
  not measured.
- `fall_transition` and the precharge arc are load-only tables, taken at
  the first slew.
- The write constraints are scalars.  They are measured with D, WE and the
  rails all switching with 30 ps transitions (50 ps ramps).  A table over
  the related and constrained pins' transitions would need a sweep per pair
  of transitions; none is measured, and none is written.

**Cost.**

- The short plan (the grade's) simulates 443 ns of the slice per run of
  three points: per point a 28 ns read deck and three stages of two 20 ns
  write decks, plus a probe of a few transistors.  That is 4.3 times the
  short grade's 104 ns.
  - Measured user time is about 2.1 s of ngspice per simulated ns (a 33 ns
    read deck 61 s, a 26 ns write deck 59 s), so about 15 CPU-minutes.
  - With 8 cores free this would be three batches of 45–60 s decks, about 3
    minutes of wall time (estimated from the user times; not measured on an
    idle machine).
- In `make test`, the files that build the lab 5 reference's hand-over
  (12_lab5, 16_liberty, 55_independent_lab5) share one characterisation.
  The first takes a lock in the suite's cache and the others wait for its
  result, so CI pays for it once, and at tt 27 °C only
  (`mice::liberty::grade_points`, set by `tests/common.tcl`): the committed
  files (the full plan) stand for ss 85 °C and ff 85 °C in the checks, a
  third of the cost (measured 2026-12-17: 8 decks of 30–47 CPU-s a point).
- `16_liberty.test` adds 14 file checks (the file written at tt 27 °C, the
  three committed ones, the ten bad ones), each an OpenSTA and a Yosys run
  of a second or two.
- Measured on this shared machine (load 20–40 from other work), with
  `tests/run.tcl 01_library 12_lab5 16_liberty 30_verilog` three at a time:
  16_liberty took 935 s and 12_lab5 1094 s.  These are wall times under that
  load, not the idle machine's.
- The full plan (`make liberty`: 3 slews, four rounds × three stages) is
  561 ns, about 20 CPU-minutes.  It took 19 minutes of wall time with
  `--jobs 4` on the shared machine (load 30), grade included.

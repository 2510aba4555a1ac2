# Lab 6 hand analysis: latch-type sense amplifier

Reference cell `sense_amp` (ports `SN SNB SAE DOUT DOUTB VDD VSS`), drawn
by `reference/draw.tcl`: a clocked latch-type (StrongARM) voltage sense
amplifier on lab 4's sense nodes, all lvt, 1.2 V.  Its input pair takes the
data lines at the gates: it loads them with gate capacitance only and never
writes back onto the bitlines, so the mux (lab 4) needs no isolation.

| device | type | W/L (µm), nf | drain, gate, source |
|---|---|---|---|
| MN_TAIL | nfet_01v8_lvt | 6.0 / 0.15, 4 | tail, SAE, VSS |
| MN_INA / MN_INB | nfet_01v8_lvt | 6.0 / 0.35, 4 | xa / xb, SN / SNB, tail |
| MN_LA / MN_LB | nfet_01v8_lvt | 3.0 / 0.15, 2 | la / lb, lb / la, xa / xb |
| MP_LA / MP_LB | pfet_01v8_lvt | 1.0 / 0.35 | la / lb, lb / la, VDD |
| MP_RA / MP_RB | pfet_01v8_lvt | 2.0 / 0.35 | la / lb, SAE, VDD |
| MP_RXA / MP_RXB | pfet_01v8_lvt | 1.0 / 0.35 | xa / xb, SAE, VDD |
| MP_EQ | pfet_01v8_lvt | 2.0 / 0.35 | la, SAE, lb |
| MP_OA / MN_OA | pfet / nfet lvt | 4.0 / 0.35, 2 / 0.5 / 0.15 | DOUT, la |
| MP_OB / MN_OB | pfet / nfet lvt | 4.0 / 0.35, 2 / 0.5 / 0.15 | DOUTB, lb |

SAE low: the resets hold la, lb, xa, xb at VDD, MP_EQ shorts la to lb, the
tail is off and both outputs are low.  SAE high: the tail pulls the input
pair's common source down; the side whose gate is higher (SN > SNB: side a)
discharges xa, then la, faster; once la and lb have fallen by a threshold
the cross-coupled pairs regenerate them to full levels and DOUT = not la
rises.  The brief gives this lab no figure of its own ("next term adds
sense-amplifier ... labs with bitline swing against sense offset"); the
figure it works against is lab 4's: **100 mV at the sense nodes within 1 ns
of the wordline** (the brief's lab 4 row), the swing the array delivers.

## 1. The bench (bias.spice, stimuli.tcl)

- **The data lines.**  Each line is what the amplifier sees in the array:
  the bitline's capacitance, 11.2 fF (lab 4's measurement of lab 2's
  16-row column), behind lab 4's mux path (its reference pass pfet W=5
  L=0.35 in two fingers, gate on, and the nfet W=0.42, gate at VDD), and
  on the sense node the data line across four columns (3.2 fF) and a write
  path's drains (nfet W=2), as lab 4's bench.  An ideal source sets the
  bitline to this cycle's level through an ideal switch while SAE is low;
  **the switch opens 200 ps before SAE rises**, and the line then floats.
- **Why not an ideal source on the line** (the first draft had one, behind
  2 kΩ): a source restores the line through the amplifier's decision, so
  kickback (the input pair's drains fall 1.2 V under its gates) and the
  input's own current are taken from a supply, not from the line's charge.
  A real bitline at sense time is a charged capacitance; the read current
  that is still flowing only widens the swing, so leaving it out (the line
  is held, not discharged, during the decision) is the harder case.  The
  switch is a bench element, ideal so that the differential it leaves is
  exactly the stimulus's (a transistor switch would inject its own charge
  and make the set differential depend on the corner).
- The lines are precharged to VDD and a read lowers one, as the array does:
  D = SN − SNB > 0 is SN = VDD, SNB = VDD − D.
- **SAE** comes through lab 1's register stage (bench_drv), as every lab's
  enable does.  The outputs drive a data latch's input (nfet 1/0.15, pfet
  2/0.35) and 5 fF of wire each.
- **The cycle is lab 5's**: 2 ns, SAE low for one 1 ns step (reset, lines
  set) and high for the next (sense); outputs sampled at 0.9 of the sense
  step.
- **Cycles** (one transient): reads at +100, −100 mV (the array's swing:
  t_resolve and v_read), +50, −50 mV (the amplifier's share of it, section
  5; each read follows a decision of the other sign); 8 cycles of offset
  search (section 6); the memory check (section 8): a full-swing decision
  100 mV below the flip point found, a read 4 mV above it, then the same
  mirrored.
- **The offset search** is a successive approximation run by the bench
  inside the transient: an integrator (bench_d, 1 pF) holds D; after each
  search cycle a bench current moves it by ±32, 16, ... 0.25 mV against the
  decision (DOUT high: down).  D ends within 0.25 mV of the flip point
  that the bench's own decisions define; at the lab's 20 ps time step
  those decisions are good to about 1 mV, not 0.25 mV (a near-threshold
  mid-search cycle, half decided at its sample, moves D by a step-dependent
  fraction): at 1-2 ps, converged, schematic seeds 10 and 14 end at 9.03
  and -5.43 mV where the 20 ps grade reports 10.18 and -5.16 mV
  (`tests/56_independent_lab6.test`).  A
  staircase would need one cycle per step (29 for ±58 mV at 4 mV, the first
  draft's), and its answer is only as good as its step; the search is 8
  cycles at 0.25 mV.  Its one weakness, shared with any staircase, is
  memory: a decision biased by the one before moves the flip point (section
  8), hence the memory check and the offset procedure's consistency check
  (every cycle more than 4 mV from the flip point must have decided, on the
  right side of it).  A sample or corner that fails either has no offset.

## 2. Device numbers used

Measured with the kit's models (ngspice, W = 1 µm):

| quantity | tt 27 | ss 85 | ff −40 |
|---|---|---|---|
| nfet lvt L=0.15, Id at Vgs = Vds = 1.2 V (µA) | 219 | 166 | 294 |
| nfet lvt L=0.35, Id at Vgs = Vds = 1.2 V (µA) | 126 | 98 | 167 |
| pfet lvt L=0.35, Id at \|Vgs\| = \|Vds\| = 1.2 V (µA) | 62 | 50 | 77 |
| pfet lvt L=0.35, conductance at \|Vds\| = 50 mV (µS) | 129 | 105 | 163 |
| nfet lvt L=0.35 at Vgs 0.9, Vds 0.6: gm/Id (1/V) | 5.0 | 4.9 | 5.3 |

Gate oxide 4.15 nm: C_ox = 8.3 fF/µm².  Mismatch (kit, models_global.spice,
`sw_mm_vth0_*`, a threshold shift of σ = A/√(W·L) per device): **A_VT =
5.46 mV·µm** (nfet lvt), **10.9 mV·µm** (pfet lvt); only the threshold
varies in the kit's mismatch model.

## 3. Sizing

**Input pair.**  Its threshold mismatch reaches the input one for one:
σ(ΔVt) = √2 · 5.46 mV·µm / √(W·L).  The offset budget (section 7) leaves
σ ≤ 10 mV for the whole amplifier; giving the pair about half of the
variance, σ_pair ≤ 7 mV needs W·L ≥ 1.2 µm².  W = 6, L = 0.35 (2.1 µm²)
gives **5.3 mV**.  L = 0.35 rather than 0.15 keeps gm/Id up (5/V, table
above) for the gain below; the gate, 17 fF in strong inversion, sits near
threshold while the lines are read (source at ≈ 0.65 V, gate at 1.1-1.2 V)
and loads the sense node with about a third of that, ≈ 6 fF beside lab 4's
7.1 fF: lab 4's slowest extracted read (504 mV at 1 ns, ss 85 °C) has room
for it.

**Latch nfets.**  Their mismatch reaches the input divided by the gain of
the first phase, G: the drains fall by about a threshold (V_x ≈ 0.6 V)
before the latch nfets conduct, and in that time the input pair turns a
ΔV_in into ΔV_x = (gm/Id)·V_x·ΔV_in, so G ≈ 5 × 0.6 = 3 (less at the start,
while the tail is still high: ≈ 2.5).  W = 3, L = 0.15 (0.45 µm²): σ =
11.5 mV, **≈ 4.3 mV** at the input.  The latch pfets turn on only after la
and lb have moved by a threshold more, behind a second gain: negligible
(in the first sizing a 10 mV shift of MP_LA's threshold moved the
simulated offset by 0.08 mV).

Hand estimate of σ: √(5.3² + 4.3²) = **6.8 mV**.

**Tail.**  W = 6 (four fingers of 1.5 µm): it sets the current the input
pair integrates with.  A wider tail lowers G (more overdrive) and raises
the speed; 3 µm gave t_resolve 238 ps and σ 5.2 mV (schematic, tt, the
30 seeds), 6 µm gives 210 ps and 5.5 mV.

**Resets and equaliser.**  A reset must bring la, lb, xa, xb back to VDD
within the 1 ns SAE is low, and leave no difference between the sides
(section 8).  Charge per side: la ≈ 25 fF and xa ≈ 15 fF with the layout's
wiring, plus the tail (≈ 30 fF) charged through the input pair, from 0 V;
at ss 85 °C the pfets give 50 µA/µm.  With MP_R 2 µm and MP_RX 1 µm per side
(150 µA) the common mode recovers in ≈ 0.4 ns; the difference between the
sides is taken out by MP_EQ (2 µm, 105 µS/µm at ss 85: 4.8 kΩ across the
two latch nodes, τ ≈ 60 ps).

**Output inverters.**  Skewed (pfet 4 µm, nfet 0.5 µm): DOUT starts to rise
as soon as la has fallen a little, and the pfet drives the next stage's
≈ 12 fF in ≈ 40 ps.

## 4. Row t_resolve: SAE (50 %) to the deciding output (50 %) at ±100 mV

**Requirement.**  Lab 5's cycle is 2 ns with SAE high for 1 ns.  Within
that pulse the amplifier must decide and its outputs reach full levels
(v_read samples at 0.9 of it) before the data latch takes them; the course
gives the decision the first half of the pulse: **≤ 500 ps, at every corner**
(the pulse is the cycle's, the same length at every corner, so the limit is
one figure).

**Estimate** (tt 27 °C, the time origin at SAE's 50 %): the tail falls from
its reset level (≈ 0.65 V, 30 fF, 1.3 mA) in ≈ 15 ps once SAE is up; the
drains fall by V_x (5 fF, ≈ 600 µA per side) in ≈ 5 ps, after the reset
pfets' feed-through has lifted them ≈ 0.2 V above VDD (≈ 20 ps); la falls
by a pfet threshold (≈ 17 fF, 600 µA) in ≈ 11 ps; regeneration with τ =
C_l / (gm_n + gm_p) ≈ 17 fF / 1.4 mS = 12 ps takes one or two τ at 100 mV;
the output inverter, ≈ 15 fF at 250 µA, ≈ 40 ps, doubled because la's last
half volt is slow: ≈ 80 ps.  Sum ≈ **150 ps at tt**, ≈ 200 ps at ss 85 °C
(nfet current × 0.76, the devices' ratio).  A first-order count: currents
are taken at full gate drive, which they reach only as SAE completes its
edge.

Measured (nine points, `bin/mice grade 6 labs/lab6_sense_amp/reference
--corners full`):

| t_resolve (ps) | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| schematic | 189 | 210 | 226 | 229 | 252 | **268** | 157 | 177 | 191 |
| extracted (R+C) | 295 | 319 | 337 | 361 | 386 | **405** | 247 | 267 | 283 |

The schematic is 1.4× the estimate; the extracted layout adds another 50 %
(section 9).  **Limit 500 ps confirmed** at every point: 19 % margin at the
worst (ss 85 °C, extracted).  The worse of the two reads is always the first
(+100 mV), the first decision after the long reset from t = 0: the tail has
charged to its DC level (≈ 1.0 V against ≈ 0.65 V between back-to-back
reads, measured on the first sizing), so the first read after an idle
spell is the slowest, as in the array.

## 5. Row v_read: a full-swing read at ±100 mV and at ±50 mV

**The amplifier's share of the swing.**  The array's 100 mV is lab 4's
nominal cell at 1 ns.  Of it, the sense amplifier may count on half:
- a weak cell: the bench cell's read current is set by PG (0.42/0.15,
  σ(Vt) = 21.7 mV) in series with PD (0.64/0.15, 17.6 mV); with
  ΔI/I ≈ 1.2 ΔVt / V_ov for PG (V_ov ≈ 0.5 V) and PD's smaller share,
  σ(I)/I ≈ 5.3 %, so a cell 4σ weak delivers 79 mV, −21 mV;
- SAE's timing: the replica path (lab 7) tracks the cell to ≈ ±15 %,
  −15 mV;
- the remaining ≈ 14 mV for bitline leakage through the 15 unselected
  cells at ff 85 °C and coupling.
So **50 mV is the amplifier's share** (vmin, stimuli.tcl): it must read
±50 mV correctly at every corner, and its offset distribution must fit in
it (section 7).

**Limit: at least 90 % of VDD between the outputs, with the right sign,**
just before SAE falls, at ±100 and ±50 mV: static CMOS levels, a decision
the data latch takes without doubt.  Each 50 mV read follows a full-swing
decision of the other sign, so a reset that leaves the last decision
behind loses it.

| v_read (%) | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| schematic | 100.0 | 99.99 | 99.92 | 99.99 | 99.98 | 99.94 | 100.0 | 99.97 | 99.76 |
| extracted | 99.98 | 99.93 | 99.68 | 99.87 | 99.62 | **99.12** | 99.99 | 99.92 | 99.46 |

**Limit confirmed.**  The row cannot tell a good amplifier from a slow one
(the window is long); t_resolve does that.  It catches an amplifier that
decides the wrong way, not at all, or not to full levels.

## 6. Row offset: the systematic input-referred offset, |Vos| ≤ 10 mV

With nominal devices (no mismatch) a symmetric amplifier has no offset; what
it has comes from asymmetry in the design or the layout (an unbalanced
pair, one latch node loaded more than the other).  The budget (section 7):
|mean| + 4σ ≤ 50 mV; with the random part's allowance 4 × 10 mV, **the
systematic part may take 10 mV** at any corner.

| offset (mV) | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| schematic | 0.005 | 0.008 | 0.04 | 0.03 | 0.02 | 0.0003 | 0.11 | 0.06 | 0.02 |
| extracted | 0.24 | 0.29 | 0.38 | 0.10 | 0.44 | **0.48** | 0.24 | 0.25 | 0.18 |

The schematic's figures are the search's resolution (0.25 mV) and below;
the layout's crossings of the cross-coupling (section 9) leave ≈ 0.3 mV.
**Limit confirmed**, at 95 % margin: the row is there for a design or a
layout that is not symmetric (bad case `unbalanced_pair`).

## 7. Monte Carlo: the offset distribution against the swing

`def mc` in constraints.tcl: tt_mm, 27 °C, 1.2 V, seeds 1..30 (`setseed K;
mc_source`), in processes of 5 samples spread over the grade's jobs (chunk
5).  Every lvt device of the deck varies: the amplifier, and the bench's
mux and driver devices (which carry no DC current when the line is held,
so add nothing to the offset).  Graded on both views:

- **rows t_resolve, v_read, memory: 30 of 30 samples within the limits**;
- **figure vos_sigma: σ of the offset ≤ 10 mV** (the random part's
  allowance, section 6);
- **figure vos_4sigma: |mean| + 4σ ≤ 50 mV**: the swing a read needs at
  SAE against the amplifier's 50 mV share of the array's 100 mV.  4σ is a
  read failure probability of 2·Q(4) = 6·10⁻⁵ per amplifier: for the lab 5
  slice's four amplifiers 99.97 % of slices read every bit of both
  polarities, for a 256-column macro's 64, 99.6 %; the 3σ figure
  (|mean| + 3σ) is given beside it below.

Hand estimate (section 3): σ = 6.8 mV, |mean| + 4σ = 27 mV.

| view | N | mean (mV) | σ (mV) | \|mean\| + 3σ | \|mean\| + 4σ | t_resolve worst (ps) | yield (3 rows) |
|---|---|---|---|---|---|---|---|
| schematic | 30 | 2.35 | 5.54 | 19.0 | 24.5 | 214 | 30/30 |
| extracted | 30 | −0.94 | 6.62 | 20.8 | 27.4 | 326 | 30/30 |

Both views draw the same 30 mismatch samples (a sample depends on its seed
alone), so their difference is the layout's: on the same draws the
extracted σ is 20 % above the schematic's, the layout's capacitance on
la/lb and xa/xb slowing the latch more than the first phase and giving the
latch devices a larger share.  A 30-sample σ is itself known to ±13 %
(one standard error); `make mc LAB=6 N=...` runs more (section 7b).

**Limits confirmed**: σ 34 % inside its limit (extracted), the 4σ swing
45 %.  The read at the array's 100 mV has 100 − 27 = 73 mV of margin at 4σ.

### 7b. More samples (`make mc LAB=6 N=200`, schematic view)

`tclsh lib/mice/mc.tcl 6 labs/lab6_sense_amp/reference --n 200 --jobs 8`
(seeds 1..200, 40 processes of 5): **σ = 6.79 mV, mean 0.73 mV, |mean| +
4σ = 27.9 mV**, |mean| + 3σ = 21.1 mV; t_resolve, v_read and memory 200 of
200.  The 30 fixed seeds of the grade drew a σ 18 % below this (5.54 mV),
1.4 standard errors of a 30-sample σ; Pelgrom's estimate of section 3,
6.8 mV, agrees with the 200 samples.  The limits hold with the larger
sample: σ 32 % inside 10 mV, the swing 44 % inside 50 mV.

## 8. Row memory: a decision must not depend on the one before

A latch-type amplifier decides from its state at SAE's rise; if the reset
has not taken the last decision's difference off la/lb and xa/xb, the next
decision leans towards the last, and the flip point moves with the
history.  The offset search (section 1) would then report a flip point that
depends on its own path, so the bench checks it after the search: a
full-swing decision 100 mV on one side of the flip point found, then a read
**4 mV** on the other side (the search's tolerance), and the same mirrored.
**Limit: the outputs at least half VDD apart with the right sign** (a
decision: the data latch takes it; the full swing is v_read's business).
The offset procedure refuses an offset when this check fails.

How the reference got its equaliser.  The first sizing (MP_R 1 µm, MP_RX
0.5 µm, no MP_EQ) reset in time but not symmetrically: at SAE's rise after
a decision of the other sign, la − lb was still ≈ 10 mV and xa − xb up to
43 mV (schematic, tt 27), and the flip point moved with the last decision (the check's first form,
a read 2 mV from the flip point, decided wrong: −37 %).  Its first layout made
it worse: the search reported a 32 mV offset at tt and 64 mV at ss 85 °C
on the extracted view, which was the memory, not mismatch (the devices-only
netlist of the same layout gave 0.09 mV; removing any one group of its
parasitic capacitances brought it back to 0.1 mV).  MP_EQ (1 µm) fixed the
schematic; at ss 85 °C extracted the reset was still incomplete when SAE
rose (la and lb at 1.05-1.15 V, xa at 0.42-0.66 V after 700 ps), so the
resets were doubled (MP_R 2 µm, MP_RX 1 µm) and MP_EQ made 2 µm.

| memory (%) | tt −40 | tt 27 | tt 85 | ss −40 | ss 27 | ss 85 | ff −40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| schematic | 99.98 | 99.92 | 99.29 | 99.93 | 99.69 | 98.03 | 99.99 | 99.94 | 99.45 |
| extracted | 99.68 | 98.16 | 90.12 | 92.68 | 86.83 | **74.92** | 99.92 | 99.00 | 92.60 |

Below 100 % the outputs are still moving at the sample (4 mV is a slow
decision at ss 85 °C), not deciding wrong.  **Limit confirmed** (50 %).

## 9. Layout

Source: `reference/layout/gen_layout.tcl` (Magic Tcl, `tools/magic/mdraw.tcl`
and `mcol.tcl`; sizes read from `reference/draw.tcl`), output
`reference/layout/sense_amp.mag`, **15.92 × 22.26 µm**: four bitcell
columns wide (labs/lab5_slice/reference/PITCH.md), one amplifier under
each 4:1 mux.

**Floorplan.**  Mirror symmetric about the centre line (side a, SN's, on the
left): both halves of the latch see the same wiring, so the extracted view
keeps the schematic's zero systematic offset.  All gates vertical (W along
y), in rows with a routing channel between each pair; bottom to top: in an
n+ ring (VDD) the output pfets [DOUT | la | VDD | la | DOUT], then one pfet
diffusion through the centre: MP_RA, MP_LA, **MP_EQ on the centre line**,
MP_LB, MP_RB, with MP_RXA/MP_RXB beside it; in a p+ ring (VSS) the latch
nfets [xa | lb | la | lb | xa] and output nfets, then the input pair as one
diffusion across the centre sharing its middle tail column, then MN_TAIL
with VSS on the centre line.  Every contact column has a metal1 strap
reaching into the channel where its net's metal2 track runs; gates are
joined by a poly bar beside their diffusion and contacted in the channel on
the other side, so straps and gate contacts never compete for a channel
position.  Nets that pass between channels use metal3 risers (la/lb,
xa/xb, DOUT/DOUTB, SN/SNB at fixed distances from the centre line; SAE on
it).  Pins: SN, SNB (metal3) at the top edge, above the input pair, where
the mux's sense nodes come from; SAE, DOUT, DOUTB (metal3) at the bottom
edge; VDD and VSS the metal1 rails over the rings.

**The crossings.**  The cross-coupling must cross the centre line twice
(la to side b's gates, lb to side a's).  In the first layout the two
crossings ran at different heights with the SAE track beside one of them:
SAE coupled 1.01 fF to la and 0.68 fF to lb.  SAE swings by VDD as the latch
decides, and 0.33 fF of imbalance between la and lb to SAE alone is **16 mV
of offset** (measured: the same capacitor added to the schematic).  The
crossings between the pfet rows are now point symmetric about the SAE
track: lb's below it, la's above it, so each latch node has the same length
beside SAE (1.07 against 1.02 fF in the extraction; ≈ 3 mV by the same
measure, 0.3-0.5 mV measured on the extracted view, section 6).  Metal2
tracks are 0.2 µm wide, and the supply rails are tied to the rings every
1.8 µm: each tie is a node of the R+C extraction (on an earlier state of this
layout, ties every 0.36 µm gave 444 resistors and ties along the rings'
sides too 994, against 255 with the sparse ties; the final layout's R+C
netlist has 281, 150 of them in VDD and VSS).

**Checks** (the grader's flow): Magic drc(full) 0 errors, KLayout
sky130A_mr.drc 0; netgen: unique match, 0 property errors, 7 pins equal by
name; rule script: 29 devices (17 schematic devices, the fingers apart), all
in their rings, lvt only, pfet L = 0.35.

**Schematic against extracted.**  The extraction (C-only netlist) adds
7.7 / 7.5 fF to la / lb (of it 1.8 fF to the drain node beside it: MN_L's
drain strap between its source straps; 2.0 fF to VDD; 1.1 fF to SAE;
0.8 fF between la and lb), 5.2 fF to each drain node xa / xb, 4.3 fF to
the tail and 4.5 fF to each output; the R+C view adds the metal's
resistance.  t_resolve grows by 50 % at every corner; on an earlier state
of this layout, removing each group of capacitances in turn showed it
spread over all of them (outputs 32 ps, supplies 37 ps, between internal
nodes 19 ps, SAE 15 ps, of 95 ps).  The memory margin at ss 85 °C falls
from 98 % to 75 %, σ of the offset rises from 5.5 to 6.6 mV.  Every row
passes on both views.

## 10. Bad cases (tests/cases/gen_lab6_cases.tcl)

Graded as a class at the short corner set with the Monte Carlo
(`bin/mice grade-all 6 ... --corners short`), 42 marks each; every case
loses exactly what its EXPECT file names (tests/40_proof.test holds them
to it).  The schematic faults leave the reference layout in the folder, so
each also fails LVS and loses the extracted view, the model rows and the
extracted Monte Carlo, as in labs 2-4.

| case | change | what fails (schematic view) | marks |
|---|---|---|---|
| `small_input_pair` | MN_INA/B W 6 L 0.35 (2.1 µm²) → W 2 L 0.15 (0.3 µm²) | no PVT row (nominal devices have no offset; t_resolve 194/248/145 ps); Monte Carlo σ **12.1 mV** (> 10), \|mean\| + 4σ **53.7 mV** (> 50) | 18/42 |
| `unbalanced_pair` | MN_INA W 6 → 4 | offset **31.8 / 40.5 / 23.3 mV** (tt 27 / ss 85 / ff −40); Monte Carlo mean 34.3 mV, σ 5.9 (passes), \|mean\| + 4σ **57.9 mV** | 16/42 |
| `weak_tail` | MN_TAIL W 6 → 0.8 | t_resolve **558 ps** at ss 85 °C (411 at tt 27, 296 at ff −40: within 500) | 19/42 |
| `weak_reset` | MP_EQ removed, MP_R 2 → 1, MP_RX 1 → 0.5 µm (the first sizing) | memory **−99.9 %** at ss 85 °C (the 4 mV read decides the way of the last decision), so the offset there is refused; Monte Carlo at tt: memory 10/30, offset figures not formed | 15/42 |

The Pelgrom estimate for `small_input_pair`: σ(pair) = 7.72/√0.3 =
14.1 mV, with the latch's ≈ 4 mV: ≈ 14.7 mV; measured 12.1 mV (N = 30).
`weak_tail` is the row's proof: a slow amplifier fails where the limit
bites, at the slow corner, before its outputs lose their full swing (v_read
95 %, memory 69 % there: both still pass).

Layout faults (the planter's set, `layout_faults.tcl`), each on the
committed layout and DRC-clean but the last:

| case | change | verdict | marks |
|---|---|---|---|
| `lvs_resized_layout` | MN_LA's diffusion cut by 0.3 µm at its top (W 3 → 2.4), layout only | LVS: unique match, 1 property error | 20/42 |
| `lvs_device_open` | MN_LA's drain (la) contact removed | LVS: no match | 20/42 |
| `lvs_net_short` | metal2 bridge between the xa and xb tracks across the centre | LVS: no match | 20/42 |
| `drc_spacing_cut` | xa track widened 0.25 µm towards the DOUT track: 0.10 µm apart | DRC: Magic 4 errors, KLayout 1 (met2.2); LVS, rules and both views pass | 40/42 |

Bad behavioural models (tests/cases/gen_verilog_cases.tcl, lab 6; held to
their EXPECT in 30_verilog and 40_proof):
`model_swapped_outputs` (the decision routed to the other output: the
wrong output rises at all 13 samples' points, model_function fails, and
t_resolve's events fall in the wrong step, +626 %); `model_slow_2x`
(T_RES doubled: model_t_resolve +100 %; the output still rises within its
sense step, so model_function passes).

## 11. Short corner set

From the nine-point grade (sections 4-8): t_resolve, v_read and memory are
worst at ss 85 °C on both views; the offset at ss 85 °C (extracted) and
ff −40 °C (schematic, 0.11 mV, the search's resolution).  `short` =
{tt 27, ss 85, ff −40}: ff −40 °C is the fast extreme (the shortest
resolve, the largest kickback per unit time).

## Behavioural model and its tolerance

`reference/sense_amp.v` decides on SAE's rise from the lines' logic levels
and raises DOUT (SN = 1, SNB = 0) or DOUTB T_RES later; SAE's fall clears
both; lines that do not differ give unknown outputs (the circuit then
decides by its offset, which a logic model has not).  `T_RES` is written in
by back-annotation from the extracted view (`bin/mice annotate 6
labs/lab6_sense_amp/reference --write`), never typed in.  The grader drives
it in Icarus with this lab's stimulus and the digital rendering of the
lines (constraints.tcl, model section), reads `extract.meas` over its
events and compares, at tt 27 °C with the extracted layout: every sampled
output level and event window of the reads (`model_function`, 13 samples),
and t_resolve within ±15 % (`model_t_resolve`).  The search and the memory
check read bench nets the model's bench does not have (bench_d,
bench_dd): they are listed as not modelled.

Measured for the annotation (`bin/mice annotate 6
labs/lab6_sense_amp/reference --write`, 2026-12-16, extracted view, R+C,
short corners): t_resolve 319.4 ps at tt 27 °C, 405.3 ps at ss 85 °C,
246.6 ps at ff −40 °C: `T_RES = (246.6:319.4:405.3)`.

Why ±15 %: as labs 2-4: a re-run gives the same figure, and a model
annotated from the schematic (−34 %) or at another corner (ss 85 °C +27 %,
ff −40 °C −23 %) fails; so do the bad models (`model_slow_2x`: +100 %;
`model_swapped_outputs`: the wrong output rises).

# Lab 1 reference layout: design diary

The layout source is `reference/layout/gen_layout.tcl`, a Magic Tcl generator
that uses the drawing helpers in `tools/magic/mdraw.tcl`. The committed `.mag`
files (`decoder4to16`, `predec2to4`, `row_driver`) are its output. To
regenerate them:

    cd labs/lab1_decoder/reference/layout
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gen_layout.tcl

The row pitch comes from `MICE_ROW_PITCH`. If that is not set, the generator
reads the "row pitch" entry in `labs/lab5_slice/reference/PITCH.md` (currently
**1.32 µm**, still marked provisional). If neither gives a value, it uses
1.32 µm. If the bitcell pitch changes, rerun the generator and commit the new
`.mag` files.

## Devices and style

* The generator draws every device itself: diffusion, `nmoslvt`/`pmoslvt` gate,
  poly, contacts, li, metal. It uses no gencell, no kit cell and no standard
  cell. The only models are `nfet_01v8_lvt` (L = 0.15) and `pfet_01v8_lvt`
  (L = 0.35). **No device is folded: every device is nf = 1**, exactly as in
  the schematic.
* **Gates run horizontally.** The transistor width runs along x, so one
  NAND2 + inverter stage fits in a fixed height whatever the widths. A stage
  is two diffusion stacks in y:
  * pfet stack: `[VDD] A [sel] B [VDD] I [out]`
  * nfet stack: `[sel] A [n1] B [VSS] I [out]`

  A is the input next to the output in the series stack, matching `MNA` in the
  schematic. The gate pitch is 0.68 µm from A to B and 0.71 µm from B to I. The
  extra 0.03 µm lets the shared source contact between B and I span the
  inverter's full width: without it the wide inverter's outer diffusion had no
  contact, and extraction showed kΩ-range source resistance.
* **Minimum stage height** is 2.61 µm: 0.34 + 0.68 + 0.71 + 0.32 + 2 × 0.145
  for contacts and gates, plus 0.27 µm diffusion spacing.

## Row pitch and floorplan

A 1.32 µm bitcell row is too thin for one stage. The row drivers therefore sit
in **bands of two rows (2P = 2.64 µm)**, with two driver columns sharing each
band:

* **Column A** is mirrored in x and sits far from the array. In band k it
  drives WL(2k).
* **Column B** sits next to the array and drives WL(2k+1).
* The two pfet columns face each other across a middle strip. That strip
  carries Q0..Q3 and the two VDD rails. P0 and P2 run over A's pfets, P1 and
  P3 over B's. A band's two rows share their Q line, since r/4 is the same for
  2k and 2k+1, so one metal1 line joins A's Q gate to B's.
* **WL pins** leave the right edge (the array edge) at x = 17.2..17.9 µm, one
  per row at the row centre: y = 30.52 + (r + 0.5)·1.32 µm in the cell frame.
  * WL(2k+1) comes from B's output strap and jogs down to its row centre.
  * WL(2k) turns down on the far left of column A and crosses both columns in
    metal1 at A's g0 track, which is free of metal1 across the whole band.
    It then jogs up to its row centre.
* **Predecoders** sit below the row block, bottom to top: `xph` (A3A2 → Q),
  then `xpl` (A1A0 → P), each 11.6 × 11.5 µm.
  * Their stage pitch is 2.64 µm; it is not bound to the array.
  * Each predecoder has 12 metal2 tracks over its pfet column: t0..t3 for its
    outputs (via placed by the parent), t4..t7 kept free for the other
    predecoder's lines, and t8..t11 for its inputs `X1 X0 XB0 XB1`.
  * Address pins are metal1 stubs at the left edge.
* **Routing channel.** A routing channel (8 metal1 jogs at 0.45 µm pitch)
  takes P0..3 from xpl's t0..t3 and Q0..3 from xph's t4..t7 (which pass
  through xpl) to the row block's bus. A VDD strap and a VSS strap (metal1)
  join the predecoder rails to the row-block rails.
* **Layer use:**
  * li: device wiring.
  * metal1: horizontal crossings, output and supply straps.
  * metal2: vertical bus, address lines and rails. Rails have an
    mcon + via1 stack at g1 and g2 of every stage.
* **Size:** `decoder4to16` is 17.99 × 52.11 µm. `row_driver` (one band) is
  7.59 × 3.04 µm including the well overhang.

## Guard rings (course rule, as the rule script checks it)

*Every nfet must lie inside a closed loop of p+ tap (`psubdiff` /
`psubdiffcont`). Every pfet must lie inside a closed loop of n+ tap (`nsubdiff`
/ `nsubdiffcont`).* "Inside" means the transistor cannot be reached from
outside the cell's bounding box without crossing that tap. One ring may
enclose a whole device group.

The reference has six rings: around each of the two pfet columns and two nfet
columns of the row block, and in each predecoder one n+ ring around its pfets
and one p+ ring around its nfets. The n+ rings sit inside the n-well; the p+
rings sit inside the drawn p-well. Each ring is strapped to its rail in every
stage.

Every signal that connects a pfet to an nfet crosses the rings in metal1 only.
Poly never crosses a tap, so the rings stay closed.

## How the checks run (lib/mice/physical.tcl)

* **DRC:** Magic `drc(full)` over the cell flattened into `mice_flat`, so
  errors inside sub-cells count. The GDS is written from the hierarchical cell.
* **KLayout DRC** (second opinion): `sky130A_mr.drc` with `feol=1 beol=1
  offgrid=1`, run on that GDS. The deck has no density rules.
* **Extraction:** flattened. It writes:
  * `CELL.lvs.spice` (devices);
  * `CELL.pex_c.spice` (`cthresh 0`: all C, coupling included);
  * `CELL.pex_rc.spice` (`extresist`, R + C).

  All three are `.subckt decoder4to16` with the ports in contract order.
* **LVS:** netgen with `sky130A_setup.tcl`, run twice.
  * **Run 1** uses the kit setup and gives the property errors.
  * **Run 2** uses the same setup with W and L deleted, and gives the topology
    and the pin pairs.

  Run 2 exists because the decoder has many symmetries. With a device resized,
  run 1 broke a symmetry by property value. It matched layout row 5 to
  schematic row 15 and reported a pin permutation of all 16 wordlines. Run 2
  can only break symmetries by pin name, so its pin table is right.
* **Pin check:** the layout's port names must equal the contract, and every
  matched pin pair must carry the same name. This is how a label swap is
  caught.
* **Black boxes:** netgen's black-box messages (kit primitives excepted), plus
  any instance whose model is neither a kit device nor defined in its netlist.

## Measured (this machine, reference at row pitch 1.32 µm)

| check | result | wall time |
|---|---|---|
| Magic drc(full), flattened | **0 errors** | 1.6 s |
| KLayout sky130A_mr.drc feol+beol+offgrid | **0 errors** | 5.1 s |
| extraction (LVS + C + R+C) | 144 devices; 764 C in the C netlist, 1290 R in the R+C netlist | 0.9 s |
| netgen LVS (two runs) | **Circuits match uniquely**, 0 property errors, 26 pins equal by name, no black box | 0.09 s |
| rule script | 144 devices, all inside their rings, lvt only, pfet L = 0.35 | 1.2 s |

The schematic netlist was made with xschem from `reference/*.sch`, as the
grader does it. Its hierarchy (predec2to4, pd_nand2, pd_inv, row_driver) is
flattened by netgen against the flat layout netlist.

### Delay after extraction: the limit is not met yet

This is my own bench, not the lead's. It uses the lead's load: 16 ×
`bench_col` on every wordline, and `bench_drv` buffers on all eight address
pins. A0 falls 1 → 0 with the other address bits held low, so WL0 rises and
WL1 falls. Conditions: tt, 27 °C, 1.2 V. Delays are 50 % to 50 %.

| netlist | WL0 rise | WL1 fall |
|---|---|---|
| xschem schematic (no junction or wire C) | 366 ps | 385 ps |
| extracted devices only (with AD/AS/PD/PS) | 401 ps | 415 ps |
| extracted, all C | 554 ps | 522 ps |
| extracted, R + C | **655 ps** | 589 ps |

**With R + C the rising wordline misses the 600 ps tt limit by 55 ps on this
one transition.** I have not run the other transitions or corners.

Breakdown from removing parasitics in the C-only netlist, one net class at a
time:

* the P/Q predecoded lines: 95 ps. They carry about 17.6 fF of wire each,
  about as much as their gate load. About 5 fF of that is to VDD and 2.7 fF to
  the neighbouring line.
* internal nodes (predecoder NAND outputs, row `sel`): 62 ps.
* WL wires: 33 ps.
* address inputs: 24 ps.

In the R + C netlist, the supply resistance cost 66 ps before I added the
metal1 source straps. The R + C figure went from 690 ps to 655 ps with those
straps and the full-width source contacts.

Ways to meet the limit, each a what-if on the R + C netlist with W edited in
place:

* pd_inv at 1.5× (W 7.5/3.75): 624 ps.
* MP_WL at 3.5 µm: 634 ps.
* pd_nand2 at 4/2 µm: 642 ps.

A layout option is to move the predecoders beside the row block instead of
below it. That would roughly halve the metal2 bus length, saving about 40 ps by
estimate; not yet measured. The lead owns the sizes and the table, so I have
not changed the schematic.

## Generated layout faults (tests/cases/gen_layout_faults.tcl)

Run `tclsh tests/cases/gen_layout_faults.tcl ?OUTDIR?` to write the cases to
`OUTDIR/lab1_layout/<case>` (OUTDIR defaults to `tests/cases/generated`). Each
case has a one-line `EXPECT` dict: `lab 1 verdict graded check C field F`.

The generator copies the full reference folder for each case and mutates the
layout with a Magic script. To hit one row only, it gives that row its own
copy of `row_driver` (`row_driver_f`).

| case | mutation | fails (measured) | other checks |
|---|---|---|---|
| drc_m1_spacing | channel jog widened to 0.10 µm from its neighbour | Magic met1.2 (8 errors), KLayout m1.2 (2) | LVS, rules pass |
| lvs_device_open | row 5 MP_WL drain contact removed (li kept) | LVS: netlists do not match | DRC, rules pass |
| lvs_net_short | metal1 bridge between two channel jogs | LVS: netlists do not match | DRC, rules pass |
| lvs_resized_only | row 5 MP_WL 2.5 → 2.0 µm in the layout | LVS: 1 property error (layout device on WL5, w=2 vs 2.5) | DRC pass, topology matches, no pin error |
| lvs_pin_swap | labels A0 and A1 swapped | LVS pin errors: "layout pin A1 sits where the schematic has A0", and the reverse | DRC pass, topology matches, 0 property errors |
| rules_ring_removed | column B's p+ ring erased | rules: guard_ring for xrowB0..7 | DRC (LU.2) and LVS fail too |
| rules_ring_open | top side of that ring erased | rules: guard_ring, 8 violations naming xrowB0..7 | DRC, LVS pass |
| rules_pfet_short | row 5 MP_WL gate L 0.35 → 0.15 | rules: pfet_lvt_length | Magic DRC poly.1b, LVS property |
| rules_device_type | row 5 MN_WL as standard-Vt nfet | rules: device_type (nfet_01v8) | LVS fails |
| rules_kit_cell | `sky130_fd_sc_hd__inv_1` placed in the top | rules: forbidden_cell and kit_cell | DRC and LVS fail |

`tests/physical.test` (tcltest) checks the reference, every case against its
EXPECT, the sharpness columns above, bad inputs (missing folder, hostile cell
name, garbage `.mag`, missing netlist or GDS: each returns a verdict and never
throws), the ring flood fill, and that the reference folder is never written.

Result: 31 of 31 pass, 14–60 s wall time depending on machine load. It runs 11 `check_all` jobs in
parallel, and KLayout is the slowest step.

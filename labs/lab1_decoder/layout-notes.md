# Lab 1 reference layout: design diary

The layout source is `reference/layout/gen_layout.tcl`, a Magic Tcl generator
that uses the drawing helpers in `tools/magic/mdraw.tcl`. The committed `.mag`
files (`decoder4to16`, `pd_gate`, `row_driver`) are its output. Device sizes
come from `reference/sizes.tcl`, which `draw.tcl` reads for the schematics
too. To regenerate:

    cd labs/lab1_decoder/reference/layout
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gen_layout.tcl

The row pitch comes from `MICE_ROW_PITCH`. If that is not set, the generator
reads the "row pitch" entry in `labs/lab5_slice/reference/PITCH.md`
(**1.32 µm**). If neither gives a value, it uses 1.32 µm. If the bitcell
pitch changes, rerun the generator and commit the new `.mag` files.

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
in **bands of two rows (2P = 2.64 µm)**, eight bands, left to right:

* **Predecoder column**: one `pd_gate` per band (NAND2 + inverter, the
  schematic's `pd_nand2` + `pd_inv`, drawn as one stack like a row). Band 2h
  holds Q[h], beside the four rows it serves; band 2h+1 holds P[h]. The eight
  address lines are metal2 tracks left of the column's n-ring; a rail reaches
  its gate contact in metal1 over the pfets, so the ring gap stays narrow.
  Pins `A0..AB3` are at the bottom of the tracks.
* **Channel**: each predecoder output leaves its band at g3 in metal1, climbs
  to metal3 and runs right to its bus track, where a via2 lands on it.
* **Driver column A** (mirrored: even rows) and **driver column B** (odd
  rows). Three metal2 bus tracks run over each driver column's ring gap:
  the column's Q and two P lines (A: P0, P2; B: P1, P3); a gate joins its
  line with one via1 on its metal1 crossing. The NAND feet of rows 4h and
  4h+2 (column A) and 4h+1 and 4h+3 (column B) are joined in metal2.
* **WL pins** leave the right edge, one per row at the bitcell's wordline
  height. WL(2k+1) jogs down from B's output strap; WL(2k) drops in metal2
  near the middle strip and crosses column B in metal1 at g0.
* **Size:** `decoder4to16` is 42.5 × 23.4 µm.

Earlier floorplans, measured: the first layout put the two 2-to-4
predecoders below the row block with a routing channel; its long metal2 buses
gave 742 ps at tt 27 °C (R+C) for the first sizing. Moving the predecoder
stages beside the rows they serve and resizing (hand-analysis.md, section
5b) gives 540 ps.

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

## Measured (this machine, reference at row pitch 1.32 µm, 2026-12-16)

From the physical checks of `bin/mice grade 1 labs/lab1_decoder/reference`:

| check | result |
|---|---|
| Magic drc(full), flattened | **0 errors** |
| KLayout sky130A_mr.drc feol+beol+offgrid | **0 errors** |
| extraction (LVS + C + R+C) | 144 devices; 779 C in the C netlist, 1383 R in the R+C netlist |
| netgen LVS (two runs) | **Circuits match uniquely**, 0 property errors, 26 pins equal by name, no black box |
| rule script | 0 violations: all devices inside their rings, lvt only, pfet L = 0.35 |

The schematic netlist was made with xschem from `reference/*.sch`, as the
grader does it. Its hierarchy (predec2to4, pd_nand2, pd_inv, row_driver) is
flattened by netgen against the flat layout netlist (where the layout's
`pd_gate` holds one pd_nand2 and one pd_inv).

### Delay after extraction

See hand-analysis.md, section 5b: the nine-point table of the extracted view,
the margins at every corner (4.3-5.2 % at 85 °C) and what was tried at
ff 85 °C, where the first derivation's limit was not met. `reference/layout/pex_bench.tcl VIEW OUT POINTS` runs the
lab's bench on the schematic or on the LVS, C or R+C extraction of the
layout and prints the worst rise and fall with the transitions that set
them.

## Generated layout faults (tests/cases/gen_layout_faults.tcl)

Run `tclsh tests/cases/gen_layout_faults.tcl ?OUTDIR?` to write the cases to
`OUTDIR/lab1_layout/<case>` (OUTDIR defaults to `tests/cases/generated`). Each
case has a one-line `EXPECT` dict: `lab 1 verdict graded check C field F`.

The generator copies the full reference folder for each case and mutates the
layout with a Magic script. To hit one row only, it gives that row its own
copy of `row_driver` (`row_driver_f`).

| case | mutation | fails (measured) | other checks |
|---|---|---|---|
| drc_m1_spacing | first predecoder stage's address lead widened to 0.10 µm from its neighbour | Magic met1.2, KLayout m1.2 | LVS, rules pass |
| lvs_device_open | row 5 MP_WL drain contact removed (li kept) | LVS: netlists do not match | DRC, rules pass |
| lvs_net_short | metal1 bridge between those two address leads | LVS: netlists do not match | DRC, rules pass |
| lvs_resized_only | row 5 MP_WL 0.5 µm narrower in the layout (4.0 → 3.5 µm) | LVS: 1 property error (layout device on WL5, w=3.5 vs 4) | DRC pass, topology matches, no pin error |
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

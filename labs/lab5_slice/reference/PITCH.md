# Lab 5 bitcell pitch — FINAL

Measured on the generated layout (`bitcell_gen.tcl` → `bitcell.mag`,
`bitcell_tap.mag`) with `labs/lab5_slice/bench/bitcell/layout_check.tcl`:
drc(full) 0 errors on tiled 2x2 and 4x4 arrays (hierarchical and flattened),
LVS unique match, no property errors, for the lone cell and for the flattened
2x2 / 4x4 arrays (subcell labels removed, so well/substrate/VSS ties are
proven by geometry).

| quantity | value |
|---|---|
| **row pitch** (cell height, y) | **1.32 µm** |
| **column pitch** (cell width, x) | **3.98 µm** |
| cell area | 5.25 µm² |
| tap row height (`bitcell_tap`, same width) | 1.08 µm |

Sizes: PG nfet_01v8_lvt W=0.42 L=0.15 (unchanged: the lab 1 wordline load of
32 access gates W=0.42 L=0.15 per 16-column wordline holds), PD nfet_01v8_lvt
W=0.64 L=0.15, PU pfet_01v8_lvt W=0.42 L=0.35.

## Routing layers
- **Wordline: metal1**, one line per row. Each PG has a short poly stub ending
  in a poly contact on a column edge (shared with the mirrored neighbour
  column); a met1 line (0.23 µm wide) joins both edge contacts inside the cell.
  Poly runs only ~0.8 µm per access device, so the wordline RC is met1's.
  Inside the cell the met1 WL is Z-shaped: it meets the **left** edge (x = 0)
  at y = 0.730–0.960 (centre 0.845) and the **right** edge (x = 3.98) at
  y = 0.360–0.590 (centre 0.475), cell-local, unmirrored row.
- **Bitlines: metal2**, vertical, 0.26 µm wide: BL centred at x = 0.485,
  BLB at x = 3.495.
- **VDD: metal2** vertical at x = 1.99 (0.26 wide). **VSS: metal2** vertical
  on both column edges (x = 0 and x = 3.98, 0.26 wide, half in the neighbour).
- Layers used: diff, poly, li, met1, met2. **met3 and above are free** over
  the array.

## Tiling rules
- Neighbour columns mirrored in x, neighbour rows mirrored in y. Shapes that
  cross the pitch box are symmetric about the box edge, so mirrored
  neighbours overlap with identical geometry (row edges: shared BL/BLB, VSS,
  VDD contacts; column edges: shared WL poly contact and VSS via).
- The pitch box is the cell's `FIXED_BBOX` (0 0 3.98 1.32 µm). Geometry
  reaches up to 0.165 µm beyond the left/right edges and 0.305 µm (n-well)
  beyond the top/bottom edges; a periphery cell abutting the array must either
  repeat that symmetric geometry or keep 0.35 µm clear of the pitch box.
- **Tap rows** (`bitcell_tap`, 3.98 × 1.08 µm per column) sit against the
  y = 0 edge of a row: one below the block and one mirrored above it (a block
  of an even number of rows ends with a mirrored row, whose y = 0 edge faces
  up). They carry an n-tap in the well stripe, a p-tap under each n-diffusion,
  a met1 VSS rail (y = 0.43–0.69 in the tap) tied to both VSS met2 lines and
  a met1 VDD rail (y = 0.03–0.29) tied to the VDD met2 line; BL/BLB/VDD/VSS
  met2 pass through to the tap's outer edge. Latch-up rule (diff within 15 µm
  of a tap): a block of at most 22 rows between two tap rows (16 rows: the
  farthest diff is 10.6 µm from a tap).
- Lone cell: its well and substrate carry the VDD/VSS port names and the two
  VSS lines share the port name VSS; the real ties are made by the tap rows
  (the array LVS above checks them without those names).

## For lab 1 (wordline drivers)
Row pitch 1.32 µm; rows alternate mirror images, so driver outputs land on
met1 at y = 0.845 (even rows, cell-local) / 1.32 − 0.845 = 0.475 (odd rows)
at the array's left edge (column 0 unmirrored).

## For labs 2–4 (column periphery)
Column pitch 3.98 µm; BL/BLB on met2 at x = 0.485 / 3.495 of an unmirrored
column (mirrored columns: 3.495 / 0.485). A 4:1 mux spans 4 × 3.98 = 15.92 µm.

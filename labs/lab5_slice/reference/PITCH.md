# Lab 5 bitcell pitch — PROVISIONAL

Status: **provisional** (lone cell drc(full) clean except the tap/latch-up rules
that only an array with tap rows can satisfy; LVS and the tiled 2x2/4x4 DRC are
still to be run). Final figures will replace this note.

| quantity | value |
|---|---|
| row pitch (cell height, y) | **1.32 µm** |
| column pitch (cell width, x) | **3.98 µm** |

- Wordline: **metal1**, one strap per row (PG poly stubs contacted on both
  column edges, joined by a met1 line inside the cell). Poly is only a short
  stub per access device.
- Bitlines BL/BLB: **metal2**, vertical. VDD: metal2 vertical at the column
  centre. VSS: metal2 vertical on both column edges (shared with the mirrored
  neighbour column).
- Tiling: neighbour columns mirrored in x, neighbour rows mirrored in y.
- Generator: `bitcell_gen.tcl` (Magic).

# Lab 5 bitcell benches

All run folders go under `-out DIR` (default: a new folder in /tmp), never in
the repository.

| command | what |
|---|---|
| `tclsh run_bitcell.tcl` | schematic cell: read/hold SNM, BL and WL write trip, read current and bump, write time, hold leakage at tt/ss/ff × −40/27/85 °C (1.2 V), ss × −40/27/85 °C at 1.08 V, sf/fs 27 °C; 8 ngspice processes in parallel |
| `tclsh run_bitcell.tcl -layout` | the same on the Magic extraction of `reference/bitcell.mag` (device geometry + parasitic C) |
| `tclsh run_bitcell.tcl -quick` | three points only (tt 27 °C, ss −40 °C 1.08 V, ff −40 °C) |
| `tclsh run_bitcell.tcl -mc 200 -mcpoint "ss_mm -40 1.08"` | local-mismatch Monte Carlo of read/hold SNM and BL write trip, seeds 1..200 (`-seed` to move) |
| `tclsh run_bitcell.tcl -cell X.spice -q Q -qb QB` | any netlist holding subckt `bitcell` (`-subckt` to rename) with storage nodes Q/QB |
| `tclsh layout_check.tcl` | regenerate the cells, tile 2x2/4x4 with tap rows, drc(full), LVS of cell and flattened arrays, stale-.mag guard |

Decks: `snm.cir.in` (butterfly, loop opened by the runner), `dyn.cir.in`
(transient: write trips, read, write time, leakage), `mc.cir.in` (Monte Carlo).
Exit status 0 = every target met, 1 = a target missed, 2 = tool error.
Targets and definitions: `../../bitcell-analysis.md`.

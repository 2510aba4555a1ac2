* Lab 1 bias and preconditions: supplies, the address register's output
* stage, and the load of 16 columns on every wordline.
* Bench elements only (sources, loads, bench gates); the cell under grade
* is instantiated by the grader as Xdut and is made of PDK devices alone.
* @{VDD} is filled in per PVT point.

VDD VDD 0 @{VDD}
VSS VSS 0 0

* Address register output stage: a buffer of two lvt inverters, so the
* decoder's address pins see a real gate's edge and its own input
* capacitance slows that edge (a large input stage is not free).
.subckt bench_drv in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1
XN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
.ends

* One column on a wordline: the two access devices of a 6T cell (lab 5's
* access size, W=0.42 L=0.15) with the bitlines precharged to VDD and the
* cell's storage nodes held by its own inverters (modelled as the rails:
* Q low, QB high), plus the wordline wire over one column pitch
* (hand-analysis.md: 0.2 fF/um of metal1 over the 3.98 um column pitch).
.subckt bench_col wl bl blb q qb vss
XA1 bl wl q vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
XA2 blb wl qb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
Cw wl vss 0.8f
.ends

* Bitlines precharged, storage nodes held (sources, outside the cell).
VBL BL 0 @{VDD}
VBLB BLB 0 @{VDD}
VQ Q 0 0
VQB QB 0 @{VDD}

* 16 wordlines x 16 columns: 512 access devices.
*@for R 0 15
*@for C 0 15
Xload_@{R}_@{C} WL@{R} BL BLB Q QB VSS bench_col
*@end
*@end

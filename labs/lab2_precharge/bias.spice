* Lab 2 bias and preconditions: supplies, the bitline pair's load, and a
* bench writer that splits the bitlines (one at 0, one at VDD, as after a
* write) before each precharge.
* Bench elements only; the cell under grade is instantiated by the grader as
* Xdut (ports PCHB BL BLB VDD VSS) and is made of PDK devices alone.
* @{VDD}, @{START}, @{PERIOD} are filled in by the grader.

VDD VDD 0 @{VDD}
VSS VSS 0 0

* Precharge-control driver: PCHB sees a real gate's edge (two lvt inverters),
* the same stage as lab 1's address register.
.subckt bench_drv in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1
XN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
.ends

* One row of the column: the two access devices of a 6T cell (lab 5 size,
* W=0.42 L=0.15, with the kit's diffusion area and perimeter so their drain
* junctions load the bitlines) with the wordline off, plus the bitline wire
* over one row pitch (hand-analysis.md section 1: 0.3 fF per row and side).
* The storage nodes are held by the rails (q, qb), i.e. by the cell's own
* inverters.
.subckt bench_row wl bl blb q qb vss
XA1 bl wl q vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2 blb wl qb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwbl bl vss 0.3f
Cwblb blb vss 0.3f
.ends

* 16 rows, wordlines off.  Rows 0-7 store 0 on the BL side, rows 8-15 on the
* BLB side, so each bitline leaks towards 0 through eight off access devices.
*@for R 0 7
Xrow@{R} VSS BL BLB VSS VDD VSS bench_row
*@end
*@for R 8 15
Xrow@{R} VSS BL BLB VDD VSS VSS bench_row
*@end

* Bench writer (stands in for a write driver): while PCHB is deasserted in
* step 1 it pulls BL to 0, in step 3 BLB, and then lets go, so each
* precharge starts from a full split.  Its gates are bench nets timed from
* the stimulus (start, period); they never touch the cell under grade.
.subckt bench_pulldown bl en vss
XN bl en vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
Vbench_wbl bench_wbl 0 PWL(0 0 {@{START}+0.4*@{PERIOD}} 0 {@{START}+0.45*@{PERIOD}} @{VDD} {@{START}+0.8*@{PERIOD}} @{VDD} {@{START}+0.9*@{PERIOD}} 0)
Vbench_wblb bench_wblb 0 PWL(0 0 {@{START}+2.4*@{PERIOD}} 0 {@{START}+2.45*@{PERIOD}} @{VDD} {@{START}+2.8*@{PERIOD}} @{VDD} {@{START}+2.9*@{PERIOD}} 0)
Xbench_wbl BL bench_wbl VSS bench_pulldown
Xbench_wblb BLB bench_wblb VSS bench_pulldown

* |BL - BLB|, a bench net formed from the two ports only, for the extraction.
Bbench_adiff bench_adiff 0 V=abs(v(BL)-v(BLB))


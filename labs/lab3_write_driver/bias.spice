* Lab 3 bias and preconditions: supplies, the column (the bitline load of
* lab 2 with one real 6T cell in row 0), the bench's precharge and the
* bench's wordline.
* Bench elements only; the cell under grade is instantiated by the grader as
* Xdut (ports WE D BL BLB VDD VSS) and is made of PDK devices alone.
* @{VDD}, @{START}, @{PERIOD} are filled in by the grader.

VDD VDD 0 @{VDD}
VSS VSS 0 0

* Input driver: WE and D see a real gate's edge (lab 1's register stage).
.subckt bench_drv in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1
XN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
.ends

* One row of the column with its wordline off: two access devices of a 6T
* cell (lab 5 size W=0.42 L=0.15, kit diffusion area and perimeter) and the
* bitline wire over one row pitch (hand-analysis.md section 1: 0.3 fF per
* row and side).  Storage nodes held by the rails.
.subckt bench_row wl bl blb q qb vss
XA1 bl wl q vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2 blb wl qb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwbl bl vss 0.3f
Cwblb blb vss 0.3f
.ends

* The bench's own 6T cell (drawn for this bench with the lab 5 sizes: PG
* nfet lvt 0.42/0.15, PD nfet lvt 0.64/0.15, PU pfet lvt 0.42/0.35).  Its
* storage nodes q, qb are bench nets, brought out so the extraction can see
* the cell flip.  Plus the bitline wire of its row.
.subckt bench_cell6t wl bl blb q qb vdd vss
XPG1 bl wl q vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG2 blb wl qb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1 q qb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPD2 qb q vss vss sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPU1 q qb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 qb q vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwbl bl vss 0.3f
Cwblb blb vss 0.3f
.ends

* Row 0: the real cell, starting with Q = 1 (the opposite of the first
* write).  Rows 1-15: access devices, wordlines off, storing 0 on the BL
* side (rows 1-7) or the BLB side (rows 8-15).
Xbench_cell bench_wl BL BLB bench_q bench_qb VDD VSS bench_cell6t
.ic v(bench_q)=@{VDD} v(bench_qb)=0
*@for R 1 7
Xrow@{R} VSS BL BLB VSS VDD VSS bench_row
*@end
*@for R 8 15
Xrow@{R} VSS BL BLB VDD VSS VSS bench_row
*@end

* The bench's wordline for row 0: lab 1's reference wordline driver (a
* NAND-sized first stage, then P 2.5 / N 1.0) into the wordline's load over
* 16 columns (hand-analysis.md section 1: 16 x (two access gates + 4 um of
* metal1) = 34 fF, of which the real cell's two gates are instantiated).
* High for 0.6 * @{PERIOD} from each write step's start: the write window
* (hand-analysis.md section 2).
.subckt bench_wldrv in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1
XN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 nf=1
.ends
Vbench_wl bench_wlsrc 0 PWL(0 0 {@{START}+1*@{PERIOD}} 0 {@{START}+1*@{PERIOD}+50p} @{VDD} {@{START}+1.6*@{PERIOD}} @{VDD} {@{START}+1.6*@{PERIOD}+50p} 0 {@{START}+4*@{PERIOD}} 0 {@{START}+4*@{PERIOD}+50p} @{VDD} {@{START}+4.6*@{PERIOD}} @{VDD} {@{START}+4.6*@{PERIOD}+50p} 0)
Xbench_wldrv bench_wlsrc bench_wl VDD VSS bench_wldrv
Cbench_wl bench_wl VSS 33f

* The bench's precharge (lab 2's reference: pair W=2.5, equaliser W=3, L=0.35):
* on (bench_pchb low) except from 0.2 * @{PERIOD} before each write step
* to 0.2 * @{PERIOD} after WE fell (the write driver let go).
.subckt bench_pch pchb bl blb vdd
XP1 bl pchb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2 blb pchb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP3 bl pchb blb vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
Vbench_pchb bench_pchb 0 PWL(0 0 {@{START}+0.8*@{PERIOD}} 0 {@{START}+0.8*@{PERIOD}+50p} @{VDD} {@{START}+2.2*@{PERIOD}} @{VDD} {@{START}+2.2*@{PERIOD}+50p} 0 {@{START}+3.8*@{PERIOD}} 0 {@{START}+3.8*@{PERIOD}+50p} @{VDD} {@{START}+5.2*@{PERIOD}} @{VDD} {@{START}+5.2*@{PERIOD}+50p} 0)
Xbench_pch bench_pchb BL BLB VDD bench_pch

* Q - QB of the bench cell (bench nets), for the flip time.
Bbench_qd bench_qd 0 V=v(bench_q)-v(bench_qb)

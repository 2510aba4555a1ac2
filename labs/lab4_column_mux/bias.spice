* Lab 4 bias and preconditions: supplies, four columns of the lab 2 bitline
* load each with one real 6T cell in row 0 on a shared bench wordline, the
* bench's precharge of bitlines and sense nodes, and the sense nodes' load.
* Bench elements only; the cell under grade is instantiated by the grader as
* Xdut (ports SEL0..3 SELB0..3 BL0..3 BLB0..3 SN SNB VDD VSS) and is made of
* PDK devices alone.  @{VDD} is filled in per PVT point; the bench's own
* timing (wordline, precharge) comes from the stimulus steps (stimuli.tcl).

VDD VDD 0 @{VDD}
VSS VSS 0 0

* Select driver: every select port sees a real gate's edge (lab 1's
* register stage).
.subckt bench_drv in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1
XN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
.ends

* One row with its wordline off: two access devices of a 6T cell (lab 5
* size W=0.42 L=0.15, kit diffusion area and perimeter) and the bitline
* wire over one row pitch (hand-analysis.md section 1: 0.3 fF per row and
* side).  Storage nodes held by the rails.
.subckt bench_row wl bl blb q qb vss
XA1 bl wl q vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2 blb wl qb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwbl bl vss 0.3f
Cwblb blb vss 0.3f
.ends

* The bench's own 6T cell (drawn for this bench with the lab 5 sizes: PG
* nfet lvt 0.42/0.15, PD nfet lvt 0.64/0.15, PU pfet lvt 0.42/0.35), plus
* the bitline wire of its row.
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

* The bench's bitline precharge (lab 2's reference: pair W=2.5, equaliser
* W=3, L=0.35), on while bench_pchb is low.
.subckt bench_pch pchb bl blb vdd
XP1 bl pchb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2 blb pchb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP3 bl pchb blb vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* Four columns.  Rows 0-3 are real cells, row r on the bench wordline
* bench_wl<r>, read in the step that selects column r (stimuli.tcl).  Row r
* holds the selected column's value alone, every other column the opposite
* (Q by row, columns 0..3: 0111, 0100, 1101, 0001), so a read of column r
* through any other column shows the wrong sign: a mux that passes the
* wrong column loses the differential whichever column it is.  Rows 4-15
* are access devices with their wordlines off, storing 0 on the BL side
* (rows 4-9) or the BLB side (rows 10-15).
*@for C 0 3
*@for R 0 3
Xbench_cell@{R}_@{C} bench_wl@{R} BL@{C} BLB@{C} bench_q@{R}_@{C} bench_qb@{R}_@{C} VDD VSS bench_cell6t
*@end
*@for R 4 9
Xrow@{C}_@{R} VSS BL@{C} BLB@{C} VSS VDD VSS bench_row
*@end
*@for R 10 15
Xrow@{C}_@{R} VSS BL@{C} BLB@{C} VDD VSS VSS bench_row
*@end
Xbench_pch@{C} bench_pchb BL@{C} BLB@{C} VDD bench_pch
*@end
* Q by row r and column c (storage node q on the BL side):
.ic v(bench_q0_0)=0 v(bench_qb0_0)=@{VDD} v(bench_q0_1)=@{VDD} v(bench_qb0_1)=0
.ic v(bench_q0_2)=@{VDD} v(bench_qb0_2)=0 v(bench_q0_3)=@{VDD} v(bench_qb0_3)=0
.ic v(bench_q1_0)=0 v(bench_qb1_0)=@{VDD} v(bench_q1_1)=@{VDD} v(bench_qb1_1)=0
.ic v(bench_q1_2)=0 v(bench_qb1_2)=@{VDD} v(bench_q1_3)=0 v(bench_qb1_3)=@{VDD}
.ic v(bench_q2_0)=@{VDD} v(bench_qb2_0)=0 v(bench_q2_1)=@{VDD} v(bench_qb2_1)=0
.ic v(bench_q2_2)=0 v(bench_qb2_2)=@{VDD} v(bench_q2_3)=@{VDD} v(bench_qb2_3)=0
.ic v(bench_q3_0)=0 v(bench_qb3_0)=@{VDD} v(bench_q3_1)=0 v(bench_qb3_1)=@{VDD}
.ic v(bench_q3_2)=0 v(bench_qb3_2)=@{VDD} v(bench_q3_3)=@{VDD} v(bench_qb3_3)=0

* The sense nodes' load: a latch sense amplifier's input pair (nfet lvt
* W=1 L=0.15 gates, the drains' diffusion of a write path W=2) and the data
* line over the mux's four columns (4 x 3.98 um of metal at 0.2 fF/um =
* 3.2 fF): hand-analysis.md section 1.  Precharged to VDD with the bitlines.
.subckt bench_sn sn snb pchb vdd vss
XI1 vss sn vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2 vss snb vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW1 sn vss vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW2 snb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw1 sn vss 3.2f
Cw2 snb vss 3.2f
XP1 sn pchb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 snb pchb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 sn pchb snb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
Xbench_sn SN SNB bench_pchb VDD VSS bench_sn

* The bench's wordlines: a 100 ps ramp (the edge of lab 1's reference
* driver, hand-analysis.md section 1), up from 0.35 to 0.90 of the step
* that reads row COL (each row is read once, so each wordline has one
* source).
*@foreach step
Vbench_wl@{K} bench_wl@{COL} 0 PWL(0 0 @{TWL0} 0 @{TWL1} @{VDD} @{TWLF0} @{VDD} @{TWLF1} 0)
*@end
* The bench's precharge: off (high) from 0.30 to 0.95 of each step.
Vbench_pchb bench_pchb 0 PWL(0 0
*@foreach step
+ @{TPOFF} 0 @{TPOFF1} @{VDD} @{TPON} @{VDD} @{TPON1} 0
*@end
+ )

* Differentials formed from ports only, for the extraction: SN - SNB and
* each column's BLc - BLBc (bench nets).
Bbench_sd bench_sd 0 V=v(SN)-v(SNB)
*@for C 0 3
Bbench_bd@{C} bench_bd@{C} 0 V=v(BL@{C})-v(BLB@{C})
*@end

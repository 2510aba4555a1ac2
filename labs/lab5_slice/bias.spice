* Lab 5 bias and preconditions: the slice's supply, the bench's own supply
* for its input drivers, and the load on the sense outputs.
* Bench elements only; the cell under grade is instantiated by the grader as
* Xdut (ports: constraints.tcl) and is made of PDK devices alone.
* @{VDD} is filled in per PVT point.
*
* The source VDD feeds the slice's VDD port and nothing else, so i(VDD) is
* the slice's own supply current (its sleep leakage while SLEEP is high).
* The input drivers run from the bench's separate supply bench_vio (a global
* node): the grader connects each driver's vdd pin to VDD, and bench_drv
* leaves that pin unconnected inside.

VDD VDD 0 @{VDD}
VSS VSS 0 0
.global bench_vio
Vbench_vio bench_vio 0 @{VDD}

* Input driver: every input port sees a real gate's edge (lab 1's register
* stage: two lvt inverters), powered from bench_vio.
.subckt bench_drv in out vdd vss
XP1 mid in bench_vio bench_vio sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1
XN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
XP2 out mid bench_vio bench_vio sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
.ends

* The load on each sense output pair: the input pair of a latch sense
* amplifier (nfet lvt W=1 L=0.15 gates, as in lab 4's bench) and 2 fF of
* wire to it.  No precharge here: the slice precharges its own data lines.
.subckt bench_sa sn snb vss
XI1 vss sn vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2 vss snb vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw1 sn vss 2f
Cw2 snb vss 2f
.ends

* Sense differentials formed from ports only, for the extraction:
* bench_sdB = v(SN_B) - v(SNB_B) for bit B (the read's sign), bench_adB its magnitude.
*@for B 0 3
Xbench_sa@{B} SN@{B} SNB@{B} VSS bench_sa
Bbench_sd@{B} bench_sd@{B} 0 V=v(SN@{B})-v(SNB@{B})
Bbench_ad@{B} bench_ad@{B} 0 V=abs(v(SN@{B})-v(SNB@{B}))
*@end

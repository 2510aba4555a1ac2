* Lab 6 bias and preconditions: supplies, the SAE driver, the data lines
* that feed the sense amplifier (each a bitline's capacitance behind lab 4's
* mux pass device), the bench's offset search, and the load on the outputs.
* Bench elements only (sources, switches, capacitors, the integrator of the
* search, and real lvt devices); the cell under grade is instantiated by the
* grader as Xdut (ports SN SNB SAE DOUT DOUTB VDD VSS) and is made of PDK
* devices alone.  @{VDD} is filled in per PVT point; the differential of
* each sense cycle comes from the stimulus steps (stimuli.tcl).

VDD VDD 0 @{VDD}
VSS VSS 0 0

* SAE driver: the enable port sees a real gate's edge (lab 1's register
* stage, as in labs 2-4).
.subckt bench_drv in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1
XN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
.ends

* One data line as the amplifier sees it (hand-analysis.md, section 1).
* The bitline is its capacitance, 11.2 fF (lab 4, hand-analysis.md
* section 1: lab 2's 16-row column, measured).  While the line switch is
* closed (ctl = 1) an ideal source sets it to this cycle's level; the
* switch opens 200 ps before SAE rises and the bitline floats with its
* swing, as a real one does: the amplifier's kickback and input current
* then act on capacitance, not on a source (the cell's read current, which
* would keep widening the swing, is left out: the bench is the harder
* case).  Between bitline and sense node sits lab 4's mux path: its
* reference pass pfet (W=5 L=0.35, two fingers, gate on) and nfet (W=0.42,
* gate at VDD).  On the sense node: the data line across four columns
* (3.2 fF of metal) and the drains of a write path (nfet W=2, as lab 4's
* bench).
.model bench_sw sw(vt=0.5 vh=0 ron=1k roff=1e12)
.subckt bench_line set ctl sn vdd vss
Sset set bl ctl 0 bench_sw
Cbl bl vss 11.2f
XMP bl vss sn vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMN bl vdd sn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw sn vss 3.2f
XW sn vss vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* The differential D = SN - SNB: a cycle's fixed value (bench_dfix, moved
* on reset steps only, 50 ps ramp) plus the offset search's integrator
* (bench_d: 0 until the search, frozen at the flip point after it, for the
* memory check).  The line that D lowers is set to VDD - |D|, the other to
* VDD.
Vbench_dfix bench_dfix 0 PWL(0 0
*@foreach step
+ @{TIN0} @{DFIX0} @{TIN1} @{DFIX}
*@end
+ )
Bbench_setn bench_setn 0 V=v(VDD) - max(0, -(v(bench_dfix) + v(bench_d)))
Bbench_setnb bench_setnb 0 V=v(VDD) - max(0, v(bench_dfix) + v(bench_d))
* The line switches' control: closed on reset steps, open for the sense.
Vbench_ctl bench_ctl 0 PWL(0 1
*@foreach step
+ @{THON} @{HOLD0} @{THON1} @{HON} @{THOFF} @{HON} @{THOFF1} @{HEND}
*@end
+ )
Xbench_line0 bench_setn bench_ctl SN VDD VSS bench_line
Xbench_line1 bench_setnb bench_ctl SNB VDD VSS bench_line

* The offset search (successive approximation, stimuli.tcl): bench_d on
* 1 pF (the resistor only gives it a DC path; 1 ms time constant), moved
* by the update current while bench_upd is on: by +step when DOUTB is high
* (SN was below the flip point), -step when DOUT is high, in proportion
* while the outputs are still apart less than VDD.
Vbench_upd bench_upd 0 PWL(0 0
*@foreach step
+ @{TW0} 0 @{TW01} @{UPD} @{TW1} @{UPD} @{TW11} 0
*@end
+ )
Cbench_d bench_d 0 1p
Rbench_d bench_d 0 1e9
Bbench_sar 0 bench_d I=v(bench_upd) * (v(DOUTB) - v(DOUT)) / v(VDD)

* The outputs' load: each drives the next stage of the read path (a data
* latch's input, nfet W=1 L=0.15 and pfet W=2 L=0.35, the size of the
* bench driver's first stage) and 5 fF of wire to it.
.subckt bench_load in vdd vss
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
XN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
Cw in vss 5f
.ends
Xbench_load0 DOUT VDD VSS bench_load
Xbench_load1 DOUTB VDD VSS bench_load

* Formed from ports only, for the extraction: the outputs' difference
* (the search's decisions, which the behavioural model does not give).
Bbench_dd bench_dd 0 V=v(DOUT) - v(DOUTB)

// colmux4.v -- behavioural model of the lab 4 reference: 4:1 column mux.
// SELc high (SELBc low) joins column c's BLc/BLBc to the sense nodes SN/SNB;
// one column at a time.  The model passes the selected pair's values from
// the bitlines to the sense nodes (the read direction); with no column (or
// an invalid select) it lets the sense nodes go (z).  Port contract by name
// (constraints.tcl); the supplies are declared inout and not used.
//
// Timing: T_MUX, the mux lag of the lab's t_mux: the selected bitline pair
// (at 100 mV) to the sense nodes (at 100 mV), the worst of four reads.
// Values are back-annotated by `mice annotate` from the circuit, never
// typed in: (ff:tt:ss) = fastest ff point : tt 27 C : slowest ss point at
// 1.2 V.
//
// MICE-ANNOTATION BEGIN
// Back-annotated by MiCE (lib/mice/verilog.tcl) 2026-12-17 04:17 UTC
// from the extracted view of reference, run folder annotate (2026-12-17, --corners short).
// Delays in ps as (ff:tt:ss); iverilog -Ttyp selects tt 27 C.
//   T_MUX        120.4:69.8:90.3 from ff_85C_1p2V:tt_27C_1p2V:ss_85C_1p2V
// MICE-ANNOTATION END
`timescale 1ps/1fs
module colmux4 (
    input SEL0, input SEL1, input SEL2, input SEL3,
    input SELB0, input SELB1, input SELB2, input SELB3,
    inout BL0, inout BL1, inout BL2, inout BL3,
    inout BLB0, inout BLB1, inout BLB2, inout BLB3,
    inout SN, inout SNB, inout VDD, inout VSS);

    parameter real T_MUX = (120.4:69.8:90.3);

    wire s0 = SEL0 & ~SELB0, s1 = SEL1 & ~SELB1, s2 = SEL2 & ~SELB2, s3 = SEL3 & ~SELB3;
    wire one = ({s3, s2, s1, s0} == 4'b0001) || ({s3, s2, s1, s0} == 4'b0010) ||
               ({s3, s2, s1, s0} == 4'b0100) || ({s3, s2, s1, s0} == 4'b1000);

    assign #(T_MUX) SN  = !one ? 1'bz : s0 ? BL0  : s1 ? BL1  : s2 ? BL2  : BL3;
    assign #(T_MUX) SNB = !one ? 1'bz : s0 ? BLB0 : s1 ? BLB1 : s2 ? BLB2 : BLB3;
endmodule

// decoder4to16.v -- behavioural model of the lab 1 reference: 4-to-16 row
// decoder, dual-rail address (A3..A0 and their complements AB3..AB0) in,
// one-hot wordlines WL0..WL15 out.  Port contract by name (constraints.tcl);
// the supplies are declared inout and not used.
//
// Timing: one delay per wordline edge, address port (50 %) to wordline
// (50 %), the worst over the lab's 16 transitions, as the rows t_wl_rise and
// t_wl_fall measure it.  Values are back-annotated by `mice annotate` from
// the circuit (extracted layout where there is one), never typed in:
// (ff:tt:ss) = fastest ff point : tt 27 C : slowest ss point at 1.2 V.
// A wordline is high only when both rails of every address bit agree
// (A = !AB); with an invalid address no wordline rises.
//
// MICE-ANNOTATION BEGIN
// Back-annotated by MiCE (lib/mice/verilog.tcl) 2026-12-16 07:22 UTC
// from the extracted view of reference, run folder ann1 (2026-12-16, --corners short).
// Delays in ps as (ff:tt:ss); iverilog -Ttyp selects tt 27 C.
//   T_WL_RISE    487.1:540.1:671.7 from ff_85C_1p2V:tt_27C_1p2V:ss_85C_1p2V
//   T_WL_FALL    486.5:547.7:674.7 from ff_85C_1p2V:tt_27C_1p2V:ss_85C_1p2V
// MICE-ANNOTATION END
`timescale 1ps/1fs
module decoder4to16 (
    input  A0, input A1, input A2, input A3,
    input  AB0, input AB1, input AB2, input AB3,
    output WL0, output WL1, output WL2, output WL3,
    output WL4, output WL5, output WL6, output WL7,
    output WL8, output WL9, output WL10, output WL11,
    output WL12, output WL13, output WL14, output WL15,
    inout  VDD, inout VSS);

    parameter real T_WL_RISE = (487.1:540.1:671.7);
    parameter real T_WL_FALL = (486.5:547.7:674.7);

    wire [3:0] a  = {A3, A2, A1, A0};
    wire [3:0] ab = {AB3, AB2, AB1, AB0};
    wire valid = ((a ^ ab) === 4'b1111);
    wire [15:0] hot = valid ? (16'd1 << a) : 16'd0;

    assign #(T_WL_RISE, T_WL_FALL) WL0  = hot[0];
    assign #(T_WL_RISE, T_WL_FALL) WL1  = hot[1];
    assign #(T_WL_RISE, T_WL_FALL) WL2  = hot[2];
    assign #(T_WL_RISE, T_WL_FALL) WL3  = hot[3];
    assign #(T_WL_RISE, T_WL_FALL) WL4  = hot[4];
    assign #(T_WL_RISE, T_WL_FALL) WL5  = hot[5];
    assign #(T_WL_RISE, T_WL_FALL) WL6  = hot[6];
    assign #(T_WL_RISE, T_WL_FALL) WL7  = hot[7];
    assign #(T_WL_RISE, T_WL_FALL) WL8  = hot[8];
    assign #(T_WL_RISE, T_WL_FALL) WL9  = hot[9];
    assign #(T_WL_RISE, T_WL_FALL) WL10 = hot[10];
    assign #(T_WL_RISE, T_WL_FALL) WL11 = hot[11];
    assign #(T_WL_RISE, T_WL_FALL) WL12 = hot[12];
    assign #(T_WL_RISE, T_WL_FALL) WL13 = hot[13];
    assign #(T_WL_RISE, T_WL_FALL) WL14 = hot[14];
    assign #(T_WL_RISE, T_WL_FALL) WL15 = hot[15];
endmodule

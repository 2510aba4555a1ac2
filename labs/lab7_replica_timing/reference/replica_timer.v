// replica_timer.v -- behavioural model of the lab 7 reference: the replica
// column and the sense-enable driver.  When WLEN rises while the precharge
// is off (PCHB high), SAE rises T_SAE later; when PCHB falls (the
// precharge starts), SAE falls T_OFF later.  A WLEN rise during the
// precharge fires nothing.  Port contract by name (constraints.tcl); the
// supplies are declared inout and not used.
//
// Timing: T_SAE, the lab's t_sae (WLEN 50 % to SAE 50 %); T_OFF, its
// t_sae_off (PCHB 50 % fall to SAE 50 % fall).  Values are back-annotated
// by `mice annotate` from the circuit, never typed in: (ff:tt:ss) =
// fastest ff point : tt 27 C : slowest ss point at 1.2 V.
//
// MICE-ANNOTATION BEGIN
// Back-annotated by MiCE (lib/mice/verilog.tcl) 2026-12-16 21:16 UTC
// from the extracted view of reference, run folder ann1 (2026-12-16, --corners short).
// Delays in ps as (ff:tt:ss); iverilog -Ttyp selects tt 27 C.
//   T_SAE        352.1:474.5:650.2 from ff_m40C_1p2V:tt_27C_1p2V:ss_85C_1p2V
//   T_OFF        229.9:275.4:308.1 from ff_m40C_1p2V:tt_27C_1p2V:ss_85C_1p2V
// MICE-ANNOTATION END
`timescale 1ps/1fs
module replica_timer (input WLEN, input PCHB, output SAE, inout VDD, inout VSS);

    parameter real T_SAE = (352.1:474.5:650.2);
    parameter real T_OFF = (229.9:275.4:308.1);

    reg sae = 1'b0;
    always @(posedge WLEN) if (PCHB === 1'b1) sae <= #(T_SAE) 1'b1;
    always @(negedge PCHB) sae <= #(T_OFF) 1'b0;
    assign SAE = sae;
endmodule

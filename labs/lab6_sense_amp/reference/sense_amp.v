// sense_amp.v -- behavioural model of the lab 6 reference: latch-type sense
// amplifier.  While SAE is low the amplifier is reset and both outputs are
// low.  On SAE's rise it takes the data lines as they are then and, T_RES
// later (if SAE is still high), raises DOUT when SN is above SNB (SN = 1,
// SNB = 0) or DOUTB when SNB is above SN; lines that do not differ (both 1,
// both 0, or unknown) give unknown outputs: the circuit's decision then
// rests on its offset, which a logic model does not have.  SAE's fall
// resets both outputs at once.  Port contract by name (constraints.tcl);
// the supplies are declared inout and not used.
//
// Timing: T_RES, the lab's t_resolve: SAE rise (50 %) to the deciding
// output's rise (50 %) with the array's 100 mV, the worst of both reads.
// Values are back-annotated by `mice annotate` from the circuit, never
// typed in: (ff:tt:ss) = fastest ff point : tt 27 C : slowest ss point at
// 1.2 V.
//
// MICE-ANNOTATION BEGIN
// Back-annotated by MiCE (lib/mice/verilog.tcl) 2026-12-16 18:49 UTC
// from the extracted view of reference, run folder ann6 (2026-12-16, --corners short).
// Delays in ps as (ff:tt:ss); iverilog -Ttyp selects tt 27 C.
//   T_RES        246.6:319.4:405.3 from ff_m40C_1p2V:tt_27C_1p2V:ss_85C_1p2V
// MICE-ANNOTATION END
`timescale 1ps/1fs
module sense_amp (
    input SN, input SNB, input SAE,
    output DOUT, output DOUTB,
    inout VDD, inout VSS);

    parameter real T_RES = (246.6:319.4:405.3);

    reg q = 1'b0, qb = 1'b0;
    // Each enable edge starts a new decision; a reset in between cancels
    // the one pending.
    integer cycle = 0;

    always @(posedge SAE) begin : decide
        integer mine;
        reg a, b;
        cycle = cycle + 1;
        mine = cycle;
        a = SN;
        b = SNB;
        #(T_RES);
        if (mine == cycle && SAE === 1'b1) begin
            if (a === 1'b1 && b === 1'b0) begin
                q = 1'b1; qb = 1'b0;
            end else if (a === 1'b0 && b === 1'b1) begin
                q = 1'b0; qb = 1'b1;
            end else begin
                q = 1'bx; qb = 1'bx;
            end
        end
    end

    always @(negedge SAE) begin
        cycle = cycle + 1;
        q = 1'b0;
        qb = 1'b0;
    end

    assign DOUT = q;
    assign DOUTB = qb;
endmodule

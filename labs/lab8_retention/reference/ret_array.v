// ret_array.v -- behavioural model of the lab 8 reference: a 2 x 4 array of
// 6T cells behind a sleep header with a retention mode (labs/lab8_retention).
//
// Modes (SLEEP, RETB): active (0, 1): the array is read and written through
// its bitlines; retention (1, 0): the data kept (on VRET: a digital model
// has no supply levels, so the retention voltage is the datasheet's
// condition, not modelled); power-off (1, 1): the data lost (x); (0, 0)
// joins VDD to VRET: the data lost.
// An access: while WLr is high, a column whose BL is driven low and BLB
// high (the bench's write driver) stores 0, the other way 1.  If neither
// bitline of any column is low T_READ/2 after WLr rose, it is a read: the
// side of each cell holding 0 pulls its bitline low (pull strength, so a
// write driver wins) from T_READ after the rise, and never before T_WAKE
// after SLEEP fell (the wake-up: the header restoring the array's supply).
// Bit c of a row is 1 when the cell keeps BLc high.
`timescale 1ps/1fs
// MICE-ANNOTATION BEGIN
// Back-annotated by MiCE (lib/mice/verilog.tcl) 2026-12-16 19:08 UTC
// from the extracted view of reference, run folder l8ann (2026-12-16, --corners short).
// Delays in ps as (ff:tt:ss); iverilog -Ttyp selects tt 27 C.
//   T_WAKE       549.1:567.3:585.4 from ff_m40C_1p2V:tt_27C_1p2V:ss_85C_1p2V
// MICE-ANNOTATION END
module ret_array (WL0, WL1, BL0, BL1, BL2, BL3, BLB0, BLB1, BLB2, BLB3,
                  SLEEP, RETB, VDD, VRET, VSS);
  input WL0, WL1, SLEEP, RETB;
  inout BL0, BL1, BL2, BL3, BLB0, BLB1, BLB2, BLB3;
  inout VDD, VRET, VSS;

  // SLEEP falling to the first read's data on the bitlines (ps, ff:tt:ss).
  parameter real T_WAKE = (549.1:567.3:585.4);
  // Wordline rising to a read's data on the bitlines (ps): the read of a
  // cell of this array at tt 27 C; only its order against the wake-up and
  // the access step matters, no row holds it.
  parameter real T_READ = 100.0;
  // The longest the supply may float between the mode changes (ns).
  parameter real T_FLOAT = 2.0;

  reg [3:0] row0, row1;    // stored bits
  reg [3:0] out;           // the row being read
  reg reading;
  real t_awake;
  wire [3:0] bl = {BL3, BL2, BL1, BL0};
  wire [3:0] blb = {BLB3, BLB2, BLB1, BLB0};

  initial begin
    row0 = 4'bxxxx; row1 = 4'bxxxx; out = 4'b0000; reading = 1'b0; t_awake = 0.0;
  end

  assign (pull0, highz1) BL0 = (reading && out[0] === 1'b0) ? 1'b0 : 1'b1;
  assign (pull0, highz1) BL1 = (reading && out[1] === 1'b0) ? 1'b0 : 1'b1;
  assign (pull0, highz1) BL2 = (reading && out[2] === 1'b0) ? 1'b0 : 1'b1;
  assign (pull0, highz1) BL3 = (reading && out[3] === 1'b0) ? 1'b0 : 1'b1;
  assign (pull0, highz1) BLB0 = (reading && out[0] === 1'b1) ? 1'b0 : 1'b1;
  assign (pull0, highz1) BLB1 = (reading && out[1] === 1'b1) ? 1'b0 : 1'b1;
  assign (pull0, highz1) BLB2 = (reading && out[2] === 1'b1) ? 1'b0 : 1'b1;
  assign (pull0, highz1) BLB3 = (reading && out[3] === 1'b1) ? 1'b0 : 1'b1;

  // power modes.  Between SLEEP rising and RETB falling (and RETB rising
  // and SLEEP falling) the array's supply floats on its own capacitance:
  // the data last T_FLOAT there (hand-analysis.md, section 11), then they
  // are lost, as in power-off.  SLEEP low with RETB low loses them at once.
  always @(SLEEP or RETB) begin : floating
    if (SLEEP === 1'b0 && RETB === 1'b0) begin row0 = 4'bxxxx; row1 = 4'bxxxx; end
    if (SLEEP === 1'b1 && RETB === 1'b1) begin
      #(T_FLOAT * 1000.0);
      if (SLEEP === 1'b1 && RETB === 1'b1) begin row0 = 4'bxxxx; row1 = 4'bxxxx; end
    end
  end
  always @(negedge SLEEP) t_awake = $realtime + T_WAKE;

  // writes: a column driven low on one side only, while its wordline is high
  always @(WL0 or WL1 or bl or blb) begin : write
    integer c;
    if (SLEEP === 1'b0 && RETB === 1'b1) begin
      for (c = 0; c < 4; c = c + 1) begin
        if (bl[c] === 1'b0 && blb[c] === 1'b1) begin
          if (WL0 === 1'b1) row0[c] = 1'b0;
          if (WL1 === 1'b1) row1[c] = 1'b0;
        end else if (blb[c] === 1'b0 && bl[c] === 1'b1) begin
          if (WL0 === 1'b1) row0[c] = 1'b1;
          if (WL1 === 1'b1) row1[c] = 1'b1;
        end
      end
    end
  end

  // reads
  always @(posedge WL0) read_row(0);
  always @(posedge WL1) read_row(1);
  always @(negedge WL0 or negedge WL1) reading = 1'b0;

  task automatic read_row(input integer r);
    real wait_ps;
    begin
      #(T_READ / 2.0);
      if (SLEEP === 1'b0 && RETB === 1'b1 && bl === 4'b1111 && blb === 4'b1111) begin
        wait_ps = t_awake - $realtime;
        if (wait_ps < T_READ / 2.0) wait_ps = T_READ / 2.0;
        #(wait_ps);
        if ((r == 0 && WL0 === 1'b1) || (r == 1 && WL1 === 1'b1)) begin
          out = r ? row1 : row0;
          reading = 1'b1;
        end
      end
    end
  endtask
endmodule

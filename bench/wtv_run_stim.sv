// ---------------------------------------------------------------------------
// wtv_run_stim.sv    register writes and Gray counter for user loads
// ---------------------------------------------------------------------------
// The module keeps the name and ports of wtv_channel_stim, so that
// bench/wtv_channel_cosim.sv builds the run's image unchanged. The loads,
// their number and the idle periods after each firing come from
// run_loads.svh, written by bench/run.tcl into build/run.

`timescale 1ns/1ps

module wtv_channel_stim (
  input  logic        clk,
  input  logic        strobe,
  output logic        rst_n,
  output logic        we,
  output logic [12:0] d,
  output logic [7:0]  gray,
  output logic        mark
);

// Loads as {count, code}, LOADS and IDLE
`include "run_loads.svh"

  logic [7:0] count;

  assign gray = count ^ (count >> 1);

  // The strobe rises 2 ns after each clock edge, when the shared counter
  // is valid. Timing comes from the deck's sources, never from delays
  // here, because ngspice may step back in time and Icarus cannot.
  task automatic tick;
    @(posedge strobe);
  endtask

  initial begin
    rst_n = 1'b0;
    we    = 1'b0;
    mark  = 1'b0;
    d     = 13'd0;
    count = 8'd255;

    // Reset, then let the bias settle
    repeat (2) tick;
    rst_n = 1'b1;
    repeat (3) tick;

    for (int k = 0; k < LOADS; k++) begin
      // The register is written while the counter holds still, because a
      // jump of the counter onto the previous target would be a new count
      // that matches the old register and fires it once more.
      we = 1'b1;
      d  = TABLE[k*13 +: 13];
      tick;
      we    = 1'b0;
      count = TABLE[k*13+5 +: 8] - 8'd2;
      tick;
      count++;
      tick;
      count++;

      // Edge that samples the target count
      @(posedge clk);
      mark = 1'b1;
      tick;
      count++;
      tick;
      mark = 1'b0;
      count++;
      repeat (IDLE) begin
        tick;
        count++;
      end
    end
  end

endmodule

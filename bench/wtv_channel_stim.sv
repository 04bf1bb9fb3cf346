// ---------------------------------------------------------------------------
// wtv_channel_stim.sv    register writes and Gray counter for channel decks
// ---------------------------------------------------------------------------
// Each load stops the counter two counts before its target, writes the
// register, then runs the counter through the target. mark is high for the
// period after the edge that samples the target count. Build with
// -DLATENCY for the single code-0 firing of the latency deck.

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

// Loads as {count, code}
`ifdef LATENCY
  localparam int LOADS = 1;
  localparam logic [LOADS*13-1:0] TABLE = {8'd2, 5'd0};
`else
  localparam int LOADS = 5;
  localparam logic [LOADS*13-1:0] TABLE = {
    8'd4, 5'd21,
    8'd3, 5'd10,
    8'd3, 5'd0,
    8'd2, 5'd31,
    8'd2, 5'd0
  };
`endif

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
      count = TABLE[k*13+5 +: 8] - 8'd2;
      tick;
      we = 1'b1;
      d  = TABLE[k*13 +: 13];
      tick;
      we = 1'b0;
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
      repeat (5) begin
        tick;
        count++;
      end
    end
  end

endmodule

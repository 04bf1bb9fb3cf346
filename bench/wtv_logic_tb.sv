// ---------------------------------------------------------------------------
// wtv_logic_tb.sv    self-checking testbench around the channel model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef WTV_PARAMS
`define WTV_PARAMS "wtv_params_tt.svh"
`endif

module wtv_logic_tb;

`include `WTV_PARAMS

  localparam real PERIOD    = 10.0;
  localparam real VALID     = 2.0;
  localparam int  EDGES     = 1024;

  // The model schedules every output sample on the 1 ps grid.
  localparam real TOLERANCE = 0.001;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        we    = 1'b0;
  logic [12:0] d     = 13'd0;
  logic [7:0]  count = 8'd0;
  logic [7:0]  gray;
  logic [4:0]  trim  = 5'd16;
  logic [2:0]  width = 3'd0;
  real         out;

  assign gray = count ^ (count >> 1);

  wtv_channel_model dut (
    .vdda  (1.2),
    .vddd  (1.2),
    .vddh  (WTV_VDDH_V),
    .vss   (0.0),
    .iref  (10.0e-6),
    .clk   (clk),
    .rst_n (rst_n),
    .we    (we),
    .d     (d),
    .gray  (gray),
    .trim  (trim),
    .width (width),
    .out   (out)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Firing time from the sampling edge
  function automatic real firing_ns(input int vernier, input int trim_code);
    real starved;
    starved = (wtv_tvd16_ns(vernier) - WTV_A_NS) * wtv_istv_ua(16) / wtv_istv_ua(trim_code);
    return WTV_T_CQ_NS + WTV_A_NS + starved + WTV_T_CHAIN_NS;
  endfunction

  // Clock edges
  int  edges = 0;
  real edge_at [0:EDGES-1];

  always @(posedge clk) begin
    edges++;
    if (edges < EDGES) edge_at[edges] = $realtime;
  end

  // Launch record
  int         launches       = 0;
  int         launch_edge    = -1;
  logic       launch_last    = 1'b0;
  logic [4:0] launch_code;
  logic       code_moved     = 1'b0;
  int         launch_periods = 0;

  always @(posedge clk) begin
    #0.5;
    if (dut.launch && !launch_last) begin
      launches++;
      launch_edge    = edges;
      launch_code    = dut.logic_block.code;
      code_moved     = 1'b0;
      launch_periods = 0;
    end
    if (dut.launch) launch_periods++;
    if (dut.launch && dut.logic_block.code !== launch_code) code_moved = 1'b1;
    launch_last = dut.launch;
  end

  // Output crossings of vddh / 2
  // out steps, so a crossing is the first sample at or beyond the half.
  int  rises      = 0;
  int  falls      = 0;
  int  out_nan    = 0;
  real rise_at    = -1.0;
  real fall_at    = -1.0;
  real out_last   = 0.0;

  always @(out) begin
    if (out != out) out_nan++;
    if (out_last < WTV_VDDH_V / 2.0 && out >= WTV_VDDH_V / 2.0) begin
      rises++;
      rise_at = $realtime;
    end
    if (out_last > WTV_VDDH_V / 2.0 && out <= WTV_VDDH_V / 2.0) begin
      falls++;
      fall_at = $realtime;
    end
    out_last = out;
  end

  // Checks
  int failures = 0;
  int reset_x  = 0;

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  task automatic tick;
    @(posedge clk);
    #(VALID);
  endtask

  task automatic write(input logic [7:0] coarse, input logic [4:0] vernier);
    we = 1'b1;
    d  = {coarse, vernier};
    tick;
    we = 1'b0;
  endtask

  // Counter runs on for a number of periods
  task automatic count_up(input int periods);
    repeat (periods) begin
      tick;
      count++;
    end
  endtask

  // Trim and width are static pins, so they change only under reset.
  task automatic reset_channel(input logic [4:0] trim_code, input logic [2:0] width_code);
    rst_n = 1'b0;
    trim  = trim_code;
    width = width_code;
    tick;
    rst_n = 1'b1;
    launches = 0;
    rises    = 0;
    falls    = 0;
    rise_at  = -1.0;
    fall_at  = -1.0;
  endtask

  // Expect one launch of three periods at the given edge with the code,
  // and one pulse at the edge's time plus the firing time and width.
  task automatic expect_firing(input int at_edge, input logic [4:0] vernier,
                               input string what);
    real rise_expected;
    real fall_expected;

    rise_expected = edge_at[at_edge] + firing_ns(vernier, trim);
    fall_expected = rise_expected + wtv_width_ns(width);
    while ($realtime < fall_expected + WTV_FALL_NS + PERIOD) tick;

    check(launches == 1, {what, ": one launch"});
    check(launch_edge == at_edge,
          $sformatf("%s: launch edge %0d, expected %0d", what, launch_edge, at_edge));
    check(launch_code == vernier, {what, ": code at launch"});
    check(!code_moved, {what, ": code stable while launch is high"});
    check(launch_periods == 3, {what, ": launch high for three periods"});
    check(rises == 1 && falls == 1,
          $sformatf("%s: %0d rises and %0d falls of out", what, rises, falls));
    check(rise_at >= rise_expected - TOLERANCE && rise_at <= rise_expected + TOLERANCE,
          $sformatf("%s: out rises at %.4f ns, expected %.4f ns", what, rise_at, rise_expected));
    check(fall_at >= fall_expected - TOLERANCE && fall_at <= fall_expected + TOLERANCE,
          $sformatf("%s: out falls at %.4f ns, expected %.4f ns", what, fall_at, fall_expected));
  endtask

  task automatic expect_quiet(input string what);
    check(launches == 0, {what, ": no launch"});
    check(rises == 0 && falls == 0, {what, ": out stays low"});
  endtask

  int start;

  initial begin
    // Reset test: no output unknown after reset, before any write
    rst_n = 1'b0;
    count = 8'd250;
    repeat (2) tick;
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 20; cycle++) begin
      for (int bit_index = 0; bit_index < 5; bit_index++)
        if (dut.logic_block.code[bit_index] === 1'bx ||
            dut.logic_block.code[bit_index] === 1'bz) reset_x++;
      if (dut.logic_block.fire === 1'bx || dut.logic_block.fire === 1'bz) reset_x++;
      if (out != out || out != 0.0) reset_x++;
      tick;
      count++;
    end
    expect_quiet("reset");

    // Plain firing: count 10, code 5
    reset_channel(5'd16, 3'd0);
    count = 8'd8;
    write(8'd10, 5'd5);
    start = edges;
    count++;
    tick;
    count++;
    count_up(8);
    expect_firing(start + 2, 5'd5, "count 10 code 5");

    // Another trim and width: count 60, code 13, trim 3, width 5
    reset_channel(5'd3, 3'd5);
    count = 8'd58;
    write(8'd60, 5'd13);
    start = edges;
    count++;
    tick;
    count++;
    count_up(8);
    expect_firing(start + 2, 5'd13, "count 60 code 13 trim 3 width 5");

    // Stopped counter already at the loaded count: no firing until it moves
    reset_channel(5'd16, 3'd0);
    count = 8'd0;
    write(8'd0, 5'd10);
    repeat (10) tick;
    expect_quiet("stopped counter at load");
    count = 8'd255;
    tick;
    start = edges;
    count = 8'd0;
    count_up(8);
    expect_firing(start + 1, 5'd10, "counter started from 255");

    // Write on the edge where the counter enters the loaded count
    reset_channel(5'd16, 3'd0);
    count = 8'd7;
    tick;
    count = 8'd8;
    tick;
    count = 8'd9;
    we = 1'b1;
    d  = {8'd10, 5'd31};
    tick;
    start = edges;
    we = 1'b0;
    count = 8'd10;
    count_up(8);
    expect_firing(start + 1, 5'd31, "write one clock before the match");

    // Writes at the launch edge and one period later leave the firing alone
    reset_channel(5'd16, 3'd0);
    count = 8'd18;
    write(8'd20, 5'd31);
    count++;
    tick;
    count++;
    start = edges;
    we = 1'b1;
    d  = {8'd40, 5'd0};
    tick;
    count++;
    d  = {8'd40, 5'd3};
    tick;
    we = 1'b0;
    count++;
    count_up(6);
    expect_firing(start + 1, 5'd31, "write during a firing");
    check(dut.logic_block.code == 5'd3, "write during a firing: new code after launch");

    // Reset between the match and the launch edge
    reset_channel(5'd16, 3'd0);
    count = 8'd28;
    write(8'd30, 5'd7);
    count++;
    tick;
    count++;
    #1.0;
    check(dut.logic_block.fire === 1'b1, "match before reset");
    rst_n = 1'b0;
    #3.0;
    rst_n = 1'b1;
    count_up(6);
    expect_quiet("reset between match and launch");

    // Reset after the launch edge, before the delay element trips
    reset_channel(5'd16, 3'd0);
    count = 8'd38;
    write(8'd40, 5'd31);
    count++;
    tick;
    count++;
    @(posedge clk);
    #1.0;
    rst_n = 1'b0;
    #1.0;
    rst_n = 1'b1;
    count_up(6);
    check(launches == 1, "reset after launch: launch seen");
    check(rises == 0 && falls == 0, "reset after launch: out stays low");

    check(out_nan == 0, "out never NaN");
    check(edges < EDGES, "edge record long enough");

    $display("failures = %0d", failures);
    $display("reset_x = %0d", reset_x);
    $finish;
  end

endmodule

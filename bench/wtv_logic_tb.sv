// ---------------------------------------------------------------------------
// wtv_logic_tb.sv    self-checking testbench and reset test for wtv_logic
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module wtv_logic_tb;

  localparam real PERIOD = 10.0;
  localparam real VALID  = 2.0;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        we    = 1'b0;
  logic [12:0] d     = 13'd0;
  logic [7:0]  count = 8'd0;
  logic [7:0]  gray;
  logic        fire;
  logic [4:0]  code;

  assign gray = count ^ (count >> 1);

  wtv_logic dut (
    .clk   (clk),
    .rst_n (rst_n),
    .we    (we),
    .d     (d),
    .gray  (gray),
    .fire  (fire),
    .code  (code)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Launch flop of the analog core
  logic launch = 1'b0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) launch <= 1'b0;
    else        launch <= fire;

  // Launch record
  int   launches    = 0;
  int   launch_edge = -1;
  int   edges       = 0;
  logic launch_last = 1'b0;
  logic [4:0] launch_code;
  logic code_moved  = 1'b0;
  int   launch_periods = 0;

  always @(posedge clk) begin
    edges++;
    #0.5;
    if (launch && !launch_last) begin
      launches++;
      launch_edge = edges;
      launch_code = code;
      code_moved  = 1'b0;
      launch_periods = 0;
    end
    if (launch) launch_periods++;
    if (launch && code !== launch_code) code_moved = 1'b1;
    launch_last = launch;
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

  task automatic reset_channel;
    rst_n = 1'b0;
    tick;
    rst_n = 1'b1;
    launches = 0;
  endtask

  // Expect one launch of three periods, at the given edge, with the code
  task automatic expect_firing(input int at_edge, input logic [4:0] vernier,
                               input string what);
    check(launches == 1, {what, ": one launch"});
    check(launch_edge == at_edge, {what, ": launch edge"});
    check(launch_code == vernier, {what, ": code at launch"});
    check(!code_moved, {what, ": code stable while launch is high"});
    check(launch_periods == 3, {what, ": launch high for three periods"});
  endtask

  int start;

  initial begin
    // Reset test: no output bit unknown after reset, before any write
    rst_n = 1'b0;
    count = 8'd250;
    repeat (2) tick;
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 20; cycle++) begin
      for (int bit_index = 0; bit_index < 5; bit_index++)
        if (code[bit_index] === 1'bx || code[bit_index] === 1'bz) reset_x++;
      if (fire === 1'bx || fire === 1'bz) reset_x++;
      tick;
      count++;
    end
    check(launches == 0, "reset: no launch before a write");

    // Plain firing: count 10, code 5
    reset_channel;
    count = 8'd8;
    write(8'd10, 5'd5);
    start = edges;
    count++;
    tick;
    count++;
    count_up(8);
    expect_firing(start + 2, 5'd5, "count 10 code 5");

    // Stopped counter already at the loaded count: no firing until it moves
    reset_channel;
    count = 8'd0;
    write(8'd0, 5'd10);
    repeat (10) tick;
    check(launches == 0, "stopped counter: no firing at load");
    count = 8'd255;
    tick;
    start = edges;
    count = 8'd0;
    count_up(8);
    expect_firing(start + 1, 5'd10, "counter started from 255");

    // Write on the edge where the counter enters the loaded count
    reset_channel;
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
    reset_channel;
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
    check(code == 5'd3, "write during a firing: new code after launch");

    // Reset between the match and the launch edge
    reset_channel;
    count = 8'd28;
    write(8'd30, 5'd7);
    count++;
    tick;
    count++;
    #1.0;
    check(fire === 1'b1, "match before reset");
    rst_n = 1'b0;
    #3.0;
    rst_n = 1'b1;
    count_up(6);
    check(launches == 0, "reset between match and launch: no launch");

    $display("failures = %0d", failures);
    $display("reset_x = %0d", reset_x);
    $finish;
  end

endmodule

// ---------------------------------------------------------------------------
// wtv_model_tb.sv    firing latency of the channel model, case by case
// ---------------------------------------------------------------------------
// Cases come from +cases=FILE, one "count code trim width" a line, and
// each latency, from the clock edge that samples the count to out at
// vddh / 2, goes to +results=FILE.

`timescale 1ns/1ps

`ifndef WTV_PARAMS
`define WTV_PARAMS "wtv_params_tt.svh"
`endif

module wtv_model_tb;

`include `WTV_PARAMS

  localparam real PERIOD = 10.0;
  localparam real VALID  = 2.0;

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

  // Launch edge and the output's first rise through vddh / 2
  real launch_at;
  real cross_at;
  int  crossings;
  bit  above = 1'b0;

  always @(posedge dut.launch) launch_at = $realtime;

  always @(out) begin
    if (!above && out >= WTV_VDDH_V / 2.0) begin
      crossings++;
      cross_at = $realtime;
    end
    above = out >= WTV_VDDH_V / 2.0;
  end

  task automatic tick;
    @(posedge clk);
    #(VALID);
  endtask

  // Cases
  int    cases;
  int    results;
  string cases_path;
  string results_path;
  int    n_count;
  int    n_code;
  int    n_trim;
  int    n_width;
  int    fields;
  int    done = 0;

  initial begin
    if (!$value$plusargs("cases=%s", cases_path) ||
        !$value$plusargs("results=%s", results_path)) begin
      $display("ERROR +cases= and +results= are both needed");
      $finish;
    end
    cases   = $fopen(cases_path, "r");
    results = $fopen(results_path, "w");
    if (cases == 0 || results == 0) begin
      $display("ERROR cannot open %s or %s", cases_path, results_path);
      $finish;
    end

    while (!$feof(cases)) begin
      fields = $fscanf(cases, "%d %d %d %d\n", n_count, n_code, n_trim, n_width);
      if (fields != 4) begin
        if (!$feof(cases)) $display("ERROR case line %0d unread", done + 1);
        break;
      end

      // Reset, then load two counts ahead
      rst_n = 1'b0;
      trim  = n_trim;
      width = n_width;
      tick;
      rst_n = 1'b1;
      crossings = 0;
      launch_at = -1.0;
      count = n_count - 2;
      tick;
      we = 1'b1;
      d  = {n_count[7:0], n_code[4:0]};
      tick;
      we = 1'b0;

      // Counter through the loaded count, then the pulse out
      repeat (5) begin
        count++;
        tick;
      end
      #(wtv_width_ns(n_width) + 40.0);
      if (crossings != 1 || launch_at < 0.0 || above)
        $display("ERROR case %0d: %0d crossings", done + 1, crossings);
      else
        $fdisplay(results, "%0d %0d %0d %0d %.4f", n_count, n_code, n_trim, n_width,
                  cross_at - launch_at);
      done++;
    end
    $fclose(results);
    $display("cases = %0d", done);
    $finish;
  end

endmodule

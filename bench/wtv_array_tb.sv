// ---------------------------------------------------------------------------
// wtv_array_tb.sv    256 model channels firing one focal law
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef WTV_PARAMS
`define WTV_PARAMS "wtv_params_tt.svh"
`endif

module wtv_array_tb;

`include `WTV_PARAMS

  localparam int  SIDE     = 16;
  localparam int  CHANNELS = SIDE * SIDE;
  localparam real PERIOD   = 10.0;               // ns
  localparam real VALID    = 2.0;                // ns, gray after the edge
  localparam real LSB_NS   = 0.3125;
  localparam real LIMIT_NS = 0.25 * LSB_NS;
  localparam int  LEAD     = 4;                  // counts before the first element

  // Array and focus
  // The focus sits off axis in x and y, so the law both steers and focuses.
  localparam real PITCH_UM   = 300.0;
  localparam real FOCUS_X_UM = 3000.0;
  localparam real FOCUS_Y_UM = -2000.0;
  localparam real FOCUS_Z_UM = 20000.0;
  localparam real SOUND_M_S  = 1540.0;

  logic                clk   = 1'b0;
  logic                rst_n = 1'b0;
  logic [CHANNELS-1:0] we    = '0;
  logic [12:0]         d     = 13'd0;
  logic [7:0]          count = 8'd255;
  logic [7:0]          gray;

  assign gray = count ^ (count >> 1);

  always #(PERIOD / 2) clk = ~clk;

  // Trim pattern over 8 to 24, as die trims would spread
  function automatic int trim_of(input int channel);
    return 8 + (channel * 7) % 17;
  endfunction

  // Path from an element to the focus
  function automatic real path_um(input int channel);
    real x;
    real y;
    x = (channel % SIDE - (SIDE - 1) / 2.0) * PITCH_UM - FOCUS_X_UM;
    y = (channel / SIDE - (SIDE - 1) / 2.0) * PITCH_UM - FOCUS_Y_UM;
    return $sqrt(x * x + y * y + FOCUS_Z_UM * FOCUS_Z_UM);
  endfunction

  // Firing time from the sampling edge
  function automatic real firing_ns(input int vernier, input int trim_code);
    real starved;
    starved = (wtv_tvd16_ns(vernier) - WTV_A_NS) * wtv_istv_ua(16) / wtv_istv_ua(trim_code);
    return WTV_T_CQ_NS + WTV_A_NS + starved + WTV_T_CHAIN_NS;
  endfunction

  // Law and record
  int  coarse  [0:CHANNELS-1];
  int  vernier [0:CHANNELS-1];
  int  rises   [0:CHANNELS-1];
  int  falls   [0:CHANNELS-1];
  real rise_at [0:CHANNELS-1];
  real zero_edge;

  // Edge that samples the channel's count, plus its firing time
  function automatic real due_ns(input int channel);
    return zero_edge + coarse[channel] * PERIOD
           + firing_ns(vernier[channel], trim_of(channel));
  endfunction

  // Channels
  // out steps, so a crossing is the first sample at or beyond vddh / 2.
  genvar index;
  for (index = 0; index < CHANNELS; index++) begin : element
    real        out;
    real        out_last = 0.0;
    logic [4:0] trim;

    assign trim = trim_of(index);

    wtv_channel_model model (
      .vdda  (1.2),
      .vddd  (1.2),
      .vddh  (WTV_VDDH_V),
      .vss   (0.0),
      .iref  (10.0e-6),
      .clk   (clk),
      .rst_n (rst_n),
      .we    (we[index]),
      .d     (d),
      .gray  (gray),
      .trim  (trim),
      .width (3'd0),
      .out   (out)
    );

    always @(out) begin
      if (out_last < WTV_VDDH_V / 2.0 && out >= WTV_VDDH_V / 2.0) begin
        rises[index]++;
        if (rises[index] == 1) rise_at[index] = $realtime;
      end
      if (out_last > WTV_VDDH_V / 2.0 && out <= WTV_VDDH_V / 2.0) falls[index]++;
      out_last = out;
    end
  end

  task automatic tick;
    @(posedge clk);
    #(VALID);
  endtask

  real path_max;
  real delay_ns;
  real expected;
  real settled;
  real error;
  real err_max  = 0.0;
  int  steps;
  int  failures = 0;
  int  checked  = 0;

  initial begin
    // Focal law, quantised to the vernier step
    path_max = 0.0;
    for (int channel = 0; channel < CHANNELS; channel++)
      if (path_um(channel) > path_max) path_max = path_um(channel);
    for (int channel = 0; channel < CHANNELS; channel++) begin
      delay_ns = (path_max - path_um(channel)) / SOUND_M_S * 1.0e3;
      steps    = $rtoi(delay_ns / LSB_NS + 0.5);
      coarse[channel]  = LEAD + steps / 32;
      vernier[channel] = steps % 32;
      rises[channel]   = 0;
      falls[channel]   = 0;
      rise_at[channel] = -1.0;
    end

    // Reset with the counter stopped at 255
    repeat (2) tick;
    rst_n = 1'b1;
    tick;

    // Registers, one channel a clock
    for (int channel = 0; channel < CHANNELS; channel++) begin
      we[channel] = 1'b1;
      d = coarse[channel] * 32 + vernier[channel];
      tick;
      we[channel] = 1'b0;
    end

    // One counter pass, stopped again at 255
    count = 8'd0;
    tick;
    zero_edge = $realtime - VALID;
    for (int value = 1; value < 256; value++) begin
      count = value;
      tick;
    end

    // Last pulse out
    settled = 0.0;
    for (int channel = 0; channel < CHANNELS; channel++)
      if (due_ns(channel) > settled) settled = due_ns(channel);
    while ($realtime < settled + wtv_width_ns(0) + WTV_FALL_NS + PERIOD) tick;

    // Checks
    for (int channel = 0; channel < CHANNELS; channel++) begin
      expected = due_ns(channel);
      error    = rise_at[channel] - expected;
      if (error < 0.0) error = -error;
      if (rises[channel] > 0 && error > err_max) err_max = error;
      if (rises[channel] != 1 || falls[channel] != 1 || error > LIMIT_NS) begin
        failures++;
        if (failures <= 10)
          $display("FAIL channel %0d (count %0d code %0d trim %0d): %0d rises, %0d falls, out at %.4f ns, expected %.4f ns",
                   channel, coarse[channel], vernier[channel], trim_of(channel),
                   rises[channel], falls[channel], rise_at[channel], expected);
      end
      checked++;
    end

    $display("array_failures = %0d", failures);
    $display("array_channels = %0d", checked);
    $display("array_err_max_ps = %.3f", err_max * 1.0e3);
    $finish;
  end

endmodule

// ---------------------------------------------------------------------------
// wtv_channel_model.sv    real-number model of one transmit channel
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef WTV_PARAMS
`define WTV_PARAMS "wtv_params_tt.svh"
`endif

module wtv_channel_model (
  input  real         vdda,
  input  real         vddd,
  input  real         vddh,
  input  real         vss,
  input  real         iref,
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [12:0] d,
  input  logic [7:0]  gray,
  input  logic [4:0]  trim,
  input  logic [2:0]  width,
  output real         out
);

`include `WTV_PARAMS

  // The parameters hold the corner's supplies and bias, so vdda, vddd, vss
  // and iref are ports only; vddh sets the high level of out.

  // Ramp resolution
  // An even number of steps puts the middle sample, vddh / 2, exactly on
  // the firing time.
  localparam int STEPS = 16;

  // Logic
  logic       fire;
  logic [4:0] code;

  wtv_logic logic_block (
    .clk   (clk),
    .rst_n (rst_n),
    .we    (we),
    .d     (d),
    .gray  (gray),
    .fire  (fire),
    .code  (code)
  );

  // Launch flop
  logic launch;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) launch <= 1'b0;
    else        launch <= fire;

  // Delay law
  function automatic real gain(input int trim_code);
    return wtv_istv_ua(16) / wtv_istv_ua(trim_code);
  endfunction

  function automatic real t_vd(input int vernier, input int trim_code);
    return WTV_A_NS + (wtv_tvd16_ns(vernier) - WTV_A_NS) * gain(trim_code);
  endfunction

  function automatic real t_fire(input int vernier, input int trim_code);
    return WTV_T_CQ_NS + t_vd(vernier, trim_code) + WTV_T_CHAIN_NS;
  endfunction

  // Output pulse
  real busy_until = 0.0;

  // Both edges are linear ramps over the 10-90 % time / 0.8, centred on
  // the 50 % crossings at t_out and t_out + W. Every sample waits for its
  // own time from the launch edge, so rounding to the time precision never
  // adds up along a ramp.
  task automatic ramp(input real start, input real from, input real to,
                      input real middle, input real duration);
    real wait_ns;
    for (int k = 1; k <= STEPS; k++) begin
      wait_ns = start + middle - duration / 2.0 + duration * k / STEPS - $realtime;
      if (wait_ns > 0.0) #(wait_ns);
      out = from + (to - from) * k / STEPS;
    end
  endtask

  task automatic pulse(input real t_dout, input real t_out, input real high);
    real start;
    start = $realtime;

    // A launch that falls before the delay element trips never reaches
    // the one-shot, and the one-shot ignores a trigger while it is set.
    #(t_dout);
    if (!launch || $realtime < busy_until) return;
    busy_until = start + t_out + high + WTV_FALL_NS / 1.6;

    ramp(start, 0.0, vddh, t_out, WTV_RISE_NS / 0.8);
    ramp(start, vddh, 0.0, t_out + high, WTV_FALL_NS / 0.8);
  endtask

  // Firing
  // The code and width are taken at the launch edge, where the logic holds
  // the code still.
  real t_dout;
  real t_out;
  real high;

  initial out = 0.0;

  always @(posedge clk)
    if (rst_n && fire && !launch) begin
      t_dout = WTV_T_CQ_NS + t_vd(code, trim);
      t_out  = t_fire(code, trim);
      high   = wtv_width_ns(width);
      fork
        pulse(t_dout, t_out, high);
      join_none
    end

endmodule

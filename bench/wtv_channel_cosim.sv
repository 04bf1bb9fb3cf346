// ---------------------------------------------------------------------------
// wtv_channel_cosim.sv    stimulus and wtv_logic for ngspice d_cosim
// ---------------------------------------------------------------------------
// ngspice runs one Icarus simulation a process, so the bench's own writes
// and counter share this image with the logic. d_cosim maps its node lists
// to the one input and one output vector, most significant bit first
// (in: strobe, clk).

`timescale 1ns/1ps

module wtv_channel_cosim (
  input  wire [1:0] in,
  output wire [7:0] out
);

  logic        rst_n;
  logic        we;
  logic [12:0] d;
  logic [7:0]  gray;
  logic        mark;
  logic        fire;
  logic [4:0]  code;

  wtv_channel_stim stimulus (
    .clk   (in[0]),
    .strobe(in[1]),
    .rst_n (rst_n),
    .we    (we),
    .d     (d),
    .gray  (gray),
    .mark  (mark)
  );

  wtv_logic logic_core (
    .clk   (in[0]),
    .rst_n (rst_n),
    .we    (we),
    .d     (d),
    .gray  (gray),
    .fire  (fire),
    .code  (code)
  );

  // The deck's d_cosim model adds the logic's clock-to-output delay
  assign out = {mark, rst_n, code, fire};

endmodule

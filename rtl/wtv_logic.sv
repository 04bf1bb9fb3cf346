// ---------------------------------------------------------------------------
// wtv_logic.sv    delay register, Gray compare and fire control
// ---------------------------------------------------------------------------

module wtv_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [12:0] d,
  input  logic [7:0]  gray,
  output logic        fire,
  output logic [4:0]  code
);

  // State
  logic [12:0] delay_q;
  logic        armed_q;
  logic [7:0]  gray_q;
  logic [1:0]  hold_q;
  logic        launch_q;
  logic [4:0]  code_q;

  // Gray compare
  // A match counts only in the first period of a new count, so a stopped
  // counter that already shows the loaded count never fires the channel.
  logic [7:0] target;
  logic       match;

  assign target = delay_q[12:5] ^ (delay_q[12:5] >> 1);
  assign match  = armed_q && (gray == target) && (gray != gray_q);

  // Fire for three edges
  assign fire = match || (hold_q != 2'd0);
  assign code = code_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay_q  <= 13'd0;
      armed_q  <= 1'b0;
      gray_q   <= 8'd0;
      hold_q   <= 2'd0;
      launch_q <= 1'b0;
      code_q   <= 5'd0;
    end else begin
      gray_q   <= gray;
      launch_q <= fire;

      // Delay register
      if (we) begin
        delay_q <= d;
        armed_q <= 1'b1;
      end

      // Firing periods
      case (hold_q)
        2'd2:    hold_q <= 2'd1;
        2'd1:    hold_q <= 2'd0;
        default: hold_q <= match ? 2'd2 : 2'd0;
      endcase

      // Code hold
      // The bank code moves only while fire and launch are both low, and a
      // write in that state reaches the bank on its own edge, so a match in
      // the next period already fires with the new code.
      if (!fire && !launch_q)
        code_q <= we ? d[4:0] : delay_q[4:0];
    end
  end

endmodule

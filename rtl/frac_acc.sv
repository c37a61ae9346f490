`timescale 1ns/1ps
module frac_acc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [20:0] fcw,
  input  logic signed [1:0] nudge,  // one residue LSB off the word for one edge
  input  logic        probe,
  input  logic        flip,
  output logic [3:0]  p,
  output logic [15:0] r,
  output logic        hi              // this edge one DCO period early, its residue r + 1
);
  localparam logic [20:0] FCW_MIN = 21'h1C0000;  // 28.0
  localparam logic [20:0] FCW_MAX = 21'h1E0000;  // 30.0
  localparam logic [15:0] R_LIFT  = 16'h3000;    // 3/16, so G (1 + r) stays below code 255 at ff_cold

  logic [20:0] fcw_c;   // clamped word
  logic [20:0] fcw_n;   // and nudged
  logic [16:0] sum;     // {carry, new residue}
  logic [4:0]  n_mod;   // N = floor(fcw) + carry, 28 to 30 (27 to 31 nudged or lifted)
  logic        window, hold_n, lift, held;

  assign fcw_c = (fcw < FCW_MIN) ? FCW_MIN : (fcw > FCW_MAX) ? FCW_MAX : fcw;
  assign fcw_n = fcw_c + {{19{nudge[1]}}, nudge};
  assign sum   = {1'b0, r} + {1'b0, fcw_n[15:0]};

  // Below R_LIFT an edge can run one period early with the residue one period longer. Behind a carry at
  // a rising residue the edges stay lifted until R_LIFT, so the wrap's step is taken there, and a flip
  // moves one edge to the other form.
  assign window = probe && (sum[15:0] < R_LIFT);
  assign hold_n = window && !fcw_c[15] && (held || sum[16]);
  assign lift   = window && (hold_n ^ flip);
  assign n_mod  = fcw_n[20:16] + {4'b0, sum[16]} + {4'b0, hi} - {4'b0, lift};

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      r    <= 16'd0;
      p    <= 4'(fcw_c[20:16] - 5'd16);
      hi   <= 1'b0;
      held <= 1'b0;
    end else begin
      r    <= sum[15:0];
      p    <= 4'(n_mod - 5'd16);
      hi   <= lift;
      held <= hold_n;
    end
  end
endmodule

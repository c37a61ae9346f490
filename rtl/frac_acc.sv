`timescale 1ns/1ps
module frac_acc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [20:0] fcw,
  input  logic signed [1:0] nudge,  // one residue LSB off the word for one edge
  output logic [3:0]  p,
  output logic [15:0] r
);
  localparam logic [20:0] FCW_MIN = 21'h1C0000;  // 28.0
  localparam logic [20:0] FCW_MAX = 21'h1E0000;  // 30.0

  logic [20:0] fcw_c;   // clamped word
  logic [20:0] fcw_n;   // and nudged
  logic [16:0] sum;     // {carry, new residue}
  logic [4:0]  n_mod;   // N = floor(fcw) + carry, 28 to 30 (27 to 31 nudged)

  assign fcw_c = (fcw < FCW_MIN) ? FCW_MIN : (fcw > FCW_MAX) ? FCW_MAX : fcw;
  assign fcw_n = fcw_c + {{19{nudge[1]}}, nudge};
  assign sum   = {1'b0, r} + {1'b0, fcw_n[15:0]};
  assign n_mod = fcw_n[20:16] + {4'b0, sum[16]};

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      r <= 16'd0;
      p <= 4'(fcw_c[20:16] - 5'd16);
    end else begin
      r <= sum[15:0];
      p <= 4'(n_mod - 5'd16);
    end
  end
endmodule

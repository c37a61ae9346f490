`timescale 1ns/1ps
// frac_acc: first-order fractional accumulator that sets the divider modulus.
//
// Formats: fcw is unsigned 5.16 (28.0 = 21'h1C0000, 30.0 = 21'h1E0000); a word outside 28.0 to 30.0
// is clamped to the nearer end. r is the residue, unsigned 0.16 (r / 2^16 in [0, 1)). p = N - 16,
// with N = floor(fcw) + carry in {28, 29, 30} (30.0 has no fraction, so it gives N = 30 always).
//
// Timing: one update per clk (clk_log) rising edge: {c, r} <= r + fcw[15:0]; p <= floor(fcw) + c - 16.
// p and r leave from flip-flops. p_j sets the divider period that ends two reference edges later;
// r_j is the residue after the accumulation that gave p_j, and dtc_ctrl turns it into the DTC code one
// cycle later. The accumulator is r itself.
//
// Reset (synchronous, active low): r = 0, p = floor(fcw) - 16.
module frac_acc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [20:0] fcw,
  output logic [3:0]  p,
  output logic [15:0] r
);
  localparam logic [20:0] FCW_MIN = 21'h1C0000;  // 28.0
  localparam logic [20:0] FCW_MAX = 21'h1E0000;  // 30.0

  logic [20:0] fcw_c;   // clamped word
  logic [16:0] sum;     // {carry, new residue}
  logic [4:0]  n_mod;   // N = floor(fcw) + carry, 28 to 30

  assign fcw_c = (fcw < FCW_MIN) ? FCW_MIN : (fcw > FCW_MAX) ? FCW_MAX : fcw;
  assign sum   = {1'b0, r} + {1'b0, fcw_c[15:0]};
  assign n_mod = fcw_c[20:16] + {4'b0, sum[16]};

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

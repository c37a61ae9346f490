`timescale 1ns/1ps
// dtc_ctrl: DTC code from the accumulator residue, d = D_OFF + round(G x r), with its saturation flag.
//
// Formats: r is unsigned 0.16 (residue r / 2^16). G is unsigned 8.4, in DTC codes per unit residue
// (G_RST = 2400 is 150.0). G x r is 8.20 codes; it is rounded half up to an integer code.
// d is 8 bits; D_OFF (4 codes) keeps room below the code for a later +-1 LSB dither at r = 0.
// Above 255 the code holds at 255 and d_sat is set for that cycle.
//
// Timing: r comes registered from frac_acc, and d is registered from it, so the code written at cycle
// j + 1 is D_OFF + G r_j: the DTC code lags the modulus p by exactly one logic cycle, as the divider
// edge it delays ends the period that p_j set. A write of G (g_wr) reaches d one cycle later.
//
// The gain adaptation (sign-sign LMS on G) is not built yet: G holds its value between writes.
//
// Reset (synchronous, active low): G = G_RST, d = D_OFF, d_sat = 0.
module dtc_ctrl #(
  parameter logic [7:0]  D_OFF = 8'd4,
  parameter logic [11:0] G_RST = 12'd2400
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] r,
  input  logic        g_wr,
  input  logic [11:0] g_in,
  output logic [7:0]  d,
  output logic        d_sat,
  output logic [11:0] g
);
  logic [27:0] prod;    // G x r, 8.20 codes
  logic [8:0]  code;    // round(G x r), 0 to 256
  logic [9:0]  sum;     // D_OFF + code, 0 to 511

  always_comb begin
    prod = g * r;
    code = 9'(({1'b0, prod} + 29'h0080000) >> 20);  // + 1/2 code (a carry bit), drop 20 fraction bits
    sum  = {2'b0, D_OFF} + {1'b0, code};
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      g     <= G_RST;
      d     <= D_OFF;
      d_sat <= 1'b0;
    end else begin
      if (g_wr) g <= g_in;
      d     <= (sum > 10'd255) ? 8'd255 : sum[7:0];
      d_sat <= (sum > 10'd255);
    end
  end
endmodule

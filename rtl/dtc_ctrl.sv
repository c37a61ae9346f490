`timescale 1ns/1ps
module dtc_ctrl #(
  parameter logic [7:0]  D_OFF = 8'd4,
  parameter logic [11:0] G_RST = 12'd2400,
  parameter logic [11:0] G_MIN = 12'd1024,
  parameter logic [11:0] G_MAX = 12'd4000,
  parameter int          HP_SH = 3
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       r,
  input  logic              frac_zero,
  input  logic              lms_en,
  input  logic [3:0]        mu,
  input  logic [1:0]        fast,
  input  logic              bb,
  input  logic              dither_en,
  input  logic signed [1:0] dither,
  input  logic              g_wr,
  input  logic [11:0]       g_in,
  output logic [7:0]        d,
  output logic              d_sat,
  output logic [11:0]       g
);
  localparam logic [23:0] ACC_MIN = {G_MIN, 12'd0};
  localparam logic [23:0] ACC_MAX = {G_MAX, 12'd0};

  logic [23:0]        acc;       // G in 2^-16 codes
  logic [27:0]        prod;
  logic [8:0]         code;
  logic signed [10:0] sum;
  logic               clip, clip_q, at_rail;

  logic [15:0]        r_q;       // residue behind the code in d
  logic signed [21:0] hp;        // r high-passed, 2^-20
  logic signed [21:0] hp_n;
  logic signed [16:0] dr;
  logic signed [21:0] step;
  logic signed [25:0] acc_n;
  logic               small_h, learn;

  assign g = acc[23:12];

  // code
  assign prod = g * r;
  assign code = 9'(({1'b0, prod} + 29'h0080000) >> 20);
  assign sum  = $signed({3'b0, D_OFF}) + $signed({2'b0, code}) + (dither_en ? $signed({{9{dither[1]}}, dither}) : 11'sd0);
  assign clip = (sum < 0) || (sum > 11'sd255);

  // the loop's own phase-error response: first order, corner near the 2 MHz unity gain
  assign dr   = $signed({1'b0, r}) - $signed({1'b0, r_q});
  assign hp_n = hp - (hp >>> HP_SH) + ($signed({{5{dr[16]}}, dr}) <<< 4);

  // lms: e = -1 when bb, G falls when e and hp agree
  assign step    = (fast == 2'd0) ? hp >>> ({1'b0, mu} + 5'd4) : hp >>> (5'd5 - {3'b0, fast});
  assign small_h = (hp < 22'sd262144) && (hp > -22'sd262144);
  assign learn   = lms_en && !frac_zero && !clip_q && !(fast != 2'd0 && small_h);
  assign acc_n   = bb ? $signed({2'b0, acc}) + $signed({{4{step[21]}}, step}) : $signed({2'b0, acc}) - $signed({{4{step[21]}}, step});
  assign at_rail = (g <= G_MIN) || (g >= G_MAX);

  assign d_sat = clip_q || (lms_en && at_rail);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      acc    <= {G_RST, 12'd0};
      d      <= D_OFF;
      clip_q <= 1'b0;
      r_q    <= 16'd0;
      hp     <= 22'sd0;
    end else begin
      d      <= (sum < 0) ? 8'd0 : (sum > 11'sd255) ? 8'd255 : sum[7:0];
      clip_q <= clip;
      r_q    <= r;
      hp     <= frac_zero ? 22'sd0 : hp_n;

      // bb judges the code in d, made from r_q, whose high-pass is hp
      if (g_wr)
        acc <= {g_in, 12'd0};
      else if (learn)
        acc <= (acc_n < $signed({2'b0, ACC_MIN})) ? ACC_MIN :
               (acc_n > $signed({2'b0, ACC_MAX})) ? ACC_MAX : acc_n[23:0];
    end
  end
endmodule

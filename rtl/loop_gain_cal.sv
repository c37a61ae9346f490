`timescale 1ns/1ps
module loop_gain_cal #(
  parameter logic [14:0] SEED      = 15'h2B5D,
  parameter int          WIN_SH    = 11,
  parameter logic [11:0] KT_TARGET = 12'd1504,
  parameter logic [11:0] CODES_RST = 12'd1381,
  parameter logic [7:0]  GAIN_MIN  = 8'd16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              en,
  input  logic              bb,
  input  logic              d_sat,
  input  logic [11:0]       g,
  input  logic [11:0]       codes,
  output logic signed [1:0] dither,
  output logic [7:0]        gain,
  output logic              cal_range
);
  // KT_TARGET is K_bb T_dco for the 36.2 kHz step, which spans CODES_RST linear codes in 1/32 of a
  // word; the target follows the codes measured: 2^18 KT_TARGET codes / CODES_RST
  localparam logic [19:0] KT_PER_CODE = 20'(({KT_TARGET, 18'd0} + {18'd0, CODES_RST >> 1}) / {18'd0, CODES_RST});

  // loop gain per unit correlation, (2/sqrt(pi)) a (3/4 + exp(-a^2)/4) with a = erfinv(m), 1.12
  function automatic logic [12:0] corr_at(input logic [4:0] i);
    case (i)
      5'd0: corr_at = 13'd0;
      5'd1: corr_at = 13'd256;
      5'd2: corr_at = 13'd513;
      5'd3: corr_at = 13'd770;
      5'd4: corr_at = 13'd1028;
      5'd5: corr_at = 13'd1289;
      5'd6: corr_at = 13'd1552;
      5'd7: corr_at = 13'd1820;
      5'd8: corr_at = 13'd2092;
      5'd9: corr_at = 13'd2372;
      5'd10: corr_at = 13'd2664;
      5'd11: corr_at = 13'd2971;
      5'd12: corr_at = 13'd3305;
      5'd13: corr_at = 13'd3682;
      5'd14: corr_at = 13'd4147;
      5'd15: corr_at = 13'd4834;
      default: corr_at = 13'd6925;
    endcase
  endfunction

  logic [14:0]              lfsr;
  logic signed [1:0]        x_q;
  logic signed [WIN_SH+1:0] acc, m_q;
  logic [WIN_SH:0]          cnt;
  logic                     take, last;
  logic signed [WIN_SH+1:0] ex;
  logic [3:0]               bit_n;

  logic [4:0]               idx;
  logic [3:0]               m_top;
  logic [WIN_SH-5:0]        m_frac;
  logic                     m_one;
  logic [7:0]               target_lo;
  logic [WIN_SH-5:0]        frac;
  logic [12:0]              lo_v, hi_v;
  logic [12:0]              step;
  logic [WIN_SH+8:0]        slope;
  logic [12:0]              corr;
  logic [24:0]              qv;
  logic [29:0]              rem, num;
  logic [33:0]              den;
  logic [8:0]               quot;
  logic [3:0]               phase;
  logic                     over;
  logic [8:0]               target;
  logic [7:0]               clamped;
  logic                     out_of_range;
  logic [7:0]               avg;

  // dither: nonzero one cycle in four, random sign
  assign dither = (lfsr[0] && lfsr[1]) ? (lfsr[2] ? -2'sd1 : 2'sd1) : 2'sd0;

  // bb judges the code that took the previous cycle's dither
  assign take = en && (x_q != 2'sd0) && !d_sat;
  assign last = take && (cnt == {1'b0, {WIN_SH{1'b1}}});
  assign ex   = (bb ^ x_q[1]) ? -1 : 1;

  assign m_top     = m_q[WIN_SH-1 -: 4];
  assign m_frac    = m_q[WIN_SH-5:0];
  assign m_one     = m_q[WIN_SH];
  assign target_lo = target[7:0];

  // correction of the measured correlation
  always_comb begin
    if (m_q <= 0) begin
      idx  = 5'd0;
      frac = '0;
    end else if (m_one) begin
      idx  = 5'd16;
      frac = '0;
    end else begin
      idx  = {1'b0, m_top};
      frac = m_frac;
    end
    lo_v  = corr_at(idx);
    hi_v  = corr_at((idx == 5'd16) ? idx : idx + 5'd1);
    step  = hi_v - lo_v;
    slope = step * frac;
    corr  = lo_v + 13'(slope >> (WIN_SH - 4));
  end

  // gain = 64 KT_TARGET / (corr G), held within GAIN_MIN to 255
  always_comb begin
    bit_n        = (phase >= 4'd3 && phase <= 4'd11) ? 4'd11 - phase : 4'd0;
    den          = {9'd0, qv} << bit_n;
    target       = over ? 9'd511 : quot;
    out_of_range = (m_q <= 0) || (target > 9'd255) || (target < {1'b0, GAIN_MIN});
    clamped      = (m_q <= 0 || target > 9'd255) ? 8'd255 :
                   (target < {1'b0, GAIN_MIN}) ? GAIN_MIN : target_lo;
    avg          = 8'(({1'b0, gain} + {1'b0, clamped} + 9'd1) >> 1);
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      lfsr      <= SEED;
      x_q       <= 2'sd0;
      acc       <= '0;
      cnt       <= '0;
      m_q       <= '0;
      qv        <= '0;
      rem       <= '0;
      num       <= '0;
      quot      <= '0;
      over      <= 1'b0;
      phase     <= 4'd0;
      gain      <= 8'd64;
      cal_range <= 1'b0;
    end else begin
      lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      x_q  <= dither;

      // window of 2^WIN_SH dithered samples
      if (!en) begin
        acc <= '0;
        cnt <= '0;
      end else if (last) begin
        m_q <= acc + ex;
        acc <= '0;
        cnt <= '0;
      end else if (take) begin
        acc <= acc + ex;
        cnt <= cnt + 1'b1;
      end

      // restoring division, one quotient bit a cycle
      case (phase)
        4'd0: if (last) phase <= 4'd1;
        4'd1: begin
          qv    <= 25'(corr * g);
          num   <= 30'({10'd0, KT_PER_CODE} * {18'd0, codes});
          phase <= 4'd2;
        end
        4'd2: begin
          rem   <= num;
          quot  <= '0;
          over  <= (qv == 25'd0) || ({4'd0, num} >= ({9'd0, qv} << 9));
          phase <= 4'd3;
        end
        4'd12: begin
          gain      <= avg;
          cal_range <= out_of_range;
          phase     <= 4'd0;
        end
        default: begin
          if ({4'd0, rem} >= den) begin
            rem         <= 30'({4'd0, rem} - den);
            quot[bit_n] <= 1'b1;
          end
          phase <= phase + 4'd1;
        end
      endcase
    end
  end
endmodule

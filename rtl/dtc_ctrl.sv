`timescale 1ns/1ps
module dtc_ctrl #(
  parameter logic [7:0]  D_OFF     = 8'd4,
  parameter logic [11:0] G_RST     = 12'd2957,  // typical G at 28.75, as sprig_core
  parameter logic [11:0] G_MIN     = 12'd1024,
  parameter logic [11:0] G_MAX     = 12'd4000,
  parameter int          HP_SH     = 3,
  parameter logic [9:0]  INV_28    = 10'd585,   // 1/word in 2^-14, minimax line over 28 to 30, within 0.2%
  parameter logic [5:0]  INV_SLOPE = 6'd20,
  parameter logic [3:0]  WRAPS     = 4'd8,
  parameter logic [11:0] RUN_C0    = 12'd463,
  parameter logic [7:0]  RUN_C1    = 8'd16,
  parameter logic [7:0]  PROBES    = 8'd64
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       r,
  input  logic              hi,
  input  logic              frac_zero,
  input  logic              lms_en,
  input  logic [3:0]        mu,
  input  logic [1:0]        fast,
  input  logic              bb,
  input  logic              dither_en,
  input  logic signed [1:0] dither,
  input  logic              g_wr,
  input  logic [11:0]       g_in,
  input  logic [20:0]       word,
  input  logic              reload,
  input  logic              restart,
  input  logic              lock,
  output logic [7:0]        d,
  output logic              d_sat,
  output logic [11:0]       g,
  output logic              probing,
  output logic              flip,
  output logic              skip
);
  localparam logic [23:0] ACC_MIN  = {G_MIN, 12'd0};
  localparam logic [23:0] ACC_MAX  = {G_MAX, 12'd0};
  localparam logic [20:0] WORD_MIN = 21'h1C0000;
  localparam logic [20:0] WORD_MAX = 21'h1E0000;

  logic [23:0]        acc;       // G in 2^-16 codes
  logic [16:0]        rx;        // residue, r + 1 on a lifted edge
  logic [28:0]        prod;
  logic [8:0]         code;
  logic signed [10:0] sum;
  logic               clip, clip_q, at_rail;

  logic [16:0]        r_q;       // residue behind the code in d
  logic signed [21:0] hp;        // r high-passed, 2^-20
  logic signed [21:0] hp_n;
  logic signed [17:0] dr;
  logic signed [21:0] step;
  logic signed [26:0] step_x, acc_l, acc_w, acc_n;
  logic               small_h, learn;

  logic [17:0]        above, above_g;   // word and G's word, less 28.0
  logic [23:0]        inv_x;
  logic signed [12:0] dw;                // 2^-10
  logic [9:0]         inv;
  logic signed [23:0] dw_inv;
  logic signed [15:0] ratio;             // (new - old) / new, 2^-16
  logic signed [28:0] scale;
  logic signed [26:0] acc_s;
  logic [2:0]         reload_q;
  logic               scaled;

  logic               jump, jump_q, rise_q;
  logic [3:0]         wraps;
  logic               run_on, run_bb, run_up;
  logic [6:0]         run_len;
  logic [6:0]         run_cap, cap;
  logic [1:0]         run_sh, sh;
  logic [11:0]        coef, coef_n;
  logic               wrap_on, run_new, run_more, wrap_go, up;
  logic [15:0]        wrap_inc;
  logic signed [26:0] wrap_step;

  logic               slow, probe_go;
  logic [7:0]         probes;
  logic [14:0]        lfsr;
  logic [1:0]         flip_q;    // flips behind r_q and at bb
  logic [2:0]         probe_sh, probe_sh_n;
  logic               skip_q, flip_bb, probe_dir, probe_up;
  logic signed [21:0] flip_hp;

  assign g = acc[23:12];

  // code
  assign rx   = {hi, r};
  assign prod = g * rx;
  assign code = 9'(({1'b0, prod} + 30'h0080000) >> 20);
  assign sum  = $signed({3'b0, D_OFF}) + $signed({2'b0, code}) + (dither_en ? $signed({{9{dither[1]}}, dither}) : 11'sd0);
  assign clip = (sum < 0) || (sum > 11'sd255);

  // the loop's own phase-error response: first order, corner near the 2 MHz unity gain
  assign dr   = $signed({1'b0, rx}) - $signed({1'b0, r_q});
  assign hp_n = hp - (hp >>> HP_SH) + ($signed({{4{dr[17]}}, dr}) <<< 4);

  // lms: e = -1 when bb, G falls when e and hp agree
  assign step    = probe_go ? flip_hp >>> probe_sh_n :
                   (fast == 2'd0) ? hp >>> ({1'b0, mu} + 5'd4) : hp >>> (5'd5 - {3'b0, fast});
  assign small_h = (hp < 22'sd262144) && (hp > -22'sd262144);
  assign learn   = lms_en && !frac_zero && !clip_q && !(fast != 2'd0 && small_h) && !(lock && wraps != 4'd0) &&
                   !probing;
  assign at_rail = (g <= G_MIN) || (g >= G_MAX);

  assign d_sat = clip_q || (lms_en && at_rail);

  // G per DCO period goes with 1/word: G (1 - (new - old) / new)
  assign above  = (word <= WORD_MIN) ? 18'd0 : (word >= WORD_MAX) ? 18'h20000 : 18'(word - WORD_MIN);
  assign inv_x  = {18'd0, INV_SLOPE} * {6'd0, above};
  assign dw_inv = dw * $signed({1'b0, inv});
  assign scale  = $signed({1'b0, g}) * ratio;
  assign acc_s  = $signed({3'b0, acc}) - 27'(scale >>> 4);

  // Wrap gear. A wrap (the residue stepping by half a period or more) steps the time error by the G error
  // times that step, and the loop slews it out in a run of one sign. The first WRAPS wraps in lock after
  // a start move G along the run by G (RUN_C0 + RUN_C1 k) 2^-20 in its k-th cycle, which is half the G
  // error that the model's loop shows for a run of that length at tt, ss_hot and ff_cold before the
  // loop-gain calibration has moved. One run also carries the loop's own wander (1.5% of G at tt, 3.5% at
  // ss_hot), so from the fourth wrap the step halves every second wrap, and from the third a run counts
  // 48 cycles at most (4% of G) to keep a stray long run from undoing the first two.
  always_comb begin
    case (WRAPS - wraps)
      4'd0, 4'd1: begin sh = 2'd0; cap = 7'd127; end
      4'd2:       begin sh = 2'd0; cap = 7'd48; end
      4'd3, 4'd4: begin sh = 2'd1; cap = 7'd48; end
      4'd5, 4'd6: begin sh = 2'd2; cap = 7'd48; end
      default:    begin sh = 2'd3; cap = 7'd48; end
    endcase
  end

  assign jump      = (dr >= 18'sd32768) || (dr <= -18'sd32768);
  assign wrap_on   = lms_en && lock && !frac_zero && !clip_q && !slow;
  assign run_new   = wrap_on && jump_q && wraps != 4'd0;
  assign run_more  = wrap_on && run_on && !jump_q && bb == run_bb && run_len != run_cap;
  assign wrap_go   = run_new || run_more;
  assign up        = run_new ? (bb == rise_q) : run_up;
  assign coef_n    = (run_new ? RUN_C0 : coef) + {4'd0, RUN_C1};
  assign wrap_inc  = 16'(({12'd0, g} * {12'd0, coef_n}) >> 8);
  assign wrap_step = $signed({11'd0, wrap_inc >> (run_new ? sh : run_sh)});

  assign step_x  = $signed({{5{step[21]}}, step});
  assign acc_l   = !(learn || probe_go) ? $signed({3'b0, acc}) :
                   (probe_go ? flip_bb : bb) ? $signed({3'b0, acc}) + step_x : $signed({3'b0, acc}) - step_x;
  assign acc_w   = !wrap_go ? acc_l : up ? acc_l + wrap_step : acc_l - wrap_step;
  assign scaled  = reload_q[2];
  assign acc_n   = scaled ? acc_s : acc_w;

  // Probe gear, in place of the wrap gear within 2^-8 of an integer word, where a wrap comes every 256
  // edges or more and the first one steps the time error by the whole G error (80 ps at ss_hot). In lock
  // there, frac_acc keeps the edges behind a carry lifted (one period early, r + 1) up to r = 3/16, and
  // about one edge in five is flipped to the other form. A flip moves one edge by the G error, the loop
  // filter skips its decision, and where it differs from the next edge's decision G moves by hp 2^-1 in
  // the flipped edge's sense. Each change of sense halves the move, down to 2^-6. After PROBES moves the
  // mu gear takes over, and the wrap's own step, at r = 3/16, comes with G already learnt.
  assign slow       = word >= WORD_MIN && word < WORD_MAX && word[15:0] != 16'd0 &&
                      (word[15:0] <= 16'h0100 || word[15:0] >= 16'hFF00);
  assign probing    = lms_en && lock && slow && probes != PROBES;
  assign flip       = probing && lfsr[1:0] == 2'd0 && !flip_q[0];
  assign skip       = flip_q[1] && jump_q;
  assign probe_go   = probing && skip_q && bb != flip_bb && !clip_q;
  assign probe_up   = flip_bb ^ flip_hp[21];
  assign probe_sh_n = (probes != 8'd0 && probe_up != probe_dir && probe_sh != 3'd6) ? probe_sh + 3'd1 : probe_sh;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      probes    <= 8'd0;
      lfsr      <= 15'h2B5D;
      flip_q    <= 2'd0;
      probe_sh  <= 3'd1;
      probe_dir <= 1'b0;
      skip_q    <= 1'b0;
      flip_bb   <= 1'b0;
      flip_hp   <= 22'sd0;
    end else begin
      lfsr      <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      flip_q    <= {flip_q[0], flip};
      skip_q    <= skip;
      if (skip) begin
        flip_bb <= bb;
        flip_hp <= hp;
      end
      if (reload || restart) begin
        probes   <= 8'd0;
        probe_sh <= 3'd1;
      end else if (probe_go) begin
        probes    <= probes + 8'd1;
        probe_dir <= probe_up;
        probe_sh  <= probe_sh_n;
      end
    end
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      acc      <= {G_RST, 12'd0};
      d        <= D_OFF;
      clip_q   <= 1'b0;
      r_q      <= 17'd0;
      hp       <= 22'sd0;
      above_g  <= above;
      dw       <= 13'sd0;
      inv      <= INV_28;
      ratio    <= 16'sd0;
      reload_q <= 3'd0;
      jump_q   <= 1'b0;
      rise_q   <= 1'b0;
      wraps    <= WRAPS;
      run_on   <= 1'b0;
      run_bb   <= 1'b0;
      run_up   <= 1'b0;
      run_len  <= 7'd0;
      run_sh   <= 2'd0;
      run_cap  <= 7'd0;
      coef     <= RUN_C0;
    end else begin
      d        <= (sum < 0) ? 8'd0 : (sum > 11'sd255) ? 8'd255 : sum[7:0];
      clip_q   <= clip;
      r_q      <= rx;
      hp       <= frac_zero ? 22'sd0 : hp_n;
      jump_q   <= jump && !frac_zero;
      rise_q   <= !dr[17];

      // The word follows a write one edge late, so the scale runs over the next three edges.
      reload_q <= {reload_q[1:0], reload};
      dw       <= 13'(($signed({1'b0, above}) - $signed({1'b0, above_g})) >>> 6);
      inv      <= INV_28 - 10'(inv_x >> 16);
      ratio    <= 16'(dw_inv >>> 8);
      if (scaled) above_g <= above;

      // A new word scales G, which keeps what the LMS has learnt of the DTC step. A search keeps G as
      // it is, and either restarts the wrap gear.
      if (reload || restart) wraps <= WRAPS;
      else if (frac_zero || slow) wraps <= 4'd0;
      else if (run_new) wraps <= wraps - 4'd1;

      run_on  <= wrap_go;
      if (wrap_go) coef <= coef_n;
      run_len <= run_new ? 7'd1 : run_more ? run_len + 7'd1 : 7'd0;
      if (run_new) begin
        run_bb  <= bb;
        run_up  <= up;
        run_sh  <= sh;
        run_cap <= cap;
      end

      // bb judges the code in d, made from r_q, whose high-pass is hp
      if (g_wr)
        acc <= {g_in, 12'd0};
      else if (learn || probe_go || wrap_go || scaled)
        acc <= (acc_n < $signed({3'b0, ACC_MIN})) ? ACC_MIN :
               (acc_n > $signed({3'b0, ACC_MAX})) ? ACC_MAX : acc_n[23:0];
    end
  end
endmodule

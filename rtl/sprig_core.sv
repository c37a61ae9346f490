`timescale 1ns/1ps
module sprig_core #(
  parameter logic [7:0]  CTRL_RST = 8'h01,
  parameter logic [20:0] FCW_RST  = 21'h1CC000,
  parameter logic [7:0]  BETA_RST = 8'd30,
  parameter logic [7:0]  KI_RST   = 8'd60,
  parameter logic [1:0]  A_RST    = 2'd1,
  parameter logic [3:0]  MU_RST   = 4'd3,
  // Typical G at FCW_RST, 16 / (f_ref lsb word), lsb = 1.882 ps the least-squares slope of the tt delay
  // table over codes 4 to 200 (those in use)
  parameter logic [11:0] G_RST    = 12'((64'd85027 << 16) / 64'(FCW_RST)),
  parameter logic [5:0]  BAND_RST = 6'd32,
  parameter logic [10:0] FINE_RST = 11'd1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bb,
  input  logic        ck8,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [5:0]  cb,
  output logic [14:0] ft,
  output logic [6:0]  fb,
  output logic [3:0]  p,
  output logic [7:0]  d,
  output logic        div_rst,
  output logic        lock
);
  localparam logic [20:0] FCW_MIN = 21'h1C0000;
  localparam logic [20:0] FCW_MAX = 21'h1E0000;
  // linear codes 1/32 of a word spans at the 36.2 kHz step the calibration's target was set for
  localparam logic [11:0] CODES_RST = 12'd1381;

  // registers
  logic [7:0]  ctrl, ctrl_reg;
  logic [20:0] fcw, fcw_reg;
  logic        fcw_wr;
  logic [7:0]  beta, ki;
  logic [1:0]  a_sh;
  logic [3:0]  mu;
  logic [1:0]  fast;
  logic        pull;
  logic [14:0] probe_lfsr;
  logic        probe_on, probe_late;
  logic signed [1:0] nudge;
  logic        g_wr;
  logic [11:0] g_in;
  logic [5:0]  band_preset, band_reg;
  logic [10:0] fine_preset, fine_reg;
  logic [10:0] hop_fine;
  logic [12:0] fine_per_word;

  // loop
  logic [20:0] word;
  logic [15:0] r;
  logic        r_hi, probing, flip, skip;
  logic [3:0]  p_acc;
  logic        acc_run, p_zero, frac_zero, tracking;
  logic        hold, load, take;
  logic [10:0] load_fine;
  logic [20:0] i_take;
  logic [1:0]  gear;
  logic [20:0] integ;
  logic [10:0] fine, fine_next;
  logic [14:0] ft_next;
  logic [6:0]  fb_next;
  logic [5:0]  band;
  logic [7:0]  beta_eff, ki_eff;
  logic [9:0]  beta_prod, ki_prod;
  logic        d_sat;
  logic [11:0] g;
  logic signed [1:0] dither;
  logic [7:0]  gain;
  logic        cal_range;
  logic [11:0] word_codes;

  // sequencer and counter
  logic        count_start, count_done;
  logic [7:0]  count_window;
  logic [15:0] count, last_count;
  logic [3:0]  state;
  logic        no_band, gear_timeout, lol_seen, fail;

  // read through the filter's ports by benches
  /* verilator lint_off UNUSEDSIGNAL */
  logic [20:0] y, code;
  /* verilator lint_on UNUSEDSIGNAL */

  apb_regs #(
    .CTRL_RST(CTRL_RST), .FCW_RST(FCW_RST), .BETA_RST(BETA_RST), .KI_RST(KI_RST), .A_RST(A_RST),
    .MU_RST(MU_RST), .G_RST(G_RST), .BAND_RST(BAND_RST), .FINE_RST(FINE_RST)
  ) u_regs (
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .clk(clk), .rst_n(rst_n), .ctrl(ctrl_reg), .fcw(fcw_reg), .fcw_wr(fcw_wr), .beta(beta), .ki(ki),
    .a_sh(a_sh), .mu(mu), .g_wr(g_wr), .g_in(g_in), .band_preset(band_reg), .fine_preset(fine_reg),
    .hop_fine(hop_fine), .fine_per_word(fine_per_word),
    .lock(lock), .state(state), .band(cb), .fine(fine), .gear(gear), .no_band(no_band), .d_sat(d_sat),
    .cal_range(cal_range), .gear_timeout(gear_timeout), .lol_seen(lol_seen), .fail(fail), .g(g),
    .gain(gain), .count(last_count), .word_codes(word_codes)
  );

  // The register block's outputs are unknown until its own first reset edge, so the core takes the reset
  // values directly while in reset: one reset edge then starts it, as before.
  assign ctrl        = rst_n ? ctrl_reg : CTRL_RST;
  assign fcw         = rst_n ? fcw_reg : FCW_RST;
  assign band_preset = rst_n ? band_reg : BAND_RST;
  assign fine_preset = rst_n ? fine_reg : FINE_RST;

  sequencer #(.CODES_RST(CODES_RST)) u_seq (
    .clk(clk), .rst_n(rst_n), .run(ctrl[0]), .manual(ctrl[1]), .gear_sel(ctrl[3:2]), .lol_en(ctrl[7]), .lms_on(ctrl[4]),
    .fcw(fcw), .fcw_wr(fcw_wr), .band_preset(band_preset), .fine_preset(fine_preset),
    .hop_fine(hop_fine), .fine_per_word(fine_per_word), .bb(bb),
    .integ(integ), .fine(fine), .d_sat(d_sat), .count(count), .count_done(count_done),
    .count_start(count_start), .count_window(count_window), .band(band), .word(word), .acc_run(acc_run),
    .p_zero(p_zero), .hold(hold), .load(load), .load_fine(load_fine), .take(take), .i_take(i_take),
    .gear(gear), .pull(pull), .div_rst(div_rst), .lock(lock), .state(state), .no_band(no_band),
    .gear_timeout(gear_timeout), .lol_seen(lol_seen), .fail(fail), .last_count(last_count),
    .word_codes(word_codes)
  );

  freq_count u_count (
    .clk(clk), .rst_n(rst_n), .ck8(ck8), .start(count_start), .window(count_window), .count(count),
    .done(count_done)
  );

  frac_acc u_acc (
    .clk(clk), .rst_n(rst_n && acc_run), .fcw(word), .nudge(nudge), .probe(probing), .flip(flip), .p(p_acc),
    .r(r), .hi(r_hi)
  );

  // a word of 30.0 or outside 28.0 to 30.0 runs as an integer
  assign frac_zero = (word[15:0] == 16'd0) || (word >= FCW_MAX) || (word < FCW_MIN);
  assign tracking  = (state == 4'd7) || (state == 4'd8);
  // At an integer word the residue is 0 and the LMS could not learn G, which the loop-gain calibration
  // needs. While locked there, an edge now and then is made one DCO period early (word less one residue
  // LSB) and the next one period late (word plus one LSB): the average word is exact, and the early edge
  // is delayed by G r codes, r = 1 - 2^-16, so the LMS learns G from it as at a fractional word.
  assign probe_on = ctrl[4] && frac_zero && (state == 4'd8);
  assign nudge    = probe_late ? 2'sd1 : (probe_on && probe_lfsr[2:0] == 3'd0) ? -2'sd1 : 2'sd0;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      probe_lfsr <= 15'h4C31;
      probe_late <= 1'b0;
    end else begin
      probe_lfsr <= {probe_lfsr[13:0], probe_lfsr[14] ^ probe_lfsr[13]};
      probe_late <= (nudge == -2'sd1);
    end
  end

  assign fast = (state != 4'd6) ? 2'd0 : (gear == 2'd2) ? 2'd3 : (gear == 2'd1) ? 2'd2 : 2'd1;

  // a search ends in PRESET (4), where the wrap gear restarts
  dtc_ctrl #(.G_RST(G_RST)) u_dtc (
    .clk(clk), .rst_n(rst_n), .r(r), .hi(r_hi), .frac_zero(frac_zero && !probe_on), .lms_en(ctrl[4] && (tracking || state == 4'd6)), .mu(mu), .fast(fast), .bb(bb),
    .dither_en(ctrl[6]), .dither(dither), .g_wr(g_wr), .g_in(g_in), .word(word), .reload(fcw_wr),
    .restart(state == 4'd4), .lock(lock), .d(d), .d_sat(d_sat), .g(g), .probing(probing), .flip(flip),
    .skip(skip)
  );

  loop_gain_cal #(.CODES_RST(CODES_RST)) u_cal (
    .clk(clk), .rst_n(rst_n), .en(ctrl[5] && tracking), .bb(bb), .d_sat(d_sat), .g(g), .codes(word_codes),
    .dither(dither),
    .gain(gain), .cal_range(cal_range)
  );

  // gains scaled by the calibration, 64 = 1.0
  always_comb begin
    beta_prod = 10'(({8'b0, beta} * {8'b0, gain}) >> 6);
    ki_prod   = 10'(({8'b0, ki} * {8'b0, gain}) >> 6);
    beta_eff  = (beta_prod > 10'd255) ? 8'd255 : 8'(beta_prod);
    ki_eff    = (ki_prod > 10'd255) ? 8'd255 : 8'(ki_prod);
  end

  // a flipped edge's decision is the probe gear's alone
  loop_filter u_lf (
    .clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold || skip), .load(load), .take(take), .i_take(i_take),
    .fine_preset(load_fine), .gear(gear), .pull(pull), .beta(beta_eff), .ki(ki_eff), .a_sh(a_sh),
    .integ(integ), .y(y), .code(code), .fine(fine), .fine_next(fine_next)
  );

  fine_decode u_dec (
    .fine(fine_next), .ft(ft_next), .fb(fb_next)
  );

  // code lines
  always_ff @(posedge clk) begin
    cb <= band;
    ft <= ft_next;
    fb <= fb_next;
  end

  assign p = p_zero ? 4'd0 : p_acc;
endmodule

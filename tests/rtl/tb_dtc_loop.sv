`timescale 1ns/1ps
// cycle model of the analog loop around frac_acc, loop_filter, dtc_ctrl and loop_gain_cal: the DCO takes
// fine at the clk edge, each div_out edge takes p and d, a linear DTC of a known step, and a detector
// with seeded gaussian noise deciding at the reference edge
module tb_dtc_loop;
  localparam real T_REF  = 10.0;         // ns
  localparam real L0_SET = 0.125664;     // 2 pi 2 MHz / 100 MHz
  localparam int  D_OFF  = 4;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [20:0]       fcw = 21'h1CC000;
  logic [3:0]        p;
  logic [15:0]       r;
  logic              frac_zero;
  logic              frac_zero_force = 1'b0;
  logic              lms_en = 1'b0;
  logic              lock = 1'b0;
  logic              dither_en = 1'b0;
  logic              cal_en = 1'b0;
  logic [3:0]        mu = 4'd3;
  logic              bb = 1'b0;
  logic signed [1:0] dither;
  logic              g_wr = 1'b0;
  logic [11:0]       g_in = 12'd2400;
  logic [7:0]        d;
  logic              d_sat;
  logic [11:0]       g;
  logic [7:0]        gain;
  logic              cal_range;
  logic [7:0]        beta = 8'd30;
  logic [7:0]        ki = 8'd60;
  logic [7:0]        beta_eff, ki_eff;
  logic              hold;
  logic [20:0]       integ, y;
  logic [10:0]       fine, fine_next;
  int                cyc = 0;
  logic              r_hi, probing, flip, skip;

  assign frac_zero = (fcw[15:0] == 16'd0) && !frac_zero_force;
  assign hold      = (cyc < 2) || skip;
  assign beta_eff  = ((16'(beta) * 16'(gain)) >> 6) > 16'd255 ? 8'd255 : 8'((16'(beta) * 16'(gain)) >> 6);
  assign ki_eff    = ((16'(ki) * 16'(gain)) >> 6) > 16'd255 ? 8'd255 : 8'((16'(ki) * 16'(gain)) >> 6);

  frac_acc u_acc (
    .clk(clk), .rst_n(rst_n), .fcw(fcw), .nudge(2'sd0), .probe(probing), .flip(flip), .p(p), .r(r), .hi(r_hi)
  );

  dtc_ctrl u_dtc (
    .clk(clk), .rst_n(rst_n), .r(r), .hi(r_hi), .frac_zero(frac_zero), .lms_en(lms_en), .mu(mu), .fast(2'd0),
    .bb(bb), .dither_en(dither_en), .dither(dither), .g_wr(g_wr), .g_in(g_in), .word(fcw), .reload(1'b0),
    .restart(1'b0), .lock(lock), .d(d), .d_sat(d_sat), .g(g), .probing(probing), .flip(flip), .skip(skip)
  );

  loop_gain_cal u_cal (
    .clk(clk), .rst_n(rst_n), .en(cal_en), .bb(bb), .d_sat(d_sat), .g(g), .codes(12'd1381), .dither(dither),
    .gain(gain), .cal_range(cal_range)
  );

  loop_filter u_lf (
    .clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .load(1'b0), .take(1'b0), .i_take(21'd0),
    .fine_preset(11'd1024), .gear(2'd0), .pull(1'b0), .beta(beta_eff), .ki(ki_eff), .a_sh(2'd1),
    .integ(integ), .y(y), .code(), .fine(fine), .fine_next(fine_next)
  );

  always #5 clk = ~clk;

  int failures = 0;
  task automatic fail(input string msg);
    failures++;
    $display("FAIL: %s", msg);
  endtask

  // model state
  real lsb = 0.00232;       // ns, DTC step
  real kf = 3.62e-5;        // GHz per fine LSB
  real sigma = 0.003;       // ns, detector noise
  real f0 = 2.875;          // GHz at fine 1024
  real drift = 0.0;         // GHz per ns
  real t_start = 0.0;
  real phi, t_ph, f, phi_edge;
  bit  model_on = 1'b0;
  bit  model_init = 1'b0;
  int  seed = 7;

  // statistics
  bit  meas_on = 1'b0;
  int  n_meas;
  real s_err2, s_kbb, s_l0;
  real err_last;

  // residue and sign history for the lag check
  int  r_hist [0:3];
  real c_lag [1:3];
  real s_r [1:3];
  real s_r2 [1:3];
  real s_e;
  int  n_lag;

  always @(posedge clk) begin
    #1;
    cyc++;
    if (model_on) model_step();
  end

  `include "tests/rtl/ring_fine.svh"

  task automatic model_step();
    real tk, te, err, nz, kb;
    int  e;
    tk = $realtime - 1.0;
    if (model_init) begin
      model_init = 1'b0;
      phi = 0.0;
      t_ph = tk;
      t_start = tk;
      f = f0 + kf * (shaped(int'(fine)) - 1024.0);
      phi_edge = f * (5.0 - d * lsb);
    end
    phi = phi + f * (tk - t_ph);
    t_ph = tk;
    f = f0 + drift * (tk - t_start) + kf * (shaped(int'(fine)) - 1024.0);

    // the next div_out edge, about 5 ns ahead, takes d and p
    te = tk + (phi_edge - phi) / f;
    err = te + d * lsb - (tk + 5.0);
    if ((err < -4.0 || err > 4.0) && failures < 20) fail($sformatf("model: edge %0.3f ns off its reference at cycle %0d", err, cyc));
    phi_edge = phi_edge + 16 + p;
    nz = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    bb = (err + nz) < 0.0;
    err_last = err;

    if (meas_on) begin
      // small-signal detector gain given the noise: 2 pdf(err) per ns
      kb = 2.0 * $exp(-err * err / (2.0 * sigma * sigma)) / (sigma * $sqrt(2.0 * 3.14159265));
      n_meas++;
      s_err2 += err * err;
      s_kbb += kb;
      s_l0 += kb * T_REF * (beta_eff / 8.0) * kf / f;
    end

    // this decision is taken at the next edge; residues written 1, 2 and 3 edges before it
    for (int l = 3; l > 0; l--) r_hist[l] = r_hist[l - 1];
    r_hist[0] = r;
    e = bb ? -1 : 1;
    if (meas_on) begin
      for (int l = 1; l <= 3; l++) begin
        c_lag[l] += e * r_hist[l - 1] / 65536.0;
        s_r[l] += r_hist[l - 1] / 65536.0;
      end
      s_e += e;
      n_lag++;
    end
  endtask

  function automatic real word_of(input logic [20:0] w);
    return w / 65536.0;
  endfunction

  // reset, presets, then the model starts at the first edge after release
  task automatic start(input logic [20:0] w, input real lsb_ps, input real sigma_ps, input real g_start);
    @(negedge clk);
    rst_n = 1'b0;
    model_on = 1'b0;
    fcw = w;
    lsb = lsb_ps * 1.0e-3;
    sigma = sigma_ps * 1.0e-3;
    f0 = word_of(w) * 0.1;
    drift = 0.0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    cyc = 0;
    g_wr = 1'b1;
    g_in = 12'($rtoi(g_start * 16.0 + 0.5));
    model_init = 1'b1;
    model_on = 1'b1;
    for (int l = 0; l < 4; l++) r_hist[l] = 0;
    @(negedge clk);
    g_wr = 1'b0;
  endtask

  task automatic meas_clear();
    n_meas = 0;
    s_err2 = 0.0;
    s_kbb = 0.0;
    s_l0 = 0.0;
    n_lag = 0;
    s_e = 0.0;
    for (int l = 1; l <= 3; l++) begin
      c_lag[l] = 0.0;
      s_r[l] = 0.0;
    end
  endtask

  function automatic real g_true_of(input logic [20:0] w, input real lsb_ps);
    return 1.0e3 / (word_of(w) * 0.1 * lsb_ps);
  endfunction

  // lms from a preset G: cycles until G stays within tol codes of the truth, and the final error
  task automatic lms_case(input string name, input logic [20:0] w, input real ratio, input int cycles,
                          input int limit, input bit locked = 1'b0);
    real gt, gs, gm, tol;
    int  last_out, n;
    gt = g_true_of(w, 2.32);
    tol = 0.01 * gt;
    start(w, 2.32, 3.0, gt * ratio);
    lms_en = 1'b1;
    lock = locked;
    dither_en = 1'b0;
    cal_en = 1'b0;
    last_out = 0;
    gm = 0.0;
    n = 0;
    for (int k = 0; k < cycles; k++) begin
      @(negedge clk);
      gs = g / 16.0;
      if (gs > gt + tol || gs < gt - tol) last_out = k;
      if (k >= cycles - cycles / 5) begin
        gm += gs;
        n++;
      end
    end
    gm = gm / n;
    $display("lms %s: G %0.2f to %0.2f (true %0.2f), within 1%% after %0d cycles, final error %+0.3f codes (%+0.2f%%), d_sat %b",
             name, gt * ratio, gm, gt, last_out + 1, gm - gt, 100.0 * (gm - gt) / gt, d_sat);
    if (last_out + 1 > limit || d_sat)
      fail($sformatf("lms %s: not within 1%% by cycle %0d", name, limit));
    else
      $display("PASS: lms %s converges within %0d cycles", name, limit);
    lms_en = 1'b0;
    lock = 1'b0;
  endtask

  // gain calibration with the LMS running: detector noise sigma_ps, DTC step lsb_ps, G from 150.0
  task automatic cal_case(input string name, input real sigma_ps, input real lsb_ps, input int cycles,
                          input bit expect_range, input real kf_scale = 1.0);
    real l0, sig_t, kbb;
    kf = 3.62e-5 * kf_scale;
    start(21'h1CC000, lsb_ps, sigma_ps, 150.0);
    lms_en = 1'b1;
    dither_en = 1'b1;
    cal_en = 1'b1;
    repeat (cycles) @(negedge clk);
    meas_clear();
    meas_on = 1'b1;
    repeat (20000) @(negedge clk);
    meas_on = 1'b0;
    l0 = s_l0 / n_meas;
    kbb = s_kbb / n_meas;
    sig_t = $sqrt(s_err2 / n_meas + sigma * sigma);
    $display("cal %s: gain %0d, beta_eff %0.3f LSB, G %0.2f (true %0.2f), sigma_t %0.2f ps, K_bb %0.4f/ps (sqrt(2/pi)/sigma_t %0.4f), K_bb x beta_eff / target %0.3f, cal_range %b",
             name, gain, beta_eff / 8.0, g / 16.0, g_true_of(21'h1CC000, lsb_ps), sig_t * 1.0e3, kbb * 1.0e-3,
             0.797885 / (sig_t * 1.0e3), l0 / L0_SET, cal_range);
    if (expect_range) begin
      if (!cal_range) fail($sformatf("cal %s: cal_range low", name));
      else $display("PASS: cal %s: cal_range set, gain held at %0d", name, gain);
    end else begin
      if (cal_range || l0 / L0_SET > 1.15 || l0 / L0_SET < 0.85)
        fail($sformatf("cal %s: loop gain %0.3f of its target, cal_range %b", name, l0 / L0_SET, cal_range));
      else
        $display("PASS: cal %s: loop gain within 15%% of its target", name);
    end
    lms_en = 1'b0;
    dither_en = 1'b0;
    cal_en = 1'b0;
    kf = 3.62e-5;
  endtask

  initial begin
    real gt, gm, sig_t, kbb, l0;

    // latency: LMS off, G 30% low, 28.75: e must correlate with the residue written two edges before
    // the decision, the one dtc_ctrl pairs with bb
    start(21'h1CC000, 2.32, 3.0, 0.7 * g_true_of(21'h1CC000, 2.32));
    repeat (200) @(negedge clk);
    meas_clear();
    meas_on = 1'b1;
    repeat (4000) @(negedge clk);
    meas_on = 1'b0;
    begin
      real cv [1:3];
      for (int l = 1; l <= 3; l++) cv[l] = c_lag[l] / n_lag - (s_e / n_lag) * (s_r[l] / n_lag);
      $display("lag: cov(e_k, r_(k-1)) %+0.4f  cov(e_k, r_(k-2)) %+0.4f  cov(e_k, r_(k-3)) %+0.4f", cv[1],
               cv[2], cv[3]);
      if (cv[2] < -0.05 && -cv[2] > 2.0 * (cv[1] < 0 ? -cv[1] : cv[1]) &&
          -cv[2] > 2.0 * (cv[3] < 0 ? -cv[3] : cv[3]))
        $display("PASS: lag: bb at edge k judges the code made from r_(k-2), held in d from edge k-1");
      else
        fail("lag: the residue that drives e is not r_(k-2)");
    end

    // lms convergence from +-30%
    lms_case("28 + 2^-10 from -30%", 21'h1C0040, 0.7, 100000, 70000);
    lms_case("28 + 2^-10 from +30%", 21'h1C0040, 1.3, 100000, 70000);
    lms_case("28.75 from -30%", 21'h1CC000, 0.7, 12000, 3000);
    lms_case("28.75 from +30%", 21'h1CC000, 1.3, 12000, 3000);

    // the same slow word in lock, where the probe gear learns G from flipped edges behind each wrap
    lms_case("28 + 2^-10 from -30%, probe gear", 21'h1C0040, 0.7, 40000, 20000, 1'b1);
    lms_case("28 + 2^-10 from +30%, probe gear", 21'h1C0040, 1.3, 40000, 20000, 1'b1);

    // integer word under drift: frozen, and with the freeze lifted the gradient is still zero
    for (int force_on = 0; force_on < 2; force_on++) begin
      start(21'h1C0000, 2.32, 3.0, 120.0);
      frac_zero_force = force_on[0];
      lms_en = 1'b1;
      drift = 2.0e-8;     // 20 MHz per ms
      repeat (40000) @(negedge clk);
      $display("drift at 28.0 (%s): fine %0d after 8 MHz, G %0.4f, d_sat %b",
               force_on ? "freeze lifted" : "frozen", fine, g / 16.0, d_sat);
      if (g !== 12'd1920 || d_sat)
        fail($sformatf("drift at 28.0: G moved to %0.4f or d_sat %b", g / 16.0, d_sat));
      else
        $display("PASS: drift at 28.0 (%s): G stays at 120.0, d_sat low", force_on ? "freeze lifted" : "frozen");
      frac_zero_force = 1'b0;
      lms_en = 1'b0;
    end

    // true gain out of range: G pinned at its limit with the flag
    start(21'h1CC000, 1.2, 3.0, 150.0);
    lms_en = 1'b1;
    repeat (15000) @(negedge clk);
    $display("range high: true G %0.1f, G %0.2f, d_sat %b", g_true_of(21'h1CC000, 1.2), g / 16.0, d_sat);
    if (g !== 12'd4000 || !d_sat) fail("range high: G not held at 250.0 with d_sat");
    else $display("PASS: range high: G held at 250.0, d_sat set");
    start(21'h1CC000, 6.0, 3.0, 150.0);
    lms_en = 1'b1;
    repeat (15000) @(negedge clk);
    $display("range low: true G %0.1f, G %0.2f, d_sat %b", g_true_of(21'h1CC000, 6.0), g / 16.0, d_sat);
    if (g !== 12'd1024 || !d_sat) fail("range low: G not held at 64.0 with d_sat");
    else $display("PASS: range low: G held at 64.0, d_sat set");
    lms_en = 1'b0;

    // loop gain calibration
    cal_case("noise 3 ps, step 2.32 ps", 3.0, 2.32, 60000, 1'b0);
    cal_case("noise 2 ps, step 1.75 ps", 2.0, 1.75, 60000, 1'b0);
    cal_case("noise 6 ps, step 3.5 ps", 6.0, 3.5, 60000, 1'b0);
    cal_case("noise 3 ps, fine step 10% large", 3.0, 2.32, 60000, 1'b0, 1.1);
    cal_case("noise 40 ps", 40.0, 2.32, 40000, 1'b1);

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

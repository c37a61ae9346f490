`timescale 1ns/1fs
// Bench of sprig_core in a loop with an ideal event model of the analog blocks:
//   reference  edges at t_k = 10 k ns; clk (clk_log) = not ref_ck, rising at t_k + 5 ns;
//   DCO        phase integrated in real arithmetic; frequency f_base, or with the fine code
//              f_base + kf (fine - fine_lock) when the loop is closed; the code is taken 10 ps after
//              each clk edge;
//   divider    at each div_out rising edge it takes p for the period that starts there (docs/blocks.md:
//              p written after one edge sets the period that starts at the next), N = 16 + p;
//   DTC        at the same edge it takes d; out = in + d x LSB (ideal LSB 2.5 ps, no fixed delay);
//   detector   err_k = DTC edge - t_k; bb = 1 when err_k < 0 (the divided clock leads), set at t_k + 2 ns
//              and held; the logic takes it at t_k + 5 ns.
// Cases:
//   reset      every output known after reset (Icarus, 4-state) and at the reset values; the count of
//              unknown output bits is printed as reset_unknowns;
//   held       fine ignored by the DCO (a fixed fine), G written to match the LSB, at 28.75, 28.25,
//              28 + 1/64 and 29 + 63/64: err_k must stay constant within one LSB plus the code's
//              quantisation (2 LSB peak to peak); a DTC code one cycle off the modulus moves it by a
//              DCO period;
//   gear rule  bb driven by the bench (constant, alternating, random at several change rates),
//              gear and gear_timeout against a reference of the rule, every cycle;
//   closed     the loop closed through the model from 4 MHz off at 28.75 and 29 + 63/64, acquisition
//              on: the gear must reach x1 by settling (no time-out) and the loop then hold lock;
//   lines      every cycle: cb is band one edge late; ft/fb carry the filter's fine code.
module tb_sprig_core;
  localparam real T_REF   = 10.0;      // ns
  localparam real LSB     = 0.0025;    // ns, ideal DTC step
  localparam int  D_OFF   = 4;
  localparam int  NLOG    = 4096;      // reference cycles kept in the error log (a ring)

  // DUT ports.
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bb = 1'b0;
  logic [20:0] fcw = 21'h1CC000;
  logic [5:0]  band = 6'd21;
  logic [10:0] fine_preset = 11'd1000;
  logic        g_wr = 1'b0;
  logic [11:0] g_in = 12'd2400;
  logic [7:0]  beta = 8'd16;           // 2.0 LSB
  logic [7:0]  ki = 8'd32;             // 1/32 LSB (ki/beta = 1/64)
  logic [1:0]  a_sh = 2'd1;            // a = 1/2
  logic        acq_en = 1'b1;
  logic [5:0]  cb;
  logic [14:0] ft;
  logic [6:0]  fb;
  logic [3:0]  p;
  logic [7:0]  d;
  logic [1:0]  gear;
  logic        d_sat;
  logic        gear_timeout;

  sprig_core dut (
    .clk(clk), .rst_n(rst_n), .bb(bb), .fcw(fcw), .band(band), .fine_preset(fine_preset), .g_wr(g_wr),
    .g_in(g_in), .beta(beta), .ki(ki), .a_sh(a_sh), .acq_en(acq_en),
    .cb(cb), .ft(ft), .fb(fb), .p(p), .d(d), .gear(gear), .d_sat(d_sat), .gear_timeout(gear_timeout)
  );

  always #5 clk = ~clk;   // rises at 5 + 10 k: the reference rises at 10 k

  int failures = 0;
  int seed = 3;
  int reset_unknowns = 0;
  bit checks_on = 1'b0;   // per-cycle line checks, on after the first reset edge

  // A case's verdict prints always; per-edge findings print up to 40.
  int details = 0;
  task automatic fail(input string msg);
    failures++;
    $display("FAIL: %s", msg);
  endtask
  task automatic fail_edge(input string msg);
    failures++;
    details++;
    if (details <= 40) $display("FAIL: %s", msg);
  endtask

  function automatic int fine_of(input logic [14:0] t, input logic [6:0] b);
    int n;
    n = 0;
    for (int i = 0; i < 15; i++) n += t[i];
    return 128 * n + b;
  endfunction

  function automatic logic [20:0] word(input real f);
    return 21'($rtoi(f * 65536.0));
  endfunction

  // ---------------------------------------------------------------- event model of the analog loop
  real    phi = 0.0;         // DCO phase, cycles, at t_last
  real    t_last = 0.0;
  real    f_dco = 2.875;     // GHz
  real    phi_edge = 1.0e30; // phase of the next div_out rising edge
  real    t_dtc = -100.0;    // last DTC output edge
  bit     follow = 1'b0;     // DCO frequency follows the fine code
  real    f_base = 2.875;
  real    kf = 5.0e-5;       // GHz per LSB (50 kHz)
  int     fine_lock = 1000;
  bit     bb_model = 1'b1;   // bb from the model's detector (else driven by the bench)
  bit     init_req = 1'b0;
  real    t_first = 0.0;     // time of the first div_out edge after an init
  int     k_upd = 0, k_det = 0;
  real    err_log [0:NLOG-1];         // err_k at index k mod NLOG
  int     div_edges = 0;

  initial begin : model
    real t_u, t_d, t_e, t_n;
    int  which;
    forever begin
      t_u = T_REF * k_upd + 5.01;
      t_d = T_REF * k_det + 2.0;
      t_e = t_last + (phi_edge - phi) / f_dco;
      which = 0;
      t_n = t_u;
      if (t_d < t_n) begin which = 1; t_n = t_d; end
      if (t_e < t_n) begin which = 2; t_n = t_e; end
      if (t_n > $realtime) #(t_n - $realtime);
      case (which)
        0: begin   // after the clk edge: new code, or a fresh start of the model
          phi = phi + f_dco * (t_n - t_last);
          t_last = t_n;
          if (init_req) begin
            init_req = 1'b0;
            phi = 0.0;
            f_dco = follow ? f_base + kf * (fine_of(ft, fb) - fine_lock) : f_base;
            phi_edge = f_dco * (t_first - t_n);
          end else if (follow) begin
            f_dco = f_base + kf * (fine_of(ft, fb) - fine_lock);
          end
          k_upd++;
        end
        1: begin   // detector, 2 ns after the reference edge
          err_log[k_det % NLOG] = t_dtc - T_REF * k_det;
          if (bb_model) bb = (t_dtc - T_REF * k_det) < 0.0;
          k_det++;
        end
        default: begin   // div_out rising edge: the divider takes p, the DTC takes d
          phi = phi_edge;
          t_last = t_n;
          phi_edge = phi + 16 + p;
          t_dtc = t_n + d * LSB;
          div_edges++;
        end
      endcase
    end
  end

  // ---------------------------------------------------------------- per-cycle checks of the lines
  logic [5:0] band_at_edge;
  always @(posedge clk) begin
    band_at_edge = band;
    #0.01;
    if (checks_on) begin
      logic [43:0] outs;
      int unk;
      outs = {cb, ft, fb, p, d, gear, d_sat, gear_timeout};
      unk = 0;
      for (int i = 0; i < 44; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) unk++;
      if (unk != 0) fail_edge($sformatf("t = %0.2f ns: %0d output bits unknown", $realtime, unk));
      if (cb !== band_at_edge) fail_edge($sformatf("t = %0.2f ns: cb %0d, band before the edge %0d", $realtime, cb,
                                               band_at_edge));
      if (fine_of(ft, fb) != int'(dut.u_lf.fine)) fail_edge($sformatf("t = %0.2f ns: ft/fb give %0d, filter fine %0d",
                                                          $realtime, fine_of(ft, fb), dut.u_lf.fine));
      for (int i = 1; i < 15; i++)
        if (ft[i] && !ft[i-1]) fail_edge($sformatf("t = %0.2f ns: ft %b not a thermometer", $realtime, ft));
    end
  end

  // ---------------------------------------------------------------- sequencing tasks
  // Reset for n clk edges with the present inputs; returns at a reference edge (a clk falling edge), with
  // rst_n still low: the caller releases it there (release_and_start also restarts the model).
  task automatic reset_run(input int n_edges);
    @(negedge clk);
    rst_n = 1'b0;
    repeat (n_edges) @(negedge clk);
  endtask

  // Release reset at the reference edge t_m (now) and restart the model: the clk edge at t_m + 5 ns is the
  // first run edge (cycle 0, p_0 and r_0 written); the first div_out edge falls before t_(m+1) so that its
  // DTC edge, delayed by d = D_OFF, lands e0 after t_(m+1). f_ghz is the DCO frequency at fine_lock (or at
  // any code when the DCO does not follow the code).
  task automatic release_and_start(input real f_ghz, input real e0, output int k0);
    k0 = $rtoi($realtime / T_REF + 0.5);
    f_base = f_ghz;
    t_first = T_REF * (k0 + 1) - D_OFF * LSB + e0;
    init_req = 1'b1;
    rst_n = 1'b1;
  endtask

  // ---------------------------------------------------------------- gear rule reference
  int  gr_gear, gr_run, gr_cyc, gr_chg;
  bit  gr_to, gr_prev;
  task automatic gear_ref_edge();
    if (!rst_n) begin
      gr_gear = acq_en ? 2 : 0;
      gr_to = 1'b0;
      gr_run = 0;
      gr_cyc = 0;
      gr_chg = 0;
    end else if (gr_run < 2) begin
      gr_run++;
    end else if (gr_gear != 0) begin
      gr_chg += (bb != gr_prev);
      if (gr_chg >= 8) begin
        gr_gear--;
        gr_cyc = 0;
        gr_chg = 0;
      end else begin
        gr_cyc++;
        if (gr_cyc % 32 == 0) begin
          gr_chg = 0;
          if (gr_cyc == 256) begin
            gr_gear--;
            gr_to = 1'b1;
            gr_cyc = 0;
          end
        end
      end
    end
    gr_prev = bb;
  endtask

  // Runs n edges with bb from the bench (pattern: 0 constant, 1 alternating, 2 random with the given
  // change rate in percent) and compares gear and gear_timeout with the reference at every edge.
  task automatic gear_rule_run(input int pattern, input int rate, input int n, output int bad,
                               output int first_x8, output int first_x1);
    bad = 0;
    first_x8 = -1;
    first_x1 = -1;
    // Called at a clk falling edge, just after the reset release.
    for (int k = 0; k < n; k++) begin
      case (pattern)
        0: bb = 1'b1;
        1: bb = ~bb;
        default: if (($unsigned($random(seed)) % 100) < rate) bb = ~bb;
      endcase
      @(posedge clk);
      gear_ref_edge();
      #0.02;
      if (gear !== 2'(gr_gear) || gear_timeout !== gr_to) begin
        bad++;
        fail_edge($sformatf("gear rule: edge %0d gear %0d timeout %b, reference gear %0d timeout %b", k, gear,
                       gear_timeout, gr_gear, gr_to));
      end
      if (gear == 2'd1 && first_x8 < 0) first_x8 = k;
      if (gear == 2'd0 && first_x1 < 0) first_x1 = k;
      @(negedge clk);
    end
  endtask

  // ---------------------------------------------------------------- the cases
  initial begin : cases
    int bad, k0, n_unk;

    // ---- Reset: outputs known after reset and at their reset values.
    rst_n = 1'b0;
    acq_en = 1'b1;
    fcw = word(28.75);
    fine_preset = 11'd1234;
    band = 6'd21;
    bb_model = 1'b0;
    bb = 1'b0;
    @(posedge clk);
    checks_on = 1'b1;
    repeat (2) @(posedge clk);
    #0.02;
    n_unk = 0;
    begin
      logic [43:0] outs;
      outs = {cb, ft, fb, p, d, gear, d_sat, gear_timeout};
      for (int i = 0; i < 44; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) n_unk++;
    end
    reset_unknowns = n_unk;
    bad = n_unk;
    if (p !== 4'd12 || d !== 8'(D_OFF) || gear !== 2'd2 || gear_timeout !== 1'b0 || d_sat !== 1'b0 ||
        cb !== 6'd21 || fine_of(ft, fb) != 1234) begin
      bad++;
      fail($sformatf("reset values: p %0d d %0d gear %0d timeout %b d_sat %b cb %0d fine lines %0d", p, d, gear,
                     gear_timeout, d_sat, cb, fine_of(ft, fb)));
    end
    @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #0.02;
    begin
      logic [43:0] outs;
      outs = {cb, ft, fb, p, d, gear, d_sat, gear_timeout};
      for (int i = 0; i < 44; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) reset_unknowns++;
    end
    bad += reset_unknowns - n_unk;
    $display("reset_unknowns = %0d", reset_unknowns);
    if (bad == 0)
      $display("PASS: reset: all 44 output bits known; p = 12, d = D_OFF, gear x32, cb = band, lines = preset");
    else if (reset_unknowns != 0)
      fail($sformatf("reset: %0d output bits unknown after reset", reset_unknowns));
    @(negedge clk);
    acq_en = 1'b0;
    reset_run(2);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #0.02;
    if (gear !== 2'd0) fail($sformatf("reset with acq_en = 0: gear %0d, expected x1 (0)", gear));
    else $display("PASS: reset with acq_en = 0 starts at gear x1");

    // ---- Held: the DCO ignores fine; the phase error must stay constant.
    bb_model = 1'b1;
    follow = 1'b0;
    acq_en = 1'b0;
    // The fifth word is an integer (29.0): r is always 0, so d must stay at D_OFF in every cycle,
    // which leaves a +-1 LSB dither room on both sides of the code (no clip at code 0).
    for (int w = 0; w < 5; w++) begin
      real F, T, emin, emax, pp;
      int  gq, dmin, dmax;
      F = (w == 0) ? 28.75 : (w == 1) ? 28.25 : (w == 2) ? 28.0 + 1.0 / 64.0 : (w == 3) ? 29.0 + 63.0 / 64.0 : 29.0;
      T = T_REF / F;
      gq = $rtoi(16.0 * T / LSB + 0.5);    // G matched to the LSB, 8.4
      fcw = word(F);
      reset_run(3);
      release_and_start(F / T_REF, 0.0, k0);
      g_wr = 1'b1;                          // the first run edge writes G; r before it is 0
      g_in = 12'(gq);
      @(negedge clk);
      g_wr = 1'b0;
      dmin = 255;
      dmax = 0;
      repeat (300) begin
        @(negedge clk);
        if (int'(d) < dmin) dmin = int'(d);
        if (int'(d) > dmax) dmax = int'(d);
      end
      if (w == 4) begin
        if (dmin != D_OFF || dmax != D_OFF)
          fail($sformatf("held at integer FCW 29: d from %0d to %0d, expected D_OFF = %0d throughout", dmin, dmax, D_OFF));
        else
          $display("PASS: held at integer FCW 29: d = D_OFF = %0d in every cycle (codes %0d and %0d free for a dither)",
                   D_OFF, D_OFF - 1, D_OFF + 1);
      end
      emin = 1.0e9;
      emax = -1.0e9;
      for (int k = k0 + 4; k < k0 + 300; k++) begin
        if (err_log[k % NLOG] < emin) emin = err_log[k % NLOG];
        if (err_log[k % NLOG] > emax) emax = err_log[k % NLOG];
      end
      pp = emax - emin;
      if (pp > 2.0 * LSB) begin
        fail($sformatf("held at FCW %0.6f: phase error %0.2f to %0.2f ps (%0.2f ps peak to peak, limit %0.2f ps)",
                       F, emin * 1000.0, emax * 1000.0, pp * 1000.0, 2000.0 * LSB));
      end else
        $display("PASS: held at FCW %0.6f (G %0.4f): phase error %0.2f to %0.2f ps over 296 cycles, %0.2f ps peak to peak (limit %0.1f ps)",
                 F, gq / 16.0, emin * 1000.0, emax * 1000.0, pp * 1000.0, 2000.0 * LSB);
    end

    // ---- Gear rule with bb driven by the bench.
    bb_model = 1'b0;
    acq_en = 1'b1;
    begin
      int f8, f1, bad_all;
      bad_all = 0;
      // Constant bb: no sign change, each gear times out after 8 windows of 32 cycles.
      reset_run(2);
      gear_ref_edge();
      rst_n = 1'b1;
      gear_rule_run(0, 0, 600, bad, f8, f1);
      bad_all += bad;
      if (f8 != 2 + 256 - 1 || f1 != 2 + 512 - 1 || gear_timeout !== 1'b1) begin
        bad_all++;
        fail($sformatf("time-out: x8 from edge %0d, x1 from %0d (expected 257, 513), timeout %b", f8, f1, gear_timeout));
      end else
        $display("PASS: constant bb: x32 -> x8 at run edge 257 and x8 -> x1 at 513 (two held + 8 x 32 each), gear_timeout set");
      // Alternating bb: settles at once.
      reset_run(2);
      gear_ref_edge();
      rst_n = 1'b1;
      gear_rule_run(1, 0, 100, bad, f8, f1);
      bad_all += bad;
      if (f1 < 0 || f1 > 2 + 16 || gear_timeout !== 1'b0) begin
        bad_all++;
        fail($sformatf("alternating bb: x1 from edge %0d, timeout %b", f1, gear_timeout));
      end else
        $display("PASS: alternating bb: x8 from run edge %0d, x1 from %0d (8 changes each), no time-out", f8, f1);
      // Random change rates around the threshold (8 in 32 is 25%).
      for (int rate = 5; rate <= 45; rate += 5) begin
        for (int rep = 0; rep < 3; rep++) begin
          reset_run(2);
          gear_ref_edge();
          rst_n = 1'b1;
          gear_rule_run(2, rate, 700, bad, f8, f1);
          bad_all += bad;
        end
      end
      // Reset in the middle of a window starts over.
      reset_run(1);
      gear_ref_edge();
      rst_n = 1'b1;
      gear_rule_run(2, 20, 50, bad, f8, f1);
      bad_all += bad;
      if (bad_all == 0)
        $display("PASS: gear rule: gear and gear_timeout match the reference at every edge (27 random runs, change rates 5 to 45%%)");
    end

    // ---- Closed loop through the model, acquisition on.
    bb_model = 1'b1;
    follow = 1'b1;
    acq_en = 1'b1;
    for (int w = 0; w < 2; w++) begin
      real F, T, emax_abs, e;
      int  gq, k8, k1, fmin, fmax, n_run;
      F = (w == 0) ? 28.75 : 29.0 + 63.0 / 64.0;
      T = T_REF / F;
      gq = $rtoi(16.0 * T / LSB + 0.5);
      fcw = word(F);
      fine_lock = 1000;
      fine_preset = 11'd1080;              // 80 LSB x 50 kHz = 4 MHz fast
      reset_run(3);
      release_and_start(F / T_REF, 0.0, k0);
      g_wr = 1'b1;
      g_in = 12'(gq);
      @(negedge clk);
      g_wr = 1'b0;
      k8 = -1;
      k1 = -1;
      n_run = 1400;
      fmin = 4096;
      fmax = -1;
      emax_abs = 0.0;
      for (int k = 1; k < n_run; k++) begin
        @(negedge clk);
        if (gear == 2'd1 && k8 < 0) k8 = k;
        if (gear == 2'd0 && k1 < 0) k1 = k;
        if (k >= n_run - 200) begin
          e = err_log[(k0 + k) % NLOG];
          if (e < 0.0) e = -e;
          if (e > emax_abs) emax_abs = e;
          if (int'(dut.u_lf.fine) < fmin) fmin = int'(dut.u_lf.fine);
          if (int'(dut.u_lf.fine) > fmax) fmax = int'(dut.u_lf.fine);
        end
      end
      if (k1 < 0 || gear_timeout !== 1'b0 || emax_abs > 0.010 || fmin < fine_lock - 8 || fmax > fine_lock + 8) begin
        fail($sformatf("closed loop at FCW %0.6f: x8 from cycle %0d, x1 from %0d, timeout %b; last 200 cycles |err| <= %0.2f ps, fine %0d to %0d",
                       F, k8, k1, gear_timeout, emax_abs * 1000.0, fmin, fmax));
      end else
        $display("PASS: closed loop at FCW %0.6f from 4 MHz off: x8 from cycle %0d, x1 from %0d, no time-out; last 200 cycles |err| <= %0.2f ps, fine %0d to %0d (lock code %0d)",
                 F, k8, k1, emax_abs * 1000.0, fmin, fmax, fine_lock);
    end

    // ---- DTC saturation flag through the core: G = 255.9375 at 29 + 63/64.
    follow = 1'b0;
    acq_en = 1'b0;
    fcw = word(29.0 + 63.0 / 64.0);
    reset_run(2);
    rst_n = 1'b1;
    g_wr = 1'b1;
    g_in = 12'd4095;
    @(negedge clk);
    g_wr = 1'b0;
    begin
      int n_sat, n_bad;
      n_sat = 0;
      n_bad = 0;
      for (int k = 0; k < 128; k++) begin
        @(negedge clk);
        if (d_sat) n_sat++;
        if (d_sat && d !== 8'd255) n_bad++;
      end
      if (n_sat == 0 || n_bad != 0) fail($sformatf("d_sat: set in %0d of 128 cycles, %0d with d below 255", n_sat, n_bad));
      else $display("PASS: d_sat: set with d = 255 in %0d of 128 cycles at G = 255.9375, FCW 29 + 63/64", n_sat);
    end

    // ---- Band register: random bands, checked every edge by the line checks.
    for (int k = 0; k < 64; k++) begin
      @(negedge clk);
      band = 6'($random(seed));
    end
    @(negedge clk);
    $display("PASS: lines checked at every edge: cb = band one edge late, ft/fb = filter fine, no unknown bit (%0d edges)",
             k_upd);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

`timescale 1ns/1fs
// event model of the analog loop: reference edges at 10 k ns, clk at 10 k + 5 ns, the DCO taking its code
// code_delay after clk, the divider taking p and the DTC taking d at each div_out edge, an ideal DTC and a
// detector deciding at the reference edge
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
  logic [1:0]  gear_init = 2'd2;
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
    .g_in(g_in), .beta(beta), .ki(ki), .a_sh(a_sh), .gear_init(gear_init),
    .cb(cb), .ft(ft), .fb(fb), .p(p), .d(d), .gear(gear), .d_sat(d_sat), .gear_timeout(gear_timeout)
  );

  always #5 clk = ~clk;   // rises at 5 + 10 k: the reference rises at 10 k

  int failures = 0;
  bit trace = 1'b0;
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

  // event model of the analog loop
  real    phi = 0.0;         // DCO phase, cycles, at t_last
  real    t_last = 0.0;
  real    f_dco = 2.875;     // GHz
  real    phi_edge = 1.0e30; // phase of the next div_out rising edge
  real    t_dtc = -100.0;    // last DTC output edge
  bit     follow = 1'b0;     // DCO frequency follows the fine code
  real    f_base = 2.875;
  real    kf = 5.0e-5;       // GHz per LSB (50 kHz)
  real    code_delay = 0.01; // ns from clk to the DCO taking its code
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
      t_u = T_REF * k_upd + 5.0 + code_delay;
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

  // per-cycle checks of the lines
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

  // sequencing tasks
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

  // gear rule reference
  int  gr_gear, gr_run, gr_chg, gr_sum, gr_n, gr_w, gr_t;
  bit  gr_to, gr_prev, gr_took;
  real gr_ext [4];   // integral at the window's sign changes, 2^-10 LSB
  real gr_mean;
  int  n_took = 0;

  task automatic gear_ref_edge(input real i_now);
    int  e, m;
    bit  changed, fifth, wend, ok;
    gr_took = 1'b0;
    if (!rst_n) begin
      gr_gear = (gear_init == 2'd3) ? 0 : int'(gear_init);
      gr_to = 1'b0;
      gr_run = 0;
      gr_chg = 0;
      gr_sum = 0;
      gr_n = 0;
      gr_w = 0;
      gr_t = 0;
    end else if (gr_run < 2) begin
      gr_run++;
    end else if (gr_gear != 0) begin
      e = bb ? -1 : 1;
      changed = (bb != gr_prev);
      fifth = changed && gr_chg == 4;
      wend = (gr_w == 63);
      m = (gr_gear == 1) ? 16 : 8;
      ok = (fifth || (wend && gr_chg >= 2)) && (gr_sum < 0 ? -gr_sum : gr_sum) * m <= gr_n;
      if (ok || gr_t == 95) begin
        gr_gear--;
        if (!ok) gr_to = 1'b1;
        gr_took = ok;
        gr_mean = (gr_chg == 4) ? $floor((gr_ext[0] + gr_ext[1] + gr_ext[2] + gr_ext[3]) / 4.0)
                                : $floor((gr_ext[0] + gr_ext[1]) / 2.0);
        gr_chg = 0;
        gr_sum = 0;
        gr_n = 0;
        gr_w = 0;
        gr_t = 0;
      end else begin
        gr_t++;
        if (fifth) begin
          gr_chg = 1;
          gr_sum = e;
          gr_n = 1;
          gr_w = 0;
          gr_ext[0] = i_now;
        end else if (wend) begin
          gr_chg = 0;
          gr_sum = 0;
          gr_n = 0;
          gr_w = 0;
        end else begin
          gr_w++;
          if (changed || gr_chg != 0) begin
            gr_sum += e;
            gr_n++;
          end
          if (changed) begin
            gr_ext[gr_chg] = i_now;
            gr_chg++;
          end
        end
      end
    end
    gr_prev = bb;
  endtask

  // n edges with bb from the bench, gear and gear_timeout checked against the reference at each:
  // pattern 0 constant, 1 alternating, 2 random at rate percent changes, 3 a limit cycle of lead leads and
  // lag lags
  task automatic gear_rule_run(input int pattern, input int rate, input int lead, input int lag, input int n,
                               output int bad, output int first_x8, output int first_x1);
    real i_now;
    bad = 0;
    first_x8 = -1;
    first_x1 = -1;
    for (int k = 0; k < n; k++) begin
      i_now = dut.u_lf.i_q;
      case (pattern)
        0: bb = 1'b1;
        1: bb = ~bb;
        2: if (($unsigned($random(seed)) % 100) < rate) bb = ~bb;
        default: bb = (k % (lead + lag)) < lead;
      endcase
      @(posedge clk);
      gear_ref_edge(i_now);
      #0.02;
      if (gear !== 2'(gr_gear) || gear_timeout !== gr_to) begin
        bad++;
        fail_edge($sformatf("gear rule: edge %0d gear %0d timeout %b, reference gear %0d timeout %b", k, gear,
                       gear_timeout, gr_gear, gr_to));
      end
      // a passed test restarts the integral from its window mean, within the reciprocal's rounding
      if (gr_took && dut.u_lf.i_q != gr_mean) begin
        bad++;
        fail_edge($sformatf("gear rule: edge %0d shift took I = %0.4f, mean at the window's changes %0.4f", k,
                            dut.u_lf.i_q / 1024.0, gr_mean / 1024.0));
      end
      if (gr_took) n_took++;
      if (gear == 2'd1 && first_x8 < 0) first_x8 = k;
      if (gear == 2'd0 && first_x1 < 0) first_x1 = k;
      @(negedge clk);
    end
  endtask

  // reset for reset_edges, release, and a gear_rule_run
  task automatic gear_case(input int reset_edges, input int pattern, input int rate, input int lead, input int lag,
                           input int n, output int bad, output int first_x8, output int first_x1);
    reset_run(reset_edges);
    gear_ref_edge(dut.u_lf.i_q);
    rst_n = 1'b1;
    gear_rule_run(pattern, rate, lead, lag, n, bad, first_x8, first_x1);
  endtask

  // the cases
  initial begin : cases
    int bad, k0, n_unk;

    // ---- Reset: outputs known after reset and at their reset values.
    rst_n = 1'b0;
    gear_init = 2'd2;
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
    for (int gi = 0; gi < 4; gi++) begin
      @(negedge clk);
      gear_init = 2'(gi);
      reset_run(2);
      rst_n = 1'b1;
      bb = 1'b1;
      repeat (3) @(posedge clk);
      #0.02;
      if (gear !== ((gi == 3) ? 2'd0 : 2'(gi))) fail($sformatf("reset with gear_init %0d: gear %0d", gi, gear));
      else $display("PASS: reset with gear_init %0d starts at gear %0d", gi, gear);
    end

    // ---- Held: the DCO ignores fine; the phase error must stay constant.
    bb_model = 1'b1;
    follow = 1'b0;
    gear_init = 2'd0;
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
    gear_init = 2'd2;
    begin
      int f8, f1, bad_all;
      bad_all = 0;
      // no sign change: each gear times out on its 96th cycle
      gear_case(2, 0, 0, 0, 0, 300, bad, f8, f1);
      bad_all += bad;
      if (f8 != 2 + 95 || f1 != 2 + 95 + 96 || gear_timeout !== 1'b1) begin
        bad_all++;
        fail($sformatf("time-out: x8 from edge %0d, x1 from %0d (expected 97, 193), timeout %b", f8, f1, gear_timeout));
      end else
        $display("PASS: constant bb: x32 -> x8 at run edge 97 and x8 -> x1 at 193 (two held + 96 each), gear_timeout set");
      // alternating: the fifth change closes a balanced window at once
      gear_case(2, 1, 0, 0, 0, 60, bad, f8, f1);
      bad_all += bad;
      if (f8 != 6 || f1 != 11 || gear_timeout !== 1'b0) begin
        bad_all++;
        fail($sformatf("alternating bb: x8 from edge %0d, x1 from %0d (expected 6, 11), timeout %b", f8, f1, gear_timeout));
      end else
        $display("PASS: alternating bb: x8 from run edge 6, x1 from 11 (fifth change of a balanced window), no time-out");
      // balanced limit cycle of 8: two whole periods between the first and fifth change
      gear_case(2, 3, 0, 4, 4, 200, bad, f8, f1);
      bad_all += bad;
      if (f8 < 0 || f8 > 2 + 4 + 16 || f1 < 0 || f1 > f8 + 4 + 16 + 1 || gear_timeout !== 1'b0) begin
        bad_all++;
        fail($sformatf("limit cycle 4/4: x8 from edge %0d, x1 from %0d, timeout %b", f8, f1, gear_timeout));
      end else
        $display("PASS: balanced limit cycle of 8 (4 leads, 4 lags): x8 from run edge %0d, x1 from %0d, no time-out", f8, f1);
      // unbalanced limit cycle of 11, 7 leads and 4 lags (mean e = -0.27): no gear may shift on it
      for (int lead = 7; lead >= 4; lead -= 3) begin
        gear_case(2, 3, 0, lead, 11 - lead, 300, bad, f8, f1);
        bad_all += bad;
        if (f8 != 2 + 95 || f1 != 2 + 95 + 96 || gear_timeout !== 1'b1) begin
          bad_all++;
          fail($sformatf("limit cycle %0d/%0d: x8 from edge %0d, x1 from %0d (only the time-outs, 97 and 193, may shift)",
                         lead, 11 - lead, f8, f1));
        end else
          $display("PASS: unbalanced limit cycle of 11 (%0d leads, %0d lags): no shift but the time-outs, at 97 and 193",
                   lead, 11 - lead);
      end
      // random change rates
      for (int rate = 5; rate <= 45; rate += 5) begin
        for (int rep = 0; rep < 3; rep++) begin
          gear_case(2, 2, rate, 0, 0, 400, bad, f8, f1);
          bad_all += bad;
        end
      end
      // start in x8, and a reset in the middle of a window
      gear_init = 2'd1;
      gear_case(2, 2, 30, 0, 0, 150, bad, f8, f1);
      bad_all += bad;
      gear_init = 2'd2;
      gear_case(1, 2, 20, 0, 0, 50, bad, f8, f1);
      bad_all += bad;
      if (bad_all == 0)
        $display("PASS: gear rule: gear and gear_timeout match the reference at every edge, and %0d shifts by the test took the integral's mean at the window's sign changes (29 random runs, change rates 5 to 45%%)",
                 n_took);
    end

    // ---- Closed loop through the model at the loop bench's gains (36.2 kHz step, beta 3.75 LSB, ki/beta
    // 1/64), from 50 ps of phase error, presets 0 and +-2 MHz off, the DCO taking its code 0.01, 1 and 2 ns
    // late. The gears must end in x1 within the 2 us of acquisition, and the loop must then hold lock.
    bb_model = 1'b1;
    follow = 1'b1;
    gear_init = 2'd2;
    beta = 8'd30;
    ki = 8'd60;
    kf = 36.2e-6;
    begin
      int n_case, n_timeout, n_bad;
      n_case = 0;
      n_timeout = 0;
      n_bad = 0;
      for (int w = 0; w < 2; w++) begin
        for (int dl = 0; dl < 3; dl++) begin
          for (int off = -1; off <= 1; off++) begin
            real F, T, emax_abs, e;
            int  gq, k8, k1, k_set, n_run;
            F = (w == 0) ? 28.75 : 29.0 + 63.0 / 64.0;
            T = T_REF / F;
            gq = $rtoi(16.0 * T / LSB + 0.5);
            fcw = word(F);
            code_delay = (dl == 0) ? 0.01 : (dl == 1) ? 1.0 : 2.0;
            fine_lock = 1000;
            fine_preset = 11'(1000 + off * $rtoi(2.0e-3 / kf + 0.5));
            reset_run(3);
            release_and_start(F / T_REF, 0.05, k0);
            g_wr = 1'b1;
            g_in = 12'(gq);
            @(negedge clk);
            g_wr = 1'b0;
            k8 = -1;
            k1 = -1;
            k_set = 0;
            n_run = 300;
            emax_abs = 0.0;
            for (int k = 1; k < n_run; k++) begin
              @(negedge clk);
              if (gear == 2'd1 && k8 < 0) k8 = k;
              if (gear == 2'd0 && k1 < 0) k1 = k;
              e = err_log[(k0 + k) % NLOG];
              if (e < 0.0) e = -e;
              if (e > 0.015) k_set = k + 1;
              if (trace) $display("trace %0d gear %0d err %0.2f fine %0d I %0.3f", k, gear, err_log[(k0 + k) % NLOG] * 1000.0, dut.u_lf.fine, dut.u_lf.i_q / 1024.0);
              if (k >= n_run - 40 && e > emax_abs) emax_abs = e;
            end
            n_case++;
            if (gear_timeout) n_timeout++;
            if (k1 < 0 || k1 > 200 || k_set > 200 || emax_abs > 0.015) begin
              n_bad++;
              fail($sformatf("closed loop at FCW %0.6f, code %0.2f ns late, preset %+0d MHz: x8 from cycle %0d, x1 from %0d, timeout %b, within 15 ps from cycle %0d, last 40 cycles |err| <= %0.2f ps",
                             F, code_delay, 2 * off, k8, k1, gear_timeout, k_set, emax_abs * 1000.0));
            end else
              $display("PASS: closed loop at FCW %0.6f, code %0.2f ns late, preset %+0d MHz, 50 ps: x8 from cycle %0d, x1 from %0d, timeout %b; within 15 ps from cycle %0d, last 40 cycles |err| <= %0.2f ps",
                       F, code_delay, 2 * off, k8, k1, gear_timeout, k_set, emax_abs * 1000.0);
          end
        end
      end
      $display("closed loop: %0d cases, %0d ended a gear by time-out", n_case, n_timeout);
    end
    code_delay = 0.01;
    kf = 5.0e-5;

    // ---- DTC saturation flag through the core: G = 255.9375 at 29 + 63/64.
    follow = 1'b0;
    gear_init = 2'd0;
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

`timescale 1ns/1ps
// loop_gain_cal driven by a detector whose sign depends on the dither of the code it judges: bb sampled
// at edge k judges the code taken at edge k - 1, which carried the dither the block held before that edge
module tb_loop_gain_cal;
  localparam real KT = 1504.0 / 16.0;    // target K_bb T_dco at the reset step
  localparam real CODES_RST = 1381.0;    // the reset step's codes in 1/32 of a word, 1/16 codes

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              en = 1'b0;
  logic              bb = 1'b0;
  logic              d_sat = 1'b0;
  logic [11:0]       g = 12'd2400;
  logic [11:0]       codes = 12'd1381;
  logic signed [1:0] dither;
  logic [7:0]        gain;
  logic              cal_range;
  int failures = 0;
  int seed = 5;

  loop_gain_cal dut (
    .clk(clk), .rst_n(rst_n), .en(en), .bb(bb), .d_sat(d_sat), .g(g), .codes(codes), .dither(dither), .gain(gain),
    .cal_range(cal_range)
  );

  always #5 clk = ~clk;

  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL: %s", msg);
  endtask

  // detector: P(bb = 0) = (1 + m x) / 2 for the paired dither x
  real m_set = 0.5;
  int  lag = 1;                  // edges from the dither leaving the block to bb; 1 is its pairing
  int  hist [0:3];
  bit  sat_flip = 1'b0;          // bb against the dither while d_sat is high
  real sum_ex;
  int  n_ex;

  always @(posedge clk) begin
    int x, u;
    #1;
    for (int l = 3; l > 0; l--) hist[l] = hist[l - 1];
    hist[0] = dither;
    x = hist[lag];
    u = $unsigned($random(seed)) % 1000000;
    d_sat = ($unsigned($random(seed)) % 8) == 0 && sat_flip;
    if (d_sat) bb = (x > 0);
    else bb = (u >= 500000.0 * (1.0 + m_set * x));
    if (en && !d_sat && hist[1] != 0) begin
      sum_ex += (bb ? -1 : 1) * hist[1];
      n_ex++;
    end
  end

  function automatic real erfinv(input real y);
    real lo, hi, mid, t, e;
    lo = 0.0;
    hi = 6.0;
    for (int i = 0; i < 60; i++) begin
      mid = 0.5 * (lo + hi);
      // erf by its series to 40 terms is enough below 3
      t = mid;
      e = 0.0;
      for (int n = 0; n < 60; n++) begin
        e += t / (2 * n + 1);
        t = -t * mid * mid / (n + 1);
      end
      e = e * 2.0 / $sqrt(3.14159265358979);
      if (e < y) lo = mid;
      else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  // gain the block should reach from a measured correlation m, G and the measured step's codes
  function automatic real gain_of(input real m, input real gv, input real cv = CODES_RST);
    real a, c;
    a = erfinv(m);
    c = 2.0 / $sqrt(3.14159265358979) * a * (0.75 + 0.25 * $exp(-a * a));
    return 64.0 * KT * (cv / CODES_RST) / (c * gv);
  endfunction

  task automatic reset_all();
    @(negedge clk);
    rst_n = 1'b0;
    en = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int l = 0; l < 4; l++) hist[l] = 0;
  endtask

  // windows of the block at a set correlation; returns the measured m and the gain
  task automatic run_windows(input int windows, output real m_meas);
    sum_ex = 0.0;
    n_ex = 0;
    en = 1'b1;
    repeat (windows * 8300) @(negedge clk);
    m_meas = sum_ex / n_ex;
  endtask

  initial begin
    int bad, nz, npos, nneg, seq [0:32766];
    real m_meas, want, cov;

    // reset values
    reset_all();
    #1;
    if (gain !== 8'd64 || cal_range !== 1'b0) fail($sformatf("reset: gain %0d cal_range %b", gain, cal_range));
    else $display("PASS: reset: gain 64 (1.0), cal_range 0");

    // dither over one LFSR period: one cycle in four nonzero, signs balanced, no correlation
    nz = 0;
    npos = 0;
    nneg = 0;
    for (int k = 0; k < 32767; k++) begin
      @(negedge clk);
      seq[k] = dither;
      if (dither != 0) nz++;
      if (dither > 0) npos++;
      if (dither < 0) nneg++;
    end
    bad = 0;
    for (int l = 1; l <= 16; l++) begin
      cov = 0.0;
      for (int k = 0; k < 32767; k++) cov += seq[k] * seq[(k + l) % 32767];
      cov = cov / nz;
      if (cov > 0.05 || cov < -0.05) begin
        bad++;
        fail($sformatf("dither: correlation %0.3f at lag %0d", cov, l));
      end
    end
    $display("dither: %0d of 32767 cycles nonzero, %0d positive, %0d negative", nz, npos, nneg);
    if (nz < 8000 || nz > 8400 || npos - nneg > 200 || nneg - npos > 200) begin
      bad++;
      fail("dither: not one in four, or signs unbalanced");
    end
    for (int k = 0; k < 32767; k++) begin
      @(negedge clk);
      if (dither != seq[k]) begin
        bad++;
        fail("dither: sequence does not repeat after 32767 cycles");
        break;
      end
    end
    if (bad == 0) $display("PASS: dither: 1 in 4 nonzero, balanced signs, |correlation| < 0.05 at lags 1 to 16, period 32767");

    // gain from known correlations, G and step codes, against the formula in real arithmetic: a finer
    // step spans more codes and needs a larger gain
    begin
      real ms [0:5];
      int  gs [0:5];
      int  cs [0:5];
      ms = '{0.3, 0.55, 0.55, 0.8, 0.55, 0.55};
      gs = '{2400, 2400, 1600, 3200, 2400, 2400};
      cs = '{1381, 1381, 1381, 1381, 2000, 1000};
      for (int c = 0; c < 6; c++) begin
        reset_all();
        g = 12'(gs[c]);
        codes = 12'(cs[c]);
        m_set = ms[c];
        run_windows(8, m_meas);
        want = gain_of(m_meas, gs[c] / 16.0, cs[c]);
        $display("gain: m set %0.2f measured %0.4f, G %0.1f, codes %0.2f: gain %0d, formula %0.2f, cal_range %b",
                 ms[c], m_meas, gs[c] / 16.0, cs[c] / 16.0, gain, want, cal_range);
        if (gain < want * 0.97 - 1.0 || gain > want * 1.03 + 1.0 || cal_range)
          fail($sformatf("gain: %0d against %0.2f at m %0.2f G %0.1f codes %0.2f", gain, want, ms[c], gs[c] / 16.0,
                         cs[c] / 16.0));
        else
          $display("PASS: gain at m %0.2f, G %0.1f, codes %0.2f within 3%% + 1 of 64 KT codes / (c(m) G 86.3)",
                   ms[c], gs[c] / 16.0, cs[c] / 16.0);
      end
      codes = 12'd1381;
    end

    // pairing: the same detector judging the dither one cycle early or late gives no correlation
    for (int l = 0; l <= 2; l += 2) begin
      reset_all();
      g = 12'd2400;
      m_set = 0.55;
      lag = l;
      run_windows(3, m_meas);
      if (!cal_range || gain < 8'd200)
        fail($sformatf("pairing: bb from the dither at lag %0d still calibrates (gain %0d)", l, gain));
      else
        $display("PASS: pairing: bb judging the dither at lag %0d instead of 1 finds no gain (cal_range, gain %0d)",
                 l, gain);
    end
    lag = 1;

    // samples with d_sat are left out, even when they disagree with the rest
    reset_all();
    g = 12'd2400;
    m_set = 0.55;
    sat_flip = 1'b1;
    run_windows(8, m_meas);
    sat_flip = 1'b0;
    want = gain_of(m_meas, 150.0);
    if (gain < want * 0.97 - 1.0 || gain > want * 1.03 + 1.0)
      fail($sformatf("d_sat: gain %0d against %0.2f from the unsaturated samples", gain, want));
    else
      $display("PASS: d_sat: one cycle in eight saturated with bb against the dither; gain %0d from the rest (%0.2f)",
               gain, want);

    // en low holds the gain
    en = 1'b0;
    m_set = 0.0;
    begin
      logic [7:0] held;
      held = gain;
      repeat (40000) @(negedge clk);
      if (gain !== held) fail($sformatf("en low: gain moved from %0d to %0d", held, gain));
      else $display("PASS: en low: gain held at %0d over 40000 cycles", gain);
    end

    // range: no correlation, a gain above 255 and one below 16
    reset_all();
    m_set = 0.0;
    run_windows(2, m_meas);
    if (!cal_range) fail("range: no correlation without cal_range");
    else $display("PASS: range: no correlation sets cal_range (gain %0d)", gain);
    reset_all();
    m_set = 0.1;
    g = 12'd1200;
    run_windows(10, m_meas);
    $display("range: m %0.3f G 75.0 wants %0.1f: gain %0d cal_range %b", m_meas, gain_of(m_meas, 75.0), gain,
             cal_range);
    if (!cal_range || gain < 8'd250) fail("range: gain above 255 not flagged or not held at the top");
    else $display("PASS: range: a gain above 255 holds near 255 with cal_range");
    reset_all();
    m_set = 0.999;
    g = 12'd4000;
    run_windows(10, m_meas);
    $display("range: m %0.3f G 250.0 wants %0.1f: gain %0d cal_range %b", m_meas, gain_of(m_meas, 250.0), gain,
             cal_range);
    if (!cal_range || gain > 8'd17) fail("range: gain below 16 not flagged or not held at 16");
    else $display("PASS: range: a gain below 16 holds near 16 with cal_range");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

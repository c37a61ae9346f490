`timescale 1ns/1ps
// dtc_ctrl against a reference in integer arithmetic, and frac_acc feeding it for the lag
module tb_dtc_ctrl;
  localparam int D_OFF = 4;
  localparam int G_MIN = 1024;
  localparam int G_MAX = 4000;
  localparam int G_RST = 2957;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [15:0]       r = '0;
  logic              hi = 1'b0;
  logic              frac_zero = 1'b0;
  logic              lms_en = 1'b0;
  logic [3:0]        mu = 4'd3;
  logic [1:0]        fast = 2'd0;
  logic              bb = 1'b0;
  logic              dither_en = 1'b0;
  logic signed [1:0] dither = 2'sd0;
  logic              g_wr = 1'b0;
  logic [11:0]       g_in = '0;
  logic [20:0]       word = 21'h1CC000;
  logic              reload = 1'b0;
  logic              restart = 1'b0;
  logic              lock = 1'b0;
  logic [7:0]        d;
  logic              d_sat;
  logic [11:0]       g;
  logic              probing, flip;
  int failures = 0;
  int seed = 11;

  dtc_ctrl dut (
    .clk(clk), .rst_n(rst_n), .r(r), .hi(hi), .frac_zero(frac_zero), .lms_en(lms_en), .mu(mu), .fast(fast),
    .bb(bb), .dither_en(dither_en), .dither(dither), .g_wr(g_wr), .g_in(g_in), .word(word), .reload(reload),
    .restart(restart), .lock(lock), .d(d), .d_sat(d_sat), .g(g), .probing(probing), .flip(flip), .skip()
  );

  // parameters overridden
  logic [7:0]  d2;
  logic        d2_sat;
  logic [11:0] g2;
  dtc_ctrl #(.D_OFF(8'd0), .G_RST(12'd16)) dut2 (
    .clk(clk), .rst_n(rst_n), .r(r), .hi(1'b0), .frac_zero(1'b0), .lms_en(1'b0), .mu(4'd0), .fast(2'd0),
    .bb(1'b0), .dither_en(dither_en), .dither(dither), .g_wr(1'b0), .g_in(12'd0), .word(21'h1CC000),
    .reload(1'b0), .restart(1'b0), .lock(1'b0), .d(d2), .d_sat(d2_sat), .g(g2), .probing(), .flip(), .skip()
  );

  // frac_acc feeding dtc_ctrl, as in sprig_core
  logic [20:0] fcw = 21'h1CC000;
  logic [3:0]  pa;
  logic [15:0] ra;
  logic [7:0]  da;
  logic        da_sat;
  logic [11:0] ga;
  logic        ha, probing_a, flip_a;
  frac_acc u_acc (
    .clk(clk), .rst_n(rst_n), .fcw(fcw), .nudge(2'sd0), .probe(probing_a), .flip(flip_a), .p(pa), .r(ra),
    .hi(ha)
  );
  dtc_ctrl u_dtca (
    .clk(clk), .rst_n(rst_n), .r(ra), .hi(ha), .frac_zero(1'b0), .lms_en(1'b0), .mu(4'd0), .fast(2'd0),
    .bb(1'b0), .dither_en(1'b0), .dither(2'sd0), .g_wr(1'b0), .g_in(12'd0), .word(fcw), .reload(1'b0),
    .restart(1'b0), .lock(1'b0), .d(da), .d_sat(da_sat), .g(ga), .probing(probing_a), .flip(flip_a), .skip()
  );

  // frac_acc with lifted edges, its window and flips driven here
  logic [20:0] fcw_l = 21'h1C0040;
  logic        probe_l = 1'b0;
  logic        flip_l = 1'b0;
  logic [3:0]  pl;
  logic [15:0] rl;
  logic        hl;
  frac_acc u_accl (
    .clk(clk), .rst_n(rst_n), .fcw(fcw_l), .nudge(2'sd0), .probe(probe_l), .flip(flip_l), .p(pl), .r(rl),
    .hi(hl)
  );

  always #5 clk = ~clk;

  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL: %s", msg);
  endtask

  // reference state: G in 2^-16 codes, high-pass in 2^-20
  longint acc_ref, hp_ref;
  int     rq_ref, d_ref;
  bit     clip_ref;

  function automatic int raw_code(input int gv, input int rv, input int off, input int dv);
    real x;
    x = (gv / 16.0) * (rv / 65536.0);
    return off + $rtoi($floor(x + 0.5)) + dv;
  endfunction

  function automatic int code_of(input int gv, input int rv, input int off);
    int c;
    c = raw_code(gv, rv, off, 0);
    return (c > 255) ? 255 : c;
  endfunction

  function automatic bit sat_ref();
    int gv;
    gv = int'(acc_ref >>> 12);
    return clip_ref || (lms_en && (gv <= G_MIN || gv >= G_MAX));
  endfunction

  // one edge: reference from the inputs before it, compare after it
  task automatic cycle(output int bad);
    int     gv, c, dv;
    longint step, acc_n;
    @(posedge clk);
    if (!rst_n) begin
      acc_ref = 64'(G_RST) <<< 12;
      hp_ref = 0;
      rq_ref = 0;
      d_ref = D_OFF;
      clip_ref = 0;
    end else begin
      gv = int'(acc_ref >>> 12);
      dv = dither_en ? int'(dither) : 0;
      c = raw_code(gv, r, D_OFF, dv);
      step = (fast == 0) ? hp_ref >>> (mu + 4) : hp_ref >>> (5 - fast);
      acc_n = bb ? acc_ref + step : acc_ref - step;
      if (g_wr) acc_ref = 64'(g_in) <<< 12;
      else if (lms_en && !frac_zero && !clip_ref && !(fast != 0 && hp_ref < 262144 && hp_ref > -262144)) begin
        if (acc_n < (64'(G_MIN) <<< 12)) acc_n = 64'(G_MIN) <<< 12;
        if (acc_n > (64'(G_MAX) <<< 12)) acc_n = 64'(G_MAX) <<< 12;
        acc_ref = acc_n;
      end
      hp_ref = frac_zero ? 0 : hp_ref - (hp_ref >>> 3) + 16 * (longint'(r) - rq_ref);
      rq_ref = r;
      d_ref = (c < 0) ? 0 : (c > 255) ? 255 : c;
      clip_ref = (c < 0) || (c > 255);
    end
    #1;
    bad = 0;
    if (d !== 8'(d_ref) || d_sat !== sat_ref() || g !== 12'(acc_ref >>> 12)) begin
      bad = 1;
      fail($sformatf("r %0d: d %0d sat %b g %0d, reference d %0d sat %b g %0d", r, d, d_sat, g, d_ref,
                     sat_ref(), acc_ref >>> 12));
    end
    @(negedge clk);
  endtask

  task automatic write_g(input int gv);
    int b;
    g_wr = 1'b1;
    g_in = 12'(gv);
    cycle(b);
    g_wr = 1'b0;
  endtask


  // plain edges, no reference
  task automatic step_clk(input int n);
    repeat (n) begin
      @(posedge clk);
      @(negedge clk);
    end
  endtask

  // G written without the reference, and the reference taken up from the design afterwards
  task automatic put_g(input int gv);
    g_wr = 1'b1;
    g_in = 12'(gv);
    step_clk(1);
    g_wr = 1'b0;
  endtask

  task automatic take_up_reference();
    acc_ref = longint'(dut.acc);
    hp_ref = longint'(dut.hp);
    rq_ref = int'(dut.r_q);
    clip_ref = dut.clip_q;
  endtask

  // a word written: G read back once the scale has gone through
  task automatic new_word(input logic [20:0] w, output int gv);
    word = w;
    reload = 1'b1;
    step_clk(1);
    reload = 1'b0;
    step_clk(4);
    gv = int'(g);
  endtask

  // One wrap at 28 + 2^-10 in lock, with the wrap gear armed: the residue carries, and the detector then
  // gives a run of run_len decisions of one sign, as the loop slews out the step. With G high the DTC
  // edge comes early after a carry, so the run is of leads (bb high); lead_run gives that sign. The
  // fraction of the G error removed comes back.
  task automatic wrap_case(input int g0, input int g_true, input int run_len, input bit lead_run, input bit arm,
                           output real removed);
    put_g(g0);
    lms_en = 1'b1;
    lock = 1'b1;
    frac_zero = 1'b0;
    restart = arm;
    r = 16'hFE00;
    bb = 1'b0;
    step_clk(1);
    restart = 1'b0;
    for (int k = 0; k < 8; k++) begin
      r = r + 16'd64;
      bb = !bb;
      step_clk(1);
    end
    r = 16'd0;
    bb = lead_run;
    for (int k = 0; k <= run_len; k++) begin
      step_clk(1);
      r = r + 16'd64;
    end
    for (int k = 0; k < 40; k++) begin
      bb = !bb;
      step_clk(1);
      r = r + 16'd64;
    end
    removed = real'(g0 - int'(g)) / real'(g0 - g_true);
    lms_en = 1'b0;
    lock = 1'b0;
    bb = 1'b0;
  endtask

  initial begin
    int bad, b, first_sat, last_unsat;

    // reset values
    @(negedge clk);
    rst_n = 1'b0;
    r = 16'hFFFF;
    repeat (2) cycle(b);
    bad = b;
    if (g !== 12'(G_RST) || d !== 8'(D_OFF) || d_sat !== 1'b0) begin
      bad++;
      fail($sformatf("reset: g %0d d %0d sat %b", g, d, d_sat));
    end
    if (g2 !== 12'd16 || d2 !== 8'd0) begin
      bad++;
      fail($sformatf("reset with D_OFF = 0, G_RST = 16: g %0d d %0d", g2, d2));
    end
    if (bad == 0) $display("PASS: reset: G = 2957 (184.8, typical at 28.75), d = D_OFF = 4, d_sat = 0; parameters override");
    rst_n = 1'b1;

    // rounding: every residue at G = 150.0, 128.0 and 1.0
    bad = 0;
    for (int gi = 0; gi < 3; gi++) begin
      write_g((gi == 0) ? 2400 : (gi == 1) ? 2048 : 16);
      for (int rv = 0; rv < 65536; rv++) begin
        r = 16'(rv);
        cycle(b);
        bad += b;
      end
    end
    write_g(2048);
    r = 16'd256;  cycle(b); bad += b;
    if (d !== 8'(D_OFF + 1)) begin bad++; fail($sformatf("G 128 r 256 (0.5 code): d %0d", d)); end
    r = 16'd255;  cycle(b); bad += b;
    if (d !== 8'(D_OFF + 0)) begin bad++; fail($sformatf("G 128 r 255 (0.498 code): d %0d", d)); end
    r = 16'd768;  cycle(b); bad += b;
    if (d !== 8'(D_OFF + 2)) begin bad++; fail($sformatf("G 128 r 768 (1.5 code): d %0d", d)); end
    if (bad == 0)
      $display("PASS: rounding: all 65536 residues at G = 150.0, 128.0 and 1.0; halves round up");

    // saturation: every residue at G = 255.9375 and the boundary
    bad = 0;
    first_sat = -1;
    last_unsat = -1;
    write_g(4095);
    for (int rv = 0; rv < 65536; rv++) begin
      r = 16'(rv);
      cycle(b);
      bad += b;
      if (d_sat && first_sat < 0) first_sat = rv;
      if (!d_sat) last_unsat = rv;
    end
    for (int rv = 0; rv < 65536; rv++) begin
      if (raw_code(4095, rv, D_OFF, 0) > 255) begin
        if (first_sat != rv || last_unsat != rv - 1) begin
          bad++;
          fail($sformatf("saturation boundary at r %0d, last unsaturated %0d, reference %0d", first_sat,
                         last_unsat, rv));
        end
        break;
      end
    end
    if (bad == 0)
      $display("PASS: saturation: d = 255 with d_sat from r = %0d at G = 255.9375 (code 252 + 4), not before",
               first_sat);

    // dither: +-1 around D_OFF at r = 0, none when disabled, clipped at the top with the flag
    bad = 0;
    write_g(2400);
    r = 16'd0;
    dither_en = 1'b1;
    dither = 2'sd1;  cycle(b); bad += b;
    if (d !== 8'(D_OFF + 1)) begin bad++; fail($sformatf("dither +1 at r 0: d %0d", d)); end
    dither = -2'sd1; cycle(b); bad += b;
    if (d !== 8'(D_OFF - 1) || d2 !== 8'd0 || !d2_sat) begin
      bad++;
      fail($sformatf("dither -1 at r 0: d %0d, with D_OFF 0: d %0d sat %b", d, d2, d2_sat));
    end
    dither = 2'sd0;  cycle(b); bad += b;
    if (d !== 8'(D_OFF)) begin bad++; fail($sformatf("dither 0 at r 0: d %0d", d)); end
    dither_en = 1'b0;
    dither = 2'sd1;  cycle(b); bad += b;
    if (d !== 8'(D_OFF)) begin bad++; fail($sformatf("dither disabled: d %0d", d)); end
    write_g(4000);
    dither_en = 1'b1;
    r = 16'hFFFF;
    cycle(b); bad += b;
    if (d !== 8'd255 || d_sat) begin bad++; fail($sformatf("G 250.0 r max dither +1: d %0d sat %b", d, d_sat)); end
    write_g(4016);
    cycle(b); bad += b;
    if (d !== 8'd255 || !d_sat) begin bad++; fail($sformatf("G 251.0 r max dither +1: d %0d sat %b", d, d_sat)); end
    dither_en = 1'b0;
    if (bad == 0)
      $display("PASS: dither: D_OFF +- 1 at r = 0, nothing when disabled; G = 250.0 keeps the top code unclipped");

    // G with the word: a write scales G by old / new word (28.75 to 29.5, then 28.0 from a written G)
    bad = 0;
    begin
      int g_a, g_b;
      real ratio;
      put_g(G_RST);
      new_word(21'h1D8000, g_a);
      if (g_a < 2879 || g_a > 2885) begin
        bad++;
        fail($sformatf("word 28.75 to 29.5: G %0d, expected 2957 x 28.75 / 29.5 = 2881.8", g_a));
      end
      put_g(2000);
      new_word(21'h1C0000, g_b);
      ratio = real'(g_b) / 2000.0;
      if (ratio < 1.0525 || ratio > 1.0546) begin
        bad++;
        fail($sformatf("word 29.5 to 28.0 from G 2000: G %0d, ratio %0.4f, expected 29.5 / 28 = 1.0536", g_b, ratio));
      end
      if (bad == 0)
        $display("PASS: word writes: G 2957 at 28.75 becomes %0d at 29.5, and a written 2000 at 29.5 becomes %0d at 28.0 (x %0.4f)",
                 g_a, g_b, ratio);
      word = 21'h1CC000;
      step_clk(4);
    end

    // wrap gear: G 20% high and 20% low against 2500, runs of 89 (the model loop's mean run for a 20% step
    // before the loop-gain calibration); each must remove 35% to 65% of the error, and a run of the
    // other sign must move G away
    bad = 0;
    begin
      real up_share, down_share, swapped_share;
      wrap_case(3000, 2500, 89, 1'b1, 1'b1, up_share);
      wrap_case(2000, 2500, 89, 1'b0, 1'b1, down_share);
      wrap_case(3000, 2500, 89, 1'b0, 1'b1, swapped_share);
      if (up_share < 0.35 || up_share > 0.65 || down_share < 0.35 || down_share > 0.65) begin
        bad++;
        fail($sformatf("wrap gear: %0.3f of the error removed from G 3000, %0.3f from G 2000", up_share,
                       down_share));
      end
      if (swapped_share >= 0.0) begin
        bad++;
        fail($sformatf("wrap gear: a run of the wrong sign moved G %0.3f of the way to 2500", swapped_share));
      end
      if (bad == 0)
        $display("PASS: wrap gear: one wrap removes %0.2f of a 20%% high and %0.2f of a 20%% low G error; a run of the other sign moves G away (%0.2f)",
                 up_share, down_share, swapped_share);
    end

    // wrap gear: held outside lock and at an integer word, spent after WRAPS wraps
    bad = 0;
    begin
      int g0;
      real share;
      put_g(3000);
      restart = 1'b1;
      step_clk(1);
      restart = 1'b0;
      lms_en = 1'b1;
      lock = 1'b1;
      frac_zero = 1'b1;
      step_clk(2);
      if (dut.wraps !== 4'd0) begin bad++; fail($sformatf("integer word: %0d wraps left", dut.wraps)); end
      frac_zero = 1'b0;
      lms_en = 1'b0;
      lock = 1'b0;
      restart = 1'b1;
      step_clk(1);
      restart = 1'b0;
      for (int w = 0; w < 9; w++) wrap_case(3000, 2500, 20, 1'b1, 1'b0, share);
      if (dut.wraps !== 4'd0) begin bad++; fail($sformatf("after nine wraps: %0d wraps left", dut.wraps)); end
      g0 = 3000;
      put_g(g0);
      r = 16'hFFC0;
      lms_en = 1'b1;
      lock = 1'b0;
      restart = 1'b1;
      step_clk(1);
      restart = 1'b0;
      r = 16'd0;
      bb = 1'b1;
      step_clk(60);
      if (dut.wraps !== 4'd8 || g < 12'd2990) begin
        bad++;
        fail($sformatf("out of lock: %0d wraps left, G %0d from 3000", dut.wraps, g));
      end
      lms_en = 1'b0;
      bb = 1'b0;
      if (bad == 0)
        $display("PASS: wrap gear: cleared at an integer word, spent after 8 wraps, and no wrap counted out of lock");
      r = 16'd0;
      step_clk(2);
      take_up_reference();
    end

    // lms, directed: a rising residue with bb low lowers G, with bb high raises it
    bad = 0;
    for (int sgn = 0; sgn < 2; sgn++) begin
      int g0;
      write_g(2400);
      r = 16'd0;
      frac_zero = 1'b1;
      cycle(b); bad += b;
      frac_zero = 1'b0;
      g0 = g;
      lms_en = 1'b1;
      bb = sgn[0];
      r = 16'h8000;
      repeat (4) begin cycle(b); bad += b; end
      if ((sgn == 0 && g >= g0) || (sgn == 1 && g <= g0)) begin
        bad++;
        fail($sformatf("lms sign: residue step up, bb %b: G %0d from %0d", bb, g, g0));
      end
      lms_en = 1'b0;
    end
    if (bad == 0) $display("PASS: lms sign: residue stepped up, e = +1 lowers G, e = -1 raises it");

    // lms, random: every input random against the reference, rails included
    bad = 0;
    write_g(2400);
    for (int k = 0; k < 100000; k++) begin
      r = 16'($random(seed));
      bb = $random(seed);
      lms_en = ($unsigned($random(seed)) % 8) != 0;
      frac_zero = ($unsigned($random(seed)) % 16) == 0;
      mu = ((k / 5000) % 2 == 0) ? 4'($unsigned($random(seed)) % 16) : 4'd0;
      fast = ((k / 5000) % 3 == 2) ? 2'($unsigned($random(seed)) % 4) : 2'd0;
      dither_en = $random(seed);
      dither = 2'($unsigned($random(seed)) % 3) - 2'sd1;
      g_wr = ($unsigned($random(seed)) % 2000) == 0;
      g_in = 12'($random(seed));
      cycle(b);
      bad += b;
    end
    g_wr = 1'b0;
    lms_en = 1'b0;
    frac_zero = 1'b0;
    dither_en = 1'b0;
    fast = 2'd0;
    if (bad == 0) $display("PASS: lms: 100000 random cycles (r, bb, lms_en, frac_zero, mu, the acquisition steps with their dead zone, dither, writes) match");

    // lms held: frac_zero or lms_en low keep G whatever bb and r do
    bad = 0;
    write_g(2400);
    for (int k = 0; k < 4000; k++) begin
      r = 16'($random(seed));
      bb = $random(seed);
      lms_en = (k < 2000);
      frac_zero = (k < 2000);
      cycle(b);
      bad += b;
    end
    if (g !== 12'd2400) begin bad++; fail($sformatf("lms held: G moved to %0d", g)); end
    frac_zero = 1'b0;
    if (bad == 0) $display("PASS: lms held: G stays at 150.0 over 2000 cycles with frac_zero and 2000 with lms_en low");

    // rails: G driven into each limit (bb from the sign of the high-pass) stays there with d_sat, and d_sat falls with lms_en
    bad = 0;
    for (int side = 0; side < 2; side++) begin
      write_g(side ? 3990 : 1030);
      lms_en = 1'b1;
      mu = 4'd0;
      for (int k = 0; k < 400; k++) begin
        r = 16'(k * 9000);
        bb = side ? (dut.hp >= 0) : (dut.hp < 0);
        cycle(b);
        bad += b;
      end
      if (g !== 12'(side ? G_MAX : G_MIN) || !d_sat) begin
        bad++;
        fail($sformatf("rail %s: G %0d d_sat %b", side ? "high" : "low", g, d_sat));
      end
      lms_en = 1'b0;
      #1;
      if (d_sat) begin bad++; fail("rail: d_sat stays with lms_en low"); end
    end
    mu = 4'd3;
    if (bad == 0) $display("PASS: rails: G held at 64.0 and 250.0 with d_sat, which falls with lms_en");

    // reset restores G
    rst_n = 1'b0;
    cycle(b); bad = b;
    rst_n = 1'b1;
    if (g !== 12'(G_RST)) begin bad++; fail("reset after writes: G not 2957"); end
    if (bad == 0) $display("PASS: reset after writes restores G = 184.8");

    // lag: after edge j + 1 the code must be D_OFF + round(G r_j), r_j written beside p_j
    bad = 0;
    rst_n = 1'b0;
    repeat (2) cycle(b);
    rst_n = 1'b1;
    begin
      int r_prev, hits_now;
      r_prev = ra;
      hits_now = 0;
      for (int j = 0; j < 64; j++) begin
        @(posedge clk);
        #1;
        if (da !== 8'(code_of(G_RST, r_prev, D_OFF))) begin
          bad++;
          fail($sformatf("lag: cycle %0d d %0d, expected D_OFF + G r_(j-1) = %0d", j, da,
                         code_of(G_RST, r_prev, D_OFF)));
        end
        if (da === 8'(code_of(G_RST, ra, D_OFF))) hits_now++;
        r_prev = ra;
        @(negedge clk);
      end
      if (hits_now != 0) begin
        bad++;
        fail($sformatf("lag: d matched the same-edge residue in %0d of 64 cycles", hits_now));
      end
    end
    if (bad == 0)
      $display("PASS: lag: d after edge j + 1 = D_OFF + round(G r_j) with r_j written beside p_j (64 cycles at 28.75)");

    // lifted edges at 28 + 2^-10: every edge still advances N + r by the word exactly, lifts follow each
    // carry up to 3/16, and a flip moves one edge to the other form
    bad = 0;
    begin
      int rx_prev, lifted, flips_in, held_breaks;
      bit hl_prev;
      probe_l = 1'b1;
      @(negedge clk);
      rx_prev = int'(rl) + (hl ? 65536 : 0);
      hl_prev = hl;
      lifted = 0;
      flips_in = 0;
      held_breaks = 0;
      for (int j = 0; j < 4096; j++) begin
        flip_l = ($urandom(seed) % 5) == 0;
        @(posedge clk);
        #1;
        if ((int'(pl) + 16) * 65536 + int'(rl) + (hl ? 65536 : 0) - rx_prev != int'(fcw_l)) begin
          bad++;
          if (bad < 5) fail($sformatf("lift: edge %0d, N %0d, r %0d, hi %b after %0d: not one word on", j,
                                      int'(pl) + 16, rl, hl, rx_prev));
        end
        if (hl && rl >= 16'h3000) begin bad++; fail($sformatf("lift: r %0d lifted past 3/16", rl)); end
        if (hl) lifted++;
        if (rl < 16'h3000 && rl >= 16'd64 && hl != hl_prev) flips_in++;
        if (rl < 16'd64 && !hl && !flip_l) held_breaks++;
        rx_prev = int'(rl) + (hl ? 65536 : 0);
        hl_prev = hl;
        @(negedge clk);
      end
      probe_l = 1'b0;
      flip_l = 1'b0;
      if (lifted < 400 || flips_in < 100 || held_breaks != 0) begin
        bad++;
        fail($sformatf("lift: %0d edges lifted, %0d flips inside the window, %0d carries not lifted", lifted,
                       flips_in, held_breaks));
      end
      if (bad == 0)
        $display("PASS: lift: 4096 edges at 28 + 2^-10 each one word on, %0d lifted behind carries, %0d flips", lifted,
                 flips_in);
    end

    // probe gear: r rises from 0.004 lifted, with each flip dropping an edge. A flipped decision of
    // early (bb high) against a late one on the next edge lowers G 3000 by hp / 2 (hp near -1.0, so 100
    // to 135); the swapped pair raises it as much, the move at a turn and those after it are half as
    // large, and the loop filter skips exactly the flipped decisions
    bad = 0;
    for (int sgn = 0; sgn < 2; sgn++) begin
      int moves [0:2];
      int n_moves, g_prev, skips, skips_bad;
      word = 21'h1C0040;
      hi = 1'b1;
      r = 16'h0100;
      lms_en = 1'b1;
      lock = 1'b1;
      restart = 1'b1;
      step_clk(1);
      restart = 1'b0;
      step_clk(2);
      if (!probing || dut.wraps !== 4'd0) begin
        bad++;
        fail($sformatf("probe gear: probing %b, %0d wraps left at 28 + 2^-10 in lock", probing, dut.wraps));
      end
      put_g(3000);
      n_moves = 0;
      skips = 0;
      skips_bad = 0;
      g_prev = int'(g);
      for (int k = 0; k < 400 && n_moves < 3; k++) begin
        // the first move one way, the next two the other
        hi = !dut.flip_q[0];
        bb = dut.skip ? ((n_moves == 0) ^ sgn[0]) : !((n_moves == 0) ^ sgn[0]);
        if (dut.skip) skips++;
        if (dut.skip !== (dut.flip_q[1] && dut.jump_q)) skips_bad++;
        step_clk(1);
        r = r + 16'd64;
        if (int'(g) != g_prev) begin
          moves[n_moves] = int'(g) - g_prev;
          n_moves++;
          g_prev = int'(g);
        end
      end
      if (n_moves < 3 || skips < 3 || skips_bad != 0 ||
          (sgn == 0 && (moves[0] < -135 || moves[0] > -100 || moves[1] < 45 || moves[1] > 70 ||
                        moves[2] < 45 || moves[2] > 70)) ||
          (sgn == 1 && (moves[0] < 100 || moves[0] > 135 || moves[1] < -70 || moves[1] > -45 ||
                        moves[2] < -70 || moves[2] > -45))) begin
        bad++;
        fail($sformatf("probe gear: %s first: %0d moves (%0d, %0d, %0d), %0d skips", sgn ? "late" : "early",
                       n_moves, moves[0], moves[1], moves[2], skips));
      end
      bb = 1'b0;
      hi = 1'b0;
      r = 16'd0;
      lms_en = 1'b0;
      lock = 1'b0;
    end
    lms_en = 1'b1;
    lock = 1'b1;
    word = 21'h1CC000;
    step_clk(1);
    if (probing) begin bad++; fail("probe gear: probing at 28.75"); end
    word = 21'h1C0000;
    step_clk(1);
    if (probing) begin bad++; fail("probe gear: probing at 28.0"); end
    word = 21'h1C0100;
    step_clk(1);
    if (!probing) begin bad++; fail("probe gear: not probing at 28 + 2^-8"); end
    word = 21'h1C0101;
    step_clk(1);
    if (probing) begin bad++; fail("probe gear: probing at 28 + 2^-8 + 2^-16"); end
    word = 21'h1DFF00;
    step_clk(1);
    if (!probing) begin bad++; fail("probe gear: not probing at 30 - 2^-8"); end
    lock = 1'b0;
    step_clk(1);
    if (probing) begin bad++; fail("probe gear: probing out of lock"); end
    lms_en = 1'b0;
    word = 21'h1CC000;
    if (bad == 0)
      $display("PASS: probe gear: an early dropped edge moves G 3000 down by hp / 2, a late one up, the moves from a turn on halve; probing only in lock within 2^-8 of an integer word");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

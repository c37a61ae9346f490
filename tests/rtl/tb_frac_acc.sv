`timescale 1ns/1ps
// Bench of frac_acc against a reference kept in real arithmetic (every value is a multiple of 2^-16,
// exact in a double): the residue and modulus sequences at 28.0, 28.75, 28 + 2^-10, 29 + 63/64 and
// 30.0, the mean modulus over a whole period, the clamp outside 28.0 to 30.0, the reset values, and
// random word changes while running.
module tb_frac_acc;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [20:0] fcw = 21'h1C0000;
  logic [3:0]  p;
  logic [15:0] r;
  logic signed [1:0] nudge = 2'sd0;
  int failures = 0;
  int seed = 7;

  // Reference state.
  real r_ref;
  int  p_ref;

  frac_acc dut (
    .clk(clk), .rst_n(rst_n), .fcw(fcw), .nudge(nudge), .probe(1'b0), .flip(1'b0), .p(p), .r(r), .hi()
  );

  always #5 clk = ~clk;

  function automatic logic [20:0] word(input real f);
    return 21'($rtoi(f * 65536.0));
  endfunction

  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL: %s", msg);
  endtask

  // Reference update for one clock edge, from the inputs present before it.
  task automatic ref_edge();
    real f, frac;
    int  n;
    f = fcw / 65536.0;
    if (f < 28.0) f = 28.0;
    if (f > 30.0) f = 30.0;
    f    = f + nudge / 65536.0;
    n    = $rtoi(f);            // floor: f > 0
    frac = f - n;
    if (!rst_n) begin
      r_ref = 0.0;
      p_ref = n - 16;
    end else begin
      r_ref = r_ref + frac;
      if (r_ref >= 1.0) begin
        r_ref = r_ref - 1.0;
        n = n + 1;
      end
      p_ref = n - 16;
    end
  endtask

  // One cycle: reference and DUT take the same edge; compare after it. Returns mismatches.
  task automatic cycle(output int bad);
    @(posedge clk);
    ref_edge();
    #1;
    bad = 0;
    if (p !== 4'(p_ref) || r !== 16'($rtoi(r_ref * 65536.0))) begin
      bad = 1;
      fail($sformatf("fcw %0.6f: p %0d r %0d, reference p %0d r %0d", fcw / 65536.0, p, r, p_ref,
                     $rtoi(r_ref * 65536.0)));
    end
    @(negedge clk);
  endtask

  // Reset two cycles with the word applied, then release (at a negative edge).
  task automatic restart(input logic [20:0] w, output int bad);
    int b;
    bad = 0;
    @(negedge clk);
    fcw = w;
    rst_n = 1'b0;
    repeat (2) begin cycle(b); bad += b; end
    rst_n = 1'b1;
  endtask

  // Runs n cycles at word w after a reset; counts carries (p above floor - 16) and checks every cycle.
  task automatic run_word(input string name, input logic [20:0] w, input int n_cyc,
                          input int p_lo, input int carries_exp, output int bad);
    int b, carries, p_rst, bad_p;
    restart(w, bad);
    p_rst = p;
    carries = 0;
    bad_p = 0;
    for (int k = 0; k < n_cyc; k++) begin
      cycle(b);
      bad += b;
      if (p > 4'(p_lo)) carries++;
      if (p < 4'(p_lo) || p > 4'(p_lo + 1)) bad_p++;
    end
    if (p_rst != p_lo) begin
      bad++;
      fail($sformatf("%s: p in reset %0d, expected %0d", name, p_rst, p_lo));
    end
    if (bad_p != 0) begin
      bad++;
      fail($sformatf("%s: p left {%0d, %0d} in %0d cycles", name, p_lo, p_lo + 1, bad_p));
    end
    if (carries != carries_exp) begin
      bad++;
      fail($sformatf("%s: %0d carries in %0d cycles, expected %0d", name, carries, n_cyc, carries_exp));
    end
    if (bad == 0)
      $display("PASS: %s: %0d cycles, p and r match the reference, %0d carries (mean N = %0.6f)",
               name, n_cyc, carries, 16.0 + p_lo + real'(carries) / n_cyc);
  endtask

  initial begin
    int bad, b;
    logic [3:0]  p_seq [0:7];
    logic [15:0] r_seq [0:7];

    // 28.0: no fraction, p = 12 and r = 0 throughout.
    run_word("28.0", word(28.0), 200, 12, 0, bad);

    // 28.75: p = 12, 13, 13, 13 and r = 0.75, 0.5, 0.25, 0 repeating, from the first cycle run.
    restart(word(28.75), bad);
    for (int k = 0; k < 8; k++) begin
      cycle(b);
      bad += b;
      p_seq[k] = p;
      r_seq[k] = r;
    end
    for (int k = 0; k < 8; k++) begin
      int pe, re;
      pe = (k % 4 == 0) ? 12 : 13;
      re = (3 - k % 4) * 16384;
      if (p_seq[k] != 4'(pe) || r_seq[k] != 16'(re)) begin
        bad++;
        fail($sformatf("28.75 cycle %0d: p %0d r %0d, expected p %0d r %0d", k, p_seq[k], r_seq[k], pe, re));
      end
    end
    if (bad == 0) $display("PASS: 28.75: p = 12, 13, 13, 13 and r = 0.75, 0.5, 0.25, 0 repeating");
    run_word("28.75", word(28.75), 400, 12, 300, bad);

    // 28 + 2^-10: one carry per 1024 cycles.
    run_word("28 + 2^-10", word(28.0 + 1.0 / 1024.0), 2048, 12, 2, bad);
    // 29 + 63/64: 63 carries per 64 cycles.
    run_word("29 + 63/64", word(29.0 + 63.0 / 64.0), 640, 13, 630, bad);
    // 30.0: p = 14 throughout.
    run_word("30.0", word(30.0), 200, 14, 0, bad);
    // Other words inside the range.
    run_word("28.25", word(28.25), 400, 12, 100, bad);
    run_word("28 + 1/64", word(28.0 + 1.0 / 64.0), 640, 12, 10, bad);
    run_word("29.5", word(29.5), 400, 13, 200, bad);

    // Clamps: below 28.0 acts as 28.0, above 30.0 as 30.0.
    run_word("clamp 27.5 -> 28.0", word(27.5), 200, 12, 0, bad);
    run_word("clamp 0 -> 28.0", 21'd0, 200, 12, 0, bad);
    run_word("clamp 28 - 2^-16 -> 28.0", word(28.0) - 21'd1, 200, 12, 0, bad);
    run_word("clamp 30 + 2^-16 -> 30.0", word(30.0) + 21'd1, 200, 14, 0, bad);
    run_word("clamp 30.5 -> 30.0", word(30.5), 200, 14, 0, bad);
    run_word("clamp 31.99998 -> 30.0", 21'h1FFFFF, 200, 14, 0, bad);

    // Random words (some outside the range) changed while running, no reset between.
    restart(word(28.75), bad);
    for (int k = 0; k < 4000; k++) begin
      if (k % 37 == 0) fcw = 21'(word(27.5) + ($unsigned($random(seed)) % (3 * 65536)));
      cycle(b);
      bad += b;
    end
    if (bad == 0) $display("PASS: random words 27.5 to 30.5, changed every 37 cycles: 4000 cycles match");

    // nudged at 28.0 and 30.0: one edge a DCO period early (N - 1, r = 1 - 2^-16), the next one late
    // (N + 1, r = 0), so the average word is kept
    for (int i = 0; i < 2; i++) begin
      int n0;
      n0 = (i == 0) ? 12 : 14;
      restart(word(i == 0 ? 28.0 : 30.0), bad);
      repeat (5) begin cycle(b); bad += b; end
      nudge = -2'sd1;
      cycle(b); bad += b;
      if (p != 4'(n0 - 1) || r != 16'hFFFF) begin
        bad++;
        fail($sformatf("nudge -1 at N = %0d: p %0d r %0d", n0 + 16, p, r));
      end
      nudge = 2'sd1;
      cycle(b); bad += b;
      if (p != 4'(n0 + 1) || r != 16'd0) begin
        bad++;
        fail($sformatf("nudge +1 at N = %0d: p %0d r %0d", n0 + 16, p, r));
      end
      nudge = 2'sd0;
      repeat (5) begin cycle(b); bad += b; end
      if (p != 4'(n0) || r != 16'd0) bad++;
    end
    if (bad == 0) $display("PASS: nudges at 28.0 and 30.0: N - 1 with r = 1 - 2^-16, then N + 1 with r = 0, then N");

    // random nudge pairs at random words
    restart(word(28.75), bad);
    for (int k = 0; k < 4000; k++) begin
      if (k % 41 == 0) fcw = 21'(word(27.5) + ($unsigned($random(seed)) % (3 * 65536)));
      if (nudge == -2'sd1) nudge = 2'sd1;
      else nudge = ($unsigned($random(seed)) % 8 == 0) ? -2'sd1 : 2'sd0;
      cycle(b);
      bad += b;
    end
    nudge = 2'sd0;
    if (bad == 0) $display("PASS: random words with random nudge pairs: 4000 cycles match");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

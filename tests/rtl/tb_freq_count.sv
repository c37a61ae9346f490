`timescale 1ns/1fs
module tb_freq_count;
  localparam real T_CLK = 10.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ck8 = 1'b0;
  logic        start = 1'b0;
  logic [7:0]  window = 8'd128;
  logic [15:0] count;
  logic        done;

  freq_count dut (
    .clk(clk), .rst_n(rst_n), .ck8(ck8), .start(start), .window(window), .count(count), .done(done)
  );

  always #5 clk = ~clk;

  int failures = 0;
  int reset_unknowns = 0;

  task automatic fail(input string msg);
    failures++;
    $display("FAIL: %s", msg);
  endtask

  // ck8 source: period and phase set by the bench, off while period is 0
  real ck8_period = 0.0;
  real ck8_phase = 0.0;
  int  ck8_edges = 0;
  initial begin : source
    forever begin
      if (ck8_period <= 0.0) begin
        ck8 = 1'b0;
        #(1.0);
      end else begin
        #(ck8_phase);
        ck8_phase = 0.0;
        while (ck8_period > 0.0 && ck8_phase == 0.0) begin
          ck8 = 1'b1;
          ck8_edges++;
          #(ck8_period / 2.0);
          ck8 = 1'b0;
          #(ck8_period / 2.0);
        end
      end
    end
  end

  // ck8 edges before each clk edge
  int edge_no = 0;
  int seen [0:65535];
  always @(posedge clk) begin
    seen[edge_no % 65536] = ck8_edges;
    edge_no++;
  end

  // one window from the next clk edge; expected from the bench's own edge count, which the synchroniser
  // sees two clk edges late
  task automatic measure(input int w, output int got, output int expected);
    int k0;
    @(negedge clk);
    window = 8'(w);
    start = 1'b1;
    @(posedge clk);
    #0.1;
    k0 = edge_no - 1;
    start = 1'b0;
    @(posedge done);
    #0.1;
    got = int'(count);
    expected = seen[(k0 + w - 2) % 65536] - seen[(k0 - 2) % 65536];
  endtask

  // n windows at counts per window c_true (ck8 of period w T / c_true), phases spread over a ck8 period
  task automatic sweep(input int w, input real c_true, input int n_phase, input int reps, output int lo,
                       output int hi, output real mean, output int mismatches);
    int got, expected, n;
    real total;
    lo = 1 << 30;
    hi = -1;
    total = 0.0;
    n = 0;
    mismatches = 0;
    for (int ph = 0; ph < n_phase; ph++) begin
      @(negedge clk);
      ck8_period = w * T_CLK / c_true;
      ck8_phase = 0.37 + ck8_period * ph / n_phase;
      repeat (3) @(negedge clk);
      for (int r = 0; r < reps; r++) begin
        measure(w, got, expected);
        if (got != expected) begin
          mismatches++;
          if (mismatches <= 5) fail($sformatf("window %0d at %0.3f counts: count %0d, edges in the window %0d", w,
                                              c_true, got, expected));
        end
        if (got < lo) lo = got;
        if (got > hi) hi = got;
        total += got;
        n++;
      end
    end
    mean = total / n;
  endtask

  initial begin : cases
    int lo, hi, bad, n_fast, got, expected;
    real mean;
    logic [16:0] outs;

    // reset with ck8 stopped
    repeat (3) @(posedge clk);
    #0.1;
    outs = {count, done};
    for (int i = 0; i < 17; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) reset_unknowns++;
    @(negedge clk);
    rst_n = 1'b1;
    measure(16, got, expected);
    outs = {count, done};
    for (int i = 0; i < 17; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) reset_unknowns++;
    $display("reset_unknowns = %0d", reset_unknowns);
    if (reset_unknowns != 0 || got != 0) fail($sformatf("reset: %0d unknown bits, count %0d with ck8 stopped",
                                                        reset_unknowns, got));
    else $display("PASS: reset: count and done known, count 0 with ck8 stopped");

    // 128-cycle window at 28.75 (target 460): half a count either side, then one and a half
    sweep(128, 459.5, 8, 4, lo, hi, mean, bad);
    if (bad != 0 || lo != 459 || hi != 460 || mean < 459.3 || mean > 459.7)
      fail($sformatf("460 - 1/2: counts %0d to %0d, mean %0.3f, %0d windows off the edge count", lo, hi, mean, bad));
    else $display("PASS: 459.5 counts a window: %0d to %0d, mean %0.3f, every window equal to the edges in it", lo, hi, mean);
    sweep(128, 460.5, 8, 4, lo, hi, mean, bad);
    if (bad != 0 || lo != 460 || hi != 461 || mean < 460.3 || mean > 460.7)
      fail($sformatf("460 + 1/2: counts %0d to %0d, mean %0.3f, %0d windows off the edge count", lo, hi, mean, bad));
    else $display("PASS: 460.5 counts a window: %0d to %0d, mean %0.3f, every window equal to the edges in it", lo, hi, mean);
    sweep(128, 458.5, 8, 2, lo, hi, mean, bad);
    n_fast = (hi > 460);
    sweep(128, 461.5, 8, 2, lo, hi, mean, got);
    if (n_fast != 0 || lo <= 460 || bad + got != 0) fail("one and a half counts from 460: a decision count > 460 went wrong");
    else $display("PASS: 458.5 and 461.5 counts a window: the decision count > 460 is right at every phase");

    // the search's first window (16 cycles) at the top band, ff_cold (640 MHz)
    sweep(16, 102.4, 8, 4, lo, hi, mean, bad);
    if (bad != 0 || lo < 102 || hi > 103) fail($sformatf("16-cycle window at 102.4 counts: %0d to %0d", lo, hi));
    else $display("PASS: 16-cycle window at 640 MHz: counts %0d to %0d, mean %0.3f", lo, hi, mean);

    // unrelated phases: a period with no simple ratio to clk, many windows
    sweep(128, 457.1234567, 3, 40, lo, hi, mean, bad);
    if (bad != 0 || lo < 457 || hi > 458 || mean < 456.9 || mean > 457.4)
      fail($sformatf("unrelated phase: counts %0d to %0d, mean %0.4f, %0d windows off", lo, hi, mean, bad));
    else $display("PASS: ck8 at an unrelated period (457.123 counts): 120 windows equal to the edges in them, mean %0.3f", mean);

    // a count that passes the counter's wrap (4096) several times
    sweep(64, 300.0 + 1.0 / 3.0, 2, 40, lo, hi, mean, bad);
    if (bad != 0 || lo < 300 || hi > 301) fail($sformatf("across the wrap: counts %0d to %0d, %0d off", lo, hi, bad));
    else $display("PASS: 80 windows of 64 across the counter's wrap: every count equal to the edges in it");

    // ck8 stopped again: zero
    ck8_period = 0.0;
    repeat (4) @(negedge clk);
    measure(32, got, expected);
    if (got != 0) fail($sformatf("ck8 stopped: count %0d", got));
    else $display("PASS: ck8 stopped: count 0");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

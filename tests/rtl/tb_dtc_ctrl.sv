`timescale 1ns/1ps
// Bench of dtc_ctrl against a reference in real arithmetic (G r / 2^20 is exact in a double):
// reset values, rounding (every residue at three gains), saturation and its flag at the boundary,
// G writes, and the lag: d after edge j + 1 is D_OFF + round(G r_j), where r_j is the residue that
// frac_acc wrote with p_j at edge j (a frac_acc feeds another dtc_ctrl for that check).
module tb_dtc_ctrl;
  localparam int D_OFF = 4;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] r = '0;
  logic        g_wr = 1'b0;
  logic [11:0] g_in = '0;
  logic [7:0]  d;
  logic        d_sat;
  logic [11:0] g;
  int failures = 0;
  int seed = 11;

  // Reference state.
  int  g_ref;
  int  d_ref;
  bit  sat_ref;

  dtc_ctrl dut (.clk(clk), .rst_n(rst_n), .r(r), .g_wr(g_wr), .g_in(g_in), .d(d), .d_sat(d_sat), .g(g));

  // A second DUT with other parameters.
  logic [7:0]  d2;
  logic        d2_sat;
  logic [11:0] g2;
  dtc_ctrl #(.D_OFF(8'd0), .G_RST(12'd16)) dut2 (.clk(clk), .rst_n(rst_n), .r(r), .g_wr(1'b0),
    .g_in(12'd0), .d(d2), .d_sat(d2_sat), .g(g2));

  // frac_acc feeding dtc_ctrl, as in sprig_core.
  logic [20:0] fcw = 21'h1CC000;  // 28.75
  logic [3:0]  pa;
  logic [15:0] ra;
  logic [7:0]  da;
  logic        da_sat;
  logic [11:0] ga;
  frac_acc u_acc (.clk(clk), .rst_n(rst_n), .fcw(fcw), .p(pa), .r(ra));
  dtc_ctrl u_dtca (.clk(clk), .rst_n(rst_n), .r(ra), .g_wr(1'b0), .g_in(12'd0), .d(da),
    .d_sat(da_sat), .g(ga));

  always #5 clk = ~clk;

  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL: %s", msg);
  endtask

  // D_OFF + round(G r) before saturation; G in 8.4, r in 0.16.
  function automatic int raw_code(input int gv, input int rv, input int off);
    real x;
    x = (gv / 16.0) * (rv / 65536.0);
    return off + $rtoi($floor(x + 0.5));
  endfunction

  function automatic int code_of(input int gv, input int rv, input int off);
    int c;
    c = raw_code(gv, rv, off);
    return (c > 255) ? 255 : c;
  endfunction

  // One edge: reference from the inputs before it, compare after it.
  task automatic cycle(output int bad);
    @(posedge clk);
    if (!rst_n) begin
      g_ref = 2400;
      d_ref = D_OFF;
      sat_ref = 0;
    end else begin
      d_ref = code_of(g_ref, r, D_OFF);
      sat_ref = (raw_code(g_ref, r, D_OFF) > 255);
      if (g_wr) g_ref = g_in;
    end
    #1;
    bad = 0;
    if (d !== 8'(d_ref) || d_sat !== sat_ref || g !== 12'(g_ref)) begin
      bad = 1;
      fail($sformatf("r %0d: d %0d sat %b g %0d, reference d %0d sat %b g %0d", r, d, d_sat, g,
                     d_ref, sat_ref, g_ref));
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

  initial begin
    int bad, b, first_sat, last_unsat;

    // Reset values.
    @(negedge clk);
    rst_n = 1'b0;
    r = 16'hFFFF;
    repeat (2) cycle(b);
    bad = b;
    if (g !== 12'd2400 || d !== 8'(D_OFF) || d_sat !== 1'b0) begin
      bad++;
      fail($sformatf("reset: g %0d d %0d sat %b", g, d, d_sat));
    end
    if (g2 !== 12'd16 || d2 !== 8'd0) begin
      bad++;
      fail($sformatf("reset with D_OFF = 0, G_RST = 16: g %0d d %0d", g2, d2));
    end
    if (bad == 0) $display("PASS: reset: G = 2400 (150.0), d = D_OFF = 4, d_sat = 0; parameters override");
    rst_n = 1'b1;

    // Rounding: every residue at G = 150.0 (reset value), 128.0 and 1.0.
    bad = 0;
    for (int gi = 0; gi < 3; gi++) begin
      int gv;
      gv = (gi == 0) ? 2400 : (gi == 1) ? 2048 : 16;
      write_g(gv);
      for (int rv = 0; rv < 65536; rv++) begin
        r = 16'(rv);
        cycle(b);
        bad += b;
      end
    end
    // Exact halves round up: at G = 128.0, r = 512 k + 256 is k + 1/2 code.
    write_g(2048);
    r = 16'd256;  cycle(b); bad += b;
    if (d !== 8'(D_OFF + 1)) begin bad++; fail($sformatf("G 128 r 256 (0.5 code): d %0d", d)); end
    r = 16'd255;  cycle(b); bad += b;
    if (d !== 8'(D_OFF + 0)) begin bad++; fail($sformatf("G 128 r 255 (0.498 code): d %0d", d)); end
    r = 16'd767;  cycle(b); bad += b;
    if (d !== 8'(D_OFF + 1)) begin bad++; fail($sformatf("G 128 r 767 (1.498 code): d %0d", d)); end
    r = 16'd768;  cycle(b); bad += b;
    if (d !== 8'(D_OFF + 2)) begin bad++; fail($sformatf("G 128 r 768 (1.5 code): d %0d", d)); end
    if (bad == 0)
      $display("PASS: rounding: all 65536 residues at G = 150.0, 128.0 and 1.0; halves round up");

    // Saturation: every residue at G = 255.9375 (4095) and G = 252.0, and the boundary.
    bad = 0;
    first_sat = -1;
    last_unsat = -1;
    for (int gi = 0; gi < 2; gi++) begin
      write_g(gi == 0 ? 4095 : 4032);
      for (int rv = 0; rv < 65536; rv++) begin
        r = 16'(rv);
        cycle(b);
        bad += b;
        if (gi == 0) begin
          if (d_sat && first_sat < 0) first_sat = rv;
          if (!d_sat) last_unsat = rv;
        end
      end
    end
    // At G = 255.9375: code + 4 > 255 first where round(G r) = 252.
    for (int rv = 0; rv < 65536; rv++) begin
      if (raw_code(4095, rv, D_OFF) > 255) begin
        if (first_sat != rv || last_unsat != rv - 1) begin
          bad++;
          fail($sformatf("saturation boundary at r %0d / last unsaturated %0d, reference %0d", first_sat,
                         last_unsat, rv));
        end
        break;
      end
    end
    if (bad == 0)
      $display("PASS: saturation: d = 255 with d_sat from r = %0d at G = 255.9375 (code 252 + 4), not before",
               first_sat);

    // G writes: the new G shows at g after the edge, and reaches d one edge later.
    bad = 0;
    r = 16'h8000;
    write_g(2400);
    cycle(b); bad += b;
    g_wr = 1'b1;
    g_in = 12'd800;            // 50.0
    cycle(b); bad += b;
    g_wr = 1'b0;
    if (g !== 12'd800 || d !== 8'(D_OFF + 75)) begin
      bad++;
      fail($sformatf("G write: after the write edge g %0d d %0d, expected g 800 d %0d", g, d, D_OFF + 75));
    end
    cycle(b); bad += b;
    if (d !== 8'(D_OFF + 25)) begin bad++; fail($sformatf("G write: next edge d %0d, expected %0d", d, D_OFF + 25)); end
    repeat (5) begin cycle(b); bad += b; end
    if (g !== 12'd800) begin bad++; fail("G write: g did not hold"); end
    // Random residues with random G writes.
    for (int k = 0; k < 20000; k++) begin
      r = 16'($random(seed));
      g_wr = (($unsigned($random(seed)) % 16) == 0);
      g_in = 12'($random(seed));
      cycle(b);
      bad += b;
    end
    g_wr = 1'b0;
    if (bad == 0) $display("PASS: G writes: g follows g_in after the edge, d one edge later; 20000 random cycles match");

    // Reset restores G.
    rst_n = 1'b0;
    cycle(b); bad = b;
    rst_n = 1'b1;
    if (g !== 12'd2400) begin bad++; fail("reset after writes: G not 2400"); end
    if (bad == 0) $display("PASS: reset after writes restores G = 150.0");

    // Lag against the modulus: frac_acc at 28.75 feeding a dtc_ctrl (G = 150.0). After edge j the
    // accumulator holds (p_j, r_j); after edge j + 1 the code must be D_OFF + round(G r_j).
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
        if (da !== 8'(code_of(2400, r_prev, D_OFF))) begin
          bad++;
          fail($sformatf("lag: cycle %0d d %0d, expected D_OFF + G r_(j-1) = %0d (r_j gives %0d)", j, da,
                         code_of(2400, r_prev, D_OFF), code_of(2400, ra, D_OFF)));
        end
        if (da === 8'(code_of(2400, ra, D_OFF))) hits_now++;
        r_prev = ra;
        @(negedge clk);
      end
      // r at 28.75 changes every cycle, so d must never match the residue of its own edge.
      if (hits_now != 0) begin
        bad++;
        fail($sformatf("lag: d matched the same-edge residue in %0d of 64 cycles", hits_now));
      end
    end
    if (bad == 0)
      $display("PASS: lag: d after edge j + 1 = D_OFF + round(G r_j) with r_j written beside p_j (64 cycles at 28.75)");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

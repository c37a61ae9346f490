`timescale 1ns/1ps
// reference in linear codes, exact in doubles: I and y are multiples of 2^-10 below 2^12. The DCO code
// is the line of fine_linear (tb_fine_linear) through the region widths typed in below, rounded; a
// preset enters through fine_linear's inverse, taken from the block itself.
module tb_loop_filter;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bb = 1'b0;
  logic        hold = 1'b0;
  logic        load = 1'b0;
  logic        take = 1'b0;
  logic [20:0] i_take = 21'd0;
  logic [10:0] fine_preset = 11'd1024;
  logic [1:0]  gear = 2'd0;
  logic        pull = 1'b0;
  logic [7:0]  beta = 8'd16;
  logic [7:0]  ki = 8'd32;
  logic [1:0]  a_sh = 2'd1;
  logic [20:0] y, integ;
  logic [20:0] code;
  logic [10:0] fine, fine_next;
  int failures = 0;
  int seed = 5;

  real i_ref, y_ref;

  loop_filter dut (.clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .load(load), .take(take),
    .i_take(i_take), .fine_preset(fine_preset),
    .gear(gear), .pull(pull), .beta(beta), .ki(ki), .a_sh(a_sh), .integ(integ), .y(y), .code(code), .fine(fine),
    .fine_next(fine_next));

  always #5 clk = ~clk;

  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL: %s", msg);
  endtask

  function automatic real clamp_rail(input real v);
    if (v < 0.0) return 0.0;
    if (v > 2047.0) return 2047.0;
    return v;
  endfunction

  function automatic int round_code(input real v);
    return $rtoi($floor(v + 0.5));
  endfunction

  `include "tests/rtl/fine_line.svh"

  // the DCO code for y: the line rounded, either neighbour where the line lies within 2^-9 of a half
  function automatic bit code_ok(input int got, input real y);
    real want;
    want = p_ref(y);
    if (got == round_code(want)) return 1'b1;
    return (want - $floor(want) - 0.5 < 1.0 / 512.0 && 0.5 - (want - $floor(want)) < 1.0 / 512.0 &&
            (got == $rtoi($floor(want)) || got == $rtoi($floor(want)) + 1));
  endfunction

  // Next reference state from the present inputs.
  task automatic ref_next(output real i_n, output real y_n);
    real gm, km, e, bg, kg, u;
    gm = (gear == 2'd1) ? 8.0 : (gear == 2'd2) ? (pull ? 64.0 : 32.0) : (gear == 2'd3) ? 2.0 : 1.0;
    km = (gear == 2'd1) ? 64.0 : (gear == 2'd2) ? 256.0 : (gear == 2'd3) ? 8.0 : 1.0;
    e  = bb ? -1.0 : 1.0;
    bg = beta / 8.0 * gm;
    kg = ki / 1024.0 * km;
    if (!rst_n || load) begin
      i_n = dut.preset_lin / 1024.0;
      y_n = i_n;
    end else if (hold) begin
      i_n = i_ref;
      y_n = y_ref;
    end else begin
      u   = bg * e + i_ref;
      i_n = take ? i_take / 1024.0 : clamp_rail(i_ref + kg * e);
      y_n = clamp_rail(y_ref + $floor((u - y_ref) / (2.0 ** a_sh) * 1024.0) / 1024.0);
    end
  endtask

  // One edge with the inputs set now (between edges). Returns mismatches.
  task automatic cycle(output int bad);
    real i_n, y_n;
    bad = 0;
    #1;
    ref_next(i_n, y_n);
    if (!code_ok(fine_next, y_n)) begin
      bad++;
      fail($sformatf("fine_next %0d before the edge, reference %0.4f", fine_next, p_ref(y_n)));
    end
    @(posedge clk);
    i_ref = i_n;
    y_ref = y_n;
    #1;
    if (y !== 21'($rtoi(y_ref * 1024.0)) || dut.i_q !== 21'($rtoi(i_ref * 1024.0)) ||
        !code_ok(fine, y_ref) || integ !== dut.i_q || p_ref(y_ref) - code / 1024.0 > 1.0 / 1024.0 ||
        code / 1024.0 > p_ref(y_ref)) begin
      bad++;
      fail($sformatf("gear %0d beta %0d ki %0d a_sh %0d bb %b: y %0.4f I %0.4f fine %0d, reference y %0.4f I %0.4f fine %0.4f",
                     gear, beta, ki, a_sh, bb, y / 1024.0, dut.i_q / 1024.0, fine, y_ref, i_ref,
                     p_ref(y_ref)));
    end
    @(negedge clk);
  endtask

  task automatic reset_to(input int preset, output int bad);
    int b;
    bad = 0;
    fine_preset = 11'(preset);
    rst_n = 1'b0;
    repeat (2) begin cycle(b); bad += b; end
    rst_n = 1'b1;
  endtask

  initial begin
    int bad, b, f_prev, mono, f0;
    @(negedge clk);

    // Reset loads the preset.
    reset_to(700, bad);
    if (fine !== 11'd700 || y !== dut.preset_lin || dut.i_q !== dut.preset_lin || y !== 21'($rtoi(692.75 * 1024.0))) begin
      bad++;
      fail($sformatf("reset: fine %0d y %0.4f I %0.4f", fine, y / 1024.0, dut.i_q / 1024.0));
    end
    if (bad == 0) $display("PASS: reset sets I = y = 692.75, the linear code of fine_preset 700, and fine = 700");

    // Random runs: gains, gear, pole, preset, hold and load at random, bb with random bias.
    bad = 0;
    for (int seg = 0; seg < 40; seg++) begin
      int p_one;
      gear  = 2'($random(seed));
      beta  = 8'($random(seed));
      ki    = 8'($random(seed));
      a_sh  = 2'($random(seed));
      fine_preset = 11'($random(seed));
      p_one = 10 + $unsigned($random(seed)) % 81;   // percent of bb = 1
      if (seg % 4 == 0) begin reset_to(fine_preset, b); bad += b; end
      for (int k = 0; k < 1500; k++) begin
        bb   = ($unsigned($random(seed)) % 100) < p_one;
        hold = ($unsigned($random(seed)) % 100) < 5;
        load = ($unsigned($random(seed)) % 1000) < 5;
        take = ($unsigned($random(seed)) % 100) < 3;
        pull = ($unsigned($random(seed)) % 100) < 20;
        i_take = 21'($unsigned($random(seed)) % 2096129);
        if (k % 97 == 0) fine_preset = 11'($random(seed));
        cycle(b);
        bad += b;
      end
    end
    hold = 1'b0;
    load = 1'b0;
    take = 1'b0;
    pull = 1'b0;
    if (bad == 0) $display("PASS: random bb, gains, gears, pull, pole, hold, load and take: 60000 cycles bit-exact (y, I, fine, fine_next)");

    // Extremes: largest gains at x32, every pole.
    bad = 0;
    beta = 8'd255;
    ki = 8'd255;
    gear = 2'd2;
    for (int a = 0; a < 4; a++) begin
      a_sh = 2'(a);
      reset_to(1024, b); bad += b;
      for (int k = 0; k < 500; k++) begin
        bb = ($unsigned($random(seed)) % 100) < ((k / 50) % 2 ? 30 : 70);
        cycle(b);
        bad += b;
      end
    end
    if (bad == 0) $display("PASS: beta = 31.875 and ki = 255 at x32, a_sh 0 to 3: bit-exact, no overflow");

    // Sign: bb = 1 must lower fine, bb = 0 raise it.
    beta = 8'd16;
    ki = 8'd32;
    gear = 2'd0;
    a_sh = 2'd1;
    for (int sgn = 1; sgn >= 0; sgn--) begin
      reset_to(1024, bad);
      bb = sgn[0];
      f0 = fine;
      f_prev = fine;
      mono = 0;
      for (int k = 0; k < 64; k++) begin
        cycle(b);
        bad += b;
        if (sgn == 1 ? (fine > f_prev) : (fine < f_prev)) mono++;
        f_prev = fine;
      end
      if (mono != 0 || (sgn == 1 ? (fine >= f0) : (fine <= f0))) begin
        bad++;
        fail($sformatf("sign: bb = %0d for 64 cycles took fine from %0d to %0d (%0d steps the wrong way)", sgn,
                       f0, fine, mono));
      end
      if (bad == 0 && sgn == 1)
        $display("PASS: sign: bb = 1 for 64 cycles moves fine %0d -> %0d, every step down or level", f0, fine);
      if (bad == 0 && sgn == 0)
        $display("PASS: sign: bb = 0 for 64 cycles moves fine %0d -> %0d, every step up or level", f0, fine);
    end

    // Rails: x32 with large gains drives y and I to 0 and to 2047.0, and they stay (no wrap).
    beta = 8'd255;
    ki = 8'd255;
    gear = 2'd2;
    a_sh = 2'd0;
    for (int sgn = 1; sgn >= 0; sgn--) begin
      int off_rail;
      reset_to(sgn == 1 ? 3 : 2044, bad);
      bb = sgn[0];
      off_rail = 0;
      for (int k = 0; k < 300; k++) begin
        cycle(b);
        bad += b;
        if (k >= 250 && (fine !== (sgn == 1 ? 11'd0 : 11'd2047) || dut.i_q !== (sgn == 1 ? 21'd0 : 21'(2047 * 1024))))
          off_rail++;
      end
      if (off_rail != 0 || y !== (sgn == 1 ? 21'd0 : 21'(2047 * 1024))) begin
        bad++;
        fail($sformatf("rail: bb = %0d, fine %0d y %0d I %0d (%0d cycles off the rail)", sgn, fine, y, dut.i_q,
                       off_rail));
      end
      if (bad == 0 && sgn == 1) $display("PASS: rail: bb = 1 drives y, I and fine to 0 and holds them there");
      if (bad == 0 && sgn == 0) $display("PASS: rail: bb = 0 drives y, I and fine to 2047.0 and holds them there");
    end

    // gears: beta 1.0 LSB moves y by 1, 8, 32, 2 and 64 in x32 with pull (a = 1, ki = 0); ki 1/8 LSB
    // moves I by 1/8, 8, 32, 1 and 32
    bad = 0;
    a_sh = 2'd0;
    for (int gi = 0; gi < 5; gi++) begin
      real gm;
      gm = (gi == 0) ? 1.0 : (gi == 1) ? 8.0 : (gi == 2) ? 32.0 : (gi == 3) ? 2.0 : 64.0;
      gear = (gi == 4) ? 2'd2 : 2'(gi);
      pull = (gi == 4);
      beta = 8'd8;
      ki = 8'd0;
      reset_to(1000, b); bad += b;
      bb = 1'b0;
      cycle(b); bad += b;
      if (y !== dut.preset_lin + 21'($rtoi(gm * 1024.0))) begin
        bad++;
        fail($sformatf("gear %0d: beta step gave y %0.4f, expected %0.4f", gi, y / 1024.0,
                       dut.preset_lin / 1024.0 + gm));
      end
      beta = 8'd0;
      ki = 8'd128;
      reset_to(1000, b); bad += b;
      bb = 1'b1;
      cycle(b); bad += b;
      begin
        real km;
        km = (gi == 0) ? 1.0 : (gi == 1) ? 64.0 : (gi == 2 || gi == 4) ? 256.0 : 8.0;
        if (dut.i_q !== dut.preset_lin - 21'($rtoi(km / 8.0 * 1024.0))) begin
          bad++;
          fail($sformatf("gear %0d: ki step gave I %0.4f, expected %0.4f", gi, dut.i_q / 1024.0,
                         dut.preset_lin / 1024.0 - km / 8.0));
        end
      end
    end
    pull = 1'b0;
    if (bad == 0) $display("PASS: gears x1, x8, x32, x2 and x32 with pull multiply beta (1, 8, 32, 2, 64 LSB) and ki (1/8, 8, 32, 1, 32 LSB)");

    // Hold freezes I, y and fine whatever bb does; the run then goes on from the same state.
    bad = 0;
    beta = 8'd16;
    ki = 8'd32;
    gear = 2'd1;
    a_sh = 2'd1;
    reset_to(1200, b); bad += b;
    for (int k = 0; k < 20; k++) begin bb = k[0]; cycle(b); bad += b; end
    begin
      logic [20:0] y_h, i_h;
      logic [10:0] f_h;
      int moved;
      y_h = y;
      i_h = dut.i_q;
      f_h = fine;
      moved = 0;
      hold = 1'b1;
      for (int k = 0; k < 50; k++) begin
        bb = ($unsigned($random(seed)) % 2) == 1;
        cycle(b);
        bad += b;
        if (y !== y_h || dut.i_q !== i_h || fine !== f_h || fine_next !== f_h) moved++;
      end
      hold = 1'b0;
      if (moved != 0) begin bad++; fail($sformatf("hold: state moved in %0d of 50 cycles", moved)); end
    end
    for (int k = 0; k < 20; k++) begin bb = 1'b1; cycle(b); bad += b; end
    if (bad == 0) $display("PASS: hold freezes I, y and fine for 50 cycles of random bb, then the run goes on");

    // take: I jumps to i_take in a running cycle, y keeps its own update; hold and load win over it
    bad = 0;
    beta = 8'd16;
    ki = 8'd32;
    gear = 2'd1;
    reset_to(1000, b); bad += b;
    bb = 1'b0;
    i_take = 21'(1234 * 1024 + 256);
    take = 1'b1;
    cycle(b); bad += b;
    if (dut.i_q !== 21'(1234 * 1024 + 256) || y !== dut.preset_lin + 21'(8 * 1024)) begin
      bad++;
      fail($sformatf("take: I %0.4f (1234.25 expected), y %0.4f (%0.4f expected)", dut.i_q / 1024.0, y / 1024.0,
                     dut.preset_lin / 1024.0 + 8.0));
    end
    hold = 1'b1;
    i_take = 21'(100 * 1024);
    cycle(b); bad += b;
    hold = 1'b0;
    take = 1'b0;
    if (dut.i_q !== 21'(1234 * 1024 + 256)) begin
      bad++;
      fail($sformatf("take under hold: I %0.4f, held at 1234.25 expected", dut.i_q / 1024.0));
    end
    if (bad == 0) $display("PASS: take loads I = 1234.25 with y on its own update (preset + 8), and hold wins over it");

    // Load sets I = y = fine_preset at the next edge, over hold too.
    bad = 0;
    fine_preset = 11'd333;
    load = 1'b1;
    hold = 1'b1;
    cycle(b); bad += b;
    load = 1'b0;
    hold = 1'b0;
    if (fine !== 11'd333 || y !== dut.preset_lin || dut.i_q !== dut.preset_lin) begin
      bad++;
      fail($sformatf("load: fine %0d y %0d I %0d", fine, y, dut.i_q));
    end
    fine_preset = 11'd1999;
    load = 1'b1;
    cycle(b); bad += b;
    load = 1'b0;
    if (fine !== 11'd1999) begin bad++; fail($sformatf("load: fine %0d, expected 1999", fine)); end
    for (int k = 0; k < 20; k++) begin bb = 1'b0; cycle(b); bad += b; end
    if (bad == 0) $display("PASS: load sets I = y = the linear code of fine_preset, and fine = fine_preset, at the next edge (over hold too)");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

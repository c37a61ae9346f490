`timescale 1ns/1ps
// fine_linear against a line through the region ends in real arithmetic (fine_line.svh)
module tb_fine_linear;
  `include "tests/rtl/fine_line.svh"

  logic [20:0] lin = 21'd0;
  logic [20:0] code;
  logic [10:0] raw = 11'd0;
  logic [20:0] lin_of_raw;
  int failures = 0;
  int seed = 7;

  fine_linear dut (.lin(lin), .code(code), .raw(raw), .lin_of_raw(lin_of_raw));

  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL: %s", msg);
  endtask

  task automatic code_at(input real y, output real got);
    lin = 21'($rtoi(y * 1024.0));
    #1;
    got = code / 1024.0;
  endtask

  initial begin
    real known_y [0:6];
    real known_p [0:6];
    real got, want, prev, worst;
    int  bad;

    // known answers: the first region runs 1.25 codes a linear code, the last 0.83
    known_y = '{0.0, 8.0, 16.0, 64.0, 120.0, 1024.0, 2047.0};
    known_p = '{0.0, 10.0, 20.0, 71.25, 121.375, 1024.0, 2047.171875};
    bad = 0;
    for (int i = 0; i < 7; i++) begin
      code_at(known_y[i], got);
      if (got != known_p[i]) begin
        bad++;
        fail($sformatf("P(%0.4f) = %0.6f, expected %0.6f", known_y[i], got, known_p[i]));
      end
    end
    if (bad == 0) $display("PASS: known points: P(0) 0, P(8) 10, P(16) 20, P(64) 71.25, P(120) 121.375, P(1024) 1024, P(2047) 2047.17");

    // random linear codes against the line, within the truncation
    bad = 0;
    worst = 0.0;
    for (int i = 0; i < 20000; i++) begin
      real y;
      y = ($unsigned($random(seed)) % 2096129) / 1024.0;
      code_at(y, got);
      want = p_ref(y);
      if (want - got > worst) worst = want - got;
      if (got > want || want - got > 1.0 / 1024.0) begin
        bad++;
        fail($sformatf("P(%0.6f) = %0.6f, line %0.6f", y, got, want));
      end
    end
    if (bad == 0) $display("PASS: 20000 random codes on the line within 2^-10 (largest shortfall %0.6f)", worst);

    // monotone, no step wider than the steepest region's, continuous at every segment's end
    bad = 0;
    prev = -1.0;
    for (int k = 0; k <= 2047 * 32; k++) begin
      code_at(k / 32.0, got);
      if (got < prev || got - prev > 80.0 / 64.0 / 32.0 + 1.0 / 1024.0 && prev >= 0.0) begin
        bad++;
        fail($sformatf("P steps from %0.6f to %0.6f at %0.5f", prev, got, k / 32.0));
      end
      prev = got;
    end
    for (int s = 1; s < 16; s++) begin
      code_at(128.0 * s - 1.0 / 1024.0, got);
      if (128.0 * s - got > 2.0 / 1024.0 || got > 128.0 * s) begin
        bad++;
        fail($sformatf("segment %0d ends at %0.6f, not at %0d", s, got, 128 * s));
      end
    end
    if (bad == 0) $display("PASS: monotone in 1/32 steps, no step above 1.25/32, each segment ending on its thermometer step");

    // back from every DCO code: P of it rounds to the code itself
    bad = 0;
    prev = -1.0;
    for (int c = 0; c < 2048; c++) begin
      real back;
      raw = 11'(c);
      #1;
      back = lin_of_raw / 1024.0;
      code_at(back, got);
      if ($rtoi($floor(got + 0.5)) != c || got - c > 2.0 / 1024.0 || c - got > 2.0 / 1024.0 || back <= prev) begin
        bad++;
        fail($sformatf("code %0d: linear %0.6f, which maps to %0.6f", c, back, got));
      end
      prev = back;
    end
    raw = 11'd20;
    #1;
    if (lin_of_raw != 21'd16384) begin
      bad++;
      fail($sformatf("code 20 is linear %0.6f, expected 16.0", lin_of_raw / 1024.0));
    end
    if (bad == 0) $display("PASS: every DCO code 0 to 2047 comes back within 2^-9 and rounds to itself; code 20 is linear 16.0");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

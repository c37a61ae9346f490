`timescale 1ns/1ps
// Bench of fine_decode: every code 0 to 2047 against the thermometer rule, and the lines summed back
// (128 per ft line plus fb) must give the code.
module tb_fine_decode;
  logic [10:0] fine;
  logic [14:0] ft;
  logic [6:0]  fb;
  int failures = 0;
  int bad_rule = 0, bad_sum = 0, bad_therm = 0;

  fine_decode dut (.fine(fine), .ft(ft), .fb(fb));

  task automatic fail(input string msg);
    failures++;
    if (failures <= 20) $display("FAIL: %s", msg);
  endtask

  initial begin
    for (int c = 0; c < 2048; c++) begin
      logic [14:0] ft_ref;
      int lines, top;
      fine = 11'(c);
      #1;
      top = c / 128;
      for (int i = 0; i < 15; i++) ft_ref[i] = (top > i);
      if (ft !== ft_ref || fb !== 7'(c % 128)) begin
        bad_rule++;
        fail($sformatf("code %0d: ft %b fb %0d, expected ft %b fb %0d", c, ft, fb, ft_ref, c % 128));
      end
      lines = 0;
      for (int i = 0; i < 15; i++) lines += ft[i];
      if (128 * lines + fb != c) begin
        bad_sum++;
        fail($sformatf("code %0d: lines sum to %0d", c, 128 * lines + fb));
      end
      // Thermometer: no line high above a low one.
      for (int i = 1; i < 15; i++)
        if (ft[i] && !ft[i-1]) begin
          bad_therm++;
          fail($sformatf("code %0d: ft %b not a thermometer", c, ft));
        end
    end
    if (bad_rule == 0) $display("PASS: ft[i] = fine[10:7] > i and fb = fine[6:0] for all 2048 codes");
    if (bad_sum == 0)  $display("PASS: 128 x (ft lines high) + fb = fine for all 2048 codes");
    if (bad_therm == 0) $display("PASS: ft is a thermometer for all 2048 codes");
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

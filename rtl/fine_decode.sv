`timescale 1ns/1ps
module fine_decode (
  input  logic [10:0] fine,
  output logic [14:0] ft,
  output logic [6:0]  fb
);
  for (genvar i = 0; i < 15; i++) begin : g_therm
    assign ft[i] = (fine[10:7] > 4'(i));
  end
  assign fb = fine[6:0];
endmodule

`timescale 1ns/1ps
// fine_decode: splits the 11-bit DCO fine code into the DCO's lines (combinational).
//
// Format: fine is an unsigned integer code, 0 to 2047. Its upper four bits become 15 thermometer lines,
// each worth 128 LSB: ft[i] = 1 when fine[10:7] > i, so a rising code only ever adds lines (no major
// carry). Its lower seven bits pass on as binary lines fb[6:0].
//
// Timing: none of its own; sprig_core decodes fine_next and registers the lines.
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

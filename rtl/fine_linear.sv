`timescale 1ns/1ps
module fine_linear (
  input  logic [20:0] lin,
  output logic [20:0] code,
  input  logic [10:0] raw,
  output logic [20:0] lin_of_raw
);
  // The seven binary lines share one attenuation node, whose step grows as its units go out, from
  // about 0.8 of a segment's mean step to 1.2. The loop filter counts in linear codes, each worth the
  // mean step, and the DCO takes a line through eight points a segment: region r (16 linear codes)
  // spans slope(r) / 4 DCO codes, and the slopes sum to 512, so every segment ends on its thermometer
  // step. The slopes are scripts/fine_shape.py's on tests/cases/corners.
  function automatic logic [6:0] slope(input logic [2:0] r);
    case (r)
      3'd0:    slope = 7'd80;
      3'd1:    slope = 7'd73;
      3'd2:    slope = 7'd68;
      3'd3:    slope = 7'd64;
      3'd4:    slope = 7'd61;
      3'd5:    slope = 7'd58;
      3'd6:    slope = 7'd55;
      default: slope = 7'd53;
    endcase
  endfunction

  // DCO code where region r starts, quarter codes
  function automatic logic [8:0] start(input logic [2:0] r);
    case (r)
      3'd0:    start = 9'd0;
      3'd1:    start = 9'd80;
      3'd2:    start = 9'd153;
      3'd3:    start = 9'd221;
      3'd4:    start = 9'd285;
      3'd5:    start = 9'd346;
      3'd6:    start = 9'd404;
      default: start = 9'd459;
    endcase
  endfunction

  // 2^20 / slope(r), rounded
  function automatic logic [14:0] recip(input logic [2:0] r);
    case (r)
      3'd0:    recip = 15'd13107;
      3'd1:    recip = 15'd14364;
      3'd2:    recip = 15'd15420;
      3'd3:    recip = 15'd16384;
      3'd4:    recip = 15'd17190;
      3'd5:    recip = 15'd18079;
      3'd6:    recip = 15'd19065;
      default: recip = 15'd19784;
    endcase
  endfunction

  logic [3:0]  segment;
  logic [2:0]  region;
  logic [13:0] offset;
  logic [20:0] rise;

  assign segment = lin[20:17];
  assign region  = lin[16:14];
  assign offset  = lin[13:0];

  always_comb begin
    rise = 21'(({7'd0, offset} * {14'd0, slope(region)}) >> 6);
    code = {segment, 17'd0} + {4'd0, start(region), 8'd0} + rise;
  end

  // back from a DCO code, for presets: the region that holds it, then along its line
  logic [8:0]  quarters, past;
  logic [3:0]  raw_segment;
  logic [2:0]  held;
  logic [20:0] back;

  assign quarters    = {raw[6:0], 2'b00};
  assign raw_segment = raw[10:7];

  always_comb begin
    held     = 3'd0;
    for (int i = 1; i < 8; i++)
      if (quarters >= start(3'(i))) held = 3'(i);
    past       = quarters - start(held);
    back       = 21'(({15'd0, past} * {9'd0, recip(held)}) >> 6);
    lin_of_raw = {raw_segment, 17'd0} + {4'd0, held, 14'd0} + back;
  end
endmodule

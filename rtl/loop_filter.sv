`timescale 1ns/1ps
// loop_filter: bang-bang PI filter with one extra pole, driving the DCO fine code.
//
// Per cycle, with e = -1 when bb = 1 (the divided clock leads: lower the code) and e = +1 when bb = 0:
//     I <= sat(I + ki_g e)      u = beta_g e + I      y <= sat(y + (u - y) >>> a_sh)      fine = round(y)
// beta_g and ki_g are beta and ki times the gear: x1 (gear 0), x8 (gear 1), x32 (gear 2); gear 3 is
// not used and acts as x1. The pole is a = 2^-a_sh (a_sh = 0 leaves plain PI).
//
// Formats (all in fine-code LSB): beta unsigned 5.3; ki unsigned, in units of 2^-10; I and y unsigned
// 11.10 (ki's full precision), each held within [0, 2047.0]. Inside, everything is a signed count of
// 2^-10 LSB; >>> floors. fine = round half up of y; as y stays within [0, 2047.0], fine stays within
// 0 to 2047 with no carry out.
//
// Timing: one update per clk rising edge, bb taken at that edge. fine_next is the combinational next
// value of fine (fine is the registered fine_next), so the DCO lines can be decoded from fine_next and
// registered at the same edge as fine, with no added cycle.
//
// Control: reset (synchronous, active low) and load set I and y to fine_preset; otherwise hold
// freezes I and y. Priority: reset, load, hold.
module loop_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bb,
  input  logic        hold,
  input  logic        load,
  input  logic [10:0] fine_preset,
  input  logic [1:0]  gear,
  input  logic [7:0]  beta,
  input  logic [7:0]  ki,
  input  logic [1:0]  a_sh,
  output logic [20:0] y,
  output logic [10:0] fine,
  output logic [10:0] fine_next
);
  localparam logic signed [23:0] RAIL = 24'sd2096128;  // 2047.0 in 2^-10 LSB

  logic [20:0]        i_q;      // integrator I, 11.10
  logic [20:0]        i_n, y_n; // next values
  logic [2:0]         gsh;      // gear as a left shift: 0, 3, 5
  logic [19:0]        beta_g;   // up to 31.875 x 32 LSB = 1044480 units: 20 bits
  logic [12:0]        ki_g;     // up to 255 x 32 units: 13 bits
  // Signed values in 2^-10 LSB; 24 bits hold the widest, u - y, within +-3.2e6.
  logic signed [23:0] i_s, y_s, bg_s, kg_s, i_sum, u, diff, step, y_sum;

  function automatic logic [20:0] sat_rail(input logic signed [23:0] v);
    if (v < 24'sd0)     return 21'd0;
    else if (v > RAIL)  return 21'(RAIL);
    else                return 21'(v);
  endfunction

  always_comb begin
    case (gear)
      2'd1:    gsh = 3'd3;
      2'd2:    gsh = 3'd5;
      default: gsh = 3'd0;
    endcase
    beta_g = {5'b0, beta, 7'b0} << gsh;   // 5.3 to .10, then the gear
    ki_g   = {5'b0, ki} << gsh;
    i_s    = {3'b0, i_q};
    y_s    = {3'b0, y};
    bg_s   = {4'b0, beta_g};
    kg_s   = {11'b0, ki_g};
    i_sum  = bb ? i_s - kg_s : i_s + kg_s;
    u      = bb ? i_s - bg_s : i_s + bg_s;
    diff   = u - y_s;
    step   = diff >>> a_sh;
    y_sum  = y_s + step;

    if (!rst_n || load) begin
      i_n = {fine_preset, 10'b0};
      y_n = {fine_preset, 10'b0};
    end else if (hold) begin
      i_n = i_q;
      y_n = y;
    end else begin
      i_n = sat_rail(i_sum);
      y_n = sat_rail(y_sum);
    end
  end

  assign fine_next = y_n[20:10] + {10'b0, y_n[9]};  // round half up; no carry below 2047.0

  always_ff @(posedge clk) begin
    i_q  <= i_n;
    y    <= y_n;
    fine <= fine_next;
  end
endmodule

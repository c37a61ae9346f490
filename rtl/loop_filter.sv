`timescale 1ns/1ps
module loop_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bb,
  input  logic        hold,
  input  logic        load,
  input  logic        take,
  input  logic [20:0] i_take,
  input  logic [10:0] fine_preset,
  input  logic [1:0]  gear,
  input  logic        pull,
  input  logic [7:0]  beta,
  input  logic [7:0]  ki,
  input  logic [1:0]  a_sh,
  output logic [20:0] integ,
  output logic [20:0] y,
  output logic [20:0] code,
  output logic [10:0] fine,
  output logic [10:0] fine_next
);
  // I and y are linear codes, 11.10 within [0, 2047.0], each worth the mean fine step; the DCO takes
  // code = P(y), which fine_linear bends to the binary node's steps. Presets arrive as DCO codes.
  localparam logic signed [23:0] RAIL = 24'sd2096128;

  logic [20:0]        i_q, i_n, y_n;
  logic [2:0]         beta_sh;
  logic [3:0]         ki_sh;
  logic [21:0]        beta_g;
  logic [15:0]        ki_g;
  logic signed [23:0] i_s, y_s, bg_s, kg_s, i_sum, u, diff, step, y_sum;
  logic [20:0]        preset_lin, code_next;

  fine_linear u_lin (.lin(y_n), .code(code_next), .raw(fine_preset), .lin_of_raw(preset_lin));

  function automatic logic [20:0] sat_rail(input logic signed [23:0] v);
    if (v < 24'sd0)     return 21'd0;
    else if (v > RAIL)  return 21'(RAIL);
    else                return 21'(v);
  endfunction

  // gears: beta x1, x8, x32, x2; ki x1, x64, x256, x8, so ki/beta is 1/8 in x32 and x8 and 1/16 in x2;
  // beta x64 in x32 while pull is high
  always_comb begin
    case (gear)
      2'd1:    begin beta_sh = 3'd3; ki_sh = 4'd6; end
      2'd2:    begin beta_sh = pull ? 3'd6 : 3'd5; ki_sh = 4'd8; end
      2'd3:    begin beta_sh = 3'd1; ki_sh = 4'd3; end
      default: begin beta_sh = 3'd0; ki_sh = 4'd0; end
    endcase
    beta_g = {7'b0, beta, 7'b0} << beta_sh;
    ki_g   = {8'b0, ki} << ki_sh;
    i_s    = {3'b0, i_q};
    y_s    = {3'b0, y};
    bg_s   = {2'b0, beta_g};
    kg_s   = {8'b0, ki_g};
    i_sum  = bb ? i_s - kg_s : i_s + kg_s;
    u      = bb ? i_s - bg_s : i_s + bg_s;
    diff   = u - y_s;
    step   = diff >>> a_sh;
    y_sum  = y_s + step;

    if (!rst_n || load) begin
      i_n = preset_lin;
      y_n = preset_lin;
    end else if (hold) begin
      i_n = i_q;
      y_n = y;
    end else begin
      i_n = take ? i_take : sat_rail(i_sum);
      y_n = sat_rail(y_sum);
    end
  end

  assign integ = i_q;
  assign fine_next = code_next[20:10] + {10'b0, code_next[9]};

  always_ff @(posedge clk) begin
    i_q  <= i_n;
    y    <= y_n;
    code <= code_next;
    fine <= fine_next;
  end
endmodule

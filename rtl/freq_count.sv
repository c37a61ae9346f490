`timescale 1ns/1ps
module freq_count (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ck8,
  input  logic        start,
  input  logic [7:0]  window,
  output logic [15:0] count,
  output logic        done
);
  localparam int W = 12;

  // ck8 side: reset asserted at once, released on ck8
  logic         rst_q, rst8_a, rst8_n;
  logic [W-1:0] bin8, gray8;

  always_ff @(posedge clk) rst_q <= rst_n;

  always_ff @(posedge ck8 or negedge rst_q) begin
    if (!rst_q) begin
      rst8_a <= 1'b0;
      rst8_n <= 1'b0;
    end else begin
      rst8_a <= 1'b1;
      rst8_n <= rst8_a;
    end
  end

  always_ff @(posedge ck8 or negedge rst8_n) begin
    if (!rst8_n) begin
      bin8  <= '0;
      gray8 <= '0;
    end else begin
      bin8  <= bin8 + 1'b1;
      gray8 <= (bin8 + 1'b1) ^ ((bin8 + 1'b1) >> 1);
    end
  end

  // clk side: two-flop synchroniser, then back to binary
  logic [W-1:0] sync1, sync2, now, base;
  logic [7:0]   left;
  logic         busy;

  function automatic logic [W-1:0] to_binary(input logic [W-1:0] g);
    logic [W-1:0] b;
    b[W-1] = g[W-1];
    for (int i = W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  assign now = to_binary(sync2);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      sync1 <= '0;
      sync2 <= '0;
      base  <= '0;
      left  <= 8'd0;
      busy  <= 1'b0;
      count <= 16'd0;
      done  <= 1'b0;
    end else begin
      sync1 <= gray8;
      sync2 <= sync1;
      done  <= 1'b0;
      if (start) begin
        base <= now;
        left <= window;
        busy <= (window != 8'd0);
      end else if (busy) begin
        left <= left - 8'd1;
        if (left == 8'd1) begin
          count <= 16'(W'(now - base));
          busy  <= 1'b0;
          done  <= 1'b1;
        end
      end
    end
  end
endmodule

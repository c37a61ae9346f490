`timescale 1ns/1ps
// sprig_core: the loop's logic on clk_log (the inverted reference), top for the co-simulation.
//
// It holds the fractional accumulator (p, residue r), the DTC code (d = D_OFF + G r), the loop filter
// with its fine-code decode for the DCO, the coarse band register, and the acquisition gear, a first cut
// of what the sequencer will do.
//
// Formats: fcw unsigned 5.16 (28.0 to 30.0, clamped); g_in unsigned 8.4 codes per unit residue; beta
// unsigned 5.3 LSB; ki unsigned, 2^-10 LSB; a_sh sets the filter pole a = 2^-a_sh; fine_preset and the
// fine code are 11-bit integers (ft[14:0] thermometer of fine[10:7], fb[6:0] = fine[6:0]).
// gear: 2 = x32, 1 = x8, 0 = x1 (tracking).
//
// Timing: every output leaves a flip-flop clocked by the rising edge of clk, 5 ns after the reference
// edge, where bb (held since that edge) is taken. cb is band registered; ft/fb are fine_decode(fine_next)
// registered, in step with the filter's fine; p comes from frac_acc and d from dtc_ctrl, one cycle after
// the p whose residue it cancels (docs/blocks.md, 'Logic timing').
//
// Reset is synchronous and active low: hold rst_n low for at least two clk edges. It loads the filter
// with fine_preset and takes acq_en: the gear starts at x32 when acq_en is 1, else at x1. The filter is
// then held for two cycles, while the first divider periods under p and d pass, and runs from the third.
//
// Acquisition gear: counting starts when the filter runs. In a gear above x1, each cycle whose e differs
// from the previous cycle's is a sign change. A window of 32 cycles starts on entering the gear; the
// gear steps down (x32 to x8 to x1) in the cycle where the window's count reaches 8. A window that ends
// below 8 starts a new one; when the eighth window ends unsettled, the gear steps down anyway and
// gear_timeout is set, sticky until reset.
module sprig_core (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bb,
  input  logic [20:0] fcw,
  input  logic [5:0]  band,
  input  logic [10:0] fine_preset,
  input  logic        g_wr,
  input  logic [11:0] g_in,
  input  logic [7:0]  beta,
  input  logic [7:0]  ki,
  input  logic [1:0]  a_sh,
  input  logic        acq_en,
  output logic [5:0]  cb,
  output logic [14:0] ft,
  output logic [6:0]  fb,
  output logic [3:0]  p,
  output logic [7:0]  d,
  output logic [1:0]  gear,
  output logic        d_sat,
  output logic        gear_timeout
);
  localparam logic [1:0] GEAR_X1  = 2'd0;
  localparam logic [1:0] GEAR_X32 = 2'd2;

  logic [15:0] r;           // residue, frac_acc to dtc_ctrl
  logic [10:0] fine_next;   // filter's next fine code
  logic [14:0] ft_next;
  logic [6:0]  fb_next;
  logic        hold;        // filter held after reset

  // Read by the register block that is not built yet; unused here.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [20:0] y;           // filter output with its fraction
  logic [10:0] fine;        // registered fine code (ft/fb carry the same value)
  logic [11:0] g;           // DTC gain
  /* verilator lint_on UNUSEDSIGNAL */

  // Start and gear state.
  logic [1:0]  start_cnt;   // cycles run since reset, 0 to 2
  logic        bb_prev;     // e of the previous cycle
  logic [4:0]  wcnt;        // cycle in the window, 0 to 31
  logic [2:0]  scnt;        // sign changes in the window so far, 0 to 7
  logic [2:0]  tcnt;        // windows ended unsettled in this gear, 0 to 7
  logic [3:0]  nchg;        // count including this cycle
  logic        acq;         // gear counting active

  frac_acc u_acc (
    .clk(clk), .rst_n(rst_n), .fcw(fcw), .p(p), .r(r)
  );

  dtc_ctrl u_dtc (
    .clk(clk), .rst_n(rst_n), .r(r), .g_wr(g_wr), .g_in(g_in), .d(d), .d_sat(d_sat), .g(g)
  );

  loop_filter u_lf (
    .clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .load(1'b0), .fine_preset(fine_preset),
    .gear(gear), .beta(beta), .ki(ki), .a_sh(a_sh), .y(y), .fine(fine), .fine_next(fine_next)
  );

  fine_decode u_dec (
    .fine(fine_next), .ft(ft_next), .fb(fb_next)
  );

  assign hold = (start_cnt != 2'd2);
  assign acq  = !hold && (gear != GEAR_X1);
  assign nchg = {1'b0, scnt} + {3'b0, bb ^ bb_prev};

  // Lines to the analog blocks, each straight from a flip-flop. The filter's reset loads fine_preset
  // into fine_next, so the lines also reset to the preset.
  always_ff @(posedge clk) begin
    cb <= band;
    ft <= ft_next;
    fb <= fb_next;
    bb_prev <= bb;
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      start_cnt    <= 2'd0;
      gear         <= acq_en ? GEAR_X32 : GEAR_X1;
      gear_timeout <= 1'b0;
      wcnt         <= 5'd0;
      scnt         <= 3'd0;
      tcnt         <= 3'd0;
    end else begin
      if (hold) start_cnt <= start_cnt + 2'd1;
      if (acq) begin
        if (nchg == 4'd8) begin                 // settled: next gear, fresh window
          gear <= gear - 2'd1;
          wcnt <= 5'd0;
          scnt <= 3'd0;
          tcnt <= 3'd0;
        end else if (wcnt == 5'd31) begin       // window ended unsettled
          wcnt <= 5'd0;
          scnt <= 3'd0;
          if (tcnt == 3'd7) begin               // eighth window: step down anyway
            gear         <= gear - 2'd1;
            gear_timeout <= 1'b1;
            tcnt         <= 3'd0;
          end else begin
            tcnt <= tcnt + 3'd1;
          end
        end else begin
          wcnt <= wcnt + 5'd1;
          scnt <= nchg[2:0];
        end
      end
    end
  end
endmodule

`timescale 1ns/1ps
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
  input  logic [1:0]  gear_init,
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
  localparam logic [1:0] GEAR_X8  = 2'd1;
  localparam logic [5:0] WINDOW   = 6'd63;   // last cycle of a 64-cycle window
  localparam logic [6:0] TIME_OUT = 7'd95;   // last cycle of a gear: settling from 2 MHz plus one window

  logic [15:0] r;
  logic [10:0] fine_next;
  logic [14:0] ft_next;
  logic [6:0]  fb_next;
  logic        hold;
  logic        shift;

  // read by the register block, which is not built yet
  /* verilator lint_off UNUSEDSIGNAL */
  logic [20:0] y;
  logic [20:0] integ;
  logic [10:0] fine;
  logic [11:0] g;
  /* verilator lint_on UNUSEDSIGNAL */

  logic [1:0]        start_cnt;
  logic              bb_prev;
  logic              chg;
  logic [2:0]        nchg;       // sign changes seen in the window, 0 to 4
  logic signed [7:0] esum;       // sum of e from the window's first change
  logic [6:0]        ecnt;       // cycles in that sum
  logic [5:0]        wcnt;
  logic [6:0]        tcnt;
  logic              acq, fifth, counting, passed, window_end;
  logic signed [7:0] esum_n;
  logic [6:0]        ecnt_n;
  logic [7:0]        esum_abs;
  logic [11:0]       lhs, rhs;
  logic [21:0]       ext12, ext34; // integral at the window's sign changes, summed in pairs
  logic [22:0]       ext_sum;
  logic [20:0]       i_mean;

  frac_acc u_acc (
    .clk(clk), .rst_n(rst_n), .fcw(fcw), .p(p), .r(r)
  );

  dtc_ctrl u_dtc (
    .clk(clk), .rst_n(rst_n), .r(r), .g_wr(g_wr), .g_in(g_in), .d(d), .d_sat(d_sat), .g(g)
  );

  loop_filter u_lf (
    .clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .load(1'b0), .take(shift && passed),
    .i_take(i_mean), .fine_preset(fine_preset), .gear(gear), .beta(beta), .ki(ki), .a_sh(a_sh),
    .integ(integ), .y(y), .fine(fine), .fine_next(fine_next)
  );

  fine_decode u_dec (
    .fine(fine_next), .ft(ft_next), .fb(fb_next)
  );

  // the filter waits two cycles after reset, while the first periods under p and d pass
  assign hold = (start_cnt != 2'd2);
  assign acq  = !hold && (gear != GEAR_X1);

  // Gear shift. The mean of e is taken over whole limit cycles, from the window's first sign change
  // to its fifth, or to the window's end; the gear steps down when |mean| <= g_next / (2 g). The
  // integral turns at each sign change, so the mean of its values there, two highs and two lows, is
  // its mean over the limit cycle; it restarts from that value, so the faster gear's ripple is left
  // behind. A window with one change has no such pair and never passes. A time-out keeps the integral.
  always_comb begin
    chg        = bb ^ bb_prev;
    fifth      = chg && (nchg == 3'd4);
    counting   = chg || (nchg != 3'd0);
    esum_n     = esum + (bb ? -8'sd1 : 8'sd1);
    ecnt_n     = ecnt + 7'd1;
    window_end = (wcnt == WINDOW);
    esum_abs   = (esum < 0) ? 8'(-esum) : 8'(esum);
    lhs        = {4'b0, esum_abs} << ((gear == GEAR_X8) ? 4 : 3);
    rhs        = {5'b0, ecnt};
    passed     = (fifth || (window_end && nchg >= 3'd2)) && (lhs <= rhs);
    shift      = acq && (passed || tcnt == TIME_OUT);
    ext_sum    = {1'b0, ext12} + {1'b0, ext34};
    i_mean     = (nchg == 3'd4) ? 21'(ext_sum >> 2) : 21'(ext12 >> 1);
  end

  always_ff @(posedge clk) begin
    cb <= band;
    ft <= ft_next;
    fb <= fb_next;
    bb_prev <= bb;
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      start_cnt    <= 2'd0;
      gear         <= (gear_init == 2'd3) ? GEAR_X1 : gear_init;
      gear_timeout <= 1'b0;
      nchg         <= 3'd0;
      esum         <= 8'sd0;
      ecnt         <= 7'd0;
      wcnt         <= 6'd0;
      tcnt         <= 7'd0;
      ext12        <= 22'd0;
      ext34        <= 22'd0;
    end else begin
      if (hold) start_cnt <= start_cnt + 2'd1;
      if (acq) begin
        if (shift) begin
          gear <= gear - 2'd1;
          if (!passed) gear_timeout <= 1'b1;
          nchg <= 3'd0;
          esum <= 8'sd0;
          ecnt <= 7'd0;
          wcnt <= 6'd0;
          tcnt <= 7'd0;
        end else begin
          tcnt <= tcnt + 7'd1;
          if (fifth) begin
            // the fifth change opens the next window as its first
            nchg  <= 3'd1;
            esum  <= bb ? -8'sd1 : 8'sd1;
            ecnt  <= 7'd1;
            wcnt  <= 6'd0;
            ext12 <= {1'b0, integ};
            ext34 <= 22'd0;
          end else if (window_end) begin
            nchg <= 3'd0;
            esum <= 8'sd0;
            ecnt <= 7'd0;
            wcnt <= 6'd0;
          end else begin
            wcnt <= wcnt + 6'd1;
            if (chg) nchg <= nchg + 3'd1;
            if (chg) begin
              case (nchg)
                3'd0:    ext12 <= {1'b0, integ};
                3'd1:    ext12 <= ext12 + {1'b0, integ};
                3'd2:    ext34 <= {1'b0, integ};
                default: ext34 <= ext34 + {1'b0, integ};
              endcase
            end
            if (counting) begin
              esum <= esum_n;
              ecnt <= ecnt_n;
            end
          end
        end
      end
    end
  end
endmodule

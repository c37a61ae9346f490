`timescale 1ns/1ps
module sequencer #(
  parameter int          BIAS_CYCLES   = 50,
  parameter int          LOCK_LIMIT    = 1023,
  parameter int          RUN_LOCK      = 48,
  parameter int          SUM_LOCK      = 48,
  parameter int          QUARTER       = 25,
  parameter int          RUN_LOL       = 160,
  parameter int          SUM_LOL       = 256,
  parameter int          SLIP_WINDOW   = 255,
  parameter int          SLIP_COUNTS   = 2,
  parameter logic [11:0] CODES_RST     = 12'd1381
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        manual,
  input  logic [1:0]  gear_sel,
  input  logic        lol_en,
  input  logic        lms_on,
  input  logic [20:0] fcw,
  input  logic        fcw_wr,
  input  logic [5:0]  band_preset,
  input  logic [10:0] fine_preset,
  input  logic [10:0] hop_fine,
  input  logic [12:0] fine_per_word,
  input  logic        bb,
  input  logic [20:0] integ,
  input  logic [10:0] fine,
  input  logic        d_sat,
  input  logic [15:0] count,
  input  logic        count_done,
  output logic        count_start,
  output logic [7:0]  count_window,
  output logic [5:0]  band,
  output logic [20:0] word,
  output logic        acc_run,
  output logic        p_zero,
  output logic        hold,
  output logic        load,
  output logic [10:0] load_fine,
  output logic        take,
  output logic [20:0] i_take,
  output logic [1:0]  gear,
  output logic        pull,
  output logic        div_rst,
  output logic        lock,
  output logic [3:0]  state,
  output logic        no_band,
  output logic        gear_timeout,
  output logic        lol_seen,
  output logic        fail,
  output logic [15:0] last_count,
  output logic [11:0] word_codes
);
  localparam logic [3:0] IDLE = 4'd0, BIAS = 4'd1, SEARCH = 4'd2, VERIFY = 4'd3, PRESET = 4'd4,
                         DIVRST = 4'd5, ACQ = 4'd6, TRACK = 4'd7, LOCKED = 4'd8, FAIL = 4'd9;
  localparam logic [1:0] GEAR_X1 = 2'd0, GEAR_X8 = 2'd1, GEAR_X32 = 2'd2, GEAR_X2 = 2'd3;
  localparam logic [5:0] WINDOW   = 6'd63;
  localparam logic [6:0] TIME_OUT = 7'd95;
  localparam logic [6:0] TIME_OUT_SEARCH = 7'd79;
  localparam logic [6:0] LONG     = 7'd32;
  localparam logic [6:0] LONG_32  = 7'd16;
  localparam logic [10:0] FINE_MID = 11'd1024;
  localparam logic [10:0] RAIL_LOW = 11'd8, RAIL_HIGH = 11'd2039;
  localparam logic [20:0] FCW_MIN = 21'h1C0000, FCW_MAX = 21'h1E0000;
  localparam logic [20:0] STEP_WORD = 21'd2048;

  logic [1:0] gear_start;
  assign gear_start = (gear_sel == 2'd3) ? GEAR_X1 : gear_sel;

  logic [3:0]  st;
  logic [1:0]  start_cnt;
  logic [20:0] word_q;
  logic [5:0]  band_q;
  logic        own_band;
  logic [10:0] fine_set;
  logic [10:0] timer;
  logic        supervise;   // lock time-out and saturation watch on
  logic        timed_out;   // one acquisition has timed out since the last lock
  logic [2:0]  relocks;
  logic        lock_q, no_band_q, lol_q, timeout_q, div_rst_q;

  // The loop's gain follows the fine step in Hz, which moves about 1.8x over the corners and bands, so
  // a start after a search, a word write or a loss of lock measures it: x32 and x8 run at the word moved
  // 1/32 towards midrange, then x8 and x2 at the word, and the integral's means at the x8 pass and at
  // the x2 pass give the linear codes 1/32 of a word spans (word_codes, 1/16 codes). The loop-gain
  // calibration scales its target by them. The word returns only after a whole number of 32 moved
  // edges, so the residue is the word's own again (0 at an integer word, where the DTC no longer
  // follows it).
  logic        meas_a, meas_b;   // acquiring at the moved word, then at the word
  logic        meas_hold;        // x8 passed at the moved word, waiting for the 32nd edge
  logic [4:0]  meas_cnt;         // moved edges, modulo 32
  logic        meas_up, meas_up_next;
  logic [20:0] meas_i;           // the integral's mean at the moved word

  assign state        = st;
  assign word         = (st == IDLE || !rst_n) ? fcw :
                        (meas_a && st == ACQ) ? (meas_up ? word_q + STEP_WORD : word_q - STEP_WORD) : word_q;
  assign band         = (own_band && rst_n) ? band_q : band_preset;
  assign lock         = lock_q;
  assign no_band      = no_band_q;
  assign lol_seen     = lol_q;
  assign gear_timeout = timeout_q;
  assign fail         = (st == FAIL);
  assign div_rst      = div_rst_q;

  // band search
  // The first window, at band 32, only predicts the band: 32 cycles read it to +-25 MHz, under one band
  // step, and the curve's bend adds up to 0.6 of a band, so the prediction lands within two bands. The
  // verify windows are 64 cycles (+-12.5 MHz): the band they settle on holds the word within half a band
  // step and 12.5 MHz of its midrange, inside the fine range (half of it 33 to 40 MHz), and the preset
  // taken from them is within 12.5 MHz.
  logic [1:0]  settle;
  logic        counting;
  logic [1:0]  moves;          // band moves after verify counts
  logic [3:0]  qstep;          // divider steps left
  logic [7:0]  window_k;
  logic signed [26:0] word_err;   // word less the count's word, 2^-16
  logic signed [40:0] off_prod, off_sh;
  logic signed [19:0] off_now, off_q;   // fine codes from the band's midrange to the word
  logic [18:0] off_abs;
  logic [31:0] num_q;          // |off| x word, remainder of the division
  logic [25:0] den_q;          // hop x measured word
  logic [31:0] trial;
  logic [6:0]  quot;           // twice the band offset, rounded down
  logic [6:0]  hop_bands;
  logic [5:0]  next_band;

  // A count of W cycles is the word in units of 8/W, so the band offset is the fine offset over hop_fine
  // scaled by target over count: the DCO period is close to linear in the band code.
  always_comb begin
    window_k  = (st == SEARCH) ? 8'd32 : 8'd64;
    word_err  = $signed({6'b0, word_q}) - $signed({11'b0, last_count} << ((st == SEARCH) ? 14 : 13));
    off_prod  = word_err * $signed({1'b0, fine_per_word});
    off_sh    = off_prod >>> 16;
    if (off_sh > 41'sd524287)       off_now = 20'sd524287;
    else if (off_sh < -41'sd524287) off_now = -20'sd524287;
    else                            off_now = 20'(off_sh);
    off_abs   = (off_q < 0) ? 19'(-off_q) : 19'(off_q);
    trial     = {6'b0, den_q} << (qstep - 4'd2);
    hop_bands = 7'(({1'b0, quot} + 8'd1) >> 1);
    if (off_q >= 0) next_band = (7'(band_q) + hop_bands > 7'd63) ? 6'd63 : band_q + 6'(hop_bands);
    else            next_band = (7'(band_q) < hop_bands) ? 6'd0 : band_q - 6'(hop_bands);
  end

  // Slip check in lock. A locked divider gives 2 + p3 ck8 pulses a reference period (3 for words 24 to
  // 31.x), so a window's count is exact but for one edge at either end. The bang-bang signs of a loop
  // slipping more than about 9 MHz average out, and neither the run nor the sum test sees it, so two
  // windows in a row at least SLIP_COUNTS off with one sign mean a frequency error. A half-period
  // reference jump moves one window by at most 3. The second window's count gives the fine code.
  logic               slip_start, checking, slipped;
  logic               was_high, was_low;   // the last window's verdict
  logic               word_p3;
  logic [6:0]         word_n;        // N in quarters
  logic [9:0]         slip_expect;
  logic [11:0]        slip_recip;
  logic               slip_high, slip_low;
  logic signed [16:0] slip_diff;
  logic signed [49:0] slip_prod;
  logic signed [23:0] slip_fine, slip_up, slip_down, slip_up2, slip_down2;
  logic signed [23:0] slip_mid_low, slip_mid_high;   // half a hop either side of midrange
  logic               hopped;        // a hop since the last lock: the next rail searches

  assign slip_start = (st == LOCKED) && lol_en && !checking;
  assign word_p3    = word_q[19];
  assign word_n     = word_q[20:14];

  always_comb begin
    slip_expect = word_p3 ? 10'(3 * SLIP_WINDOW) : 10'(2 * SLIP_WINDOW);
    slip_recip  = word_p3 ? 12'd1371 : 12'd2056;   // 2^20 / 765 and 2^20 / 510
    slip_diff   = $signed({1'b0, count}) - $signed({7'b0, slip_expect});
    slip_high   = slip_diff >= 17'(SLIP_COUNTS);
    slip_low    = slip_diff <= -17'(SLIP_COUNTS);
    slipped     = checking && count_done && ((slip_high && was_high) || (slip_low && was_low));
    // excess ck8 pulses / ((2 + p3) W) divider periods a period, times N and the codes per word
    slip_prod   = slip_diff * $signed({1'b0, word_n}) * $signed({1'b0, fine_per_word}) *
                  $signed({1'b0, slip_recip});
    slip_fine   = $signed({13'b0, fine}) - 24'(slip_prod >>> 22);
    slip_up     = slip_fine - $signed({13'b0, hop_fine});
    slip_down   = slip_fine + $signed({13'b0, hop_fine});
    slip_up2    = slip_up - $signed({13'b0, hop_fine});
    slip_down2  = slip_down + $signed({13'b0, hop_fine});
    slip_mid_low  = 24'sd1024 - ($signed({13'b0, hop_fine}) >>> 1);
    slip_mid_high = 24'sd1024 + ($signed({13'b0, hop_fine}) >>> 1);
  end

  assign count_window = (st == LOCKED) ? 8'(SLIP_WINDOW) : window_k;
  assign count_start  = (!counting && settle == 2'd0 && qstep == 4'd0 && (st == SEARCH || st == VERIFY)) ||
                        slip_start;

  // fine preset from the last count; beyond the fine range by more than a count, no band reaches the word
  logic signed [20:0] est_fine;
  logic               out_of_range;
  always_comb begin
    est_fine     = 21'(off_q) + 21'sd1024;
    out_of_range = {1'b0, off_abs} > 20'd1024 + 20'(fine_per_word >> 3);
  end

  // a word change moves the fine code by the nominal gain
  logic signed [22:0] word_step;
  logic signed [36:0] step_prod;
  logic signed [23:0] moved_fine;
  logic [10:0]        fine_from;
  always_comb begin
    fine_from  = (st == DIVRST) ? fine_set : fine;
    word_step  = $signed({2'b0, fcw}) - $signed({2'b0, word_q});
    step_prod  = word_step * $signed({1'b0, fine_per_word});
    moved_fine = $signed(24'(step_prod >>> 16)) + $signed({13'b0, fine_from});
  end

  // gear shift: the mean of e over whole limit cycles (first to fifth sign change, or the window's end)
  logic              bb_prev;
  logic              chg;
  logic [2:0]        nchg;
  logic signed [7:0] esum;
  logic [6:0]        ecnt;
  logic [5:0]        wcnt;
  logic [6:0]        tcnt;
  logic              acq, fifth, counting_e, passed, window_end, shift;
  logic signed [7:0] esum_n;
  logic [6:0]        ecnt_n;
  logic [7:0]        esum_abs;
  logic [11:0]       lhs, rhs;
  logic [21:0]       ext12, ext34;
  logic [22:0]       ext_sum;
  logic              from_search;   // acquisition after a search, a word write or a loss of lock
  logic              slip;        // a run of 24 in the window: the loop slips, however balanced
  logic [7:0]        run_len;
  logic              long_q;      // a sequencer's start: each test spans at least LONG cycles
  logic              end_long, window_done;
  logic [1:0]        gear_next;
  logic [6:0]        long_n;
  logic [25:0]       isum;        // the integral over the window's first LONG cycles
  logic [25:0]       iavg;        // the integral's running mean over about 32 cycles, 2^-5
  logic              summing;
  logic [20:0]       i_mean;
  logic              meas_pass, meas_go, codes_fit;
  logic signed [23:0] i_moved, codes_now;
  localparam logic signed [23:0] RAIL = 24'sd2096128;

  // After a search the preset can be 12.5 MHz out, and after the divider reset the first divided edge
  // is up to about 1 ns off, both beyond x32's proportional step. After a search or a word write x32 runs
  // its proportional at x64, so the phase is caught at once while the integral removes the frequency
  // error. Each gear then times out after 80 cycles, so the three stay within 2.4 us, and a gear that
  // times out hands on the integral's mean over about the last 32 cycles, not a value left at the end
  // of a one-sided ramp.
  assign pull = from_search && long_q && acq && (gear == GEAR_X32);
  assign hold = !((st == ACQ || st == TRACK || st == LOCKED) && start_cnt == 2'd2);
  assign acq  = (st == ACQ) && !hold && (gear != GEAR_X1);

  always_comb begin
    chg        = bb ^ bb_prev;
    fifth      = chg && (nchg == 3'd4);
    counting_e = chg || (nchg != 3'd0);
    esum_n     = esum + (bb ? -8'sd1 : 8'sd1);
    ecnt_n     = ecnt + 7'd1;
    window_end = (wcnt == WINDOW);
    esum_abs   = (esum < 0) ? 8'(-esum) : 8'(esum);
    case (gear)
      GEAR_X8: lhs = {4'b0, esum_abs} << (long_q ? 3 : 4);
      GEAR_X2: lhs = {4'b0, esum_abs} << 2;
      default: lhs = {4'b0, esum_abs} << 3;
    endcase
    gear_next  = (gear == GEAR_X32) ? GEAR_X8 : (gear == GEAR_X8 && long_q) ? GEAR_X2 : GEAR_X1;
    long_n     = (gear == GEAR_X32) ? LONG_32 : LONG;
    rhs        = {5'b0, ecnt};
    end_long    = chg && (nchg == 3'd4 || nchg == 3'd6) && (ecnt >= long_n);
    summing     = (ecnt < long_n);
    window_done = long_q ? end_long : fifth;
    passed     = (window_done || (window_end && nchg >= 3'd2)) && (lhs <= rhs) && !(long_q && (slip || run_len >= 8'd24));
    shift      = acq && (passed || tcnt == (from_search ? TIME_OUT_SEARCH : TIME_OUT));
    ext_sum    = {1'b0, ext12} + {1'b0, ext34};
    if (long_q && !passed) i_mean = 21'(iavg >> 5);
    else if (long_q) i_mean = (gear == GEAR_X32) ? 21'(isum >> 4) : 21'(isum >> 5);
    else        i_mean = (nchg == 3'd4) ? 21'(ext_sum >> 2) : 21'(ext12 >> 1);
    // the step measurement's switch to the word: the integral moves by the nominal codes
    meas_pass  = meas_a && !meas_hold && gear == GEAR_X8;
    meas_go    = meas_hold && acq && meas_cnt == 5'd31;
    take       = (shift && (passed || (long_q && from_search))) || meas_go;
    i_moved    = meas_up ? $signed({3'b0, meas_i}) - $signed({6'b0, fine_per_word, 5'b0})
                         : $signed({3'b0, meas_i}) + $signed({6'b0, fine_per_word, 5'b0});
    if (!meas_go)            i_take = i_mean;
    else if (i_moved < 0)    i_take = 21'd0;
    else if (i_moved > RAIL) i_take = 21'(RAIL);
    else                     i_take = 21'(i_moved);
    codes_now   = meas_up ? ($signed({3'b0, meas_i}) - $signed({3'b0, i_mean})) >>> 6
                          : ($signed({3'b0, i_mean}) - $signed({3'b0, meas_i})) >>> 6;
    codes_fit   = codes_now >= $signed({12'b0, CODES_RST >> 1}) && codes_now <= $signed({11'b0, CODES_RST, 1'b0});
  end

  // lock and loss of lock
  logic                run_long_lock, run_long_lol;
  logic signed [10:0]  lsum, lsum_n;
  logic [9:0]          lcnt;
  logic                spoiled;
  logic [7:0]          sat_cnt;
  logic                rail_low, rail_high, loss;
  logic [6:0]          qsum0, qsum1, qsum2;   // sums of the last three quarters
  logic [2:0]          qbad;         // a run of RUN_LOCK seen in each
  logic [1:0]          quarters;
  logic signed [10:0]  lsum_last;

  always_comb begin
    run_long_lock = (run_len >= 8'(RUN_LOCK));
    run_long_lol  = (run_len >= 8'(RUN_LOL));
    lsum_n        = lsum + (bb ? -11'sd1 : 11'sd1);
    rail_low      = (fine < RAIL_LOW);
    rail_high     = (fine > RAIL_HIGH);
    lsum_last     = lsum_n + 11'($signed(qsum0)) + 11'($signed(qsum1)) + 11'($signed(qsum2));
    loss          = run_long_lol || (lsum_n >= 11'(SUM_LOL)) || (lsum_n <= -11'(SUM_LOL));
  end

  // start of acquisition: from idle in manual, or at the divider reset's release
  logic start_now;
  assign start_now = (st == IDLE && run && manual) || (st == DIVRST && timer == 11'd0);
  assign acc_run   = (st == ACQ || st == TRACK || st == LOCKED) || start_now;
  assign p_zero    = (st == BIAS || st == SEARCH || st == VERIFY || st == PRESET || st == DIVRST);
  assign load      = !(st == ACQ || st == TRACK || st == LOCKED || st == FAIL);
  // the moved word's preset, by the nominal codes
  logic signed [12:0] meas_preset_s;
  logic [10:0]        meas_preset;
  logic [7:0]         step_fine;
  assign step_fine = fine_per_word[12:5];
  always_comb begin
    meas_up_next  = (word_q < FCW_MIN + STEP_WORD) || (fine_set < FINE_MID && word_q + STEP_WORD <= FCW_MAX);
    meas_preset_s = meas_up_next ? $signed({2'b0, fine_set}) + $signed({5'b0, step_fine})
                                 : $signed({2'b0, fine_set}) - $signed({5'b0, step_fine});
    if (meas_preset_s < $signed({2'b0, RAIL_LOW}))       meas_preset = RAIL_LOW;
    else if (meas_preset_s > $signed({2'b0, RAIL_HIGH})) meas_preset = RAIL_HIGH;
    else                                                 meas_preset = 11'(meas_preset_s);
  end
  assign load_fine = (st == IDLE || !rst_n) ? fine_preset : (st == DIVRST && from_search) ? meas_preset : fine_set;

  task automatic begin_search();
    st         <= SEARCH;
    own_band   <= 1'b1;
    band_q     <= 6'd32;
    settle     <= 2'd3;
    counting   <= 1'b0;
    moves      <= 2'd0;
    qstep      <= 4'd0;
    fine_set   <= FINE_MID;
    lock_q     <= 1'b0;
    div_rst_q  <= 1'b0;
  endtask

  // One or two bands up or down, acquisition at f. A second rail before lock, or no band that far,
  // counts as a time-out: a search the first time, fail the second.
  task automatic hop_band(input logic up, input logic two, input logic [10:0] f);
    own_band <= 1'b1;
    if (hopped || (up ? band >= 6'd63 - 6'(two) : band <= 6'(two))) begin
      hopped <= 1'b0;
      if (timed_out) begin
        st     <= FAIL;
        lock_q <= 1'b0;
      end else begin
        timed_out <= 1'b1;
        begin_search();
      end
    end else begin
      hopped <= 1'b1;
      band_q <= up ? band + 6'd1 + 6'(two) : band - 6'd1 - 6'(two);
      begin_acquisition(f);
    end
  endtask

  task automatic begin_acquisition(input logic [10:0] f);
    st        <= DIVRST;
    from_search <= 1'b0;
    fine_set  <= f;
    timer     <= 11'd3;
    lock_q    <= 1'b0;
    div_rst_q <= 1'b1;
  endtask

  always_ff @(posedge clk) begin
    bb_prev <= bb;
    if (!rst_n) begin
      st         <= IDLE;
      start_cnt  <= 2'd0;
      word_q     <= fcw;
      band_q     <= band_preset;
      own_band   <= 1'b0;
      fine_set   <= FINE_MID;
      timer      <= 11'd0;
      supervise  <= 1'b0;
      timed_out  <= 1'b0;
      relocks    <= 3'd0;
      lock_q     <= 1'b0;
      no_band_q  <= 1'b0;
      lol_q      <= 1'b0;
      timeout_q  <= 1'b0;
      div_rst_q  <= 1'b0;
      settle     <= 2'd0;
      counting   <= 1'b0;
      moves      <= 2'd0;
      qstep      <= 4'd0;
      off_q      <= 20'sd0;
      num_q      <= 32'd0;
      den_q      <= 26'd0;
      quot       <= 7'd0;
      last_count <= 16'd0;
      gear       <= gear_start;
      nchg       <= 3'd0;
      esum       <= 8'sd0;
      ecnt       <= 7'd0;
      wcnt       <= 6'd0;
      tcnt       <= 7'd0;
      ext12      <= 22'd0;
      ext34      <= 22'd0;
      long_q     <= 1'b0;
      from_search <= 1'b0;
      slip       <= 1'b0;
      isum       <= 26'd0;
      iavg       <= 26'd0;
      run_len    <= 8'd0;
      lsum       <= 11'sd0;
      lcnt       <= 10'd0;
      spoiled    <= 1'b0;
      sat_cnt    <= 8'd0;
      checking   <= 1'b0;
      was_high   <= 1'b0;
      was_low    <= 1'b0;
      hopped     <= 1'b0;
      meas_a     <= 1'b0;
      meas_b     <= 1'b0;
      meas_hold  <= 1'b0;
      meas_cnt   <= 5'd0;
      meas_up    <= 1'b0;
      meas_i     <= 21'd0;
      word_codes <= CODES_RST;
    end else begin
      if (count_done) last_count <= count;
      run_len <= (bb == bb_prev) ? ((run_len == 8'd255) ? run_len : run_len + 8'd1) : 8'd1;
      if (start_now)  iavg <= {load_fine, 15'b0};
      else if (take)  iavg <= {i_take, 5'b0};
      else            iavg <= iavg + {5'b0, integ} - (iavg >> 5);
      if (fcw_wr) word_q <= fcw;

      // start of acquisition
      if (start_now) begin
        meas_a    <= (st == DIVRST) && from_search;
        meas_b    <= 1'b0;
        meas_hold <= 1'b0;
        meas_cnt  <= 5'd0;
        meas_up   <= meas_up_next;
        start_cnt <= 2'd1;
        gear      <= (st == IDLE) ? gear_start : GEAR_X32;
        ext12     <= 22'd0;
        ext34     <= 22'd0;
        long_q    <= (st != IDLE);
        slip      <= 1'b0;
        nchg      <= 3'd0;
        esum      <= 8'sd0;
        ecnt      <= 7'd0;
        wcnt      <= 6'd0;
        tcnt      <= 7'd0;
        lcnt      <= 10'd0;
        lsum      <= 11'sd0;
        spoiled   <= 1'b0;
        sat_cnt   <= 8'd0;
        timer     <= 11'd0;
      end else if (start_cnt != 2'd2 && (st == ACQ || st == TRACK || st == LOCKED)) begin
        start_cnt <= start_cnt + 2'd1;
      end

      case (st)
        IDLE: begin
          word_q <= fcw;
          gear   <= gear_start;
          if (run) begin
            lol_q     <= 1'b0;
            no_band_q <= 1'b0;
            timeout_q <= 1'b0;
            timed_out <= 1'b0;
            relocks   <= 3'd0;
            if (manual) begin
              st        <= ACQ;
              own_band  <= 1'b0;
              supervise <= lol_en;
            end else begin
              st        <= BIAS;
              own_band  <= 1'b1;
              band_q    <= 6'd32;
              fine_set  <= FINE_MID;
              timer     <= 11'(BIAS_CYCLES - 1);
              supervise <= 1'b1;
            end
          end
        end

        BIAS: begin
          if (timer == 11'd0) begin_search();
          else timer <= timer - 11'd1;
        end

        // count, then divide: the first count predicts the band, the next verifies it and moves once if
        // the word lies nearer another band, and the last count sets the preset. Further moves, up to
        // three, come only when the word lies beyond the band's fine range, as with a TUNE written for
        // another word.
        SEARCH, VERIFY: begin
          if (settle != 2'd0) settle <= settle - 2'd1;
          else if (!counting && qstep == 4'd0) counting <= 1'b1;
          else if (count_done) begin
            counting <= 1'b0;
            qstep    <= 4'd11;
          end else if (qstep == 4'd11) begin
            off_q <= off_now;
            qstep <= qstep - 4'd1;
          end else if (qstep == 4'd10) begin
            num_q <= {12'b0, off_abs, 1'b0} * {22'b0, word_q[20:11]};
            den_q <= ({15'b0, hop_fine} * {14'b0, last_count[11:0]}) << ((st == SEARCH) ? 3 : 2);
            quot  <= 7'd0;
            qstep <= qstep - 4'd1;
          end else if (qstep == 4'd9) begin
            // an offset of 64 bands or more, or nothing counted: the far end of the range
            if ({1'b0, num_q} >= {den_q, 7'b0} || den_q == 26'd0) begin
              quot  <= 7'd127;
              qstep <= 4'd1;
            end else qstep <= qstep - 4'd1;
          end else if (qstep > 4'd1) begin
            if (num_q >= trial) begin
              num_q <= num_q - trial;
              quot  <= quot | 7'(1 << (qstep - 4'd2));
            end
            qstep <= qstep - 4'd1;
          end else if (qstep == 4'd1) begin
            qstep  <= 4'd0;
            settle <= 2'd3;
            if (st == SEARCH) begin
              band_q <= next_band;
              st     <= VERIFY;
            end else if (next_band == band_q || moves == 2'd3 || (moves != 2'd0 && !out_of_range)) begin
              st <= PRESET;
            end else begin
              band_q <= next_band;
              moves  <= moves + 2'd1;
            end
          end
        end

        PRESET: begin
          if (out_of_range) begin
            no_band_q <= 1'b1;
            st        <= FAIL;
          end else begin
            if (est_fine < $signed({10'b0, RAIL_LOW}))       begin_acquisition(RAIL_LOW);
            else if (est_fine > $signed({10'b0, RAIL_HIGH})) begin_acquisition(RAIL_HIGH);
            else                                             begin_acquisition(11'(est_fine));
            from_search <= 1'b1;
          end
        end

        DIVRST: begin
          if (timer != 11'd0) timer <= timer - 11'd1;
          else begin
            st        <= ACQ;
            div_rst_q <= 1'b0;
          end
        end

        ACQ, TRACK, LOCKED: begin
          timer <= (timer == 11'h7FF) ? timer : timer + 11'd1;
          if (meas_a && st == ACQ) meas_cnt <= meas_cnt + 5'd1;

          // acquisition gears
          if (acq) begin
            if (shift || meas_go) begin
              nchg <= 3'd0;
              esum <= 8'sd0;
              ecnt <= 7'd0;
              wcnt <= 6'd0;
              tcnt <= 7'd0;
              slip <= 1'b0;
              if (shift) begin
                gear <= meas_pass ? GEAR_X8 : gear_next;
                if (!passed) timeout_q <= 1'b1;
                if (meas_pass) begin
                  meas_i    <= i_mean;
                  meas_hold <= 1'b1;
                end
                if (meas_b && gear == GEAR_X2) begin
                  meas_b <= 1'b0;
                  if (codes_fit) word_codes <= 12'(codes_now);
                end
              end else begin
                gear      <= GEAR_X8;
                meas_a    <= 1'b0;
                meas_hold <= 1'b0;
                meas_b    <= 1'b1;
              end
            end else begin
              tcnt <= tcnt + 7'd1;
              if (counting_e && run_len >= 8'd24) slip <= 1'b1;
              if (window_done) begin
                nchg  <= 3'd1;
                esum  <= bb ? -8'sd1 : 8'sd1;
                ecnt  <= 7'd1;
                wcnt  <= 6'd0;
                ext12 <= {1'b0, integ};
                ext34 <= 22'd0;
                isum  <= {5'd0, integ};
                slip  <= 1'b0;
              end else if (window_end) begin
                slip  <= 1'b0;
                nchg  <= 3'd0;
                esum  <= 8'sd0;
                ecnt  <= 7'd0;
                wcnt  <= 6'd0;
              end else if (long_q) begin
                wcnt <= wcnt + 6'd1;
                if (chg) nchg <= (nchg == 3'd6) ? 3'd5 : nchg + 3'd1;
                if (counting_e) begin
                  esum <= esum_n;
                  ecnt <= ecnt_n;
                  if (ecnt == 7'd0) isum <= {5'd0, integ};
                  else if (summing) isum <= isum + {5'd0, integ};
                end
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
                if (counting_e) begin
                  esum <= esum_n;
                  ecnt <= ecnt_n;
                end
              end
            end
          end
          if (st == ACQ && !hold && (gear == GEAR_X1 || (shift && gear_next == GEAR_X1 && !meas_a))) begin
            st       <= TRACK;
            lcnt     <= 10'd0;
            lsum     <= 11'sd0;
            spoiled  <= 1'b0;
            quarters <= 2'd0;
            qbad     <= 3'd0;
          end

          // lock: the last microsecond balanced, judged every quarter
          if (st == TRACK && !hold) begin
            if (run_long_lock) spoiled <= 1'b1;
            if (lcnt == 10'(QUARTER - 1)) begin
              lcnt    <= 10'd0;
              lsum    <= 11'sd0;
              spoiled <= 1'b0;
              qsum0   <= 7'(lsum_n);
              qsum1   <= qsum0;
              qsum2   <= qsum1;
              qbad    <= {qbad[1:0], spoiled || run_long_lock};
              quarters <= (quarters == 2'd3) ? quarters : quarters + 2'd1;
              if (quarters == 2'd3 && !spoiled && !run_long_lock && qbad == 3'd0 &&
                  lsum_last <= 11'(SUM_LOCK) && lsum_last >= -11'(SUM_LOCK)) begin
                st        <= LOCKED;
                lock_q    <= 1'b1;
                timed_out <= 1'b0;
                relocks   <= 3'd0;
                hopped    <= 1'b0;
                checking  <= 1'b0;
                was_high  <= 1'b0;
                was_low   <= 1'b0;
              end
            end else begin
              lcnt <= lcnt + 10'd1;
              lsum <= lsum_n;
            end
          end

          // loss of lock: a long run, |sum e| over 1024 cycles or a slip; a rail hops one band
          if (st == LOCKED) begin
            lcnt <= lcnt + 10'd1;
            lsum <= (lcnt == 10'd1023) ? 11'sd0 : lsum_n;
            if (slip_start) checking <= 1'b1;
            else if (count_done) begin
              checking  <= 1'b0;
              was_high  <= slip_high;
              was_low   <= slip_low;
            end
            if (lol_en) begin
              if (rail_low || rail_high) begin
                lol_q <= 1'b1;
                hop_band(rail_high, 1'b0, rail_low ? fine + hop_fine : fine - hop_fine);
              end else if (slipped) begin
                // the count says how far: one band or two, whichever puts the code nearer midrange, or a
                // search beyond that
                lol_q <= 1'b1;
                if (slip_fine < $signed({13'b0, RAIL_LOW})) begin
                  if (slip_down >= slip_mid_low)
                    hop_band(1'b0, 1'b0, (slip_down > $signed({13'b0, RAIL_HIGH})) ? RAIL_HIGH : 11'(slip_down));
                  else if (slip_down2 <= $signed({13'b0, RAIL_HIGH}))
                    hop_band(1'b0, 1'b1, (slip_down2 < $signed({13'b0, RAIL_LOW})) ? RAIL_LOW : 11'(slip_down2));
                  else begin_search();
                end else if (slip_fine > $signed({13'b0, RAIL_HIGH})) begin
                  if (slip_up <= slip_mid_high)
                    hop_band(1'b1, 1'b0, (slip_up < $signed({13'b0, RAIL_LOW})) ? RAIL_LOW : 11'(slip_up));
                  else if (slip_up2 >= $signed({13'b0, RAIL_LOW}))
                    hop_band(1'b1, 1'b1, (slip_up2 > $signed({13'b0, RAIL_HIGH})) ? RAIL_HIGH : 11'(slip_up2));
                  else begin_search();
                end else begin_acquisition(11'(slip_fine));
                from_search <= 1'b1;
              end else if (loss) begin
                lol_q <= 1'b1;
                begin_acquisition(fine);
                from_search <= 1'b1;
              end
            end
          end

          // a rail in tracking hops as in lock; a rail passed in the acquisition gears never does
          if (st == TRACK && !hold && lol_en && (rail_low || rail_high) && timer != 11'(LOCK_LIMIT))
            hop_band(rail_high, 1'b0, rail_low ? fine + hop_fine : fine - hop_fine);

          // a calibration that can't succeed ends in fail
          if (supervise || lol_en) begin
            // Tracking without lock while the LMS runs is G still being learnt at a slow residue pattern:
            // acquisition again from the present code, whose gears learn G fastest, up to seven times.
            if (st == TRACK && timer == 11'(LOCK_LIMIT) && lms_on && relocks != 3'd7) begin
              relocks <= relocks + 3'd1;
              begin_acquisition(fine);
            end else if (st != LOCKED && timer == 11'(LOCK_LIMIT)) begin
              if (timed_out) st <= FAIL;
              else begin
                timed_out <= 1'b1;
                if (own_band) begin_search();
                else begin
                  band_q <= band_preset;
                  begin_acquisition(fine_preset);
                end
              end
            end
            if (d_sat && sat_cnt != 8'd255) sat_cnt <= sat_cnt + 8'd1;
            if (sat_cnt >= 8'd128) begin
              st     <= FAIL;
              lock_q <= 1'b0;
            end
            if (lcnt == 10'd1023 && st == LOCKED) sat_cnt <= 8'd0;
          end
        end

        default: ;  // FAIL waits for run low or a new word
      endcase

      // a new word while running: relock from the moved fine code, or search when it leaves the range
      if (fcw_wr && st != IDLE && st != BIAS) begin
        lock_q    <= 1'b0;
        timed_out <= 1'b0;
        hopped    <= 1'b0;
        if (st == SEARCH || st == VERIFY || st == PRESET || st == FAIL ||
            moved_fine < $signed({13'b0, RAIL_LOW}) || moved_fine > $signed({13'b0, RAIL_HIGH})) begin
          begin_search();
          own_band <= 1'b1;
        end else begin
          begin_acquisition(11'(moved_fine));
          from_search <= 1'b1;
        end
      end

      if (!run) begin
        st        <= IDLE;
        lock_q    <= 1'b0;
        div_rst_q <= 1'b0;
      end
    end
  end
endmodule

`timescale 1ns/1ps
module apb_regs #(
  parameter logic [7:0]  CTRL_RST = 8'h01,
  parameter logic [20:0] FCW_RST  = 21'h1CC000,
  parameter logic [7:0]  BETA_RST = 8'd30,
  parameter logic [7:0]  KI_RST   = 8'd60,
  parameter logic [1:0]  A_RST    = 2'd1,
  parameter logic [3:0]  MU_RST   = 4'd3,
  parameter logic [11:0] G_RST    = 12'd2957,
  parameter logic [5:0]  BAND_RST = 6'd32,
  parameter logic [10:0] FINE_RST = 11'd1024,
  parameter logic [10:0] HOP_RST  = 11'd1024,
  parameter logic [12:0] FPW_RST  = 13'd2778
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  // bits 31 to 28 are in no register
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        clk,
  input  logic        rst_n,
  output logic [7:0]  ctrl,
  output logic [20:0] fcw,
  output logic        fcw_wr,
  output logic [7:0]  beta,
  output logic [7:0]  ki,
  output logic [1:0]  a_sh,
  output logic [3:0]  mu,
  output logic        g_wr,
  output logic [11:0] g_in,
  output logic [5:0]  band_preset,
  output logic [10:0] fine_preset,
  output logic [10:0] hop_fine,
  output logic [12:0] fine_per_word,

  input  logic        lock,
  input  logic [3:0]  state,
  input  logic [5:0]  band,
  input  logic [10:0] fine,
  input  logic [1:0]  gear,
  input  logic        no_band,
  input  logic        d_sat,
  input  logic        cal_range,
  input  logic        gear_timeout,
  input  logic        lol_seen,
  input  logic        fail,
  input  logic [11:0] g,
  input  logic [7:0]  gain,
  input  logic [15:0] count,
  input  logic [11:0] word_codes
);
  localparam logic [3:0] A_CTRL    = 4'd0;
  localparam logic [3:0] A_FCW     = 4'd1;
  localparam logic [3:0] A_GAIN    = 4'd2;
  localparam logic [3:0] A_LMS     = 4'd3;
  localparam logic [3:0] A_PRESET  = 4'd4;
  localparam logic [3:0] A_STATUS  = 4'd5;
  localparam logic [3:0] A_STATUS2 = 4'd6;
  localparam logic [3:0] A_COUNT   = 4'd7;
  localparam logic [3:0] A_TUNE    = 4'd8;

  // pclk side
  logic [3:0]  index;
  logic        known, access, writable, handshake;
  logic        busy, done, req_t, ack_1, ack_2;
  logic        op_write;
  logic [3:0]  op_index;
  logic [27:0] op_data;
  logic [7:0]  ctrl_p;
  logic [20:0] fcw_p;
  logic [17:0] gain_p;
  logic [15:0] lms_p;
  logic [16:0] preset_p;
  logic [23:0] tune_p;
  logic [73:0] snap_p;
  logic [31:0] word [9];

  // clk side
  logic        req_1, req_2, req_3, ack_t, strobe;
  logic [73:0] snap_c;

  assign index     = paddr[5:2];
  assign known     = (paddr[1:0] == 2'b00) && index <= A_TUNE;
  assign access    = psel && penable;
  assign writable  = index <= A_PRESET || index == A_TUNE;
  assign handshake = access && known && (pwrite ? writable : (index == A_STATUS));
  assign pready    = !handshake || done;
  assign pslverr   = access && (!known || (pwrite && !writable));

  assign word[A_CTRL]    = {24'd0, ctrl_p};
  assign word[A_FCW]     = {11'd0, fcw_p};
  assign word[A_GAIN]    = {14'd0, gain_p};
  assign word[A_LMS]     = {4'd0, lms_p[15:4], 12'd0, lms_p[3:0]};
  assign word[A_PRESET]  = {5'd0, preset_p[16:6], 10'd0, preset_p[5:0]};
  assign word[A_STATUS]  = {2'd0, snap_p[29:0]};
  assign word[A_STATUS2] = {snap_p[73:66], snap_p[49:42], 4'd0, snap_p[41:30]};
  assign word[A_COUNT]   = {16'd0, snap_p[65:50]};
  assign word[A_TUNE]    = {5'd0, tune_p[23:13], 3'd0, tune_p[12:0]};
  assign prdata          = known ? word[index] : 32'd0;

  // one transfer at a time: launch, wait for the echo, complete
  always_ff @(posedge pclk) begin
    if (!presetn) begin
      busy     <= 1'b0;
      done     <= 1'b0;
      req_t    <= 1'b0;
      ack_1    <= 1'b0;
      ack_2    <= 1'b0;
      op_write <= 1'b0;
      op_index <= A_STATUS;
      op_data  <= 28'd0;
      ctrl_p   <= CTRL_RST;
      fcw_p    <= FCW_RST;
      gain_p   <= {A_RST, KI_RST, BETA_RST};
      lms_p    <= {G_RST, MU_RST};
      preset_p <= {FINE_RST, BAND_RST};
      tune_p   <= {HOP_RST, FPW_RST};
      snap_p   <= 74'd0;
    end else begin
      ack_1 <= ack_t;
      ack_2 <= ack_1;
      if (done) begin
        done <= 1'b0;
      end else if (busy) begin
        if (ack_2 == req_t) begin
          busy <= 1'b0;
          done <= 1'b1;
          if (!op_write) snap_p <= snap_c;
        end
      end else if (handshake) begin
        busy     <= 1'b1;
        req_t    <= !req_t;
        op_write <= pwrite;
        op_index <= index;
        op_data  <= pwdata[27:0];
        if (pwrite) begin
          case (index)
            A_CTRL:   ctrl_p   <= pwdata[7:0];
            A_FCW:    fcw_p    <= pwdata[20:0];
            A_GAIN:   gain_p   <= pwdata[17:0];
            A_LMS:    lms_p    <= {pwdata[27:16], pwdata[3:0]};
            A_TUNE:   tune_p   <= {pwdata[26:16], pwdata[12:0]};
            default:  preset_p <= {pwdata[26:16], pwdata[5:0]};
          endcase
        end
      end
    end
  end

  // clk side: op_write, op_index and op_data are held from the request until its echo returns
  assign strobe = req_2 ^ req_3;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      req_1       <= 1'b0;
      req_2       <= 1'b0;
      req_3       <= 1'b0;
      ack_t       <= 1'b0;
      fcw_wr      <= 1'b0;
      g_wr        <= 1'b0;
      ctrl        <= CTRL_RST;
      fcw         <= FCW_RST;
      beta        <= BETA_RST;
      ki          <= KI_RST;
      a_sh        <= A_RST;
      mu          <= MU_RST;
      g_in        <= G_RST;
      band_preset   <= BAND_RST;
      fine_preset   <= FINE_RST;
      hop_fine      <= HOP_RST;
      fine_per_word <= FPW_RST;
      snap_c        <= 74'd0;
    end else begin
      req_1  <= req_t;
      req_2  <= req_1;
      req_3  <= req_2;
      ack_t  <= req_2;
      fcw_wr <= strobe && op_write && (op_index == A_FCW);
      g_wr   <= strobe && op_write && (op_index == A_LMS);
      if (strobe && op_write) begin
        case (op_index)
          A_CTRL: ctrl <= op_data[7:0];
          A_FCW:  fcw  <= op_data[20:0];
          A_GAIN: begin
            beta <= op_data[7:0];
            ki   <= op_data[15:8];
            a_sh <= op_data[17:16];
          end
          A_LMS: begin
            mu   <= op_data[3:0];
            g_in <= op_data[27:16];
          end
          A_TUNE: begin
            hop_fine      <= op_data[26:16];
            fine_per_word <= op_data[12:0];
          end
          default: begin
            band_preset <= op_data[5:0];
            fine_preset <= op_data[26:16];
          end
        endcase
      end
      if (strobe && !op_write)
        snap_c <= {8'(word_codes >> 4), count, gain, g, fail, lol_seen, gear_timeout, cal_range, d_sat, no_band, gear, fine, band,
                   state, lock};
    end
  end
endmodule

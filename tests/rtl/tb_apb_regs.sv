`timescale 1ns/1ps
// apb_regs with clk at 100 MHz and pclk at 50, 100 and 137 MHz, pclk's phase moved between transfers.
// Every status field flips all its bits on every clk edge (fine 511 <-> 512), so a torn snapshot is
// neither pattern; bit i of the status bus settles 0.1 + 0.02 i ns after the clk edge, as the skew of
// real wires, so a crossing that samples the bits on pclk can tear
module tb_apb_regs;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  logic [7:0]  ctrl;
  logic [20:0] fcw;
  logic        fcw_wr;
  logic [7:0]  beta;
  logic [7:0]  ki;
  logic [1:0]  a_sh;
  logic [3:0]  mu;
  logic        g_wr;
  logic [11:0] g_in;
  logic [5:0]  band_preset;
  logic [10:0] fine_preset;
  logic [10:0] hop_fine;
  logic [12:0] fine_per_word;

  // status source
  int          n = 32700;
  logic        ph;
  logic [15:0] count;

  assign ph = n[0];
  assign count = 16'(n);

  logic [77:0] status, status_wire;
  assign status = {ph ? 12'd2048 : 12'd2047, count, ph ? 8'd128 : 8'd127, ph ? 12'd2048 : 12'd2047, ph, !ph, ph, !ph, ph, !ph,
                   ph ? 2'd2 : 2'd1, ph ? 11'd512 : 11'd511, ph ? 6'd32 : 6'd31, ph ? 4'd8 : 4'd7, ph};
  for (genvar i = 0; i < 78; i++) begin : skew
    assign #(0.1 + 0.02 * i) status_wire[i] = status[i];
  end

  apb_regs dut (
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .clk(clk), .rst_n(rst_n), .ctrl(ctrl), .fcw(fcw), .fcw_wr(fcw_wr), .beta(beta), .ki(ki), .a_sh(a_sh),
    .mu(mu), .g_wr(g_wr), .g_in(g_in), .band_preset(band_preset), .fine_preset(fine_preset),
    .hop_fine(hop_fine), .fine_per_word(fine_per_word),
    .lock(status_wire[0]), .state(status_wire[4:1]), .band(status_wire[10:5]), .fine(status_wire[21:11]),
    .gear(status_wire[23:22]), .no_band(status_wire[24]), .d_sat(status_wire[25]),
    .cal_range(status_wire[26]), .gear_timeout(status_wire[27]), .lol_seen(status_wire[28]),
    .fail(status_wire[29]), .g(status_wire[41:30]), .gain(status_wire[49:42]), .count(status_wire[65:50]),
    .word_codes(status_wire[77:66])
  );

  always #5 clk = ~clk;
  always @(posedge clk) n <= n + 1;

  // pclk with a settable half period and a one-time stretch of its low phase
  real p_half = 5.0;
  real p_shift = 0.0;
  initial begin
    #1.3;
    forever begin
      #(p_half) pclk = ~pclk;
      if (!pclk && p_shift > 0.0) begin
        #(p_shift);
        p_shift = 0.0;
      end
    end
  end

  int failures = 0;
  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL: %s", msg);
  endtask

  // status words of the two patterns
  function automatic logic [31:0] status_of(input bit b);
    return b ? {2'd0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 2'd2, 11'd512, 6'd32, 4'd8, 1'b1}
             : {2'd0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 2'd1, 11'd511, 6'd31, 4'd7, 1'b0};
  endfunction
  function automatic logic [31:0] status2_of(input bit b);
    return b ? {8'd128, 8'd128, 4'd0, 12'd2048} : {8'd127, 8'd127, 4'd0, 12'd2047};
  endfunction

  // clk-side monitor: changes of each register group and the write pulses
  int ch_ctrl, ch_fcw, ch_gain, ch_lms, ch_preset, ch_tune, n_fcw_wr, n_g_wr;
  logic [7:0]  m_ctrl;
  logic [20:0] m_fcw;
  logic [17:0] m_gain;
  logic [15:0] m_lms;
  logic [16:0] m_preset;
  logic [23:0] m_tune;
  bit monitor_on = 1'b0;
  always @(posedge clk) begin
    #0.1;
    if (monitor_on) begin
      if (ctrl !== m_ctrl) ch_ctrl++;
      if (fcw !== m_fcw) ch_fcw++;
      if ({a_sh, ki, beta} !== m_gain) ch_gain++;
      if ({g_in, mu} !== m_lms) ch_lms++;
      if ({fine_preset, band_preset} !== m_preset) ch_preset++;
      if ({fine_per_word, hop_fine} !== m_tune) ch_tune++;
      if (fcw_wr) begin
        n_fcw_wr++;
        if (fcw !== m_fcw && ch_fcw == 0) fail("fcw_wr without its data");
      end
      if (g_wr) n_g_wr++;
    end
    m_ctrl = ctrl;
    m_fcw = fcw;
    m_gain = {a_sh, ki, beta};
    m_lms = {g_in, mu};
    m_preset = {fine_preset, band_preset};
    m_tune = {fine_per_word, hop_fine};
  end

  task automatic monitor_clear();
    ch_ctrl = 0;
    ch_fcw = 0;
    ch_gain = 0;
    ch_lms = 0;
    ch_preset = 0;
    ch_tune = 0;
    n_fcw_wr = 0;
    n_g_wr = 0;
  endtask

  // one APB transfer; returns data, error, pclk cycles with pready low, and n at start and end
  int n_first, n_last, waits;
  task automatic apb(input bit wr, input logic [5:0] a, input logic [31:0] wd, output logic [31:0] rd,
                     output bit err);
    @(posedge pclk);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= wr;
    paddr <= a;
    pwdata <= wd;
    @(posedge pclk);
    penable <= 1'b1;
    n_first = n;
    waits = 0;
    forever begin
      @(posedge pclk);
      if (pready) break;
      waits++;
      if (waits > 200) begin
        fail($sformatf("pready stuck low at address 0x%02h", a));
        break;
      end
    end
    n_last = n;
    rd = prdata;
    err = pslverr;
    psel <= 1'b0;
    penable <= 1'b0;
  endtask

  task automatic set_pclk(input real mhz);
    p_half = 500.0 / mhz;
  endtask

  // the writable registers: CTRL, FCW, GAIN, LMS, PRESET and TUNE
  logic [5:0]  ADDR [0:5] = '{6'h00, 6'h04, 6'h08, 6'h0C, 6'h10, 6'h20};
  logic [31:0] RST_VALUE [0:5] = '{32'h01, 32'h1CC000, {14'd0, 2'd1, 8'd60, 8'd30},
                                   {4'd0, 12'd2957, 12'd0, 4'd3}, {5'd0, 11'd1024, 10'd0, 6'd32},
                                   {5'd0, 11'd1024, 3'd0, 13'd2778}};
  logic [31:0] MASK [0:5] = '{32'hFF, 32'h1FFFFF, 32'h3FFFF, 32'h0FFF000F, 32'h07FF003F, 32'h07FF1FFF};

  initial begin
    logic [31:0] rd, rd2, rd3;
    bit err;
    int bad, reads, worst_wait, phases;
    real mhz [0:2];
    mhz = '{50.0, 100.0, 137.0};

    repeat (3) @(posedge clk);
    #2.0;
    rst_n = 1'b1;
    presetn = 1'b1;

    // reset values, both sides
    bad = 0;
    if (ctrl !== 8'h01 || fcw !== 21'h1CC000 || beta !== 8'd30 || ki !== 8'd60 || a_sh !== 2'd1 ||
        mu !== 4'd3 || g_in !== 12'd2957 || band_preset !== 6'd32 || fine_preset !== 11'd1024 ||
        hop_fine !== 11'd1024 || fine_per_word !== 13'd2778 || fcw_wr !== 1'b0 || g_wr !== 1'b0) begin
      bad++;
      fail("reset: clk-side outputs are not the parameters");
    end
    for (int i = 0; i < 6; i++) begin
      apb(1'b0, ADDR[i], 32'd0, rd, err);
      if (rd !== RST_VALUE[i] || err) begin
        bad++;
        fail($sformatf("reset: address 0x%02h reads 0x%08h, expected 0x%08h", ADDR[i], rd, RST_VALUE[i]));
      end
    end
    apb(1'b0, 6'h18, 32'd0, rd, err);
    apb(1'b0, 6'h1C, 32'd0, rd2, err);
    if (rd !== 32'd0 || rd2 !== 32'd0) begin
      bad++;
      fail($sformatf("reset: STATUS2 0x%08h COUNT 0x%08h before any snapshot", rd, rd2));
    end
    if (bad == 0)
      $display("PASS: reset: CTRL 0x01, FCW 0x1CC000, GAIN 0x13C1E, LMS 0x0B8D_0003, PRESET 0x0400_0020, TUNE 0x0400_0ADA, STATUS2 and COUNT 0; clk side likewise");

    // status snapshots at three pclk rates, phase moved before every read
    worst_wait = 0;
    for (int fi = 0; fi < 3; fi++) begin
      set_pclk(mhz[fi]);
      bad = 0;
      reads = 0;
      for (int k = 0; k < 200; k++) begin
        bit b;
        p_shift = 0.05 + (k * 0.37) - 10.0 * $floor(k * 0.37 / 10.0);
        apb(1'b0, 6'h14, 32'd0, rd, err);
        if (waits > worst_wait) worst_wait = waits;
        b = rd[0];
        if (rd !== status_of(b) || err) begin
          bad++;
          fail($sformatf("%0.0f MHz read %0d: STATUS 0x%08h torn (fine %0d band %0d)", mhz[fi], k, rd,
                         rd[21:11], rd[10:5]));
        end
        if (waits < 2) begin
          bad++;
          fail($sformatf("%0.0f MHz read %0d: STATUS returned without the handshake", mhz[fi], k));
        end
        apb(1'b0, 6'h18, 32'd0, rd2, err);
        apb(1'b0, 6'h1C, 32'd0, rd3, err);
        if (rd2 !== status2_of(b) || rd3[0] !== b) begin
          bad++;
          fail($sformatf("%0.0f MHz read %0d: STATUS2 0x%08h COUNT 0x%08h not from the STATUS snapshot",
                         mhz[fi], k, rd2, rd3));
        end
        reads++;
      end
      // count must come from inside the STATUS transfer
      for (int k = 0; k < 20; k++) begin
        int first, last;
        apb(1'b0, 6'h14, 32'd0, rd, err);
        first = n_first;
        last = n_last;
        apb(1'b0, 6'h1C, 32'd0, rd3, err);
        if (rd3[15:0] < 16'(first) || rd3[15:0] > 16'(last)) begin
          bad++;
          fail($sformatf("%0.0f MHz: COUNT %0d outside the STATUS transfer (%0d to %0d)", mhz[fi], rd3, first,
                         last));
        end
      end
      if (bad == 0)
        $display("PASS: %0.0f MHz pclk: %0d STATUS reads at moving phases, never torn; STATUS2 and COUNT from the same snapshot, taken during the read",
                 mhz[fi], reads);
    end
    $display("snapshot: pready low for at most %0d pclk cycles; count now %0d (crossed 0x7FFF to 0x8000)",
             worst_wait, n);

    // every write lands once, before its transfer completes, and reads back
    for (int fi = 0; fi < 3; fi++) begin
      set_pclk(mhz[fi]);
      bad = 0;
      for (int k = 0; k < 8; k++) begin
        for (int i = 0; i < 6; i++) begin
          logic [31:0] v;
          int changes [0:5];
          v = $urandom() & MASK[i];
          if (i == 1) v = 32'h1C0000 | (v & 32'hFFFF);
          v = v ^ ((k[0] ? 32'h5 : 32'hA) & MASK[i]);
          p_shift = 0.05 + ((k * 6 + i) * 1.13) - 10.0 * $floor((k * 6 + i) * 1.13 / 10.0);
          monitor_on = 1'b1;
          monitor_clear();
          apb(1'b1, ADDR[i], v, rd, err);
          // landed before completion
          case (i)
            0: if (ctrl !== v[7:0]) begin bad++; fail($sformatf("CTRL 0x%02h not landed at completion", v[7:0])); end
            1: if (fcw !== v[20:0]) begin bad++; fail("FCW not landed at completion"); end
            2: if ({a_sh, ki, beta} !== v[17:0]) begin bad++; fail("GAIN not landed at completion"); end
            3: if ({g_in, mu} !== {v[27:16], v[3:0]}) begin bad++; fail("LMS not landed at completion"); end
            5: if ({hop_fine, fine_per_word} !== {v[26:16], v[12:0]}) begin bad++; fail("TUNE not landed at completion"); end
            default: if ({fine_preset, band_preset} !== {v[26:16], v[5:0]}) begin bad++; fail("PRESET not landed at completion"); end
          endcase
          repeat (10) @(posedge clk);
          changes = '{ch_ctrl, ch_fcw, ch_gain, ch_lms, ch_preset, ch_tune};
          for (int j = 0; j < 6; j++) begin
            if (changes[j] > 1 || (j != i && changes[j] != 0)) begin
              bad++;
              fail($sformatf("write 0x%02h: register %0d changed %0d times", ADDR[i], j, changes[j]));
            end
          end
          if (n_fcw_wr != (i == 1) || n_g_wr != (i == 3)) begin
            bad++;
            fail($sformatf("write 0x%02h: fcw_wr %0d pulses, g_wr %0d", ADDR[i], n_fcw_wr, n_g_wr));
          end
          if (err) begin bad++; fail($sformatf("write 0x%02h: pslverr", ADDR[i])); end
          apb(1'b0, ADDR[i], 32'd0, rd, err);
          if (rd !== v) begin
            bad++;
            fail($sformatf("write 0x%02h: reads 0x%08h, wrote 0x%08h", ADDR[i], rd, v));
          end
        end
      end
      // the same FCW twice gives two pulses
      monitor_clear();
      apb(1'b1, 6'h04, 32'h1C8000, rd, err);
      apb(1'b1, 6'h04, 32'h1C8000, rd, err);
      repeat (10) @(posedge clk);
      if (n_fcw_wr != 2) begin bad++; fail($sformatf("FCW written twice: %0d pulses", n_fcw_wr)); end
      monitor_on = 1'b0;
      if (bad == 0)
        $display("PASS: %0.0f MHz pclk: 48 writes, each landed once before completion, one fcw_wr or g_wr pulse where due, read back",
                 mhz[fi]);
    end

    // errors: unknown and unaligned addresses, writes to read-only registers
    bad = 0;
    set_pclk(100.0);
    monitor_on = 1'b1;
    monitor_clear();
    begin
      logic [5:0] bad_addr [0:6];
      logic [5:0] ro_addr [0:2];
      bad_addr = '{6'h24, 6'h28, 6'h3C, 6'h01, 6'h02, 6'h07, 6'h21};
      ro_addr = '{6'h14, 6'h18, 6'h1C};
      for (int i = 0; i < 7; i++) begin
        apb(1'b0, bad_addr[i], 32'd0, rd, err);
        if (!err || waits != 0) begin bad++; fail($sformatf("read 0x%02h: pslverr %b", bad_addr[i], err)); end
        apb(1'b1, bad_addr[i], 32'hFFFFFFFF, rd, err);
        if (!err || waits != 0) begin bad++; fail($sformatf("write 0x%02h: pslverr %b", bad_addr[i], err)); end
      end
      for (int i = 0; i < 3; i++) begin
        apb(1'b1, ro_addr[i], 32'hFFFFFFFF, rd, err);
        if (!err) begin bad++; fail($sformatf("write to read-only 0x%02h: no pslverr", ro_addr[i])); end
      end
    end
    repeat (10) @(posedge clk);
    if (ch_ctrl + ch_fcw + ch_gain + ch_lms + ch_preset + ch_tune + n_fcw_wr + n_g_wr != 0) begin
      bad++;
      fail("errored transfers reached the clk side");
    end
    monitor_on = 1'b0;
    if (bad == 0)
      $display("PASS: pslverr at 0x24, 0x28, 0x3C, 0x01, 0x02, 0x07, 0x21 and on writes to 0x14, 0x18, 0x1C, without wait states or effect");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "failures = %0d", failures);
    $finish(0);
  end
endmodule

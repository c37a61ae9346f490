`timescale 1ns/1ps
module tb_core_reset;
  localparam real T_PCLK = 12.5;
  localparam real T_CK8  = 2.78;
  localparam int  HOLD   = 4;      // clk cycles in reset, both sides together
  localparam int  AFTER  = 200;    // clk cycles checked after each release

  localparam logic [5:0] A_CTRL = 6'h00, A_FCW = 6'h04, A_GAIN = 6'h08, A_LMS = 6'h0C, A_PRESET = 6'h10,
                         A_STATUS = 6'h14, A_STATUS2 = 6'h18, A_COUNT = 6'h1C;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bb = 1'b0;
  logic        ck8 = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'h2A;
  logic [31:0] pwdata = 32'hA5C3_0F96;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [5:0]  cb;
  logic [14:0] ft;
  logic [6:0]  fb;
  logic [3:0]  p;
  logic [7:0]  d;
  logic        div_rst;
  logic        lock;

  sprig_core dut (
    .clk(clk), .rst_n(rst_n), .bb(bb), .ck8(ck8), .pclk(pclk), .presetn(presetn), .psel(psel),
    .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
    .pslverr(pslverr), .cb(cb), .ft(ft), .fb(fb), .p(p), .d(d), .div_rst(div_rst), .lock(lock)
  );

  int failures = 0;
  int reset_unknowns = 0;
  int samples = 0;
  int seed = 7;
  bit watching = 1'b0;

  task automatic verdict(input bit ok, input string text);
    if (ok) $display("PASS  %s", text);
    else begin
      $display("FAIL  %s", text);
      failures++;
    end
  endtask

  // clocks: pclk and ck8 unrelated to clk
  always #5 clk = ~clk;
  initial begin
    #0.7;
    forever #(T_PCLK / 2.0) pclk = ~pclk;
  end
  initial begin
    #1.3;
    forever #(T_CK8 / 2.0) ck8 = ~ck8;
  end

  // detector: a fresh sign every cycle, away from the clk edge
  always @(negedge clk) bb <= 1'($urandom(seed));

  // every output bit, sampled half way between the edges of each clock
  function automatic int unknown_bits();
    logic [75:0] outs;
    int n;
    outs = {prdata, pready, pslverr, cb, ft, fb, p, d, div_rst, lock};
    n = 0;
    for (int i = 0; i < 76; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) n++;
    return n;
  endfunction

  int first_unknown_at = -1;
  always @(negedge clk or negedge pclk) begin
    if (watching) begin
      int n;
      n = unknown_bits();
      samples++;
      reset_unknowns += n;
      if (n != 0 && first_unknown_at < 0) begin
        first_unknown_at = int'($realtime);
        $display("note: %0d output bits unknown at %0.1f ns: prdata %h pready %b pslverr %b cb %b ft %b fb %b p %b d %b div_rst %b lock %b",
                 n, $realtime, prdata, pready, pslverr, cb, ft, fb, p, d, div_rst, lock);
      end
    end
  end

  // APB master; the address and data lines carry known junk between transfers
  task automatic apb(input bit write, input logic [5:0] addr, input logic [31:0] data, output logic [31:0] rdata,
                     output bit error);
    @(posedge pclk);
    #1;
    psel = 1'b1;
    pwrite = write;
    paddr = addr;
    pwdata = data;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    while (pready !== 1'b1) @(posedge pclk);
    rdata = prdata;
    error = pslverr;
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = 6'($urandom(seed));
    pwdata = $urandom(seed);
  endtask

  task automatic write_reg(input logic [5:0] addr, input logic [31:0] data);
    logic [31:0] unused;
    bit error;
    apb(1'b1, addr, data, unused, error);
  endtask

  // every register and two addresses outside the map read back their reset values
  task automatic read_back(input string when);
    logic [31:0] want [9];
    logic [31:0] got;
    bit error;
    int bad;
    want = '{32'h0000_0001, 32'h001C_C000, 32'h0001_3C1E, 32'h0B8D_0003, 32'h0400_0020, 32'h0, 32'h0, 32'h0,
            32'h0400_0ADA};
    bad = 0;
    for (int i = 0; i < 9; i++) begin
      if (i == 5) continue;   // STATUS moves with the search already under way
      apb(1'b0, 6'(4 * i), 32'h0, got, error);
      if (got !== want[i] || error !== 1'b0) begin
        bad++;
        $display("note: %s: address %h read %h (error %b), reset value %h", when, 4 * i, got, error, want[i]);
      end
    end
    apb(1'b0, 6'h24, 32'h0, got, error);
    if (error !== 1'b1 || $isunknown(got)) bad++;
    apb(1'b0, 6'h06, 32'h0, got, error);
    if (error !== 1'b1 || $isunknown(got)) bad++;
    apb(1'b0, A_STATUS, 32'h0, got, error);
    if (error !== 1'b0 || $isunknown(got)) begin
      bad++;
      $display("note: %s: STATUS read %h (error %b)", when, got, error);
    end
    verdict(bad == 0, $sformatf("%s: CTRL to TUNE read back their reset values, STATUS known, 0x24 and 0x06 answer with pslverr", when));
  endtask

  // both resets together, at a time unrelated to either clock, held HOLD clk cycles
  int state_at_reset;
  task automatic reset_now(input real offset);
    #(offset);
    state_at_reset = int'(dut.state);
    rst_n = 1'b0;
    presetn = 1'b0;
    repeat (HOLD) @(posedge clk);
    #3.1;
    rst_n = 1'b1;
    presetn = 1'b1;
  endtask

  task automatic check_after(input string when, input int mark);
    int count;
    count = reset_unknowns - mark;
    verdict(div_rst === 1'b0 && lock === 1'b0,
            $sformatf("%s: div_rst %b lock %b, %0d unknown output bits over %0d clk cycles from the second reset edge",
                      when, div_rst, lock, count, AFTER + HOLD - 2));
  endtask

  initial begin : cases
    int mark;
    logic [31:0] got;
    bit error;

    // from power-up: every input driven, both resets low; watched from the second edge of each clock
    repeat (2) @(posedge clk);
    @(posedge pclk);
    @(posedge pclk);
    #0.3;
    watching = 1'b1;
    mark = reset_unknowns;
    repeat (HOLD - 2) @(posedge clk);
    #3.1;
    rst_n = 1'b1;
    presetn = 1'b1;
    read_back("after power-up reset");
    repeat (AFTER) @(posedge clk);
    check_after("power-up reset", mark);

    // search under way, then a reset in the middle of a STATUS transfer
    write_reg(A_CTRL, 32'h0000_0000);
    write_reg(A_FCW, 32'h001D_0000);
    write_reg(A_GAIN, 32'h0001_4020);
    write_reg(A_LMS, 32'h0B00_0005);
    write_reg(A_PRESET, 32'h0300_0011);
    write_reg(A_CTRL, 32'h0000_00F9);
    repeat (100) @(posedge clk);
    fork
      apb(1'b0, A_STATUS, 32'h0, got, error);
    join_none
    @(posedge pclk);
    @(posedge pclk);
    mark = reset_unknowns;
    reset_now(2.3);
    disable fork;
    #1;
    psel = 1'b0;
    penable = 1'b0;
    read_back("after a reset in the band search, during a STATUS transfer");
    repeat (AFTER) @(posedge clk);
    check_after("reset in the band search", mark);
    verdict(state_at_reset >= 2 && state_at_reset <= 4, $sformatf("the search's reset came in state %0d", state_at_reset));

    // manual start with the gain loops and loss of lock on, then a reset while acquiring or tracking
    write_reg(A_CTRL, 32'h0);
    write_reg(A_FCW, 32'h001C_4000);
    write_reg(A_PRESET, 32'h0200_0022);
    write_reg(A_LMS, 32'h0C80_0002);
    write_reg(A_CTRL, 32'h0000_00F7);
    // The word is written before the slip check's second count window in lock ends, because this ck8 is
    // unrelated to the loop and the check would leave lock for a search.
    repeat (400) @(posedge clk);
    write_reg(A_FCW, 32'h001C_4CCD);
    repeat (37) @(posedge clk);
    mark = reset_unknowns;
    reset_now(7.9);
    read_back("after a reset in a manual run");
    repeat (AFTER) @(posedge clk);
    check_after("reset in a manual run", mark);
    verdict(state_at_reset >= 5 && state_at_reset <= 8, $sformatf("the manual run's reset came in state %0d", state_at_reset));

    // a reset during a write
    fork
      write_reg(A_FCW, 32'h001E_0000);
    join_none
    @(posedge pclk);
    mark = reset_unknowns;
    reset_now(0.4);
    disable fork;
    #1;
    psel = 1'b0;
    penable = 1'b0;
    read_back("after a reset during a write");
    repeat (AFTER) @(posedge clk);
    check_after("reset during a write", mark);

    watching = 1'b0;
    // counted in reset_unknowns alone, not in failures
    $display("%s  every output of sprig_core known at %0d samples over four resets", reset_unknowns == 0 ? "PASS" : "FAIL",
             samples);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    if (failures != 0 || reset_unknowns != 0) $fatal(1, "failures = %0d, reset_unknowns = %0d", failures, reset_unknowns);
    $finish(0);
  end
endmodule

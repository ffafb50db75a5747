`timescale 1ps/1ps
// Trace of sib_ctrl's manual path (the co-simulation's start) under a fixed pseudo-random stimulus.
//
// Two runs, each reset and started over APB as rtl/sib_cosim.sv does (RATIO, BAND, DAC,
// STROBE, GAINPRE, GAIN, TIMING, then CTRL): CTRL 0x000b (the co-simulation's: manual, no
// dither, no background re-trim) and CTRL 0x003b (manual with the dither and background bits
// set). `early`, q, f and g come from a fixed LFSR: balanced, with the count of a ring at
// N = 16, for most of each 1400 cycles, then biased, a wrong count and a stuck stretch; the
// reference stops for 1 us in the middle of each run. Every rising and falling reference
// edge prints one line of every output; tests/test_ctrl_manual_trace.py compares the lines
// with the recorded trace of commit 69bb8c2.

module tb_manual_trace;

  localparam int THALF = 2000;
  localparam int NCYC  = 3000;

  logic        refclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        div = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [15:0] pwdata = 16'd0;
  logic [15:0] prdata;
  logic        pready;
  logic        early = 1'b0;
  logic [9:0]  q = 10'd0;
  logic [7:0]  f = 8'd0, g = 8'd0;
  logic        ref_on = 1'b0;
  logic [31:0] lfsr = 32'h1234_5678;
  int          run_no = 0;
  int          kc = 0;

  logic        bias_en, inj_en, sync, cnt_en, cnt_clr;
  logic [4:0]  ratio;
  logic [3:0]  band;
  logic [5:0]  strobe;
  logic [9:0]  dac;

  sib_ctrl dut (
      .refclk(refclk), .rst_n(rst_n), .div(div), .early(early), .q(q), .f(f), .g(g),
      .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
      .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
      .bias_en(bias_en), .inj_en(inj_en), .sync(sync), .cnt_en(cnt_en), .cnt_clr(cnt_clr),
      .ratio(ratio), .band(band), .strobe(strobe), .dac(dac));

  always #3650 pclk = ~pclk;
  always #2005 div = ~div;
  always #THALF if (ref_on) refclk = ~refclk;

  function automatic logic [31:0] step(input logic [31:0] s);
    return {s[30:0], s[31] ^ s[21] ^ s[1] ^ s[0]};
  endfunction

  // stimulus: changes 300 ps after every rising edge
  always @(posedge refclk) begin
    kc++;
    lfsr = step(lfsr);
    #300;
    if (kc % 1400 > 1300)    early = 1'b1;                          // stuck stretch
    else if (kc % 1400 < 900) early = lfsr[3];                      // balanced
    else                     early = (lfsr[7:4] < 4'd7) ? 1'b1 : 1'b0;  // biased
    if (kc % 1400 < 1000) begin  // the count of a ring at N = 16
      q = 10'd1023;
      f = 8'b1110_0001;
      g = 8'b1110_0001;
    end else begin
      q = lfsr[17:8];
      f = lfsr[25:18];
      g = lfsr[31:24];
    end
  end

  always @(refclk) begin
    if (run_no > 0)
      $display("%0d %0d %b %b%b%b%b%b %0d %0d %0d %0d %h", run_no, kc, refclk, bias_en, inj_en,
               sync, cnt_en, cnt_clr, ratio, band, strobe, dac, prdata);
  end

  task automatic apb_wr(input [7:0] a, input [15:0] d);
    @(posedge pclk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    @(posedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_rd(input [7:0] a);
    @(posedge pclk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    @(posedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic one_run(input int r, input [15:0] ctrl);
    ref_on = 1'b0;
    kc = 0;
    rst_n = 1'b0;
    presetn = 1'b0;
    #20 presetn = 1'b1;
    apb_wr(8'h08, 16'd16);       // RATIO
    apb_wr(8'h10, 16'd8);        // BAND
    apb_wr(8'h14, 16'd540);      // DAC
    apb_wr(8'h1c, 16'd29);       // STROBE
    apb_wr(8'h28, 16'd256);      // GAINPRE
    apb_wr(8'h18, 16'd12);       // GAIN
    apb_wr(8'h2c, 16'h0420);     // TIMING: sync 4, gear 32
    rst_n = 1'b1;
    apb_wr(8'h04, ctrl);         // CTRL
    run_no = r;
    ref_on = 1'b1;
    repeat (NCYC / 2) begin
      @(posedge refclk);
      if (kc % 37 == 0) apb_rd(8'h0c);  // STATUS
    end
    // reference stopped 1 us (low), then back
    @(negedge refclk);
    ref_on = 1'b0;
    #1000000;
    ref_on = 1'b1;
    repeat (NCYC / 2) begin
      @(posedge refclk);
      if (kc % 37 == 0) apb_rd(8'h0c);
    end
    run_no = 0;
    @(negedge refclk);
    ref_on = 1'b0;
    #10000;
  endtask

  initial begin
    one_run(1, 16'h000b);
    one_run(2, 16'h003b);
    $display("DONE");
    $finish;
  end

endmodule

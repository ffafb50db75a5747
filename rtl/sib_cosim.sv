`timescale 1ps/1ps
// Simulation-only d_cosim wrapper of sib_ctrl for ngspice (Icarus): the loop run's manual start from presets.
module sib_cosim (
    input  wire [28:0] din,   // {ref, early, div, q[9:0], f[7:0], g[7:0]}
    output wire [29:0] dout   // the bits below, each inverted where its start level is 1
);

  // dout = {bias_en, inj_en, sync, cnt_en, cnt_clr, ratio, band, strobe, dac} ^ pre.
  // d_cosim holds every output at 0 at the operating point and until its first event, so a
  // bit whose start level is 1 goes out inverted and the deck's bridge inverts it back
  // (benches/decks.py, loop_body): the analog bits show the start levels and the preset
  // codes from the operating point on.

  // presets (plusargs, decimal)
  reg  [3:0]  band_pre;
  reg  [9:0]  dac_pre;
  reg  [5:0]  strobe_pre;
  reg  [4:0]  ratio_pre;
  reg  [13:0] gain_pre;
  reg  [13:0] gain_trk;
  reg  [7:0]  gear_cycles;
  reg  [3:0]  sync_cycles;
  /* verilator lint_off UNUSEDSIGNAL */
  integer     v;  // plusarg value; only its low bits are used
  /* verilator lint_on UNUSEDSIGNAL */

  // APB, driven here on its own clock
  reg         rst_n, presetn, pclk, psel, penable, pwrite;
  reg  [7:0]  paddr;
  reg  [15:0] pwdata;
  /* verilator lint_off UNUSEDSIGNAL */
  wire [15:0] prdata;
  wire        pready;
  /* verilator lint_on UNUSEDSIGNAL */

  wire       bias_en, inj_en, sync, cnt_en, cnt_clr;
  wire [4:0] ratio;
  wire [3:0] band;
  wire [5:0] strobe;
  wire [9:0] dac;

  // The input bridge reports X while a node crosses between its two thresholds; Icarus takes
  // 0->X and X->1 each as a clock edge, so X holds the last level here.
  reg [28:0] dc;

  /* verilator lint_off LATCH */
  always @(din) begin : no_x  // holds the last level: a latch on purpose
    integer i;
    for (i = 0; i < 29; i = i + 1)
      if (din[i] === 1'b0 || din[i] === 1'b1) dc[i] = din[i];
  end
  /* verilator lint_on LATCH */

  sib_ctrl u_ctrl (
      .refclk(dc[28]), .rst_n(rst_n), .div(dc[26]), .early(dc[27]), .q(dc[25:16]),
      .f(dc[15:8]), .g(dc[7:0]),
      .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
      .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
      .bias_en(bias_en), .inj_en(inj_en), .sync(sync), .cnt_en(cnt_en), .cnt_clr(cnt_clr),
      .ratio(ratio), .band(band), .strobe(strobe), .dac(dac));

  task automatic apb_wr(input [7:0] a, input [15:0] d);
    @(posedge pclk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = a;
    pwdata  = d;
    @(posedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  // until the controller shows them itself, the analog bits show bias on and the preset
  // codes (the operating point is solved at time 0, before any register is written)
  reg         hold;
  reg  [2:0]  nfall;
  reg         gave_up;
  wire [29:0] ctl = {bias_en, inj_en, sync, cnt_en, cnt_clr, ratio, band, strobe, dac};
  wire [29:0] pre = {1'b1, inj_en, sync, cnt_en, cnt_clr, ratio_pre, band_pre, strobe_pre,
                     dac_pre};
  wire [29:0] pre_lvl = {1'b1, 1'b0, 1'b1, 1'b0, 1'b1, ratio_pre, band_pre, strobe_pre,
                         dac_pre};  // start levels: bias on, sync high, counter cleared

  assign dout = ((hold && !gave_up) ? pre : ctl) ^ pre_lvl;

  always @(ctl) if (hold && ctl === pre) hold = 1'b0;

  always @(negedge dc[28]) begin
    if (hold && !gave_up) begin
      nfall <= nfall + 3'd1;
      if (nfall == 3'd3) begin
        $display("sib_cosim: ERROR the controller did not show the presets by the 4th falling reference edge");
        gave_up <= 1'b1;
      end
    end
  end

  initial begin
    band_pre    = 4'd8;
    dac_pre     = 10'd512;
    strobe_pre  = 6'd32;
    ratio_pre   = 5'd16;
    gain_pre    = 14'd256;
    gain_trk    = 14'd12;
    gear_cycles = 8'd16;
    sync_cycles = 4'd1;
    if ($value$plusargs("band=%d", v))        band_pre    = v[3:0];
    if ($value$plusargs("dac=%d", v))         dac_pre     = v[9:0];
    if ($value$plusargs("strobe=%d", v))      strobe_pre  = v[5:0];
    if ($value$plusargs("ratio=%d", v))       ratio_pre   = v[4:0];
    if ($value$plusargs("gain_pre=%d", v))    gain_pre    = v[13:0];
    if ($value$plusargs("gain_trk=%d", v))    gain_trk    = v[13:0];
    if ($value$plusargs("gear_cycles=%d", v)) gear_cycles = v[7:0];
    if ($value$plusargs("sync_cycles=%d", v)) sync_cycles = v[3:0];
    dc      = 29'd0;
    hold    = 1'b1;
    nfall   = 3'd0;
    gave_up = 1'b0;
    pclk    = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 8'd0;
    pwdata  = 16'd0;
    // reset edges after every process has reached its event control
    rst_n   = 1'b1;
    presetn = 1'b1;
    #0;
    rst_n   = 1'b0;
    presetn = 1'b0;
    #20 presetn = 1'b1;
    // manual path: presets, no bias wait (the bias is on from the operating point)
    apb_wr(8'h08, {11'd0, ratio_pre});                  // RATIO
    apb_wr(8'h10, {12'd0, band_pre});                   // BAND
    apb_wr(8'h14, {6'd0, dac_pre});                     // DAC
    apb_wr(8'h1c, {10'd0, strobe_pre});                 // STROBE
    apb_wr(8'h28, {2'd0, gain_pre});                    // GAINPRE
    apb_wr(8'h18, {2'd0, gain_trk});                    // GAIN
    apb_wr(8'h2c, {4'd0, sync_cycles, gear_cycles});    // TIMING: settle 0
    rst_n = 1'b1;
    apb_wr(8'h04, 16'h000b);                            // CTRL: enable, start, manual
    #20;
    if (!u_ctrl.u_regs.start_req)
      $display("sib_cosim: ERROR the start request was not taken");
  end

  // pclk: 10 ps, only while the registers are written (about 250 ps)
  initial begin
    repeat (60) #5 pclk = ~pclk;
  end

endmodule

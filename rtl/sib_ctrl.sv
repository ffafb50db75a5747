`timescale 1ps/1ps
// Controller of the injection-locked multiplier: sequencer, band search, tracking, strobe calibration, slope, lock, watchdog, registers.
module sib_ctrl (
    input  logic        refclk,   // the reference (`ref` is a keyword)
    input  logic        rst_n,    // asynchronous assert, release synchronised to refclk
    input  logic        div,      // divider output: the watchdog's clock
    input  logic        early,    // BBPD: 1 = ring early, lower the DAC
    input  logic [9:0]  q,        // edge counter, read while cnt_en is low
    input  logic [7:0]  f,        // phases at the window's opening edge
    input  logic [7:0]  g,        // phases at the closing edge
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        bias_en,
    output logic        inj_en,
    output logic        sync,
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic [4:0]  ratio,
    output logic [3:0]  band,
    output logic [5:0]  strobe,
    output logic [9:0]  dac
);

  // reset: release on a rising then a falling edge
  logic rst_ref_n;

  sib_sync #(.W(1), .NEG(1'b1)) u_rst (.clk(refclk), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));

  // early: captured on the falling edge, used on the rising (design review R2)
  logic early_n;

  always_ff @(negedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) early_n <= 1'b0;
    else            early_n <= early;
  end

  // registers
  logic        r_enable, r_autor, r_manual, r_dither, r_bg, r_slope, r_start;
  logic [4:0]  c_ratio;
  logic [3:0]  c_band;
  logic [9:0]  c_dac;
  logic [5:0]  c_strobe;
  logic [13:0] c_gain, c_gainpre;
  logic [7:0]  c_gear;
  logic [3:0]  c_sync, c_settle;
  logic        locked, cal_done, cal_fail;
  logic [3:0]  state;
  logic [1:0]  lol_cnt;
  logic [15:0] locktime;
  logic        lost, lost_r;
  logic        arm, ack;

  // blocks
  logic        cs_start, c_busy, c_done, cnt_en_r, cnt_clr_r;
  logic [12:0] p8;
  logic        bs_start, bs_cstart, bs_done, bs_ok, bs_rail;
  logic [3:0]  bs_band;
  logic [9:0]  bs_dac;
  logic [12:0] bs_kdac;
  logic [15:0] bs_scale;
  logic        sc_load, sc_cal, sc_bg, dith_on, sc_skip, sc_dec_cmp, sc_dec_skip, sc_conv, sc_tmo;
  logic        narrow, sc_dec_xp, sc_dec_xn;
  logic [10:0] sl_g, slope_k;
  logic [5:0]  sc_strobe, sc_trim;
  logic        ld_run, ld_dec, ld_cstart, ld_wdone, ld_ok, ld_bad;
  logic        trk_load, trk_act, trk_en, rail_lo, rail_hi;
  logic [1:0]  gear;
  logic [13:0] gain_k, gainpre_k;
  logic [15:0] scale_k;
  logic [9:0]  trk_dac;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [13:0] trk_step;  // for benches
  logic        sc_cmp;    // the plan's compared sample (sib_strobecal delays it itself)
  logic        bs_busy;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        seq_sync, bias_r, inj_r, srch;
  logic [4:0]  ratio_k;
  logic [3:0]  band_k;
  logic [9:0]  dac_k;
  logic        inj_q;

  sib_regs u_regs (
      .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
      .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
      .refclk(refclk), .rst_n(rst_n), .rst_ref_n(rst_ref_n),
      .r_enable(r_enable), .r_autor(r_autor), .r_manual(r_manual), .r_dither(r_dither),
      .r_bg(r_bg), .r_slope(r_slope), .r_start(r_start),
      .c_ratio(c_ratio), .c_band(c_band), .c_dac(c_dac), .c_strobe(c_strobe), .c_gain(c_gain),
      .c_gainpre(c_gainpre), .c_gear(c_gear), .c_sync(c_sync), .c_settle(c_settle),
      .st_locked(locked), .st_cal_done(cal_done), .st_cal_fail(cal_fail),
      .st_rail(rail_lo | rail_hi), .st_state(state), .st_lol_cnt(lol_cnt), .st_band(band),
      .st_trim(sc_trim), .st_dac(dac), .st_count(p8), .st_locktime(locktime),
      .st_kdac(bs_kdac), .st_slope(sl_g), .lost(lost));

  sib_refwatch u_wd (
      .refclk(refclk), .rst_ref_n(rst_ref_n), .rst_n(rst_n), .div(div), .arm(arm), .ack(ack),
      .lost(lost));

  sib_sync #(.W(1)) u_lost (.clk(refclk), .rst_n(rst_ref_n), .d(lost), .q(lost_r));

  sib_seq u_seq (
      .clk(refclk), .rst_n(rst_ref_n),
      .r_enable(r_enable), .r_autor(r_autor), .r_manual(r_manual), .r_dither(r_dither),
      .r_bg(r_bg), .r_slope(r_slope), .r_start(r_start),
      .c_ratio(c_ratio), .c_band(c_band), .c_dac(c_dac), .c_gain(c_gain),
      .c_gainpre(c_gainpre), .c_gear(c_gear), .c_sync(c_sync), .c_settle(c_settle),
      .bs_done(bs_done), .bs_ok(bs_ok), .bs_rail(bs_rail), .bs_band(bs_band), .bs_dac(bs_dac),
      .bs_scale(bs_scale), .sc_converged(sc_conv), .sc_timeout(sc_tmo),
      .sc_dec_cmp(sc_dec_cmp | sc_dec_skip), .ld_wdone(ld_wdone), .ld_lock_ok(ld_ok), .ld_lol_bad(ld_bad),
      .trk_rail(rail_lo | rail_hi), .lost_r(lost_r),
      .sync(seq_sync), .bias_r(bias_r), .inj_r(inj_r), .srch(srch), .ratio_k(ratio_k),
      .band_k(band_k), .dac_k(dac_k), .bs_start(bs_start), .sc_load(sc_load),
      .sc_cal(sc_cal), .sc_bg(sc_bg), .dith_on(dith_on), .narrow(narrow), .ld_run(ld_run),
      .ld_dec(ld_dec),
      .trk_load(trk_load), .trk_act(trk_act), .trk_en(trk_en), .gear(gear),
      .gain_k(gain_k), .gainpre_k(gainpre_k), .scale_k(scale_k), .arm(arm), .ack(ack),
      .state(state), .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail),
      .lol_cnt(lol_cnt), .locktime(locktime));

  assign cs_start = bs_cstart | ld_cstart;

  sib_count u_cnt (
      .clk(refclk), .rst_n(rst_ref_n), .start(cs_start), .long_win(ld_run), .q(q), .f(f),
      .g(g), .cnt_en(cnt_en_r), .cnt_clr(cnt_clr_r), .busy(c_busy), .done(c_done), .p8(p8));

  sib_bandsearch u_bs (
      .clk(refclk), .rst_n(rst_ref_n), .start(bs_start), .ratio(ratio_k), .cstart(bs_cstart),
      .cbusy(c_busy), .cdone(c_done), .p8(p8), .band(bs_band), .dac(bs_dac), .busy(bs_busy),
      .done(bs_done), .ok(bs_ok), .rail(bs_rail), .kdac(bs_kdac), .scale(bs_scale));

  sib_strobecal u_sc (
      .clk(refclk), .rst_n(rst_ref_n), .load(sc_load), .preset(c_strobe), .cal(sc_cal),
      .bg(sc_bg), .dith_on(dith_on), .narrow(narrow), .early_n(early_n), .skip(sc_skip),
      .cmp(sc_cmp), .strobe(sc_strobe), .dec_cmp(sc_dec_cmp), .dec_skip(sc_dec_skip),
      .dec_xp(sc_dec_xp), .dec_xn(sc_dec_xn), .trim(sc_trim), .converged(sc_conv),
      .timeout(sc_tmo));

  // with CTRL.slope, the lock dither's decision slope scales GAIN in lock
  sib_slope u_slope (
      .clk(refclk), .rst_n(rst_ref_n), .clr(sc_load), .upd(narrow && trk_en), .xp(sc_dec_xp),
      .xn(sc_dec_xn), .early_n(early_n), .g(sl_g));

  assign slope_k = r_slope ? sl_g : 11'd256;

  sib_track #(.DW(10), .FW(10)) u_track (
      .clk(refclk), .rst_n(rst_ref_n), .load(trk_load), .preset(dac_k), .en(trk_en),
      .early(early_n), .gear(gear), .gain_pre(gainpre_k), .gain_trk(gain_k), .scale(scale_k),
      .slope(slope_k),
      .step(trk_step), .dac(trk_dac), .rail_lo(rail_lo), .rail_hi(rail_hi));

  sib_lockdet u_ld (
      .clk(refclk), .rst_n(rst_ref_n), .run(ld_run), .ratio(ratio_k), .dec_v(ld_dec),
      .early_n(early_n), .cstart(ld_cstart), .cbusy(c_busy), .cdone(c_done), .p8(p8),
      .wdone(ld_wdone), .lock_ok(ld_ok), .lol_bad(ld_bad));

  // outputs: launched on the falling edge, away from the strobe and the pulse (R2)
  always_ff @(negedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      bias_en <= 1'b0;
      inj_q   <= 1'b0;
      cnt_en  <= 1'b0;
      cnt_clr <= 1'b1;
      ratio   <= 5'd16;
      band    <= 4'd8;
      strobe  <= 6'd32;
      dac     <= 10'd512;
    end else begin
      bias_en <= bias_r;
      inj_q   <= inj_r && !sc_skip;
      cnt_en  <= cnt_en_r;
      cnt_clr <= cnt_clr_r;
      ratio   <= ratio_k;
      band    <= srch ? bs_band : band_k;
      strobe  <= sc_strobe;
      dac     <= srch ? bs_dac : (trk_act ? trk_dac : dac_k);
    end
  end

  assign inj_en = inj_q && !lost;  // off at once on a lost reference, refclk or not
  assign sync   = seq_sync;        // rising-edge register: falls while the reference is high

endmodule

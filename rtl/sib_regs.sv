`timescale 1ps/1ps
// APB register block on pclk, with the status and control crossings to and from the reference domain.
module sib_regs #(
    parameter logic [15:0] ID      = 16'h51b1,
    parameter int unsigned GAINMAX = 4096  // GAIN and GAINPRE writes are clamped here
) (
    // APB
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    // reference domain
    input  logic        refclk,
    input  logic        rst_n,       // raw reset: the synchronisers into refclk
    input  logic        rst_ref_n,
    output logic        r_enable,
    output logic        r_autor,
    output logic        r_manual,
    output logic        r_dither,
    output logic        r_bg,
    output logic        r_slope,     // lock dither and GAIN scaled by the measured slope
    output logic        r_start,     // one reference cycle
    // configuration, quasi-static: the reference domain reads it at r_start
    output logic [4:0]  c_ratio,
    output logic [3:0]  c_band,
    output logic [9:0]  c_dac,
    output logic [5:0]  c_strobe,
    output logic [13:0] c_gain,
    output logic [13:0] c_gainpre,
    output logic [7:0]  c_gear,
    output logic [3:0]  c_sync,
    output logic [3:0]  c_settle,
    // status from the reference domain
    input  logic        st_locked,
    input  logic        st_cal_done,
    input  logic        st_cal_fail,
    input  logic        st_rail,
    input  logic [3:0]  st_state,
    input  logic [1:0]  st_lol_cnt,  // counts loss-of-lock events
    input  logic [3:0]  st_band,
    input  logic [5:0]  st_trim,
    input  logic [9:0]  st_dac,
    input  logic [12:0] st_count,
    input  logic [15:0] st_locktime,
    input  logic [12:0] st_kdac,
    input  logic [10:0] st_slope,
    // div domain
    input  logic        lost
);

  localparam logic [7:0] A_ID = 8'h00, A_CTRL = 8'h04, A_RATIO = 8'h08, A_STATUS = 8'h0c,
                         A_BAND = 8'h10, A_DAC = 8'h14, A_GAIN = 8'h18, A_STROBE = 8'h1c,
                         A_COUNT = 8'h20, A_LOCKTIME = 8'h24, A_GAINPRE = 8'h28,
                         A_TIMING = 8'h2c, A_DACNOW = 8'h30, A_KDAC = 8'h34,
                         A_SLOPE = 8'h38;
  localparam int unsigned SW = 83;  // status snapshot bits
  // the snapshot at reset: the reference domain's own reset values (band 8, trim 32, DAC 512,
  // slope scale 1)
  localparam logic [SW-1:0] SNAP_RST = {4'b0000, 4'd0, 2'd0, 4'd8, 6'd32, 10'd512, 13'd0, 16'd0,
                                        13'd0, 11'd256};

  assign pready = 1'b1;

  // ------------------------------------------------------------ pclk registers
  logic        enable, autor, manual, dither, bg, slope;
  logic        start_req;
  logic        start_ack_p;
  logic        lol_st, rlost_st;
  logic        wr;
  logic [13:0] wclamp;

  assign wr     = psel && penable && pwrite;
  assign wclamp = (pwdata > 16'(GAINMAX)) ? 14'(GAINMAX) : pwdata[13:0];  // all 16 bits compared

  // status snapshot in pclk
  logic [SW-1:0] snap_p;
  logic          s_locked, s_cal_done, s_cal_fail, s_rail;
  logic [3:0]    s_state, s_band;
  logic [1:0]    s_lol_cnt;
  logic [5:0]    s_trim;
  logic [9:0]    s_dac;
  logic [12:0]   s_count, s_kdac;
  logic [10:0]   s_slope;
  logic [15:0]   s_locktime;
  logic [1:0]    lol_seen;
  logic          lost_p, lost_pd;
  logic          lk_hold;  // a lost reference was seen: `locked` stays 0 until it has been 0

  assign {s_locked, s_cal_done, s_cal_fail, s_rail, s_state, s_lol_cnt, s_band, s_trim, s_dac,
          s_count, s_locktime, s_kdac, s_slope} = snap_p;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      enable    <= 1'b0;
      autor     <= 1'b1;
      manual    <= 1'b0;
      dither    <= 1'b1;
      bg        <= 1'b1;
      slope     <= 1'b1;
      start_req <= 1'b0;
      c_ratio   <= 5'd16;
      c_band    <= 4'd8;
      c_dac     <= 10'd512;
      c_strobe  <= 6'd16;
      c_gain    <= 14'd121;
      c_gainpre <= 14'd256;
      c_gear    <= 8'd32;
      c_sync    <= 4'd8;
      c_settle  <= 4'd8;
      lol_st    <= 1'b0;
      rlost_st  <= 1'b0;
      lol_seen  <= 2'd0;
      lost_pd   <= 1'b0;
      lk_hold   <= 1'b0;
    end else begin
      if (start_ack_p) start_req <= 1'b0;
      if (wr) begin
        case (paddr)
          A_CTRL: begin
            enable <= pwdata[0];
            autor  <= pwdata[2];
            manual <= pwdata[3];
            dither <= pwdata[4];
            bg     <= pwdata[5];
            slope  <= pwdata[6];
            if (pwdata[1] && !start_req && !start_ack_p) start_req <= 1'b1;
          end
          A_RATIO:   c_ratio   <= (pwdata[4:0] < 5'd8) ? 5'd8 : pwdata[4:0];
          A_BAND:    c_band    <= pwdata[3:0];
          A_DAC:     c_dac     <= pwdata[9:0];
          A_GAIN:    c_gain    <= wclamp;
          A_STROBE:  c_strobe  <= pwdata[5:0];
          A_GAINPRE: c_gainpre <= wclamp;
          A_TIMING: begin
            c_gear   <= pwdata[7:0];
            c_sync   <= pwdata[11:8];
            c_settle <= pwdata[15:12];
          end
          default: ;
        endcase
      end
      // sticky flags: a new event wins over a clearing write in the same cycle
      lost_pd  <= lost_p;
      lol_seen <= s_lol_cnt;
      if (wr && paddr == A_STATUS && pwdata[3]) lol_st <= 1'b0;
      if (wr && paddr == A_STATUS && pwdata[4]) rlost_st <= 1'b0;
      if (s_lol_cnt != lol_seen || (lost_p && !lost_pd)) lol_st <= 1'b1;
      if (lost_p && !lost_pd) rlost_st <= 1'b1;
      // snapshots taken before the reference domain left LOCKED (before the stop, or on
      // the edges after the return) still show locked: hidden until one with locked 0
      // arrives after the watchdog has released
      if (lost_p)                 lk_hold <= 1'b1;
      else if (!s_locked)         lk_hold <= 1'b0;
    end
  end

  always_comb begin
    prdata = 16'd0;
    case (paddr)
      A_ID:       prdata = ID;
      A_CTRL:     prdata = {9'd0, slope, bg, dither, manual, autor, start_req | start_ack_p,
                            enable};
      A_RATIO:    prdata = {11'd0, c_ratio};
      A_STATUS:   prdata = {4'd0, s_state, 1'b0, lost_p, s_rail, rlost_st, lol_st, s_cal_fail,
                            s_cal_done, s_locked && !lost_p && !lk_hold};
      A_BAND:     prdata = {4'd0, s_band, 4'd0, c_band};
      A_DAC:      prdata = {6'd0, c_dac};
      A_GAIN:     prdata = {2'd0, c_gain};
      A_STROBE:   prdata = {2'd0, s_trim, 2'd0, c_strobe};
      A_COUNT:    prdata = {3'd0, s_count};
      A_LOCKTIME: prdata = s_locktime;
      A_GAINPRE:  prdata = {2'd0, c_gainpre};
      A_TIMING:   prdata = {c_settle, c_sync, c_gear};
      A_DACNOW:   prdata = {6'd0, s_dac};
      A_KDAC:     prdata = {3'd0, s_kdac};
      A_SLOPE:    prdata = {5'd0, s_slope};
      default:    prdata = 16'd0;
    endcase
  end

  // ------------------------------------------------------------ control into refclk
  // levels: rising then falling edge (half a cycle to resolve), from the raw reset, so that
  // a setting written before the first reference edge is seen at the second rising edge
  logic start_s, start_ack;

  sib_sync #(.W(7), .NEG(1'b1)) u_ctl (
      .clk(refclk), .rst_n(rst_n),
      .d({enable, autor, manual, dither, bg, slope, start_req}),
      .q({r_enable, r_autor, r_manual, r_dither, r_bg, r_slope, start_s}));

  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) start_ack <= 1'b0;
    else            start_ack <= start_s;
  end

  assign r_start = start_s && !start_ack;

  sib_sync #(.W(1)) u_sack (.clk(pclk), .rst_n(presetn), .d(start_ack), .q(start_ack_p));

  // ------------------------------------------------------------ status into pclk
  // request/acknowledge: the reference side holds the snapshot while a request is open
  logic          sreq, sack_r;
  logic          sreq_p, sseen;
  logic [SW-1:0] snap_r;

  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      sreq   <= 1'b0;
      snap_r <= SNAP_RST;
    end else if (sreq == sack_r) begin
      snap_r <= {st_locked, st_cal_done, st_cal_fail, st_rail, st_state, st_lol_cnt, st_band,
                 st_trim, st_dac, st_count, st_locktime, st_kdac, st_slope};
      sreq   <= ~sreq;
    end
  end

  sib_sync #(.W(1)) u_sack_r (.clk(refclk), .rst_n(rst_ref_n), .d(sseen), .q(sack_r));
  sib_sync #(.W(1)) u_sreq (.clk(pclk), .rst_n(presetn), .d(sreq), .q(sreq_p));
  sib_sync #(.W(1)) u_lost (.clk(pclk), .rst_n(presetn), .d(lost), .q(lost_p));

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      sseen  <= 1'b0;
      snap_p <= SNAP_RST;
    end else if (sreq_p != sseen) begin
      snap_p <= snap_r;
      sseen  <= sreq_p;
    end
  end

endmodule

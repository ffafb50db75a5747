`timescale 1ps/1ps
// Strobe calibration: trim that nulls the ring's free-running drift seen after skipped pulses, and a zero-mean LFSR dither.
module sib_strobecal #(
    parameter int unsigned NSKIP = 3,  // cal: pulses skipped in a row
    parameter int unsigned PER   = 12, // cal: edges in the plan (skips, the compared edge, eight ordinary)
    parameter int unsigned SUB   = 4,  // compared decisions in an update
    parameter int unsigned NUPD  = 7,  // updates in a calibration, weighted about 1/(k g)
    parameter int unsigned CSTEP = 4,  // codes a coarse update moves (its compared decisions all agree)
    parameter int unsigned VOTE  = 4,  // background: net votes for one trim step
    parameter int unsigned DM    = 8   // lock dither's extremes +-DM: 2, 4 or 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,       // trim <= preset
    input  logic [5:0] preset,
    input  logic       cal,        // start-up calibration: skip NSKIP pulses in PER
    input  logic       bg,         // background re-trim: skip one pulse in 32
    input  logic       dith_on,    // dither the samples that are not compared (not in cal)
    input  logic       narrow,     // lock dither: quads +(m+1) -m +m -(m+1), m in 0..DM-1
    input  logic       early_n,    // decision captured on the falling edge
    // plan for the edge after the next falling edge
    output logic       skip,       // no injection pulse at that edge
    output logic       cmp,        // that edge's decision reads the drift (no dither)
    output logic [5:0] strobe,
    // the decision now in early_n
    output logic       dec_cmp,
    output logic       dec_skip,   // its edge was a skipped pulse (no seen-crossing shift)
    output logic       dec_xp,     // its strobe was trim + DM (lock dither's extreme)
    output logic       dec_xn,     // its strobe was trim - DM
    output logic [5:0] trim,
    output logic       converged,  // cal: NUPD updates done
    output logic       timeout     // unused: the calibration ends after NUPD updates
);

  logic [3:0]  ph;         // cal: 0..NSKIP-1 skipped, NSKIP compared, then ordinary pulses
  logic        started;    // a skip has been planned
  logic [4:0]  n32;        // background: edges since the last skip
  logic [2:0]  nblk;       // compared decisions in the update
  logic [2:0]  nearly;     // early ones among them
  logic [5:0]  ni;         // ordinary pulsed decisions in the update
  logic [5:0]  nei;        // early ones among them
  logic [3:0]  nupd;
  logic [11:0] tacc;       // trim with six fraction bits
  logic signed [3:0] vote;
  logic [15:0] lfsr;
  logic [1:0]  dpos;       // place in the pair (bit 0: the sign) or in the quad
  logic [2:0]  mag;        // magnitude of the current pair or quad
  logic        xp, xn;     // the plan's strobe is an extreme
  logic        xp_nx, xn_nx;
  logic        skip_nx, cmp_nx, dith;
  logic [6:0]  s_sum;      // trim +- dither before the clamp
  logic signed [3:0] vote_nx;

  assign timeout = 1'b0;
  assign vote_nx = early_n ? vote + 4'sd1 : vote - 4'sd1;
  assign dith    = dith_on;

  // plan
  always_comb begin
    skip_nx = 1'b0;
    cmp_nx  = 1'b0;
    if (cal) begin
      skip_nx = (ph < 4'(NSKIP));
      cmp_nx  = (ph == 4'(NSKIP)) && started;
    end else if (bg) begin
      skip_nx = (n32 == 5'd31);
      cmp_nx  = (n32 == 5'd0) && started;
    end
  end

  // dither: antithetic pairs (+m, -m), a new m for each pair, so the applied mean is zero; in
  // lock quads +(m+1) -m +m -(m+1), m uniform in 0..DM-1 from the LFSR (one shift a quad):
  // a trapezoid over +-DM, whose decision slope is that at the extremes (sib_slope)
  logic [5:0]  trim_cur;  // the trim this plan uses (the preset on a load)
  logic        neg;
  logic [3:0]  mag_x;     // magnitude applied
  logic        clip;
  logic [15:0] lfsr1;

  assign trim_cur = load ? preset : trim;
  assign neg      = dpos[0];
  assign mag_x    = (narrow && (dpos == 2'd0 || dpos == 2'd3)) ? {1'b0, mag} + 4'd1 : {1'b0, mag};
  assign lfsr1    = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

  always_comb begin
    if (dith && !cmp_nx) s_sum = neg ? {1'b0, trim_cur} - {3'd0, mag_x}
                                     : {1'b0, trim_cur} + {3'd0, mag_x};
    else                 s_sum = {1'b0, trim_cur};
  end

  assign clip = s_sum[6];
  assign xp_nx = dith && !cmp_nx && narrow && !clip && !neg && (mag_x == 4'(DM));
  assign xn_nx = dith && !cmp_nx && narrow && !clip && neg && (mag_x == 4'(DM));

  // update: the compared decisions' early count against the ordinary ones' (eight a plan),
  // weighted 18, 9, 6, 5, 4, 3, 2 / 64 code a count at the k-th fine update since the last
  // coarse one (about 1/(k g), g = 3.6 counts a code); coarse, CSTEP codes, when they all
  // agree the same way as in the two updates before (the trim still far off) and two updates
  // are left after it. The candidates come from the rising edge's registers; early_n, half a
  // cycle old, only selects among them.
  logic              upd;
  logic              dirn;     // the update's sign: early
  logic              unan;     // its compared decisions all agree
  logic              same;     // and as in the update before
  logic              agree;    // coarse
  logic [2:0]        kw;       // fine updates since the last coarse one
  logic [1:0]        nrun;     // updates in a row whose decisions all agreed the same way
  logic              pdir;     // the update before: dirn
  logic signed [7:0] dbase;    // 8 nearly - nei: the difference if early_n is 0
  logic [4:0]        w;
  logic signed [13:0] t0, t1, tu, td;  // tacc + the fine step (early_n 0, 1), coarse up, down
  logic [11:0]       a0, a1, au, ad;
  logic [5:0]        r0, r1, ru, rd;
  logic [11:0]       tacc_nx;
  logic [5:0]        trim_upd;
  logic [5:0]        trim_nx;

  function automatic logic [11:0] clamp_t(input logic signed [13:0] t);  // 0 .. 63 + 31/64
    if (t < 14'sd0)         clamp_t = 12'd0;
    else if (t > 14'sd4063) clamp_t = 12'd4063;
    else                    clamp_t = t[11:0];
  endfunction

  function automatic logic [5:0] round_t(input logic [11:0] a);
    /* verilator lint_off WIDTHTRUNC */
    round_t = 6'((13'(a) + 13'd32) >> 6);
    /* verilator lint_on WIDTHTRUNC */
  endfunction

  assign upd   = dec_cmp && cal && (nblk == 3'(SUB - 1)) && !converged;
  assign dirn  = early_n || (nearly != 3'd0);
  assign unan  = early_n ? (nearly == 3'(SUB - 1)) : (nearly == 3'd0);
  assign same  = unan && (nrun != 2'd0) && (dirn == pdir);
  assign agree = same && (nrun >= 2'd2) && (nupd <= 4'(NUPD - 3));
  assign dbase = $signed({2'd0, nearly, 3'd0}) - $signed({2'd0, nei});

  always_comb begin
    case (kw)
      3'd0:    w = 5'd18;
      3'd1:    w = 5'd9;
      3'd2:    w = 5'd6;
      3'd3:    w = 5'd5;
      3'd4:    w = 5'd4;
      3'd5:    w = 5'd3;
      default: w = 5'd2;
    endcase
  end

  assign t0 = $signed({2'd0, tacc}) + 14'(dbase) * $signed({9'd0, w});
  assign t1 = t0 + $signed({6'd0, w, 3'd0});
  assign tu = $signed({2'd0, tacc}) + 14'(CSTEP << 6);
  assign td = $signed({2'd0, tacc}) - 14'(CSTEP << 6);
  assign a0 = clamp_t(t0);
  assign a1 = clamp_t(t1);
  assign au = clamp_t(tu);
  assign ad = clamp_t(td);
  assign r0 = round_t(a0);
  assign r1 = round_t(a1);
  assign ru = round_t(au);
  assign rd = round_t(ad);

  assign tacc_nx  = agree ? (dirn ? au : ad) : (early_n ? a1 : a0);
  assign trim_upd = agree ? (dirn ? ru : rd) : (early_n ? r1 : r0);

  always_comb begin
    trim_nx = trim;
    if (load) begin
      trim_nx = preset;
    end else if (upd) begin
      trim_nx = trim_upd;
    end else if (dec_cmp && bg) begin
      if (vote_nx == -$signed(4'(VOTE)))     trim_nx = (trim == 6'd0) ? 6'd0 : trim - 6'd1;
      else if (vote_nx == $signed(4'(VOTE))) trim_nx = (trim == 6'd63) ? 6'd63 : trim + 6'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph        <= '0;
      started   <= 1'b0;
      n32       <= '0;
      nblk      <= '0;
      nearly    <= '0;
      ni        <= '0;
      nei       <= '0;
      nupd      <= '0;
      kw        <= '0;
      nrun      <= '0;
      pdir      <= 1'b0;
      tacc      <= 12'd2048;
      vote      <= '0;
      lfsr      <= 16'hace1;
      dpos      <= '0;
      mag       <= '0;
      xp        <= 1'b0;
      xn        <= 1'b0;
      dec_xp    <= 1'b0;
      dec_xn    <= 1'b0;
      skip      <= 1'b0;
      cmp       <= 1'b0;
      strobe    <= 6'd32;
      dec_cmp   <= 1'b0;
      dec_skip  <= 1'b0;
      trim      <= 6'd32;
      converged <= 1'b0;
    end else begin
      skip     <= skip_nx;
      cmp      <= cmp_nx;
      dec_cmp  <= cmp;
      dec_skip <= skip;
      xp       <= xp_nx;
      xn       <= xn_nx;
      dec_xp   <= xp;
      dec_xn   <= xn;
      strobe   <= clip ? (neg ? 6'd0 : 6'd63) : s_sum[5:0];
      trim     <= trim_nx;

      if (dith && !cmp_nx) begin
        dpos <= dpos + 2'd1;
        if (narrow && dpos == 2'd3) begin  // the quad is complete
          lfsr <= lfsr1;
          mag  <= lfsr[2:0] & 3'(DM - 1);
        end else if (!narrow && neg) begin  // the pair is complete
          lfsr <= lfsr1;
          mag  <= (lfsr[2:0] == 3'd7) ? 3'd3 : lfsr[2:0];
        end
      end

      // edge counters of the plan
      if (cal) begin
        ph <= (ph == 4'(PER - 1)) ? 4'd0 : ph + 4'd1;
        if (ph == 4'd0) started <= 1'b1;
      end else if (bg) begin
        n32 <= n32 + 5'd1;
        if (n32 == 5'd31) started <= 1'b1;
      end else begin
        ph      <= '0;
        n32     <= '0;
        started <= 1'b0;
      end

      // background votes
      if (!load && dec_cmp && bg) begin
        if (vote_nx == -$signed(4'(VOTE)) || vote_nx == $signed(4'(VOTE))) vote <= '0;
        else                                                                vote <= vote_nx;
      end

      // trim with fraction: follows the trim outside the calibration
      if (upd && !load)       tacc <= tacc_nx;
      else if (!cal || load)  tacc <= {trim_nx, 6'd0};

      // coarse or fine: the weight's index and the coarse run
      if (!cal) begin
        kw   <= '0;
        nrun <= '0;
      end else if (upd && !load) begin
        pdir <= dirn;
        if (same)      nrun <= (nrun == 2'd3) ? 2'd3 : nrun + 2'd1;
        else           nrun <= {1'b0, unan};
        if (agree)           kw <= '0;
        else if (kw != 3'd7) kw <= kw + 3'd1;
      end

      // update counters
      if (!cal) begin
        nblk      <= '0;
        nearly    <= '0;
        ni        <= '0;
        nei       <= '0;
        nupd      <= '0;
        converged <= 1'b0;
      end else if (dec_cmp) begin
        if (upd) begin
          nblk   <= '0;
          nearly <= '0;
          ni     <= '0;
          nei    <= '0;
          nupd   <= nupd + 4'd1;
          if (nupd == 4'(NUPD - 1)) converged <= 1'b1;
        end else begin
          nblk   <= nblk + 3'd1;
          nearly <= nearly + {2'd0, early_n};
        end
      end else if (!dec_skip && ni != 6'h3f) begin
        ni  <= ni + 6'd1;
        nei <= nei + {5'd0, early_n};
      end
    end
  end

endmodule

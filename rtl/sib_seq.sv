`timescale 1ps/1ps
// Start-up and relock sequencer: bias, band search, pull-in, sync, injection and gears, strobe calibration, lock.
module sib_seq #(
    parameter int unsigned MAXTRY    = 3,     // calibration attempts before cal_fail
    parameter int unsigned LOCKTRIES = 4,     // lock windows in one attempt
    parameter int unsigned TMO       = 4095,  // cycles of one attempt before it is abandoned
    parameter int unsigned HOLDOK    = 4095,  // locked cycles that reset the attempt count
    parameter int unsigned PULL      = 64,    // pull-in cycles: a period at the slowest drift
    parameter int unsigned PULLOFF   = 5,     // pull-in offset = scale >> PULLOFF: 8 LSB at scale 1
    parameter int unsigned PULLMAX   = 63     // pull-in offset at most
) (
    input  logic        clk,
    input  logic        rst_n,
    // control (reference domain)
    input  logic        r_enable,
    input  logic        r_autor,
    input  logic        r_manual,
    input  logic        r_dither,
    input  logic        r_bg,
    input  logic        r_slope,
    input  logic        r_start,
    input  logic [4:0]  c_ratio,
    input  logic [3:0]  c_band,
    input  logic [9:0]  c_dac,
    input  logic [13:0] c_gain,
    input  logic [13:0] c_gainpre,
    input  logic [7:0]  c_gear,
    input  logic [3:0]  c_sync,
    input  logic [3:0]  c_settle,
    // blocks
    input  logic        bs_done,
    input  logic        bs_ok,
    input  logic        bs_rail,
    input  logic [3:0]  bs_band,
    input  logic [9:0]  bs_dac,
    input  logic [15:0] bs_scale,
    input  logic        sc_converged,
    input  logic        sc_timeout,
    input  logic        sc_dec_cmp,
    input  logic        ld_wdone,
    input  logic        ld_lock_ok,
    input  logic        ld_lol_bad,
    input  logic        trk_rail,
    input  logic        lost_r,      // reference lost (watchdog, synchronised)
    // outputs to the plan (launched on the falling edge by sib_ctrl)
    output logic        sync,        // rising-edge register: falls while the reference is high
    output logic        bias_r,
    output logic        inj_r,       // injection intended at the next edge (before skips)
    output logic        srch,        // band and DAC from the band search
    output logic [4:0]  ratio_k,
    output logic [3:0]  band_k,
    output logic [9:0]  dac_k,
    // block control
    output logic        bs_start,
    output logic        sc_load,
    output logic        sc_cal,
    output logic        sc_bg,
    output logic        dith_on,
    output logic        narrow,      // lock dither and slope measurement (automatic path, LOCKED, CTRL.slope)
    output logic        ld_run,
    output logic        ld_dec,      // the decision in early_n counts for the lock detector
    output logic        trk_load,
    output logic        trk_act,     // DAC from the integrator
    output logic        trk_en,
    output logic [1:0]  gear,
    output logic [13:0] gain_k,
    output logic [13:0] gainpre_k,
    output logic [15:0] scale_k,
    // watchdog handshake
    output logic        arm,
    output logic        ack,
    // status
    output logic [3:0]  state,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [1:0]  lol_cnt,
    output logic [15:0] locktime
);

  typedef enum logic [3:0] {
    S_IDLE    = 4'd0,
    S_BIAS    = 4'd1,
    S_MSYNC   = 4'd2,
    S_SEARCH  = 4'd3,
    S_OPEN    = 4'd4,
    S_GEAR    = 4'd5,
    S_CAL     = 4'd6,
    S_LOCKCHK = 4'd7,
    S_LOCKED  = 4'd8,
    S_HALT    = 4'd9,
    S_FAIL    = 4'd10,
    S_REFLOST = 4'd11,
    S_PULL    = 4'd12
  } st_t;

  st_t         st, st_nx;
  logic        sync_nx, bias_nx, inj_nx;
  logic        manual_k, manual_nx;
  logic [7:0]  gear_k, gear_k_nx;
  logic [3:0]  sync_k, sync_k_nx;
  logic [3:0]  settle_k, settle_k_nx;
  logic [4:0]  ratio_nx;
  logic [3:0]  band_nx;
  logic [9:0]  dac_nx;
  logic [13:0] gain_nx, gainpre_nx;
  logic [15:0] scale_nx;
  logic        trim_ok, trim_ok_nx;
  logic        bias_ok, bias_ok_nx;
  logic [7:0]  cyc, cyc_nx;          // cycles in the state
  logic [8:0]  gcnt, gcnt_nx;        // integrator steps in the gears
  logic [1:0]  tries, tries_nx;      // attempts that failed
  logic [2:0]  lchk, lchk_nx;        // lock windows that failed
  logic [11:0] atime, atime_nx;      // cycles of this attempt
  logic [11:0] hold, hold_nx;        // cycles locked
  logic        cal_done_nx, bs_start_nx, sc_load_nx, ack_nx;
  logic [1:0]  lol_cnt_nx;
  logic [15:0] locktime_nx;
  logic        act_d;                // the decision in early_n followed a planned pulse
  logic        tracking;             // states with the integrator running

  logic [3:0]  sync_need;            // rising edges with sync high (0 acts as 1)
  logic [8:0]  g1, g2;               // gear boundaries in steps
  logic [15:0] poff_w;               // pull-in offset from the search's gain scale
  logic [5:0]  poff;
  logic [10:0] pdac;                 // hand-off code plus the offset
  logic [9:0]  pdac_c;               // the same, clamped

  assign tracking = (st == S_OPEN) || (st == S_GEAR) || (st == S_CAL) || (st == S_LOCKCHK)
                 || (st == S_LOCKED);
  assign sync_need = (sync_k == 4'd0) ? 4'd1 : sync_k;
  assign g1 = {1'b0, gear_k};
  assign g2 = manual_k ? {1'b0, gear_k} : {gear_k, 1'b0};
  assign poff_w = bs_scale >> PULLOFF;
  assign poff   = (poff_w > 16'(PULLMAX)) ? 6'(PULLMAX) : poff_w[5:0];
  assign pdac   = {1'b0, bs_dac} + {5'd0, poff};
  assign pdac_c = pdac[10] ? 10'd1023 : pdac[9:0];

  always_comb begin
    st_nx       = st;
    sync_nx     = sync;
    bias_nx     = bias_r;
    inj_nx      = inj_r;
    manual_nx   = manual_k;
    gear_k_nx   = gear_k;
    sync_k_nx   = sync_k;
    settle_k_nx = settle_k;
    ratio_nx    = ratio_k;
    band_nx     = band_k;
    dac_nx      = dac_k;
    gain_nx     = gain_k;
    gainpre_nx  = gainpre_k;
    scale_nx    = scale_k;
    trim_ok_nx  = trim_ok;
    bias_ok_nx  = bias_ok;
    cyc_nx      = (cyc == 8'hff) ? cyc : cyc + 8'd1;
    gcnt_nx     = (trk_en && gcnt != 9'h1ff) ? gcnt + 9'd1 : gcnt;
    tries_nx    = tries;
    lchk_nx     = lchk;
    atime_nx    = (atime == 12'hfff) ? atime : atime + 12'd1;
    hold_nx     = hold;
    cal_done_nx = cal_done;
    bs_start_nx = 1'b0;
    sc_load_nx  = 1'b0;
    ack_nx      = ack;
    lol_cnt_nx  = lol_cnt;
    locktime_nx = (st != S_LOCKED && locktime != 16'hffff) ? locktime + 16'd1 : locktime;

    case (st)
      S_IDLE: begin
        sync_nx = 1'b1;
        bias_nx = 1'b0;
        inj_nx  = 1'b0;
      end

      S_BIAS: begin
        if (cyc >= {1'b0, settle_k, 3'd0} - 8'd1) begin
          bias_ok_nx = 1'b1;
          cyc_nx     = '0;
          if (manual_k) st_nx = S_MSYNC;
          else begin
            st_nx       = S_SEARCH;
            bs_start_nx = 1'b1;
            atime_nx    = '0;
          end
        end
      end

      S_MSYNC: begin
        if (cyc + 8'd1 >= {4'd0, sync_need}) begin
          sync_nx  = 1'b0;
          inj_nx   = 1'b1;
          gcnt_nx  = '0;
          st_nx    = S_GEAR;
        end
      end

      S_SEARCH: begin
        if (bs_done) begin
          if (bs_ok) begin
            band_nx  = bs_band;
            dac_nx   = pdac_c;  // ring fast: the edge walks early into the pull
            scale_nx = bs_scale;
            inj_nx   = 1'b1;  // window held open by sync: every edge pulls
            cyc_nx   = '0;
            gcnt_nx  = '0;
            st_nx    = S_PULL;
          end else if (bs_rail || tries == 2'(MAXTRY - 1)) begin
            st_nx = S_FAIL;
          end else begin
            tries_nx    = tries + 2'd1;
            bs_start_nx = 1'b1;
            atime_nx    = '0;
          end
        end
      end

      S_PULL: begin
        // the edge, pulled early of the zero-pull point, is handed to the searched code
        if (cyc + 8'd1 >= 8'(PULL)) begin
          dac_nx  = bs_dac;
          cyc_nx  = '0;
          gcnt_nx = '0;
          st_nx   = S_OPEN;
        end
      end

      S_OPEN: begin
        // the divider restarts on every pulled edge; sync falls after the last one
        if (cyc + 8'd1 >= {4'd0, sync_need}) begin
          sync_nx = 1'b0;
          st_nx   = S_GEAR;
          if (trim_ok && !manual_k) begin  // a relock: the coarse gear runs in the lock check
            st_nx   = S_LOCKCHK;
            lchk_nx = '0;
          end
        end
      end

      S_GEAR: begin
        if (gcnt >= g1) begin  // the fine gear runs in the lock check
          cyc_nx = '0;
          if (manual_k || trim_ok) st_nx = S_LOCKCHK;
          else                     st_nx = S_CAL;
          lchk_nx = '0;
        end
      end

      S_CAL: begin
        if (sc_converged) begin
          trim_ok_nx = 1'b1;
          lchk_nx    = '0;
          gcnt_nx    = '0;  // the lock check starts in the coarse gear
          st_nx      = S_LOCKCHK;
        end else if (sc_timeout) begin
          st_nx = S_FAIL;  // replaced by a retry below while tries remain
        end
      end

      S_LOCKCHK: begin
        if (ld_wdone) begin
          if (ld_lock_ok) begin
            st_nx       = S_LOCKED;
            cal_done_nx = !manual_k;
            hold_nx     = '0;
          end else if (lchk == 3'(LOCKTRIES - 1)) begin
            lchk_nx = '0;
            if (!manual_k) st_nx = S_FAIL;  // replaced by a retry below while tries remain
          end else begin
            lchk_nx = lchk + 3'd1;
          end
        end
      end

      S_LOCKED: begin
        hold_nx = (hold == 12'hfff) ? hold : hold + 12'd1;
        if (hold == 12'(HOLDOK)) tries_nx = '0;
        if ((ld_wdone && ld_lol_bad) || trk_rail) begin
          lol_cnt_nx = lol_cnt + 2'd1;
          lchk_nx    = '0;
          if (manual_k)     st_nx = S_LOCKCHK;
          else if (r_autor) st_nx = S_FAIL;  // replaced by a relock below while tries remain
          else begin
            st_nx  = S_HALT;
            inj_nx = 1'b0;
            sync_nx = 1'b1;
          end
        end
      end

      S_HALT, S_FAIL: begin
        inj_nx  = 1'b0;
        sync_nx = 1'b1;
      end

      S_REFLOST: begin
        inj_nx  = 1'b0;
        sync_nx = 1'b1;
        ack_nx  = 1'b1;
        if (ack && !lost_r) begin  // the reference is back and the watchdog released
          ack_nx     = 1'b0;  // trim kept (re-trimmed in the background), as after a new ratio
          cyc_nx     = '0;
          tries_nx   = '0;
          if (manual_k) st_nx = S_MSYNC;
          else begin
            st_nx       = S_SEARCH;
            bs_start_nx = 1'b1;
            atime_nx    = '0;
          end
        end
      end

      default: begin  // unused codes: safe state
        st_nx   = S_IDLE;
        inj_nx  = 1'b0;
        sync_nx = 1'b1;
      end
    endcase

    // failures of an attempt become a relock while attempts remain (auto path)
    if (st_nx == S_FAIL && st != S_FAIL && !(st == S_SEARCH && bs_rail)
        && tries != 2'(MAXTRY - 1)) begin
      tries_nx    = tries + 2'd1;
      st_nx       = S_SEARCH;
      bs_start_nx = 1'b1;
      atime_nx    = '0;
      inj_nx      = 1'b0;
      sync_nx     = 1'b1;
      cal_done_nx = 1'b0;
    end
    if (st_nx == S_FAIL || st_nx == S_SEARCH) begin
      inj_nx  = 1'b0;
      sync_nx = 1'b1;
    end
    // an attempt that runs too long
    if (!manual_k && atime == 12'(TMO) && (st == S_SEARCH || st == S_PULL || st == S_OPEN
        || st == S_GEAR || st == S_CAL || st == S_LOCKCHK)) begin
      inj_nx  = 1'b0;
      sync_nx = 1'b1;
      if (tries == 2'(MAXTRY - 1)) st_nx = S_FAIL;
      else begin
        tries_nx    = tries + 2'd1;
        st_nx       = S_SEARCH;
        bs_start_nx = 1'b1;
        atime_nx    = '0;
      end
    end

    // reference lost: injection off until the watchdog is acknowledged
    if (lost_r && st != S_IDLE && st != S_REFLOST) begin
      st_nx   = S_REFLOST;
      inj_nx  = 1'b0;
      if (st == S_LOCKED) lol_cnt_nx = lol_cnt + 2'd1;
    end

    // start (also a relock on a new ratio): configuration read here
    if (r_enable && r_start) begin
      manual_nx   = r_manual;
      ratio_nx    = c_ratio;
      band_nx     = c_band;
      dac_nx      = c_dac;
      gain_nx     = c_gain;
      gainpre_nx  = c_gainpre;
      gear_k_nx   = c_gear;
      sync_k_nx   = c_sync;
      settle_k_nx = c_settle;
      scale_nx    = 16'd256;
      tries_nx    = '0;
      cal_done_nx = 1'b0;
      locktime_nx = '0;
      ack_nx      = 1'b0;
      bias_nx     = 1'b1;
      inj_nx      = 1'b0;
      sync_nx     = 1'b1;
      cyc_nx      = '0;
      gcnt_nx     = '0;
      atime_nx    = '0;
      if (r_manual || !trim_ok) sc_load_nx = 1'b1;
      if (r_manual) trim_ok_nx = 1'b0;
      if (!(bias_ok || c_settle == 4'd0)) begin
        st_nx = S_BIAS;
      end else if (!r_manual) begin
        bias_ok_nx  = 1'b1;
        st_nx       = S_SEARCH;
        bs_start_nx = 1'b1;
      end else begin
        bias_ok_nx = 1'b1;
        if (c_sync <= 4'd1) begin  // this edge is the one sync edge
          sync_nx = 1'b0;
          inj_nx  = 1'b1;
          st_nx   = S_GEAR;
        end else begin
          cyc_nx = 8'd1;
          st_nx  = S_MSYNC;
        end
      end
    end

    if (!r_enable) begin
      st_nx      = S_IDLE;
      bias_nx    = 1'b0;
      inj_nx     = 1'b0;
      sync_nx    = 1'b1;
      bias_ok_nx = 1'b0;
      trim_ok_nx = 1'b0;
      ack_nx     = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st        <= S_IDLE;
      sync      <= 1'b1;
      bias_r    <= 1'b0;
      inj_r     <= 1'b0;
      manual_k  <= 1'b0;
      gear_k    <= 8'd32;
      sync_k    <= 4'd8;
      settle_k  <= 4'd8;
      ratio_k   <= 5'd16;
      band_k    <= 4'd8;
      dac_k     <= 10'd512;
      gain_k    <= 14'd121;  // GAIN's reset value (sib_regs)
      gainpre_k <= 14'd256;
      scale_k   <= 16'd256;
      trim_ok   <= 1'b0;
      bias_ok   <= 1'b0;
      cyc       <= '0;
      gcnt      <= '0;
      tries     <= '0;
      lchk      <= '0;
      atime     <= '0;
      hold      <= '0;
      cal_done  <= 1'b0;
      bs_start  <= 1'b0;
      ack       <= 1'b0;
      lol_cnt   <= '0;
      locktime  <= '0;
      act_d     <= 1'b0;
      trk_act   <= 1'b0;
    end else begin
      st        <= st_nx;
      sync      <= sync_nx;
      bias_r    <= bias_nx;
      inj_r     <= inj_nx;
      manual_k  <= manual_nx;
      gear_k    <= gear_k_nx;
      sync_k    <= sync_k_nx;
      settle_k  <= settle_k_nx;
      ratio_k   <= ratio_nx;
      band_k    <= band_nx;
      dac_k     <= dac_nx;
      gain_k    <= gain_nx;
      gainpre_k <= gainpre_nx;
      scale_k   <= scale_nx;
      trim_ok   <= trim_ok_nx;
      bias_ok   <= bias_ok_nx;
      cyc       <= cyc_nx;
      gcnt      <= gcnt_nx;
      tries     <= tries_nx;
      lchk      <= lchk_nx;
      atime     <= atime_nx;
      hold      <= hold_nx;
      cal_done  <= cal_done_nx;
      bs_start  <= bs_start_nx;
      ack       <= ack_nx;
      lol_cnt   <= lol_cnt_nx;
      locktime  <= locktime_nx;
      act_d     <= inj_r;
      trk_act   <= tracking;
    end
  end

  // block control
  assign sc_load  = sc_load_nx;  // at the start edge: the plan made there uses the preset
  assign srch     = (st == S_SEARCH);
  assign sc_cal   = (st == S_CAL);
  assign sc_bg    = (st == S_LOCKED) && r_bg && !manual_k;
  assign dith_on  = r_dither && tracking && (st != S_CAL);  // the calibration reads undithered edges
  assign narrow   = (st == S_LOCKED) && !manual_k && r_slope;
  assign ld_run   = (st == S_LOCKCHK) || (st == S_LOCKED);
  assign ld_dec   = act_d && !sc_dec_cmp;
  assign trk_load = !trk_act;
  assign trk_en   = trk_act && tracking && act_d && !sc_dec_cmp;
  assign arm      = (tracking || st == S_PULL) && !ack;
  assign state    = st;
  assign locked   = (st == S_LOCKED);
  assign cal_fail = (st == S_FAIL);

  always_comb begin
    if (st == S_CAL)        gear = 2'd0;  // the frequency error must follow the trim
    else if (!manual_k && st == S_LOCKCHK) gear = (gcnt < g1) ? 2'd0 : 2'd1;  // then it dithers
    else if (!manual_k && st == S_LOCKED)  gear = 2'd2;
    else if (gcnt < g1)     gear = 2'd0;
    else if (gcnt < g2)     gear = 2'd1;
    else                    gear = 2'd2;
  end

endmodule

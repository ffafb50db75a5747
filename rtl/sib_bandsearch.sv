`timescale 1ps/1ps
// Band search: band by successive approximation on 16-cycle fractional counts, the nearer of k and k+1, then the DAC by secant.
module sib_bandsearch #(
    parameter int unsigned KNOM = 95,  // counted DAC gain at N = 16, counts per 256 LSB
    parameter int unsigned VTOL = 3    // counts (eighths of a period) off at a clamped code: rail
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  ratio,
    output logic        cstart,  // to sib_count
    input  logic        cbusy,
    input  logic        cdone,
    input  logic [12:0] p8,
    output logic [3:0]  band,
    output logic [9:0]  dac,
    output logic        busy,
    output logic        done,    // one cycle; ok and rail valid from here
    output logic        ok,
    output logic        rail,    // the code ended clamped at a rail with the count off
    output logic [12:0] kdac,    // counted DAC gain, counts per 256 LSB
    output logic [15:0] scale    // gain scale, 8.8: (KNOM * N / 16) / kdac
);

  typedef enum logic [1:0] {B_IDLE, B_GO, B_WAIT, B_DIV} bst_t;
  typedef enum logic [2:0] {P_BAND, P_NEAR, P_DAC1, P_DAC2} ph_t;
  typedef enum logic [1:0] {Q_D1, Q_SCALE, Q_D2} qs_t;

  localparam logic [23:0] KSC = 24'(KNOM * 16);

  logic [13:0] kd, kd_nx;          // counted DAC gain (signed)
  logic [12:0] kd_half;

  assign kd_half = kd[13:1];

  // ------------------------------------------------------------ divider (shift and compare)
  // q = dvd / kd for q < 2^nb; saturates at 2^nb - 1
  logic        q_go, q_busy, q_done;
  qs_t         q_sel, q_sel_nx;
  logic [23:0] q_dvd_in;
  logic [4:0]  q_nb_in;
  logic [23:0] q_rem;
  logic [15:0] q_q;
  logic [4:0]  q_i;
  logic [37:0] q_sub;    // kd << i
  logic [37:0] q_lim;    // kd << nb: saturation

  assign q_sub = {24'd0, kd} << q_i;
  assign q_lim = {24'd0, kd} << q_nb_in;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q_busy <= 1'b0;
      q_done <= 1'b0;
      q_rem  <= '0;
      q_q    <= '0;
      q_i    <= '0;
    end else begin
      q_done <= 1'b0;
      if (q_go) begin
        q_busy <= 1'b1;
        q_rem  <= q_dvd_in;
        q_i    <= q_nb_in - 5'd1;
        q_q    <= ({14'd0, q_dvd_in} >= q_lim) ? 16'hffff : 16'd0;
      end else if (q_busy) begin
        if (q_q != 16'hffff && {14'd0, q_rem} >= q_sub) begin
          q_rem      <= q_rem - q_sub[23:0];
          q_q[q_i[3:0]] <= 1'b1;
        end
        if (q_i == 5'd0) begin
          q_busy <= 1'b0;
          q_done <= 1'b1;
        end else begin
          q_i <= q_i - 5'd1;
        end
      end
    end
  end

  // ------------------------------------------------------------ search
  bst_t        bst, bst_nx;
  ph_t         ph, ph_nx;
  logic [3:0]  bitn, bitn_nx;      // band bit under trial
  logic [3:0]  bsar, bsar_nx;      // band SAR result
  logic        lo_v, lo_v_nx;      // c_lo measured
  logic [12:0] c_lo, c_lo_nx;      // count of band k
  logic [12:0] c_hi, c_hi_nx;      // count of band k+1
  logic [12:0] c512, c512_nx;      // count of the chosen band at d = 512
  logic [9:0]  dn, dn_nx;          // measured code nearest the target
  logic [12:0] cerr, cerr_nx;      // |target - count| there
  logic        up, up_nx;          // the target lies above that count
  logic [3:0]  band_nx;
  logic [9:0]  dac_nx;
  logic        done_nx, ok_nx, rail_nx;
  logic [15:0] scale_nx;

  logic [12:0] t8;                 // target: 128 * N eighths in 16 cycles
  logic        pass;
  logic [12:0] dst;                // |target - p8|
  logic        nearer;             // this count is nearer the target than the best so far

  assign t8     = {1'b0, ratio, 7'd0};
  assign pass   = (p8 <= t8);
  assign dst    = pass ? t8 - p8 : p8 - t8;
  assign nearer = (dst < cerr);
  assign cstart = (bst == B_GO) && !cbusy;
  assign busy   = (bst != B_IDLE);

  // nearer of bands k and k+1 at d = 512
  logic [3:0]  pk_k, pk_band;
  logic [12:0] pk_lo, pk_hi, pk_c512;

  assign pk_k    = (ph == P_NEAR) ? 4'd0 : (pass ? band : bsar);
  assign pk_lo   = (ph == P_NEAR || pass) ? p8 : c_lo;
  assign pk_hi   = (ph == P_NEAR || pass) ? c_hi : p8;
  assign pk_band = (pk_k == 4'd15 || pk_lo > t8 || (t8 - pk_lo) <= (pk_hi - t8)) ? pk_k
                 : pk_k + 4'd1;
  assign pk_c512 = (pk_band == pk_k) ? pk_lo : pk_hi;

  // DAC gain and the secant step from the nearest measured code
  logic [13:0] kd_meas;
  logic        kd_bad;
  logic [10:0] q_off;              // offset, saturated
  logic [11:0] d_up;               // above 1023: clamp
  logic        d_neg;              // below 0: clamp
  logic [9:0]  d_up_lo, d_dn_lo;
  logic [12:0] kdm_half;
  logic [9:0]  d_new;
  logic        d_clamp;

  assign kd_meas = (dac > 10'd512) ? {1'b0, p8} - {1'b0, c512} : {1'b0, c512} - {1'b0, p8};
  assign kd_bad  = kd_meas[13] || kd_meas == 14'd0;
  assign q_off   = (|q_q[15:11]) ? 11'h7ff : q_q[10:0];
  assign d_up    = {2'b00, dn} + {1'b0, q_off};
  assign d_up_lo = d_up[9:0];
  assign d_neg   = (q_off > {1'b0, dn});
  assign d_dn_lo = dn - q_off[9:0];
  assign kdm_half = kd_meas[13:1];
  always_comb begin
    d_clamp = 1'b0;
    d_new   = d_up_lo;
    if (up) begin
      if (d_up > 12'd1023) begin
        d_new   = 10'd1023;
        d_clamp = 1'b1;
      end
    end else begin
      d_new = d_dn_lo;
      if (d_neg) begin
        d_new   = 10'd0;
        d_clamp = 1'b1;
      end
    end
  end

  // division requests
  always_comb begin
    q_go     = 1'b0;
    q_sel_nx = q_sel;
    q_dvd_in = {3'd0, cerr, 8'd0} + {11'd0, kd_half};
    q_nb_in  = 5'd11;
    if (bst == B_WAIT && cdone && ph == P_DAC1 && !kd_bad) begin
      q_go     = 1'b1;
      q_sel_nx = Q_D1;
      q_dvd_in = {3'd0, nearer ? dst : cerr, 8'd0} + {11'd0, kdm_half};
    end else if (bst == B_GO && ph == P_DAC2 && cstart) begin
      q_go     = 1'b1;                         // the scale, during the second DAC window
      q_sel_nx = Q_SCALE;
      q_dvd_in = KSC * {19'd0, ratio} + {11'd0, kd_half};
      q_nb_in  = 5'd16;
    end else if (bst == B_WAIT && cdone && ph == P_DAC2) begin
      q_go     = 1'b1;
      q_sel_nx = Q_D2;
      q_dvd_in = {3'd0, nearer ? dst : cerr, 8'd0} + {11'd0, kd_half};
    end
  end

  always_comb begin
    bst_nx   = bst;
    ph_nx    = ph;
    bitn_nx  = bitn;
    bsar_nx  = bsar;
    lo_v_nx  = lo_v;
    c_lo_nx  = c_lo;
    c_hi_nx  = c_hi;
    c512_nx  = c512;
    dn_nx    = dn;
    cerr_nx  = cerr;
    up_nx    = up;
    kd_nx    = kd;
    band_nx  = band;
    dac_nx   = dac;
    done_nx  = 1'b0;
    ok_nx    = ok;
    rail_nx  = rail;
    scale_nx = scale;

    if (q_done && q_sel == Q_SCALE) scale_nx = q_q;

    case (bst)
      B_IDLE: begin
        if (start) begin
          ph_nx   = P_BAND;
          bitn_nx = 4'd3;
          bsar_nx = 4'd0;
          lo_v_nx = 1'b0;
          c_lo_nx = '0;
          c_hi_nx = '1;
          ok_nx   = 1'b0;
          rail_nx = 1'b0;
          band_nx = 4'd8;
          dac_nx  = 10'd512;
          bst_nx  = B_GO;
        end
      end

      B_GO: if (!cbusy) bst_nx = B_WAIT;

      B_WAIT: begin
        if (cdone) begin
          if (nearer) begin  // nearest measured point of this band (reset at the pick)
            dn_nx   = dac;
            cerr_nx = dst;
            up_nx   = pass;
          end
          case (ph)
            P_BAND, P_NEAR: begin
              if (ph == P_BAND) begin
                if (pass) begin
                  bsar_nx = band;
                  c_lo_nx = p8;
                  lo_v_nx = 1'b1;
                end else begin
                  c_hi_nx = p8;
                end
              end
              if (ph == P_BAND && bitn != 4'd0) begin
                bitn_nx = bitn - 4'd1;
                band_nx = (pass ? band : bsar) | (4'd1 << (bitn - 4'd1));
                bst_nx  = B_GO;
              end else if (ph == P_BAND && !pass && bsar == 4'd0 && !lo_v) begin
                band_nx = 4'd0;  // band 0 not measured yet
                ph_nx   = P_NEAR;
                bst_nx  = B_GO;
              end else begin
                // the chosen band: its count at d = 512 is known; the DAC's gain next
                band_nx = pk_band;
                c512_nx = pk_c512;
                dn_nx   = 10'd512;
                cerr_nx = (pk_c512 <= t8) ? t8 - pk_c512 : pk_c512 - t8;
                up_nx   = (pk_c512 <= t8);
                dac_nx  = (pk_c512 <= t8) ? 10'd768 : 10'd256;
                ph_nx   = P_DAC1;
                bst_nx  = B_GO;
              end
            end

            P_DAC1: begin
              kd_nx = kd_meas;
              if (kd_bad) begin  // the DAC does not raise the count
                ok_nx   = 1'b0;
                rail_nx = 1'b0;
                done_nx = 1'b1;
                bst_nx  = B_IDLE;
              end else begin
                bst_nx = B_DIV;
              end
            end

            default: bst_nx = B_DIV;  // P_DAC2
          endcase
        end
      end

      default: begin  // B_DIV: the secant step
        if (q_done && q_sel != Q_SCALE) begin
          dac_nx = d_new;
          if (ph == P_DAC1) begin
            ph_nx  = P_DAC2;
            bst_nx = B_GO;
          end else begin
            ok_nx   = !(d_clamp && cerr > 13'(VTOL));
            rail_nx = d_clamp && cerr > 13'(VTOL);
            done_nx = 1'b1;
            bst_nx  = B_IDLE;
          end
        end
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bst   <= B_IDLE;
      ph    <= P_BAND;
      q_sel <= Q_D1;
      bitn  <= '0;
      bsar  <= '0;
      lo_v  <= 1'b0;
      c_lo  <= '0;
      c_hi  <= '1;
      c512  <= '0;
      dn    <= 10'd512;
      cerr  <= '1;
      up    <= 1'b0;
      kd    <= '0;
      band  <= 4'd8;
      dac   <= 10'd512;
      done  <= 1'b0;
      ok    <= 1'b0;
      rail  <= 1'b0;
      scale <= 16'd256;
    end else begin
      bst   <= bst_nx;
      ph    <= ph_nx;
      q_sel <= q_sel_nx;
      bitn  <= bitn_nx;
      bsar  <= bsar_nx;
      lo_v  <= lo_v_nx;
      c_lo  <= c_lo_nx;
      c_hi  <= c_hi_nx;
      c512  <= c512_nx;
      dn    <= dn_nx;
      cerr  <= cerr_nx;
      up    <= up_nx;
      kd    <= kd_nx;
      band  <= band_nx;
      dac   <= dac_nx;
      done  <= done_nx;
      ok    <= ok_nx;
      rail  <= rail_nx;
      scale <= scale_nx;
    end
  end

  assign kdac = kd[12:0];

endmodule

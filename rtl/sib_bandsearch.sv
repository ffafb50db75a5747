`timescale 1ps/1ps
// Band search: band by successive approximation on 16-cycle fractional counts, the nearer of k and k+1, then the DAC.
module sib_bandsearch #(
    parameter int unsigned KNOM = 95,  // counted DAC gain at N = 16, counts per 256 LSB
    parameter int unsigned VTOL = 3    // hand-off check: counts (eighths of a period) off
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
  typedef enum logic [1:0] {P_BAND, P_NEAR, P_DAC, P_VER} ph_t;

  localparam logic [20:0] KSC = 21'(KNOM * 16);  // KNOM * N * 16 / kdac = scale

  bst_t        bst, bst_nx;
  ph_t         ph, ph_nx;
  logic [3:0]  bitn, bitn_nx;      // bit under trial
  logic [3:0]  bsar, bsar_nx;      // band SAR result
  logic        lo_v, lo_v_nx;      // c_lo measured
  logic [12:0] c_lo, c_lo_nx;      // count of band k
  logic [12:0] c_hi, c_hi_nx;      // count of band k+1
  logic [12:0] c512, c512_nx;      // count of the chosen band at d = 512
  logic [9:0]  dsar, dsar_nx;      // DAC SAR result
  logic [9:0]  dn, dn_nx;          // measured code nearest the target
  logic [12:0] cerr, cerr_nx;         // |target - count| there
  logic        up, up_nx;          // the target lies above that count
  logic [13:0] kd, kd_nx;          // counted DAC gain (signed)
  logic        clamped, clamped_nx;
  logic [3:0]  band_nx;
  logic [9:0]  dac_nx;
  logic        done_nx, ok_nx, rail_nx;
  logic [15:0] scale_nx;
  // divider
  logic        dsel, dsel_nx;      // 0: DAC offset, 1: gain scale
  logic [4:0]  di, di_nx;
  logic [23:0] dvd, dvd_nx;
  logic [14:0] rem, rem_nx;

  logic [12:0] t8;                 // target: 128 * N eighths in 16 cycles
  logic        pass;
  logic [12:0] dst;               // |target - p8|
  logic [14:0] rsh;
  logic [10:0] d_f;                // hand-off code before clamping (7ff: below 0)

  assign t8     = {1'b0, ratio, 7'd0};
  assign pass   = (p8 <= t8);
  assign dst   = pass ? t8 - p8 : p8 - t8;
  assign cstart = (bst == B_GO) && !cbusy;
  assign busy   = (bst != B_IDLE);
  assign rsh    = {rem[13:0], dvd[23]};

  // nearer of bands k and k+1 at d = 512, and the DAC's first trial
  logic [3:0]  pk_k, pk_band;
  logic [12:0] pk_lo, pk_hi, pk_c512, pk_cerr;
  logic        pk_up, pk_go;

  assign pk_k    = (ph == P_NEAR) ? 4'd0 : (pass ? band : bsar);
  assign pk_lo   = (ph == P_NEAR || pass) ? p8 : c_lo;
  assign pk_hi   = (ph == P_NEAR || pass) ? c_hi : p8;
  assign pk_band = (pk_k == 4'd15 || pk_lo > t8 || (t8 - pk_lo) <= (pk_hi - t8)) ? pk_k
                 : pk_k + 4'd1;
  assign pk_c512 = (pk_band == pk_k) ? pk_lo : pk_hi;
  assign pk_up   = (pk_c512 <= t8);
  assign pk_cerr = pk_up ? t8 - pk_c512 : pk_c512 - t8;

  // DAC gain, division and hand-off code
  logic [13:0] kd_meas;
  logic [12:0] kd_half;
  logic        kd_bad;
  logic [12:0] cerr_min;
  logic        dv_hi10, dv_hi16;
  logic [9:0]  dv_lo10;
  logic [15:0] dv_lo16;
  logic [23:0] dv_sh1, dv_sh0;
  logic [10:0] d_up, d_dn;
  logic [9:0]  d_f_lo;

  assign kd_meas  = (dac > 10'd512) ? {1'b0, p8} - {1'b0, c512} : {1'b0, c512} - {1'b0, p8};
  assign kd_half  = kd[13:1];
  assign kd_bad   = (bitn == 4'd8) ? (kd_meas[13] || kd_meas == 14'd0) : (kd[13] || kd == 14'd0);
  assign cerr_min = (dst < cerr) ? dst : cerr;
  assign dv_hi10  = |dvd[23:10];
  assign dv_lo10  = dvd[9:0];
  assign dv_hi16  = |dvd[23:16];
  assign dv_lo16  = dvd[15:0];
  assign dv_sh1   = {dvd[22:0], 1'b1};
  assign dv_sh0   = {dvd[22:0], 1'b0};
  assign d_up     = {1'b0, dn} + (dv_hi10 ? 11'd1023 : {1'b0, dv_lo10});
  assign d_dn     = (dv_hi10 || dv_lo10 > dn) ? 11'h7ff : {1'b0, dn} - {1'b0, dv_lo10};
  assign d_f      = up ? d_up : d_dn;
  assign d_f_lo   = d_f[9:0];

  always_comb begin
    bst_nx     = bst;
    ph_nx      = ph;
    bitn_nx    = bitn;
    bsar_nx    = bsar;
    lo_v_nx    = lo_v;
    c_lo_nx    = c_lo;
    c_hi_nx    = c_hi;
    c512_nx    = c512;
    dsar_nx    = dsar;
    dn_nx      = dn;
    cerr_nx      = cerr;
    up_nx      = up;
    kd_nx      = kd;
    clamped_nx = clamped;
    band_nx    = band;
    dac_nx     = dac;
    done_nx    = 1'b0;
    ok_nx      = ok;
    rail_nx    = rail;
    scale_nx   = scale;
    dsel_nx    = dsel;
    di_nx      = di;
    dvd_nx     = dvd;
    rem_nx     = rem;
    pk_go      = 1'b0;

    case (bst)
      B_IDLE: begin
        if (start) begin
          ph_nx      = P_BAND;
          bitn_nx    = 4'd3;
          bsar_nx    = 4'd0;
          lo_v_nx    = 1'b0;
          c_lo_nx    = '0;
          c_hi_nx    = '1;
          clamped_nx = 1'b0;
          ok_nx      = 1'b0;
          rail_nx    = 1'b0;
          band_nx    = 4'd8;
          dac_nx     = 10'd512;
          bst_nx     = B_GO;
        end
      end

      B_GO: if (!cbusy) bst_nx = B_WAIT;

      B_WAIT: begin
        if (cdone) begin
          case (ph)
            P_BAND: begin
              if (pass) begin
                bsar_nx = band;
                c_lo_nx = p8;
                lo_v_nx = 1'b1;
              end else begin
                c_hi_nx = p8;
              end
              if (bitn == 4'd0) begin
                if (!pass && bsar == 4'd0 && !lo_v) begin
                  band_nx = 4'd0;  // band 0 not measured yet
                  ph_nx   = P_NEAR;
                  bst_nx  = B_GO;
                end else begin
                  pk_go = 1'b1;
                end
              end else begin
                bitn_nx = bitn - 4'd1;
                band_nx = (pass ? band : bsar) | (4'd1 << (bitn - 4'd1));
                bst_nx  = B_GO;
              end
            end

            P_NEAR: pk_go = 1'b1;

            P_DAC: begin
              if (bitn == 4'd8) begin
                kd_nx = kd_meas;
              end
              if (pass) dsar_nx = dac;
              if (dst < cerr) begin
                dn_nx = dac;
                cerr_nx = dst;
                up_nx = pass;
              end
              if (bitn == 4'd4) begin
                dsel_nx = 1'b0;
                di_nx   = 5'd24;
                rem_nx  = '0;
                dvd_nx  = {3'd0, cerr_min, 8'd0} + {11'd0, kd_half};
                bst_nx  = B_DIV;
                if (kd_bad) begin  // the DAC does not raise the count
                  ok_nx   = 1'b0;
                  rail_nx = 1'b0;
                  done_nx = 1'b1;
                  bst_nx  = B_IDLE;
                end
              end else begin
                bitn_nx = bitn - 4'd1;
                dac_nx  = (pass ? dac : dsar) | (10'd1 << (bitn - 4'd1));
                bst_nx  = B_GO;
              end
            end

            default: begin  // P_VER
              ok_nx   = (dst <= 13'(VTOL));
              rail_nx = (dst > 13'(VTOL)) && clamped;
              done_nx = 1'b1;
              bst_nx  = B_IDLE;
            end
          endcase
          if (pk_go) begin
            band_nx = pk_band;
            c512_nx = pk_c512;
            dsar_nx = pk_up ? 10'd512 : 10'd0;
            dn_nx   = 10'd512;
            cerr_nx = pk_cerr;
            up_nx   = pk_up;
            dac_nx  = (pk_up ? 10'd512 : 10'd0) | 10'd256;
            bitn_nx = 4'd8;
            ph_nx   = P_DAC;
            bst_nx  = B_GO;
          end
        end
      end

      default: begin  // B_DIV: restoring division, one quotient bit a cycle
        if (di != 5'd0) begin
          if (rsh >= {1'b0, kd}) begin
            rem_nx = rsh - {1'b0, kd};
            dvd_nx = dv_sh1;
          end else begin
            rem_nx = rsh;
            dvd_nx = dv_sh0;
          end
          di_nx = di - 5'd1;
        end else if (!dsel) begin
          // hand-off code: nearest measured code plus the interpolated offset
          if (d_f == 11'h7ff) begin
            dac_nx     = 10'd0;
            clamped_nx = 1'b1;
          end else if (d_f > 11'd1023) begin
            dac_nx     = 10'd1023;
            clamped_nx = 1'b1;
          end else begin
            dac_nx     = d_f_lo;
            clamped_nx = (d_f == 11'd0) || (d_f == 11'd1023);
          end
          dsel_nx = 1'b1;
          di_nx   = 5'd24;
          rem_nx  = '0;
          dvd_nx  = {3'd0, KSC} * {19'd0, ratio} + {11'd0, kd_half};
        end else begin
          scale_nx = dv_hi16 ? 16'hffff : dv_lo16;
          ph_nx    = P_VER;
          bst_nx   = B_GO;
        end
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bst     <= B_IDLE;
      ph      <= P_BAND;
      bitn    <= '0;
      bsar    <= '0;
      lo_v    <= 1'b0;
      c_lo    <= '0;
      c_hi    <= '1;
      c512    <= '0;
      dsar    <= '0;
      dn      <= 10'd512;
      cerr     <= '1;
      up      <= 1'b0;
      kd      <= '0;
      clamped <= 1'b0;
      band    <= 4'd8;
      dac     <= 10'd512;
      done    <= 1'b0;
      ok      <= 1'b0;
      rail    <= 1'b0;
      scale   <= 16'd256;
      dsel    <= 1'b0;
      di      <= '0;
      dvd     <= '0;
      rem     <= '0;
    end else begin
      bst     <= bst_nx;
      ph      <= ph_nx;
      bitn    <= bitn_nx;
      bsar    <= bsar_nx;
      lo_v    <= lo_v_nx;
      c_lo    <= c_lo_nx;
      c_hi    <= c_hi_nx;
      c512    <= c512_nx;
      dsar    <= dsar_nx;
      dn      <= dn_nx;
      cerr     <= cerr_nx;
      up      <= up_nx;
      kd      <= kd_nx;
      clamped <= clamped_nx;
      band    <= band_nx;
      dac     <= dac_nx;
      done    <= done_nx;
      ok      <= ok_nx;
      rail    <= rail_nx;
      scale   <= scale_nx;
      dsel    <= dsel_nx;
      di      <= di_nx;
      dvd     <= dvd_nx;
      rem     <= rem_nx;
    end
  end

  assign kdac = kd[12:0];

endmodule

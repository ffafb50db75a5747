`timescale 1ps/1ps
// Strobe calibration: trim that nulls the ring's free-running drift seen after a skipped pulse, and a zero-mean LFSR dither.
module sib_strobecal #(
    parameter int unsigned BLK    = 16,  // compared decisions in a convergence block
    parameter int unsigned BAL    = 4,   // a block is balanced within BLK/2 +- BAL early decisions
    parameter int unsigned BLKMAX = 8,   // blocks before the calibration times out
    parameter int unsigned VOTE   = 4,   // background: net votes for one trim step
    parameter int unsigned MINBLK = 3    // blocks before convergence: the trim walks from its preset
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,       // trim <= preset
    input  logic [5:0] preset,
    input  logic       cal,        // start-up calibration: skip one pulse in four
    input  logic       bg,         // background re-trim: skip one pulse in 32
    input  logic       dith_on,    // dither the samples that are not compared
    input  logic       early_n,    // decision captured on the falling edge
    // plan for the edge after the next falling edge
    output logic       skip,       // no injection pulse at that edge
    output logic       cmp,        // that edge's decision reads the offset (no dither)
    output logic [5:0] strobe,
    // the decision now in early_n
    output logic       dec_cmp,
    output logic       dec_skip,   // its edge was a skipped pulse (no seen-crossing shift)
    output logic [5:0] trim,
    output logic       converged,  // cal: two balanced blocks in a row, MINBLK blocks at least
    output logic       timeout
);

  logic [1:0]  ph;         // cal: 0 skipped, 1 compared, 2-3 ordinary pulses
  logic        started;    // cal: a skip has been planned
  logic [4:0]  n32;        // background: edges since the last skip
  logic [4:0]  nblk;       // compared decisions in the block
  logic [4:0]  nearly;     // early compared decisions in the block
  logic [9:0]  tsum;       // the trim summed over the block's compared decisions
  logic [5:0]  ni;         // other decisions in the block (the integrator's)
  logic [5:0]  nei;        // early ones among them
  logic [3:0]  blocks;
  logic        bal_prev;
  logic        early_ord;  // the last ordinary pulsed decision
  logic signed [3:0] vote;
  logic [15:0] lfsr;
  logic        dsign;      // sign of the next applied dither
  logic [2:0]  mag;        // magnitude of the current pair
  logic        skip_nx, cmp_nx;
  logic [6:0]  s_sum;      // trim +- dither before the clamp
  logic        blk_end, bal;
  logic signed [3:0] vote_nx;

  assign vote_nx = early_n ? vote + 4'sd1 : vote - 4'sd1;

  // plan
  always_comb begin
    skip_nx = 1'b0;
    cmp_nx  = 1'b0;
    if (cal) begin
      skip_nx = (ph == 2'd0);
      cmp_nx  = (ph == 2'd1) && started;
    end else if (bg) begin
      skip_nx = (n32 == 5'd31);
      cmp_nx  = (n32 == 5'd0) && started;
    end
  end

  // dither: antithetic pairs (+m, -m), a new m for each pair, so the applied mean is zero
  logic [5:0] trim_cur;  // the trim this plan uses (the preset on a load)

  assign trim_cur = load ? preset : trim;

  always_comb begin
    if (dith_on && !cmp_nx) s_sum = dsign ? {1'b0, trim_cur} - {4'd0, mag}
                                          : {1'b0, trim_cur} + {4'd0, mag};
    else                    s_sum = {1'b0, trim_cur};
  end

  // a block is balanced when the compared decisions (after a skip) and the ordinary pulsed
  // ones (the integrator's) both are: then the drift and the offset are both near zero
  logic [5:0] ne_c;
  logic [6:0] twice_i;

  logic [9:0] tsum_nx;
  logic [5:0] tsum_mean;
  logic [5:0] tmean_prev;  // the last block's mean trim
  logic [6:0] tmean_two;   // the means of this block and the last summed
  logic       conv_nx;

  assign blk_end   = dec_cmp && cal && (nblk == 5'(BLK - 1));
  assign tsum_nx   = tsum + {4'd0, trim};
  /* verilator lint_off WIDTHTRUNC */
  assign tsum_mean = 6'((tsum_nx + 10'(BLK / 2)) / 10'(BLK));
  /* verilator lint_on WIDTHTRUNC */
  assign tmean_two = {1'b0, tsum_mean} + {1'b0, tmean_prev};
  assign conv_nx   = blk_end && bal && bal_prev && (blocks >= 4'(MINBLK - 1));
  assign ne_c    = {1'b0, nearly} + {5'd0, early_n};
  assign twice_i = {nei, 1'b0};
  assign bal     = (ne_c >= 6'(BLK / 2 - BAL)) && (ne_c <= 6'(BLK / 2 + BAL))
                && (twice_i + 7'(2 * BAL) >= {1'b0, ni}) && (twice_i <= {1'b0, ni} + 7'(2 * BAL));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph        <= '0;
      started   <= 1'b0;
      n32       <= '0;
      nblk      <= '0;
      nearly    <= '0;
      tsum      <= '0;
      blocks    <= '0;
      bal_prev  <= 1'b0;
      early_ord <= 1'b0;
      tmean_prev <= '0;
      vote      <= '0;
      lfsr      <= 16'hace1;
      dsign     <= 1'b0;
      mag       <= '0;
      skip      <= 1'b0;
      cmp       <= 1'b0;
      strobe    <= 6'd32;
      dec_cmp   <= 1'b0;
      dec_skip  <= 1'b0;
      trim      <= 6'd32;
      converged <= 1'b0;
      timeout   <= 1'b0;
    end else begin
      skip    <= skip_nx;
      cmp     <= cmp_nx;
      dec_cmp <= cmp;
      dec_skip <= skip;
      if (!dec_cmp && !dec_skip) early_ord <= early_n;
      strobe  <= s_sum[6] ? (dsign ? 6'd0 : 6'd63) : s_sum[5:0];

      if (dith_on && !cmp_nx) begin
        dsign <= ~dsign;
        if (dsign) begin  // the pair is complete: draw the next magnitude
          lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
          mag  <= (lfsr[2:0] == 3'd7) ? 3'd3 : lfsr[2:0];
        end
      end

      // edge counters of the plan
      if (cal) begin
        ph <= ph + 2'd1;
        if (ph == 2'd0) started <= 1'b1;
      end else if (bg) begin
        n32 <= n32 + 5'd1;
        if (n32 == 5'd31) started <= 1'b1;
      end else begin
        ph      <= '0;
        n32     <= '0;
        started <= 1'b0;
      end

      // trim
      if (load) begin
        trim <= preset;
      end else if (dec_cmp && cal && conv_nx && !converged) begin
        trim <= 6'((tmean_two + 7'd1) >> 1);                        // two blocks' mean
      end else if (dec_cmp && cal && !converged) begin
        if (early_n && !early_ord)      trim <= (trim == 6'd63) ? 6'd63 : trim + 6'd1; // strobe later
        else if (!early_n && early_ord) trim <= (trim == 6'd0) ? 6'd0 : trim - 6'd1;   // strobe earlier
      end else if (dec_cmp && bg) begin
        if (vote_nx == -$signed(4'(VOTE))) begin
          vote <= '0;
          trim <= (trim == 6'd0) ? 6'd0 : trim - 6'd1;
        end else if (vote_nx == $signed(4'(VOTE))) begin
          vote <= '0;
          trim <= (trim == 6'd63) ? 6'd63 : trim + 6'd1;
        end else begin
          vote <= vote_nx;
        end
      end

      // convergence
      if (!cal) begin
        nblk      <= '0;
        nearly    <= '0;
        tsum      <= '0;
        ni        <= '0;
        nei       <= '0;
        blocks    <= '0;
        bal_prev  <= 1'b0;
        tmean_prev <= '0;
        converged <= 1'b0;
        timeout   <= 1'b0;
      end else if (dec_cmp) begin
        if (blk_end) begin
          nblk     <= '0;
          nearly   <= '0;
          tsum     <= '0;
          ni       <= '0;
          nei      <= '0;
          bal_prev   <= bal;
          tmean_prev <= tsum_mean;
          if (conv_nx) converged <= 1'b1;
          if (blocks == 4'(BLKMAX - 1)) timeout <= 1'b1;
          else                          blocks  <= blocks + 4'd1;
        end else begin
          nblk   <= nblk + 5'd1;
          nearly <= nearly + {4'd0, early_n};
          tsum   <= tsum_nx;
        end
      end else if (!dec_skip && ni != 6'h3f) begin
        ni  <= ni + 6'd1;
        nei <= nei + {5'd0, early_n};
      end
    end
  end

endmodule

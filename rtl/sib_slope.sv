`timescale 1ps/1ps
// Decision slope at the lock dither's extremes: the tracking gain's scale 1/E[s], by a sign-LMS with gears.
module sib_slope #(
    parameter int unsigned K0   = 4,   // first gear: G moves 2^-K0 of its error an update
    parameter int unsigned KMAX = 9,   // last gear
    parameter int unsigned NBLK = 64   // updates a gear; the applied scale follows each block
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clr,      // back to G = 1, first gear (a start that loads the trim)
    input  logic        upd,      // the decision in early_n is integrated in lock
    input  logic        xp,       // its strobe was trim + DM
    input  logic        xn,       // its strobe was trim - DM
    input  logic        early_n,
    output logic [10:0] g         // applied scale, 8.8 (256 = 1, at most 4)
);

  // s = +1 when an extreme's decision goes its way (early at +DM, late at -DM), else -1;
  // E[s] = DM x the slope a code, the trapezoid's own; G += 2^-k (1 - s G) settles at 1/E[s]
  localparam int unsigned FB = 16;
  localparam logic [18:0] ONE  = 19'(1) << FB;
  localparam logic [18:0] GMAX = 19'(4) << FB;  // E[s] down to 1/4
  localparam int unsigned KW = $clog2(KMAX - K0 + 1);

  if (KMAX < K0 || KMAX > 15 || NBLK < 2 || (NBLK & (NBLK - 1)) != 0) begin : g_bad
    $error("sib_slope: gears K0 <= KMAX <= 15, NBLK a power of two");
  end

  logic [18:0]        gacc;       // G, 3.16
  logic [KW-1:0]      kg;         // gear: k = K0 + kg
  logic [$clog2(NBLK)-1:0] nupd;
  logic               agree;
  logic signed [20:0] d, dsh, sum;
  logic [18:0]        gacc_nx;
  logic [3:0]         k;

  assign agree = (xp && early_n) || (xn && !early_n);
  assign d     = agree ? $signed({2'd0, ONE}) - $signed({2'd0, gacc})
                       : $signed({2'd0, ONE}) + $signed({2'd0, gacc});
  assign k     = 4'(K0) + 4'(kg);
  assign dsh   = d >>> k;
  assign sum   = $signed({2'd0, gacc}) + dsh;
  assign gacc_nx = (sum < $signed({2'd0, ONE})) ? ONE
                 : (sum > $signed({2'd0, GMAX})) ? GMAX : sum[18:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gacc <= ONE;
      kg   <= '0;
      nupd <= '0;
      g    <= 11'd256;
    end else if (clr) begin
      gacc <= ONE;
      kg   <= '0;
      nupd <= '0;
      g    <= 11'd256;
    end else if (upd && (xp || xn)) begin
      gacc <= gacc_nx;
      nupd <= nupd + 1'b1;
      if (&nupd) begin  // the block's last update
        g <= gacc_nx[18:FB-8];
        if (kg != KW'(KMAX - K0)) kg <= kg + 1'b1;
      end
    end
  end

endmodule

`timescale 1ps/1ps
// Lock detector: balanced decisions, no long runs and 64*N ring periods in 64 reference cycles.
module sib_lockdet #(
    parameter int unsigned BAL_LOCK = 12,  // lock: |early - late| / 2 at most
    parameter int unsigned RUN_LOCK = 16,  // lock: longest run at most
    parameter int unsigned BAL_LOL  = 24,  // loss: |early - late| / 2 above
    parameter int unsigned RUN_LOL  = 48,  // loss: longest run at least
    parameter int unsigned CTOL     = 2,   // count: eighths of a period off at most
    parameter int unsigned NDMIN    = 32   // lock: decisions in the window at least
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,      // windows back to back while high
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [4:0]  ratio,    // 512 N modulo 8192 needs N[3:0] only
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        dec_v,    // a decision to tally at this edge
    input  logic        early_n,
    output logic        cstart,   // to sib_count (64-cycle window)
    input  logic        cbusy,
    input  logic        cdone,
    input  logic [12:0] p8,
    output logic        wdone,    // one cycle: lock_ok and lol_bad valid
    output logic        lock_ok,
    output logic        lol_bad
);

  logic       act;      // a window of this block is in flight
  logic [7:0] nd;       // decisions
  logic [7:0] ne;       // early decisions
  logic [7:0] rl;       // current run
  logic [7:0] rmax;     // longest run
  logic       last;

  logic [12:0] cdiff;   // p8 - 512 N, modulo 8192
  logic        cnt_ok;
  logic [8:0]  imb;     // |2 ne - nd|
  logic [7:0]  rl_nx;

  assign cstart = run && !act && !cbusy;
  assign cdiff  = p8 - {ratio[3:0], 9'd0};
  assign cnt_ok = (cdiff <= 13'(CTOL)) || (cdiff >= 13'(8192 - CTOL));
  assign imb    = ({ne, 1'b0} >= {1'b0, nd}) ? {ne, 1'b0} - {1'b0, nd} : {1'b0, nd} - {ne, 1'b0};
  assign rl_nx  = (nd != 8'd0 && early_n == last) ? rl + 8'd1 : 8'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      act     <= 1'b0;
      nd      <= '0;
      ne      <= '0;
      rl      <= '0;
      rmax    <= '0;
      last    <= 1'b0;
      wdone   <= 1'b0;
      lock_ok <= 1'b0;
      lol_bad <= 1'b0;
    end else begin
      wdone <= 1'b0;
      if (cstart) begin
        act  <= 1'b1;
        nd   <= '0;
        ne   <= '0;
        rl   <= '0;
        rmax <= '0;
      end else if (act) begin
        if (dec_v && nd != 8'hff) begin
          nd   <= nd + 8'd1;
          ne   <= ne + {7'd0, early_n};
          last <= early_n;
          rl   <= rl_nx;
          if (rl_nx > rmax) rmax <= rl_nx;
        end
        if (cdone) begin
          act     <= 1'b0;
          wdone   <= 1'b1;
          lock_ok <= cnt_ok && (imb <= 9'(2 * BAL_LOCK)) && (rmax <= 8'(RUN_LOCK))
                     && (nd >= 8'(NDMIN));
          lol_bad <= !cnt_ok || (imb > 9'(2 * BAL_LOL)) || (rmax >= 8'(RUN_LOL));
        end
      end
    end
  end

endmodule

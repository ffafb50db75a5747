`timescale 1ps/1ps
// Counter window: gates the ring-edge counter for 16 or 64 reference cycles and reads periods in eighths.
module sib_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,     // begin a window (ignored while busy)
    input  logic        long_win,  // 1: 64 cycles, 0: 16
    input  logic [9:0]  q,         // counter, read after the closing edge
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0]  f,         // phases at the opening edge (f7, f6: complements, unused)
    input  logic [7:0]  g,         // phases at the closing edge (g7, g6: unused)
    /* verilator lint_on UNUSEDSIGNAL */
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic        busy,
    output logic        done,      // one cycle: p8 is new
    output logic [12:0] p8         // ring periods in the window, in eighths, modulo 8192
);

  // phase in eighths from a Johnson-coded capture (spice/sib_counter.sp's rule)
  function automatic logic [2:0] phase8(input logic [3:0] x);  // x = f3..f0
    logic [2:0] s;
    s = {2'b0, x[0]} + {2'b0, x[1]} + {2'b0, x[2]} + {2'b0, x[3]};
    return x[0] ? s - 3'd1 : 3'd7 - s;
  endfunction

  logic [6:0]  t;    // cycles since start
  logic [6:0]  w;    // window length
  logic [2:0]  mf;
  logic        of;   // f5.f4 at the opening edge
  logic [9:0]  qn;   // (q + 1) mod 1024
  logic [2:0]  mg;
  logic        cg;   // f5.f4 at the closing edge
  logic [12:0] p8_nx;

  assign p8_nx = {qn, 3'b000} + {10'd0, mg} - {10'd0, mf}
               + {9'd0, of, 3'b000} - {9'd0, cg, 3'b000};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      t       <= '0;
      w       <= 7'd16;
      busy    <= 1'b0;
      done    <= 1'b0;
      cnt_en  <= 1'b0;
      cnt_clr <= 1'b1;
      mf      <= '0;
      of      <= 1'b0;
      qn      <= '0;
      mg      <= '0;
      cg      <= 1'b0;
      p8      <= '0;
    end else begin
      done <= 1'b0;
      if (!busy) begin
        if (start) begin  // the clear has been high for at least one cycle
          busy    <= 1'b1;
          t       <= 7'd1;
          w       <= long_win ? 7'd64 : 7'd16;
          cnt_clr <= 1'b0;
          cnt_en  <= 1'b1;  // the gate opens at the next rising edge
        end
      end else begin
        t <= t + 7'd1;
        if (t == 7'd2) begin
          mf <= phase8(f[3:0]);
          of <= f[5] & f[4];
        end
        if (t == w) cnt_en <= 1'b0;  // the gate closes at the next rising edge
        if (t == w + 7'd2) begin
          qn      <= q + 10'd1;
          mg      <= phase8(g[3:0]);
          cg      <= g[5] & g[4];
          cnt_clr <= 1'b1;
        end
        if (t == w + 7'd3) begin
          p8   <= p8_nx;
          done <= 1'b1;
          busy <= 1'b0;
        end
      end
    end
  end

endmodule

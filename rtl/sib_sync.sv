`timescale 1ps/1ps
// Two-flop synchroniser; with NEG set the second flop takes the falling clock edge.
module sib_sync #(
    parameter int unsigned W   = 1,
    parameter bit          NEG = 1'b0
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);

  logic [W-1:0] s1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) s1 <= '0;
    else        s1 <= d;
  end

  if (NEG) begin : g_neg
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) q <= '0;
      else        q <= s1;
    end
  end else begin : g_pos
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) q <= '0;
      else        q <= s1;
    end
  end

endmodule

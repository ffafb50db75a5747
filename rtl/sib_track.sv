`timescale 1ps/1ps
// sib_track - tracking integrator, the loop's integral path.
//
// An unsigned accumulator DW+FW bits wide whose top DW bits are the fine DAC code. Each
// enabled reference edge it steps by `gain` accumulator LSBs (1024 = one DAC LSB when
// FW = 10) down when the ring was early (fast) and up when it was late, saturating at both
// rails: it never wraps, and rail_lo / rail_hi are high while it sits at a rail.
// `load` puts the preset code in the middle of its LSB, so the first fractional steps of
// either sign move the code symmetrically.
//
// Timing: `early` must already be in the clk domain (sib_ctrl hands in the copy captured on
// the falling reference edge). The step happens at the rising clk edge.

module sib_track #(
    parameter int unsigned DW = 10,  // DAC bits
    parameter int unsigned FW = 10   // fraction bits below the DAC LSB
) (
    input  logic          clk,      // reference clock, rising edge
    input  logic          rst_n,    // asynchronous reset, active low
    input  logic          load,     // synchronous load of the preset (wins over en)
    input  logic [DW-1:0] preset,   // code loaded by `load`
    input  logic          en,       // step enable
    input  logic          early,    // 1: ring early (fast), step down; 0: step up
    input  logic [FW+3:0] gain,     // step in accumulator LSBs (2^FW = one DAC LSB)
    output logic [DW-1:0] dac,      // DAC code: the accumulator's top DW bits
    output logic          rail_lo,  // accumulator at 0
    output logic          rail_hi   // accumulator at 2^(DW+FW)-1
);

  localparam int unsigned AW = DW + FW;  // accumulator width

  // The step must fit below the accumulator's carry bit.
  if (FW + 4 > AW) begin : g_bad_width
    $error("sib_track: gain (FW+4 bits) wider than the accumulator");
  end
  if (FW < 2) begin : g_bad_fw
    $error("sib_track: FW must be at least 2 (the load sets the half-LSB bit)");
  end

  logic [AW-1:0] acc;
  logic [AW:0]   step;      // gain zero-extended to AW+1 bits
  logic [AW:0]   acc_up;    // acc + gain; bit AW set on overflow
  logic [AW:0]   acc_dn;    // acc - gain; bit AW set on borrow
  logic [AW-1:0] acc_load;  // preset in the middle of its LSB

  assign step     = {{(AW + 1 - (FW + 4)){1'b0}}, gain};
  assign acc_up   = {1'b0, acc} + step;
  assign acc_dn   = {1'b0, acc} - step;
  assign acc_load = {preset, 1'b1, {(FW - 1){1'b0}}};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc <= {1'b1, {(AW - 1){1'b0}}};  // mid-scale until the first load
    end else if (load) begin
      acc <= acc_load;
    end else if (en) begin
      if (early) acc <= acc_dn[AW] ? {AW{1'b0}} : acc_dn[AW-1:0];  // clamp at 0
      else       acc <= acc_up[AW] ? {AW{1'b1}} : acc_up[AW-1:0];  // clamp at full scale
    end
  end

  assign dac     = acc[AW-1:FW];
  assign rail_lo = (acc == {AW{1'b0}});
  assign rail_hi = (acc == {AW{1'b1}});

endmodule

`timescale 1ps/1ps
// Tracking integrator: saturating accumulator over the fine DAC, with gears and a scaled gain.
module sib_track #(
    parameter int unsigned DW = 10,  // DAC bits
    parameter int unsigned FW = 10   // fraction bits below the DAC LSB
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          load,      // load the preset (wins over en)
    input  logic [DW-1:0] preset,
    input  logic          en,        // step at this edge
    input  logic          early,     // 1: ring early, step down
    input  logic [1:0]    gear,      // 0: gain_pre, 1: gain_pre/4, 2-3: gain_trk
    input  logic [FW+3:0] gain_pre,  // accumulator LSBs (2^FW = one DAC LSB)
    input  logic [FW+3:0] gain_trk,
    input  logic [15:0]   scale,     // 8.8 fixed point, 256 = 1
    input  logic [10:0]   slope,     // gain_trk's own scale, 8.8 (sib_slope)
    output logic [FW+3:0] step,
    output logic [DW-1:0] dac,
    output logic          rail_lo,
    output logic          rail_hi
);

  localparam int unsigned AW = DW + FW;
  localparam int unsigned GW = FW + 4;

  if (GW > AW) begin : g_bad_width
    $error("sib_track: gain wider than the accumulator");
  end
  if (FW < 2) begin : g_bad_fw
    $error("sib_track: FW must be at least 2");
  end

  // gear and scale: the products are registered, one rising edge ahead of the step (a chain
  // of two multipliers and the accumulator is over a reference period at the slow library);
  // GAIN, GAINPRE and the scale are set at a start and after the band search, long before
  // tracking, and slope changes in lock reach the step two edges later; the gear selects
  // among the registered products at once
  logic [GW-1:0]    trk_s;  // gain_trk x slope, saturated
  logic [GW-1:0]    trk_s_r;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [GW+10:0]   tprod;  // the fraction bits are dropped
  logic [GW+15:0]   prod_pre, prod_pre4, prod_trk;  // the fraction bits below the step are dropped
  /* verilator lint_on UNUSEDSIGNAL */
  logic [GW-1:0]    step_pre, step_pre4, step_trk;

  assign tprod = {11'd0, gain_trk} * {{GW{1'b0}}, slope};
  assign trk_s = (|tprod[GW+10:GW+8]) ? {GW{1'b1}} : tprod[GW+7:8];

  assign prod_pre  = {16'd0, gain_pre} * {{GW{1'b0}}, scale};
  assign prod_pre4 = {16'd0, gain_pre >> 2} * {{GW{1'b0}}, scale};
  assign prod_trk  = {16'd0, trk_s_r} * {{GW{1'b0}}, scale};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trk_s_r   <= '0;
      step_pre  <= '0;
      step_pre4 <= '0;
      step_trk  <= '0;
    end else begin
      trk_s_r   <= trk_s;
      step_pre  <= (|prod_pre[GW+15:GW+8])  ? {GW{1'b1}} : prod_pre[GW+7:8];
      step_pre4 <= (|prod_pre4[GW+15:GW+8]) ? {GW{1'b1}} : prod_pre4[GW+7:8];
      step_trk  <= (|prod_trk[GW+15:GW+8])  ? {GW{1'b1}} : prod_trk[GW+7:8];
    end
  end

  always_comb begin
    case (gear)
      2'd0:    step = step_pre;
      2'd1:    step = step_pre4;
      default: step = step_trk;
    endcase
  end

  // accumulator
  logic [AW-1:0] acc;
  logic [AW:0]   step_x;
  logic [AW:0]   acc_up;
  logic [AW:0]   acc_dn;
  logic [AW-1:0] acc_load;

  assign step_x   = {{(AW + 1 - GW){1'b0}}, step};
  assign acc_up   = {1'b0, acc} + step_x;
  assign acc_dn   = {1'b0, acc} - step_x;
  assign acc_load = {preset, 1'b1, {(FW - 1){1'b0}}};  // middle of the preset's LSB

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc <= {1'b1, {(AW - 1){1'b0}}};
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

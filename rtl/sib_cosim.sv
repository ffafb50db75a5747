`timescale 1ps/1ps
// sib_cosim - d_cosim wrapper of sib_ctrl for ngspice (Icarus, simulation="ivlng").
// Simulation only, never synthesised.
//
// One vector each way, most significant bit first in the ngspice instance lists:
//   din  = {ref, early}
//   dout = {bias_en, inj_en, sync, cnt_en, cnt_clr, ratio[4:0], band[3:0], strobe[5:0], dac[9:0]}
// Presets come from plusargs in sim_args (decimal):
//   +band= +dac= +strobe= +ratio= +gain_pre= +gain_trk= +gear_cycles= +sync_cycles=
// defaults band 8, dac 512, strobe 32, ratio 16, gain_pre 256, gain_trk 12, gear_cycles 16,
// sync_cycles 1. Power-on reset: rst_n low for the first 100 ps of simulation time, so the
// operating point sees the reset state: bias_en 1, inj_en 0, sync 1, cnt_en 0, cnt_clr 1,
// and the preset codes (sib_ctrl shows them until its first falling `ref` edge).

module sib_cosim (
    input  wire [1:0]  din,
    output wire [29:0] dout
);

  reg        rst_n;
  reg [3:0]  band_pre;
  reg [9:0]  dac_pre;
  reg [5:0]  strobe_pre;
  reg [4:0]  ratio_pre;
  reg [13:0] gain_pre;
  reg [13:0] gain_trk;
  reg [7:0]  gear_cycles;
  reg [3:0]  sync_cycles;

  /* verilator lint_off UNUSEDSIGNAL */
  integer v;  // plusarg value; only its low bits are used
  /* verilator lint_on UNUSEDSIGNAL */

  initial begin
    band_pre    = 4'd8;
    dac_pre     = 10'd512;
    strobe_pre  = 6'd32;
    ratio_pre   = 5'd16;
    gain_pre    = 14'd256;
    gain_trk    = 14'd12;
    gear_cycles = 8'd16;
    sync_cycles = 4'd1;
    if ($value$plusargs("band=%d", v))        band_pre    = v[3:0];
    if ($value$plusargs("dac=%d", v))         dac_pre     = v[9:0];
    if ($value$plusargs("strobe=%d", v))      strobe_pre  = v[5:0];
    if ($value$plusargs("ratio=%d", v))       ratio_pre   = v[4:0];
    if ($value$plusargs("gain_pre=%d", v))    gain_pre    = v[13:0];
    if ($value$plusargs("gain_trk=%d", v))    gain_trk    = v[13:0];
    if ($value$plusargs("gear_cycles=%d", v)) gear_cycles = v[7:0];
    if ($value$plusargs("sync_cycles=%d", v)) sync_cycles = v[3:0];
    // Reset edge after every process has reached its event control (#0), so the
    // asynchronous reset cannot be missed at time 0.
    rst_n = 1'b1;
    #0 rst_n = 1'b0;
    #100 rst_n = 1'b1;
  end

  wire       bias_en, inj_en, sync, cnt_en, cnt_clr;
  wire [4:0] ratio;
  wire [3:0] band;
  wire [5:0] strobe;
  wire [9:0] dac;

  sib_ctrl u_ctrl (
      .refclk     (din[1]),
      .rst_n      (rst_n),
      .band_pre   (band_pre),
      .dac_pre    (dac_pre),
      .strobe_pre (strobe_pre),
      .ratio_pre  (ratio_pre),
      .gain_pre   (gain_pre),
      .gain_trk   (gain_trk),
      .gear_cycles(gear_cycles),
      .sync_cycles(sync_cycles),
      .early      (din[0]),
      .bias_en    (bias_en),
      .inj_en     (inj_en),
      .sync       (sync),
      .cnt_en     (cnt_en),
      .cnt_clr    (cnt_clr),
      .ratio      (ratio),
      .band       (band),
      .strobe     (strobe),
      .dac        (dac)
  );

  assign dout = {bias_en, inj_en, sync, cnt_en, cnt_clr, ratio, band, strobe, dac};

endmodule

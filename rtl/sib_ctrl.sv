`timescale 1ps/1ps
// sib_ctrl - reference-clock control, loop-run cut.
//
// This cut holds only what the loop run needs: the start sequence from presets, the
// tracking integrator with its gear shift, and the falling-edge output registers. The
// sequencer, band search, strobe calibration, lock detection and registers come later and
// will drive the same outputs.
//
// Clocking (design review R2). `early` comes from the BBPD about 50-200 ps after the rising
// reference edge and is held to the next strobe. It is captured on the FALLING reference
// edge (early_n), half a cycle clear of both its own arrival and the next rising edge, and
// the integrator takes early_n at the following RISING edge. Every output register is
// clocked on the falling edge, so DAC, band and trim bits move away from the strobe and the
// injection pulse that follow the rising edge.
//
// Loop latency: a decision made just after rising edge k is captured at the falling edge of
// cycle k, integrated at rising edge k+1 and launched to the DAC at the falling edge of
// cycle k+1, i.e. the DAC moves k + 1.5 reference cycles after the decision's edge. The
// phase-domain model carries this latency.
//
// Start sequence (after rst_n): bias_en = 1, band/dac/strobe/ratio = presets (shown
// directly until the first falling edge, then registered), integrator loaded with dac_pre
// on every rising edge until tracking starts, cnt_en = 0, cnt_clr = 1, inj_en = 0,
// sync = 1. sync stays high through sync_cycles rising edges (0 acts as 1) and falls just
// after the last of them, while the reference is high (the divider needs that); on the
// falling edge that follows, inj_en and tracking rise together, so the first injection
// pulse can come at the next rising edge. Tracking steps by gain_pre for
// gear_cycles rising edges, then by gain_trk.
//
// Reset: rst_n is asynchronous on assertion; its release is expected to be synchronous to
// the reference (made by the driver of rst_n), at least 100 ps clear of both edges.

module sib_ctrl (
    input  logic        refclk,       // the reference (`ref` is a SystemVerilog keyword)
    input  logic        rst_n,        // asynchronous reset, active low
    // presets, held static while rst_n is high
    input  logic [3:0]  band_pre,
    input  logic [9:0]  dac_pre,
    input  logic [5:0]  strobe_pre,
    input  logic [4:0]  ratio_pre,
    input  logic [13:0] gain_pre,     // pre-roll gear, accumulator LSBs (1024 = one DAC LSB)
    input  logic [13:0] gain_trk,     // tracking gain, accumulator LSBs
    input  logic [7:0]  gear_cycles,  // rising edges at gain_pre before gain_trk
    input  logic [3:0]  sync_cycles,  // rising edges with sync high (>= 1)
    input  logic        early,        // BBPD decision: 1 = ring early, lower the DAC
    // outputs launched on the falling reference edge (codes: presets until the first one)
    output logic        bias_en,
    output logic        inj_en,
    output logic        sync,         // from a rising-edge register (see below)
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic [4:0]  ratio,
    output logic [3:0]  band,
    output logic [5:0]  strobe,
    output logic [9:0]  dac
);

  // ---------------------------------------------------------------- rising-edge state
  logic [3:0]  sync_cnt;   // rising edges seen with sync high
  logic        sync_done;  // the last sync edge has passed
  logic [7:0]  gear_cnt;   // tracking steps taken at gain_pre
  logic        gear_pre;   // still in the pre-roll gear
  logic [13:0] gain;       // step of the current gear
  logic [4:0]  sync_next;  // sync_cnt + 1, one bit wider for the compare
  logic        early_n;    // falling edge: `early` captured (R2)
  logic        trk_en;     // falling edge: tracking enabled, rises with inj_en

  assign sync_next = {1'b0, sync_cnt} + 5'd1;

  // sync is launched from the RISING edge: the divider restarts its count at the first clkb
  // edge after a rising reference edge seen with sync high, and sync must fall while the
  // reference is high (a fall while it is low would release the count at an arbitrary ring
  // edge). So sync falls just after the last of its sync_cycles rising edges.
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      sync_cnt  <= 4'd0;
      sync_done <= 1'b0;
    end else if (!sync_done) begin
      sync_cnt  <= sync_next[3:0];
      sync_done <= (sync_next >= {1'b0, sync_cycles});
    end
  end

  assign sync = ~sync_done;

  assign gear_pre = (gear_cnt < gear_cycles);
  assign gain     = gear_pre ? gain_pre : gain_trk;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n)                  gear_cnt <= 8'd0;
    else if (trk_en && gear_pre) gear_cnt <= gear_cnt + 8'd1;
  end

  // ---------------------------------------------------------------- integrator
  logic [9:0] trk_dac;
  // Rail flags are for the lock detector (loss of lock at a rail), which comes later.
  /* verilator lint_off UNUSEDSIGNAL */
  logic       rail_lo;
  logic       rail_hi;
  /* verilator lint_on UNUSEDSIGNAL */

  // Loaded with dac_pre on every rising edge until tracking starts; steps from then on.
  // trk_en and early_n are falling-edge registers: half a reference cycle to the rising edge.
  sib_track #(
      .DW(10),
      .FW(10)
  ) u_track (
      .clk    (refclk),
      .rst_n  (rst_n),
      .load   (!trk_en),
      .preset (dac_pre),
      .en     (trk_en),
      .early  (early_n),
      .gain   (gain),
      .dac    (trk_dac),
      .rail_lo(rail_lo),
      .rail_hi(rail_hi)
  );

  // ---------------------------------------------------------------- falling-edge registers
  always_ff @(negedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      early_n <= 1'b0;
      trk_en  <= 1'b0;
      inj_en  <= 1'b0;
      bias_en <= 1'b1;  // bias on from reset: the loop run starts at its operating point
      cnt_en  <= 1'b0;
      cnt_clr <= 1'b1;
    end else begin
      early_n <= early;
      if (sync_done) begin  // "sync at injection enable": the falling edge after sync fell
        inj_en <= 1'b1;
        trk_en <= 1'b1;
      end
    end
  end

  // Code outputs. Until the first falling edge after reset they show the presets
  // themselves, so the analog blocks sit at the preset codes from the operating point on
  // (the loop run starts there); from then on they come from falling-edge registers. The
  // registers reset to constants (a reset that loaded the presets would make
  // asynchronous-load flops, which the cell library cannot map); the first falling edge loads
  // them with the presets while `started` rises, so the outputs do not move there. The DAC
  // register takes the integrator from the edge tracking starts on; before that the
  // integrator is still being loaded, so it takes the preset itself.
  logic       started;
  logic [3:0] band_q;
  logic [5:0] strobe_q;
  logic [4:0] ratio_q;
  logic [9:0] dac_q;

  always_ff @(negedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      started  <= 1'b0;
      band_q   <= 4'd8;
      strobe_q <= 6'd32;
      ratio_q  <= 5'd16;
      dac_q    <= 10'd512;
    end else begin
      started  <= 1'b1;
      band_q   <= band_pre;
      strobe_q <= strobe_pre;
      ratio_q  <= ratio_pre;
      dac_q    <= trk_en ? trk_dac : dac_pre;
    end
  end

  assign band   = started ? band_q : band_pre;
  assign strobe = started ? strobe_q : strobe_pre;
  assign ratio  = started ? ratio_q : ratio_pre;
  assign dac    = started ? dac_q : dac_pre;

endmodule

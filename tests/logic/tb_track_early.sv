`timescale 1ps/1ps
// Logic bench of sib_ctrl's manual path and its tracking integrator (design review R2).
//
// A 4 ns reference, an asynchronous 7.3 ns pclk, div at 4.01 ns. Each scenario resets the
// controller, writes the presets over APB (manual, no dither, no bias wait) and starts it.
// Cases, one PASS/FAIL line each:
//   start_syncS   reset state, sync high for exactly S rising edges counted from the edge that
//                 takes the start, falling just after the last (ref high), inj_en high on the
//                 next falling edge, codes at the presets from that falling edge on; the
//                 integrator loaded with the preset and its first step one edge after the
//                 first injected edge.
//   gear          gear_cycles steps of gain_pre, then gain_trk.
//   arrival_DDDps `early` changes DDD ps after every rising edge (0..400 ps): every step of
//                 the accumulator is exactly +-gain in the direction of `early` at the
//                 falling edge before it; the DAC output moves only on falling edges, equals
//                 the accumulator's top bits and steps by exactly +-1 (gain = one LSB).
//   rail_lo/hi    early held with the largest gain: the code clamps at 0 / 1023, the rail
//                 flag rises, nothing wraps.
//   gain_clamp    GAIN and GAINPRE written above 4096 read back 4096.
// X or Z on any output or on the accumulator is an error in every case.
// The last line is `DONE cases=N`; a run that stops before it has failed.

module tb_track_early;

  localparam int THALF = 2000;  // half reference period, ps
  localparam int AW = 20;       // accumulator bits (DW + FW)
  localparam logic [AW-1:0] ACC_MAX = {AW{1'b1}};

  // ------------------------------------------------------------------ DUT
  logic        refclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        div = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [15:0] pwdata = 16'd0;
  logic [15:0] prdata;
  logic        pready;
  logic [3:0]  band_pre = 4'd8;
  logic [9:0]  dac_pre = 10'd512;
  logic [5:0]  strobe_pre = 6'd32;
  logic [4:0]  ratio_pre = 5'd16;
  logic [13:0] gain_pre = 14'd256;
  logic [13:0] gain_trk = 14'd12;
  logic [7:0]  gear_cycles = 8'd16;
  logic [3:0]  sync_cycles = 4'd1;
  logic        early = 1'b0;

  logic        bias_en, inj_en, sync, cnt_en, cnt_clr;
  logic [4:0]  ratio;
  logic [3:0]  band;
  logic [5:0]  strobe;
  logic [9:0]  dac;

  sib_ctrl dut (
      .refclk(refclk), .rst_n(rst_n), .div(div), .early(early), .q(10'd0), .f(8'd0),
      .g(8'd0), .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable),
      .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
      .bias_en(bias_en), .inj_en(inj_en), .sync(sync), .cnt_en(cnt_en), .cnt_clr(cnt_clr),
      .ratio(ratio), .band(band), .strobe(strobe), .dac(dac)
  );

  always #(3650) pclk = ~pclk;
  always #(2005) div = ~div;

  task automatic apb_wr(input logic [7:0] a, input logic [15:0] d);
    @(posedge pclk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    @(posedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_rd(input logic [7:0] a, output logic [15:0] d);
    @(posedge pclk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    @(posedge pclk);
    penable = 1'b1;
    #1 d = prdata;
    @(posedge pclk);
    psel = 1'b0; penable = 1'b0;
  endtask

  always #(THALF) refclk = ~refclk;  // rising edges at 2 ns + k * 4 ns

  // ------------------------------------------------------------------ case bookkeeping
  int    n_cases = 0;
  int    n_pass = 0;
  int    err = 0;
  string first_err;
  string case_name;

  task automatic case_begin(input string name);
    case_name = name;
    err = 0;
    first_err = "";
  endtask

  task automatic fail(input string msg);
    if (err == 0) first_err = msg;
    if (err < 5) $display("  [%0t ps] %s: %s", $time, case_name, msg);
    err++;
  endtask

  task automatic case_end();
    n_cases++;
    if (err == 0) begin
      n_pass++;
      $display("PASS %s", case_name);
    end else begin
      $display("FAIL %s: %0d error(s), first: %s", case_name, err, first_err);
    end
  endtask

  // ------------------------------------------------------------------ model state
  logic [AW-1:0] acc_prev;   // accumulator at the last falling edge
  logic          dec;        // `early` at the last falling edge
  logic          have_dec;   // dec/acc_prev valid: a step is due at the next rising edge
  logic [9:0]    dac_last;   // DAC output after the last falling edge
  int            steps;      // tracking steps seen since the start sequence
  int            checks;     // steps checked in the current case
  int            seed = 20240611;

  function automatic logic [AW-1:0] load_value(input logic [9:0] code);
    return {code, 1'b1, 9'b0};
  endfunction

  function automatic logic [AW-1:0] step_of(input logic [AW-1:0] a, input logic down,
                                            input int g);
    longint r;
    r = down ? longint'(a) - g : longint'(a) + g;
    if (r < 0) r = 0;
    if (r > longint'(ACC_MAX)) r = longint'(ACC_MAX);
    return r[AW-1:0];
  endfunction

  function automatic int gain_now();  // the TB's own gear: gain of the next step
    return (steps < int'(gear_cycles)) ? int'(gain_pre) : int'(gain_trk);
  endfunction

  // X/Z test by reduction: Icarus 13's $isunknown misreads a concatenation as unknown.
  task automatic check_known();
    logic [29:0] outs;
    outs = {bias_en, inj_en, sync, cnt_en, cnt_clr, ratio, band, strobe, dac};
    if ((^outs) === 1'bx) fail($sformatf("X/Z on an output: %b", outs));
    if ((^dut.u_track.acc) === 1'bx) fail("X/Z in the accumulator");
    if ((^{dut.u_track.rail_lo, dut.u_track.rail_hi}) === 1'bx) fail("X/Z on a rail flag");
  endtask

  task automatic check_static();  // bias on through the manual path
    if (bias_en !== 1'b1) fail("bias_en not 1");
  endtask

  task automatic check_presets();
    if (band !== band_pre) fail($sformatf("band %0d, preset %0d", band, band_pre));
    if (strobe !== strobe_pre) fail($sformatf("strobe %0d, preset %0d", strobe, strobe_pre));
    if (ratio !== ratio_pre) fail($sformatf("ratio %0d, preset %0d", ratio, ratio_pre));
  endtask

  task automatic check_rails(input logic [AW-1:0] a);
    if (dut.u_track.rail_lo !== (a == '0)) fail($sformatf("rail_lo %b at acc %0d",
                                                         dut.u_track.rail_lo, a));
    if (dut.u_track.rail_hi !== (a == ACC_MAX)) fail($sformatf("rail_hi %b at acc %0d",
                                                              dut.u_track.rail_hi, a));
  endtask

  // ------------------------------------------------------------------ reset + start
  // Reset asserted mid-cycle, presets written over APB, reset released 1 ns after a rising
  // edge, then CTRL written (enable, start, manual). Checks the start as case start_sync<S>.
  task automatic reset_and_start(input logic [3:0] s_cycles, input logic [7:0] g_cycles,
                                 input int g_pre, input int g_trk, input logic [9:0] d_pre,
                                 input logic [3:0] b_pre, input logic [5:0] t_pre,
                                 input logic [4:0] r_pre);
    int n_rise_sync;
    int s_eff;
    int n_fall;
    logic sync_b, inj_b, started, seen_start;
    logic done;

    case_begin($sformatf("start_sync%0d", s_cycles));
    @(posedge refclk);
    #(1000);
    rst_n = 1'b0;
    presetn = 1'b0;
    #1;
    check_known();
    if (sync !== 1'b1) fail("sync not 1 in reset");
    if (inj_en !== 1'b0) fail("inj_en not 0 in reset");
    if (bias_en !== 1'b0) fail("bias_en not 0 in reset");
    if (cnt_en !== 1'b0 || cnt_clr !== 1'b1) fail("counter not cleared in reset");
    if (band !== 4'd8 || dac !== 10'd512 || strobe !== 6'd32 || ratio !== 5'd16)
      fail("codes in reset are not the reset codes");
    if (dut.u_track.rail_lo !== 1'b0 || dut.u_track.rail_hi !== 1'b0)
      fail("rail flag in reset");
    sync_cycles = s_cycles;
    gear_cycles = g_cycles;
    gain_pre    = g_pre[13:0];
    gain_trk    = g_trk[13:0];
    dac_pre     = d_pre;
    band_pre    = b_pre;
    strobe_pre  = t_pre;
    ratio_pre   = r_pre;
    early       = 1'b1;
    have_dec    = 1'b0;
    steps       = 0;
    #(20000);
    presetn = 1'b1;
    apb_wr(8'h08, {11'd0, r_pre});
    apb_wr(8'h10, {12'd0, b_pre});
    apb_wr(8'h14, {6'd0, d_pre});
    apb_wr(8'h1c, {10'd0, t_pre});
    apb_wr(8'h28, g_pre[15:0]);
    apb_wr(8'h18, g_trk[15:0]);
    apb_wr(8'h2c, {4'd0, s_cycles, g_cycles});
    @(posedge refclk);
    #(1000);
    rst_n = 1'b1;
    apb_wr(8'h04, 16'h000b);

    s_eff = (s_cycles == 0) ? 1 : int'(s_cycles);
    n_rise_sync = 0;
    n_fall = 0;
    started = 1'b0;
    done = 1'b0;
    for (int e = 0; e < 2 * 40 && !done; e++) begin
      sync_b = sync;
      inj_b  = inj_en;
      seen_start = dut.r_start && dut.r_enable;
      @(refclk);
      #1;
      check_known();
      if (refclk) begin  // rising edge: only sync may move here (it falls once, from high)
        if (inj_en !== inj_b) fail("inj_en moved on a rising edge");
        if (seen_start) started = 1'b1;
        if (started && sync_b === 1'b1) n_rise_sync++;
        if (!started && sync !== 1'b1) fail("sync fell before the start");
        if (sync_b === 1'b0 && sync !== 1'b0) fail("sync rose again");
        if (sync_b === 1'b1 && sync === 1'b0 && n_rise_sync != s_eff)
          fail($sformatf("sync fell after %0d rising edges, want %0d", n_rise_sync, s_eff));
        if (started && inj_en === 1'b1 && n_fall == 0) begin
          // the edge of the first pulse: the integrator is loaded, no step yet
          if (dut.u_track.acc !== load_value(d_pre))
            fail($sformatf("accumulator %0d at the first pulse, load value %0d",
                           dut.u_track.acc, load_value(d_pre)));
        end
      end else begin     // falling edge
        if (sync !== sync_b) fail("sync moved on a falling edge");
        if (started) begin
          check_static();
          check_presets();
          if (dac !== d_pre) fail($sformatf("dac %0d before tracking, preset %0d", dac, d_pre));
        end
        if (inj_b === 1'b1) begin
          n_fall++;
          if (n_fall == 1) begin
            // the decision of the first injected edge: first step at the next rising edge
            dec      = early;
            acc_prev = dut.u_track.acc;
            dac_last = dac;
            have_dec = 1'b1;
            done     = 1'b1;
          end
        end else if (sync_b === 1'b0) begin
          if (inj_en !== 1'b1)
            fail("inj_en did not rise on the falling edge after sync fell");
          if (n_rise_sync != s_eff)
            fail($sformatf("sync high for %0d rising edges, want %0d", n_rise_sync, s_eff));
        end else if (inj_en !== 1'b0) begin
          fail("inj_en rose while sync was high");
        end
      end
    end
    if (!started) fail("the start was never taken");
    if (!done) fail("no injected edge");
    case_end();
  endtask

  // ------------------------------------------------------------------ tracking cycles
  // n cycles; `early` takes its new value d ps after each rising edge and holds it to the
  // next cycle's arrival time. pattern: 0 alternating, 1 random (fixed seed), 2 all 1, 3 all 0.
  // Checks the step at each rising edge (at +1 ns) and the DAC launch at each falling edge
  // (at +1 ns).
  task automatic run_cycles(input int d, input int n, input int pattern);
    logic [AW-1:0] acc_now, acc_exp, acc_old;
    logic          v;
    logic          dec_old;  // the decision of the step at this rising edge
    int            g;
    int            ddac;
    for (int c = 0; c < n; c++) begin
      case (pattern)
        0: v = c[0] ? 1'b0 : 1'b1;
        1: v = $random(seed) & 1;
        2: v = 1'b1;
        default: v = 1'b0;
      endcase
      @(posedge refclk);
      if (d > 0) #(d);
      early = v;
      #(1000 - d);
      // -- the step taken at this rising edge
      check_known();
      check_static();
      check_presets();
      if (sync !== 1'b0 || inj_en !== 1'b1) fail("sync/inj_en left the tracking state");
      acc_now = dut.u_track.acc;
      acc_old = acc_prev;
      dec_old = dec;
      if (!have_dec) begin
        fail("no decision before a rising edge");
      end else begin
        g = gain_now();
        acc_exp = step_of(acc_prev, dec, g);
        if (acc_now !== acc_exp)
          fail($sformatf("step %0d -> %0d, want %0d (%s %0d, early %b at the falling edge)",
                         acc_prev, acc_now, acc_exp, dec ? "-" : "+", g, dec));
        if (dec && acc_now > acc_prev) fail("accumulator rose on early (wrap)");
        if (!dec && acc_now < acc_prev) fail("accumulator fell on late (wrap)");
        steps++;
        checks++;
      end
      check_rails(acc_now);
      if (dac !== dac_last) fail("dac moved on a rising edge");
      // -- the falling edge: capture of `early`, launch of the DAC code
      @(negedge refclk);
      dec      = early;  // set at most 400 ps after the rising edge: stable here
      acc_prev = dut.u_track.acc;
      have_dec = 1'b1;
      #(1000);
      check_known();
      if (dac !== acc_prev[AW-1:AW-10])
        fail($sformatf("dac %0d after the falling edge, accumulator code %0d",
                       dac, acc_prev[AW-1:AW-10]));
      ddac = int'(dac) - int'(dac_last);
      // at the DAC's resolution: a whole-LSB gain away from the rails moves the code by
      // exactly gain/1024 in the decision's direction
      if (g % 1024 == 0 && acc_now != '0 && acc_now != ACC_MAX) begin
        if (ddac != (dec_old ? -g / 1024 : g / 1024))
          fail($sformatf("dac stepped %0d for a step of %s%0d/1024 (early %b)", ddac,
                         dec_old ? "-" : "+", g, dec_old));
      end
      if ((ddac > 0 && acc_now < acc_old) || (ddac < 0 && acc_now > acc_old))
        fail("dac stepped against the accumulator");
      dac_last = dac;
    end
  endtask

  // ------------------------------------------------------------------ the run
  initial begin : watchdog
    #(200_000_000);
    $display("FAIL watchdog: bench did not finish in 200 us");
    $finish;
  end

  initial begin : run
    logic          reached;
    logic [AW-1:0] a;

    // A: one sync edge, gear 4 x 1/4 LSB, then one LSB a step; presets off mid-scale.
    reset_and_start(4'd1, 8'd4, 256, 1024, 10'd500, 4'd5, 6'd40, 5'd13);

    case_begin("gear");
    checks = 0;
    run_cycles(300, 4, 1);  // gain_pre steps (gain_now() follows the TB's step count)
    run_cycles(300, 4, 0);  // gain_trk steps
    if (checks != 8) fail($sformatf("%0d steps checked, want 8", checks));
    case_end();

    for (int d = 0; d <= 400; d += 20) begin
      case_begin($sformatf("arrival_%03dps", d));
      checks = 0;
      run_cycles(d, 8, 0);
      run_cycles(d, 12, 1);
      if (checks != 20) fail($sformatf("%0d steps checked, want 20", checks));
      case_end();
    end

    // B: four sync edges, no gear, the largest gain (4 LSB, the GAIN clamp), to both rails.
    reset_and_start(4'd4, 8'd0, 4096, 4096, 10'd700, 4'd15, 6'd0, 5'd31);

    case_begin("rail_lo");
    checks = 0;
    reached = 1'b0;
    for (int c = 0; c < 200; c++) begin
      run_cycles(150, 1, 2);
      a = dut.u_track.acc;
      if (a == '0) begin
        reached = 1'b1;
        if (dut.u_track.rail_lo !== 1'b1) fail("rail_lo low at 0");
        if (dac !== 10'd0) fail($sformatf("dac %0d at the low rail", dac));
      end else if (reached) begin
        fail("left the low rail while early");
      end
    end
    if (!reached) fail("low rail never reached");
    if (checks != 200) fail($sformatf("%0d steps checked, want 200", checks));
    case_end();

    case_begin("rail_hi");
    checks = 0;
    reached = 1'b0;
    for (int c = 0; c < 280; c++) begin
      run_cycles(150, 1, 3);
      a = dut.u_track.acc;
      if (a == ACC_MAX) begin
        reached = 1'b1;
        if (dut.u_track.rail_hi !== 1'b1) fail("rail_hi low at full scale");
        if (dac !== 10'd1023) fail($sformatf("dac %0d at the high rail", dac));
      end else if (reached) begin
        fail("left the high rail while late");
      end
    end
    if (!reached) fail("high rail never reached");
    if (checks != 280) fail($sformatf("%0d steps checked, want 280", checks));
    case_end();

    // C: the longest sync, a long gear.
    reset_and_start(4'd15, 8'd200, 64, 12, 10'd3, 4'd0, 6'd63, 5'd8);

    case_begin("gain_clamp");
    begin
      logic [15:0] rd;
      apb_wr(8'h18, 16'h3fff);
      apb_rd(8'h18, rd);
      if (rd !== 16'd4096) fail($sformatf("GAIN reads %0d after writing 16383, want 4096", rd));
      apb_wr(8'h28, 16'h2001);
      apb_rd(8'h28, rd);
      if (rd !== 16'd4096) fail($sformatf("GAINPRE reads %0d after writing 8193, want 4096", rd));
      apb_wr(8'h18, 16'd0);
      apb_rd(8'h18, rd);
      if (rd !== 16'd0) fail($sformatf("GAIN reads %0d after writing 0", rd));
      apb_rd(8'h00, rd);
      if (rd !== 16'h51b1) fail($sformatf("ID reads %h", rd));
    end
    case_end();

    $display("DONE cases=%0d passed=%0d", n_cases, n_pass);
    $finish;
  end

endmodule

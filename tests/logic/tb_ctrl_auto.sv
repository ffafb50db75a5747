`timescale 1ps/1ps
// Logic bench of sib_ctrl's automatic path around a behavioural ring, divider, counter and detector.
//
// The ring: f = F0 * RB^band * (1 + KD * (dac - 512)); injection pulls the rising edge by
// BETA * e when the reference edge falls inside the divider's window (or while sync is high);
// the detector decides early = (e + e_os(strobe) + noise) < 0 with e_os = EOS0 - 0.5 ps per
// strobe code above 32. The counter follows spice/sib_counter.sp's encoding of q, f and g.
// Cases, one PASS/FAIL line each:
//   cold_N<n>     cold start to lock at N: cal_done, the strobe trim within 2 codes of the
//                 offset's zero, |e| < 3 ps over 64 cycles after lock; cycles printed.
//   relock_16_18  ratio 16 to 18 while locked: lock again; cycles printed.
//   unreachable   N = 31, above the top band: cal_fail, no lock, injection off.
//   phases_N16    cold starts from eight ring phases and detector offsets: every one locks;
//                 the longest printed.
//   stuck_early   `early` held at 1 while locked: the integrator reaches its rail, lock is
//                 lost (lol), the relocks are bounded and end in cal_fail with injection off.
//   ref_lost      reference stopped 1 us while locked: inj_en falls within 3 div periods,
//                 STATUS reads locked 0 and ref_lost 1 with the reference stopped; after it
//                 returns at another phase with a runt, lock again.
// The last line is `DONE cases=N`.

module tb_ctrl_auto;

  localparam real TREF = 4000.0;      // ps
  localparam real F0   = 2.60e-3;     // ring frequency at band 0, d = 512, in 1/ps
  localparam real RB   = 1.06;        // band step
  localparam real KD   = 181.0e-6;    // relative frequency a DAC LSB
  localparam real BETA = 0.6;
  localparam real EOS0 = 2.2;         // detector offset at strobe code 32, ps
  localparam real SIG  = 0.3;         // detector noise, ps rms

  logic        refclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        div = 1'b0;
  logic        early = 1'b0;
  logic [9:0]  q = 10'd1023;
  logic [7:0]  f = 8'h0f, g = 8'h0f;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [15:0] pwdata = 16'd0;
  logic [15:0] prdata;
  logic        pready;
  logic        bias_en, inj_en, sync, cnt_en, cnt_clr;
  logic [4:0]  ratio;
  logic [3:0]  band;
  logic [5:0]  strobe;
  logic [9:0]  dac;

  sib_ctrl dut (
      .refclk(refclk), .rst_n(rst_n), .div(div), .early(early), .q(q), .f(f), .g(g),
      .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
      .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
      .bias_en(bias_en), .inj_en(inj_en), .sync(sync), .cnt_en(cnt_en), .cnt_clr(cnt_clr),
      .ratio(ratio), .band(band), .strobe(strobe), .dac(dac));

  always #(3650) pclk = ~pclk;

  // ------------------------------------------------------------------ APB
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

  // ------------------------------------------------------------------ plant
  real    th = 0.3;        // ring phase in periods at the last reference edge
  real    fr;              // ring frequency, 1/ps
  real    e;               // edge error at the reference edge, ps (late positive)
  real    r0 = 0.0;        // divider restart edge (ring periods)
  real    th_o;            // phase at the gate's opening
  logic   gate = 1'b0;
  logic   ref_run = 1'b1;
  int     seed = 7;
  int     kcyc = 0;
  real    e_hist[$];
  logic   stuck = 1'b0;    // detector stuck at early
  real    eos0 = EOS0;

  function automatic real freq(input logic [3:0] b, input logic [9:0] d);
    return F0 * (RB ** b) * (1.0 + KD * (real'(d) - 512.0));
  endfunction

  function automatic logic [7:0] phase_code(input real x);  // Johnson code of floor(8 frac)
    int m;
    logic [3:0] lo;
    m = int'($floor((x - $floor(x)) * 8.0));
    if (m > 7) m = 7;
    case (m)
      0: lo = 4'b0001; 1: lo = 4'b0011; 2: lo = 4'b0111; 3: lo = 4'b1111;
      4: lo = 4'b1110; 5: lo = 4'b1100; 6: lo = 4'b1000; default: lo = 4'b0000;
    endcase
    return {~lo, lo};
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = ($urandom(seed) % 100000 + 1) / 100001.0;
    seed = seed + 1;
    u2 = ($urandom(seed) % 100000) / 100000.0;
    seed = seed + 1;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
  endfunction

  // one reference cycle at each rising edge: codes as launched at the last falling edge
  always @(posedge refclk) begin
    real nearest, d, eos;
    int mo, mc, n, nn;
    logic win;
    kcyc++;
    fr = freq(band, dac);
    nearest = $floor(th + 0.5);
    e = (nearest - th) / fr;
    // window: open while sync is high, else around every N-th edge after the restart
    d = (th - r0) / real'(ratio);
    win = sync || ($abs((d - $floor(d + 0.5)) * real'(ratio)) < 0.5);
    if (sync) r0 = nearest;
    if (inj_en && win && bias_en) begin
      e = e - BETA * e;
      th = nearest - e * fr;
    end
    e_hist.push_back(e);
    if (e_hist.size() > 64) void'(e_hist.pop_front());
    eos = eos0 - 0.5 * (real'(strobe) - 32.0);
    early <= #150 (stuck || ((e + eos + SIG * gauss()) < 0.0));
    // counter
    if (cnt_clr && !gate) q <= 10'd1023;
    if (cnt_en && !gate) begin
      gate = 1'b1;
      th_o = th;
      f <= phase_code(th);
      g <= phase_code(th);
      q <= 10'd0;
    end else if (!cnt_en && gate) begin
      gate = 1'b0;
      mo = int'($floor((th_o - $floor(th_o)) * 8.0));
      mc = int'($floor((th - $floor(th)) * 8.0));
      n = int'($floor(th)) - int'($floor(th_o)) - ((mo >= 5) ? 1 : 0) + ((mc >= 5) ? 1 : 0);
      nn = (n - 1) % 1024;
      if (nn < 0) nn += 1024;
      q <= 10'(nn) + 10'd0;
      f <= phase_code(th);
      g <= phase_code(th);
    end
    // free run to the next edge
    th = th + fr * TREF;
  end

  // div: one edge each N ring periods
  initial begin
    #(10);
    forever begin
      if ($isunknown({ratio, band, dac})) #(2000);
      else #(real'(ratio) / freq(band, dac) / 2.0);
      div = ~div;
    end
  end

  // the reference, with a stop and a runt on request
  real    stop_ps = 0.0;
  real    phase_ps = 0.0;
  initial begin
    #(2000);
    forever begin
      if (stop_ps > 0.0) begin
        #(stop_ps);
        th = th + fr * stop_ps;     // the ring free-runs
        stop_ps = 0.0;
        refclk = 1'b1; #(100); refclk = 1'b0;  // runt
        #(phase_ps);
      end
      refclk = 1'b1;
      #(TREF / 2.0);
      refclk = 1'b0;
      #(TREF / 2.0);
    end
  end

  // ------------------------------------------------------------------ bookkeeping
  int    n_cases = 0, n_pass = 0, err = 0;
  string case_name;

  task automatic case_begin(input string name);
    case_name = name;
    err = 0;
  endtask

  task automatic fail(input string msg);
    if (err < 5) $display("  [%0t ps] %s: %s", $time, case_name, msg);
    err++;
  endtask

  task automatic case_end();
    n_cases++;
    if (err == 0) begin
      n_pass++;
      $display("PASS %s", case_name);
    end else begin
      $display("FAIL %s: %0d error(s)", case_name, err);
    end
  endtask

  task automatic wait_state(input int st_want, input int max_cycles, output int cycles);
    cycles = 0;
    while (int'(dut.state) != st_want && int'(dut.state) != 10 && cycles < max_cycles) begin
      @(posedge refclk);
      cycles++;
    end
  endtask

  function automatic real emax();
    real m;
    m = 0.0;
    foreach (e_hist[i]) if ($abs(e_hist[i]) > m) m = $abs(e_hist[i]);
    return m;
  endfunction

  task automatic check_lock(input string what, input int start_cycle);
    int c;
    logic [15:0] rd;
    wait_state(8, 3000, c);
    if (int'(dut.state) != 8) begin
      fail($sformatf("%s: no lock in %0d cycles (state %0d, band %0d, dac %0d, strobe %0d)",
                     what, c, dut.state, band, dac, strobe));
      return;
    end
    $display("  %s: locked after %0d cycles (%.2f us from the start), band %0d, dac %0d, trim %0d, kdac %0d",
             what, kcyc - start_cycle, (kcyc - start_cycle) * TREF * 1e-6, band, dac,
             dut.u_sc.trim, dut.u_bs.kdac);
    repeat (64) @(posedge refclk);
    if (emax() > 3.0) fail($sformatf("%s: |e| up to %.2f ps over 64 cycles after lock", what, emax()));
    if (int'(dut.state) != 8) fail($sformatf("%s: lock lost (state %0d)", what, dut.state));
    apb_rd(8'h0c, rd);
    if (rd[0] !== 1'b1 || rd[1] !== 1'b1) fail($sformatf("%s: STATUS %h (locked, cal_done)", what, rd));
  endtask

  // ------------------------------------------------------------------ run
  initial begin : watchdog
    #(400_000_000);
    $display("FAIL watchdog: bench did not finish");
    $finish;
  end

  initial begin : run
    int c, c0, trim0;
    logic [15:0] rd;
    real t_stop;

    #(1);
    presetn = 1'b0;
    rst_n = 1'b0;
    #(10_000);
    presetn = 1'b1;
    #(10_000);
    rst_n = 1'b1;

    for (int k = 0; k < 3; k++) begin
      int n;
      n = (k == 0) ? 16 : (k == 1) ? 13 : 19;
      case_begin($sformatf("cold_N%0d", n));
      apb_wr(8'h04, 16'h0000);                    // disable: a cold start
      repeat (4) @(posedge refclk);
      apb_wr(8'h08, 16'(n));
      apb_wr(8'h04, 16'h0037);                    // enable, start, autorelock, dither, bgtrim
      c0 = kcyc;
      check_lock($sformatf("N=%0d", n), c0);
      trim0 = int'($floor(32.0 + eos0 / 0.5 + 0.5));
      if (int'(dut.u_sc.trim) - trim0 > 2 || trim0 - int'(dut.u_sc.trim) > 2)
        fail($sformatf("trim %0d, the offset's zero at %0d", dut.u_sc.trim, trim0));
      case_end();
    end

    case_begin("relock_16_18");
    apb_wr(8'h04, 16'h0000);
    repeat (4) @(posedge refclk);
    apb_wr(8'h08, 16'd16);
    apb_wr(8'h04, 16'h0037);
    check_lock("N=16", kcyc);
    apb_wr(8'h08, 16'd18);
    apb_wr(8'h04, 16'h0037);                      // start again, enable kept
    c0 = kcyc - 2;                                // the write's last cycle
    wait (int'(dut.state) != 8);
    check_lock("16->18", c0);
    case_end();

    case_begin("ref_lost");
    t_stop = $realtime;
    phase_ps = 1234.0;
    stop_ps = 1_000_000.0;
    @(negedge refclk);
    begin
      real t0;
      t0 = $realtime;
      fork
        wait (dut.lost == 1'b1);  // the watchdog (a skipped pulse also lowers inj_en)
        #(100_000);
      join_any
      disable fork;
      #1;
      if (dut.lost !== 1'b1 || inj_en !== 1'b0)
        fail("inj_en still high 100 ns after the reference stopped");
      else begin
        // t0 is the falling edge after the last rising edge; the first missing edge is 6 ns on
        real late, dper;
        late = $realtime - 1.0 - (t0 + TREF / 2.0);
        dper = real'(ratio) / fr;
        $display("  inj_en off %.2f ns after the first missing reference edge (%.2f div periods)",
                 late * 1e-3, late / dper);
        if (late > 3.0 * dper) fail("injection off later than 3 div periods after the first missing edge");
      end
    end
    #(200_000);
    apb_rd(8'h0c, rd);
    if (rd[0] !== 1'b0) fail($sformatf("STATUS.locked %b with the reference stopped", rd[0]));
    if (rd[4] !== 1'b1 || rd[3] !== 1'b1) fail($sformatf("STATUS %h: ref_lost/lol not set", rd));
    wait (stop_ps == 0.0);
    wait (int'(dut.state) != 8);
    c0 = kcyc;
    check_lock("after the reference's return", c0);
    apb_wr(8'h0c, 16'h0018);                      // clear the sticky flags
    repeat (20) @(posedge refclk);
    apb_rd(8'h0c, rd);
    if (rd[4:3] !== 2'b00) fail($sformatf("sticky flags not cleared: STATUS %h", rd));
    case_end();

    case_begin("unreachable");
    apb_wr(8'h04, 16'h0000);
    repeat (4) @(posedge refclk);
    apb_wr(8'h08, 16'd31);
    apb_wr(8'h04, 16'h0037);
    wait_state(10, 3000, c);
    if (int'(dut.state) != 10) fail($sformatf("no cal_fail in %0d cycles (state %0d)", c, dut.state));
    else $display("  cal_fail after %0d cycles, band %0d, dac %0d", c, band, dac);
    repeat (10) @(posedge refclk);
    if (inj_en !== 1'b0) fail("injection on after cal_fail");
    apb_rd(8'h0c, rd);
    if (rd[2] !== 1'b1 || rd[0] !== 1'b0) fail($sformatf("STATUS %h: cal_fail not set or locked", rd));
    case_end();

    case_begin("phases_N16");
    begin
      int worst;
      worst = 0;
      for (int p = 0; p < 8; p++) begin
        apb_wr(8'h04, 16'h0000);
        repeat (4) @(posedge refclk);
        th = th + 0.125 * p + 0.0625;
        eos0 = -3.0 + 0.8 * p;
        apb_wr(8'h08, 16'd16);
        apb_wr(8'h04, 16'h0037);
        c0 = kcyc;
        wait_state(8, 3000, c);
        if (int'(dut.state) != 8) fail($sformatf("phase %0d: no lock (state %0d)", p, dut.state));
        else begin
          if (kcyc - c0 > worst) worst = kcyc - c0;
          repeat (64) @(posedge refclk);
          if (emax() > 3.0) fail($sformatf("phase %0d: |e| up to %.2f ps after lock", p, emax()));
          trim0 = int'($floor(32.0 + eos0 / 0.5 + 0.5));
          if (int'(dut.u_sc.trim) - trim0 > 2 || trim0 - int'(dut.u_sc.trim) > 2)
            fail($sformatf("phase %0d: trim %0d, the offset's zero at %0d", p, dut.u_sc.trim, trim0));
        end
      end
      $display("  longest cold start over the phases: %0d cycles (%.2f us)", worst, worst * TREF * 1e-6);
      eos0 = EOS0;
    end
    case_end();

    case_begin("stuck_early");
    apb_wr(8'h04, 16'h0000);
    repeat (4) @(posedge refclk);
    apb_wr(8'h08, 16'd16);
    apb_wr(8'h04, 16'h0037);
    wait_state(8, 3000, c);
    if (int'(dut.state) != 8) fail("no lock before the fault");
    stuck = 1'b1;
    c0 = kcyc;
    wait_state(10, 20000, c);
    if (int'(dut.state) != 10) fail($sformatf("no cal_fail %0d cycles after the fault (state %0d)", c, dut.state));
    else $display("  cal_fail %0d cycles after the detector stuck (%0d relocks)", kcyc - c0,
                  dut.u_seq.tries);
    repeat (4) @(posedge refclk);
    if (inj_en !== 1'b0) fail("injection on after cal_fail");
    repeat (16) @(posedge refclk);  // the status snapshot reaches pclk
    apb_rd(8'h0c, rd);
    if (rd[3] !== 1'b1 || rd[2] !== 1'b1) fail($sformatf("STATUS %h: lol or cal_fail not set", rd));
    stuck = 1'b0;
    case_end();

    $display("DONE cases=%0d passed=%0d", n_cases, n_pass);
    $finish;
  end

endmodule

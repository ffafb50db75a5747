`timescale 1ps/1ps
// Logic bench of the reference watchdog alone, over div phases, div periods and stop levels.
//
// div is low for one ring period in N (as spice/sib_divider.sp makes it), its period P is
// swept from 0.9 to 1.1 reference periods and its phase over 32 steps of a period; the
// reference stops low (the rising edge goes missing) or high (the falling edge does).
// Cases, one PASS/FAIL line each:
//   no_false     with the reference running and `arm` high, `lost` never rises.
//   latency      `lost` rises within 3 div periods of the first missing reference edge, at
//                every phase, period and stop level; the worst is printed.
//   release      after the reference returns and `ack` rises, `lost` falls; with `ack` low
//                it stays.
// The last line is `DONE cases=N`.

module tb_refwatch;

  localparam real TREF  = 4000.0;  // ps
  localparam int  N     = 16;
  localparam int  NPH   = 32;      // div phases a period
  localparam real LIMIT = 3.0;     // div periods

  logic refclk = 1'b0;
  logic div = 1'b1;
  logic rst_n = 1'b1;      // each trial drives a reset edge
  logic rst_ref_n = 1'b1;
  logic arm = 1'b0;
  logic ack = 1'b0;
  logic lost;

  sib_refwatch dut (.refclk(refclk), .rst_ref_n(rst_ref_n), .rst_n(rst_n), .div(div),
                    .arm(arm), .ack(ack), .lost(lost));

  int  n_cases = 0, n_pass = 0, n_err = 0;
  string first_err;

  task automatic case_begin(string name);
    n_cases++;
    n_err = 0;
    first_err = "";
    $display("  case %s", name);
  endtask

  task automatic fail(string why);
    if (n_err == 0) first_err = why;
    n_err++;
    $display("  [%0t ps] %s", $time, why);
  endtask

  task automatic case_end(string name);
    if (n_err == 0) begin
      n_pass++;
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s: %0d error(s), first: %s", name, n_err, first_err);
    end
  endtask

  // clocks: the reference runs while ref_on; div runs from its own phase and period
  logic ref_on = 1'b0;
  real  pdiv = TREF;
  real  t_miss = 0.0;  // time of the first missing reference edge

  always begin : ref_gen
    #(TREF / 2.0);
    if (ref_on) refclk = ~refclk;
    else begin
      t_miss = $realtime;  // the edge that does not come
      wait (ref_on);
    end
  end

  logic div_on = 1'b0;
  always begin : div_gen
    wait (div_on);
    div = 1'b0;
    #(pdiv / N);
    div = 1'b1;
    #(pdiv - pdiv / N);
  end

  // one trial: reset, reference and div running, armed, then the reference stops;
  // returns the latency in div periods (or a negative value for a false alarm)
  task automatic trial(input real period, input int ph, input bit stop_high, input bit do_stop,
                       output real late);
    div_on = 1'b0;
    ref_on = 1'b0;
    arm = 1'b0;
    ack = 1'b0;
    rst_n = 1'b0;
    rst_ref_n = 1'b0;
    refclk = 1'b0;
    div = 1'b1;
    pdiv = period;
    #(10_000);
    rst_n = 1'b1;
    rst_ref_n = 1'b1;
    ref_on = 1'b1;
    #(real'(ph) * period / NPH);
    div_on = 1'b1;
    repeat (6) @(posedge div);
    arm = 1'b1;
    repeat (40) @(posedge refclk);
    if (lost !== 1'b0) begin
      late = -1.0;
      return;
    end
    if (!do_stop) begin
      late = 0.0;
      return;
    end
    // stop after a rising edge (high: the falling edge goes missing) or a falling one
    if (stop_high) @(posedge refclk);
    else           @(negedge refclk);
    #1;
    ref_on = 1'b0;
    fork
      wait (lost === 1'b1);
      #(20.0 * period);
    join_any
    disable fork;
    if (lost !== 1'b1) late = 99.0;
    else               late = ($realtime - t_miss) / period;
  endtask

  initial begin
    real late, worst;
    int  ph, s, pi;
    static real periods [3] = '{0.9 * TREF, TREF, 1.1 * TREF};

    case_begin("no_false");
    for (pi = 0; pi < 3; pi++)
      for (ph = 0; ph < NPH; ph += 4) begin
        trial(periods[pi], ph, 1'b0, 1'b0, late);
        if (late < 0.0) fail($sformatf("lost with the reference running (P = %.0f ps, phase %0d/%0d)",
                                       periods[pi], ph, NPH));
      end
    case_end("no_false");

    case_begin("latency");
    worst = 0.0;
    for (pi = 0; pi < 3; pi++)
      for (ph = 0; ph < NPH; ph++)
        for (s = 0; s < 2; s++) begin
          trial(periods[pi], ph, s[0], 1'b1, late);
          if (late < 0.0) fail($sformatf("lost before the stop (P = %.0f ps, phase %0d)", periods[pi], ph));
          else begin
            if (late > worst) worst = late;
            if (late > LIMIT)
              fail($sformatf("lost %.2f div periods after the first missing edge (P = %.0f ps, phase %0d/%0d, stop %s)",
                             late, periods[pi], ph, NPH, s ? "high" : "low"));
          end
        end
    $display("  worst: lost %.2f div periods after the first missing reference edge", worst);
    case_end("latency");

    case_begin("release");
    trial(TREF, 5, 1'b0, 1'b1, late);
    if (lost !== 1'b1) fail("lost not raised");
    ref_on = 1'b1;
    repeat (20) @(posedge div);
    if (lost !== 1'b1) fail("lost fell with ack low");
    ack = 1'b1;
    repeat (6) @(posedge div);
    if (lost !== 1'b0) fail("lost still high 6 div periods after ack with the reference back");
    case_end("release");

    $display("DONE cases=%0d passed=%0d", n_cases, n_pass);
    $finish;
  end

endmodule

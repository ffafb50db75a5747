# siblingphase — design failures

Each failure met while designing: what failed, its cause, its fix (or that it is still open,
with its row in `signoff/pending`). Newest last within each block.

## Analog top and benches

- **The top's operating point did not converge** (gmin and source stepping failed, "trouble
  with node xtop.xbias.gn"). Cause: floating dynamic (TSPC) nodes with the clocks at DC, a ring
  at its metastable point and a self-biased reference closing through the DAC's diode.
  Fix: `.options rshunt=1e8` (1e10 and 1e9 did not converge), no `.ic` during the solve, and
  each new DAC code solved from the nearest solved code's voltages as `.nodeset`, approached in
  halves where that fails (d = 1023 from 512 through 767).
- **`optran` gave a wrong operating point** at d = 1023: its ring ran slower than at d = 512.
  Cause: the pseudo-transient ended before the bias had settled. Fix: not used.
- **A loop run stopped with "timestep too small"** at a reference edge, first on the reference
  source's branch, then on the output bridge's. Fix: the bridges drive the bits through 1 kΩ
  (the logic driver's output resistance), the input bridge has a little hysteresis and the
  controller's outputs 10 ps of delay, the reference comes through 50 Ω.
- **`uic` lost the bias**: started from the operating point's node voltages with `uic`, ibias
  began at 0.99 V instead of 0.40 V and vring collapsed. Cause: the BSIM-CMG devices' internal
  nodes start at zero. Fix: the state is given as `.ic` without `uic`, so the initial solve holds
  it and solves the internal nodes.
- **The strobe path was lengthened the wrong way.** The BBPD's bench reported its decision
  flipping "17 ps before the strobe"; read as the crossing 17 ps before the strobe edge, two
  long-channel stages (+24 ps) were added to the strobe path. The loop's calibration run then
  showed the detector deciding "early" for crossings up to 20 ps after the strobe: its
  threshold lies 17 ps AFTER the strobe edge (the sense amplifier's aperture delay), and
  tracking pulled the edge 34 ps past the zero-pull point, beyond the weak late side of the
  injection response, until it slipped a cycle. Fix: the two stages removed (the block's
  first cut); the strobe code that puts the threshold on the zero-pull point is then about 9
  at tt, near the low end of the trim: recentring the trim (about 10 ps less fixed strobe
  delay) is open, and at ss it may not reach (listed).
- **The divider's window sat about 130 ps after the reference in lock**, so no pulse came
  (calibration run at tt). Cause: the window centres on the counted clk edge plus ~70 ps of
  tap and divider delay, while the reference leads p0's rising edge by the zero-pull point.
  Fix: the divider counts p0's falling edge (clk = tap of p0): the window's centre falls
  within ~10 ps of the reference.
- **The start code was 2 LSB off in the loop.** Cause: measured with the reference held still;
  in the loop the strobe, the detector and the divider kick the ring's nodes and move its
  frequency ~0.04%. Fix: the free-running runs drive the reference.
- **The threshold sweep ended before the threshold** (it walked from 101 to 71 ps after the
  reference, all decisions "late"). Cause: started from a guess 34 ps after the pulse's
  centre. Fix: the sweep runs from 20 ps after to 20 ps before the pulse's centre (not yet
  seen run to its end).
- **The calibration run that measured the threshold with tracking on slipped a cycle.** Cause:
  tracking at one LSB a cycle with the threshold far from the zero-pull point. Fix: the
  threshold is measured with injection and tracking off, the edge walking across it by 2 ps a
  cycle.
- **The divider restarted at an arbitrary edge if `sync` fell while `ref` was low.** Cause:
  the controller launched `sync` from the falling edge, but the divider's hold is released at
  the first clkb edge after ref rises. Fix: `sync` falls just after its last rising edge
  (ref high); injection enable follows at the next falling edge.
- **The controller's codes reached the blocks only at the first falling edge**, so the
  operating point saw mid-scale codes. Cause: output registers reset to constants (a reset to
  the presets makes asynchronous-load flops that the cell library cannot map). Fix: the code
  outputs show the presets until the first falling edge, then the registers.

- **The ss threshold run stopped at 5.39 ns with "timestep too small"** on the ideal source that
  held inj_en off. Fix: that source drives inj_en through 1 kOhm, as the logic's bits do; the ss
  probe runs then ran to their ends.
- **The loop bench's band scan raced on one run folder at ss**: d = 512 did not converge, so the
  scan's parallel runs each solved the same operating point in the same folder. Fix: every
  operating point the start code needs is solved, one at a time, before the parallel runs.
- **The threshold probes missed their range** (first cut of the probe sweep, tt): the coarse
  sweep flipped only at its last probe and the fine probes all read "late". Cause: the ring,
  restarted from its saved state with injection off, strays from its planned crossings by a
  start transient of about 15 ps over the first edges plus the start code's residual drift.
  Fix: a wider coarse sweep (24 ps after to 40 ps before the pulse's centre) and fine probes
  placed against the coarse run's measured crossings (the stray repeats from the same start);
  ss: resolution 0.38 ps.
- **A 2.5 ps loop run needs its own start code**: at tt a run at 2.5 ps reads 0.044 % slower than
  one at 1.25 ps (2.4 LSB), 0.05 % at ss. Fix: the start code is measured at 2.5 ps, and two short
  runs from the settled state give the code for the 1.25 ps runs.
- **The loop bench misread beta and the zero-pull point**: its injection fit took in the two
  free-running cycles before the first pulse, read beta 0.27 where the pulsed cycles give 0.53,
  placed the zero-pull point 1.8-1.9 ps late, and the loop locked 1.6-2 DAC steps below the
  start code (this is the 0.287 of review L1). Fix: the fit starts at the first pulse.
- **The first pulsed edge read about -4 ps at ss** (zero-step run, R10): the free ring was
  started at the zero-pull point, but a pulse moves the crossing that e[k] sees by 4.06 ps at
  ss. Fix: the shift is measured one ring period after a pulse and the ring starts that far
  late: zero-step |e| 0.675 ps at ss (commit 9ab83ce).
- **The 1/4-LSB pre-roll gear walked the DAC 2 codes off the start code** (hold 1.96 ps at ss;
  lock 10 cycles at ff). Cause: its steps outran the phase's response. Fix: 1/16 LSB a cycle.
- **A failed operating-point solve cost 78 s**: ngspice's transient-solve fallback ran after
  gmin and source stepping had failed. Fix: the fallback is off (13 s).

- **The loop bench at tt stopped at its operating point with the x4 bias** (CI rehearsal on a
  clean clone of d4c7b61: "The operating point could not be simulated successfully" at
  d = 531, every node NaN, after 617, 564 and 538 had failed from d = 512's solution; ss and ff
  passed). Cause: not traced beyond the solver: with rshunt 1e8 the top's DC solve at tt
  diverges from a neighbouring code's solution (and from the core's own at d = 531 and 700)
  since the filtered mirror gate and its timers came in. Fix (0ac2a46): a second try with
  rshunt 1e9 before the approach in halves; with it d = 0, 300, 400, 512, 617, 700, 800 and
  1023 converged in turn at tt (1e9 had failed before the x4 bias, the entry above), vring
  0.2 mV from the 1e8 solution at d = 512.

- **`make loop` below 4 GHz ended with "the ring did not oscillate"** while the ring ran (N =
  13, 14, 15). Cause: a free-running run needed six rising crossings in its window,
  and the start code's step-offset runs have 1.5 ns windows, which hold four or five at 3.25
  GHz. Fix (28550d7): four crossings (three whole periods). At N = 13, tt (`SIGNOFF_CORNER=tt
  SIB_RATIO=13 SIB_JOBS=1 python3 -m benches.sib_bench loop` on 28550d7): lock in 3 cycles,
  phase error 0.806 ps, zero-step |e| 0.866 ps, DJ 2.859 ps, step error 8.29 %, power
  2.507 mW; N = 14 and 15 and the other corners not yet run.
- **The blocks bench's noise estimate failed at every corner once the benches were a
  package** (CI rehearsal of 8f3477e: "No module named 'benches'"). Cause: the blocks bench
  started `benches/isf.py --quick` by its path, which puts benches/ and not the project's
  root on the import path. Fix (66af18a): `python3 -m benches.isf --quick` from the root.
- **The noise estimate's cheaper variants moved sigma_e.** With the shared start, kicks 4.05
  periods apart (lines over 3-3.7 periods) read sigma_e_ps 1.1538 against 1.1583 at ss (1 ps
  step) and the vring kick 0.5 % low. Cause: the vring kick's shift still settles 3 periods
  after the kick (a tail of about 0.55 period); a line over 0.7 period takes the tail for
  drift and carries its slope back to the kick. A 2.5 ps step (5.05 periods) read sigma_e_ps
  1.1631 (+0.4 %); the model's tracking bandwidth at ss reads 1.004 MHz at 1.165 ps. Crossings
  interpolated by a line at a 2 ps step left line fits of 1.5 fs, and a kicked run lost its
  last crossing against the unperturbed one. Fix (2f8929c): 5.05 periods, a 2 ps step, each
  crossing the root of a cubic, those of all four differential phases, counted from the
  shared start.
  The pmos kick (vring to p1) taken as the nmos kick (ground to p1) less the vring kick, to
  save a run, differs from its own kick by 12 % rms over the twenty instants (ss, the runs of
  2f8929c): not used.
- **The band deck read bands 1-15 up to 0.13 % fast** (every band at d = 0 and 1023 from the
  operating point, read 1-3 ns after it). Cause: the ring's start pulls vring about 55 mV down,
  NPK's Cgd kicks vcas, and vcas recovers through RV·CVC (30 ns): band 8 at d = 0 reads
  3.54026 GHz at 1 ns and 3.53575 at 50 ns (tt). Fix (d341c2a): one run for each end of the DAC,
  every band after band 0 switched in the running ring; band 8 then reads 3.53594. Band 0 (fmin)
  is still read 1 ns after the operating point, about 0.1 % fast (the safe side of range_bottom).

## sib_ring

- vring reached 0.63 V at ss with 96-fin inverters, leaving the DAC 30 mV. Cause: devices too
  weak for 2.6 mA. Fix: 192 fins; vring ≤ 0.475 V at ss.
- The first bank tuned 3.8 to 16 GHz. Cause: device capacitance far below the estimate. Fix:
  bank resized, 53 fF fixed on each node.
- Injection at 24/48 and 48/96 fins gave β of 0.3 to 0.4. Fix: 72/144 fins, β = 0.525 at tt.
- The never-on injection branch (qualifier on p_{s+2}) was dropped to stay at 80 transistors;
  p2..p5 carry a 1.5 fF stand-in instead. Still open: the systematic phase spacing error is
  0.78 to 0.98 ps against its 0.5 ps budget (row `phase_spacing`).
- **The eight outputs missed their spacing by 5.5-6.1 ps** under mismatch (blocks bench, 30
  seeds, commit be5a310), the ring's own crossings by 1.2-1.5 ps. Cause: the buffers' 2-fin
  input devices (one sigma of threshold moved ck's edge 1.4 ps) and the 1.5 fF stand-ins for
  the never-on qualifier on p2..p5, whose real gate is about 5.6 fF. Fix: each stage carries a
  never-on mirror of its injection branch, so all eight nodes carry the same load; the
  buffer's first stage 12/36 fins (0.2 ps a sigma) with an lvt driver; the fixed gate
  capacitance 4 x 89 fins at l = 56n, which holds each node's total and its spread over corners
  (band ends within 0.27 % of the committed fit). Spacing 0.89 / 0.83 / 0.91 ps at tt / ss / ff
  (commit 1264fdc). Cost: +83 µW at tt.
- **Buffer sizes on the way sent an internal node to about 1e16 V at one to three seeds** in
  the spacing deck's operating point (N2 at 40 or 44 fins, N1 at 14, an rvt 20/16 driver);
  ngspice accepted it after gmin stepping and stopped later with "timestep too small". The
  committed sizes start cleanly at every seed 1..30 at tt, ss and ff; the spacing bench does
  not itself catch a diverged operating point (it fails later, on the time step).

## sib_finedac and sib_bias

- Iref 33 µA with −31 %/+41 % spread. Cause: reference core in moderate inversion with an rvt
  triode resistor. Fix: weak inversion, slvt resistor: 20.2 µA, −13 %/+18 %.
- Base current 7 % low. Cause: the top mirror has less drain voltage than the diode. Fix: 205
  extra units in the top mirror.
- "Timestep too small" at t = 0 with ideal bit sources. Cause: 512-fin switch gates driven
  stiffly. Fix: gate resistors 512 kΩ/2^k.
- Every DAC step first moves 0.5 to 0.7 LSB the wrong way, recovering with τ ≈ 10 ns. Cause:
  switch drains couple through gate-drain capacitance into the shared gate at ibias, amplified
  by the 140:1 top mirror. Fix: a cascode on the top device (its gate on a quiet,
  decoupled node), the legs moved to NMOS on their own gate line, the upper six bits steered
  into dumps; a one-LSB step settles in 0.21 ns with no wrong-way excursion at tt. Still open:
  a major carry leaves ~5 fC of glitch charge and settles in 3.6 ns (tt).
- The free-running frequency read up to 6% high for tens of ns after the ring started from the
  operating point (the bias and the ring's supply moving), so the first start codes were
  wrong. Cause: the DAC's slow tail above. Fix: the DAC above; the benches also measure the
  start code on runs long enough to settle (40 ns, then 24 ns from the first's end).

- **Random jitter over the row at tt and ff, over the plan's budget at ss** (make isf, full run at ss on
  8bcc48a): rj_ps 2.83 against 1.5 ps budgeted and the row's 3 ps. Cause: the thermal noise
  of the DAC's diode NPD and of the bias's triode resistor NNR reaches vring through the
  4223:32 mirror (power x 17,400) up to the bias's pole near 20 MHz, and vring's sensitivity is
  all c_0: free-running -73.5 dBc/Hz at 1 MHz from each, the ring's own devices 25 dB below.
  Injection's high-pass (about 20 MHz at beta 0.51) leaves it flat at -98.5 dBc/Hz over most
  of 1-125 MHz. At tt and ff (quick mode, 82b88f4) the row itself is missed: rj_ps 3.54 and
  3.85 (beta 0.481 and 0.449). Open: a lower pole on the mirror's gate (ibias) or a lower mirror ratio would
  take it out; not changed here.
  Fix (design review C1; commits 1e8b91c and 3a4d05c, parameters 1777985, noise estimate
  d735b5e; taken out of main by c42e768, brought back by branch wt-c1r): Iref ×4 (NPD 128
  units) and NPTOP's and NPC's gate on a 10 kΩ / 20 pF low-pass with a timed start-up bypass
  (NPB) and a timed kick (NK): rj_ps 1.31 ps at ff (`SIGNOFF_CORNER=ff python3 benches/isf.py`
  on 1777985), the ring's own devices 0.23 ps alone. Still open: the vring path lies +27.9 dB
  over the ring at 1 MHz (the review aims at 10 dB under), mostly RF's own thermal noise.
- **The fine DAC's deck found no operating point at ff with the ×4 bias** (static codes and
  the step into the running ring in one deck: "Timestep too small" in the DC sweep at vr =
  0.35 V). Cause not traced further than that: each half alone solves. Fix (as 2c3f19d had it): two decks, `benches/finedac.cir` (static) and
  `benches/finedac_step.cir` (the step into the ring, its LSB from its level at code 512 over
  the nominal 3712 units); the static deck runs at ff in 2 s.

## sib_pulsegen

- Pulse peaked at 0.54 V, 80 ps late. Cause: a weak NAND3 stack driving injb directly. Fix:
  the NAND3 drives only the inj inverter and a pass gate (14-fin stack).
- injb lagged inj 10 to 16 ps through a second inverter. Fix: a pass gate.
- An ideal-capacitor delay line spread the pulse width 2.9:1 over corners. Fix: gate load.

- **DJ of 8 ps on ck4's falling edge** (design review L1). Cause: the 50 ps short of p0 to p4
  moves the injected crossing itself early by ~8 ps (pulled in before the crossing, held back
  after it, net zero phase); ck4's buffer slices p4's fall high on its swing, before the
  crossing, and sees the whole shift. A complementary switch (pmos on injb) gave 7.5 ps; a second
  active branch on stage 1, 14 ps. Fix: a narrower pulse (the shift goes as beta times the pulse
  width): 29 ps at tt gave 3.24 ps DJ in the tt loop.
- **The narrow pulse read as a runt in its own bench.** Cause: 4 fF stand-ins on inj and on injb
  (which the ring does not use) loaded x. Fix: the bench loads inj with the ring's 72-fin pulse
  switch and injb with its wire only.
- **The narrow pulse moved the zero-pull point ~16 ps earlier**, past the strobe trim's low end.
  Fix: the pulse path takes its own two-stage delay from the reference buffer (about 21 ps at tt);
  the strobe path is unchanged.
- **DJ of 5.79 ps at ss with the 12-fin width line** (signoff run of 446488d). Fix: the width
  line's second stage at 10 fins: 32 / 23 / 18 ps wide at ss / tt / ff (peak 98 / 97 / 95 % of
  vdd; narrower would lose the peak at ff); DJ 4.01-4.92 ps at ss over the loop runs of
  commits cb72ff6 to 9ab83ce. What is left at ss is the injection shape within a reference
  cycle (about 3.25 ps on ck4's fall) and the DAC toggling between two codes (one fine-DAC
  step moves the hold point about 1.35 ps at beta 0.54): the aim of 3.8 ps needs a finer DAC
  step or a dither, not a narrower pulse.

## sib_divider

- NaN at the operating point. Cause: floating dynamic nodes with the clocks at DC. Fix:
  `rshunt` in the bench (and in the top's decks).
- The window sat 34 ps late. Cause: slow discharge through a 4-high stack. Fix: lvt devices
  (25 ps).
- A reference edge within ~25 ps after the half-period point fell outside the window. Cause:
  the window sat ~25 ps after the clkb edges while the retime flop decided at the clkb edge.
  Fix: ref is sampled at the window's centre by a clocked stage behind a slow chain from clk;
  the reference falls inside the window at every skew at tt, ss and ff (margin 4.7 ps at ss).
- ÷8 gave ÷9 at 8 GHz. Cause: ripple too slow. Fix: lvt in stages 2-3 of each counter cell.
- **Three of 36 R1 runs gave no injection pulse** (`make r1` at tt, commit 36c0ec0: phase 90 and
  120° at residual -0.4 %, 150° at 0). Cause: in the loop the window was about 215 ps wide
  against a 251 ps ring period. The taps overlap (tp0 rises about 25 ps before tp4 falls), the
  window opened on ck1 = not clk, about 66 ps after clkb instead of 29 ps, and the pulse
  generator's latch reads win about 22 ps before the reference edge; the residual then moves
  the edge 16 ps a cycle. The divider's bench hid it with ideal complementary clocks (on
  tap-driven clocks the old divider's margin is -18.0 / -9.5 / -27.3 ps at tt / ss / ff). Fix:
  the counter restarts on its own window `wr`; a static "state holds N" gate opens the output
  window when the count reaches N, a period before the due edge, and a clocked latch holds it
  to the first clkb fall after the next clk edge (445 ps wide at N = 16, tt; one reference
  edge a window); the bench takes its clocks from two sib_outbuf taps. Margin 59.4 / 28.2 /
  80.9 ps; all 36 R1 runs at tt give the first pulse after one cycle (commit 1555c5a).
- **A 0.21 V runt on win at N = 19** (the 15 -> 16 count step) with bit 4's pair next to the
  output of the head gate. Cause: shared charge. Fix: pairs ordered 3, 2, 1, 0, 4 from vdd.
- **The head gate's slow edge missed the latch** (r1_04_m40 lost its second pulse with the
  window open 38 ps). Fix: two inverters after the gate, the first skewed.
- **At ff, 5 of 36 R1 runs give no pulse** with the wide window (210 and 240° at residual 0;
  240, 270 and 300° at +0.4 %; `make r1` at ff on a clean clone of 38b4fbd), while tt and ss give
  the first pulse after one cycle in all 36. Cause not yet traced; open (review-R1-full).

## sib_counter

- No operating point (NaN). Cause: the toggle loops have no static solution. Fix: clr also
  holds the first stage's clock low; rshunt.
- The 16-cycle count read 769 for 257. Cause: bit 9's toggle cell holds its state only
  dynamically while its clock is low and leaked after ~64 ns. Fix: static 10-transistor
  toggle cells for bits 1-9 and a keeper on bit 0; q holds as long as vdd is on.
- Over budget (207 transistors). Fix, in part: one set of capture cells read before and after
  the window, 166 transistors (budget 110: open).

## sib_bbpd and sib_outbuf

- The winning output of the PMOS-input sense amplifier stalled near 0.47 V and the ratioed
  latch sat at mid-rail (clock-to-q ~145 ps). Fix: a NOR SR latch with lvt inputs.
- Buffer duty −8 % at ss with 1-fin input devices, −3.9 % with a 5-fin driver PMOS. Fix: 2+2
  fins in, 6-fin driver PMOS.
- Duty cycle follows vring: ±5 to 7 % at vring 0.45 or 0.65 V. Cause: fixed input threshold
  against a crossing at vring/2. Open.

## Logic

- Resetting the code outputs to the presets made 25 asynchronous-load flops that the cell
  library cannot map. Fix: constant reset values, presets shown through a mux until the first
  falling edge (see the analog top above).

## Controller

- **The strobe trim settled 2 ps from the offset's zero** (behavioural bench, trim 32-34 for
  a zero at 36.4). Cause: the calibration stepped the integrator in the second gear, so the
  frequency error left by the tracking at the untrimmed strobe (about 4 LSB) was not removed
  while the trim balanced against it, and convergence looked at the trim's decisions only.
  Fix: the first gear during calibration and convergence on both decision streams.
- **Relock 16 to 18 took 456 cycles (1.82 µs)** on the behavioural bench against the 1.5 µs
  row. Cause: the DAC's top six bits by successive approximation (five windows), a verify
  window and two 24-step divisions. Fix: the DAC by two secant steps from the counted DAC
  gain, no verify window, the gain-scale division during the second DAC window: 345 cycles.
- **Injection stayed on 3.8 div periods after the reference stopped.** Cause: the watchdog
  needed two div edges without a reference edge after its two synchroniser flops. Fix: a Gray
  code that moves on both reference edges, so one div edge without change is a loss: 2.8 div
  periods.
- **The loop run's codes were 0 at the operating point** (first cut and this one, tiny deck
  with the bridges alone): d_cosim's INIT sets every output to 0 and the Verilog's values
  arrive after its delay. Fix: bits with a start level of 1 cross inverted (above).
- **A 4-cycle loop run at tt lost injection at the second pulse** (`inj_en` fell 9.52 ns into
  the run). Cause: the deck's input bridge gives X between its thresholds, Icarus took 0→X and
  X→1 as two rising edges, so every register of the controller was clocked twice at each
  reference and div edge, and the watchdog saw a div edge without a reference edge. Fix:
  `sib_cosim` holds the last level through an X. The first cut read the same bridge; a
  bridge-only deck with its RTL stepped once a cycle (its fast edges jumped the X band), so
  whether its transistor loop runs were clocked twice was not established.
- **GAIN and GAINPRE writes with bit 14 or 15 set wrapped** (0x4000 read 0; logic bench
  gain_extremes). Cause: the clamp compared only pwdata[13:0] with 4096. Fix: all 16 bits
  compared; tb_track_early writes 0x4000, 0x5000, 0x8000 and 0xFFFF.
- **Injection went off 3.02-3.12 div periods after the first missing reference edge**
  (logic bench ref_stop, the row is 3). Cause: the Gray code's two synchroniser flops and the
  compare flop all on the rising div edge: the flag came 2.5 to 3.5 div periods after the
  first missing edge, by div phase. Fix: the second synchroniser flop on the falling div edge
  (div is high N-1 ring periods of N, so the first flop keeps most of a period to resolve):
  1.5 to 3 - T_ref/(2·P_div) div periods; 2.02-2.06 on the logic bench, worst 2.54 over 32
  div phases, P_div 0.9 to 1.1 T_ref and both stop levels (tb_refwatch).
- **STATUS read `locked` 13-14 cycles after the reference's return, before any relock.**
  Cause: the snapshot taken on the reference's first edges back (the sequencer still in
  LOCKED until the watchdog's flag had crossed) reached `pclk` after `ref_lost_now` had
  fallen. Fix: `sib_regs` holds `locked` at 0 from a lost reference until a snapshot with
  `locked` 0 arrives after the flag has fallen.
- **Relock after the reference's return took 1.55-2.10 µs** (row 1.5). Cause: the return
  cleared the strobe trim and ran the whole calibration again. Fix: the trim is kept and
  re-trimmed in the background, as after a new ratio: 1.28-1.29 µs.
- **The strobe calibration ended 2-4 codes (1-2 ps) from the offset's zero** on 15 of 40
  noise seeds of tb_ctrl_auto (phases_N16, cold_N13/N19); once the trim was kept through a
  reference return, the hold after that relock reached 3.17-3.50 ps on 7 of 40 seeds.
  Cause: in calibration the trim walks from its preset in a limit cycle of about ±4 codes
  (the first gear's integrator and the trim pull on the same phase); the balance test
  (8 ± 3 of 16 on both streams) passes inside the cycle, so two balanced blocks came while
  the trim was still walking, and one block's mean kept the cycle. Fix: no convergence
  before the fourth block, the trim set to the mean of the last two blocks: a trim 3 codes
  off on 2 of 60 seeds and a hold of 3.17 ps after the return on 1 (the default seed, a
  kept trim 2 codes off), for 32 cycles more of cold start (485 against 453 cycles).
- **Cold starts retried, slipped or did not lock** (model, 10 / 11 / 8 of 1400 starts at tt /
  ss / ff, signoff run of 446488d). Cause: the band search handed off an edge where injection
  does not pull (at tt, N = 16, the pull works from about -90 to +42 ps; a later edge is
  pushed later, and near ±T/2 nothing pulls); the searched code leaves up to ±1.5 ps of drift
  a cycle, so after `sync` fell the edge drifted past T/2, the window missed the reference and
  the detector steered the ring the wrong way. Fix: a pull-in state (PULL) before the
  hand-off: 64 cycles with `sync` high, every edge pulled and the DAC 8 LSB fast, so the edge
  walks early and enters the pull from its late side; then the searched code returns. The
  plant alone captured every edge of 4500 cases (three corners, N = 13/16/19, five residuals,
  100 phases) after 56 cycles of offset.
- **The first lock window failed by imbalance** (14 of 1400 starts at tt). Cause: the lock
  check ran at the final tracking gain, which held one DAC code for a whole window. Fix: the
  lock check's first TIMING.gear steps in the coarse gear, then the fine gear.
- **Relock 16 -> 18 took 1.55 µs on the logic bench** after the pull-in came in. Cause: the
  relock waited for the lock window already running plus the gear phase. Fix: a relock with
  the trim kept goes from OPEN straight to the lock check (1.43 µs on the logic bench). Still
  open: `sib_count` has no abort, so a start while locked waits up to 67 cycles for the lock
  detector's running window.
- **Icarus refused a constant bit-select of `pdac` inside always_comb.** Fix: a separate
  assign.
- **The calibration's end depends on the state it starts from** (tb_ctrl_auto phases_N16):
  with 32 coarse steps before calibration the trim ends 3 codes off at two of eight phases
  (5 errors of the case, against 1 with 32 coarse and 32 fine steps), while the model's
  starts hold better with the shorter gear phase (hold > 3 ps in 17 / 19 of 350 starts at tt /
  ss, against 76 / 67). The shorter phase is kept, since the rows come from the model; the
  case stays a listed miss.
- **The tracking bandwidth read through lost locks** (old measurement): it kept reading when
  the loop left lock under the 2 LSB modulation (|H| up to 7.9), read from the first modulated
  cycle, and could not tell "no crossing" from "no lock"; the runs at sigma_e 3 ps had locked
  but lay under the -3 dB line at every frequency. Fix: the measurement fails on a lost lock
  or a slip under modulation, reads 3000 cycles after lock (the background trim settled) over
  24000 cycles a frequency, and fails when the response lies under the line at 0.25 MHz or
  never under it by 5.6 MHz; a first-order loop of known bandwidth checks it (within 1 %).
- **No fixed GAIN meets the tracking bandwidth.** At the reset GAIN 12 the figure is under
  0.25 MHz at every corner. Cause: the bang-bang detector's slope S (mean decision per ps)
  falls about 0.6x from sigma_e 0.5 to 3 ps and the corners add about 1.5x, more than the
  row's 2:1; the plan's 1.4 MHz at GAIN 12 assumed a detector without dither. GAIN 117 gives
  1.16 / 1.04 / 2.17 MHz worst at tt / ss / ff. An in-lock dither that held S within 9 % with
  GAIN 190 put every reading in 1.12-1.84 MHz but raised the hold after lock to 3.37-3.86 ps
  in the logic bench's cold starts; reverted. Open (row tracking_bandwidth).
- **A gain scaled by the measured decision slope meets the bandwidth but not the hold.** With
  CTRL.slope set (the lock dither in groups of four over ±8 codes, sib_slope averaging the end
  decisions, GAIN multiplied by the inverse slope) and GAIN 132, the model reads 1.11-1.87 MHz
  over sigma_e 0.5-3 ps at tt, ss and ff. Set at reset, the logic bench's ff cold start at
  N = 15 held 3.37 ps and tb_ctrl_auto's at N = 13 3.17 ps (limit 3). Cause: the strobe
  calibration's trim is -5 to +4 codes off at lock (1-2.5 ps of hold offset); in 140 model
  starts a corner the 256-cycle hold fails 10-16 % with the slope on and 8-11 % at the reset
  GAIN 12, and 0-1.2 % with the trim set ideal. So CTRL.slope is 0 at reset and the row stays
  open until the calibration's trim error is mended. Narrower lock dithers (±4, ±6 codes)
  lost lock under the bandwidth run's modulation; independent random draws read 10-15 % low;
  a faster background trim raised hold failures to 17-23 %.
- **The dithered strobe calibration left the trim -5 to +4 codes from its zero at lock** (sd
  1.6-1.8 codes over 140 model starts a corner; hold over 3 ps after lock in 8-16 % of them).
  Cause: the dither on the calibration's ordinary edges drives the integrator and widens the
  drift wander that the compared edge reads; decision noise and the calibration's length are
  the smaller parts. Fix: the calibration runs undithered (sd 1.1-1.3 codes, hold failures
  3.6-9.3 % of model starts a corner with the slope-scaled gain; tb_ctrl_auto's phases_N16
  passes). With it CTRL.slope = 1 and GAIN = 132 are the reset values. Not taken: four skips
  in seven (a bias growing with N, -1.8 codes at N = 19 at ss; the logic bench's ss cold start
  at N = 19 held 3.24 ps), the undithered calibration with the former reset values (logic bench
  holds 4.10 ps at tt N = 16), the fine gear in the calibration (biases up to 3 codes), the
  ordinary count replaced by its mean (+2.4 to +4.5 codes). A floor of about one code remains.
- **The hold after lock failed in 8-11 % of random cold starts** (hold share 0.079 / 0.110 /
  0.102 at tt / ss / ff, 420 fixed-seed model starts a corner, `benches/hold_share.py` with the
  controller of 207c6ad). Cause: the trim at lock lay 1.26-1.68 codes sd from the model's zero
  where the hold needs about one code; the third weight-1 update (gain about 1.25 on a spread of
  3.5 counts) left noise that the later 1/4 and 1/8 updates could not average out. Fix, partial
  (attempt 5 on the logic_bench row, commit 1d7dc74): nine updates weighted 1, 1, 1/2, 1/2, 1/4,
  1/4, 1/8, 1/8, 1/8: sd 0.97-1.36 codes, share 0.045 / 0.043 / 0.052, cold start 2.70 -> 2.84
  µs. The logic bench's fixed starts went from 1 failure to 2 (tt N = 18 3.76 ps and N = 19
  3.29 ps, ss N = 19 4.94 ps; 063ed11): its 21 starts are draws from a 4-5 % distribution. Not
  taken (the mirror, 420 starts unless stated): no coarse gear before the calibration with 10
  updates (2.2 / 4.4 / 5.1 % over 1400, but tb_ctrl_auto fails: without GEAR the first updates
  read diff 0 and the trim stops at 26-31 against the bench's zero at 36); 1, 1, 1/2, 1/4, 1/4
  and four at 1/8 (tb_ctrl_auto cold_N16 ends at trim 33 against 36); three weight-1 updates
  kept (5-8 %); a first update at weight 2 (+1 to +2 codes of bias); four or five skips, late
  or throughout (the noise grows with the skips as the signal does); the fine gear in the last
  updates, the compared count against half its number, |diff| clipped to 2-6 counts and a
  continuous DAC in the calibration (no gain). Open: a quieter detector (σ_e 0.5 ps gives under
  1 %), a finer strobe bit, or calibration time from a shorter bias wait.
- **Nine updates were near the limit of their plan** (design review C5, attempt 6 on the
  logic_bench row). Cause: in the plan of three skipped pulses, the compared edge and two
  ordinary edges, the ordinary edges follow the compared one before the pull has settled, and
  tracking holds their mean on the threshold, so the compared edge reads only 0.28 ps a code
  of trim error (a linear plan at β 0.47, `trim_study.plan_signal`); its decisions also carry
  the edge's wander (2 x compared sd 3.13 counts an update against 2.45 binomial). Each update
  then gave 0.94 counts a code against a residual of 3.0 counts, and nine updates at their best
  weights allow 1.08 codes sd, where the attempt reached 1.18 (`PYTHONPATH=.
  python3 benches/trim_noise.py slope`, tt, on a6e624a). Measured and not taken there
  (`benches/trim_study.py` on a6e624a, 420 starts a corner unless stated): a tenth update
  (schedule: 2.9 / 4.3 / 6.2 % at tt / ss / ff, 747 cycles, and the logic bench's ff start
  at 2.91 µs would exceed 3 µs), the mean of the last three or four trims (average: 4.3-5.7 % at
  tt and ss), the gear 1 or 2 in the late updates (gear, 140 starts: no gain), half the
  ordinary decisions as the reference (halfref: +0.7 / +0.8 codes of bias), the DAC's fraction
  spread over the four free cycles (dacpwm: no gain, also on the new plan), an in-lock trim
  skipping three pulses in five for 128 locked cycles (refine, 140 starts: 1 of 140 over 3 ps
  in the hold's window at tt, but 62 of 140 over 3 ps in the locked cycles before it). With
  the trim set at round(zero) the share is 0 at tt and ss, at +-1 code 0.7-4.3 %
  (`trim_noise.py ideal --starts 40`). Fix (commit 4cf700e and its weights, e28577b, after
  the merge of wt-c1r): eight ordinary edges a plan (12 edges),
  four compared decisions an update, seven updates, 336 cycles; the difference 8 x compared
  early - ordinary early moves a trim with six fraction bits by 18, 9, 6, 5, 4, 3, 2 / 64 code
  a count at the k-th fine update (about 1/(k g), g 3.6-4.3 counts a code); an update whose
  compared decisions all agree the same way as in the two before moves 4 codes and restarts
  the weights. The compared edge reads 0.49 ps a code and its decisions are binomial (7.95
  against 8.00): 4.36 counts a code against 7.96, 0.69 codes at best (trim_noise slope on
  4cf700e). Plans measured on the way (`trim_study.py plan`, tt, 4cf700e, weights 1/(k g)):
  two ordinary edges 3.6 % (1.10 sd), four 1.0 % (0.80), six 1.0 % (0.72), eight 0.7 % (0.70),
  four skips and four ordinary 0.7 % (0.73, mean -0.53). The weights 15, 7, 5, 4, 3, 2, 2 / 64
  left the trim short of its zero from the preset side (mean -0.16 / -0.22 / -0.76 codes) and
  1.43 / 1.67 % at ss / ff on wt-c1r's parameters; 18, 9, 6, 5, 4, 3, 2 read 0.24 / 0.95 /
  0.48 % at seed 1 and 0.24 / 0.71 / 0.24 % at seed 2. Without the coarse step the fine
  weights travel 12 codes where tb_ctrl_auto's zero is 20 from the preset (trim 27-31 against
  36); a coarse step on an agreeing update after one agreeing update fired in most of the
  model's starts and cost its overshoot (ss 1.43 % with 6 codes, 1.67 % with 4), after two
  agreeing updates ss read 1.19 % with 6 codes and 0.71 % with 4 (benches/hold_share.py on
  the working tree between 4cf700e and e28577b, the parameters before wt-c1r). On e28577b: `python3 benches/logic_bench.py` failures 0, hold_share_over3ps 0.0024
  / 0.0095 / 0.0048 at tt / ss / ff, cold start 2.868 µs (model), worst lock 2.94 µs (logic
  bench), relock 1.49 µs. The aim of at most 1 % of starts is met, at ss with one start to spare.
- **The model's figures started the controller with CTRL.slope = 0** whatever its reset value
  (figures.default_ctrl and ratio_change wrote the whole of CTRL). Fix: they take CTRL's reset
  fields plus enable and start.
- **The tracking bandwidth read 2.149 MHz at ff** (sign-off run of 38b4fbd, GAIN 132 with the
  parameters refitted at fef813b; ss 1.109). Cause: with the slope-scaled gain the corners still
  spread 1.94:1, mostly the strobe's step (0.57 ps a code at ss, 0.43 at ff), and GAIN 132 sat
  above the spread's centre. Fix: GAIN 121 at reset, the spread centred on √2 MHz: 1.026-1.932
  MHz at seed 7. The margins (2.6 % and 3.4 %) are inside the lock-in's spread over noise seeds
  (ss 0.961 at seed 3), so the row stays thin until the strobe's step is taken out (design.md,
  GAIN 121 at reset).
- **The tracking bandwidth read 2.133 MHz at ff** (sign-off runs on clean clones of 39591ce
  and 281912e; ss 1.101, tt 1.658). Cause: the same 1.9:1
  spread over corners; the strobe calibration's ninth update moved ff's seed-7 run from 1.93 to
  2.13. On the x4 bias's parameters (branch analog-c1c4) the quieter detector moves ss to 0.992
  at its noise estimate's σ_e of 1.159 ps, and GAIN 123 / 124 / 125 read ss 1.000 / 0.999 /
  0.999 and ff 1.952 / 1.964 / 2.032: no GAIN holds both ends. With the strobe's step set to
  0.5 ps a code at every corner (the parameters otherwise as committed) the same runs read
  1.421 / 1.194 / 1.597 at tt / ss / ff: the step is the spread. Not mended: the row is listed
  unmet (attempt 5); next, a strobe step that follows the ring's own delay.
  Since: with the x4 bias on main and the strobe calibration of design review C5, the row
  reads 1.465 / 1.018 / 1.850 MHz at the estimate's σ_e of 1.57 / 1.16 / 2.13 ps (CI
  rehearsal on a clean clone of 66af18a; 0.993 at ss before C5, clean clone of d4c7b61): met,
  with 1.8 % margin at ss; the spread over corners (the strobe's step) is unchanged, and
  design review R5's 1.15-1.75 MHz is missed at ss and ff (listed).

## Range over corners

- **The range missed at both ends** (fmax 4.575 GHz at ss, fmin 3.542 GHz at ff). Cause: the
  bias current (−14 %/+21 % at ss/ff) and the ideal ±20 % capacitors spread in the same
  direction, so the ring spread 1.7-1.9:1 at a code. Eight MOS-only bias variants were all
  −14 % or worse at ss. Fix: the ring's fixed and bank capacitance is PMOS gate capacitance,
  whose corner spread (−21 %/+32 %) runs the other way: fmin 2.43-2.52 GHz, fmax 5.65-6.15 GHz
  over tt, ss, ff (blocks bench, commit be5a310). Cost: injection now pulls less (beta 0.287 at
  tt with the same switch, listed as review-L1-beta).
- **The fine DAC bench had no operating point at ff.** Cause: the self-biased loops do not
  converge from a zero start. Fix: one DC sweep by continuation with start guesses. Still open
  with R and C at 1.2 (listed).
- **DAC step levels read up to 14 LSB wrong.** Cause: a run started from the operating point
  drifts with a time constant near 4 ns. Fix: 22 ns of settling, and the carry kick measured
  as a run with the carry against an identical run without it.
- **The mismatch copies put delvtrand on blank lines.** Cause: `"" in "Nn"` is true in Python.
  Fix: the device test checks the first character of a non-empty line.
- **The injection bench's band scan failed at ff** with "measure out of interval". Cause: its
  ideal 2.3 mA current source does not follow the corner, so the low bands ran too slowly for
  four crossings in 1.3 ns. Fix: three crossings in 2 ns.

## Model

- **The pulse moves the crossing itself.** The p0/p4 crossing nearest the reference at a pulse
  comes 6.6-9.7 ps earlier than the ring's settled phase; the loop bench's e[k] and the
  detector both see it. Without it the model missed the transistor step by 22 % at tt. Fix:
  the model carries the measured seen crossing beside P(e) (1.2 % on the previous ring).
- **The skipped-pulse strobe calibration cannot converge on that plant.** Cause: a skipped
  pulse shows the free-running crossing, a pulsed one the crossing shifted by c(0) ≈ −8 ps, and
  the calibration balanced the two at one threshold: the trim ran to code 0 and every model
  start ended in cal_fail. Fix: a drift-nulling rule (three pulses in six skipped; the first
  pulsed decision after them against the ordinary pulsed ones, weighted trim updates). The trim
  now lands within about 2 codes; cold start, relock, tracking_bandwidth and logic_bench still
  miss for other reasons and stay listed.
- **A slow walk stalled.** A walk of 1/16 period a step stalls where the pull equals the step.
  Fix: 1/8 period a step, a gap check, and a smoothed Fourier fit.
- **The fine threshold walk missed the threshold at ss.** Cause: the reference edge's own kick
  (about 0.24 ps) halved its 0.5 ps step. Fix: the walk spans the coarse bracket with the kick
  added to its step.
- **The model's band curves must come from the blocks bench's own run**, or the fresh-fit
  check compares unlike runs. Fix: both take the band bench `benches/ring_band.cir`.
- **Strobe calibration against the seen crossing.** Failed: in the model with the mirror every
  cold start ended in cal_fail (30 of 30 at each corner), the trim running to code 0. Cause:
  the calibration balanced the skipped edges' decisions (the free-running crossing) against
  the pulsed ones (the crossing a pulse moves by c(0), about -8 ps) at one threshold. Fix:
  compare the first pulsed decision after a skip with the ordinary pulsed ones (both carry the
  shift; their difference grows with the drift), one skip in four; skipped decisions kept out
  of the integrator. Still open: tb_ctrl_auto's cold, relock and phase cases fail with it.
- **Drift nulling with one skip in four.** Failed: tb_ctrl_auto's cold, relock and phase
  cases ended with the trim 6 codes from the offset's zero (42 against 36) or no lock; the
  model's trims spread over 8 codes (tt zero 11: 8-17) and lock checks failed. Cause: one
  skipped pulse displaces the compared edge by one cycle of drift, about 0.25 ps a code,
  and it was set against a single ordinary decision that carried the dither: 0.55 counts a
  code against a spread of 3.3 an update of eight. Fix: three skips in six (1.1-1.4 counts a
  code), the compared edge's early count against the two ordinary edges' over six plans, and
  the trim moved by the difference with weights falling from 1 to 1/8 code a count: trims
  within 2 codes of tb_ctrl_auto's zero on every case but one phase (4 codes), model tt
  trims 11-16 against 11.
- **The logic bench's hold measured the seen crossing.** Failed: cold_start_* reported |e|
  4-11.6 ps in lock. Cause: the case took the plant's e_s, which carries the pulse's shift
  c(e) (about -8 ps), while the specification's hold is the injection phase error against
  the zero-pull point. Fix: the harness adds the plant's error before the pull (e_inj_s) and
  the hold reads it.
- **early_arrival_sweep's fit began one decision late.** Failed: "the DAC does not step by a
  fixed +-g" once the tail's first DAC step came from a decision before the tail. Fix: the
  fit starts from the sample that holds every decision before the tail, and a skipped
  pulse's own decision counts as not integrated, as the controller does.


## Sign-off runs

- **The ss runs of `blocks` and `loop` gave no value in the sign-off run** although both ran to
  their end with every figure printed. Cause: the operating-point search tries d = 512 first;
  at ss that solve does not converge from ngspice's own start, and the bench's note of the
  miss quoted ngspice's message ("Error: Transient op failed ..."), which the sign-off reads
  as a failed run. Fix: the note says the miss plainly and names the run folder, without
  ngspice's text; the search itself is unchanged.
- **A planted fault's own check printed its catch phrase on a clean copy too** ("injection
  strength" in both the pass and the fail line). Fix: the pass line no longer carries it; the
  fault is told by the failure line ("differs from model/params").
- **The loop bench ran over its budget of 40 core-minutes a corner** (3288 / 2841 / 3072 s CPU
  at tt / ss / ff in the sign-off run of 38b4fbd). Cause: besides the step, zero-step and R1
  runs (1672 s at tt), the start code bisected the bands blind (six short runs) and ran two
  more at the band's ends, and the threshold's coarse sweep covered 64 ps in 17 probes
  (446 s at tt) where the flip came at the sixth. Fix: the band search starts at the
  committed parameters' band and runs it and the next, the first settled code is theirs, and
  the coarse sweep is six probes 2 ps apart around their threshold (six fine ones follow),
  with the wide sweep as a printed fallback: 2270 / 1806 / 2308 s at commit 3bec352 on a
  shared machine. Under the sign-off run's load tt may still exceed the budget: the step,
  zero-step and R1 runs alone were 1616 s of tt's 2270.
- **The loop bench's runs besides the step run did not come down to a quarter** (the aim for
  CI on two cores, design review M7). Cause: at 2.5 ps one reference cycle of the whole top is
  about 1,600 time points, and what the bench measures besides the step run takes about 70
  such cycles at tt: the zero-step run 20 (eight of them the step run's own pre-roll, run
  again), the calibration 24, the settled runs 16, R1 about 7. Trimmed, the calibration moved
  the loop's figures: with the injection fit over nine edges (ss, commit 08298e2) the
  zero-pull point read 0.07 ps earlier, the step run's hold 1.326 against 1.205 ps and model
  agreement 3.82 against 3.54 %. Fix so far: the zero-step run at 2.5 ps, R1's phase 0 from
  it and its other three runs ended after edge 2 where the pulse came: 70 % of the points at
  tt (design notes, The loop bench, Cost); the calibration and start runs as on main. Still
  open.
- **CI stayed over 180 CPU-minutes** (design review M7): the CI rehearsal on a clean clone of
  24255b6 took 298 CPU-minutes and 2842 s of wall on 8 cores (371 and 3682 s for f213cb5), so
  pinned to two cores it would need about 150 minutes against CI's 120. Cause: besides the
  cuts' limits above and in the design notes (the noise estimate at a third, the loop bench's
  other runs at 70 % of their points, the blocks bench without the estimate at two thirds),
  the parts that were not cut are a third of the whole: the 40-cycle step runs (2893 s), the
  flow bench (3457 s, its detailed routing about 1,500 s) and the planted faults (about
  1,180 s, each command on a clean and a patched copy). With the machine full the spec stage
  took 2261 s, the blocks bench's wall. Fix so far: the cuts and the shared core slots; still
  open (`review-M7-budget`).
- **CI stayed over 180 CPU-minutes after the second round of cuts** (design review M7): the CI
  rehearsal on a clean clone of 47e3807 took 251 CPU-minutes and 2559 s of wall on 8 cores, so
  the 45 minutes hold but two cores would need about 125 minutes. Cause: the cuts of this round
  (the zero-step window inside the loop run, one threshold sweep, the block decks, the carry and
  the check's start, the strobe deck, the flow's padding and track, the gate-level passes) took
  47 CPU-minutes; what is left is mostly runs whose length their figures need (loop_main
  3,415 s, which grew by the 13 cycles of the zero-step window; the other loop runs 2,381 s;
  the block decks 3,203 s; the flow 2,238 s; the noise estimate 1,051 s), and the cuts tried on
  them moved figures beyond their uncertainty (the entries above). Fix: none yet; a cut that
  large needs fewer runs, not shorter ones (`review-M7-budget`).
- **R1 runs cut to three reference edges would have missed a first pulse two cycles after
  enable.** Cause: injection is enabled half a cycle after edge 1, not at edge 0 (tt run of
  f213cb5: `inj_en` at 7.47 ns), so that pulse comes at edge 3. Found in the waveform before a
  run. Fix: four edges; a run ends after edge 2 and runs whole only where no pulse came.
- **The spacing seeds from seed 0's end moved seeds far beyond their spread** (tt, band 12,
  d = 462: seed 26's outputs 0.178 -> 1.148 ps, above the worst seed's 0.953; seed 1's ring
  0.007 -> 0.173 ps). Cause (not traced to the node): a restart from node voltages is not the
  run's own state (ngspice ignores `.ic` on the devices' internal nodes and solves them anew),
  and with mismatch the ring takes 3-4 ns to settle from it, as long as from the operating
  point: seed 1 restarted from its own state at 4 ns read 0.161 ps and came back to 0.011 ps
  only 3-4 ns later. Fix: not taken; every seed still
  runs 4 ns from its own operating point (`doc/design.md`, The blocks bench's cost).
- **The check's settled start at 5 ps stopped at ff** with "timestep too small" 27 ps into the
  run from the operating point (trouble with node ref); 20 ns at 5 ps then 6 ns at 2 ps had given
  beta_check 0.4902 at tt. Fix: the first run at the loop's 2.5 ps, which starts from the
  operating point at every corner in the loop bench's settled runs (16 ns, then 6 ns at 2 ps).
- **`.options klu` did not cut the block decks' CPU.** A 60 ns cut of the bias deck at tt
  read 27.7 s against 42.6 s on Sparse 1.3 once, then 42.6 s against 45.2 s with the order
  swapped (the same 12,014 time points); ring_inj read 154 s and the counter 217 s on KLU
  against 143 and 184 s in the CI rehearsal of 24255b6, with every figure unchanged. Cause: the
  BSIM-CMG evaluation, not the matrix solve, takes the time (as on the analog top: Kit and tool
  notes), and with the machine full one deck's CPU moves by a third from run to run. Fix: not
  used; the decks' cost is compared by their time points.
- **The counter deck at 4 ps steps moved its analog figures** (tt, the deck of 24255b6 with its
  step at 4 ps): 56,199 time points against 91,148, every code of the 15 cases unchanged,
  but capture_delay_ps 27.764 -> 27.943, capture_delay_close_ps 30.005 -> 30.175,
  power_uw_idle 0.8321 -> 0.8356 (+0.4 %) and the cases' capture delays up to 0.3 ps. Cause:
  the ideal taps' 10 ps edges at 2.5 points an edge. Fix: case 0 and the top-speed cases (which
  carry the listed miss counter-top-ss) stay at 2 ps; only the skew sweep's cases 1-12, which
  give the figures nothing but their codes, run at 4 ps (design notes, The blocks bench's cost).
- **The bias deck ended at 400 ns moved iref_ua at ff beyond its uncertainty** (commit
  381a84c, each corner by hand): -9.5 / -13.4 / -6.6 nA at tt / ss / ff against the 600 ns
  run, settle_ns +0.19 / +0.50 / +0.06 ns. Cause: Iref's tail (about 0.8 a 50 ns step after
  300 ns) leaves the 600 ns mean only 4-6.5 nA under the settled Iref at ff (7-11 at tt, about
  20 at ss), and that distance is the figure's uncertainty. Fix: the run ends at 500 ns (design
  notes, The blocks bench's cost).
- **ring_inj's zero-pull point at ff lies in the response's tail** (CI rehearsal of 24255b6 and
  since): the search takes the first rise of P through zero, which at ff comes between x = -100
  and -75 ps (P -0.082 and +0.014 ps), so zp_offset_ps reads -78.6 ps, beta 0.004 and
  p_fall_ps is measured a half period from there; at tt and ss the first rise is the working
  zero near +17 ps. Cause: P's tail wanders within 0.1 ps of zero and the search does not ask
  for a slope. Open: not changed with the deck's cost (a search for the steepest rise would move
  the three ff figures to the working zero).
- **The operating point tried with rshunt 1e9 first failed at ff** (design review M7's cut of
  the start code). At tt the first settled run's operating point (d = 617) fails with rshunt
  1e8 after 53 s of CPU and converges with 1e9 in 6 s, so 1e9 was put first for that solve;
  at ff (d = 452) 1e9 failed in 27 s of wall and 1e8 converged (`signoff sim
  signoff/siblingphase.toml loop --corner ff` on 33ac088). Cause: neither shunt converges at
  every code and corner. Fix: 1e8 first again (da69df5); no order holds at every corner.
- **The loop bench stayed over 1400 s of CPU a corner** (design review M7's share for it).
  With the zero-step window inside the loop run, one threshold sweep, shorter band runs and
  the injection run's tail cut, the bench's runs take 9.5-11.2 % fewer time points (about
  1,880 / 1,580 / 1,780 s at tt / ss / ff at the CI rehearsal's CPU a point, against 2,093 /
  1,770 / 1,995; design notes, The loop bench, Cost). Cause: loop_main alone is about 99,000
  points (1,030 s at tt), and the settled runs, the injection fit and R1 are lengths that their
  figures need (shorter settled runs move start_dac beyond its uncertainty at ff, a shorter
  injection fit moves the zero-pull point). Still open (`review-M7-budget`).

## Doubled wire loads

Runs of `make wireload` (`python3 benches/wireload.py`: blocks and loop at wire_scale = 2 at tt,
ss and ff through signoff sim, commit c4e04ff); the table is doc/wireload.md.

- **At ss the divider counts 17 where 16 is set.** The loop bench at ss stopped in its
  calibration: the injection run gave one pulse, then none ("pulses are not on every edge from
  edge 2 on"). In that run the window opens every 4.25 ns, 17 periods of the 4.0 GHz ring,
  against 4.00 ns in the same run of the sign-off run of 38b4fbd. The divider's own deck at ss
  gives the reference outside the window (margin -282.6 ps against 28.2 ps at 1x), ratio 0
  at N = 16, and 17 periods for /16 at 4.5 GHz; at tt /16 at 6 GHz counts 17 and the window
  margin falls from 59.4 to 20.9 ps, the release slack from 28.0 to 12.7 ps. No row of the
  loop at ss (lock, hold, DJ, model agreement) is measured at 2x. Cause not yet traced; open.
- **The divider's deck is rejected whole at 2x** (tt and ss): its top-speed sweep starts at
  the corner's top (6 / 4.5 / 7 GHz) and stops at the first step that fails; the deck takes its
  own branch for the missing edge, but the measure after it leaves ngspice's "Error: measure
  d2 ... out of interval" in the log, and the bench fails any deck whose log holds an "Error"
  line, so none of the divider's figures is printed (the window margin among them). At ff the
  first step fails without the message: fmax_ghz = 0 against 7.5 at 1x. Not fixed (the
  divider's deck and the bench runner are outside the wire-load change); the wire-load table
  shows the deck's own RESULT lines as rejected figures.
- **model_agreement misses at 2x: 77.25 % at tt, 49.45 % at ff** (5.86 and 5.13 % at 1x).
  The comparison runs the model with the committed 1x parameters against the 2x transistor
  loop. The pulse generator's delay grew with its loads (pulse centre 61.7 to 69.6 ps at tt),
  so the loop's zero-pull point (70.68 ps at tt) lies 5.8 ps from the model's (64.87 ps): the
  transistor edge settles near +0.9 ps of its own zero-pull point while the model, started
  from the same crossing, settles near -1.8 ps of its own; the 8.5 ps between them over the
  11.8 ps start is the 77 %. The loop itself locks in 3 cycles and holds 0.973 ps at tt, 1.467
  ps at ff. A model fitted at wire_scale = 2 would be needed to judge the row at 2x; not done.
- **The counter's top-speed case counts 4 at tt and 0 at ss where 10 are expected** at 2x
  (10 at tt and ff at 1x, 9 at ss); at ff it stays exact. Not yet traced (the case lies
  above the ring's range; see counter-top-ss).
- **The blocks bench's model guard trips at tt and ss**: the fresh fit's band edges move 0.5-0.6 %
  at tt and 0.5-0.7 % at ss (tolerance 0.5 %), its beta 11.9 % at ss (tolerance 10 %); at ff
  they stay inside (worst 0.96 of the tolerance). Its transistor figures stand; its model rows
  are the committed 1x parameters' at every corner and are not 2x figures.

## Logic flow and gate level

- **Setup missed by 2.58 ns at the slow library in the first routed run** (RTL of 13491a5,
  `flow/run.sh`). Cause: GAIN × slope, then × the DAC-gain scale, then the accumulator, all in
  one reference period (about 4.5 ns of logic in 4 ns, of which about 2 ns is left after the
  falling-edge CTRL.slope level). Fix: `sib_track` registers the products one rising edge ahead
  of the step and the gear selects among the registered products (commit 69bb8c2);
  `model/ctrl.py`'s `Track` mirrors it; a slope update in lock reaches the step two edges later.
  After it: setup +0.140 ns at the slow library (run build/f2 of the flow's development).
- **Setup missed by 94 ps in the div domain** (the same run). Cause: sib_refwatch compared the
  Gray code after its falling-edge stage, on the rising div edge: only div's low phase, one or
  two ring periods at 769 MHz. Fix: the first flop stays on the rising div edge, the compare and
  the `lost` flag move to the falling edge (commit 69bb8c2); the worst latency stays inside the
  three div periods of the reference-loss cases (2.48 div periods, `tests/logic/run_logic.py`).
  `model/soc.py`'s watchdog mirror follows the RTL.
- **The kit's KLayout DRC deck reports 17,575 markers and takes 45 minutes on one core**
  (routed block build/f2, RTL of 69bb8c2; the router's own check: 0). By rule: V4.M5.AUX.2
  5,544, LIG.LISD.S.7 3,756, V2.M3.AUX.2 2,772, V1.S.4 1,894, V0.S.1 1,873, LIG.SDT.S.8 934,
  V5.M6.AUX.2 582, 106 with no rule name, M1.S.6 50, M4.S.5 50, GATE.ACTIVE.S.4 8, M4.S.3 6.
  Cause, as read from the rules: the kit's own cells (LIG, LISD, SDT, V0, gate and active
  layers), the stock power grid's via arrays, which the AUX.2 rules want as wide as the metal,
  and vias and wires the router places under its own rules. Not fixed: a grid of
  minimum-width stripes might clear the AUX.2 markers (not tried). The bench with the deck
  timed out at its 60 minutes under `signoff sim`; the deck now runs only in `make flow`,
  outside CI, and CI's flow bench prints drc_violations as not measured (listed).
- **Attempt 2 on the deck's markers: a power grid drawn to the deck** (`flow/run.sh build/a2`,
  commit 31c24ac, the deck as one tile on one thread). The stock grid's via arrays were
  narrower than their metal (3 V2 cuts in a 90 nm M3 patch, 2 V4 cuts in a 0.12 µm M5 stripe,
  V5 inside a 0.288 µm M6 stripe), and its M1/M2 rails were joined by a row of 1,734 V1 cuts a
  rail. Fix: `flow/pdn.tcl` draws only the cells' M1 rails; `flow/pdn_straps.tcl` (the flow's
  POST_PDN_TCL step) draws M5 straps of the least width (24 nm, VDD/VSS pairs 96 nm apart every
  2.688 µm) and one V1-V4 stack at each crossing of a rail and a strap of its net, each cut as
  wide as the metal across it; the supply pins on M5, no M6 (pdngen has no via for a 24 nm M5
  strap, and its vias are narrower than its stripes). The floorplan alone: 0 markers in 28 s.
  Routed block: 8,727 markers, every AUX.2 marker gone (LIG.LISD.S.7 3,756, V1.S.4 1,887,
  V0.S.1 1,873, LIG.SDT.S.8 934, M1.S.2 125, M1.S.6 83, M4.S.5 34, V1.S.2 19, GATE.ACTIVE.S.4
  8, M4.S.3 7, M4.S.4 1); the deck took 1,286 s on one core (45 minutes with the stock grid);
  setup at slow +145 ps, hold at fast +19 ps, router check 0.
- **The markers in the kit's cells come from the cells.** Each of the 212 cells of the kit's R
  library drawn alone, 2 µm apart, and checked: 68 markers, all in a few cells. The 55 cells
  this design uses, laid in rows so that every ordered pair abuts once (rows alternately
  flipped): 1,674 markers, 110 times the count of those cells alone plus 22 GATE.S.1 from
  abutment. The routed block's counts match the instance counts exactly: TIEHIx1 and TIELOx1
  carry 4 LIG.LISD.S.7 and 1 V0.S.1 each, DFFASRHQNx1 LIG.SDT.S.8, V0.S.1 and 2 V1.S.4, AO211x2
  one GATE.ACTIVE.S.4. Every flop of the kit carries markers alone; DFFASRHQNx1 is its only flop with an asynchronous reset.
- **Attempt 3: one tie cell of each kind and no AO211x2** (commit 21ea4f5): 4,058 markers
  (V1.S.4 1,887, V0.S.1 936, LIG.SDT.S.8 934, M1.S.2 117, M1.S.6 96, M4.S.5 46, V1.S.2 19,
  LIG.LISD.S.7 8, M4.S.3 8, V5.M6.AUX.2 4, M4.S.4 2, V1.M1.EN.1 1), timing met, router check 0;
  but the gate-level cases could not run: with one shared tie-high net (SKIP_REPAIR_TIE_FANOUT)
  that net became the output port pready's, the reset synchroniser's first flop had D and SETN
  on it, and Icarus could not match that instance's SETN -> QN path, so every case was
  reported not run. Reverted (0c728de): tie cells one per tied pin again, AO211x2 kept unused.
  Result: 8,771 markers (`NUM_CORES=2 python3 benches/flow_bench.py --deck` on 0c728de:
  LIG.LISD.S.7 3,756, V1.S.4 1,892, V0.S.1 1,873, LIG.SDT.S.8 934, M1.S.2 134, M1.S.6 104, V1.S.2
  32, M4.S.5 30, V5.M6.AUX.2 10, M4.S.3 4, M5.S.5 2), of which 8,449 lie inside the kit's cells
  (937 TIEHIx1 and 2 TIELOx1: 4,695; 934 DFFASRHQNx1: 3,736; 18 V0.S.1 unassigned), about 98 at
  the strap stacks next to a cell's own V1 or M1, and about 224 the router's (pin-access VIA12:
  M1.S.2 110, M1.S.6 65, V1.S.4 24; M4 wires and VIA34/45: 32; V5.M6.AUX.2 10 and M5.S.5 2).
  Setup at slow +142 ps, hold at fast +19 ps, router check 0, gate_failures 2 (the RTL's own
  cold_start_tt), the deck 1,295 s on one core. Not tried: a tie fan-out limit that keeps a
  flop's D and SETN apart, stacks kept off placed cells' V1 and M1 (drawn after placement), a
  flow setting for the router's pin access (the kit's technology file is looser than the deck
  for M1 corner spacing and M4 parallel run and tip-to-tip).
- **The deck's tiles** (block build/a2, the deck's tile_borders(1.um) kept): one 1 mm tile runs
  GATE.AUX.2's 1 mm sizing of the gate layer in 13 s; with 34 µm tiles on 2 threads that rule
  had not finished after 8 minutes, with 34 × 68 µm tiles on 1 thread not after 13.9 minutes
  (both stopped: no count to compare). GATE.AUX.2 and ACTIVE.AUX.3 work at 1 mm, so no border
  covers the largest rule distance; the deck stays one tile, about 21 minutes on one core, which
  does not fit beside the gate-level passes in CI.
- **The manual path's recorded trace no longer matched** (`tests/test_ctrl_manual_trace.py`
  against the record of 7f26caf, after the watchdog's change of 69bb8c2). Cause: the deliberate
  change above: the falling-edge compare clears `lost` sooner after the reference returns, so
  STATUS.ref_lost_now reads 0 from line 10141 of the trace (the second run's reference stop)
  and the relock after it starts earlier; with 7f26caf's sib_refwatch the present RTL gives the
  old record line for line (checked). Fix: the record made again at 69bb8c2 by its generator
  (`tests/logic/manual_trace.py --record --commit 69bb8c2`, `tests/logic/manual_69bb8c2.trace`).
- **Setup missed by 15 ps at the slow library after the calibration's weighted update**
  (`NUM_CORES=2 python3 benches/flow_bench.py` on e28577b: setup slack -0.0151 ns, TNS -0.298
  ns; +0.166 ns in the sign-off record of 281912e). Cause: `early_n`, captured on the falling
  edge, reached `u_sc.tacc` through the update's product (the difference times a weight of up
  to 18), the sum, the clamp and the rounding in half a period (-14.9 ps), and the buffer tree
  of its larger fan-out took `u_slope.gacc`'s half-period path to -15.1 ps. Fix (commit
  e512e5c): the sums for `early_n` 0 and 1 and the coarse step's up and down are each clamped
  and rounded from the rising edge's registers, and `early_n` only selects one; the same
  arithmetic, the mirror unchanged. After it: setup +0.1447 ns, TNS 0, hold +0.0193 ns, area
  1283.64 µm² against 1256.27, 10,837 cells against 10,535 (the same bench on e512e5c).
- **The flow bench over design review M7's share: the router's passes did not get cheaper**
  (the flow on 217538b's RTL, `flow/run.sh` in development folders beside one another, machine
  about half full; each figure is the router's first pass, of about 500 s of CPU, which it runs
  twice whatever its count). Cause: a pass's CPU is the maze search over the router's grid, the
  same whatever the settings tried; only pin access (cells abutting) and the passes after the
  second (M2 signal wires over the straps' pads on the rail's track) came from the layout. Tried
  and dropped, against the padded flow (8:40, 2,106 violations): the highest routing layer M5
  (8:49, 2,138); 45 % utilisation with the rail's track removed (7:46, 1,858; 169 violations
  after the second pass, one left after the fifth when stopped); padding only in detailed
  placement (9:10, 2,329; the router 1,687 s against 1,351); two sites of padding in detailed
  placement (8:39, 1,949; the router 1,334 s). Taken: one site of padding in detailed
  placement and two in global placement, and no M2 track on the rails (`doc/design.md`, The
  flow bench's cost): the router 1,037 s. The first two passes stay at about 460 s each.

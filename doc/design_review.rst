Design review table
===================

Every finding of the five reviews: the plan's review (R1-R11), the project's second reading
of the plan (S1-S3), the review of the first loop (L1-L10), the review of the corners
(C1-C8, read on main at 13491a5) and the review of the margins (M1-M9, read on main at
f213cb5). Each row gives the failing
case, its severity, the fix (or the reason for none), the test or run that covers it, and its
state. Severity: **high** loses lock or a binding row; **medium** costs margin on a row or
hides a fault; **low** costs time or clarity. State: **met** (the test ran in full and
passed), **open** (the test ran and misses, or runs only in part; listed in
``signoff/pending``), **not built** (the part or its test does not exist yet; listed in
``signoff/pending``). A figure names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1 window placed by counting from a reference-timed restart
     - tt, N = 16, ring 0.1 % slow, first counted p0 edge 180 ps after ``sync``: the next
       reference edge falls outside the window for about 940 cycles
     - high
     - ``sync`` retimes the reference on p4 so the count restarts on the p0 edge nearest
       the reference; ``win`` spans ±T/2 around the edge due; the model carries the window
     - divider bench ``benches/divider.cir`` (ref-to-clk skew swept over a period); loop
       bench four-phase runs at tt (``first_pulse_cycles_worst``); twelve phases × three
       residuals as a make target outside CI
     - open at ff: the divider bench now takes its clocks from sib_outbuf taps and keeps the reference inside the window at every skew, margin 59.4 / 28.2 / 80.9 ps at tt / ss / ff (sign-off run on a clean clone of 38b4fbd); ``make r1`` gives the first pulse after 1 cycle in all 36 runs at tt (commit 1555c5a; 3 of 36 failed before the divider's mend, commit 36c0ec0) and at ss (clean clone of 38b4fbd), and at ff no pulse in 5 of 36 runs (210-300° at residuals 0 and +0.4 %, same tree): not yet traced (listed)
   * - R2 ``early`` captured by its own launching edge
     - ss, ``early`` moving 60-150 ps after the reference, inside the routed clock's
       insertion delay: some integrator bits take the new sign, some the old
     - high
     - capture ``early`` on the falling edge; launch codes from the falling edge; constrain
       the ports in the flow; the model carries the latency
     - logic bench (RTL): ``early``'s arrival swept 0 to 400 ps, DAC steps exactly ±g, no X;
       gate-level run with the routed delays comes with the flow
     - met on RTL and gates: the logic bench's arrival sweep gives identical outputs for arrivals 0-400 ps on the RTL (commit 7f26caf) and on the routed netlist at the slow and the fast SDF (gate bench, routed block of ``signoff sim signoff/siblingphase.toml flow`` on ea58faf); ``early`` is constrained at 0-400 ps after the rising edge and captured on the falling edge in ``flow/sib_ctrl.sdc``, setup slack +0.140 ns at the slow library and hold +0.019 ns at the fast (same run)
   * - R3 hold-in after a 16-cycle count
     - N = 19, β = 0.3: a 0.33 % count error drifts 13 ps a cycle against P_max ≈ 10 ps
     - high
     - fractional count (eight phases captured at the window's edges); hand-off budget
       T_ref·\|δ\| ≤ ½·P_max(β_min); P(e) over the whole period; lock needs 64·N edges
     - blocks bench P(e), P_max; model cold start and relock over ≥ 200 phases with the
       worst residual: zero slips
     - open: P(e) over the whole period fitted by ``make model`` (runs at fef813b); the model's cold start over N = 13-19 and 200 phases has no slip and no failure at tt, ss and ff (sign-off run on a clean clone of 38b4fbd); the model's own hand-off check, codes frozen at the worst residual plus one LSB with no pull-in, still counts 56 / 49 / 67 slips (L9)
   * - R4 tracking gain cannot slew out the hand-off error
     - 8.7 LSB of hand-off error at 0.012 LSB a cycle: 710 cycles, cold start 3.9 µs
     - high
     - hand off within about 1 LSB (fractional count); gears ¼ → 1/16 → tracking gain
     - model ``cold_start_us`` and ``relock_us`` at every corner, N = 13 to 19
     - met: the pull-in before the hand-off, gears ¼ → 1/16 → tracking gain, fractional counts; ``cold_start_us`` 2.700 and ``relock_us`` 1.188 at tt, ss and ff (sign-off run on a clean clone of 38b4fbd)
   * - R5 bandwidth not held by DAC-gain scaling alone
     - detector gain ∝ 1/σ_e and loop ∝ 1/β: 0.84 to 2.27 MHz over corners
     - medium
     - zero-mean strobe dither ±3 ps sets the detector gain; β held 0.5-0.75; gain scaled by
       the counted DAC gain
     - model ``track_bw_mhz`` at tt, ss, ff at the same run's noise estimate of σ_e (blocks bench); studies over σ_e 0.5-6 ps in doc/design.md
     - open: the gain is scaled by the counted DAC gain and by the detector's measured decision slope (CTRL.slope), which removes the spread over σ_e; GAIN 121 at reset centres the corners' spread; with the x4 bias (C1) the estimate's σ_e is 1.57 / 1.16 / 2.13 ps and ``track_bw_mhz`` reads 1.465 / 1.018 / 1.850 MHz at tt / ss / ff with C5's calibration (CI rehearsal on a clean clone of 66af18a): the row's 1-2 MHz met, R5's 1.15-1.75 missed at ss and ff (listed: review-R5-band); before C1, at the noise estimate's σ_e (4.80 / 3.91 / 5.11 ps) ``track_bw_mhz`` reads 1.658 / 1.101 / 2.133 MHz at tt / ss / ff (sign-off run on a clean clone of 281912e; 1.514 / 1.068 / 1.896 at 3bdc809, before the strobe calibration's ninth update): neither the row's 1-2 MHz at ff nor R5's 1.15-1.75; the strobe's step, 0.57 ps a code at ss against 0.43 at ff, is the spread left (listed: ``siblingphase:spec:tracking_bandwidth``, review-R5-band)
   * - R6 edge held at the strobe threshold, not the zero-pull point
     - ss, strobe offset 2 ps and one LSB of dither: \|e\| reaches 3.8 ps
     - high
     - strobe trim in ≈ 0.5 ps steps calibrated after lock (skipped pulses); DAC LSB ≤ 0.025 %
     - loop bench: zero-pull point and threshold on transistors set the strobe code, then
       ``hold_*``; a run trimmed 2 ps wrong recovers (logic bench, model)
     - met: the loop bench sets the strobe code on transistors (21 / 24 / 25, threshold to 0.40 ps at each corner, CI rehearsal on a clean clone of 66af18a); ``sib_strobecal`` calibrates undithered after lock with eight ordinary edges a plan (C5): its trim lands 0.76 / 0.71 / 0.75 codes sd from the zero over model starts (``python3 benches/logic_bench.py`` on e512e5c), the logic bench 0 failures and the gate bench 0 (same CI rehearsal); 1.1-1.3 codes sd and 2 failures before
   * - R7 no tracking headroom, no rail handling
     - nearest band leaves 0.1 step of headroom: 10 °C of warming uses it; a wrapping
       integrator steps 14 %
     - high
     - nearer of bands k and k+1; DAC span ≥ 1.3 × largest step + ±3 %; saturating
       integrator with a rail flag that ends lock and starts a bounded relock; GAIN clamped
     - logic bench: ``early`` stuck 2^16 cycles, GAIN at its extremes; model temperature
       ramps at 0, 40, 105 °C
     - open: logic bench (RTL): ``early`` stuck both ways (clamp, rail flag, no wrap, bounded relocks then cal_fail) and GAIN at its extremes pass on synthetic parameters (commit 7f26caf); temperature ramps in the model not run
   * - R8 loss of the reference freezes the controller
     - reference stopped 10 µs while locked: STATUS keeps ``locked``, APB never answers
     - high
     - watchdog on ``div`` turns injection off, clears ``locked``, sets sticky ``lol`` and
       ``ref_lost``; APB on its own ``pclk``; full relock on return
     - logic bench: reference stopped 1 and 10 µs, restart at a random phase with a 100 ps
       runt
     - met on the logic bench with the committed parameters: injection off 2.05-2.08 div periods after the lost edge, STATUS readable, relock 1.28-1.29 µs after stops of 1 and 10 µs (sign-off run on a clean clone of 38b4fbd); on the routed netlist at the slow and fast SDF (gate bench, development run build/f2 on 69bb8c2): injection off 1.58-1.64 div periods after the lost edge, relock 1.28-1.29 µs; the watchdog's compare moved to the falling div edge for timing (commit 69bb8c2), worst latency 2.48 div periods (``tests/logic/run_logic.py``)
   * - R9 bank budget ignores the ±20 % capacitor spread
     - bank sized to 2.0:1 reaches 3.40 GHz at ff with cap_scale 0.8
     - high
     - ratio budgeted per code; bank sized at ff with 0.8 and checked at ss with 1.2
     - blocks bench ``fmin_ghz`` (ff), ``fmax_ghz`` (ss), steps, overlap at each corner
     - met: the bank and fixed node capacitance are PMOS gate capacitance, whose corner spread cancels the devices' and the bias's: fmin 2.515 / 2.521 / 2.430 GHz, fmax 6.058 / 5.649 / 6.151 GHz at tt / ss / ff, largest step ≤ 7.15 %, overlap ≥ 62.7 % (blocks bench, commit be5a310)
   * - R10 loop start and e[k] measure the model's error
     - model's settled code 0.1 % off: e held at 5-13 ps through all 40 cycles
     - high
     - bias on from the operating point; pre-roll with injection and tracking; 20.8 ps
       reference delay; e[k] against the measured zero-pull point
     - loop bench ``zero_step_err_ps`` < 1 ps; the 20.8 ps step at tt, ss, ff
     - open: with the x4 bias (C1) the 20.8 ps step locks in 3 / 2 / 3 cycles and holds within 0.926 / 1.310 / 1.476 ps at tt / ss / ff (the step at edge 21 after the zero-step window, CI rehearsal on a clean clone of 47e3807; 0.629 / 1.205 / 2.019 ps with the step at edge 8 on 24255b6), and the zero-step window holds 0.504 / 1.488 / 1.482 ps against 1 ps at the loop's 2.5 ps from the step run's own code (both rehearsals; 0.630 / 1.413 / 1.692 ps at 1.25 ps on 66af18a); before it 1.704 / 1.628 / 1.000 ps and 1.222 / 1.266 / 1.208 ps (sign-off run on a clean clone of 38b4fbd); a loop run at ss on commit 9ab83ce held 0.675 ps before the buffer and divider changes (listed)
   * - R11 simulation budgets do not add up
     - 450 transistors × 160,000 steps ≥ 12 min; blocks 33-60 core-min a corner
     - medium
     - loop bench measures only what the loop needs; larger steps where checked; budgets
       with the device count
     - every run prints transistors, time points and CPU; README records CI's wall time
     - open: every run prints transistors, time points and CPU; under the sign-off run's load (clean clone of 3bdc809) the loop bench took 3220 / 2827 / 2903 s of CPU at tt / ss / ff (budget 2400; 2270 / 1806 / 2308 alone, commit 3bec352) and the blocks bench 53.8-55.3 CPU minutes a corner with the noise estimate (budget 30); the whole CI 274 CPU minutes and 2771 s of wall. Now (CI rehearsal on a clean clone of 24255b6): every run's CPU is its process's own rusage (ngspice's analysis time covered only a deck's last analysis), each command bench prints ``bench_cpu_s`` and ``bench_wall_s``, and CI prints its CPU beside its wall: 298 CPU-minutes and 2842 s; on 47e3807, 251 CPU-minutes and 2559 s (listed: review-M7-budget)
   * - S1 start-up outside the window
     - hand-off several LSB off: a ``sync`` at +110 ps drifts past +125 ps before injection
       pulls it in; the detector then compares against the wrong edge
     - high
     - keep ``win`` open from ``sync`` until injection has settled, then restart the divider
       on the settled edge; cold start run over a whole period of starting phases
     - model ``cold_start_us`` over ≥ 200 phases; logic bench cold start
     - met: the sequencer keeps ``win`` open from ``sync`` while injection settles and pulls the edge in from the late side before the hand-off (PULL); the model's 200-phase cold start 2.700 µs at every corner, no slip (sign-off run on a clean clone of 38b4fbd)
   * - S2 strobe calibration gets too few decisions
     - one skipped pulse in 32 over 64 cycles: two decisions, each barely better than a coin
     - high
     - at start-up skip every second pulse, no dither on the compared samples; lock only once
       the trim has converged to 0.8 ps, inside 3 µs
     - logic bench cold start; model cold start
     - open: ``sib_strobecal`` nulls the drift (three pulses in six skipped), undithered; the model's cold start meets its row, but the trim's error at lock (sd 1.1-1.3 codes) leaves 3.6-9.3 % of model starts holding over 3 ps and one logic bench case (listed as logic_bench)
   * - S3 count and captured phases disagree by one period
     - a p0 edge close to the reference edge: the gate and the capture decide differently,
       0.39 % at N = 16
     - high
     - the capture cell ``f1`` chooses the count path, so they agree by construction
     - counter bench, reference swept over a ring period (``worst_frac_err``)
     - open: worst 0.112 period at tt, 0.013 at ss over 12 skews (blocks bench, commit
       d730691); a finer sweep near the code boundaries is still to run
   * - L1 DJ from one edge
     - tt, cycles 16-40: ck4 falling lands 6.4 ps early at each injection; dj_pp 8.33 ps
     - high
     - an injection that pulls both halves alike, or buffers that follow the pair's crossing;
       DJ budget ≤ 3.8 ps at ss
     - loop bench prints ``dj_pp_ps`` and names the worst edge at each corner
     - met: a 23 ps pulse at tt (10-fin width line) and the loop bench's fit from the first pulse: DJ 3.569 / 4.463 / 3.005 ps at tt / ss / ff, worst edge ck4 falling (sign-off run on a clean clone of 38b4fbd); the plan's aim of 3.8 ps at ss is not reached (the DAC toggling between two codes adds about 1.1 ps)
   * - L2 range misses at both ends
     - fmax 4.574 GHz at ss, fmin 3.541 GHz at ff
     - high
     - cut the corner spread (bias tracking the capacitors) or widen the bank to about 3:1
     - range rows at three corners (fmax ≥ 4.99 GHz at ss, fmin ≤ 3.10 GHz at ff) and at the
       crossings
     - met: see R9; the crossings cover 3.25-4.75 GHz with the 5 % margin everywhere (``doc/crossings.md``)
   * - L3 strobe trim at its low end
     - tt needs code 15 of 63; ss unknown
     - medium
     - re-centre the strobe's fixed delay: code 24-40 at tt, ≥ 8 from either end at ss, ff
     - loop bench prints ``strobe_code`` at each corner
     - met: strobe code 24 / 25 / 26 of 63 at tt / ss / ff (sign-off run on a clean clone of 38b4fbd); tt sits at the low end of its 24-40 aim
   * - L4 threshold found to ±2 ps
     - the sweep walks 2.1 ps a cycle: ±2 codes of strobe uncertainty
     - medium
     - finer walk near the threshold, or bisection
     - ``threshold_resolution_ps`` ≤ 0.5 at each corner
     - met: threshold found to 0.39 / 0.19 / 0.40 ps at tt / ss / ff (sign-off run on a clean clone of 38b4fbd)
   * - L5 benches tuned to tt
     - ring_inj at ff reads β = 0.015; finedac finds no operating point at ff; loop refuses
       ss and ff
     - high
     - every bench finds its own operating point at the corner; block benches driven by real
       neighbours
     - ``blocks`` and ``loop`` exit 0 at tt, ss and ff
     - open: ``blocks`` and ``loop`` ran to their end at tt, ss and ff (sign-off run on a clean clone of 38b4fbd); the divider bench takes its clocks from sib_outbuf taps; ``benches/ring_inj.cir`` still uses an ideal current source and pulse (it reads β 0.004 at ff) and the counter bench ideal clocks (listed)
   * - L6 loop bench does not fit CI at three corners
     - 35 min wall at tt; 12 ngspice processes on 8 cores pass 120 min
     - high
     - lock and hold at a larger step checked against 1.25 ps; DJ from a short run at 1.25 ps;
       band by bisection
     - every bench prints its CPU; README records CI's wall time; one comparison run in
       ``doc/``
     - open: lock, hold and DJ at 2.5 ps: the in-lock (zero-step) run moved from 1.25 ps on the step check (e[k] within 0.27 ps, DJ 4.10 against 4.15 ps at tt) and on the zero-step run at both steps (tt: DJ 3.158 against 3.187 ps, zero-step error 0.504 against 0.630 ps, commit 1884bbf against main at f213cb5; ss: DJ 4.427 against 4.439 ps; ff: the run at the step run's own code reads DJ 3.666 ps, over the step run's 3.185 ps, and sets ``dj_pp_ps`` there; ``doc/design.md``, The loop bench); the band search and the threshold's coarse sweep start from the committed parameters (commit 3bec352); the loop bench took 2304 / 1938 / 2158 s of CPU at tt / ss / ff in the CI rehearsal of 24255b6 and 2054 / 1800 / 1942 s in that of 47e3807, the zero-step window now inside the loop run (see R11 and M7; listed: review-M7-budget)
   * - L7 loop figures lost to numpy 2
     - the bench stopped on ``np.trapz`` after the loop run
     - high
     - ``measure.mean_power`` with ``np.trapezoid``; every measurement a bench calls has a
       unit test
     - ``tests/test_measure.py`` (pytest, ``make test``)
     - met: ``mean_power`` tested on a known square current (commit 0efd7b0)
   * - L8 DAC major carry not in the hold budget
     - a carry leaves about 5 fC and settles in 3.6 ns; tracking crosses 511/512
     - medium
     - measure the kick on transistors and budget it in hold and DJ
     - blocks bench prints the worst carry's phase kick at each corner
     - open: the worst carry kicks 1.649 / 1.862 / 1.290 ps at tt / ss / ff with the x4 bias (CI rehearsal on a clean clone of 66af18a; 1.66 / 1.85 / 1.31 ps on 38b4fbd); carried in the budget table of ``doc/design.md``, where hold's worst-case sum (4.4 ps) is over the row's 3 ps (listed)
   * - L9 injection pulls a late edge four times less
     - P_max 23.7 ps early, 5.6 ps late (ring alone, tt)
     - high
     - hand-off budget uses the late side
     - model hand-off at −0.14 % and at the count's worst residual: no slip, each corner
     - open: the sequencer's pull-in enters the pull from the late side before every hand-off (model cold start: no slip); ``make model``'s own hand-off check without the pull-in still counts 56 / 49 / 67 slips at tt / ss / ff (runs at fef813b)
   * - L10 house style and standing alone
     - long block headers, two document folders, README citing shared files
     - low
     - reasons beside devices; rationale in ``doc/design.md``; one ``doc/`` folder
     - none by script; read at the next review
     - open: SPICE blocks and benches keep no header block, reasons beside devices, rationale in ``doc/design.md``; one ``doc/`` folder; the README stands alone
   * - C1 random jitter set by the reference current, not by the ring
     - rj_ps 3.54 / 2.83 / 3.85 ps at tt / ss / ff (limit 3 at the worst corner); at ss the
       bias's and the DAC's devices reach vring 23 dB above the ring's own devices
     - high
     - a larger reference current, or a filtered mirror gate with a start-up bypass, so that
       the vring path lies at least 10 dB under the ring's own devices
     - blocks bench prints ``rj_ps`` at every corner; ``make isf`` at the worst corner shows the
       split
     - mended: Iref ×4 and NPTOP's and NPC's gate on a 10 kΩ / 20 pF low-pass with a timed
       start-up bypass (commits 1e8b91c, 3a4d05c; ``doc/design.md``, Bias and the DAC's mirror
       noise): rj_ps 1.31 ps at ff, the ring's own devices 0.23 ps and the vring path 1.29 ps
       (``SIGNOFF_CORNER=ff python3 benches/isf.py`` on 1777985); the blocks bench's estimate
       0.943 / 0.732 / 1.312 ps at tt / ss / ff (CI rehearsal on a clean clone of d4c7b61), the
       row and its stretch met; 3.542 / 2.831 / 3.848 ps before
       (sign-off run on a clean clone of 3bdc809). The aim of 10 dB under the ring is not met:
       vring +27.9 / +12.6 / +8.2 dB over it at 1 / 10 / 30 MHz (listed: ``review-C1-vring``)
   * - C2 the divider's decode has no slack at ss
     - sib_divider alone at ss, N = 16, 4 GHz: the 15→16 ripple ends 0.2 ps before the window
       flop evaluates; with 2× wires the divider counts 17
     - high
     - a decode that does not wait for a whole ripple (preset to 32 − N and an all-ones
       detect, or another structure); at least a quarter period at ss with 2× wires
     - divider bench prints ``divider_slack_ps`` for N = 13 to 19 at every corner, 1× and 2×
     - not built: the divider bench prints no decode slack yet (listed: ``review-C2-divider``)
   * - C3 no injection pulse from 5 of 36 starting phases at ff
     - ``make r1`` at ff, 210-300° at residuals 0 and +0.4 %
     - high
     - trace one run at ff, 240°, residual 0, with the divider's and pulse generator's nodes;
       mend at the cause
     - ``make r1`` at tt, ss and ff; the divider bench's skew sweep on a 10 ps grid
     - open: listed as ``review-R1-full`` (5 of 36 at ff, clean clone of 38b4fbd)
   * - C4 the DAC's major carry at the slow corner's lock code
     - at ss the loop locks at d = 510.4, 1.6 LSB under the 511/512 carry, which kicks the
       phase by 1.85 ps; the hold budget's worst-case sum is 3.9 ps
     - medium
     - segment the DAC's upper bits (thermometer) so that no code step kicks more than 0.5 ps
     - blocks bench ``carry_kick_ps`` over every carry and segment boundary, both directions,
       lowest and highest band, each corner; the hold budget in ``doc/design.md``
     - open: listed as ``review-L8-carry`` (1.66 / 1.85 / 1.31 ps, clean clone of 38b4fbd)
   * - C5 the strobe trim's error at lock sets the logic bench's miss
     - logic bench cold start at tt, N = 18, holds 3.76 ps; 6-9 % of 140 model starts a
       corner hold over 3 ps
     - high
     - more decisions per trim step near the end of the calibration, inside the 3 µs cold
       start
     - logic bench; the share of model starts holding over 3 ps at each corner
     - mended in the RTL and the model (commits 4cf700e, e28577b): the calibration's plan
       has eight ordinary edges after the compared one (two before), so the compared edge
       reads 0.49 ps a code against 0.28; four compared decisions an update, seven updates
       weighted about 1/(k g), coarse 4-code steps while three updates in a row agree;
       336 cycles. ``python3 benches/logic_bench.py`` on e28577b (wt-c1r's parameters):
       failures 0, ``hold_share_over3ps_<corner>`` 0.24 / 0.95 / 0.48 % at tt / ss / ff
       (0.24 / 0.71 / 0.24 % at seed 2; 4.5 / 4.3 / 5.2 % at 063ed11), trim error sd 0.76 /
       0.71 / 0.75 codes, cold start 2.868 µs (model), 2.94 µs (logic bench);
       ``NUM_CORES=2 python3 benches/flow_bench.py`` on e512e5c: gate_failures 0 at the slow
       and the fast SDF, setup slack +0.145 ns
   * - C6 the counter's top-speed case runs faster than the ring can
     - counter-top-ss counts 9 and 8 where 10 and 9 are due at a 105 ps clock, above the
       ring's top at every corner
     - low
     - run the case at each corner's own ring top plus 10 %
     - counter bench at 1× and 2×
     - open: listed as ``counter-top-ss``
   * - C7 the model imports the benches
     - model/fit.py and model/check.py put benches/ on ``sys.path`` and import sib_bench
     - low
     - benches/ a package above the model; fit and check beside the benches; sib_bench.py
       split by bench family
     - ``tests/test_imports.py``: no module of model/ imports benches, no Python file touches
       ``sys.path``
     - closed (commits 6d9b58f, b0a54d1): benches/ a package (``benches/__init__.py``) that
       imports the model; fit and check are ``benches/fit.py`` and ``benches/check.py``;
       sib_bench.py the entry of ``blocks``, ``loop`` and ``r1`` over common, startcode,
       calibrate, loop_runs, r1, blocks, mismatch and carry (code moved; the band deck's lines
       one function that isf.py shares); every script runs as a module from the root
       (``python3 -m benches.sib_bench loop``), pytest finds the root through ``pytest.ini``;
       the logic bench prints the same cases, failures (2: cold_start_tt, cold_start_ss) and
       shares (hold_share_over3ps 0.0333 / 0.0452 / 0.0214 at tt / ss / ff) as before (``python3 -m benches.logic_bench`` on f7df7ac,
       ``python3 benches/logic_bench.py`` on 0f61635)
   * - C8 DJ is the injected cycle's edges
     - zero-step runs at N = 16: the injected cycle carries ck4 falling 2.96 / 1.97 / 1.35 ps
       early at ss / tt / ff; every other cycle lies within 0.9-1.0 ps pp
     - medium
     - an injection that moves the pair's crossing without skewing its halves, or outputs
       that follow the pair's crossing (not built; the row is met)
     - loop bench prints the injected cycle's worst edge error beside ``dj_pp_ps``
       (``dj_inj_cycle_err_ps``, and ``dj_other_cycles_pp_ps`` for every other cycle)
     - open, the test built: at ss the injected cycle's ck4 falling lies 2.960 ps early and
       the other cycles' means within 1.115 ps pp, beside dj_pp_ps 4.456 ps
       (``SIGNOFF_CORNER=ss python3 benches/sib_bench.py loop`` on 406f079 with the print; the
       pp over the other cycles' means computed from the same run's zero-step waveform); tt
       and ff come with the next sign-off run; the fix is not built
   * - M1 a re-enable leaves the ring current 12-28 % off through the band search
     - ss, d = 512, bias and DAC alone, ``bias_en`` low for 100 / 200 / 500 / 1000 ns: at the
       end of the 64-cycle bias wait the current is −653 / −1000 / +142 / +9 LSB off (ff,
       100 ns off: −471); the timers tb and tk discharge only through RTB and RTK, so after a
       short off the bypass never conducts and the mirror gate returns through RF·CF alone
     - high
     - the timer nodes cleared while ``en`` is low, or a sequencer that keeps ``bias_en`` low
       long enough after a disable; the model's plant settling as the circuit does
     - the bias deck's re-enable after 100, 200 and 500 ns off at ss and ff, judged at 0.5 LSB
       by the end of the bias wait; a logic-bench case of disable and enable within 1 µs that
       locks within the cold-start row
     - not built (listed: ``review-M1-reenable``)
   * - M2 the relock figure is the best case of its sequence
     - ``figures.relock`` writes the new ratio at a boundary of the lock detector's window; a
       start elsewhere waits for the window in flight: 1.19 to 1.42 µs over the write's place
       in the model, 1.49 µs in the RTL's case, against the row's 1.5 µs; the row reports
       1.188 µs
     - high
     - a start aborts the lock detector's count window; the figure is the worst over every
       place of the write in the window
     - ``relock_us`` swept over the window's places at each corner; the RTL's relock case at
       the worst place
     - not built (listed: ``review-M2-relock``); the README and the datasheet give relock as
       the worst of the project's runs, 1.49 µs in the RTL's case, beside the 1.188 µs of the
       window's boundary
   * - M3 the slow corner's tracking bandwidth lies inside its own seed spread
     - ``track_bw_mhz`` 1.018 MHz at ss against 1 MHz, from one noise seed whose spread is
       about 4 %; the dither is set in strobe codes, whose step differs by corner
     - medium
     - the dither set in time from the calibrated strobe step; the gain centred geometrically
       in 1-2 MHz
     - the figure as the worst of at least five seeds at each corner, within design review
       R5's 1.15-1.75 MHz, the row's 1-2 MHz met
     - not built (listed: ``review-M3-seeds``)
   * - M4 the slow corner locks 5 LSB from the DAC's major carry
     - the ss loop of 3dc7f89 settles at d = 516.7; the 511/512 carry kicks 1.862 ps; the hold
       budget puts a crossing at hold 3.07 ps and DJ 6.3 ps
     - medium
     - the DAC's upper bits segmented, decoded in the RTL (design review C4); until then a band
       choice that keeps the settled code away from every major carry
     - ``carry_kick_ps`` ≤ 0.5 at every corner; a loop run at ss whose settled code crosses
       the carry
     - not built (listed: ``review-L8-carry`` and ``review-M4-carry-loop``)
   * - M5 the filter's rescale cannot reach C1's aim
     - the vring path lies 27.9 dB over the ring's own devices at 1 MHz at ff; RF's noise
       relative to the ring current is 4kT·RF·(gm/I)² of NPTOP whatever Iref
     - medium
     - a lever that needs no headroom: capacitance on vring that puts the path's noise pole
       under injection's corner, or a quieter current reference
     - ``make isf`` at the worst corner prints the split
     - open (listed: ``review-C1-vring``)
   * - M6 the DRC row is not out of reach
     - the routed block's 8,449 markers inside cells are its 934 DFFASRHQNx1 and 939 tie
       cells, which the asynchronous reset brings; the kit's DFFLQN*, DFFLQx4 and DLL* carry
       no marker alone besides ACTIVE.LUP.1, which tap cells clear
     - high
     - registers on the clean flops (the inverted clock at the tree's root, or the falling
       edge), a synchronous reset, no constant output; the grid's stacks off the cells' V1 and
       M1; the router's pin access held to the deck's spacing through a run-time copy of the
       platform
     - the kit's deck on the routed block in CI
     - not built (listed: ``siblingphase:spec:flow_drc``)
   * - M7 CI cannot land on a two-core machine
     - ``.ci/run`` on a clean clone of f213cb5: 3,682 s of wall and 371 CPU-minutes; pinned to
       two cores it had finished 4 of its 9 benches after 115 minutes, against CI's 120
     - high
     - the cost cut where it lies: the noise estimate's transients, the loop bench's
       start-code, calibration and in-lock runs, the blocks bench's runs; every pool of
       ngspice runs sized from the machine's cores and the benches beside it
       (``benches/cores.py``: one slot a simulator process, each bench's pool its share)
     - ``.ci/run`` on a clean clone within 180 CPU-minutes and 45 minutes of wall on 8 cores
       (200 and 50 with the DRC deck); the README's table of CPU and wall by bench
     - open: the CI rehearsal on a clean clone of 24255b6 (empty HOME, 8 cores) took 2842 s of
       wall and 298 CPU-minutes against 3682 s and 371 for f213cb5: blocks 2200 / 2152 / 2322 s
       at tt / ss / ff (noise estimate 324 / 308 / 330 s, from 2069 / 2035 / 2067), loop 2304 /
       1938 / 2158 s (loop_main 985 / 910 / 998 s), flow 3457 s, logic 146 s, planted faults
       about 1180 s (541 s of wall); on two cores about 150 minutes, over CI's 120. The CI
       rehearsal on a clean clone of 47e3807 took 2559 s of wall (the 45 minutes met) and 251
       CPU-minutes: blocks 1996 / 1953 / 2169 s, loop 2054 / 1800 / 1942 s (loop_main 1183 /
       1076 / 1156 s, the zero-step window now inside it), flow 2238 s, logic 146 s, faults,
       pytest and tests/logic about 750 s (faults 387 s of wall); on two cores about 125
       minutes, still over CI's 120 (listed: ``review-M7-budget``, with the attempts and the
       next cuts)
   * - M8 files name the work orders
     - ``doc/design.md``, ``doc/failures.md`` and this table named the work orders that owed
       a fix
     - low
     - the files speak of the design and its review
     - none by script; read at the next review
     - mended: the three files name no work order
   * - M9 a millivolt on the supply moves the locked phase by 4 ps
     - tt, band 8, d = 512, injection off (the band bench's circuit): +1.91 MHz/mV settled;
       after a 10 mV step −1.31 MHz/mV at 2 ns, +0.97 at about 200 ns; at β 0.48 about
       4.05 ps of phase a millivolt, so 0.74 mV uses the whole 3 ps hold
     - high
     - a source for vring whose output resistance is some twenty times higher within ss's
       headroom (a regulated cascode, a replica-biased or regulated ring supply), a larger
       β, or a mix; the loads at vdd counted
     - the blocks bench prints the static and the 2 ns and 200 ns pushing at each corner; a
       loop run in lock with a 10 mV supply step holds \|e\| within 3 ps
     - not built (listed: ``review-M9-supply``)

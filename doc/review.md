# siblingphase — review table

Each finding of the design review of the plan (R1-R11) and of its second review (S1-S3, the
cases entered in `doc/design_review.rst`), the test or run that covers it, and its state.
States: **met** (the test ran and passed), **open** (the test ran and misses, or runs only in
part; listed in `signoff/pending`), **not built** (the part or its test does not exist yet;
listed in `signoff/pending`).

| finding | test or run | state |
|---|---|---|
| R1 window and `sync` | loop bench at tt: four runs from starting ring phases 0, ¼, ½, ¾ of a period, figure `first_pulse_cycles_worst` (first injection pulse within 2 cycles of enabling); divider bench `benches/divider.cir` with the ref-to-clk skew swept over a period. Twelve phases × three residuals and the model's window: not built | open: the four-phase runs are written into the loop bench at tt (`first_pulse_cycles_worst`) but no bench run has reached them yet (it stopped at the strobe calibration); the divider bench meets its part (reference inside the window at every skew, margin 5.9 ps at tt, 4.7 ps at ss); the twelve-phase, three-residual runs and the model's window are not built |
| R2 `early` captured by its own launching edge | logic bench `tests/logic/tb_track_early.sv` (run by `tests/logic/run_logic.py`, in `make test`): `early` arriving 0 to 400 ps after the reference edge, integrator steps exactly ±g, no X; rails and start sequence. Gate-level run and flow constraints: not built (no flow yet) | open: the RTL bench passes (`logic: 31 passed, 0 failed`, `make test`); the gate-level run is not built |
| R3 hold-in after a 16-cycle count | blocks bench: injection response P(e), β and P_max on transistors (`ring_inj_*` figures); fractional count in `sib_counter` (`benches/counter.cir`). P(e) at N = 13 and 19, and the model's 200-phase cold start and relock: not built | open: β = 0.525 and P_max = 23.7 ps at tt, N = 16 on the ring alone (`blocks`, tt); the late side pulls at most 5.6 ps; N = 13/19 and the model: not built |
| R4 tracking gain and hand-off | model `cold_start_us`, `relock_us` over corners and ratios: not built (model) | not built |
| R5 bandwidth over corners | model bandwidth with σ_e ×0.5 and ×2: not built (model) | not built |
| R6 edge held at the strobe threshold | loop bench calibrates the strobe code onto the zero-pull point measured on transistors (`zero_pull_ps`, `strobe_code`), then `hold_tt`. Strobe offset over corners and seeds, the 2 ps mistrim recovery and `sib_strobecal`: not built | open: the loop bench measures the zero-pull point with tracking off (59.9 ps after the reference at tt, commit 46dc45f) and the detector's threshold with the edge walking across it, and sets the strobe code from them (the threshold sweep has not yet been seen to reach the threshold); the strobe trim's range sits about 10 ps late for this, and the ss trim may not reach (listed); `sib_strobecal` not built |
| R7 DAC headroom and rails | logic bench: integrator saturates at both rails with a flag, no wrap. Temperature ramps (model), targets across every band interval, `early` stuck 2^16 cycles, GAIN clamp: not built | open: rails clamp with their flags in the logic bench; the rest not built |
| R8 loss of reference | reference watchdog and its logic bench: not built | not built |
| R9 bank over the capacitor spread | blocks bench at each corner: `fmin_ghz` (ff), `fmax_ghz` (ss), every band's step, overlap, top-band ratio | open: fmin 2.552/1.890/3.542 GHz and fmax 6.050/4.575/7.784 GHz at tt/ss/ff (blocks bench, commit d730691): fmin at ff and fmax at ss miss; steps at most 6.6/7.2/5.8%, overlap at least 68/66/70%, DAC span at least 17.0/16.0/16.5% |
| R10 loop start and e[k] | loop bench: bias on from the operating point, pre-roll with injection and tracking, 20.8 ps reference delay, e[k] against the measured zero-pull point; zero-step run at tt `zero_step_err_ps` < 1 ps | open: the loop bench is written to do all of it (bias from the operating point, settled start code, pre-roll, 20.8 ps delay, e[k] against the zero-pull point measured on transistors, `zero_step_err_ps` from a zero-step run); the runs so far stopped at the strobe calibration, so none of these figures exists yet (README) |
| R11 simulation budgets | every bench run prints transistors, time points and CPU time (`benches/ngrun.py`); loop at tt within 15 minutes of one core (`loop_cpu_s`) | open: every run prints its transistors, time points and CPU time; the analog top has 486 transistors (budget about 400); the calibration runs cost about 12.7 ms a time point (cal_inj: 37,119 points, 471 s), so the 49-cycle loop run is estimated at about 30 minutes of one core, over the 15 minutes (not yet measured) |
| S1 start-up outside the window | rule written into the pending row `sib_seq`; cold start over a whole period of starting phases: not built (sequencer, model) | not built |
| S2 strobe calibration decisions | rule written into the pending row `sib_strobecal`: not built | not built |
| S3 count and capture disagree | counter bench with the reference swept across a ring period (`worst_frac_err`) | open: the counter's capture cell picks the count path (agreement by construction); worst combined error 0.112 period at tt, 0.013 at ss over 12 skews (`benches/counter.cir`); a finer sweep near the code boundaries is still to run |

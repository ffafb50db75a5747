# siblingphase

siblingphase is an injection-locked ring clock multiplier for the clock and strobe path of a
DRAM controller PHY: it multiplies a 250 MHz reference by N = 13 to 19 (3.25 to 4.75 GHz) and
gives eight phases 45° apart. It is pre-layout product IP on the ASAP7 predictive FinFET
models at 0.7 V ±5 %, 0 to 105 °C: hand-written SPICE blocks, a SystemVerilog controller, a
phase-domain model in Python, and Python benches. Its limits are locked in
`signoff/siblingphase.limits.toml`.

```
 ref ─┬─> sib_pulsegen ──inj──> sib_ring stage 0 ──p0..p7──> 8 x sib_outbuf ──> ck0..ck7 (8 fF)
      │     ^ win   │ strobe      ^ band b3..b0  ^ vring        └─ taps tp0..tp7
      │     │       v             │              │
      │  sib_divider <─ tp4, tp0  │         sib_finedac <── ibias ── sib_bias
      │  sib_counter <─ taps ─ q, f, g ─┐        ^ d9..d0
      │  sib_bbpd <── p0/p4 at strobe ── early ──┤
      └─> sib_ctrl (SystemVerilog): sequencer, band search, tracking integrator with gears,
          strobe calibration, lock detector, reference watchdog on div, APB registers on pclk
```

Each reference edge that falls inside the divider's window makes one ≈ 27 ps pulse that
pulls the rising crossing of the ring's stage 0 toward the reference (the proportional path);
the bang-bang detector samples the ring at a trimmed strobe and the tracking integrator moves
the fine DAC until injection no longer pulls the edge (the integral path). At start the
controller settles the bias, searches the band and the DAC code on fractional counts, restarts
the divider on the ring edge nearest the reference, enables injection and tracking with
gear-shifted gains, calibrates the strobe and declares lock. Conventions, the loop's timing
and the rationale are in `doc/design.md`; the registers in `doc/registers.md`.

## Results

Source: **schematic** = transistors in ngspice (ASAP7 BSIM-CMG); **model** = the phase-domain
model with the corner's committed parameters (`model/params/<corner>.json`, fitted by `make
model` on the circuits of commit 1e8b91c, the x4 bias and the filtered DAC mirror: runs at 3a4d05c, parameters committed at 1777985); **RTL** = the controller in Icarus; **flow** = the controller
through the kit's OpenROAD flow, timed one corner at a time on the routed block; **gates** = the
logic bench's cases on the routed netlist with the kit's cell models and its SDF in Icarus.
Limits are the specification's. Every figure comes from one `signoff run
signoff/siblingphase.toml` through `.ci/run` on a clean clone of commit 47e3807 with an empty
HOME (record in `doc/records/signoff`, verdict there), unless its row names another run. **estimate** = the
impulse-sensitivity noise estimate (`benches/isf.py`): simulated sensitivities and device noise
on transistors, not a measured jitter.

| row | limit | source | tt | ss | ff | state |
|---|---|---|---|---|---|---|
| range_bottom: lowest frequency (GHz) | ≤ 3.25 | schematic | 2.506 | 2.505 | 2.420 | met |
| range_top: highest frequency (GHz) | ≥ 4.75 | schematic | 6.040 | 5.636 | 6.120 | met |
| band_overlap: least adjacent overlap (%) | ≥ 10 | schematic | 64.86 | 66.53 | 62.53 | met |
| phase_spacing: outputs ck0..ck7 at 4.75 GHz, worst of 30 seeds (ps) | ≤ 2 | schematic | 0.953 | 0.896 | 0.960 | met (the ring's own crossings: 0.520 / 0.458 / 0.530) |
| lock: cycles from a 30° step | ≤ 16 | schematic | 3 | 2 | 3 | met |
| hold: max \|e\| over cycles 16-40 (ps) | < 3 | schematic | 0.926 | 1.310 | 1.476 | met (the step at edge 21, after the zero-step window; 0.629 / 1.205 / 2.019 with the step at edge 8 on 24255b6) |
| det_jitter: eight outputs, pp (ps), judged at ss | ≤ 5 | schematic | 3.158 | 4.427 | 3.666 | met (worst edge ck4 falling at each corner, in the zero-step window at 2.5 ps) |
| power at 4 GHz (mW), judged at tt | ≤ 11 | schematic | 2.590 | 2.103 | 3.203 | met |
| model_agreement: phase step (%) | ≤ 20 | model vs schematic | 11.78 | 4.14 | 11.35 | met (10.04 / 3.54 / 9.62 with the step at edge 8) |
| cold_start: worst over N 13-19, 200 phases (µs) | ≤ 3 | model | 2.868 | 2.868 | 2.868 | met (no slip, no failure of 1400 starts) |
| relock 16 → 18, worst over the write's place (µs) | ≤ 1.5 (stretch 1.0) | RTL + model at tt; model | 1.49 | 1.188 (boundary only) | 1.188 (boundary only) | met; stretch missed. tt: the logic bench's RTL case `relock_16_18`; the model reads 1.19 to 1.42 over eight places of the write (design notes, Controller, Lock; commit c835bd3) and 1.188 with the write at the lock window's boundary, its best place. ss and ff: the model at that boundary only, not swept over the write's place (`review-M2-relock`) |
| tracking_bandwidth at the estimate's σ_e 1.57 / 1.16 / 2.13 ps (MHz) | 1-2 | model | 1.465 | 1.018 | 1.859 | met (GAIN 121; 1.8 % margin at ss; design review R5's 1.15-1.75 missed, listed) |
| random_jitter, 1-125 MHz at 4 GHz (ps rms) | ≤ 3 (stretch 2.2) | estimate | 0.945 | 0.733 | 1.314 | met, stretch met |
| logic_bench (failed cases) | 0 | RTL + model | 0; hold over 3 ps in 0.24 / 0.95 / 0.48 % of 420 model starts at tt / ss / ff | | | met |
| flow_setup: worst setup slack at the slow library, 250 MHz (ns) | ≥ 0 | flow | 0.145 | | | met |
| flow_hold: worst hold slack at the fast library (ns) | ≥ 0 | flow | 0.019 | | | met |
| flow_drc: DRC markers, router check and the kit's KLayout deck | 0 | flow | router 0; deck not run in CI (21 min); 8,771 outside CI (`make flow` on 0c728de; 8,449 inside the kit's cells), not run on the padded placement since 5a3ec21 | | | unmet |
| gate_bench (failed cases) | 0 | gates, slow and fast SDF | 0 | | | met |
| bringup_replay: reads of the bring-up logs, N = 16 then 18, read back differently by the RTL | 0 | C driver on the model, logs replayed on the RTL | 0 of 90 reads (6 writes) | | | met (lock 2.860 µs at both ratios) |

The controller from the flow (same run): 10,892 cells, 1,289.1 µm² of cells on a 4,532.5 µm²
die, 0.663 mW at the typical library (OpenSTA's default activity, each clock at its SDC rate,
`div` at its fastest, 769 MHz, which overstates the watchdog), beside the analog top's 2.589 mW
at tt; setup slack 0.783 ns at the fast library, hold slack 0.054 ns at the slow; the
gate-level cases' refclk-to-output delays 316-375 ps at the slow SDF and 153-176 ps at the fast.

Other figures of the same run: strobe code 21 / 24 / 25 of 63 and the detector's threshold
found to 0.47 / 0.28 / 0.23 ps at tt / ss / ff (one sweep of eight probes 0.25 ps apart,
centred on the committed threshold; 0.40 ps from the coarse and fine sweeps before); zero-step
window |e| ≤ 0.504 / 1.488 / 1.482 ps (design review R10's 1 ps, unmet at ss and ff; edges
8-20 of the loop run before its step at edge 21, which equal the separate zero-step run of
24255b6 to the last digit; at 1.25 ps from a code of its own it read 0.630 / 1.413 / 1.692, and
at ff its DJ of 3.666 ps sets `dj_pp_ps`: `doc/design.md`, The loop bench); with the step 13
cycles later, from a lock held longer, hold, the DJ over cycles 16-40 (2.934 / 3.617 / 2.352
ps against 3.134 / 3.672 / 3.185) and model agreement moved within the hold point's wander of
one DAC LSB (1.38 / 1.27 / 1.47 ps; design review R10 asks the pre-roll to run until the DAC
toggles, which it now does); first
injection pulse within 1 cycle from four starting phases (tt); largest band step 6.70 / 6.24 /
7.14 %, DAC span 17.8 / 16.5 / 18.0 % against the 8.7 / 8.1 / 9.3 % that 1.3 × the largest step
needs; worst DAC major-carry kick 1.644 / 1.859 / 1.286 ps (design review L8, listed; 1.649 / 1.862 / 1.290 with the carry 6 ns later in longer runs, within the fit window's 0.005 ps); the
blocks bench's fresh fit against the committed parameters at 25.7 / 24.1 / 24.9 % of its
tolerance (model_fit_worst_ratio; 1.3-1.7 % before: the band sweep now reads bands 1-15 in the
running ring, 0.01-0.13 % lower than the committed parameters' readings, which `make model`
has not been run again to take in). Noise (the same run's estimate, from one shared start with
kicks 5.05 periods apart at 2 ps, within its measured 0.3 % of the method before:
`doc/design.md`, Noise measurement): free-running L at 1 MHz −69.9 / −73.5 / −67.8 dBc/Hz,
−97.9 / −102.1 / −95.2 dBc/Hz with injection; the ring's own devices alone 0.241 / 0.295 /
0.226 ps and the bias's and DAC's path through vring 0.914 / 0.671 / 1.295 ps, which still lies
24.9 / 19.2 / 27.9 dB over the ring's devices at 1 MHz (review C1 aims at 10 dB under; listed);
`doc/isf.md` holds the full run at ff (commit 2f8929c), plot `doc/noise_by_source.png`; jitter
FoM −236.4 / −239.5 / −232.6 dB.

Cost (the same run, 8 cores, nothing else running; each bench's `bench_cpu_s` and
`bench_wall_s`, its runs' own figures, signoff's stage times and `.ci/run`'s wall and CPU lines;
CPU is user and system; from run to run with the machine full one deck's CPU moves by up to a
third, so the cuts were judged by time points):

| stage / bench | runs | CPU (s) | wall (s) |
|---|---|---|---|
| pytest and tests/logic | | about 50 | about 45 |
| loop, tt / ss / ff | the loop run (loop_main: the zero-step window, then the step) | 1183 / 1076 / 1156 | |
| | every other run (start code, calibration, R1 at tt) | 871 / 724 / 786 | |
| | the bench | 2054 / 1800 / 1942 | 2130 / 1959 / 2079 |
| blocks, tt / ss / ff | the noise estimate | 328 / 333 / 390 | |
| | the block decks (band sweep, bias, divider, counter, ring_inj and five more) | 1048 / 1043 / 1112 | |
| | the bench (also spacing, carry, the model's check) | 1996 / 1953 / 2169 | 1873 / 1491 / 1969 |
| flow | synthesis to routed block and timing | 1542 | 1053 |
| | gate-level passes, slow / fast SDF | 350 / 342 | |
| | the bench | 2238 | 1416 |
| logic | RTL cases and hold share | 146 | |
| bringup | driver, model, replay | | 5 |
| spec stage | all nine benches at once | | 2130 (the loop bench at tt, the longest chain) |
| planted faults | four, each on a clean and a patched copy | about 700 (the rest) | 387 |
| `.ci/run` | all | 15,047 (251 CPU-minutes) | 2559 |

Against the rehearsal of 24255b6 (2842 s, 298 CPU-minutes): the zero-step window is read inside
the loop run (the separate zero-step run gone, the loop run 13 cycles longer), the threshold
comes from one sweep, the block decks and the carry and check runs are shorter where their
figures hold (`doc/design.md`, The blocks bench's cost), the strobe deck takes one edge, the
flow pads its cells and leaves the rails' M2 track, and the gate-level passes take half their
CPU. Design review M7's 45 minutes of wall are met, its 180 CPU-minutes are not: pinned to two
cores the run would take about 125 minutes against CI's 120 (not run; listed:
`review-M7-budget`).
Design review R1 (`make r1`, twelve phases × three residuals, outside
CI) gave the first pulse after 1 cycle in all 36 runs at tt (divider of commit 1555c5a) and at
ss, and no pulse within the run in 5 of 36 at ff (clean clone of 38b4fbd; listed). With every
wire load doubled (`make wireload`, `doc/wireload.md`, 2x runs on c4e04ff) the transistor rows
hold at tt and ff, but at ss the divider counts 17 and the loop bench stops in its calibration
(listed). The crossings (slow-cold, fast-hot at 0.665 V, R and C against the transistors) are
in `doc/crossings.md`.

![band curves at tt, ss and ff, from the blocks bench at commit be5a310; the ring and its buffers have changed since, so the range rows above are this run's figures](doc/bands.png)

What is not met or not built yet is listed, with its reason, in `signoff/pending`; the design
review's findings, their failing cases, fixes and tests are in `doc/design_review.rst`; design
failures and their fixes in `doc/failures.md`.

## Set-up and use

The project needs `signoff`, the sign-off command of these machines (on PATH). Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`. It also needs ngspice 45 with its d_cosim Icarus interface,
Icarus Verilog 13, Verilator 5, Python 3.11 with numpy, a C compiler (`cc`), `$PDK_ROOT`
holding asap7, and OpenROAD-flow-scripts in `$FLOW_HOME` with its asap7 platform (the flow
bench). The two commands:

    make loop        # the whole transistor loop at tt, N = 16 (CORNER=ss N=18 for others)
    make test        # unit tests, the logic benches, then signoff run signoff/siblingphase.toml

Both install the Python packages of `requirements.txt` first. `make blocks CORNER=tt` runs the
blocks bench at one corner; `make model CORNER=ss` fits the phase-domain model on transistors
and writes `model/params/ss.json`; `make r1` runs the divider-window check of design review R1
(twelve phases × three count residuals, outside CI); `make isf CORNER=ss` measures the ring's
impulse sensitivities and noise generator by generator and writes `doc/isf.md` (its quick
subset runs inside the blocks bench); `make wireload` runs blocks and loop with every wire
load doubled at tt, ss and ff and writes `doc/wireload.md` (outside CI; the 1x figures come
from `build/signoff/siblingphase/spec/values.csv` when a sign-off run left one, else it runs
them too); `make flow` takes the controller through the kit's flow with the KLayout DRC deck, its timing
and the gate-level cases (outside CI: the deck alone takes about 21 minutes; CI's flow bench runs
the rest); `make bringup` builds the C driver `build/sib_bringup` and runs it on the model at
N = 16, then 18 (logs in `build/bringup/`); `make datasheet` writes `doc/datasheet.md` from the
committed record of a sign-off run (`doc/records/signoff`, written by `python3 -m
benches.datasheet --record build/signoff/siblingphase --commit SHA --command ... --console
CI_LOG`): it runs no simulation and works from a clean clone. A single block's bench runs as
`python3 -m benches.ngrun ring_band --corner ss`. The Python benches and checks are modules,
run from the project's root (`python3 -m benches.sib_bench loop`, `python3 -m
tests.circuits.beta_check`); pytest finds the root through `pytest.ini`. `.ci/run` checks the
tools, installs the Python packages and calls `make test`.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file: `sib_bias`, `sib_finedac`, `sib_ring`, `sib_pulsegen`, `sib_divider`, `sib_counter`, `sib_bbpd`, `sib_outbuf`, and the analog top `sib_ilcm` |
| `rtl/` | `sib_ctrl` and its modules (`sib_seq`, `sib_bandsearch`, `sib_count`, `sib_track`, `sib_strobecal`, `sib_lockdet`, `sib_refwatch`, `sib_regs`, `sib_sync`); `sib_cosim`, its d_cosim wrapper for the transistor loop |
| `model/` | the phase-domain model: plant, controller mirror, loop, figures, committed parameters (fitted by `benches/fit.py`); `isf.py`, the noise estimate's arithmetic; `soc.py`, the controller as a bus sees it, and `serve.py`, its line server for the driver |
| `flow/` | the controller through the kit's OpenROAD flow: `run.sh`, `config.mk`, the SDC, `sta.tcl` |
| `driver/` | the C bring-up driver `sib_bringup.c` and its logged register shim `sib_shim.c` |
| `benches/` | a Python package above the model (it imports `model`, never the reverse): block bench bodies (`*.cir`), the runner `ngrun.py`, the command benches `sib_bench.py` (`blocks`, `loop`, `r1`; the entry of `startcode.py`, `calibrate.py`, `loop_runs.py`, `r1.py`, `blocks.py`, `mismatch.py`, `carry.py` and `common.py`) and `logic_bench.py` (`logic`), the model's fit to transistors `fit.py` and the blocks bench's check of it `check.py`, the noise measurement `isf.py`, the doubled-wire-load run `wireload.py`, the command benches `flow_bench.py` (`flow`, with `gate_bench.py` on the routed netlist) and `bringup_bench.py` (`bringup`, with the replay `bringup_replay.py`), the datasheet's generator `datasheet.py`, plots, deck writers and measurements |
| `tests/` | unit tests (pytest), the RTL benches (`tests/logic`), the logic bench's cases (`tests/cases`), short circuit checks (`tests/circuits`), planted faults (`tests/faults`) |
| `signoff/` | the configuration, the locked limits' copy, the pending list |
| `doc/` | the datasheet, design notes, registers, review table, failures, crossings, plots; `doc/records/signoff`, the record of a sign-off run that the datasheet reads |

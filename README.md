# siblingphase

siblingphase is an injection-locked ring clock multiplier for the clock and strobe path of a
DRAM controller PHY: it multiplies a 250 MHz reference by N = 13 to 19 (3.25 to 4.75 GHz) and
gives eight phases 45° apart. It is pre-layout product IP on the ASAP7 predictive FinFET
models at 0.7 V ±5%, 0 to 105 °C: hand-written SPICE blocks, a SystemVerilog controller,
Python benches. The requirements are `../shared/specification.md`'s, locked in
`signoff/siblingphase.limits.toml`; the plan is the architecture document beside it.

```
 ref ─┬─> sib_pulsegen ──inj──> sib_ring stage 0 ──p0..p7──> 8 x sib_outbuf ──> ck0..ck7 (8 fF)
      │     ^ win   │ strobe      ^ band b3..b0  ^ vring        └─ taps tp0..tp7
      │     │       v             │              │
      │  sib_divider <─ tp4, tp0  │         sib_finedac <── ibias ── sib_bias
      │  sib_counter <─ taps      │              ^ d9..d0
      │  sib_bbpd <── p0/p4 at strobe ── early ──┤
      └─> sib_ctrl (SystemVerilog, in ngspice through d_cosim): presets, sync, tracking integrator
```

Each reference edge that falls inside the divider's window makes one ≈ 50 ps pulse that
pulls the rising crossing of the ring's stage 0 toward the reference (the proportional path,
β ≈ 0.5); the bang-bang detector samples the ring at a trimmed strobe and the tracking
integrator moves the fine DAC until injection no longer pulls the edge (the integral path).
Conventions, phase names and the loop's timing are in `doc/design.md`.

## Results

First cut, every block on transistors. The blocks figures come from
`SIGNOFF_CORNER=<corner> python3 benches/sib_bench.py blocks` at commit d730691; later
commits touched the strobe path, which clocks the detector's dummies on the ring's nodes, the
divider's clock wiring (tap loads) and the benches, and the band figures were not rerun after
them, the loop figures from `SIGNOFF_CORNER=tt python3 benches/sib_bench.py
loop` at the commit named in its row; this is the script that `signoff run
signoff/siblingphase.toml` runs at each corner. Limits are the specification's.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| range_bottom: lowest frequency (GHz) | ≤ 3.25 | 2.552 | 1.890 | 3.542 | unmet at ff |
| range_top: highest frequency (GHz) | ≥ 4.75 | 6.050 | 4.575 | 7.784 | unmet at ss |
| band_overlap: least adjacent overlap (%) | ≥ 10 | 68.19 | 66.45 | 70.06 | met in value; the ss bench run fails on its injection-response body |
| lock_tt, hold_tt, power (whole loop at tt) | ≤ 16 cycles, < 3 ps, ≤ 11 mW | no figure yet | | | not yet seen met. Loop bench at tt, commit 46dc45f: injection pulls and the edge settles 59.9 ps after the reference, but the detector's threshold sweep ended before reaching the threshold, so the bench stopped before the loop run. At e14ad0b the widened sweep completed the calibration (β 0.733, zero-pull point 60.54 ps, threshold at code 32 68.82 ps, strobe code 15); its loop run had not finished when this was written. The run at 4ad10d7 found the divider's window 130 ps late (fixed at 46dc45f) |
| lock and hold at ss and ff, det_jitter (ss) | | | not run | not run | the whole loop runs at tt only in this first cut |
| phase_spacing, random_jitter, tracking_bandwidth, cold_start, relock, model_agreement | | | | | not built (mismatch loop, noise, model) |
| logic, flow and bring-up rows | | | | | not built (sequencer, band search, flow, driver) |

Other measured figures at tt (same runs): start code band 8, d = 555.5 with the reference
running (loop bench, commit 46dc45f; DAC LSB 181 ppm of the frequency); zero-pull point
59.9 ps after the reference in the loop; β = 0.525, P_max = 23.7 ps on the early side and 5.6 ps on the late side
(ring alone, `benches/ring_inj.cir`); strobe step 0.466 ps a code; divider: reference inside
the window at every skew, margin 5.9 ps; counter: 16-cycle count exact, worst combined
error over a ring period 0.112 period; bias 20.2 µA, settles in 56 ns. Transistors in the
analog top: 486 (the ring 80, the counter 166, the divider 91, the eight buffers 48, the
pulse generator 40, the DAC 32, the BBPD 19 and its six dummies, the bias 4).


![band curves at tt, ss and ff](doc/bands.png)

`doc/bands.png`: made by `benches/plot_bands.py` from the three blocks bench logs named
above (commit d730691). The ring reaches 4.575 GHz at ss and comes down only to 3.542 GHz at
ff: the bank's own 2.4:1 span is enough, but it sits too low at ss and too high at ff.

What is not met or not built yet is listed, with its reason, in `signoff/pending`; the design
review's findings and their tests are in `doc/review.md`; design failures and their fixes in
`doc/failures.md`.


## Set-up and use

The project needs `signoff`, the sign-off command of these machines (on PATH). Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`. It also needs ngspice 45 with its d_cosim Icarus interface,
Icarus Verilog 13, Verilator 5, Python 3.11 with numpy, and `$PDK_ROOT` holding asap7.

    make loop        # the whole transistor loop at tt, N = 16 (CORNER=ss N=18 for others)
    make test        # unit tests, the logic bench, then signoff run signoff/siblingphase.toml

`make blocks CORNER=tt` runs the blocks bench at one corner; a single block's bench runs as
`python3 benches/ngrun.py ring_band --corner ss`. `.ci/run` installs the Python packages
(`requirements.txt`) and calls `make test`.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file: `sib_bias`, `sib_finedac`, `sib_ring`, `sib_pulsegen`, `sib_divider`, `sib_counter`, `sib_bbpd`, `sib_outbuf`, and the analog top `sib_ilcm` |
| `rtl/` | `sib_track` (tracking integrator), `sib_ctrl` (the loop run's controller), `sib_cosim` (its d_cosim wrapper) |
| `benches/` | block bench bodies (`*.cir`), the runner `ngrun.py`, the command benches `sib_bench.py` (`blocks`, `loop`), deck writers and measurements |
| `tests/` | unit tests of the measurements (pytest) and the logic bench (`tests/logic`) |
| `signoff/` | the configuration, the locked limits' copy, the pending list |
| `doc/` | design notes, review table, failures, plots |

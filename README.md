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
Conventions, phase names and the loop's timing are in `docs/design.md`.

## Results

@RESULTS@

What is not met or not built yet is listed, with its reason, in `signoff/pending`; the design
review's findings and their tests are in `docs/review.md`; design failures and their fixes in
`docs/failures.md`.

![lock transient at tt](docs/lock_tt.png)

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
| `docs/` | design notes, review table, failures, plots |

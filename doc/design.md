# siblingphase — design notes: conventions, interfaces and loop timing

These notes fix what the blocks agree on: signal polarities, phase names, the timing of
`ref`, `strobe`, `inj`, `win`, `sync` and `early`, loads, and the simulation budget. The
plan is the architecture document; where it is silent these notes decide.

## Supplies, levels, parameters

- One supply `vdd` ({vdd}: 0.70 V tt, 0.665 V ss, 0.735 V ff), ground `vss` = 0.
- Logic levels are 0 and vdd. Bits from the SystemVerilog pass through XSPICE bridges with
  10 ps delays (`dac_bridge` out, `adc_bridge` in at vdd/2).
- Ideal resistors are `{R*res_scale}`, ideal capacitors `{C*cap_scale}`. Wire loads:
  `{0.15f*wire_scale}` on every net inside a block, `{0.5f*wire_scale}` on every net between
  blocks (placed in `sib_ilcm`), `{1f*wire_scale}` on `ref`. The PHY's 8 fF on each output is
  a load in the bench, not a wire.
- Devices: ASAP7 BSIM-CMG, instance names start with N, `nmos_rvt`/`pmos_rvt` (also lvt,
  slvt), `nfin=` fins, `l=21n` minimum, `l=42n` where flicker matters and speed allows.

## Codes and polarities

| signal | meaning |
|---|---|
| `b3..b0` | band code, 0 = lowest frequency (all bank elements on), 15 = highest |
| `d9..d0` | fine DAC code, 0 = least ring current (lowest frequency), 1023 = most |
| `t5..t0` | strobe delay code, about 0.5 ps a step, delay rising with the code |
| `r4..r0` | divide ratio N (8 to 31) |
| `early` | 1 when the ring's p0 rising crossing came before the strobe: the ring is fast, so the integrator lowers the DAC |
| `en` (pulsegen) | injection enable |
| `sync` | 1: the divider restarts its count on the p0 edge nearest each reference edge |
| `win` | 1 for one ring period centred on the p0 rising edge due |

## Ring phases

`p0..p7`: `p_k` lags `p0` by k·45°, `p_{k+4}` is the complement of `p_k`. Stage s (s = 0..3)
drives the pair (`p_s`, `p_{s+4}`); stage 0 (the plan's "stage 1") takes injection. So `p6`
is high for T/4 either side of `p0`'s rising edge, `p2` for T/4 either side of its falling edge.

Injection pulls only the rising crossing of `p0 − p4` toward the reference: it corrects an
early edge and a late edge alike within ±T/4 of the zero-pull point, and leaves the falling
crossing alone, so the loop cannot lock with `p0` inverted (the BBPD's sign would then be
wrong and tracking would run to a rail). Stages 1-3 carry identical dummies, so every phase
sees the same load.

The outputs `ck0..ck7` come from `sib_outbuf` (non-inverting). Each buffer's `tap` is an
identical small inverter, so a tap is the inverted phase: the divider's `clk` is tap(p0)
(timed with p0's falling edge, so that its window, which centres ~70 ps after the counted
edge, falls on the reference when p0's rising edge sits on the zero-pull point), `clkb` is
tap(p4); the counter's clock is tap(p4) and its `p_k` input is tap(p_{k+4}).
The BBPD samples `p0`/`p4` directly; the other six phases carry an identical dummy of its
input pair.

## One reference cycle (N = 16, T_ref = 4 ns, T = 250 ps)

| time after the rising `ref` edge | event |
|---|---|
| 0 | `ref` rises (20 ps edge, 1 fF wire) |
| about 20-40 ps | `inj` pulse (≈ 50 ps) if `win` was high at the edge and `en`; its zero-pull point is measured, not assumed |
| D_s(t) | `strobe` rises, t chosen so that the BBPD's threshold sits on the zero-pull point |
| strobe + ≤ 0.2 ns | `early` valid, held to the next strobe |
| 2 ns (falling `ref`) | `early` captured; DAC, band and trim bits launched |
| 4 ns (next rising edge) | integrator adds ±g from the captured `early` |

So a decision at cycle k moves the DAC at k + 1.5; the model carries this latency.

## Simulation budget

Measured here: an ASAP7 BSIM-CMG transistor costs about 20 µs per time step in ngspice 45
(22 transistors, 10,000 steps, 4.0 s; 222 transistors, 10,000 steps, 53.6 s; `.options
bypass=1` saves under 10%). At 1.25 ps steps, 40 reference cycles are 128,000 steps, so
every 100 transistors of the loop cost about 4.3 minutes. Block budgets (transistors) for the
loop deck: ring 80, eight buffers with taps 48, DAC and bias 30, pulse generator 40, BBPD 20
plus dummies, divider 60, counter 110: about 400.

## Controller (`rtl/`)

One module a file: `sib_ctrl` (top, the contract's ports), `sib_seq` (sequencer),
`sib_bandsearch`, `sib_count` (counter window), `sib_track`, `sib_strobecal`, `sib_lockdet`,
`sib_refwatch`, `sib_regs`, `sib_sync` (two-flop synchroniser); `sib_cosim` wraps `sib_ctrl`
for d_cosim. Registers: `doc/registers.md`.

- **Clocking.** All decisions on the rising reference edge; every analog output except
  `sync` through one falling-edge register stage (R2). `early` is captured on the falling
  edge. The plan made at rising edge k-1 is launched at falling edge k-1 and acts at edge k;
  its decision is used at rising edge k+1, so the integrator, the trim and the lock detector
  tag each decision with the plan of its edge (pulse, skipped pulse, compared sample).
- **Reset and crossings.** `rst_n` releases through a rising-then-falling-edge synchroniser
  (half a cycle to resolve): with no reference edge before the first one, this is the
  shortest release, and the loop run's sync then falls after the second reference edge
  (the first cut's: after the first). CTRL's levels and the start request cross the same
  way from the raw reset; configuration is quasi-static, read only at a start. Status goes to
  `pclk` as a request/acknowledge snapshot; the watchdog's flag has its own synchronisers.
- **Counter window.** `en` rises at falling edge 0, the gate opens at rising edge 1 and
  closes W edges later; f is read at edge 2 (inside the window), q and g one edge after the
  close, and `clr` rises then: a 16-cycle count every 20 cycles (settling included), the
  counter's rule `n + (mg - mf)/8 + f5.f4|open - f5.f4|close` in eighths.
- **Band search.** Successive approximation of the band at d = 512 (highest band with a
  count at or under 128·N), then the nearer of k and k+1 (the SAR leaves both counted except
  at band 0), then the DAC by two secant steps: the count at 512 ± 256 gives the counted DAC
  gain, the code is interpolated from the nearest counted point, counted once more and
  interpolated again. Eight windows at most. A code clamped at 0 or 1023 with the count
  still more than 3 eighths off is the unreachable-ratio case: cal_fail, injection off.
- **Gain scale.** Steps are multiplied by (95·N/16)/KDAC, 8.8 fixed point: the counted DAC
  gain in relative terms sets the loop gain, not the code. 95 counts per 256 LSB is the tt
  gain at N = 16 (181 ppm a LSB, blocks bench at 46dc45f).
- **Start-up (second review, case 1).** After the hand-off, injection starts with `sync`
  still high: the divider's window is held open and the divider restarts on every pulled
  edge; after TIMING.sync pulses (8) `sync` falls while the reference is high, so the count
  restarts on the settled edge and gating begins there. Gears: GAINPRE (1/4 LSB) and
  GAINPRE/4 for TIMING.gear steps each, then GAIN.
- **Strobe calibration (second review, case 2).** Every second pulse is skipped; the
  decision after a skipped pulse (no dither) moves the trim by one code, the decision of the
  skipped edge (dithered) steps the integrator in the first gear. Both balance only when the
  offset and the frequency error are zero. Converged after two blocks of 16 compared
  decisions in a row with both streams within 8 ± 3; the trim is then set to the mean of the
  last block's codes (the bang-bang trim dithers ±1 code around the balance); timeout after
  8 blocks. In lock one
  pulse in 32 is skipped and four net votes move the trim (background re-trim). Dither:
  antithetic pairs ±m, m from a 16-bit LFSR (0..6 codes), so its applied mean is zero.
- **Lock.** A 64-cycle count window with the decisions of the same cycles: lock when the
  count is 512·N mod 8192 within 2 eighths, |early − late| ≤ 24, no run over 16 and at least
  32 decisions; loss when the count is off, |early − late| > 48, a run of 48, a rail, or the
  watchdog. Four failed lock windows, a calibration timeout or 4095 cycles end an attempt;
  three attempts end in cal_fail.
- **Watchdog.** The reference domain keeps a three-bit Gray code that moves on both of its
  edges; the div domain samples it through two flops and flags the loss at the first div
  edge that sees no change (a div period holds two reference edges while injecting). The
  flag gates `inj_en` directly and reaches STATUS through its own synchroniser, so both act
  with the reference stopped; the reference domain acknowledges it when the reference
  returns and starts a full relock (search and calibration).
- **Co-simulation.** d_cosim holds its outputs at 0 at the operating point and until its
  first event (its INIT code); the first cut's bits were therefore all low at t = 0 and took
  their values 10 to 23 ps later. `sib_cosim` now sends each bit inverted where its start
  level is 1 and the loop deck inverts those bits back (`decks.cosim_start_levels`), so the
  operating point sees bias on, sync high, the counter cleared and the preset codes.
  The input bridge reports X while a node lies between its two thresholds (0.43 and 0.57
  vdd); `sib_cosim` holds the last level through an X, since Icarus takes 0→X and X→1 as
  two clock edges.

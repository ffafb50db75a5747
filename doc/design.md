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

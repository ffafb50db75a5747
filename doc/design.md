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
wrong and tracking would run to a rail). Stages 1-3 carry identical dummies, and every stage
carries a never-on mirror of its branch, the same switch and qualifier turned by half a period
(`p_{s+4}` -> switch, gate on vss -> qualifier, gate `p_{s+2}` -> `p_s`), so every phase node
sees one switch diffusion, one qualifier diffusion and one qualifier gate: the same load on all
eight (88 transistors in the ring). The first cut had 1.5 fF ideal stand-ins on p2..p5 for the
mirror; a qualifier's gate is about 5.6 fF at tt, and the difference left 0.8-0.9 ps of
systematic spacing error at 4.75 GHz. With the mirrors the no-mismatch error is 0.01-0.02 ps.
Blocks bench at 1264fdc (`SIGNOFF_CORNER=<corner> python3 benches/sib_bench.py blocks`), worst of
seeds 1..30 at 4.75 GHz: ck0..ck7 0.891 / 0.825 / 0.909 ps at tt / ss / ff (first cut 5.47 /
6.13 / 5.71), the ring's own crossings 0.471 / 0.387 / 0.482 ps, no mismatch 0.009-0.013 ps.
Band ends within 0.17 / 0.27 / 0.15 % of the committed model parameters over all 16 bands,
beta check 0.533 / 0.547 / 0.495. With the mirrors the fine DAC bench's DC operating point (bias,
DAC and ring in one deck, swept from vr = 0.35 V) failed at ff from start guesses fixed for
0.7 V; with the guesses written against vdd (commit c1a24d4) it solves there
(`python3 benches/ngrun.py finedac --corner ff` on the merged tree).

The outputs `ck0..ck7` come from `sib_outbuf` (non-inverting). Each buffer's `tap` is an
identical small inverter, so a tap is the inverted phase: the divider's `clk` is tap(p0)
(timed with p0's falling edge, so that its window, which centres ~70 ps after the counted
edge, falls on the reference when p0's rising edge sits on the zero-pull point), `clkb` is
tap(p4); the counter's clock is tap(p4) and its `p_k` input is tap(p_{k+4}).
The BBPD samples `p0`/`p4` directly; the other six phases carry an identical dummy of its
input pair.

Buffer sizes. The phase-spacing row judges the outputs' rising edges. Each is timed first by
the buffer's input NMOS pulling `a` down as the phase rises to about 0.41 V (the phases' swing
at 4.75 GHz), then by the driver's PMOS. A threshold offset moves the edge by the offset over
the phase's slope (about 12 mV/ps at tt) and, in a slow stage, by its change of drive. The
first cut (input 2 rvt / 2 slvt fins, rvt driver 6/5) moved ck's rising edge by 1.4 ps for one
sigma of mismatch (1.3 ps from the input NMOS, 0.4-0.6 ps from the driver PMOS), and the worst
of 30 seeds was 5.5-6.1 ps. The input NMOS is now 36 slvt fins, the input PMOS 12 rvt fins
(rvt: little leak with the phase at its top), a ratio that puts the threshold at 215 mV at ss
against a crossing at 210 mV (233 mV at tt, 245 mV at ff). The driver is lvt, 16/12 fins: `a`'s
fast fall switches it, so its threshold matters little. One sigma now moves ck's rising edge by
0.21-0.23 ps at tt, ss and ff (input NMOS 0.19, driver 0.05-0.10, input PMOS 0.07-0.09). This
comes from a sensitivity run: one buffer on the ring's own p0 waveform from the spacing run,
each device's threshold moved by 10 mV. The delay from the input crossing to ck is 15-18 ps.
Output edges (20-80 %, 8.5 fF) are 9 ps at tt, 13 ps at ss and 6.5-7.4 ps at ff (outbuf
bench). Duty at the phases' own swing (0..0.42 V, 4.75 GHz) is -1.7 / +1.2 / -3.6 % at
tt / ss / ff (outbuf bench, `dcd_pct_475_v042`). The first cut gave -8.0 % at tt and -9.9 % at
ff there, and no output edge at ss. The bench's older cases drive 0..0.55 V (0.50 V at ss),
above the present ring's swing; there the threshold, set for the ring, shows as +4.9 to +5.8 %.
Input load with the tap is 3.3 fF at tt (0.57 fF before), taken out of the ring's fixed
capacitance. Power is 37.7 against 28.6 uW a buffer at 4 GHz (outbuf bench, tt). In the band
bench near 4 GHz at tt the phases' loads draw 0.254 against 0.174 mW: the first stage conducts
through its threshold while the phase slews. The tap is unchanged.
With the input NMOS at 40 or 44 fins, the input PMOS at 14, or an rvt 20/16 driver, ngspice's
operating point of the spacing deck ended for one to three seeds (of 1..30 at tt, ss, ff) with a
buffer's internal node near 1e16 V. ngspice reported it as converged after dynamic gmin
stepping, and the run stopped with a time step too small. The sizes above start cleanly at
every seed, at tt, ss and ff, with the DAC code moved by -2, 0 and +2.

## One reference cycle (N = 16, T_ref = 4 ns, T = 250 ps)

| time after the rising `ref` edge | event |
|---|---|
| 0 | `ref` rises (20 ps edge, 1 fF wire) |
| about 50 ps | `inj` pulse (≈ 23 ps at the ring, tt) if `win` was high at the edge and `en`; its zero-pull point is measured, not assumed |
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
plus dummies, divider 60, counter 110: about 400. The loop deck now holds 572 (ring 88 with its
never-on mirror branches, divider 125 with its window head and tail; loop bench at ss and ff,
commit f907dbe).

## Divider (`sib_divider`)

sib_divider: programmable TSPC divider /N (N = 8..31 on r4..r0) with the reference restart
and the injection window.

Counter: a 5-bit ripple up-counter of TSPC toggle cells. Bit b_k is held inverted on node
o<k> (b_k = 1 when o<k> is low); cell 0 toggles on every clk (p0) rising edge, cell k on
every rising edge of o<k-1> (b_{k-1} falling), so the count goes up. Its restart state is
S0 = 1 (o0 low, o1..o4 high).

Counter window wr: the first state that holds every bit of N (state AND N == N) is N itself,
reached N-1 clk edges after the restart state. A precharged TSPC flop on clkb evaluates "state
holds N" in clkb's high half, where the state (launched on clk, a half period earlier) is
quiet; its output stage is clocked by ck1 (clkb one slow gate later), when yw has already
fallen in a state that does not hold N, so ow does not dip. ow falls after the clkb edge T/2
before the due p0 edge and rises after the next clkb edge, so wr = nand(ow, xr) is high for
about one ring period around the due edge. While wr is high the counter is put back to S0:
cell 0 loads b0 = 1 on the due clk edge (synchronous), cells 1..4 are forced to 0 during
clk's high half only, so the state that the window flop is evaluating does not move under it.
The due edge is swallowed, so the next window comes N edges later. wr is internal: it cannot
be wider, since the counter would restart again on the edge after the due one.

Output window win = h or wr or the tail: one complex gate onto an inner node wn, then two
inverters (wd skewed to answer early on wn's slow rise, then a 3-fin driver): the stack driving
win itself rose from 0.02 to 0.55 V in 70 ps into the loop's latch, which then took no pulse
with the window 38 ps open.
- Head: h = "the state holds N", static (the nor over k of r_k and o<k>): it rises when the
  count reaches N, one clk edge before the due edge plus the increment's ripple. An increment's
  ripple only clears bits below the one it sets, so no state on the way to N holds N and the
  head has no runt. The pull-up is five pairs in series, ordered 3, 2, 1, 0, 4 from vdd: below
  16 (r4 = 0) bit 0 is nearest wn, and the bit an increment sets lies above the ones it clears,
  so it never joins a charged inner node to wn; from 16 up bit 4 is next to wn, so at N = 16
  the inner nodes are already high when o4 falls (a fast head after the longest ripple), and
  the 15-to-16 ripple shares one node onto wn (with bits 0..3 between, three nodes gave a
  0.21 V runt at N = 19).
- Tail: extb = not wr, set while clk and wr are high, cleared while clkb is low and wr is low:
  win stays high to the first clkb fall after the clk edge that follows the due one.
win is therefore wider than a period (1.78 T at N = 16 at tt). The reference has one
rising edge a cycle and a window comes once per N periods, so the pulse generator sees one edge
per window: one pulse per reference edge, never two.

Why the window is that wide (design review R1, loop bench at tt, commit 36c0ec0). The restart
chooses among clk edges T apart, so a reference at any phase lands anywhere in a span of T
around the window due after one cycle, moved by the count residual (±0.4 % is ±16 ps over one
4 ns cycle); the pulse generator's latch samples win about 22 ps before the reference's rising
edge (a window opened 18 ps before it gave no pulse, one closed 27 ps before it still gave
one). The window must cover T + 32 ps plus that offset and margins, placed on the decision
point. The first cut's single window was nominally T + 13 ps wide with ideal complementary
clocks, but the taps overlap: tp0 (clk) falls about 30 ps after tp4 (clkb) rises, and the
opening was timed from ck1 = not clk, so in the loop the window was 215 ps at T = 251 ps
(T - 36 ps): 3 of 36 R1 runs found no pulse (90 and 120 degrees at -0.4 %, 150 degrees at 0).
The divider bench, driven by ideal clocks, did not see it; it now takes clk and clkb from two
output-buffer taps on trapezoids of the ring's swing (0.41 V, 40 ps edges), and the first cut
then reads win_margin_ps = -18.0 at tt and -9.5 at ss.

Restart: xr = not(sync and not ref) is a p-clocked (TSPC first) stage, transparent while ckd
is low; ckd is clk delayed by a slow three-gate chain. wr = nand(ow, xr): while xr is low
(sync high, ref low) wr and win are high and the counter sits at S0 (the window flop meanwhile
finds S0, so ow is high). xr can rise only while ckd is low, and wr then falls at once (one
gate): a release before the decision point (where ckd closes the stage, about 80 ps before
the next clk edge at tt) lands in the clkb-high half that ends at the next clk edge; a later
one waits for ckd to reopen after that edge. The restart edge is the last clk edge that wr
saw high, and the window is due N edges after it. The decision point is as late as the
release allows (wr must fall before the next clk edge: release_slack_ps): a reference just
after it is assigned the next clk edge and so arrives about 80 ps before the next window's
due edge, which the head must precede by the latch's offset, the residual's drift and a
margin; a reference just before it arrives about T - 80 ps after the due edge, inside the
tail. ckd's closing edge is kept sharp (the delay sits in the first two gates) and a weak keeper
pulls xr up once wr falls: a half-risen xr (ref right at the decision point) would otherwise
droop wr slowly and move the effective decision point with the clock period.
Sequence (control logic): sync high from reset (win high while ref is low), the restart on
the first rising ref edge, sync falling 20-40 ps later while ref is still high. A sync fall
while ref is low would release the count at an arbitrary point.

div = not win (its own driver): one rising edge per N ring periods (at the window's tail),
low for about 1.5 to 2 ring periods in N.

125 transistors (the first cut: 91; the head gate and its two inverters, the tail latch, wr's inverter).

Figures (`python3 benches/ngrun.py divider --corner C`, divider of commit 1555c5a, bench with
the taps; no count residual in the bench): at N = 16, 4 GHz, win is 445 ps wide at tt (head
139 ps before the due edge, tail 306 ps after it) and 422 ps at ss; the decision point lies
about 80 ps before a clk edge at tt. The worst distance from a reference edge to the nearer
window edge over the skew sweep (win_margin_ps, at the decision point, head side) is 59.4 ps at
tt, 28.2 ps at ss and 80.9 ps at ff (first cut on the same bench: -18.0, -9.5, -27.3). At tt
that leaves about 20 ps after the ±0.4 % residual (16 ps) and the latch's 22 ps; at ss it does
not cover both, so a restart at ss with a 0.4 % count residual can still miss the first window
at N = 16 (the fractional count of design review R3 leaves about 0.05 %, 2 ps a cycle). The
head gate's load on o<k> slows the ripple: fmax_ghz (/8, /16, /31 in 0.5 GHz steps) reads 6.0
at tt, 4.5 at ss and 7.5 at ff against 6.5, 5.0 and 8.0 for the first cut on the same bench;
/16 is needed only at 4 GHz, /19 at 4.75 GHz.

R1 loop runs (`SIGNOFF_CORNER=tt SIB_RATIO=16 SIB_JOBS=2 python3 benches/sib_bench.py r1`, tt,
commit 1555c5a): 36 of 36 runs (12 start phases x residuals -0.4 %, 0, +0.4 %) give the first
pulse one cycle after injection is enabled, and every reference edge after it one pulse.

Ports: vdd vss clk clkb r0 r1 r2 r3 r4 ref sync win div

## Counter and phase capture (`sib_counter`)

sib_counter - gated counter of ring periods with eight-phase capture at the gate's opening and
closing reference edges.

clk: full swing, rising with the ring's p0.  p0..p7: full-swing taps, each rising with the ring
phase of its name (p_k+4 = not p_k); p4 also serves as clk's complement.  ref: 250 MHz
reference.  en, clr: levels from the logic (launched on the falling ref edge).

Gate.  gr = en sampled at each rising ref edge (TSPC).  The gate opens at the first rising ref
edge after en rises and closes at the first after en falls.

Capture (one set of cells for both edges).  Four cross-coupled cells hold f_k and f_k+4 = not f_k
(a consistent Johnson code, static).  They follow the taps while acc = en xor gr, i.e. from the
en change to the ref edge at which gr takes it, and freeze when gr moves (acc falls 27 ps after
the ref crossing at the opening edge and 31 ps at the closing one, tt; the cells' write delay
makes the two effective capture instants nearly equal).  So f holds the opening phase
from the opening edge until en falls, and the closing phase from the closing edge until en rises
again: the logic reads f inside the window (any reference edge after the opening one) for the
opening phase and after the closing edge for the closing phase.  g_k repeats f_k through a wire
resistor (the port is kept; there are no separate g cells any more).

One decision per edge (the review's case 3).  x = f1 ? gr : y, where y is gr through a latch open
while clk is high.  f1 = 1 (capture from T/8 to 5T/8 after a p0 edge): x follows gr at once, at
least 3T/8 before the p0 edge that samples it.  f1 = 0 (capture in the 3T/8 before a p0 edge or
T/8 after it): a gr edge in clk's low half waits in the y latch for the next p0 edge, so x moves
inside a clk-high half, T/2 clear of the p0 edge that samples it.  z = x through a latch open
while clk is low; ck0 = clk and z and not clr.  q counts the p0 rising edges at which x is high.
The cell f1 that picks the path is the one the logic reads, so the count and the captured phase
agree.  The path switch sits at 5T/8 (the other boundary, T/8, gives the same x either way), so a
cell caught on that boundary has 3T/8 less the ~28 ps capture delay to resolve (f2, at 3T/4, left
too little: a metastable cell dropped one count at 4 GHz).

Counter.  Bit 0: positive-edge TSPC toggle on ck0 with a weak keeper on q0 (static).  Bits 1-9:
static toggle cells (cross-coupled pair, passes onto the steering nodes a/b, clocked stacks),
each clocked by the pair q/qb of the bit below; they toggle when that q falls (up count).
clr (with the gate shut) sets every bit to 1: q = 1023, so after n counted edges q = n - 1.

Rule for the logic (phi in eighths of a ring period, m = f0 ? s-1 : 7-s with s = f0+f1+f2+f3;
mf from f read in the window, mg from f read after the closing edge; likewise the products):
n = (q + 1) mod 1024,  periods in the window = n + (mg - mf)/8 + f5.f4|open - f5.f4|close
(f5.f4 = 1: capture in the 3T/8 before a p0 edge, whose count starts one edge later).  Error:
the 1/8 quantization plus any difference of the two effective capture instants.

Hold.  Every stored bit is static: q and f hold with the gate shut for as long as vdd is on,
with 100 MOhm to ground on every node (.options rshunt=1e8).  Only the gate path is dynamic
(gr for at most half a reference period, the y and z latches for half a ring period), and the
running clocks refresh it.  Operating point: clr high gives q = 1023, ck0 low, gr = 0.

## Analog top (`sib_ilcm`)

sib_ilcm: siblingphase analog top. Instantiates the eight leaf blocks; never a listed cell
(a listed parent would hide its children), so decks .include it after the leaf netlist.

Logic-to-analog bits (from sib_ctrl through dac_bridge) come in as ports; so do the reference
and the outputs. Wire loads: 0.5 fF on every net between blocks, 1 fF on ref
(doc/design.md). The PHY's 8 fF on each ck output is a load of the bench.

Taps are inverters: tp_k = not p_k. The divider's clk is tp0 (timed like p0's falling
edge), clkb is tp4; the counter's clk is tp4 and its phase input p_k is tp_{k+4}.

## Benches

### Divider bench (`benches/divider.cir`)

(design review R1), the division ratio, the top speed, the supply power.

clk/clkb: the taps of two sib_outbuf copies fed with 0.41 V, 40 ps trapezoids in antiphase (the
ring's swing and edge as the tt loop shows them), so clk and clkb overlap as the taps do in the
loop (ideal complementary clocks hid a window narrower than a period: doc/failures.md).
clk rising (the p0-timed edge) at tc0 + k/fclk. ref: 250 MHz, 20 ps edges, first rising edge at
1 ns + skew. sync follows the control logic's sequence: high from reset, falling 30 ps after
the first rising ref edge (while ref is high); the logic enables injection at the next falling
edge, so the first pulse is due at the rising edge at 5 ns + skew, the window checked first,
and the one at 9 ns + skew next.
Skew is taken from the clk edge at 1 ns (tc0 = 250 ps at 4 GHz): the restart edge is the one
nearest the reference up to the retime's decision point, which sits on the window's centre.
Power is the divider's own supply (the clock inputs' gate charge is drawn from the clock
sources, the ring's taps in the loop).

Figures:
win_margin_ps      worst distance from a reference edge to the nearer edge of its window,
over the skew sweep plus a bisection onto the decision point (the worst
skew; its first halving from the sweep's run at -0.2 T); the window opens a period before the
due edge and closes after the next clkb fall
ref_in_win         1 when every reference edge checked fell inside its window
win_clean          1 when win stayed below 0.3 vdd from the restart to the window due (no runt)
win_centre_err_ps  worst |window centre - due p0 edge| (the window's own delay)
ref_to_win_centre_ps  worst |ref - window centre|
div_ratio          spacing of div's edges in ring periods (N = 16)
ratio_13_19_ok     N = 13 at 3.25 GHz and N = 19 at 4.75 GHz, the reference either side of the
decision point: window around it and ratio right (their margins count above)
fmax_ghz           highest clock frequency stepped (0.5 GHz steps) at which /16, /8 and /31 divide right (a
step ends at its first ratio that fails)
power_uw           supply power at N = 16, 4 GHz
release_slack_ps   worst time from the counter window wr's fall after the restart to the next clk edge (parts 1
and 2; the bisection's runs beside the decision point release latest)

### Counter bench (`benches/counter.cir`)

The counter is driven by ideal eight-phase full-swing taps (PULSE, 10 ps edges, p_k
delayed k.T/8, clk = p0), a 20 ps-edge reference and logic-level en/clr. q, f, g carry the
0.5 fF wire of the top; rshunt as in the analog top (100 MOhm on every node), so every stored
state is checked against that leakage. Each case clears, opens the gate on one ref edge and
closes it on another; f is read inside the window (the opening phase) and after it (the
closing phase), as the logic reads it.
case 0: ring 4.013 GHz (not a whole number of periods per window), ref 250 MHz, gate
16 reference cycles; then 12 ns with the gate shut and the clocks running (idle
power); q read 4.5 ns (count) and again 11.5 ns (count_late) after the closing edge.
cases 1-12: the ref-to-p0 skew swept across the ring period (4.013 GHz); gate 2 cycles of a
2 GHz reference (short runs; the gate logic does not depend on the ref rate).
cases 13-14: top speed, ring 9.5 GHz, two skews, gate 2 cycles of a 2 GHz reference.
Rule (spice/sib_counter.sp): n = (q + 1) mod 1024 counted edges; periods in the window
= n + (mg - mf)/8 + f5.f4 (opening) - f5.f4 (closing), m = f0 ? s-1 : 7-s, s = f0+f1+f2+f3.
frac_err = that - exact periods; a count that disagreed with the captured phase would show as an
error near 1. count_expected: the edges that rule counts, from the exact ring phases at the
capture instants (acc falling through vdd/2, measured in the run); used only where the capture
lies well inside a code step (case 0 and the top-speed case), since the cells' own write delay
moves the effective instant a few ps earlier than that crossing.
Figures: count count_late count_expected f_code g_code mf mg exact_periods frac_err
capture_delay_ps capture_delay_close_ps power_uw_count power_uw_idle worst_frac_err
count_top count_top_expected frac_err_top

### Bench machinery

Runner (`benches/ngrun.py`): A bench body (benches/*.cir) is a plain ngspice deck without models and without the
block subcircuits: it instantiates blocks by name and prints each figure from its .control
section as a line `RESULT name = number`.  This module wraps a body with

  * the corner header: $SIGNOFF_HEADER under signoff, or one written here from the locked
    limits file's [[corner]] table when a designer runs a block bench by hand;
  * the leaf netlist: $SIGNOFF_NETLIST under signoff, else spice/sib_*.sp but sib_ilcm.sp;
  * spice/sib_ilcm.sp, the analog top, which is never a listed cell (a listed parent hides
    its children);

runs ngspice in the run folder with one thread, and fails loudly: a non-zero exit, a log
without the end-of-run line, an ngspice error, or a figure that was asked for and not
printed raises BenchError.  Every run reports its transistor count, accepted time points
and CPU time (design review R11).

Cores (design review M7, `benches/cores.py`): every ngspice run, the flow and each gate-level
pass holds one of nproc slots (flock on files in the system's temporary folder, so that the
benches of every copy of the project on the machine, signoff's planted-fault copies among
them, share them), and each bench's pool is its share of nproc among the command benches
alive (each registers itself: `signoff run` starts all nine at once on 8 cores, so each starts
with one run at a time and grows as the others end); `SIB_JOBS` still sets a pool by hand. A
run's CPU is the ngspice process's own rusage (the log's "Total analysis time" covers only the
analyses after a deck's last reset: ring_inj's 7.9 s were a process of 187 s); each command
bench prints its whole CPU and wall (`bench_cpu_s`, `bench_wall_s`), and `.ci/run` prints
bash's `times` beside its wall time. The benches are listed in `signoff/siblingphase.toml`
longest chain first (flow, loop, blocks).

Measurements (`benches/measure.py`): All times are in seconds unless a name ends in _ps.  Crossings are linear interpolations
between simulated points (the loop runs at 2.5 ps steps, trap integration).

Layout (design review C7): `benches/` is a Python package above the model. The benches import
`model`; nothing under `model/` imports the benches, and no file edits `sys.path`. Scripts run
as modules from the project's root (`python3 -m benches.sib_bench loop`, `python3 -m benches.fit
tt`, `python3 -m tests.circuits.beta_check`); pytest finds the root through `pytest.ini`; the
logic bench's cocotb cases are the modules `tests.cases.*` (cocotb's runner hands the bench's
own `sys.path` to the simulator's Python as its PYTHONPATH). The model's fit to transistors
(`benches/fit.py`, `make model`) and the blocks bench's check against it (`benches/check.py`)
stand beside the benches whose runs they use. `benches/sib_bench.py` is the entry of `blocks`,
`loop` and `r1`; each family is a module: `common.py` (the figures' print, the corner, the
pool, the loop run's constants, the CPU count), `startcode.py` (operating point, free-running
ring, band search, start code), `calibrate.py` (the loop runs' deck, reference edges, the
calibration), `loop_runs.py` (the loop bench), `r1.py` (design review R1), `blocks.py` (the
blocks bench) with `mismatch.py` (the band deck with mismatch, the phase spacing) and
`carry.py` (the DAC's carry). Commands recorded here before this layout name the scripts by
path (`python3 benches/sib_bench.py loop`); the module form runs the same code.

### The blocks bench's cost (design review M7)

The runs' own count ("Total analysis time", which `ngrun.py` reads) covers only a deck's
analyses after its last `reset`: in the blocks bench of f213cb5 at tt, ring_inj reported 7.9 s
for a process of 187 s, the divider 20.3 s for 289 s, the counter 7.7 s for 245 s. The bench now
also prints the CPU of its finished child processes (getrusage). The parts at tt, before:
`signoff sim signoff/siblingphase.toml blocks --corner tt` on main at f213cb5, 3,643 s of CPU
(user and system, 60.7 CPU minutes) and 32.8 minutes of wall at load 4-8 on the 8 cores, each
part the wall time of its processes in the run folders (one thread each, so about their CPU).
After: the bench at 7cfa14b at tt, by a script that calls `blocks.bench_blocks` with
the noise estimate left out (its sigma_e_ps from the CI record, 1.5669), every ngspice process
timed by /usr/bin/time, load 6-8: 1,792 s of CPU, 17.6 minutes of wall.

| part | before (s) | after (s) | time points before / after | what changed |
|---|---|---|---|---|
| noise estimate (`benches/isf.py --quick`, 8 runs) | 947 | not run | 278,496 | (its own work) |
| bias cold start, 600 ns (`bias.cir`) | 829 | 360 | 300,014 / 120,014 | 5 ps steps |
| phase spacing, seeds 0-30, 4 ns each | 302 | 248 | 62,279 / 62,279 | none (the load) |
| divider (`divider.cir`) | 289 | 162 | | steps ≤ 2 ps |
| model check: the top settled 40 ns at band 8, d = 512 | 265 | 171 | 32,130 / 20,129 | at the walk's 2 ps |
| counter (`counter.cir`, 15 cases) | 245 | 197 | | steps ≤ 2 ps |
| band sweep (`ring_band.cir`) | 207 | 94 | 48,754 / 25,401 | one run a DAC end |
| injection response (`ring_inj.cir`) | 187 | 144 | | band by bisection |
| DAC carry, 4 runs of 17 ns | 139 | 133 | 34,048 / 34,048 | none |
| model check: injection walk | 68 | 57 | 7,086 / 7,086 | none |
| finedac_step, bbpd, pulsegen, outbuf, finedac, operating points | 144 | 155 | | none |
| the model's Python (model_cpu_s less the walk) | 62 | 66 | | none |

Without the noise estimate the bench fell from 2,696 s to 1,792 s at tt (44.9 to 29.9 CPU
minutes, -34 %). At ss the same script at 7cfa14b took 1,643 s (27.4 CPU minutes, 16.5 minutes
of wall, load 6-8): bias 310, spacing 215, settled run 178, counter 175, divider 168, ring_inj
131, carry 110, band sweep 87 s; ss before was not timed by part. At ff, 1,954 s (32.6 CPU minutes, 19.5
minutes of wall, load 1-3): bias 402, spacing 300, settled run 198, counter 191, divider 178,
ring_inj 138, carry 129, band sweep 91 s; ff before was not timed by part either. By /usr/bin/time
on the decks alone (`python3 -m benches.ngrun BODY --corner tt`): the band sweep 235.4 s user at
f213cb5 (load 4-8; 39 s of it the 32 operating points: the same deck with 4 ps transients) and
95.7 s after (load 7); ring_inj 195.6 and 156.9 s (load 4-8, 7-8).

The band sweep ran 32 transients, each from the operating point. The ring's start pulls vring
about 55 mV below its operating-point value, NPK's Cgd kicks vcas, and vcas recovers through RV
and CVC (10 kΩ, 3 pF, 30 ns): the ring's current and frequency fall for tens of nanoseconds. Band
8 at d = 0 held 60 ns from the operating point (tt) reads 3.54026 GHz at 1 ns, the old deck's
figure, 3.53643 at 12 ns and 3.53575 at 50 ns. The sweep now runs one transient for each end of
the DAC: band 0 from the operating point as before (1 ns, six periods: f_b0 and fmin
unchanged), then every later band switched in the running ring (the run paused with `stop when
time >`, the band bits altered, `resume`), 0.5 ns to settle (the frequency is then within 0.01
% of the same band's 1-2 ns on) and two periods; vring and the supply currents are averaged over
whole periods. Bands 1-15 read 0.01-0.13 % lower than before at tt and ss, band 8 at d = 0
3.53594 GHz, within 0.006 % of the settled ring; bands 1-3 at d = 0 still carry an estimated
0.02-0.05 % of the recovery (band 8's offset taken for theirs) and band 0 about 0.1 %, so
band_step_min_pct (band 0 to 1) reads 3.49 against 3.53.
The rows: fmax_ghz 6.0430 -> 6.0401 (tt), 5.6382 -> 5.6362 (ss); overlap_pct 64.75 -> 64.86,
66.40 -> 66.53; fmin_ghz unchanged. The committed model parameters hold the old readings, so
the fit check's band term reads 0.26 of its 0.5 % tolerance at tt (model_fit_worst_ratio 0.0126
-> 0.257) and 0.24 at ss (0.0166 -> 0.2407), until `make model` fits them again (not run here). The spacing run's
code for 4.75 GHz comes from these curves: band 12, d = 462 against 457 at tt, 4.7625 GHz
against 4.7582, spacing_err_ps 0.940 -> 0.953 (worst seed 3 both times), spacing_ring_err_ps
0.520 both times; ss 4.7615 -> 4.7653 GHz, spacing_err_ps 0.901 -> 0.896, spacing_ring_err_ps
0.457 -> 0.458. At ff: fmax_ghz 6.1233 -> 6.1200, overlap_pct 62.46 -> 62.53,
model_fit_worst_ratio 0.0138 -> 0.2487, band 12 d = 475, 4.7574 -> 4.7617 GHz, spacing_err_ps
0.935 -> 0.960, spacing_sys_ps 0.003 -> 0.035, spacing_ring_err_ps 0.531 -> 0.530. The band
deck's figures at the code nearest 4 GHz changed code at ff (f_near4_ghz 3.93935 -> 4.0577 GHz, so
vring_mv 413.96 -> 386.23, power_core_mw 3.126 -> 2.576, power_loads_mw 0.335 -> 0.369): the
lower readings made another code the nearest.

Other figures that moved: bias_fring_ghz 4.01485 -> 4.00882 (tt), 3.93681 -> 3.93082 (ss), the
ring 0.15 % slow at 5 ps steps, as the top at 5 ps (0.14 %); bias_settle_ns 89.421 -> 89.453,
113.689 -> 113.803; the divider's margins by the crossings' interpolation at 2 ps steps
(win_margin_ps 59.42 -> 59.17 at tt, 28.17 -> 28.01 at ss, 80.91 -> 80.59 at ff;
release_slack_ps 28.04 -> 27.99, 11.12 -> 11.00, 24.99 -> 25.60); model_beta_check 0.4905 ->
0.4902 (tt), 0.5158 -> 0.5148 (ss), 0.4553 -> 0.4554 (ff); bias_settle_ns 61.481 -> 61.803
and bias_fring_ghz 3.93449 -> 3.92947 at ff. The counter's, ring_inj's and the carry's
figures are unchanged at tt, ss and ff (the carry at the same band and codes).

Not cut then: the spacing runs, whose outputs' spacing settles over about 2 ns from the operating
point (from the runs of f213cb5 cut at 3 ns, a seed's output error moved by up to 0.29 ps, the
worst seed's by 0.007 ps), and the carry runs, whose fit window starts 6 ns after the carry.
The bias deck's 600 ns remained its largest part: Iref still creeps 0.017 % from 350 to 600 ns
(tt, 5 ps), so a run ended at 400 ns would read settle_ns 0.19 ns later and iref_ua 0.012 %
lower there; in the second cut below it ends at 500 ns (400 ns moved iref_ua at ff beyond its
uncertainty).

#### Block decks, second cut

Each deck alone by hand (`SIB_JOBS=2 SIGNOFF_CORNER=<c> python3 -m benches.ngrun <deck>
--corner <c>`) at tt, ss and ff on commit 381a84c (the counter on 5d228b0, the bias deck on
55d353b), against the same deck's figures in the CI rehearsal of 24255b6. The cost is compared
by time points (the sum of each analysis's data rows in the deck's log), since with the machine
full one deck's CPU moved by up to a third from run to run (Design failures, Analog top and
benches); the CPU after is the rehearsal's CPU scaled by the points.

| deck | time points tt / ss / ff, before -> after | CPU at tt, rehearsal -> scaled (s) | what changed |
|---|---|---|---|
| bias | 120,016 -> 100,016 at each corner | 354.1 -> 295.1 | the run ends at 500 ns, not 600 |
| divider | 76,239 / 82,881 / 83,372 -> 64,809 / 69,318 / 73,198 | 173.4 -> 147.4 | the bisection's first halving from the sweep's run; a top-speed step ends at its first failing ratio, /16 first |
| ring_inj | 85,264 / 85,265 / 85,280 -> 36,882 / 36,887 / 36,889 | 142.7 -> 61.7 | 2 ps steps; the pulse 1 ns earlier in each run; band runs of 2.6 ns |
| counter | 91,148 -> 81,705 at each corner | 184.1 -> 165.0 | the skew sweep's cases 1-12 at 4 ps |
| the ten decks | | 1,099.6 -> 914.5 (ss 1,054.6 -> 872.7, ff 1,186.8 -> 997.3) | |

The divider: the bisection's first midpoint, -0.2 T, is the sweep's third skew, run again to
5.8 ns with the same steps (tt: the same restart edge, margin 88.857 ps and release 201.614 ps
in both runs); its restart edge now halves the interval and the bisection runs the other five
halvings (1.56 ps at the end, as before). At top speed every step had run /8, /16 and /31
whole; the failing step failed on /16 at each corner (6.5 GHz at tt, 5 at ss, 8 at ff: /16
reads 17 T), so /16 runs first and a step ends at its first failing ratio (12-19 ns of the
failing step's 17-26 ns saved at a corner). Every figure is the same to the printed
digit at tt, ss and ff (the log's lines too, bar the ratios' order and the failing step's lines
after /16).

ring_inj: the offset runs were 4.9 ns at 1 ps, the pulse on the first crossing after 2.4 ns of
a uic start. At 2 ps, with the pulse after 1.4 ns and 3.9 ns runs, the P(x) values moved by at
most 0.025 ps (tt -0.023 at x = +15 ps, ss -0.025 at x = 0, ff +0.015 at x = +45 ps), of which
the earlier pulse itself at most 0.002 ps (tt, both at 2 ps: the ring has settled from its
snapshot by 1.4 ns); f_free_ghz -0.020 / -0.023 / -0.019 % and period_ps +0.05 / +0.06 / +0.05
ps (the step's own bias on the ring: 0.14 % at 5 ps, about 0.02 % at 2 ps); vring_mv within
0.003 %; p_max_ps +0.023 / +0.025 / +0.010 ps; beta +0.08 / -0.07 % and zp_offset_ps +0.044 /
+0.044 ps at tt / ss. The uncertainties these are read against: a crossing time's resolution is
the step (1 ps before, 2 ps now), which the P values' moves are a fortieth of; zp_offset_ps and
beta are a line between the two P values either side of the zero, 10 ps apart, and p_max_ps the
largest of 14 points 25 ps apart about the peak. At ff the zero search takes the first rise
through zero, which lies in the tail between x = -100 and -75 ps (P -0.082 and +0.014 ps in the
rehearsal), so zp_offset_ps (-78.56 -> -78.88), beta (0.00384 -> 0.00352) and p_fall_ps (4.958
-> 5.069, its pulse placed from zp) describe that tail at ff, before and after: a line through
two values within 0.1 ps of zero moves its zero by about 0.4 ps for 0.01 ps of P, and P at
x = -100 ps moved 0.008 ps (not changed here; the working zero lies near +20 ps). The band runs
measure two periods after 1.2 ns: 2.6 ns holds them down to 2.2 GHz (the bisection never runs
band 0). The band chosen is the same at each corner.

The bias deck: after the settle figures (settle_iring_ns 115 / 147 / 79 ns at tt / ss / ff) the
run held 450 ns more for its final values, the means over its last 10 ns (Iref, the supplies) and
its last four periods (the ring's current and frequency). Those means still move: in waveforms of
the 600 ns run at tt and ff (the deck of 24255b6 with its waveform written, the rehearsal's
figures to the digit) Iref rises 5.5, 4.1, 3.2, 2.5, 2.1 and 1.7 nA at tt and 3.8, 2.8, 2.2, 1.8,
1.4 and 1.2 nA at ff over the 50 ns steps from 300 to 600 ns, a tail that keeps about 0.8 of
itself a step (about 220 ns, near the DAC's gate filter RF CF). Summed on at that rate it leaves
the 600 ns mean 7-8 nA under the settled Iref at tt and 5-6.5 at ff; the operating point with en
held high (iref_op_ua) lies 10.6 / 19.8 / 4.2 nA over it at tt / ss / ff (at ss the 400, 500 and
600 ns runs, 8.2 then 5.2 nA a 100 ns step, leave 9 nA to come). That distance, 7-11 nA at tt,
9-20 at ss and 4-6.5 at ff, is the final values' uncertainty, and through the 1 % band
settle_ns's: against the settled Iref the 600 ns settle_ns reads 0.15-0.24 ns late at tt,
0.3-0.7 ns at ss and 0.06 ns at ff. Ended at 500 ns: iref_ua 80.5148 -> 80.5110 µA (-3.8 nA),
70.2168 -> 70.2116 (-5.2 nA), 95.1275 -> 95.1249 (-2.6 nA); settle_ns 89.453 -> 89.523 ns (+0.07), 113.803
-> 113.992 (+0.19), 61.803 -> 61.833 (+0.03); settle_iring_ns unchanged (114.998 / 147.018
/ 79.018, its 2 ns grid); fring_ghz +0.005 / -0.005 / 0.000 % (the 5 ps step's own 0.15 %);
iring_d512_ma +0.000 / -0.004 / 0.000 %; bias_supply_ua -0.005 / -0.008 / -0.003 %;
dac_ring_supply_ma_d512 +0.003 / -0.006 / +0.001 %; the operating points' figures unchanged: each
inside the uncertainty. Ended at 400 ns (381a84c, run at each corner): iref_ua -9.5 / -13.4
/ -6.6 nA and settle_ns +0.19 / +0.50 / +0.06 ns, beyond it at ff (Design failures, Analog top
and benches); at 450 ns (ff waveform) -4.3 nA there, at its edge; at 300 or 350 ns (tt waveform)
settle_ns +0.40 / +0.28 ns and iref_ua -0.024 / -0.017 % at tt. Not taken.

The counter: its skew sweep's twelve cases (1-12, 4.013 GHz, gate of two 2 GHz reference
cycles) give the figures nothing but their codes (worst_frac_err); at 4 ps steps they read the
same codes as at 2 ps at tt, ss and ff (their capture delays, printed in the log and no figure,
moved by up to 0.3 ps at tt). Case 0 (count, capture delays, power) and the top-speed cases 13
and 14 (count_top, frac_err_top: the listed miss counter-top-ss, 9 where 10 are expected at ss)
keep 2 ps and read as before to the digit at each corner. At 4 ps throughout the deck took
56,199 points, but case 0's analog figures moved (Design failures, Analog top and benches).

Not cut: case 0 of the counter (59,881 of its points: 84 ns at 2 ps between ideal taps whose
10 ps edges set the points), the band sweep, finedac_step (its final level 15 ns after the LSB
step is the errors' reference), the BBPD (its early read 3.9 ns after the strobe is the hold it
checks), the pulse generator (part 2's strobe steps of 0.48 ps at 0.5 ps steps). `.options klu`
gave no gain (Design failures, Analog top and benches). The ten decks at tt come to about 915 s
against the 550 s aimed at: not met. The largest parts left are the bias deck's 500 ns of a 4 GHz
ring at 5 ps (about 295 s), the counter (165 s, its case 0 about two thirds) and the band sweep
(104 s).

The carry and the check's settled start, cut since (design review M7's CI cost). Figures against
the CI run of 24255b6 (clean clone, `.ci/run`, machine full: `signoff sim` folders of the blocks
bench at each corner); the new ones from the runs alone (a script calling `carry.carry_kicks`,
`check.settled_start` and `fit.beta_check` at tt, ss and ff on the code of commit 44be370,
SIB_JOBS 1-2, the machine at load 5-7 as in CI; one deck's CPU a time point varied by up to
50 % between runs here, so the time points are the firmer figure):

| part | CI tt / ss / ff (s) | now tt / ss / ff (s) | time points before / after |
|---|---|---|---|
| DAC carry, both pairs | 127 / 125 / 137 | 84 / 87 / 92 | 34,048 / 17,878 |
| check's settled start (with its operating point) | 197 / 195 / 224 | 105 / 110 / 150 | 20,129 / 9,485 |
| injection walk (`model_beta`, unchanged) | 65 / 61 / 64 | 67 / 80 / 70 | 7,086-7,216 |

The whole bench at tt on the same code (`SIB_JOBS=2 signoff sim signoff/siblingphase.toml blocks
--corner tt` on commit 9aad927, the machine at load 5-8): every figure as in CI but the carry's
and model_beta_check (below); bench_cpu_s 2242 against 2145 (isf_cpu_s 361 against 325, the
unchanged block decks from 16 % under to 70 % over CI's, the walk 88.5 against 65.4 s). By the
runs' own "Total analysis time": the spacing runs 248.0 s against 251.5, the carry 68.1 against
127.2, the check's settled start with its operating point 122.0 against 197.2, bench_wall_s 1100.
At ff the same (`--corner ff` on commit b87114b, whose code is 44be370's): every figure as in CI
but the carry's and model_beta_check; bench_cpu_s 2332 against 2321 (isf_cpu_s 395 against 344);
the spacing runs 316.8 s against 277.9 (the same runs: the machine's load), the carry 87.5
against 136.6, the settled start 125.3 against 224.1, the walk 75.4 against 63.8; bench_wall_s
1148.

- The carry. Each pair (511 -> 512 with 511 held, 512 -> 511 with 512 held) ran twice from the
  operating point for 17 ns, the two runs identical up to the carry at 5 ns, the kick fitted
  over 6-11.7 ns after it. Now one run from the operating point to 3.8 ns (only its last 50 ps
  written), and the carry run and the held run from its last point, 7 ns each with the carry 1.2
  ns in (still 5 ns into the ring's life), the kick fitted over 2.5-5.5 ns after the carry. The
  CI runs' own edges give the window's effect alone: fitted over 2.5-5.5 ns instead of 6-11.7 ns
  the kick moves by at most 0.005 ps and the step by at most 1 ppm at every corner (the line's
  residual is 0.2-1.1 fs rms in every window from 2 ns on). The restart from a state disturbs
  the ring for a few ns (see the spacing runs below), but the carry run and the held run share
  it and the kick is their difference: they stay identical to 0.0 fs before the carry. Kicks tt
  / ss / ff, CI then now: 511 -> 512 1.649 / 1.862 / 1.290 -> 1.644 / 1.859 / 1.286 ps; 512 ->
  511 0.278 / 0.533 / -0.056 -> 0.279 / 0.531 / -0.055 ps; steps 152.6 / 140.5 / 157.3 -> 151.8
  / 140.2 / 156.4 ppm and -152.9 / -141.0 / -157.5 -> -152.8 / -141.7 / -157.2 ppm.
  carry_kick_ps moves by -0.005 / -0.003 / -0.004 ps, within the fit window's 0.005 ps; the
  frequency it prints reads 0.007-0.015 % higher (the fit window is earlier in the ring's slow
  settling from the operating point).
- The check's settled start (`check.settled_start`, also the planted injection fault's
  `tests/circuits/beta_check.py`). The walk reads beta from a first-order fit of ten edges, and
  the ring's frequency still drifting during the walk biases it: from one 40 ns run at 2 ps
  (tt), starts taken at 8, 12, 16, 20, 28 and 40 ns gave beta 0.4766, 0.4838, 0.4871, 0.4887,
  0.4898 and 0.4902 (the frequency 603, 311, 152, 104 and 27 ppm over the 40 ns one). What
  settles slowly is the bias and the DAC's filtered mirror, not the ring's waveform, so the
  start is now two runs: 16 ns at the loop's 2.5 ps from the operating point (only its last 50
  ps written; the last point starts the next run), then 6 ns at the walk's 2 ps, over whose last
  4 ns the frequency is read. beta_check tt / ss / ff: 0.4902 / 0.5148 / 0.4554 in CI, 0.4897 /
  0.5148 / 0.4555 now (committed 0.4905 / 0.5150 / 0.4553). The measurement's own spread among
  settled starts is 0.1-0.2 %: the check's 40 ns start at 1.25 ps (before 7cfa14b) and at 2 ps
  read 0.4905 and 0.4902 at tt, 0.5158 and 0.5148 at ss, 0.4553 and 0.4554 at ff, the 28 and 40
  ns starts at 2 ps 0.4898 and 0.4902 at tt; the moves (-0.10 / 0.00 / +0.02 %) lie within it.
  model_fit_worst_ratio is set by the band term (0.257 / 0.2407 / 0.2487) and does not move;
  beta's term is 0.016 / 0.004 / 0.004 of its 10 % tolerance. Tried: 20 ns at 5 ps then 6 ns at
  2 ps gave 0.4902 at tt, but the 5 ps run stopped at ff with "timestep too small" 27 ps in
  (`doc/failures.md`).
- The planted injection fault (tt, `python3 -m tests.circuits.beta_check` in two copies of the
  code of 44be370, the patch applied to one): beta_check 0.4157 on the patched copy (0.4163 in
  CI; fails, 15.2 % against 10 %), 0.4897 on the clean copy (0.4902; passes). The check took 206
  s of CPU on the patched copy and 186 s on the clean one (/usr/bin/time, load 5-7; their walks
  86 and 76 s), against about 260 s before; design review M7's 120 s a copy is not reached: the
  walk alone is 65 s in CI, and the settled start's 9,485 time points come to about 100 s at the
  CI run's 9.6 ms a point (estimated, not run in CI).
- The spacing runs are not cut (below, and `doc/failures.md`).

The spacing seeds from seed 0's end (tried, not taken). Seed 0 ran 4 ns from the operating point
with every node saved, and every seed then ran from its last point with its own mismatch, 2.5
ns, its errors over the last 1.9 ns (tt, band 12, d = 462; 212 s of CPU at load 6 against about
270 s). The worst seeds held (the ring's 0.520 -> 0.525 ps, seed 13; the outputs' seed 3 0.953
-> 0.967 ps) but others moved far beyond their spread: seed 26's outputs 0.178 -> 1.148 ps,
which became the worst, seed 1's ring 0.007 -> 0.173 ps. A seed restarted from its own state at
4 ns reads the same: seed 1 gives 0.161 / 0.472 ps (ring / outputs) against 0.007 / 0.063 ps in
the run it came from, and run on for 10 ns it returns to 0.011 / 0.08 ps after 3-4 ns, the same
time that a run from the operating point takes (seed 1 from the operating point: 0.058 ps over
0.7-2 ns, 0.027 over 1.7-3 ns, 0.007 over 2.7-4 ns). A restart from node voltages is not the
run's own state (ngspice ignores `.ic` on the devices' internal nodes: "IC on non-existent
node"; which node carries it was not traced), and with mismatch the ring settles from it over a
few ns; a start shared by the seeds therefore saves nothing. The same runs show today's figure
still carries part of that settling: the outputs' errors of some seeds move by 0.1-0.2 ps from
one 1 ns window to the next within 2-4 ns (tt: seed 10 0.249 over 2-3 ns, 0.060 over 3-4 ns),
while the worst seed's move by 0.017 ps.

## Controller (`rtl/`)

One module a file: `sib_ctrl` (top, the contract's ports), `sib_seq` (sequencer),
`sib_bandsearch`, `sib_count` (counter window), `sib_track`, `sib_strobecal`, `sib_slope`,
`sib_lockdet`, `sib_refwatch`, `sib_regs`, `sib_sync` (two-flop synchroniser); `sib_cosim` wraps `sib_ctrl`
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
  restarts on the settled edge and gating begins there.
- **Pull-in (PULL, before OPEN).** P(e) pulls only about -90 to +42 ps of the 250 ps period
  (tt, N = 16; beyond +42 ps a late edge is pushed later, and near ±T/2 nothing pulls), and
  the search's code leaves up to ±1.5 ps of drift a cycle, so an edge handed off in that
  dead zone stayed there; once `sync` fell it drifted past T/2, the window missed the
  reference and the detector steered against the wrong edge (the retries and slips of the
  first cold-start runs). The sequencer therefore sets the DAC 8 LSB fast at unit gain scale
  (scale >> 5, at most 63: about 5.8 ps a cycle at every ratio) for 64 cycles with `sync`
  high and every edge pulled: the edge walks early, enters the pull from its late side, where
  the pull and the drift agree, and is held on the early side where -P(e) equals the drift
  (about -13 ps; the offset and the residual stay under the early side's P_max, 9.3 ps at
  N = 19 at ff). The search's code then returns for OPEN. A sweep of the plant alone
  (model/plant.py's P(e) at tt, ss and ff, N = 13, 16 and 19, residuals -1.5 to +1.5 ps,
  100 phases: 4500 cases) ended every case inside the pull of the searched code after 56
  cycles of offset; after 52 one case was still outside. Its cost is 64 cycles of every
  start and relock.
- **Gears.** GAINPRE (1/4 LSB) for TIMING.gear steps, then GAINPRE/4, then GAIN. A cold start
  runs the coarse gear in GEAR and through the calibration (which needs it). The lock check
  starts again with TIMING.gear steps of the coarse gear, then the fine gear, so the DAC
  follows the trim's last moves and then dithers between codes inside the lock window; GAIN
  from LOCKED on. With GAIN in the lock check the DAC sat on one code for a whole window and
  the imbalance failed the first window of 14 of 1400 model starts at tt; with the fine gear
  alone 3, the imbalance reaching 27 (limit 24); with the coarse gear first the first
  window's imbalance is at most 13 in 350 starts at tt and ss. A relock keeps the trim, so
  OPEN goes straight to the lock check. The manual path keeps the coarse gear for
  TIMING.gear steps, then GAIN.
- **Start and relock times.** Cold start: bias 64 + search about 152 + pull-in 64 + OPEN 8 +
  coarse gear about 29 + calibration 336 + lock check about 70 = 717 cycles, 2.87 µs, at
  every ratio, phase and corner (2.868 µs at tt, ss and ff, the latest of 420 starts a corner
  in `benches/hold_share.py`, commit e28577b; the logic bench's cold starts, which poll
  STATUS, 2.94 µs; 711 cycles, 2.844 µs, with the nine updates of 063ed11 and 675 cycles,
  2.70 µs, with the eight of c835bd3); relock 16 to 18: search about 154 + pull-in 64 + OPEN 8 +
  lock check about 70 = 297 cycles, 1.19 µs (model, `figures.cold_start` over N = 13-19 and
  200 phases and `figures.relock` over eight phases, committed parameters at tt, ss and ff,
  commit c835bd3; no failure, no slip; the same with decision noise 3 ps at ff and another
  seed at tt). The calibration's 336 cycles are the largest item; the plan's 64 predate the
  drift-nulling rule.
- **Strobe calibration (second review, case 2).** A pulse moves the crossing the detector
  sees (c(0) about -8 ps, model/plant.py's table), so tracking holds the seen crossing on the
  threshold and the right trim puts the threshold at zp + c(0); a skipped edge shows the
  free-running crossing with no such shift, so the trim cannot balance the skipped edges'
  decisions. The trim nulls the drift instead: three pulses in twelve are skipped, and the
  first pulsed edge after them (the compared edge, undithered) arrives displaced by four
  cycles of drift, seen with the same shift as every pulse; eight ordinary pulsed edges
  follow. Tracking holds the ordinary edges' mean on the threshold, and the edges just after
  the compared one still carry its displacement, so the compared edge stands out from that
  mean by less than its drift: in a linear plan (β 0.47, tt) 0.28 ps a code of trim error
  with two ordinary edges, 0.38 with four, 0.44 with six and 0.49 with eight
  (`trim_study.plan_signal`); the longer run also averages the edge's own wander out of the
  compared decisions, which are then binomial. An update sets the early count of four
  compared decisions, times eight, against the ordinary edges' (4.36 counts a code against a
  residual of 7.96 an update at tt, `benches/trim_noise.py slope`; the plan of two ordinary
  edges and six compared decisions gave 0.94 against 3.0). The trim has six fraction bits and
  moves by the difference weighted 18, 9, 6, 5, 4, 3, 2 / 64 code a count at the k-th fine
  update, about 1/(k g) for g 3.6 (a running mean of the updates; the weights of g 4.3 left the
  trim short of its zero, which it approaches from the preset); an update whose four compared
  decisions all agree the same way as in the two updates before moves it 4 codes instead and
  starts the weights again (the trim far off: tb_ctrl_auto's zero lies 20 codes from the
  preset, and the fine weights travel about 12). Calibration ends after the seventh update,
  336 cycles, with no block test and no timeout of its own (the attempt's timer and the lock
  check catch a bad trim); design review C5, commits 4cf700e and e28577b (doc/failures.md,
  Controller, for the plans and weights measured). Skipped and compared decisions feed
  neither the integrator nor the lock detector. A weight halved at each sign reversal
  overshot in tb_ctrl_auto (trim 41-45 against its zero 36), and a coarse step on the first
  or second agreeing update overshot in the model's starts. STROBE's preset
  is 16: the model's zero sits near code 24 at tt with the parameters fitted at fef813b, and the
transistor loop bench puts the threshold on the zero-pull point at code 25 (ss) and 26 (ff)
(loop bench, commit f907dbe). In lock one pulse in 32 is
  skipped and four net votes of the compared decisions move the trim. Dither: antithetic
  pairs +-m, m from a 16-bit LFSR (0..6 codes), so its applied mean is zero; on in acquisition
  but not in the calibration, whose edges are all undithered (next item).
- **Trim error at lock.** The trim at lock against the model's zero (the code whose threshold
  is c(0) at the locked frequency; code 24 at tt now), over 140 model starts a corner (N =
  13-19, 20 starts each at random phases, σ_e 1 ps, GAIN 132 and CTRL.slope, the mirror): with
  the pairs on the calibration's ordinary edges its spread was 1.6-1.8 codes (−5.0 to +4.4),
  over 2 codes in 19-28 % of the starts. The decision noise is the smaller part (σ_e 0.1 ps
  still left 0.8-1.0 codes at tt), and so is the length: calibrations of 350-396 cycles gave
  0.9-1.5.
  The ordinary edges drive the integrator, whose wander is the drift the compared edge reads,
  and the dither on them widens that wander: with them undithered the spread is 1.1-1.3
  codes, the mean −0.2 to −0.5, over 2 codes in 7-16 %. Measured and not taken: four skips in
  seven (more drift a compared edge, 280 cycles), spread 1.0-1.1 but a bias growing with N
  (−1.8 codes at N = 19, ss, GAIN 12, where 32 % of the holds failed); the fine gear in the
  calibration (the DAC lags the trim: biases up to 3 codes); the first plan after an update
  left out (biases of −0.7 to −1.7); the ordinary edges' count replaced by its mean (+2.4 to
  +4.5: the DAC following the trim moves it); a random third ordinary edge a plan, against a
  limit cycle beating with the plan, and the last four updates' trims averaged (no gain). The
  logic bench's hold (|e| over the last 64 of 256 cycles after lock, limit 3 ps) then fails in
  4.3 / 9.3 / 3.6 % of those starts at tt / ss / ff (3.6 / 5.0 / 3.6 % at GAIN 12 without
  CTRL.slope), against 16.4 / 13.6 / 12.9 % with the dithered calibration, and 12.1 / 9.3 /
  7.9 % with it at GAIN 12 without CTRL.slope (the former reset), on the same starts. With
  two ordinary edges a plan a spread of about one code remained that more updates inside 3 µs
  could not remove (the compared edge read 0.28 ps a code and carried the edge's wander),
  leaving the hold point 1-2 ps to one side in a few per cent of starts; eight ordinary edges
  a plan (next paragraph's figures) take it to about 0.7 codes.
  The logic bench prints the share of starts holding over 3 ps at each corner
  (`hold_share_over3ps_<corner>`, `benches/hold_share.py`: `model.figures.hold_after_lock`
  over 420 fixed-seed starts a corner, N = 13-19, 60 each, random phases, σ_e 1 ps, the
  hold the worst |e| of the last 64 of 256 cycles after lock, a lost lock counted as over;
  about 18 s of CPU a corner). With the calibration of eight ordinary edges and seven updates
  (design review C5, commit e28577b, on wt-c1r's parameters): 0.24 / 0.95 / 0.48 % at tt /
  ss / ff, trim error sd 0.76 / 0.71 / 0.75 codes, mean -0.01 / -0.04 / -0.45 (0.24 / 0.71 /
  0.24 % at seed 2); the logic bench's fixed starts all hold. With the nine-update
  calibration (commit 063ed11): 4.5 / 4.3 / 5.2 % at tt / ss / ff, trim error sd 1.18 / 0.97
  / 1.36 codes,
  against 7.9 / 11.0 / 10.2 % and 1.38 / 1.26 / 1.68 codes with the eight updates of 207c6ad
  on the same script; the aim of at most 1 % of starts is not met. With the trim set at round(zero) + δ the
  share is 0 / 0 / 0.7 % at δ = 0, 1.4 / 1.4 / 0 % at δ = -1 and 0.7 / 6.4 / 2.9 % at δ = +1
  (140 starts a corner): the hold needs the trim within about one code. The same
  calibration at σ_e 0.5 ps fails 3 / 3 / 2 of 420 starts; 10, 11 and 14 updates (746, 782
  and 890 cycles) fail 12-26, 8-17 and 10-11 of 420 at σ_e 1 ps, so more updates alone do
  not reach 1 % inside the 3 µs cold start.
- **Tracking bandwidth.** The integral path is a first-order loop of a = g·S·T_ref·κ·(1+c')/P'
  a cycle, bandwidth a·f_ref/2π: g the step in DAC LSB (GAIN·scale/2^18), S the slope of the
  mean decision (±1) per ps of edge, κ the DAC's relative LSB (181 ppm), P' and c' the slopes
  of the pull and of the seen crossing at the hold point ((1+c')/P' 1.42 ss, 1.46 tt, 1.59 ff).
  S is the dither's and the detector noise's: with the pairs ±m (0..6 codes, 0 twice as often)
  it is 0.37/0.32/0.40 per ps at σ_e = 0.5 ps (tt/ss/ff) and 0.23/0.22/0.24 at 3 ps. That 0.6,
  times the corners' 1.5 (the strobe's 0.43-0.57 ps a code and the pull), spans more than the
  row's 2:1: GAIN 117 reads 1.01-2.07 MHz over σ_e 0.5-3 ps and the corners (model at ab4969d,
  seed 7, GAIN written) and 1.04-2.17 MHz with the sequencer of 72c371f (at 8edc856). GAIN 12
  (the reset value until CTRL.slope) reads under 0.25 MHz at every corner (|H| 0.26-0.37 at 0.25 MHz), and a
  frequency wander of 2 LSB at 0.25-1.4 MHz unlocks the loop at some σ_e (the decisions stay
  one-sided too long for the lock detector); the plan's 1.4 MHz at GAIN 12 needs S of about 2
  per ps, a detector without the dither. The model's figure uses the reset values. An in-lock
  dither of pairs (+(m+1), -m) and (+m, -(m+1)) in turn, m from (0 2 3 4 7 8 8 8) by three LFSR
  bits (commit aded7e2, reverted at bb3ef6a), keeps S within 9 % over a Gaussian σ_e of 0.5-3
  ps (0.15-0.20 per ps), so the bandwidth follows the corners only: GAIN 190 (0.19 LSB a cycle
  at scale 1) reads 1.12-1.84 MHz (tt 1.44-1.51, ss 1.12-1.24, ff 1.67-1.84, seed 7, model at
  610016b, GAIN written); GAIN 186 read 1.04-1.86 (seeds 8-10 at σ_e 0.5 ps: ss 1.10-1.14, ff
  1.75-1.82), so a reading is good to about 4 %. Acquisition keeps the pairs ±m: the wider
  dither in every state upset the calibration and the lock check (cold start held 3.4-7.4 ps
  after lock and once did not lock at ff, logic bench at GAIN 12 and 186). The hold stands
  against the bandwidth: with the sequencer of 72c371f, the logic bench's cold start holds
  3.37-3.70 ps after lock at GAIN 190 with that dither and 3.67-3.86 ps with the pairs ±m
  (limit 3; none over it at GAIN 12; at GAIN 100 and 117 one, 3.7 ps at ff, N = 16), and the
  in-lock dither at GAIN 12 alone reached 3.45 ps in test_ctrl_loop. The tracking's wander
  grows as sqrt(a)/S, and one DAC LSB moves the hold point by 1.0-1.5 ps (1.0-1.2 at N = 13),
  so a wander of three LSB reaches the hold; a uniform ±16-code dither, as flat in σ_e, reached
  5.2 ps over 64 cycles in lock (ss, N = 13, GAIN 267). In lock at tt (σ_e 1 ps, N = 13-19,
  model) the worst |e| over 64 cycles has a median of 2.7 ps at GAIN 12 and 2.9 ps at GAIN 117,
  so the hold is thin at either gain; a first-order sigma-delta on the DAC's LSB did not help
  (GAIN 190: 3.5 against 3.3 ps), the wander being the decisions' and not the code's step. The
  row and the hold together want S kept high: a narrow dither with the gain scaled by the
  measured decision spread.
- **Slope-scaled gain (CTRL.slope, `sib_slope`).** In LOCKED the strobe dither runs in quads
  +(m+1), −m, +m, −(m+1) about the trim, m 0-7 from the LFSR (one shift a quad, as the pairs):
  a trapezoid over ±8 codes, zero mean over each quad. For a trapezoid the loop's mean-decision
  slope is exactly the secant at its ends, S·q = E[s]/8 (q ps a code), E[s] the agreement of
  the decisions at +8 and −8 with their offsets, and this holds with the edge's wander in it.
  `sib_slope` runs G += 2^-k (1 − s·G) on those decisions (one in 16), which settles at 1/E[s]
  without a divider; k from 4 to 9, one step every 64 updates (the last gear about 6200 cycles
  after lock); G from 1 to 4; the applied scale takes G at each block's end; GAIN in lock is
  multiplied by it. The loop gain is then GAIN·(1+c')/P'/q: the decision noise drops out and the
  corners stay (the strobe's q, 0.43 ff to 0.57 ps ss a code, and the pull: ff reads 1.6-1.7
  times ss). Set with GAIN 132 (`figures.track_bw_at` per σ_e, seed 7, N = 16, GAIN and
  CTRL.slope written, the model as committed with this note): tt 1.43 / 1.52 / 1.54 / 1.53 MHz
  at σ_e 0.5 / 1 / 2 / 3 ps, ss 1.11 / 1.13 / 1.19 / 1.22, ff 1.87 / 1.83 / 1.83 / 1.78; all
  within 1-2 MHz, not within 1.2-1.8 (the corners' 1.65 spread). With BW_HOLD 3000 and GAIN 124,
  ss 0.5 ps read 1.00-1.06 over seeds 8-10, and ff 3 ps 1.72-2.03 (the scale still in its third
  gear), hence the 8000 cycles below. Choices
  measured: ±4 codes (one shift a draw) lost lock under the 2-LSB modulation at 1-1.4 MHz at
  σ_e 0.5-1 ps, ±6 at ff 1 ps (a 56:8 window and a slip), ±8 did not; three fresh LFSR bits a
  quad read 10-15 % lower at σ_e 0.5-1 ps than one shift (the DAC's rounding less spread).
  Cold start and relock are unchanged with it: 2.70 and 1.19 µs at tt, ss and ff, no failure,
  no slip (`figures.cold_start` and `figures.relock`, GAIN 132 and CTRL.slope written). The
  hold: the logic bench's cold starts (|e| over the last 64 of 256 cycles after lock, σ_e 1 ps)
  over 140 random starts a corner (N = 13-19, model mirror) fail 10.0 / 12.9 / 15.7 % at tt /
  ss / ff with GAIN 132 and CTRL.slope, against 11.4 / 7.9 / 10.0 % at GAIN 12 without it; the
  failures come from the calibration's trim error at lock (−5 to +4 codes), which leaves both
  DAC codes' hold points 1-2.5 ps to one side, and a skipped pulse adds a cycle of drift: with
  the trim set to the model's zero at lock they fall to 0 / 0 / 1.2 % (84 starts a corner,
  GAIN 124). 3000 cycles after lock, 0 / 7.1 / 0 % with CTRL.slope against 1.8 / 14.3 / 1.8 %
  without (56 starts a corner). A VOTE of 1 for the first eight compared decisions in lock
  raised them to 17-23 %. With the dithered calibration CTRL.slope stayed 0 at reset, and
  GAIN 12: with CTRL.slope at reset and GAIN 124 (three fresh LFSR bits a quad then) the
  logic bench's cold start held 3.37 ps at ff, N = 15 (as GAIN 117 alone held 3.7 ps at
  N = 16), and tb_ctrl_auto's cold start 3.17 ps at N = 13. With the calibration undithered
  (trim error at lock, above) CTRL.slope is 1 and GAIN 132 at reset: the logic bench and
  tb_ctrl_auto pass; cold start 2.70 µs and relock 1.19 µs at tt, ss and ff, no failure,
  no slip; bandwidth 1.11-1.86 MHz over σ_e 0.5-3 ps (tt 1.43-1.52, ss 1.11-1.19, ff
  1.79-1.86; `figures`, the default controller with the reset values, the
  model as committed with this note). Its hold failures over random starts (4-9 %, above)
  are fewer than the former reset's, not yet the 1 % aimed at; the logic bench's seven starts
  a corner pass, but at those rates a set of 21 starts fails now and then.
- **GAIN 121 at reset (the bandwidth centred).** With GAIN 132 the figure read 1.11-1.22 MHz at
  ss and 2.03-2.15 at ff (sign-off run of 38b4fbd), the corners' spread 1.94:1 inside the row's
  2:1 but off its centre. GAIN 121 puts the geometric centre of ss's lowest and ff's highest on
  √2 MHz (`figures.track_bw`, the default controller with the reset values, seed 7, the model as
  committed with this note): tt 1.40 / 1.43 / 1.50 / 1.44 MHz at σ_e 0.5 / 1 / 2 / 3 ps, ss
  1.026 / 1.043 / 1.052 / 1.059, ff 1.893 / 1.927 / 1.932 / 1.863. The margins, 2.6 % at ss and
  3.4 % at ff, are inside the lock-in's spread over noise seeds: seeds 1-3 read ss 0.961-1.088
  and ff 1.833-1.944 (GAIN 121 written, the same runs), so no single GAIN holds every seed, and
  GAIN 122 read ff 1.989 at seed 7. Cold start 2.70 µs and relock 1.19 µs at each corner, no
  failure or slip; the hold over random starts is unchanged (140 starts a corner, the last 64 of
  256 cycles after lock over 3 ps: 9 / 13 / 11 at tt / ss / ff against 8 / 13 / 12 with GAIN 132).
  What is left of the spread is the strobe's step, 0.57 ps a code at ss against 0.43 at ff: with
  ff's step in ss's parameters, ss reads 1.60-1.62 MHz at GAIN 132 against 1.13-1.19. A strobe
  step that follows the ring's own delay, or a measured DAC shift per strobe code scaling the
  gain as the decision slope does, would remove it (design review R5).
- **Bandwidth measurement** (`model/figures.py` track_bw). After lock and 8000 cycles (the
  background trim settled and CTRL.slope's scale in its last gear; 3000 before), the
  free-running frequency is modulated by 2 DAC LSB at 0.25 to
  5.6 MHz; a lock-in reads the DAC's swing over whole periods, at least 16 and 24000 cycles,
  after 400 cycles of transient, and the -3 dB point is interpolated in log frequency. A run
  that leaves lock or slips under the modulation, or a response already under the line at
  0.25 MHz or never under it by 5.6 MHz, reads NaN, which fails. A first-order loop through
  the same path (tests/test_model_figures.py) reads within 1 % at 20 LSB, and within 4 % at
  2 LSB when noise spreads the DAC's rounding as the decisions do; without that noise the
  rounding reads 11-14 % low. At 2 LSB the edge moves 2-3 ps, about the dither's span.
  The first cut read the DAC from the first modulated cycle over 1500 cycles, went on when
  the loop unlocked (|H| up to 7.9) and passed a response already under the line at the
  lowest frequency.
- **Lock.** A 64-cycle count window with the decisions of the same cycles: lock when the
  count is 512·N mod 8192 within 2 eighths, |early − late| ≤ 24, no run over 16 and at least
  32 decisions; loss when the count is off, |early − late| > 48, a run of 48, a rail, or the
  watchdog. Four failed lock windows, a calibration timeout or 4095 cycles end an attempt;
  three attempts end in cal_fail. A start while locked waits for the lock detector's window
  in flight (`sib_count` has no abort): up to 67 cycles more of relock, 1.19 to 1.42 µs in
  the model over the start's place in the window (16 to 18, eight phases).
- **Watchdog.** The reference domain keeps a three-bit Gray code that moves on both of its
  edges; the div domain samples it on the rising div edge, moves it through a second flop on
  the falling div edge (div is high N-1 of its N ring periods, so the first flop keeps most
  of a period to resolve), and flags the loss at the first rising div edge that sees no
  change over a div period (a div period holds two reference edges while injecting). The
  flag comes 1.5 to 3 - T_ref/(2·P_div) div periods after the first missing edge, whatever
  the div phase (2.54 at P_div = 1.1 T_ref). It gates `inj_en` directly and reaches STATUS
  through its own synchroniser, so both act with the reference stopped; `locked` then reads
  0 until a snapshot taken after the loss shows it 0 (the snapshots of the stop and of the
  first edges back still hold LOCKED). The reference domain acknowledges the flag when the
  reference returns and starts a relock: band search, pull-in, sync and lock check, the strobe
  trim kept and re-trimmed in the background as after a new ratio (the whole calibration
  again took the relock to 1.55-2.10 µs against 1.5).
- **Co-simulation.** d_cosim holds its outputs at 0 at the operating point and until its
  first event (its INIT code); the first cut's bits were therefore all low at t = 0 and took
  their values 10 to 23 ps later. `sib_cosim` now sends each bit inverted where its start
  level is 1 and the loop deck inverts those bits back (`decks.cosim_start_levels`), so the
  operating point sees bias on, sync high, the counter cleared and the preset codes.
  The input bridge reports X while a node lies between its two thresholds (0.43 and 0.57
  vdd); `sib_cosim` holds the last level through an X, since Icarus takes 0→X and X→1 as
  two clock edges.
## Injection and strobe (`sib_ring` injection branch, `sib_pulsegen`, `sib_bbpd`)

- **Injection shape and DJ.** The pulse shorts p0 to p4 through the pulse switch and the
  qualifier. Before the crossing the short speeds the pair's approach, after it holds the pair
  back; at the zero-pull point the two cancel in phase, but the injected crossing itself lands
  early, and a single-ended buffer that slices p4's fall high on its swing sees it whole: with
  the first cut's 50 ps pulse ck4's falling edge came 6.4 to 8 ps early on each injected cycle
  (design review L1). A complementary switch (a pmos on injb beside the nmos) left it at 7.5 ps
  (the halves are already pulled alike); a second active branch on stage 1 made it worse. For a
  weak short of width W and time constant τ the crossing moves by about W²/(8τ) while β ≈ W/τ,
  so at a given β the shift goes as β·W/8: the pulse is narrowed instead (ring, eight buffers and
  the pulse generator alone, tt, injection every 16 periods: 29 ps pulse, ck4 falling 2.6 ps pp,
  against 8.0 ps with 50 ps). The switch sizes stay (72/144 fins), so the ring's loads and band
  curves do not move. Loop bench (`signoff sim signoff/siblingphase.toml loop --corner C`) with
  the 10-fin width line: `dj_pp_ps` 4.92 ps at ss and 4.12 at tt (commits cb72ff6 and e4e459e,
  the same circuit; 3.77 and 2.49 over cycles 16-40 of the step run), against 5.79 and 4.51
  with 12 fins (sign-off run of 446488d); with the loop bench's calibration fixed (the loop
  bench's paragraphs), 4.01 at ss and 2.60 at ff (commit bd3be7a). Worst edge every time ck4
  falling.
- **Pulse width over corners.** The width is a one-fin inverter into a gate (no ideal capacitor,
  so it follows the devices only). It spreads about 1.8:1 from ff to ss, and DJ grows with it:
  the slow corner, where the DJ row is judged, sets the width. The line's second stage has 10
  fins of gate: 32.2 / 23.2 / 18.1 ps at ss / tt / ff with the ring's switch as load, peaking at
  98 / 97 / 95 % of vdd, no runt, every gate case right (pulse generator bench,
  `python3 benches/ngrun.py pulsegen --corner C`); with 12 fins it was 37.2 / 26.8 / 21.1 ps and
  DJ at ss 5.79 ps (sign-off run of 446488d). At ff the pulse no longer flattens at vdd (98.7 %
  with 12 fins), so a narrower line would cost ff's strength first. The narrower pulse lowers
  the injection strength: beta_check 0.496 against 0.531 with 12 fins at tt (-6.6 %, inside the
  fit's 10 %).
- **Strobe centring.** The pulse path has its own two-stage delay from the reference buffer (rb ->
  pa -> rp, about 21 ps at tt), so that the zero-pull point of the narrow pulse lies on the BBPD's
  threshold near strobe code 32; the strobe path is unchanged (step 0.48 ps at tt, 0.57 at ss).
  The pulse generator's bench loads inj with the ring's 72-fin pulse switch, injb with its wire
  only (the ring does not use injb): a 4 fF stand-in on both made the narrow pulses read as runts.

## The loop bench (`python3 -m benches.sib_bench loop`, `benches/loop_runs.py`)

- **One loop run.** The loop run (`loop_main`) holds both windows: edges 8-20 in lock from the
  pre-roll, with no step, give the zero-step error (design review R10), C8's per-cycle figures
  and DJ over 12 reference cycles (192 output cycles); the reference then steps by 30° at edge
  21 (`STEP_EDGE`), and the 40 cycles after it give lock, hold, power, DJ over cycles 16-40 and
  the model comparison. e[20], the window's last reading, is the crossing inside edge 20's own
  pulse, so edge 20 stays unstepped and the step comes one edge later than the window's end.
  Before this the zero-step run was a run of its own, the same deck, code and edges as the step
  run up to the step's edge at 8, which repeated those eight cycles point for point (see Cost).
- **Time step.** Every loop run is at 2.5 ps, the zero-step window and the step alike. The
  start code is measured at the same step (a run at 2.5 ps reads 0.044 % slower than one at 1.25 ps at tt, 2.4 LSB).
  The zero-step run was at 1.25 ps from a code of its own (two short free-running runs from the
  settled state at 2.5 and 1.25 ps), as design review L6 asked; it moved to 2.5 ps on the step
  check below and on its own comparison (Cost): at twice the step it takes half the points and
  drops the two runs of the fine code, which now run only with `SIB_STEP_COMPARE=1`.
- **Band and first code.** Short runs at the probe code (mid-code, or the nearest code whose
  operating point converged) pick the highest band at or below target, then the nearer of it
  and the next. The search starts at the band that the committed model parameters (band
  curves times their settle gain) put there and runs it and the next; where the two do not
  bracket target it walks one band at a time, and without the parameters it bisects (three
  bands a round). The first settled run is at the parameters' code for target less 8 LSB, so
  that the secant's second run lands on the start code and the two lie far enough apart for
  the local slope (`dac_lsb_ppm`); the short runs at the band's ends, which read a few % high,
  are run only without the parameters. The band runs end at 3 ns and read the last 2 ns (a
  2 ns window at 3 ns reads within 0.02 % of the 3 ns window at 4.5 ns at tt, ss and ff, bands
  8-10 at d = 512, from the CI rehearsal's waveforms of 24255b6; the band picked would change
  only with a shift of 0.33 / 2.1 / 1.3 % of both readings at tt / ss / ff). The operating
  points keep rshunt 1e8 first and 1e9 after: at tt 1e8 fails at d = 617 (53 s of CPU) where
  1e9 converges in 6 s, but at ff 1e9 fails at d = 452 (27 s) where 1e8 converges
  (`doc/failures.md`). The parameters are a first guess: band, code and
  slope are the transistor runs'. The slope is a secant, so it follows the pair of codes:
  184.6 / 178.0 / 191.6 ppm at tt / ss / ff over 607-616, 501-510, 441-450 (commit 3bec352)
  against 183.1 / 174.1 / 188.3 over 601-616, 513-510 (across the 511/512 carry), 439-450 in
  the sign-off run of 38b4fbd; the first settled run's last two windows still differ by
  23-25 ppm at tt and ff, 1.5 % of a 9-LSB step.
- **Threshold.** Injection and tracking off, the ring free-running at the start code; each
  reference edge is placed so that the ring's crossing falls a chosen time after it. A coarse
  sweep brackets the detector's threshold, then a fine one (0.4 ps steps across the coarse
  step, centred on the coarse threshold) places its probes against the coarse run's measured
  crossings: the free-running ring strays from its plan by a start transient (about 15 ps over
  the first edges at tt in the first cut, under 1 ps at commit 3bec352) and the code's residual drift, and
  that stray is the same in every probe run from the same start. The coarse sweep is six
  probes 2 ps apart centred on the committed parameters' threshold at code 32 (0.4-0.7 ps
  above the bench's at the three corners), so the fine one needs six probes; where the
  centred sweep's decisions do not change, the bench says so and runs the wide sweep (17
  probes 4 ps apart, then 11 fine ones), as it does without the parameters.
  With the parameters one sweep now comes first: eight probes 0.25 ps apart, 0.875 ps either
  side of the committed threshold (`THR_ONE`). The probes land about 0.5 ps early (the start
  transient) and stray by up to 0.35 ps more from one probe to the next with the ring's
  residual drift (tt: -0.47 to -2.22 ps over the eight, ff: -0.63 to -0.15 ps), and the
  bench's threshold lies 0.4-0.7 ps under the committed one,
  so the flip falls mid-sweep with at least 0.9 ps of probes beyond it on either side; only
  where its decisions do not change do the centred coarse sweep and its fine one follow (each
  named in the log), then the wide one. One run of eight probes takes 12,519 points where the
  coarse and fine runs took 18,593 (tt). Its resolution is the gap at the flip: 0.47 / 0.23 ps
  at tt / ff (the drift widens the gaps at tt), against the fine sweep's 0.40.
- **Injection fit and start phase.** The injection run's first-order fit starts at the first
  pulse (edge 2): with the two free-running cycles before it in the fit, beta read 0.27 where
  the injected cycles give 0.53 (tt) and the zero-pull point lay 1.8-1.9 ps late (ss, tt), and
  the strobe code followed it, so the loop locked 1.6-2 LSB below the start code with the edge
  held against the late threshold. The crossing that e[k] sees lies inside the pulse, which
  moves it early; the ring's own phase is read one ring period later, and the difference over
  the settled cycles, less the preset code's drift, is `crossing_shift_ps` (4.06 / 2.05 ps at
  ss / ff, about 2.4 at tt, 10-fin pulse). The loop runs start the free ring that far after zp,
  where it sits in lock: started at zp, its first pulsed crossing read the whole shift as an
  error (-4.1 ps at ss) and the pre-roll gear moved the DAC on it.
- **DJ figure.** `dj_pp_ps` is the larger of the zero-step window's DJ and the DJ over cycles
  16-40 after the step, with the worst edge named: the short in-lock window misses the edge's wander while the DAC toggles between two
  codes (one LSB moves the hold point by LSB·T_ref/β, about 1.35 ps at ss with β 0.54). With the
  10-fin pulse ck4's falling edge spreads 3.25 ps within a reference cycle at ss in lock (the
  injection shape); the rest of `dj_pp_ps` is the edge's wander between cycles.
- **Step check (design review L6).** The phase-step run at 2.5 ps and the same run at 1.25 ps
  (`SIB_STEP_COMPARE=1`, tt, pulse width line of 14 fins) agree within 0.27 ps on every e[k]
  (lock 4 and 4 cycles, hold 1.87 and 1.76 ps, DJ over cycles 16-40 4.10 and 4.15 ps); at 5 ps the
  first cut's run held 13 ps off (its start code came from 1.25 ps runs), so 2.5 ps is the step.
  The zero-step run at both steps (tt, main at f213cb5 at 1.25 ps from code 629, commit 1884bbf
  at 2.5 ps from code 631): zero-step error 0.630 and 0.504 ps, DJ 3.187 and 3.158 ps (ck4
  falling in both), C8's injected cycle 1.940 and 1.941 ps, its other cycles 0.587 and 0.611 ps;
  the e trace keeps its shape 0.13-0.17 ps lower. At ss (the CI rehearsal of 3dc7f89 at
  1.25 ps, commit 1884bbf at 2.5 ps): zero-step error 1.413 and 1.488 ps, DJ 4.439 and 4.427 ps
  (`dj_pp_ps`, the row judged at ss), C8 2.968 and 2.958 ps, 0.939 and 0.930 ps. At ff (the
  same pair; codes 458 and 461): zero-step error 1.692 and 1.482 ps, C8 1.319 and 1.326 ps,
  1.019 and 0.902 ps, and the run's DJ at 2.5 ps, 3.666 ps, now lies over the step run's
  3.185 ps, which was `dj_pp_ps` at 1.25 ps: `dj_pp_ps` at ff reads 3.666 against 3.185 ps.
  The run at its 2.5 ps code (0.42 LSB over the start code 460.58, where the 1.25 ps run's lay
  0.19 LSB under its own) drifts 2 ps over the 12 watched cycles (e from -0.57 to 1.48 ps)
  before tracking moves the DAC, the same code and wander as the step run's. At 2.5 ps
  the run repeats the step run point for point up to the step's edge (its first 13,500 of
  33,070 points at tt and ss, the same times and voltages), so R10's test now watches the main
  run's own start rather than a sibling's at another step and code.
- **Pre-roll.** The gear is 1/16 LSB a cycle, at most half an LSB over the 8 cycles. With the
  zero-pull point and the start phase right (above), 1/4 LSB still walked the DAC 2 LSB below
  the start code (its steps outran the phase's answer, 1/β = 2 cycles): hold 1.96 ps at ss,
  lock 10 cycles and zero-step 1.59 ps at ff (commit bd3be7a). With 1/16 (commit 9ab83ce, ss):
  the DAC stays at the start code through the pre-roll, lock 3 cycles, hold 0.86 ps, zero-step
  |e| 0.675 ps (R10's 1 ps met; 1.454 ps at cb72ff6), and in lock the DAC toggles 518/519 around
  the fractional code (518.6) every 5-11 cycles, so the edge wanders about 1.1 ps: `dj_pp_ps`
  4.375 ps (zero-step run; 4.29 over cycles 16-40 of the step run), against 4.01 with the
  strong gear, whose DAC sat 1.6 LSB low with the edge held 1.96 ps late and did not toggle in
  the window. The toggle is the fine DAC's LSB (182 ppm, 1.35 ps of hold point at β 0.54).
  tt and ff were not rerun with this gear.
- **R1 runs (tt).** Four starting phases at residual 0 (design review R1; `make r1` runs twelve
  phases × three residuals outside CI). The loop run's own start (the ring
  `crossing_shift_ps`, 3-5 ps, after ref_1 + zp: R1's phase 0 within a few degrees) is the
  first; 90, 180 and 270° are short runs at strobe code 32. Injection is enabled half a
  reference cycle after edge 1 (tt run of f213cb5: `inj_en` at 7.47 ns, edge 1 at 5.44 ns), so
  a first pulse at edge 2 is one cycle after it and one at edge 3 two cycles; each run ends
  0.5 ns after edge 2 and runs whole to edge 3 only where no pulse came. A first pulse after
  edge 3 reads inf, as before (design review R1 allows 2 cycles).
- **Cost.** Every run's CPU adds up to `loop_cpu_s`; `loop_wall_s` is the bench's wall time
  (two jobs). ss, commit cb72ff6, machine shared by up to four benches: 1827 s CPU, 1273 s
  wall; of it the step run 560 s, the zero-step run 439 s, the three calibration runs 459 s,
  the two settling runs 200 s, nine short band and end runs 135 s, and a failed operating point
  at d = 512 78 s (ngspice's transient operating point after gmin and source stepping failed;
  switched off now, the failure costs 13 s). The runs now end 0.5 ns after their last edge (5 ns
  before), 5 % of the zero-step run. ss at 9ab83ce: 1917 s CPU, 1269 s wall; tt at e4e459e with
  the four R1 runs (180 s): 2249 s, 1566 s; ff at bd3be7a: 2131 s, 1415 s. The same bench under
  the sign-off run of 446488d, seven benches on 8 cores, read 1.55-1.6 times as much CPU (2910 s
  at ss), so 40 core-minutes there needs about 1500 s here: not met yet. The sign-off run of
  38b4fbd read 3288 / 2841 / 3072 s at tt / ss / ff. With the band search and first code from
  the committed parameters and the centred threshold sweep (commit 3bec352, `signoff sim
  signoff/siblingphase.toml loop --corner C`, two jobs, one corner at a time on a machine
  shared with other benches, load 4-9): 2270 / 1806 / 2308 s CPU (1362 / 1215 / 1568 s wall),
  against that run's lock, power and strobe code equal, hold, DJ and zero-step error within
  0.01 ps, model agreement within 0.13 points (ss: 6.60 against 6.73 %, through the DAC slope
  it uses). Of tt's: the step run 822 s, the
  zero-step run 555 s, the four R1 runs 239 s, the calibration about 345 s (injection 170,
  coarse sweep 86, fine 83, strobe 7), the start code about 312 s (settled runs 138 and 89,
  two band runs 43, two step-offset runs 35, operating points 7). The step, zero-step and R1
  runs, which the bench does not shorten, are 1616 s of it; at ff the step run read 926 s
  under a load of 9 (845 s in the sign-off run), so under the sign-off run's load tt can
  still pass 2400 s.
  With every loop run at 2.5 ps and R1's phase 0 taken from the zero-step run (commit 1884bbf,
  `SIGNOFF_CORNER=C python3 -m benches.sib_bench loop`, one corner at a time on a machine
  shared with three other benches, load 5-8): tt 1984 s CPU (1444 s wall), of it loop_main
  778 s and every other run 1206 s: the zero-step run 327 s (33,070 points), three R1 runs
  120 s (about 4,000 points each), the calibration 425 s (injection 203, coarse sweep 101,
  fine 113, strobe 8), the start code about 360 s (settled runs 289, two band runs 43,
  operating points 29). Main at f213cb5 at the same hour (`signoff sim`, load 4-11): 2694 s,
  loop_main 1009 s, every other run 1685 s: the zero-step run at 1.25 ps 647 s (65,838
  points), four R1 runs 303 s (about 5,800 points each), two step-offset runs 39 s, the
  calibration 396 s, the start code about 325 s. Counted in time points, which the load does
  not move, the runs besides loop_main went from 161,200 to 112,900 at tt (70 %); their CPU
  moves with the load by as much as the change (loop_main itself read 778 against 1009 s).
  loop_main's figures equal main's to the last digit (the same 78,214 points and e[k]): lock
  3, hold 0.629 ps, power 2.589 mW, model agreement 10.04 %; R1's first pulse after 1 cycle at
  all four phases; the zero-step run's figures are under Step check.
  ss (commit 1884bbf, the same command, load 1-6, one job until the loop runs): 1618 s CPU
  (1320 s wall), of it loop_main 713 s and every other run 905 s: the zero-step run 306 s
  (33,067 points), the calibration 342 s (injection 173, coarse sweep 78, fine 82, strobe 10),
  the start code about 260 s (settled runs 219, two band runs 33, operating points 9); 101,000
  points besides loop_main. The start code, beta, zero-pull point, strobe code and loop_main's
  figures equal those of the CI rehearsal of 3dc7f89 (the same circuits): lock 2, hold
  1.205 ps, power 2.103 mW, model agreement 3.54 %, 78,211 points. ff (commit 1884bbf, load
  0-4, one job until the loop runs): 2026 s CPU (1671 s wall), loop_main 896 s, every other
  run 1130 s: the zero-step run 368 s (33,048 points), the calibration 432 s, the start code
  about 340 s; 100,900 points besides loop_main; the start code, calibration and loop_main's
  figures equal the CI rehearsal's (lock 3, hold 2.019 ps, power 3.203 mW, model agreement
  9.62 %, 78,199 points).
  Not taken, by measurement: the injection fit over nine edges (commit 08298e2, ss: the
  zero-pull point 0.07 ps earlier, the step run's hold 1.326 against 1.205 ps and model
  agreement 3.82 against 3.54 %; `doc/failures.md`); the second settled run at 16 ns, whose
  first 16 ns read the code within 0.04 LSB of the 24 ns run's at tt and ss (4 ns windows of
  the same runs) but would start every loop run from another state; the first settled run's
  40 ns is shared with the blocks bench and the model's fit (`SETTLE_FIRST`). What is left
  besides loop_main is about 70 reference cycles of the whole top at tt (the zero-step run 20,
  eight of them loop_main's own pre-roll again; the calibration 24; the settled runs 16; R1
  about 7), so a quarter needs a change of what is measured, not shorter runs: the zero-step
  window inside the step run's pre-roll (8 + 12 cycles, then the step) would save the eight
  repeated cycles and change the main run.
  With the zero-step window inside the loop run (One loop run, above), the threshold from one
  sweep (Threshold), the band runs ended at 3 ns and the injection run ended 0.6 ns after its
  last edge (1.6 ns before; it reads nothing later than the next ring crossing): tt on the
  tree between 9b179da and 33ac088 (the window and the one sweep; band runs and injection tail
  as before), ff on 33ac088, ss on da69df5, each `SIB_JOBS=2 signoff sim
  signoff/siblingphase.toml loop --corner C` on a machine shared with other benches (load
  1-9), compared with the CI rehearsal of 24255b6. The load raised each point's CPU (loop_main
  13.8 / 10.5 / 12.4 ms a point at tt / ss / ff against 10.4 / 9.6 / 10.9 in the rehearsal),
  so the cut is counted in time points of the whole top (the strobe runs, 18,078 points of the
  pulse generator alone, aside): tt 191,139 to 172,951 (-9.5 %; the run had the band runs and
  the injection tail as before) and 171,045 (-10.5 %) on af6172a, whose figures equal the
  first tt run's to the last digit (bench_cpu_s 2135, loop_main 1138 s), ss 179,206 to 159,125
  (-11.2 %), ff 179,094 to 159,006 (-11.2 %). loop_main grows from about 78,200 to about
  99,160 points (13 more reference cycles) where the zero-step run's 33,048-33,070 go; the
  threshold takes 12,510-12,524 points where the coarse and fine sweeps took 18,574-18,608;
  the band runs 1,521 points each where they took 2,274; the injection run 18,480 / 18,594
  (ff / ss) where it took 18,880 / 18,994. The bench read 2308 / 1762 / 2060 s of CPU (2093 /
  1770 / 1995 in the rehearsal); at the rehearsal's CPU a point, run by run, that is about
  1,880 / 1,580 / 1,780 s (-10 to -11 %): the bench's 1400 s a corner is not met. loop_main
  alone is about 1,030 s there at tt, and the other runs about 850 s (the settled runs 286,
  the injection run 215, the threshold 150, R1 143, the band runs 35, the strobe and
  operating points about 20).
  Figures against the rehearsal: the start code (band, code, slope, settling), beta,
  zero-pull point, pulse centre, strobe code and step, and crossing shift equal at all three
  corners; the zero-step window's figures equal to the last digit (zero-step error 0.504 /
  1.488 / 1.482 ps at tt / ss / ff, C8 1.941 / 2.958 / 1.326 and 0.611 / 0.930 / 0.902 ps,
  DJ 3.158 / 4.427 / 3.666 ps), and so does R1 at tt (1 cycle at all four phases). The
  threshold at code 32 reads 66.46 / 87.92 / 52.68 ps against 66.61 / 87.96 / 52.43,
  resolution 0.47 / 0.28 / 0.23 against 0.40 (the brackets overlap: 66.22-66.69 against
  66.41-66.81, 87.78-88.06 against 87.75-88.16, 52.57-52.80 against 52.23-52.63). After the
  step: lock 3 / 2 / 3 cycles and power 2.590 / 2.103 / 3.203 mW (2.589 / 2.103 / 3.203), hold
  0.926 / 1.310 / 1.476 ps against 0.629 / 1.205 / 2.019, DJ over cycles 16-40 2.934 / 3.617 /
  2.352 ps against 3.134 / 3.672 / 3.185 (`dj_pp_ps` stays the zero-step window's at every
  corner), model agreement 11.78 / 4.14 / 11.35 % against 10.04 / 3.54 / 9.62. The step now
  comes from a lock held 13 cycles longer, in which the DAC has already left the start code
  (tt: 631 to 630 at edge 11, three cycles after the old step; ss: 519, 518 at edges 11-13,
  519 from edge 14; ff: 461 to 460 at edge 11, back at the step's cycle 13): at tt the edge
  drifts at the lower code toward its standing error (0.75 LSB × 188 ppm × 4 ns / β 0.545,
  about 1.0 ps), -0.11 to -0.93 ps over the 40 cycles, where the old run read it earlier in
  the same drift; at ss it rises 0.09 to 1.31 ps at 519; at ff the DAC's toggles fall at
  other cycles of the window. Each move lies within the hold point's wander of one LSB
  (1.38 / 1.27 / 1.47 ps). The model agreement is max |e_model - e| over |e[0]|, and e[0] is
  smaller (17.74 / 15.43 / 16.55 ps against 18.46 / 15.80 / 19.34) with the ring at another
  code or phase at the step.
  Not taken, by the rehearsal's waveforms (no run): the second settled run at 16 ns reads its
  last window 7 / 1 / 15 ppm off the 24 ns run's at tt / ss / ff, start_dac 0.04 / 0.006 /
  0.08 LSB off, against start_settle_ppm over dac_lsb_ppm, 0.07 / 0.006 / 0.044 LSB: over at
  ff, where start_dac (460.58) lies 0.08 LSB above the code's rounding edge; the first settled
  run at 32 ns reads 25 / 4 / 12 ppm off its 40 ns (it still moves at tt); the injection fit
  without its last edge moves e_ss by 0.012 / 0.021 / 0.059 ps and beta by up to 0.003. The
  operating point with rshunt 1e9 first saves 53 s at tt and fails at ff (`doc/failures.md`).
- **Strobe deck.** The pulse generator alone (`decks.strobe_body`: the strobe runs here, the
  fit's strobe codes and the strobe check `tests.circuits.strobe_monotonic`, the planted
  fault strobe_msb_weight's command) takes one reference edge 0.2 ns after its operating point
  and runs 0.6 ns at 1 ps. It took the second edge of a whole 4 ns cycle, 6 ns in all: from
  the operating point (ref low) the first edge's strobe delay, injection delay and pulse width
  equal the second's to 0.1 fs at tt, ss and ff (codes 0, 21, 40, 63, one run reading both),
  and the 64 codes of the strobe check read the same three figures to the last printed digit
  at each corner after the change (`SIGNOFF_CORNER=C python3 -m tests.circuits.strobe_monotonic`
  on 24cd79d against 217538b). The check took 26-27 s of CPU a corner against 177-225 s; the
  planted fault still reads the step at code 32 negative (-3.374 ps, tt).

## Ring range over corners (`sib_ring`, `sib_bias`, `sib_finedac`)

The ring's frequency goes as I/(C·vring). The bias current spreads −14 %/+21 % at ss/ff
(d = 512), and with ideal ±20 % capacitors spreading the same way the ring spread
1.7-1.9:1 at a code, so neither end of 3.25-4.75 GHz was covered everywhere. Of the two
remedies the plan allowed:

- a 3:1 bank was rejected: a 4-bit graded bank would reach about 10 % steps at ss, over the
  9 % the DAC span is sized for;
- a switched-capacitor bias clocked by the reference was rejected: it has no DC operating
  point, puts reference-rate ripple on vring (about 6 ps of phase per 1 % of current), stops
  the ring when the reference is lost and needs a new port.

Chosen instead: the ring's fixed node capacitance and its bank elements are PMOS gate
capacitance (pmos_slvt, source, drain and bulk on vdd, inverted over the node's 0..vring
swing; bank units nfin=4 l=42n, 0.42 fF at tt). The kit's gate capacitance moves −21 % at ss and
+32 % at ff, against the devices' and the bias's speed, so the spread at a code falls to
0.97-1.09. The fixed part is 4×89 fins at l=56n, 47.6 fF at tt, spreading −22 %/+35 %. The
qualifier mirrors and the larger buffer inputs took about 4 % of each node. They are NMOS gates
and diffusions, spreading only about −12 %/+16 %. Taking it out of l=42n units left the band
curves −0.6 % at ss and +0.5 % at ff against the committed model parameters. The longer unit
spreads a little more and holds the node's total over corners.
Costs: 40 more transistors in the top (530), vdd couples into the ring's nodes through these
capacitors, and the design relies on the models' gate-capacitance spread (checked at the
crossings, `doc/crossings.md`). The bank's weights stay graded 1 : 2.06 : 4.26 : 8.79 so
that each bit's worst step is about 6 % of the node.

## Bias and the DAC's mirror noise (`sib_bias`, `sib_finedac`; design review C1)

The ring's 2 mA is a copy of the reference diode NPD through NPTOP. With NPD at 32 units
(about 18 µA) and NPTOP's gate on NPD's, the diode's and the bias's thermal noise reached vring
with a power gain of (4223/32)² ≈ 17,400 up to the bias's own pole near 20 MHz; vring's
sensitivity is all c_0, so at ss the bias's and the DAC's devices lay 23 dB over the ring's own
devices and rj_ps read 3.54 / 2.83 / 3.85 ps at tt / ss / ff.

- Iref ×4: NPD 128 units, NP2 m=128, NN2 m=160 and NN1 m=800 scaled with it, NNR m=4 (about
  0.8 kΩ): about 80 µA, a mirror of 4223:128 (power gain about 1,090, 12 dB less) for about
  0.1 mW more (NN1's and NP2's branches each up by about 60 µA; NPC's line to the legs stays
  near 75 µA).
- NPTOP's and NPC's gate on a low-pass, RF 10 kΩ and CF 20 pF (pole about 0.8 MHz), so the
  bias's noise over the band that injection passes (above a few MHz) falls 20 dB a decade.
  CF is a metal capacitor: a MOS gate's leakage would flow through RF and shift the current.
  The mirrors' gate leakage (about 8 nA at ss) drops under 0.1 mV on RF.
- Start-up: RF would take 20 pF·10 kΩ times the slewing from off; NPB (slvt) shorts RF until
  its timer tb (RTB 800 kΩ, CTB 0.4 pF) passes, about 150 ns after en, and NK in sib_bias pulls
  ibias and CF down for the first 40-70 ns (NPD's diode bounds the overshoot). The bias settles
  to 1 % in 115 / 147 / 79 ns at tt / ss / ff (bias bench, parameters of 1777985), inside the
  cold-start budget's bias wait.

Result: at ff, the worst corner, rj_ps 1.31 ps (3.85 before), the ring's own devices alone
0.23 ps and the vring path 1.29 ps (`SIGNOFF_CORNER=ff python3 benches/isf.py` on 1777985;
`doc/isf.md` holds the same run with the noise run's shared start, on 2f8929c, within 0.01 ps
and 0.1 dB of these). The review's aim, the vring path 10 dB under the ring's own devices, is not met:
vring lies +27.9 / +12.6 / +8.2 dB over the ring at 1 / 10 / 30 MHz (listed, review-C1-vring).
What is left there is mostly RF's own thermal noise (−68.3 dBc/Hz at 1 MHz free-running), then
NPD's and NNR's; below the pole RF's noise voltage sits on the gate, so a smaller RF with a
larger CF (same pole) lowers it by their ratio, at the cost of CF's area.

## Phase-domain model (`model/`)

Per reference cycle the plant tracks the ring edge against the reference plus the zero-pull
point: e[k+1] = e[k] − P(e[k]) − T_ref·(f_k − N·f_ref)/f_k, with f_k from the measured band
curves and DAC gain, P the injection's phase response over the whole period and, beside it,
the measured shift of the crossing that the detector and e[k] see at a pulse (6.6-9.7 ps).
`make model` measures both by walking reference edges across the ring period in the analog
top with `sync` held high (every edge injects) and once with injection off, 5 ring periods
apart; P(e) is the shift with injection less the mean shift of a reference edge without it.
The counter's q, f, g follow `sib_counter`'s encoding; the divider's window, the detector's
threshold table over the strobe code, seeded decision noise, bias settling and a temperature
ramp complete it. `model/ctrl.py` is the controller's cycle-exact mirror (checked against the
RTL every cycle by the logic bench). The parameters are committed per corner with the command
and commits that made them; the blocks bench fits the band curves and an injection check again
and fails beyond `benches/fit.py`'s tolerances (band frequencies 0.5 %, beta 10 %, strobe step
10 %, bias settling 25 %). The loop bench's `step_err_pct` starts the model from the
transistor e at the step and gives it the ring's frequency cycle by cycle from the run's DAC
codes.

## Hold and DJ budgets as measured

| item | hold (ps) | DJ at ss (ps pp) | source |
|---|---|---|---|
| strobe offset after calibration (threshold to 0.4 ps, 0.48 ps a code) | 0.5 | 0.3 | loop bench, threshold_resolution_ps |
| half-LSB drift over beta (184 ppm a code, 0.37 ps a cycle; beta 0.48 at tt, model fit at fef813b) | 0.8 | | loop bench, model/params |
| DAC major carry (511/512) | 1.9 | 1.9 | blocks bench, carry_kick_ps (worst, ss) |
| dither ripple and injection shape | 0.7 | 2.6 | loop bench, DJ of the in-lock run |
| sum | 3.9 (worst case, not met by margin: the carry is rare) | 4.8 | |

The carry kick only comes when tracking crosses d = 511/512; the 4 GHz codes of this ring
sit at d = 608-621 at tt and 439 at ff (model fits, this commit's circuits), so the loop runs
do not cross it, but it is budgeted (design review L8).

## Noise estimate

`model/isf.py` holds the arithmetic of the impulse-sensitivity estimate; the kicks themselves
come from the ngspice side. It follows Noise Power Optimization of Monolithic CMOS VCOs (Vora
and Larson), Section IV: a small charge q into one generator's node at twenty instants across a
period in steady state, the phase shift of each run against the unperturbed run, the Fourier
coefficients of each response, the generators summed in power. Section V item 3 gives the flag
(a large DC value upconverts flicker noise to 1/f^3) and Section III the linear budget beside it.

Conventions. θ is the kick's phase from a rising crossing of the observed node (0 ≤ θ < 2π,
strictly increasing); dφ is positive when the kicked run's crossings come early;
Γ(θ) = dφ·q_max/q with q_max = C_node·V_swing; Γ = c_0/2 + Σ_{n≥1} c_n cos(nθ + θ_n), so
c_0 = 2·mean Γ. The coefficients come by least squares, which on a uniform grid is the discrete
Fourier series; 20 kicks resolve n ≤ 9, and a grid whose design matrix has a condition number
over 10^3 is refused.

Phase noise of one generator, S_i(f) = white·(1 + f_c/f) single-sided:
L(Δf) = [c_0² S_i(Δf) + Σ_{n≥1} c_n² (S_i(nf_0 − Δf) + S_i(nf_0 + Δf))] / (8 q_max² Δω²).
This is the specification's (i_n²/Δf)·Σc_n²/(8 q_max² Δω²) with the sum over n = −∞..∞
(c_−n = c_n): each harmonic folds the noise of both its sidebands, DC folds once. It equals
S_w Γ_rms²/(2 q_max² Δω²) for white noise, and the flicker adds S_w f_c c_0²/(8 q_max² Δω² Δf),
the 1/f^3 region, with its corner at f_c·(c_0/c_rms)², c_rms = √(c_0² + 2Σc_n²) = 2Γ_rms.
Read with the sum over n ≥ 0 only (the reference's Eq. (5) writes it so, without fixing the
coefficients' scale), the same expression gives 3 dB less than the phase diffusion that the
test simulates in an ideal tank; the code takes the reading that agrees with the simulation.
The flag is c_0/c_rms > 0.25 (Γ_dc/Γ_rms: the 1/f^3 corner passes 1/16 of the generator's
flicker corner). The linear budget is transfer·S_i/(2 q_max² Δω²): the reference's Eqs. (1)-(3)
with the tank's closed-loop impedance 1/(2CΔω) and V_rms² = (q_max/C)²/2, i.e. the ISF result
with Γ_rms = 1, so the two differ by −10·log Γ_rms² generator by generator. It shows no 1/f^3.

Injection. Before each injection the edge error follows e[k+1] = e[k] − P(e[k]) + (the free
run's phase increment), P'(0) = β; between injections the ring runs free, so the output is
e(t) = φ(t) − d[k] with the correction d[k] = βφ(kT) + (1 − β)d[k−1] held over the cycle.
With G(z) = β/(1 − (1 − β)z⁻¹) and the hold Z(f) = sinc(fT)·e^(−jπfT):
S_e(f) = |1 − GZ|² S_φ(f) + |GZ|² Σ_{m≠0} S_φ(f − m f_ref).
At low offsets |1 − GZ|² → (f/f_hp)² with f_hp = β f_ref/(2π(1 − β/2)), and the images of the
free-running noise near multiples of f_ref add (π²/3)(f/f_ref)² to a 1/f² spectrum; well above
f_hp the output follows the free-running noise. The samples e[k] alone, as the detector sees
them, follow (z − 1)/(z − 1 + β): for β = 0.6 that reads 2.8 dB over the output's noise at
2 and 25 MHz and 2.5 dB at 110 MHz. The loop's σ_e (the decision noise of the model's
figures) is that sampled quantity; random_jitter is the output's. Jitter:
σ_t = √(2∫10^(L/10) df)/(2πf_0) over 1 to 125 MHz, L taken as a power law between grid points
and each piece integrated in closed form (exact for power laws; 20 points a decade read 0.02 %
under 2000 on a shaped spectrum with knees).

Known answers (`python3 -m pytest -q tests/test_isf.py`, commit dd0b52a, no corner: synthetic
oscillators). A lossless LC tank at 4 GHz (scipy DOP853), kicked by 0.5 % of its charge swing at
20 instants from a measured rising crossing: |Γ − cos θ| ≤ 0.0024, c_1 = 1.00003, c_2 = 0.0025
(the kick's square term), the others ≤ 3·10^-5, L within 0.001 dB of S_i/(4 q_max² Δω²). The
same tank under white charge, 20000 paths (seed 11) over 8 periods: phase diffusion 1.5 % over
the closed form, so L from the ISF and from the simulated diffusion agree within 0.1 dB. A known
Γ = 0.4 + cos θ: flagged, 1/f^3 at −30 dB a decade on the closed form. The injection loop
simulated at 64 points a cycle (β 0.6, seed 5, 2^16 cycles): Welch's spectrum over shaped()
1.02, 0.99 and 1.00 at 1-4, 20-30 and 100-124 MHz. A wrong sign, θ from a falling crossing,
a factor 2 in L, one sideband per harmonic, or the samples-only transfer each fail the tests.

Open for the measurement: 20 kicks carry harmonics up to 9; a ring's sharp ISF has more, so the
sum over the fitted c_n should be checked against the mean square of the 20 samples
(Parseval) before the estimate is trusted.

## Noise measurement (`benches/isf.py`, `make isf`)

Random jitter is an estimate from simulated sensitivities and simulated device noise (the
specification's Noise section); `benches/isf.py` makes both on transistors, and the arithmetic
(Fourier coefficients, phase noise, injection's shaping, integration) is `model/isf.py`'s.
The figures and tables of the last full run are in `doc/isf.md`, the plot in
`doc/noise_by_source.png`, both written by the script.

- Circuit: the band bench's own (bias, fine DAC, ring, the phases' loads), free-running at
  `fit_band`, `fit_dac` of `model/params/<corner>.json` (4.002 GHz at ss in this circuit).
- Shared start: one run from the operating point to 16 ns (from the operating point the
  ring's frequency still falls 0.6 % with a time constant of about 8 ns as vring and the DAC
  settle, which spread the kick instants unevenly when they began at 4 ns). Every node's
  voltage at 16 ns starts the unperturbed run and each kicked run (`.ic` without `uic`: the
  initial solve holds them and solves the devices' internal nodes), so the runs agree up to
  the first kick and their difference is the kicks' alone. Restarted so, the unperturbed
  run's p0 - p4 crossings followed the uninterrupted run's within 0.3 fs over 20 ns (ss, 1 ps
  step; a run of the shared start while it was written, before 2f8929c). The start's last
  2 ns give the period that spaces the kicks: spaced by `fit_f_hz` (3.9999 GHz at ss, this
  circuit 4.0025) the twenty instants lay 0.025 to 0.054 period apart instead of 0.05.
- Kicks: 1 fC triangles of 2 ps through the generator's own branch (a current source beside
  the channel), twenty in one transient, 5.05 periods apart so that they walk once across the
  period, the first 1 ns after the shared start; time step 2 ps. The shift is read from the
  crossings of the four differential phases p_k - p_(k+4) (eight a period, each the root of
  the cubic through the four points around it) against the unperturbed run: a line over
  3-4.7 periods after each kick, stepped at the kick's instant. The difference of the two
  runs drifts by under 1 fs a period between kicks; the lines take it out (fits within
  1 fs at the 2 ps step, 0.2 fs at 1 ps).
- Kicked node pairs: p1-vss (each stage's nmos, inverter and cross pair share it), vring-p1
  (the pmos), the largest on band element's capacitor to p1, mi0-p4 (qualifier), mi0-p0 (pulse
  switch) and vdd-vring (every bias and DAC device, as current into vring). The eight copies
  of each ring generator are taken by shift; p3's real kick matches p1's moved by 2/8 period
  within 5.7 % rms, and the doubled kick (2 fC) gives 0.987 x twice the shift (worst instant
  6.7 %), full run at ss on 8bcc48a.
- Device noise: each ring device alone in .noise at its terminal voltages at the twenty kick
  instants, S = W + K/f fitted on 1 MHz..1 GHz; the cycle enters as the effective sensitivity
  Gamma x alpha (alpha^2 the density over its largest in the cycle), for W and K apart. The
  bias and the DAC: one .noise with vring held at its mean, each device's share of the current
  into vring, used at each offset (their spectrum falls above about 20 MHz: no W + K/f fit
  holds). .noise on Sparse 1.3. The model cards' noise section is empty, so BSIM-CMG's default
  noise parameters set thermal and flicker noise; checked first on one nmos_slvt of 192 fins at
  ss (Vgs 0.4 V, Vds 0.3 V): 2.2e-22 A^2/Hz white, corner about 1.4 MHz.
- Check of the vring kick: its c_0 gives 1.263 MHz/uA into vring, i.e. 0.564 uA a DAC LSB at
  the band's slope in `model/params/ss.json` (0.625 uA by design).
- With the x4 bias and the filtered mirror gate (design review C1; Bias and the DAC's mirror
  noise above), full run at ff, the worst corner, on 1777985 (`doc/isf.md` and
  `doc/noise_by_source.png` now hold the same run with the shared start, on 2f8929c, within
  0.01 ps and 0.1 dB of these): rj_ps 1.31 ps, the ring's own devices 0.23 ps alone, the
  vring path 1.29 ps, led by the filter resistor RF's own thermal noise; the blocks bench's
  quick estimate in CI gives 0.943 / 0.732 / 1.312 ps at tt / ss / ff (rehearsal on a clean clone of
  66af18a). The rest of this list is the design before C1.
- Result at ss (full run, 8bcc48a): the free-running ring is set by the bias's and the DAC's
  thermal noise through vring: the DAC's diode NPD and the bias's triode resistor NNR, each
  about -73.5 dBc/Hz at 1 MHz, copied into vring by the 4223:32 mirror; the ring's own devices
  are 25 dB lower. Injection (beta 0.507) leaves a flat -98.5 dBc/Hz up to about 20 MHz:
  rj_ps = 2.83 against the row's 3 ps and the plan's 1.5 ps budget; sigma_e_ps = 2.91.
  (tt and ff are worse: below.) The
  vring generators' sensitivity is all c_0 (flagged), as the plan expected of the DAC's mirror;
  the ring's generators are flagged too (c_0/c_rms 0.3-0.4: a charge into a node also reaches
  vring).
- Over corners (`--quick`, benches/isf.py as at 82b88f4): rj_ps 3.54 at tt (beta 0.481),
  3.85 at ff (beta 0.449), 2.83 at ss; sigma_e_ps 3.63 / 3.94 / 2.91. The slow corner is not
  the worst: the bias's noise into vring is higher at tt and ff and their beta lower. The
  vring kick reads 0.631 uA a DAC LSB at tt (0.625 by design), 1.167 and 1.022 MHz/uA at tt
  and ff.
- Uncertainty, measured on the method before the shared start (each run from its own
  operating point, kicks 6.05 periods apart, p0 - p4 only, 1 ps step; `SIGNOFF_CORNER=ss
  python3 -m benches.isf --quick` on f213cb5): the twenty instants moved by 1/40 period
  (T_START 16.00625 ns) move sigma_e_ps 1.1583 to 1.1587, rj_ps 0.7320 to 0.7323, rj_ring_ps
  0.2933 to 0.2937, vring_kick_mhz_per_ua 1.2945 to 1.2947 and every L by at most 0.01 dB;
  the lines' start moved from 3 to 2.5 and 3.5 periods after each kick (the same runs read
  again) moves sigma_e_ps by -0.30 % and +0.16 %, rj_ps by -0.29 % and +0.15 %, rj_vring_ps by
  -0.34 % and +0.18 %, vring_kick by -0.36 % and +0.18 %, rj_ring_ps by under 0.1 % and L by at
  most 0.03 dB: the vring kick's shift is still settling 3 periods after the kick (a tail of
  about 0.55 period). With the shared start (2f8929c, ss) the instants moved by 1/40 period
  (T_LEAD 1.00625 ns) move sigma_e_ps 1.1595 to 1.1590, rj_ps 0.7329 to 0.7325, vring_kick
  1.2945 to 1.2950, rj_ring_ps 0.2952 to 0.2934 (-0.6 %) and L_ring 1 MHz -92.73 to -92.78
  dB: evenly spread, the twenty instants sample the ring kicks' steep edges differently. The
  estimate's uncertainty is taken from these: ±0.3 % on sigma_e_ps, rj_ps, rj_vring_ps and
  vring_kick, ±0.6 % on rj_ring_ps, ±0.05 dB on L_ring and ±0.03 dB on the other L. Not in
  it: the finite kick (the 2 fC kick reads 0.987 x twice the 1 fC one) and the time step.
- The shared start against the method before, `--quick` (before: f213cb5; now: 2f8929c; each run
  here; their loads in the budget below), ss / tt: sigma_e_ps 1.1583 -> 1.1595 (+0.10 %) /
  1.5669 -> 1.5706 (+0.24 %); rj_ps 0.7320 -> 0.7329 / 0.9427 -> 0.9449; rj_vring_ps 0.6707 ->
  0.6709 / 0.9114 -> 0.9137; vring_kick_mhz_per_ua 1.2945 -> 1.2945 / 1.1799 -> 1.1826; L_free 1
  MHz -73.53 -> -73.53 / -69.89 -> -69.87 and 10 MHz -105.19 -> -105.18 / -104.67 -> -104.65;
  L_shaped 1 MHz -102.13 -> -102.13 / -97.94 -> -97.92; L_vring 1 MHz -73.58 -> -73.58 / -69.90
  -> -69.88; rj_ring_ps 0.2933 -> 0.2952 / 0.2410 -> 0.2408 and L_ring 1 MHz -92.78 -> -92.73 /
  -94.77 -> -94.77 (the ring's part, 19 dB under the vring part at 1 MHz at ss): all within the
  uncertainty. The same method at a 1 ps step (2f8929c with TMAX 1 ps, ss: 16,008 + 6 x 26,400
  points, 510 s CPU) reads sigma_e_ps 1.1568, rj_ps 0.7311, vring_kick 1.2922, rj_ring_ps
  0.2938, L_ring 1 MHz -92.77: the 2 ps step moves sigma_e_ps by +0.23 %, inside the
  uncertainty, for half the points. The model's tracking bandwidth at ss
  (`figures.track_bw(params.load("ss"), sigmas=(s,))`, seed 7, the model and parameters of
  2f8929c) reads 1.018 MHz at sigma_e 1.1583 ps and at 1.1595 ps; it reads 1.006 at 1.150 and
  1.004 at 1.165, so a move of sigma_e by 0.6 % either way would cost most of the row's 1.8 %
  margin.
- Budget: `--quick` (the blocks bench's part) kicks ring_n, ring_p, bank, inj_q and vring, no
  pulse switch, copy or linearity kick. Before (f213cb5): six transients of about 46,400
  points each from the operating point, 278,500 points; 988 s CPU at ss (load 3-7), 889 s at
  tt (load 6-7). Now (2f8929c): the start's 8,009 points and six transients of about 13,300,
  87,900 points (3.2 times fewer); 332 s CPU at ss (load 7-8), 280 s at tt (load 6-7), 3.0
  and 3.2 times less (CPU: `/usr/bin/time`, the same as isf_cpu_s, now the rusage of the script
  and its ngspice runs). The full mode at ff (`SIGNOFF_CORNER=ff python3 -m benches.isf` on
  2f8929c, load 5-7): 430 s CPU, 250 s wall, against 1225 s and 677 s on 1777985 (load not
  recorded); rj_ps 1.3144 against 1.3115, sigma_e_ps 2.1316 against 2.1268, the doubled kick
  0.9997 x twice the shift (1.0023), the copy check 4.10 % rms (4.93 %).
- sigma_e for the loop. The detector sees the edge's samples e[k] just before each injection,
  not the output: their transfer is (1 - z^-1)/(1 - (1 - beta) z^-1) on the sampled
  free-running phase (model/isf.py `sampled`; white FM gives var(e) = 4 pi^2 A T /
  (beta (2 - beta)), its test). With it sigma_e_ps is 4.80 at tt (blocks bench, `signoff sim
  ... blocks --corner tt` on the tree of commit d25e5ff), against 3.63 from the output's
  transfer; the blocks bench hands it to the model's `track_bw_mhz` (1.514 MHz at tt in the
  same run). The model at ss and ff with about 1.32 times their output-transfer sigma_e reads
  1.061 MHz at 3.85 ps (ss) and 1.881 at 5.21 ps (ff); 1.152 at 4.5 and 1.852 at 6.0
  (`figures.track_bw`, seed 7, GAIN 121), so the slope-scaled gain holds the row over the
  estimate's range. The detector's own noise (the StrongARM and the strobe path) is not in
  sigma_e yet.
- Jitter FoM, 10 log10((rj / 1 s)^2 (P / 1 mW)): -236.4 / -239.5 / -232.6 dB at tt / ss / ff
  with the x4 bias and the filtered mirror gate (design review C1): rj_ps 0.943 / 0.732 / 1.312
  from the blocks bench's estimate and the loop's power 2.589 / 2.103 / 3.203 mW (CI rehearsal
  on a clean clone of 66af18a); -225.0 / -227.9 / -223.4 dB before it (rj_ps 3.54 / 2.83 /
  3.85, power 2.504 / 2.031 / 3.106 mW, sign-off run of 38b4fbd).

## Bring-up (`driver/`, `model/soc.py`, `benches/bringup_bench.py`)

`build/sib_bringup --ratio N` (N = 13 to 19; anything else, or a missing value, is a usage
error, exit 2) reads ID, writes CTRL.enable and RATIO, reads RATIO back, writes CTRL.start, then
polls STATUS every 100 ns for at most 500 polls. It stops with an error on ref_lost (exit 5),
cal_fail (3) or the poll limit (4). After lock it reads BAND, DACNOW (the code in use; DAC holds
only the manual code), LOCKTIME and STROBE, checks after 2 µs that lock holds (6 if not), and
reads every register once, so that the replay covers every address.

The driver reaches the model through a register shim (`driver/sib_shim.c`) that logs every
transfer with the time of the pclk edge that commits it: `time_ps R|W 0xAA 0xDDDD`, after a
header naming the command, the corner, a hash of the parameters' file, the seed and the model's
options. The model side is `python3 -m model.serve`, a line server around `model/soc.py`: the
reference domain is `model/ctrl.py`'s mirror; sib_regs' pclk side (every register, the start
handshake, the status snapshot's request/acknowledge, the sticky flags, `lk_hold`) and the
watchdog are mirrored bit for bit; the plant (tt's committed parameters, seed 1) is stepped on
the logic bench's schedule, reset cycles included, so that its random draws line up with the
harness's. A log therefore replays on `sib_ctrl` in Icarus with the same plant and seed, each
transfer placed to complete at its logged time, and every read must read back identically
(`bringup.read_mismatches`). The replay refuses a log with a garbled line, a transfer that is not
on a rising pclk edge or comes too soon after the last, a log made on other parameters, and a
log made with one of the server's test options (`--band-scale`, a ring that no band can tune to
the ratio, and `--ref-stop-ns`, a reference that stops for good), which exist for the driver's
error tests in `tests/test_bringup.py`.

## Datasheet (`benches/datasheet.py`, `make datasheet`)

The datasheet is generated from a record, not from `build/`: a clean clone has no sign-off run.
The record (`doc/records/signoff`, written by `python3 benches/datasheet.py --record
build/signoff/siblingphase --commit SHA --command ... --console CI_LOG`) keeps signoff's table and
values and every figure of the benches' command logs, so the rows and the figures that are not rows
(power by block, strobe code, noise at each corner, the flow's area) are there from a clean clone.
Each row's source (schematic, model, estimate, model vs schematic, RTL + model, gate level, flow)
is fixed by its figure in `benches/datasheet.py`, and an unknown figure stops the generator.
Power by block comes from each block's own deck in the blocks bench; the loop bench prints only
the analog top's total, and the two do not add up (different operating points).

## Logic flow (`flow/`, `benches/flow_bench.py`)

The controller (`sib_ctrl` with `sib_regs`, every file of `rtl/` but the d_cosim wrapper) goes
through the kit's flow on asap7 by `flow/run.sh OUT_DIR` with `flow/config.mk` and
`flow/sib_ctrl.sdc`; the power grid is the project's own and AO211x2 is not used (below). Synthesis uses the slow library (`CORNER = WC`); repair uses the slow and
fast libraries together (`CORNERS = slow fast`, setup and hold margins 20 ps). Timing is judged
one corner at a time on the routed database with the flow's extraction (`flow/sta.tcl`): setup
at the slow library, hold at the fast, power at the typical. Core utilisation is 30 %
(placement density 0.5); each cell has one free site on either side in detailed placement
and two in global placement, and M2 has no routing track on the cells' rails (below, The flow
bench's cost).

Three clocks, asynchronous to each other:
- `ref` (the port `refclk`): 4 ns, 50 % duty. The falling-edge stages of design review R2 are
  timed as they are: `early` arrives 0-400 ps after the rising edge and is captured on the
  falling edge; DAC, band, strobe, ratio, bias and counter bits launch on the falling edge and
  must settle within 1 ns of it (output delay 1 ns against the next rising edge); `sync` falls
  at least 20 ps after the rising edge and within 1.5 ns of it; `q`, `f` and `g` arrive within
  500 ps of a reference edge and have no hold check, since `sib_count` reads them an edge or
  more after they settle.
- `pclk`: 10 ns (the benches' 100 MHz), 40 % of the period given to the outside on each APB port.
- `div`: 1.3 ns, high for 1.06 ns: the ring's top, 6.142 GHz at ff, over the least ratio the
  register allows (8) gives 769 MHz; the low phase is taken as 1.5 ring periods at that speed.

Each crossing is synchronised and keeps a bound on its data path in place of a clock group
(`set_max_delay -ignore_clock_latency`, no hold check): ref → div 1 ns, inside the 2 ns
between Gray-code steps; div → ref 2 ns (`lost`, `inj_en`); pclk ↔ ref and div → pclk 4 ns
(the status snapshot and the control levels). `rst_n` is bounded at 2 ns. A 5 % early and late
derate covers on-chip variation; setup and hold uncertainty are 20 ps and 10 ps.

The command bench `flow` runs `flow/run.sh`, reads the three corners' reports and the router's
check, then the gate-level cases (below). The kit's KLayout DRC deck takes about 21 minutes on
one core for this block, so it runs only in `make flow` (`flow/run.sh OUT --deck`), outside CI;
in CI `drc_violations` is printed as not measured. The deck runs from a run-time copy as one
1 mm tile (its hierarchical mode had not passed one rule of the gate layers after 12 minutes;
its GATE.AUX.2 and ACTIVE.AUX.3 rules size at 1 mm, and smaller tiles ran far slower); its
rules are unchanged.

The power grid is drawn to the deck (`flow/pdn.tcl`, `flow/pdn_straps.tcl`, the flow's
PDN_TCL and POST_PDN_TCL): the cells' M1 rails alone from pdngen; M5 straps 24 nm wide on M5
tracks in VDD/VSS pairs 96 nm apart every 2.688 µm; one V1-V4 stack at each crossing of a rail
and a strap of its net, each cut as wide as the metal across it (the deck's AUX.2 rules, which
the stock grid's via arrays broke 8,898 times); the block's supply pins on M5, no M6. AO211x2
is not used (its own layout carries a GATE.ACTIVE.S.4 marker); tie cells stay one per tied pin
(a shared tie net put a flop's D and SETN on one net, which Icarus could not annotate). The
deck's markers left, 8,771 at 0c728de: 8,449 inside the kit's tie cells and its only flop
with an asynchronous reset (each cell checked alone gives them), about 98 between the grid's
stacks and a cell's own V1 or M1, and about 224 from the router's pin access and M4 wires
(`doc/failures.md`, Logic flow).

The grid has its own check, `make pdncheck` (`flow/pdn_check.sh`): the flow to its floorplan
(synthesis, rows, tap cells and the grid), a copy of the floorplan with only the tap cells
streamed with the kit's cell GDS, and the kit's deck on it. It gives 0 markers (about two
minutes on one core from a clean folder). It is the own check of the layout fault,
`tests/faults/pdn_strap_narrow.patch` (straps 16 nm wide, under M5's least width), which the
sign-off's fault stage plants in a copy: 50,160 markers there (both runs on this machine,
`bash flow/pdn_check.sh build/pdn_check` on a clean copy and on a patched one). The floorplan's
tie cells are left out of the copy: the flow adds them before placement, where they stand on
top of one another, and the deck then ran past 25 minutes.

### The flow bench's cost (design review M7)

In the CI rehearsal of 24255b6 the flow took 2,043 s of CPU, 1,535 of them in the detailed
router (its log and `5_route_drc.rpt` in the run's flow folder): pin access 134 s (and the
same again, 142 s, inside global routing), two whole passes at about 500 s each (all nets
routed, then all ripped up and routed again), a third at 240 s and smaller ones after; 2,299
violations after the first pass. The router ends only when a pass leaves no violation, and its
first two passes route every net whatever the count, so the count sets only the passes after
them. What was found and changed (`flow/config.mk`, `flow/make_tracks.tcl`):
- Pin access took 134 s because the cells abut: the router works out its access patterns over
  each run of abutting cells (6,907 groups here). One free site beside each cell in detailed
  placement (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1, and 2 in global placement) leaves every
  cell alone: pin access 24 s of CPU in the router (134 s) and 11 s of wall in global routing
  (82 s).
  At 30 % utilisation the padding costs no area; the wire grows from 32.6 to 40.1 mm (global
  placement spreads the padded cells) and the typical power by about 3 % (below).
- The first pass's violations (the kinds in the router's log): M2 end-of-line keep-out 675,
  M2 shorts 295, M1 spacing 247 (a pin's V1 beside a neighbour's M1), and the rechecks. After
  the second pass (a routed block of the padded flow, `-drc_report_iter_step 1`) 41 of its 202
  markers were M2 shorts with VDD or VSS, each exactly one of the straps' 38 × 18 nm M2 pads
  (flow/pdn_straps.tcl), all on the M2 track that the platform lays on the rails (y = 0 of each
  270 nm row). The stock grid covered that track with its M2 rails; the project's grid has
  only M1 rails and leaves the track open but for the pads, where the router kept running
  signal wires. `flow/make_tracks.tcl` lays the platform's tracks and then M2's six tracks
  inside the row, without the rail's: M2 shorts 109 instead of 310 after the first pass, 1,832
  violations instead of 2,106, each of the first two passes about 60 s shorter, 110 violations
  after the second pass (202) and 35 after the third (62), which then takes 100 s, not 230.
  Global routing has M2 26.8 % used (24.1 % with the rail's track, 19.4 % unpadded in CI),
  no overflow.
Together, with the gate-level bench's changes (below): `SIB_JOBS=2 signoff sim
signoff/siblingphase.toml flow` on commit 5a3ec21 (the RTL of 217538b,
the machine about half full): flow_cpu_s 1,565 (2,043 in the CI rehearsal of 24255b6, the
machine full), of it the router 1,049 s (pin access 23 s, passes 445, 486, 105, 10 and 1 s;
1,832, 110, 35, 4 and 0 violations); gate_cpu_s 310 and 304 (595 and 604); bench_cpu_s 2,183
(3,244); bench_wall_s 1,242 (1,979). Design review M7's 2,000 s for this bench is not met.
The same run's figures against the rehearsal's: setup +0.1465 ns at the slow library
(+0.1447), hold +0.0192 ns at the fast (+0.0193), setup at the fast +0.7831 (+0.7856), hold at
the slow +0.0541 (+0.0542), router check 0 (0), gate_failures 0 of 14 cases at each SDF (0),
10,892 cells (10,837), 1,289.1 µm² of cells (1,283.6) on the same 4,532.5 µm² die, 0.6627 mW
at the typical library (0.6406: the longer wire), refclk-to-output delays 316-375 ps at the
slow SDF (319-378) and 153-176 ps at the fast (155-175). The kit's KLayout deck has not
been run on this layout (`make flow`, outside CI); cells no longer abut, so its count may
move. `make pdncheck` on 5a3ec21: 0 markers; with the planted narrow straps, 50,592.
Tried and not taken (figures of the router's first pass on the padded flow: 8:40 of CPU, 2,106
violations): the highest routing layer M5 instead of M7 (M6 and M7 carry no wire): 8:49 and
2,138, no gain; 45 % utilisation (a die of two thirds): 7:46 and 1,858 with the rail track
removed (7:44 and 1,832 at 30 %), 169 after the second pass and one left after the fifth
(stopped there); padding in detailed placement only (no
padding in global placement): shorter wire (33.6 mm) but 2,329 violations and 165 after the
third pass, the router 1,687 s; the straps' stacks removed altogether (a probe only, not a
design): 8:09 and 1,875, so the stacks are not what makes a pass cost 500 s. A pass's CPU is
the router's maze search and its grid (a profile of the first pass, `perf`: search and
expansion about 26 %, the grid's set-up and memory about 20 %), the same at every setting tried.

### Gate-level bench (`benches/gate_bench.py`)

The logic bench's cases (the same discovery and case lines) run on the routed netlist with the
kit's cell models and the routed design's SDF in Icarus, once at the slow SDF and once at the
fast, each case counted at each. What Icarus 13 does with the SDF, and how the bench meets it (all
in its temporary folder; nothing is copied into the repository):
1. Icarus ignores the SDF's TIMESCALE and reads numbers in the cell modules' unit: the cell
   models are compiled at 1ps/1ps (their own 1ns/10ps would round every delay to 10 ps) and the
   SDF is rewritten in ps.
2. Icarus skips conditional delays (COND), and OpenSTA writes most XOR and AO/OA arcs and the
   flops' set and reset arcs as conditional: each pin pair's arcs are merged into one plain
   delay, the worst one (the max field at slow, the min at fast).
3. The copied cell models get plain paths too; otherwise Icarus drops the flops' `ifnone` reset
   paths, and a flop whose clock is still X holds X in reset.
4. Wire delays: Icarus's own interconnect annotation cost about 57 s of CPU a simulation
   against 0.85 s without SDF; instead each wire's delay is added to the cell arcs it enters,
   or, into a flop's D or an output port, to its driver where that is the driver's only load.
   The wires left out are counted and printed (33 of 22,664, up to 8.2 ps, on the routed
   netlist of the flow's development run).
5. Escaped instance names with a dot are renamed in a copy of the netlist (Icarus reads the dot
   as hierarchy); the header's min::max VOLTAGE and TEMPERATURE become one number; timing checks
   are dropped, since Icarus does not run them: setup and hold stay with the STA.
6. Icarus runs with `-sdf-warn`, and any SDF message stops the bench; a probe in the wrapper
   measures a refclk-to-output delay and fails the bench if none is applied.
7. Icarus does not run timing checks (Icarus Verilog 13.0 here: `iverilog -gspecify` warns
   "Timing checks are not supported" on a `$setup` and a `$hold`, and `vvp` then clocks a D that
   moves 10 ps before the edge, against a 50 ps setup, without a word), yet the kit's flop models keep them and the gates that
   form their conditions (`Additional timing gates`: five evaluations a flop at every clock
   edge besides the flop's own two primitives). The copied models drop the checks and those
   gates, and each check's delayed copy of a pin (`delayed_D`, 0 ps in the models) becomes the
   pin; a model where a dropped net is still used stops the bench. The flops' function and
   paths are the kit's.
8. Icarus's SDF reader finds each CELL's instance by a scan of every object in its scope: on
   the flat block of 10,000 cells that took about 6 s of each run's 7 s start (against 1.5 s
   with no SDF). The copied netlist holds the cells in modules of 100 (`sib_grp_<k>`, in the
   netlist's order; a net another module or a port of the block touches becomes a port, an
   output where a pin of the module's cells drives it) and the SDF names them `g<k>/<cell>`:
   the start is about 2.5 s.
Both were checked against the bench before them on the routed netlist of the sign-off run of
24255b6: every change of every output of the wrapper, with its time in ps, is the same in
cold_start_tt at the slow SDF (8,890 changes) and in ref_stop_1us at the fast (999), the case
lines and the delay probe too; the two cases took 32 s and 15 s before, 13 s and 6 s after, on
the machine half full.
Setup and hold are not simulated here; a static-register path (the tracking products) missed
setup by 2.58 ns in the first routed run and the gate-level cases still passed, so the cases do
not stand in for the STA rows. Cost: in the CI rehearsal of 24255b6 the two passes (two
processes) took 595 and 604 s of CPU, `early_stuck_high` and `early_stuck_low` the longest at
135-155 s each; with items 7 and 8 (the run of The flow bench's cost above) 310 and 304 s,
those two 71-78 s and `mirror_side_by_side` 58-61 s (113-117 s before).

Second review of the plan: cases that held
==========================================

Three cases came from a second reading of the plan and the specification (nothing was
simulated for them). Each entry says the case in short, whether it held against the plan,
and where it now stands. The project's review table, with the test or run for every finding,
is ``doc/review.md``.

1. Start-up can leave the reference outside the window
------------------------------------------------------

Held. If the DAC is handed off several LSB off (six of ten bits set by the search), the ring
drifts several ps per reference cycle between ``sync`` and the first pulses. A sync at
e = +110 ps at N = 16 can then drift past +125 ps, out of the ±T/2 window, before injection
has pulled it in; the detector then compares against the previous edge and tracking walks
the ring a whole period away. The plan's loop rows start from settled codes at 30°, and its
cold-start row names no starting phase, so neither would see it.

Where it stands: the sequencer and band search are not built yet. Their rule is in the
pending list (``sib_seq``): keep ``win`` open from ``sync`` until injection has settled, then
restart the divider on the settled edge before gating starts; run cold start over starting
phases across a whole ring period. In the built part, injection acts only on the rising
crossing of ``p0 - p4`` (a qualifier on ``p6``), so the ring cannot lock inverted while the
window is lost, and the loop bench starts four runs from phases across a period (R1).

2. Strobe calibration gets too few decisions
--------------------------------------------

Held. Skipping one pulse in 32 over a 64-cycle calibration gives two decisions; near the end a
skipped pulse moves the edge by about β × 0.8 ps against ±3 ps of dither, so each decision is
barely better than a coin. The tracker meanwhile balances around the untrimmed strobe and the
lock detector sees balance: lock can be declared with 4 to 5 ps of injection error.

Where it stands: strobe calibration is not built yet (``sib_strobecal`` in the pending list,
with its rule: skip every second pulse at start-up, no dither on the compared samples, declare
lock only once the trim has converged to 0.8 ps, and budget those cycles inside 3 µs). In this
issue the loop bench calibrates the strobe code on transistors instead.

3. The edge count and the captured phases can disagree by one period
--------------------------------------------------------------------

Held against the plan, which did not say how the count gate and the capture agree on a p0 edge
close to the reference edge; an error of one edge in a 16-cycle window at N = 16 is 0.39%,
eight times the count's budget, enough for a cycle slip at hand-off.

Where it stands: ``sib_counter`` makes them agree by construction. The count enable takes one
of two retiming paths, the reference-timed gate or a copy retimed on the ring clock, and the
choice is made by the capture cell ``f1`` itself, the same bit the logic reads; each path
switches at least T/4 away from the edge it races. The rule for the logic is in the block's
header: periods = n + (mg - mf)/8 + f5·f4 (opening) - f5·f4 (closing), with n = (q + 1) mod
1024. The counter bench sweeps the reference across a ring period (12 skews, short gate):
worst combined error 0.112 of a period at tt and 0.013 at ss, under the 1/8 resolution; a
finer sweep near the code boundaries, which once read 0.138 on an earlier trim, is still
open, as is the logic that uses the rule (band search, not built).

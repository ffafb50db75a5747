"""The fine DAC's major carry on the running ring: the phase kick beyond its frequency step."""

import numpy as np

from benches import decks, measure
from benches.common import pmap, vdd
from benches.mismatch import ring_run
from benches.ngrun import BenchError

CARRY_T1, CARRY_STOP = 5e-9, 17e-9                   # the carry at T1
CARRY_SETTLE = 6e-9                                   # fit windows start this long after a carry


def carry_run(band, d_from, d_to):
    """The running ring at band with the DAC at d_from, switched to d_to at CARRY_T1 (the bits
    driven through 1 kohm with 20 ps edges); p0 - p4 rising crossings."""
    v, e = vdd(), 20e-12
    src = []
    for a, b in zip(decks.bits(d_from, 10), decks.bits(d_to, 10)):
        va, vb = a * v, b * v
        src.append(f"PWL(0 {va} {CARRY_T1:.4e} {va} {CARRY_T1 + e:.4e} {vb})" if a != b else f"{va}")
    w, info = ring_run(f"carry_{d_from}_{d_to}", band, src, CARRY_STOP, ["v(p0)", "v(p4)"])
    return measure.crossings(w["time"], w["v(p0)"] - w["v(p4)"]), info


def carry_kick(band, d_from, d_to):
    """Phase kick of one DAC carry on the running ring: the run with the carry at CARRY_T1
    against the same run with the code held (identical before the carry, so the bias's and
    supply's own settling cancel). Their edges' difference, after the carry has settled, is a
    straight line (the new frequency) whose value at the carry's instant is the kick: the time
    by which the carry moved the ring's edges beyond the frequency step (positive: later)."""
    (ta, ia), (tb, ib) = pmap(lambda dd: carry_run(band, d_from, dd), [d_to, d_from])
    n = min(ta.size, tb.size)
    ta, tb = ta[:n], tb[:n]
    sel = (tb >= CARRY_T1 + CARRY_SETTLE) & (tb <= CARRY_STOP - 0.3e-9)
    pre = (tb > CARRY_T1 - 3e-9) & (tb < CARRY_T1)
    if np.count_nonzero(sel) < 8 or np.count_nonzero(pre) < 4:
        raise BenchError("carry: too few ring edges around the carry")
    k = np.arange(n)
    line = np.polyfit(k[sel], (ta - tb)[sel], 1)
    k1 = np.interp(CARRY_T1, tb, k)
    kick = float(np.polyval(line, k1))
    period = float(np.mean(np.diff(tb[sel])))
    return {"kick": kick, "before": float(np.max(np.abs((ta - tb)[pre]))),
            "ppm": -line[0] / period * 1e6, "f": 1 / period,
            "cpu": ia["cpu_s"] + ib["cpu_s"], "points": ia["timepoints"]}

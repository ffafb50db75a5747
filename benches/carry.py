"""The fine DAC's major carry on the running ring: the phase kick beyond its frequency step."""

import numpy as np

from benches import decks, measure
from benches.common import pmap, vdd
from benches.mismatch import ring_run, static_bits
from benches.ngrun import BenchError

CARRY_T1 = 5e-9            # the carry, after the ring's start from the operating point
CARRY_PRE = 1.2e-9         # the pair's runs start this long before it, from one shared start
CARRY_SETTLE = 2.5e-9      # fit window: from this long after the carry
CARRY_AFTER = 5.8e-9       # runs end this long after the carry, the fit window 0.3 ns before


def carry_start(band, d_from):
    """The running ring at d_from from the operating point to CARRY_PRE before the carry:
    its last state, the start of both runs of the pair (only its last point is written)."""
    t_end = CARRY_T1 - CARRY_PRE
    w, info = ring_run(f"carry_{d_from}", band, static_bits(d_from), t_end, None,
                       tstart=t_end - 0.05e-9)
    return measure.last_state(w), info


def carry_run(band, d_from, d_to, state):
    """The running ring at band from `state` (the ring at d_from), the DAC switched to d_to at
    CARRY_PRE (the bits driven through 1 kohm with 20 ps edges); p0 - p4 rising crossings."""
    v, e = vdd(), 20e-12
    src = []
    for a, b in zip(decks.bits(d_from, 10), decks.bits(d_to, 10)):
        va, vb = a * v, b * v
        src.append(f"PWL(0 {va} {CARRY_PRE:.4e} {va} {CARRY_PRE + e:.4e} {vb})" if a != b else f"{va}")
    w, info = ring_run(f"carry_{d_from}_{d_to}", band, src, CARRY_PRE + CARRY_AFTER,
                       ["v(p0)", "v(p4)"], state=state)
    return measure.crossings(w["time"], w["v(p0)"] - w["v(p4)"]), info


def carry_kicks(band, pairs):
    """Phase kick of each DAC carry (d_from, d_to) on the running ring: the run with the carry
    against the same run with the code held, both from one start (the ring at d_from, CARRY_PRE
    before the carry), so that the bias's and supply's own settling cancel. Their edges'
    difference, after the carry has settled, is a straight line (the new frequency) whose value
    at the carry's instant is the kick: the time by which the carry moved the ring's edges
    beyond the frequency step (positive: later). Returns {pair: figures}."""
    starts = dict(zip(pairs, pmap(lambda p: carry_start(band, p[0]), pairs)))
    jobs = [(p, d) for p in pairs for d in (p[1], p[0])]
    runs = dict(zip(jobs, pmap(lambda j: carry_run(band, j[0][0], j[1], starts[j[0]][0]), jobs)))
    return {p: kick_of(runs[(p, p[1])], runs[(p, p[0])], starts[p][1]) for p in pairs}


def kick_of(carry, held, start_info):
    """The kick from the carry run's and the held run's crossings ((times, info) each)."""
    (ta, ia), (tb, ib) = carry, held
    n = min(ta.size, tb.size)
    ta, tb = ta[:n], tb[:n]
    t_end = CARRY_PRE + CARRY_AFTER
    sel = (tb >= CARRY_PRE + CARRY_SETTLE) & (tb <= t_end - 0.3e-9)
    pre = tb < CARRY_PRE
    if np.count_nonzero(sel) < 8 or np.count_nonzero(pre) < 4:
        raise BenchError("carry: too few ring edges around the carry")
    k = np.arange(n)
    line = np.polyfit(k[sel], (ta - tb)[sel], 1)
    k1 = np.interp(CARRY_PRE, tb, k)
    kick = float(np.polyval(line, k1))
    period = float(np.mean(np.diff(tb[sel])))
    return {"kick": kick, "before": float(np.max(np.abs((ta - tb)[pre]))),
            "ppm": -line[0] / period * 1e6, "f": 1 / period,
            "cpu": ia["cpu_s"] + ib["cpu_s"] + start_info["cpu_s"], "points": ia["timepoints"],
            "start_points": start_info["timepoints"]}

"""R2: `early` arriving 0 to 400 ps after the rising reference edge changes nothing."""

import numpy as np

import cocotb
from cocotb.triggers import Edge

from harness import check, load_plant
from lock import COLD_START_US, until_locked
from harness import T_REF_PS

ARRIVALS_PS = range(0, 401, 50)
TRACK_CYCLES = 400   # cycles in lock whose DAC steps are checked


def steps_fit(dacs, earlys, lat, fw=10, gmax=1 << 14):
    """Gains g (accumulator LSBs) for which an accumulator stepping -g when early, +g when
    late, `lat` samples later, has the sampled DAC codes as its top bits every cycle."""
    g = np.arange(1, gmax, dtype=np.int64)
    lo = np.full(g.shape, dacs[0] << fw, dtype=np.int64)
    hi = lo + (1 << fw) - 1
    for i in range(1, len(dacs)):
        j = i - lat
        if j >= 0:
            step = np.where(earlys[j], -g, g)
            lo = lo + step
            hi = hi + step
        lo = np.maximum(lo, dacs[i] << fw)
        hi = np.minimum(hi, (dacs[i] << fw) + (1 << fw) - 1)
    return g[lo <= hi]


async def watch_x(d, seen):
    while True:
        await Edge(d.dac)
        if not d.dac.value.is_resolvable and not seen:
            seen.append(f"dac = {d.dac.value} at {cocotb.utils.get_sim_time('ns'):.1f} ns")


async def case_early_arrival_sweep(b):
    d = b.dut
    xs = []
    cocotb.start_soon(watch_x(d, xs))
    runs = {}
    misses = []
    for t in ARRIVALS_PS:
        b.t_early_ps = t
        await b.power_on(load_plant("tt", seed=31, phase0=0.9e-9))
        b.keep_trace = True
        await b.start(16)
        k, st = await until_locked(b, round(COLD_START_US * 1e6 / T_REF_PS))
        if k is None:
            misses.append(f"{t} ps: no lock ({st})")
            b.keep_trace = False
            continue
        k_lock = b.k
        await b.wait_cycles(TRACK_CYCLES)
        b.keep_trace = False
        runs[t] = [(kk, out) for kk, out, _ in b.trace]
        tail = [(out["dac"], res["early"]) for kk, out, res in b.trace if kk > k_lock and res]
        dacs = [x[0] for x in tail]
        earlys = np.array([x[1] for x in tail], dtype=bool)
        # a decision at cycle k reaches the DAC sampled before edge k + 2 (R2's latency)
        if len(steps_fit(dacs, earlys, lat=2)) == 0:
            misses.append(f"{t} ps: the DAC does not step by a fixed +-g on the decisions")
    base = runs.get(ARRIVALS_PS[0])
    for t, tr in runs.items():
        if base is not None and tr != base:
            first = next((a for a, c in zip(tr, base) if a != c), None)
            misses.append(f"{t} ps: outputs differ from the 0 ps run at cycle {first}")
            break
    if xs:
        misses.append("X: " + xs[0])
    check(not misses, "; ".join(misses))
    return f"{len(runs)} arrival times, identical outputs"

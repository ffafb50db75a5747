"""R2: `early` arriving 0 to 400 ps after the rising reference edge: the same outputs at every
arrival time, the DAC stepping by exactly +-g on the decisions, no X."""

import numpy as np

import cocotb
from cocotb.triggers import Edge, RisingEdge

from model import regs
from tests.cases.harness import check, load_plant

ARRIVALS_PS = range(0, 401, 50)
RUN_CYCLES = 1600    # from the start write: cold start (about 560 cycles) and tracking in lock
TAIL = 400           # the last cycles, in lock, whose DAC steps are checked


def steps_fit(dacs, steps, lat=2, fw=10, gmax=1 << 14):
    """Gains g (accumulator LSBs) for which an accumulator moving steps[j]*g for decision j
    (-1 early, +1 late, 0 not integrated), seen `lat` samples later, has the sampled DAC
    codes as its top bits at every sample."""
    g = np.arange(1, gmax, dtype=np.int64)
    # sample lat-1 holds every decision before steps[0] (those before the tail too): the base
    lo = np.full(g.shape, dacs[lat - 1] << fw, dtype=np.int64)
    hi = lo + (1 << fw) - 1
    for i in range(lat, len(dacs)):
        j = i - lat
        if j >= 0 and steps[j]:
            lo = lo + steps[j] * g
            hi = hi + steps[j] * g
        lo = np.maximum(lo, dacs[i] << fw)
        hi = np.minimum(hi, (dacs[i] << fw) + (1 << fw) - 1)
    return g[lo <= hi]


async def tracking_step(b, ratio):
    """g from the registers (doc/registers.md): GAIN x SLOPE/256 (with CTRL.slope) x
    (95 N / 16) / KDAC, in accumulator LSBs."""
    gain = regs.field("GAIN", "gain", await b.read("GAIN"))
    kd = regs.field("KDAC", "kdac", await b.read("KDAC"))
    if regs.field("CTRL", "slope", await b.read("CTRL")):
        gain = min(gain * regs.field("SLOPE", "slope", await b.read("SLOPE")) >> 8, (1 << 14) - 1)
    scale = min((95 * 16 * ratio + kd // 2) // kd, 0xFFFF) if kd else 0xFFFF
    prod = gain * scale
    return (1 << 14) - 1 if prod >> 22 else prod >> 8


async def watch_x(d, seen):
    # from the first reference edge in reset: a netlist's flops are X at power-on until the
    # asynchronous reset has passed its buffer tree (a few hundred ps)
    await RisingEdge(d.refclk)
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
    gains = set()
    for t in ARRIVALS_PS:
        b.t_early_ps = t
        await b.power_on(load_plant("tt", seed=31, phase0=0.9e-9))
        b.trace = []
        b.keep_trace = True
        await b.start(16)
        await b.wait_cycles(RUN_CYCLES)
        b.keep_trace = False
        st = await b.status()
        tr = [(kk - b.k_release, out, res["early"]) for kk, out, res in b.trace if res]
        runs[t] = tr[:RUN_CYCLES]
        if not st["locked"]:
            misses.append(f"{t} ps: not locked after {RUN_CYCLES} cycles ({st})")
            continue
        tail = tr[-TAIL:]
        dacs = [out["dac"] for _, out, _ in tail]
        # a decision is not integrated when its cycle had no pulse (a skipped pulse) or
        # follows a cycle without one (the strobe calibration's compared decision)
        steps = [0 if not out["inj_en"] or (i and not tail[i - 1][1]["inj_en"])
                 else (-1 if e else 1)
                 for i, (_, out, e) in enumerate(tail)]
        fit = steps_fit(dacs, steps)
        g = await tracking_step(b, 16)
        if len(fit) == 0:
            misses.append(f"{t} ps: the DAC does not step by a fixed +-g on the decisions")
        elif g not in fit:
            misses.append(f"{t} ps: the DAC's steps fit g in {int(fit.min())}..{int(fit.max())}, "
                          f"not the register's {g}")
        else:
            gains.add(g)
    base = runs.get(ARRIVALS_PS[0])
    for t, tr in runs.items():
        if tr != base:
            first = next((a[0] for a, c in zip(tr, base) if a != c), min(len(tr), len(base)))
            misses.append(f"{t} ps: outputs differ from the 0 ps run from cycle {first} after reset")
            break
    if xs:
        misses.append("X: " + xs[0])
    check(not misses, "; ".join(misses))
    return f"{len(runs)} arrival times, identical outputs, steps of g = {sorted(gains)}"

"""The RTL and model/ctrl.py side by side on the same plant and seed: every output, every cycle."""

from model import ctrl, regs
from tests.cases.harness import OUTS, T_REF_PS, check, load_plant

CYCLES = 6000       # from reset: start, search, gears, calibration, lock, and hold
RUNS = ((16, "tt", 61, None), (13, "ss", 62, None), (19, "ff", 63, None), (8, "tt", 64, None),
        (16, "tt", 65, 18),   # a restart at N = 18 halfway (relock)
        (16, "ff", 66, 18, 132), (13, "ss", 67, None, 132))   # CTRL.slope with GAIN written


async def side_by_side(b, ratio, corner, seed, relock_to=None, slope_gain=None):
    """The RTL on b's plant and the mirror on its own, same parameters and seed, in lockstep.
    Returns the first difference (text) or None."""
    mirror = ctrl.Ctrl()
    m_plant = load_plant(corner, seed=seed, phase0=0.8e-9)
    names = {regs.addr(n): n for n in regs.REGS}
    writes = []      # (t_commit_ps, name, word) not yet given to the mirror
    s = {"res": None, "diff": None, "k0": None}

    def step(k, out, res):
        if s["diff"] is not None:
            return
        if s["k0"] is None:
            s["k0"] = k
        if b.k_release is None or k <= b.k_release + 1:
            # in reset, or released with no rising edge since: the mirror holds its reset
            if s["res"] is not None:
                mirror.inp = {x: int(s["res"][x]) for x in ctrl.IDLE_IN}
            m_out = mirror.out
        else:
            # the mirror's cycle covers rising edge k-1 and the falling edge after it; a
            # register write reaches the rising edge that follows its pclk edge
            t_rise = b.t_edge_ps - T_REF_PS
            for w in [w for w in writes if w[0] < t_rise]:
                mirror.write(w[1], w[2])
                writes.remove(w)
            m_out = mirror.cycle(s["res"])
        s["res"] = m_plant.cycle(m_out)
        bad = [x for x in OUTS if m_out[x] != out[x]]
        if bad:
            s["diff"] = (f"cycle {k - s['k0']}: "
                         + ", ".join(f"{x} rtl {out[x]} mirror {m_out[x]}" for x in bad)
                         + f" (mirror state {ctrl.STATES[mirror.seq.st]})")

    b.apb.on_write = lambda addr, data, t: writes.append((t, names[addr], data))
    b.on_cycle = step
    await b.power_on(load_plant(corner, seed=seed, phase0=0.8e-9))
    slope = {} if slope_gain is None else {"slope": 1}
    if slope_gain is not None:
        await b.write("GAIN", slope_gain)
    await b.start(ratio, **slope)
    if relock_to is None:
        await b.wait_cycles(CYCLES)
    else:
        await b.wait_cycles(CYCLES // 2)
        await b.start(relock_to, **slope)
        await b.wait_cycles(CYCLES // 2)
    b.on_cycle = None
    b.apb.on_write = None
    return s["diff"]


async def case_mirror_side_by_side(b):
    misses = []
    for ratio, corner, seed, relock_to, *slope_gain in RUNS:
        diff = await side_by_side(b, ratio, corner, seed, relock_to, *slope_gain)
        if diff:
            name = (f"N={ratio}" + (f" to {relock_to}" if relock_to else "")
                    + (" slope" if slope_gain else ""))
            misses.append(f"{name} {corner}: {diff}")
    check(not misses, "; ".join(misses))
    return (f"{len(RUNS)} runs of {CYCLES} cycles (two with a relock, two with CTRL.slope), "
            "outputs equal every cycle")

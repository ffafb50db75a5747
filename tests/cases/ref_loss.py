"""R8: the reference stops while locked and comes back at a random phase after a runt."""

import random

import cocotb
from cocotb.triggers import FallingEdge, First, Timer

from model import regs
from tests.cases.harness import T_REF_PS, check, load_plant
from tests.cases.lock import COLD_START_US, RELOCK_US, until_locked

DIV_PERIODS = 3   # injection off within this many div periods of the lost edge


async def ref_stop(b, stop_us, seed):
    rng = random.Random(seed)
    await b.power_on(load_plant("tt", seed=seed, phase0=1.1e-9))
    await b.start(16, autorelock=1)
    k, st = await until_locked(b, round(2 * COLD_START_US * 1e6 / T_REF_PS))
    check(k is not None, f"no lock in {2 * COLD_START_US} us before the stop ({st})")
    await b.wait_cycles(100)
    d = b.dut
    phase_s = rng.uniform(0.0, T_REF_PS * 1e-12)
    back = await b.stop_ref(stop_us * 1e-6, phase_s, runt_s=100e-12)
    t_lost = b.t_lost_ps
    div_p = b.div_period_ps
    # injection off: port inj_en, timed against the div periods after the lost edge
    if int(d.inj_en.value):
        now = cocotb.utils.get_sim_time("ps")
        await First(FallingEdge(d.inj_en), Timer(t_lost + 32 * div_p - now, unit="ps"))
    t_off = None if int(d.inj_en.value) else cocotb.utils.get_sim_time("ps")
    misses = []
    if t_off is None:
        misses.append("inj_en still high 32 div periods after the reference stopped")
    elif t_off - t_lost > DIV_PERIODS * div_p:
        misses.append(f"inj_en fell {(t_off - t_lost) / div_p:.2f} div periods after the lost edge")
    # STATUS readable over APB with the reference stopped
    await Timer(200_000, unit="ps")
    st = await b.status()
    if st["locked"] or not st["ref_lost"] or not st["lol"]:
        misses.append(f"STATUS while stopped: {st}")
    await back.wait()
    k0 = b.k
    # a relock: STATUS passes through the search before `locked` counts again
    relocking = {c for c, x in regs.STATES.items() if x in ("SEARCH", "PULL", "OPEN", "GEAR", "CAL", "LOCKCHK")}
    seen, glitch, t_us = False, None, None
    while b.k - k0 < round(2 * RELOCK_US * 1e6 / T_REF_PS):
        st = await b.status()
        seen |= st["state"] in relocking
        if st["locked"]:
            if seen:
                t_us = (b.k - k0) * T_REF_PS / 1e6
                break
            if glitch is None:
                glitch = b.k - k0
    if glitch is not None:
        misses.append(f"STATUS read locked {glitch} cycles after the return, before any relock")
    if t_us is None or t_us > RELOCK_US:
        misses.append(f"no relock within {RELOCK_US} us of the return ({t_us} us, {st})")
    off = f"{(t_off - t_lost) / div_p:.2f}" if t_off is not None else "never"
    check(not misses, "; ".join(misses) + f" [inj_en off after {off} div periods]")
    return f"inj_en off {off} div periods after the lost edge, relock {t_us:.2f} us"


async def case_ref_stop_1us(b):
    return await ref_stop(b, 1.0, seed=21)


async def case_ref_stop_10us(b):
    return await ref_stop(b, 10.0, seed=22)

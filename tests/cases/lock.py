"""Cold start at every ratio and corner, and the relock from 16 to 18."""

from tests.cases.harness import T_REF_PS, check, load_plant

COLD_START_US = 3.0   # specification row
RELOCK_US = 1.5       # specification row
HOLD_CYCLES = 256     # locked cycles checked after lock
HOLD_PS = 3.0         # |e| over the last 64 of them


async def until_locked(b, max_cycles):
    """Polls STATUS over APB: (cycles to `locked`, last STATUS), cycles None if it never came."""
    k0 = b.k
    st = {}
    while b.k - k0 < max_cycles:
        st = await b.status()
        if st["cal_fail"]:
            return None, st
        if st["locked"]:
            return b.k - k0, st
    return None, st


async def hold(b, cycles):
    """Cycles in lock: the worst |e| (ps) of the last 64, e the injection phase error against
    the zero-pull point (the specification's hold), and any STATUS that lost lock."""
    errs = []
    b.on_cycle = lambda k, out, res: errs.append(abs(res["e_inj_s"]) * 1e12 if res else float("nan"))
    k0 = b.k
    lost = None
    while b.k - k0 < cycles:
        st = await b.status()
        if not st["locked"] or st["lol"] or st["rail"]:
            lost = st
            break
    b.on_cycle = None
    return max(errs[-64:]) if len(errs) >= 64 else float("nan"), lost


async def cold_start(b, corner):
    misses = []
    worst = 0.0
    for n in range(13, 20):
        await b.power_on(load_plant(corner, seed=100 + n, phase0=(n * 0.37 % 1) * 4e-9))
        await b.start(n)
        k, st = await until_locked(b, round(COLD_START_US * 1e6 / T_REF_PS))
        if k is None:
            misses.append(f"N={n} no lock in {COLD_START_US} us ({st})")
            continue
        worst = max(worst, k * T_REF_PS / 1e6)
        e, lost = await hold(b, HOLD_CYCLES)
        if lost is not None:
            misses.append(f"N={n} lost lock within {HOLD_CYCLES} cycles ({lost})")
        elif not e < HOLD_PS:
            misses.append(f"N={n} |e| {e:.2f} ps in lock")
    check(not misses, f"{corner}: " + "; ".join(misses))
    return f"worst lock {worst:.2f} us"


async def case_cold_start_tt(b):
    return await cold_start(b, "tt")


async def case_cold_start_ss(b):
    return await cold_start(b, "ss")


async def case_cold_start_ff(b):
    return await cold_start(b, "ff")


async def until_unlocked(b, max_cycles):
    """Cycles until STATUS shows `locked` low (its snapshot lags a few cycles), or None."""
    k0 = b.k
    while b.k - k0 < max_cycles:
        if not (await b.status())["locked"]:
            return b.k - k0
    return None


async def case_relock_16_18(b):
    await b.power_on(load_plant("tt", seed=7, phase0=1.3e-9))
    await b.start(16)
    k, st = await until_locked(b, round(COLD_START_US * 1e6 / T_REF_PS))
    check(k is not None, f"no lock at N=16 ({st})")
    await b.wait_cycles(200)
    k0 = b.k
    await b.start(18)  # RATIO, then CTRL.start: the configuration is read at the start
    check(await until_unlocked(b, 64) is not None, "STATUS still locked 64 cycles after the start")
    k, st = await until_locked(b, round(RELOCK_US * 1e6 / T_REF_PS) + 100)
    t_us = (b.k - k0) * T_REF_PS / 1e6
    check(k is not None and t_us <= RELOCK_US,
          f"no relock at N=18 within {RELOCK_US} us ({t_us:.2f} us, {st})")
    check(b.out["ratio"] == 18, f"ratio output {b.out['ratio']} after the relock")
    e, lost = await hold(b, HOLD_CYCLES)
    check(lost is None, f"lost lock after the relock ({lost})")
    check(e < HOLD_PS, f"|e| {e:.2f} ps after the relock")
    return f"relock {t_us:.2f} us"

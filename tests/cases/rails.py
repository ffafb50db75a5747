"""R7: `early` stuck for 2^16 cycles: the integrator clamps with the rail flag and never
wraps (manual path, where it keeps tracking), and the automatic path gives up bounded;
GAIN written at its extremes is clamped."""

from model import regs
from tests.cases.harness import check, load_plant

STUCK_CYCLES = 1 << 16
POLL = 4096   # cycles between STATUS reads


def dac_watch(level, seen):
    """on_cycle: the DAC never steps against a stuck `early` while injection is on."""
    def watch(k, out, res):
        prev = seen.get("prev")
        if prev is not None and prev["inj_en"] and out["inj_en"] and "wrap" not in seen:
            step = out["dac"] - prev["dac"]
            if (level and step > 0) or (not level and step < 0):
                seen["wrap"] = f"cycle {k}: dac {prev['dac']} -> {out['dac']}"
        seen["prev"] = out
    return watch


async def stuck_manual(b, level):
    await b.power_on(load_plant("tt", seed=41 + level, phase0=0.4e-9))
    b.early_force = level
    seen = {}
    b.on_cycle = dac_watch(level, seen)
    await b.start(16, manual=1)
    rail_at = None
    k0 = b.k
    while b.k - k0 < STUCK_CYCLES:
        await b.wait_cycles(POLL)
        st = await b.status()
        if st["rail"] and rail_at is None:
            rail_at = b.k - k0
    st = await b.status()
    b.on_cycle = None
    b.early_force = None
    rail_code = 0 if level else 1023
    misses = []
    if "wrap" in seen:
        misses.append(f"the DAC stepped against `early` ({seen['wrap']})")
    if b.out["dac"] != rail_code:
        misses.append(f"DAC {b.out['dac']} after 2^16 cycles, not {rail_code}")
    if not st["rail"]:
        misses.append("STATUS.rail 0 at the rail")
    if not b.out["inj_en"]:
        misses.append("injection off in the manual path")
    check(not misses, "; ".join(misses))
    return f"rail flag read after {rail_at} cycles"


async def case_early_stuck_high(b):
    return await stuck_manual(b, 1)


async def case_early_stuck_low(b):
    return await stuck_manual(b, 0)


async def case_early_stuck_auto(b):
    """Automatic path: lock, then `early` stuck high: loss of lock, bounded relocks, then
    cal_fail with injection off; the DAC never steps the wrong way."""
    from tests.cases.harness import T_REF_PS
    from tests.cases.lock import COLD_START_US, until_locked
    await b.power_on(load_plant("tt", seed=43, phase0=0.4e-9))
    await b.start(16)
    k, st = await until_locked(b, round(COLD_START_US * 1e6 / T_REF_PS))
    check(k is not None, f"no lock before `early` sticks ({st})")
    seen = {}
    b.on_cycle = dac_watch(1, seen)
    b.early_force = 1
    lol = False
    k0 = b.k
    while b.k - k0 < STUCK_CYCLES:
        await b.wait_cycles(POLL // 4)
        st = await b.status()
        lol |= bool(st["lol"])
        if st["cal_fail"]:
            break
    b.on_cycle = None
    b.early_force = None
    misses = []
    if "wrap" in seen:
        misses.append(f"the DAC stepped against `early` ({seen['wrap']})")
    if not lol:
        misses.append("STATUS.lol never read 1")
    if not st["cal_fail"] or st["locked"]:
        misses.append(f"not cal_fail after 2^16 stuck cycles ({st})")
    if b.out["inj_en"]:
        misses.append("injection on at the end")
    check(not misses, "; ".join(misses))
    return f"cal_fail after {b.k - k0} cycles"


async def case_gain_extremes(b):
    """GAIN and GAINPRE: writes above GAIN_MAX read GAIN_MAX (doc/registers.md), whatever
    bits above the field's 14 are set."""
    await b.power_on(load_plant("tt", seed=45))
    g_max = regs.GAIN_MAX
    misses = []
    for name in ("GAIN", "GAINPRE"):
        for wrote in (0, 1, g_max, g_max + 1, 0x3FFF, 0x4000, 0x5000, 0xFFFF):
            want = min(wrote, g_max)
            await b.write(name, wrote)
            got = regs.field(name, name.lower(), await b.read(name))
            if got != want:
                misses.append(f"{name} wrote 0x{wrote:04x} read 0x{got:04x}, want 0x{want:04x}")
    check(not misses, "; ".join(misses))

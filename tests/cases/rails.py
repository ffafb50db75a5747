"""R7: `early` stuck for 2^16 cycles clamps the DAC with the rail flag, never wraps;
GAIN written at its extremes is clamped."""

from harness import T_REF_PS, check, load_plant
from lock import COLD_START_US, until_locked
from model import regs

STUCK_CYCLES = 1 << 16


async def stuck(b, level):
    await b.power_on(load_plant("tt", seed=41 + level, phase0=0.4e-9))
    await b.start(16)
    k, st = await until_locked(b, round(COLD_START_US * 1e6 / T_REF_PS))
    check(k is not None, f"no lock before `early` sticks ({st})")
    rail_code = 0 if level else 1023
    seen = {"wrap": None, "rail_code": False, "prev": None}

    def watch(k, out, res):
        prev = seen["prev"]
        if prev is not None and prev["inj_en"] and out["inj_en"] and seen["wrap"] is None:
            step = out["dac"] - prev["dac"]
            if (level and step > 0) or (not level and step < 0):
                seen["wrap"] = f"cycle {k}: dac {prev['dac']} -> {out['dac']}"
        seen["rail_code"] |= out["dac"] == rail_code
        seen["prev"] = out

    b.early_force = level
    b.on_cycle = watch
    rail = lol = False
    k0 = b.k
    while b.k - k0 < STUCK_CYCLES:
        st = await b.status()
        rail |= bool(st["rail"])
        lol |= bool(st["lol"])
        if rail and lol and b.k - k0 > 4096:
            await b.wait_cycles(STUCK_CYCLES - (b.k - k0))
            break
    b.on_cycle = None
    b.early_force = None
    st = await b.status()
    misses = []
    if seen["wrap"]:
        misses.append(f"the DAC stepped the wrong way while tracking ({seen['wrap']})")
    if not seen["rail_code"]:
        misses.append(f"the DAC never reached {rail_code}")
    if not rail:
        misses.append("STATUS.rail never read 1")
    if not lol:
        misses.append("STATUS.lol never read 1")
    if st["locked"]:
        misses.append("locked after 2^16 stuck cycles")
    return misses


async def case_early_stuck_high(b):
    misses = await stuck(b, 1)
    check(not misses, "; ".join(misses))


async def case_early_stuck_low(b):
    misses = await stuck(b, 0)
    check(not misses, "; ".join(misses))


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

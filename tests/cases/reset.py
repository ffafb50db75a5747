"""Reset: no X or Z on any output, from power-on through start, an asynchronous reset
in tracking, and every register read."""

import cocotb
from cocotb.triggers import Timer

from model import regs
from tests.cases.harness import T_REF_PS, check, load_plant
from tests.cases.lock import COLD_START_US, until_locked


async def case_reset_no_x(b):
    d = b.dut
    bad = []

    def watch(k, out, res):
        u = b.unresolved()
        if u and len(bad) < 4:
            bad.append(f"cycle {k}: {', '.join(u)}")

    d.rst_n.value = 0
    d.presetn.value = 0
    await Timer(100, unit="ps")
    await b.power_on(load_plant("tt", seed=51, phase0=2.2e-9))
    u = b.unresolved()
    if u:
        bad.append(f"out of reset: {', '.join(u)}")
    b.on_cycle = watch
    await b.start(16)
    k, st = await until_locked(b, round(COLD_START_US * 1e6 / T_REF_PS))
    await b.wait_cycles(100)
    for name in regs.REGS:
        await b.read(name)
    # asynchronous reset between edges: the outputs go to their reset values at once
    await Timer(1300, unit="ps")
    d.rst_n.value = 0
    await Timer(10, unit="ps")
    u = b.unresolved()
    if u:
        bad.append(f"10 ps into an asynchronous reset: {', '.join(u)}")
    await b.wait_cycles(3)
    b.on_cycle = None
    check(not bad, "X or Z: " + "; ".join(bad))
    check(k is not None, f"no X, but no lock in {COLD_START_US} us either ({st})")
    return f"lock after {k * T_REF_PS / 1e6:.2f} us, {cocotb.utils.get_sim_time('ns'):.0f} ns checked"

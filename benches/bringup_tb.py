"""cocotb test of the bring-up replay: one log's transfers on sib_ctrl, each at its time."""

import json
import os

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from tests.cases.harness import Bench
from model import params, plant

LEAD = 15000        # setup edge to commit edge (ps): apb.py's setup, access, then the rising edge
ARRIVE = 7000       # wait to this long before the setup edge: no pclk edge falls there


@cocotb.test(timeout_time=int(os.environ.get("SIB_REPLAY_MS", "3")) + 1, timeout_unit="ms")
async def replay(dut):
    spec = json.loads(open(os.environ["SIB_REPLAY_IN"]).read())
    out = {"mismatches": [], "error": None}
    try:
        b = Bench(dut)
        await b.power_on(plant.Plant(params.load(spec["corner"]), seed=spec["seed"],
                                     phase0=spec["phase0_ps"] * 1e-12))
        for t, op, a, d in spec["txs"]:
            setup = t - LEAD
            now = get_sim_time("ps")
            if setup - ARRIVE < now:
                raise RuntimeError(f"the transfer at {t} ps cannot be placed: the bus is "
                                   f"busy until {now} ps")
            await Timer(setup - ARRIVE - now, unit="ps")
            if op == "W":
                await b.apb.write(a, d)
                got = None
            else:
                got = await b.apb.read(a)
            t_done = b.apb.log[-1][3]
            if t_done != t:
                raise RuntimeError(f"the transfer logged at {t} ps committed at {t_done} ps")
            if b.fault is not None:
                raise RuntimeError(f"the harness: {b.fault}")
            if op == "R" and got != d:
                out["mismatches"].append((t, a, got, d))
    except Exception as exc:  # reported by the replay script as a run that could not finish
        out["error"] = f"{type(exc).__name__}: {exc}"
    with open(os.environ["SIB_REPLAY_OUT"], "w") as fh:
        json.dump(out, fh)

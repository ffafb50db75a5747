"""cocotb entry of the logic bench: runs the one case named by SIB_CASE (module:function)."""

import importlib
import json
import os
import traceback

import cocotb

from tests.cases.harness import Bench, CheckFailed

SIM_LIMIT_MS = 3  # no case runs longer in simulated time (750 000 reference cycles)


@cocotb.test(timeout_time=SIM_LIMIT_MS, timeout_unit="ms")
async def run_case(dut):
    mod_name, func_name = os.environ["SIB_CASE"].split(":")
    result = {"case": os.environ["SIB_CASE"]}
    try:
        func = getattr(importlib.import_module(f"tests.cases.{mod_name}"), func_name)
        note = await func(Bench(dut))
        result.update(verdict="pass", reason=note or "")
    except (CheckFailed, AssertionError) as exc:
        result.update(verdict="fail", reason=str(exc) or type(exc).__name__)
    except Exception as exc:
        result.update(verdict="error", reason=f"{type(exc).__name__}: {exc}",
                      trace=traceback.format_exc())
    with open(os.environ["SIB_RESULT"], "w") as fh:
        json.dump(result, fh)

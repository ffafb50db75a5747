#!/usr/bin/env python3

import argparse
import math
import sys
import time

CORNERS = ("tt", "ss", "ff")
STARTS = 60   # cold starts a ratio: 420 a corner over N = 13-19
SEED = 1      # the starts' phases and the plants' noise seeds


def main():
    ap = argparse.ArgumentParser(
        description="The hold after lock over fixed-seed random cold starts of the controller "
                    "mirror (model/ctrl.py) on the plant with each corner's committed parameters "
                    "(model.figures.hold_after_lock): prints hold_share_over3ps_<corner>, the "
                    "share of starts whose worst |e| over the last 64 of 256 cycles after lock "
                    "is over 3 ps or that lose lock, and the trim's error at lock. Run with "
                    "PYTHONPATH set to the repository (benches/logic_bench.py does).")
    ap.add_argument("--starts", type=int, default=STARTS, help="cold starts a ratio")
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("corners", nargs="*", default=list(CORNERS))
    a = ap.parse_args()
    try:
        from model import figures, params
    except ImportError as exc:
        print(f"hold_share: model/ is not importable ({exc}): set PYTHONPATH to the repository")
        for c in a.corners:
            print(f"hold_share_over3ps_{c} = nan")
        return 1
    bad = False
    for c in a.corners:
        t0 = time.process_time()
        p = params.load(c)
        r = figures.hold_after_lock(p, starts=a.starts, seed=a.seed)
        share = figures.hold_share_over(r)
        err = [s["trim"] - s["zero"] for s in r if s["trim"] is not None]
        nolock = sum(1 for s in r if s["lock_cycles"] is None)
        lost = sum(1 for s in r if s["lock_cycles"] is not None and math.isnan(s["hold_s"]))
        over = sum(1 for s in r if not s["hold_s"] <= figures.HOLD_LIMIT_S)
        mean = sum(err) / len(err) if err else float("nan")
        sd = math.sqrt(sum((x - mean) ** 2 for x in err) / len(err)) if err else float("nan")
        lock_us = max((s["lock_cycles"] + 1 for s in r if s["lock_cycles"] is not None),
                      default=float("nan")) * 1e6 / p["f_ref_hz"]
        print(f"hold_share: {c}: {over} of {len(r)} starts over 3 ps or out of lock "
              f"({nolock} without lock, {lost} lost it); trim at lock against the model's zero "
              f"{mean:+.2f} codes mean, {sd:.2f} sd; latest lock {lock_us:.3f} us; "
              f"{time.process_time() - t0:.0f} s of CPU", flush=True)
        print(f"hold_share_over3ps_{c} = {share:.4f}")
        print(f"trim_err_sd_codes_{c} = {sd:.3f}", flush=True)
        bad = bad or not r
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

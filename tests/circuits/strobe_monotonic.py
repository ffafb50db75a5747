#!/usr/bin/env python3
"""The strobe trim's delay rises with every code, 0 to 63, on transistors at one corner."""

import sys

from benches.calibrate import strobe_delays
from benches.ngrun import BenchError


def main():
    d = strobe_delays(list(range(64)))
    delays = [d[c]["strobe_delay"] for c in range(64)]
    steps = [b - a for a, b in zip(delays, delays[1:])]
    print(f"strobe_delay_code0_ps = {delays[0]*1e12:.3f}")
    print(f"strobe_delay_code63_ps = {delays[63]*1e12:.3f}")
    print(f"strobe_step_min_ps = {min(steps)*1e12:.4f}")
    print(f"strobe_step_max_ps = {max(steps)*1e12:.4f}")
    bad = [c + 1 for c, s in enumerate(steps) if not s > 0]
    if bad:
        print(f"FAIL: strobe trim not monotonic at codes {bad[:8]}")
        return 1
    print("strobe trim monotonic")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, KeyError) as exc:
        print(f"FAIL: the check could not run: {exc}")
        sys.exit(1)

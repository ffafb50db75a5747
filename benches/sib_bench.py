#!/usr/bin/env python3
"""siblingphase's command benches `blocks` and `loop`: one script, run by signoff once per corner.

    python3 -m benches.sib_bench blocks    every block on transistors at the corner
    python3 -m benches.sib_bench loop      what the loop needs, then the whole transistor loop
    python3 -m benches.sib_bench r1        design review R1: 12 phases x 3 count residuals (make r1)

Under signoff the corner arrives as SIGNOFF_* variables with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; by hand the corner header is written from the locked limits file
(`SIGNOFF_CORNER=ss python3 -m benches.sib_bench loop`).  Figures are printed as
`name = number`; a simulation that fails ends the script with a non-zero exit.

The families live beside it: common.py (the figures' print, the corner, the pool), startcode.py
(operating point, band search, start code), calibrate.py (the loop runs' deck, the calibration),
loop_runs.py (`loop`), r1.py (`r1`), blocks.py (`blocks`) with mismatch.py and carry.py.
"""

import sys
import time

from benches import cores
from benches.blocks import bench_blocks
from benches.loop_runs import bench_loop
from benches.ngrun import BenchError
from benches.r1 import bench_r1


def main():
    modes = {"blocks": bench_blocks, "loop": bench_loop, "r1": bench_r1}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        print(__doc__)
        return 2
    cores.register(urgent=sys.argv[1] == "loop")
    t0 = time.time()
    try:
        modes[sys.argv[1]]()
    except (BenchError, ValueError, OSError) as exc:
        print(f"# FAILED: {exc}", flush=True)
        return 1
    finally:
        print(f"bench_cpu_s = {cores.spent():.0f}", flush=True)
        print(f"bench_wall_s = {time.time() - t0:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

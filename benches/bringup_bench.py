#!/usr/bin/env python3
"""siblingphase's command bench `bringup` (no corners): the C driver on the model, its logs on
the RTL.

    python3 -m benches.bringup_bench

Builds build/sib_bringup (make), runs it at N = 16 and then 18 against the model server
(model/serve.py, tt's committed parameters), each from power-on with its own log in
build/bringup/, then replays both logs on rtl/sib_ctrl.sv in Icarus (benches/bringup_replay.py).
Prints the driver's lines behind `| `, the replay's, then reads, writes, read_mismatches,
each ratio's lock time (LOCKTIME as read, in us) and the bench's wall time. A failed build, a
driver that does not lock, or a log that cannot be replayed ends it non-zero with
read_mismatches = nan where no count was made.
"""

import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RATIOS = (16, 18)
DRIVER = "build/sib_bringup"
LOGS = "build/bringup"
RUN_LIMIT_S = 600     # one driver run or the replay; a run past it has failed
FIGURE = re.compile(r"([a-z_0-9]+) = (\S+)")


def run(cmd):
    """(exit code, stdout + stderr); a run past RUN_LIMIT_S or that cannot start is -1."""
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True,
                           timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        return -1, f"{' '.join(cmd)}: no end within {RUN_LIMIT_S} s"
    except OSError as exc:
        return -1, f"{' '.join(cmd)}: {exc}"
    return p.returncode, p.stdout + p.stderr


def main():
    t0 = time.monotonic()
    rc, out = run(["make", "-s", DRIVER])
    if rc != 0:
        print("bringup: the driver did not build:")
        print("\n".join("  | " + ln for ln in out.strip().splitlines()[-20:]))
        print("read_mismatches = nan")
        return 1
    failed = []
    lock_us = {}
    logs = []
    for n in RATIOS:
        log = f"{LOGS}/ratio{n}.log"
        cmd = [f"./{DRIVER}", "--ratio", str(n), "--log", log]
        (ROOT / log).unlink(missing_ok=True)
        rc, out = run(cmd)
        print(f"bringup: {' '.join(cmd)}: exit {rc}")
        print("\n".join("  | " + ln for ln in out.strip().splitlines()), flush=True)
        figs = dict(FIGURE.fullmatch(ln).groups() for ln in out.splitlines()
                    if FIGURE.fullmatch(ln))
        lock_us[n] = figs.get("locktime_us", "nan") if rc == 0 else "nan"
        if rc != 0:
            failed.append(f"N = {n} (exit {rc})")
        if (ROOT / log).is_file():
            logs.append(log)
        else:
            failed.append(f"N = {n}: no log")
    if logs:
        rc, out = run([sys.executable, "-m", "benches.bringup_replay", *logs])
    else:
        rc, out = 1, "bringup: no log to replay\nread_mismatches = nan"
    lines = out.strip().splitlines()
    print("\n".join(lines), flush=True)
    counted = any(ln.startswith("read_mismatches = ") for ln in lines)
    if rc != 0 or not counted:
        failed.append(f"the replay (exit {rc})")
    if not counted:
        print("read_mismatches = nan")
    for n in RATIOS:
        print(f"lock_us_n{n} = {lock_us[n]}")
    print(f"wall_s = {time.monotonic() - t0:.1f}")
    if failed:
        print(f"bringup: failed: {'; '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

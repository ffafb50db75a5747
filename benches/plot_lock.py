#!/usr/bin/env python3
"""Plot the lock transient of a loop run: e[k] over the reference cycles (pre-roll, the
20.8 ps reference step, the 40 cycles after it).

    python3 -m benches.plot_lock RUN_FOLDER/loop_main.npz doc/lock_tt.png "tt, N = 16, commit abc1234"

The .npz is written by `python3 -m benches.sib_bench loop` into its run folder (loop_result/)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(src, dst, label):
    d = np.load(src)
    e = d["e"] * 1e12
    k_step = int(d["k_step"])
    k = np.arange(e.size) - k_step
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.axhspan(-3, 3, color="0.9", label="hold limit ±3 ps")
    ax.plot(k, e, "o-", ms=3, lw=1, color="C0", label="e[k], transistors")
    ax.axvline(0, color="C3", lw=0.8, ls="--", label="reference delayed 20.8 ps")
    ax.axvspan(16, 40, color="C2", alpha=0.08, label="cycles 16-40 (hold, DJ, power)")
    ax.set_xlabel("reference cycle after the step")
    ax.set_ylabel("injection phase error e (ps)")
    ax.set_title(f"siblingphase lock transient ({label})", fontsize=10)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__)
        sys.exit(2)
    main(*sys.argv[1:])

#!/usr/bin/env python3
"""Plot the band curves from blocks bench logs: each band's range from d = 0 to d = 1023.

    python3 -m benches.plot_bands doc/bands.png "commit d730691" tt:LOG ss:LOG ff:LOG

LOG is the output of `SIGNOFF_CORNER=<corner> python3 -m benches.sib_bench blocks`, whose
lines `# band  b: lo .. hi GHz` this reads."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(dst, label, *logs):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for i, item in enumerate(logs):
        corner, path = item.split(":", 1)
        pts = [(int(b), float(lo), float(hi)) for b, lo, hi in
               re.findall(r"^# band\s+(\d+): ([0-9.]+) \.\. ([0-9.]+) GHz", open(path).read(), re.M)]
        if len(pts) != 16:
            raise SystemExit(f"{path}: {len(pts)} bands read, 16 expected")
        for b, lo, hi in pts:
            ax.plot([b + (i - 1) * 0.22] * 2, [lo, hi], color=f"C{i}", lw=3,
                    label=corner if b == 0 else None)
    ax.axhspan(3.25, 4.75, color="0.9", label="specified output 3.25-4.75 GHz")
    ax.set_xlabel("band code (d = 0 at the bottom of each bar, 1023 at the top)")
    ax.set_ylabel("free-running frequency (GHz)")
    ax.set_title(f"siblingphase band curves, blocks bench ({label})", fontsize=10)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print(__doc__)
        sys.exit(2)
    main(*sys.argv[1:])

#!/usr/bin/env python3
"""Plot the doubled-wire-load margins of doc/wireload.md's table "Rows": each transistor row's
margin at 1x and 2x, as a share of its limit.

    python3 -m benches.plot_wireload doc/wireload.md doc/wireload_margins.png

The table is the one benches/wireload.py writes (make wireload); the plot's title names its
runs from the same file. Rows the 2x run does not re-measure (the model rows) are left out
and named under the plot; a row with no 2x figure is drawn at 1x only and marked."""

import re
import sys

HEAD = ["Row", "Corner", "Limit", "Unit", "1x", "Margin 1x", "2x", "Margin 2x", "Moved", "At 2x"]
LIMIT_RE = re.compile(r"^(≤|≥) ([-+0-9.e]+)$|^([-+0-9.e]+) to ([-+0-9.e]+)$")
CLIP = 150.0   # % of the limit drawn at most


class WireloadError(Exception):
    pass


def _num(text):
    t = text.strip()
    if t in ("", "none") or t.startswith("("):
        return None
    try:
        return float(t)
    except ValueError as exc:
        raise WireloadError(f"doc/wireload.md: {t!r} is no number") from exc


def section(text, title):
    m = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not m:
        raise WireloadError(f"doc/wireload.md: no section {title!r}")
    return m.group(1)


def rows(text):
    """The table "Rows": a dict a line, margins as floats or None. Every line of the table
    must parse."""
    body = [x for x in section(text, "Rows").splitlines() if x.startswith("|")]
    if not body or [c.strip() for c in body[0].strip("|").split("|")] != HEAD:
        raise WireloadError("doc/wireload.md: the table 'Rows' has not the header of benches/wireload.py")
    out = []
    for x in body[2:]:
        c = [s.strip() for s in x.strip().strip("|").split("|")]
        if len(c) != len(HEAD):
            raise WireloadError(f"doc/wireload.md: a row of {len(c)} cells: {x[:80]!r}")
        lim = LIMIT_RE.match(c[2])
        if not lim:
            raise WireloadError(f"doc/wireload.md: limit {c[2]!r} does not parse")
        if lim.group(1):
            scale = abs(float(lim.group(2)))
        else:
            scale = abs(float(lim.group(4)) - float(lim.group(3)))
        out.append({"row": c[0], "corner": c[1], "limit": c[2], "unit": c[3],
                    "v1": c[4], "m1": _num(c[5]), "v2": c[6], "m2": _num(c[7]),
                    "model": c[6].startswith("(") or "not re-measured" in c[9]
                    or c[9].startswith("not measured"),
                    "status": c[9], "scale": scale or 1.0})
    return out


def runs(text):
    """The 1x and 2x runs as doc/wireload.md names them (the first words of each)."""
    body = section(text, "Runs")
    one = re.search(r"^- 1x: ([^.,]*)", body, re.M)
    two = re.search(r"^- 2x: commit (\w+)", body, re.M)
    if not one or not two:
        raise WireloadError("doc/wireload.md: the section 'Runs' names no 1x or no 2x run")
    return one.group(1).strip(), two.group(1)


def main(src, dst):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    text = open(src).read()
    rs = rows(text)
    one, two = runs(text)
    shown = [r for r in rs if not r["model"] and r["m1"] is not None]
    left = sorted({r["row"] for r in rs if r["model"]})
    if not shown:
        raise WireloadError("doc/wireload.md: no transistor row with a 1x margin")
    fig, ax = plt.subplots(figsize=(7.0, 0.26 * len(shown) + 1.6), dpi=100)
    y = list(range(len(shown)))[::-1]
    for yi, r in zip(y, shown):
        for k, (m, col, dy) in enumerate(((r["m1"], "C0", 0.18), (r["m2"], "C1", -0.18))):
            lab = ("1x" if k == 0 else "2x") if yi == y[0] else None
            if m is None:
                ax.text(2, yi + dy, "no 2x figure", fontsize=6, va="center", color="C3")
                continue
            p = 100.0 * m / r["scale"]
            ax.barh(yi + dy, max(-CLIP, min(CLIP, p)), height=0.34, color=col, label=lab)
            if abs(p) > CLIP:
                ax.text(max(-CLIP, min(CLIP, p)) * 0.98, yi + dy, f"{p:.0f} %", fontsize=6,
                        va="center", ha="right" if p > 0 else "left", color="w")
    ax.axvline(0, color="k", lw=0.8)
    ax.set_yticks(y)
    ax.set_yticklabels([f"{r['row']} {r['corner']}" for r in shown], fontsize=7)
    ax.set_xlim(-CLIP, CLIP)
    ax.set_xlabel("margin as a share of the limit (%), positive inside it; bars clipped at ±150 %")
    ax.set_title(f"siblingphase margins with every wire load doubled\n(2x runs on {two}; 1x: {one})",
                 fontsize=9)
    ax.legend(fontsize=7, loc="center left")
    ax.grid(axis="x", alpha=0.3)
    if left:
        fig.text(0.01, 0.005, "not re-measured at 2x (model rows): " + ", ".join(left), fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except WireloadError as exc:
        print(f"plot_wireload: {exc}", file=sys.stderr)
        sys.exit(1)

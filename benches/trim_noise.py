#!/usr/bin/env python3
"""What limits the strobe calibration's trim at lock (design review C5, doc/failures.md,
Controller): diagnostics on the cold starts of benches/trim_study.py (the same fixed-seed
draws, the controller mirror unchanged unless stated).

    python3 -m benches.trim_noise STUDY [--corner tt] [--starts 20]

ideal   the trim set at lock to the model's zero rounded, and one code either side: the hold's
        share over 3 ps (model.figures.hold_after_lock)
slope   each update's count difference (O compared early - ordinary early, O ordinary edges a
        plan) against the trim's error before it: slope (counts a code) and residual sd by
        stage, and the trim's sd that the calibration's count of updates of that slope and
        noise allows at best (weights 1/(k slope))
wander  the edge against its threshold without the decision noise (e - thr, ps) at compared,
        ordinary and skipped edges of the last three updates, and the compared edge's
        correlation with the ordinary edges around it
"""

import argparse
import math
import sys
import time

import numpy as np

from model import ctrl as C
from model import figures, params
from model.plant import Plant

from trim_study import starts


def study_ideal(p, a):
    for b in (-1, 0, 1):
        def trim_set(c, code, b=b):
            c.sc.trim = min(max(code + b, 0), 63)
            c.sc.tacc = c.sc.trim << 3
        r = figures.hold_after_lock(p, starts=a.starts, seed=a.seed, trim_set=trim_set)
        over = sum(1 for s in r if not s["hold_s"] <= figures.HOLD_LIMIT_S)
        print(f"ideal: trim at lock round(zero) {b:+d}: hold over 3 ps {over} of {len(r)} "
              f"({100 * over / len(r):.1f} %)", flush=True)


class LogCal(C.StrobeCal):
    """The mirror's calibration, logging (update, trim with fraction, O compared early,
    ordinary early) at each update."""

    def reset(self):
        super().reset()
        self.log = []

    def posedge(self, load, preset, cal, bg, dith_on, early_n, narrow=0):
        if self.dec_cmp and cal and self.nblk == self.SUB - 1 and not self.converged and not load:
            o = self.PER - self.NSKIP - 1
            self.log.append((self.nupd, self.tacc / (1 << self.FB), o * (self.nearly + early_n),
                             self.nei))
        super().posedge(load, preset, cal, bg, dith_on, early_n, narrow)


def study_slope(p, a):
    ctrls = []

    def make(n):
        c = figures.default_ctrl(n)
        c.sc = LogCal()
        ctrls.append(c)
        return c
    r = starts(p, a, make)
    rows = [(u, t - s["zero"], cm - ne, cm, ne) for c, s in zip(ctrls, r) if s["trim"] is not None
            for u, t, cm, ne in c.sc.log]
    u, x, y, cm, ne = (np.array(v, float) for v in zip(*rows))
    sc = C.StrobeCal
    o, nu = sc.PER - sc.NSKIP - 1, sc.NUPD
    third = -(-nu // 3)
    for lo, hi in ((0, third), (third, 2 * third), (2 * third, nu)):
        m = (u >= lo) & (u < hi)
        k = np.polyfit(x[m], y[m], 1)
        res = np.std(y[m] - np.polyval(k, x[m]))
        print(f"slope: updates {lo + 1}-{hi}: diff {k[1]:+.2f} {k[0]:+.2f} counts a code of trim "
              f"error, residual sd {res:.2f} counts ({o} x compared sd {cm[m].std():.2f}, "
              f"binomial {o * math.sqrt(sc.SUB / 4):.2f}; ordinary sd {ne[m].std():.2f}, "
              f"binomial {math.sqrt(o * sc.SUB / 4):.2f}); {int(m.sum())} updates", flush=True)
        if hi == nu:
            per = abs(res / k[0])
            print(f"slope: {nu} updates at this slope and noise, weights 1/(k slope): trim sd "
                  f"{per / math.sqrt(nu):.2f} codes at best; sd 0.5 needs {(per / 0.5) ** 2:.0f} "
                  f"such updates ({sc.PER * sc.SUB * (per / 0.5) ** 2:.0f} cycles)")


def study_wander(p, a):
    plant_cycle = Plant.cycle

    def cycle(self, out):
        res = plant_cycle(self, out)
        res["x"] = res["e_s"] - self.e_thr(out["strobe"]) if res["f_hz"] > 0 else math.nan
        return res
    Plant.cycle = cycle
    recs = []

    def make(n):
        c = figures.default_ctrl(n)
        cyc, st = c.cycle, {"prev": None}

        def cy(res):
            # the decision taken at this rising edge is the one of the result passed before
            if c.seq.st == C.S_CAL and c.sc.nupd >= 6 and st["prev"] and "x" in st["prev"]:
                kind = "cmp" if c.sc.dec_cmp else ("skip" if c.sc.dec_skip else "ord")
                recs.append((kind, st["prev"]["x"] * 1e12))
            st["prev"] = res
            return cyc(res)
        c.cycle = cy
        return c
    try:
        starts(p, a, make)
    finally:
        Plant.cycle = plant_cycle
    for kind, tag in (("cmp", "compared"), ("ord", "ordinary"), ("skip", "skipped")):
        x = np.array([v for k, v in recs if k == kind])
        print(f"wander: {tag} edges: e - thr mean {x.mean():+.2f} ps, sd {x.std():.2f} ps "
              f"({x.size} edges)")
    before, after = [], []
    for i, (k, v) in enumerate(recs):
        if k != "cmp":
            continue
        j = i - 1
        while j >= 0 and recs[j][0] == "skip":
            j -= 1
        if j >= 0 and recs[j][0] == "ord":
            before.append((v, recs[j][1]))
        if i + 1 < len(recs) and recs[i + 1][0] == "ord":
            after.append((v, recs[i + 1][1]))
    b, f = np.array(before), np.array(after)
    print(f"wander: compared edge against the ordinary edge before its skips: correlation "
          f"{np.corrcoef(b[:, 0], b[:, 1])[0, 1]:.2f}; against the one after it "
          f"{np.corrcoef(f[:, 0], f[:, 1])[0, 1]:.2f}")


def main():
    studies = {"ideal": study_ideal, "slope": study_slope, "wander": study_wander}
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("study", choices=sorted(studies))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--starts", type=int, default=20, help="cold starts a ratio")
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args()
    t0 = time.process_time()
    studies[a.study](params.load(a.corner), a)
    print(f"trim_noise {a.study} {a.corner}: {time.process_time() - t0:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())

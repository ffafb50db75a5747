#!/usr/bin/env python3
"""The strobe trim's error at lock: the studies behind design review C5 (doc/failures.md,
Controller). Each study runs the cold starts of model.figures.hold_after_lock (the same
fixed-seed draws, N = 13-19, the controller mirror on the plant) with the mirror modified as
the study says, and prints one line a variant: starts whose hold (the last 64 of 256 cycles
after lock) is over 3 ps or lost, starts over 3 ps in the cycles before that window, and the
trim's error against the model's zero (mean / sd, codes), at lock and where stated 256
cycles later. Development studies: the controller is not changed by them.

    python3 -m benches.trim_study STUDY [--corner tt] [--starts 20]

noise     sigma_e split between the calibration's compared and ordinary edges
schedule  the calibration's update weights (float trim): 9, 10 (a fourth at 1/8) and 20 updates
plan      the plan's shape: skipped pulses, ordinary edges after the compared one, compared
          decisions an update, updates, weights about 1/(k g) (float trim, no coarse update)
average   the trim at the end the mean of the float trim after each of the last updates
gear      the tracking's gear 1 or 2 in the calibration from a given update on
halfref   the ordinary early count replaced by half the ordinary decisions
dacpwm    the DAC's fraction spread over the four free cycles before a compared edge
lockcmp   compared decisions in lock after S skipped pulses: P(early) against the trim error,
          with the skipped edges dithered or not
refine    an in-lock trim by those decisions (sign-LMS, w codes a decision) for L cycles
dacmean   a correction in lock by the DAC's mean in lock against its mean in the calibration
"""

import argparse
import math
import sys
import time

import numpy as np

from model import ctrl as C
from model import figures, loop, params
from model.plant import Plant

W9 = (1, 1, .5, .5, .25, .25, .125, .125, .125)   # attempt 5's weights, code a count
PLAN5 = {"NSKIP": 3, "PER": 6, "SUB": 6, "NUPD": 9}   # attempt 5's plan: 2 ordinary edges


class FloatCal(C.StrobeCal):
    """The calibration with weights W (any length) on a float trim, no coarse update; the
    plan attempt 5's (three skipped, the compared edge, two ordinary; six compared decisions
    an update) unless the study sets NSKIP, PER, SUB."""

    W = W9
    NSKIP, PER, SUB, NUPD = PLAN5["NSKIP"], PLAN5["PER"], PLAN5["SUB"], PLAN5["NUPD"]

    def reset(self):
        super().reset()
        self.tf, self.nu = 32.0, 0

    def posedge(self, load, preset, cal, bg, dith_on, early_n, narrow=0):
        upd = self.dec_cmp and cal and self.nblk == self.SUB - 1 and not self.converged
        diff = (self.PER - self.NSKIP - 1) * (self.nearly + early_n) - self.nei
        self.nupd = min(self.nupd, self.NUPD - 1)
        super().posedge(load, preset, cal, bg, dith_on, early_n, narrow)
        if load:
            self.tf = float(preset)
        if upd and not load:
            self.tf = min(max(self.tf + diff * self.W[min(self.nu, len(self.W) - 1)], 0.0), 63.4)
            self.trim = int(math.floor(self.tf + 0.5))
            self.tacc = self.trim << self.FB
            self.nu += 1
        self.converged = int(cal and self.nu >= len(self.W))
        if not cal:
            self.tf, self.nu = float(self.trim), 0


class LockCal(C.StrobeCal):
    """In LOCKED after a calibration, for L cycles: plans of S skipped pulses, one compared
    edge and O ordinary ones; compared decisions counted (ne of nd) and, with w > 0, moving a
    float trim by +w (early) or -w. dith_skip: the skipped edges take dither positions."""

    L, S, O, w, dith_skip = 0, 1, 3, 0.0, False

    def reset(self):
        super().reset()
        self.refine, self.rf, self.tf, self.rph, self.rst, self.ne, self.nd = 0, 0, 0.0, 0, 0, 0, 0

    def posedge(self, load, preset, cal, bg, dith_on, early_n, narrow=0):
        if not self.refine:
            self.rf = 0
            return super().posedge(load, preset, cal, bg, dith_on, early_n, narrow)
        if not self.rf:
            self.rf, self.tf, self.rph, self.rst, self.ne, self.nd = 1, float(self.trim), 0, 0, 0, 0
        skip_nx = int(self.rph < self.S)
        cmp_nx = int(self.rph == self.S and self.rst)
        dec_cmp = self.dec_cmp
        dith = dith_on and not cmp_nx and (self.dith_skip or not skip_nx)
        super().posedge(load, preset, 0, 0, dith, early_n, narrow)
        self.skip, self.cmp = skip_nx, cmp_nx
        self.rst = self.rst or int(self.rph == 0)
        self.rph = 0 if self.rph == self.S + self.O else self.rph + 1
        if dec_cmp:
            self.ne += early_n
            self.nd += 1
            if self.w:
                self.tf = min(max(self.tf + (self.w if early_n else -self.w), 0.0), 63.0)
                self.trim = int(math.floor(self.tf + 0.5))


def ctrl_with(cal_cls, ratio, **attrs):
    c = figures.default_ctrl(ratio)
    c.sc = type("Cal", (cal_cls,), attrs)()
    return c


def summary(tag, r, end=False):
    err = np.array([s["trim"] - s["zero"] for s in r if s["trim"] is not None])
    over = sum(1 for s in r if not s["hold_s"] <= figures.HOLD_LIMIT_S)
    before = sum(1 for s in r if not s["before_s"] <= figures.HOLD_LIMIT_S)
    lock = max((s["lock_cycles"] + 1 for s in r if s["lock_cycles"] is not None), default=0)
    line = (f"{tag}: hold over 3 ps {over} of {len(r)} (before the hold's window {before}); "
            f"trim error at lock {err.mean():+.2f} / {err.std():.2f} codes")
    if end:
        e = np.array([s["trim_end"] - s["zero"] for s in r if s["trim"] is not None])
        line += f", {figures.HOLD_AFTER} cycles later {e.mean():+.2f} / {e.std():.2f}"
    print(line + f"; latest lock {lock} cycles", flush=True)


def starts(p, a, make, s_cal=None):
    """hold_after_lock's starts (the same draws): one dict a start with the hold (worst |e| of
    the last HOLD_LAST of HOLD_AFTER cycles after lock, NaN when lost or never locked), the
    worst |e| over the cycles before that window, the trim at lock and HOLD_AFTER cycles
    later, and the model's zero. s_cal(ctrl): sigma_e for the edge now, in the calibration."""
    t_ref = 1.0 / p["f_ref_hz"]
    rng = np.random.default_rng(a.seed)
    out = []
    for n in figures.RATIOS:
        for _ in range(a.starts):
            ph = float(rng.uniform(0.0, t_ref))
            pl = Plant(p, seed=int(rng.integers(1 << 30)), phase0=ph)
            c = make(n)
            res, k_lock, errs, trim, zero = dict(loop.IDLE), None, [], None, None
            for k in range(figures.COLD_MAX_CYCLES + figures.HOLD_AFTER):
                o = c.cycle(res)
                if k_lock is not None:
                    errs.append(abs(pl.error(pl.freq(o))))
                if s_cal is not None:
                    pl.sigma_e = s_cal(c) if c.seq.st == C.S_CAL else float(p["sigma_e_s"])
                res = pl.cycle(o)
                if k_lock is None and c.status["locked"]:
                    k_lock, trim, zero = k, c.sc.trim, figures.zero_code(p, res["f_hz"])
                elif k_lock is not None and not c.status["locked"]:
                    errs = []
                    break
                if len(errs) >= figures.HOLD_AFTER or (k_lock is None and k >= figures.COLD_MAX_CYCLES):
                    break
            done = len(errs) >= figures.HOLD_AFTER
            first = figures.HOLD_AFTER - figures.HOLD_LAST
            out.append({"n": n, "lock_cycles": k_lock, "trim": trim, "zero": zero,
                        "hold_s": max(errs[first:]) if done else math.nan,
                        "before_s": max(errs[:first]) if done else math.nan,
                        "trim_end": c.sc.trim, "ne": getattr(c.sc, "ne", 0),
                        "nd": getattr(c.sc, "nd", 0)})
    return out


def study_noise(p, a):
    """sigma_e on the calibration's compared and ordinary edges."""
    for s_cmp, s_ord in ((1e-12, 1e-12), (0.0, 1e-12), (1e-12, 0.0), (0.0, 0.0)):
        r = starts(p, a, figures.default_ctrl,
                   lambda c, s_cmp=s_cmp, s_ord=s_ord: s_cmp if c.sc.cmp else s_ord)
        summary(f"noise in the calibration: compared {s_cmp * 1e12:g} ps, ordinary "
                f"{s_ord * 1e12:g} ps", r)


def study_schedule(p, a):
    for w, tag in ((W9, "9 updates"), (W9 + (.125,), "10 updates, 4 at 1/8"),
                   (W9[:6] + (.125,) * 14, "20 updates, 14 at 1/8"),
                   (W9[:8] + (1 / 16,) * 12, "20 updates, 12 at 1/16")):
        r = starts(p, a, lambda n, w=w: ctrl_with(FloatCal, n, W=w))
        summary(f"schedule {tag}", r)


class AvgCal(FloatCal):
    """FloatCal whose trim at the end is the mean of the float trim after the updates past K."""

    K = 6

    def reset(self):
        super().reset()
        self.asum, self.an = 0.0, 0

    def posedge(self, load, preset, cal, bg, dith_on, early_n, narrow=0):
        nu = self.nu
        super().posedge(load, preset, cal, bg, dith_on, early_n, narrow)
        if cal and self.nu > nu:
            if self.nu > self.K:
                self.asum, self.an = self.asum + self.tf, self.an + 1
            if self.nu >= len(self.W) and self.an:
                self.trim = int(math.floor(self.asum / self.an + 0.5))
                self.tacc = self.trim << self.FB
        if not cal:
            self.asum, self.an = 0.0, 0


def study_average(p, a):
    for k in (9, 6, 5):
        summary(f"average of the float trim after updates {k + 1}-9",
                starts(p, a, lambda n, k=k: ctrl_with(AvgCal, n, K=k)))


def study_gear(p, a):
    for g, k in ((1, 6), (1, 4), (2, 6), (2, 4)):
        def make(n, g=g, k=k):
            c = figures.default_ctrl(n)
            sc = c.sc

            class Seq(C.Seq):
                @property
                def gear(self):
                    if self.st == C.S_CAL:
                        return g if sc.nupd >= k else 0
                    return C.Seq.gear.fget(self)
            c.seq.__class__ = Seq
            return c
        summary(f"gear {g} in the calibration from update {k + 1}", starts(p, a, make))


class HalfCal(FloatCal):
    """FloatCal with the ordinary early count taken as half the ordinary decisions."""

    def posedge(self, load, preset, cal, bg, dith_on, early_n, narrow=0):
        if self.dec_cmp and cal and self.nblk == self.SUB - 1 and not self.converged:
            self.nei = self.ni >> 1
        super().posedge(load, preset, cal, bg, dith_on, early_n, narrow)


def study_halfref(p, a):
    summary("ordinary early count as half the ordinary decisions",
            starts(p, a, lambda n: ctrl_with(HalfCal, n)))


def study_dacpwm(p, a):
    """In the calibration the DAC takes floor(acc + u) with u = 1/8, 3/8, 5/8, 7/8 over the
    four cycles whose drift reaches the compared edge (the cycle from the last ordinary edge
    and the three ending on skipped edges: the plan's phase 0 to NSKIP after the rising edge)
    and u = 1/4, 3/4 in turn on the others, so that the free cycles' mean is the integrator to
    1/8 LSB: the free cycles' drift without the DAC's rounding."""
    for on in (0, 1):
        def make(n, on=on):
            c = figures.default_ctrl(n)
            neg, st = c.negedge, {"k": 0}

            def negedge(inp):
                neg(inp)
                s, sc, trk = c.seq, c.sc, c.trk
                if on and c.rst_ref_n and s.st == C.S_CAL and s.trk_act:
                    if sc.ph <= sc.NSKIP:
                        u = 2 * sc.ph + 1
                    else:
                        u, st["k"] = (2, 6)[st["k"] & 1], st["k"] + 1
                    c.o["dac"] = min((trk.acc + (u << (trk.FW - 3))) >> trk.FW, 1023)
            c.negedge = negedge
            return c
        summary(f"DAC fraction spread over the free cycles {'on' if on else 'off'}",
                starts(p, a, make))


def plan_signal(nskip, nord, beta=0.47, seen=0.76, thr=0.63):
    """The compared edge's seen crossing less the ordinary edges' mean, ps a code of trim error,
    in the periodic plan of a linear pull (beta) at a drift that holds the ordinary edges' mean
    on the threshold (thr ps of edge a code, the seen crossing's slope seen): tt's figures."""
    def run(x):
        e, ords = x * (1 - beta) + 1, []
        for _ in range(nord):
            ords.append(e)
            e = e * (1 - beta) + 1
        return e + nskip, ords
    f0, f1 = run(0.0)[0], run(1.0)[0]
    x = f0 / (1 - (f1 - f0))
    m = float(np.mean(run(x)[1]))
    return seen * (x - m) * thr / m


def study_plan(p, a):
    q5 = 0.078 / plan_signal(3, 2)    # attempt 5's compared slope, P(early) a code, measured
    for ns, no, sub, nupd in ((3, 2, 6, 9), (3, 4, 5, 8), (3, 6, 4, 8), (3, 8, 4, 7), (4, 4, 5, 7)):
        g = no * sub * q5 * plan_signal(ns, no)
        w = tuple(1 / (k * g) for k in range(1, nupd + 1))
        cyc = (ns + 1 + no) * sub * nupd
        summary(f"plan {ns} skipped, {no} ordinary, {sub} compared an update, {nupd} updates "
                f"({cyc} cycles), signal {plan_signal(ns, no):.3f} ps a code, g {g:.2f}, "
                f"weights 1/(k g)",
                starts(p, a, lambda n, ns=ns, no=no, sub=sub, w=w: ctrl_with(
                    FloatCal, n, W=w, NSKIP=ns, PER=ns + 1 + no, SUB=sub)))
    w = tuple(k / 64 for k in C.StrobeCal.WGT)
    summary(f"plan 3 skipped, 8 ordinary, 4 compared, 7 updates, weights {C.StrobeCal.WGT} / 64",
            starts(p, a, lambda n: ctrl_with(FloatCal, n, W=w, NSKIP=3, PER=12, SUB=4)))


def with_refine(cal_attrs):
    def make(n):
        c = ctrl_with(LockCal, n, **cal_attrs)
        cycle = c.cycle

        def cyc(inp):
            c.sc.refine = int(c.seq.st == C.S_LOCKED and c.seq.cal_done and c.seq.hold < c.sc.L)
            return cycle(inp)
        c.cycle = cyc
        return c
    return make


def study_lockcmp(p, a):
    for s, dith_skip in ((1, True), (1, False), (3, False), (0, False)):
        r = [q for q in starts(p, a, with_refine(dict(L=4096, S=s, O=3, dith_skip=dith_skip)))
             if q["trim"] is not None and q["nd"]]
        x = np.array([q["trim"] - q["zero"] for q in r])
        y = np.array([q["ne"] / q["nd"] for q in r])
        k = np.polyfit(x, y, 1)
        print(f"lockcmp {s} skipped, {'dithered' if dith_skip else 'undithered'}: P(early) "
              f"{k[1]:.3f} {k[0]:+.3f} a code of trim error, residual {np.std(y - np.polyval(k, x)):.3f} "
              f"over {r[0]['nd']} decisions", flush=True)


def study_refine(p, a):
    for kw in (dict(L=0), dict(L=128, S=3, O=3, w=1 / 16), dict(L=128, S=3, O=3, w=1 / 8),
               dict(L=128, S=3, O=2, w=1 / 8), dict(L=160, S=1, O=3, w=1 / 8)):
        summary(f"refine {kw}", starts(p, a, with_refine(kw)), end=True)


def study_dacmean(p, a, L=128, cu=6):
    for g in (0, 2, 3):
        def make(n, g=g):
            c = figures.default_ctrl(n)
            cycle = c.cycle
            st = {"cs": 0.0, "cn": 0, "ls": 0.0, "ln": 0, "done": 0}

            def cyc(inp):
                o = cycle(inp)
                s = c.seq
                if s.st == C.S_CAL:
                    if c.sc.nupd >= cu:
                        st["cs"] += c.trk.acc / 1024
                        st["cn"] += 1
                    st.update(done=0, ls=0.0, ln=0)
                elif s.st == C.S_LOCKED and s.cal_done and not st["done"]:
                    st["ls"] += c.trk.acc / 1024
                    st["ln"] += 1
                    if st["ln"] == L:
                        dd = st["ls"] / L - st["cs"] / max(st["cn"], 1)
                        c.sc.trim = min(max(c.sc.trim + int(math.floor(g * dd + 0.5)), 0), 63)
                        st.update(done=1, cs=0.0, cn=0)
                return o
            c.cycle = cyc
            return c
        summary(f"dacmean {g} codes a LSB of (lock - calibration), after {L} locked cycles",
                starts(p, a, make), end=True)


def main():
    studies = {"noise": study_noise, "schedule": study_schedule, "lockcmp": study_lockcmp,
               "refine": study_refine, "dacmean": study_dacmean, "average": study_average,
               "plan": study_plan,
               "gear": study_gear, "halfref": study_halfref, "dacpwm": study_dacpwm}
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("study", choices=sorted(studies))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--starts", type=int, default=20, help="cold starts a ratio")
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args()
    t0 = time.process_time()
    studies[a.study](params.load(a.corner), a)
    print(f"trim_study {a.study} {a.corner}: {time.process_time() - t0:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())

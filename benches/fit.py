#!/usr/bin/env python3
"""Fit the phase-domain model's parameters to transistor runs of the analog top at one corner."""

import argparse
import datetime
import json
import math
import os
import resource
import subprocess
import sys
import time

import numpy as np

from benches import decks, measure, ngrun
from benches.calibrate import ref_edges, strobe_delays
from benches.common import ROOT, SETTLE_FIRST, SETTLE_WINDOW, TOP, pmap, vdd
from benches.ngrun import BenchError
from benches.startcode import osc, seed_op
from model import figures

N_FIT = 16                 # the ratio of the fit: 4 GHz
SETTLE_RUN = dict(tstop=24e-9, window=4e-9, tmax=2e-12)
SETTLE2_NS = 16            # the second settled run, from the first's end at the corrected code
TMAX = 2e-12               # walk and step runs: the settled code's own step (a code holds at its step)
WALK_GAP = 5               # ring periods between walk edges
WALK_ON = (48, 1.0 / 8)    # edges, walk a step (ring periods): must beat the late side's pull
WALK_OFF = (33, 1.0 / 32)  # no pull: one lap
REF_HIGH = 0.25e-9         # walk reference pulse width
HARMONICS = 8              # Fourier terms of P over the ring period
RIDGE = 1e-5              # smoothness weight of the Fourier fit (per point, times k^4)
BETA_EDGES = 10           # injection settling from 15 ps early at band 8, d = 512 (the blocks bench's check)
STEP_PRE = 4               # step run: cycles of injection before the step
STEP_AFTER = 10            # cycles watched after the step
STROBE_CODES = (0, 16, 32, 48, 63)
THR_FINE = (0, 0.5)        # the detector's threshold again, 0.5 ps a step across the coarse bracket
TEMP_COEFF = -0.0008       # ring frequency per degree C: design review R7's estimate, not measured here

# Tolerances of the blocks bench's fresh fit against the committed parameters (one place)
TOL = {"band_hz_rel": 0.005, "beta_rel": 0.10, "strobe_step_rel": 0.10, "bias_settle_rel": 0.25}


def note(text):
    print(f"# {text}", flush=True)


def circuits_commit():
    """The last commit that changed the circuits."""
    out = subprocess.run(["git", "log", "-1", "--format=%h", "--", "spice"],
                         cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return out or "unknown"


def git_commit():
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        return out + ("-dirty" if dirty else "")
    except OSError:
        return "unknown"


# ---------------------------------------------------------------- transistor runs

def band_curves(base=None):
    """Every band at d = 0 and 1023 from the band bench (benches/ring_band.cir), the run the
    blocks bench makes."""
    figs, _ = ngrun.run("ring_band", (ngrun.ROOT / "benches" / "ring_band.cir").read_text(), quiet=True)
    return ([figs[f"f_b{b}_lo_ghz"] * 1e9 for b in range(16)],
            [figs[f"f_b{b}_hi_ghz"] * 1e9 for b in range(16)])


def walk_edges(t_ring, x0, n_edges, step):
    """Reference edges every WALK_GAP ring periods less `step` periods: the ring edge after each
    edge walks `step` of a period later against it (x grows), starting near x0 after the first."""
    t_first = (math.ceil(0.6e-9 / t_ring) + 2) * t_ring - x0
    s = (WALK_GAP - step) * t_ring
    return [t_first + j * s for j in range(n_edges)]


def walk_pwl(vdd, edges):
    h = decks.REF_EDGE / 2
    pts = [(0.0, 0.0)]
    for tr in edges:
        pts += [(tr - h, 0.0), (tr + h, vdd), (tr + REF_HIGH - h, vdd), (tr + REF_HIGH + h, 0.0)]
    return "Vref refsrc 0 PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def walk_body(vdd, band, dac, state, edges, inj_en):
    """The analog top, static codes, sync held high (every reference edge is inside the window):
    each reference edge injects when inj_en."""
    L = [f"Vdd vdd 0 {vdd}", walk_pwl(vdd, edges), "Rref refsrc ref 50"]
    L += decks.top_instance()
    L += decks.static_codes(vdd, band, dac, N_FIT, 32, inj_en=inj_en, sync=1)
    L.append(decks.ic_lines(state))
    L.append(decks.OPTIONS)
    tstop = edges[-1] + 1.2e-9
    L.append(f".tran 1p {tstop:.6e} 0 {TMAX:.4g}")
    L += [".control", "set filetype=binary", "save v(xtop.p0) v(xtop.p4) v(early) v(ref)", "run",
          "write walk.raw", "rusage time accept", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(L) + "\n"


def walk(sc, name, edges, inj_en):
    state = {k: v for k, v in sc["snap"].items() if k.startswith("xtop.")}
    body = walk_body(vdd(), sc["band"], sc["dac"], state, edges, inj_en)
    _, info = ngrun.run(name, body, extra_includes=TOP, quiet=False)
    w = measure.read_raw(info["folder"] / "walk.raw")
    return w, info


def walk_shifts(w, edges, t_ring, x_c):
    """Per reference edge: x (the free-running edge nearest ref + x_c, against the reference,
    from the settled crossings before it) and the phase shift it caused (s, positive earlier),
    from the settled crossings between edges on a common period; NaN where a gap had none.
    Also the crossing itself as a waveform shows it (nearest the free-running one), against the
    reference: a pulse moves it before the ring's phase has taken the shift."""
    t = w["time"]
    tc = measure.crossings(t, w["v(xtop.p0)"] - w["v(xtop.p4)"])
    edges = np.asarray(edges)
    gaps = []
    for j in range(len(edges)):
        lo = edges[j] + x_c + 1.6 * t_ring
        hi = (edges[j + 1] if j + 1 < len(edges) else t[-1]) + x_c - 0.6 * t_ring
        gaps.append(tc[(tc > lo) & (tc < hi)])
    d = np.concatenate([np.diff(g) for g in gaps if g.size > 1])
    if d.size < 10:
        raise BenchError("walk: too few settled crossings between reference edges")
    period = float(np.median(d))
    off = [float(np.mean(g - np.round((g - g[0]) / period) * period)) if g.size else np.nan for g in gaps]
    lo0 = edges[0] + x_c - 2.5 * t_ring
    g0 = tc[(tc > edges[0] - 6 * t_ring) & (tc < lo0 + 2 * t_ring)]
    off0 = float(np.mean(g0 - np.round((g0 - g0[0]) / period) * period))
    prev = [off0] + off[:-1]
    x, s, obs = [], [], []
    for j, tr in enumerate(edges):
        a, b = prev[j], off[j]
        if np.isnan(a) or np.isnan(b):
            x.append(np.nan)
            s.append(np.nan)
            obs.append(np.nan)
            continue
        n = np.round((tr + x_c - a) / period)
        x.append(a + n * period - tr)
        dd = (a - b) / period
        s.append((dd - np.round(dd)) * period)
        obs.append(tc[np.argmin(np.abs(tc - (tr + x[-1])))] - tr)
    return np.array(x), np.array(s), period, np.array(obs)


def beta_check(base, x_c):
    """Injection settling from the settled band 8, d = 512 state: edges every WALK_GAP ring
    periods, the first 15 ps before the pulse's centre; beta from a first-order fit of x."""
    t_ring = 1.0 / base["f"]
    edges = walk_edges(t_ring, x_c - 15e-12, BETA_EDGES, 0.0)
    w, info = walk({"band": 8, "dac": 512, "snap": base["snap"]}, "model_beta", edges, 1)
    x, _, _, _ = walk_shifts(w, edges, t_ring, x_c)
    beta, x_ss = measure.fit_first_order(x)
    return float(beta), float(x_ss), info


def fourier_fit(x, y, period, h=HARMONICS):
    """Least-squares periodic fit y(x) = a0 + sum a_k cos + b_k sin; returns coefficients."""
    w = 2 * np.pi * np.asarray(x) / period
    cols = [np.ones_like(w)]
    for k in range(1, h + 1):
        cols += [np.cos(k * w), np.sin(k * w)]
    A = np.vstack(cols).T
    # a light smoothness penalty on the higher harmonics keeps the fit tame where the walk
    # left gaps (the early side, which the pull crosses fast)
    pen = np.concatenate([[0.0], np.repeat([k ** 4 for k in range(1, h + 1)], 2)]) * RIDGE * len(w)
    c = np.linalg.solve(A.T @ A + np.diag(pen), A.T @ np.asarray(y))
    return c


def fourier_eval(c, x, period, deriv=False):
    w = 2 * np.pi * np.asarray(x, float) / period
    h = (len(c) - 1) // 2
    out = np.zeros_like(w) if deriv else np.full_like(w, c[0])
    for k in range(1, h + 1):
        a, b = c[2 * k - 1], c[2 * k]
        if deriv:
            out += (2 * np.pi * k / period) * (-a * np.sin(k * w) + b * np.cos(k * w))
        else:
            out += a * np.cos(k * w) + b * np.sin(k * w)
    return out


def pulse_centre():
    figs, _ = ngrun.run("model_strobe_t32", decks.strobe_body(vdd(), 32),
                        want=("strobe_delay", "inj_delay", "inj_width"), quiet=True)
    return figs["inj_delay"] + figs["inj_width"] / 2


def strobe_table():
    out = strobe_delays(list(STROBE_CODES))
    return [out[c]["strobe_delay"] for c in STROBE_CODES], out[32]


def bias_settle():
    figs, _ = ngrun.run("model_bias", (ROOT / "benches" / "bias.cir").read_text(),
                        want=("settle_ns", "settle_iring_ns"), quiet=True)
    return max(figs["settle_ns"], figs["settle_iring_ns"]) * 1e-9


def step_body(vdd, sc, state, edges, k_step):
    """Injection settling after a delay step of the reference; codes held (tracking frozen), sync
    high over the first reference edge and falling 30 ps after it while the reference is high."""
    L = [f"Vdd vdd 0 {vdd}", decks.ref_pwl(vdd, edges).replace("Vref ref 0", "Vref refsrc 0"),
         "Rref refsrc ref 50"]
    L += decks.top_instance()
    L += [ln for ln in decks.static_codes(vdd, sc["band"], sc["dac"], N_FIT, 32, inj_en=1, sync=0)
          if not ln.startswith("Vc_sync ")]
    ts = edges[0] + 30e-12
    L.append(f"Vc_sync sync 0 PWL(0 {vdd} {ts:.6e} {vdd} {ts + 10e-12:.6e} 0)")
    L.append(decks.ic_lines(state))
    L.append(decks.OPTIONS)
    L.append(f".tran 1p {edges[-1] + 0.6e-9:.6e} 0 {TMAX:.4g}")
    L += [".control", "set filetype=binary", "save v(xtop.p0) v(xtop.p4) v(xtop.inj) v(ref)", "run",
          "write step.raw", "rusage time accept", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(L) + "\n"


def step_run(sc, zp, t_ring):
    """The transistor phase step: e[k] from the step edge on (e_tran[0] is the first edge after it)."""
    n = STEP_PRE + STEP_AFTER + 1
    step = decks.T_REF / N_FIT / 12.0
    edges = ref_edges(t_ring, zp, 0.0, n, STEP_PRE, step)
    state = {k: v for k, v in sc["snap"].items() if k.startswith("xtop.")}
    _, info = ngrun.run("model_step", step_body(vdd(), sc, state, edges, STEP_PRE),
                        extra_includes=TOP, quiet=False)
    w = measure.read_raw(info["folder"] / "step.raw")
    tc = measure.crossings(w["time"], w["v(xtop.p0)"] - w["v(xtop.p4)"])
    e = measure.phase_errors(tc, np.array(edges), zp, t_ring)
    pulses = measure.crossings(w["time"], w["v(xtop.inj)"], vdd() / 2)
    return e, edges, pulses.size, info


# ---------------------------------------------------------------- the fit

def settled_code(lo, hi, base):
    """Band and code nearest N_FIT x f_ref (nearer of the bands that bracket it), then one
    settled run there from the base state."""
    target = N_FIT / decks.T_REF
    ok = [b for b in range(16) if lo[b] <= target <= hi[b]]
    if not ok:
        raise BenchError(f"no band reaches {target/1e9:.3f} GHz")
    band = min(ok, key=lambda b: abs((target - lo[b]) / (hi[b] - lo[b]) - 0.5))
    slope = (hi[band] - lo[band]) / 1023
    d = int(round((target - lo[band]) / slope))
    a = osc(band, d, state=base["snap"], tag="_model_settle", full=True, **SETTLE_RUN)
    note(f"band {band} d={d}: {a['f']/1e9:.5f} GHz settled ({a['f_before']/1e9:.5f} the window before)")
    k = a["f"] / (lo[band] + slope * d)
    d2 = int(min(1023, max(0, round((target / k - lo[band]) / slope))))
    if d2 != d:                # the short runs' curve, scaled onto the settled point: one more step
        a = osc(band, d2, state=a["snap"], tag="_model_settle2", full=True,
                   **dict(SETTLE_RUN, tstop=SETTLE2_NS * 1e-9))
        note(f"band {band} d={d2}: {a['f']/1e9:.5f} GHz settled ({a['f_before']/1e9:.5f} the window before)")
        d = d2
    return {"band": band, "dac": d, "f": a["f"], "f_before": a["f_before"], "snap": a["snap"],
            "f_short": lo[band] + slope * d}


def fit_walk(x_on, s_on, x_off, s_off, period, x_c, obs=None):
    """P(e) over the whole period: the shift with injection less the mean shift of a reference
    edge without it (the free-running frequency is measured with the reference running, so it
    already holds that mean)."""
    xs = np.sort(np.mod(np.asarray(x_on) - x_c, period))
    gap = float(np.max(np.diff(np.concatenate([xs, [xs[0] + period]]))))
    if gap > period / 6:
        raise BenchError(f"the injection walk left a gap of {gap/period:.2f} of the period (it stalled "
                         "where the pull matches the walk's step)")
    c_on = fourier_fit(x_on, s_on, period)
    c_off = fourier_fit(x_off, s_off, period, h=min(HARMONICS, max(1, len(x_off) // 6)))
    mean_off = c_off[0]
    grid = x_c + period * (np.arange(721) / 720 - 0.5)
    p = fourier_eval(c_on, grid, period) - mean_off
    dp = fourier_eval(c_on, grid, period, deriv=True)
    roots = [i for i in range(720) if p[i] <= 0 < p[i + 1] and dp[i] > 0]
    if not roots:
        raise BenchError("the injection's phase response has no stable zero over the period")
    i = min(roots, key=lambda i: abs(grid[i] - x_c))
    zp = float(grid[i] - p[i] * (grid[i + 1] - grid[i]) / (p[i + 1] - p[i]))
    beta = float(fourier_eval(c_on, [zp], period, deriv=True)[0])
    e = period * (np.arange(64) / 64 - 0.5)
    pe = fourier_eval(c_on, zp + e, period) - mean_off
    res = np.asarray(s_on) - fourier_eval(c_on, x_on, period)
    if obs is not None:
        # the crossing seen at the pulse against the free-running one, as a function of e
        c_obs = fourier_fit(x_on, np.asarray(obs) - np.asarray(x_on), period)
        cv = fourier_eval(c_obs, zp + e, period)
    else:
        cv = np.zeros_like(e)
    return {"c": cv, "zp": zp, "beta": beta, "e": e, "p": pe, "mean_off": float(mean_off), "gap": gap / period,
            "rms_resid": float(np.sqrt(np.mean(res ** 2)))}


def measure_corner(corner, with_step=True):
    os.environ["SIGNOFF_CORNER"] = corner
    t0 = time.time()
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    commit, circuits = git_commit(), circuits_commit()      # the code and circuits the runs use
    note(f"model fit at {corner}, vdd = {vdd()} V")
    seed_op()
    base = osc(8, 512, tstop=SETTLE_FIRST, window=SETTLE_WINDOW, tmax=1.25e-12,
                  tag="_settle", full=True)
    note(f"band 8 d=512: {base['f']/1e9:.5f} GHz settled")
    lo, hi = band_curves(base)
    for b in range(16):
        note(f"band {b:2d}: {lo[b]/1e9:.4f} .. {hi[b]/1e9:.4f} GHz")
    sdel, s32 = strobe_table()
    x_c = s32["inj_delay"] + s32["inj_width"] / 2             # the pulse's centre
    sc, (bchk, x_ss, _) = pmap(lambda j: j(), [lambda: settled_code(lo, hi, base),
                                                  lambda: beta_check(base, x_c)])
    note(f"beta check at band 8, d=512: {bchk:.3f} (settles {x_ss*1e12:.2f} ps after the reference)")
    t_ring = 1.0 / sc["f"]
    on_edges = walk_edges(t_ring, x_c - 0.5 * t_ring, WALK_ON[0], WALK_ON[1])
    off_edges = walk_edges(t_ring, x_c - 0.5 * t_ring, WALK_OFF[0], WALK_OFF[1])
    (w_on, i_on), (w_off, i_off) = pmap(lambda a: walk(sc, *a),
                                           [("model_walk_on", on_edges, 1), ("model_walk_off", off_edges, 0)])
    x_on, s_on, per_on, o_on = walk_shifts(w_on, on_edges, t_ring, x_c)
    x_off, s_off, per_off, _ = walk_shifts(w_off, off_edges, t_ring, x_c)
    early = decisions(w_off, off_edges)
    ok = ~np.isnan(x_off)
    x_off, s_off, early = x_off[ok], s_off[ok], early[ok]
    ok = ~np.isnan(x_on)
    x_on, s_on, o_on = x_on[ok], s_on[ok], o_on[ok]
    note(f"walk: {len(x_on)} edges with injection, {len(x_off)} without; period {per_on*1e12:.2f} / "
         f"{per_off*1e12:.2f} ps")
    try:                       # a failed fit still keeps the runs (main saves them; --refit)
        fitw = fit_walk(x_on, s_on, x_off, s_off, per_on, x_c, o_on)
        note(f"zero-pull {fitw['zp']*1e12:.2f} ps, beta {fitw['beta']:.3f}")
    except BenchError as exc:
        note(f"FAILED: {exc}")
        fitw = {"zp": x_c, "failed": str(exc)}
    try:
        thr_c, _ = threshold(x_off, early, x_c, per_on)
        note(f"coarse threshold {thr_c*1e12:.2f} ps")
    except BenchError as exc:
        note(f"FAILED: {exc}")
        thr_c = x_c
    fine_edges = fine_edges_for(x_off, early, thr_c, t_ring, WALK_OFF[1])
    jobs = [lambda: walk(sc, "model_thr_fine", fine_edges, 0)]
    if with_step:
        jobs.append(lambda: step_run(sc, fitw["zp"], t_ring))
    outs = pmap(lambda j: j(), jobs)
    w_thr, _ = outs[0]
    x_thr, _, _, _ = walk_shifts(w_thr, fine_edges, t_ring, x_c)
    early_thr = decisions(w_thr, fine_edges)
    ok = ~np.isnan(x_thr)
    x_thr, early_thr = x_thr[ok], early_thr[ok]
    meas = {"corner": corner, "lo": lo, "hi": hi, "base_f": base["f"], "sc": sc,
            "strobe_codes": list(STROBE_CODES), "strobe_delays": sdel, "x_c": x_c,
            "walk_on": (x_on.tolist(), s_on.tolist()), "walk_obs": o_on.tolist(), "walk_off": (x_off.tolist(), s_off.tolist()),
            "early_off": early.tolist(), "period_walk": per_on,
            "thr_fine": (x_thr.tolist(), early_thr.tolist()),
            "bias_settle": bias_settle(), "beta_check": bchk, "beta_check_xc": x_c, "fit": fitw}
    if with_step:
        e, edges, npulse, info = outs[1]
        meas["step_e"] = e.tolist()
        meas["step_pulses"] = npulse
    meas["wall_s"] = time.time() - t0
    meas["commit"] = commit
    meas["circuits_commit"] = circuits
    meas["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    return meas


def decisions(w, edges):
    """The detector's output held before each next reference edge (it holds to the next strobe)."""
    t_read = np.array(list(edges[1:]) + [edges[-1] + 1.0e-9]) - 0.05e-9
    return (measure.sample_at(w["time"], w["v(early)"], t_read) > vdd() / 2).astype(int)


def threshold(x_off, early, x_c, period):
    """The detector's threshold: x where decisions go from early (edge before it) to late,
    nearest the pulse's centre; halfway between the two walk points around it, whose distance
    is the resolution."""
    xs = np.asarray(x_off)
    ea = np.asarray(early)
    order = np.argsort(xs)
    xs, ea = xs[order], ea[order]
    cands = [(xs[i], xs[i + 1]) for i in range(len(xs) - 1) if ea[i] == 1 and ea[i + 1] == 0]
    if not cands:
        raise BenchError("the detector's decisions never change from early to late across the walk")
    a, b = min(cands, key=lambda v: abs((v[0] + v[1]) / 2 - x_c))
    return float((a + b) / 2), float(b - a)


def fine_edges_for(x_off, early, thr_c, t_ring, step_walk):
    """Edges of the fine threshold walk: from the last early point before the coarse threshold
    to the first late one after it, THR_FINE[1] ps a step; the reference edge's own kick on the
    ring (the coarse walk's spacing short of its step) is added to the step."""
    xs = np.sort(np.asarray(x_off))
    kick = step_walk * t_ring - float(np.median(np.diff(xs)))
    lo = max([v for v in xs if v < thr_c], default=thr_c - 4e-12) - 1e-12
    hi = min([v for v in xs if v > thr_c], default=thr_c + 4e-12) + 1e-12
    step = THR_FINE[1] * 1e-12
    n = int(math.ceil((hi - lo) / step)) + 1
    return walk_edges(t_ring, lo, n, (step + kick) / t_ring)


def params_from(meas, command, note_text=None):
    fit = meas["fit"]
    sc = meas["sc"]
    k = sc["f"] / sc["f_short"]                 # settled against short-run frequency at the code
    thr, thr_res = threshold(meas["walk_off"][0], meas["early_off"], meas["x_c"], meas["period_walk"])
    if "thr_fine" in meas:     # the fine walk's points with the coarse ones
        thr, thr_res = threshold(list(meas["walk_off"][0]) + list(meas["thr_fine"][0]),
                                 list(meas["early_off"]) + list(meas["thr_fine"][1]), thr,
                                 meas["period_walk"])
    return {
        "generated": "benches/fit.py: do not edit by hand",
        "command": command,
        "commit": git_commit(),
        "runs_commit": meas.get("commit", "not recorded"),
        "circuits_commit": meas.get("circuits_commit", circuits_commit()),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "runs": ("analog top sib_ilcm on transistors at this corner: settled band 8 d=512 (40 ns); every "
                 "band at d=0 and 1023 from the band bench benches/ring_band.cir; a settled run at the 4 GHz code (24 ns); reference "
                 "edges walked across the ring period with sync high, injection on and off; strobe delay "
                 "of sib_pulsegen alone at codes 0, 16, 32, 48, 63; benches/bias.cir"),
        "corner": meas["corner"],
        "f_ref_hz": 1.0 / decks.T_REF,
        "band_lo_hz": meas["lo"], "band_hi_hz": meas["hi"],
        "settle_gain": k,
        "dac_codes": [0, 1023],
        "fit_band": sc["band"], "fit_dac": sc["dac"], "fit_f_hz": sc["f"],
        "p_period_s": meas["period_walk"],
        "p_e_s": [float(v) for v in fit["e"]], "p_s": [float(v) for v in fit["p"]],
        "c_s": [float(v) for v in fit["c"]],
        "zero_pull_s": fit["zp"], "beta": fit["beta"],
        "p_max_early_s": float(-min(fit["p"])), "p_max_late_s": float(max(fit["p"])),
        "p_fit_rms_s": fit["rms_resid"], "p_ref_mean_off_s": fit["mean_off"],
        "strobe_codes": meas["strobe_codes"], "strobe_delay_s": meas["strobe_delays"],
        "threshold_code32_s": thr, "threshold_resolution_s": thr_res,
        "sigma_e_s": 1.0e-12,
        "bias_settle_s": meas["bias_settle"],
        "beta_check": meas["beta_check"], "beta_check_xc_s": meas["beta_check_xc"],
        "temp_coeff_per_c": TEMP_COEFF,
        "tolerances": TOL,
        **({"note": note_text} if note_text else {}),
    }


def to_json(x):
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, (np.floating, np.integer, np.bool_)):
        return x.item()
    raise TypeError(type(x))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    ap.add_argument("--note", help="a note kept in the parameter file")
    ap.add_argument("--refit", action="store_true",
                    help="fit again from build/model_meas_<corner>.json (the last runs) without simulating")
    a = ap.parse_args()
    rc = 0
    for c in a.corners:
        try:
            saved = ROOT / "build" / f"model_meas_{c}.json"
            if a.refit:
                meas = json.loads(saved.read_text())
                meas["fit"] = fit_walk(*meas["walk_on"], *meas["walk_off"], meas["period_walk"], meas["x_c"],
                                       meas.get("walk_obs"))
            else:
                meas = measure_corner(c)
                saved.parent.mkdir(parents=True, exist_ok=True)
                saved.write_text(json.dumps(meas, indent=1, default=to_json))
            cmd = f"python3 -m benches.fit {c} --refit" if a.refit else f"make model CORNER={c}"
            if "failed" in meas["fit"]:
                raise BenchError(meas["fit"]["failed"])
            p = params_from(meas, cmd, a.note)
            dst = ROOT / "model" / "params" / f"{c}.json"
            dst.parent.mkdir(parents=True, exist_ok=True)
            dst.write_text(json.dumps(p, indent=1) + "\n")
            print(f"wrote model/params/{c}.json")
            print(f"beta = {p['beta']:.3f}")
            print(f"zero_pull_ps = {p['zero_pull_s']*1e12:.2f}")
            print(f"p_max_early_ps = {p['p_max_early_s']*1e12:.2f}")
            print(f"p_max_late_ps = {p['p_max_late_s']*1e12:.2f}")
            print(f"threshold_code32_ps = {p['threshold_code32_s']*1e12:.2f}")
            err, em, et = figures.step_err_pct(p, meas["step_e"], p["fit_band"], p["fit_dac"], N_FIT, STEP_PRE)
            note("e_tran (ps): " + " ".join(f"{v*1e12:.2f}" for v in et))
            note("e_model (ps): " + " ".join(f"{v*1e12:.2f}" for v in em))
            print(f"step_err_pct = {err:.2f}")
            ho = figures.handoff_slips(p)
            print(f"handoff_slips = {ho['slips']}")
            print(f"handoff_margin_ps = {ho['margin_s']*1e12:.2f}")
            print(f"model_fit_wall_s = {meas['wall_s']:.0f}")
            print(f"model_fit_cpu_s = {meas.get('cpu_s', float('nan')):.0f}")
        except (BenchError, ValueError, OSError) as exc:
            print(f"# FAILED at {c}: {exc}", flush=True)
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())

"""Known answers of the fit: a synthetic ring with a known phase response, walked as the fit walks."""

import math

import numpy as np

from benches import fit

T = 250e-12
ZP = 60e-12
BETA = 0.7
MEAN_OFF = 0.4e-12          # mean shift of a reference edge without injection


def p_true(x):
    """A lopsided response: strong on the early side, weak on the late side."""
    u = 2 * np.pi * (x - ZP) / T
    return BETA * T / (2 * np.pi) * (np.sin(u) - 0.6 * (1 - np.cos(u)))


def synthetic_walk(edges, inj):
    """Ring crossings of a ring of period T shifted by each reference edge (p_true with
    injection, a constant MEAN_OFF without), as waveforms p0 - p4 would give them."""
    t_end = edges[-1] + 1.2e-9
    cross, t0 = [], 0.0
    shifts = []
    for j, tr in enumerate(edges):
        n = math.ceil((tr + ZP - T / 2 - t0) / T)
        cand = t0 + n * T
        x = cand - tr
        s = (p_true(x) + 0.0) if inj else MEAN_OFF
        shifts.append((x, s))
        t0 -= s
    t = np.arange(0.0, t_end, 2e-12)
    off = np.zeros_like(t)
    acc = 0.0
    for (x, s), tr in zip(shifts, edges):
        acc -= s
        off[t > tr + x + 0.2 * T] = acc
    ph = 2 * np.pi * (t - off) / T
    return {"time": t, "v(xtop.p0)": np.sin(ph), "v(xtop.p4)": -np.sin(ph)}, shifts


def test_walk_recovers_the_phase_response():
    edges = fit.walk_edges(T, ZP - 0.45 * T, *fit.WALK_ON)
    w, truth = synthetic_walk(edges, True)
    x, s, per, _ = fit.walk_shifts(w, edges, T, ZP)
    assert abs(per - T) < 0.01e-12
    for (xt, st), xm, sm in zip(truth, x, s):
        dx = (xm - xt + T / 2) % T - T / 2          # x is defined modulo a period
        assert abs(dx) < 0.2e-12 and abs(sm - st) < 0.2e-12
    off_edges = fit.walk_edges(T, ZP - 0.45 * T, *fit.WALK_OFF)
    w2, _ = synthetic_walk(off_edges, False)
    x2, s2, _, _ = fit.walk_shifts(w2, off_edges, T, ZP)
    r = fit.fit_walk(x, s, x2, s2, per, ZP)
    # P_model = p_true - MEAN_OFF: its zero and slope
    assert abs(r["mean_off"] - MEAN_OFF) < 0.05e-12
    xs = np.linspace(ZP - 20e-12, ZP + 20e-12, 40001)
    pm = p_true(xs) - MEAN_OFF
    z = xs[np.argmin(np.abs(pm))]
    assert abs(r["zp"] - z) < 0.3e-12
    dz = 1e-13
    assert abs(r["beta"] - (p_true(z + dz) - p_true(z - dz)) / (2 * dz)) < 0.05
    assert abs(-min(r["p"]) - (-(p_true(np.linspace(0, T, 1000)) - MEAN_OFF).min())) < 0.5e-12


def test_threshold_between_early_and_late():
    xs = np.linspace(0, T, 33)[:-1]
    early = [(1 if (x - 70e-12) % T > T / 2 else 0) for x in xs]
    thr, res = fit.threshold(xs, early, ZP, T)
    assert abs(thr - 70e-12) <= T / 32

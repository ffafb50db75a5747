"""Known answers of the model's figures: the bandwidth estimator, the loop and the figures
run against the stand-in controller (tests/standin_ctrl.py) until model/ctrl.py lands."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model import figures, loop  # noqa: E402
from model.plant import Plant  # noqa: E402
from standin_ctrl import StandinCtrl, synthetic_params  # noqa: E402

T_REF = 4e-9


def first_order_bw(g):
    """-3 dB point of y[k+1] = y[k] + g (x[k] - y[k]) (exact, discrete)."""
    # |g / (z - 1 + g)| = 1/sqrt(2), z = exp(jw)
    a = 1 - g
    c = (1 + a * a - 2 * g * g) / (2 * a)
    return math.acos(c) / (2 * math.pi * T_REF)


def test_bandwidth_estimator_on_a_first_order_loop():
    g = 0.03
    want = first_order_bw(g)                       # about 1.2 MHz
    mags = []
    for fm in figures.BW_FREQS:
        n = figures.bw_cycles(fm, T_REF)
        k = np.arange(n)
        x = np.sin(2 * np.pi * fm * T_REF * k)
        y = np.zeros(n)
        for i in range(n - 1):
            y[i + 1] = y[i] + g * (x[i] - y[i])
        mags.append(abs(figures.lockin(y[n // 4:], fm, T_REF)))
    got = figures.minus3db(figures.BW_FREQS, mags)
    assert abs(got / want - 1) < 0.05, (got, want)


def test_lockin_amplitude():
    fm = 1e6
    k = np.arange(5000)
    x = 3.0 * np.cos(2 * np.pi * fm * T_REF * k + 0.4) + 7.0
    a = figures.lockin(x, fm, T_REF)
    assert abs(abs(a) - 3.0) < 0.01


def standin(params, **kw):
    return lambda n: StandinCtrl({"RATIO": n}, params, **kw)


def test_loop_locks_with_the_standin():
    p = synthetic_params(sigma_e=1e-12)
    pl = Plant(p, seed=3, phase0=100e-12)
    tr = loop.run(standin(p)(16), pl, 600)
    e = np.asarray(tr["e_s"][-100:])
    assert tr["locked"][-1] == 1
    assert np.max(np.abs(e)) < 5e-12
    assert figures.slips(tr["e_s"], 250e-12, figures.first_pulse(tr)) == 0


def test_cold_start_and_relock_figures_with_the_standin():
    p = synthetic_params(sigma_e=1e-12)
    r = figures.cold_start(p, make_ctrl=standin(p), ratios=(13, 19), phases=12)
    assert not r["failures"], r["failures"]
    assert 0.3 < r["worst_s"] * 1e6 < 3.0
    rl = figures.relock(p, make_ctrl=standin(p), phases=3)
    assert not rl["failures"], rl["failures"]
    assert rl["worst_s"] > 0


def test_a_slip_is_counted():
    T = 250e-12
    e = [10e-12, 60e-12, 110e-12, -120e-12, -70e-12]
    assert figures.slips(e, T, 0) == 1


def test_track_bw_with_the_standin_falls_with_noise():
    p = synthetic_params()
    bws = figures.track_bw(p, make_ctrl=standin(p, gain=0.05), sigmas=(0.5e-12, 3e-12),
                           freqs=(0.1e6, 0.2e6, 0.4e6, 0.8e6, 1.6e6, 3.2e6, 6.4e6))
    lo, hi = bws[3e-12], bws[0.5e-12]
    assert not math.isnan(lo) and not math.isnan(hi)
    assert lo < hi


def test_step_err_of_the_model_against_itself_is_zero():
    p = synthetic_params(sigma_e=0.0)
    pl = Plant(p)
    e = pl.free_settle(-20.8e-12, 8, 512, 16, 12)
    err, em, et = figures.step_err_pct(p, e, 8, 512, 16)
    assert err < 1e-9

"""Known answers of the phase-domain plant: counter encoding, P(e), injection settling."""

import math

import numpy as np
import pytest

from model.plant import Plant, counter_bits, counter_eighths, counter_late, counter_periods, wrap
from tests.standin_ctrl import synthetic_params

CODES = dict(bias_en=1, inj_en=0, sync=0, cnt_en=0, cnt_clr=0, ratio=16, band=8, strobe=32, dac=512)


def test_counter_cells_eighths():
    for m in range(8):
        for frac in (0.01, 0.5, 0.99):
            phase = (m + frac) / 8
            assert counter_eighths(counter_bits(phase)) == m
            assert counter_late(counter_bits(phase)) == (1 if m >= 5 else 0)


def test_counter_bits_are_johnson():
    seen = {counter_bits((k + 0.5) / 8) for k in range(8)}
    assert len(seen) == 8
    for v in seen:
        assert (v & 0x0F) == (~v >> 4) & 0x0F          # f_k+4 = not f_k


@pytest.mark.parametrize("dac", [0, 100, 511, 777, 1023])
@pytest.mark.parametrize("cycles", [1, 16, 17])
def test_counter_rule_recovers_periods(dac, cycles):
    """The plant's q, f read as spice/sib_counter.sp's header says recover the true periods
    within 1/8, from many starting phases."""
    p = synthetic_params()
    for i in range(40):
        pl = Plant(p, seed=1, phase0=i * 6.1e-12)
        pl.t_bias = -1.0                                  # bias settled long ago
        c = dict(CODES, dac=dac, cnt_clr=1)
        pl.cycle(c)                                       # cleared, gate shut
        c = dict(c, cnt_clr=0, cnt_en=1)
        r = pl.cycle(c)                                   # gate opens at this edge
        f_open = r["f"]
        for _ in range(cycles - 1):
            pl.cycle(c)
        r = pl.cycle(dict(c, cnt_en=0))                   # gate closes at this edge
        got = counter_periods(r["q"], f_open, r["g"])
        true = cycles * pl.t_ref * pl.band_freq(8, dac)
        assert abs(got - true) < 1 / 8 + 1e-9, (i, got, true)


def test_counter_clear():
    pl = Plant(synthetic_params())
    pl.t_bias = -1.0
    assert pl.cycle(dict(CODES, cnt_clr=1))["q"] == 1023


def test_pull_interpolation_and_wrap():
    beta, T = 0.6, 250e-12
    p = synthetic_params(beta=beta, period=T)
    pl = Plant(p)
    f = 1 / T
    for e in np.linspace(-T / 2, T / 2, 37):
        want = beta * T / (2 * np.pi) * math.sin(2 * np.pi * e / T)
        assert abs(pl.pull(e, f) - want) < 0.01 * beta * T / (2 * np.pi)
        assert abs(pl.pull(e + T, f) - pl.pull(e, f)) < 1e-18
    # the same response in phase at another ring period: scaled in time
    f2 = 1 / (1.2 * T)
    assert abs(pl.pull(0.6 * T / 2, f2) - 1.2 * pl.pull(0.5 * T / 2, f)) < 1e-16
    # slope at the zero-pull point is beta
    d = 1e-13
    assert abs((pl.pull(d, f) - pl.pull(-d, f)) / (2 * d) - beta) < 0.01


def test_settling_is_one_minus_beta_to_the_k():
    """P = beta*e, the ring exactly at N*f_ref: e[k] = (1 - beta)^k e[0]."""
    beta = 0.4
    p = synthetic_params(beta=beta, lin=True, sigma_e=0.0)
    pl = Plant(p, phase0=30e-12)
    pl.t_bias = -1.0
    c = dict(CODES, band=8, dac=512)       # 3.8 .. 4.3 GHz: d = 512 is not exactly 4 GHz
    lo, hi = p["band_lo_hz"][8], p["band_hi_hz"][8]
    pl.lo[8] = 4.0e9 - (hi - lo) * 512 / 1023
    pl.hi[8] = pl.lo[8] + (hi - lo)
    assert abs(pl.band_freq(8, 512) - 4e9) < 1e-3
    e = []
    r = pl.cycle(dict(c, sync=1, inj_en=0))     # restart the divider, no pulse
    e0 = r["e_s"]
    for _ in range(12):
        r = pl.cycle(dict(c, inj_en=1))
        assert r["pulse"]
        e.append(r["e_s"])
    want = [e0 * (1 - beta) ** k for k in range(12)]      # e_s: the edge each pulse finds
    assert np.allclose(e, want, rtol=1e-6, atol=1e-18)
    assert abs(e0 - 30e-12) < 0.5e-12                # phase0: the edge 30 ps after the zero-pull point


def test_window_skips_edges_off_the_due_one():
    """A ring at 16.5 x f_ref: the window drifts off the reference and pulses stop."""
    p = synthetic_params(beta=0.0001, lin=True, sigma_e=0.0)
    pl = Plant(p)
    pl.t_bias = -1.0
    pl.lo[8] = 4.125e9
    pl.hi[8] = 4.125e9
    pl.cycle(dict(CODES, sync=1, inj_en=1))
    pulses = [pl.cycle(dict(CODES, inj_en=1))["pulse"] for _ in range(8)]
    assert pulses[0] and not all(pulses)


def test_early_sign_and_strobe_offset():
    p = synthetic_params(sigma_e=0.0)
    pl = Plant(p)
    assert abs(pl.e_thr(32)) < 1e-18
    assert pl.e_thr(63) > pl.e_thr(0)
    pl.t_bias = -1.0
    pl.lo[8] = pl.hi[8] = 4.0e9
    pl.phi = 0.02                                    # edge 5 ps early
    assert pl.cycle(dict(CODES))["early"] == 1
    pl.phi = -0.02
    assert pl.cycle(dict(CODES))["early"] == 0


def test_noise_is_seeded():
    p = synthetic_params(sigma_e=3e-12)
    a = [Plant(p, seed=5) for _ in range(2)]
    for pl in a:
        pl.t_bias = -1.0
    ra = [[pl.cycle(dict(CODES))["early"] for _ in range(50)] for pl in a]
    assert ra[0] == ra[1]


def test_wrap():
    assert wrap(0.6, 1.0) == pytest.approx(-0.4)
    assert wrap(-0.5, 1.0) == pytest.approx(-0.5)


def test_seen_crossing_offsets_the_detector_and_the_step():
    """A constant seen-crossing offset c: pulsed cycles report e + c; the step from a seen e0
    settles at c (no drift)."""
    beta, c = 0.5, -8e-12
    p = synthetic_params(beta=beta, lin=True, sigma_e=0.0)
    p["c_s"] = [c] * len(p["p_s"])
    pl = Plant(p)
    f = 4e9
    pl.lo[8] = pl.hi[8] = f
    e = pl.free_settle(-30e-12, 8, 512, 16, 30)
    assert e[0] == pytest.approx(-30e-12)
    assert e[1] == pytest.approx(c + (-30e-12 - c) * (1 - beta))
    assert e[-1] == pytest.approx(c, abs=1e-15)
    pl.t_bias = -1.0
    pl.phi = 0.0
    r = pl.cycle(dict(CODES, sync=1, inj_en=1))
    assert r["pulse"] and r["e_s"] == pytest.approx(c)

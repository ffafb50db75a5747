"""Known answers of the model's figures: the bandwidth estimator, the loop and the figures
run against the stand-in controller (tests/standin_ctrl.py) until model/ctrl.py lands."""

import math

import numpy as np
import pytest

from model import figures, loop
from model.plant import Plant
from tests.standin_ctrl import StandinCtrl, preset, synthetic_params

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


class StickyStandin(StandinCtrl):
    """The stand-in whose `locked` holds once set, as sib_lockdet's does until a loss of lock
    (the stand-in's own flag is a 64-decision balance that flickers under the modulation)."""

    def cycle(self, inp):
        was = self.status.get("locked", 0)
        out = super().cycle(inp)
        if was:
            self.status = dict(self.status, locked=1)
        return out


def test_track_bw_with_the_standin_falls_with_noise(short_reads):
    p = synthetic_params()
    mk = lambda n: StickyStandin({"RATIO": n}, p, gain=0.05)  # noqa: E731
    bws = figures.track_bw(p, make_ctrl=mk, sigmas=(0.5e-12, 3e-12),
                           freqs=(0.1e6, 0.2e6, 0.4e6, 0.8e6, 1.6e6, 3.2e6, 6.4e6))
    lo, hi = bws[3e-12], bws[0.5e-12]
    assert not math.isnan(lo) and not math.isnan(hi)
    assert lo < hi


class Follower:
    """A first-order frequency loop of known bandwidth through the bandwidth's own code path:
    injection from the divider's restart at cycle 3 (the phase stays put), and an accumulator that moves by g
    of the frequency error the plant reports, dac = round(acc):
    y[k] = y[k-1] + g (x[k-1] - y[k-1]), the DAC's -3 dB point first_order_bw(g).
    unlock_at: `locked` falls at that cycle (a loop that leaves lock)."""

    def __init__(self, params, ratio, g, unlock_at=None, lock_at=0, spread=0.0):
        self.p, self.ratio, self.g = params, ratio, g
        self.spread = spread                        # uniform noise before the rounding, in LSB
        self.rng = np.random.default_rng(5)
        self.band, d = preset(params, ratio)
        self.acc = float(d)
        self.k = 0
        self.unlock_at, self.lock_at = unlock_at, lock_at
        self.status = {"locked": 0, "state": 0}

    def cycle(self, inp):
        lo, hi = self.p["band_lo_hz"][self.band], self.p["band_hi_hz"][self.band]
        gain = (hi - lo) / 1023.0
        if self.k > 2 and inp["f_hz"] > 0:
            self.acc += self.g * (self.ratio * self.p["f_ref_hz"] - inp["f_hz"]) / gain
        self.k += 1
        locked = self.k >= self.lock_at and (self.unlock_at is None or self.k < self.unlock_at)
        self.status = {"locked": int(locked), "state": 8 if locked else 7}
        return {"bias_en": 1, "inj_en": 1, "sync": int(self.k == 3), "cnt_en": 0, "cnt_clr": 1,
                "ratio": self.ratio, "band": self.band, "strobe": 32,
                "dac": int(round(min(max(self.acc + self.spread * (self.rng.random() - 0.5), 0.0),
                                     1023.0)))}


def follower(params, g, **kw):
    return lambda n: Follower(params, n, g, **kw)


@pytest.fixture
def short_reads(monkeypatch):
    """Shorter lock-in reads for the loops with little noise (the bench reads 24000 cycles)."""
    monkeypatch.setattr(figures, "BW_MIN_CYCLES", 6000)


def test_track_bw_reads_a_first_order_loop_of_known_bandwidth(short_reads):
    p = synthetic_params(sigma_e=0.0)
    for g in (0.022, 0.035, 0.05):                  # about 0.9, 1.4 and 2.1 MHz
        want = first_order_bw(g)
        # at the bench's amplitude, the DAC's rounding spread by noise (as the decisions spread
        # the tracking accumulator)
        r = figures.track_bw_at(p, 1e-12, make_ctrl=follower(p, g, spread=1.0))
        assert r["why"] == "", r
        assert abs(r["bw_hz"] / want - 1) < 0.04, (g, r["bw_hz"], want)
        assert abs(r["mags"][0] - 1) < 0.05
        # 20 LSB, no noise: the rounding is negligible (at 2 LSB it reads 11-14 % low)
        r = figures.track_bw_at(p, 1e-12, make_ctrl=follower(p, g), amp_lsb=20.0)
        assert r["why"] == "", r
        assert abs(r["bw_hz"] / want - 1) < 0.02, (g, r["bw_hz"], want)


def test_track_bw_fails_when_the_loop_leaves_lock_under_modulation(short_reads):
    p = synthetic_params(sigma_e=0.0)
    r = figures.track_bw_at(p, 1e-12, make_ctrl=follower(p, 0.035, unlock_at=70 + figures.BW_HOLD + 100),
                            amp_lsb=20.0)
    assert math.isnan(r["bw_hz"]) and r["why"].startswith("lock lost under modulation"), r


def test_track_bw_fails_without_lock(short_reads):
    p = synthetic_params(sigma_e=0.0)
    r = figures.track_bw_at(p, 1e-12, make_ctrl=follower(p, 0.035, lock_at=10 ** 6))
    assert math.isnan(r["bw_hz"]) and r["why"] == "no lock", r
    bws = figures.track_bw(p, make_ctrl=follower(p, 0.035, lock_at=10 ** 6), sigmas=(1e-12,))
    assert math.isnan(figures.track_bw_mhz_of(bws))


def test_track_bw_fails_without_a_crossing_in_range(short_reads):
    p = synthetic_params(sigma_e=0.0)
    slow = figures.track_bw_at(p, 1e-12, make_ctrl=follower(p, 0.002), amp_lsb=20.0)  # 80 kHz
    fast = figures.track_bw_at(p, 1e-12, make_ctrl=follower(p, 0.4), amp_lsb=20.0)    # 16 MHz
    for r in (slow, fast):
        assert math.isnan(r["bw_hz"]) and r["why"] == "no -3 dB crossing in range", r


def test_minus3db_cannot_tell_is_nan():
    f = (1e6, 2e6, 4e6)
    assert math.isnan(figures.minus3db(f, [0.6, 0.5, 0.4]))          # under the line from the start
    assert math.isnan(figures.minus3db(f, [1.0, 0.9, 0.8]))          # never under it
    assert math.isnan(figures.minus3db(f, [1.0, float("nan"), 0.4]))  # a point missing
    assert abs(figures.minus3db(f, [1.0, 1 / math.sqrt(2) + 1e-9, 0.5]) / 2e6 - 1) < 1e-3


def test_the_row_takes_the_worst_and_fails_on_any_nan():
    assert figures.track_bw_mhz_of({1: 1.2e6, 2: 1.9e6, 3: 1.5e6}) == 1.9
    assert figures.track_bw_mhz_of({1: 0.9e6, 2: 1.9e6}) == 0.9
    assert math.isnan(figures.track_bw_mhz_of({1: 1.4e6, 2: float("nan")}))
    assert math.isnan(figures.track_bw_mhz_of({}))


def test_step_err_of_the_model_against_itself_is_zero():
    p = synthetic_params(sigma_e=0.0)
    pl = Plant(p)
    e = pl.free_settle(-20.8e-12, 8, 512, 16, 12)
    err, em, et = figures.step_err_pct(p, e, 8, 512, 16)
    assert err < 1e-9


def test_zero_code_puts_the_threshold_on_the_seen_crossing():
    from model import params  # noqa: PLC0415
    p = params.load("tt")
    pl = Plant(p, sigma_e=0.0)
    f = 16 / T_REF
    z = figures.zero_code(p, f)
    assert 0 < z < 63
    assert abs(pl.e_thr(z) - pl.seen(0.0, f)) < 1e-15


def test_hold_share_counts_lost_and_unlocked_starts_as_over():
    starts = [{"hold_s": float("nan")}, {"hold_s": 1e-12}, {"hold_s": 4e-12}, {"hold_s": 3e-12}]
    assert figures.hold_share_over(starts) == 0.5
    assert math.isnan(figures.hold_share_over([]))


def test_hold_after_lock_with_the_trim_at_its_zero_holds():
    from model import params  # noqa: PLC0415

    def at_zero(c, code):
        c.sc.trim = code
    r = figures.hold_after_lock(params.load("tt"), ratios=(16,), starts=2, seed=5, trim_set=at_zero)
    assert len(r) == 2
    for s in r:
        assert s["lock_cycles"] is not None and s["trim"] is not None
        assert s["hold_s"] < figures.HOLD_LIMIT_S, s

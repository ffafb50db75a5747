"""The blocks bench's model check: a fresh fit within tolerance passes, beyond it fails."""

import pytest

from benches import check, fit
from benches.ngrun import BenchError
from model import figures, params


@pytest.fixture
def quick(monkeypatch):
    p = params.load("tt")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(fit, "beta_check", lambda base, xc: (p["beta_check"], 0.0, {"cpu_s": 0.0}))
    monkeypatch.setattr(figures, "cold_start", lambda q: {"worst_s": 1e-6, "per_ratio_s": {}, "slips": 0,
                                                          "failures": []})
    monkeypatch.setattr(figures, "relock", lambda q: {"worst_s": 1e-6, "failures": []})
    monkeypatch.setattr(figures, "track_bw", lambda q, sigmas: {sigmas[0]: 1.4e6})
    return p


def test_fresh_fit_within_tolerance_passes(quick):
    p = quick
    got = {}
    lo = [v * (1 + 0.5 * fit.TOL["band_hz_rel"]) for v in p["band_lo_hz"]]
    check.blocks({}, lo, p["band_hi_hz"], {}, lambda n, v: got.__setitem__(n, v), 2e-12)
    assert got["cold_start_us"] == pytest.approx(1.0)
    assert got["track_bw_mhz"] == pytest.approx(1.4)
    assert got["model_fit_worst_ratio"] == pytest.approx(0.5, rel=0.01)


def test_fresh_fit_beyond_tolerance_fails_after_printing(quick):
    p = quick
    got = {}
    hi = list(p["band_hi_hz"])
    hi[15] *= 1 + 2 * fit.TOL["band_hz_rel"]
    with pytest.raises(BenchError, match="band_hi_15"):
        check.blocks({}, p["band_lo_hz"], hi, {}, lambda n, v: got.__setitem__(n, v))
    assert "cold_start_us" in got


def test_no_noise_estimate_leaves_the_bandwidth_untold(quick):
    p = quick
    got = {}
    check.blocks({}, p["band_lo_hz"], p["band_hi_hz"], {}, lambda n, v: got.__setitem__(n, v))
    assert got["track_bw_mhz"] != got["track_bw_mhz"]    # NaN: the row fails, never a pass

"""The DAC carry's kick from a carry run and a held run that share their start."""

import numpy as np
import pytest

from benches import carry
from benches.ngrun import BenchError

T = 255e-12


def edges(kick, ppm, n=40):
    """Held run: a ring at period T from t = 0.1 ns; carry run: the same up to the carry, then
    moved by `kick` and running `ppm` faster."""
    tb = 0.1e-9 + T * np.arange(n)
    after = tb > carry.CARRY_PRE
    ta = tb.copy()
    ta[after] += kick - ppm * 1e-6 * (tb[after] - carry.CARRY_PRE)
    return ta, tb


def info(points):
    return {"cpu_s": 1.0, "timepoints": points}


def test_kick_and_step_from_a_shared_start():
    ta, tb = edges(1.6e-12, 150.0)
    ck = carry.kick_of((ta, info(3500)), (tb, info(3500)), info(1900))
    assert ck["kick"] == pytest.approx(1.6e-12, abs=2e-15)
    assert ck["ppm"] == pytest.approx(150.0, rel=1e-3)
    assert ck["before"] == 0.0
    assert ck["cpu"] == pytest.approx(3.0)
    assert ck["start_points"] == 1900


def test_too_few_edges_fail():
    ta, tb = edges(1.6e-12, 150.0, n=20)
    with pytest.raises(BenchError, match="too few ring edges"):
        carry.kick_of((ta, info(1)), (tb, info(1)), info(1))

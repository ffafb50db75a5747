"""The loop bench's measurement definitions, on waveforms whose answers are known."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

T = 250e-12



def test_crossings_interpolate_between_points():
    t = np.linspace(0, 10e-9, 8001)
    v = np.sin(2 * np.pi * 1e9 * (t - 0.3e-9))
    c = measure.crossings(t, v)
    assert np.allclose(c, 0.3e-9 + np.arange(c.size) * 1e-9, atol=1e-14)


def test_phase_errors_pick_the_nearest_edge_within_half_a_period():
    edges = np.arange(0, 200) * T + 3e-12
    refs = np.array([1e-9, 2e-9, 3e-9])
    e = measure.phase_errors(edges, refs, 20e-12, T)
    # ref + 20 ps = 1.020 ns; nearest edge 1.003 ns -> e = -17 ps
    assert np.allclose(e, -17e-12, atol=1e-15)


def test_phase_errors_mark_cycles_without_an_edge():
    e = measure.phase_errors(np.array([0.0, 5e-9]), np.array([1e-9]), 0.0, T)
    assert np.isnan(e[0])


@pytest.mark.parametrize("errs,expect", [
    ([20, 10, 5, 2, 1, 0.5, 0.2], 3),
    ([1, 1, 1], 0),
    ([1, 5, 1, 1], 2),
    ([1, 1, 4], 3),
    ([1, np.nan, 1], 2),
])
def test_lock_cycles_is_the_first_cycle_after_which_it_stays_inside(errs, expect):
    assert measure.lock_cycles(np.array(errs) * 1e-12, 3e-12) == expect


def test_tie_pp_of_a_clean_clock_is_zero_and_sees_a_moved_edge():
    edges = 1e-9 + np.arange(100) * T
    assert measure.tie_pp(edges, 0, 1, T) < 1e-18
    edges2 = edges.copy()
    edges2[50] += 2e-12
    assert measure.tie_pp(edges2, 0, 1, T) == pytest.approx(2e-12, rel=1e-9)


def test_tie_pp_uses_the_ideal_period_not_a_fitted_one():
    edges = 1e-9 + np.arange(40) * (T * (1 + 1e-4))   # a ring 0.01% slow
    assert measure.tie_pp(edges, 0, 1, T) == pytest.approx(39 * T * 1e-4, rel=1e-6)


def test_tie_by_cycle_splits_the_injected_cycle_from_the_others():
    n = 16                                            # output cycles a reference cycle
    edges = 1e-9 + np.arange(10 * n) * T
    centres = 1e-9 + np.arange(10) * n * T + 0.3 * T  # injections just after every 16th edge
    moved = edges.copy()
    moved[::n] -= 2e-12                               # the injected cycle's edges 2 ps early
    moved[5::n] += 0.5e-12                            # and one other cycle's 0.5 ps late
    inj, rest = measure.tie_by_cycle(moved, 0, 1, T, centres)
    shift = (-2e-12 + 0.5e-12) / n                    # the mean that tie_by_cycle removes
    assert inj == pytest.approx(-2e-12 - shift, abs=1e-18)
    assert rest == pytest.approx(0.5e-12, rel=1e-9)


def test_first_order_fit_returns_beta_and_settled_value():
    beta, ess = 0.6, 4e-12
    e = [20e-12]
    for _ in range(12):
        e.append(ess + (1 - beta) * (e[-1] - ess))
    b, s = measure.fit_first_order(e)
    assert b == pytest.approx(beta, rel=1e-9) and s == pytest.approx(ess, rel=1e-9)


def test_pulsed_sees_only_pulses_inside_each_edges_window():
    t = np.arange(0.0, 10.0, 0.01)
    v = np.where(((t > 1.2) & (t < 1.4)) | ((t > 5.5) & (t < 5.7)) | ((t > 8.9) & (t < 9.1)), 0.7, 0.0)
    got = measure.pulsed(t, v, [1.0, 3.0, 5.0, 8.0, 9.0], 0.35, 1.0)
    assert list(got) == [True, False, True, True, False]


def test_bits_to_code():
    t = np.array([0.0, 1.0])
    waves = [np.array([0.7, 0.0]), np.array([0.0, 0.7]), np.array([0.7, 0.7])]
    assert list(measure.bits_to_code(t, waves, np.array([0.0, 1.0]), 0.35)) == [5, 6]


def test_transistor_count_follows_continuation_lines():
    import ngrun
    cells = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=1 l=21n
Nn y a vss vss nmos_rvt nfin=1 l=21n
.ends
.subckt two a
+ y vdd vss
x1 a m vdd vss
+ inv
x2 m y vdd vss inv
.ends
"""
    body = "xt a y vdd 0\n+ two\nNz q a 0 0 nmos_rvt nfin=1 l=21n\n.control\nx9 a b c d inv\n.endc\n"
    assert ngrun.count_transistors([cells], body) == 5


def test_mean_power_of_a_square_current():
    # 1 mA for the first half of each 1 ns period, 0 for the second: 0.5 mA mean at 0.7 V
    t = np.linspace(0, 10e-9, 100001)
    i = np.where((t % 1e-9) < 0.5e-9, 1e-3, 0.0)
    p = measure.mean_power(t, i, 0.7, 2e-9, 8e-9)
    assert p == pytest.approx(0.35e-3, rel=2e-3)


def test_mean_power_needs_points_in_its_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.mean_power(t, np.ones_like(t), 0.7, 2e-9, 3e-9)

"""benches/isf.py: its reading of kicks, crossings and .noise spectra, on data whose answers are known."""

import numpy as np
import pytest

from benches import isf
from benches.ngrun import BenchError

T = 250e-12


STEP = (isf.SETTLE_PERIODS + 1 / isf.N_KICKS) * T


def sine_run(shifts_at=(), t_end=40e-9, dt=0.5e-12):
    """The eight phases of a 4 GHz oscillator whose phase steps by dt_k (s, positive: later)
    at t_k."""
    t = np.arange(0.0, t_end, dt)
    lag = np.zeros_like(t)
    for tk, d in shifts_at:
        lag += np.where(t >= tk, d, 0.0)
    return {"time": t} | {f"v(p{k})": 0.5 * np.sin(2 * np.pi * ((t - lag) / T - k / 8))
                          for k in range(8)}


def test_both_crossings_are_an_eighth_of_a_period_apart():
    c = isf.both_crossings(sine_run(t_end=5e-9))
    assert np.allclose(np.diff(c), T / 8, atol=1e-15)


def test_both_crossings_need_every_phase():
    w = sine_run(t_end=2e-9)
    del w["v(p6)"]
    with pytest.raises(KeyError):
        isf.both_crossings(w)


def test_zero_crossings_on_a_coarse_step_hold_to_a_hundredth_of_a_femtosecond():
    rng = np.random.default_rng(1)
    wave = lambda t: np.sin(2 * np.pi * t / T) + 0.3 * np.sin(4 * np.pi * t / T + 0.4)  # noqa: E731
    t = np.sort(np.concatenate([np.arange(0, 2e-9, 2e-12), rng.uniform(0, 2e-9, 300)]))
    tf = np.linspace(0, 2e-9, 2_000_001)
    ref = isf.zero_crossings(tf, wave(tf))
    got = isf.zero_crossings(t, wave(t))
    ref = ref[(ref > got[0] - T / 8) & (ref < got[-1] + T / 8)]
    assert got.size == ref.size
    assert np.max(np.abs(got - ref)) < 1e-17


def test_ic_lines_set_every_node_of_the_start():
    lines = isf.ic_lines({"p0": 0.1, "xring.mi0": 0.25, "vring": 0.4}, per_line=2)
    assert lines == [".ic v(p0)=1.000000000e-01 v(vring)=4.000000000e-01",
                     ".ic v(xring.mi0)=2.500000000e-01"]


def test_phase_of_reads_the_fraction_of_the_period():
    rise = np.arange(0, 20) * T
    th = isf.phase_of(rise, [3 * T + 0.25 * T, 7 * T + 0.9 * T])
    assert np.allclose(th, [np.pi / 2, 2 * np.pi * 0.9])


def test_phase_of_fails_outside_the_crossings():
    with pytest.raises(BenchError):
        isf.phase_of(np.arange(0, 5) * T, [10 * T])


def test_kick_jumps_reads_each_step_of_the_phase():
    centres = 1e-9 + np.arange(5) * STEP
    steps = np.array([300e-15, -120e-15, 0.0, 55e-15, 410e-15])
    wu = sine_run(t_end=centres[-1] + STEP)
    wk = sine_run(list(zip(centres, steps)), t_end=centres[-1] + STEP)
    jumps, resid = isf.kick_jumps(isf.both_crossings(wu), isf.both_crossings(wk), centres, T)
    assert np.allclose(jumps, steps, atol=2e-15)
    assert resid < 2e-15


def test_kick_jumps_takes_out_a_slow_drift_between_the_runs():
    centres = 1e-9 + np.arange(4) * STEP
    steps = np.array([200e-15, 100e-15, -50e-15, 25e-15])
    t_end = centres[-1] + STEP
    wu = sine_run(t_end=t_end)
    wk = sine_run(list(zip(centres, steps)), t_end=t_end)
    # a drift of 0.8 fs a period in the kicked run only (a tiny frequency offset)
    tk = isf.both_crossings(wk)
    tk = tk + 0.8e-15 * (tk - tk[0]) / T
    jumps, _ = isf.kick_jumps(isf.both_crossings(wu), tk, centres, T)
    assert np.allclose(jumps, steps, atol=3e-15)


def test_kick_jumps_refuses_runs_that_lost_a_crossing():
    wu = sine_run(t_end=10e-9)
    c = isf.both_crossings(wu)
    with pytest.raises(BenchError):
        isf.kick_jumps(c, c[:-1], [4e-9], T)


def test_kick_jumps_refuses_a_kick_that_is_not_small():
    centres = [4e-9]
    wu = sine_run(t_end=6e-9)
    wk = sine_run([(4e-9, 0.3 * T)], t_end=6e-9)
    with pytest.raises(BenchError):
        isf.kick_jumps(isf.both_crossings(wu), isf.both_crossings(wk), centres, T)


def test_kick_times_walk_once_across_the_period():
    kt, step = isf.kick_times(T)
    frac = ((kt - kt[0]) / T) % 1.0
    assert len(kt) == isf.N_KICKS
    assert np.allclose(np.sort(frac), np.arange(isf.N_KICKS) / isf.N_KICKS)
    assert step == pytest.approx((isf.SETTLE_PERIODS + 1 / isf.N_KICKS) * T)


def test_kick_source_carries_the_charge_of_each_kick():
    line = isf.kick_source("0", "p1", [1e-9, 2e-9], 1e-15)
    tok = line.split()
    assert tok[:3] == ["Ikick", "0", "p1"]
    vals = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
    t, i = np.array(vals[0::2]), np.array(vals[1::2])
    assert np.trapezoid(i, t) == pytest.approx(2e-15, rel=1e-6)
    assert np.all(np.diff(t) >= 0)


def test_on_bits_are_the_low_bits_of_the_band():
    assert isf.on_bits(9) == [1, 2]
    assert isf.on_bits(15) == []
    assert isf.on_bits(0) == [0, 1, 2, 3]


def test_fit_white_flicker_recovers_floor_and_corner():
    f = np.logspace(6, 9, 31)
    s = 2e-22 * (1 + 3e6 / f)
    w, k, mis = isf.fit_white_flicker(f, s)
    assert w == pytest.approx(2e-22, rel=1e-6)
    assert k / w == pytest.approx(3e6, rel=1e-6)
    assert mis < 1e-6


def test_fit_white_flicker_keeps_both_parts_non_negative():
    f = np.logspace(6, 9, 31)
    s = 1e-21 * (f / 1e6) ** 0.2            # rising: no 1/f part fits
    w, k, _ = isf.fit_white_flicker(f, s)
    assert w > 0 and k == 0


def test_ring_node_key_names_the_unperturbed_vectors():
    assert isf.ring_node_key("p3") == "v(p3)"
    assert isf.ring_node_key("vring") == "v(vring)"
    assert isf.ring_node_key("mi0") == "v(xring.mi0)"
    assert isf.ring_node_key("vss") is None and isf.ring_node_key("vdd") is None


def test_device_reads_terminals_and_model_from_the_ring_cell():
    (d, g, s, b), model = isf.device("sib_ring", "Nmn1")
    assert (d, g, s, b) == ("p1", "p4", "vss", "vss")
    assert model.startswith("nmos_") and "nfin=" in model and "$" not in model


def test_noise_lines_hold_each_device_at_its_instants(monkeypatch):
    monkeypatch.setattr(isf, "vdd", lambda: 0.7)
    t = np.linspace(0, 1e-9, 11)
    wu = {"time": t, "v(p1)": 0.1 + 0 * t, "v(p4)": t * 1e8, "v(vring)": 0.4 + 0 * t}
    lines, names, out = isf.noise_lines_ring(["Nmn1", "Nmp1"], wu, [0.2e-9, 0.5e-9])
    assert len(names) == 4 and out == "o_nmp1_j01"
    text = "\n".join(lines)
    assert "Vg_nmn1_j01 g_nmn1_j01 0 0.050000" in text
    assert "Vs_nmp1_j00 s_nmp1_j00 0 0.400000" in text       # the pmos source on vring
    assert "Vb_nmp1_j00 b_nmp1_j00 0 0.700000" in text       # its body on vdd
    assert names[("Nmn1", 1)] == "onoise_nnmn1_j01"
    # the sense currents add along one chain to the output
    h = [ln for ln in lines if ln.startswith("H_")]
    assert h[0].split()[2] == "0" and all(h[i].split()[2] == h[i - 1].split()[1] for i in range(1, len(h)))

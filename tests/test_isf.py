"""Known answers of the impulse-sensitivity arithmetic on synthetic oscillators (model/isf.py)."""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.signal import lfilter, welch

from model import isf

# Ideal LC tank: C dv/dt = -i_L + i_kick, L di_L/dt = v; v = A sin(w0 t), theta from v's rising crossing.
# A charge dq moves v by dq/C and the phasor (sin, cos) to (sin + dq/(C A), cos):
# dphi = (dq / (C A)) cos(theta), i.e. Gamma = cos(theta) (= -sin of the phase from the positive peak).
F0 = 4e9
W0 = 2 * math.pi * F0
T0 = 1 / F0
C_TANK = 50e-15
L_TANK = 1 / (W0 ** 2 * C_TANK)
A_TANK = 0.5
Q_KICK = 0.005 * C_TANK * A_TANK       # 0.5 % of the swing: the phase response's square term is 0.25 %
KICKS = 20
KICK_PERIOD = 2                        # kicks fall in the third period, read from one period later
RUN_PERIODS = 10
S_I = 1e-23                            # white current into the tank, A^2/Hz single-sided
OFFSETS = np.array([1e6, 10e6, 100e6])


def tank_rhs(_t, y):
    v, i_l = y
    return [-i_l / C_TANK, v / L_TANK]


def tank_run(t_kick=None):
    """Rising crossings of v (s) of the tank from v = 0 rising, kicked by Q_KICK at t_kick."""
    y0 = [0.0, -C_TANK * A_TANK * W0]
    opts = dict(method="DOP853", rtol=1e-11, atol=[1e-13, 1e-13 * C_TANK * A_TANK * W0])
    t_end = RUN_PERIODS * T0
    pieces = []
    if t_kick is None:
        pieces.append(solve_ivp(tank_rhs, (0, t_end), y0, dense_output=True, **opts))
        bounds = [(0, t_end)]
    else:
        first = solve_ivp(tank_rhs, (0, t_kick), y0, dense_output=True, **opts)
        y1 = first.y[:, -1] + [Q_KICK / C_TANK, 0.0]
        pieces = [first, solve_ivp(tank_rhs, (t_kick, t_end), y1, dense_output=True, **opts)]
        bounds = [(0, t_kick), (t_kick, t_end)]
    t, v = [], []
    for sol, (a, b) in zip(pieces, bounds):
        tt = np.linspace(a, b, max(3, int(round((b - a) / T0 * 256))) + 1)[:-1]
        t.append(tt)
        v.append(sol.sol(tt)[0])
    t, v = np.concatenate(t), np.concatenate(v)
    return isf.rising_crossings(t, v), float(np.max(v))


@pytest.fixture(scope="module")
def tank():
    ref, amp = tank_run()
    period = float(np.mean(np.diff(ref)))
    theta = np.arange(KICKS) * 2 * math.pi / KICKS
    dphi = []
    for th in theta:
        t0 = ref[np.argmin(np.abs(ref - KICK_PERIOD * T0))]   # theta = 0: a measured rising crossing
        t_kick = t0 + th / (2 * math.pi) * period
        kicked, _ = tank_run(t_kick)
        sel_r = ref[(ref > t_kick + 1.25 * period) & (ref < (RUN_PERIODS - 0.75) * period)]
        near = kicked[np.argmin(np.abs(kicked[None, :] - sel_r[:, None]), axis=1)]
        dphi.append(isf.phase_shift(sel_r, near, period))
    q_max = C_TANK * amp
    gamma = isf.gamma_from_kicks(theta, dphi, Q_KICK, q_max)
    return dict(theta=theta, gamma=gamma, q_max=q_max, period=period)


# --- the synthetic tank, simulated --------------------------------------------------------------

def test_tank_runs_at_its_frequency(tank):
    assert tank["period"] == pytest.approx(T0, rel=1e-6)
    assert tank["q_max"] == pytest.approx(C_TANK * A_TANK, rel=1e-4)


def test_tank_gamma_pointwise(tank):
    # sign and edge: Gamma = +cos(theta) from the rising crossing; a wrong sign or theta taken
    # from the falling crossing gives -cos, 2.0 away at theta = 0
    assert np.max(np.abs(tank["gamma"] - np.cos(tank["theta"]))) < 0.01
    assert tank["gamma"][0] > 0.99          # a kick at the rising crossing advances


def test_tank_coefficients(tank):
    a, b = isf.fourier(tank["theta"], tank["gamma"], 9)
    assert a[1] == pytest.approx(1.0, abs=0.01)     # +1: sign and edge
    assert abs(b[1]) < 0.01
    c = isf.coefficients(tank["theta"], tank["gamma"], 9)
    assert c[1] == pytest.approx(1.0, rel=0.01)
    assert abs(c[0]) < 0.01 and c[2] < 0.01 and np.all(c[3:] < 0.01)
    assert not isf.flag_c0(c, isf.C0_FLAG)


def test_tank_phase_noise_closed_form(tank):
    # the linear tank: noise voltage S_i / (4 C^2 dw^2) beside the carrier, half of it phase,
    # over the carrier's A^2/2: L = S_i / (4 q_max^2 dw^2). A factor 2 is 3 dB.
    c = isf.coefficients(tank["theta"], tank["gamma"], 9)
    q_max = tank["q_max"]
    got = isf.phase_noise(c, q_max, S_I, 0.0, F0, OFFSETS)
    want = 10 * np.log10(S_I / (4 * q_max ** 2 * (2 * math.pi * OFFSETS) ** 2))
    np.testing.assert_allclose(got, want, atol=0.1)
    # the linear budget counts the whole node noise as phase: Gamma_rms = 1, 3 dB over the tank's
    lin = isf.leeson(S_I, q_max, OFFSETS)
    np.testing.assert_allclose(lin, 10 * np.log10(S_I / (2 * q_max ** 2 * (2 * math.pi * OFFSETS) ** 2)),
                               atol=1e-9)
    np.testing.assert_allclose(lin - got, 10 * np.log10(2), atol=0.1)


def test_tank_phase_diffusion_matches_phase_noise(tank):
    # White charge into the tank, many paths, the exact rotation between kicks: the phase
    # variance grows as D t, and L(df) = D / dw^2 (a Wiener phase). D from the simulation,
    # not from a formula, against phase_noise of the ISF measured above.
    rng = np.random.default_rng(11)
    paths, steps_per_period, periods = 20000, 32, 8
    dt = T0 / steps_per_period
    eps = math.sqrt(S_I / 2 * dt) / (C_TANK * A_TANK)     # charge per step over q_max
    rot = 2 * math.pi / steps_per_period
    x = np.zeros(paths)                                    # x = v/A = sin, y = cos
    y = np.ones(paths)
    cr, sr = math.cos(rot), math.sin(rot)
    for _ in range(steps_per_period * periods):
        x += eps * rng.standard_normal(paths)
        x, y = x * cr + y * sr, y * cr - x * sr
    phase = np.arctan2(x, y)                              # the noise-free run ends at phase 0
    d_sim = np.var(phase) / (periods * T0)
    assert np.max(np.abs(phase)) < 0.2                    # small-signal
    l_sim = 10 * np.log10(d_sim / (2 * math.pi * OFFSETS) ** 2)
    c = isf.coefficients(tank["theta"], tank["gamma"], 9)
    got = isf.phase_noise(c, C_TANK * A_TANK, S_I, 0.0, F0, OFFSETS)
    np.testing.assert_allclose(got, l_sim, atol=0.2)      # 1 % statistics, 3 dB is a factor 2


def test_phase_shift_sign_and_pairing():
    period = 1e-9
    t_ref = np.array([1e-9, 2e-9, 3e-9])
    early = t_ref - 1e-12
    assert isf.phase_shift(t_ref, early, period) == pytest.approx(2 * math.pi * 1e-3)
    assert isf.phase_shift(t_ref, t_ref + 1e-12, period) == pytest.approx(-2 * math.pi * 1e-3)
    with pytest.raises(ValueError):
        isf.phase_shift(t_ref, t_ref + 0.5e-9, period)     # the falling crossings, half a period off
    with pytest.raises(ValueError):
        isf.phase_shift(t_ref, early[:2], period)


def test_rising_crossings_only_rising():
    t = np.linspace(0, 3e-9, 3001)
    v = np.sin(2 * math.pi * 1e9 * t + 0.3)
    got = isf.rising_crossings(t, v)
    want = (np.arange(1, 4) * 2 * math.pi - 0.3) / (2 * math.pi * 1e9)
    np.testing.assert_allclose(got, want[want < 3e-9], atol=1e-15)


# --- a known c_0: the flag and the 1/f^3 region -----------------------------------------------

C0 = 0.8
Q_MAX = 10e-15
WHITE = 1e-24
F_C = 50e6


def known_c0():
    theta = np.arange(KICKS) * 2 * math.pi / KICKS
    q = 1e-18
    dphi = (C0 / 2 + np.cos(theta)) * q / Q_MAX            # fed as phase shifts
    return isf.coefficients(theta, isf.gamma_from_kicks(theta, dphi, q, Q_MAX), 9)


def test_known_c0_coefficients_and_flag():
    c = known_c0()
    assert c[0] == pytest.approx(C0, abs=1e-12)
    assert c[1] == pytest.approx(1.0, abs=1e-12)
    assert np.all(c[2:] < 1e-12)
    assert isf.c_rms(c) == pytest.approx(math.sqrt(C0 ** 2 + 2))
    assert isf.flag_c0(c, isf.C0_FLAG)
    assert not isf.flag_c0(c, 0.5)                          # 0.8 / sqrt(2.64) = 0.49


def test_known_c0_one_over_f3():
    c = known_c0()
    df = np.array([0.1e6, 0.2e6, 1e6])
    got = isf.phase_noise(c, Q_MAX, WHITE, F_C, F0, df)
    dw = 2 * math.pi * df
    fold = C0 ** 2 * (1 + F_C / df) + 1.0 ** 2 * (2 + F_C / (F0 - df) + F_C / (F0 + df))
    full = WHITE * fold / (8 * Q_MAX ** 2 * dw ** 2)
    np.testing.assert_allclose(got, 10 * np.log10(full), atol=1e-6)
    # well under the 1/f^3 corner: S_w f_c c_0^2 / (8 q_max^2 dw^2 df), -30 dB a decade
    corner = isf.corner_1f3(c, F_C)
    assert corner == pytest.approx(F_C * C0 ** 2 / (C0 ** 2 + 2))
    low = np.array([corner / 10000, corner / 1000])
    l_low = isf.phase_noise(c, Q_MAX, WHITE, F_C, F0, low)
    f3 = WHITE * F_C * C0 ** 2 / (8 * Q_MAX ** 2 * (2 * math.pi * low) ** 2 * low)
    np.testing.assert_allclose(l_low, 10 * np.log10(f3), atol=0.01)
    assert l_low[0] - l_low[1] == pytest.approx(30.0, abs=0.01)
    # at the corner the 1/f^3 part equals the white part: 3 dB over white alone, and the
    # flicker at f0 +- df (f_c/f0 = 1.25 %) through c_1
    at = isf.phase_noise(c, Q_MAX, WHITE, F_C, F0, [corner])[0]
    white_only = isf.phase_noise(c, Q_MAX, WHITE, 0.0, F0, [corner])[0]
    harm = F_C / (F0 - corner) + F_C / (F0 + corner)
    assert at - white_only == pytest.approx(10 * np.log10(2 + harm / (C0 ** 2 + 2)), abs=1e-6)
    assert at - white_only == pytest.approx(10 * np.log10(2), abs=0.05)


def test_flicker_corner_from_k():
    assert isf.flicker_corner(5e-17, 1e-24) == pytest.approx(5e7)


def test_tank_flicker_does_not_upconvert():
    c = np.array([0.0, 1.0])
    a = isf.phase_noise(c, Q_MAX, WHITE, F_C, F0, OFFSETS)
    b = isf.phase_noise(c, Q_MAX, WHITE, 0.0, F0, OFFSETS)
    # only S_i(f0 +- df) folds through c_1: f_c/f0 = 1.25 %, 0.05 dB
    np.testing.assert_allclose(a - b, 10 * np.log10(1 + F_C / 2 * (1 / (F0 - OFFSETS) + 1 / (F0 + OFFSETS))),
                               atol=1e-9)


# --- generators summed ----------------------------------------------------------------------

def test_sum_generators():
    a = np.array([-100.0, -110.0])
    np.testing.assert_allclose(isf.sum_generators([a, a]), a + 10 * np.log10(2))
    np.testing.assert_allclose(isf.sum_generators([a], copies=[4]), a + 10 * np.log10(4))
    np.testing.assert_allclose(isf.sum_generators([a, np.full(2, -np.inf)]), a)


# --- non-uniform kick grids ------------------------------------------------------------------

def test_nonuniform_grid_least_squares():
    rng = np.random.default_rng(3)
    jitter = rng.uniform(-0.35, 0.35, KICKS)
    theta = np.sort(((np.arange(KICKS) + jitter) * 2 * math.pi / KICKS) % (2 * math.pi))
    gamma = 0.3 / 2 + 0.9 * np.cos(theta + 0.4) + 0.25 * np.cos(2 * theta - 1.0) + 0.1 * np.sin(3 * theta)
    c = isf.coefficients(theta, gamma, 5)
    np.testing.assert_allclose(c, [0.3, 0.9, 0.25, 0.1, 0.0, 0.0], atol=1e-9)


def test_clustered_grid_raises():
    theta = np.linspace(0, math.pi / 2, KICKS)
    with pytest.raises(ValueError):
        isf.coefficients(theta, np.cos(theta), 9)


# --- injection shaping -----------------------------------------------------------------------

F_REF = 250e6
D_FREE = 1e4                          # rad^2/s: the free-running phase's diffusion, L = D / dw^2


def free_l(f):
    return 10 * np.log10(D_FREE / (2 * math.pi * f) ** 2)


@pytest.mark.parametrize("beta", [0.3, 0.6, 0.75])
def test_shaped_low_offsets_closed_form(beta):
    # f << beta f_ref / 2 pi: |H|^2 -> (f/f_hp)^2, f_hp = beta f_ref / (2 pi (1 - beta/2)),
    # plus the images' (pi^2/3)(f/f_ref)^2 for a 1/f^2 free-running spectrum
    f = isf.log_grid(1e4, F_REF / 2, 50)
    got = isf.shaped(free_l(f), f, beta, F_REF)
    f_hp = beta * F_REF / (2 * math.pi * (1 - beta / 2))
    low = f < f_hp / 100
    want = free_l(f[low]) + 10 * np.log10((f[low] / f_hp) ** 2 + math.pi ** 2 / 3 * (f[low] / F_REF) ** 2)
    np.testing.assert_allclose(got[low], want, atol=0.02)


def test_shaped_high_offsets_free_running():
    beta = 0.02
    f = isf.log_grid(1e4, F_REF / 2, 50)
    got = isf.shaped(free_l(f), f, beta, F_REF)
    high = f > 50 * beta * F_REF / (2 * math.pi)
    np.testing.assert_allclose(got[high], free_l(f[high]), atol=0.15)


def test_shaped_against_simulated_loop():
    # The loop itself, sampled 64 times a reference cycle: a Wiener phase, the correction
    # d[k] = beta phi(kT) + (1 - beta) d[k-1] held over the cycle, e = phi - d; Welch's spectrum
    # against shaped() at low, corner and high offsets (statistics about 3 %; the 64-sample hold
    # reads 1.3 % under the continuous one at low offsets). The samples-only transfer
    # (z - 1)/(z - 1 + beta) would read 2.8 dB high at 2 and 25 MHz and 2.5 dB at 110 MHz.
    beta, per, cycles = 0.6, 64, 2 ** 16
    rng = np.random.default_rng(5)
    dt = 1 / (F_REF * per)
    phi = np.cumsum(rng.standard_normal(cycles * per) * math.sqrt(D_FREE * dt))
    d = lfilter([beta], [1, -(1 - beta)], phi[::per])
    e = (phi - np.repeat(d, per))[200 * per:]
    fw, s1 = welch(e, fs=1 / dt, window="hann", nperseg=1024 * per, detrend="constant")
    for lo, hi in [(1e6, 4e6), (20e6, 30e6), (100e6, 124e6)]:
        band = (fw >= lo) & (fw <= hi)
        sim = np.mean(s1[band] / 2)                        # one-sided to L
        want = np.mean(10 ** (isf.shaped(free_l(fw[band]), fw[band], beta, F_REF) / 10))
        assert sim / want == pytest.approx(1.0, abs=0.1), (lo, hi)


def test_rms_flat_and_one_over_f2_closed_form():
    l0 = -120.0
    f = isf.log_grid(0.5e6, 200e6, 5)
    got = isf.rms_jitter_s(f, np.full(f.size, l0), 4e9)
    want = math.sqrt(2 * 10 ** (l0 / 10) * (125e6 - 1e6)) / (2 * math.pi * 4e9)
    assert got == pytest.approx(want, rel=1e-9)
    got = isf.rms_jitter_s(f, free_l(f), 4e9)
    want = math.sqrt(2 * D_FREE / (2 * math.pi) ** 2 * (1 / 1e6 - 1 / 125e6)) / (2 * math.pi * 4e9)
    assert got == pytest.approx(want, rel=1e-9)


def test_rms_grid_is_fine_enough():
    # the shaped ring spectrum with a 1/f^3 part: 20 points a decade against 2000
    c = np.array([0.3, 0.5, 0.2, 0.1])

    def sigma(per_decade):
        f = isf.log_grid(1e6, 125e6, per_decade)
        lv = isf.phase_noise(c, 5e-15, 1e-23, 30e6, 4e9, f)
        return isf.rms_jitter_s(f, isf.shaped(lv, f, 0.6, F_REF), 4e9)

    assert sigma(20) == pytest.approx(sigma(2000), rel=1e-3)


# --- garbled or missing input ------------------------------------------------------------------

TH = np.arange(KICKS) * 2 * math.pi / KICKS
GOOD_C = np.array([0.1, 1.0, 0.2])


@pytest.mark.parametrize("call", [
    lambda: isf.gamma_from_kicks(TH, np.where(TH > 1, np.nan, 0.1), 1e-18, 1e-15),    # NaN shift
    lambda: isf.gamma_from_kicks(TH, np.ones(KICKS - 1), 1e-18, 1e-15),              # one missing
    lambda: isf.gamma_from_kicks(TH + 0.5, np.ones(KICKS), 1e-18, 1e-15),             # past 2 pi
    lambda: isf.gamma_from_kicks(TH - 0.1, np.ones(KICKS), 1e-18, 1e-15),             # under 0
    lambda: isf.gamma_from_kicks(TH[::-1], np.ones(KICKS), 1e-18, 1e-15),             # unsorted
    lambda: isf.gamma_from_kicks(np.r_[TH[:1], TH[:-1]], np.ones(KICKS), 1e-18, 1e-15),  # duplicated
    lambda: isf.gamma_from_kicks(TH, np.ones(KICKS), 0.0, 1e-15),                     # q = 0
    lambda: isf.gamma_from_kicks(TH, np.ones(KICKS), -1e-18, 1e-15),                  # q < 0
    lambda: isf.gamma_from_kicks(TH, np.ones(KICKS), 1e-18, 0.0),                     # q_max = 0
    lambda: isf.gamma_from_kicks([], [], 1e-18, 1e-15),                               # nothing
    lambda: isf.gamma_from_kicks(TH, None, 1e-18, 1e-15),
    lambda: isf.gamma_from_kicks(TH, np.ones(KICKS), None, 1e-15),
    lambda: isf.gamma_from_kicks(TH, np.ones(KICKS), 1e-18, "1e-15"),
    lambda: isf.gamma_from_kicks(TH, np.ones(KICKS), 1e-18, np.nan),
    lambda: isf.gamma_from_kicks(TH, np.ones((2, KICKS // 2)), 1e-18, 1e-15),
    lambda: isf.coefficients(TH, np.ones(KICKS), 10),                                 # 21 needed
    lambda: isf.coefficients(TH[:6], np.ones(6), 3),                                  # 7 needed
    lambda: isf.coefficients(TH, np.ones(KICKS), -1),
    lambda: isf.coefficients(TH, np.ones(KICKS - 1), 3),
    lambda: isf.phase_noise(GOOD_C, 1e-15, -1e-24, 0.0, F0, OFFSETS),                 # negative density
    lambda: isf.phase_noise(GOOD_C, 1e-15, 1e-24, -1e6, F0, OFFSETS),                 # negative corner
    lambda: isf.phase_noise(GOOD_C, 0.0, 1e-24, 0.0, F0, OFFSETS),
    lambda: isf.phase_noise(np.array([0.1, -1.0]), 1e-15, 1e-24, 0.0, F0, OFFSETS),
    lambda: isf.phase_noise(np.array([0.1, np.nan]), 1e-15, 1e-24, 0.0, F0, OFFSETS),
    lambda: isf.phase_noise(GOOD_C, 1e-15, 1e-24, 0.0, F0, [0.0, 1e6]),
    lambda: isf.phase_noise(GOOD_C, 1e-15, 1e-24, 0.0, F0, [3e9]),                    # past f0/2
    lambda: isf.phase_noise(GOOD_C, 1e-15, np.nan, 0.0, F0, OFFSETS),
    lambda: isf.leeson(-1e-24, 1e-15, OFFSETS),
    lambda: isf.leeson(1e-24, 1e-15, [1e6, 1e6]),
    lambda: isf.shaped([-100.0, np.nan], [1e6, 2e6], 0.6, F_REF),
    lambda: isf.shaped([-100.0, -110.0], [1e6, 2e6], 0.0, F_REF),
    lambda: isf.shaped([-100.0, -110.0], [1e6, 200e6], 0.6, F_REF),                   # past f_ref/2
    lambda: isf.shaped([-100.0], [1e6, 2e6], 0.6, F_REF),
    lambda: isf.rms_jitter_s([2e6, 125e6], [-100.0, -110.0], 4e9),                   # not covered
    lambda: isf.rms_jitter_s([1e6, 125e6], [-100.0, np.nan], 4e9),
    lambda: isf.rms_jitter_s([1e6, 125e6], [-100.0], 4e9),
    lambda: isf.flag_c0(GOOD_C, -0.1),
    lambda: isf.sum_generators([]),
    lambda: isf.sum_generators([np.zeros(2), np.zeros(3)]),
    lambda: isf.sum_generators([np.zeros(2)], copies=[0]),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_sampled_white_fm_closed_form():
    """The detector's samples under white FM, L = A/f^2: var(e) = 4 pi^2 A T / (beta (2 - beta))."""
    f0, f_ref, beta, a = 4e9, 250e6, 0.5, 1e4          # L(1 MHz) = -80 dBc/Hz
    offs = isf.log_grid(1e2, f_ref / 2, 50)
    level = 10 * np.log10(a / offs ** 2)
    s_e = isf.sampled(level, offs, beta, f_ref)
    sig = isf.rms_jitter_s(offs, s_e, f0, f_lo=offs[0], f_hi=f_ref / 2)
    want = math.sqrt(4 * math.pi ** 2 * a / f_ref / (beta * (2 - beta))) / (2 * math.pi * f0)
    assert sig == pytest.approx(want, rel=0.01)
    # a factor 2 in beta or the output's transfer in its place is caught
    wrong = isf.rms_jitter_s(offs, isf.shaped(level, offs, beta, f_ref), f0, f_lo=offs[0],
                             f_hi=f_ref / 2)
    assert abs(wrong / want - 1) > 0.05


def test_sampled_rejects_bad_input():
    offs = isf.log_grid(1e6, 125e6, 10)
    with pytest.raises(ValueError):
        isf.sampled(np.zeros(offs.size - 1), offs, 0.5, 250e6)
    with pytest.raises(ValueError):
        isf.sampled(np.zeros(offs.size), offs, 2.5, 250e6)
    with pytest.raises(ValueError):
        isf.sampled(np.zeros(offs.size), isf.log_grid(1e6, 200e6, 10), 0.5, 250e6)

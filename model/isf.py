"""Phase noise from impulse sensitivity: kicks, Fourier coefficients, generators, injection, jitter."""

# After Noise Power Optimization of Monolithic CMOS VCOs (Vora and Larson): Section IV (kicks at
# twenty instants, Fourier coefficients of each impulse response, generators summed in power),
# Section V item 3 (a large DC value upconverts 1/f noise to 1/f^3), Section III (linear budget).
#
# Conventions
#   theta    kick instant as the oscillator's phase, rad, 0 <= theta < 2 pi, from the caller's
#            reference event (the rising crossing of the observed node), strictly increasing
#   dphi     measured phase shift, rad of the oscillator's period; positive when the kicked
#            run's crossings come early (the kick advances the oscillator)
#   q        kick charge into the node, C, > 0;  q_max = C_node * V_swing, C
#   Gamma    dphi * q_max / q = c_0/2 + sum_{n>=1} c_n cos(n theta + theta_n)
#   S_i      single-sided noise current density, A^2/Hz;  L single-sideband phase noise, dBc/Hz

import math

import numpy as np
from scipy.special import polygamma

TWO_PI = 2.0 * math.pi
C0_FLAG = 0.25          # c_0/c_rms above it: the 1/f^3 corner passes 1/16 of the flicker corner
COND_MAX = 1e3          # least-squares design matrix: a worse grid cannot resolve m harmonics
F_LO, F_HI = 1e6, 125e6  # random_jitter's band


def _array(name, x, ndim=1):
    a = np.asarray(x, dtype=float)
    if a.ndim != ndim or a.size == 0:
        raise ValueError(f"{name}: expected a non-empty {ndim}-d array, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: NaN or infinite entries")
    return a


def _number(name, x, low, strict):
    try:
        v = float(x) if np.ndim(x) == 0 and not isinstance(x, (str, bytes)) else math.nan
    except (TypeError, ValueError):
        v = math.nan
    if not math.isfinite(v) or v < low or (strict and v == low):
        raise ValueError(f"{name}: expected a finite number {'>' if strict else '>='} {low:g}, got {x!r}")
    return v


def _positive(name, x):
    return _number(name, x, 0.0, True)


def _non_negative(name, x):
    return _number(name, x, 0.0, False)


def _theta(theta):
    th = _array("theta", theta)
    if th[0] < 0.0 or th[-1] >= TWO_PI:
        raise ValueError("theta: outside 0 <= theta < 2 pi")
    if np.any(np.diff(th) <= 0.0):
        raise ValueError("theta: not strictly increasing (unsorted or duplicated)")
    return th


def _offsets(offsets_hz):
    f = _array("offsets_hz", offsets_hz)
    if f[0] <= 0.0 or np.any(np.diff(f) <= 0.0):
        raise ValueError("offsets_hz: expected positive, strictly increasing offsets")
    return f


def rising_crossings(t, v, level=0.0):
    """Times where v rises through level, linear between samples (s)."""
    t = _array("t", t)
    v = _array("v", v)
    if t.shape != v.shape or np.any(np.diff(t) <= 0.0):
        raise ValueError("t, v: same length, t strictly increasing")
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def phase_shift(t_ref, t_kick, period):
    """dphi = 2 pi (t_ref - t_kick) / T, mean over paired crossings after the kick (rad).
    Early crossings of the kicked run give dphi > 0. Pairs must lie within T/2 of each other."""
    tr = _array("t_ref", t_ref)
    tk = _array("t_kick", t_kick)
    period = _positive("period", period)
    if tr.shape != tk.shape:
        raise ValueError("t_ref, t_kick: one crossing of each run per pair")
    dt = tr - tk
    if np.any(np.abs(dt) >= period / 2):
        raise ValueError("t_ref, t_kick: crossings do not pair within half a period")
    return float(TWO_PI * np.mean(dt) / period)


def gamma_from_kicks(theta, dphi, q, q_max):
    """Gamma(theta_i) = dphi_i * q_max / q (dimensionless).
    theta (rad, 0..2 pi, strictly increasing), dphi (rad, advance > 0), q and q_max (C, > 0)."""
    th = _theta(theta)
    dp = _array("dphi", dphi)
    if dp.shape != th.shape:
        raise ValueError("dphi: one phase shift per kick instant")
    return dp * _positive("q_max", q_max) / _positive("q", q)


def fourier(theta, gamma, m):
    """Least-squares a_0..a_m, b_1..b_m of Gamma = a_0/2 + sum a_n cos(n theta) + b_n sin(n theta).
    On a uniform grid this is the discrete Fourier series. Needs 2m + 1 samples at least."""
    th = _theta(theta)
    g = _array("gamma", gamma)
    if g.shape != th.shape:
        raise ValueError("gamma: one value per kick instant")
    if not isinstance(m, (int, np.integer)) or m < 0:
        raise ValueError(f"m: expected an integer >= 0, got {m!r}")
    if th.size < 2 * m + 1:
        raise ValueError(f"m = {m} needs {2 * m + 1} samples, got {th.size}")
    n = np.arange(1, m + 1)
    a = np.column_stack([np.full(th.size, 0.5), np.cos(np.outer(th, n)), np.sin(np.outer(th, n))])
    if np.linalg.cond(a) > COND_MAX:
        raise ValueError(f"theta: grid too uneven to resolve {m} harmonics")
    x = np.linalg.lstsq(a, g, rcond=None)[0]
    return x[: m + 1], np.concatenate([[0.0], x[m + 1:]])


def coefficients(theta, gamma, m):
    """c_0..c_m of Gamma = c_0/2 + sum_{n>=1} c_n cos(n theta + theta_n): c_0 = 2 mean(Gamma)
    (signed), c_n = sqrt(a_n^2 + b_n^2) for n >= 1. For 20 kicks m <= 9."""
    a, b = fourier(theta, gamma, m)
    c = np.hypot(a, b)
    c[0] = a[0]
    return c


def _c(c):
    c = _array("c", c)
    if np.any(c[1:] < 0.0):
        raise ValueError("c: c_n for n >= 1 are magnitudes, >= 0")
    return c


def c_rms(c):
    """sqrt(c_0^2 + 2 sum_{n>=1} c_n^2) = 2 Gamma_rms (Parseval): the fold of both sidebands."""
    c = _c(c)
    return float(math.sqrt(c[0] ** 2 + 2.0 * np.sum(c[1:] ** 2)))


def flag_c0(c, threshold=C0_FLAG):
    """True when |c_0| / c_rms > threshold. |c_0|/c_rms = Gamma_dc/Gamma_rms, and its square is
    the ratio of the 1/f^3 corner to the generator's flicker corner (see corner_1f3)."""
    threshold = _non_negative("threshold", threshold)
    cr = c_rms(c)
    return bool(cr > 0.0 and abs(float(np.asarray(c, dtype=float)[0])) / cr > threshold)


def flicker_corner(k_a2, white_a2_hz):
    """The 1/f corner (Hz) of S_i(f) = white + K/f: f_c = K / white (K in A^2)."""
    return _non_negative("k_a2", k_a2) / _positive("white_a2_hz", white_a2_hz)


def corner_1f3(c, flicker_corner_hz):
    """Offset (Hz) where the 1/f^3 part meets the 1/f^2 part: f_c c_0^2 / c_rms^2."""
    cr = c_rms(c)
    fc = _non_negative("flicker_corner_hz", flicker_corner_hz)
    return fc * float(np.asarray(c, dtype=float)[0]) ** 2 / cr ** 2 if cr > 0.0 else 0.0


def phase_noise(c, q_max, white_a2_hz, flicker_corner_hz, f0, offsets_hz):
    """L(df) of one generator, dBc/Hz, 0 < df < f0/2:

        L = [c_0^2 S_i(df) + sum_{n>=1} c_n^2 (S_i(n f0 - df) + S_i(n f0 + df))] / (8 q_max^2 dw^2)

    with dw = 2 pi df and S_i(f) = white * (1 + f_c / f) single-sided (A^2/Hz). This is the
    specification's (i_n^2/df) sum c_n^2 / (8 q_max^2 dw^2) with the sum over n = -inf..inf
    (c_-n = c_n): the noise at both sidebands of each harmonic n f0 +- df folds to df, the
    noise near DC once. For f_c << f0 it reads

        L = S_w [c_0^2 (1 + f_c/df) + 2 sum_{n>=1} c_n^2] / (8 q_max^2 dw^2)
          = S_w Gamma_rms^2 / (2 q_max^2 dw^2)  +  the 1/f^3 part S_w f_c c_0^2 / (8 q_max^2 dw^2 df):

    white noise folds through every c_n, flicker through c_0 (Section V item 3 of the reference).
    The sum taken over n >= 0 only would read 3 dB under the phase diffusion of an ideal tank,
    which the test measures by simulation."""
    c = _c(c)
    q_max = _positive("q_max", q_max)
    white = _non_negative("white_a2_hz", white_a2_hz)
    fc = _non_negative("flicker_corner_hz", flicker_corner_hz)
    f0 = _positive("f0", f0)
    df = _offsets(offsets_hz)
    if df[-1] >= f0 / 2:
        raise ValueError("offsets_hz: offsets must stay under f0/2")

    def s_i(f):
        return white * (1.0 + fc / f)

    n = np.arange(1, c.size)[:, None] * f0
    fold = c[0] ** 2 * s_i(df) + np.sum(c[1:, None] ** 2 * (s_i(n - df) + s_i(n + df)), axis=0)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(fold / (8.0 * q_max ** 2 * (TWO_PI * df) ** 2))


def leeson(white_a2_hz, q_max, offsets_hz, transfer=1.0):
    """Linear budget of one generator, dBc/Hz (the reference's Section III, Eqs. (1)-(3)):
    the node's closed-loop impedance near resonance R_p f0 / (2 Q_L f_m) = 1/(2 C dw)
    (Q_L = w0 C R_p), its noise S_vv = transfer * S_i / (4 C^2 dw^2) over V_rms^2 = (q_max/C)^2/2:

        L_lin = transfer * S_i / (2 q_max^2 dw^2)

    transfer is the generator's power gain to the node's current (Table I's 1/4 for a half
    circuit). No ISF, no flicker: L_lin is the ISF result with Gamma_rms = 1, so
    L_lin - L_isf = -10 log10(Gamma_rms^2) generator by generator."""
    white = _non_negative("white_a2_hz", white_a2_hz)
    q_max = _positive("q_max", q_max)
    transfer = _non_negative("transfer", transfer)
    df = _offsets(offsets_hz)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(transfer * white / (2.0 * q_max ** 2 * (TWO_PI * df) ** 2))


def sum_generators(levels_dbc, copies=None):
    """10 log10 sum_g m_g 10^(L_g/10), dBc/Hz: uncorrelated generators add in power, one that
    stands for m symmetric copies counts m times."""
    rows = [np.asarray(x, dtype=float) for x in levels_dbc]
    if not rows:
        raise ValueError("levels_dbc: no generators")
    if any(r.shape != rows[0].shape or r.ndim != 1 or np.any(np.isnan(r)) or np.any(r == np.inf)
           for r in rows):
        raise ValueError("levels_dbc: one finite or -inf level per offset, the same offsets")
    m = np.ones(len(rows)) if copies is None else np.asarray(copies, dtype=float)
    if m.shape != (len(rows),) or not np.all(np.isfinite(m)) or np.any(m < 1.0):
        raise ValueError("copies: one count >= 1 per generator")
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.sum(m[:, None] * 10.0 ** (np.array(rows) / 10.0), axis=0))


def h_inject(offsets_hz, beta, f_ref):
    """In-band transfer from the ring's free-running phase to the output's, complex.

    Injection every T = 1/f_ref: before the k-th injection the edge error follows
        e[k+1] = e[k] - P(e[k]) + (phi((k+1)T) - phi(kT)),   P'(0) = beta,
    and between injections it runs free, e(t) = (1 - beta) e[k] + phi(t) - phi(kT) for
    kT <= t < (k+1)T. So e(t) = phi(t) - d[k] with the held correction
        d[k] = beta phi(kT) + (1 - beta) d[k-1],   G(z) = beta / (1 - (1 - beta) z^-1),
    and with z = exp(j 2 pi f T), the hold Z(f) = (1 - z^-1) / (j 2 pi f T) = sinc(f T) exp(-j pi f T):
        H(f) = 1 - G(z) Z(f).
    Below beta f_ref / 2 pi, |H|^2 -> (f / f_hp)^2 with f_hp = beta f_ref / (2 pi (1 - beta/2));
    well above it G -> 0 and H -> 1. (The samples e[k] alone, as the detector sees them, follow
    (z - 1)/(z - 1 + beta): (1 - beta/2)^-2 above H at low offsets and 1/(1 - beta) at high.)"""
    beta = _positive("beta", beta)
    if beta >= 2.0:
        raise ValueError("beta: the sampled loop is stable for 0 < beta < 2")
    f_ref = _positive("f_ref", f_ref)
    f = _offsets(offsets_hz)
    zinv = np.exp(-1j * TWO_PI * f / f_ref)
    hold = np.sinc(f / f_ref) * np.exp(-1j * math.pi * f / f_ref)
    den = 1.0 - (1.0 - beta) * zinv
    return (den - beta * hold) / den


def _level_at(f_grid, level, f):
    """L at f (dBc/Hz), linear in log f inside the grid, -20 dB/decade beyond either end."""
    lf, lg = np.log10(f), np.log10(f_grid)
    out = np.interp(lf, lg, level)
    out = np.where(lf > lg[-1], level[-1] - 20.0 * (lf - lg[-1]), out)
    return np.where(lf < lg[0], level[0] - 20.0 * (lf - lg[0]), out)


def _images(f, level, f_ref):
    """sum over m >= 1 of S_phi(m f_ref - f) + S_phi(m f_ref + f), linear, from L (dBc/Hz) on
    the offsets f; past the explicit sum the -20 dB/decade tail in closed form (trigamma)."""
    m_top = int(math.ceil(f[-1] / f_ref)) + 2
    images = np.zeros_like(f)
    for m in range(1, m_top + 1):
        images += 10.0 ** (_level_at(f, level, m * f_ref - f) / 10.0)
        images += 10.0 ** (_level_at(f, level, m * f_ref + f) / 10.0)
    a = f / f_ref
    s_top = 10.0 ** (level[-1] / 10.0) * (f[-1] / f_ref) ** 2
    images += s_top * (polygamma(1, m_top + 1 - a) + polygamma(1, m_top + 1 + a))
    return images


def sampled(L_dbc, offsets_hz, beta, f_ref):
    """The detector's samples e[k] (the edge error just before each injection), dBc/Hz on
    offsets 0 < f <= f_ref/2. From e[k] = (1 - beta) e[k-1] + (phi(kT) - phi((k-1)T)):

        S_e(f) = |(1 - z^-1) / (1 - (1 - beta) z^-1)|^2 (S_phi(f) + images),  z = exp(j 2 pi f T),

    the images of the sampled free-running phase as in shaped(). For white FM (L = A/f^2) the
    phase increment a cycle has variance 4 pi^2 A T and var(e) = 4 pi^2 A T / (beta (2 - beta))."""
    f = _offsets(offsets_hz)
    level = _array("L_dbc", L_dbc)
    if level.shape != f.shape:
        raise ValueError("L_dbc: one level per offset")
    beta = _positive("beta", beta)
    if beta >= 2.0:
        raise ValueError("beta: the sampled loop is stable for 0 < beta < 2")
    f_ref = _positive("f_ref", f_ref)
    if f[-1] > f_ref / 2 * (1 + 1e-12):
        raise ValueError("offsets_hz: the samples hold up to f_ref/2")
    zinv = np.exp(-1j * TWO_PI * f / f_ref)
    t = np.abs((1.0 - zinv) / (1.0 - (1.0 - beta) * zinv)) ** 2
    return 10.0 * np.log10(t * (10.0 ** (level / 10.0) + _images(f, level, f_ref)))


def shaped(L_dbc, offsets_hz, beta, f_ref):
    """The output's phase noise under injection, dBc/Hz, from the free-running L (dBc/Hz) on
    offsets 0 < f <= f_ref/2:

        S_e(f) = |1 - G Z|^2 S_phi(f) + |G Z|^2 sum_{m != 0} S_phi(f - m f_ref)

    (h_inject for G, Z). The images are the free-running noise at f_ref - f, f_ref + f, ...
    that the held correction, sampled once a cycle, brings down to f; at low offsets they add
    (pi^2/3) (f/f_ref)^2 to a 1/f^2 S_phi. L beyond the grid is extrapolated at -20 dB/decade
    (the ring's white noise); images past the explicit sum are added in closed form (trigamma)."""
    f = _offsets(offsets_hz)
    level = _array("L_dbc", L_dbc)
    if level.shape != f.shape:
        raise ValueError("L_dbc: one level per offset")
    f_ref = _positive("f_ref", f_ref)
    if f[-1] > f_ref / 2 * (1 + 1e-12):
        raise ValueError("offsets_hz: the shaping holds up to f_ref/2")
    h = h_inject(f, beta, f_ref)
    gz = 1.0 - h
    images = _images(f, level, f_ref)
    s_e = np.abs(h) ** 2 * 10.0 ** (level / 10.0) + np.abs(gz) ** 2 * images
    return 10.0 * np.log10(s_e)


def log_grid(f_lo=F_LO, f_hi=F_HI, per_decade=50):
    """Offsets from f_lo to f_hi (Hz), per_decade points a decade, both ends included."""
    f_lo, f_hi = _positive("f_lo", f_lo), _positive("f_hi", f_hi)
    if f_hi <= f_lo or per_decade < 1:
        raise ValueError("log_grid: f_lo < f_hi, per_decade >= 1")
    n = int(math.ceil(per_decade * math.log10(f_hi / f_lo))) + 1
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n)


def rms_jitter_s(offsets_hz, L_dbc, f0, f_lo=F_LO, f_hi=F_HI):
    """sigma_t = sqrt(2 * integral_{f_lo}^{f_hi} 10^(L/10) df) / (2 pi f0), seconds.

    Between offsets L is taken linear in log f (a power law), and each piece is integrated in
    closed form: exact for power-law spectra. On a shaped spectrum with knees (c = 0.3, 0.5,
    0.2, 0.1, f_c 30 MHz, beta 0.6, f_ref 250 MHz) 20 points a decade read 0.02 % and 50 points
    0.003 % under 2000 (tests). The offsets must cover f_lo..f_hi; the ends are interpolated
    the same way."""
    f = _offsets(offsets_hz)
    level = _array("L_dbc", L_dbc)
    if level.shape != f.shape:
        raise ValueError("L_dbc: one level per offset")
    f0 = _positive("f0", f0)
    f_lo, f_hi = _positive("f_lo", f_lo), _positive("f_hi", f_hi)
    if not f_lo < f_hi:
        raise ValueError("f_lo < f_hi")
    tol = 1e-9
    if f[0] > f_lo * (1 + tol) or f[-1] < f_hi * (1 - tol):
        raise ValueError(f"offsets_hz: {f[0]:.4g}..{f[-1]:.4g} Hz does not cover {f_lo:.4g}..{f_hi:.4g}")
    inner = (f > f_lo) & (f < f_hi)
    fb = np.concatenate([[f_lo], f[inner], [f_hi]])
    lb = np.interp(np.log10(fb), np.log10(f), level)
    f1, s1 = fb[:-1], 10.0 ** (lb[:-1] / 10.0)
    r = np.log(fb[1:] / f1)
    k = (lb[1:] - lb[:-1]) * math.log(10.0) / 10.0 / r + 1.0    # S = s1 (f/f1)^(k-1)
    kr = k * r
    piece = np.where(np.abs(kr) > 1e-12, np.expm1(kr) / np.where(kr == 0.0, 1.0, k), r)
    area = s1 * f1 * piece
    return float(math.sqrt(2.0 * np.sum(area)) / (TWO_PI * f0))

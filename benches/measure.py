"""Waveform measurements of the loop bench, as the plan's measurement definitions state them."""

import numpy as np


def read_raw(path):
    """ngspice binary raw file (real transient data) -> dict name -> numpy array."""
    with open(path, "rb") as fh:
        data = fh.read()
    marker = b"Binary:\n"
    pos = data.find(marker)
    if pos < 0:
        raise ValueError(f"{path}: no binary section (was the run cut short?)")
    header = data[:pos].decode("latin-1").splitlines()
    nvars = npoints = None
    names = []
    i = 0
    while i < len(header):
        line = header[i]
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data is not a transient")
        elif line.startswith("Variables:"):
            for j in range(nvars):
                names.append(header[i + 1 + j].split()[1].lower())
            i += nvars
        i += 1
    if nvars is None or npoints is None or len(names) != nvars:
        raise ValueError(f"{path}: unreadable raw header")
    body = np.frombuffer(data[pos + len(marker):], dtype="<f8")
    if body.size < nvars * npoints:
        npoints = body.size // nvars  # a run cut short still gives its points
    arr = body[: nvars * npoints].reshape(npoints, nvars)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def last_state(w):
    """Every node's voltage at a run's last point (a start for later runs of the circuit)."""
    return {k[2:-1]: float(v[-1]) for k, v in w.items() if k.startswith("v(") and "#" not in k}


def crossings(t, v, level=0.0, rising=True):
    """Times where v crosses level in the given direction (linear interpolation)."""
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def phase_errors(edge_times, ref_times, zp, period):
    """e[k]: the ring crossing nearest ref_k + zp, within ±period/2 (NaN where none is).

    edge_times: rising crossings of p0 - p4; ref_times: rising reference edges (50%);
    zp: the zero-pull point's delay after the reference edge; period: ring period."""
    edge_times = np.asarray(edge_times)
    out = np.full(len(ref_times), np.nan)
    if edge_times.size == 0:
        return out
    for k, tr in enumerate(ref_times):
        target = tr + zp
        j = np.searchsorted(edge_times, target)
        cand = [edge_times[i] for i in (j - 1, j) if 0 <= i < edge_times.size]
        best = min(cand, key=lambda x: abs(x - target))
        if abs(best - target) <= period / 2:
            out[k] = best - target
    return out


def lock_cycles(e, tol):
    """First k after which |e| < tol to the end; len(e) when the last one misses; NaN in e
    counts as a miss."""
    bad = ~(np.abs(e) < tol)
    if not bad.any():
        return 0
    return int(np.nonzero(bad)[0][-1] + 1)


def tie_pp(edge_times, t_from, t_to, period):
    """Peak-to-peak time-interval error of the edges in [t_from, t_to] against an ideal grid
    of the given period whose offset is the edges' mean (the grid is the ideal one: only its
    phase is free)."""
    e = np.asarray(edge_times)
    e = e[(e >= t_from) & (e <= t_to)]
    if e.size < 3:
        raise ValueError("fewer than three edges in the window")
    n = np.round((e - e[0]) / period)
    resid = e - n * period
    resid -= resid.mean()
    return float(resid.max() - resid.min())


def tie_by_cycle(edge_times, t_from, t_to, period, centres):
    """The time-interval error of the edges in [t_from, t_to] (as tie_pp) split by output
    cycle: cycle 0 is the one centred on each of `centres` (the injections), cycle j the j-th
    after it. Returns the mean error of cycle 0's edges and the peak-to-peak of the other
    cycles' mean errors (design review C8)."""
    e = np.asarray(edge_times)
    e = e[(e >= t_from) & (e <= t_to)]
    if e.size < 3:
        raise ValueError("fewer than three edges in the window")
    n = np.round((e - e[0]) / period)
    resid = e - n * period
    resid -= resid.mean()
    c = np.sort(np.asarray(centres))
    i = np.searchsorted(c, e + period / 2, side="right") - 1
    if np.any(i < 0):
        raise ValueError("an edge in the window comes before the first injection")
    cyc = np.floor((e - c[i]) / period + 0.5).astype(int)
    means = {j: resid[cyc == j].mean() for j in np.unique(cyc)}
    rest = [m for j, m in means.items() if j != 0]
    if 0 not in means or len(rest) < 2:
        raise ValueError("no edge of the injected cycle, or too few other cycles, in the window")
    return float(means[0]), float(max(rest) - min(rest))


def fit_first_order(e):
    """Fit e[k+1] = a·e[k] + b (least squares); returns beta = 1 - a and e_ss = b / (1 - a)."""
    e = np.asarray(e, float)
    e = e[~np.isnan(e)]
    if e.size < 4:
        raise ValueError("too few cycles to fit")
    x, y = e[:-1], e[1:]
    A = np.vstack([x, np.ones_like(x)]).T
    (a, b), *_ = np.linalg.lstsq(A, y, rcond=None)
    return 1.0 - a, b / (1.0 - a)


def pulsed(t, v, edge_times, level, window):
    """For each edge, whether v rises through level within [edge, edge + window) (a pulse
    answering that edge)."""
    up = crossings(t, v, level, True)
    return np.array([bool(np.any((up >= te) & (up < te + window))) for te in edge_times])


def sample_at(t, v, times):
    """Values of v at the given times (linear interpolation)."""
    return np.interp(times, t, v)


def bits_to_code(t, bit_waves, times, vth):
    """Integer code at each time from bit waveforms given LSB first."""
    code = np.zeros(len(times), dtype=int)
    for i, w in enumerate(bit_waves):
        code += (sample_at(t, w, times) > vth).astype(int) << i
    return code


def mean_power(t, i_supply, vdd, t_from, t_to):
    """Mean power drawn from a supply of vdd volts over [t_from, t_to]: vdd times the
    time-average of the current out of the supply (trapezoidal rule on the simulated points).
    i_supply is the current out of the supply's positive terminal (ngspice's i(vdd) is
    into it, so pass its negative)."""
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 2:
        raise ValueError("fewer than two points in the power window")
    ts = t[sel]
    return vdd * np.trapezoid(i_supply[sel], ts) / (ts[-1] - ts[0])

"""The analog top's operating point, the free-running ring, the band search and the start code."""

import math

import numpy as np

from benches import decks, measure, ngrun
from benches.common import (FINE_TMAX, SETTLE_FIRST, SETTLE_NEXT, SETTLE_WINDOW, TOP, corner,
                            note, pmap, ratio, vdd)
from benches.ngrun import BenchError

_OP_CACHE = {}


def op_state(dac, strobe=32, band=8, depth=0):
    """Node voltages of the analog top's operating point at these codes (every transient of
    the benches starts from it: the bias is on from the operating point). The band does not
    move the DC solution (the bank is capacitors behind switches), so every band starts from
    band 8's; the solves are cached by code.

    The top's DC solution (a ring at its metastable point, a self-biased reference whose loop
    closes through the DAC's diode) does not converge from ngspice's own start at every
    code: gmin and source stepping fail at some. So the first solve starts from the
    solution of the bias, DAC and ring alone as a .nodeset guess, every later code from the
    cached solution of the nearest code, and where that fails the code is approached in
    halves (continuation in the DAC code). ngspice's pseudo-transient operating
    point (optran) is not used: it converged at d = 1023 to a state whose bias had not
    settled (the ring ran slower than at d = 512)."""
    key = (dac, strobe, band)
    if key in _OP_CACHE:
        return dict(_OP_CACHE[key])
    name = f"op_b{band}_d{dac}_t{strobe}"
    near = min(_OP_CACHE, key=lambda k: (abs(k[0] - dac), abs(k[1] - strobe)), default=None)
    guess = _OP_CACHE[near] if near else core_state(band, dac)
    def solve(options, tag):
        _, info = ngrun.run(name + tag, decks.op_body(vdd(), band, dac, ratio(), strobe, guess,
                                                      options), extra_includes=TOP, quiet=True)
        w = measure.read_raw(info["folder"] / "op.raw")
        st = {k[2:-1]: float(v[0]) for k, v in w.items() if k.startswith("v(") and "#" not in k}
        if not st or any(np.isnan(v) for v in st.values()):
            raise BenchError(f"{name}{tag}: no operating point")
        return st
    try:
        try:
            st = solve(decks.OPTIONS, "")
        except BenchError:
            note(f"{name}: no convergence with rshunt 1e8; tried again with 1e9 ({name}_r9)")
            st = solve(decks.OP_RETRY_OPTIONS, "_r9")
    except BenchError:
        if near is None or depth >= 4 or abs(near[0] - dac) < 2:
            raise
        mid = (near[0] + dac) // 2
        note(f"{name}: no convergence from d={near[0]}; approaching through d={mid}")
        op_state(mid, strobe, band, depth + 1)
        return op_state(dac, strobe, band, depth + 1)
    _OP_CACHE[key] = st
    return dict(st)


def core_state(band, dac):
    """Node voltages of the bias, DAC and ring alone (decks.core_op_body): the first guess."""
    _, info = ngrun.run(f"opcore_b{band}_d{dac}", decks.core_op_body(vdd(), band, dac), quiet=True)
    w = measure.read_raw(info["folder"] / "op.raw")
    return {k[2:-1]: float(v[0]) for k, v in w.items() if k.startswith("v(xtop.") and "#" not in k}


def seed_op():
    """The first operating point (mid-code), the guess of every later one; tried at a few
    codes until one converges from ngspice's own start."""
    for dac in (512, 600, 400, 700, 300):
        try:
            return op_state(dac)
        except BenchError as exc:
            # an expected miss of the search: said plainly, without ngspice's own message
            # (its log stays in the run folder), so that it does not read as a failed run
            note(f"operating point at d={dac} did not converge from ngspice's own start "
                 f"(run folder op_b8_d{dac}_t32); the next code is tried")
    raise BenchError("no operating point of the analog top converged")


# three whole periods: the step-offset runs' 1.5 ns window holds four rising crossings at
# 3.25 GHz (N = 13); six, as before, stopped the bench below 4 GHz
MIN_CROSSINGS = 4


def osc(band, dac, state=None, tstop=4.5e-9, window=3e-9, tmax=2e-12, tag="", full=False):
    """Free-running frequency of the ring in the analog top at one code, injection off,
    measured over the last `window` of the run (and over the window before it, to show how
    far it still moves).  The run starts from `state` (a whole top's state from an earlier
    run) or from the operating point with a kick on the ring.  With full=True every node is
    saved and the returned snapshot is the whole top at the last p0-p4 rising crossing (the
    starting state of later runs); otherwise only the ring's nodes are taken there.
    Returns a dict: f, f_before, snap, i_vdd."""
    name = f"osc_b{band}_d{dac}{tag}"
    if state is None:
        st = op_state(dac)
        st.update(decks.kick(st["xtop.vring"]))
    else:
        st = {k: v for k, v in state.items() if k.startswith("xtop.")}   # the codes are this run's
    ring = [n for n in st if n.startswith("xtop.xring.")] + [f"xtop.{n}" for n in decks.RING_NODES]
    body = decks.osc_body(vdd(), band, dac, ratio(), st, None if full else ring, tstop=tstop,
                          tmax=tmax)
    _, info = ngrun.run(name, body, extra_includes=TOP, quiet=True)
    w = measure.read_raw(info["folder"] / "osc.raw")
    t = w["time"]
    tc = measure.crossings(t, w["v(xtop.p0)"] - w["v(xtop.p4)"])
    last = tc[tc > tstop - window]
    prev = tc[(tc > tstop - 2 * window) & (tc <= tstop - window)]
    if last.size < MIN_CROSSINGS:
        raise BenchError(f"{name}: the ring did not oscillate ({last.size} crossings in the last "
                         f"{window*1e9:.1f} ns)")
    f = (last.size - 1) / (last[-1] - last[0])
    f_before = (prev.size - 1) / (prev[-1] - prev[0]) if prev.size >= MIN_CROSSINGS else float("nan")
    keys = [k for k in w if k.startswith("v(") and "#" not in k] if full else [f"v({n})" for n in ring]
    snap = dict(st)
    snap.update({k[2:-1]: float(np.interp(last[-1], t, w[k])) for k in keys})
    i_vdd = -w["i(vdd)"][t > tstop - window].mean()
    return {"f": f, "f_before": f_before, "snap": snap, "i_vdd": i_vdd}


def committed_params():
    """This corner's committed model parameters (model/params/<corner>.json), or None with a
    note when they cannot be read: they give the start code's and the threshold's first
    guesses only, and without them the bench searches blind."""
    try:
        from model import params  # noqa: PLC0415
        return params.load(corner())
    except (ImportError, ValueError, OSError) as exc:
        note(f"committed model parameters not read ({exc}): blind search")
        return None


def model_curve(p, band, d):
    """The committed parameters' settled frequency at a band and code: the band bench's line
    between d = 0 and 1023, scaled by the settled run's gain."""
    lo, hi = p["band_lo_hz"][band], p["band_hi_hz"][band]
    return p.get("settle_gain", 1.0) * (lo + (hi - lo) * d / 1023)


def model_band(p, target, d_probe):
    """The committed parameters' guess of the band that band_search's rule picks: the highest
    band at or below target at the probe code."""
    below = [b for b in range(16) if model_curve(p, b, d_probe) <= target]
    return max(below, default=0)


# the band search's short runs from the operating point: a 2 ns window ending at 3 ns reads
# within 0.02 % of the 3 ns window ending at 4.5 ns (tt, ss, ff, bands 8-10 at d = 512); the
# band picked changes only with a shift of 0.33 % or more of both readings
BAND_TSTOP = 3e-9
BAND_WINDOW = 2e-9


def band_search(target, guess=None):
    """The band near target by short runs at the probe code (from the operating point): the
    highest band at or below target, then the nearer of it and the next.

    With a guess (the committed parameters' band) the guess and the next band are run first
    and the search walks one band at a time from there until the two bracket target; without
    one it bisects, up to three bands a round (two rounds for 16 bands). On bands that rise
    with the band code both find the same band."""
    d_probe = min(_OP_CACHE, key=lambda k: abs(k[0] - 512))[0]
    f = {}

    def probe(bands):
        bands = [b for b in sorted(set(bands)) if b not in f and 0 <= b < 16]
        for b, r in zip(bands, pmap(lambda b: osc(b, d_probe, tstop=BAND_TSTOP,
                                                  window=BAND_WINDOW)["f"], bands)):
            f[b] = r
            note(f"band {b:2d} at d={d_probe}: {r/1e9:.4f} GHz (short run)")
    if guess is None:
        lo, hi = 0, 15
        while hi > lo:
            pts = sorted({lo + math.ceil((hi - lo) * i / 4) for i in (1, 2, 3)})
            probe(pts)
            below = [b for b in pts if f[b] <= target]
            above = [b for b in pts if f[b] > target]
            lo = max(below + [lo])
            hi = min([b - 1 for b in above] + [hi])
    else:
        lo = min(15, max(0, guess))
        probe([lo, lo + 1])
        while lo > 0 and f[lo] > target:               # the guess reads above target: down
            lo -= 1
            probe([lo])
        while lo < 15 and f[lo + 1] <= target:         # the next reads at or below: up
            lo += 1
            probe([lo + 1])
        if lo != guess:
            note(f"band {lo} brackets target, not the committed parameters' band {guess}")
    probe([lo, lo + 1])
    cands = [b for b in (lo, lo + 1) if b in f]
    return min(cands, key=lambda b: abs(f[b] - target)), f


SLOPE_SPAN = 8        # LSB between the two settled runs when the first code is the model's guess


def start_code(n, tmax, fine=False):
    """The band and fine-DAC code whose free-running frequency is n·f_ref, on transistors with
    the loop's own loads, at the time step of the runs that use it (a run at 2.5 ps reads
    slower than one at 1.25 ps: the code is measured at each step).

    The band comes from short runs at the probe code (band_search), started at the committed
    parameters' band. The first code is the committed parameters' code for target in that
    band, SLOPE_SPAN LSB below it, so that the two settled runs lie that far apart and give
    the local slope; without the parameters it comes from short runs at the band's ends
    (which read a few % high: the bias and the ring's supply move for tens of ns). The code
    itself comes from two settled runs at `tmax`: the first from the operating point, long
    enough for the supply to settle; the second at the secant code, from the first's end.
    With fine=True (the step check, SIB_STEP_COMPARE) two short runs from the second's end at
    the same code, at `tmax` and at FINE_TMAX, give the code at the fine step."""
    target = n / decks.T_REF
    seed_op()
    p = committed_params()
    d_probe = min(_OP_CACHE, key=lambda k: abs(k[0] - 512))[0]
    guess = model_band(p, target, d_probe) if p else None
    if p:
        note(f"committed parameters: band {guess} at d={d_probe} is the highest at or below "
             f"{target/1e9:.4f} GHz ({model_curve(p, guess, d_probe)/1e9:.4f} GHz settled)")
    band, mid = band_search(target, guess)
    if p:
        f0, f1 = model_curve(p, band, 0), model_curve(p, band, 1023)
        slope = (f1 - f0) / 1023
        d_m = (target - f0) / slope
        d1 = int(round(d_m)) - SLOPE_SPAN
        if d1 < 0:
            d1 = int(round(d_m)) + SLOPE_SPAN
        d1 = int(min(1023, max(0, d1)))
        note(f"band {band}: committed parameters give code {d_m:.1f} ({f0/1e9:.4f} GHz at d=0, "
             f"{f1/1e9:.4f} GHz at d=1023, settled); first settled run at d={d1}")
    else:
        # operating points used below, solved one at a time (parallel solves of one code
        # would share a run folder)
        for d in (0, 1023):
            op_state(d)
        f0, f1 = [r["f"] for r in pmap(lambda d: osc(band, d), [0, 1023])]
        note(f"band {band}: {f0/1e9:.4f} GHz at d=0, {f1/1e9:.4f} GHz at d=1023 (short runs)")
        slope = (f1 - f0) / 1023
        d1 = int(min(1023, max(0, round((target - f0) / slope))))
    op_state(d1)
    a = osc(band, d1, tstop=SETTLE_FIRST, window=SETTLE_WINDOW, tmax=tmax, tag="_settle",
            full=True)
    note(f"band {band} d={d1}: {a['f']/1e9:.5f} GHz settled ({a['f_before']/1e9:.5f} the window before)")
    d2 = int(min(1023, max(0, round(d1 + (target - a["f"]) / slope))))
    if d2 == d1:
        d2 = d1 + (1 if d1 < 1023 else -1)
    b = osc(band, d2, state=a["snap"], tstop=SETTLE_NEXT, window=SETTLE_WINDOW, tmax=tmax,
            tag="_settle2", full=True)
    note(f"band {band} d={d2}: {b['f']/1e9:.5f} GHz settled ({b['f_before']/1e9:.5f} the window before)")
    kf = (b["f"] - a["f"]) / (d2 - d1)                   # Hz per LSB, local
    if not kf > 0:
        raise BenchError(f"the frequency did not rise with the DAC code between d={d1} and d={d2}")
    d_star = d2 + (target - b["f"]) / kf
    if not 0 <= d_star <= 1023:
        raise BenchError(f"{n} x f_ref = {target/1e9:.3f} GHz is outside band {band}'s DAC range "
                         f"(code {d_star:.1f})")
    d_fine = float("nan")
    if fine:
        fc, ff = pmap(lambda h: osc(band, d2, state=b["snap"], tstop=3.5e-9, window=1.5e-9,
                                    tmax=h, tag=f"_step{h*1e12:.2f}")["f"], [tmax, FINE_TMAX])
        d_fine = d_star - (ff - fc) / kf
        note(f"step offset at d={d2}: {fc/1e9:.5f} GHz at {tmax*1e12:.2f} ps, {ff/1e9:.5f} GHz at "
             f"{FINE_TMAX*1e12:.2f} ps: code {d_fine:.2f} at the fine step")
    d_int = int(round(d_star))
    f_int = b["f"] + (d_int - d2) * kf
    return {"band": band, "d_star": d_star, "dac": d_int, "f_dac": f_int, "hz_per_lsb": kf,
            "d_star_fine": d_fine,
            "dac_fine": int(round(min(1023, max(0, d_fine)))) if fine else None,
            "snap": b["snap"], "snap_dac": d2, "mid": mid, "f0": f0, "f1": f1,
            "drift_ppm": (b["f"] / b["f_before"] - 1) * 1e6, "params": p}


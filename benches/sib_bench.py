#!/usr/bin/env python3
"""siblingphase's command benches `blocks` and `loop`: one script, run by signoff once per corner.

    python3 benches/sib_bench.py blocks    every block on transistors at the corner
    python3 benches/sib_bench.py loop      what the loop needs, then the whole transistor loop
    python3 benches/sib_bench.py r1        design review R1: 12 phases x 3 count residuals (make r1)

Under signoff the corner arrives as SIGNOFF_* variables with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; by hand the corner header is written from the locked limits file
(`SIGNOFF_CORNER=ss python3 benches/sib_bench.py loop`).  Figures are printed as
`name = number`; a simulation that fails ends the script with a non-zero exit.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from ngrun import BenchError  # noqa: E402

ROOT = ngrun.ROOT
TOP = [ROOT / "spice" / "sib_ilcm.sp"]
RTL = ["rtl/sib_cosim.sv", "rtl/sib_ctrl.sv", "rtl/sib_regs.sv", "rtl/sib_refwatch.sv",
       "rtl/sib_seq.sv", "rtl/sib_count.sv", "rtl/sib_bandsearch.sv", "rtl/sib_strobecal.sv",
       "rtl/sib_track.sv", "rtl/sib_lockdet.sv", "rtl/sib_sync.sv", "rtl/sib_slope.sv"]
JOBS = max(1, int(os.environ.get("SIB_JOBS", "2")))

# The loop run (the plan's measurement definitions and design review R10, R11)
PREROLL = 8           # reference cycles before the step: sync at edge 0, injection from edge 1
AFTER = 40            # reference cycles after the step (e[0] .. e[40])
GAIN_PRE = 64         # pre-roll gear: 1/16 DAC LSB a cycle, half an LSB over the pre-roll (1/4 LSB
                      # outran the phase's answer, 1/beta = 2 cycles: 2 LSB off the start code at ss)
GAIN_TRK = 12         # tracking gain of the manual path: about 0.012 LSB a cycle (the automatic
                      # path's reset GAIN 121 is scaled by the measured decision slope)
GEAR_CYCLES = 8
LOCK_TOL = 3e-12      # |e| under 3 ps: the hold row's limit
ZERO_CYCLES = 12      # the zero-step run (design review R10, and DJ): cycles watched after the pre-roll
RUN_TAIL = 0.5e-9     # a loop run ends this long after its last reference edge (its crossing, zp + T/2)
SETTLE_FIRST = 40e-9  # the first settled free-running run, from the operating point
SETTLE_NEXT = 24e-9   # the second, from the first's end at a nearby code
SETTLE_WINDOW = 4e-9  # frequency measured over the last 4 ns
FIG = {}


def fig(name, value, fmt="{:.6g}"):
    FIG[name] = value
    print(f"{name} = " + fmt.format(value), flush=True)


def note(text):
    print(f"# {text}", flush=True)


def corner():
    return ngrun.corner_name()


def vdd():
    return ngrun.corner_value("vdd")


def ratio():
    r = os.environ.get("SIGNOFF_RATIO") or os.environ.get("SIB_RATIO") or "16"
    return int(float(r))


def pmap(fn, items, jobs=JOBS):
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(fn, items))


# ---------------------------------------------------------------- free-running ring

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
    try:
        _, info = ngrun.run(name, decks.op_body(vdd(), band, dac, ratio(), strobe, guess),
                            extra_includes=TOP, quiet=True)
        w = measure.read_raw(info["folder"] / "op.raw")
        st = {k[2:-1]: float(v[0]) for k, v in w.items() if k.startswith("v(") and "#" not in k}
        if not st or any(np.isnan(v) for v in st.values()):
            raise BenchError(f"{name}: no operating point")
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
    if last.size < 6:
        raise BenchError(f"{name}: the ring did not oscillate ({last.size} crossings in the last "
                         f"{window*1e9:.1f} ns)")
    f = (last.size - 1) / (last[-1] - last[0])
    f_before = (prev.size - 1) / (prev[-1] - prev[0]) if prev.size > 5 else float("nan")
    keys = [k for k in w if k.startswith("v(") and "#" not in k] if full else [f"v({n})" for n in ring]
    snap = dict(st)
    snap.update({k[2:-1]: float(np.interp(last[-1], t, w[k])) for k in keys})
    i_vdd = -w["i(vdd)"][t > tstop - window].mean()
    return {"f": f, "f_before": f_before, "snap": snap, "i_vdd": i_vdd}


def committed_params():
    """This corner's committed model parameters (model/params/<corner>.json), or None with a
    note when they cannot be read: they give the start code's and the threshold's first
    guesses only, and without them the bench searches blind."""
    sys.path.insert(0, str(ROOT))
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
        for b, r in zip(bands, pmap(lambda b: osc(b, d_probe)["f"], bands)):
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


def start_code(n, tmax):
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
    From the second's end two short runs at the same code, at `tmax` and at FINE_TMAX, give
    the code at the fine step."""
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
    fc, ff = pmap(lambda h: osc(band, d2, state=b["snap"], tstop=3.5e-9, window=1.5e-9, tmax=h,
                                tag=f"_step{h*1e12:.2f}")["f"], [tmax, FINE_TMAX])
    d_fine = d_star - (ff - fc) / kf
    note(f"step offset at d={d2}: {fc/1e9:.5f} GHz at {tmax*1e12:.2f} ps, {ff/1e9:.5f} GHz at "
         f"{FINE_TMAX*1e12:.2f} ps: code {d_fine:.2f} at the fine step")
    d_int = int(round(d_star))
    f_int = b["f"] + (d_int - d2) * kf
    return {"band": band, "d_star": d_star, "dac": d_int, "f_dac": f_int, "hz_per_lsb": kf,
            "d_star_fine": d_fine, "dac_fine": int(round(min(1023, max(0, d_fine)))),
            "snap": b["snap"], "snap_dac": d2, "mid": mid, "f0": f0, "f1": f1,
            "drift_ppm": (b["f"] / b["f_before"] - 1) * 1e6, "params": p}


# ---------------------------------------------------------------- loop runs

def compile_rtl(folder):
    out = Path(folder) / "sib_cosim.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(out)] + [str(ROOT / p) for p in RTL]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError("iverilog failed: " + r.stderr.strip())
    return out


def ref_edges(t_ring, zp, e_init, ncycles, step_at=None, step=0.0):
    """Reference rising edges such that the ring, started at its p0-p4 rising crossing at
    t = 0, has its crossing e_init after ref_1 + zp; edges from step_at on are delayed."""
    first = decks.T_REF + zp + e_init + 1.2e-9
    m = math.ceil(first / t_ring)
    t0 = m * t_ring - zp - e_init - decks.T_REF
    edges = [t0 + k * decks.T_REF for k in range(ncycles)]
    if step_at is not None:
        edges = [t + (step if k >= step_at else 0.0) for k, t in enumerate(edges)]
    return edges


PROBE_LEAD = 1.25e-9   # the first probe edge at least this far into the run


def probe_edges(t_ring, centre, offsets):
    """Reference rising edges, one a reference period apart, each placed so that the
    free-running ring (started at its p0-p4 rising crossing at t = 0) crosses offsets[k]
    after ref_k + centre, counting ring periods alike in every probe run (so that edge k of
    two runs meets the same ring crossing)."""
    n = ratio()
    m0 = math.ceil((PROBE_LEAD + centre + 40e-12) / t_ring)
    return [(m0 + n * k) * t_ring - centre - x for k, x in enumerate(offsets)]


LOOP_SAVE = (["v(xtop.p0)", "v(xtop.p4)", "v(xtop.inj)", "v(xtop.win)", "v(xtop.strobe)", "v(ref)",
              "v(early)", "v(inj_en)", "v(sync)",
              "i(vdd)"] + [f"v(ck{k})" for k in range(8)] + [f"v(d{i})" for i in range(10)])


def loop_run(name, sc, vvp, edges, tstop, strobe, gains=(GAIN_PRE, GAIN_TRK), inj_override=None,
             save=LOOP_SAVE, tmax=None, dac=None):
    plus = {"band": sc["band"], "dac": sc["dac"] if dac is None else dac, "strobe": strobe,
            "ratio": ratio(), "gain_pre": gains[0], "gain_trk": gains[1],
            "gear_cycles": GEAR_CYCLES, "sync_cycles": 1}
    state = {k: v for k, v in sc["snap"].items() if k.startswith("xtop.")}  # codes: the controller's
    body = decks.loop_body(vdd(), edges, tstop, plus, state, save, tmax=tmax or LOOP_TMAX,
                           inj_override=inj_override)
    # the controller's compiled image goes beside the deck (d_cosim runs it from there)
    _, info = ngrun.run(name, body, extra_includes=TOP, quiet=False,
                        prepare=lambda d: shutil.copy(vvp, d / "sib_cosim.vvp"))
    w = measure.read_raw(info["folder"] / "loop.raw")
    return w, info


def edge_errors(w, edges, zp, t_ring):
    t = w["time"]
    rise = measure.crossings(t, w["v(xtop.p0)"] - w["v(xtop.p4)"])
    return measure.phase_errors(rise, np.array(edges), zp, t_ring)


def dac_codes(w, times):
    t = w["time"]
    return measure.bits_to_code(t, [w[f"v(d{i})"] for i in range(10)], times, vdd() / 2)


def strobe_delays(codes):
    def one(c):
        figs, _ = ngrun.run(f"strobe_t{c}", decks.strobe_body(vdd(), c),
                            want=("strobe_delay", "inj_delay", "inj_width"), quiet=True)
        return figs
    return dict(zip(codes, pmap(one, codes)))


def decisions(w, edges, t_ring):
    """Crossing time after each reference edge (p0-p4 rising, nearest) and the detector's
    decision on it (early read 1.5 ns after the edge)."""
    t = w["time"]
    e = measure.phase_errors(measure.crossings(t, w["v(xtop.p0)"] - w["v(xtop.p4)"]),
                             np.array(edges), 0.0, t_ring)
    early = measure.sample_at(t, w["v(early)"], np.array(edges) + 1.5e-9) > vdd() / 2
    return e, early


def threshold(e, early):
    """The detector's threshold from probes (crossing time, decision): halfway between the
    latest crossing decided early and the earliest decided late; the gap is the resolution.
    A probe decided against its order (a late crossing called early) fails the bench."""
    ok = ~np.isnan(e)
    e, early = e[ok], early[ok]
    if not early.any() or early.all():
        raise BenchError("the threshold probes did not straddle the detector's threshold "
                         f"(crossings {np.round(e * 1e12, 2).tolist()} ps, decisions "
                         f"{''.join(str(int(x)) for x in early)})")
    e_early, e_late = e[early].max(), e[~early].min()
    if not e_early < e_late:
        raise BenchError(f"the detector's decisions are not ordered in time: a crossing at "
                         f"{e_early*1e12:.2f} ps decided early, one at {e_late*1e12:.2f} ps late")
    return float((e_early + e_late) / 2), float(e_late - e_early)


THR_WIDE = np.arange(24, -40.1, -4) * 1e-12   # blind coarse sweep: 24 ps after to 40 ps before
                                              # the pulse's centre, 4 ps a probe
THR_NEAR = np.arange(5, -5.1, -2) * 1e-12     # centred coarse sweep: 5 ps either side of the
                                              # committed threshold, 2 ps a probe
THR_FINE_STEP = 0.4e-12                       # fine sweep: 0.4 ps a probe across the coarse gap


def calibrate(sc, vvp, n):
    """Zero-pull point, injection strength and the strobe code, on transistors.

    INJ: injection on, tracking off, the edge starting 15 ps early (where the pull is strong
    and nearly linear): it settles where injection balances the known residual drift D of
    the preset code, e_ss = zp - D/beta; the first-order fit of the settling, from the first
    pulse on (the cycles before it are the free ring's), gives beta and e_ss. The crossing
    that e[k] sees lies inside the pulse, which moves it: the ring's own phase is read one
    ring period later, and their difference over the settled cycles, less D, is the
    crossing's shift at a pulse (the loop runs start the free ring that far after zp, where
    it sits in lock).  THR: injection and tracking off, the ring free-running at the start
    code, each reference edge placed so that the ring's crossing falls a chosen time after
    it, at strobe code 32: a coarse sweep brackets the detector's threshold, then a fine one
    (0.4 ps steps across the coarse sweep's step, centred on the coarse threshold) resolves
    it. The coarse sweep is centred on the committed parameters' threshold (2 ps steps, 5 ps
    either side); where its decisions do not change (the flip outside it) or without the
    parameters, the wide sweep (4 ps steps from 24 ps after to 40 ps before the pulse's
    centre) is run.  The strobe code then moves the threshold onto the zero-pull point by
    the strobe's step per code."""
    t_ring = 1.0 / sc["f_dac"]
    sd = strobe_delays([16, 32, 48])
    zp0 = sd[32]["inj_delay"] + sd[32]["inj_width"] / 2       # first guess: the pulse's centre
    drift = decks.T_REF * (sc["f_dac"] - n / decks.T_REF) / sc["f_dac"]
    ncal = 12
    p = sc.get("params")
    if p and "threshold_code32_s" in p:
        thr_p = float(p["threshold_code32_s"])
        coarse = thr_p - zp0 + THR_NEAR
        note(f"cal_thr: coarse sweep centred on the committed threshold {thr_p*1e12:.2f} ps "
             f"({len(coarse)} probes, {abs(THR_NEAR[1]-THR_NEAR[0])*1e12:.0f} ps apart)")
    else:
        coarse = THR_WIDE

    def go(j):
        name, edges, ovr = j
        w, _ = loop_run(name, sc, vvp, edges, edges[-1] + 1.6e-9, 32, gains=(0, 0),
                        inj_override=ovr)
        e, early = decisions(w, edges, t_ring)
        if ovr is not None:
            return e, early
        # which edges pulsed, and the next ring period's deviation from t_ring after each seen
        # crossing (the pulse's shift of the seen crossing plus its pull)
        t = w["time"]
        pul = measure.pulsed(t, w["v(xtop.inj)"], edges, vdd() / 2, decks.T_REF / 2)
        rise = measure.crossings(t, w["v(xtop.p0)"] - w["v(xtop.p4)"])
        nxt = measure.phase_errors(rise, np.array(edges) + e + t_ring, 0.0, t_ring)
        return e, pul, nxt
    (e_a, pul_a, nxt_a), (e_c, early_c) = pmap(
        go, [("cal_inj", ref_edges(t_ring, zp0, -15e-12, ncal), None),
             ("cal_thr", probe_edges(t_ring, zp0, coarse), 0)])
    note("cal_inj e_abs (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_a))
    note("cal_inj pulsed:     " + " ".join(str(int(x)) for x in pul_a))
    note("cal_inj next period - t_ring (ps): " + " ".join(f"{x*1e12:.2f}" for x in nxt_a))
    if not pul_a.any():
        raise BenchError("the injection run had no pulse")
    i0 = int(np.argmax(pul_a))
    if not pul_a[i0:].all() or ncal - i0 < 6:
        raise BenchError(f"the injection run's pulses are not on every edge from edge {i0} on "
                         f"({''.join(str(int(x)) for x in pul_a)})")
    note("cal_thr e_abs (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_c))
    note("cal_thr early:      " + " ".join(str(int(x)) for x in early_c))
    seen = early_c[~np.isnan(e_c)]
    if coarse is not THR_WIDE and (seen.all() or not seen.any()):
        note("cal_thr: the decisions do not change across the centred sweep (the flip lies "
             "outside it): the wide sweep follows")
        coarse = THR_WIDE
        e_c, early_c = go(("cal_thr_wide", probe_edges(t_ring, zp0, coarse), 0))
        note("cal_thr_wide e_abs (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_c))
        note("cal_thr_wide early:      " + " ".join(str(int(x)) for x in early_c))
    thr_c, res_c = threshold(e_c, early_c)
    # The free-running ring's crossings stray from the plan (a start transient of ~15 ps over
    # the first edges, then the start code's residual drift: tt run of the first cut of this
    # sweep); the stray of each crossing is the same in every probe run from the same start,
    # so the fine probes are placed against the coarse run's measured crossings.
    step_c = abs(coarse[0] - coarse[1])
    nf = int(round(step_c / THR_FINE_STEP)) + 1
    stray = np.nan_to_num(e_c - (zp0 + coarse))
    fine = thr_c - zp0 + np.linspace(step_c / 2, -step_c / 2, nf) - stray[:nf]
    e_f, early_f = go(("cal_thr_fine", probe_edges(t_ring, zp0, fine), 0))
    note("cal_thr_fine e_abs (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_f))
    note("cal_thr_fine early:      " + " ".join(str(int(x)) for x in early_f))
    thr, res = threshold(np.concatenate([e_c, e_f]), np.concatenate([early_c, early_f]))
    beta, e_ss = measure.fit_first_order(e_a[i0:])
    zp = e_ss + drift / beta
    shift = float(np.mean(nxt_a[-4:])) - drift
    step = (sd[48]["strobe_delay"] - sd[16]["strobe_delay"]) / 32
    if not step > 0:
        raise BenchError(f"strobe delay does not rise with the code (step {step*1e12:.3f} ps)")
    code = int(round(32 + (zp - thr) / step))
    if not 0 <= code <= 63:
        raise BenchError(f"the strobe trim cannot reach the zero-pull point: code {code} "
                         f"(threshold {thr*1e12:.2f} ps at code 32, zero-pull {zp*1e12:.2f} ps)")
    return {"zp": zp, "beta": beta, "thr32": thr, "strobe_step": step, "strobe": code,
            "drift": drift, "e_inj": e_a, "thr_res": res, "thr_res_coarse": res_c,
            "pulse_centre": zp0, "shift": shift, "first_pulse": i0}


def dj_worst(w, t_from, t_to):
    """Peak-to-peak time-interval error of each of the 16 output edges over [t_from, t_to]
    against an ideal grid of the output period: the worst and its edge's name."""
    t = w["time"]
    per = decks.T_REF / ratio()
    worst = (-1.0, "")
    for k in range(8):
        for rising in (True, False):
            pp = measure.tie_pp(measure.crossings(t, w[f"v(ck{k})"], vdd() / 2, rising),
                                t_from, t_to, per)
            if pp > worst[0]:
                worst = (pp, f"ck{k} {'rising' if rising else 'falling'}")
    return worst


def dj_by_cycle(w, t_from, t_to, centres):
    """Design review C8: over [t_from, t_to], each of the 16 output edges' mean error in the
    output cycle centred on the injection (`centres`: the reference edges plus the zero-pull
    point), and the peak-to-peak of its mean errors over every other cycle. Returns the edge
    whose injected-cycle error is largest in size, that error, and the worst other-cycle
    peak-to-peak."""
    t = w["time"]
    per = decks.T_REF / ratio()
    worst_inj, worst_rest = (0.0, ""), 0.0
    for k in range(8):
        for rising in (True, False):
            inj, rest = measure.tie_by_cycle(measure.crossings(t, w[f"v(ck{k})"], vdd() / 2, rising),
                                             t_from, t_to, per, centres)
            if abs(inj) > abs(worst_inj[0]):
                worst_inj = (inj, f"ck{k} {'rising' if rising else 'falling'}")
            worst_rest = max(worst_rest, rest)
    return worst_inj[1], worst_inj[0], worst_rest


def first_pulse_cycles(w, edges):
    """Reference cycles from injection enable to the first injection pulse (design review R1)."""
    t = w["time"]
    v = vdd() / 2
    en = measure.crossings(t, w["v(inj_en)"], v)
    pulses = measure.crossings(t, w["v(xtop.inj)"], v)
    if en.size == 0:
        raise BenchError("inj_en never rose")
    after = pulses[pulses > en[0]]
    if after.size == 0:
        return float("inf")
    return float(math.ceil((after[0] - en[0]) / decks.T_REF))


def r1_jobs(sc, t_ring, zp, phases, residuals):
    """Design review R1: runs of four reference cycles from each starting ring phase (a share
    of the ring period against ref_1 + zp) at each count residual (the ring's frequency off
    by that share: the DAC code moved by residual·f/(Hz per LSB)); injection and tracking
    as in the loop."""
    jobs = []
    for r in residuals:
        dac = int(round(min(1023, max(0, sc["dac"] + r * sc["f_dac"] / sc["hz_per_lsb"]))))
        for i, ph in enumerate(phases):
            e0 = ((ph + 0.5) % 1.0 - 0.5) * t_ring
            jobs.append((f"r1_{i:02d}_{'m' if r < 0 else 'p'}{abs(r)*1e4:.0f}", ph, r, dac,
                         ref_edges(t_ring, zp, e0, 4), sc))
    return jobs


def r1_go(job):
    """One R1 run: (phase, residual, cycles from injection enable to the first pulse)."""
    name, ph, r, dac, edges, sc = job
    w, _ = loop_run(name, sc, VVP[0], edges, edges[-1] + 1e-9, 32, dac=dac)
    return ph, r, first_pulse_cycles(w, edges)


VVP = [None]
LOOP_TMAX = float(os.environ.get("SIB_LOOP_TMAX", "2.5e-12"))   # lock and hold runs
FINE_TMAX = 1.25e-12                                            # DJ run and the comparison
_CPU = {"s": 0.0}
_CPU_LOCK = threading.Lock()
_ngrun_run = ngrun.run


def _counted_run(*args, **kwargs):
    """ngrun.run, adding each run's CPU time to the bench's total (loop_cpu_s)."""
    figs, info = _ngrun_run(*args, **kwargs)
    with _CPU_LOCK:
        _CPU["s"] += info["cpu_s"]
    return figs, info


ngrun.run = _counted_run


def model_step(e, codes, sc, zp):
    """model_agreement: the model with this corner's committed parameters, started from the
    transistor e at the step, its ring frequency cycle by cycle from the run's DAC codes (the
    frequency at the start code measured on transistors, the code's step from the start-code
    runs), against the transistor e[k] after the step."""
    sys.path.insert(0, str(ROOT))
    from model import figures, params  # noqa: PLC0415
    if np.isnan(e).any():
        raise BenchError("the step run has cycles without a ring edge: no model comparison")
    # the code in force over cycle j -> j+1 changes at cycle j's falling edge: half of each
    dk = np.asarray(codes, float) - sc["dac"]
    dk = np.concatenate([dk, np.full(max(0, len(e) - len(dk)), dk[-1])])
    f_seq = sc["f_dac"] + sc["hz_per_lsb"] * 0.5 * (dk[:-1] + dk[1:])
    pct, em, et = figures.step_err_pct(params.load(corner()), e, sc["band"], sc["dac"], ratio(),
                                       zp_tran=zp, f_seq=f_seq[:len(e) - 1])
    note("model e[k] after the step (ps): " + " ".join(f"{x*1e12:.2f}" for x in em))
    fig("step_err_pct", pct, "{:.2f}")


def bench_loop():
    """Start code, calibration, then the loop runs: the phase step at LOOP_TMAX (lock, hold,
    power), the zero-step run at FINE_TMAX (zero-step error and DJ, in lock from its start),
    and at tt the four-phase R1 runs. SIB_STEP_COMPARE=1 adds the phase-step run at
    FINE_TMAX and prints how far its e[k] lies from the LOOP_TMAX run's (design review L6)."""
    n = ratio()
    c = corner()
    note(f"loop bench at {c}, N = {n}, vdd = {vdd()} V, lock and hold at {LOOP_TMAX*1e12:.2f} ps, "
         f"DJ at {FINE_TMAX*1e12:.2f} ps")
    t_start = time.time()
    sc = start_code(n, LOOP_TMAX)
    fig("start_band", sc["band"])
    fig("start_dac", sc["d_star"], "{:.2f}")
    fig("start_dac_fine", sc["d_star_fine"], "{:.2f}")
    fig("dac_lsb_ppm", sc["hz_per_lsb"] / (n / decks.T_REF) * 1e6, "{:.1f}")
    fig("start_settle_ppm", sc["drift_ppm"], "{:.0f}")
    VVP[0] = compile_rtl(ngrun.run_folder("rtl"))
    cal = calibrate(sc, VVP[0], n)
    fig("beta", cal["beta"], "{:.3f}")
    fig("zero_pull_ps", cal["zp"] * 1e12, "{:.2f}")
    fig("pulse_centre_ps", cal["pulse_centre"] * 1e12, "{:.2f}")
    fig("strobe_code", cal["strobe"])
    fig("strobe_step_ps", cal["strobe_step"] * 1e12, "{:.3f}")
    fig("threshold_code32_ps", cal["thr32"] * 1e12, "{:.2f}")
    fig("threshold_resolution_ps", cal["thr_res"] * 1e12, "{:.2f}")
    fig("crossing_shift_ps", cal["shift"] * 1e12, "{:.2f}")
    t_ring = 1.0 / sc["f_dac"]
    zp = cal["zp"]
    step = decks.T_REF / n / 12.0                 # 30 degrees of the output period
    # edges 0 .. PREROLL + AFTER (the last one is e[40]'s and closes the DJ window); the free
    # ring starts where it sits in lock, its own phase the crossing's shift after zp (started
    # at zp, its first pulsed crossing read the whole shift as an error and the pre-roll gear
    # moved the DAC: design review R10)
    main_edges = ref_edges(t_ring, zp, cal["shift"], PREROLL + AFTER + 1, PREROLL, step)
    zero_edges = ref_edges(t_ring, zp, cal["shift"], PREROLL + ZERO_CYCLES + 1)
    runs = [("loop_main", main_edges, LOOP_TMAX, sc["dac"]),
            ("loop_zero", zero_edges, FINE_TMAX, sc["dac_fine"])]
    if os.environ.get("SIB_STEP_COMPARE") == "1":
        runs.append(("loop_main_fine", main_edges, FINE_TMAX, sc["dac_fine"]))

    # the R1 four-phase runs (tt) share the pool with the long runs
    r1 = r1_jobs(sc, t_ring, zp, (0.0, 0.25, 0.5, 0.75), (0.0,)) if c == "tt" else []

    def go(r):
        if len(r) == 6:                       # an R1 job
            return r[0], r1_go(r), None
        name, edges, h, dac = r
        w, info = loop_run(name, sc, VVP[0], edges, edges[-1] + RUN_TAIL, cal["strobe"], tmax=h,
                           dac=dac)
        return name, w, info
    out = pmap(go, runs + r1, jobs=max(JOBS, len(runs)))
    res = {name: (w, info) for name, w, info in out if info is not None}
    r1_res = [w for name, w, info in out if info is None]

    w, info = res["loop_main"]
    k = PREROLL
    e_all = edge_errors(w, main_edges, zp, t_ring)
    e = e_all[k:k + AFTER + 1]
    note("e[k] after the step (ps): " + " ".join(f"{x*1e12:.2f}" for x in e))
    note("pre-roll e (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_all[:k]))
    codes = dac_codes(w, np.array(main_edges[:k + AFTER]) + 3e-9)
    note("DAC codes: " + " ".join(str(x) for x in codes))
    pre = codes[1:k]
    fig("preroll_dac_reversals", int(np.sum(np.diff(np.sign(np.diff(pre[pre > 0]))) != 0))
        if pre.size > 2 else 0)
    fig("lock_cycles", measure.lock_cycles(e, LOCK_TOL))
    fig("phase_err_ps", float(np.nanmax(np.abs(e[16:AFTER + 1]))) * 1e12
        if not np.isnan(e[16:]).any() else float("nan"), "{:.3f}")
    r16, r40 = main_edges[k + 16], main_edges[k + AFTER]
    dj_main, edge_main = dj_worst(w, r16, r40)
    note(f"DJ of the phase-step run at {LOOP_TMAX*1e12:.2f} ps over cycles 16-40: "
         f"{dj_main*1e12:.3f} ps ({edge_main})")
    fig("power_mw", measure.mean_power(w["time"], -w["i(vdd)"], vdd(), r16, r40) * 1e3, "{:.3f}")
    try:
        model_step(e, codes[k:], sc, zp)
    except (BenchError, ValueError, OSError, KeyError, ImportError) as exc:
        # the comparison failed, not the loop run: its row fails on nan, the loop's rows stand
        note(f"model comparison FAILED: {exc}")
        fig("step_err_pct", float("nan"), "{:.2f}")
    fig("loop_transistors", info["transistors"])
    fig("loop_timepoints", info["timepoints"])
    fig("loop_main_cpu_s", info["cpu_s"], "{:.0f}")
    np.savez(ngrun.run_folder("loop_result") / "loop_main.npz", t=w["time"][::4],
             p0=w["v(xtop.p0)"][::4], p4=w["v(xtop.p4)"][::4], e=e_all,
             edges=np.array(main_edges), k_step=k, zp=zp)

    w, info = res["loop_zero"]
    ez = edge_errors(w, zero_edges, zp, t_ring)[k:k + ZERO_CYCLES + 1]
    note("zero-step e (ps): " + " ".join(f"{x*1e12:.2f}" for x in ez))
    fig("zero_step_err_ps", float(np.nanmax(np.abs(ez))) * 1e12 if not np.isnan(ez).any()
        else float("nan"), "{:.3f}")
    dj, edge = dj_worst(w, zero_edges[k], zero_edges[k + ZERO_CYCLES])
    c8_edge, c8_inj, c8_rest = dj_by_cycle(w, zero_edges[k], zero_edges[k + ZERO_CYCLES],
                                           np.array(zero_edges) + zp)
    note(f"DJ by output cycle (zero-step run, design review C8): the injected cycle's worst edge "
         f"{c8_edge} {c8_inj*1e12:+.3f} ps from its mean (negative: early); every other cycle's "
         f"mean within {c8_rest*1e12:.3f} ps peak-to-peak")
    fig("dj_inj_cycle_err_ps", abs(c8_inj) * 1e12, "{:.3f}")
    fig("dj_other_cycles_pp_ps", c8_rest * 1e12, "{:.3f}")
    note(f"DJ of the zero-step run at {FINE_TMAX*1e12:.2f} ps, reference cycles {k}-{k + ZERO_CYCLES} "
         f"({ZERO_CYCLES * n} output cycles, in lock from its start): {dj*1e12:.3f} ps ({edge})")
    # The short in-lock run misses the slow wander of the edge while the DAC toggles between two
    # codes (ss, commit d238bf4: 3.93 ps there against 5.18 ps over cycles 16-40 of the step
    # run), so the figure is the larger of the two; the step run at 2.5 ps read within 0.05 ps
    # of the same run at 1.25 ps at tt.
    if dj_main > dj:
        dj, edge = dj_main, edge_main + f" (phase-step run at {LOOP_TMAX*1e12:.2f} ps, cycles 16-40)"
    else:
        edge += f" (zero-step run at {FINE_TMAX*1e12:.2f} ps)"
    fig("dj_pp_ps", dj * 1e12, "{:.3f}")
    note(f"dj_worst_edge: {edge}")

    if "loop_main_fine" in res:
        w, info = res["loop_main_fine"]
        ef = edge_errors(w, main_edges, zp, t_ring)[k:k + AFTER + 1]
        note("e[k] at the fine step (ps): " + " ".join(f"{x*1e12:.2f}" for x in ef))
        fig("step_compare_max_ps", float(np.nanmax(np.abs(ef - e))) * 1e12, "{:.3f}")
        fig("lock_cycles_fine", measure.lock_cycles(ef, LOCK_TOL))
        fig("phase_err_fine_ps", float(np.nanmax(np.abs(ef[16:]))) * 1e12, "{:.3f}")
        fig("loop_main_fine_cpu_s", info["cpu_s"], "{:.0f}")
        r16f, r40f = main_edges[k + 16], main_edges[k + AFTER]
        djf, edgef = dj_worst(w, r16f, r40f)
        note(f"DJ of the phase-step run at {FINE_TMAX*1e12:.2f} ps over cycles 16-40: "
             f"{djf*1e12:.3f} ps ({edgef})")

    if r1_res:
        fig("first_pulse_cycles_worst", max(x[2] for x in r1_res))
    fig("loop_cpu_s", _CPU["s"], "{:.0f}")
    fig("loop_wall_s", time.time() - t_start, "{:.0f}")


def bench_r1():
    """Design review R1 (make r1, outside CI): twelve starting phases x three count residuals
    (-0.4 %, 0, +0.4 %); the first injection pulse must come within 2 reference cycles."""
    n = ratio()
    t_start = time.time()
    sc = start_code(n, LOOP_TMAX)
    VVP[0] = compile_rtl(ngrun.run_folder("rtl"))
    sd = strobe_delays([32])
    zp0 = sd[32]["inj_delay"] + sd[32]["inj_width"] / 2
    res = pmap(r1_go, r1_jobs(sc, 1.0 / sc["f_dac"], zp0, [i / 12 for i in range(12)],
                              (-0.004, 0.0, 0.004)))
    for ph, r, cyc in res:
        note(f"phase {ph*360:5.1f} deg, residual {r*100:+.1f} %: first pulse after {cyc:g} cycles")
    worst = max(x[2] for x in res)
    fig("first_pulse_cycles_worst", worst)
    fig("r1_runs", len(res))
    fig("r1_cpu_s", _CPU["s"], "{:.0f}")
    fig("r1_wall_s", time.time() - t_start, "{:.0f}")
    if not worst <= 2:
        raise BenchError(f"the first pulse came after {worst:g} cycles (limit 2)")


# ---------------------------------------------------------------- blocks

BLOCK_BODIES = ["ring_inj", "pulsegen", "divider", "counter", "bbpd", "outbuf", "bias", "finedac",
                "finedac_step"]
RING_DECK = ROOT / "benches" / "ring_band.cir"
MISMATCH_CELLS = ("sib_ring", "sib_outbuf", "sib_bbpd")   # the ring and what loads its phases
SPACING_F = 4.75e9
CARRY_T1, CARRY_STOP = 5e-9, 17e-9                   # the carry at T1
CARRY_SETTLE = 6e-9                                   # fit windows start this long after a carry


def cell_text(name):
    """One leaf cell's .subckt ... .ends text, from the netlist that the decks include."""
    src = (Path(os.environ["SIGNOFF_NETLIST"]).read_text() if ngrun.under_signoff()
           else (ROOT / "spice" / f"{name}.sp").read_text())
    m = re.search(r"^\.subckt\s+" + name + r"\b.*?^\.ends\b[^\n]*", src, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"cell {name} is not in the netlist")
    return m.group(0)


def with_mismatch(line, rng, sigma1):
    """A transistor line with delvtrand = sigma1/sqrt(nfin*m) times a normal draw."""
    code, _, comment = line.partition("$")
    tok = code.split()
    kv = dict(x.split("=", 1) for x in tok if "=" in x)
    fins = float(kv.get("nfin", 1)) * float(kv.get("m", 1))
    dv = sigma1 / math.sqrt(fins) * rng.standard_normal()
    return f"{code.rstrip()} delvtrand={dv:.6e}"


def mismatched_cells(seed, sigma1, deck_lines):
    """Per-instance copies of the ring's and its loads' cells, each device with its own draw
    from numpy's generator seeded by `seed`; returns (cell texts, deck lines renamed)."""
    rng = np.random.default_rng(seed)
    cells, out = [], []
    for ln in deck_lines:
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and tok[-1].lower() in MISMATCH_CELLS:
            cell = tok[-1].lower()
            copy = f"{cell}_s{seed}_{tok[0].lower()}"
            body = []
            for cl in cell_text(cell).splitlines():
                if cl[:1] and cl[0] in "Nn":
                    cl = with_mismatch(cl, rng, sigma1)
                elif cl.lower().startswith((".subckt", ".ends")):
                    cl = re.sub(r"\b" + cell + r"\b", copy, cl, flags=re.I)
                body.append(cl)
            cells.append("\n".join(body))
            ln = " ".join(tok[:-1] + [copy])
        elif tok and tok[0][:1] in "Nn":
            ln = with_mismatch(ln, rng, sigma1)
        out.append(ln)
    return cells, out


def ring_body(name, band, dac_src, tstop, save, seed=0, tmax=2e-12):
    """ring_band.cir's circuit (bias, DAC, ring and the phases' loads) at one band, the DAC's
    bits driven by dac_src[i] (a source's value text), run for tstop; seed > 0 gives the ring
    and its loads that seed's mismatch."""
    lines = RING_DECK.read_text().split("\n.control")[0].splitlines()
    out = []
    for ln in lines:
        tok = ln.split()
        if tok and re.fullmatch(r"Vd\d", tok[0]):
            ln = f"{tok[0]} {tok[1]} 0 {dac_src[int(tok[0][2])]}"
        elif tok and re.fullmatch(r"Vb\d", tok[0]):
            ln = f"{tok[0]} {tok[1]} 0 {vdd() if (band >> int(tok[0][2])) & 1 else 0}"
        out.append(ln)
    cells = []
    if seed:
        cells, out = mismatched_cells(seed, ngrun.corner_value("vt_sigma"), out)
    L = cells + out + [f".tran 1p {tstop:.6e} 0 {tmax:.4g}", ".control", "set filetype=binary",
                       "save " + " ".join(save), "run", f"write {name}.raw",
                       "rusage time accept", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(L) + "\n"


def static_bits(dac):
    return [vdd() if b else 0 for b in decks.bits(dac, 10)]


def ring_run(name, band, dac_src, tstop, save, seed=0):
    _, info = ngrun.run(name, ring_body(name, band, dac_src, tstop, save, seed), quiet=True)
    return measure.read_raw(info["folder"] / f"{name}.raw"), info


def code_for(bands, f):
    """The band and DAC code whose frequency is f, from the band curves {b: (f_lo, f_hi)}
    (linear in the code between the ends): the band where f lies nearest mid-range."""
    best = None
    for b, (lo, hi) in bands.items():
        if lo <= f <= hi:
            x = (f - lo) / (hi - lo)
            if best is None or abs(x - 0.5) < abs(best[2] - 0.5):
                best = (b, int(round(1023 * x)), x)
    if best is None:
        raise BenchError(f"no band reaches {f/1e9:.3f} GHz")
    return best[0], best[1]


def spacing_one(band, dac, seed):
    """Worst error of the eight differential crossings p_k - p_(k+4) (rising) against k*T/8,
    averaged over the last eight periods of a 4 ns run; and the same for the eight outputs'
    rising edges at vdd/2."""
    save = [f"v(p{k})" for k in range(8)] + [f"v(ck{k})" for k in range(8)]
    w, info = ring_run(f"spacing_s{seed}", band, static_bits(dac), 4e-9, save, seed)
    t = w["time"]

    def worst(edges):
        ref = edges[0]
        ref = ref[ref > t[-1] - 1.9e-9][:-1]
        if ref.size < 6:
            raise BenchError(f"spacing_s{seed}: the ring did not oscillate")
        T = (ref[-1] - ref[0]) / (ref.size - 1)
        err = 0.0
        for k in range(8):
            e = []
            for r in ref:
                d = edges[k] - r - k * T / 8
                d = d - T * np.round(d / T)
                e.append(d[np.argmin(np.abs(d))])
            err = max(err, abs(np.mean(e)))
        return err, 1 / T

    diff = [measure.crossings(t, w[f"v(p{k})"] - w[f"v(p{(k + 4) % 8})"]) for k in range(8)]
    outs = [measure.crossings(t, w[f"v(ck{k})"], vdd() / 2) for k in range(8)]
    e_ring, f = worst(diff)
    e_out, _ = worst(outs)
    return e_ring, e_out, f, info


def carry_run(band, d_from, d_to):
    """The running ring at band with the DAC at d_from, switched to d_to at CARRY_T1 (the bits
    driven through 1 kohm with 20 ps edges); p0 - p4 rising crossings."""
    v, e = vdd(), 20e-12
    src = []
    for a, b in zip(decks.bits(d_from, 10), decks.bits(d_to, 10)):
        va, vb = a * v, b * v
        src.append(f"PWL(0 {va} {CARRY_T1:.4e} {va} {CARRY_T1 + e:.4e} {vb})" if a != b else f"{va}")
    w, info = ring_run(f"carry_{d_from}_{d_to}", band, src, CARRY_STOP, ["v(p0)", "v(p4)"])
    return measure.crossings(w["time"], w["v(p0)"] - w["v(p4)"]), info


def carry_kick(band, d_from, d_to):
    """Phase kick of one DAC carry on the running ring: the run with the carry at CARRY_T1
    against the same run with the code held (identical before the carry, so the bias's and
    supply's own settling cancel). Their edges' difference, after the carry has settled, is a
    straight line (the new frequency) whose value at the carry's instant is the kick: the time
    by which the carry moved the ring's edges beyond the frequency step (positive: later)."""
    (ta, ia), (tb, ib) = pmap(lambda dd: carry_run(band, d_from, dd), [d_to, d_from])
    n = min(ta.size, tb.size)
    ta, tb = ta[:n], tb[:n]
    sel = (tb >= CARRY_T1 + CARRY_SETTLE) & (tb <= CARRY_STOP - 0.3e-9)
    pre = (tb > CARRY_T1 - 3e-9) & (tb < CARRY_T1)
    if np.count_nonzero(sel) < 8 or np.count_nonzero(pre) < 4:
        raise BenchError("carry: too few ring edges around the carry")
    k = np.arange(n)
    line = np.polyfit(k[sel], (ta - tb)[sel], 1)
    k1 = np.interp(CARRY_T1, tb, k)
    kick = float(np.polyval(line, k1))
    period = float(np.mean(np.diff(tb[sel])))
    return {"kick": kick, "before": float(np.max(np.abs((ta - tb)[pre]))),
            "ppm": -line[0] / period * 1e6, "f": 1 / period,
            "cpu": ia["cpu_s"] + ib["cpu_s"], "points": ia["timepoints"]}


def bench_blocks():
    c = corner()
    note(f"blocks bench at {c}, vdd = {vdd()} V")
    t_start = time.time()
    for body in ["ring_band"] + BLOCK_BODIES:
        if not (ROOT / "benches" / f"{body}.cir").exists():
            raise BenchError(f"benches/{body}.cir is missing")

    def one(b):
        try:
            return ngrun.run(b, (ROOT / "benches" / f"{b}.cir").read_text(), quiet=True)
        except BenchError as exc:
            return exc
    # the noise estimate (benches/isf.py --quick) beside the block runs
    isf_box = {}
    isf_thread = threading.Thread(target=lambda: isf_box.update(isf_quick()))
    isf_thread.start()
    # the band curves first (the spacing and carry runs need them), the other blocks beside it
    names = ["ring_band"] + BLOCK_BODIES
    outs = dict(zip(names, pmap(one, names)))
    cpu = 0.0
    failed = []
    for b in names:
        out = outs[b]
        if isinstance(out, BenchError):
            note(f"{b}: FAILED: {out}")
            failed.append(b)
            continue
        figs, info = out
        cpu += info["cpu_s"]
        for k, v in figs.items():
            fig(f"{b}_{k}", v)
        note(f"{b}: {info['transistors']} transistors, {info['timepoints']} time points, "
             f"{info['cpu_s']:.1f} s CPU (the last analysis of its deck)")
    if "ring_band" in failed:
        raise BenchError("the band bench failed: " + str(outs["ring_band"]))
    rb = outs["ring_band"][0]
    bands = {b: (rb[f"f_b{b}_lo_ghz"] * 1e9, rb[f"f_b{b}_hi_ghz"] * 1e9) for b in range(16)}
    for b in range(16):
        note(f"band {b:2d}: {bands[b][0]/1e9:.4f} .. {bands[b][1]/1e9:.4f} GHz")
    lo = [bands[b][0] for b in range(16)]
    hi = [bands[b][1] for b in range(16)]
    if min(lo + hi) <= 0:
        raise BenchError("a band did not oscillate in the band bench")
    fig("fmin_ghz", lo[0] / 1e9, "{:.4f}")
    fig("fmax_ghz", hi[15] / 1e9, "{:.4f}")
    ov = [(hi[b] - lo[b + 1]) / max(hi[b] - lo[b], hi[b + 1] - lo[b + 1]) * 100 for b in range(15)]
    fig("overlap_pct", min(ov), "{:.2f}")
    steps = [max(lo[b + 1] / lo[b], hi[b + 1] / hi[b]) * 100 - 100 for b in range(15)]
    fig("band_step_max_pct", max(steps), "{:.2f}")
    fig("band_step_min_pct", min(steps), "{:.2f}")
    span = min((hi[b] / lo[b] - 1) * 100 for b in range(16))
    fig("dac_span_min_pct", span, "{:.2f}")
    fig("dac_span_over_step", span / max(steps), "{:.3f}")
    fig("ratio_top_band_lo", hi[15] / lo[15], "{:.3f}")

    # phase spacing at 4.75 GHz under mismatch, seeds 1..N (seed 0: no mismatch)
    band, dac = code_for(bands, SPACING_F)
    nseeds = int(ngrun.corner_value("mismatch_seeds"))
    res = pmap(lambda s: spacing_one(band, dac, s), range(0, nseeds + 1))
    for s, r in enumerate(res):
        cpu += r[3]["cpu_s"]
    e_sys, e_sys_out, f_sp = res[0][0], res[0][1], res[0][2]
    worst = max(range(1, nseeds + 1), key=lambda s: res[s][0])
    note(f"spacing at band {band} d={dac} ({f_sp/1e9:.4f} GHz): no mismatch {e_sys*1e12:.3f} ps, "
         f"worst seed {worst}: {res[worst][0]*1e12:.3f} ps; {res[0][3]['transistors']} transistors a run")
    # the row judges the eight phases the PHY takes: the buffered outputs ck0..ck7
    worst_out = max(range(1, nseeds + 1), key=lambda s: res[s][1])
    fig("spacing_f_ghz", f_sp / 1e9, "{:.4f}")
    fig("spacing_ring_sys_ps", e_sys * 1e12, "{:.3f}")
    fig("spacing_ring_err_ps", max(r[0] for r in res[1:]) * 1e12, "{:.3f}")
    fig("spacing_ring_seed_worst", worst, "{:d}")
    fig("spacing_sys_ps", e_sys_out * 1e12, "{:.3f}")
    fig("spacing_err_ps", max(r[1] for r in res[1:]) * 1e12, "{:.3f}")
    fig("spacing_seed_worst", worst_out, "{:d}")

    # the DAC's major carry on the running ring, both ways, at the band nearest 4 GHz
    cband, _ = code_for(bands, 4.0e9)
    kicks = {}
    for a, b in ((511, 512), (512, 511)):
        ck = carry_kick(cband, a, b)
        cpu += ck["cpu"]
        kicks[(a, b)] = ck["kick"]
        note(f"carry {a} -> {b} at band {cband} ({ck['f']/1e9:.4f} GHz): kick {ck['kick']*1e12:+.3f} ps, "
             f"step {ck['ppm']:+.1f} ppm, runs identical before it to {ck['before']*1e15:.1f} fs "
             f"({ck['points']} time points a run)")
        fig(f"carry_kick_{a}_{b}_ps", ck["kick"] * 1e12, "{:.3f}")
        fig(f"carry_step_{a}_{b}_ppm", ck["ppm"], "{:.1f}")
    fig("carry_kick_ps", max(abs(v) for v in kicks.values()) * 1e12, "{:.3f}")
    isf_thread.join()
    if isf_box.get("failed"):
        note(f"isf: FAILED: {isf_box['failed']}")
        failed.append("isf")
    cpu += isf_box.get("cpu_s", 0.0)
    note(f"blocks: {cpu/60:.1f} CPU minutes in the simulations, {(time.time()-t_start)/60:.1f} min wall")
    model_figures(lo, hi, isf_box.get("sigma_e_s"))
    if failed:
        raise BenchError("block benches that failed at this corner: " + ", ".join(failed))


def isf_quick():
    """benches/isf.py --quick in its own process: its lines pass through (rj_ps, sigma_e_ps and
    the rest are this bench's figures); returns {'sigma_e_s', 'cpu_s'} or {'failed': why}."""
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "isf.py"), "--quick"],
                       capture_output=True, text=True, cwd=ROOT)
    figs = {}
    for ln in p.stdout.splitlines():
        print(ln, flush=True)
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", ln)
        if m:
            figs[m.group(1)] = m.group(2)
    if p.returncode != 0:
        tail = (p.stderr.strip().splitlines() or ["no message"])[-1]
        return {"failed": f"benches/isf.py --quick exited {p.returncode} ({tail[:200]})"}
    try:
        return {"sigma_e_s": float(figs["sigma_e_ps"]) * 1e-12, "cpu_s": float(figs["isf_cpu_s"])}
    except (KeyError, ValueError) as exc:
        return {"failed": f"benches/isf.py --quick printed no sigma_e_ps or isf_cpu_s ({exc})"}


def model_figures(lo, hi, sigma_e=None):
    """The phase-domain model: this run's fresh fit against model/params/<corner>.json (fails
    beyond model/fit.py's TOL), then the model's figures with the committed parameters. The
    injection check starts from the analog top settled at band 8, d = 512."""
    sys.path.insert(0, str(ROOT))
    from model import check  # noqa: PLC0415
    seed_op()
    base = osc(8, 512, tstop=SETTLE_FIRST, window=SETTLE_WINDOW, tmax=1.25e-12, tag="_settle",
               full=True)
    check.blocks(base, lo, hi, FIG, lambda name, value: fig(name, value, "{:.4g}"), sigma_e)


def main():
    modes = {"blocks": bench_blocks, "loop": bench_loop, "r1": bench_r1}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        print(__doc__)
        return 2
    try:
        modes[sys.argv[1]]()
    except (BenchError, ValueError, OSError) as exc:
        print(f"# FAILED: {exc}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

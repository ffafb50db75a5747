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
RTL = ["rtl/sib_cosim.sv", "rtl/sib_ctrl.sv", "rtl/sib_track.sv"]
JOBS = max(1, int(os.environ.get("SIB_JOBS", "2")))

# The loop run (the plan's measurement definitions and design review R10, R11)
PREROLL = 8           # reference cycles before the step: sync at edge 0, injection from edge 1
AFTER = 40            # reference cycles after the step (e[0] .. e[40])
GAIN_PRE = 256        # pre-roll gear: 1/4 DAC LSB a cycle
GAIN_TRK = 12         # tracking gain: about 0.012 LSB a cycle (the plan's 1.4 MHz figure)
GEAR_CYCLES = 8
LOCK_TOL = 3e-12      # |e| under 3 ps: the hold row's limit
ZERO_CYCLES = 12      # the zero-step run (design review R10, and DJ): cycles watched after the pre-roll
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
            note(f"operating point at d={dac} did not converge: {exc}")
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


def band_search(target):
    """The band near target by bisection at the probe code (short runs from the operating
    point): the highest band at or below target, then the nearer of it and the next.  Up to
    three bands a round, so 16 bands take two rounds."""
    d_probe = min(_OP_CACHE, key=lambda k: abs(k[0] - 512))[0]
    f = {}

    def probe(bands):
        bands = [b for b in sorted(set(bands)) if b not in f and 0 <= b < 16]
        for b, r in zip(bands, pmap(lambda b: osc(b, d_probe)["f"], bands)):
            f[b] = r
            note(f"band {b:2d} at d={d_probe}: {r/1e9:.4f} GHz (short run)")
    lo, hi = 0, 15
    while hi > lo:
        pts = sorted({lo + math.ceil((hi - lo) * i / 4) for i in (1, 2, 3)})
        probe(pts)
        below = [b for b in pts if f[b] <= target]
        above = [b for b in pts if f[b] > target]
        lo = max(below + [lo])
        hi = min([b - 1 for b in above] + [hi])
    probe([lo, lo + 1])
    cands = [b for b in (lo, lo + 1) if b in f]
    return min(cands, key=lambda b: abs(f[b] - target)), f


def start_code(n, tmax):
    """The band and fine-DAC code whose free-running frequency is n·f_ref, on transistors with
    the loop's own loads, at the time step of the runs that use it (a run at 2.5 ps reads
    slower than one at 1.25 ps: the code is measured at each step).

    The band comes from short runs at the probe code (band_search), the first code from the
    chosen band's ends; short runs from the operating point read a few % high, since the bias
    and the ring's supply move for tens of ns. The code itself comes from two settled runs
    at `tmax`: the first from the operating point, long enough for the supply to settle; the
    second at the secant code, from the first's end. From the second's end two short runs
    at the same code, at `tmax` and at FINE_TMAX, give the code at the fine step."""
    target = n / decks.T_REF
    seed_op()
    band, mid = band_search(target)
    # operating points used below, solved one at a time (parallel solves of one code would
    # share a run folder)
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
            "drift_ppm": (b["f"] / b["f_before"] - 1) * 1e6}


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


def calibrate(sc, vvp, n):
    """Zero-pull point, injection strength and the strobe code, on transistors.

    INJ: injection on, tracking off, the edge starting 15 ps early (where the pull is strong
    and nearly linear): it settles where injection balances the known residual drift D of
    the preset code, e_ss = zp - D/beta; the first-order fit of the settling gives beta and
    e_ss.  THR: injection and tracking off, the ring free-running at the start code, each
    reference edge placed so that the ring's crossing falls a chosen time after it: a coarse
    sweep (4 ps steps from 24 ps after to 40 ps before the pulse's centre), then a fine one
    (0.4 ps steps over 2 ps either side of the coarse threshold), at strobe code 32.  The strobe
    code then moves the threshold onto the zero-pull point by the strobe's step per code."""
    t_ring = 1.0 / sc["f_dac"]
    sd = strobe_delays([16, 32, 48])
    zp0 = sd[32]["inj_delay"] + sd[32]["inj_width"] / 2       # first guess: the pulse's centre
    drift = decks.T_REF * (sc["f_dac"] - n / decks.T_REF) / sc["f_dac"]
    ncal = 12
    coarse = np.arange(24, -40.1, -4) * 1e-12

    def go(j):
        name, edges, ovr = j
        w, _ = loop_run(name, sc, vvp, edges, edges[-1] + 1.6e-9, 32, gains=(0, 0),
                        inj_override=ovr)
        return decisions(w, edges, t_ring)
    (e_a, _), (e_c, early_c) = pmap(go, [("cal_inj", ref_edges(t_ring, zp0, -15e-12, ncal), None),
                                         ("cal_thr", probe_edges(t_ring, zp0, coarse), 0)])
    note("cal_inj e_abs (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_a))
    note("cal_thr e_abs (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_c))
    note("cal_thr early:      " + " ".join(str(int(x)) for x in early_c))
    thr_c, res_c = threshold(e_c, early_c)
    # The free-running ring's crossings stray from the plan (a start transient of ~15 ps over
    # the first edges, then the start code's residual drift: tt run of the first cut of this
    # sweep); the stray of each crossing is the same in every probe run from the same start,
    # so the fine probes are placed against the coarse run's measured crossings.
    stray = np.nan_to_num(e_c - (zp0 + coarse))
    fine = thr_c - zp0 + np.linspace(2.0, -2.0, 11) * 1e-12 - stray[:11]
    e_f, early_f = go(("cal_thr_fine", probe_edges(t_ring, zp0, fine), 0))
    note("cal_thr_fine e_abs (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_f))
    note("cal_thr_fine early:      " + " ".join(str(int(x)) for x in early_f))
    thr, res = threshold(np.concatenate([e_c, e_f]), np.concatenate([early_c, early_f]))
    beta, e_ss = measure.fit_first_order(e_a[1:])
    zp = e_ss + drift / beta
    step = (sd[48]["strobe_delay"] - sd[16]["strobe_delay"]) / 32
    if not step > 0:
        raise BenchError(f"strobe delay does not rise with the code (step {step*1e12:.3f} ps)")
    code = int(round(32 + (zp - thr) / step))
    if not 0 <= code <= 63:
        raise BenchError(f"the strobe trim cannot reach the zero-pull point: code {code} "
                         f"(threshold {thr*1e12:.2f} ps at code 32, zero-pull {zp*1e12:.2f} ps)")
    return {"zp": zp, "beta": beta, "thr32": thr, "strobe_step": step, "strobe": code,
            "drift": drift, "e_inj": e_a, "thr_res": res, "thr_res_coarse": res_c,
            "pulse_centre": zp0}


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
    t_ring = 1.0 / sc["f_dac"]
    zp = cal["zp"]
    step = decks.T_REF / n / 12.0                 # 30 degrees of the output period
    ncyc = PREROLL + AFTER + 2
    main_edges = ref_edges(t_ring, zp, 0.0, ncyc, PREROLL, step)
    zero_edges = ref_edges(t_ring, zp, 0.0, PREROLL + ZERO_CYCLES + 2)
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
        w, info = loop_run(name, sc, VVP[0], edges, edges[-1] + 1e-9, cal["strobe"], tmax=h,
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

BLOCK_BODIES = ["ring_inj", "pulsegen", "divider", "counter", "bbpd", "outbuf", "bias", "finedac"]


def bench_blocks():
    c = corner()
    note(f"blocks bench at {c}, vdd = {vdd()} V")
    # One settled run (the bias and the ring's supply move for tens of ns after the ring
    # starts); every band and code then starts from its end.
    seed_op()
    base = osc(8, 512, tstop=SETTLE_FIRST, window=SETTLE_WINDOW, tmax=1.25e-12, tag="_settle",
               full=True)
    note(f"band 8 d=512: {base['f']/1e9:.5f} GHz settled ({base['f_before']/1e9:.5f} the window before)")
    codes = [(b, d) for b in range(16) for d in (0, 1023)]
    res = dict(zip(codes, pmap(lambda bd: osc(*bd, state=base["snap"], tstop=8e-9, window=3e-9,
                                              tmax=2e-12)["f"], codes)))
    lo = [res[(b, 0)] for b in range(16)]
    hi = [res[(b, 1023)] for b in range(16)]
    for b in range(16):
        note(f"band {b:2d}: {lo[b]/1e9:.4f} .. {hi[b]/1e9:.4f} GHz")
    fig("fmin_ghz", lo[0] / 1e9, "{:.4f}")
    fig("fmax_ghz", hi[15] / 1e9, "{:.4f}")
    ov = [(hi[b] - lo[b + 1]) / min(hi[b] - lo[b], hi[b + 1] - lo[b + 1]) * 100 for b in range(15)]
    fig("overlap_pct", min(ov), "{:.2f}")
    steps = [(lo[b + 1] / lo[b] - 1) * 100 for b in range(15)]
    fig("band_step_max_pct", max(steps), "{:.2f}")
    fig("band_step_min_pct", min(steps), "{:.2f}")
    fig("dac_span_min_pct", min((hi[b] / lo[b] - 1) * 100 for b in range(16)), "{:.2f}")
    fig("ratio_top_band_lo", hi[15] / lo[15], "{:.3f}")
    for body in BLOCK_BODIES:
        p = ROOT / "benches" / f"{body}.cir"
        if not p.exists():
            raise BenchError(f"benches/{body}.cir is missing")
    def one(b):
        try:
            return ngrun.run(b, (ROOT / "benches" / f"{b}.cir").read_text(), quiet=True)
        except BenchError as exc:
            return exc
    outs = pmap(one, BLOCK_BODIES)
    failed = []
    for b, out in zip(BLOCK_BODIES, outs):
        if isinstance(out, BenchError):
            note(f"{b}: FAILED: {out}")
            failed.append(b)
            continue
        figs, info = out
        for k, v in figs.items():
            fig(f"{b}_{k}", v)
        note(f"{b}: {info['transistors']} transistors, {info['timepoints']} time points, "
             f"{info['cpu_s']:.1f} s CPU (the last analysis of its deck)")
    if failed:
        raise BenchError("block benches that failed at this corner: " + ", ".join(failed))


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

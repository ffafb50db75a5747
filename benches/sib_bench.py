#!/usr/bin/env python3
"""siblingphase's command benches `blocks` and `loop`: one script, run by signoff once per corner.

    python3 benches/sib_bench.py blocks    every block on transistors at the corner
    python3 benches/sib_bench.py loop      what the loop needs, then the whole transistor loop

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
       "rtl/sib_track.sv", "rtl/sib_lockdet.sv", "rtl/sib_sync.sv"]
JOBS = max(1, int(os.environ.get("SIB_JOBS", "2")))

# The loop run (the plan's measurement definitions and design review R10, R11)
PREROLL = 8           # reference cycles before the step: sync at edge 0, injection from edge 1
AFTER = 40            # reference cycles after the step (e[0] .. e[40])
GAIN_PRE = 256        # pre-roll gear: 1/4 DAC LSB a cycle
GAIN_TRK = 12         # tracking gain: about 0.012 LSB a cycle (the plan's 1.4 MHz figure)
GEAR_CYCLES = 8
LOCK_TOL = 3e-12      # |e| under 3 ps: the hold row's limit
ZERO_CYCLES = 20      # the zero-step run (design review R10): cycles watched after the pre-roll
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


def start_code(n):
    """The band and fine-DAC code whose free-running frequency is n·f_ref, on transistors with
    the loop's own loads.

    Every band at mid-code and the chosen band at both ends of the DAC come from short runs
    started at the operating point: they choose the band and the first code, but they read
    a few % high, since the bias and the ring's supply move for tens of ns after the ring
    starts. The code itself comes from two settled runs: the first, from the operating
    point, long enough for the supply to settle; the second, at the secant code, started
    from the first's end. The second's end is the loop runs' starting state."""
    target = n / decks.T_REF
    seed_op()
    mid = [r["f"] for r in pmap(lambda b: osc(b, 512), range(16))]
    for b, f in enumerate(mid):
        note(f"band {b:2d} at d=512: {f/1e9:.4f} GHz (short run)")
    below = [b for b in range(16) if mid[b] <= target]
    k = max(below) if below else 0
    cands = [b for b in (k, k + 1) if b < 16]
    band = min(cands, key=lambda b: abs(mid[b] - target))
    f0, f1 = [r["f"] for r in pmap(lambda d: osc(band, d), [0, 1023])]
    note(f"band {band}: {f0/1e9:.4f} GHz at d=0, {f1/1e9:.4f} GHz at d=1023 (short runs)")
    slope = (f1 - f0) / 1023
    d1 = int(min(1023, max(0, round((target - f0) / slope))))
    a = osc(band, d1, tstop=SETTLE_FIRST, window=SETTLE_WINDOW, tmax=1.25e-12, tag="_settle",
            full=True)
    note(f"band {band} d={d1}: {a['f']/1e9:.5f} GHz settled ({a['f_before']/1e9:.5f} the window before)")
    d2 = int(min(1023, max(0, round(d1 + (target - a["f"]) / slope))))
    if d2 == d1:
        d2 = d1 + (1 if d1 < 1023 else -1)
    b = osc(band, d2, state=a["snap"], tstop=SETTLE_NEXT, window=SETTLE_WINDOW, tmax=1.25e-12,
            tag="_settle2", full=True)
    note(f"band {band} d={d2}: {b['f']/1e9:.5f} GHz settled ({b['f_before']/1e9:.5f} the window before)")
    kf = (b["f"] - a["f"]) / (d2 - d1)                   # Hz per LSB, local
    if not kf > 0:
        raise BenchError(f"the frequency did not rise with the DAC code between d={d1} and d={d2}")
    d_star = d2 + (target - b["f"]) / kf
    if not 0 <= d_star <= 1023:
        raise BenchError(f"{n} x f_ref = {target/1e9:.3f} GHz is outside band {band}'s DAC range "
                         f"(code {d_star:.1f})")
    d_int = int(round(d_star))
    f_int = b["f"] + (d_int - d2) * kf
    return {"band": band, "d_star": d_star, "dac": d_int, "f_dac": f_int, "hz_per_lsb": kf,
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


LOOP_SAVE = (["v(xtop.p0)", "v(xtop.p4)", "v(xtop.inj)", "v(xtop.win)", "v(xtop.strobe)", "v(ref)",
              "v(early)", "v(inj_en)", "v(sync)",
              "i(vdd)"] + [f"v(ck{k})" for k in range(8)] + [f"v(d{i})" for i in range(10)])


def loop_run(name, sc, vvp, edges, tstop, strobe, gains=(GAIN_PRE, GAIN_TRK), inj_override=None,
             save=LOOP_SAVE):
    folder_name = name
    plus = {"band": sc["band"], "dac": sc["dac"], "strobe": strobe, "ratio": ratio(),
            "gain_pre": gains[0], "gain_trk": gains[1], "gear_cycles": GEAR_CYCLES, "sync_cycles": 1}
    state = {k: v for k, v in sc["snap"].items() if k.startswith("xtop.")}  # codes: the controller's
    body = decks.loop_body(vdd(), edges, tstop, plus, state, save,
                           inj_override=inj_override)
    # the controller's compiled image goes beside the deck (d_cosim runs it from there)
    figs, info = ngrun.run(folder_name, body, extra_includes=TOP, quiet=False,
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


def calibrate(sc, vvp, n):
    """Zero-pull point, injection strength and the strobe code, on transistors.

    INJ: injection on, tracking off, the edge starting 15 ps early (where the pull is strong
    and nearly linear): it settles where injection balances the known
    residual drift D of the preset code, e_ss = zp - D/beta; the first-order fit of the
    settling gives beta and e_ss.  THR: injection and tracking off, the DAC a few LSB fast,
    so the free-running edge walks earlier by about 2 ps a cycle, from 20 ps after the pulse's
    centre to 20 ps before it, across the detector's threshold at strobe code 32: the threshold is the crossing time halfway between the last
    cycle decided late and the first decided early.  The strobe code then moves the
    threshold onto the zero-pull point by the strobe's step per code."""
    t_ring = 1.0 / sc["f_dac"]
    sd = strobe_delays([16, 32, 48])
    zp0 = sd[32]["inj_delay"] + sd[32]["inj_width"] / 2       # first guess: the pulse's centre
    drift = decks.T_REF * (sc["f_dac"] - n / decks.T_REF) / sc["f_dac"]
    lsb_ps = decks.T_REF * sc["hz_per_lsb"] / sc["f_dac"]      # edge walk per cycle per LSB
    walk = 2e-12
    d_thr = int(round(walk / lsb_ps))
    ncal = 12
    nthr = 20
    sc_thr = dict(sc)
    sc_thr["dac"] = min(1023, sc["dac"] + d_thr)
    jobs = [("cal_inj", sc, ref_edges(t_ring, zp0, -15e-12, ncal), None),
            ("cal_thr", sc_thr, ref_edges(t_ring, zp0, 20e-12, nthr), 0)]

    def go(j):
        name, scx, edges, ovr = j
        w, info = loop_run(name, scx, vvp, edges, edges[-1] + 1e-9, 32, gains=(0, 0),
                           inj_override=ovr)
        e = measure.phase_errors(measure.crossings(w["time"], w["v(xtop.p0)"] - w["v(xtop.p4)"]),
                                 np.array(edges), 0.0, t_ring)
        early = measure.sample_at(w["time"], w["v(early)"], np.array(edges) + 1.5e-9) > vdd() / 2
        return e, early
    (e_a, _), (e_b, early_b) = pmap(go, jobs)
    note("cal_inj e_abs (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_a))
    note("cal_thr e_abs (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_b))
    note("cal_thr early:      " + " ".join(str(int(x)) for x in early_b))
    beta, e_ss = measure.fit_first_order(e_a[1:])
    zp = e_ss + drift / beta
    flips = [k for k in range(1, nthr) if early_b[k] and not early_b[k - 1]]
    if len(flips) != 1 or np.isnan(e_b[flips[0] - 1:flips[0] + 1]).any():
        raise BenchError("the threshold sweep did not cross the detector's threshold once "
                         f"(decisions {''.join(str(int(x)) for x in early_b)})")
    k = flips[0]
    thr = float((e_b[k - 1] + e_b[k]) / 2)
    step = (sd[48]["strobe_delay"] - sd[16]["strobe_delay"]) / 32
    if not step > 0:
        raise BenchError(f"strobe delay does not rise with the code (step {step*1e12:.3f} ps)")
    code = int(round(32 + (zp - thr) / step))
    if not 0 <= code <= 63:
        raise BenchError(f"the strobe trim cannot reach the zero-pull point: code {code} "
                         f"(threshold {thr*1e12:.2f} ps at code 32, zero-pull {zp*1e12:.2f} ps)")
    return {"zp": zp, "beta": beta, "thr32": thr, "strobe_step": step, "strobe": code,
            "drift": drift, "e_inj": e_a, "e_thr": e_b, "thr_res": abs(e_b[k - 1] - e_b[k])}


def loop_metrics(w, edges, k_step, zp, t_ring):
    """The plan's figures over the 40 cycles after the step."""
    e_all = edge_errors(w, edges, zp, t_ring)
    e = e_all[k_step:k_step + AFTER + 1]
    t = w["time"]
    r16, r40 = edges[k_step + 16], edges[k_step + AFTER]
    dj = 0.0
    per = decks.T_REF / ratio()
    for k in range(8):
        v = w[f"v(ck{k})"]
        for rising in (True, False):
            dj = max(dj, measure.tie_pp(measure.crossings(t, v, vdd() / 2, rising), r16, r40, per))
    p = measure.mean_power(t, -w["i(vdd)"], vdd(), r16, r40)
    return e_all, e, dj, p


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


LOOP_CORNERS = ("tt",)


def bench_loop():
    n = ratio()
    c = corner()
    note(f"loop bench at {c}, N = {n}, vdd = {vdd()} V")
    if c not in LOOP_CORNERS:
        # Not a silent skip: the rows of this corner fail with this reason and stand in
        # signoff/pending until the loop is brought up here.
        raise BenchError(f"the whole loop is not run at {c} yet: the first cut locks at tt only; "
                         f"lock, hold and DJ at {c} stay pending")
    t_start = time.time()
    sc = start_code(n)
    fig("start_band", sc["band"])
    fig("start_dac", sc["d_star"], "{:.2f}")
    fig("dac_lsb_ppm", sc["hz_per_lsb"] / (n / decks.T_REF) * 1e6, "{:.1f}")
    fig("start_settle_ppm", sc["drift_ppm"], "{:.0f}")
    work = ngrun.run_folder("rtl")
    vvp = compile_rtl(work)
    cal = calibrate(sc, vvp, n)
    fig("beta", cal["beta"], "{:.3f}")
    fig("zero_pull_ps", cal["zp"] * 1e12, "{:.2f}")
    fig("strobe_code", cal["strobe"])
    fig("strobe_step_ps", cal["strobe_step"] * 1e12, "{:.3f}")
    fig("threshold_code32_ps", cal["thr32"] * 1e12, "{:.2f}")
    fig("threshold_resolution_ps", cal["thr_res"] * 1e12, "{:.2f}")
    t_ring = 1.0 / sc["f_dac"]
    zp = cal["zp"]
    step = decks.T_REF / n / 12.0                 # 30 degrees of the output period
    ncyc = PREROLL + AFTER + 2
    runs = [("loop_main", ref_edges(t_ring, zp, 0.0, ncyc, PREROLL, step), PREROLL)]
    if c == "tt":
        runs.append(("loop_zero", ref_edges(t_ring, zp, 0.0, PREROLL + ZERO_CYCLES + 2), PREROLL))
        for i, ph in enumerate((0.0, 0.25, 0.5, 0.75)):
            e0 = ((ph + 0.5) % 1.0 - 0.5) * t_ring          # starting ring phase against ref_1 + zp
            runs.append((f"loop_r1_{i}", ref_edges(t_ring, zp, e0, 4), None))

    def go(r):
        name, edges, k = r
        w, info = loop_run(name, sc, vvp, edges, edges[-1] + 1e-9, cal["strobe"])
        return name, edges, k, w, info
    results = pmap(go, runs, jobs=min(len(runs), max(JOBS, 2)))
    for name, edges, k, w, info in results:
        if name == "loop_main":
            e_all, e, dj, p = loop_metrics(w, edges, k, zp, t_ring)
            note("e[k] after the step (ps): " + " ".join(f"{x*1e12:.2f}" for x in e))
            note("pre-roll e (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_all[:k]))
            codes = dac_codes(w, np.array(edges[:k + AFTER]) + 3e-9)
            note("DAC codes: " + " ".join(str(x) for x in codes))
            pre = codes[1:k]
            fig("preroll_dac_reversals", int(np.sum(np.diff(np.sign(np.diff(pre[pre > 0]))) != 0))
                if pre.size > 2 else 0)
            fig("lock_cycles", measure.lock_cycles(e, LOCK_TOL))
            fig("phase_err_ps", float(np.nanmax(np.abs(e[16:AFTER + 1]))) * 1e12
                if not np.isnan(e[16:]).any() else float("nan"), "{:.3f}")
            fig("dj_pp_ps", dj * 1e12, "{:.3f}")
            fig("power_mw", p * 1e3, "{:.3f}")
            fig("loop_transistors", info["transistors"])
            fig("loop_timepoints", info["timepoints"])
            fig("loop_cpu_s", info["cpu_s"], "{:.0f}")
            np.savez(ngrun.run_folder("loop_result") / "loop_main.npz", t=w["time"][::4],
                     p0=w["v(xtop.p0)"][::4], p4=w["v(xtop.p4)"][::4], e=e_all,
                     edges=np.array(edges), k_step=k, zp=zp)
        elif name == "loop_zero":
            e_all = edge_errors(w, edges, zp, t_ring)
            e = e_all[k:k + ZERO_CYCLES + 1]
            note("zero-step e (ps): " + " ".join(f"{x*1e12:.2f}" for x in e))
            fig("zero_step_err_ps", float(np.nanmax(np.abs(e))) * 1e12 if not np.isnan(e).any()
                else float("nan"), "{:.3f}")
        else:
            fc = first_pulse_cycles(w, edges)
            FIG.setdefault("_r1", []).append(fc)
    if "_r1" in FIG:
        fig("first_pulse_cycles_worst", max(FIG["_r1"]))
    note(f"loop bench wall time {time.time() - t_start:.0f} s")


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
    model_figures(base, lo, hi)
    if failed:
        raise BenchError("block benches that failed at this corner: " + ", ".join(failed))


def model_figures(base, lo, hi):
    """The phase-domain model: this run's fresh fit against model/params/<corner>.json (fails
    beyond model/fit.py's TOL), then the model's figures with the committed parameters."""
    sys.path.insert(0, str(ROOT))
    from model import check  # noqa: PLC0415
    check.blocks(base, lo, hi, FIG, lambda name, value: fig(name, value, "{:.4g}"))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "loop"):
        print(__doc__)
        return 2
    try:
        bench_blocks() if sys.argv[1] == "blocks" else bench_loop()
    except (BenchError, ValueError, OSError) as exc:
        print(f"# FAILED: {exc}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

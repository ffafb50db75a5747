"""The loop runs' deck, the reference edges and the calibration: zero-pull point, injection strength, strobe code."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from benches import decks, measure, ngrun
from benches.common import (GAIN_PRE, GAIN_TRK, GEAR_CYCLES, LOOP_TMAX, ROOT, RTL, TOP, note,
                            pmap, ratio, vdd)
from benches.ngrun import BenchError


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
THR_ONE = np.arange(7, -7.1, -2) * 0.125e-12  # the one sweep: 8 probes 0.25 ps apart, 0.875 ps
                                              # either side of the committed threshold (the probes
                                              # land about 0.5 ps early and stray up to 0.35 ps
                                              # more a probe; the threshold lies 0.4-0.7 ps under
                                              # the committed)


def sweep(go, t_ring, zp0, name, offsets):
    """One probe run of the threshold (crossings `offsets` after ref + zp0), its readings
    noted: (crossings, early decisions)."""
    e, early = go((name, probe_edges(t_ring, zp0, offsets), 0))
    note(f"{name} e_abs (ps): " + " ".join(f"{x*1e12:.2f}" for x in e))
    note(f"{name} early:      " + " ".join(str(int(x)) for x in early))
    return e, early


def fine_threshold(go, t_ring, zp0, coarse, e_c, early_c):
    """The coarse sweep's threshold, then the fine sweep across its gap: (threshold,
    resolution) of both together and of the coarse sweep alone."""
    thr_c, res_c = threshold(e_c, early_c)
    # The free-running ring's crossings stray from the plan (a start transient of ~15 ps over
    # the first edges, then the start code's residual drift: tt run of the first cut of this
    # sweep); the stray of each crossing is the same in every probe run from the same start,
    # so the fine probes are placed against the coarse run's measured crossings.
    step_c = abs(coarse[0] - coarse[1])
    nf = int(round(step_c / THR_FINE_STEP)) + 1
    stray = np.nan_to_num(e_c - (zp0 + coarse))
    fine = thr_c - zp0 + np.linspace(step_c / 2, -step_c / 2, nf) - stray[:nf]
    e_f, early_f = sweep(go, t_ring, zp0, "cal_thr_fine", fine)
    thr, res = threshold(np.concatenate([e_c, e_f]), np.concatenate([early_c, early_f]))
    return thr, res, thr_c, res_c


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
    the strobe's step per code.

    With the committed parameters the threshold comes from one sweep (THR_ONE) centred on
    their threshold at code 32; only where its decisions do not change do the coarse and fine
    sweeps above follow."""
    t_ring = 1.0 / sc["f_dac"]
    sd = strobe_delays([16, 32, 48])
    zp0 = sd[32]["inj_delay"] + sd[32]["inj_width"] / 2       # first guess: the pulse's centre
    drift = decks.T_REF * (sc["f_dac"] - n / decks.T_REF) / sc["f_dac"]
    ncal = 12
    p = sc.get("params")
    thr_p = float(p["threshold_code32_s"]) if p and "threshold_code32_s" in p else None
    if thr_p is not None:
        first = thr_p - zp0 + THR_ONE
        note(f"cal_thr: one sweep centred on the committed threshold {thr_p*1e12:.2f} ps "
             f"({len(first)} probes, {abs(THR_ONE[1]-THR_ONE[0])*1e12:.2f} ps apart)")
    else:
        first = THR_WIDE

    def go(j):
        name, edges, ovr = j
        # a probe run ends after its last decision (read 1.5 ns after the edge); the injection
        # run after its last edge's next ring crossing (about zp + T)
        tail = 1.6e-9 if ovr is not None else 0.6e-9
        w, _ = loop_run(name, sc, vvp, edges, edges[-1] + tail, 32, gains=(0, 0),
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
             ("cal_thr", probe_edges(t_ring, zp0, first), 0)])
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

    def flips(e, early):
        seen = early[~np.isnan(e)]
        return seen.any() and not seen.all()
    if thr_p is not None and flips(e_c, early_c):
        thr, res = threshold(e_c, early_c)
        thr_c, res_c = thr, res
    else:
        if thr_p is not None:
            note("cal_thr: the decisions do not change across the one sweep (the flip lies "
                 "outside it): the coarse sweep centred on the committed threshold follows")
            coarse = thr_p - zp0 + THR_NEAR
            e_c, early_c = sweep(go, t_ring, zp0, "cal_thr_near", coarse)
        else:
            coarse = first
        if coarse is not THR_WIDE and not flips(e_c, early_c):
            note("cal_thr: the decisions do not change across the centred sweep (the flip lies "
                 "outside it): the wide sweep follows")
            coarse = THR_WIDE
            e_c, early_c = sweep(go, t_ring, zp0, "cal_thr_wide", coarse)
        thr, res, thr_c, res_c = fine_threshold(go, t_ring, zp0, coarse, e_c, early_c)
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


VVP = [None]

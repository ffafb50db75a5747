"""The loop bench: start code, calibration, then the loop run on transistors (zero step, then a phase step)."""

import os
import time

import numpy as np

from benches import decks, measure, ngrun
from benches.calibrate import VVP, calibrate, compile_rtl, dac_codes, edge_errors, loop_run, ref_edges
from benches.common import (AFTER, CPU, FINE_TMAX, LOCK_TOL, LOOP_TMAX, PREROLL, RUN_TAIL,
                            STEP_EDGE, ZERO_CYCLES, corner, fig, jobs, note, pmap, ratio, vdd)
from benches.ngrun import BenchError
from benches.r1 import first_pulse_cycles, r1_go, r1_jobs
from benches.startcode import start_code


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


def model_step(e, codes, sc, zp):
    """model_agreement: the model with this corner's committed parameters, started from the
    transistor e at the step, its ring frequency cycle by cycle from the run's DAC codes (the
    frequency at the start code measured on transistors, the code's step from the start-code
    runs), against the transistor e[k] after the step."""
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
    """Start code, calibration, then the loop run at LOOP_TMAX: its zero-step window, edges
    PREROLL .. PREROLL + ZERO_CYCLES in lock from the pre-roll (zero-step error, C8's figures
    and DJ), then the phase step at STEP_EDGE (lock, hold, power, DJ over cycles 16-40), and at
    tt the four-phase R1 runs. SIB_STEP_COMPARE=1 adds the code at FINE_TMAX and the loop run
    there, and prints how far its e[k] lies from the LOOP_TMAX run's (design review L6)."""
    n = ratio()
    c = corner()
    compare = os.environ.get("SIB_STEP_COMPARE") == "1"
    note(f"loop bench at {c}, N = {n}, vdd = {vdd()} V, loop runs at {LOOP_TMAX*1e12:.2f} ps")
    t_start = time.time()
    sc = start_code(n, LOOP_TMAX, fine=compare)
    fig("start_band", sc["band"])
    fig("start_dac", sc["d_star"], "{:.2f}")
    if compare:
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
    # edges 0 .. STEP_EDGE + AFTER (the last one is e[40]'s and closes the DJ window); the free
    # ring starts where it sits in lock, its own phase the crossing's shift after zp (started
    # at zp, its first pulsed crossing read the whole shift as an error and the pre-roll gear
    # moved the DAC: design review R10)
    main_edges = ref_edges(t_ring, zp, cal["shift"], STEP_EDGE + AFTER + 1, STEP_EDGE, step)
    runs = [("loop_main", main_edges, LOOP_TMAX, sc["dac"])]
    if compare:
        runs.append(("loop_main_fine", main_edges, FINE_TMAX, sc["dac_fine"]))

    # design review R1 at tt, four starting phases: the loop run's own start (the ring
    # crossing_shift, 3-5 ps, after ref_1 + zp: R1's phase 0 within a few degrees) is one;
    # the other three are short runs that share the pool with the long ones
    r1 = r1_jobs(sc, t_ring, zp, (0.25, 0.5, 0.75), (0.0,)) if c == "tt" else []

    def go(r):
        if len(r) == 6:                       # an R1 job
            return r[0], r1_go(r), None
        name, edges, h, dac = r
        w, info = loop_run(name, sc, VVP[0], edges, edges[-1] + RUN_TAIL, cal["strobe"], tmax=h,
                           dac=dac)
        return name, w, info
    out = pmap(go, runs + r1, max(jobs(), len(runs)))
    res = {name: (w, info) for name, w, info in out if info is not None}
    r1_res = [w for name, w, info in out if info is None]

    w, info = res["loop_main"]
    k = STEP_EDGE
    e_all = edge_errors(w, main_edges, zp, t_ring)
    e = e_all[k:k + AFTER + 1]
    note("e[k] after the step (ps): " + " ".join(f"{x*1e12:.2f}" for x in e))
    note("pre-roll e (ps): " + " ".join(f"{x*1e12:.2f}" for x in e_all[:PREROLL]))
    codes = dac_codes(w, np.array(main_edges[:k + AFTER]) + 3e-9)
    note("DAC codes: " + " ".join(str(x) for x in codes))
    pre = codes[1:PREROLL]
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
    note(f"loop_main: {info['cpu_s']:.0f} s CPU; every other run of the bench: "
         f"{CPU['s'] - info['cpu_s']:.0f} s CPU")
    np.savez(ngrun.run_folder("loop_result") / "loop_main.npz", t=w["time"][::4],
             p0=w["v(xtop.p0)"][::4], p4=w["v(xtop.p4)"][::4], e=e_all,
             edges=np.array(main_edges), k_step=k, zp=zp)

    # the zero-step window: edges PREROLL .. PREROLL + ZERO_CYCLES of the same run, in lock
    # from the pre-roll, all before the step's edge
    z0, z1 = PREROLL, PREROLL + ZERO_CYCLES
    ez = e_all[z0:z1 + 1]
    note("zero-step e (ps): " + " ".join(f"{x*1e12:.2f}" for x in ez))
    fig("zero_step_err_ps", float(np.nanmax(np.abs(ez))) * 1e12 if not np.isnan(ez).any()
        else float("nan"), "{:.3f}")
    dj, edge = dj_worst(w, main_edges[z0], main_edges[z1])
    c8_edge, c8_inj, c8_rest = dj_by_cycle(w, main_edges[z0], main_edges[z1],
                                           np.array(main_edges[:k]) + zp)
    note(f"DJ by output cycle (zero-step window, design review C8): the injected cycle's worst "
         f"edge {c8_edge} {c8_inj*1e12:+.3f} ps from its mean (negative: early); every other "
         f"cycle's mean within {c8_rest*1e12:.3f} ps peak-to-peak")
    fig("dj_inj_cycle_err_ps", abs(c8_inj) * 1e12, "{:.3f}")
    fig("dj_other_cycles_pp_ps", c8_rest * 1e12, "{:.3f}")
    note(f"DJ of the zero-step window at {LOOP_TMAX*1e12:.2f} ps, reference cycles {z0}-{z1} "
         f"({ZERO_CYCLES * n} output cycles, in lock from the pre-roll): {dj*1e12:.3f} ps ({edge})")
    # The short in-lock window misses the slow wander of the edge while the DAC toggles between
    # two codes (ss, commit d238bf4: 3.93 ps there against 5.18 ps over cycles 16-40 of the step
    # run), so the figure is the larger of the two; the step run at 2.5 ps read within 0.05 ps
    # of the same run at 1.25 ps at tt (design review L6).
    if dj_main > dj:
        dj, edge = dj_main, edge_main + f" (after the step at {LOOP_TMAX*1e12:.2f} ps, cycles 16-40)"
    else:
        edge += f" (zero-step window at {LOOP_TMAX*1e12:.2f} ps)"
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

    if c == "tt":
        w, _ = res["loop_main"]
        r1_res.append((cal["shift"] / t_ring, 0.0, first_pulse_cycles(w, main_edges)))
        note("R1 first pulse (cycles after injection enable): " + ", ".join(
            f"{ph*360:.0f} deg {cyc:g}" for ph, _, cyc in sorted(r1_res)))
        fig("first_pulse_cycles_worst", max(x[2] for x in r1_res))
    fig("loop_cpu_s", CPU["s"], "{:.0f}")
    fig("loop_wall_s", time.time() - t_start, "{:.0f}")

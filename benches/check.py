"""The blocks bench's part of the model: a fresh fit against the committed parameters, then the figures."""

import time

from benches import decks, fit, measure, ngrun
from benches.common import CPU, SETTLE_WINDOW, TOP, ratio, vdd
from benches.ngrun import BenchError
from benches.startcode import op_state, osc, seed_op
from model import figures, params

# the check's settled start: from the operating point, then at the walk's step from its end
PRE_STOP, PRE_TMAX = 16e-9, 2.5e-12   # the bias and the DAC's filter settle; the loop's step
FIN_STOP = 6e-9                       # at fit.TMAX: the frequency over its last SETTLE_WINDOW


def settled_start(band=8, dac=512):
    """The analog top settled at one code, as startcode.osc returns it (f, snap, ...): the run
    from the operating point (with a kick on the ring) at PRE_TMAX writes only its last 50 ps,
    whose last point starts the run at fit.TMAX. Adds 'cpu_s', the CPU of both runs (and of
    any operating point they needed) as common.CPU counts it."""
    cpu0 = CPU["s"]
    seed_op()
    st = op_state(dac)
    st.update(decks.kick(st["xtop.vring"]))
    name = f"osc_b{band}_d{dac}_presettle"
    body = decks.osc_body(vdd(), band, dac, ratio(), st, None, tstop=PRE_STOP, tmax=PRE_TMAX,
                          tstart=PRE_STOP - 50e-12)
    _, info = ngrun.run(name, body, extra_includes=TOP, quiet=True)
    pre = measure.last_state(measure.read_raw(info["folder"] / "osc.raw"))
    if not pre:
        raise BenchError(f"{name}: no state at its end")
    base = osc(band, dac, state=pre, tstop=FIN_STOP, window=SETTLE_WINDOW, tmax=fit.TMAX,
               tag="_settle", full=True)
    base["cpu_s"] = CPU["s"] - cpu0
    return base


def compare(committed, fresh):
    """Differences of a fresh fit from the committed parameters, each against fit.TOL:
    a list of (name, relative difference, tolerance)."""
    rows = []
    for key in ("band_lo_hz", "band_hi_hz"):
        for b, (a, f) in enumerate(zip(committed[key], fresh[key])):
            rows.append((f"{key[:7]}_{b}", abs(f / a - 1), fit.TOL["band_hz_rel"]))
    if "beta_check" in fresh:
        rows.append(("beta_check", abs(fresh["beta_check"] / committed["beta_check"] - 1),
                     fit.TOL["beta_rel"]))
    if "strobe_step_s" in fresh:
        d = committed["strobe_delay_s"]
        step = (d[-1] - d[0]) / (committed["strobe_codes"][-1] - committed["strobe_codes"][0])
        rows.append(("strobe_step", abs(fresh["strobe_step_s"] / step - 1), fit.TOL["strobe_step_rel"]))
    if "bias_settle_s" in fresh:
        rows.append(("bias_settle", abs(fresh["bias_settle_s"] / committed["bias_settle_s"] - 1),
                     fit.TOL["bias_settle_rel"]))
    return rows


def blocks(base, lo, hi, figs, out, sigma_e=None):
    """base: the settled band 8, d = 512 run; lo, hi: every band at d = 0 and 1023 (8 ns runs from
    it); figs: the blocks bench's figures so far; out(name, value) prints a figure; sigma_e: the
    detector's random error (s) from the same run's noise estimate (benches/isf.py), which sets
    the tracking bandwidth's decision noise (None: no estimate, the bandwidth is not told)."""
    corner = fit.ngrun.corner_name()
    committed = params.load(corner)
    fresh = {"band_lo_hz": lo, "band_hi_hz": hi}
    beta, _, info = fit.beta_check(base, committed["beta_check_xc_s"])
    fresh["beta_check"] = beta
    if "pulsegen_strobe_step_ps" in figs:
        fresh["strobe_step_s"] = figs["pulsegen_strobe_step_ps"] * 1e-12
    if "bias_settle_ns" in figs and "bias_settle_iring_ns" in figs:
        fresh["bias_settle_s"] = max(figs["bias_settle_ns"], figs["bias_settle_iring_ns"]) * 1e-9
    rows = compare(committed, fresh)
    worst = max(rows, key=lambda r: r[1] / r[2])
    out("model_fit_worst_ratio", worst[1] / worst[2])
    out("model_beta_check", beta)
    bad = [r for r in rows if r[1] > r[2]]
    for name, d, tol in bad:
        print(f"# model: {name} differs from model/params/{corner}.json by {d*100:.2f}% "
              f"(tolerance {tol*100:.1f}%)", flush=True)
    t0 = time.process_time()
    try:
        cs = figures.cold_start(committed)
        rl = figures.relock(committed)
        bw = figures.track_bw(committed, sigmas=(sigma_e,)) if sigma_e else {}
    except ImportError as exc:
        raise BenchError(f"the model's figures need the controller mirror model/ctrl.py: {exc}") from exc
    for f in cs["failures"][:10]:
        print(f"# model cold start: ratio {f[0]} phase {f[1]}: {f[2]}", flush=True)
    for f in rl["failures"][:10]:
        print(f"# model relock: phase {f[0]}: {f[1]}", flush=True)
    out("cold_start_us", float("inf") if cs["failures"] else cs["worst_s"] * 1e6)
    out("cold_start_slips", cs["slips"])
    out("relock_us", float("inf") if rl["failures"] else rl["worst_s"] * 1e6)
    for s, v in bw.items():
        print(f"# model track_bw at sigma_e {s*1e12:.2f} ps (the noise estimate's): {v/1e6:.3f} MHz",
              flush=True)
    if not bw:
        print("# model track_bw: not told, no noise estimate of sigma_e in this run", flush=True)
    out("track_bw_mhz", figures.track_bw_mhz_of(bw))
    ho = figures.handoff_slips(committed)
    out("handoff_slips", ho["slips"])
    out("handoff_margin_ps", ho["margin_s"] * 1e12)
    out("model_cpu_s", time.process_time() - t0 + info["cpu_s"])
    if bad:
        raise BenchError(f"the fresh fit differs from model/params/{corner}.json beyond its tolerance "
                         f"({', '.join(r[0] for r in bad)}): run `make model CORNER={corner}` and commit")

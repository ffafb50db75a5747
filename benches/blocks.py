"""The blocks bench: every block on transistors at the corner, the spacing and carry runs, the noise estimate and the model's check."""

import re
import subprocess
import sys
import threading
import time

from benches import check, fit, ngrun
from benches.carry import carry_kicks
from benches.common import FIG, ROOT, corner, fig, note, pmap, vdd
from benches.mismatch import spacing_one
from benches.ngrun import BenchError

# the longest decks first, so that the pool's two runs end together
BLOCK_BODIES = ["bias", "divider", "counter", "ring_inj", "finedac_step", "bbpd", "pulsegen", "outbuf",
                "finedac"]
SPACING_F = 4.75e9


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
             f"{info['cpu_s']:.1f} s CPU")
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
    for (a, b), ck in carry_kicks(cband, [(511, 512), (512, 511)]).items():
        cpu += ck["cpu"]
        kicks[(a, b)] = ck["kick"]
        note(f"carry {a} -> {b} at band {cband} ({ck['f']/1e9:.4f} GHz): kick {ck['kick']*1e12:+.3f} ps, "
             f"step {ck['ppm']:+.1f} ppm, runs identical before it to {ck['before']*1e15:.1f} fs "
             f"({ck['points']} time points a run, {ck['start_points']} in their start)")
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
    """benches/isf.py --quick in its own process (python3 -m benches.isf --quick): its lines
    pass through (rj_ps, sigma_e_ps and the rest are this bench's figures); returns
    {'sigma_e_s', 'cpu_s'} or {'failed': why}."""
    p = subprocess.run([sys.executable, "-m", "benches.isf", "--quick"],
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
    beyond benches/fit.py's TOL), then the model's figures with the committed parameters. The
    injection check starts from the analog top settled at band 8, d = 512 (check.settled_start),
    at the step of the check's own run (fit.TMAX: a ring's frequency holds at its step)."""
    base = check.settled_start()
    note(f"check's settled start: band 8 d=512, {base['f']/1e9:.5f} GHz "
         f"({base['f_before']/1e9:.5f} the window before), {base['cpu_s']:.1f} s CPU")
    check.blocks(base, lo, hi, FIG, lambda name, value: fig(name, value, "{:.4g}"), sigma_e)

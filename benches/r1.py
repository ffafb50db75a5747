"""Design review R1: the first injection pulse from every starting phase and count residual."""

import math
import time

from benches import decks, measure, ngrun
from benches.calibrate import VVP, compile_rtl, loop_run, ref_edges, strobe_delays
from benches.common import CPU, LOOP_TMAX, RUN_TAIL, fig, note, pmap, ratio, vdd
from benches.ngrun import BenchError
from benches.startcode import start_code

R1_LIMIT = 2          # the first pulse within 2 reference cycles of injection enable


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
    """Design review R1: runs of R1_LIMIT + 2 reference edges from each starting ring phase (a
    share of the ring period against ref_1 + zp) at each count residual (the ring's frequency
    off by that share: the DAC code moved by residual·f/(Hz per LSB)); injection and tracking
    as in the loop. Injection is enabled half a cycle after edge 1, so the last edge's pulse
    is R1_LIMIT cycles after it; a run ends RUN_TAIL after that edge, past its pulse, and a
    later first pulse reads inf (none in the run)."""
    jobs = []
    for r in residuals:
        dac = int(round(min(1023, max(0, sc["dac"] + r * sc["f_dac"] / sc["hz_per_lsb"]))))
        for i, ph in enumerate(phases):
            e0 = ((ph + 0.5) % 1.0 - 0.5) * t_ring
            jobs.append((f"r1_{i:02d}_{'m' if r < 0 else 'p'}{abs(r)*1e4:.0f}", ph, r, dac,
                         ref_edges(t_ring, zp, e0, R1_LIMIT + 2), sc))
    return jobs


def r1_go(job):
    """One R1 run: (phase, residual, cycles from injection enable to the first pulse). The run
    ends after the edge one before the last (a first pulse there is one cycle after enable);
    only where none came does the whole run follow."""
    name, ph, r, dac, edges, sc = job
    w, _ = loop_run(name, sc, VVP[0], edges[:-1], edges[-2] + RUN_TAIL, 32, dac=dac)
    cyc = first_pulse_cycles(w, edges[:-1])
    if cyc == float("inf"):
        w, _ = loop_run(name + "_whole", sc, VVP[0], edges, edges[-1] + RUN_TAIL, 32, dac=dac)
        cyc = first_pulse_cycles(w, edges)
    return ph, r, cyc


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
    fig("r1_cpu_s", CPU["s"], "{:.0f}")
    fig("r1_wall_s", time.time() - t_start, "{:.0f}")
    if not worst <= R1_LIMIT:
        raise BenchError(f"the first pulse came after {worst:g} cycles (limit {R1_LIMIT})")


#!/usr/bin/env python3
"""The ring's impulse sensitivity, generator by generator, and its phase noise (make isf).

    SIGNOFF_CORNER=ss python3 -m benches.isf           full: every kick, the copy check and
                                                       the linearity check; writes doc/isf.md
                                                       and doc/noise_by_source.png
    SIGNOFF_CORNER=ss python3 -m benches.isf --quick   the blocks bench's subset

The free-running ring of benches/ring_band.cir (bias, fine DAC, ring and its phases' loads) at
the band and DAC code of model/params/<corner>.json (fit_band, fit_dac: 4 GHz, N = 16) runs
once from its operating point to the shared start; from that state it runs once unperturbed
and once for each kicked generator: a small fixed charge moved through the generator's own
branch (drain to source) at twenty instants across a period, each kick followed by a few
periods for the amplitude and vring to settle; each phase shift is read from the crossings of
the four differential phases against the unperturbed run. The devices' drain-current noise
comes from .noise, each device alone at the terminal voltages it sees at those twenty
instants; the fine DAC's and the bias's devices from .noise of the bias and the DAC with vring
held at its mean, as current into vring (their kick is the vring kick). Figures are printed as `name = number`;
a failed run, a missing crossing or a NaN ends the script with a non-zero exit.
"""

import argparse
import math
import re
import subprocess
import sys
import time

import numpy as np

from benches import cores, measure, ngrun
from benches.common import pmap
from benches.mismatch import cell_text, ring_lines, static_bits
from benches.ngrun import BenchError
from model import params as model_params

ROOT = ngrun.ROOT

N_KICKS = 20                  # instants across a period
KICK_W = 2e-12                # triangular current pulse, base width
Q_KICK = 1e-15                # charge of one kick (C): about 2 % of a ring node's q_max
SETTLE_PERIODS = 5            # periods between kicks (4 biased the vring kick's line: -0.4 %)
FIT_FROM = 3.0                # each line is fitted from 3 periods after its kick to the next
T_START = 16e-9               # the shared start, from the operating point: bias and vring settle (tau ~8 ns)
T_LEAD = 1e-9                 # from the shared start to the first kick
START_READ = 2e-9             # the start run's last 2 ns give the period that spaces the kicks
TMAX = 2e-12                  # time step: 125 a period at 4 GHz (2.5 ps moved sigma_e +0.4 %)
NOISE_F = (1e6, 1e9)          # .noise band read for the white floor and flicker corner
NOISE_PTS = 10                # points a decade
OFFSETS = np.logspace(3, math.log10(2e9), 200)
LIN_TOL = 0.05                # the doubled kick's shift within 5 % of twice the shift
C0_FLAG = 0.5                 # flag_c0 threshold


def note(text):
    print(f"# {text}", flush=True)


def fig(name, value, fmt="{:.6g}"):
    if value is None or not np.isfinite(value):
        raise BenchError(f"{name} is not a number ({value})")
    print(f"{name} = " + fmt.format(value), flush=True)


def vdd():
    return ngrun.corner_value("vdd")


# ---------------------------------------------------------------- kicks

# A kicked generator: charge q moved into node `into` from node `frm` through the generator's
# own branch (a current source beside its channel); the ring's nodes by symmetry: stage 1's
# copy (p1), with p3 as the copy checked by a real kick.
KICKS = {
    "ring_n":   ("0", "p1"),        # nmos: source (vss) to drain (p1); inverter and cross pair
    "ring_p":   ("vring", "p1"),    # pmos: source (vring) to drain (p1); inverter and cross pair
    "copy_n3":  ("0", "p3"),        # copy check: ring_n on p3, against p1's shifted by 2/8
    "bank":     ("xring.x1{bit}", "p1"),   # an on band switch: bank capacitor to its node
    "inj_q":    ("xring.mi0", "p4"),       # injection qualifier: mi0 to p4
    "inj_s":    ("xring.mi0", "p0"),       # injection pulse switch (off while free running)
    "vring":    ("vdd", "vring"),   # the DAC's output current into the ring's supply
}


def on_bits(band):
    """Band elements that are switched in: bit i of the band low turns element i on."""
    return [i for i in range(4) if not (band >> i) & 1]


def ring_circuit(band, dac):
    """benches/ring_band.cir's circuit at one band and DAC code (its .control dropped)."""
    return ring_lines(band, static_bits(dac))


def kick_times(period):
    """Kick instants after the shared start: every SETTLE_PERIODS + 1/N_KICKS periods, so that
    they walk once across the period."""
    step = (SETTLE_PERIODS + 1.0 / N_KICKS) * period
    return T_LEAD + step * np.arange(N_KICKS), step


def kick_source(frm, into, times, q):
    """A current source moving charge q from frm into `into` at each time: triangles of base
    KICK_W."""
    ipk = 2 * q / KICK_W
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t, 0.0), (t + KICK_W / 2, ipk), (t + KICK_W, 0.0)]
    body = " ".join(f"{t:.6e} {i:.6e}" for t, i in pts)
    return f"Ikick {frm} {into} PWL({body})"


def tran_body(name, band, dac, tstop, save, kick=None, start=None):
    """A transient of the ring; from `start` ({node: volts}, the shared start) when given,
    else from the operating point."""
    L = ring_circuit(band, dac)
    if start:                   # the shared start replaces the circuit's own kick-off .ic
        L = [ln for ln in L if not ln.lower().startswith(".ic")] + ic_lines(start)
    if kick:
        L.append(kick)
    L += [f".tran 1p {tstop:.6e} 0 {TMAX:.4g}", ".control", "set filetype=binary",
          "save " + " ".join(save), "run", f"write {name}.raw",
          "rusage time accept", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(L) + "\n"


def ic_lines(start, per_line=6):
    items = [f"v({n})={v:.9e}" for n, v in sorted(start.items())]
    return [".ic " + " ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]


def run_tran(name, band, dac, tstop, save, kick=None, start=None):
    _, info = ngrun.run(name, tran_body(name, band, dac, tstop, save, kick, start), quiet=True)
    note(f"{name}: {info['transistors']} transistors, {info['timepoints']} time points, "
         f"{info['cpu_s']:.1f} s CPU")
    return measure.read_raw(info["folder"] / f"{name}.raw"), info


def start_state(band, dac):
    """The shared start: every node's voltage T_START after the operating point of the
    unperturbed ring, and its period over the last START_READ. The unperturbed run and every
    kicked run start from it (.ic, the operating point solved with every node held there), so
    that their difference is the kicks' alone."""
    name = "isf_start"
    L = ring_circuit(band, dac) + [
        f".tran 1p {T_START:.6e} {T_START - START_READ:.6e} {TMAX:.4g}", ".control",
        "set filetype=binary", "save all", "run", f"write {name}.raw",
        "rusage time accept", 'echo "RESULT done = 1"', ".endc"]
    _, info = ngrun.run(name, "\n".join(L) + "\n", quiet=True)
    w = measure.read_raw(info["folder"] / f"{name}.raw")
    if abs(w["time"][-1] - T_START) > 1e-15:
        raise BenchError(f"{name} ended at {w['time'][-1]*1e9:.4f} ns, not {T_START*1e9:.4f}")
    state = {}
    for k, v in w.items():
        node = k[2:-1] if k.startswith("v(") and k.endswith(")") else k
        if k != "time" and "#" not in node and "(" not in node:   # not a branch current
            state[node] = float(v[-1])
    for n in ("p0", "p4", "vring"):
        if n not in state:
            raise BenchError(f"{name}: no voltage of {n} in the start state")
    rise = measure.crossings(w["time"], w["v(p0)"] - w["v(p4)"])
    if rise.size < 4:
        raise BenchError(f"{name}: the ring does not oscillate at the start")
    period = float((rise[-1] - rise[0]) / (rise.size - 1))
    note(f"{name}: {info['timepoints']} time points to {T_START*1e9:.0f} ns, "
         f"{info['cpu_s']:.1f} s CPU; {len(state)} node voltages; period {period*1e12:.3f} ps")
    return state, period


def zero_crossings(t, v):
    """Times where v crosses zero (either way): the root of the cubic through the two points
    around each crossing and their neighbours (a line through two points errs by the
    waveform's curvature, which differs between two runs on different time steps)."""
    i = np.nonzero(np.sign(v[:-1]) * np.sign(v[1:]) < 0)[0]
    i = i[(i >= 1) & (i + 2 < t.size)]
    tt = np.stack([t[i + k] for k in (-1, 0, 1, 2)], axis=1)
    vv = np.stack([v[i + k] for k in (-1, 0, 1, 2)], axis=1)
    x = tt[:, 1] - vv[:, 1] * (tt[:, 2] - tt[:, 1]) / (vv[:, 2] - vv[:, 1])
    for _ in range(6):                           # Newton on the Lagrange cubic
        p = np.zeros_like(x)
        dp = np.zeros_like(x)
        for a in range(4):
            num, dnum, den = np.ones_like(x), np.zeros_like(x), np.ones_like(x)
            for b in range(4):
                if b != a:
                    dnum = dnum * (x - tt[:, b]) + num
                    num = num * (x - tt[:, b])
                    den = den * (tt[:, a] - tt[:, b])
            p += vv[:, a] * num / den
            dp += vv[:, a] * dnum / den
        x = x - p / dp
    return np.clip(x, tt[:, 1], tt[:, 2])


def both_crossings(w, until=None):
    """Rising and falling crossings of the four differential phases p_k - p_(k+4), in time
    order (eight a period); those after `until` are left out."""
    t, out = w["time"], []
    for k in range(4):
        out.append(zero_crossings(t, w[f"v(p{k})"] - w[f"v(p{k + 4})"]))
    c = np.sort(np.concatenate(out))
    return c if until is None else c[c < until]


def phase_of(t_rise, times):
    """Phase (rad, 0 at p0 - p4's rising crossing) of each time, from the rising crossings
    around it."""
    out = []
    for t in times:
        j = np.searchsorted(t_rise, t) - 1
        if j < 0 or j + 1 >= t_rise.size:
            raise BenchError(f"no ring crossing around {t*1e9:.3f} ns")
        out.append(2 * np.pi * (t - t_rise[j]) / (t_rise[j + 1] - t_rise[j]))
    return np.array(out)


def kick_jumps(cu, ck, centres, period, fit_from=None, fit_to=None):
    """Time shift of the crossings at each kick (s, positive: later). The difference of the
    kicked run's crossings and the unperturbed run's is fitted by a line over the settled
    window of each interval (fit_from .. fit_to periods after the kick); each kick's shift is
    the step between the line after it and the line before it, both taken at its instant
    (the lines take out the slow drift of the difference between kicks). Returns the shifts
    and the largest residual of the line fits."""
    fit_from = FIT_FROM if fit_from is None else fit_from
    fit_to = SETTLE_PERIODS if fit_to is None else fit_to
    if cu.size != ck.size or cu.size < 16:
        raise BenchError(f"the kicked run has {ck.size} crossings, the unperturbed {cu.size}")
    d = ck - cu
    if np.max(np.abs(d)) > period / 4:
        raise BenchError("a crossing moved by more than a quarter period: the kick is not small")
    lines, resid = [], 0.0
    starts = [centres[0] - (fit_to - fit_from) * period - 0.3 * period] + list(centres)
    for k, t0 in enumerate(starts):
        a, b = (t0, centres[0] - 0.3 * period) if k == 0 else \
            (t0 + fit_from * period, t0 + fit_to * period - 0.3 * period)
        sel = (cu >= a) & (cu < b)
        if np.count_nonzero(sel) < 4:
            raise BenchError(f"too few crossings to read kick {k}'s shift")
        p = np.polyfit(cu[sel] - t0, d[sel], 1)
        resid = max(resid, float(np.max(np.abs(np.polyval(p, cu[sel] - t0) - d[sel]))))
        lines.append((t0, p))
    jumps = []
    for j, tc in enumerate(centres):
        (ta, pa), (tb, pb) = lines[j], lines[j + 1]
        jumps.append(np.polyval(pb, tc - tb) - np.polyval(pa, tc - ta))
    return np.array(jumps), resid


def node_qmax(wu, wk, node, centres, q, supply=False):
    """q_max of a node: its effective capacitance from the kick (q over the median voltage
    step the kicks leave at the end of their pulse against the unperturbed run) times its
    swing (its mean for a supply node)."""
    key = f"v({node})"
    dv = [abs(np.interp(tc + KICK_W / 2, wk["time"], wk[key]) -
              np.interp(tc + KICK_W / 2, wu["time"], wu[key])) for tc in centres]
    c_eff = q / float(np.median(dv))
    v = wu[key][wu["time"] > centres[0]]
    swing = float(np.mean(v)) if supply else float(np.max(v) - np.min(v))
    return c_eff * swing, c_eff, swing


# ---------------------------------------------------------------- .noise

def device(cell, inst):
    """(d, g, s, b, model and parameters) of one transistor of a cell."""
    for ln in ngrun.joined_lines(cell_text(cell)):
        tok = ln.split("$")[0].split()
        if tok and tok[0].lower() == inst.lower():
            return tok[1:5], " ".join(tok[5:])
    raise BenchError(f"{inst} is not in {cell}")


def fit_white_flicker(f, s):
    """S(f) = W + K/f over the band, least squares in relative error, W and K >= 0.
    Returns (W, K, largest relative misfit)."""
    from scipy.optimize import nnls  # noqa: PLC0415
    A = np.vstack([1 / s, 1 / (f * s)]).T
    (w, k), _ = nnls(A, np.ones_like(f))
    mis = float(np.max(np.abs((w + k / f) / s - 1)))
    return w, k, mis


RING_PORTS = {"vdd", "vss", "vring", "inj", "injb", "b0", "b1", "b2", "b3"} | {f"p{k}" for k in range(8)}


def ring_node_key(n):
    """The unperturbed run's vector of a sib_ring node (None for the rails)."""
    n = n.lower()
    if n in ("vss", "0", "vdd"):
        return None
    return f"v({n})" if n in RING_PORTS else f"v(xring.{n})"


def noise_lines_ring(devices, wu, times):
    """Each ring device alone at the terminal voltages it sees at each time, its drain held
    through a sense source whose current a unit-gain CCVS adds to a chain: .noise's
    contribution of each device is its drain-current noise. Returns (deck lines, names)."""
    v = vdd()
    L = ["Vin nin 0 dc 0 ac 1", "Rin nin 0 1k"]
    names, prev = {}, "0"
    for inst in devices:
        (d, g, s, b), model = device("sib_ring", inst)
        for j, t in enumerate(times):
            volt = {}
            for role, n in zip("dgsb", (d, g, s, b)):
                key = ring_node_key(n)
                volt[role] = (0.0 if n.lower() in ("vss", "0") else v) if key is None \
                    else float(np.interp(t, wu["time"], wu[key]))
            tag = f"{inst.lower()}_j{j:02d}"
            out = f"o_{tag}"
            L += [f"Vd_{tag} dd_{tag} 0 {volt['d']:.6f}", f"Vm_{tag} d_{tag} dd_{tag} 0",
                  f"Vg_{tag} g_{tag} 0 {volt['g']:.6f}", f"Vs_{tag} s_{tag} 0 {volt['s']:.6f}",
                  f"Vb_{tag} b_{tag} 0 {volt['b']:.6f}",
                  f"N{tag} d_{tag} g_{tag} s_{tag} b_{tag} {model}",
                  f"H_{tag} {out} {prev} Vm_{tag} 1"]
            names[(inst, j)] = f"onoise_n{tag}"
            prev = out
    return L, names, prev


def noise_lines_dac(dac, vring):
    """The bias and the fine DAC at the code, vring held at its mean through a sense source:
    .noise's contribution of each of their devices is its share of the current noise into
    vring (the codes and the enable from ideal sources: the logic's drivers are not counted)."""
    v = vdd()
    L = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
         "Xbias vdd 0 en ibias sib_bias",
         "Xdac vdd 0 ibias en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vr sib_finedac",
         "Cwi ibias 0 {0.5f*wire_scale}",
         "Vm vr vh 0", f"Vr vh 0 dc {vring:.6f} ac 1", "Hout o 0 Vm 1",
         ".nodeset v(ibias)=0.4 v(xbias.gn)=0.3 v(xdac.gn)=0.3 v(xdac.vcas)=0.39 v(xdac.k)=0.63"]
    L += [f"Vd{i} d{i} 0 {v if (dac >> i) & 1 else 0}" for i in range(10)]
    return L


def run_noise(name, lines, out_node, src, band=NOISE_F):
    """One .noise analysis (Sparse 1.3, not KLU: KLU breaks .noise) with each device's
    contribution; returns (frequencies, {vector: A^2/Hz})."""
    f1, f2 = band
    body = "\n".join(lines + [".options sparse",
                              f".noise v({out_node}) {src} dec {NOISE_PTS} {f1:.3e} {f2:.3e} 1",
                              ".control", "set filetype=binary", "run", "setplot noise1",
                              f"write {name}.raw", "rusage time accept",
                              'echo "RESULT done = 1"', ".endc"]) + "\n"
    _, info = ngrun.run(name, body, quiet=True)
    log = (info["folder"] / f"{name}.log").read_text()
    if "KLU" in log and "Sparse" not in log and "SPARSE" not in log:
        raise BenchError(f"{name}: .noise ran on KLU")
    w = measure.read_raw(info["folder"] / f"{name}.raw")
    f = w.pop("frequency")
    return f, {k: v ** 2 for k, v in w.items()}


# ---------------------------------------------------------------- the measurement

# Ring generators: (name, kick, sib_ring device, copies). The copies are the device's shifted
# twins (one a phase, or one a stage's branch), counted by symmetry.
RING_GENS = [
    ("ring_inv_n", "ring_n", "Nmn1", 8),
    ("ring_cross_n", "ring_n", "Nxn1", 8),
    ("ring_inv_p", "ring_p", "Nmp1", 8),
    ("ring_cross_p", "ring_p", "Nxp1", 8),
    ("inj_qualifier", "inj_q", "Niq0", 8),
    ("inj_switch", "inj_s", "Nip0", 8),
]
FULL_ONLY = ("inj_s", "copy_n3")
HARMONICS = 9                 # c_0..c_9 from twenty kicks


def isfmath():
    from model import isf  # noqa: PLC0415
    return isf


def pn_lin(c, q_max, white, fc, f0, offs):
    return 10 ** (isfmath().phase_noise(c, q_max, white, fc, f0, offs) / 10)


def db(x):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(x)


def measure_kicks(band, dac, quick):
    """The unperturbed run and one run a kick; returns the kicks' analysis and the
    unperturbed waveforms."""
    start, period = start_state(band, dac)
    kt, step = kick_times(period)
    tstop = float(kt[-1] + step)
    bits = on_bits(band)
    cap = {0: 17, 1: 35, 2: 73, 3: 150}          # bank element sizes (units): the largest on
    bit = max(bits, key=lambda i: cap[i]) if bits else None
    plan = {}
    for k, (frm, into) in KICKS.items():
        if (quick and k in FULL_ONLY) or (k == "bank" and bit is None):
            continue
        plan[k] = (frm.format(bit=bit), into, Q_KICK)
    if not quick:
        plan["ring_n_2q"] = (KICKS["ring_n"][0], KICKS["ring_n"][1], 2 * Q_KICK)
    watch = sorted({into for _, into, _ in plan.values()} | {"p0", "p4"})
    save_u = sorted(set(f"v({n})" for n in [f"p{k}" for k in range(8)] + ["vring", "inj"])
                    | {f"v(xring.mi{k})" for k in range(8)}
                    | {f"v(xring.x{k}{b})" for k in range(8) for b in range(4)}
                    | {f"v(xring.bb{b})" for b in range(4)} | {f"v({n})" for n in watch})
    phases = {f"p{k}" for k in range(8)}
    jobs = [("isf_u", None, save_u)] + [
        (f"isf_{k}", kick_source(frm, into, kt, q), [f"v({n})" for n in sorted(phases | {into})])
        for k, (frm, into, q) in plan.items()]
    res = dict(zip([j[0] for j in jobs],
                   pmap(lambda j: run_tran(j[0], band, dac, tstop, j[2], j[1], start)[0], jobs)))
    wu = res["isf_u"]
    cu = both_crossings(wu, until=tstop - period / 2)
    t_rise = measure.crossings(wu["time"], wu["v(p0)"] - wu["v(p4)"])
    sel = t_rise > kt[0]
    period = float((t_rise[sel][-1] - t_rise[sel][0]) / (np.count_nonzero(sel) - 1))
    centres = kt + KICK_W / 2
    theta = phase_of(t_rise, centres)
    out = {}
    for k, (frm, into, q) in plan.items():
        wk = res[f"isf_{k}"]
        ck = both_crossings(wk)[:cu.size]       # the same crossings, counted from the shared start
        jumps, resid = kick_jumps(cu, ck, centres, period)
        dphi = -2 * np.pi * jumps / period          # early crossings: advance, dphi > 0
        qmax, c_eff, swing = node_qmax(wu, wk, into, centres, q, supply=(into == "vring"))
        order = np.argsort(theta)
        out[k] = {"theta": theta[order], "dphi": dphi[order], "q": q, "q_max": qmax,
                  "c_eff": c_eff, "swing": swing, "resid": resid, "frm": frm, "into": into,
                  "gamma": isfmath().gamma_from_kicks(theta[order], dphi[order], q, qmax)}
        note(f"kick {k}: {frm} -> {into}, {q*1e15:.1f} fC; q_max {qmax*1e15:.2f} fC "
             f"(C {c_eff*1e15:.1f} fF x {swing*1e3:.0f} mV); shifts {np.min(dphi)*1e3:+.3f} .. "
             f"{np.max(dphi)*1e3:+.3f} mrad; line fits within {resid*1e15:.2f} fs")
    return out, wu, centres, np.sort(theta), np.argsort(theta), period, bit


def ring_noise(devices, wu, centres, order):
    """White floor W_j and flicker coefficient K_j (S = W + K/f) of each device at each kick
    instant (sorted by phase); and the spectra."""
    lines, names, out = noise_lines_ring(devices, wu, centres)
    f, S = run_noise("isf_noise_ring", lines, out, "Vin")
    res = {}
    for inst in devices:
        W, K, mis = [], [], 0.0
        for j in order:
            s = S[names[(inst, j)]]
            if not np.all(np.isfinite(s)):
                raise BenchError(f".noise of {inst} at instant {j} is not a number")
            w, k, m = fit_white_flicker(f, s)
            W.append(w)
            K.append(k)
            mis = max(mis, m)
        res[inst] = {"W": np.array(W), "K": np.array(K), "misfit": mis}
        if max(W) <= 0:
            raise BenchError(f".noise gives no drain noise for {inst}")
    return res


def dac_noise(dac, vring):
    """Each bias and DAC device's current noise into vring (A^2/Hz on 1 MHz .. 10 GHz)."""
    f, S = run_noise("isf_noise_dac", noise_lines_dac(dac, vring), "o", "Vr", band=(1e6, 1e10))
    dev = {}
    for k, v in S.items():
        m = re.fullmatch(r"onoise_([a-z]\.x(?:dac|bias)\.[a-z0-9]+)", k)
        if m:
            dev[m.group(1)] = v
    if not dev or not np.all(np.isfinite(S["onoise_spectrum"])):
        raise BenchError(".noise of the bias and the DAC gave no device contributions")
    return f, dev, S["onoise_spectrum"]


def at(offs, lin, f):
    return float(np.interp(np.log10(f), np.log10(offs), db(lin)))


def ring_generators(kicks, rn, bits, f0, offs):
    """Each ring generator's L (linear, one copy) from its kick's sensitivity and its device's
    noise over the cycle: the cycle enters as an effective sensitivity Gamma * alpha, alpha^2
    the device's density at each instant over its largest (white and flicker apart)."""
    M = isfmath()
    gens = [g for g in RING_GENS if g[1] in kicks]
    gens += [(f"bank_switch_{b}", "bank", f"Ns1{b}", 8) for b in bits]
    out = []
    for name, k, dev, copies in gens:
        kk = kicks[k]
        th, g, q = kk["theta"], kk["gamma"], kk["q_max"]
        W, K = rn[dev]["W"], rn[dev]["K"]
        wm, km = float(W.max()), float(K.max())
        c = M.coefficients(th, g, HARMONICS)
        c_w = M.coefficients(th, g * np.sqrt(W / wm), HARMONICS)
        lin = pn_lin(c_w, q, wm, 0.0, f0, offs)
        c_f = c_w
        if km > 0:
            c_f = M.coefficients(th, g * np.sqrt(K / km), HARMONICS)
            lin = lin + pn_lin(c_f, q, wm, km / wm, f0, offs) - pn_lin(c_f, q, wm, 0.0, f0, offs)
        out.append({"name": name, "kick": k, "device": dev, "copies": copies, "q_max": q, "c": c,
                    "flag": M.flag_c0(c), "c0_f": abs(c_f[0]) / M.c_rms(c_f),
                    "white": float(W.mean()), "fc": float(K.mean() / W.mean()),
                    "misfit": rn[dev]["misfit"], "lin": lin,
                    "leeson": 10 ** (M.leeson(float(W.mean()), q, offs) / 10), "how": "cyclo"})
    return out


def dac_generators(kick, f, dev, f0, offs, n_each=6):
    """The bias's and the DAC's devices as current noise into vring, with the vring kick's
    sensitivity: c_0 takes the density at the offset, c_n (n >= 1) the density at f0 (their
    noise is stationary: vring's ripple is not taken into their bias)."""
    M = isfmath()
    th, g, q = kick["theta"], kick["gamma"], kick["q_max"]
    c = M.coefficients(th, g, HARMONICS)
    c_hi = c.copy()
    c_hi[0] = 0.0
    base = pn_lin(c[:1], q, 1.0, 0.0, f0, offs)
    lee = 10 ** (M.leeson(1.0, q, offs) / 10)
    lf = np.log10(f)
    rows = []
    for name, s in dev.items():
        s_bb = 10 ** np.interp(np.log10(offs), lf, np.log10(np.maximum(s, 1e-60)))
        s_f0 = float(10 ** np.interp(np.log10(f0), lf, np.log10(np.maximum(s, 1e-60))))
        lin = base * s_bb + pn_lin(c_hi, q, s_f0, 0.0, f0, offs)
        # their spectra fall above the bias's pole (tens of MHz): no W + K/f fit holds, so the
        # white column is the density at f0 and the corner the 1/f corner that gives 1 MHz's
        s_1m = float(10 ** np.interp(6.0, lf, np.log10(np.maximum(s, 1e-60))))
        w, k, mis = s_f0, max(s_1m - s_f0, 0.0) * 1e6, float("nan")
        rows.append({"name": name.split(".", 1)[1].replace("x", "", 1).replace(".", "_"),
                     "kick": "vring", "device": name, "copies": 1, "q_max": q, "c": c,
                     "flag": M.flag_c0(c), "c0_f": abs(c[0]) / M.c_rms(c),
                     "white": w, "fc": k / w if w > 0 else float("inf"), "misfit": mis,
                     "lin": lin, "leeson": lee * s_bb, "how": "stationary"})
    rows.sort(key=lambda r: -at(offs, r["lin"], 1e6))
    keep, rest = rows[:n_each], rows[n_each:]
    if rest:
        lin = sum(r["lin"] for r in rest)
        keep.append({"name": f"dac_bias_rest({len(rest)})", "kick": "vring", "device": "rest",
                     "copies": 1, "q_max": q, "c": c, "flag": M.flag_c0(c),
                     "c0_f": abs(c[0]) / M.c_rms(c), "white": sum(r["white"] for r in rest),
                     "fc": sum(r["white"] * r["fc"] for r in rest) / max(sum(r["white"] for r in rest), 1e-60),
                     "misfit": float("nan"), "lin": lin,
                     "leeson": sum(r["leeson"] for r in rest), "how": "stationary"})
    return keep


def gen_line(r, offs):
    c = r["c"]
    fc = "-" if not np.isfinite(r["fc"]) else f"{r['fc']:.3g}"
    return (f"{r['name']:<18} {r['copies']:>2} {r['q_max']*1e15:8.2f} "
            + " ".join(f"{x:+.4f}" for x in c[:5])
            + f" {'FLAG' if r['flag'] else '-':>4} {r['c0_f']:.3f} {r['white']:.3e} {fc:>8} "
            + f"{at(offs, r['lin'] * r['copies'], 1e6):7.1f} {at(offs, r['lin'] * r['copies'], 1e7):7.1f}"
            + f" | {at(offs, r['leeson'] * r['copies'], 1e6):7.1f} {at(offs, r['leeson'] * r['copies'], 1e7):7.1f}")


GEN_HEAD = ("generator          cp q_max_fC c_0     c_1     c_2     c_3     c_4     c0fl c0f   "
            "white_A2Hz flick_Hz L1M_dBc L10M    | Leeson1M L10M")


def git_commit():
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, timeout=10)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, timeout=10).stdout.strip()
        return r.stdout.strip() + (" with uncommitted changes" if dirty else "") if r.returncode == 0 else "unknown"
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def isf_math_id():
    """model/isf.py's git blob id: which version of the arithmetic made the figures."""
    import hashlib  # noqa: PLC0415
    data = (ROOT / "model" / "isf.py").read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()[:10]


def measure_all(quick):
    corner = ngrun.corner_name()
    p = model_params.load(corner)
    band, dac, beta, f_ref = p["fit_band"], p["fit_dac"], float(p["beta"]), float(p["f_ref_hz"])
    M = isfmath()
    note(f"isf at {corner} ({'quick' if quick else 'full'}): band {band}, DAC code {dac} "
         f"(model/params/{corner}.json, fit_f {p['fit_f_hz']/1e9:.4f} GHz), {N_KICKS} kicks of "
         f"{Q_KICK*1e15:.1f} fC, {SETTLE_PERIODS} periods apart, step {TMAX*1e12:.2f} ps; "
         f"model/isf.py blob {isf_math_id()}")
    kicks, wu, centres, theta, order, period, bit = measure_kicks(band, dac, quick)
    f0 = 1.0 / period
    fig("f_ring_ghz", f0 / 1e9, "{:.5f}")
    offs = M.log_grid(1e3, f_ref / 2, 50)
    bits = on_bits(band)
    devices = [d for _, k, d, _ in RING_GENS if k in kicks] + [f"Ns1{b}" for b in bits]
    rn = ring_noise(devices, wu, centres, order)
    vmean = float(np.mean(wu["v(vring)"][wu["time"] > centres[0]]))
    fd, dev, s_tot = dac_noise(dac, vmean)
    kv = kicks["vring"]
    c0v = M.coefficients(kv["theta"], kv["gamma"], HARMONICS)[0]
    hz_per_a = c0v / (4 * np.pi * kv["q_max"])     # c_0 = 2 q_max d(omega)/dI
    fig("vring_kick_mhz_per_ua", hz_per_a * 1e-12, "{:.4f}")
    lsb = (p["band_hi_hz"][band] - p["band_lo_hz"][band]) / 1023
    note(f"vring kick: {hz_per_a*1e-12:.4f} MHz/uA from c_0; the band's DAC slope "
         f"{lsb/1e6:.4f} MHz/LSB (model/params) is {lsb/hz_per_a*1e6:.3f} uA an LSB at that rate "
         f"(0.625 uA by design)")
    rows = ring_generators(kicks, rn, bits, f0, offs) + dac_generators(kicks["vring"], fd, dev, f0, offs)
    note(GEN_HEAD)
    for r in rows:
        note("gen " + gen_line(r, offs))
    total = sum(r["lin"] * r["copies"] for r in rows)
    lee = sum(r["leeson"] * r["copies"] for r in rows)
    L = db(total)
    Ls = M.shaped(L, offs, beta, f_ref)
    for f in (1e6, 1e7, 1e8):
        fig(f"L_free_{int(f/1e6)}mhz_dbc", at(offs, total, f), "{:.2f}")
    for f in (1e6, 1e7):
        fig(f"L_leeson_{int(f/1e6)}mhz_dbc", at(offs, lee, f), "{:.2f}")
    fig("beta", beta, "{:.4f}")
    for f in (1e6, 1e7, 1e8):
        fig(f"L_shaped_{int(f/1e6)}mhz_dbc", float(np.interp(np.log10(f), np.log10(offs), Ls)), "{:.2f}")
    fig("rj_free_ps", M.rms_jitter_s(offs, L, f0) * 1e12, "{:.4f}")
    rj = M.rms_jitter_s(offs, Ls, f0) * 1e12
    # the detector's samples e[k]: the per-cycle transfer, not the output's (model/isf.py sampled)
    sig = M.rms_jitter_s(offs, M.sampled(L, offs, beta, f_ref), f0, f_lo=offs[0], f_hi=f_ref / 2) * 1e12
    fig("rj_ps", rj, "{:.4f}")
    fig("sigma_e_ps", sig, "{:.4f}")
    # the split: the ring's own devices against the bias's and the DAC's through vring
    split = {}
    for part, sel in (("ring", lambda r: r["kick"] != "vring"), ("vring", lambda r: r["kick"] == "vring")):
        lin = sum(r["lin"] * r["copies"] for r in rows if sel(r))
        split[part] = {"lin": lin, "rj": M.rms_jitter_s(offs, M.shaped(db(lin), offs, beta, f_ref), f0) * 1e12}
        for f in (1e6, 1e7, 3e7):
            fig(f"L_{part}_{int(f/1e6)}mhz_dbc", at(offs, lin, f), "{:.2f}")
        fig(f"rj_{part}_ps", split[part]["rj"], "{:.4f}")
    for f in (1e6, 1e7, 3e7):
        fig(f"vring_over_ring_{int(f/1e6)}mhz_db",
            at(offs, split["vring"]["lin"], f) - at(offs, split["ring"]["lin"], f), "{:.2f}")
    note("rj_ps and sigma_e_ps are an estimate from simulated sensitivities (kicks on the "
         "transistor ring) and simulated device noise (.noise), not a measured jitter")
    checks = {}
    if "ring_n_2q" in kicks:
        a, b = kicks["ring_n"]["dphi"], kicks["ring_n_2q"]["dphi"]
        big = np.abs(a) >= 0.5 * np.max(np.abs(a))
        ratio = float(np.sum(np.abs(b[big])) / (2 * np.sum(np.abs(a[big]))))
        worst = float(np.max(np.abs(b[big] / (2 * a[big]) - 1)))
        fig("kick_linearity_ratio", ratio, "{:.4f}")
        fig("kick_linearity_worst_pct", worst * 100, "{:.2f}")
        checks["linearity"] = (ratio, worst)
    if "copy_n3" in kicks:
        a1, b1 = M.fourier(kicks["ring_n"]["theta"], kicks["ring_n"]["dphi"], HARMONICS)
        th3 = kicks["copy_n3"]["theta"]
        n = np.arange(HARMONICS + 1)[:, None]
        x = th3[None, :] - np.pi / 2               # p3 runs 2/8 of a period after p1
        pred = a1[0] / 2 + np.sum(a1[1:, None] * np.cos(n[1:] * x) + b1[1:, None] * np.sin(n[1:] * x), axis=0)
        d3 = kicks["copy_n3"]["dphi"]
        rel = float(np.sqrt(np.mean((d3 - pred) ** 2)) / np.sqrt(np.mean(pred ** 2)))
        fig("copy_check_rel_pct", rel * 100, "{:.2f}")
        checks["copy"] = rel
    return {"corner": corner, "band": band, "dac": dac, "beta": beta, "f_ref": f_ref, "f0": f0,
            "kicks": kicks, "rows": rows, "offs": offs, "total": total, "Ls": Ls, "lee": lee,
            "rj": rj, "sigma_e": sig, "checks": checks, "split": split, "vring": vmean, "s_dac": (fd, s_tot),
            "rn": rn, "period": period, "bit": bit}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--quick", action="store_true", help="the blocks bench's subset")
    a = ap.parse_args(argv)
    c0, w0 = cores.spent(), time.time()
    try:
        res = measure_all(a.quick)
        cpu = cores.spent() - c0
        fig("isf_cpu_s", cpu, "{:.0f}")
        fig("isf_wall_s", time.time() - w0, "{:.0f}")
        if not a.quick:
            write_doc(res, cpu, time.time() - w0)
        bad = []
        if "linearity" in res["checks"] and abs(res["checks"]["linearity"][0] - 1) > LIN_TOL:
            bad.append(f"the doubled kick's shift is {res['checks']['linearity'][0]:.3f} x twice the shift")
        if bad:
            raise BenchError("; ".join(bad))
    except (BenchError, ValueError, OSError, ImportError) as exc:
        print(f"# FAILED: {exc}", flush=True)
        return 1
    return 0


def write_doc(res, cpu, wall):
    """doc/isf.md and doc/noise_by_source.png from a full run."""
    offs, rows, k = res["offs"], res["rows"], res["kicks"]
    commit = git_commit()
    cmd = f"SIGNOFF_CORNER={res['corner']} python3 -m benches.isf"
    L = ["# Impulse sensitivity and phase noise of the ring",
         "",
         f"Generated by benches/isf.py (`{cmd}`, the full mode of `make isf`) at corner "
         f"{res['corner']} on commit {commit}, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}; "
         f"{cpu:.0f} s CPU, {wall:.0f} s wall. Do not edit by hand: run the command again.",
         "",
         "## Set-up",
         "",
         f"- The free-running ring of the band bench's circuit (bias, fine DAC, ring and its phases' "
         f"loads) at band {res['band']}, DAC code {res['dac']} (model/params/{res['corner']}.json, "
         f"fit_band and fit_dac), {res['f0']/1e9:.5f} GHz in this circuit; vring {res['vring']*1e3:.1f} mV.",
         f"- A shared start: one run of the unperturbed ring from its operating point to "
         f"{T_START*1e9:.0f} ns; every node's voltage there starts (.ic) the unperturbed run and each "
         f"kicked run, and its last {START_READ*1e9:.0f} ns give the period that spaces the kicks.",
         f"- {N_KICKS} kicks a generator in one transient, {SETTLE_PERIODS + 1/N_KICKS:.2f} periods apart "
         f"(so they walk once across the period), the first {T_LEAD*1e9:.0f} ns after the shared start; "
         f"each a triangle of {KICK_W*1e12:.0f} ps carrying {Q_KICK*1e15:.1f} fC through the generator's "
         f"own branch; time step {TMAX*1e12:.2f} ps.",
         "- Each shift: the kicked run's crossings of p_k - p_(k+4), k = 0..3 (rising and falling, each "
         "the root of the cubic through four points), against the unperturbed run's, a line fitted "
         f"over {FIT_FROM:g}..{SETTLE_PERIODS} periods after each kick; the step between the lines "
         "after and before a kick, taken at its instant, is its shift (the lines take out a slow "
         "drift of the difference, below 1 fs a period). The phase theta is counted from p0 - p4's "
         "rising crossing. A positive shift is an advance.",
         "- q_max = C x swing: C is the kick's charge over the median voltage step that the kicks leave "
         "on the node at the end of their pulse, the swing the node's (vring: its mean). L does not "
         "depend on it (Gamma scales with q_max and L with Gamma^2 / q_max^2).",
         f"- Each ring device's drain-current noise: .noise of the device alone, held by ideal sources "
         f"at the voltages it sees at the {N_KICKS} kick instants of the unperturbed run, read at "
         f"{NOISE_F[0]:.0e}..{NOISE_F[1]:.0e} Hz ({NOISE_PTS} points a decade) and fitted as "
         "S = W + K/f (relative least squares, W, K >= 0). The cycle enters as an effective "
         "sensitivity Gamma x alpha, alpha^2 the density at the instant over its largest in the cycle, "
         "for the white part (W) and the flicker part (K) apart; the white and flicker columns "
         "print the cycle means (flicker as the corner K/W of the means).",
         "- The bias's and the fine DAC's devices: .noise of the two blocks with vring held at its "
         "mean through a sense source, each device's contribution to the current into vring "
         "(1 kHz..10 GHz); they take the vring kick's sensitivity, c_0 with the density at the "
         "offset and c_n (n >= 1) with the density at f0. Their spectra fall above the bias's pole "
         "(tens of MHz), so no white + 1/f fit holds: their white column is the density at f0, their "
         "corner the 1/f corner that gives their density at 1 MHz, both for reading only.",
         "- .noise runs on Sparse 1.3 (KLU breaks .noise). The model cards carry no noise parameters: "
         "BSIM-CMG's defaults give the thermal and flicker noise.",
         "- The phase noise, shaping and integration are model/isf.py's (phase_noise, leeson, "
         f"shaped, rms_jitter_s; blob {isf_math_id()}).",
         "",
         "## Kicks",
         "",
         "| kick | charge from -> into | q (fC) | C (fF) | swing (mV) | q_max (fC) | shift min..max (mrad) | line fit (fs) |",
         "|---|---|---|---|---|---|---|---|"]
    for name, kk in k.items():
        L.append(f"| {name} | {kk['frm']} -> {kk['into']} | {kk['q']*1e15:.1f} | {kk['c_eff']*1e15:.1f} | "
                 f"{kk['swing']*1e3:.0f} | {kk['q_max']*1e15:.2f} | {np.min(kk['dphi'])*1e3:+.3f}..{np.max(kk['dphi'])*1e3:+.3f} | "
                 f"{kk['resid']*1e15:.2f} |")
    L += ["", "Gamma at each instant (theta in periods):", "", "| kick | " +
          " | ".join(f"{x:.2f}" for x in k["ring_n"]["theta"] / (2 * np.pi)) + " |",
          "|---|" + "---|" * N_KICKS]
    for name, kk in k.items():
        L.append(f"| {name} (theta {' '.join(f'{x:.2f}' for x in kk['theta'][:2]/(2*np.pi))}..) | "
                 + " | ".join(f"{x:+.3f}" for x in kk["gamma"]) + " |")
    L += ["", "## Generators", "",
          "Phase noise of each generator with its copies (dBc/Hz), free-running; Leeson: "
          "the linear budget (no sensitivity, white noise only, model/isf.py's leeson) beside it.", "",
          "| generator | device | copies | q_max (fC) | c_0 | c_1 | c_2 | c_3 | c_4 | c_0 flag | c_0/c_rms (flicker) | white (A^2/Hz) | flicker corner (Hz) | fit misfit | L 1 MHz | L 10 MHz | Leeson 1 MHz | Leeson 10 MHz |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        c = r["c"]
        fc = "-" if not np.isfinite(r["fc"]) else f"{r['fc']:.3g}"
        L.append(f"| {r['name']} | {r['device']} | {r['copies']} | {r['q_max']*1e15:.2f} | "
                 + " | ".join(f"{x:+.4f}" for x in c[:5])
                 + f" | {'yes' if r['flag'] else 'no'} | {r['c0_f']:.3f} | {r['white']:.3e} | {fc} | "
                 f"{'-' if not np.isfinite(r['misfit']) else format(r['misfit']*100, '.0f') + ' %'} | {at(offs, r['lin'] * r['copies'], 1e6):.1f} | "
                 f"{at(offs, r['lin'] * r['copies'], 1e7):.1f} | {at(offs, r['leeson'] * r['copies'], 1e6):.1f} | "
                 f"{at(offs, r['leeson'] * r['copies'], 1e7):.1f} |")
    tot, Ls = res["total"], res["Ls"]
    sh = lambda f: float(np.interp(np.log10(f), np.log10(offs), Ls))  # noqa: E731
    L += ["", "## Sum", "",
          f"- Free-running L: {at(offs, tot, 1e6):.1f} / {at(offs, tot, 1e7):.1f} / {at(offs, tot, 1e8):.1f} "
          "dBc/Hz at 1 / 10 / 100 MHz; the Leeson budget's "
          f"{at(offs, res['lee'], 1e6):.1f} / {at(offs, res['lee'], 1e7):.1f} at 1 / 10 MHz.",
          f"- Injection's shaping with beta = {res['beta']:.4f} (model/params/{res['corner']}.json), "
          f"f_ref = {res['f_ref']/1e6:.0f} MHz: {sh(1e6):.1f} / {sh(1e7):.1f} / {sh(1e8):.1f} dBc/Hz.",
          f"- rj_ps = {res['rj']:.4f} (shaped, integrated 1..125 MHz at {res['f0']/1e9:.3f} GHz); "
          f"sigma_e_ps = {res['sigma_e']:.4f} (the detector's samples, {offs[0]:.0f} Hz..f_ref/2).",
          "- Split, free-running L at 1 / 10 / 30 MHz (dBc/Hz): the ring's own devices "
          + " / ".join(f"{at(offs, res['split']['ring']['lin'], f):.1f}" for f in (1e6, 1e7, 3e7))
          + "; the bias's and the DAC's devices through vring "
          + " / ".join(f"{at(offs, res['split']['vring']['lin'], f):.1f}" for f in (1e6, 1e7, 3e7))
          + "; vring over the ring "
          + " / ".join(f"{at(offs, res['split']['vring']['lin'], f) - at(offs, res['split']['ring']['lin'], f):+.1f}"
                       for f in (1e6, 1e7, 3e7))
          + f" dB. Each part alone, shaped and integrated as rj_ps: ring {res['split']['ring']['rj']:.4f} ps, "
          f"vring {res['split']['vring']['rj']:.4f} ps.",
          "- These are an estimate from simulated sensitivities and simulated device noise, not a "
          "measured jitter."]
    ch = res["checks"]
    L += ["", "## Checks", ""]
    if "linearity" in ch:
        L.append(f"- Linearity (ring_n at {Q_KICK*1e15:.0f} and {2*Q_KICK*1e15:.0f} fC): the doubled kick's "
                 f"shift is {ch['linearity'][0]:.4f} x twice the single's over the instants with at least half "
                 f"the largest shift; worst instant {ch['linearity'][1]*100:.2f} % (limit {LIN_TOL*100:.0f} %).")
    if "copy" in ch:
        L.append(f"- Copy by shift: ring_n kicked on p3 against p1's shifts moved by 2/8 period: rms "
                 f"difference {ch['copy']*100:.2f} % of the shifts' rms.")
    L += ["", "## Not in this estimate", "",
          "- The gate-capacitor devices (fixed and bank capacitance): drain and source both on vdd, "
          "their channel noise closes on itself. The off band switches and the bit inverters.",
          "- The output buffers, the detector and its dummies (loads of the phases, outside the ring's "
          "branches). The DAC's and the bias's noise with vring's ripple (taken at vring's mean).",
          "- Each bank switch that is on takes the sensitivity of the largest one's kick "
          f"(element {res['bit']})."]
    (ROOT / "doc" / "isf.md").write_text("\n".join(L) + "\n")
    plot(res, commit)


def plot(res, commit):
    import matplotlib  # noqa: PLC0415
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt  # noqa: PLC0415
    offs, rows = res["offs"], res["rows"]
    fig_, ax = plt.subplots(figsize=(7.5, 4.8), dpi=100)
    order = sorted(rows, key=lambda r: -at(offs, r["lin"] * r["copies"], 1e6))
    for r in order[:8]:
        ax.semilogx(offs, db(r["lin"] * r["copies"]), lw=1, label=f"{r['name']} x{r['copies']}")
    ax.semilogx(offs, db(res["total"]), "k", lw=2, label="sum, free-running")
    ax.semilogx(offs, res["Ls"], "k--", lw=2, label=f"sum, injection (beta {res['beta']:.3f})")
    ax.axvspan(1e6, 125e6, color="0.92", zorder=0)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_ylim(db(res["total"]).min() - 60, db(res["total"]).max() + 5)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"Ring phase noise by generator, {res['corner']}, {res['f0']/1e9:.3f} GHz "
                 f"(benches/isf.py, {commit})", fontsize=9)
    fig_.tight_layout()
    fig_.savefig(ROOT / "doc" / "noise_by_source.png")
    plt.close(fig_)


if __name__ == "__main__":
    sys.exit(main())

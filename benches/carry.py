"""The fine DAC's code steps as excess charge into a held vring, and that charge as the ring's phase kick.

A step's kick on the running ring is the time its edges move beyond the frequency step. The ring's
frequency follows the current into vring through vring's own node (linear for a small step), so the
time integral of the frequency's excess is G times the excess charge, whatever the pulse's shape:
kick = -G * Q, with G = d ln f / dI of the ring at the code (positive kick: later edges). G comes
from the band bench's ring runs at the band's two ends (f ~ I^b between them, the currents from the
deck's own holds at codes 0 and 1023); Q from one DAC-only deck per band that walks every listed step
in turn, vring held by a source at the level that the band bench read for that band (the lowest band
at code 0, the highest at 1023: a step's charge falls by about 0.4 fC from vring = 392 to 436 mV at
tt, so the two bands bracket the codes between). The blocks bench checks the method against the ring's own edges at 511/512 (CARRY_TOL there).
"""

import math

import numpy as np

import measure
import ngrun
from ngrun import BenchError

T_HOLD = 1.6e-9       # every code is held this long (a step's charge is in by 1 ns at tt)
T_FIT = 1.2e-9        # the final level: the mean over the hold's last (T_HOLD - T_FIT)
T_FIRST = 1.0e-9      # the first step comes this long after the operating point
T_MAX = 2e-12         # as the ring runs; at 5 ps ngspice stopped in some steps (timestep too small)
EDGE = 20e-12         # the controller's bit edges, through 1 kohm (as in the ring runs)


def carry_steps(nbin, nbits=10):
    """Every step where the binary part (nbin bits) carries into its top bit or the code
    crosses a segment boundary, up and down: [(from, to)]."""
    codes = sorted({x * (1 << nbin) + h for x in range(1 << (nbits - nbin))
                    for h in ((1 << (nbin - 1)), (1 << nbin))} - {1 << nbits})
    steps = []
    for c in codes:
        steps += [(c - 1, c), (c, c - 1)]
    return steps


def code_sequence(steps, first=(0, 1023)):
    """The codes the deck holds in turn (first the DAC's two ends, for its span), and for each
    hold the step it measures (or None, for the unmeasured moves between steps)."""
    seq, meas = list(first), [None] * len(first)
    for a, b in steps:
        if seq[-1] != a:
            seq.append(a)
            meas.append(None)
        seq.append(b)
        meas.append((a, b))
    return seq, meas


def dac_body(name, seq, vring, vdd, nbits=10):
    """bias + finedac, the bits stepping through seq every T_HOLD, vring held at vring volts."""
    t_end = T_FIRST + (len(seq) - 1) * T_HOLD + T_HOLD
    lines = ["* the DAC into a held vring, its bits stepping through a code sequence",
             ".param rdrv=1k",
             f"Vdd vdd 0 {vdd}",
             f"Ven ens 0 {vdd}",
             "Ren ens en {rdrv}",
             "Xbias vdd 0 en ibias sib_bias",
             "Xdac vdd 0 ibias en " + " ".join(f"d{k}" for k in range(nbits)) + " vout sib_finedac",
             "Cwi ibias 0 {0.5f*wire_scale}",
             "Cwe en 0 {0.5f*wire_scale}",
             "Cwv vout 0 {0.5f*wire_scale}",
             "Vm vout vr 0",
             f"Vr vr 0 {vring:.5f}"]
    for k in range(nbits):
        lv = [((c >> k) & 1) * vdd for c in seq]
        pts = [f"0 {lv[0]}"]
        for i in range(1, len(seq)):
            if lv[i] != lv[i - 1]:
                t = T_FIRST + (i - 1) * T_HOLD
                pts.append(f"{t:.6e} {lv[i - 1]} {t + EDGE:.6e} {lv[i]}")
        lines.append(f"Vd{k} d{k}s 0 PWL(" + " ".join(pts) + ")" if len(pts) > 1 else f"Vd{k} d{k}s 0 {lv[0]}")
        lines.append(f"Rd{k} d{k}s d{k} {{rdrv}}")
    lines += [".nodeset v(ibias)={vdd-0.3} v(xbias.gn)=0.3 v(xdac.gn)=0.3 v(xdac.vcas)={vdd-0.31} "
              "v(xdac.k)={vdd-0.07}",
              ".options method=trap rshunt=1e8",
              f".tran 1p {t_end:.6e} 0 {T_MAX:.4g}",
              ".control", "set filetype=binary", "save i(vm)", "run", f"write {name}.raw",
              "rusage time accept", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(lines) + "\n"


def step_charges(t, i_in, seq, meas):
    """{(from, to): (Q, dI, drift)} from the current into vring (i(vm)), and every hold's level.
    Q: the excess charge over the hold's first T_FIT against its final level (the mean over the
    rest); dI: that level less the previous hold's; drift: the change of the current between the
    final window's two halves (settling left)."""
    levels, out = [], {}
    for n in range(len(seq)):
        t0 = T_FIRST + (n - 1) * T_HOLD if n else 0.0
        t1 = T_FIRST + n * T_HOLD
        tf = t1 - (T_HOLD - T_FIT)
        sel = (t >= tf) & (t <= t1)
        if np.count_nonzero(sel) < 3:
            raise BenchError("carry deck: too few time points in a hold's final window")
        lev = np.trapezoid(i_in[sel], t[sel]) / (t[sel][-1] - t[sel][0])
        half = tf + (t1 - tf) / 2
        a, b = (t >= tf) & (t <= half), (t >= half) & (t <= t1)
        drift = (np.trapezoid(i_in[b], t[b]) / (t[b][-1] - t[b][0])
                 - np.trapezoid(i_in[a], t[a]) / (t[a][-1] - t[a][0]))
        levels.append(lev)
        if meas[n] is not None:
            w = (t >= t0) & (t <= tf)
            tt = np.concatenate(([t0], t[w], [tf]))
            ii = np.concatenate(([np.interp(t0, t, i_in)], i_in[w], [np.interp(tf, t, i_in)]))
            q = float(np.trapezoid(ii - lev, tt))
            out[meas[n]] = (q, lev - levels[n - 1], drift)
    return out, levels


def run_steps(name, steps, vring, vdd):
    seq, meas = code_sequence(steps)
    body = dac_body(name, seq, vring, vdd)
    _, info = ngrun.run(name, body, quiet=True)
    w = measure.read_raw(info["folder"] / f"{name}.raw")
    q, levels = step_charges(w["time"], w["i(vm)"], seq, meas)
    return q, dict(zip(seq, levels)), info


def ring_gain(f_lo, f_hi, i_lo, i_hi, i_at):
    """G = d ln f / dI at current i_at for a ring with f ~ I^b between (i_lo, f_lo), (i_hi, f_hi)."""
    b = math.log(f_hi / f_lo) / math.log(i_hi / i_lo)
    return b / i_at


def band_kicks(name, band, steps, vring, vdd, f_lo, f_hi):
    """Every step's kick at one band: {(from, to): (kick_s, Q, dI_lsb)}, and the deck's info.
    vring: the ring's level at the band (volts); f_lo, f_hi: the band's ends at codes 0 and 1023."""
    q, lev, info = run_steps(name, steps, vring, vdd)
    i_lo, i_hi = lev[0], lev[1023]
    if not 0 < i_lo < i_hi:
        raise BenchError(f"{name}: at band {band} the DAC's current does not rise from code 0 to 1023")
    lsb = (i_hi - i_lo) / 1023
    out = {}
    for (a, b), (charge, di, drift) in q.items():
        if abs(drift) > 0.05 * lsb:
            raise BenchError(f"{name}: step {a} -> {b} still settling ({drift / lsb:.3f} LSB in its final window)")
        g = ring_gain(f_lo, f_hi, i_lo, i_hi, i_lo + lsb * (a + b) / 2)
        out[(a, b)] = (-g * charge, charge, di / lsb)
    return out, info

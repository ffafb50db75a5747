"""The ring's band deck with per-device mismatch, and the phase spacing it gives."""

import math
import os
import re
from pathlib import Path

import numpy as np

from benches import decks, measure, ngrun
from benches.common import ROOT, vdd
from benches.ngrun import BenchError

RING_DECK = ROOT / "benches" / "ring_band.cir"
MISMATCH_CELLS = ("sib_ring", "sib_outbuf", "sib_bbpd")   # the ring and what loads its phases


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


def ring_lines(band, dac_src, state=None):
    """ring_band.cir's circuit (bias, DAC, ring and the phases' loads), its .control dropped, at
    one band, the DAC's bits driven by dac_src[i] (a source's value text); with a state (node
    voltages of an earlier run of this circuit) the deck's own start (.ic, .nodeset) gives way
    to that state's .ic."""
    lines = RING_DECK.read_text().split("\n.control")[0].splitlines()
    out = []
    for ln in lines:
        tok = ln.split()
        if tok and re.fullmatch(r"Vd\d", tok[0]):
            ln = f"{tok[0]} {tok[1]} 0 {dac_src[int(tok[0][2])]}"
        elif tok and re.fullmatch(r"Vb\d", tok[0]):
            ln = f"{tok[0]} {tok[1]} 0 {vdd() if (band >> int(tok[0][2])) & 1 else 0}"
        elif state is not None and tok and tok[0].lower() in (".ic", ".nodeset"):
            continue
        out.append(ln)
    if state is not None:
        out.append(decks.ic_lines(state))
    return out


def ring_body(name, band, dac_src, tstop, save, seed=0, tmax=2e-12, state=None, tstart=0.0):
    """ring_lines' circuit run for tstop (from `state` where given); seed > 0 gives the ring
    and its loads that seed's mismatch; save None saves every node; points before tstart are
    not written (the run is the same)."""
    out = ring_lines(band, dac_src, state)
    cells = []
    if seed:
        cells, out = mismatched_cells(seed, ngrun.corner_value("vt_sigma"), out)
    start = f"{tstart:.6e}" if tstart else "0"
    L = cells + out + [f".tran 1p {tstop:.6e} {start} {tmax:.4g}", ".control", "set filetype=binary",
                       "save all" if save is None else "save " + " ".join(save), "run",
                       f"write {name}.raw", "rusage time accept", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(L) + "\n"


def static_bits(dac):
    return [vdd() if b else 0 for b in decks.bits(dac, 10)]


def ring_run(name, band, dac_src, tstop, save, seed=0, state=None, tstart=0.0):
    _, info = ngrun.run(name, ring_body(name, band, dac_src, tstop, save, seed, state=state,
                                        tstart=tstart), quiet=True)
    return measure.read_raw(info["folder"] / f"{name}.raw"), info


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

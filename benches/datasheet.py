#!/usr/bin/env python3
"""make datasheet: doc/datasheet.md from the committed record of a sign-off run and the other
recorded results (doc/wireload.md, doc/isf.md, the plots), with no run of its own.

    python3 -m benches.datasheet                      doc/records/signoff -> doc/datasheet.md
    python3 -m benches.datasheet --from DIR --out F   another record, another file
    python3 -m benches.datasheet --record build/signoff/siblingphase --commit SHA \\
        --command "..." [--console LOG] [--verdict LINE] [--ci-wall-s N] [--date D] [--to DIR]
                                                      write a record from signoff's output
                                                      (several folders: signoff sim runs)

--console reads the verdict line (SIGNOFF ...) and the CI wall time line of the run's console.
A row or figure that the record does not hold stands as "not in the record"; a record that
does not parse, or a source file of the datasheet that is missing, ends with exit 1.
"""

import argparse
import importlib.util
import re
import sys
import time
import tomllib
from pathlib import Path

from benches import dsrecord, plot_wireload
from benches.dsrecord import RecordError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "siblingphase.limits.toml"
PENDING = ROOT / "signoff" / "pending"
RECORD = Path("doc/records/signoff")
OUT = Path("doc/datasheet.md")
NAME = "siblingphase"
NONE = "not in the record"

# Where each row's figure comes from (every row of the limits must be here).
SOURCE = {
    "blocks.fmin_ghz": "schematic", "blocks.fmax_ghz": "schematic",
    "blocks.overlap_pct": "schematic", "blocks.spacing_err_ps": "schematic",
    "blocks.rj_ps": "estimate", "blocks.track_bw_mhz": "model",
    "blocks.cold_start_us": "model", "blocks.relock_us": "model",
    "loop.lock_cycles": "schematic", "loop.phase_err_ps": "schematic",
    "loop.dj_pp_ps": "schematic", "loop.power_mw": "schematic",
    "loop.step_err_pct": "model vs schematic",
    "logic.failures": "RTL + model", "flow.gate_failures": "gate level",
    "bringup.read_mismatches": "RTL + model", "flow.setup_slack_ns": "flow",
    "flow.hold_slack_ns": "flow", "flow.drc_violations": "flow",
}
SOURCES = [
    ("schematic", "transistors in ngspice (ASAP7 BSIM-CMG), the blocks or loop bench"),
    ("model", "the phase-domain model (model/) with the corner's committed parameters "
     "(model/params/<corner>.json), run by the blocks bench"),
    ("estimate", "the impulse-sensitivity noise estimate (benches/isf.py --quick inside the "
     "blocks bench): simulated sensitivities and device noise on transistors, shaped by the model"),
    ("model vs schematic", "the transistor loop against the model on the same phase step"),
    ("RTL + model", "the controller's SystemVerilog in Icarus around the model"),
    ("gate level", "the routed netlist with the kit's cell models"),
    ("flow", "the logic flow's own reports (synthesis, place and route)"),
]

def row_notes(rec):
    """Notes on rows whose record is not their worst case: relock_us writes the ratio at the
    lock window's boundary, its best place; the logic bench's RTL case (tt plant) reads more
    (design review M2)."""
    found = [d for b, _, c, r, d in rec.cases if (b, c) == ("logic", "relock_16_18") and r == "pass"]
    m = re.search(r"relock ([0-9.]+) us", found[0]) if found else None
    rtl = f"{m.group(1)} at tt" if m else NONE
    return {"relock": f"worst over the write's place in the project's runs: {rtl} (the logic bench's "
                      "RTL case relock_16_18, cases below); 1.19 to 1.42 in the model over eight places "
                      "of the write (the design notes, Controller, Lock; commit c835bd3); the corner "
                      "figures here have the write at the lock window's boundary, its best place",
            "relock_stretch": f"worst over the write's place: {rtl}, as in relock"}


# Figures that are no row: (bench, name, what, unit, source)
EXTRA = [
    ("loop", "dj_pp_ps", "deterministic jitter, eight outputs, pp (the row judges ss)", "ps", "schematic"),
    ("loop", "strobe_code", "strobe code at lock (0..63)", "", "schematic"),
    ("loop", "beta", "injection strength in the loop", "", "schematic"),
    ("loop", "zero_pull_ps", "zero-pull point after the reference", "ps", "schematic"),
    ("loop", "threshold_resolution_ps", "detector threshold found to", "ps", "schematic"),
    ("loop", "zero_step_err_ps", "zero-step hold error (design review R10: 1 ps)", "ps", "schematic"),
    ("loop", "first_pulse_cycles_worst", "cycles to the first pulse, four phases", "cycles", "schematic"),
    ("blocks", "spacing_ring_err_ps", "the ring's own phase spacing error, worst seed", "ps", "schematic"),
    ("blocks", "band_step_max_pct", "largest step between bands", "%", "schematic"),
    ("blocks", "dac_span_min_pct", "least fine-DAC span", "%", "schematic"),
    ("blocks", "carry_kick_ps", "phase kick of the DAC's major carry", "ps", "schematic"),
    ("blocks", "outbuf_dcd_pct_475", "output duty-cycle distortion at 4.75 GHz", "%", "schematic"),
    ("blocks", "finedac_dnl_worst_lsb", "fine DAC's worst DNL", "LSB", "schematic"),
    ("blocks", "bias_settle_ns", "bias settling", "ns", "schematic"),
    ("blocks", "model_fit_worst_ratio", "fresh fit against the committed parameters (1 = tolerance)", "", "schematic"),
    ("loop", "loop_cpu_s", "CPU of the loop bench", "s", "run"),
    ("loop", "loop_wall_s", "wall time of the loop bench", "s", "run"),
]

# Power by block: (bench, name, block, unit, how)
POWER = [
    ("blocks", "ring_band_power_core_mw", "bias, fine DAC and ring", "mW",
     "band bench, the band point nearest 4 GHz"),
    ("blocks", "ring_band_power_loads_mw", "eight output buffers, 8 fF each", "mW",
     "band bench, the same point, buffers on their own supply"),
    ("blocks", "outbuf_power_uw", "one output buffer, 8 fF", "µW", "its deck, 4 GHz"),
    ("blocks", "pulsegen_power_uw", "pulse generator", "µW", "its deck, two pulsing cycles"),
    ("blocks", "divider_power_uw", "divider", "µW", "its deck, one reference period with one window"),
    ("blocks", "counter_power_uw_count", "counter, counting", "µW", "its deck"),
    ("blocks", "counter_power_uw_idle", "counter, idle", "µW", "its deck"),
    ("blocks", "bbpd_power_uw", "bang-bang detector", "µW", "its deck, a decision flipping every strobe, 250 MHz"),
    ("loop", "power_mw", "the analog top, locked (row power)", "mW",
     "loop bench, supply power over reference cycles 16-40, N = 16"),
    ("flow", "power_mw", "the controller sib_ctrl", "mW", "the flow's power report"),
]
FLOW = [("flow", "area_um2", "area", "µm²"), ("flow", "cells", "standard cells", ""),
        ("flow", "power_mw", "power", "mW")]

# The committed plots: (file, what, generator command, run)
PLOTS = [
    ("doc/bands.png", "tuning curves: every band at the fine DAC's two ends, tt, ss and ff",
     "python3 -m benches.plot_bands doc/bands.png \"commit be5a310\" tt:LOG ss:LOG ff:LOG",
     "blocks bench logs at tt, ss and ff, commit be5a310 (schematic; sib_ring, sib_outbuf and "
     "the band bench have changed since: the range rows above are the record's figures)"),
    ("doc/lock_tt.png", "lock transient: e[k] after a 30° (20.8 ps) reference step, tt, N = 16",
     "python3 -m benches.plot_lock RUN/loop_result/loop_main.npz doc/lock_tt.png \"tt, N = 16, commit 13491a5\"",
     "signoff sim signoff/siblingphase.toml loop --corner tt on commit 13491a5 (schematic)"),
    ("doc/noise_by_source.png", "phase noise by generator, free-running and with injection, ff",
     "SIGNOFF_CORNER=ff python3 -m benches.isf",
     "make isf CORNER=ff, the full noise run at ff, the worst corner, on commit 2f8929c (the x4 "
     "bias and the filtered DAC mirror, the noise run's shared start; estimate; doc/isf.md)"),
    ("doc/wireload_margins.png", "margins at 1x and with every wire load doubled",
     "python3 -m benches.plot_wireload doc/wireload.md doc/wireload_margins.png",
     "the runs that doc/wireload.md names (schematic)"),
]

PIN_ANALOG = {   # sib_ilcm port groups: (direction, meaning)
    "vdd": ("supply", "0.70 V ±5 %"), "vss": ("supply", "ground"),
    "ref": ("in", "250 MHz reference"), "bias_en": ("in", "bias and fine DAC enable, from sib_ctrl"),
    "inj_en": ("in", "injection enable, from sib_ctrl"),
    "sync": ("in", "1: the divider restarts its count on the p0 edge nearest each reference edge"),
    "cnt_en": ("in", "counter enable"), "cnt_clr": ("in", "counter clear"),
    "r": ("in", "divide ratio N (8 to 31)"), "b": ("in", "band code, 0 = lowest frequency"),
    "t": ("in", "strobe delay trim, about 0.5 ps a step"),
    "d": ("in", "fine-DAC code, 0 = least ring current"),
    "early": ("out", "bang-bang decision: 1 when the ring's p0 came before the strobe"),
    "div": ("out", "divider output (the reference watchdog's clock)"),
    "q": ("out", "edge counter"), "f": ("out", "phases captured at the window's opening edge"),
    "g": ("out", "phases captured at the window's closing edge"),
    "ck": ("out", "clock outputs, ck_k lags ck0 by k x 45°, each for an 8 fF PHY load"),
}
PIN_CTRL = {"pclk": "APB clock", "presetn": "APB reset, active low", "psel": "APB select",
            "penable": "APB enable", "pwrite": "APB write", "paddr": "APB byte address",
            "pwdata": "APB write data", "prdata": "APB read data", "pready": "APB ready (always 1)",
            "bias_en": "to sib_ilcm", "inj_en": "to sib_ilcm", "sync": "to sib_ilcm",
            "cnt_en": "to sib_ilcm", "cnt_clr": "to sib_ilcm", "ratio": "to sib_ilcm r4..r0",
            "band": "to sib_ilcm b3..b0", "strobe": "to sib_ilcm t5..t0", "dac": "to sib_ilcm d9..d0"}


class SourceError(Exception):
    """A source of the datasheet (beside the record) that is missing or does not parse."""


def need(path):
    p = ROOT / path
    if not p.is_file():
        raise SourceError(f"{path}: missing")
    return p.read_text()


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(cell(c) for c in r) + " |" for r in rows]
    return out


# ---------------------------------------------------------------- specification rows

def load_rows():
    cfg = tomllib.loads(LIMITS.read_text())
    corners = [c["name"] for c in cfg["corner"]]
    rows = []
    for s in cfg["spec"]:
        if s["figure"] not in SOURCE:
            raise SourceError(f"row {s['name']}: figure {s['figure']} has no source in benches/datasheet.py")
        rows.append(dict(s, corners=s.get("corners", corners)))
    return cfg, corners, rows


def limit_text(s):
    lo, hi = s.get("min"), s.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    return f"≤ {hi:g}" if hi is not None else f"≥ {lo:g}"


def margin(s, v):
    m = [x for x in ((v - s["min"]) if "min" in s else None, (s["max"] - v) if "max" in s else None)
         if x is not None]
    return min(m)


def pending_rows():
    """signoff/pending: (section, key, reason) a row; '#' lines set the section."""
    out, sec = [], ""
    for n, line in enumerate(need("signoff/pending").splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("#"):
            t = s.lstrip("#").strip()
            if t and n > 3 and not t.startswith("("):
                sec = t
            continue
        k, _, why = s.partition(" ")
        out.append((sec, k, why.strip()))
    return out


def spec_section(rec, corners, rows, pend):
    keys = {k: why for _, k, why in pend}
    notes = row_notes(rec)
    out = [f"Margin: distance to the limit in the row's unit, positive inside it, in brackets. "
           f"A row not judged at a corner is left blank; {NONE!r}: the record holds no figure "
           "for it there.", ""]
    body = []
    for s in rows:
        cells, states = [], []
        for c in corners:
            if c not in s["corners"]:
                cells.append("")
                continue
            vs = rec.values.get((s["name"], c))
            if not vs:
                cells.append(NONE)
                states.append(None)
                continue
            v, txt, _, where = min(vs, key=lambda x: margin(s, x[0]) if x[0] == x[0] else -1e99)
            if v != v:
                cells.append(f"{txt} (not measured)")
                states.append(None)
                continue
            m = margin(s, v)
            more = f", worst of {len(vs)}" if len(vs) > 1 else ""
            cells.append(f"{txt} ({m:+.4g}{more})")
            states.append(m >= 0)
        key = f"{NAME}:spec:{s['name']}"
        if all(x is None for x in states):
            state = "no figure in the record"
        elif all(states):
            state = "met"
        else:
            miss = [c for c, x in zip([c for c in corners if c in s["corners"]], states) if x is False]
            gone = [c for c, x in zip([c for c in corners if c in s["corners"]], states) if x is None]
            state = ("missed at " + ", ".join(miss) if miss else "met") + (
                "; no figure at " + ", ".join(gone) if gone else "")
        if s.get("stretch"):
            state += " (stretch: gates nothing)"
        if s["name"] in notes:
            state += "; " + notes[s["name"]]
        if key in keys:
            state += "; pending: " + keys[key].split(":")[0]
        body.append([f"{s['name']}: {s.get('about', '')}", limit_text(s), s.get("unit", ""),
                     SOURCE[s["figure"]], *cells, state])
    out += table(["row", "limit", "unit", "source", *corners, "state"], body)
    out += ["", "Sources: " + "; ".join(f"**{a}** = {b}" for a, b in SOURCES) + "."]
    out += ["", "### Signoff's table of the recorded run", "",
            "As signoff printed it (spec/table.md; the worst over corners).", "",
            dsrecord.TABLE_HEAD, "|---|---|---|---|---|---|---|---|"]
    out += rec.table
    return out


def per_corner(rec, corners, items, head):
    body = []
    for it in items:
        bench, name = it[0], it[1]
        vals = [rec.figure(bench, name, c) for c in corners]
        if bench == "flow":
            vals = [v for v in vals if v] or [None]
            vals = vals[:1] + [""] * (len(corners) - 1)
        body.append([*it[2:], *[NONE if v is None else (v if v == "" else v[1]) for v in vals],
                     f"{bench}.{name}"])
    return table([*head, *corners, "printed as"], body)


# ---------------------------------------------------------------- pins, registers, diagram

def diagram():
    m = re.search(r"^```\n(.*?)^```", need("README.md"), re.M | re.S)
    if not m:
        raise SourceError("README.md: no block diagram (a ``` block)")
    return ["```", *m.group(1).rstrip("\n").splitlines(), "```"]


def analog_pins():
    text = need("spice/sib_ilcm.sp")
    m = re.search(r"^\.subckt sib_ilcm((?:[^\n]*\n\+[^\n]*)*[^\n]*)", text, re.M)
    if not m:
        raise SourceError("spice/sib_ilcm.sp: no .subckt sib_ilcm")
    ports = m.group(1).replace("\n+", " ").split()
    groups = {}
    for p in ports:
        g = p if p in PIN_ANALOG else re.sub(r"\d+$", "", p)
        if g not in PIN_ANALOG:
            raise SourceError(f"spice/sib_ilcm.sp: port {p} has no description in benches/datasheet.py")
        groups.setdefault(g, []).append(p)
    body = []
    for g, ps in groups.items():
        name = ps[0] if len(ps) == 1 else f"{ps[-1]}..{ps[0]}" if ps[0].endswith("0") else f"{ps[0]}..{ps[-1]}"
        body.append([name, PIN_ANALOG[g][0], len(ps), PIN_ANALOG[g][1]])
    return table(["port", "direction", "bits", "meaning"], body)


def ctrl_pins():
    text = need("rtl/sib_ctrl.sv")
    m = re.search(r"module sib_ctrl \((.*?)\);", text, re.S)
    if not m:
        raise SourceError("rtl/sib_ctrl.sv: no port list of module sib_ctrl")
    body = []
    for line in m.group(1).splitlines():
        s = line.strip()
        if not s:
            continue
        p = re.match(r"(input|output)\s+logic\s*(\[(\d+):0\])?\s*(\w+),?\s*(//\s*(.*))?$", s)
        if not p:
            raise SourceError(f"rtl/sib_ctrl.sv: port line does not parse: {s[:80]!r}")
        what = p.group(6) or PIN_CTRL.get(p.group(4))
        if not what:
            raise SourceError(f"rtl/sib_ctrl.sv: port {p.group(4)} has no comment and no description")
        bits = int(p.group(3)) + 1 if p.group(3) else 1
        body.append([p.group(4), "in" if p.group(1) == "input" else "out", bits, what])
    return table(["port", "direction", "bits", "meaning"], body)


def registers():
    """doc/registers.md's table, checked field by field against model/regs.py."""
    spec = importlib.util.spec_from_file_location("regs", ROOT / "model" / "regs.py")
    regs = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(regs)
    text = need("doc/registers.md")
    lines = [x for x in text.splitlines() if x.startswith("| ")]
    if not lines or not lines[0].startswith("| addr | name | bits | field | reset | access | meaning |"):
        raise SourceError("doc/registers.md: no register table")
    seen, name = set(), None
    for x in lines[1:]:
        c = [s.strip() for s in x.strip().strip("|").split("|")]
        name = c[1] or name
        if name not in regs.REGS:
            raise SourceError(f"doc/registers.md: register {name} is not in model/regs.py")
        addr, fields = regs.REGS[name]
        if c[0] and int(c[0], 16) != addr:
            raise SourceError(f"doc/registers.md: {name} at {c[0]}, model/regs.py {addr:#04x}")
        if c[3] not in fields:
            raise SourceError(f"doc/registers.md: {name}.{c[3]} is not in model/regs.py")
        lsb, width, rst, acc = fields[c[3]]
        bits = str(lsb) if width == 1 else f"{lsb + width - 1}:{lsb}"
        rv = int(c[4], 16) if c[4].startswith("0x") else int(c[4])
        if (c[2], rv, c[5]) != (bits, rst, acc):
            raise SourceError(f"doc/registers.md: {name}.{c[3]} reads {c[2]}/{c[4]}/{c[5]}, "
                              f"model/regs.py {bits}/{rst}/{acc}")
        seen.add((name, c[3]))
    every = {(n, f) for n, (_, fs) in regs.REGS.items() for f in fs}
    if seen != every:
        raise SourceError(f"doc/registers.md lacks fields of model/regs.py: {sorted(every - seen)}")
    return [lines[0], "|---|---|---|---|---|---|---|", *lines[1:]]


# ---------------------------------------------------------------- recorded results

def noise_section(rec, corners):
    text = need("doc/isf.md")
    head = re.search(r"^Generated by (.*?)\. Do not edit", text, re.M)
    gen = re.search(r"^## Generators\n(.*?)(?=^## )", text, re.M | re.S)
    tot = re.search(r"^## Sum\n(.*?)(?=^## )", text, re.M | re.S)
    if not (head and gen and tot):
        raise SourceError("doc/isf.md: no 'Generated by' line, 'Generators' or 'Sum' section")
    rows = [x for x in gen.group(1).splitlines() if x.startswith("|")]
    hd = [s.strip() for s in rows[0].strip("|").split("|")]
    try:
        ix = [hd.index(k) for k in ("generator", "device", "copies", "L 1 MHz", "L 10 MHz")]
    except ValueError as exc:
        raise SourceError(f"doc/isf.md: Generators table lacks a column ({exc})") from exc
    body = []
    for x in rows[2:]:
        c = [s.strip() for s in x.strip().strip("|").split("|")]
        body.append([c[i] for i in ix])
    out = [f"Noise by source: {head.group(1)} (estimate). Free-running phase noise of each "
           "generator with its copies (dBc/Hz):", ""]
    out += table(["generator", "device", "copies", "L at 1 MHz", "L at 10 MHz"], body)
    out += ["", "The sum, from the same run:", "", *[x for x in tot.group(1).strip().splitlines()], ""]
    out += ["At each corner, from the record's blocks bench (its quick estimate beside the block runs; "
            "estimate):", ""]
    out += per_corner(rec, corners, [
        ("blocks", "rj_ps", "random jitter, 1-125 MHz at 4 GHz, with injection", "ps"),
        ("blocks", "sigma_e_ps", "sigma_e, the detector's input noise", "ps"),
        ("blocks", "rj_free_ps", "random jitter, free-running", "ps"),
        ("blocks", "L_free_1mhz_dbc", "L at 1 MHz, free-running", "dBc/Hz"),
        ("blocks", "L_shaped_1mhz_dbc", "L at 1 MHz, with injection", "dBc/Hz")],
        ["figure", "unit"])
    return out


def wireload_section():
    text = need("doc/wireload.md")
    try:
        rs = plot_wireload.rows(text)
        one, two = plot_wireload.runs(text)
    except plot_wireload.WireloadError as exc:
        raise SourceError(str(exc)) from exc
    out = [f"From doc/wireload.md (`make wireload`, benches/wireload.py): 2x runs on commit {two}, "
           f"1x from the {one}. Every stated wire load doubled (`--at wire_scale=2`), schematic; "
           "the model rows are not re-measured at 2x (no 2x fit).", ""]
    body = [[r["row"], r["corner"], r["limit"], r["unit"], r["v1"],
             "" if r["m1"] is None else f"{r['m1']:+.4g}", r["v2"],
             "" if r["m2"] is None else f"{r['m2']:+.4g}", r["status"]] for r in rs]
    out += table(["row", "corner", "limit", "unit", "1x", "margin 1x", "2x", "margin 2x", "at 2x"], body)
    return out


# ---------------------------------------------------------------- the document

def run_line(rec):
    r = rec.run
    wall = f"; CI wall time {r['ci_wall_s']} s" if r.get("ci_wall_s") is not None else ""
    cpu = f", {r['cpu_min']} CPU minutes" if r.get("cpu_min") is not None else ""
    verdict = r["verdict"] or "no verdict (signoff sim is not a sign-off)"
    return (f"`{r['command']}` on commit {r['commit']}, {r['date']}: {verdict}{wall}{cpu}. "
            f"Benches in the record: " + ", ".join(f"{b} ({', '.join(w)})" for b, w in r["benches"].items())
            + "." + (f" {r['note']}" if r.get("note") else ""))


def build(rec, record_dir):
    cfg, corners, rows = load_rows()
    pend = pending_rows()
    for f, *_ in PLOTS:
        if not (ROOT / f).is_file():
            raise SourceError(f"{f}: missing (see its generator in benches/datasheet.py)")
    o = [f"<!-- Generated by benches/datasheet.py (make datasheet) from {record_dir}; do not edit by hand. -->",
         f"# {NAME} datasheet", "",
         "Injection-locked ring clock multiplier for the clock and strobe path of a DRAM PHY, on the "
         "ASAP7 predictive FinFET models. Pre-layout product IP.", "",
         f"**Run.** Every figure of the tables below comes from the record `{record_dir}`, unless its "
         "section names another run. The record: " + run_line(rec), "",
         "## Features", "",
         "As specified (the specification's limits, `signoff/siblingphase.limits.toml`); the measured "
         "figures are in the tables below.", "",
         "- 250 MHz reference multiplied by N = 13 to 19: 3.25 to 4.75 GHz in 16 overlapping bands with a 10-bit fine DAC.",
         "- Eight untrimmed phases 45° apart, each buffered for an 8 fF PHY load.",
         "- Injection locking: each reference edge inside the divider's window pulls the ring's stage 0; "
         "a bang-bang detector and a tracking integral path (1 to 2 MHz) trim the fine DAC.",
         "- Lock within 16 reference cycles of a 30° phase step, injection phase error under 3 ps.",
         "- Cold start to lock within 3 µs; relock after a ratio change within 1.5 µs.",
         "- SystemVerilog controller: start-up sequencer, counting band search, strobe calibration, "
         "lock and loss-of-lock detection, reference watchdog, APB registers.",
         "- One supply 0.70 V ±5 %, 0 to 105 °C; analog power at most 11 mW at 4 GHz.", "",
         "## Block diagram", "", "From the README.", "", *diagram(), "",
         "## Pins", "", "### Analog top `sib_ilcm` (spice/sib_ilcm.sp)", "", *analog_pins(), "",
         "### Controller `sib_ctrl` (rtl/sib_ctrl.sv)", "", *ctrl_pins(), "",
         "## Registers", "",
         "APB on `pclk`, 8-bit byte addresses, 16-bit data (doc/registers.md; each field checked "
         "against model/regs.py when this file is written).", "", *registers(), "",
         "## Operating conditions", "",
         *table(["corner", "process", "vdd (V)", "temperature (°C)", "R and C scale", "wire loads", "mismatch"],
                [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
                  f"{c['params']['res_scale']:g}", f"x{c['params']['wire_scale']:g}",
                  f"vt sigma {c['params']['vt_sigma'] * 1e3:g} mV a fin, seeds 1..{c['params']['mismatch_seeds']}"]
                 for c in cfg["corner"]]), "",
         "## Specification rows at each corner", "", *spec_section(rec, corners, rows, pend), "",
         "## Other figures of the run", "",
         *per_corner(rec, corners, EXTRA, ["figure", "unit", "source"]), "",
         *logic_cases(rec),
         "## Power by block", "",
         "Each block's figure comes from its own deck in the blocks bench (schematic), at the "
         "conditions named; they do not add up to the loop's total, which is the analog top's "
         "supply power in the locked transistor loop.", "",
         *per_corner(rec, corners, POWER, ["block", "unit", "how"]), "",
         "### Controller (logic flow)", "",
         *per_corner(rec, corners, FLOW, ["figure", "unit"]), "",
         "## Doubled wire loads", "", *wireload_section(), "", *plot("doc/wireload_margins.png"),
         "## Noise by source", "", *noise_section(rec, corners), "", *plot("doc/noise_by_source.png"),
         "## Tuning curves and lock transient", "", *plot("doc/bands.png"), *plot("doc/lock_tt.png"),
         "## Pending", "",
         "What is not met or not built yet (signoff/pending as committed with this file):", ""]
    for sec in dict.fromkeys(s for s, _, _ in pend):
        o += [f"**{sec}**", "", *table(["key", "reason"], [[f"`{k}`", w] for s, k, w in pend if s == sec]), ""]
    return "\n".join(o).rstrip("\n") + "\n"


def plot(path):
    """A committed plot with its generator and its run beside it."""
    for f, what, gen, run in PLOTS:
        if f == path:
            return [f"![{what}]({Path(f).name})", "",
                    f"*{f}: {what}. Generator: `{gen}`; run: {run}.*", ""]
    raise SourceError(f"{path}: not among the plots of benches/datasheet.py")


def logic_cases(rec):
    if not rec.cases:
        return [f"Logic bench cases: {NONE}.", ""]
    body = [[b, c, r, d] for b, _, c, r, d in rec.cases]
    return ["### Cases of the command benches (RTL + model)", "",
            *table(["bench", "case", "result", "detail"], body), ""]


# ---------------------------------------------------------------- command line

def console_facts(path):
    text = Path(path).read_text(errors="replace")
    verdicts = [x.strip() for x in text.splitlines() if x.startswith("SIGNOFF ")]
    wall = re.findall(r"^CI wall time: (\d+) s$", text, re.M)
    return (verdicts[-1] if verdicts else None), (int(wall[-1]) if wall else None)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--from", dest="src", default=str(RECORD))
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--record", nargs="+", metavar="SIGNOFF_OUTPUT")
    ap.add_argument("--to", default=str(RECORD))
    ap.add_argument("--commit")
    ap.add_argument("--command")
    ap.add_argument("--console")
    ap.add_argument("--verdict")
    ap.add_argument("--ci-wall-s", type=int)
    ap.add_argument("--cpu-min", type=int)
    ap.add_argument("--date", default=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()))
    ap.add_argument("--note", default="")
    a = ap.parse_args(argv)
    try:
        if a.record:
            if not (a.commit and a.command):
                ap.error("--record needs --commit and --command")
            verdict, wall = console_facts(a.console) if a.console else (None, None)
            run = dsrecord.write_record(a.record, ROOT / a.to, {
                "commit": a.commit, "command": a.command, "date": a.date,
                "verdict": a.verdict or verdict, "ci_wall_s": a.ci_wall_s if a.ci_wall_s is not None else wall,
                "cpu_min": a.cpu_min, "note": a.note})
            print(f"record = {a.to}: benches {', '.join(run['benches'])}, verdict {run['verdict']}")
            return 0
        src = Path(a.src)
        rec = dsrecord.read_record(src if src.is_absolute() else ROOT / src)
        text = build(rec, a.src)
        out = Path(a.out)
        (out if out.is_absolute() else ROOT / out).write_text(text)
        print(f"datasheet = {a.out}: {len(text.splitlines())} lines from {a.src}")
        return 0
    except (RecordError, SourceError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

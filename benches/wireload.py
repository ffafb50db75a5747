#!/usr/bin/env python3
"""make wireload: the doubled-wire-load run, the layout step of siblingphase (nothing analog is drawn).

    python3 -m benches.wireload               blocks and loop at wire_scale = 2 at tt, ss and ff
                                              through signoff sim, then doc/wireload.md
    python3 -m benches.wireload --no-run      doc/wireload.md from the runs already in --out

The 2x figures are the `name = value` lines of each signoff sim run's command log. The 1x
figures come from a sign-off run: its spec/values.csv (--base, default
build/signoff/siblingphase/spec/values.csv) for the rows and its command logs beside it for
the figures that are no row; with no base the 1x benches are run here as well. Each bench runs
with SIB_JOBS=1, at most --jobs ngspice runs at once over all of them (the loop's two long runs
go side by side). A log that is missing, a line that does not parse, a figure that was not
printed or a row that was not re-measured at 2x stands as such in the table and ends the
script with exit 1; so does a row missed at 2x.
"""

import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/siblingphase.toml"
LIMITS = ROOT / "signoff" / "siblingphase.limits.toml"
CORNERS = ("tt", "ss", "ff")
BENCHES = ("blocks", "loop")
WIRE = "wire_scale=2"
BENCH_AT = {"blocks": [], "loop": ["ratio=16"]}
WIDTH = {"blocks": 1, "loop": 2}       # ngspice runs at once under SIB_JOBS=1
BASE_CSV = Path("build/signoff/siblingphase/spec/values.csv")
OUT = Path("build/wireload")
DOC = Path("doc/wireload.md")
TOP = "sib_ilcm"                       # the analog top: its ports are nets between blocks too
LOCAL_LOAD = "{0.15f*wire_scale}"      # the stated load of a net inside a leaf block

# Rows the blocks bench prints from the phase-domain model with the committed parameters
# (fitted at 1x): at 2x the transistors are not refitted, so these are not 2x figures.
MODEL_FIGURES = {"blocks.rj_ps", "blocks.track_bw_mhz", "blocks.cold_start_us", "blocks.relock_us"}

# Figures that are no row but show a margin: (bench, name, corners or None for all, what it shows)
EXTRA = [
    ("blocks", "handoff_margin_ps", None, "model, committed 1x parameters: not re-measured"),
    ("blocks", "handoff_slips", None, "model, committed 1x parameters: not re-measured"),
    ("blocks", "model_fit_worst_ratio", None, "fresh fit against the committed parameters, over its tolerance (> 1 trips the guard)"),
    ("blocks", "model_beta_check", None, "injection strength of the fresh fit"),
    ("blocks", "carry_kick_ps", None, "phase kick of the DAC's major carry (review L8)"),
    ("blocks", "spacing_ring_err_ps", None, "ring's own spacing error, worst seed"),
    ("blocks", "band_step_max_pct", None, "largest step between bands"),
    ("blocks", "dac_span_over_step", None, "DAC span over the largest band step"),
    ("blocks", "divider_win_margin_ps", None, "divider window margin"),
    ("blocks", "divider_ref_in_win", None, "reference inside the window at every skew (1)"),
    ("blocks", "divider_div_ratio", None, "divider's ratio at N = 16"),
    ("blocks", "divider_fmax_ghz", None, "divider's top speed (0: the sweep's first step failed)"),
    ("blocks", "divider_release_slack_ps", None, "divider release slack"),
    ("blocks", "bbpd_offset_ps", None, "detector offset against its strobe"),
    ("blocks", "bbpd_hysteresis_ps", None, "detector hysteresis"),
    ("blocks", "bbpd_clk_q_ps_max", None, "detector's slowest decision"),
    ("blocks", "pulsegen_pulse_width_ps", None, "injection pulse width"),
    ("blocks", "pulsegen_pulse_centre_ps", None, "injection pulse centre after the reference"),
    ("blocks", "pulsegen_strobe_step_ps", None, "strobe trim step"),
    ("blocks", "pulsegen_strobe32_minus_centre_ps", None, "strobe at code 32 against the pulse centre"),
    ("blocks", "outbuf_dcd_pct_475", None, "output duty-cycle distortion at 4.75 GHz"),
    ("blocks", "counter_count_top", None, "counter at its top-speed case: edges counted"),
    ("blocks", "counter_count_top_expected", None, "counter at its top-speed case: edges expected"),
    ("blocks", "counter_frac_err_top", None, "counter at its top-speed cases: worst count error"),
    ("blocks", "counter_capture_delay_ps", None, "counter's capture delay"),
    ("blocks", "finedac_dnl_worst_lsb", None, "fine DAC's worst DNL"),
    ("blocks", "bias_settle_ns", None, "bias settling"),
    ("loop", "start_band", None, "start band at N = 16"),
    ("loop", "start_dac", None, "start code (0..1023)"),
    ("loop", "dac_lsb_ppm", None, "DAC step"),
    ("loop", "beta", None, "injection strength in the loop"),
    ("loop", "zero_pull_ps", None, "zero-pull point after the reference"),
    ("loop", "strobe_code", None, "strobe code at lock (trim 0..63)"),
    ("loop", "strobe_step_ps", None, "strobe trim step"),
    ("loop", "threshold_resolution_ps", None, "detector threshold resolution"),
    ("loop", "crossing_shift_ps", None, "crossing shift at a pulse"),
    ("loop", "preroll_dac_reversals", None, "DAC reversals in the pre-roll"),
    ("loop", "zero_step_err_ps", None, "zero-step hold error (review R10: 1 ps)"),
    ("loop", "first_pulse_cycles_worst", ("tt",), "cycles to the first pulse, four phases (review R1: 2)"),
    ("loop", "loop_cpu_s", None, "CPU seconds of the loop bench"),
    ("loop", "loop_wall_s", None, "wall seconds of the loop bench"),
]

FIGURE_RE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
NUMBER_RE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$|^[-+]?(nan|inf)$", re.I)


# ---------------------------------------------------------------- logs and rows

@dataclass
class Log:
    """One bench run's command log, parsed."""
    where: str
    found: bool = True
    figures: dict = field(default_factory=dict)     # name -> (float, printed text)
    failures: list = field(default_factory=list)    # the bench's own FAILED lines
    fit_notes: list = field(default_factory=list)   # "# model: X differs from ..." lines
    problems: list = field(default_factory=list)    # what this script could not read
    rc: object = None                               # signoff sim's exit code, when known
    rejected: dict = field(default_factory=dict)    # block -> figures of a deck the bench rejected
    console: list = field(default_factory=list)     # signoff sim's reasons for its exit code


def parse_log(text, where="log"):
    """Figures, failure lines and problems of a blocks or loop log: every line is a figure
    `name = number`, a note starting with '#', or a problem."""
    log = Log(where)
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("#"):
            body = s[1:].strip()
            if "FAILED" in body:
                log.failures.append(body)
            elif body.startswith("model:") and "differs" in body:
                log.fit_notes.append(body[len("model:"):].strip())
            continue
        m = FIGURE_RE.match(s)
        if not m:
            log.problems.append(f"{where} line {n} does not parse: {s[:100]!r}")
        elif not NUMBER_RE.match(m.group(2)):
            log.problems.append(f"{where} line {n}: figure {m.group(1)} has no number: {s[:100]!r}")
        elif m.group(1) in log.figures:
            log.problems.append(f"{where} line {n}: figure {m.group(1)} printed twice")
        else:
            log.figures[m.group(1)] = (float(m.group(2)), m.group(2))
    if not log.figures and not log.problems:
        log.problems.append(f"{where}: no figure in the log")
    return log


def missing_log(where, why):
    return Log(where, found=False, problems=[f"{where}: {why}"])


REJECTED_RE = re.compile(r"^(\w+): FAILED: .*\bsee (\S+\.log)\b")
RESULT_RE = re.compile(r"^RESULT\s+(\w+)\s*=\s*(\S+)\s*$", re.M)


def rejected_figures(log):
    """The RESULT lines of each block deck that the blocks bench rejected ("# NAME: FAILED: ...
    see PATH.log"): the deck ran to its end, but an ngspice message in its log failed it."""
    for f in log.failures:
        m = REJECTED_RE.match(f)
        if not m:
            continue
        path = Path(m.group(2))
        path = path if path.is_absolute() else ROOT / path
        if path.exists():
            log.rejected[m.group(1)] = {k: (float(v), v) for k, v in
                                        RESULT_RE.findall(path.read_text(errors="replace"))
                                        if NUMBER_RE.match(v) and k != "done"}


def rel(text):
    """A text with the machine's paths cut down to the project's own (build/..., spice/...)."""
    text = text.replace(str(ROOT) + "/", "")
    return re.sub(r"(?<![\w.])/[^\s;:]*?/(build|spice|benches)/", r"\1/", text)


def find_log(spec_dir, bench, corner):
    """The command log of one bench at one corner in a signoff output's spec folder
    (spec/BENCH/<corner>[_ratio_16.0_wire_scale_2.0]/command.log)."""
    d = Path(spec_dir) / bench
    hits = sorted(p for p in d.glob(f"{corner}*/command.log")
                  if p.parent.name == corner or p.parent.name.startswith(corner + "_"))
    if len(hits) > 1:
        raise ValueError(f"{len(hits)} logs of {bench} at {corner} under {d}")
    return hits[0] if hits else None


def read_log(spec_dir, bench, corner, where):
    try:
        p = find_log(spec_dir, bench, corner)
    except ValueError as exc:
        return missing_log(where, str(exc))
    if p is None:
        return missing_log(where, "no command log (the bench did not run or produced nothing)")
    return parse_log(p.read_text(errors="replace"), where)


def read_values_csv(text):
    """A sign-off run's spec/values.csv: {(row, corner): (float, printed)} and problems."""
    vals, problems = {}, []
    rd = csv.reader(io.StringIO(text))
    head = next(rd, None)
    if head != ["row", "where", "value", "unit", "netlist"]:
        return vals, [f"values.csv: unexpected header {head}"]
    for n, r in enumerate(rd, 2):
        if not r:
            continue
        if len(r) != 5 or not NUMBER_RE.match(r[2].strip()) or not r[1].split():
            problems.append(f"values.csv line {n} does not parse: {','.join(r)[:100]!r}")
            continue
        vals[(r[0], r[1].split()[0])] = (float(r[2]), r[2].strip())
    return vals, problems


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    corners: tuple
    lo: object = None
    hi: object = None
    stretch: bool = False
    about: str = ""

    def limit_text(self):
        if self.lo is not None and self.hi is not None:
            return f"{self.lo:g} to {self.hi:g}"
        return f"≤ {self.hi:g}" if self.hi is not None else f"≥ {self.lo:g}"

    def margin(self, v):
        """Distance to the limit in the row's unit, positive inside it."""
        m = [x for x in ((v - self.lo) if self.lo is not None else None,
                         (self.hi - v) if self.hi is not None else None) if x is not None]
        return min(m)


def load_rows(text):
    """The specification's rows judged by the blocks and loop benches."""
    cfg = tomllib.loads(text)
    all_corners = tuple(c["name"] for c in cfg["corner"])
    rows = []
    for s in cfg["spec"]:
        bench, _, fig = s["figure"].partition(".")
        if bench not in BENCHES:
            continue
        rows.append(Row(s["name"], bench, fig, s.get("unit", ""),
                        tuple(s.get("corners", all_corners)), s.get("min"), s.get("max"),
                        bool(s.get("stretch", False)), s.get("about", "")))
    return rows


# ---------------------------------------------------------------- the comparison

@dataclass
class Line:
    row: Row
    corner: str
    v1: object        # (float, printed) or None
    v2: object
    status: str
    fails: bool       # a reason for exit 1
    missed: bool = False


def code(text):
    """Markdown inline code, fenced with two backticks where the text holds one."""
    return f"`` {text} ``" if "`" in text else f"`{text}`"


def num(v):
    return "" if v is None else v[1]


def fmt(x):
    return "" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:+.4g}"


def judge(rows, base, logs):
    """One Line a row and corner. base: {(row, corner): (float, printed)}; logs: {(bench,
    corner): Log} of the 2x runs."""
    out = []
    for r in rows:
        model = f"{r.bench}.{r.figure}" in MODEL_FIGURES
        for c in r.corners:
            log = logs.get((r.bench, c)) or missing_log(f"{r.bench} at {c}", "not run")
            v1 = base.get((r.name, c))
            v2 = log.figures.get(r.figure)
            if model:
                if v2 is None:
                    status = (f"not measured: the bench prints no {r.figure}"
                              + (" (none in the 1x base either)" if v1 is None else ""))
                else:
                    status = ("not re-measured at 2x: model row, printed from the committed 1x "
                              "parameters (no 2x fit)")
                out.append(Line(r, c, v1, v2, status, True))
                continue
            if v2 is None:
                why = "not run" if not log.found else "not printed by the 2x run"
                if log.failures:
                    why += "; the bench " + log.failures[-1].replace("FAILED: ", "failed: ", 1)
                out.append(Line(r, c, v1, None, f"no 2x figure ({rel(why)})", True))
                continue
            if math.isnan(v2[0]):
                out.append(Line(r, c, v1, v2, "2x figure is nan (not measured)", True))
                continue
            ok2 = r.margin(v2[0]) >= 0
            ok1 = v1 is not None and not math.isnan(v1[0]) and r.margin(v1[0]) >= 0
            if ok2:
                status = "met at 2x" + ("" if v1 is not None else "; no 1x figure in the base")
                out.append(Line(r, c, v1, v2, status + (" (stretch)" if r.stretch else ""),
                                v1 is None))
            else:
                was = "" if v1 is None else (" (met at 1x)" if ok1 else " (missed at 1x too)")
                out.append(Line(r, c, v1, v2, "MISSED at 2x" + was + (" (stretch)" if r.stretch else ""),
                                not r.stretch or v1 is None, missed=True))
    return out


# ---------------------------------------------------------------- wire loads of the netlists

def _joined(text):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("*"):
            continue
        s = s.split("$")[0].strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        elif s:
            out.append(s)
    return out


def wire_load_audit(text, top=TOP):
    """Every subcircuit of a SPICE text: {name: {"nets": n, "unloaded": [...], "wrong": [...]}}.
    A net is loaded when a capacitor whose value holds `*wire_scale` sits on it. Checked: every
    net inside a subcircuit other than its ports and the supplies, and in the analog top every
    port as well (nets between the logic and the blocks). A leaf block's wire load must be the
    stated {0.15f*wire_scale}: any other value is listed under "wrong"."""
    res, cur = {}, None
    for line in _joined(text):
        tok = line.split()
        k = tok[0].lower()
        if k == ".subckt":
            cur = {"name": tok[1].lower(), "ports": [t.lower() for t in tok[2:] if "=" not in t],
                   "nets": {}, "loads": set(), "wrong": []}
            continue
        if k.startswith(".ends"):
            if cur is not None:
                skip = {"0", "vss", "vdd"}
                if cur["name"] != top:
                    skip |= set(cur["ports"])
                nets = [n for n in cur["nets"] if n not in skip]
                res[cur["name"]] = {"nets": len(nets),
                                    "unloaded": sorted(n for n in nets if n not in cur["loads"]),
                                    "wrong": cur["wrong"]}
            cur = None
            continue
        if cur is None or k.startswith("."):
            continue
        pos = [t for t in tok if "=" not in t]
        kind = k[0]
        if kind == "n":
            nodes = pos[1:5]
        elif kind in "rcvlie":
            nodes = pos[1:3]
        elif kind == "x":
            nodes = pos[1:-1]
        else:
            nodes = pos[1:3]
        for n in nodes:
            cur["nets"].setdefault(n.lower(), []).append(tok[0])
        if kind == "c" and "*wire_scale" in line.replace(" ", ""):
            for n in nodes:
                cur["loads"].add(n.lower())
            if cur["name"] != top and pos[3].replace(" ", "") != LOCAL_LOAD:
                cur["wrong"].append(f"{tok[0]} {pos[3]}")
    return res


def audit_tree(root=ROOT):
    res = {}
    for p in sorted((Path(root) / "spice").glob("*.sp")):
        for name, r in wire_load_audit(p.read_text()).items():
            res[name] = dict(r, file=f"spice/{p.name}")
    return res


# ---------------------------------------------------------------- runs

def sim_command(bench, corner, out, wire=True):
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for at in BENCH_AT[bench] + ([WIRE] if wire else []):
        cmd += ["--at", at]
    return cmd + ["--out", str(out)]


def run_folder(out, bench, corner, wire=True):
    return Path(out) / (f"{bench}_{corner}" if wire else f"x1_{bench}_{corner}")


def git_state(with_self=False):
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "model",
                            "rtl", "signoff"], cwd=ROOT, capture_output=True, text=True).stdout
    dirty = [ln[3:] for ln in dirty.splitlines() if with_self or ln[3:] != "benches/wireload.py"]
    return head or "unknown", dirty


def run_benches(jobs, out, corners, wire=True):
    """Each bench at each corner through signoff sim, at most `jobs` ngspice runs at once,
    loops first (they are the longest). Beside each run folder: <folder>.console (signoff's
    own output) and <folder>.json (command, commit, exit code, times)."""
    if jobs < max(WIDTH.values()):
        raise SystemExit(f"wireload: --jobs {jobs}: the loop bench runs {WIDTH['loop']} ngspice at once")
    head, dirty = git_state()
    queue = [(b, c) for b in ("loop", "blocks") for c in corners]
    width = WIDTH
    free = [jobs]
    cv = threading.Condition()

    def one(bench, corner):
        folder = run_folder(out, bench, corner, wire)
        cmd = sim_command(bench, corner, folder, wire)
        meta = {"command": " ".join(cmd), "env": "SIB_JOBS=1", "commit": head,
                "modified": dirty, "started": time.strftime("%Y-%m-%d %H:%M:%S")}
        print(f"wireload: start {meta['command']}", flush=True)
        t0 = time.time()
        with open(f"{folder}.console", "w") as con:
            try:
                rc = subprocess.run(cmd, cwd=ROOT, env=dict(os.environ, SIB_JOBS="1"), stdout=con,
                                    stderr=subprocess.STDOUT).returncode
            except OSError as exc:                  # signoff not on PATH: the run stands as failed
                con.write(f"wireload: {exc}\n")
                rc = 127
        meta.update(rc=rc, wall_s=round(time.time() - t0))
        Path(f"{folder}.json").write_text(json.dumps(meta, indent=1) + "\n")
        print(f"wireload: {bench} at {corner} ended with exit {rc} after {meta['wall_s']} s",
              flush=True)
        with cv:
            free[0] += width[bench]
            cv.notify_all()

    Path(out).mkdir(parents=True, exist_ok=True)
    threads = []
    while queue:
        with cv:
            while not any(width[b] <= free[0] for b, _ in queue):
                cv.wait()
            job = next(j for j in queue if width[j[0]] <= free[0])
            queue.remove(job)
            free[0] -= width[job[0]]
        th = threading.Thread(target=one, args=job)
        th.start()
        threads.append(th)
    for th in threads:
        th.join()


def read_runs(out, corners, wire=True):
    """{(bench, corner): Log} and {(bench, corner): run record} of the runs in `out`."""
    logs, meta = {}, {}
    for b in BENCHES:
        for c in corners:
            folder = run_folder(out, b, c, wire)
            where = f"{b} at {c}" + (" (2x)" if wire else " (1x)")
            log = read_log(folder / "spec", b, c, where)
            mp = Path(f"{folder}.json")
            if mp.exists():
                meta[(b, c)] = json.loads(mp.read_text())
                log.rc = meta[(b, c)].get("rc")
            else:
                log.problems.append(f"{where}: no run record ({mp.name}: command, commit, exit code)")
            con = Path(f"{folder}.console")
            if con.exists():
                log.console = [rel(ln.strip()) for ln in con.read_text(errors="replace").splitlines()
                               if (ln.startswith("row ") and ", missed" in ln)
                               or (not ln.startswith("row ") and "exited with" in ln)]
            rejected_figures(log)
            logs[(b, c)] = log
    return logs, meta


# ---------------------------------------------------------------- the document

def extras_lines(logs2, logs1, corners):
    """One entry a non-row figure: (bench, name, what, {corner: (1x, 2x)}, corners missing at 2x)."""
    out = []
    for bench, name, only, what in EXTRA:
        cells, missing = {}, []
        for c in corners:
            if only and c not in only:
                continue
            v2 = logs2[(bench, c)].figures.get(name) if (bench, c) in logs2 else None
            v1 = logs1[(bench, c)].figures.get(name) if (bench, c) in logs1 else None
            cells[c] = (v1, v2)
            if v2 is None:
                missing.append(c)
        out.append((bench, name, what, cells, missing))
    return out


def extra_cell(v1, v2):
    if v2 is None:
        return f"{num(v1) or 'none'} → not printed"
    if v1 is None:
        return f"none → {num(v2)}"
    return f"{num(v1)} → {num(v2)} ({fmt(v2[0] - v1[0])})"


def render(lines, logs2, logs1, meta, extras, audit, base_label, base_note, corners, made_by=""):
    failed = [ln for ln in lines if ln.fails]
    missed = [ln for ln in lines if ln.missed]
    problems = [p for lg in logs2.values() for p in lg.problems]
    unloaded = {k: v for k, v in audit.items() if v["unloaded"] or v["wrong"]}
    commits = sorted({m.get("commit", "unknown") for m in meta.values()}) or ["unknown"]
    modified = sorted({f for m in meta.values() for f in m.get("modified", [])})
    L = ["<!-- Generated by benches/wireload.py (make wireload); do not edit by hand. -->",
         "# Doubled wire loads (wire_scale = 2)", "",
         "Generated by `benches/wireload.py` (`make wireload`). Nothing analog is drawn on ASAP7: "
         "the layout step of this design is every stated wire load doubled "
         "(`signoff sim ... --at wire_scale=2`), each row's figure compared with its 1x figure.", "",
         "## Runs", "",
         f"- 1x: {base_label}." + (f" {base_note}" if base_note else ""),
         f"- 2x: commit {', '.join(c[:7] for c in commits)}"
         + (f" with {', '.join(modified)} modified" if modified else "")
         + "; each bench at each corner with SIB_JOBS=1, at most three ngspice runs at once:", ""]
    for (b, c), m in sorted(meta.items(), key=lambda kv: (kv[0][0], CORNERS.index(kv[0][1]))):
        L.append(f"  - `{m.get('command', '?')}`: exit {m.get('rc', '?')}, "
                 f"{m.get('wall_s', '?')} s wall" + (f"; {m['record']}" if m.get("record") else ""))
    if made_by:
        L += ["", f"- Table: {made_by}."]
    L += ["", "## Verdict", ""]
    if not failed and not problems and not unloaded:
        L.append("Every row measured at 2x and met.")
    else:
        L.append(f"Not clean: {len(missed)} row-corner(s) missed at 2x, "
                 f"{sum(1 for ln in failed if not ln.missed)} row-corner(s) without a 2x figure that "
                 f"can be judged, {len(problems)} problem(s) reading the runs"
                 + (f", {sum(len(v['unloaded']) + len(v['wrong']) for v in unloaded.values())} "
                    "net(s) without their stated wire load" if unloaded else "") + ". The script "
                 "ends with exit 1.")
    L.append("Causes traced by hand stand in the design failures notes (section \"Doubled wire "
             "loads\").")
    L += ["", "### Missed at 2x", ""]
    if missed:
        for ln in missed:
            L.append(f"- {ln.row.name} at {ln.corner}: {num(ln.v2)} {ln.row.unit} against "
                     f"{ln.row.limit_text()} {ln.row.unit} (1x: {num(ln.v1) or 'none'}); {ln.status}")
    else:
        L.append("None of the rows measured at 2x.")
    L += ["", "### Not measured at 2x", ""]
    nm = [ln for ln in failed if not ln.missed]
    for ln in nm:
        L.append(f"- {ln.row.name} at {ln.corner}: {ln.status}")
    if not nm:
        L.append("None.")
    L += ["", "## Rows", "",
          "Margin: distance to the limit in the row's unit, positive inside it. Moved: 2x less 1x.",
          "", "| Row | Corner | Limit | Unit | 1x | Margin 1x | 2x | Margin 2x | Moved | At 2x |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for ln in lines:
        r = ln.row
        model = f"{r.bench}.{r.figure}" in MODEL_FIGURES
        m1 = r.margin(ln.v1[0]) if ln.v1 else None
        m2 = r.margin(ln.v2[0]) if ln.v2 and not model else None
        mv = ln.v2[0] - ln.v1[0] if ln.v1 and ln.v2 and not model else None
        v2 = (f"({num(ln.v2)}, 1x parameters)" if model and ln.v2 else num(ln.v2)) or "none"
        L.append(f"| {r.name} | {ln.corner} | {r.limit_text()} | {r.unit} | {num(ln.v1) or 'none'} | "
                 f"{fmt(m1)} | {v2} | {fmt(m2)} | {fmt(mv)} | {ln.status} |")
    L += ["", "Model rows (random_jitter, tracking_bandwidth, cold_start, relock): the blocks bench "
          "computes them from the phase-domain model with the committed parameters of "
          "model/params, fitted on 1x transistors. At 2x its fresh fit is compared with those "
          "parameters (model_fit_worst_ratio below; the bench fails beyond the tolerance), but "
          "the rows are not recomputed from a 2x fit: the figures in brackets are the 1x "
          "parameters' and are no 2x result. model_agreement at 2x compares the 2x "
          "transistor loop with the model's 1x parameters.", "",
          "## Figures that are no row", "",
          "1x → 2x (moved). The 1x figures are those of the base's command logs.", "",
          "| Bench | Figure | " + " | ".join(corners) + " | Shows |",
          "|---|---|" + "---|" * len(corners) + "---|"]
    for bench, name, what, cells, _missing in extras:
        L.append(f"| {bench} | {name} | "
                 + " | ".join(extra_cell(*cells[c]) if c in cells else "" for c in corners)
                 + f" | {what} |")
    L += ["", "## How each 2x run ended", ""]
    L.append("signoff sim's exit code is 1 where the bench exited non-zero (signoff then counts "
             "every row of that run as not measured) or where a row missed; the figures above "
             "are the lines the bench printed.")
    L.append("")
    for (b, c) in sorted(logs2, key=lambda k: (k[0], CORNERS.index(k[1]))):
        lg = logs2[(b, c)]
        L.append(f"- {b} at {c}: signoff sim exit {lg.rc if lg.rc is not None else 'unknown'}, "
                 f"{len(lg.figures)} figures printed")
        for f in lg.failures:
            L.append(f"  - bench: {code(rel(f))}")
        if lg.fit_notes:
            short = [re.sub(r" differs from \S+ by ([-0-9.]+%) \(tolerance ([0-9.]+%)\)",
                            r" \1 (\2)", n) for n in lg.fit_notes]
            L.append("  - fresh fit against the committed parameters, beyond its tolerance: "
                     + ", ".join(short))
        for ln in lg.console:
            if ln.startswith("row ") or not lg.failures:
                L.append(f"  - signoff: {ln[:240]}")
        for p in lg.problems:
            L.append(f"  - not read: {rel(p)}")
    rej = [(c, blk, name, v) for (b, c), lg in sorted(logs2.items(), key=lambda kv: CORNERS.index(kv[0][1]))
           for blk, figs in lg.rejected.items() for name, v in figs.items()]
    if rej:
        L += ["", "## Figures of block decks the bench rejected at 2x", "",
              "These decks ran to their end but their logs held an ngspice error message, so the "
              "blocks bench failed them and printed none of their figures; the figures below are "
              "the decks' own RESULT lines, for reading only (1x: the base's printed BLOCK_NAME).",
              "", "| Corner | Block | Figure | 1x | 2x | Moved |", "|---|---|---|---|---|---|"]
        for c, blk, name, v in rej:
            lg1 = logs1.get(("blocks", c))
            v1 = lg1.figures.get(f"{blk}_{name}") if lg1 else None
            L.append(f"| {c} | {blk} | {name} | {num(v1) or 'none'} | {num(v)} | "
                     f"{fmt(v[0] - v1[0]) if v1 else ''} |")
    L += ["", "## Wire loads of the netlists", ""]
    nets = sum(v["nets"] for v in audit.values())
    L.append(f"{len(audit)} subcircuits of spice/, {nets} nets checked (every internal net, "
             f"and in {TOP} every port but the supplies): a capacitor of `{{value*wire_scale}}` "
             f"on each, `{LOCAL_LOAD}` inside a leaf block.")
    if unloaded:
        for k, v in unloaded.items():
            if v["unloaded"]:
                L.append(f"- {k} ({v['file']}): no wire load on {', '.join(v['unloaded'])}")
            if v["wrong"]:
                L.append(f"- {k} ({v['file']}): not the stated load: {', '.join(v['wrong'])}")
    else:
        L.append("Every net carries its wire load.")
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-run", action="store_true", help="only write the document from --out")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (default 3)")
    ap.add_argument("--out", default=str(OUT), help="folder of the runs (default build/wireload)")
    ap.add_argument("--base", default=None, help="a sign-off run's spec/values.csv for the 1x figures")
    ap.add_argument("--base-label", default=None, help="how the document names the 1x run")
    ap.add_argument("--base-note", default="", help="a sentence on the 1x run for the document")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--doc", default=str(DOC))
    a = ap.parse_args()
    os.chdir(ROOT)
    corners = a.corners.split(",")
    base_csv = Path(a.base) if a.base else (BASE_CSV if BASE_CSV.exists() else None)
    if base_csv is not None and not base_csv.exists():
        print(f"wireload: no such base: {base_csv}", file=sys.stderr)
        return 1
    if not a.no_run:
        run_benches(a.jobs, a.out, corners)
        if base_csv is None:
            run_benches(a.jobs, a.out, corners, wire=False)

    rows = load_rows(LIMITS.read_text())
    logs2, meta = read_runs(a.out, corners)
    problems = []
    if base_csv is not None:
        base, problems = read_values_csv(base_csv.read_text())
        logs1 = {(b, c): read_log(base_csv.parent, b, c, f"{b} at {c} (1x)")
                 for b in BENCHES for c in corners}
        label = a.base_label or "the sign-off run whose spec/values.csv was given"
    else:
        logs1, meta1 = read_runs(a.out, corners, wire=False)
        base = {(r.name, c): logs1[(r.bench, c)].figures[r.figure] for r in rows for c in r.corners
                if (r.bench, c) in logs1 and r.figure in logs1[(r.bench, c)].figures}
        for lg in logs1.values():
            problems += lg.problems
        c1 = sorted({m.get("commit", "unknown")[:7] for m in meta1.values()})
        label = a.base_label or f"1x runs of this script at commit {', '.join(c1) or 'unknown'}"
    rows = [r for r in rows if any(c in corners for c in r.corners)]
    for r in rows:
        r.corners = tuple(c for c in r.corners if c in corners)
    lines = judge(rows, base, logs2)
    extras = extras_lines(logs2, logs1, corners)
    audit = audit_tree()
    head, dirty = git_state(with_self=True)
    args = sys.argv[1:]
    shown = ["..." if i and args[i - 1] in ("--base-label", "--base-note") else x
             for i, x in enumerate(args)]
    made_by = (f"written by {code(' '.join(['python3', '-m', 'benches.wireload'] + shown))} at commit "
               f"{head[:7]}" + (f" with {', '.join(dirty)} modified" if dirty else ""))
    doc = render(lines, logs2, logs1, meta, extras, audit, label, a.base_note, corners, made_by)
    if problems:
        doc += "\n## Not read in the 1x base\n\n" + "".join(f"- {p}\n" for p in problems)
    Path(a.doc).write_text(doc)

    reasons = [f"{ln.row.name} at {ln.corner}: {ln.status}" for ln in lines if ln.fails]
    reasons += [p for lg in logs2.values() for p in lg.problems] + problems
    reasons += [f"{b} at {c} (2x): {f}" for (b, c), lg in logs2.items() for f in lg.failures]
    reasons += [f"{bench}.{name} at {c}: not printed at 2x" for bench, name, _w, _c, miss in extras
                for c in miss]
    reasons += [f"{k}: nets without their wire load: {', '.join(v['unloaded'] + v['wrong'])}"
                for k, v in audit.items() if v["unloaded"] or v["wrong"]]
    print(f"wireload: wrote {a.doc}")
    for r in reasons:
        print(f"wireload: FAIL {r}")
    print(f"wireload: {'FAIL' if reasons else 'PASS'} ({len(reasons)} reasons)")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())

"""The datasheet's record of a sign-off run: written from signoff's output folder, read back.

A record (doc/records/signoff/) holds what `signoff run` or `signoff sim` left under
build/signoff/<name>/spec/ that the datasheet needs, so that `make datasheet` works from a
clean clone:

    run.json      commit, command, date, verdict line, CI wall time, the benches it holds
    table.md      signoff's spec/table.md as printed
    values.csv    signoff's spec/values.csv: row, where, value, unit, netlist
    figures.csv   every `name = number` line of each bench's command log: bench, where, name, value
    cases.csv     every `case NAME: pass|FAIL ...` line of a command log: bench, where, case, result, detail

Each file's first line says that it is generated and by what. A record may hold any set of
benches; a row or figure it does not hold is absent, never zero.
"""

import csv
import io
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

GENERATOR = "benches/datasheet.py --record"
TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
FIGURES_HEAD = ["bench", "where", "name", "value"]
CASES_HEAD = ["bench", "where", "case", "result", "detail"]
NUMBER_RE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$|^[-+]?(nan|inf)$", re.I)
FIGURE_RE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CASE_RE = re.compile(r"^case (\S+): (pass|FAIL)\b\s*(.*)$")


class RecordError(Exception):
    """A record, or a signoff output folder, that cannot be read as it stands."""


def number(text, where):
    t = text.strip()
    if not NUMBER_RE.match(t):
        raise RecordError(f"{where}: {t!r} is not a number")
    return float(t)


# ---------------------------------------------------------------- writing a record

def parse_command_log(text, where):
    """The figures and cases of one command log. A line that looks like a figure but holds no
    number is an error; notes ('#'), case lines and the bench's prose are not figures."""
    figs, cases = {}, []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = CASE_RE.match(s)
        if m:
            cases.append((m.group(1), m.group(2), m.group(3)))
            continue
        m = re.match(r"^([A-Za-z_]\w*)\s*=\s*(.*)$", s)
        if not m:
            continue
        if not FIGURE_RE.match(s) or not NUMBER_RE.match(m.group(2).strip()):
            raise RecordError(f"{where} line {n}: figure {m.group(1)} holds no number: {s[:80]!r}")
        if m.group(1) in figs and figs[m.group(1)] != m.group(2).strip():
            raise RecordError(f"{where} line {n}: figure {m.group(1)} printed twice")
        figs[m.group(1)] = m.group(2).strip()
    return figs, cases


def _read_csv(text, head, what):
    lines = [x for x in text.splitlines() if x.strip() and not x.startswith("#")]
    rd = list(csv.reader(io.StringIO("\n".join(lines))))
    if not rd or rd[0] != head:
        raise RecordError(f"{what}: header {rd[0] if rd else None} where {head} is expected")
    for n, r in enumerate(rd[1:], 2):
        if len(r) != len(head):
            raise RecordError(f"{what} data line {n}: {len(r)} fields, {len(head)} expected: {','.join(r)[:80]!r}")
    return rd[1:]


def _table_rows(text, what):
    lines = [x for x in text.splitlines() if x.strip() and not x.startswith("<!--")]
    if len(lines) < 2 or lines[0].strip() != TABLE_HEAD or not set(lines[1]) <= set("|-: "):
        raise RecordError(f"{what}: not signoff's table (header {lines[0] if lines else None!r})")
    for x in lines[2:]:
        if not x.startswith("|"):
            raise RecordError(f"{what}: a line that is no table row: {x[:80]!r}")
    return lines[2:]


def write_record(sources, dst, meta):
    """Write a record from signoff output folders (build/signoff/<name>[.sim.<bench>]).
    meta: commit, command, date, verdict (or None), ci_wall_s (or None), note."""
    values, table, figures, cases, benches = [], [], [], [], {}
    for src in sources:
        spec = Path(src) / "spec"
        for name in ("values.csv", "table.md"):
            if not (spec / name).is_file():
                raise RecordError(f"{spec / name}: missing (no finished signoff run there)")
        values += _read_csv((spec / "values.csv").read_text(), VALUES_HEAD, f"{spec}/values.csv")
        table += _table_rows((spec / "table.md").read_text(), f"{spec}/table.md")
        for log in sorted(spec.glob("*/*/command.log")):
            bench, where = log.parent.parent.name, log.parent.name
            figs, cs = parse_command_log(log.read_text(errors="replace"), f"{bench}/{where}/command.log")
            benches.setdefault(bench, []).append(where)
            figures += [[bench, where, k, v] for k, v in figs.items()]
            cases += [[bench, where, c, r, d] for c, r, d in cs]
    for r in values:
        number(r[2], f"values.csv row {r[0]}")
    verdict = meta.get("verdict")
    for src in sources:
        rep = Path(src) / "report.json"
        if verdict is None and rep.is_file():
            v = json.loads(rep.read_text()).get("verdict")
            verdict = v if isinstance(v, str) else None
    run = {"generated": f"by {GENERATOR}; do not edit by hand",
           "commit": meta["commit"], "command": meta["command"], "date": meta["date"],
           "verdict": verdict, "ci_wall_s": meta.get("ci_wall_s"), "cpu_min": meta.get("cpu_min"),
           "note": meta.get("note", ""),
           "sources": [Path(s).name for s in sources],
           "benches": {b: sorted(w) for b, w in sorted(benches.items())}}
    dst = Path(dst)
    dst.mkdir(parents=True, exist_ok=True)
    stamp = f"Generated {meta['date']} by {GENERATOR} from signoff's output of commit {meta['commit']}; do not edit by hand."
    (dst / "run.json").write_text(json.dumps(run, indent=1) + "\n")
    (dst / "table.md").write_text(f"<!-- {stamp} -->\n{TABLE_HEAD}\n|---|---|---|---|---|---|---|---|\n"
                                  + "".join(x + "\n" for x in table))
    for name, head, rows in (("values.csv", VALUES_HEAD, values), ("figures.csv", FIGURES_HEAD, figures),
                             ("cases.csv", CASES_HEAD, cases)):
        out = io.StringIO()
        w = csv.writer(out, lineterminator="\n")
        w.writerow(head)
        w.writerows(rows)
        (dst / name).write_text(f"# {stamp}\n" + out.getvalue())
    return run


# ---------------------------------------------------------------- reading a record

@dataclass
class Record:
    run: dict
    table: list                                     # signoff's table rows as printed
    values: dict = field(default_factory=dict)      # (row, corner) -> [(float, text, unit, where)]
    figures: dict = field(default_factory=dict)     # (bench, corner) -> {name: (float, text, where)}
    cases: list = field(default_factory=list)       # (bench, where, case, result, detail)

    def benches(self):
        return sorted(self.run.get("benches", {}))

    def figure(self, bench, name, corner):
        return self.figures.get((bench, corner), {}).get(name)


def corner_of(where):
    """'tt', 'tt ratio=16.0' (values.csv) or 'tt_ratio_16' (a log's folder): the corner."""
    return re.split(r"[ _]", where.strip(), maxsplit=1)[0]


def read_record(folder):
    folder = Path(folder)
    for name in ("run.json", "table.md", "values.csv", "figures.csv"):
        if not (folder / name).is_file():
            raise RecordError(f"{folder / name}: missing from the record")
    try:
        run = json.loads((folder / "run.json").read_text())
    except json.JSONDecodeError as exc:
        raise RecordError(f"{folder}/run.json: {exc}") from exc
    for k in ("commit", "command", "date", "verdict", "benches"):
        if k not in run:
            raise RecordError(f"{folder}/run.json: no {k!r}")
    rec = Record(run, _table_rows((folder / "table.md").read_text(), f"{folder}/table.md"))
    for row, where, value, unit, _ in _read_csv((folder / "values.csv").read_text(), VALUES_HEAD,
                                                 f"{folder}/values.csv"):
        if not row or not where.strip():
            raise RecordError(f"{folder}/values.csv: a line with no row or place: {row!r}, {where!r}")
        v = number(value, f"{folder}/values.csv row {row} at {where}")
        rec.values.setdefault((row, corner_of(where)), []).append((v, value.strip(), unit, where))
    for bench, where, name, value in _read_csv((folder / "figures.csv").read_text(), FIGURES_HEAD,
                                               f"{folder}/figures.csv"):
        v = number(value, f"{folder}/figures.csv {bench}.{name} at {where}")
        rec.figures.setdefault((bench, corner_of(where)), {})[name] = (v, value, where)
    if (folder / "cases.csv").is_file():
        rec.cases = [tuple(r) for r in _read_csv((folder / "cases.csv").read_text(), CASES_HEAD,
                                                  f"{folder}/cases.csv")]
    return rec

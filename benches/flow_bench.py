#!/usr/bin/env python3

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import cores

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


def out_dir():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "flow" if base else ROOT / "build" / "flow"


def figures(path):
    """`name = number` lines of one of flow/sta.tcl's reports; {} when it is missing."""
    found = {}
    if not path.is_file():
        print(f"flow: missing {path.name}")
        return found
    for line in path.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                print(f"flow: unparsed line in {path.name}: {line}")
    return found


def route_markers(path):
    """Markers of the detailed router's final check (its report: one `violation type:` each)."""
    if not path.is_file():
        print(f"flow: missing {path.name}")
        return math.nan
    return sum(1 for line in path.read_text(errors="replace").splitlines()
               if line.lstrip().startswith("violation type:"))


def klayout_markers(path):
    """Items of the KLayout deck's report database."""
    if not path.is_file():
        print(f"flow: missing {path.name}")
        return math.nan
    text = path.read_text(errors="replace")
    if "<report-database>" not in text or "</report-database>" not in text:
        print(f"flow: {path.name} is not a whole KLayout report database")
        return math.nan
    items = re.search(r"<items>(.*?)</items>|<items/>", text, re.S)
    if items is None:
        print(f"flow: {path.name} has no items section")
        return math.nan
    body = items.group(1) or ""
    rules = {}
    for rule in re.findall(r"<item>\s*(?:<tags/>\s*)?<category>'?([^<']*)'?</category>", body):
        rule = rule.strip().split(" ")[0] or "(unnamed)"
        rules[rule] = rules.get(rule, 0) + 1
    for rule, n in sorted(rules.items(), key=lambda kv: -kv[1]):
        print(f"flow: klayout {rule}: {n}")
    return len(re.findall(r"<item>", body))


def show(name, value, fmt="{:.4f}"):
    print(f"{name} = {'nan' if value is None or math.isnan(value) else fmt.format(value)}")
    return value is not None and not math.isnan(value)


def gate_sims(out):
    """The gate-level logic bench on the routed netlist, its slow and fast passes in two
    processes at once: the sum of their `gate_failures = N`, or nan."""
    script = ROOT / "benches" / "gate_bench.py"
    if not script.is_file():
        print("flow: benches/gate_bench.py does not exist: gate-level cases not run")
        return math.nan
    base = [sys.executable, "-m", "benches.gate_bench", "--netlist", str(out / "sib_ctrl.v"),
            "--sdf", str(out / "sib_ctrl_slow.sdf"), "--sdf-fast", str(out / "sib_ctrl_fast.sdf")]
    def one(label):
        with open(out / f"gate_bench_{label}.log", "w") as log, cores.slot():
            return subprocess.run(base + ["--pass", label], cwd=ROOT, stdout=log,
                                  stderr=subprocess.STDOUT, text=True).returncode
    with ThreadPoolExecutor(max_workers=2) as ex:
        codes = dict(zip(("slow", "fast"), ex.map(one, ("slow", "fast"))))
    total = 0.0
    for label, rc in codes.items():
        value = math.nan
        for line in (out / f"gate_bench_{label}.log").read_text(errors="replace").splitlines():
            m = FIGURE.match(line)
            if m and m.group(1) == "gate_failures":
                value = float(m.group(2))
            elif line.startswith("case "):
                print(f"gate: {line}")
            elif m and m.group(1) == "gate_cpu_s":
                print(f"gate_cpu_s_{label} = {m.group(2)}")
            elif m and m.group(1).startswith("gate_"):
                print(line)
        if rc != 0:
            print(f"flow: gate_bench.py --pass {label} exited {rc} (log: gate_bench_{label}.log)")
            value = math.nan
        total += value
    return total


def main():
    ap = argparse.ArgumentParser(
        description="command bench flow: the controller through the kit's stock flow, its "
                    "timing one corner at a time, DRC, and the logic bench's cases on gates")
    ap.add_argument("--deck", action="store_true",
                    help="also run the kit's KLayout DRC deck (about 21 minutes on one core; "
                         "make flow). Without it drc_violations is not measured (nan)")
    a = ap.parse_args()
    cores.register(urgent=True)
    out = out_dir()
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    t0 = time.monotonic()
    cmd = ["bash", str(ROOT / "flow" / "run.sh"), str(out)] + (["--deck"] if a.deck else [])
    with open(out / "run.log", "w") as log, cores.slot():
        flow = subprocess.run(cmd, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - t0
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    ok = flow.returncode == 0
    if not ok:
        print(f"flow: flow/run.sh exited {flow.returncode} (log: run.log)")
        tail = (out / "run.log").read_text(errors="replace").splitlines()[-15:]
        for line in tail:
            print(f"flow: | {line}")

    slow = figures(out / "timing_slow.rpt") if ok else {}
    fast = figures(out / "timing_fast.rpt") if ok else {}
    typ = figures(out / "timing_typical.rpt") if ok else {}
    route = route_markers(out / "route_drc.rpt") if ok else math.nan
    if a.deck:
        deck = klayout_markers(out / "klayout_drc.lyrdb") if ok else math.nan
    else:
        deck = math.nan
        print("flow: the kit's KLayout DRC deck was not run (no --deck): it takes about 21 "
              "minutes on one core for this block, over this bench's share of CI; "
              "drc_violations is therefore not measured here (`make flow` runs it)")

    def ns(table, key):
        """ps from flow/sta.tcl, whose libraries' time unit must be 1 ps."""
        if abs(table.get("time_unit", 0.0) - 1e-12) > 1e-15:
            return math.nan
        return table[key] / 1000.0 if key in table else math.nan

    measured = [
        show("setup_slack_ns", ns(slow, "setup_slack_ps")),
        show("hold_slack_ns", ns(fast, "hold_slack_ps")),
    ]
    drc = show("drc_violations", route + deck, "{:.0f}")
    if a.deck:
        measured.append(drc)
    # beside the rows
    show("setup_slack_fast_ns", ns(fast, "setup_slack_ps"))
    show("hold_slack_slow_ns", ns(slow, "hold_slack_ps"))
    show("setup_tns_ns", ns(slow, "setup_tns_ps"))
    show("hold_tns_ns", ns(fast, "hold_tns_ps"))
    show("drc_route_markers", route, "{:.0f}")
    show("drc_klayout_markers", deck, "{:.0f}")
    measured += [
        show("cells", slow.get("cells", math.nan), "{:.0f}"),
        show("area_um2", slow.get("cell_area_um2", math.nan), "{:.2f}"),
        show("die_area_um2", slow.get("die_area_um2", math.nan), "{:.2f}"),
        show("power_mw", typ.get("power_mw", math.nan)),
    ]
    show("flow_wall_s", wall, "{:.0f}")
    show("flow_cpu_s", ru.ru_utime + ru.ru_stime, "{:.0f}")

    gate = gate_sims(out) if ok else math.nan
    measured.append(show("gate_failures", gate, "{:.0f}"))
    show("bench_cpu_s", cores.spent(), "{:.0f}")
    show("bench_wall_s", time.monotonic() - t0, "{:.0f}")
    return 0 if ok and all(measured) else 1


if __name__ == "__main__":
    sys.exit(main())

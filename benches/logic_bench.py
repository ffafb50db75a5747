#!/usr/bin/env python3

import argparse
import ast
import json
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from benches import cores

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
TOP = "sib_ctrl"
CORNERS = ("tt", "ss", "ff")
NOT_CASES = {"harness", "apb", "run_case"}  # modules of the harness
HOLD_TIMEOUT_S = 600


def needed_files(synthetic):
    files = [RTL / "sib_ctrl.sv", ROOT / "model" / "regs.py", ROOT / "model" / "ctrl.py",
             CASES / "run_case.py", CASES / "harness.py", CASES / "apb.py"]
    files += [ROOT / "model" / "plant.py", ROOT / "model" / "params.py"]
    if synthetic:
        files.append(ROOT / "tests" / "standin_ctrl.py")
    else:
        files += [ROOT / "model" / "params" / f"{c}.json" for c in CORNERS]
    return files


def discover():
    """(module, function) of every `async def case_*` at the top of a tests/cases/ module."""
    found = []
    for path in sorted(CASES.glob("*.py")):
        if path.stem in NOT_CASES or path.stem.startswith("_"):
            continue
        tree = ast.parse(path.read_text(), filename=str(path))
        for node in tree.body:
            if isinstance(node, ast.AsyncFunctionDef) and node.name.startswith("case_"):
                found.append((path.stem, node.name))
    return found


CASE_RE = re.compile(r"^case (\S+): (pass|FAIL)\b(.*?)(?: \[(\d+) s\])?$")


def case_line(name, verdict, reason, dt_s):
    """The bench's line for one case: `case NAME: pass (note) [T s]` or `case NAME: FAIL why [T s]`."""
    if verdict == "pass":
        return f"case {name}: pass{' (' + reason + ')' if reason else ''} [{dt_s:.0f} s]"
    return f"case {name}: FAIL {reason} [{dt_s:.0f} s]"


def parse_case_line(line):
    """(name, passed, reason) of a `case NAME: pass|FAIL ...` line, None for any other line."""
    m = CASE_RE.match(line.rstrip())
    if not m:
        return None
    reason = m.group(3).strip()
    if m.group(2) == "pass" and reason.startswith("(") and reason.endswith(")"):
        reason = reason[1:-1]
    return m.group(1), m.group(2) == "pass", reason


def run_cases(runner, toplevel, build, cases, work, suffix="", plusargs=()):
    """Each (module, function) of `cases` in its own simulator run of the built `toplevel`:
    prints one case line each and yields (name, verdict, reason, wall seconds, CPU seconds of
    the simulator), verdict one of pass, fail, error (crashed, timed out or no result)."""
    for mod, func in cases:
        name = func[len("case_"):] + suffix
        case_dir = work / name
        case_dir.mkdir(exist_ok=True)
        result = case_dir / "result.json"
        result.unlink(missing_ok=True)
        os.environ["SIB_CASE"] = f"{mod}:{func}"
        os.environ["SIB_RESULT"] = str(result)
        tc = time.monotonic()
        cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            runner.test(test_module="tests.cases.run_case", hdl_toplevel=toplevel, build_dir=build,
                        test_dir=case_dir, log_file=case_dir / "sim.log",
                        results_xml=str(case_dir / "results.xml"), seed=1,
                        plusargs=list(plusargs))
        except (SystemExit, Exception) as exc:
            print(f"logic: {name}: simulator stopped ({type(exc).__name__}: {exc})")
        dt = time.monotonic() - tc
        cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime
        if not result.is_file():
            log = (case_dir / "sim.log")
            tail = log.read_text().strip().splitlines()[-12:] if log.is_file() else []
            print(f"case {name}: FAIL no result (the simulation crashed or timed out)")
            print("\n".join("    " + ln for ln in tail))
            yield name, "error", "no result", dt, cpu
            continue
        r = json.loads(result.read_text())
        if r["verdict"] == "pass":
            print(case_line(name, "pass", r["reason"], dt), flush=True)
        elif r["verdict"] == "fail":
            print(case_line(name, "fail", r["reason"], dt), flush=True)
        else:
            print(case_line(name, "error", f"error: {r['reason']}", dt), flush=True)
            print("\n".join("    " + ln for ln in r.get("trace", "").strip().splitlines()[-8:]))
        yield name, r["verdict"], r["reason"], dt, cpu


def build_rtl(runner, sources, work, label, figure):
    """sib_ctrl's sources built by cocotb's runner in work/build; on a failure the log's tail
    and `figure = nan` are printed and False is returned."""
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"],
                     build_dir=work / "build", always=True, log_file=work / "build.log")
    except (SystemExit, Exception) as exc:
        log = (work / "build.log").read_text() if (work / "build.log").is_file() else ""
        print(f"{label}: build failed ({type(exc).__name__}: {exc})")
        print("\n".join(log.strip().splitlines()[-20:]))
        print(f"{figure} = nan")
        return False
    return True


def main():
    ap = argparse.ArgumentParser(
        description="sib_ctrl in Icarus around the phase-domain plant: one line a case, then "
                    "`failures = N`, then hold_share_over3ps_<corner> from the controller "
                    "mirror's random cold starts (benches/hold_share.py); exit non-zero only "
                    "when the bench cannot run",
        epilog="-k and --synthetic-params make partial or development runs, which exit non-zero")
    ap.add_argument("-k", default="", help="run only the cases whose names hold this")
    ap.add_argument("--synthetic-params", action="store_true",
                    help="development run: the model's synthetic parameters (tests/standin_ctrl.py)")
    ap.add_argument("--keep", default="", help="folder to keep the build and the logs in")
    a = ap.parse_args()
    cores.register()

    missing = [f for f in needed_files(a.synthetic_params) if not f.is_file()]
    for f in missing:
        print(f"logic: missing {f.relative_to(ROOT)}")
    sources = sorted(p for p in RTL.glob("*.sv") if p.name != "sib_cosim.sv")
    cases = discover() if CASES.is_dir() else []
    if not cases:
        print("logic: no case in tests/cases/")
    if missing or not cases:
        print("failures = nan")
        return 1

    from cocotb_tools.runner import get_runner

    work_ctx = tempfile.TemporaryDirectory(prefix="sib_logic_") if not a.keep else None
    work = Path(a.keep) if a.keep else Path(work_ctx.name)
    work.mkdir(parents=True, exist_ok=True)
    build = work / "build"
    runner = get_runner("icarus")
    if not build_rtl(runner, sources, work, "logic", "failures"):
        return 1

    if a.synthetic_params:
        os.environ["SIB_PARAMS"] = "synthetic"
        print("logic: synthetic parameters (tests/standin_ctrl.py): a development run, not a result")
    t0 = time.monotonic()
    chosen = [(m, f) for m, f in cases if a.k in f[len("case_"):]]
    failures, broken = [], []
    for name, verdict, *_ in run_cases(runner, TOP, build, chosen, work):
        if verdict != "pass":
            failures.append(name)
        if verdict == "error":
            broken.append(name)
    print(f"logic: {len(failures)} failed: {', '.join(failures) or 'none'}; "
          f"{time.monotonic() - t0:.0f} s")
    if broken:
        print(f"logic: could not run: {', '.join(broken)}")
    print(f"failures = {len(failures)}")
    if work_ctx is not None:
        work_ctx.cleanup()
    hold_ok = True if (a.synthetic_params or a.k) else hold_share()
    print(f"bench_cpu_s = {cores.spent():.0f}")
    return 1 if (broken or not hold_ok or a.synthetic_params or a.k) else 0


def hold_share():
    """benches/hold_share.py in a subprocess (python3 -m benches.hold_share from the root):
    its lines relayed; False, with `hold_share_over3ps_<corner> = nan` for each corner it did
    not print, when it could not run."""
    try:
        r = subprocess.run([sys.executable, "-m", "benches.hold_share"], cwd=ROOT, text=True,
                           capture_output=True, timeout=HOLD_TIMEOUT_S)
        out, rc, why = r.stdout, r.returncode, r.stderr.strip().splitlines()[-1:] or [""]
    except (OSError, subprocess.TimeoutExpired) as exc:
        out, rc, why = "", None, [f"{type(exc).__name__}: {exc}"]
    print(out, end="")
    printed = {ln.split(" = ")[0] for ln in out.splitlines() if " = " in ln}
    missing = [c for c in CORNERS if f"hold_share_over3ps_{c}" not in printed]
    if rc != 0 or missing:
        print(f"logic: the hold over random starts did not run (exit {rc}; {why[0]})")
        for c in missing:
            print(f"hold_share_over3ps_{c} = nan")
        return False
    return True


if __name__ == "__main__":
    sys.exit(main())

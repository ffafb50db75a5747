#!/usr/bin/env python3
"""Run siblingphase's logic bench and print `logic: N passed, M failed`.

Cases:
  * every PASS/FAIL line of tests/logic/tb_track_early.sv (the manual path and the tracking
    integrator, design review R2), tests/logic/tb_ctrl_auto.sv (the automatic path around a
    behavioural ring: cold start, relock, lost reference, unreachable ratio) and
    tests/logic/tb_refwatch.sv (the watchdog alone over div phases and periods), each in Icarus
    (iverilog -g2012, vvp);
  * cosim_compile: rtl/sib_cosim.sv with the whole controller compiles with no message;
  * lint_<module>: verilator --lint-only -Wall on every module of rtl/ (each as the top, with
    the modules it instantiates) with no warning.

Everything is built in a temporary folder, never in the source tree. A check that cannot
run fails: a missing tool, a compile error or warning, a crash, a time-out, a bench that
stops before its `DONE cases=N` line or prints no case at all. A failing case that
signoff/pending lists under the key logic-BENCH-CASE (BENCH the testbench's name without tb_)
is printed as a listed MISS and does not fail the run. The exit status is 1 if any other case
failed or anything could not run, else 0.
"""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl"
BENCHES = [ROOT / "tests" / "logic" / "tb_track_early.sv",
           ROOT / "tests" / "logic" / "tb_ctrl_auto.sv",
           ROOT / "tests" / "logic" / "tb_refwatch.sv"]
COSIM = RTL / "sib_cosim.sv"
# every synthesisable module, each with the modules it instantiates
MODULES = {
    "sib_sync": [], "sib_count": [], "sib_track": [], "sib_lockdet": [], "sib_strobecal": [],
    "sib_bandsearch": [], "sib_seq": [], "sib_slope": [], "sib_refwatch": ["sib_sync"],
    "sib_regs": ["sib_sync"],
    "sib_ctrl": ["sib_sync", "sib_count", "sib_track", "sib_lockdet", "sib_strobecal",
                 "sib_bandsearch", "sib_seq", "sib_slope", "sib_refwatch", "sib_regs"],
}
CTRL_FILES = [RTL / f"{m}.sv" for m in ["sib_ctrl"] + MODULES["sib_ctrl"]]

RUN_TIMEOUT_S = 600
TOOL_TIMEOUT_S = 120

CASE_RE = re.compile(r"^(PASS|FAIL) (\S+?):?(?:\s|$)")
DONE_RE = re.compile(r"^DONE cases=(\d+)")


PENDING = ROOT / "signoff" / "pending"


def listed_misses():
    """Keys logic-BENCH-CASE of signoff/pending: failing cases kept in as listed misses."""
    keys = set()
    for line in PENDING.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith("logic-"):
            keys.add(key)
    return keys


class Tally:
    def __init__(self, misses=()):
        self.passed = 0
        self.failed = 0
        self.missed = 0
        self.misses = set(misses)
        self.broken = []  # things that could not run: they fail the run on their own

    def case(self, ok, name, why="", bench=""):
        key = f"logic-{bench.removeprefix('tb_')}-{name}" if bench else ""
        if ok:
            self.passed += 1
            print(f"PASS {name}")
            if key in self.misses:
                print(f"NOTE {name}: passes, but signoff/pending still lists it as {key}")
        elif key in self.misses:
            self.missed += 1
            print(f"MISS {name} (listed in signoff/pending as {key})" + (f": {why}" if why else ""))
        else:
            self.failed += 1
            print(f"FAIL {name}" + (f": {why}" if why else ""))

    def broke(self, what):
        self.broken.append(what)
        print(f"ERROR {what}")


def run(cmd, cwd, timeout):
    """Run a command; return (returncode, stdout, stderr), returncode None if it could not run."""
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        return None, "", f"{cmd[0]}: not found"
    except subprocess.TimeoutExpired:
        return None, "", f"{cmd[0]}: timed out after {timeout} s"
    return p.returncode, p.stdout, p.stderr


def first_line(text):
    for line in text.splitlines():
        if line.strip():
            return line.strip()
    return ""


def bench(t, work, tb):
    vvp_file = work / (tb.stem + ".vvp")
    rc, out, err = run(["iverilog", "-g2012", "-Wall", "-o", str(vvp_file), str(tb)]
                       + [str(f) for f in CTRL_FILES], work, TOOL_TIMEOUT_S)
    msg = (out + err).strip()
    if rc != 0 or msg:
        t.broke(f"{tb.stem} compile: {first_line(msg) or f'exit {rc}'}")
        if msg:
            print(msg)
        return
    rc, out, err = run(["vvp", "-n", str(vvp_file)], work, RUN_TIMEOUT_S)
    if rc is None:
        t.broke(f"{tb.stem} run: {err}")
        return
    seen = 0
    done = None
    for line in out.splitlines():
        m = CASE_RE.match(line)
        if m:
            seen += 1
            if m.group(1) == "PASS":
                t.case(True, m.group(2), bench=tb.stem)
            else:
                t.case(False, m.group(2), line.split(":", 1)[1].strip() if ":" in line else "",
                       bench=tb.stem)
            continue
        m = DONE_RE.match(line)
        if m:
            done = int(m.group(1))
        elif line.startswith("  "):
            print(line)  # the bench's detail: figures and errors under a case
    if rc != 0:
        t.broke(f"{tb.stem} run: vvp exit {rc}: {first_line(err)}")
    if seen == 0:
        t.broke(f"{tb.stem} run: no case line seen")
    if done is None:
        t.broke(f"{tb.stem} run: stopped before its DONE line")
    elif done != seen:
        t.broke(f"{tb.stem} run: DONE says {done} cases, {seen} case lines seen")


def cosim_compile(t, work):
    rc, out, err = run(["iverilog", "-g2012", "-Wall", "-o", str(work / "sib_cosim.vvp"),
                        str(COSIM)] + [str(f) for f in CTRL_FILES], work, TOOL_TIMEOUT_S)
    msg = (out + err).strip()
    if rc is None:
        t.broke(f"cosim_compile: {err}")
    elif msg:
        print(msg)
    t.case(rc == 0 and not msg, "cosim_compile", first_line(msg) or (f"exit {rc}" if rc else ""))


def lint(t, work):
    if shutil.which("verilator") is None:
        t.broke("lint: verilator not found")
    # sib_cosim's power-on reset uses delays: lint it with --timing
    tops = [(m, [], [RTL / f"{x}.sv" for x in [m] + deps]) for m, deps in MODULES.items()]
    tops.append(("sib_cosim", ["--timing"], [COSIM] + CTRL_FILES))
    for top, opts, files in tops:
        rc, out, err = run(["verilator", "--lint-only", "-Wall", *opts, "--top-module", top]
                           + [str(f) for f in files], work, TOOL_TIMEOUT_S)
        msgs = [ln for ln in (out + err).splitlines() if ln.startswith("%")]
        for ln in msgs:
            print(ln)
        why = msgs[0] if msgs else (err.strip() if rc is None else f"exit {rc}")
        t.case(rc == 0 and not msgs, f"lint_{top}", "" if rc == 0 and not msgs else why)


def versions(work):
    for cmd in (["iverilog", "-V"], ["verilator", "--version"]):
        rc, out, err = run(cmd, work, TOOL_TIMEOUT_S)
        print(f"tool: {first_line(out) if rc is not None else err}")


def main():
    t = Tally(listed_misses())
    for f in BENCHES + [COSIM] + CTRL_FILES:
        if not f.is_file():
            t.broke(f"missing {f.relative_to(ROOT)}")
    if not t.broken:
        with tempfile.TemporaryDirectory(prefix="sib_logic_") as tmp:
            work = Path(tmp)
            versions(work)
            for tb in BENCHES:
                bench(t, work, tb)
            cosim_compile(t, work)
            lint(t, work)
    print(f"logic: {t.passed} passed, {t.failed} failed, {t.missed} listed misses")
    return 1 if (t.failed or t.broken or t.passed == 0) else 0


if __name__ == "__main__":
    sys.exit(main())

"""Run one ngspice deck for a siblingphase bench and read back its figures."""

import os
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

from benches import cores

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "siblingphase.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

RESULT_RE = re.compile(r"^RESULT\s+(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


class BenchError(RuntimeError):
    """A simulation that did not run to its end, or a figure that was not produced."""


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ


def corner_table():
    with open(LIMITS, "rb") as fh:
        return {c["name"]: c for c in tomllib.load(fh)["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_value(key, default=None):
    """A corner parameter: from signoff's environment, else from the limits file."""
    env = os.environ.get("SIGNOFF_" + key.upper())
    if env not in (None, ""):
        return float(env)
    c = corner_table()[corner_name()]
    if key in ("vdd", "temp"):
        return float(c[key])
    if key in c.get("params", {}):
        return float(c["params"][key])
    if default is None:
        raise BenchError(f"corner parameter {key} is not known")
    return default


def write_header(path, corner, extra=None):
    """The corner header for a run outside signoff, from the locked corner table."""
    c = corner_table()[corner]
    lines = [f"* corner {corner} (written by benches/ngrun.py from signoff/siblingphase.limits.toml)",
             f".include {PDK_ROOT / 'asap7' / 'models' / 'ngspice' / MODELS[c['process']]}",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    for k, v in c.get("params", {}).items():
        lines.append(f".param {k}={v}")
    for k, v in (extra or {}).items():
        lines.append(f".param {k}={v}")
    Path(path).write_text("\n".join(lines) + "\n")


def leaf_files():
    return sorted(p for p in (ROOT / "spice").glob("sib_*.sp") if p.name != "sib_ilcm.sp")


def write_spiceinit(folder):
    """ngspice's init for a run outside signoff (under signoff its own is used)."""
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {OSDI}\n")


def run_folder(name):
    """The run folder: $SIGNOFF_DIR/name under signoff, else build/bench/<corner>/name."""
    base = Path(os.environ["SIGNOFF_DIR"]) if under_signoff() else ROOT / "build" / "bench" / corner_name()
    d = base / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    if not under_signoff():
        write_spiceinit(d)
    return d


def header_and_netlist(folder, body=""):
    """Paths of the header and leaf netlist that a deck includes.

    Outside signoff the netlist holds only the leaf blocks that the body (or the analog top,
    where the body uses it) names, so that a block still being written elsewhere cannot stop
    another block's bench."""
    if under_signoff():
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    hdr = Path(folder) / "header.spice"
    extra = {}
    if os.environ.get("SIB_RATIO"):
        extra["ratio"] = os.environ["SIB_RATIO"]
    write_header(hdr, corner_name(), extra)
    net = Path(folder) / "cells.spice"
    text = body.lower()
    if "sib_ilcm" in text:
        text += (ROOT / "spice" / "sib_ilcm.sp").read_text().lower()
    used = [p for p in leaf_files() if re.search(r"\b" + p.stem + r"\b", text)]
    net.write_text("".join(p.read_text() + "\n" for p in used))
    return hdr, net


def joined_lines(text):
    """SPICE lines with their '+' continuation lines joined."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def count_transistors(text_files, body):
    """Transistors that one deck simulates: N-devices, expanded through the subcircuits."""
    subckts, cur = {}, None
    for t in text_files:
        for raw in joined_lines(t):
            line = raw.strip()
            low = line.lower()
            if low.startswith(".subckt"):
                cur = line.split()[1].lower()
                subckts[cur] = []
            elif low.startswith(".ends"):
                cur = None
            elif cur is not None and line and line[0] not in "*+":
                subckts[cur].append(line)

    def inst(lines, memo):
        n = 0
        for line in lines:
            c = line[0].lower()
            if c == "n":
                n += 1  # one BSIM-CMG instance, whatever its multiplier
            elif c == "x":
                toks = [t for t in line.split() if "=" not in t]
                sub = toks[-1].lower()
                if sub in subckts:
                    if sub not in memo:
                        memo[sub] = 0
                        memo[sub] = inst(subckts[sub], memo)
                    n += memo[sub]
        return n

    top = []
    cur = False
    for raw in joined_lines(body):
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            cur = True
        elif low.startswith(".ends"):
            cur = False
        elif low.startswith(".control"):
            break
        elif not cur and line and line[0] not in "*+.":
            top.append(line)
    return inst(top, {})


def run(name, body, want=(), timeout_s=3600, extra_includes=(), quiet=False, prepare=None):
    """Run one deck body in its own folder and return (figures, info).

    name: the run folder's name; body: the deck text after the includes; want: figure
    names that must be printed; prepare: called with the run folder before the run (to put
    files beside the deck).  Raises BenchError on any failure."""
    folder = run_folder(name)
    if prepare:
        prepare(folder)
    hdr, net = header_and_netlist(folder, body)
    inc = [hdr, net] + [Path(p) for p in extra_includes]
    deck = [f"* siblingphase bench {name}"] + [f".include {p}" for p in inc] + [body.rstrip(), ".end", ""]
    deck_path = folder / f"{name}.sp"
    deck_path.write_text("\n".join(deck))
    ntr = count_transistors([Path(p).read_text() for p in inc], body)
    log_path = folder / f"{name}.log"
    with cores.slot():
        t0 = time.time()
        rc, cpu = simulate(["ngspice", "-b", deck_path.name], folder, log_path, timeout_s)
        wall = time.time() - t0
    if rc is None:
        raise BenchError(f"{name}: ngspice did not finish in {timeout_s} s")
    log = log_path.read_text(errors="replace")
    errs = [l for l in log.splitlines()
            if re.search(r"^\s*(Error|ERROR)\b|Simulation interrupted|Timestep too small|doAnalyses: TRAN"
                         r"|Unable to open|mismatched XSPICE|co-simulator", l)
            and "no such vector" not in l]
    if rc != 0 or errs:
        raise BenchError(f"{name}: ngspice failed (exit {rc}): "
                         + "; ".join(errs[:4]) + f" - see {folder / (name + '.log')}")
    if "RESULT done = 1" not in log:
        raise BenchError(f"{name}: the run did not reach its end (no 'RESULT done = 1'); see {folder / (name + '.log')}")
    figs = {m.group(1): float(m.group(2)) for m in RESULT_RE.finditer(log)}
    figs.pop("done", None)
    missing = [w for w in want if w not in figs]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)}; see {folder / (name + '.log')}")
    m_pts = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    info = {"transistors": ntr,
            "timepoints": int(m_pts.group(1)) if m_pts else 0,
            "cpu_s": cpu, "wall_s": wall, "folder": folder}
    if not quiet:
        print(f"# {name}: {ntr} transistors, {info['timepoints']} time points, "
              f"{info['cpu_s']:.1f} s CPU ({wall:.1f} s wall)", flush=True)
    return figs, info


def simulate(cmd, folder, log_path, timeout_s):
    """Run cmd in folder, its output into log_path: (exit code, or None past timeout_s; the
    process's own CPU seconds, user and system, from its rusage)."""
    with open(log_path, "w") as log:
        proc = subprocess.Popen(cmd, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        t_end = time.time() + timeout_s
        while True:
            pid, status, ru = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                proc.returncode = os.waitstatus_to_exitcode(status)
                return proc.returncode, ru.ru_utime + ru.ru_stime
            if time.time() > t_end:
                proc.kill()
                proc.wait()
                return None, float("nan")
            time.sleep(0.05)


def tail_control(lines):
    """The closing lines every bench body's .control section ends with."""
    return lines + ["rusage time accept", "echo \"RESULT done = 1\"", ".endc"]


if __name__ == "__main__":
    # By hand: python3 -m benches.ngrun BODY [--corner tt] runs benches/BODY.cir once.
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("body", help="a bench body under benches/, without .cir")
    ap.add_argument("--corner", default="tt", choices=sorted(MODELS))
    a = ap.parse_args()
    os.environ.setdefault("SIGNOFF_CORNER", a.corner)
    text = (ROOT / "benches" / (a.body + ".cir")).read_text()
    incs = [ROOT / "spice" / "sib_ilcm.sp"] if re.search(r"\bsib_ilcm\b", text, re.I) else []
    figs, info = run(a.body, text, extra_includes=incs)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")

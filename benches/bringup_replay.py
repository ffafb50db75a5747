#!/usr/bin/env python3
"""The bring-up logs replayed on rtl/sib_ctrl.sv in Icarus (cocotb), around the plant.

    python3 -m benches.bringup_replay LOG [LOG ...]

Each log (build/bringup/ratioN.log, written by build/sib_bringup's register shim) is read
whole first: its header names the model it was made on, every other line is a transaction
`T R|W 0xAA 0xDDDD` (T the commit edge in ps) or a `#` remark. A log that cannot be read, a
model other than the committed parameters', or a transaction the bench cannot place at its
time makes the run fail. Each log is replayed from power-on in its own simulation (the
logic bench's harness, tests/cases/harness.py, with the log's corner, seed and starting
phase); every read is compared with the log. Prints each mismatch, then reads, writes and
read_mismatches (nan when a log could not be replayed); exits non-zero when one could not.
"""

import json
import math
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "sib_ctrl"
TX = re.compile(r"(\d+) ([RW]) 0x([0-9a-f]{2}) 0x([0-9a-f]{4})")
HEADER = re.compile(r"# (\S+(?: [^;]*)?); model: sib-model((?: [a-z0-9_]+=[^ ]+)+)")
KEYS = ("corner", "params_sha", "params_commit", "seed", "phase0_ps", "band_scale",
        "ref_stop_ps", "t_ps")
T_PCLK = 10000
T_COMMIT0 = 1300      # commit edges are rising pclk edges: 1300 + 10000 j
LEAD = 15000          # a transfer's setup edge lies this long before its commit edge


class LogError(ValueError):
    """The log cannot be replayed."""


def parse_log(text, name="log"):
    """(header fields, [(t_ps, 'R'|'W', addr, data)]) of a log, or LogError."""
    lines = text.splitlines()
    if not text.endswith("\n"):
        raise LogError(f"{name}: the last line is cut short")
    if not lines:
        raise LogError(f"{name}: empty")
    m = HEADER.fullmatch(lines[0])
    if not m:
        raise LogError(f"{name}:1: not a log header: {lines[0]!r}")
    head = dict(kv.split("=", 1) for kv in m.group(2).split())
    missing = [k for k in KEYS if k not in head]
    if missing:
        raise LogError(f"{name}:1: the header lacks {', '.join(missing)}")
    head["command"] = m.group(1)
    txs = []
    t_last = None
    for i, ln in enumerate(lines[1:], start=2):
        if ln.startswith("# "):
            continue
        m = TX.fullmatch(ln)
        if not m:
            raise LogError(f"{name}:{i}: garbled line {ln!r}")
        t, op, a, d = int(m.group(1)), m.group(2), int(m.group(3), 16), int(m.group(4), 16)
        if (t - T_COMMIT0) % T_PCLK:
            raise LogError(f"{name}:{i}: {t} ps is not a rising pclk edge")
        if t_last is not None and t - t_last < 3 * T_PCLK:
            raise LogError(f"{name}:{i}: {t} ps is under three pclk periods after {t_last} ps")
        t_last = t
        txs.append((t, op, a, d))
    return head, txs


def check_model(head, name):
    """The log's model must be the committed one, without test options."""
    model_importable()
    from model import soc
    if head["corner"] != "tt":
        raise LogError(f"{name}: made on corner {head['corner']}; the replay reads tt's parameters")
    sha, _ = soc.params_id(head["corner"])
    if head["params_sha"] != sha:
        raise LogError(f"{name}: made on parameters {head['params_sha']}, the committed "
                       f"model/params/{head['corner']}.json is {sha}")
    if head["band_scale"] != "1" or head["ref_stop_ps"] != "none":
        raise LogError(f"{name}: made with a test option of the model (band_scale "
                       f"{head['band_scale']}, ref_stop_ps {head['ref_stop_ps']}); not replayed")
    if int(head["t_ps"]) != soc.first_free():
        raise LogError(f"{name}: the bus was free at {head['t_ps']} ps, the harness frees it "
                       f"at {soc.first_free()} ps")
    return {"corner": head["corner"], "seed": int(head["seed"]),
            "phase0_ps": int(head["phase0_ps"])}


def model_importable():
    """model/ must be importable: the replay runs from the project's root (see the usage)."""
    try:
        import model  # noqa: F401
    except ImportError as exc:
        raise LogError("model/ is not importable: run from the project's root (see the usage)") from exc


def replay(log, work, runner, build):
    """One log on the RTL: (reads, writes, mismatches list); LogError when it cannot run."""
    head, txs = parse_log(log.read_text(), log.name)
    plant = check_model(head, log.name)
    case = work / log.stem
    case.mkdir(exist_ok=True)
    spec, result = case / "in.json", case / "out.json"
    spec.write_text(json.dumps({**plant, "txs": txs}))
    result.unlink(missing_ok=True)
    t_end_ms = max(1, math.ceil((txs[-1][0] if txs else 0) * 1e-9 + 0.1))
    try:
        runner.test(test_module="benches.bringup_tb", hdl_toplevel=TOP, build_dir=build, test_dir=case,
                    log_file=case / "sim.log", results_xml=str(case / "results.xml"), seed=1,
                    extra_env={"SIB_REPLAY_IN": str(spec), "SIB_REPLAY_OUT": str(result),
                               "SIB_REPLAY_MS": str(t_end_ms)})
    except (SystemExit, Exception) as exc:
        raise LogError(f"{log.name}: the simulator stopped ({type(exc).__name__}: {exc})") from exc
    if not result.is_file():
        tail = (case / "sim.log").read_text().strip().splitlines()[-12:] \
            if (case / "sim.log").is_file() else []
        raise LogError(f"{log.name}: no result (the simulation crashed or timed out)\n"
                       + "\n".join("    " + t for t in tail))
    r = json.loads(result.read_text())
    if r.get("error"):
        raise LogError(f"{log.name}: {r['error']}")
    reads = sum(1 for x in txs if x[1] == "R")
    return reads, len(txs) - reads, r["mismatches"]


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[2].strip())
        print("read_mismatches = nan")
        return 2
    from cocotb_tools.runner import get_runner
    from benches.logic_bench import build_rtl
    logs = [Path(a) for a in argv]
    reads = writes = 0
    mism = []
    failed = []
    with tempfile.TemporaryDirectory(prefix="sib_replay_") as tmp:
        work = Path(tmp)
        build = work / "build"
        runner = get_runner("icarus")
        sources = sorted(p for p in RTL.glob("*.sv") if p.name != "sib_cosim.sv")
        if not build_rtl(runner, sources, work, "replay", "read_mismatches"):
            return 1
        for log in logs:
            try:
                if not log.is_file():
                    raise LogError(f"{log}: missing")
                r, w, m = replay(log, work, runner, build)
            except LogError as exc:
                print(f"replay: FAIL {exc}", flush=True)
                failed.append(log.name)
                continue
            for t, a, got, want in m:
                print(f"replay: {log.name}: read 0x{a:02x} at {t} ps: RTL 0x{got:04x}, "
                      f"log 0x{want:04x}", flush=True)
            print(f"replay: {log.name}: {r} reads, {w} writes, {len(m)} read back differently",
                  flush=True)
            reads, writes = reads + r, writes + w
            mism += m
    print(f"reads = {reads}")
    print(f"writes = {writes}")
    if failed:
        print(f"replay: not replayed: {', '.join(failed)}")
        print("read_mismatches = nan")
        return 1
    print(f"read_mismatches = {len(mism)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

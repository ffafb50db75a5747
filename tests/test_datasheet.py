"""make datasheet: a record written from a small signoff output, the datasheet from it, a record
missing a bench, and a garbled values.csv that must fail."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached: lowest band, fine DAC at its low end | at most 3.25 | 2.52 | GHz | ss | 2.43 | 2.52 | met |
| Power of the analog blocks from the supply over reference cycles 16 to 40, locked | at most 11 | 2.504 | mW | tt ratio=16.0 | 2.504 | 2.504 | met |
"""
VALUES = """row,where,value,unit,netlist
range_bottom,tt,2.5166,GHz,schematic
range_bottom,ss,2.523,GHz,schematic
range_bottom,ff,2.4295,GHz,schematic
random_jitter,ff,3.848,ps,schematic
power,tt ratio=16.0,2.504,mW,schematic
"""
BLOCKS_TT = """# blocks bench at tt, vdd = 0.7 V
# band  0: 2.5166 .. 3.0900 GHz
fmin_ghz = 2.5166
ring_band_power_core_mw = 1.234
rj_ps = 3.542
"""
LOOP_TT = """# loop bench at tt, N = 16
power_mw = 2.504
strobe_code = 24
"""
LOGIC_TT = """case cold_start_tt: FAIL tt: N=18 |e| 3.76 ps in lock [2 s]
case relock_16_18: pass (relock 1.43 us) [1 s]
failures = 1
"""


def signoff_output(tmp, logs):
    """A folder laid out as signoff leaves build/signoff/<name>/."""
    spec = tmp / "siblingphase" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(TABLE)
    (spec / "values.csv").write_text(VALUES)
    for (bench, where), text in logs.items():
        (spec / bench / where).mkdir(parents=True)
        (spec / bench / where / "command.log").write_text(text)
    return spec.parent


def run(*args):
    return subprocess.run([sys.executable, "-m", "benches.datasheet", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def record(tmp, logs, **extra):
    src = signoff_output(tmp, logs)
    rec = tmp / "record"
    p = run("--record", src, "--to", rec, "--commit", "abc1234", "--date", "2026-01-01 00:00 UTC",
            "--command", "signoff run signoff/siblingphase.toml", *extra.get("args", ()))
    assert p.returncode == 0, p.stderr
    return rec


def test_record_and_datasheet(tmp_path):
    console = tmp_path / "console.log"
    console.write_text("...\nSIGNOFF OPEN: 2 of 3 spec items passed\nCI wall time: 2771 s\n")
    rec = record(tmp_path, {("blocks", "tt"): BLOCKS_TT, ("loop", "tt_ratio_16"): LOOP_TT,
                            ("logic", "tt"): LOGIC_TT}, args=("--console", console))
    for name in ("run.json", "table.md", "values.csv", "figures.csv", "cases.csv"):
        first = (rec / name).read_text().splitlines()[:2]
        assert any("Generated" in x or "generated" in x for x in first), name
    out = tmp_path / "ds.md"
    p = run("--from", rec, "--out", out)
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    assert "SIGNOFF OPEN: 2 of 3 spec items passed; CI wall time 2771 s" in text
    assert "The record: `signoff run signoff/siblingphase.toml` on commit abc1234" in text
    assert "commit abc1234" in text
    # each corner with its margin, the worst of a row judged at one corner only
    assert "| 2.5166 (+0.7334) | 2.523 (+0.727) | 2.4295 (+0.8205) | met |" in text
    assert "| 2.504 (+8.496) |  |  | met |" in text
    assert "| not in the record | not in the record | 3.848 (-0.848) |" in text
    # figures that are no row, per-block power, the logic cases, the sources
    assert "| bias, fine DAC and ring | mW | band bench, the band point nearest 4 GHz | 1.234 |" in text
    assert "| strobe code at lock (0..63) |  | schematic | 24 |" in text
    assert "| logic | cold_start_tt | FAIL |" in text
    assert "| range_bottom: Lowest frequency reached: lowest band, fine DAC at its low end | ≤ 3.25 | GHz | schematic |" in text
    assert "| random_jitter: " in text and "| estimate |" in text
    for section in ("## Pins", "## Registers", "## Operating conditions", "## Doubled wire loads",
                    "## Noise by source", "## Power by block", "## Pending", "sib_pulsegen"):
        assert section in text


def test_record_missing_a_bench(tmp_path):
    rec = record(tmp_path, {("blocks", "tt"): BLOCKS_TT})
    out = tmp_path / "ds.md"
    p = run("--from", rec, "--out", out)
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    assert "no verdict (signoff sim is not a sign-off)" in text
    assert "Benches in the record: blocks (tt)." in text
    assert "| strobe code at lock (0..63) |  | schematic | not in the record |" in text
    assert "Logic bench cases: not in the record." in text
    assert "| the analog top, locked (row power) |" in text


def test_garbled_values_fail(tmp_path):
    rec = record(tmp_path, {("blocks", "tt"): BLOCKS_TT})
    csv = rec / "values.csv"
    csv.write_text(csv.read_text().replace("2.523,GHz", "2.5x3,GHz"))
    p = run("--from", rec, "--out", tmp_path / "ds.md")
    assert p.returncode == 1 and "is not a number" in p.stderr
    csv.write_text(csv.read_text().replace("2.5x3,GHz,schematic", "2.523,GHz"))
    p = run("--from", rec, "--out", tmp_path / "ds.md")
    assert p.returncode == 1 and "fields" in p.stderr
    assert not (tmp_path / "ds.md").exists()


def test_garbled_log_and_missing_output_fail(tmp_path):
    src = signoff_output(tmp_path, {("blocks", "tt"): BLOCKS_TT + "fmax_ghz = six\n"})
    p = run("--record", src, "--to", tmp_path / "r", "--commit", "abc1234", "--command", "x")
    assert p.returncode == 1 and "fmax_ghz" in p.stderr
    p = run("--record", tmp_path / "none", "--to", tmp_path / "r2", "--commit", "abc1234", "--command", "x")
    assert p.returncode == 1 and "missing" in p.stderr

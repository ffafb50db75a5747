"""The bring-up driver's exits, the bus model's register reads, and the replay's refusals."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import bringup_replay
from model import regs, soc

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "build" / "sib_bringup"
MODEL = f"{sys.executable} -m model.serve"


@pytest.fixture(scope="module")
def driver():
    if shutil.which("cc") is None or shutil.which("make") is None:
        pytest.fail("cc or make is missing: the driver cannot be built")
    p = subprocess.run(["make", "-s", "build/sib_bringup"], cwd=ROOT, capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    return DRIVER


def bringup(driver, *args, model=MODEL, log=None):
    cmd = [str(driver), *args, "--model", model] + (["--log", str(log)] if log else [])
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=120)


# ---------------------------------------------------------------- the driver's arguments
@pytest.mark.parametrize("args", [["--ratio", "12"], ["--ratio", "20"], ["--ratio"], [],
                                  ["--ratio", "16", "--polls"], ["--ratio", "16x"],
                                  ["--ratio", "16", "--poll-ns", "0"], ["--speed", "1"]])
def test_usage_errors(driver, args, tmp_path):
    log = tmp_path / "x.log"
    p = subprocess.run([str(driver), "--log", str(log), *args], cwd=ROOT, capture_output=True,
                       text=True, timeout=30)
    assert p.returncode == 2, p.stderr
    assert "usage: sib_bringup --ratio N" in p.stderr
    assert not log.exists()


# ---------------------------------------------------------------- its exits on the model
def test_locks_at_16(driver, tmp_path):
    log = tmp_path / "r16.log"
    p = bringup(driver, "--ratio", "16", log=log)
    assert p.returncode == 0, p.stderr
    assert "locktime_cycles = " in p.stdout
    text = log.read_text()
    assert text.startswith("# sib_bringup --ratio 16 --model ")
    assert "; model: sib-model corner=tt " in text.splitlines()[0]
    assert text.splitlines()[-1].endswith("(exit 0)")


def test_timeout(driver, tmp_path):
    log = tmp_path / "t.log"
    p = bringup(driver, "--ratio", "16", "--polls", "2", log=log)
    assert p.returncode == 4, p.stderr
    assert "timeout" in p.stderr
    assert log.read_text().splitlines()[-1] == "# result: timeout (exit 4)"


def test_cal_fail_on_a_slow_ring(driver, tmp_path):
    # test option of the model: bands at half the fitted frequencies, none reaches 4 GHz
    p = bringup(driver, "--ratio", "16", model=MODEL + " --band-scale 0.5", log=tmp_path / "c.log")
    assert p.returncode == 3, p.stderr
    assert "calibration failed" in p.stderr


@pytest.mark.parametrize("stop_ns,where", [(1500, "after the start"),
                                           (4000, "in the hold check")])
def test_reference_lost(driver, tmp_path, stop_ns, where):
    # test option of the model: the reference stops for good (during calibration, or in lock)
    p = bringup(driver, "--ratio", "16", model=MODEL + f" --ref-stop-ns {stop_ns}",
                log=tmp_path / "r.log")
    assert p.returncode == 5, p.stderr
    assert "reference lost" in p.stderr and where in p.stderr


def test_model_server_gone(driver, tmp_path):
    p = bringup(driver, "--ratio", "16", model="true", log=tmp_path / "g.log")
    assert p.returncode == 1
    assert "model server" in p.stderr


# ---------------------------------------------------------------- the bus model
def test_reset_reads():
    m = soc.Soc()
    for name in regs.REGS:
        t, v = m.read(regs.addr(name))
        if name == "LOCKTIME":
            # counts reference cycles while not locked, from the reference domain's reset
            assert 0 < v < (t - soc.reset_times()[1]) // soc.T_REF, (name, v)
        else:
            assert v == regs.reset(name), (name, hex(v), hex(regs.reset(name)))


def test_write_clamps_and_start_request():
    m = soc.Soc()
    A = regs.addr
    for name, wrote, reads in (("RATIO", 5, 8), ("GAIN", 5000, 4096), ("DAC", 0xFFFF, 0x3FF),
                               ("GAINPRE", 4097, 4096), ("TIMING", 0x1234, 0x1234)):
        m.write(A(name), wrote)
        assert m.read(A(name))[1] == reads, name
    m.write(0x3C, 0x1234)
    assert m.read(0x3C)[1] == 0
    m.write(A("CTRL"), 0x0003)
    assert m.read(A("CTRL"))[1] & 2            # the request is pending
    m.idle(100)
    assert not m.read(A("CTRL"))[1] & 2        # taken by the reference domain
    assert (m.read(A("STATUS"))[1] >> 8) in (1, 3)   # BIAS (settling) or on to SEARCH


def test_transfer_timing():
    m = soc.Soc()
    t1, _ = m.read(0)
    t2, _ = m.read(0)
    assert t1 == soc.first_free() + 25000 and t2 - t1 == 30000
    t3 = m.idle(1)
    assert t3 == t2 + 5000 + 1000
    t4, _ = m.read(0)
    assert (t4 - soc.PCLK0) % soc.T_PCLK == 0 and t4 - t3 <= 25000


def test_serve_protocol():
    p = subprocess.run([sys.executable, "-m", "model.serve"], cwd=ROOT, capture_output=True,
                       text=True, timeout=60,
                       input="R 0\nX 1\nW 0x08 19\nR 8\nR\nI 10\nQ\n")
    out = p.stdout.splitlines()
    assert p.returncode == 0
    assert out[0].startswith("sib-model corner=tt params_sha=")
    assert out[1].endswith(" 0x51b1") and out[1].startswith("ok ")
    assert out[2].startswith("err ")
    assert out[3].endswith(" 0x0013") and out[4].endswith(" 0x0013")
    assert out[5].startswith("err ")
    assert out[6].startswith("ok ") and len(out) == 7


# ---------------------------------------------------------------- the replay
GOOD = ("# sib_bringup --ratio 16; model: sib-model corner=tt params_sha=abc params_commit=x "
        "seed=1 phase0_ps=800 band_scale=1 ref_stop_ps=none t_ps=36300\n"
        "61300 R 0x00 0x51b1\n91300 W 0x04 0x0075\n# result\n")


@pytest.mark.parametrize("bad", [
    GOOD.replace("91300 W", "91300 X"),                 # an unknown operation
    GOOD.replace("0x0075", "0x75"),                     # a short data field
    GOOD.replace("61300 R", "61301 R"),                 # not a pclk edge
    GOOD.replace("91300 W", "71300 W"),                 # closer than a transfer takes
    GOOD.replace("# result\n", "garbage\n"),
    GOOD.replace("# result\n", "\n"),                   # an empty line
    GOOD[:-1],                                          # cut short
    GOOD.replace(" seed=1", ""),                        # a header field missing
    "61300 R 0x00 0x51b1\n",                            # no header
    GOOD.replace("; model: sib-model", " model: sib-model"),
])
def test_garbled_log_is_refused(bad):
    r = bringup_replay
    with pytest.raises(r.LogError):
        r.parse_log(bad)


def test_good_log_parses():
    head, txs = bringup_replay.parse_log(GOOD)
    assert head["seed"] == "1" and txs == [(61300, "R", 0, 0x51B1), (91300, "W", 4, 0x75)]


def replay(*logs):
    return subprocess.run([sys.executable, "-m", "benches.bringup_replay", *map(str, logs)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_replay_counts_a_changed_read_and_fails_a_garbled_line(driver, tmp_path):
    log = tmp_path / "r16.log"
    assert bringup(driver, "--ratio", "16", "--hold-ns", "0", log=log).returncode == 0
    lines = log.read_text().splitlines(keepends=True)
    i = next(k for k, ln in enumerate(lines) if " R 0x24 " in ln)   # LOCKTIME
    t, op, a, d = lines[i].split()
    changed = tmp_path / "changed.log"
    changed.write_text("".join(lines[:i] + [f"{t} {op} {a} 0x{int(d, 16) ^ 1:04x}\n"]
                               + lines[i + 1:]))
    garbled = tmp_path / "garbled.log"
    garbled.write_text("".join(lines[:i] + [lines[i].replace(" R ", " R  ")] + lines[i + 1:]))
    p = replay(log, changed)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "read_mismatches = 1" in p.stdout.splitlines()
    p = replay(garbled)
    assert p.returncode != 0
    assert "garbled line" in p.stdout and "read_mismatches = nan" in p.stdout.splitlines()


def test_bus_model_against_the_rtl_at_random_times(tmp_path):
    """Random transfers at random pclk phases, with restarts, ratio changes, sticky clears and
    unmapped addresses: every read of the bus model replayed on the RTL."""
    import random
    from model import serve
    rng = random.Random(5)
    m = soc.Soc()
    sha, commit = soc.params_id("tt")
    lines = ["# tests/test_bringup.py random transfers, seed 5; model: "
             + serve.hello(m, sha, commit)]
    addrs = [a for a, _ in regs.REGS.values()] + [0x3C, 0xFF]

    def tx(write, a, d=0):
        t, v = m.transfer(write, a, d)
        lines.append(f"{t} {'W' if write else 'R'} 0x{a:02x} 0x{v:04x}")

    tx(True, regs.addr("RATIO"), 15)
    tx(True, regs.addr("CTRL"), 0x77)
    for _ in range(400):
        m.idle(rng.choice([0, 1, 3, 7, 20, 50, 100]))
        r = rng.random()
        if r < 0.05:
            tx(True, regs.addr("STATUS"), rng.choice([0x08, 0x10, 0x18]))
        elif r < 0.07:
            tx(True, regs.addr("CTRL"), 0x77)
        elif r < 0.08:
            tx(True, regs.addr("RATIO"), rng.choice([13, 16, 19]))
        else:
            tx(False, rng.choice(addrs))
    log = tmp_path / "random.log"
    log.write_text("\n".join(lines) + "\n")
    p = replay(log)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "read_mismatches = 0" in p.stdout.splitlines(), p.stdout


def test_replay_refuses_other_models():
    r = bringup_replay
    sha, _ = soc.params_id("tt")
    head, _ = r.parse_log(GOOD.replace("params_sha=abc", f"params_sha={sha}"))
    assert r.check_model(head, "log")["seed"] == 1
    for k, v in (("params_sha", "abc"), ("band_scale", "0.5"), ("ref_stop_ps", "4000000"),
                 ("corner", "ss"), ("t_ps", "46300")):
        with pytest.raises(r.LogError):
            r.check_model(dict(head, **{k: v}), "log")


def test_driver_addresses_match_the_register_table():
    import re
    src = (ROOT / "driver" / "sib_bringup.c").read_text()
    defs = {m.group(1): int(m.group(2), 16)
            for m in re.finditer(r"#define A_([A-Z]+)\s+0x([0-9a-f]+)", src)}
    dump = {m.group(2): int(m.group(1), 16)
            for m in re.finditer(r'\{0x([0-9a-f]{2}), "([A-Z]+)"\}', src)}
    assert defs and all(regs.addr(n) == a for n, a in defs.items())
    assert dump == {n: regs.addr(n) for n in regs.REGS}
    assert int(re.search(r"#define SIB_ID\s+0x([0-9a-f]+)", src).group(1), 16) == regs.reset("ID")

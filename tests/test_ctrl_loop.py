"""model/ctrl.py closed around the model's plant (synthetic parameters): what the sequencer must reach."""

import sys
from pathlib import Path


HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from model import ctrl, loop, plant, regs  # noqa: E402
from standin_ctrl import synthetic_params  # noqa: E402

START = regs.word("CTRL", enable=1, start=1, autorelock=1, dither=1, bgtrim=1)


def run(ratio, cycles, seed=3):
    c = ctrl.Ctrl({"RATIO": ratio, "CTRL": START})
    tr = loop.run(c, plant.Plant(synthetic_params(), seed=seed, phase0=1e-9), cycles)
    return c, tr


def test_reset_outputs_until_the_first_edges():
    c = ctrl.Ctrl()
    assert c.out == {"bias_en": 0, "inj_en": 0, "sync": 1, "cnt_en": 0, "cnt_clr": 1,
                     "ratio": 16, "band": 8, "strobe": 32, "dac": 512}


def test_start_reaches_lock_and_holds():
    c, tr = run(16, 3000)
    assert c.status["locked"] and not c.status["lol"] and c.status["cal_done"]
    assert max(abs(e) for e in tr["e_s"][-200:]) < 3e-12


def test_ratio_outside_the_bands_fails_calibration():
    c, tr = run(31, 3000)
    assert c.status["cal_fail"] and not c.status["locked"] and not tr["inj_en"][-1]


def test_ratio_writes_clamp_as_the_register_block():
    c = ctrl.Ctrl({"RATIO": 3, "GAIN": 0x3FFF})
    assert c.p["ratio"] == 8 and c.p["gain"] == ctrl.GAINMAX


def test_gain_writes_clamp_on_all_sixteen_bits():
    for word in (0x4000, 0x5000, 0xFFFF):
        c = ctrl.Ctrl({"GAIN": word, "GAINPRE": word})
        assert c.p["gain"] == ctrl.GAINMAX and c.p["gainpre"] == ctrl.GAINMAX
    c = ctrl.Ctrl({"GAIN": 0x1001})
    assert c.p["gain"] == ctrl.GAINMAX

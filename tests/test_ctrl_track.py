"""model/ctrl.py: the integrator and the counter rule on cases whose answers are known."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ctrl  # noqa: E402


def code(x):
    """Captured phases at ring phase x (periods): p_k high while (x - k/8) mod 1 < 1/2."""
    return sum((((x - k / 8) % 1.0) < 0.5) << k for k in range(8))


def test_phase_code_reads_back_its_eighth():
    for m in range(8):
        assert ctrl.m_of(code((m + 0.5) / 8)) == m


def test_late_flag_is_the_three_eighths_before_p0():
    assert [ctrl.late_of(code((m + 0.5) / 8)) for m in range(8)] == [0, 0, 0, 0, 0, 1, 1, 1]


def test_counter_rule_gives_the_periods_in_eighths():
    # the counter's own convention: edges counted n, one less when the opening capture is late,
    # one more when the closing one is; q = n - 1 mod 1024 (clr sets q = 1023)
    for xo in (0.03, 0.3, 0.55, 0.7, 0.97):
        for span in (16 * 13.0, 16 * 16.37, 16 * 19.02, 3.5):
            xc = xo + span
            c_o = int(xo % 1 >= 5 / 8)
            c_c = int(xc % 1 >= 5 / 8)
            n = int(xc // 1) - int(xo // 1) - c_o + c_c
            got = ctrl.periods_x8((n - 1) % 1024, code(xo), code(xc))
            assert abs(got - 8 * span) <= 1, (xo, span, got)


def test_counter_rule_wraps_q():
    assert ctrl.periods_x8(1023, code(0.01), code(0.01)) == 0
    assert ctrl.periods_x8(0, code(0.01), code(0.01)) == 8


def test_track_loads_mid_lsb_and_steps():
    t = ctrl.Track()
    assert t.dac == 512
    t.posedge(load=1, preset=300, en=1, early=1, gain=1024)
    assert t.acc == 300 * 1024 + 512 and t.dac == 300
    t.posedge(load=0, preset=0, en=1, early=1, gain=1024)
    assert t.dac == 299
    t.posedge(load=0, preset=0, en=1, early=0, gain=256)
    t.posedge(load=0, preset=0, en=0, early=0, gain=4096)
    assert t.acc == 299 * 1024 + 512 + 256


def test_track_saturates_without_wrapping():
    t = ctrl.Track()
    t.posedge(1, 1, 0, 0, 0)
    for _ in range(5):
        t.posedge(0, 0, 1, 1, 16383)
    assert t.acc == 0 and t.rail_lo and t.dac == 0
    t.posedge(1, 1022, 0, 0, 0)
    for _ in range(5):
        t.posedge(0, 0, 1, 0, 16383)
    assert t.acc == (1 << 20) - 1 and t.rail_hi and t.dac == 1023

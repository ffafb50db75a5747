"""model/ctrl.py closed around the model's plant (synthetic parameters): what the sequencer must reach."""

from model import ctrl, loop, plant, regs
from tests.standin_ctrl import synthetic_params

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


def states_in_order(tr):
    """The sequencer's states as they came, each run once."""
    seq = []
    for s in tr["state"]:
        if not seq or seq[-1] != s:
            seq.append(s)
    return seq


def test_pull_in_sets_the_ring_fast_then_hands_off():
    c, tr = run(16, 1200)
    st = tr["state"]
    k0 = st.index(ctrl.S_PULL)
    k1 = st.index(ctrl.S_OPEN)
    assert k1 - k0 == ctrl.Seq.PULL
    off = min(c.seq.scale_k >> ctrl.Seq.PULLOFF, ctrl.Seq.PULLMAX)
    assert off > 0
    assert all(tr["dac"][k] == c.bs.dac + off for k in range(k0, k1))
    assert all(tr["sync"][k] and tr["inj_en"][k] for k in range(k0, k1))
    assert tr["dac"][k1] == c.bs.dac
    assert states_in_order(tr)[:8] == [ctrl.S_IDLE, ctrl.S_BIAS, ctrl.S_SEARCH, ctrl.S_PULL,
                                       ctrl.S_OPEN, ctrl.S_GEAR, ctrl.S_CAL, ctrl.S_LOCKCHK]


def test_cold_start_from_the_unstable_side_locks_at_once():
    # tt, N = 16, starting phase 38 of 200: the search left the edge about 118 ps late, where
    # nothing pulls; before the pull-in it slipped, and the attempt was searched again
    from model import figures, params
    p = params.load("tt")
    pl = plant.Plant(p, seed=39, phase0=38 / 200 / p["fit_f_hz"])
    tr = loop.run(figures.default_ctrl(16), pl, figures.COLD_MAX_CYCLES,
                  until=figures.locked_for(figures.HOLD_CHECK))
    t = figures.lock_time(tr, 1.0 / p["f_ref_hz"])
    assert t is not None and t <= 3e-6
    assert states_in_order(tr).count(ctrl.S_SEARCH) == 1
    assert figures.slips(tr["e_s"], 1.0 / tr["f_hz"][-1], figures.handoff(tr)) == 0


def test_relock_goes_to_the_lock_check_in_the_coarse_gear():
    from model import figures
    c = ctrl.Ctrl({"RATIO": 16, "CTRL": START})
    pl = plant.Plant(synthetic_params(), seed=3, phase0=1e-9)
    tr = loop.run(c, pl, 3000)
    assert c.status["locked"]
    figures.ratio_change(c, 18)
    gears = []
    tr2 = loop.run(c, pl, 1200, last=tr["last"],
                   hook=lambda k, p_, c_: gears.append((c_.seq.st, c_.seq.gear)))
    order = states_in_order(tr2)
    assert order[:6] == [ctrl.S_LOCKED, ctrl.S_SEARCH, ctrl.S_PULL, ctrl.S_OPEN, ctrl.S_LOCKCHK,
                         ctrl.S_LOCKED]
    chk = [g for s, g in gears if s == ctrl.S_LOCKCHK]
    assert chk[0] == 0 and chk[-1] == 1 and c.status["locked"]


def test_slope_scale_follows_the_decision_noise():
    # CTRL.slope: the lock dither's extremes (+-8 codes of 0.5 ps here) measure E[s] =
    # 2 Phi(4 ps / sigma) - 1: 1.00 at 0.5 ps and 0.82 at 3 ps, so SLOPE about 256 and 313
    start = regs.word("CTRL", enable=1, start=1, autorelock=1, dither=1, bgtrim=1, slope=1)
    got = {}
    for sigma in (0.5e-12, 3e-12):
        c = ctrl.Ctrl({"RATIO": 16, "GAIN": 124, "CTRL": start})
        tr = loop.run(c, plant.Plant(synthetic_params(sigma_e=sigma), seed=3, phase0=1e-9), 12000)
        assert c.status["locked"] and not c.status["lol"]
        assert all(tr["locked"][-8000:])
        got[sigma] = c.status["slope"]
    assert 256 <= got[0.5e-12] < 270 and 295 < got[3e-12] < 345, got
    c, tr = run(16, 3000)                                    # CTRL.slope 0: no lock dither
    assert c.status["locked"] and c.status["slope"] == 256
    assert max(abs(tr["strobe"][k] - tr["strobe"][k - 1]) for k in range(-400, 0)) <= 12

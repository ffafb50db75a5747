"""model/ctrl.py: the integrator and the counter rule on cases whose answers are known."""

import numpy as np

from model import ctrl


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
    t.posedge(load=1, preset=300, en=1, early=1, step=1024)
    assert t.acc == 300 * 1024 + 512 and t.dac == 300
    t.posedge(load=0, preset=0, en=1, early=1, step=1024)
    assert t.dac == 299
    t.posedge(load=0, preset=0, en=1, early=0, step=256)
    t.posedge(load=0, preset=0, en=0, early=0, step=4096)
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


def test_gears_and_scale_set_the_step():
    t = ctrl.Track()
    assert t.step(0, 256, 12, 256) == 256
    assert t.step(1, 256, 12, 256) == 64
    assert t.step(2, 256, 12, 256) == 12
    assert t.step(2, 1000, 100, 512) == 200            # scale 2.0
    assert t.step(2, 0, 4096, 0xFFFF) == (1 << 14) - 1  # saturates, never wraps


def test_slope_scales_only_the_tracking_gain():
    t = ctrl.Track()
    assert t.step(2, 256, 124, 256, 512) == 248          # slope 2.0
    assert t.step(2, 256, 124, 512, 384) == 372          # slope 1.5, scale 2.0
    assert t.step(0, 256, 124, 256, 1024) == 256         # the gears' gain is not scaled
    assert t.step(1, 256, 124, 256, 1024) == 64
    assert t.step(2, 0, 4096, 256, 1024) == (1 << 14) - 1  # saturates before the scale


def test_lfsr_is_maximal_length():
    x0 = x = 0xACE1
    for n in range(1, 1 << 16):
        x = ctrl.StrobeCal.lfsr_next(x)
        if x == x0:
            break
    assert n == (1 << 16) - 1


def test_lfsr_first_steps():
    # new bit = x15 ^ x13 ^ x12 ^ x10: 0xACE1 = 1010 1100 1110 0001 -> 1 ^ 1 ^ 0 ^ 1 = 1
    assert ctrl.StrobeCal.lfsr_next(0xACE1) == 0x59C3
    assert ctrl.StrobeCal.lfsr_next(0x0001) == 0x0002
    assert ctrl.StrobeCal.lfsr_next(0x8000) == 0x0001


def test_dither_is_zero_mean_in_pairs():
    sc = ctrl.StrobeCal()
    strobes = []
    for _ in range(400):
        sc.posedge(load=0, preset=32, cal=0, bg=0, dith_on=1, early_n=0)
        strobes.append(sc.strobe)
    pairs = [strobes[i] + strobes[i + 1] - 64 for i in range(2, 398, 2)]
    assert set(pairs) == {0} and max(strobes) - 32 <= 6 and 32 - min(strobes) <= 6


def lock_dither(n, trim=32):
    """n plans of the lock dither: (strobe - trim, the tag its decision carries one edge later)."""
    sc = ctrl.StrobeCal()
    sc.posedge(load=1, preset=trim, cal=0, bg=0, dith_on=0, early_n=0)
    out = []
    for _ in range(n):
        sc.posedge(load=0, preset=trim, cal=0, bg=0, dith_on=1, early_n=0, narrow=1)
        v, x = sc.strobe - trim, sc.ext
        sc.posedge(load=0, preset=trim, cal=0, bg=0, dith_on=0, early_n=0, narrow=1)
        assert sc.dec_ext == x                              # the tag follows its decision
        out.append((v, x))
    return out


def test_lock_dither_is_a_zero_mean_trapezoid_with_tagged_extremes():
    # every other plan undithered (as a compared sample): the quads run on the dithered ones
    d = lock_dither(4 * 4000)
    vals = [v for v, _ in d][4:]                            # from the first whole quad
    quads = [vals[i:i + 4] for i in range(0, len(vals) - 3, 4)]
    assert all(sum(q) == 0 and q[0] == -q[3] and q[2] == -q[1] and q[0] == q[2] + 1
               for q in quads)
    m = [q[2] for q in quads]
    assert set(m) == set(range(8))
    counts = [m.count(k) for k in range(8)]
    assert max(counts) / min(counts) < 1.25                 # uniform: the trapezoid's flat top
    assert all(b >> 1 == a & 3 for a, b in zip(m, m[1:]))  # one LFSR shift a quad
    assert all(x == (1 if v == 8 else -1 if v == -8 else 0) for v, x in d)


def test_lock_dither_extremes_are_not_tagged_when_clipped():
    d = lock_dither(400, trim=60)
    assert all(v <= 3 for v, _ in d) and not any(x == 1 for _, x in d)
    assert any(x == -1 for _, x in d)


def slope_run(p_agree, n, seed=5):
    """The slope block fed n extreme decisions agreeing with probability p_agree."""
    rng = np.random.default_rng(seed)
    sl = ctrl.Slope()
    for k in range(n):
        ext = 1 if k % 2 else -1
        agree = rng.random() < p_agree
        sl.posedge(clr=0, upd=1, ext=ext, early_n=int(agree == (ext > 0)))
    return sl


def test_slope_settles_at_the_inverse_of_the_agreement():
    for e_s in (1.0, 0.8, 0.5, 0.3):                        # E[s] = 2 p_agree - 1
        sl = slope_run((1 + e_s) / 2, 8192)
        assert abs(sl.g / 256 * e_s - 1) < 0.08, (e_s, sl.g)
        assert sl.g == sl.gacc >> 8 or sl.nupd != 0
        assert sl.kg == ctrl.Slope.KMAX - ctrl.Slope.K0


def test_slope_limits_clear_and_holds_without_extremes():
    sl = slope_run(0.2, 4096)                               # disagreeing: E[s] < 0
    assert sl.g == 1024 and sl.gacc == ctrl.Slope.GMAX
    sl.posedge(clr=0, upd=1, ext=0, early_n=1)               # not an extreme: no update
    sl.posedge(clr=0, upd=0, ext=1, early_n=0)               # not integrated: no update
    assert sl.gacc == ctrl.Slope.GMAX
    sl.posedge(clr=1, upd=1, ext=1, early_n=0)
    assert (sl.g, sl.gacc, sl.kg, sl.nupd) == (256, ctrl.Slope.ONE, 0, 0)
    sl = slope_run(1.0, 300)
    assert sl.gacc == ctrl.Slope.ONE and sl.g == 256


def test_slope_applies_at_block_ends():
    sl = slope_run(0.75, ctrl.Slope.NBLK - 1)
    assert sl.g == 256 and sl.gacc > ctrl.Slope.ONE
    sl.posedge(clr=0, upd=1, ext=1, early_n=0)
    assert sl.g == sl.gacc >> 8 and sl.kg == 1


def test_count_window_reads_the_periods():
    # 16-cycle window of 16.25 periods a cycle: the counter's codes as the plant makes them
    c = ctrl.Count()
    xo = 0.3
    xc = xo + 16 * 16.25
    c_o, c_c = int(xo % 1 >= 5 / 8), int(xc % 1 >= 5 / 8)
    n = int(xc // 1) - int(xo // 1) - c_o + c_c
    q, fo, fc = (n - 1) % 1024, code(xo), code(xc)
    seen = None
    for k in range(30):
        f = fo if c.t < 16 else fc
        c.posedge(start=1 if k == 0 else 0, long_win=0, q=q, f=f, g=f)
        if c.done:
            seen = (k, c.p8)
    assert seen is not None and seen[1] == ctrl.periods_x8(q, fo, fc) % 8192 == 8 * 16 * 16.25


def test_lockdet_balanced_window_locks():
    ld = ctrl.LockDet()
    ld.comb(run=1, cbusy=0)
    ld.posedge(1, 16, 0, 0, 0, 0, 0)
    for k in range(63):
        ld.comb(run=1, cbusy=1)
        ld.posedge(1, 16, 1, k % 2, 1, 0, 0)
    ld.comb(run=1, cbusy=1)
    ld.posedge(1, 16, 1, 0, 1, 1, (16 * 512 + 1) % 8192)
    assert ld.wdone and ld.lock_ok and not ld.lol_bad


def test_lockdet_long_run_loses_lock():
    ld = ctrl.LockDet()
    ld.comb(run=1, cbusy=0)
    ld.posedge(1, 16, 0, 0, 0, 0, 0)
    for k in range(63):
        ld.comb(run=1, cbusy=1)
        ld.posedge(1, 16, 1, int(k < 50), 1, 0, 0)
    ld.comb(run=1, cbusy=1)
    ld.posedge(1, 16, 1, 0, 1, 1, 0)
    assert ld.wdone and not ld.lock_ok and ld.lol_bad

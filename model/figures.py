"""The model's figures: cold_start_us, relock_us, track_bw_mhz, step_err_pct."""

import copy
import math

import numpy as np

from model import loop
from model.plant import Plant, wrap

RATIOS = tuple(range(13, 20))
PHASES = 200                     # starting phases across a ring period (S1, R3)
COLD_MAX_CYCLES = 1500           # 6 us: twice the cold-start row
HOLD_CHECK = 64                  # cycles locked at the end of a run
RELOCK_FROM, RELOCK_TO = 16, 18
BW_SIGMAS = (0.5e-12, 1e-12, 2e-12, 3e-12)   # decision noise swept in studies; the blocks bench
                                             # takes the noise estimate's sigma_e (benches/isf.py)
BW_FREQS = (0.25e6, 0.35e6, 0.5e6, 0.7e6, 1.0e6, 1.4e6, 2.0e6, 2.8e6, 4.0e6, 5.6e6)
BW_AMP_LSB = 2.0                 # modulation of the free-running frequency, in DAC LSB
BW_HOLD = 8000                   # cycles locked before the modulation: the background trim settles,
                                 # and CTRL.slope's scale reaches its last gear (about 6200 cycles)
BW_SETTLE = 400                  # cycles modulated before the lock-in reads (the loop's transient)
BW_PERIODS = 16                  # modulation periods read, at least
BW_MIN_CYCLES = 24000              # the lock-in reads the decisions' noise down to a few per cent


def start_word():
    """CTRL with enable and start, every other field at its reset value."""
    from model import regs as regs_mod   # noqa: PLC0415
    fields = {f: v[2] for f, v in regs_mod.REGS["CTRL"][1].items()}
    return regs_mod.word("CTRL", **dict(fields, enable=1, start=1))


def default_ctrl(ratio):
    """The controller mirror (model/ctrl.py) started at a ratio: CTRL enable, start, auto-relock."""
    from model import ctrl as ctrl_mod   # noqa: PLC0415 (the mirror lands from the logic bench)
    return ctrl_mod.Ctrl({"RATIO": ratio, "CTRL": start_word()})


def slips(e_s, period, start):
    """Cycle slips from cycle `start` on: the edge error jumping by more than half a period."""
    e = np.asarray(e_s[start:], float)
    e = e[~np.isnan(e)]
    return int(np.sum(np.abs(np.diff(e)) > period / 2)) if e.size > 1 else 0


def lock_time(tr, t_ref):
    """Seconds from the run's start to the lock that holds to its end (None: no lock)."""
    lk = np.asarray(tr["locked"])
    if lk.size == 0 or not lk[-1]:
        return None
    k = int(np.nonzero(lk == 0)[0][-1] + 1) if (lk == 0).any() else 0
    return (k + 1) * t_ref


def first_pulse(tr):
    p = np.nonzero(np.asarray(tr["pulse"]))[0]
    return int(p[0]) if p.size else None


def handoff(tr):
    """The first pulse after the divider's last restart (sync): slips count from there."""
    s = np.nonzero(np.asarray(tr["sync"]))[0]
    p = np.nonzero(np.asarray(tr["pulse"]))[0]
    if s.size:
        p = p[p >= s[-1]]
    return int(p[0]) if p.size else None


def locked_for(n):
    def until(tr, k):
        lk = tr["locked"]
        return len(lk) >= n and all(lk[-n:])
    return until


def cold_start(params, make_ctrl=default_ctrl, ratios=RATIOS, phases=PHASES, seed=1,
               sigma_e=None, max_cycles=COLD_MAX_CYCLES):
    """Cold start to lock over ratios and starting phases: worst time, slips and failures."""
    t_ref = 1.0 / params["f_ref_hz"]
    t_ring = 1.0 / (params["fit_f_hz"])
    worst, per_ratio, bad = 0.0, {}, []
    total_slips = 0
    for n in ratios:
        wn = 0.0
        for i in range(phases):
            ph = i / phases * t_ring
            pl = Plant(params, seed=seed + i, phase0=ph, sigma_e=sigma_e)
            tr = loop.run(make_ctrl(n), pl, max_cycles, until=locked_for(HOLD_CHECK))
            t = lock_time(tr, t_ref)
            k0 = handoff(tr)
            ns = slips(tr["e_s"], 1.0 / max(tr["f_hz"][-1], 1.0), k0 if k0 is not None else len(tr["e_s"]))
            total_slips += ns
            if t is None or ns:
                bad.append((n, i, "no lock" if t is None else f"{ns} slips"))
                continue
            wn = max(wn, t)
        per_ratio[n] = wn
        worst = max(worst, wn)
    return {"worst_s": worst, "per_ratio_s": per_ratio, "slips": total_slips, "failures": bad}


def cold_start_us(params, **kw):
    r = cold_start(params, **kw)
    return math.inf if r["failures"] else r["worst_s"] * 1e6


def ratio_change(ctrl, ratio):
    """The driver's ratio change: RATIO, then CTRL with start (the mirror's registers)."""
    ctrl.write("RATIO", ratio)
    ctrl.write("CTRL", start_word())


def relock(params, make_ctrl=default_ctrl, seed=1, sigma_e=None, phases=8,
           write=lambda c, name, v: ratio_change(c, v)):
    """Lock at RELOCK_FROM, change the ratio to RELOCK_TO, time from the writes to lock again
    (worst over phases)."""
    t_ref = 1.0 / params["f_ref_hz"]
    t_ring = 1.0 / params["fit_f_hz"]
    worst, bad = 0.0, []
    for i in range(phases):
        pl = Plant(params, seed=seed + i, phase0=i / phases * t_ring, sigma_e=sigma_e)
        c = make_ctrl(RELOCK_FROM)
        tr = loop.run(c, pl, COLD_MAX_CYCLES, until=locked_for(HOLD_CHECK))
        if lock_time(tr, t_ref) is None:
            bad.append((i, "no first lock"))
            continue
        write(c, "RATIO", RELOCK_TO)
        tr2 = loop.run(c, pl, COLD_MAX_CYCLES, last=tr["last"], until=locked_for(HOLD_CHECK))
        lk = np.asarray(tr2["locked"])
        if not (lk == 0).any():
            bad.append((i, "lock never fell after the ratio change"))
            continue
        t = lock_time(tr2, t_ref)
        k0 = handoff(tr2)
        ns = slips(tr2["e_s"], 1.0 / max(tr2["f_hz"][-1], 1.0), k0 if k0 is not None else len(tr2["e_s"]))
        if t is None or ns:
            bad.append((i, "no relock" if t is None else f"{ns} slips"))
            continue
        worst = max(worst, t)
    return {"worst_s": worst, "failures": bad}


def relock_us(params, **kw):
    r = relock(params, **kw)
    return math.inf if r["failures"] else r["worst_s"] * 1e6


# ---------------------------------------------------------------- the hold after lock

HOLD_AFTER = 256                 # cycles run after the first locked cycle (the logic bench's hold)
HOLD_LAST = 64                   # the hold is the worst |e| of the last of them
HOLD_LIMIT_S = 3e-12             # the specification's hold
HOLD_STARTS = 20                 # starts a ratio: 140 a corner over N = 13-19


def zero_code(params, f_hz):
    """The strobe code (fractional) whose threshold is the seen crossing c(0) at f_hz: the
    trim at which tracking holds the edge on the zero-pull point."""
    pl = Plant(params, sigma_e=0.0)
    codes = np.asarray(params["strobe_codes"], float)
    delays = np.asarray(params["strobe_delay_s"], float)
    d = pl.seen(0.0, f_hz) - pl.thr32 + pl.zp + np.interp(32, codes, delays)
    return float(np.interp(d, delays, codes))


def hold_after_lock(params, make_ctrl=default_ctrl, ratios=RATIOS, starts=HOLD_STARTS, seed=1,
                    sigma_e=None, trim_set=None):
    """Cold starts at random phases (fixed seed), each run HOLD_AFTER cycles past its first
    locked cycle: the worst |e| of the last HOLD_LAST (e the injection's error against the
    zero-pull point before the pull, as the logic bench's hold reads it), the trim at lock
    and the model's zero code. trim_set(ctrl, code): development only, sets the trim at lock.
    Returns one dict a start: n, phase_s, lock_cycles (None: no lock), hold_s (NaN: no lock
    or lock lost), trim, zero."""
    t_ref = 1.0 / params["f_ref_hz"]
    rng = np.random.default_rng(seed)
    out = []
    for n in ratios:
        for i in range(starts):
            ph = float(rng.uniform(0.0, t_ref))
            pl = Plant(params, seed=int(rng.integers(1 << 30)), phase0=ph, sigma_e=sigma_e)
            c = make_ctrl(n)
            res = dict(loop.IDLE)
            k_lock, errs, trim, zero, lost = None, [], None, None, False
            for k in range(COLD_MAX_CYCLES + HOLD_AFTER):
                o = c.cycle(res)
                if k_lock is not None:
                    errs.append(abs(pl.error(pl.freq(o))))
                res = pl.cycle(o)
                locked = c.status["locked"]
                if k_lock is None and locked:
                    k_lock, trim, zero = k, c.sc.trim, zero_code(params, res["f_hz"])
                    if trim_set is not None:
                        trim_set(c, round(zero))
                elif k_lock is not None and not locked:
                    lost = True
                    break
                if k_lock is not None and len(errs) >= HOLD_AFTER:
                    break
                if k_lock is None and k >= COLD_MAX_CYCLES:
                    break
            hold = (max(errs[-HOLD_LAST:]) if not lost and len(errs) >= HOLD_AFTER
                    else float("nan"))
            out.append({"n": n, "phase_s": ph, "lock_cycles": k_lock, "hold_s": hold,
                        "trim": trim, "zero": zero})
    return out


def hold_share_over(starts, limit_s=HOLD_LIMIT_S):
    """The share of starts whose hold is over the limit or that did not hold lock at all."""
    bad = sum(1 for s in starts if not s["hold_s"] <= limit_s)
    return bad / len(starts) if starts else float("nan")


# ---------------------------------------------------------------- tracking bandwidth

def lockin(x, fm, t_ref):
    """Complex amplitude of x[k] at fm (one sample a reference cycle), over the whole periods
    from the start of x."""
    x = np.asarray(x, float)
    per = 1.0 / (fm * t_ref)
    n = int(math.floor(x.size / per) * per) if x.size >= per else x.size
    k, x = np.arange(n), x[:n] - x[:n].mean()
    return 2.0 * np.mean(x * np.exp(-2j * np.pi * fm * t_ref * k))


def minus3db(freqs, mags):
    """First frequency where |H| falls below 1/sqrt(2) (log interpolation). NaN when it cannot
    be told: a point missing (NaN), |H| already under the line at the lowest frequency, or
    never under it."""
    lim = 1.0 / math.sqrt(2.0)
    if any(math.isnan(m) for m in mags) or mags[0] < lim:
        return float("nan")
    for i in range(1, len(freqs)):
        if mags[i - 1] >= lim > mags[i]:
            a, b = math.log(freqs[i - 1]), math.log(freqs[i])
            u = (mags[i - 1] - lim) / (mags[i - 1] - mags[i])
            return math.exp(a + u * (b - a))
    return float("nan")


def bw_cycles(fm, t_ref):
    """Cycles the lock-in reads at fm: BW_PERIODS periods, at least BW_MIN_CYCLES."""
    return max(BW_MIN_CYCLES, int(math.ceil(BW_PERIODS / (fm * t_ref))))


def dac_response(plant, ctrl, last, fm, amp_rel, t_ref, gain_hz):
    """|H(fm)|: the DAC's frequency swing against a modulation of the free-running frequency,
    read after BW_SETTLE cycles of modulation (the loop's transient). NaN when the loop left
    lock or slipped a cycle while modulated: that run's response is not the loop's."""
    pl = copy.deepcopy(plant)
    c = copy.deepcopy(ctrl)
    t0 = pl.t
    pl.fmod = lambda t: amp_rel * math.sin(2 * math.pi * fm * (t - t0))
    tr = loop.run(c, pl, BW_SETTLE + bw_cycles(fm, t_ref), last=last)
    f = np.asarray(tr["f_hz"], float)
    if not all(tr["locked"]) or slips(tr["e_s"], 1.0 / f.mean(), 0):
        return float("nan")
    dac_hz = np.asarray(tr["dac"][BW_SETTLE:], float) * gain_hz
    mod_hz = amp_rel * f.mean()
    return abs(lockin(dac_hz, fm, t_ref)) / mod_hz


def track_bw_at(params, sigma_e, make_ctrl=default_ctrl, freqs=BW_FREQS, ratio=16, seed=7,
                amp_lsb=None):
    """The -3 dB point of the DAC's response at one decision noise, in the locked state:
    {'bw_hz': NaN when it cannot be told, 'mags': |H| a frequency, 'why': '' or the reason}."""
    t_ref = 1.0 / params["f_ref_hz"]
    pl = Plant(params, seed=seed, sigma_e=sigma_e)
    c = make_ctrl(ratio)
    tr = loop.run(c, pl, COLD_MAX_CYCLES, until=locked_for(HOLD_CHECK))
    if lock_time(tr, t_ref) is None:
        return {"bw_hz": float("nan"), "mags": [], "why": "no lock"}
    tr2 = loop.run(c, pl, BW_HOLD, last=tr["last"])           # settled in the locked state
    if not all(tr2["locked"]):
        return {"bw_hz": float("nan"), "mags": [], "why": "lock lost before the modulation"}
    gain = pl.dac_gain(tr2["band"][-1])
    amp = (BW_AMP_LSB if amp_lsb is None else amp_lsb) * gain / tr2["f_hz"][-1]
    mags = [dac_response(pl, c, tr2["last"], fm, amp, t_ref, gain) for fm in freqs]
    bw = minus3db(freqs, mags)
    why = ""
    if any(math.isnan(m) for m in mags):
        why = "lock lost under modulation at " + ", ".join(
            f"{fm/1e6:g}" for fm, m in zip(freqs, mags) if math.isnan(m)) + " MHz"
    elif math.isnan(bw):
        why = "no -3 dB crossing in range"
    return {"bw_hz": bw, "mags": mags, "why": why}


def track_bw(params, make_ctrl=default_ctrl, sigmas=BW_SIGMAS, freqs=BW_FREQS, ratio=16, seed=7,
             amp_lsb=None):
    """-3 dB point of the DAC's response in the locked state, for each decision noise
    (NaN where it cannot be told)."""
    return {s: track_bw_at(params, s, make_ctrl, freqs, ratio, seed, amp_lsb)["bw_hz"]
            for s in sigmas}


def track_bw_mhz(params, **kw):
    """The worst over the decision noise: the bandwidth farthest (in ratio) from the row's
    geometric centre, sqrt(2) MHz; NaN when any has none."""
    return track_bw_mhz_of(track_bw(params, **kw))


def track_bw_mhz_of(bws):
    vals = [v / 1e6 for v in bws.values()]
    if not vals or any(math.isnan(v) for v in vals):
        return float("nan")
    return max(vals, key=lambda v: abs(math.log(v / math.sqrt(2.0))))


# ---------------------------------------------------------------- the phase step

def step_err_pct(params, e_tran, band, dac, n, k0=0, zp_tran=None, f_seq=None):
    """max_k |e_model - e_tran| / |e_tran[0]|, the model started from the transistor's e at the
    step (e_tran[k0]), injection every cycle, codes held (or the ring's frequency cycle by
    cycle, f_seq, as the transistor run's DAC codes set it). e_tran: the crossings nearest
    ref_k + zp_tran (the loop bench's e[k]); zp_tran None: the model's own zero_pull_s."""
    et = np.asarray(e_tran[k0:], float)
    if zp_tran is not None:
        et = et + (zp_tran - params["zero_pull_s"])        # the same crossings against the model's zp
    pl = Plant(params, seed=1, sigma_e=0.0)
    em = pl.free_settle(et[0], band, dac, n, len(et) - 1, f_seq=f_seq)
    return float(np.max(np.abs(em - et)) / abs(et[0]) * 100), em, et


__all__ = ["cold_start_us", "relock_us", "track_bw_mhz", "step_err_pct", "wrap"]


# ---------------------------------------------------------------- hand-off (R3, L9)

def handoff_slips(params, ratios=RATIOS, phases=32, cycles=200):
    """Codes frozen at the count's worst residual (1/(128 N)) plus one DAC LSB, both signs,
    injection every cycle from phases across the middle half of the period (|e| <= T/4): slips,
    and the least margin P_max - drift of the side the drift pushes against (seconds)."""
    pl = Plant(params, sigma_e=0.0)
    t_ref = pl.t_ref
    lsb = max(pl.dac_gain(b) / pl.band_freq(b, 512) for b in range(16))
    total, margin = 0, math.inf
    for n in ratios:
        f0 = n / t_ref
        T = 1.0 / f0
        grid = np.linspace(-T / 2, T / 2, 721)
        pv = np.array([pl.pull(x, f0) for x in grid])
        for sign in (-1, 1):
            d = sign * (1.0 / (128 * n) + lsb)
            f = f0 * (1 + d)
            drift = t_ref * (f - f0) / f
            margin = min(margin, (pv.max() if drift < 0 else -pv.min()) - abs(drift))
            for i in range(phases):
                e = (i / (phases - 1) - 0.5) * T / 2
                prev = e
                for _ in range(cycles):
                    e = wrap(e - pl.pull(e, f) - drift, 1.0 / f)
                    if abs(e - prev) > T / 2:
                        total += 1
                        break
                    prev = e
    return {"slips": total, "margin_s": margin}

"""The controller as a bus sees it: sib_ctrl's both clock domains on the logic bench's time
schedule, with the phase-domain plant, one APB transfer at a time."""

# Time is in integer picoseconds, on the schedule of tests/cases/harness.py: rising reference
# edges at 1500 + 4000 k, falling at 3500 + 4000 k; the plant steps 200 ps before each rising
# edge on the outputs held then, and its early, q, f, g are driven 150 ps after it; pclk
# (100 MHz) rises at 1300 + 10000 j; div toggles at the plant's divider period from 1300 ps.
# The reference domain is model/ctrl.py's Ctrl; this file adds sib_regs' pclk side (every
# register, the start request's acknowledge, the status snapshot's request/acknowledge, the
# sticky flags and lk_hold) and sib_refwatch. An APB transfer takes the pclk edges of
# tests/cases/apb.py: setup on the first falling edge after the bus is free, access on the
# next, the write committed by the rising edge between (its time is the transfer's time), the
# read data taken in the access phase. Events at one instant run in a fixed order: pclk,
# then the reference's, then div's; the two domains' edges never meet on this schedule and
# div meets them only by chance, where the watchdog's flag does not move while the reference
# runs (a div period of the bands at N = 13..19 always holds a reference edge).

import hashlib
import subprocess
from pathlib import Path

from model import ctrl, params, plant, regs

T_REF = 4000            # ps, 250 MHz
T_PCLK = 10000          # ps, 100 MHz
PCLK0 = 1300            # first rising pclk edge
REF0 = 1500             # first rising reference edge
SAMPLE = 200            # outputs read this long before a rising edge
T_EARLY = 150           # plant outputs driven this long after it
RESET_CYCLES = 4        # rising edges with both resets low
SEED = 1                # the plant's noise
PHASE0_PS = 800         # the ring's starting phase against the first reference edge

SNAP_RST = {"locked": 0, "cal_done": 0, "cal_fail": 0, "rail": 0, "state": 0, "lol_cnt": 0,
            "band": 8, "trim": 32, "dac": 512, "count": 0, "locktime": 0, "kdac": 0,
            "slope": 256}
ID = 0x51B1
GAINMAX = 4096
ADDR = {name: a for name, (a, _) in regs.REGS.items()}


def reset_times():
    """presetn's and rst_n's release (ps), as tests/cases/harness.py's power_on: presetn at
    the RESET_CYCLES-th rising edge, rst_n 1000 ps after the first falling reference edge
    that lies in the first 2000 ps after a rising pclk edge."""
    t_preset = REF0 + (RESET_CYCLES - 1) * T_REF
    t = t_preset + T_REF // 2
    while (t - PCLK0) % T_PCLK >= T_REF // 2:
        t += T_REF
    return t_preset, t + 1000


def first_free():
    """The bus is free from here: power_on's last wait, the falling pclk edge after rst_n."""
    t_rst = reset_times()[1]
    t = PCLK0 + T_PCLK // 2
    while t <= t_rst:
        t += T_PCLK
    return t


def params_id(corner):
    """(sha-256 of model/params/<corner>.json, its first 12 hex digits; the git commit that
    last changed it, with -dirty if the copy differs, or 'unknown' without git)."""
    path = params.HERE / f"{corner}.json"
    sha = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
    root = Path(__file__).resolve().parent.parent
    try:
        rel = str(path.relative_to(root))
        c = subprocess.run(["git", "log", "-1", "--format=%h", "--", rel], cwd=root,
                           capture_output=True, text=True, timeout=20)
        d = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", rel], cwd=root,
                           capture_output=True, timeout=20)
        commit = c.stdout.strip() if c.returncode == 0 and c.stdout.strip() else "unknown"
        if commit != "unknown" and d.returncode != 0:
            commit += "-dirty"
    except (OSError, subprocess.SubprocessError, ValueError):
        commit = "unknown"
    return sha, commit


class PclkRegs:
    """sib_regs' pclk side, every flop, and its prdata."""

    def __init__(self):
        self.p = dict(ctrl.Ctrl.PCLK_RESET)  # enable ... start_req, the c_* registers
        self.start_ack_p = self.sack_s1 = 0  # u_sack
        self.sreq_p = self.sreq_s1 = 0       # u_sreq
        self.lost_p = self.lost_s1 = 0       # u_lost
        self.sseen = 0
        self.snap_p = dict(SNAP_RST)
        self.lol_st = self.rlost_st = self.lol_seen = self.lost_pd = self.lk_hold = 0

    def prdata(self, addr):
        p, s = self.p, self.snap_p
        if addr == ADDR["ID"]:
            return ID
        if addr == ADDR["CTRL"]:
            return (p["slope"] << 6 | p["bg"] << 5 | p["dither"] << 4 | p["manual"] << 3
                    | p["autor"] << 2 | (p["start_req"] | self.start_ack_p) << 1 | p["enable"])
        if addr == ADDR["RATIO"]:
            return p["ratio"]
        if addr == ADDR["STATUS"]:
            locked = int(s["locked"] and not self.lost_p and not self.lk_hold)
            return (s["state"] << 8 | self.lost_p << 6 | s["rail"] << 5 | self.rlost_st << 4
                    | self.lol_st << 3 | s["cal_fail"] << 2 | s["cal_done"] << 1 | locked)
        if addr == ADDR["BAND"]:
            return s["band"] << 8 | p["band"]
        if addr == ADDR["DAC"]:
            return p["dac"]
        if addr == ADDR["GAIN"]:
            return p["gain"]
        if addr == ADDR["STROBE"]:
            return s["trim"] << 8 | p["strobe"]
        if addr == ADDR["COUNT"]:
            return s["count"]
        if addr == ADDR["LOCKTIME"]:
            return s["locktime"]
        if addr == ADDR["GAINPRE"]:
            return p["gainpre"]
        if addr == ADDR["TIMING"]:
            return p["settle"] << 12 | p["sync"] << 8 | p["gear"]
        if addr == ADDR["DACNOW"]:
            return s["dac"]
        if addr == ADDR["KDAC"]:
            return s["kdac"]
        if addr == ADDR["SLOPE"]:
            return s["slope"]
        return 0

    def posedge(self, wr, start_ack, sreq, snap_r, lost):
        """A rising pclk edge with presetn high: wr is (addr, data) or None; start_ack, sreq,
        snap_r and lost are the other domains' flops before the edge."""
        p = dict(self.p)
        if self.start_ack_p:
            p["start_req"] = 0
        if wr is not None:
            a, v = wr
            wclamp = min(v, GAINMAX) & 0x3FFF
            if a == ADDR["CTRL"]:
                p.update(enable=v & 1, autor=v >> 2 & 1, manual=v >> 3 & 1, dither=v >> 4 & 1,
                         bg=v >> 5 & 1, slope=v >> 6 & 1)
                if v >> 1 & 1 and not self.p["start_req"] and not self.start_ack_p:
                    p["start_req"] = 1
            elif a == ADDR["RATIO"]:
                p["ratio"] = max(v & 31, 8)
            elif a == ADDR["BAND"]:
                p["band"] = v & 15
            elif a == ADDR["DAC"]:
                p["dac"] = v & 0x3FF
            elif a == ADDR["GAIN"]:
                p["gain"] = wclamp
            elif a == ADDR["STROBE"]:
                p["strobe"] = v & 63
            elif a == ADDR["GAINPRE"]:
                p["gainpre"] = wclamp
            elif a == ADDR["TIMING"]:
                p.update(gear=v & 0xFF, sync=v >> 8 & 15, settle=v >> 12 & 15)
        s = self.snap_p
        lol_st, rlost_st = self.lol_st, self.rlost_st
        if wr is not None and wr[0] == ADDR["STATUS"]:
            if wr[1] >> 3 & 1:
                lol_st = 0
            if wr[1] >> 4 & 1:
                rlost_st = 0
        rise = self.lost_p and not self.lost_pd
        if s["lol_cnt"] != self.lol_seen or rise:
            lol_st = 1
        if rise:
            rlost_st = 1
        if self.lost_p:
            lk_hold = 1
        elif not s["locked"]:
            lk_hold = 0
        else:
            lk_hold = self.lk_hold
        snap_p, sseen = s, self.sseen
        if self.sreq_p != self.sseen:
            snap_p, sseen = dict(snap_r), self.sreq_p
        # commit: two-flop synchronisers shift, then every register at once
        self.start_ack_p, self.sack_s1 = self.sack_s1, start_ack
        self.sreq_p, self.sreq_s1 = self.sreq_s1, sreq
        lost_p_old = self.lost_p
        self.lost_p, self.lost_s1 = self.lost_s1, lost
        self.lost_pd = lost_p_old
        self.lol_seen = s["lol_cnt"]
        self.lol_st, self.rlost_st, self.lk_hold = lol_st, rlost_st, lk_hold
        self.snap_p, self.sseen = snap_p, sseen
        self.p.clear()
        self.p.update(p)   # the same dict object: the reference domain reads it


class RefWatch:
    """sib_refwatch: the reference's Gray code, and the div domain's flag."""

    def __init__(self):
        self.a = self.b = 0                     # reference domain (rst_ref_n)
        self.rst_s1 = self.rst_div_n = 0        # div domain's reset synchroniser (rst_n)
        self.g1 = 0                             # {a, b} on the rising div edge
        self.c_s1 = self.c_q = 0                # u_ctl: {arm, ack}
        self.gp = 0                             # g1 one div period earlier, on the falling edge
        self.lost = 0

    def ref_rise(self):
        self.a = ((self.a & 1) << 1) | (~self.a >> 1 & 1)   # 00 01 11 10

    def ref_fall(self):
        self.b ^= 1

    def div_rise(self, rst_n, arm, ack):
        if not rst_n:
            self.reset_div()
            return
        if self.rst_div_n:
            self.g1 = (self.a << 1) | self.b
            self.c_q, self.c_s1 = self.c_s1, (arm << 1) | ack
        self.rst_div_n, self.rst_s1 = self.rst_s1, 1

    def div_fall(self):
        """The compare and the flag, on the falling div edge."""
        if self.rst_div_n:
            arm_s, ack_s = self.c_q >> 1 & 1, self.c_q & 1
            change = self.g1 != self.gp
            if arm_s and not change:
                self.lost = 1
            elif ack_s and change:
                self.lost = 0
            self.gp = self.g1

    def reset_div(self):
        """rst_n low: everything in the div domain is cleared at once."""
        self.rst_s1 = self.rst_div_n = 0
        self.g1 = self.c_s1 = self.c_q = self.gp = self.lost = 0


class Soc:
    """sib_ctrl around the plant, from power-on, on the harness's schedule."""

    def __init__(self, corner="tt", seed=SEED, phase0_ps=PHASE0_PS, band_scale=1.0,
                 ref_stop_ps=None):
        """band_scale (test option): the plant's band frequencies multiplied by it, a ring
        that runs slower or faster than the committed fit. ref_stop_ps (test option): the
        reference stops for good at the first plant sample at or after this time."""
        self.corner, self.seed, self.phase0_ps = corner, seed, phase0_ps
        self.band_scale, self.ref_stop_ps = float(band_scale), ref_stop_ps
        p = params.load(corner)
        if self.band_scale != 1.0:
            p = dict(p, band_lo_hz=[x * self.band_scale for x in p["band_lo_hz"]],
                     band_hi_hz=[x * self.band_scale for x in p["band_hi_hz"]])
        self.plant = plant.Plant(p, seed=seed, phase0=phase0_ps * 1e-12)
        self.regs = PclkRegs()
        self.ctrl = ctrl.Ctrl(pclk=self.regs.p)
        self.wd = RefWatch()
        self.sreq = self.sack_s1 = self.sack_r = 0
        self.snap_r = dict(SNAP_RST)
        self.inp = {"early": 0, "q": 0, "f": 0, "g": 0}   # the harness's rest values
        self.res = None
        self.t_preset, self.t_rstn = reset_times()
        self.presetn = self.rst_n = 0
        self.ref_running = True
        self.div_period = T_REF          # ps, or None while the ring is stopped
        self.div = 0
        # next time of each event stream
        self.k = 0                       # rising reference edges so far
        self.t_pclk = PCLK0
        self.t_sample = REF0 - SAMPLE
        self.t_rise = REF0
        self.t_drive = REF0 + T_EARLY
        self.t_fall = REF0 + T_REF // 2
        self.t_div = PCLK0               # the div loop's next action
        self.div_high_next = True        # that action: rise (start a period) or fall
        self.t_div_fall_len = 0
        self.now = 0                     # events before this time have run
        self.free = first_free()         # the bus is free from here
        self.wr = None                   # (addr, data) committed at the next pclk edge

    # ------------------------------------------------------------------ the reference side
    def snapshot(self):
        """sib_regs' st_* inputs now (the reference domain's flops before an edge)."""
        c = self.ctrl
        s = c.seq
        return {"locked": int(s.st == ctrl.S_LOCKED), "cal_done": s.cal_done,
                "cal_fail": int(s.st == ctrl.S_FAIL), "rail": c.trk.rail_lo | c.trk.rail_hi,
                "state": s.st & 15, "lol_cnt": s.lol_cnt, "band": c.o["band"],
                "trim": c.sc.trim, "dac": c.o["dac"], "count": c.cnt.p8,
                "locktime": s.locktime, "kdac": c.bs.kd & 0x1FFF, "slope": c.sl.g}

    def arm_ack(self):
        s = self.ctrl.seq
        return int((s.tracking or s.st == ctrl.S_PULL) and not s.ack), s.ack

    def _sample(self):
        self.ctrl.lost = self.wd.lost
        out = self.ctrl.out
        self.res = self.plant.cycle(out)

    def _rise(self):
        self.k += 1
        res = self.res
        if res is not None:
            p = res.get("div_period_s")
            if p is not None and p == p and p != float("inf") and p > 0:
                self.div_period = max(2, round(p * 1e12))
            else:
                self.div_period = None
        if not self.rst_n:
            return
        c = self.ctrl
        if c.rst_ref_n:
            # sib_regs' reference side, from the values before the edge
            st = self.snapshot()
            sseen = self.regs.sseen
            if self.sreq == self.sack_r:
                self.snap_r = st
                self.sreq ^= 1
            self.sack_r, self.sack_s1 = self.sack_s1, sseen
            self.wd.ref_rise()
        c.lost = self.wd.lost
        c.posedge(self.inp)

    def _drive(self):
        r = self.res
        if r is not None:
            self.inp = {"early": int(r["early"]), "q": int(r["q"]) & 0x3FF,
                        "f": int(r["f"]) & 0xFF, "g": int(r["g"]) & 0xFF}

    def _fall(self):
        if not self.rst_n:
            return
        if self.ctrl.rst_ref_n:
            self.wd.ref_fall()
        self.ctrl.negedge(self.inp)

    def _pclk(self):
        if not self.presetn:
            self.wr = None
            return
        c = self.ctrl
        self.regs.posedge(self.wr, c.start_ack if c.rst_ref_n else 0, self.sreq, self.snap_r,
                          self.wd.lost)
        self.wr = None

    def _div(self):
        """The harness's div loop: at a period's start div rises (the period read then), at
        its half it falls; with no period (ring stopped) it waits a reference period."""
        if self.div_high_next:
            p = self.div_period
            if p is None:
                self.t_div += T_REF
                return
            if not self.div:
                self.div = 1
                arm, ack = self.arm_ack()
                self.wd.div_rise(self.rst_n, arm, ack)
            self.div_high_next = False
            self.t_div_fall_len = p - p // 2
            self.t_div += p // 2
        else:
            if self.div:
                self.div = 0
                if self.rst_n:
                    self.wd.div_fall()
            self.div_high_next = True
            self.t_div += self.t_div_fall_len

    # ------------------------------------------------------------------ time
    def run_until(self, t_end):
        """Every event before t_end (ps)."""
        while True:
            if self.ref_running and self.ref_stop_ps is not None \
                    and self.t_sample >= self.ref_stop_ps and self.t_sample < t_end:
                self.ref_running = False
            cand = [(self.t_pclk, 0, self._pclk_step)]
            if self.presetn == 0:
                cand.append((self.t_preset, 1, self._release_preset))
            if self.rst_n == 0:
                cand.append((self.t_rstn, 1, self._release_rstn))
            if self.ref_running:
                cand += [(self.t_sample, 2, self._sample_step), (self.t_rise, 3, self._rise_step),
                         (self.t_drive, 4, self._drive_step), (self.t_fall, 5, self._fall_step)]
            cand.append((self.t_div, 6, self._div))
            t, _, fn = min(cand, key=lambda x: (x[0], x[1]))
            if t >= t_end:
                break
            self.now = t
            fn()
        self.now = t_end

    def _pclk_step(self):
        self._pclk()
        self.t_pclk += T_PCLK

    def _release_preset(self):
        self.presetn = 1
        self.t_preset = None

    def _release_rstn(self):
        self.rst_n = 1

    def _sample_step(self):
        self._sample()
        self.t_sample += T_REF

    def _rise_step(self):
        self._rise()
        self.t_rise += T_REF

    def _drive_step(self):
        self._drive()
        self.t_drive += T_REF

    def _fall_step(self):
        self._fall()
        self.t_fall += T_REF

    # ------------------------------------------------------------------ the bus
    def _commit_edge(self):
        """The rising pclk edge that commits a transfer begun when the bus is free."""
        f0 = self.free + 1
        f0 += (PCLK0 + T_PCLK // 2 - f0) % T_PCLK   # the first falling edge after `free`
        return f0 + T_PCLK + T_PCLK // 2

    def transfer(self, write, addr, data=0):
        """One APB transfer; returns (commit time ps, data read or written)."""
        if not 0 <= addr <= 0xFF or not 0 <= data <= 0xFFFF:
            raise ValueError("address or data out of range")
        t = self._commit_edge()
        self.run_until(t)               # through the access phase
        if write:
            self.wr = (addr, data)
            value = data
        else:
            value = self.regs.prdata(addr) if self.presetn else 0
        self.run_until(t + 1)           # the commit edge itself
        self.free = t + T_PCLK // 2     # psel falls on the next falling edge
        return t, value

    def write(self, addr, data):
        return self.transfer(True, addr, data)

    def read(self, addr):
        return self.transfer(False, addr)

    def idle(self, ns):
        """The bus idles for ns nanoseconds from when it is free; the model runs to there."""
        if ns < 0:
            raise ValueError("negative idle time")
        self.free += int(ns) * 1000
        self.run_until(self.free)
        return self.free

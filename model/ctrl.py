"""Cycle-exact Python mirror of rtl/sib_ctrl.sv: one class a module, names as in the RTL."""

# Each module has comb() for its always_comb/assign signals and posedge() (or negedge()) that
# computes every flop's next value from the current ones and then commits them all, as the
# RTL's non-blocking assignments do. Ctrl.cycle() runs one rising and one falling reference
# edge. The watchdog (sib_refwatch, clocked by `div`) is not mirrored here: `lost` is an input
# (0 unless the caller sets it; model/soc.py mirrors the watchdog), synchronised into the
# reference domain as in sib_ctrl. The status snapshot into pclk is not mirrored either:
# `status` shows the reference domain's values directly (model/soc.py mirrors sib_regs' pclk
# side and passes its registers in as `pclk`).

IDLE_IN = {"early": 0, "q": 1023, "f": 0, "g": 0}

S_IDLE, S_BIAS, S_MSYNC, S_SEARCH, S_OPEN, S_GEAR, S_CAL, S_LOCKCHK, S_LOCKED, S_HALT, \
    S_FAIL, S_REFLOST, S_PULL = range(13)
STATES = ("IDLE", "BIAS", "MSYNC", "SEARCH", "OPEN", "GEAR", "CAL", "LOCKCHK", "LOCKED", "HALT",
          "FAIL", "REFLOST", "PULL")
B_IDLE, B_GO, B_WAIT, B_DIV = range(4)
P_BAND, P_NEAR, P_DAC1, P_DAC2 = range(4)
Q_D1, Q_SCALE, Q_D2 = range(3)

GAINMAX = 4096


def phase8(x):
    """sib_count's phase8: x = f3..f0, m = f0 ? s-1 : 7-s (3 bits)."""
    s = (x & 1) + (x >> 1 & 1) + (x >> 2 & 1) + (x >> 3 & 1)
    return (s - 1) & 7 if x & 1 else (7 - s) & 7


def m_of(code):
    """Phase in eighths of a ring period from a captured code f[7:0]."""
    return phase8(code & 15)


def late_of(code):
    """f5.f4: the capture fell in the 3T/8 before a p0 edge (that edge is counted one later)."""
    return (code >> 5) & (code >> 4) & 1


def periods_x8(q, f_open, f_close):
    """Ring periods in the window in eighths, unwrapped (spice/sib_counter.sp's rule):
    n = (q + 1) mod 1024,  periods = n + (mg - mf)/8 + f5.f4|open - f5.f4|close."""
    n = (q + 1) % 1024
    return 8 * n + m_of(f_close) - m_of(f_open) + 8 * (late_of(f_open) - late_of(f_close))


def sat_inc(x, top):
    return x if x == top else x + 1


class Sync:
    """sib_sync: two flops; with NEG the second takes the falling edge."""

    def __init__(self, neg=False):
        self.neg = neg
        self.s1 = 0
        self.q = 0

    def reset(self):
        self.s1 = 0
        self.q = 0


class Count:
    """sib_count: the counter window (16 or 64 cycles) and the p8 read-out."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.t, self.w, self.busy, self.done = 0, 16, 0, 0
        self.cnt_en, self.cnt_clr = 0, 1
        self.mf, self.of, self.qn, self.mg, self.cg, self.p8 = 0, 0, 0, 0, 0, 0

    def posedge(self, start, long_win, q, f, g):
        p8_nx = ((self.qn << 3) + self.mg - self.mf + (self.of << 3) - (self.cg << 3)) & 0x1FFF
        t, w = self.t, self.w
        nx = {"done": 0}
        if not self.busy:
            if start:
                nx.update(busy=1, t=1, w=64 if long_win else 16, cnt_clr=0, cnt_en=1)
        else:
            nx["t"] = (t + 1) & 0x7F
            if t == 2:
                nx.update(mf=phase8(f & 15), of=(f >> 5) & (f >> 4) & 1)
            if t == w:
                nx["cnt_en"] = 0
            if t == ((w + 2) & 0x7F):
                nx.update(qn=(q + 1) & 0x3FF, mg=phase8(g & 15), cg=(g >> 5) & (g >> 4) & 1,
                          cnt_clr=1)
            if t == ((w + 3) & 0x7F):
                nx.update(p8=p8_nx, done=1, busy=0)
        self.__dict__.update(nx)


class BandSearch:
    """sib_bandsearch: band SAR, nearer of k and k+1, two secant DAC steps from the counted
    DAC gain, and the gain scale (divided during the second DAC window)."""

    KNOM = 95
    VTOL = 3
    KSC = 95 * 16

    def __init__(self):
        self.reset()

    def reset(self):
        self.bst, self.ph, self.q_sel, self.bitn, self.bsar, self.lo_v = B_IDLE, P_BAND, Q_D1, 0, 0, 0
        self.c_lo, self.c_hi, self.c512, self.dn, self.cerr, self.up = 0, 0x1FFF, 0, 512, 0x1FFF, 0
        self.kd, self.band, self.dac, self.done, self.ok, self.rail = 0, 8, 512, 0, 0, 0
        self.scale = 256
        # the divider
        self.q_busy, self.q_done, self.q_rem, self.q_q, self.q_i = 0, 0, 0, 0, 0

    def comb(self, ratio, cbusy):
        """cstart, busy and kdac: the outputs other blocks read."""
        self.cstart = int(self.bst == B_GO and not cbusy)
        self.busy = int(self.bst != B_IDLE)
        self.kdac = self.kd & 0x1FFF

    def posedge(self, start, ratio, cbusy, cdone, p8):
        M13, M14, M24 = 0x1FFF, 0x3FFF, 0xFFFFFF
        kd_half = (self.kd >> 1) & M13
        t8 = (ratio & 31) << 7
        pass_ = int(p8 <= t8)
        dst = (t8 - p8) & M13 if pass_ else (p8 - t8) & M13
        nearer = dst < self.cerr
        cstart = self.bst == B_GO and not cbusy

        pk_k = 0 if self.ph == P_NEAR else (self.band if pass_ else self.bsar)
        pk_lo = p8 if (self.ph == P_NEAR or pass_) else self.c_lo
        pk_hi = self.c_hi if (self.ph == P_NEAR or pass_) else p8
        if pk_k == 15 or pk_lo > t8 or ((t8 - pk_lo) & M13) <= ((pk_hi - t8) & M13):
            pk_band = pk_k
        else:
            pk_band = (pk_k + 1) & 15
        pk_c512 = pk_lo if pk_band == pk_k else pk_hi

        if self.dac > 512:
            kd_meas = (p8 - self.c512) & M14
        else:
            kd_meas = (self.c512 - p8) & M14
        kd_bad = (kd_meas >> 13 & 1) or kd_meas == 0
        q_off = 0x7FF if self.q_q >> 11 else self.q_q & 0x7FF
        d_up = self.dn + q_off
        d_neg = q_off > self.dn
        d_dn_lo = (self.dn - (q_off & 0x3FF)) & 0x3FF
        kdm_half = (kd_meas >> 1) & M13
        d_clamp = 0
        if self.up:
            d_new = d_up & 0x3FF
            if d_up > 1023:
                d_new, d_clamp = 1023, 1
        else:
            d_new = d_dn_lo
            if d_neg:
                d_new, d_clamp = 0, 1

        # the divider's start
        q_go = False
        q_sel_nx = self.q_sel
        q_dvd_in = ((self.cerr << 8) + kd_half) & M24
        q_nb_in = 11
        if self.bst == B_WAIT and cdone and self.ph == P_DAC1 and not kd_bad:
            q_go, q_sel_nx = True, Q_D1
            q_dvd_in = (((dst if nearer else self.cerr) << 8) + kdm_half) & M24
        elif self.bst == B_GO and self.ph == P_DAC2 and cstart:
            q_go, q_sel_nx = True, Q_SCALE
            q_dvd_in = (self.KSC * (ratio & 31) + kd_half) & M24
            q_nb_in = 16
        elif self.bst == B_WAIT and cdone and self.ph == P_DAC2:
            q_go, q_sel_nx = True, Q_D2
            q_dvd_in = (((dst if nearer else self.cerr) << 8) + kd_half) & M24

        nx = {"done": 0, "q_sel": q_sel_nx}
        if self.q_done and self.q_sel == Q_SCALE:
            nx["scale"] = self.q_q
        bst = self.bst
        if bst == B_IDLE:
            if start:
                nx.update(ph=P_BAND, bitn=3, bsar=0, lo_v=0, c_lo=0, c_hi=M13, ok=0, rail=0,
                          band=8, dac=512, bst=B_GO)
        elif bst == B_GO:
            if not cbusy:
                nx["bst"] = B_WAIT
        elif bst == B_WAIT:
            if cdone:
                if nearer:
                    nx.update(dn=self.dac, cerr=dst, up=pass_)
                ph = self.ph
                if ph in (P_BAND, P_NEAR):
                    if ph == P_BAND:
                        if pass_:
                            nx.update(bsar=self.band, c_lo=p8, lo_v=1)
                        else:
                            nx["c_hi"] = p8
                    if ph == P_BAND and self.bitn != 0:
                        nx["bitn"] = self.bitn - 1
                        nx["band"] = ((self.band if pass_ else self.bsar)
                                      | (1 << (self.bitn - 1))) & 15
                        nx["bst"] = B_GO
                    elif ph == P_BAND and not pass_ and self.bsar == 0 and not self.lo_v:
                        nx.update(band=0, ph=P_NEAR, bst=B_GO)
                    else:
                        up = int(pk_c512 <= t8)
                        nx.update(band=pk_band, c512=pk_c512, dn=512,
                                  cerr=(t8 - pk_c512) & M13 if up else (pk_c512 - t8) & M13,
                                  up=up, dac=768 if up else 256, ph=P_DAC1, bst=B_GO)
                elif ph == P_DAC1:
                    nx["kd"] = kd_meas
                    if kd_bad:
                        nx.update(ok=0, rail=0, done=1, bst=B_IDLE)
                    else:
                        nx["bst"] = B_DIV
                else:  # P_DAC2
                    nx["bst"] = B_DIV
        else:  # B_DIV: the secant step
            if self.q_done and self.q_sel != Q_SCALE:
                nx["dac"] = d_new
                if self.ph == P_DAC1:
                    nx.update(ph=P_DAC2, bst=B_GO)
                else:
                    bad = bool(d_clamp and self.cerr > self.VTOL)
                    nx.update(ok=int(not bad), rail=int(bad), done=1, bst=B_IDLE)

        # the divider: restoring, one quotient bit a cycle, saturating
        q = {"q_done": 0}
        if q_go:
            q.update(q_busy=1, q_rem=q_dvd_in, q_i=(q_nb_in - 1) & 31,
                     q_q=0xFFFF if q_dvd_in >= (self.kd << q_nb_in) else 0)
        elif self.q_busy:
            q_sub = self.kd << self.q_i
            if self.q_q != 0xFFFF and self.q_rem >= q_sub:
                q["q_rem"] = (self.q_rem - (q_sub & M24)) & M24
                q["q_q"] = self.q_q | (1 << (self.q_i & 15))
            if self.q_i == 0:
                q.update(q_busy=0, q_done=1)
            else:
                q["q_i"] = self.q_i - 1
        self.__dict__.update(nx)
        self.__dict__.update(q)


class StrobeCal:
    """sib_strobecal: skip plan, compared decisions, trim, dither from the LFSR: pairs +-m in
    acquisition, quads +(m+1) -m +m -(m+1) in lock (narrow), whose extremes +-DM are tagged."""

    SUB, NUPD, VOTE = 4, 7, 4
    NSKIP, PER = 3, 12  # cal: skipped pulses in a row, edges in the plan's period
    FB = 6              # cal: the trim's fraction bits
    CSTEP = 4           # cal: codes a coarse update moves (its compared decisions all agree)
    WGT = (18, 9, 6, 5, 4, 3, 2)  # cal: fine update k's weight, 1/64 code a count: about 1/(k g)
    DM = 8              # lock dither: m in 0..DM-1 (LFSR bits), extremes +-DM

    def __init__(self):
        self.reset()

    def reset(self):
        self.ph, self.started, self.n32, self.nblk, self.nearly = 0, 0, 0, 0, 0
        self.ni, self.nei, self.nupd, self.tacc = 0, 0, 0, 32 << self.FB
        self.kw, self.nrun, self.pdir = 0, 0, 0
        self.vote, self.lfsr = 0, 0xACE1
        self.dpos, self.mag, self.skip, self.cmp, self.strobe = 0, 0, 0, 0, 32
        self.ext, self.dec_ext = 0, 0
        self.dec_cmp, self.dec_skip, self.trim, self.converged, self.timeout = 0, 0, 32, 0, 0

    @staticmethod
    def lfsr_next(x):
        """x^16 + x^14 + x^13 + x^11 + 1, shifting left: the new bit is x15 ^ x13 ^ x12 ^ x10."""
        return ((x << 1) & 0xFFFF) | ((x >> 15 ^ x >> 13 ^ x >> 12 ^ x >> 10) & 1)

    def posedge(self, load, preset, cal, bg, dith_on, early_n, narrow=0):
        s4 = lambda v: ((v + 8) & 15) - 8  # noqa: E731  4-bit signed
        vote_nx = s4(self.vote + 1 if early_n else self.vote - 1)
        dith = dith_on
        neg = self.dpos & 1
        # narrow: +(m+1) at position 0, -(m+1) at position 3
        mag_x = self.mag + 1 if (narrow and self.dpos in (0, 3)) else self.mag
        skip_nx = cmp_nx = 0
        if cal:
            skip_nx = int(self.ph < self.NSKIP)
            cmp_nx = int(self.ph == self.NSKIP and self.started)
        elif bg:
            skip_nx = int(self.n32 == 31)
            cmp_nx = int(self.n32 == 0 and self.started)
        trim_cur = preset if load else self.trim
        if dith and not cmp_nx:
            s_sum = (trim_cur - mag_x if neg else trim_cur + mag_x) & 0x7F
        else:
            s_sum = trim_cur
        clip = s_sum >> 6 & 1
        extr = dith and not cmp_nx and narrow and not clip and mag_x == self.DM
        # update: the compared decisions' early count against the ordinary pulsed ones',
        # weighted WGT[k] / 64 code a count at the k-th fine update since the last coarse one;
        # coarse (CSTEP codes) when they all agree the same way as in the two updates before
        # and two updates are left after it
        upd = self.dec_cmp and cal and self.nblk == self.SUB - 1 and not self.converged
        ncmp = self.nearly + early_n
        diff = (self.PER - self.NSKIP - 1) * ncmp - self.nei
        dirn = int(ncmp != 0)
        unan = int(ncmp in (0, self.SUB))
        same = unan and self.nrun and dirn == self.pdir
        coarse = same and self.nrun >= 2 and self.nupd <= self.NUPD - 3
        if coarse:
            dw = (self.CSTEP << self.FB) * (1 if dirn else -1)
        else:
            dw = diff * self.WGT[min(self.kw, len(self.WGT) - 1)]
        half = 1 << (self.FB - 1)
        tacc_nx = min(max(self.tacc + dw, 0), (63 << self.FB) + half - 1)

        nx = {"skip": skip_nx, "cmp": cmp_nx, "dec_cmp": self.cmp, "dec_skip": self.skip,
              "strobe": (0 if neg else 63) if clip else s_sum & 63,
              "ext": (-1 if neg else 1) if extr else 0, "dec_ext": self.ext}
        if dith and not cmp_nx:
            nx["dpos"] = (self.dpos + 1) & 3
            if narrow and self.dpos == 3:  # a quad is complete
                nx["lfsr"] = self.lfsr_next(self.lfsr)
                nx["mag"] = self.lfsr & (self.DM - 1)
            elif neg and not narrow:       # a pair is complete
                nx["lfsr"] = self.lfsr_next(self.lfsr)
                nx["mag"] = 3 if (self.lfsr & 7) == 7 else self.lfsr & 7
        if cal:
            nx["ph"] = 0 if self.ph == self.PER - 1 else self.ph + 1
            if self.ph == 0:
                nx["started"] = 1
        elif bg:
            nx["n32"] = (self.n32 + 1) & 31
            if self.n32 == 31:
                nx["started"] = 1
        else:
            nx.update(ph=0, n32=0, started=0)
        if load:
            nx.update(trim=preset, tacc=(preset << self.FB))
        elif upd:
            nx.update(tacc=tacc_nx, trim=(tacc_nx + half) >> self.FB, pdir=dirn,
                      nrun=min(self.nrun + 1, 3) if same else unan,
                      kw=0 if coarse else min(self.kw + 1, 7))
        elif self.dec_cmp and bg:
            if vote_nx == -self.VOTE:
                nx.update(vote=0, trim=max(self.trim - 1, 0))
            elif vote_nx == self.VOTE:
                nx.update(vote=0, trim=min(self.trim + 1, 63))
            else:
                nx["vote"] = vote_nx
        if not cal:
            nx.update(nblk=0, nearly=0, ni=0, nei=0, nupd=0, converged=0, timeout=0, kw=0, nrun=0,
                      tacc=(nx.get("trim", self.trim) << self.FB))
        elif self.dec_cmp:
            if upd:
                nx.update(nblk=0, nearly=0, ni=0, nei=0, nupd=self.nupd + 1)
                if self.nupd == self.NUPD - 1:
                    nx["converged"] = 1
            else:
                nx.update(nblk=(self.nblk + 1) & 7, nearly=(self.nearly + early_n) & 7)
        elif not self.dec_skip and self.ni != 0x3F:
            nx.update(ni=self.ni + 1, nei=(self.nei + early_n) & 0x3F)
        self.__dict__.update(nx)


class Slope:
    """sib_slope: the decisions' slope at the narrow dither's extremes, as the gain's scale
    G = 1/E[s] (s = +1 when an extreme's decision goes its way, -1 when not): a sign-LMS
    G += 2^-k (1 - s G), k from K0 up one every NBLK updates to KMAX; G from 1 to GMAX; the
    applied scale g (8.8) takes G at the end of every NBLK updates."""

    FB = 16
    ONE = 1 << FB
    GMAX = 4 << FB
    K0, KMAX, NBLK = 4, 9, 64

    def __init__(self):
        self.reset()

    def reset(self):
        self.gacc, self.nupd, self.kg, self.g = self.ONE, 0, 0, 256

    def posedge(self, clr, upd, ext, early_n):
        if clr:
            self.reset()
            return
        if not (upd and ext):
            return
        agree = (ext > 0) == bool(early_n)
        d = self.ONE - self.gacc if agree else self.ONE + self.gacc
        gacc = min(max(self.gacc + (d >> (self.K0 + self.kg)), self.ONE), self.GMAX)
        if self.nupd == self.NBLK - 1:
            self.g = gacc >> (self.FB - 8)
            self.kg = min(self.kg + 1, self.KMAX - self.K0)
        self.nupd = (self.nupd + 1) % self.NBLK
        self.gacc = gacc


class Track:
    """sib_track: gears, gain scale, the saturating integrator whose top DW bits are the DAC."""

    def __init__(self, DW=10, FW=10):
        self.DW, self.FW = DW, FW
        self.AW = DW + FW
        self.GW = FW + 4
        self.full = (1 << self.AW) - 1
        self.reset()

    def reset(self):
        self.acc = 1 << (self.AW - 1)
        self.pipe = (0, 0, 0, 0)  # registered trk_s, step_pre, step_pre4, step_trk

    def scaled(self, g, scale):
        prod = g * scale
        return (1 << self.GW) - 1 if prod >> (self.GW + 8) else (prod >> 8) & ((1 << self.GW) - 1)

    def trk_s(self, gain_trk, slope):
        return min((gain_trk * slope) >> 8, (1 << self.GW) - 1)

    def step(self, gear, gain_pre, gain_trk, scale, slope=256):
        """The step that steady inputs give (the registered products once settled)."""
        trk_s = self.trk_s(gain_trk, slope)
        g_sel = gain_pre if gear == 0 else (gain_pre >> 2 if gear == 1 else trk_s)
        return self.scaled(g_sel, scale)

    def products(self, gain_pre, gain_trk, scale, slope=256):
        """The product registers' next values: slope reaches step_trk two edges later."""
        return (self.trk_s(gain_trk, slope), self.scaled(gain_pre, scale),
                self.scaled(gain_pre >> 2, scale), self.scaled(self.pipe[0], scale))

    def step_now(self, gear):
        """The step at this edge: the gear selects among the registered products."""
        return self.pipe[1] if gear == 0 else (self.pipe[2] if gear == 1 else self.pipe[3])

    def posedge(self, load, preset, en, early, step, pipe=None):
        if load:
            self.acc = (preset << self.FW) | (1 << (self.FW - 1))
        elif en:
            self.acc = max(self.acc - step, 0) if early else min(self.acc + step, self.full)
        if pipe is not None:
            self.pipe = pipe

    @property
    def dac(self):
        return self.acc >> self.FW

    @property
    def rail_lo(self):
        return int(self.acc == 0)

    @property
    def rail_hi(self):
        return int(self.acc == self.full)


class LockDet:
    """sib_lockdet: decisions, runs and a 64-cycle count in each window."""

    BAL_LOCK, RUN_LOCK, BAL_LOL, RUN_LOL, CTOL, NDMIN = 12, 16, 24, 48, 2, 32

    def __init__(self):
        self.reset()

    def reset(self):
        self.act, self.nd, self.ne, self.rl, self.rmax, self.last = 0, 0, 0, 0, 0, 0
        self.wdone, self.lock_ok, self.lol_bad = 0, 0, 0

    def comb(self, run, cbusy):
        self.cstart = int(run and not self.act and not cbusy)

    def posedge(self, run, ratio, dec_v, early_n, cbusy, cdone, p8):
        cdiff = (p8 - ((ratio & 15) << 9)) & 0x1FFF
        cnt_ok = cdiff <= self.CTOL or cdiff >= 8192 - self.CTOL
        imb = abs(2 * self.ne - self.nd)
        rl_nx = (self.rl + 1) & 0xFF if (self.nd != 0 and early_n == self.last) else 1
        nx = {"wdone": 0}
        if self.cstart:
            nx.update(act=1, nd=0, ne=0, rl=0, rmax=0)
        elif self.act:
            if dec_v and self.nd != 0xFF:
                nx.update(nd=self.nd + 1, ne=(self.ne + early_n) & 0xFF, last=early_n, rl=rl_nx)
                if rl_nx > self.rmax:
                    nx["rmax"] = rl_nx
            if cdone:
                nx.update(act=0, wdone=1,
                          lock_ok=int(cnt_ok and imb <= 2 * self.BAL_LOCK
                                      and self.rmax <= self.RUN_LOCK and self.nd >= self.NDMIN),
                          lol_bad=int(not cnt_ok or imb > 2 * self.BAL_LOL
                                      or self.rmax >= self.RUN_LOL))
        self.__dict__.update(nx)


class Seq:
    """sib_seq: the start-up and relock sequencer."""

    MAXTRY, LOCKTRIES, TMO, HOLDOK = 3, 4, 4095, 4095
    PULL, PULLOFF, PULLMAX = 64, 5, 63   # pull-in: cycles, offset = scale >> PULLOFF, its top

    def __init__(self):
        self.reset()

    def reset(self):
        self.st, self.sync, self.bias_r, self.inj_r, self.manual_k = S_IDLE, 1, 0, 0, 0
        self.gear_k, self.sync_k, self.settle_k, self.ratio_k, self.band_k = 32, 8, 8, 16, 8
        self.dac_k, self.gain_k, self.gainpre_k, self.scale_k = 512, 121, 256, 256
        self.trim_ok, self.bias_ok, self.cyc, self.gcnt, self.tries = 0, 0, 0, 0, 0
        self.lchk, self.atime, self.hold, self.cal_done, self.bs_start = 0, 0, 0, 0, 0
        self.ack, self.lol_cnt, self.locktime, self.act_d, self.trk_act = 0, 0, 0, 0, 0

    # outputs that depend on the state only
    @property
    def tracking(self):
        return int(self.st in (S_OPEN, S_GEAR, S_CAL, S_LOCKCHK, S_LOCKED))

    @property
    def g1(self):
        return self.gear_k

    @property
    def g2(self):
        return self.gear_k if self.manual_k else (self.gear_k << 1) & 0x1FF

    @property
    def gear(self):
        if self.st == S_CAL:
            return 0  # the frequency error must follow the trim
        if not self.manual_k and self.st == S_LOCKCHK:
            return 0 if self.gcnt < self.g1 else 1  # then the DAC dithers between codes
        if not self.manual_k and self.st == S_LOCKED:
            return 2
        if self.gcnt < self.g1:
            return 0
        if self.gcnt < self.g2:
            return 1
        return 2

    def outputs(self, r, sc_dec_cmp):
        """sib_seq's assigns, given the reference-domain control levels r."""
        tracking = self.tracking
        return {
            "srch": int(self.st == S_SEARCH),
            "sc_cal": int(self.st == S_CAL),
            "sc_bg": int(self.st == S_LOCKED and r["bg"] and not self.manual_k),
            "narrow": int(self.st == S_LOCKED and not self.manual_k and r["slope"]),
            "dith_on": int(r["dither"] and tracking and self.st != S_CAL),  # cal: undithered
            "ld_run": int(self.st in (S_LOCKCHK, S_LOCKED)),
            "ld_dec": int(self.act_d and not sc_dec_cmp),
            "trk_load": int(not self.trk_act),
            "trk_en": int(self.trk_act and tracking and self.act_d and not sc_dec_cmp),
            "arm": int((tracking or self.st == S_PULL) and not self.ack),
            "gear": self.gear,
        }

    def comb(self, r, c, bs, sc, ld, trk_rail, lost_r, trk_en):
        """always_comb: every *_nx (returned as a dict) and sc_load."""
        st = self.st
        M = self.MAXTRY - 1
        nx = dict(st=st, sync=self.sync, bias_r=self.bias_r, inj_r=self.inj_r,
                  manual_k=self.manual_k, gear_k=self.gear_k, sync_k=self.sync_k,
                  settle_k=self.settle_k, ratio_k=self.ratio_k, band_k=self.band_k,
                  dac_k=self.dac_k, gain_k=self.gain_k, gainpre_k=self.gainpre_k,
                  scale_k=self.scale_k, trim_ok=self.trim_ok, bias_ok=self.bias_ok,
                  cyc=sat_inc(self.cyc, 0xFF),
                  gcnt=self.gcnt + 1 if (trk_en and self.gcnt != 0x1FF) else self.gcnt,
                  tries=self.tries, lchk=self.lchk, atime=sat_inc(self.atime, 0xFFF),
                  hold=self.hold, cal_done=self.cal_done, bs_start=0, ack=self.ack,
                  lol_cnt=self.lol_cnt,
                  locktime=self.locktime + 1 if (st != S_LOCKED and self.locktime != 0xFFFF)
                  else self.locktime)
        sc_load = 0
        sync_need = 1 if self.sync_k == 0 else self.sync_k

        if st == S_IDLE:
            nx.update(sync=1, bias_r=0, inj_r=0)
        elif st == S_BIAS:
            if self.cyc >= (((self.settle_k << 3) - 1) & 0xFF):
                nx.update(bias_ok=1, cyc=0)
                if self.manual_k:
                    nx["st"] = S_MSYNC
                else:
                    nx.update(st=S_SEARCH, bs_start=1, atime=0)
        elif st == S_MSYNC:
            if ((self.cyc + 1) & 0xFF) >= sync_need:
                nx.update(sync=0, inj_r=1, gcnt=0, st=S_GEAR)
        elif st == S_SEARCH:
            if bs.done:
                if bs.ok:
                    off = min(bs.scale >> self.PULLOFF, self.PULLMAX)
                    nx.update(band_k=bs.band, dac_k=min(bs.dac + off, 1023), scale_k=bs.scale,
                              inj_r=1, cyc=0, gcnt=0, st=S_PULL)
                elif bs.rail or self.tries == M:
                    nx["st"] = S_FAIL
                else:
                    nx.update(tries=self.tries + 1, bs_start=1, atime=0)
        elif st == S_PULL:
            if self.cyc + 1 >= self.PULL:
                nx.update(dac_k=bs.dac, cyc=0, gcnt=0, st=S_OPEN)
        elif st == S_OPEN:
            if ((self.cyc + 1) & 0xFF) >= sync_need:
                nx.update(sync=0, st=S_GEAR)
                if self.trim_ok and not self.manual_k:  # a relock: on to the lock check
                    nx.update(st=S_LOCKCHK, lchk=0)
        elif st == S_GEAR:
            if self.gcnt >= self.g1:
                nx["cyc"] = 0
                nx["st"] = S_LOCKCHK if (self.manual_k or self.trim_ok) else S_CAL
                nx["lchk"] = 0
        elif st == S_CAL:
            if sc.converged:
                nx.update(trim_ok=1, lchk=0, gcnt=0, st=S_LOCKCHK)
            elif sc.timeout:
                nx["st"] = S_FAIL
        elif st == S_LOCKCHK:
            if ld.wdone:
                if ld.lock_ok:
                    nx.update(st=S_LOCKED, cal_done=int(not self.manual_k), hold=0)
                elif self.lchk == self.LOCKTRIES - 1:
                    nx["lchk"] = 0
                    if not self.manual_k:
                        nx["st"] = S_FAIL
                else:
                    nx["lchk"] = self.lchk + 1
        elif st == S_LOCKED:
            nx["hold"] = sat_inc(self.hold, 0xFFF)
            if self.hold == self.HOLDOK:
                nx["tries"] = 0
            if (ld.wdone and ld.lol_bad) or trk_rail:
                nx["lol_cnt"] = (self.lol_cnt + 1) & 3
                nx["lchk"] = 0
                if self.manual_k:
                    nx["st"] = S_LOCKCHK
                elif r["autor"]:
                    nx["st"] = S_FAIL
                else:
                    nx.update(st=S_HALT, inj_r=0, sync=1)
        elif st in (S_HALT, S_FAIL):
            nx.update(inj_r=0, sync=1)
        elif st == S_REFLOST:
            nx.update(inj_r=0, sync=1, ack=1)
            if self.ack and not lost_r:
                nx.update(ack=0, cyc=0, tries=0)  # trim kept
                if self.manual_k:
                    nx["st"] = S_MSYNC
                else:
                    nx.update(st=S_SEARCH, bs_start=1, atime=0)
        else:
            nx.update(st=S_IDLE, inj_r=0, sync=1)

        if (nx["st"] == S_FAIL and st != S_FAIL and not (st == S_SEARCH and bs.rail)
                and self.tries != M):
            nx.update(tries=self.tries + 1, st=S_SEARCH, bs_start=1, atime=0, inj_r=0, sync=1,
                      cal_done=0)
        if nx["st"] in (S_FAIL, S_SEARCH):
            nx.update(inj_r=0, sync=1)
        if (not self.manual_k and self.atime == self.TMO
                and st in (S_SEARCH, S_PULL, S_OPEN, S_GEAR, S_CAL, S_LOCKCHK)):
            nx.update(inj_r=0, sync=1)
            if self.tries == M:
                nx["st"] = S_FAIL
            else:
                nx.update(tries=self.tries + 1, st=S_SEARCH, bs_start=1, atime=0)
        if lost_r and st not in (S_IDLE, S_REFLOST):
            nx.update(st=S_REFLOST, inj_r=0)
            if st == S_LOCKED:
                nx["lol_cnt"] = (self.lol_cnt + 1) & 3
        if r["enable"] and r["start"]:
            nx.update(manual_k=r["manual"], ratio_k=c["ratio"], band_k=c["band"],
                      dac_k=c["dac"], gain_k=c["gain"], gainpre_k=c["gainpre"],
                      gear_k=c["gear"], sync_k=c["sync"], settle_k=c["settle"], scale_k=256,
                      tries=0, cal_done=0, locktime=0, ack=0, bias_r=1, inj_r=0, sync=1,
                      cyc=0, gcnt=0, atime=0)
            if r["manual"] or not self.trim_ok:
                sc_load = 1
            if r["manual"]:
                nx["trim_ok"] = 0
            if not (self.bias_ok or c["settle"] == 0):
                nx["st"] = S_BIAS
            elif not r["manual"]:
                nx.update(bias_ok=1, st=S_SEARCH, bs_start=1)
            else:
                nx["bias_ok"] = 1
                if c["sync"] <= 1:
                    nx.update(sync=0, inj_r=1, st=S_GEAR)
                else:
                    nx.update(cyc=1, st=S_MSYNC)
        if not r["enable"]:
            nx.update(st=S_IDLE, bias_r=0, inj_r=0, sync=1, bias_ok=0, trim_ok=0, ack=0)
        return nx, sc_load

    def posedge(self, nx):
        act_d, trk_act = self.inj_r, self.tracking
        self.__dict__.update(nx)
        self.act_d, self.trk_act = act_d, trk_act


class Ctrl:
    """sib_ctrl: the controller, one reference cycle a call (the contract's mirror)."""

    PCLK_RESET = {"enable": 0, "autor": 1, "manual": 0, "dither": 1, "bg": 1, "slope": 1,
                  "start_req": 0,
                  "ratio": 16, "band": 8, "dac": 512, "strobe": 16, "gain": 121,
                  "gainpre": 256, "gear": 32, "sync": 8, "settle": 8}
    OUT_RESET = {"bias_en": 0, "inj_q": 0, "cnt_en": 0, "cnt_clr": 1, "ratio": 16, "band": 8,
                 "strobe": 32, "dac": 512}

    def __init__(self, regs: dict | None = None, pclk: dict | None = None):
        """regs: register writes before the first reference edge after reset, {NAME: word}
        in model/regs.py's names (CTRL, RATIO, GAIN, ...), applied in order; a CTRL word
        with start set requests the start as the RTL's register block does.
        pclk: sib_regs' pclk-domain registers (PCLK_RESET's keys) kept by the caller, who
        then also clears start_req as sib_regs does; without it the mirror keeps its own and
        clears start_req at the reference edge that acknowledges it."""
        self.own_pclk = pclk is None
        self.p = dict(self.PCLK_RESET) if pclk is None else pclk  # sib_regs' pclk registers
        self.u_lost = Sync()                 # sib_ctrl's u_lost: the watchdog's flag into refclk
        self.rst_ref_n = 0
        self.u_rst = Sync(neg=True)
        self.u_ctl = Sync(neg=True)          # {enable, autor, manual, dither, bg, slope, start_req}
        self.start_ack = 0
        self.early_n = 0
        self.o = dict(self.OUT_RESET)        # falling-edge output registers
        self.seq, self.cnt, self.bs = Seq(), Count(), BandSearch()
        self.sc, self.trk, self.ld, self.sl = StrobeCal(), Track(), LockDet(), Slope()
        self.inp = dict(IDLE_IN)             # inputs held since the last falling edge
        self.lost = 0
        self.lol_seen = 0
        self.lol_sticky = 0
        for name, value in (regs or {}).items():
            self.write(name, value)

    # ------------------------------------------------------------------ registers (pclk)
    def write(self, name, v):
        """An APB write as sib_regs takes it (clamps included)."""
        p = self.p
        if name == "CTRL":
            p.update(enable=v & 1, autor=v >> 2 & 1, manual=v >> 3 & 1, dither=v >> 4 & 1,
                     bg=v >> 5 & 1, slope=v >> 6 & 1)
            if v >> 1 & 1 and not p["start_req"]:
                p["start_req"] = 1
        elif name == "RATIO":
            p["ratio"] = max(v & 31, 8)
        elif name == "BAND":
            p["band"] = v & 15
        elif name == "DAC":
            p["dac"] = v & 0x3FF
        elif name == "GAIN":
            p["gain"] = min(v & 0xFFFF, GAINMAX)
        elif name == "GAINPRE":
            p["gainpre"] = min(v & 0xFFFF, GAINMAX)
        elif name == "STROBE":
            p["strobe"] = v & 63
        elif name == "TIMING":
            p.update(gear=v & 0xFF, sync=v >> 8 & 15, settle=v >> 12 & 15)
        elif name == "STATUS":
            if v >> 3 & 1:
                self.lol_sticky = 0

    # ------------------------------------------------------------------ the reference domain
    def r(self):
        q = self.u_ctl.q
        return {"enable": q >> 6 & 1, "autor": q >> 5 & 1, "manual": q >> 4 & 1,
                "dither": q >> 3 & 1, "bg": q >> 2 & 1, "slope": q >> 1 & 1,
                "start": int((q & 1) and not self.start_ack)}

    def posedge(self, inp):
        p = self.p
        ctl_d = (p["enable"] << 6 | p["autor"] << 5 | p["manual"] << 4 | p["dither"] << 3
                 | p["bg"] << 2 | p["slope"] << 1 | p["start_req"])
        u_rst_s1, u_ctl_s1 = 1, ctl_d
        if self.rst_ref_n:
            seq, cnt, bs, sc, trk, ld = self.seq, self.cnt, self.bs, self.sc, self.trk, self.ld
            r = self.r()
            so = seq.outputs(r, sc.dec_cmp | sc.dec_skip)
            sl = self.sl
            step = trk.step_now(so["gear"])
            pipe = trk.products(seq.gainpre_k, seq.gain_k, seq.scale_k,
                                sl.g if r["slope"] else 256)
            trk_rail = trk.rail_lo | trk.rail_hi
            bs.comb(seq.ratio_k, cnt.busy)
            ld.comb(so["ld_run"], cnt.busy)
            cs_start = bs.cstart | ld.cstart
            lost_r = self.u_lost.q
            nx, sc_load = seq.comb(r, self.p, bs, sc, ld, trk_rail, lost_r, so["trk_en"])
            start_s = self.u_ctl.q & 1
            # every flop of the rising edge, from the values before it
            cnt_args = (cs_start, so["ld_run"], inp["q"], inp["f"], inp["g"])
            bs_args = (seq.bs_start, seq.ratio_k, cnt.busy, cnt.done, cnt.p8)
            ld_args = (so["ld_run"], seq.ratio_k, so["ld_dec"], self.early_n, cnt.busy,
                       cnt.done, cnt.p8)
            sc_args = (sc_load, self.p["strobe"], so["sc_cal"], so["sc_bg"], so["dith_on"],
                       self.early_n, so["narrow"])
            sl_args = (sc_load, so["narrow"] and so["trk_en"], sc.dec_ext, self.early_n)
            trk_args = (so["trk_load"], seq.dac_k, so["trk_en"], self.early_n, step, pipe)
            cnt.posedge(*cnt_args)
            bs.posedge(*bs_args)
            ld.posedge(*ld_args)
            sc.posedge(*sc_args)
            trk.posedge(*trk_args)
            sl.posedge(*sl_args)
            seq.posedge(nx)
            self.start_ack = start_s
            if self.own_pclk and self.start_ack and self.p["start_req"]:
                self.p["start_req"] = 0  # the request handshake has completed
            self.u_lost.q, self.u_lost.s1 = self.u_lost.s1, self.lost
            if seq.lol_cnt != self.lol_seen:
                self.lol_sticky = 1
            self.lol_seen = seq.lol_cnt
        self.u_rst.s1, self.u_ctl.s1 = u_rst_s1, u_ctl_s1

    def negedge(self, inp):
        if self.rst_ref_n:
            seq, cnt, bs, sc, trk = self.seq, self.cnt, self.bs, self.sc, self.trk
            srch = seq.st == S_SEARCH
            self.o = {"bias_en": seq.bias_r, "inj_q": int(seq.inj_r and not sc.skip),
                      "cnt_en": cnt.cnt_en, "cnt_clr": cnt.cnt_clr, "ratio": seq.ratio_k,
                      "band": bs.band if srch else seq.band_k, "strobe": sc.strobe,
                      "dac": bs.dac if srch else (trk.dac if seq.trk_act else seq.dac_k)}
            self.early_n = inp["early"]
        self.u_ctl.q = self.u_ctl.s1
        self.rst_ref_n, self.u_rst.q = self.u_rst.s1, self.u_rst.s1

    @property
    def out(self):
        """The outputs now (what the plant holds through the next cycle)."""
        o = self.o
        return {"bias_en": o["bias_en"], "inj_en": int(o["inj_q"] and not self.lost),
                "sync": self.seq.sync, "cnt_en": o["cnt_en"], "cnt_clr": o["cnt_clr"],
                "ratio": o["ratio"], "band": o["band"], "strobe": o["strobe"], "dac": o["dac"]}

    def cycle(self, inp: dict) -> dict:
        """One reference cycle: the rising edge (inputs held since the last falling edge),
        then the falling edge with `inp`, the plant's outputs of the cycle just run.
        Returns the outputs the plant holds through the next cycle."""
        inp = {k: int(inp.get(k, IDLE_IN[k])) for k in IDLE_IN}
        self.posedge(self.inp)
        self.negedge(inp)
        self.inp = inp
        return self.out

    @property
    def status(self) -> dict:
        s = self.seq
        return {"locked": int(s.st == S_LOCKED and not self.lost), "cal_done": s.cal_done,
                "cal_fail": int(s.st == S_FAIL), "lol": self.lol_sticky, "ref_lost": 0,
                "rail": self.trk.rail_lo | self.trk.rail_hi, "state": s.st,
                "locktime": s.locktime, "slope": self.sl.g}

"""The analog blocks of siblingphase in the phase domain, one reference cycle a step."""

import math

import numpy as np

# Phase bookkeeping: phi is the ring's phase in ring periods at the zero-pull point of the
# current reference edge (t_k + zp); p0-p4 rising crossings sit at integer phi. Then
#   e = (round(phi) - phi) / f            edge time less (t_k + zp), within +-T/2
#   pull:      phi += P(e) * f            e <- e - P(e)
#   free run:  phi += f * T_ref           e[k+1] = e[k] - P - T_ref (f - N f_ref) / f


def wrap(x, period):
    """x into [-period/2, period/2)."""
    return (x + period / 2) % period - period / 2


def counter_bits(frac):
    """Phase cells f0..f7 captured at a ring phase `frac` (periods since the last p0 rising
    edge): p_k is high for the half period after its own rising edge at k/8."""
    ph8 = (frac % 1.0) * 8.0
    return sum(1 << k for k in range(8) if (ph8 - k) % 8.0 < 4.0)


def counter_eighths(fbits):
    """m of spice/sib_counter.sp: s = f0+f1+f2+f3, m = f0 ? s-1 : 7-s."""
    f = [(fbits >> k) & 1 for k in range(8)]
    s = f[0] + f[1] + f[2] + f[3]
    return s - 1 if f[0] else 7 - s


def counter_late(fbits):
    """f5.f4: the capture fell in the 3T/8 before a p0 edge (its count starts one edge later)."""
    return (fbits >> 5) & (fbits >> 4) & 1


def counter_periods(q, f_open, f_close):
    """The read rule: periods = n + (mg - mf)/8 + f5.f4|open - f5.f4|close, n = (q+1) mod 1024."""
    n = (q + 1) % 1024
    return (n + (counter_eighths(f_close) - counter_eighths(f_open)) / 8.0
            + counter_late(f_open) - counter_late(f_close))


class Plant:
    """The analog blocks in the phase domain, one reference cycle a step."""

    def __init__(self, params: dict, seed: int = 1, phase0: float = 0.0,
                 sigma_e: float | None = None, temp_ramp_c_per_us: float = 0.0):
        p = params
        self.p = p
        self.t_ref = 1.0 / p["f_ref_hz"]
        self.lo = np.asarray(p["band_lo_hz"], float)
        self.hi = np.asarray(p["band_hi_hz"], float)
        self.k_settle = float(p.get("settle_gain", 1.0))
        self.p_period = float(p["p_period_s"])
        self.p_e = np.asarray(p["p_e_s"], float)
        self.p_v = np.asarray(p["p_s"], float)
        self.p_de = float(self.p_e[1] - self.p_e[0])
        if not np.allclose(np.diff(self.p_e), self.p_de) or abs(len(self.p_e) * self.p_de - self.p_period) > 1e-3 * self.p_de:
            raise ValueError("p_e_s must be a uniform grid over one period")
        self.p_ext = np.concatenate([self.p_v, [self.p_v[0]]]).tolist()
        c = np.asarray(p.get("c_s", np.zeros(len(self.p_v))), float)
        self.c_ext = np.concatenate([c, [c[0]]]).tolist()
        self.zp = float(p["zero_pull_s"])
        self._thr = {}
        self.codes = np.asarray(p["strobe_codes"], float)
        self.delays = np.asarray(p["strobe_delay_s"], float)
        self.thr32 = float(p["threshold_code32_s"])
        self.sigma_e = float(p["sigma_e_s"]) if sigma_e is None else float(sigma_e)
        self.tau_bias = float(p["bias_settle_s"]) / math.log(100.0)
        self.temp_coeff = float(p["temp_coeff_per_c"])
        self.ramp = temp_ramp_c_per_us * 1e6          # degrees a second
        self.fmod = None                              # relative frequency offset f(t), for the bandwidth
        self.late_open = 0
        self.rng = np.random.default_rng(seed)
        self.t = 0.0
        self.t_bias = None                            # when bias_en rose
        f0 = float(p.get("fit_f_hz", self.band_freq(8, 512)))
        self.phi = -phase0 * f0                        # phase0: seconds of a ring period at the fit's code
        self.due = None                                # ring edge (integer phase) the window is due on
        self.gate = 0                                  # counter gate (cnt_en at the last edge)
        self.n_edges = 0
        self.theta_open = 0.0
        self.fbits = 0
        self.q = 1023
        self.last = {"f_hz": f0, "ratio": 16}
        self.pulled = 0

    # ---- blocks
    def band_freq(self, band, dac):
        """F(band, dac): the band curves (d = 0 and 1023) with a linear DAC, scaled by the
        settled/short-run ratio at the fit code."""
        b = int(band)
        d = min(max(int(dac), 0), 1023)
        return self.k_settle * (self.lo[b] + (self.hi[b] - self.lo[b]) * d / 1023.0)

    def dac_gain(self, band):
        """Hz per LSB in a band."""
        return self.k_settle * (self.hi[int(band)] - self.lo[int(band)]) / 1023.0

    def freq(self, out):
        """Free-running frequency now: band curves, bias settling, temperature ramp."""
        if not out.get("bias_en", 1) or self.t_bias is None:
            return 0.0
        s = 1.0 - math.exp(-(self.t - self.t_bias) / self.tau_bias)
        f = self.band_freq(out["band"], out["dac"]) * s * (1.0 + self.temp_coeff * self.ramp * self.t)
        return f * (1.0 + self.fmod(self.t)) if self.fmod else f

    def _table(self, tab, e, f):
        """A periodic table over the fit's ring period, scaled in time with the period 1/f
        (the same response in phase); linear between points."""
        r = 1.0 / (f * self.p_period)
        u = ((e / r - self.p_e[0]) % self.p_period) / self.p_de
        i = min(int(u), len(self.p_v) - 1)
        w = u - i
        return ((1.0 - w) * tab[i] + w * tab[i + 1]) * r

    def pull(self, e, f):
        """P(e): the phase shift a pulse gives an edge e after the zero-pull point."""
        return self._table(self.p_ext, e, f)

    def seen(self, e, f):
        """The crossing as the waveform shows it at a pulse (the detector and the loop bench's
        e[k] see this one), less the free-running edge e."""
        return self._table(self.c_ext, e, f)

    def e_thr(self, code):
        """The detector's threshold against the zero-pull point at a strobe code."""
        if code not in self._thr:
            d = np.interp(code, self.codes, self.delays) - np.interp(32, self.codes, self.delays)
            self._thr[code] = float(self.thr32 + d - self.zp)
        return self._thr[code]

    def error(self, f):
        return (round(self.phi) - self.phi) / f if f > 0 else float("nan")

    # ---- one reference cycle
    def cycle(self, out: dict) -> dict:
        """One reference cycle. `out`: the controller's outputs as held during this cycle,
        keys bias_en inj_en sync cnt_en cnt_clr ratio band strobe dac (ints).
        Returns {'early': 0|1, 'q': int, 'f': int, 'g': int, 'e_s': float, 'f_hz': float,
                 'pulse': bool, 'div_period_s': float}."""
        if out.get("bias_en", 1):
            if self.t_bias is None:
                self.t_bias = self.t
        else:
            self.t_bias = None
        n = int(out["ratio"])
        f = self.freq(out)
        pulse = False
        if f > 0:
            # divider: windows that closed without a reference edge, restart on sync
            if self.due is None:
                self.due = round(self.phi)
            while self.phi > self.due + 0.5:
                self.due += n
            if out.get("sync", 0):
                pulse = bool(out.get("inj_en", 0))
                self.due = round(self.phi) + n
            elif abs(self.phi - self.due) <= 0.5:
                pulse = bool(out.get("inj_en", 0))
                self.due += n
            # counter: capture at this edge when en changed; count edges while the gate is open
            theta = self.phi - self.zp * f                     # ring phase at the reference edge
            self._counter(out, theta)
            e_s = self.error(f)
            if pulse:
                e_s += self.seen(e_s, f)
                self.phi += self.pull(self.error(f), f) * f
                self.pulled += 1
        else:
            self._counter(out, self.phi)
            e_s = float("nan")
        if f > 0:
            x = wrap(e_s - self.e_thr(out["strobe"]) + self.sigma_e * self.rng.standard_normal(), 1.0 / f)
            early = int(x < 0)
        else:
            early = 0
        div_period = n / f if f > 0 else float("inf")
        res = {"early": early, "q": self.q, "f": self.fbits, "g": self.fbits, "e_s": e_s,
               "f_hz": f, "pulse": pulse, "div_period_s": div_period}
        self.phi += f * self.t_ref
        self.t += self.t_ref
        self.last = {"f_hz": f, "ratio": n}
        return res

    def _counter(self, out, theta):
        en = int(out.get("cnt_en", 0))
        if en != self.gate:
            self.fbits = counter_bits(theta)
            if en:
                self.theta_open = theta
                self.late_open = counter_late(self.fbits)
            else:
                edges = math.floor(theta) - math.floor(self.theta_open)
                cnt = edges - self.late_open + counter_late(self.fbits)
                self.q = (self.q + cnt) % 1024
            self.gate = en
        elif not en and out.get("cnt_clr", 0):
            self.q = 1023

    # ---- a stopped reference
    def advance(self, dt_s: float) -> None:
        """The reference is stopped for dt_s: the ring free-runs (no pulses, no decisions)."""
        f = self.last["f_hz"]
        self.phi += f * dt_s
        self.t += dt_s

    def restart(self, phase_s: float, runt_s: float = 0.0) -> None:
        """The reference comes back at a given phase against the ring, optionally after a runt.
        The next cycle's edge finds the ring edge phase_s after its zero-pull point; a runt
        (a short reference pulse runt_s before it) only restarts the pulse generator's latch
        and injects nothing here."""
        f = self.last["f_hz"]
        if f > 0:
            self.phi = round(self.phi) - phase_s * f

    # ---- the step comparison
    def free_settle(self, e0, band, dac, n, cycles):
        """The crossings seen with injection every cycle and codes held, from a seen crossing e0:
        e[k+1] = e[k] - P(e[k]) - T_ref (f - N f_ref)/f on the free-running edge."""
        f = self.band_freq(band, dac)
        drift = self.t_ref * (f - n / self.t_ref) / f
        e = float(e0)
        for _ in range(60):                               # the free-running edge behind e0
            e = e0 - self.seen(e, f)
        out = []
        for _ in range(cycles + 1):
            out.append(e + self.seen(e, f))
            e = wrap(e - self.pull(e, f) - drift, 1.0 / f)
        return np.array(out)

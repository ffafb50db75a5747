"""A stand-in for model/ctrl.py in the model's tests: preset codes, sync, tracking only."""

import numpy as np

F_REF = 250e6


def synthetic_params(beta=0.6, period=250e-12, lin=False, sigma_e=1e-12):
    """Parameters of known values: every band 3.0 .. 5.0 GHz at d = 0 .. 1023 shifted by band,
    P(e) = beta*e (lin) or a sine of slope beta, zero-pull point 60 ps, threshold on it."""
    e = period * (np.arange(64) / 64 - 0.5)
    p = beta * e if lin else beta * period / (2 * np.pi) * np.sin(2 * np.pi * e / period)
    lo = [3.0e9 + 0.1e9 * b for b in range(16)]
    hi = [v + 0.5e9 for v in lo]
    return {"generated": "tests/standin_ctrl.py", "command": "none", "commit": "none", "runs": "none",
            "f_ref_hz": F_REF, "band_lo_hz": lo, "band_hi_hz": hi, "settle_gain": 1.0,
            "fit_band": 8, "fit_dac": 512, "fit_f_hz": 4.0e9,
            "p_period_s": period, "p_e_s": e.tolist(), "p_s": p.tolist(),
            "zero_pull_s": 60e-12, "beta": beta, "strobe_codes": [0, 32, 63],
            "strobe_delay_s": [50e-12, 66e-12, 81.5e-12], "threshold_code32_s": 60e-12,
            "sigma_e_s": sigma_e, "bias_settle_s": 100e-9, "temp_coeff_per_c": -0.0008}


def preset(params, ratio):
    """The band and code nearest ratio x f_ref (what a band search would find)."""
    target = ratio * params["f_ref_hz"]
    best = None
    for b in range(16):
        lo, hi = params["band_lo_hz"][b], params["band_hi_hz"][b]
        if lo <= target <= hi:
            d = (target - lo) / (hi - lo) * 1023
            cand = (abs(d - 511.5), b, int(round(d)))
            best = min(best, cand) if best else cand
    return best[1], best[2]


class StandinCtrl:
    """Stand-in controller: bias, then sync on one edge, then injection and a bang-bang
    integrator on the DAC (gain in LSB a cycle); locked after LOCK_CYCLES balanced decisions."""
    BIAS_CYCLES = 64
    LOCK_CYCLES = 64

    def __init__(self, regs, params, gain=0.05, dac_offset=0):
        self.params = params
        self.gain = gain
        self.dac_offset = dac_offset
        self.status = {"locked": 0, "state": 0}
        self.write("RATIO", regs["RATIO"])
        self.k = 0

    def write(self, name, value):
        if name == "CTRL":
            return                                        # the RATIO write restarted already
        if name != "RATIO":
            raise KeyError(name)
        self.ratio = int(value)
        self.band, d = preset(self.params, self.ratio)
        self.acc = float(d + self.dac_offset)
        self.phase = "bias" if not hasattr(self, "phase") else "sync"
        self.n = 0
        self.hist = []
        self.status = {"locked": 0, "state": 1}

    def cycle(self, inp):
        out = {"bias_en": 1, "inj_en": 0, "sync": 0, "cnt_en": 0, "cnt_clr": 1, "ratio": self.ratio,
               "band": self.band, "strobe": 32, "dac": int(round(min(max(self.acc, 0), 1023)))}
        self.n += 1
        if self.phase == "bias":
            if self.n >= self.BIAS_CYCLES:
                self.phase, self.n = "sync", 0
        elif self.phase == "sync":
            out["sync"] = 1
            out["inj_en"] = 1
            self.phase, self.n = "track", 0
        else:
            out["inj_en"] = 1
            if self.n > 2:
                self.acc += -self.gain if inp["early"] else self.gain
                self.acc = min(max(self.acc, 0.0), 1023.0)
                out["dac"] = int(round(self.acc))
                self.hist.append(inp["early"])
                h = self.hist[-self.LOCK_CYCLES:]
                self.status = {"locked": int(len(h) == self.LOCK_CYCLES and abs(sum(h) - len(h) / 2) < 12),
                               "state": 2}
        return out

"""STUB plant for developing the logic bench until model/plant.py is merged; not a model of siblingphase."""

import math
import random

T_REF = 4e-9


def stub_params(corner="tt"):
    """Made-up numbers with the shape of the real ones (near-geometric bands, 10-bit DAC)."""
    scale = {"tt": 1.0, "ss": 0.82, "ff": 1.22}[corner]
    return {"f_ref": 250e6, "f_band0": 2.9e9 * scale, "band_step": 1.07, "dac_span": 0.12,
            "beta": 0.6, "p_max": 12e-12, "strobe_lsb": 0.5e-12, "strobe_mid": 32,
            "sigma_e": 0.5e-12}


class Plant:
    """The contract's Plant API on the stub's numbers."""

    def __init__(self, params, seed=1, phase0=0.0, sigma_e=None, temp_ramp_c_per_us=0.0):
        self.p = params
        self.rng = random.Random(seed)
        self.sigma_e = params["sigma_e"] if sigma_e is None else sigma_e
        self.x = phase0 * self.freq(8, 512)  # ring phase at the reference edge, in ring periods
        self.gate = False
        self.x_open = 0.0
        self.n = 0
        self.q = 1023
        self.fcode = 0
        self.t_ref = 1.0 / params["f_ref"]
        self.f_last = 0.0

    def freq(self, band, dac):
        p = self.p
        return p["f_band0"] * p["band_step"] ** band * (1 + p["dac_span"] * (dac / 1023 - 0.5))

    @staticmethod
    def code(x):
        """Phases p0..p7 at ring phase x (periods): p_k high while (x - k/8) mod 1 < 1/2."""
        return sum((((x - k / 8) % 1.0) < 0.5) << k for k in range(8))

    def cycle(self, out):
        p = self.p
        f = self.freq(out["band"], out["dac"]) if out["bias_en"] else 0.0
        ratio = max(out["ratio"], 1)
        if f <= 0:
            return {"early": 0, "q": self.q, "f": self.fcode, "g": self.fcode, "e_s": 0.0,
                    "f_hz": 0.0, "pulse": False, "div_period_s": float("inf")}
        e = (round(self.x) - self.x) / f
        pulse = bool(out["inj_en"]) and not out["sync"]
        if pulse:
            pull = max(-p["p_max"], min(p["p_max"], p["beta"] * e))
            self.x += pull * f
            e -= pull
        e_os = (out["strobe"] - p["strobe_mid"]) * p["strobe_lsb"]
        early = int(e + e_os + self.rng.gauss(0.0, self.sigma_e) < 0)
        # counter: the gate moves at this rising edge
        if out["cnt_clr"] and not self.gate:
            self.q = 1023
        if out["cnt_en"] and not self.gate:
            self.gate = True
            self.x_open = self.x
            self.fcode = self.code(self.x)
        elif not out["cnt_en"] and self.gate:
            self.gate = False
            c_o = int((self.x_open % 1.0) >= 5 / 8)
            c_c = int((self.x % 1.0) >= 5 / 8)
            n = math.floor(self.x) - math.floor(self.x_open) - c_o + c_c
            self.q = (n - 1) % 1024
            self.fcode = self.code(self.x)
        self.x += f * self.t_ref
        self.f_last = f
        return {"early": early, "q": self.q, "f": self.fcode, "g": self.fcode, "e_s": e,
                "f_hz": f, "pulse": pulse, "div_period_s": ratio / f}

    def advance(self, dt_s):
        self.x += self.f_last * dt_s

    def restart(self, phase_s, runt_s=0.0):
        pass

"""Cycle-exact Python mirror of rtl/sib_ctrl.sv: one method a module, names as in the RTL."""


def m_of(code):
    """Phase in eighths of a ring period from a captured code f[7:0]: m = f0 ? s-1 : 7-s."""
    f = [(code >> i) & 1 for i in range(8)]
    s = f[0] + f[1] + f[2] + f[3]
    return s - 1 if f[0] else 7 - s


def late_of(code):
    """f5.f4: the capture fell in the 3T/8 before a p0 edge (that edge is counted one later)."""
    return (code >> 5) & (code >> 4) & 1


def periods_x8(q, f_open, f_close):
    """Ring periods in the window, in eighths (spice/sib_counter.sp's rule):
    n = (q + 1) mod 1024,  periods = n + (mg - mf)/8 + f5.f4|open - f5.f4|close."""
    n = (q + 1) % 1024
    return 8 * n + m_of(f_close) - m_of(f_open) + 8 * (late_of(f_open) - late_of(f_close))


class Track:
    """sib_track: the saturating integrator whose top DW bits are the DAC code."""

    def __init__(self, DW=10, FW=10):
        self.DW, self.FW = DW, FW
        self.AW = DW + FW
        self.full = (1 << self.AW) - 1
        self.acc = 1 << (self.AW - 1)  # reset: mid-scale

    def reset(self):
        self.acc = 1 << (self.AW - 1)

    def posedge(self, load, preset, en, early, gain):
        if load:
            self.acc = (preset << self.FW) | (1 << (self.FW - 1))
        elif en:
            if early:
                self.acc = max(self.acc - gain, 0)
            else:
                self.acc = min(self.acc + gain, self.full)

    @property
    def dac(self):
        return self.acc >> self.FW

    @property
    def rail_lo(self):
        return int(self.acc == 0)

    @property
    def rail_hi(self):
        return int(self.acc == self.full)

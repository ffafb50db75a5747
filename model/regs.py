"""siblingphase's APB registers (rtl/sib_regs.sv): byte addresses, fields, reset values, access."""

# name: (address, {field: (lsb, width, reset, access)})
# access: rw read/write, ro read only, w1 write 1 to request (reads 1 while pending),
# w1c sticky, write 1 to clear.
REGS = {
    "ID":       (0x00, {"id":          (0, 16, 0x51B1, "ro")}),
    "CTRL":     (0x04, {"enable":      (0, 1, 0, "rw"),
                        "start":       (1, 1, 0, "w1"),
                        "autorelock":  (2, 1, 1, "rw"),
                        "manual":      (3, 1, 0, "rw"),
                        "dither":      (4, 1, 1, "rw"),
                        "bgtrim":      (5, 1, 1, "rw"),
                        "slope":       (6, 1, 1, "rw")}),
    "RATIO":    (0x08, {"ratio":       (0, 5, 16, "rw")}),       # writes below 8 read 8
    "STATUS":   (0x0C, {"locked":      (0, 1, 0, "ro"),
                        "cal_done":    (1, 1, 0, "ro"),
                        "cal_fail":    (2, 1, 0, "ro"),
                        "lol":         (3, 1, 0, "w1c"),
                        "ref_lost":    (4, 1, 0, "w1c"),
                        "rail":        (5, 1, 0, "ro"),
                        "ref_lost_now": (6, 1, 0, "ro"),
                        "state":       (8, 4, 0, "ro")}),
    "BAND":     (0x10, {"band":        (0, 4, 8, "rw"),
                        "band_now":    (8, 4, 8, "ro")}),
    "DAC":      (0x14, {"dac":         (0, 10, 512, "rw")}),
    "GAIN":     (0x18, {"gain":        (0, 14, 121, "rw")}),      # clamped to GAIN_MAX on write
    "STROBE":   (0x1C, {"strobe":      (0, 6, 16, "rw"),
                        "trim_now":    (8, 6, 32, "ro")}),
    "COUNT":    (0x20, {"count":       (0, 13, 0, "ro")}),
    "LOCKTIME": (0x24, {"locktime":    (0, 16, 0, "ro")}),
    "GAINPRE":  (0x28, {"gainpre":     (0, 14, 256, "rw")}),     # clamped to GAIN_MAX on write
    "TIMING":   (0x2C, {"gear":        (0, 8, 32, "rw"),
                        "sync":        (8, 4, 8, "rw"),
                        "settle":      (12, 4, 8, "rw")}),
    "DACNOW":   (0x30, {"dac_now":     (0, 10, 512, "ro")}),
    "KDAC":     (0x34, {"kdac":        (0, 13, 0, "ro")}),
    "SLOPE":    (0x38, {"slope":       (0, 11, 256, "ro")}),     # 8.8: 256 / the measured E[s]
}

GAIN_MAX = 4096      # GAIN and GAINPRE: accumulator LSBs a step (1024 = one DAC LSB)
RATIO_MIN = 8

# STATUS.state: the sequencer's state (rtl/sib_seq.sv)
STATES = {0: "IDLE", 1: "BIAS", 2: "MSYNC", 3: "SEARCH", 4: "OPEN", 5: "GEAR", 6: "CAL",
          7: "LOCKCHK", 8: "LOCKED", 9: "HALT", 10: "FAIL", 11: "REFLOST", 12: "PULL"}


def addr(name):
    return REGS[name][0]


def reset(name):
    """The register's reset value as read (fields of every access)."""
    return sum(r << lsb for lsb, _, r, _ in REGS[name][1].values())


def field(name, fld, value):
    """A field's value in a register word."""
    lsb, width, _, _ = REGS[name][1][fld]
    return (value >> lsb) & ((1 << width) - 1)


def word(name, **fields):
    """A register word from field values (fields not given are 0)."""
    v = 0
    for fld, x in fields.items():
        lsb, width, _, _ = REGS[name][1][fld]
        if x >> width:
            raise ValueError(f"{name}.{fld} = {x} does not fit {width} bits")
        v |= x << lsb
    return v

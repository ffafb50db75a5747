"""model/regs.py against rtl/sib_regs.sv: the same addresses and reset values."""
import re
from pathlib import Path

from model import regs

ROOT = Path(__file__).resolve().parent.parent

RTL = (ROOT / "rtl" / "sib_regs.sv").read_text()


def rtl_addresses():
    return {m.group(1): int(m.group(2), 16)
            for m in re.finditer(r"A_([A-Z]+)\s*=\s*8'h([0-9a-fA-F]+)", RTL)}


def test_addresses_match():
    assert rtl_addresses() == {name: a for name, (a, _) in regs.REGS.items()}


def test_writable_resets_match():
    # reset values of the pclk registers as sib_regs.sv writes them under !presetn
    block = RTL[RTL.index("if (!presetn) begin"):RTL.index("end else begin")]
    rst = {m.group(1): int(m.group(3), 10 if m.group(2) == "d" else 16)
           for m in re.finditer(r"(\w+)\s*<=\s*\d+'([dhb])([0-9a-fA-F]+);", block)}
    fields = {"enable": ("CTRL", "enable"), "autor": ("CTRL", "autorelock"),
              "manual": ("CTRL", "manual"), "dither": ("CTRL", "dither"),
              "bg": ("CTRL", "bgtrim"), "c_ratio": ("RATIO", "ratio"),
              "c_band": ("BAND", "band"), "c_dac": ("DAC", "dac"),
              "c_strobe": ("STROBE", "strobe"), "c_gain": ("GAIN", "gain"),
              "c_gainpre": ("GAINPRE", "gainpre"), "c_gear": ("TIMING", "gear"),
              "c_sync": ("TIMING", "sync"), "c_settle": ("TIMING", "settle")}
    for sig, (reg, fld) in fields.items():
        assert rst[sig] == regs.REGS[reg][1][fld][2], (sig, reg, fld)


def test_word_and_field():
    w = regs.word("TIMING", gear=32, sync=8, settle=8)
    assert w == regs.reset("TIMING") == 0x8820
    assert regs.field("STATUS", "state", 0x0B00) == 11

"""The phase-domain model's parameters: the committed files model/params/<corner>.json."""

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent / "params"
CORNERS = ("tt", "ss", "ff")
REQUIRED = ("generated", "command", "commit", "runs", "f_ref_hz", "band_lo_hz", "band_hi_hz",
            "p_period_s", "p_e_s", "p_s", "zero_pull_s", "beta", "strobe_codes", "strobe_delay_s",
            "threshold_code32_s", "sigma_e_s", "bias_settle_s", "temp_coeff_per_c")


def load(corner: str) -> dict:
    """The fitted parameters of one corner (written by `make model`)."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r} (one of {', '.join(CORNERS)})")
    path = HERE / f"{corner}.json"
    if not path.exists():
        raise FileNotFoundError(f"model/params/{corner}.json is missing: run `make model CORNER={corner}`")
    p = json.loads(path.read_text())
    missing = [k for k in REQUIRED if k not in p]
    if missing:
        raise ValueError(f"model/params/{corner}.json lacks {', '.join(missing)}")
    return p

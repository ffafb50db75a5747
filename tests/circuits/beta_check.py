#!/usr/bin/env python3
"""Injection strength on transistors at one corner against the committed model parameters."""

import sys

from benches import check, fit, ngrun
from benches.ngrun import BenchError
from model import params


def main():
    corner = ngrun.corner_name()
    committed = params.load(corner)
    base = check.settled_start()                 # as the blocks bench's check
    beta, x_ss, info = fit.beta_check(base, committed["beta_check_xc_s"])
    ref = committed["beta_check"]
    rel = abs(beta / ref - 1)
    print(f"beta_check = {beta:.4f}")
    print(f"beta_check_committed = {ref:.4f}")
    print(f"beta_check_rel = {rel:.4f}")
    if not rel <= fit.TOL["beta_rel"]:
        print(f"FAIL: beta {beta:.3f} differs from model/params/{corner}.json "
              f"({ref:.3f}) by {rel*100:.1f}% (tolerance {fit.TOL['beta_rel']*100:.0f}%)")
        return 1
    print("beta within the fit's tolerance")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, KeyError) as exc:
        print(f"FAIL: the check could not run: {exc}")
        sys.exit(1)

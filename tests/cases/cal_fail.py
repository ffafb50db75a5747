"""A ratio that no band reaches: the search ends in cal_fail, no lock, injection off."""

from tests.cases.harness import T_REF_PS, check, load_plant

SEARCH_US = 6.0     # the search and its bounded retries end well inside this


def unreached(plant):
    """A ratio of the divider's 8..31 outside every band at every DAC code (with a 5%
    margin), the farthest one; None if the bands reach them all."""
    f_ref = 1e12 / T_REF_PS
    f_lo = min(plant.band_freq(b, 0) for b in range(16))
    f_hi = max(plant.band_freq(b, 1023) for b in range(16))
    out = [n for n in range(8, 32) if n * f_ref < 0.95 * f_lo or n * f_ref > 1.05 * f_hi]
    return max(out, key=lambda n: max(f_lo / (n * f_ref), n * f_ref / f_hi)) if out else None


async def case_unreachable_ratio(b):
    plant = load_plant("tt", seed=11, phase0=0.7e-9)
    n = unreached(plant)
    check(n is not None, "every ratio 8..31 lies inside the bands at tt: no failing-calibration case")
    await b.power_on(plant)
    await b.start(n)
    seen_lock = False
    st = {}
    k0 = b.k
    while b.k - k0 < round(SEARCH_US * 1e6 / T_REF_PS):
        st = await b.status()
        seen_lock |= bool(st["locked"])
        if st["cal_fail"]:
            break
    check(st.get("cal_fail"), f"N={n}: no cal_fail within {SEARCH_US} us ({st})")
    check(not seen_lock, f"N={n}: locked was seen on the way")
    await b.wait_cycles(8)
    check(b.out["inj_en"] == 0, f"N={n}: injection on after cal_fail")
    st2 = await b.status()
    check(st2["cal_fail"] and not st2["locked"], f"N={n}: STATUS after cal_fail: {st2}")
    return f"N={n}: cal_fail after {(b.k - k0) * T_REF_PS / 1e6:.2f} us"

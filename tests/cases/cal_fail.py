"""A ratio that no band reaches: the search ends in cal_fail, no lock, injection off."""

from harness import T_REF_PS, check, load_plant

UNREACHED = 8       # 2 GHz: below band 0 at every corner
SEARCH_US = 6.0     # the search and its bounded retries end well inside this


async def case_unreachable_ratio(b):
    await b.power_on(load_plant("tt", seed=11, phase0=0.7e-9))
    await b.start(UNREACHED)
    seen_lock = False
    st = {}
    k0 = b.k
    while b.k - k0 < round(SEARCH_US * 1e6 / T_REF_PS):
        st = await b.status()
        seen_lock |= bool(st["locked"])
        if st["cal_fail"]:
            break
    check(st.get("cal_fail"), f"no cal_fail within {SEARCH_US} us ({st})")
    check(not seen_lock, "locked was seen on the way")
    await b.wait_cycles(8)
    check(b.out["inj_en"] == 0, "injection on after cal_fail")
    st2 = await b.status()
    check(st2["cal_fail"] and not st2["locked"], f"STATUS after cal_fail: {st2}")
    return f"cal_fail after {(b.k - k0) * T_REF_PS / 1e6:.2f} us"

"""The controller and the plant closed one reference cycle at a time."""

# Timing (the contract): at the falling edge of cycle k-1 the controller sees the plant's
# outputs of cycle k-1 and launches the codes that the plant holds through cycle k.

IDLE = {"early": 0, "q": 1023, "f": 0, "g": 0, "e_s": float("nan"), "f_hz": 0.0, "pulse": False,
        "div_period_s": float("inf")}

KEYS_OUT = ("bias_en", "inj_en", "sync", "cnt_en", "cnt_clr", "ratio", "band", "strobe", "dac")


def run(ctrl, plant, cycles, last=None, until=None, hook=None):
    """Run `cycles` reference cycles; returns the trace, a dict of lists (one entry a cycle):
    the plant's outputs, the codes it held, and the controller's status after the cycle.
    last: the plant's outputs before the first cycle (to go on from an earlier run);
    until(trace, k): stop after cycle k when true; hook(k, plant, ctrl): called before cycle k."""
    tr = {k: [] for k in list(IDLE) + list(KEYS_OUT) + ["locked", "state", "t"]}
    res = dict(IDLE) if last is None else last
    for k in range(cycles):
        if hook:
            hook(k, plant, ctrl)
        out = ctrl.cycle(res)
        t = plant.t
        res = plant.cycle(out)
        for key in IDLE:
            tr[key].append(res[key])
        for key in KEYS_OUT:
            tr[key].append(int(out[key]))
        st = getattr(ctrl, "status", {}) or {}
        tr["locked"].append(int(st.get("locked", 0)))
        tr["state"].append(st.get("state", 0))
        tr["t"].append(t)
        if until and until(tr, k):
            break
    tr["last"] = res
    return tr

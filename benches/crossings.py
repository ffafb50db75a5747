#!/usr/bin/env python3
"""Run block bench bodies at the specification's crossings (outside CI, once; doc/crossings.md).

    python3 -m benches.crossings ring_band finedac bias
    SIB_CROSSINGS=ss_cold,ff_rc12 SIB_JOBS=1 python3 -m benches.crossings ring_band

Crossings: slow and cold (ss models, 0 C, 0.665 V); fast and hot at 0.665 V (ff models,
105 C); capacitors and resistors against the transistors (ss with cap_scale = res_scale =
0.8, ff with 1.2, each at its own corner's supply and temperature). The corner header is
written here; everything else is benches/ngrun.py's. Prints one line a body and crossing.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import ngrun

CROSSINGS = {
    "ss_cold": ("ss", {"temp": 0, "vdd": 0.665}, {}),
    "ff_hot_lowv": ("ff", {"temp": 105, "vdd": 0.665}, {}),
    "ss_rc08": ("ss", {}, {"cap_scale": 0.8, "res_scale": 0.8}),
    "ff_rc12": ("ff", {}, {"cap_scale": 1.2, "res_scale": 1.2}),
}


def header_writer(base, over, params):
    def write(path, corner, extra=None):
        c = dict(ngrun.corner_table()[base])
        c.update(over)
        p = dict(c.get("params", {}))
        p.update(params)
        p.update(extra or {})
        lines = [f"* crossing of {base}: {over} {params} (written by benches/crossings.py)",
                 f".include {ngrun.PDK_ROOT / 'asap7' / 'models' / 'ngspice' / ngrun.MODELS[c['process']]}",
                 f".temp {c['temp']}", f".param vdd={c['vdd']}"]
        lines += [f".param {k}={v}" for k, v in p.items()]
        Path(path).write_text("\n".join(lines) + "\n")
    return write


def one(body, cross):
    base, over, params = CROSSINGS[cross]
    text = (ngrun.ROOT / "benches" / f"{body}.cir").read_text()
    try:
        figs, info = ngrun.run(f"{body}_x_{cross}", text, quiet=True)
    except ngrun.BenchError as exc:
        return body, cross, None, str(exc)
    return body, cross, figs, info


def main(bodies):
    # ngrun reads the corner from the environment and writes the header through
    # write_header: one process per crossing keeps the two apart
    if os.environ.get("SIB_CROSSING"):
        x = os.environ["SIB_CROSSING"]
        ngrun.write_header = header_writer(*CROSSINGS[x])
        for b in bodies:
            _, _, figs, info = one(b, x)
            if figs is None:
                print(f"{b} {x}: FAILED: {info}", flush=True)
                continue
            print(f"{b} {x}: {info['transistors']} transistors, {info['timepoints']} points, "
                  f"{info['cpu_s']:.0f} s CPU: "
                  + ", ".join(f"{k} = {v:.5g}" for k, v in figs.items() if not k.startswith("f_b")),
                  flush=True)
        return 0
    import subprocess

    def run_x(x):
        env = dict(os.environ, SIB_CROSSING=x, SIGNOFF_CORNER=CROSSINGS[x][0])
        r = subprocess.run([sys.executable, "-m", "benches.crossings"] + bodies, cwd=ngrun.ROOT, env=env,
                           capture_output=True, text=True)
        return r.stdout + r.stderr
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SIB_JOBS", "2"))) as ex:
        names = os.environ.get("SIB_CROSSINGS", ",".join(CROSSINGS)).split(",")
        for out in ex.map(run_x, names):
            print(out, end="", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["ring_band"]))

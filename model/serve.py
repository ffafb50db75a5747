"""The bus model (model/soc.py) as a line server on stdin/stdout, for the bring-up driver."""

# First line out: `sib-model key=value ...` (corner, parameters, seed, options, bus free time).
# Then one line in, one line out:
#   W addr data   ->  ok T data     a write committed at the rising pclk edge T (ps)
#   R addr        ->  ok T data     a read; data taken in the access phase before T
#   I ns          ->  ok T          the bus idles ns nanoseconds; T is when it is free again
#   Q             ->  (exit 0)
# Numbers in decimal or 0x hex; data out as 0x%04x. A line that cannot be read: `err text`.

import argparse
import sys

from model import soc

USAGE = "W addr data | R addr | I ns | Q"


def parse_int(text):
    return int(text, 0)


def hello(m, sha, commit):
    stop = "none" if m.ref_stop_ps is None else str(m.ref_stop_ps)
    return (f"sib-model corner={m.corner} params_sha={sha} params_commit={commit} "
            f"seed={m.seed} phase0_ps={m.phase0_ps} band_scale={m.band_scale:g} "
            f"ref_stop_ps={stop} t_ps={m.free}")


def serve(m, fin, fout, sha, commit):
    print(hello(m, sha, commit), file=fout, flush=True)
    for line in fin:
        w = line.split()
        try:
            if not w:
                raise ValueError("empty line")
            op = w[0]
            if op == "Q" and len(w) == 1:
                return 0
            if op == "W" and len(w) == 3:
                t, v = m.write(parse_int(w[1]), parse_int(w[2]))
                reply = f"ok {t} 0x{v:04x}"
            elif op == "R" and len(w) == 2:
                t, v = m.read(parse_int(w[1]))
                reply = f"ok {t} 0x{v:04x}"
            elif op == "I" and len(w) == 2:
                reply = f"ok {m.idle(parse_int(w[1]))}"
            else:
                raise ValueError(f"expected {USAGE}")
        except ValueError as exc:
            reply = f"err {exc}: {line.strip()!r}"
        print(reply, file=fout, flush=True)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="siblingphase's controller and plant as an APB "
                                 "target on stdin/stdout (" + USAGE + ")")
    ap.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    ap.add_argument("--seed", type=int, default=soc.SEED)
    ap.add_argument("--band-scale", type=float, default=1.0,
                    help="test option: the ring's band frequencies times this")
    ap.add_argument("--ref-stop-ns", type=int, default=None,
                    help="test option: the reference stops for good at this model time")
    a = ap.parse_args(argv)
    if a.band_scale <= 0:
        ap.error("--band-scale must be positive")
    stop = None if a.ref_stop_ns is None else a.ref_stop_ns * 1000
    m = soc.Soc(a.corner, seed=a.seed, band_scale=a.band_scale, ref_stop_ps=stop)
    sha, commit = soc.params_id(a.corner)
    return serve(m, sys.stdin, sys.stdout, sha, commit)


if __name__ == "__main__":
    sys.exit(main())

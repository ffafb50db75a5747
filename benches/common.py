"""What every bench family of sib_bench shares: its figures' print, the corner, the pool, the loop run's constants and the CPU count."""

import os
import threading
from concurrent.futures import ThreadPoolExecutor

from benches import cores, ngrun

ROOT = ngrun.ROOT
TOP = [ROOT / "spice" / "sib_ilcm.sp"]
RTL = ["rtl/sib_cosim.sv", "rtl/sib_ctrl.sv", "rtl/sib_regs.sv", "rtl/sib_refwatch.sv",
       "rtl/sib_seq.sv", "rtl/sib_count.sv", "rtl/sib_bandsearch.sv", "rtl/sib_strobecal.sv",
       "rtl/sib_track.sv", "rtl/sib_lockdet.sv", "rtl/sib_sync.sv", "rtl/sib_slope.sv"]

# The loop run (the plan's measurement definitions and design review R10, R11)
PREROLL = 8           # pre-roll gear's cycles: sync at edge 0, injection from edge 1
ZERO_CYCLES = 12      # the zero-step window (design review R10, DJ): edges PREROLL .. PREROLL + 12
STEP_EDGE = PREROLL + ZERO_CYCLES + 1   # the step's edge: the window's last edge (e[20], inside
                                        # its own pulse) still at the zero-step phase
AFTER = 40            # reference cycles after the step (e[0] .. e[40])
GAIN_PRE = 64         # pre-roll gear: 1/16 DAC LSB a cycle, half an LSB over the pre-roll (1/4 LSB
                      # outran the phase's answer, 1/beta = 2 cycles: 2 LSB off the start code at ss)
GAIN_TRK = 12         # tracking gain of the manual path: about 0.012 LSB a cycle (the automatic
                      # path's reset GAIN 121 is scaled by the measured decision slope)
GEAR_CYCLES = 8
LOCK_TOL = 3e-12      # |e| under 3 ps: the hold row's limit
RUN_TAIL = 0.5e-9     # a loop run ends this long after its last reference edge (its crossing, zp + T/2)
SETTLE_FIRST = 40e-9  # the first settled free-running run, from the operating point
SETTLE_NEXT = 24e-9   # the second, from the first's end at a nearby code
SETTLE_WINDOW = 4e-9  # frequency measured over the last 4 ns
FIG = {}


def fig(name, value, fmt="{:.6g}"):
    FIG[name] = value
    print(f"{name} = " + fmt.format(value), flush=True)


def note(text):
    print(f"# {text}", flush=True)


def corner():
    return ngrun.corner_name()


def vdd():
    return ngrun.corner_value("vdd")


def ratio():
    r = os.environ.get("SIGNOFF_RATIO") or os.environ.get("SIB_RATIO") or "16"
    return int(float(r))


def jobs():
    """Runs at once in this bench's pool: SIB_JOBS where set, else its share of the machine's
    cores among the benches running now (benches/cores.py), read when the pool starts."""
    env = os.environ.get("SIB_JOBS")
    return max(1, int(env)) if env else cores.share()


def pmap(fn, items, n=None):
    """fn over items in a pool of n threads (jobs() when n is None), results in order; each
    ngspice run also waits for one of the machine's slots (benches/ngrun.py)."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=max(1, min(len(items), n or jobs()))) as ex:
        return list(ex.map(fn, items))


LOOP_TMAX = float(os.environ.get("SIB_LOOP_TMAX", "2.5e-12"))   # every loop run and its start code
FINE_TMAX = 1.25e-12                                            # the step check (SIB_STEP_COMPARE)
CPU = {"s": 0.0}
CPU_LOCK = threading.Lock()
_ngrun_run = ngrun.run


def _counted_run(*args, **kwargs):
    """ngrun.run, adding each run's CPU time to the bench's total (loop_cpu_s)."""
    figs, info = _ngrun_run(*args, **kwargs)
    with CPU_LOCK:
        CPU["s"] += info["cpu_s"]
    return figs, info


ngrun.run = _counted_run

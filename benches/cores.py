"""The machine's cores, shared by every bench that runs at once: one slot a simulator process, and each bench's share of the pool."""

import fcntl
import os
import random
import resource
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

# one folder for the machine: the benches of every copy of the project (signoff's planted
# faults run in copies of their own) share its cores
FOLDER = Path(os.environ.get("SIB_CORES_DIR", Path(tempfile.gettempdir()) / "siblingphase-cores"))
POLL_S = {True: 0.1, False: 1.0}   # a free slot goes first to the bench on the long chain
_HELD = []            # this process's registration, held open while it lives
_URGENT = [False]


def count():
    """Cores this process may run on, as nproc counts them (taskset's pinning included)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _folder():
    FOLDER.mkdir(parents=True, exist_ok=True)
    return FOLDER


def register(urgent=False):
    """Count this process as a bench running beside the others until it ends; an urgent bench
    (the longest chain of runs: the loop, the flow) polls for a free slot more often and keeps
    two runs at once where the machine has two cores."""
    _URGENT[0] = urgent
    if _HELD:
        return
    fh = open(_folder() / f"bench-{os.getpid()}", "w")
    fcntl.flock(fh, fcntl.LOCK_EX)
    _HELD.append(fh)


def benches():
    """Benches registered and alive now (a file whose lock nobody holds is stale: removed)."""
    alive = 0
    for p in _folder().glob("bench-*"):
        try:
            with open(p) as fh:
                try:
                    fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except OSError:
                    alive += 1
                    continue
                p.unlink(missing_ok=True)
        except FileNotFoundError:
            continue
    return alive


def share():
    """This bench's pool: the cores over the benches running now, at least one (two for an
    urgent bench)."""
    return min(count(), max(2 if _URGENT[0] else 1, count() // max(1, benches())))


@contextmanager
def slot():
    """Hold one of the machine's count() slots (one a simulator process) while the block runs."""
    while True:
        order = list(range(count()))
        random.shuffle(order)
        for k in order:
            fh = open(_folder() / f"slot-{k}", "w")
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except OSError:
                fh.close()
                continue
            try:
                yield
            finally:
                fh.close()
            return
        time.sleep(POLL_S[_URGENT[0]])


def spent():
    """CPU seconds of this process and of every child it has waited for (ngspice, Icarus, the
    flow's tools), user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime

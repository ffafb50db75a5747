"""The machine's core slots and each bench's share (benches/cores.py)."""

import subprocess
import sys
import threading
import time

from benches import cores


def use_folder(monkeypatch, tmp_path, n):
    monkeypatch.setattr(cores, "FOLDER", tmp_path)
    monkeypatch.setattr(cores, "count", lambda: n)
    monkeypatch.setattr(cores, "POLL_S", {True: 0.01, False: 0.01})


def test_slots_hold_at_most_the_cores(monkeypatch, tmp_path):
    use_folder(monkeypatch, tmp_path, 2)
    inside, most, lock = [0], [0], threading.Lock()

    def run():
        with cores.slot():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.05)
            with lock:
                inside[0] -= 1
    threads = [threading.Thread(target=run) for _ in range(6)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert most[0] == 2


def test_share_counts_the_benches_alive(monkeypatch, tmp_path):
    use_folder(monkeypatch, tmp_path, 8)
    assert cores.share() == 8
    code = ("import sys, time; from benches import cores; from pathlib import Path; "
            f"cores.FOLDER = Path({str(tmp_path)!r}); cores.register(); print('in', flush=True); "
            "time.sleep(30)")
    others = [subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
              for _ in range(3)]
    try:
        for p in others:
            assert p.stdout.readline().strip() == "in"
        assert cores.benches() == 3
        assert cores.share() == 2
    finally:
        for p in others:
            p.kill()
            p.wait()
    assert cores.benches() == 0              # the dead benches' files are stale
    assert cores.share() == 8


def test_an_urgent_bench_keeps_two(monkeypatch, tmp_path):
    use_folder(monkeypatch, tmp_path, 2)
    monkeypatch.setattr(cores, "_URGENT", [True])
    monkeypatch.setattr(cores, "benches", lambda: 9)
    assert cores.share() == 2
    monkeypatch.setattr(cores, "_URGENT", [False])
    assert cores.share() == 1

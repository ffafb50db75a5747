"""The manual path (the co-simulation's start) gives the same outputs every edge as at commit 69bb8c2.

The record was made at 7f26caf and made again at 69bb8c2, whose watchdog compares on the falling
div edge: with 7f26caf's sib_refwatch the RTL of 69bb8c2 gives 7f26caf's record line for line;
with its own, the lines part at the reference stop of the second run (line 10141), where
ref_lost_now clears sooner, and the relock after it starts earlier (doc/failures.md)."""

from pathlib import Path

from tests.logic import manual_trace

ROOT = Path(__file__).resolve().parent.parent


def test_manual_path_matches_69bb8c2():
    rec = [ln for ln in manual_trace.RECORD.read_text().splitlines() if not ln.startswith("#")]
    now = manual_trace.trace(ROOT / "rtl")
    assert len(rec) > 10000
    for i, (a, b) in enumerate(zip(rec, now)):
        assert a == b, f"line {i}: recorded '{a}', now '{b}'"
    assert len(now) == len(rec)

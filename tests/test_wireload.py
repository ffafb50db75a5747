"""make wireload's reading of the bench logs, its table, and the wire load on every net."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
from benches import wireload

BLOCKS_LOG = """# blocks bench at tt, vdd = 0.7 V
fmin_ghz = 2.5166
fmax_ghz = 6.0598
overlap_pct = 64.67
spacing_err_ps = 0.891
cold_start_us = 2.7
relock_us = 1.188
track_bw_mhz = 1.645
handoff_margin_ps = 2.559
# model: band_lo_3 differs from model/params/tt.json by 2.10% (tolerance 1.0%)
# FAILED: the fresh fit differs from model/params/tt.json beyond its tolerance (band_lo_3)
"""

ROWS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"

[[spec]]
name = "range_bottom"
figure = "blocks.fmin_ghz"
max = 3.25
unit = "GHz"

[[spec]]
name = "range_top"
figure = "blocks.fmax_ghz"
min = 4.75
unit = "GHz"

[[spec]]
name = "tracking_bandwidth"
figure = "blocks.track_bw_mhz"
min = 1
max = 2
unit = "MHz"

[[spec]]
name = "relock_stretch"
figure = "blocks.relock_us"
max = 1.0
unit = "us"
stretch = true

[[spec]]
name = "hold_tt"
figure = "loop.phase_err_ps"
max = 3
unit = "ps"
corners = ["tt"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
"""


def rows():
    return {r.name: r for r in wireload.load_rows(ROWS)}


# ---------------------------------------------------------------- logs

def test_log_figures_failures_and_fit_notes():
    log = wireload.parse_log(BLOCKS_LOG)
    assert log.figures["fmin_ghz"] == (2.5166, "2.5166")
    assert log.figures["handoff_margin_ps"][0] == 2.559
    assert log.failures == ["FAILED: the fresh fit differs from model/params/tt.json beyond its "
                            "tolerance (band_lo_3)"]
    assert log.fit_notes == ["band_lo_3 differs from model/params/tt.json by 2.10% (tolerance 1.0%)"]
    assert log.problems == []


@pytest.mark.parametrize("line", ["beta = 0.5x", "spacing_err_ps =", "spacing_err_ps = 1.2 ps",
                                  "Traceback (most recent call last):", "fmin ghz = 2.5",
                                  "fmin_ghz = 1..2"])
def test_a_garbled_line_is_a_problem(line):
    log = wireload.parse_log("fmax_ghz = 6.0\n" + line + "\n")
    assert len(log.problems) == 1 and "line 2" in log.problems[0]


def test_a_figure_printed_twice_is_a_problem():
    log = wireload.parse_log("beta = 0.5\nbeta = 0.6\n")
    assert "printed twice" in log.problems[0]


def test_an_empty_log_is_a_problem():
    assert wireload.parse_log("# only a note\n").problems


def test_nan_and_inf_are_read_as_figures():
    log = wireload.parse_log("phase_err_ps = nan\ncold_start_us = inf\n")
    assert not log.problems and log.figures["cold_start_us"][0] == float("inf")


def test_find_log_takes_the_corner_folder_with_its_parameters(tmp_path):
    d = tmp_path / "loop" / "tt_ratio_16.0_wire_scale_2.0"
    d.mkdir(parents=True)
    (d / "command.log").write_text("lock_cycles = 3\n")
    (tmp_path / "loop" / "ttx").mkdir()
    (tmp_path / "loop" / "ttx" / "command.log").write_text("lock_cycles = 9\n")
    assert wireload.find_log(tmp_path, "loop", "tt") == d / "command.log"
    assert wireload.find_log(tmp_path, "loop", "ss") is None
    (tmp_path / "loop" / "tt").mkdir()
    (tmp_path / "loop" / "tt" / "command.log").write_text("lock_cycles = 3\n")
    with pytest.raises(ValueError):
        wireload.find_log(tmp_path, "loop", "tt")


def test_a_missing_log_is_a_problem(tmp_path):
    log = wireload.read_log(tmp_path, "blocks", "tt", "blocks at tt (2x)")
    assert not log.found and log.problems


def test_values_csv():
    vals, probs = wireload.read_values_csv(
        "row,where,value,unit,netlist\nrange_bottom,tt,2.5166,GHz,schematic\n"
        "hold_tt,tt ratio=16,1.704,ps,schematic\nhold_ss,ss ratio=16,1.6x,ps,schematic\n")
    assert vals[("range_bottom", "tt")] == (2.5166, "2.5166")
    assert vals[("hold_tt", "tt")][0] == 1.704
    assert len(probs) == 1 and "line 4" in probs[0]
    assert wireload.read_values_csv("row,value\n")[1]


# ---------------------------------------------------------------- rows and the table

def test_rows_of_the_blocks_and_loop_benches_only():
    r = rows()
    assert "logic_bench" not in r
    assert r["hold_tt"].corners == ("tt",) and r["range_top"].corners == ("tt", "ss")
    assert r["tracking_bandwidth"].margin(2.149) == pytest.approx(-0.149)
    assert r["tracking_bandwidth"].margin(1.109) == pytest.approx(0.109)
    assert r["range_top"].margin(5.0) == pytest.approx(0.25)


def test_the_real_limits_give_the_blocks_and_loop_rows():
    r = {x.name: x for x in wireload.load_rows(wireload.LIMITS.read_text())}
    assert {"range_bottom", "hold_ss", "det_jitter", "power", "model_agreement"} <= set(r)
    assert not any(x.bench not in ("blocks", "loop") for x in r.values())


def judge(logs, base=None):
    lines = wireload.judge(list(rows().values()), base or {}, logs)
    return {(ln.row.name, ln.corner): ln for ln in lines}


def two_x(tt_blocks, ss_blocks="", loop_tt=""):
    return {("blocks", "tt"): wireload.parse_log(tt_blocks),
            ("blocks", "ss"): wireload.parse_log(ss_blocks),
            ("loop", "tt"): wireload.parse_log(loop_tt)}


def test_a_met_row_passes_and_a_missing_figure_fails():
    base = {("range_bottom", "tt"): (2.5, "2.5"), ("range_bottom", "ss"): (2.5, "2.5"),
            ("range_top", "ss"): (5.7, "5.7")}
    j = judge(two_x(BLOCKS_LOG, "fmax_ghz = 5.6\n", "phase_err_ps = 1.7\n"), base)
    assert not j[("range_bottom", "tt")].fails
    ln = j[("range_bottom", "ss")]
    assert ln.fails and ln.v2 is None and "no 2x figure" in ln.status
    assert not j[("range_top", "ss")].fails


def test_a_row_with_no_1x_figure_fails():
    j = judge(two_x(BLOCKS_LOG, "fmax_ghz = 5.6\n", "phase_err_ps = 1.7\n"))
    assert j[("range_bottom", "tt")].fails


def test_a_row_that_misses_at_2x_is_listed_and_fails():
    base = {("hold_tt", "tt"): (1.7, "1.7")}
    j = judge(two_x(BLOCKS_LOG, "", "phase_err_ps = 3.2\n"), base)
    ln = j[("hold_tt", "tt")]
    assert ln.missed and ln.fails and "met at 1x" in ln.status


def test_a_stretch_row_missed_is_listed_but_is_not_a_failure_of_its_own():
    base = {("relock_stretch", "tt"): (1.188, "1.188")}
    wireload.MODEL_FIGURES.discard("blocks.relock_us")
    try:
        ln = judge(two_x(BLOCKS_LOG), base)[("relock_stretch", "tt")]
    finally:
        wireload.MODEL_FIGURES.add("blocks.relock_us")
    assert ln.missed and not ln.fails and "stretch" in ln.status


def test_model_rows_are_not_presented_as_2x_figures():
    base = {("tracking_bandwidth", "tt"): (1.645, "1.645")}
    ln = judge(two_x(BLOCKS_LOG), base)[("tracking_bandwidth", "tt")]
    assert ln.fails and not ln.missed and "not re-measured at 2x" in ln.status


def test_a_nan_figure_fails():
    ln = judge(two_x(BLOCKS_LOG, "", "phase_err_ps = nan\n"), {("hold_tt", "tt"): (1.7, "1.7")})
    assert ln[("hold_tt", "tt")].fails


def write_run(out, bench, corner, text, rc=0):
    folder = out / f"{bench}_{corner}" / "spec" / bench / f"{corner}_wire_scale_2.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (out / f"{bench}_{corner}.json").write_text(
        f'{{"command": "signoff sim {bench} {corner}", "commit": "0123456789", "rc": {rc}}}\n')


def test_the_document_shows_missing_and_garbled_figures_and_the_script_fails(tmp_path):
    out = tmp_path / "runs"
    write_run(out, "blocks", "tt", BLOCKS_LOG.replace("fmax_ghz = 6.0598", "fmax_ghz = 6.0x"), rc=1)
    write_run(out, "loop", "tt", "lock_cycles = 3\nphase_err_ps = 1.7\n")
    base = tmp_path / "values.csv"
    base.write_text("row,where,value,unit,netlist\nrange_bottom,tt,2.5166,GHz,schematic\n"
                    "range_top,tt,6.0598,GHz,schematic\nlock_tt,tt ratio=16,3.0,cycles,schematic\n")
    doc = tmp_path / "wireload.md"
    r = subprocess.run([sys.executable, "-m", "benches.wireload", "--no-run",
                        "--out", str(out), "--base", str(base), "--corners", "tt",
                        "--doc", str(doc)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1
    text = doc.read_text()
    assert text.startswith("<!-- Generated by benches/wireload.py")
    assert "| range_top | tt | ≥ 4.75 | GHz | 6.0598 | +1.31 | none |" in text
    assert "figure fmax_ghz has no number" in text
    assert "| lock_tt | tt | ≤ 16 | cycles | 3.0 | +13 | 3 | +13 | +0 | met at 2x |" in text
    assert "| range_bottom | tt | ≤ 3.25 | GHz | 2.5166 | +0.7334 | 2.5166 | +0.7334 | +0 | met at 2x |" in text
    assert "no wire load" not in text
    assert "FAIL range_top at tt" in r.stdout
    assert "power at tt: no 2x figure (not printed by the 2x run)" in r.stdout
    assert "bench: `FAILED: the fresh fit differs" in text


# ---------------------------------------------------------------- wire loads

CELL = """.subckt leaf vdd vss a y
N1 y m vdd vdd pmos_rvt nfin=2 l=21n  $ a comment
N2 m a vss vss nmos_rvt nfin=2 l=21n
N3 y k vss vss nmos_rvt nfin=2
+ l=21n
Cm m vss {0.15f*wire_scale}
Ck k vss {0.3f*wire_scale}
.ends
.subckt top vdd vss in out
xl vdd vss in mid leaf
xm vdd vss mid out leaf
Cw_mid mid vss {0.5f*wire_scale}
Cw_in in vss {0.5f*wire_scale}
.ends top
"""


def test_audit_finds_a_net_without_its_wire_load_and_a_wrong_value():
    res = wireload.wire_load_audit(CELL, top="top")
    assert res["leaf"]["unloaded"] == []               # ports a and y are the parent's
    assert res["leaf"]["wrong"] == ["Ck {0.3f*wire_scale}"]
    assert res["top"]["unloaded"] == ["out"]           # the top's ports are nets between blocks
    res = wireload.wire_load_audit(CELL.replace("Cm m vss {0.15f*wire_scale}\n", ""), top="top")
    assert res["leaf"]["unloaded"] == ["m"]


def test_every_net_of_the_design_carries_its_wire_load():
    audit = wireload.audit_tree()
    assert {"sib_ilcm", "sib_ring", "sib_divider", "sib_pulsegen", "sib_outbuf"} <= set(audit)
    bad = {k: (v["unloaded"], v["wrong"]) for k, v in audit.items() if v["unloaded"] or v["wrong"]}
    assert bad == {}


def test_a_row_whose_bench_failed_names_the_failure():
    log = "start_band = 10\n# FAILED: the injection run's pulses are not on every edge from edge 2 on\n"
    ln = judge(two_x(BLOCKS_LOG, "", log), {("hold_tt", "tt"): (1.7, "1.7")})[("hold_tt", "tt")]
    assert ln.fails and ln.v2 is None
    assert "the bench failed: the injection run's pulses are not on every edge" in ln.status


def test_paths_of_the_machine_are_cut_to_the_project():
    p = str(wireload.ROOT) + "/build/wireload/blocks_tt/spec/divider.log"
    assert wireload.rel(f"see {p}") == "see build/wireload/blocks_tt/spec/divider.log"
    assert wireload.rel("see /elsewhere/clone/build/x.log") == "see build/x.log"

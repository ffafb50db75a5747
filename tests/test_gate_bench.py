"""benches/gate_bench.py: its case lines, SDF rewriting, cell-model paths and checks, grouping, ports,
and a missing netlist."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import gate_bench, logic_bench

ROOT = Path(__file__).resolve().parent.parent

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sib_ctrl")
 (DIVIDER .)
 (VOLTAGE 0.630::0.630)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sib_ctrl")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT refclk u1.A (0.002::0.003))
    (INTERCONNECT u1.Y u2.D (0.004::0.005))
    (INTERCONNECT u1.Y u3.A (0.001::0.001))
    (INTERCONNECT u3.Y u5.D (0.006::0.007))
    (INTERCONNECT u2.QN dac\\[0\\] (0.001::0.001))
   )
  )
 )
 (CELL
  (CELLTYPE "XOR2x2_ASAP7_75t_R")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (COND B
     (IOPATH A Y (0.050::0.058) (0.040::0.049)))
    (COND ~B
     (IOPATH A Y (0.030::0.042) (0.045::0.053)))
    (IOPATH B Y (0.020::0.021) ())
   )
  )
 )
 (CELL
  (CELLTYPE "INVx1_ASAP7_75t_R")
  (INSTANCE u3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.010::0.011) (0.012::0.013))
   )
  )
 )
 (CELL
  (CELLTYPE "DFFHQNx1_ASAP7_75t_R")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) QN (0.090::0.100) (0.095::0.110))
   )
  )
  (TIMINGCHECK
   (SETUP (posedge D) (posedge CLK) (0.010::0.012))
  )
 )
)
"""


def iopaths(text):
    tree = gate_bench.sdf_parse(text)[0]
    out = {}
    for cell in tree[1:]:
        if isinstance(cell, list) and cell[0] == "CELL":
            inst = cell[2][1] if len(cell[2]) > 1 else ""
            for e in cell[3][1][1:]:
                src = e[1] if isinstance(e[1], str) else " ".join(e[1])
                out[(inst, src, e[2])] = [float(v[0]) if v else None for v in e[3:]]
    return out


@pytest.mark.parametrize("line, parsed", [
    ("case reset_no_x@slow: pass (lock after 2.79 us, 3738 ns checked) [41 s]",
     ("reset_no_x@slow", True, "lock after 2.79 us, 3738 ns checked")),
    ("case cold_start_tt@slow: FAIL tt: N=18 |e| 3.76 ps in lock [120 s]",
     ("cold_start_tt@slow", False, "tt: N=18 |e| 3.76 ps in lock")),
    ("case gain_extremes: pass [1 s]", ("gain_extremes", True, "")),
    ("case x@fast: FAIL no result (the simulation crashed or timed out)",
     ("x@fast", False, "no result (the simulation crashed or timed out)")),
    ("case x: passed", None),
    ("gate_failures = 0", None),
])
def test_case_line_parsing(line, parsed):
    assert logic_bench.parse_case_line(line) == parsed


def test_case_line_round_trip():
    for verdict, reason in (("pass", "3 runs"), ("pass", ""), ("fail", "X on dac")):
        line = logic_bench.case_line("a_b@slow", verdict, reason, 12.4)
        assert logic_bench.parse_case_line(line) == ("a_b@slow", verdict == "pass", reason)


def test_sdf_slow_merges_cond_scales_and_folds_wires():
    text, st = gate_bench.sdf_for_icarus(SDF, max)
    p = iopaths(text)
    # A->Y: the worst of both COND arcs (max field) in ps, plus the wire refclk->u1.A (3 ps)
    assert p[("u1", "A", "Y")] == pytest.approx([58 + 3, 53 + 3])
    assert p[("u1", "B", "Y")] == pytest.approx([21, None])
    # u3: its input wire, and the wire to a D pin it alone drives
    assert p[("u3", "A", "Y")] == pytest.approx([11 + 1 + 7, 13 + 1 + 7])
    # the output port's wire goes onto its only driver's path
    assert p[("u2", "posedge CLK", "QN")] == pytest.approx([101, 111])
    # u1.Y -> u2.D: a D pin on a net with two loads is dropped
    assert st["cond"] == 2 and st["timingcheck"] == 1
    assert st["folded"] == 4 and st["wire_dropped"] == 1
    assert st["wire_dropped_max_ps"] == pytest.approx(5)
    assert "(TIMESCALE 1ps)" in text and "(VOLTAGE 0.630)" in text
    assert "COND" not in text and "TIMINGCHECK" not in text and "INTERCONNECT" not in text


def test_sdf_fast_takes_the_min():
    p = iopaths(gate_bench.sdf_for_icarus(SDF, min)[0])
    assert p[("u1", "A", "Y")] == pytest.approx([30 + 2, 40 + 2])
    assert p[("u3", "A", "Y")] == pytest.approx([10 + 1 + 6, 12 + 1 + 6])
    assert p[("u2", "posedge CLK", "QN")] == pytest.approx([91, 96])


def test_sdf_unreadable():
    with pytest.raises(ValueError):
        gate_bench.sdf_for_icarus("(DELAYFILE (CELL (INSTANCE u1)", max)


def test_plain_paths():
    block = """
		if ((CLK & SETN))
			(negedge RESETN => (QN+:1'b1)) = 0;
		ifnone (negedge RESETN => (QN+:1'b1)) = 0;
		if (~B)
			(A => Y) = 0;
		$setuphold (posedge CLK, posedge D, 0, 0, notifier,,, delayed_CLK, delayed_D);
	"""
    out = gate_bench.plain_paths(block)
    stmts = [s.strip() for s in out.split(";") if s.strip()]
    assert stmts == ["(negedge RESETN => (QN+:1'b1)) = 0", "(A => Y) = 0",
                     "$setuphold (posedge CLK, posedge D, 0, 0, notifier,,, delayed_CLK, delayed_D)"]


FLOP = """module DFFx (QN, D, CLK);
	output QN;
	input D, CLK;
	reg notifier;
	wire delayed_D, delayed_CLK;

	// Function
	wire delayed_D__bar, int_fwire_IQN;

	not (delayed_D__bar, delayed_D);
	udp_dff (int_fwire_IQN, notifier, delayed_CLK, delayed_D__bar);
	buf (QN, int_fwire_IQN);

	// Timing

	// Additional timing wires
	wire adacond0, D__bar;


	// Additional timing gates
	not (D__bar, D);
	and (adacond0, D__bar, CLK);

	specify
		(posedge CLK => (QN+:!D)) = 0;
		$setuphold (posedge CLK &&& adacond0, posedge D, 0, 0, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK &&& D__bar, 0, 0, notifier);
	endspecify
endmodule"""


def test_no_checks():
    out = gate_bench.no_checks(FLOP)
    assert "$" not in out and "adacond0" not in out and "not (D__bar, D)" not in out
    assert "not (delayed_D__bar, D);" in out and "udp_dff (int_fwire_IQN, notifier, CLK, delayed_D__bar);" in out
    assert "(posedge CLK => (QN+:!D)) = 0;" in out and "wire delayed_D, delayed_CLK" not in out
    with pytest.raises(ValueError):  # a condition net still used by a path
        gate_bench.no_checks(FLOP.replace("(posedge CLK => (QN+:!D))", "(posedge CLK => (QN+:adacond0))"))


def test_grouped():
    net = ("module sib_ctrl (a, y);\n input a;\n output [1:0] y;\n\n wire n1;\n wire n2;\n"
           " INVx1 u1 (.A(a),\n    .Y(n1));\n INVx1 \\u.b[0]  (.A(n1),\n    .Y(n2));\n"
           " INVx1 u3 (.A(n2),\n    .Y(y[0]));\n TIEHI u4 (.H(y[1]));\nendmodule\n")
    text, where = gate_bench.grouped(net, {"INVx1": {"Y"}, "TIEHI": {"H"}}, size=2)
    assert where == {"u1": "g0/u1", "u.b[0]": "g0/\\u.b[0]", "u3": "g1/u3", "u4": "g1/u4"}
    g0 = text[text.index("module sib_grp_0"):]
    g0 = g0[:g0.index("endmodule")]
    assert "input wire n0" in g0 and "output wire n2" in g0 and "wire n1;" in g0  # n1 stays inside
    assert " sib_grp_0 g0 (.n0(a ), .n2(n2 ));" in text
    assert " sib_grp_1 g1 (.n0(n2 ), .n1(y[0] ), .n2(y[1] ));" in text
    # an assign stays in the block, and its nets become ports of the groups
    text, _ = gate_bench.grouped(net.replace(" TIEHI u4 (.H(y[1]));", " assign y[1] = n1;"),
                                 {"INVx1": {"Y"}, "TIEHI": {"H"}}, size=2)
    assert " sib_grp_0 g0 (.n0(a ), .n1(n1 ), .n2(n2 ));" in text and " assign y[1] = n1;" in text
    with pytest.raises(ValueError):
        gate_bench.grouped(net.replace(" TIEHI", " buf b1 (q, a);\n TIEHI"), {"INVx1": {"Y"}, "TIEHI": {"H"}})


def test_ports_bus_and_bit_blasted():
    rtl = gate_bench.rtl_ports((ROOT / "rtl" / "sib_ctrl.sv").read_text())
    assert rtl["q"] == ("input", 10) and rtl["prdata"] == ("output", 16) and rtl["refclk"] == ("input", 1)
    bus = "module sib_ctrl (refclk, q);\n input refclk;\n input [9:0] q;\nendmodule\n"
    blasted = ("module sib_ctrl (refclk, \\q[0] , \\q[1] );\n input refclk;\n"
               " input \\q[0] ;\n input \\q[1] ;\nendmodule\n")
    assert gate_bench.netlist_ports(bus) == {"refclk": ("input", 1, None), "q": ("input", 10, None)}
    net = gate_bench.netlist_ports(blasted)
    assert net["q"] == ("input", 2, {0: "\\q[0]", 1: "\\q[1]"})
    w = gate_bench.wrapper_text({"refclk": ("input", 1), "q": ("input", 2)}, net, "x.sdf")
    assert ".\\q[1] (q[1])" in w and '$sdf_annotate("x.sdf", u_gate)' in w


def test_missing_netlist_gives_nan(tmp_path):
    env = dict(os.environ)
    r = subprocess.run([sys.executable, "-m", "benches.gate_bench",
                        "--netlist", str(tmp_path / "none.v"), "--sdf", str(tmp_path / "none.sdf")],
                       cwd=ROOT, capture_output=True, text=True, env=env, timeout=60)
    assert r.returncode != 0
    assert r.stdout.strip().splitlines()[-1] == "gate_failures = nan"
    assert "none.v" in r.stdout

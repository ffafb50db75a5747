"""Deck bodies of the siblingphase benches: the analog top with static codes (free-running
ring), the whole loop with the SystemVerilog controller in d_cosim, and the strobe delay.

A body is what benches/ngrun.py wraps with the corner header and the leaf netlist; every
body ends its .control section with `rusage` and `RESULT done = 1`.
"""

T_REF = 4e-9          # 250 MHz reference
REF_EDGE = 20e-12     # reference rise and fall time (0 to 100%)
PHY_LOAD = "8f"       # the PHY's load on each output (a load, not a wire: not cap_scaled)
RING_NODES = [f"p{k}" for k in range(8)] + ["vring"]

# Dynamic (TSPC) nodes float at the operating point with the clocks at DC and the models then
# return NaN, and the whole top's operating point did not converge with 10 GOhm or 1 GOhm
# shunts (gmin and source stepping both failed at tt). A 100 MOhm shunt on every node
# converges; it leaks 7 nA at 0.7 V: 0.04% of the bias current, 1% of a DAC LSB, about 4 mV
# on a 0.2 fF dynamic node over a 4 GHz half period.
# abstol 0.1 nA (default 1 pA): a 4-cycle loop run at tt stopped with "timestep too small" at a
# reference edge (5.41 ns) with the default; 0.1 nA is 0.02% of a DAC LSB.
OPTIONS = ".options rshunt=1e8 abstol=1e-10"
# the operating point's second try: with the x4 bias's filtered mirror gate the top's DC solve
# at tt ran to NaN with rshunt 1e8 at d = 531, 538, 564 and 617 from a neighbouring code's
# solution (531 and 700 from the core's too); with 1e9 it converged at d = 0, 300, 400, 512,
# 617, 700, 800 and 1023 in turn; vring moves 0.2 mV (d = 512)
OP_RETRY_OPTIONS = ".options rshunt=1e9 abstol=1e-10"

# sib_ctrl's output vector, most significant bit first (rtl/sib_cosim.sv)
CTRL_OUT = (["bias_en", "inj_en", "sync", "cnt_en", "cnt_clr"]
            + [f"r{i}" for i in (4, 3, 2, 1, 0)] + [f"b{i}" for i in (3, 2, 1, 0)]
            + [f"t{i}" for i in (5, 4, 3, 2, 1, 0)] + [f"d{i}" for i in range(9, -1, -1)])

TOP_PORTS = ("vdd 0 ref bias_en inj_en sync cnt_en cnt_clr r0 r1 r2 r3 r4 b0 b1 b2 b3 "
             "t0 t1 t2 t3 t4 t5 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 early div "
             + " ".join(f"q{i}" for i in range(10)) + " "
             + " ".join(f"f{i}" for i in range(8)) + " " + " ".join(f"g{i}" for i in range(8)) + " "
             + " ".join(f"ck{i}" for i in range(8)))


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def top_instance():
    lines = [f"xtop {TOP_PORTS} sib_ilcm"]
    lines += [f"Cphy{k} ck{k} 0 {PHY_LOAD}" for k in range(8)]
    return lines


def static_codes(vdd, band, dac, ratio, strobe, bias_en=1, inj_en=0, sync=0, cnt_en=0, cnt_clr=1):
    """Voltage sources holding every logic-to-analog bit (no controller)."""
    v = {"bias_en": bias_en, "inj_en": inj_en, "sync": sync, "cnt_en": cnt_en, "cnt_clr": cnt_clr}
    v.update({f"r{i}": b for i, b in enumerate(bits(ratio, 5))})
    v.update({f"b{i}": b for i, b in enumerate(bits(band, 4))})
    v.update({f"t{i}": b for i, b in enumerate(bits(strobe, 6))})
    v.update({f"d{i}": b for i, b in enumerate(bits(dac, 10))})
    return [f"Vc_{n} {n} 0 {vdd if b else 0}" for n, b in v.items()]


def kick(vr):
    """A start for a ring from rest: p0/p4 at their crossing, p1-p3 low, p5-p7 high."""
    vals = {"p0": vr / 2, "p4": vr / 2, "p1": 0, "p2": 0, "p3": 0, "p5": vr, "p6": vr, "p7": vr}
    return {f"xtop.{n}": v for n, v in vals.items()}


def op_body(vdd, band, dac, ratio, strobe, guess=None, options=OPTIONS):
    """The analog top's operating point at static codes (injection off, counter cleared),
    written to op.raw: the state every transient starts from. guess: node voltages of an
    operating point at other codes, given as .nodeset (a starting guess, not a constraint);
    options: the .options card (OP_RETRY_OPTIONS for op_state's second try)."""
    L = [f"Vdd vdd 0 {vdd}", "Vref ref 0 0"]
    L += top_instance()
    L += static_codes(vdd, band, dac, ratio, strobe)
    if guess:
        L.append(ic_lines(guess).replace(".ic ", ".nodeset "))
    # ngspice's last resort after gmin and source stepping, a transient operating point
    # (optran), is switched off (step 0): at d = 1023 it converged to a state whose bias had
    # not settled, and where the top has no DC solution (d = 512 at tt and ss) it ran 78 s of
    # the ss loop bench before failing, 13 s without it; op_state approaches such a code by
    # continuation instead.
    L += [options, ".op", ".control", "set filetype=binary", "optran 1 1 1 0 10u 0", "run",
          "write op.raw", "rusage time", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(L) + "\n"


def core_op_body(vdd, band, dac):
    """The operating point of the bias, the fine DAC and the ring alone, wrapped so that their
    nodes carry the analog top's names (xtop.ibias, xtop.xbias.gn, ...): its solution is the
    starting guess of the whole top's first operating point, which does not converge from
    ngspice's own start at every corner."""
    L = [".subckt sib_core vdd vss bias_en b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9",
         "xbias vdd vss bias_en ibias sib_bias",
         "xdac vdd vss ibias bias_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vring sib_finedac",
         "xring vdd vss vring vss vdd b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 sib_ring",
         ".ends sib_core",
         f"Vdd vdd 0 {vdd}",
         "xtop vdd 0 bias_en b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 sib_core"]
    L += [ln for ln in static_codes(vdd, band, dac, 16, 32)
          if ln.split()[1] in ["bias_en"] + [f"b{i}" for i in range(4)] + [f"d{i}" for i in range(10)]]
    L += [OPTIONS, ".op", ".control", "set filetype=binary", "run", "write op.raw",
          "rusage time", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(L) + "\n"


def ic_lines(state):
    """.ic cards for a node-voltage dict (several cards, short lines)."""
    items = [f"v({n})={v:.6f}" for n, v in state.items()]
    return "\n".join(".ic " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def osc_body(vdd, band, dac, ratio, state, ring, tstop=6e-9, tmax=2e-12, tstart=0.0):
    """Free-running ring in the analog top (injection off), codes held by sources, started
    from `state` (the operating point's node voltages, with the ring nodes set to a running
    ring's state or to a kick) given as .ic; `ring` names the ring's nodes to save (None:
    every node): the operating point is solved with those nodes
    held and every other node starting from its own operating-point value; points before
    tstart are not written. (`uic` is not used: with it the BSIM-CMG devices' internal nodes
    start at zero and the bias is lost.)"""
    # The reference runs (through its 50 ohm driver), as in the loop: the strobe, the BBPD,
    # the divider and their kicks on the ring's nodes move its frequency by ~0.04% (2 LSB),
    # which a start code measured with a quiet reference missed.
    L = [f"Vdd vdd 0 {vdd}", ref_pwl(vdd, [0.5e-9 + k * T_REF for k in range(int(tstop / T_REF) + 1)])
         .replace("Vref ref 0", "Vref refsrc 0"), "Rref refsrc ref 50"]
    L += top_instance()
    L += static_codes(vdd, band, dac, ratio, 32)
    L.append(ic_lines(state))
    L.append(OPTIONS)
    start = f"{tstart:.4g}" if tstart else "0"
    L.append(f".tran 1p {tstop:.4g} {start} {tmax:.4g}")
    L += [".control", "set filetype=binary",
          ("save all" if ring is None else "save " + " ".join(f"v({n})" for n in ring) + " i(vdd)"),
          "run", "write osc.raw", "rusage time accept", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(L) + "\n"


def ref_pwl(vdd, t_edges):
    """A reference source rising at each time in t_edges (50% points) and falling half a
    reference period later, 20 ps edges."""
    pts = [(0.0, 0.0)]
    h = REF_EDGE / 2
    for tr in t_edges:
        tf = tr + T_REF / 2
        pts += [(tr - h, 0.0), (tr + h, vdd), (tf - h, vdd), (tf + h, 0.0)]
    return "Vref ref 0 PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def cosim_start_levels(plusargs):
    """Each controller output's level at the operating point (rtl/sib_cosim.sv): bias on, sync
    high, counter cleared, injection off, and the preset codes (sib_cosim's defaults where a
    plusarg is not given)."""
    pre = {"band": 8, "dac": 512, "strobe": 32, "ratio": 16}
    pre.update({k: int(v) for k, v in plusargs.items() if k in pre})
    lv = {"bias_en": 1, "inj_en": 0, "sync": 1, "cnt_en": 0, "cnt_clr": 1}
    for name, prefix, width in (("ratio", "r", 5), ("band", "b", 4), ("strobe", "t", 6),
                                ("dac", "d", 10)):
        lv.update({f"{prefix}{i}": (pre[name] >> i) & 1 for i in range(width)})
    return lv


def loop_body(vdd, t_edges, tstop, plusargs, state, save, tmax=1.25e-12, inj_override=None,
              raw="loop.raw"):
    """The whole loop: analog top on transistors, sib_ctrl in d_cosim (Icarus).

    t_edges: rising reference edges; plusargs: the controller's presets; ic_line: the ring's
    state: node voltages given as .ic (the operating point at the preset codes, ring nodes
    from a running ring); save: vectors to write; inj_override: 0 holds injection
    off whatever the controller says (calibration runs)."""
    L = [f"Vdd vdd 0 {vdd}", ref_pwl(vdd, t_edges).replace("Vref ref 0", "Vref refsrc 0"),
         "Rref refsrc ref 50"]                      # the reference's driver, 50 ohm
    L += top_instance()
    vth = vdd / 2
    # The input bridge has a little hysteresis and the controller's outputs 10 ps of delay: with
    # a single threshold and 1 ps, a 4-cycle run at tt stopped with "timestep too small" on the
    # output bridge's branch at a reference edge; either change alone let it through.
    # sib_cosim's input vector, most significant bit first: ref, early, div, q9..q0, f7..f0, g7..g0
    ins = (["ref", "early", "div"] + [f"q{i}" for i in range(9, -1, -1)]
           + [f"f{i}" for i in range(7, -1, -1)] + [f"g{i}" for i in range(7, -1, -1)])
    L += [f"aadc [{' '.join(ins)}] [{' '.join('g_' + n for n in ins)}] sib_a2d",
          f".model sib_a2d adc_bridge in_low={0.43 * vdd:.4f} in_high={0.57 * vdd:.4f} "
          "rise_delay=10p fall_delay=10p"]
    outs = [f"g_{n}" for n in CTRL_OUT]
    args = " ".join(f'"+{k}={v}"' for k, v in plusargs.items())
    L += [f"actl [{' '.join('g_' + n for n in ins)}] [{' '.join(outs)}] sib_ctl",
          f'.model sib_ctl d_cosim simulation="ivlng" sim_args=["./sib_cosim.vvp" {args}] delay=1e-11']
    # The bridges drive each bit through 1 kOhm, the output resistance of the logic's driver:
    # driven straight from the ideal bridge outputs, a run stopped with "timestep too small"
    # on the bridge's branch at a reference edge.
    ana = [f"c_{n}" for n in CTRL_OUT]
    L += [f"Rdrv_{n} c_{n} {n} 1k" for n in CTRL_OUT if not (inj_override is not None and n == "inj_en")]
    if inj_override is not None:
        # held through the same 1 kOhm as the logic's bits: an ideal source straight on the
        # net stopped an ss run with "timestep too small" on its branch
        L += [f"Vc_inj_en c_inj_en_hold 0 {vdd if inj_override else 0}",
              "Rdrv_inj_en c_inj_en_hold inj_en 1k"]
    # sib_cosim sends a bit inverted where its start level is 1 (d_cosim holds its outputs at 0
    # at the operating point): those bits come back through an inverting bridge
    inv = cosim_start_levels(plusargs)
    for tag, model, bits in (("", "sib_d2a", [n for n in CTRL_OUT if not inv[n]]),
                             ("i", "sib_d2ai", [n for n in CTRL_OUT if inv[n]])):
        if bits:
            L.append(f"adac{tag} [{' '.join('g_' + n for n in bits)}] "
                     f"[{' '.join('c_' + n for n in bits)}] {model}")
    L += [f".model sib_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vth:.4f} t_rise=10p t_fall=10p",
          f".model sib_d2ai dac_bridge out_low={vdd} out_high=0 out_undef={vth:.4f} t_rise=10p t_fall=10p"]
    L.append(ic_lines(state))
    L.append(OPTIONS)
    L.append(f".tran 1p {tstop:.6e} 0 {tmax:.4g}")
    L += [".control", "set filetype=binary", "save " + " ".join(save), "run", f"write {raw}",
          "rusage time accept", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(L) + "\n"


STROBE_EDGE = 0.2e-9   # the reference's one edge; from the operating point (ref low) the first
                       # edge's delays equal the second's of a whole cycle to 0.1 fs (tt, ss, ff,
                       # codes 0, 21, 40, 63)


def strobe_body(vdd, code):
    """The pulse generator alone: strobe delay after the reference at one trim code."""
    L = [f"Vdd vdd 0 {vdd}", ref_pwl(vdd, [STROBE_EDGE]),
         "xpg vdd 0 ref win en t0 t1 t2 t3 t4 t5 inj injb strobe sib_pulsegen",
         f"Vwin win 0 {vdd}", f"Ven en 0 {vdd}",
         "Vmid mid 0 0.2", "Ng_inj mid inj mid 0 nmos_slvt nfin=72 l=21n",  # the ring's pulse switch
         "Cinj inj 0 0.5f", "Cinjb injb 0 0.5f", "Cstb strobe 0 3f"]
    L += [f"Vt{i} t{i} 0 {vdd if b else 0}" for i, b in enumerate(bits(code, 6))]
    L.append(OPTIONS)
    L.append(f".tran 1p {STROBE_EDGE + 0.4e-9:.4e} 0 1p")
    half = vdd / 2
    L += [".control", "run",
          f"meas tran dstb trig v(ref) val={half} rise=1 targ v(strobe) val={half} rise=1",
          f"meas tran dinj trig v(ref) val={half} rise=1 targ v(inj) val={half} rise=1",
          f"meas tran winj trig v(inj) val={half} rise=1 targ v(inj) val={half} fall=1",
          'echo "RESULT strobe_delay = $&dstb"', 'echo "RESULT inj_delay = $&dinj"',
          'echo "RESULT inj_width = $&winj"',
          "rusage time accept", 'echo "RESULT done = 1"', ".endc"]
    return "\n".join(L) + "\n"

#!/usr/bin/env python3

import argparse
import os
import re
import resource
import sys
import tempfile
import time
from pathlib import Path

from benches.logic_bench import CASES, ROOT, discover, needed_files, run_cases

TOP = "sib_ctrl"
WRAPPER = "sib_ctrl_gate"
# design review R2 (early's arrival) and R8 (reference loss): the least set for the fast SDF
R2_R8 = ("early_arrival_sweep", "ref_stop_1us", "ref_stop_10us")
CELL_FILES = ("asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_OA_RVT_TT_201020.v",
              "asap7sc7p5t_INVBUF_RVT_TT_201020.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v",
              "asap7sc7p5t_SEQ_RVT_TT_220101.v", "empty.v")
OUTS = ("bias_en", "inj_en", "sync", "cnt_en", "cnt_clr", "ratio", "band", "strobe", "dac")
PROBE_RE = re.compile(r"gate probe: (\d+) output changes, refclk to output (-?\d+)\.\.(-?\d+) ps")
GROUP = 100  # cells a module in the netlist given to Icarus (grouped)
UNITS_PS = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}


def cell_dir():
    """The kit's cell models (with specify blocks) in the flow's asap7 platform."""
    home = os.environ.get("FLOW_HOME", "")
    return Path(home) / "platforms" / "asap7" / "verilog" / "stdcell" if home else None


# ------------------------------------------------------------------ ports
def rtl_ports(text):
    """{name: (direction, width)} of the RTL module's ANSI header."""
    head = text[text.index(f"module {TOP}"):]
    head = head[:head.index(");")]
    ports = {}
    for m in re.finditer(r"\b(input|output)\s+(?:logic\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)", head):
        w = abs(int(m.group(2)) - int(m.group(3))) + 1 if m.group(2) else 1
        ports[m.group(4)] = (m.group(1), w)
    return ports


def netlist_ports(text):
    """{name: (direction, width, bits)} of the netlist module `sib_ctrl`'s port declarations:
    buses as `input [9:0] q;` (bits None) or bit-blasted as `input \\q[3] ;` (bits {3: name})."""
    m = re.search(rf"\bmodule\s+{TOP}\s*\(", text)
    if not m:
        raise ValueError(f"no module {TOP} in the netlist")
    body = text[m.end():text.index("endmodule", m.end())]
    ports = {}
    decl = re.compile(r"\b(input|output)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?"
                      r"((?:\\\S+|\w+)(?:\s*,\s*(?:\\\S+|\w+))*)\s*;")
    for d in decl.finditer(body):
        for name in re.split(r"\s*,\s*", d.group(4).strip()):
            if name.startswith("\\"):
                b = re.fullmatch(r"\\(\w+)\[(\d+)\]", name)
                if not b:
                    raise ValueError(f"port {name} is neither a bus bit nor a plain name")
                base, bit = b.group(1), int(b.group(2))
                _, _, bits = ports.setdefault(base, (d.group(1), 0, {}))
                bits[bit] = name
                ports[base] = (d.group(1), len(bits), bits)
            else:
                w = abs(int(d.group(2)) - int(d.group(3))) + 1 if d.group(2) else 1
                ports[name] = (d.group(1), w, None)
    return ports


def plain_instances(text):
    """The netlist with every escaped instance name (`\\u_bs.band[0]$_DFFE_PN0P_ `) renamed to a
    plain one (gi_1, gi_2, ...), and {old name without the backslash: new name}: Icarus's SDF
    reader takes the escaped dot in such a name for a level of hierarchy."""
    if re.search(r"\bgi_\d+\b", text):
        raise ValueError("the netlist already has names gi_<n>")
    names = {}

    def sub(m):
        new = names.setdefault(m.group(2), f"gi_{len(names) + 1}")
        return f"{m.group(1)}{new} ("

    text = re.sub(r"(?m)^(\s*\w+\s+)\\(\S+)\s+\(", sub, text)
    return text, names


INSTANCE = re.compile(r"(?ms)^ (\w+) (\\\S+ |\w+) \((.*?)\);\n")
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")


def cell_outputs(files):
    """{cell: set of its output pins} from the cell models."""
    outs = {}
    for f in files:
        for m in re.finditer(r"(?s)^module\s+(\w+)\b(.*?)^endmodule", f.read_text(), re.M):
            outs[m.group(1)] = {n for d in re.findall(r"\boutput\s+([^;]*);", m.group(2))
                                for n in re.findall(r"\w+", d)}
    return outs


def grouped(text, outputs, size=GROUP):
    """The netlist's cells in modules of `size` cells (sib_grp_<k>, instances g<k>), in their
    order, and {instance: `g<k>/instance`}: Icarus's SDF reader looks each CELL up by a scan
    of every object in the instance's scope, which over the flat block's 10,000 cells took
    about 6 s a run. A net stays a wire inside its group when no other group and no port of
    the block touches it, else it becomes the group's port: an output where a pin of the
    group's cells drives it, an input elsewhere."""
    found = list(INSTANCE.finditer(text))
    if not found:
        raise ValueError("no cell instance in the netlist")
    body_end = text.rindex("endmodule")
    head = text[:found[0].start()]
    rest = "".join(text[a.end():b] for a, b in zip(found, [f.start() for f in found[1:]]
                                                    + [body_end]))
    assigns = re.findall(r"(?m)^\s*assign\s+[^;]*;", rest)
    if re.sub(r"(?m)^\s*assign\s+[^;]*;", "", rest).strip():
        raise ValueError("the netlist has statements other than assign between its cells")
    top_ports = set(re.findall(r"\b(?:input|output)\s+(?:\[\d+:\d+\]\s*)?(\w+)\s*;", head))
    groups, users = [], {}
    for a in assigns:  # the block's own assigns stay in it: their nets are ports of the groups
        for n in re.findall(r"\\\S+|[A-Za-z_]\w*(?:\[\d+\])?", a.strip()[len("assign"):]):
            users.setdefault(n, set()).add(-1)
    for k in range(0, len(found), size):
        cells = []
        for m in found[k:k + size]:
            ctype, name = m.group(1), m.group(2).strip()
            if ctype not in outputs:
                raise ValueError(f"no model of cell {ctype}")
            pins = PIN.findall(m.group(3))
            if PIN.sub("", m.group(3)).replace(",", "").strip():
                raise ValueError(f"cell {name}: connections not understood")
            cells.append((ctype, m.group(2), pins))
            for _, net in pins:
                if net.strip() and not re.fullmatch(r"\d+'[bh][0-9a-fA-FxXzZ]+", net.strip()):
                    users.setdefault(net.strip(), set()).add(len(groups))
        groups.append(cells)
    where, mods, insts = {}, [], []
    for g, cells in enumerate(groups):
        local, driven = {}, set()
        for ctype, _, pins in cells:
            for pin, net in pins:
                n = net.strip()
                if n in users:
                    local.setdefault(n, f"n{len(local)}")
                    if pin in outputs[ctype]:
                        driven.add(n)
        ports = [n for n in local if len(users[n]) > 1 or re.sub(r"\[\d+\]$", "", n) in top_ports]
        decl = [f"  {'output' if n in driven else 'input'} wire {local[n]}" for n in ports]
        wires = [f"  wire {local[n]};" for n in local if n not in ports]
        lines = []
        for ctype, name, pins in cells:
            conn = ", ".join(f".{pin}({local.get(net.strip(), net)})" for pin, net in pins)
            lines.append(f"  {ctype} {name}({conn});")
            where[name.strip().lstrip("\\")] = f"g{g}/{name.strip()}"
        mods.append(f"module sib_grp_{g} (\n" + ",\n".join(decl) + "\n);\n"
                    + "\n".join(wires + lines) + "\nendmodule\n")
        insts.append(f" sib_grp_{g} g{g} (" + ", ".join(f".{local[n]}({n} )" for n in ports)
                     + ");")
    return (head + "\n".join(insts + [a.rstrip() for a in assigns]) + "\n" + text[body_end:]
            + "\n" + "\n".join(mods)), where


def wrapper_text(rtl, net, sdf):
    """The RTL's ports around the netlist, the SDF annotated, and the delay probe."""
    decl, conn = [], []
    for name, (dirn, w) in rtl.items():
        decl.append(f"  {dirn} wire {'[%d:0] ' % (w - 1) if w > 1 else ''}{name}")
        bits = net[name][2]
        if bits is None:
            conn.append(f"    .{name}({name})")
        else:
            conn += [f"    .{bits[i]} ({name}[{i}])" for i in sorted(bits)]
    outs = " or ".join(OUTS)
    sdf_line = f'  initial $sdf_annotate("{sdf}", u_gate);\n' if sdf else ""
    return f"""`timescale 1ps/1ps
// The routed netlist of sib_ctrl with the RTL's ports, its SDF annotated (written by benches/gate_bench.py).
module {WRAPPER} (
{(',' + chr(10)).join(decl)}
);

  {TOP} u_gate (
{(',' + chr(10)).join(conn)}
  );

{sdf_line}
  // probe: refclk edge to output change, outside reset (0 ps when no delay is annotated)
  longint t_ref = 0, t_rst = 0, d = 0, d_min = -1, d_max = -1;
  integer n_chg = 0;
  always @(refclk) t_ref = $time;
  always @(rst_n) t_rst = $time;
  always @({outs}) begin
    d = $time - t_ref;
    if (t_ref > 0 && t_rst < t_ref && rst_n === 1'b1 && d < 2000) begin
      n_chg = n_chg + 1;
      if (d_min < 0 || d < d_min) d_min = d;
      if (d > d_max) d_max = d;
    end
  end
  final $display("gate probe: %0d output changes, refclk to output %0d..%0d ps", n_chg, d_min, d_max);

endmodule
"""


# ------------------------------------------------------------------ SDF for Icarus
TOKEN = re.compile(r'\s*(?:(\()|(\))|("(?:[^"\\]|\\.)*")|((?:[^\s()"\\]|\\.)+))', re.S)


def sdf_parse(text):
    """The SDF as nested lists of atoms (strings, escapes kept)."""
    stack = [[]]
    pos = 0
    for m in TOKEN.finditer(text):
        if m.start() != pos and text[pos:m.start()].strip():
            raise ValueError(f"SDF: cannot read {text[pos:m.start()][:40]!r}")
        pos = m.end()
        if m.group(1):
            stack.append([])
        elif m.group(2):
            node = stack.pop()
            if not stack:
                raise ValueError("SDF: unbalanced ')'")
            stack[-1].append(node)
        else:
            stack[-1].append(m.group(3) or m.group(4))
    if text[pos:].strip() or len(stack) != 1:
        raise ValueError("SDF: unbalanced '(' or trailing text")
    return stack[0]


def sdf_write(node, out, depth=0):
    if isinstance(node, str):
        out.append(node)
        return
    if depth <= 4 or any(isinstance(x, list) and x and x[0] in ("CELL", "DELAY", "ABSOLUTE", "INCREMENT")
                         for x in node):
        out.append("\n" + " " * depth + "(")
    else:
        out.append("(")
    for i, x in enumerate(node):
        if i:
            out.append(" ")
        sdf_write(x, out, depth + 1)
    out.append(")")


def timescale_ps(node):
    """The SDF's TIMESCALE in ps (1 ns when it has none, as the SDF standard says)."""
    for x in node:
        if isinstance(x, list) and x and x[0] == "TIMESCALE":
            m = re.fullmatch(r"([0-9.]+)\s*([a-z]+)", "".join(x[1:]))
            if not m or m.group(2) not in UNITS_PS:
                raise ValueError(f"SDF: TIMESCALE {' '.join(x[1:])} not understood")
            return float(m.group(1)) * UNITS_PS[m.group(2)]
    return 1000.0


def pick(value, worst, scale):
    """One number (ps) from an SDF value list: the max field of min:typ:max for the slow
    corner (worst=max), the min field for the fast (worst=min); None when empty."""
    if not value:
        return None
    fields = [float(f) for f in value[0].split(":") if f]
    return worst(fields) * scale if fields else None


def merge_iopaths(entries, worst, scale, stats):
    """{(source, destination): [delays]} of one cell's IOPATHs, plain and conditional (COND),
    each pin pair once with the worst of its delays: Icarus 13 ignores COND entries."""
    out = {}
    for e in entries:
        if e[0] in ("COND", "CONDELSE"):
            stats["cond"] += 1
            e = e[-1]
        key = (e[1], e[2])
        key = tuple(k if isinstance(k, str) else tuple(k) for k in key)
        vals = [pick(v, worst, scale) for v in e[3:] if isinstance(v, list)]
        if len(vals) == 1:
            vals = vals * 2  # one value: rise and fall
        old = out.get(key)
        if old is None:
            out[key] = vals
            continue
        n = max(len(old), len(vals))
        old = old + [old[-1]] * (n - len(old))
        vals = vals + [vals[-1]] * (n - len(vals))
        out[key] = [y if x is None else x if y is None else worst(x, y) for x, y in zip(old, vals)]
    return out


def split_pin(path, divider):
    """(instance, pin) of an SDF port path, instance None for a port of the design."""
    for i in range(len(path) - 1, 0, -1):
        if path[i] == divider and path[i - 1] != "\\":
            return path[:i], path[i + 1:]
    return None, path


def pin_of(port):
    return port if isinstance(port, str) else port[-1]  # (posedge CLK) -> CLK


def sdf_for_icarus(text, worst, rename=None):
    """The SDF as Icarus 13 applies it, fast: delays in ps with TIMESCALE 1ps (Icarus reads the
    numbers in the annotated modules' time unit, ignoring TIMESCALE; the cell models are
    compiled at 1ps), one number a delay (the max or min field of min:typ:max), COND paths
    merged into plain ones (Icarus ignores COND), timing checks dropped (Icarus does not run
    them), and each INTERCONNECT delay added to the paths from the pin it ends at (Icarus's
    own interconnect annotation took a minute a run), or, at a pin with no path (a flop's D,
    an output port), to its driver's paths when that is the driver's only load; any other
    wire is dropped and counted.
    `rename` maps an instance's name, SDF escapes removed, to its name in the netlist given to
    Icarus. Returns (text, stats)."""
    tree = sdf_parse(text)
    if len(tree) != 1 or not tree[0] or tree[0][0] != "DELAYFILE":
        raise ValueError("SDF: no DELAYFILE")
    top = tree[0]
    scale = timescale_ps(top)
    divider = next((x[1] for x in top if isinstance(x, list) and x and x[0] == "DIVIDER"), ".")
    stats = {"cell": 0, "iopath": 0, "cond": 0, "interconnect": 0, "folded": 0,
             "wire_dropped": 0, "wire_dropped_max_ps": 0.0, "timingcheck": 0, "other": 0}
    header, cells, wires = [], [], []
    for x in top[1:]:
        if not (isinstance(x, list) and x):
            raise ValueError(f"SDF: unexpected {x!r}")
        if x[0] == "TIMESCALE":
            header.append(["TIMESCALE", "1ps"])
        elif x[0] in ("VOLTAGE", "TEMPERATURE"):
            v = pick(x[1:], worst, 1.0)  # Icarus takes the typical field, empty in min::max
            header.append([x[0]] + ([f"{v:.3f}"] if v is not None else []))
        elif x[0] != "CELL":
            header.append(x)
            continue
        else:
            stats["cell"] += 1
            ctype = next((y for y in x if isinstance(y, list) and y and y[0] == "CELLTYPE"), None)
            inst = next((y for y in x if isinstance(y, list) and y and y[0] == "INSTANCE"), None)
            name = inst[1] if inst and len(inst) > 1 else ""
            entries = []
            for y in x:
                if not (isinstance(y, list) and y) or y[0] in ("CELLTYPE", "INSTANCE"):
                    continue
                if y[0] == "TIMINGCHECK":
                    stats["timingcheck"] += len(y) - 1
                    continue
                if y[0] != "DELAY":
                    stats["other"] += 1
                    continue
                for kind in y[1:]:
                    if not (isinstance(kind, list) and kind and kind[0] == "ABSOLUTE"):
                        stats["other"] += 1
                        continue
                    for e in kind[1:]:
                        if e[0] in ("IOPATH", "COND", "CONDELSE"):
                            entries.append(e)
                        elif e[0] == "INTERCONNECT":
                            vals = [v for v in (pick(v, worst, scale) for v in e[3:]) if v is not None]
                            pre = name + divider if name else ""
                            wires.append((pre + e[1], pre + e[2], worst(vals) if vals else 0.0))
                            stats["interconnect"] += 1
                        else:
                            stats["other"] += 1
            cells.append((ctype, name, merge_iopaths(entries, worst, scale, stats)))
    paths = {name: p for _, name, p in cells if name}
    loads = {}
    for src, _, _ in wires:
        loads[src] = loads.get(src, 0) + 1
    for src, dst, d in wires:
        inst, pin = split_pin(dst, divider)
        s_inst, s_pin = split_pin(src, divider)
        # onto the paths from the pin it ends at; else (an output port, a flop's D) onto its
        # driver's paths when the driver has no other load
        target, keys = inst, [k for k in paths.get(inst, {}) if pin_of(k[0]) == pin]
        if not keys and loads[src] == 1:
            target, keys = s_inst, [k for k in paths.get(s_inst, {}) if pin_of(k[1]) == s_pin]
        if not keys:
            if d > 0:
                stats["wire_dropped"] += 1
                stats["wire_dropped_max_ps"] = max(stats["wire_dropped_max_ps"], d)
            continue
        stats["folded"] += 1
        for k in keys:
            paths[target][k] = [None if v is None else v + d for v in paths[target][k]]
    new = ["DELAYFILE"] + header
    for ctype, name, p in cells:
        if not p:
            continue
        if rename:
            name = rename.get(re.sub(r"\\(.)", r"\1", name), name)
        stats["iopath"] += len(p)
        iop = [["IOPATH", a if isinstance(a, str) else list(a), b if isinstance(b, str) else list(b)]
               + [[] if v is None else [f"{v:.3f}"] for v in vals] for (a, b), vals in p.items()]
        new.append(["CELL", ctype, ["INSTANCE"] + ([name] if name else []),
                    ["DELAY", ["ABSOLUTE"] + iop]])
    out = []
    sdf_write(new, out)
    return "".join(out).lstrip() + "\n", stats


# ------------------------------------------------------------------ one pass
def plain_paths(block):
    """A specify block's state-dependent paths (`if (...)`, `ifnone`) as one plain path a pin
    pair: Icarus 13 drops `ifnone` on edge paths and SDF's COND, which left a flop's reset
    path with no active delay while its clock was X (the output held its X)."""
    out, seen = [], set()
    for stmt in block.split(";"):
        s = stmt.strip()
        if not s:
            continue
        if s.startswith("if") and not s.startswith("ifnone"):
            i, depth = s.index("("), 0
            for j in range(i, len(s)):
                depth += {"(": 1, ")": -1}.get(s[j], 0)
                if depth == 0:
                    break
            s = s[j + 1:].strip()
        elif s.startswith("ifnone"):
            s = s[len("ifnone"):].strip()
        s = " ".join(s.split())
        if s in seen:
            continue
        seen.add(s)
        out.append("\t\t" + s + ";")
    return "\n" + "\n".join(out) + "\n\t"


def no_checks(module):
    """One cell model without its timing checks, which Icarus does not run: the checks go from
    the specify block, the gates that only form their conditions (`Additional timing gates`)
    go, and each check's delayed copy of a pin (`delayed_D`, 0 ps here) becomes the pin. In a
    flop these gates were five of its evaluations at every clock edge."""
    head = module[:module.index("\n") + 1]
    if "endspecify" not in module:
        return module
    spec = re.search(r"(?s)\bspecify\b(.*?)\bendspecify\b", module)
    body = module[:spec.start()] + "specify" + "".join(
        s + ";" for s in spec.group(1).split(";")[:-1] if not s.strip().startswith("$")) \
        + spec.group(1).split(";")[-1] + "endspecify" + module[spec.end():]
    extra = re.search(r"(?s)// Additional timing wires\n(.*?)// Additional timing gates\n(.*?)"
                      r"(?=\n\s*specify\b)", body)
    gone = set()
    if extra:
        gone = set(re.findall(r"\w+", re.sub(r"\bwire\b", "", extra.group(1))))
        kept = [ln for ln in extra.group(2).splitlines()
                if not (m := re.match(r"\s*\w+\s*\(\s*(\w+)\s*,", ln)) or m.group(1) not in gone]
        body = body[:extra.start()] + "\n".join(kept) + body[extra.end():]
    ports = set(re.findall(r"\w+", head[head.index("("):]))
    copies = re.search(r"(?m)^\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;\n", body)
    if copies:
        names = re.findall(r"delayed_(\w+)", copies.group(1))
        if not set(names) <= ports:
            raise ValueError(f"cell model {head.strip()}: delayed copies of non-pins {names}")
        body = body[:copies.start()] + body[copies.end():]
        for n in names:
            body = re.sub(rf"\bdelayed_{n}\b", n, body)
    left = [n for n in gone if re.search(rf"\b{n}\b", body)]
    if left or "$" in body[body.index("specify"):body.index("endspecify")]:
        raise ValueError(f"cell model {head.strip()}: timing-check nets still used: {left}")
    return body


def prepare_cells(src, dst):
    """The kit's cell models copied for Icarus: `timescale 1ps/1ps (their own 1ns/10ps would
    round every annotated delay to 10 ps), plain specify paths (plain_paths) and no timing
    checks (no_checks)."""
    dst.mkdir(parents=True, exist_ok=True)
    files = []
    for name in CELL_FILES:
        text = (src / name).read_text()
        text = re.sub(r"`timescale\s+\S+\s*/\s*\S+", "`timescale 1ps/1ps", text)
        text = re.sub(r"(?s)(\bspecify\b)(.*?)(\bendspecify\b)",
                      lambda m: m.group(1) + plain_paths(m.group(2)) + m.group(3), text)
        text = re.sub(r"(?s)^module\b.*?^endmodule\b", lambda m: no_checks(m.group(0)), text,
                      flags=re.M)
        (dst / name).write_text(text)
        files.append(dst / name)
    return files


def gate_pass(runner, label, netlist, sdf, worst, cells, rtl, net, cases, work):
    """Build the wrapper, netlist and cells with one SDF and run `cases`; returns
    (failed names, broken names, wall s, CPU s, probe (min, max) ps or None)."""
    pdir = work / label
    pdir.mkdir(parents=True, exist_ok=True)
    sdf_out = pdir / f"{TOP}_{label}.sdf"
    net_text, plain = plain_instances(netlist.read_text())
    net_text, where = grouped(net_text, cell_outputs(cells))
    rename = {**where, **{old: where[new] for old, new in plain.items()}}
    netlist = pdir / f"{TOP}_plain.v"
    netlist.write_text(net_text)
    text, st = sdf_for_icarus(sdf.read_text(), worst, rename)
    sdf_out.write_text(text)
    print(f"gate: {label} SDF {sdf.name}: {st['cell']} cells, {st['iopath']} paths "
          f"({st['cond']} COND entries merged, the {'max' if worst is max else 'min'} taken), "
          f"{st['interconnect']} wires ({st['folded']} added to the paths of the cell they enter "
          f"or of their only driver, {st['wire_dropped']} dropped, up to "
          f"{st['wire_dropped_max_ps']:.1f} ps), "
          f"{st['timingcheck']} timing checks dropped"
          f"{', %d other entries dropped' % st['other'] if st['other'] else ''}; "
          f"{len(plain)} escaped instance names made plain; the cells in "
          f"{-(-len(where) // GROUP)} modules of up to {GROUP}")
    wrapper = pdir / f"{WRAPPER}.v"
    wrapper.write_text(wrapper_text(rtl, net, sdf_out))
    build = pdir / "build"
    try:
        runner.build(sources=[wrapper, netlist] + cells, hdl_toplevel=WRAPPER,
                     build_args=["-gspecify"], timescale=("1ps", "1ps"),
                     build_dir=build, always=True, log_file=pdir / "build.log")
    except (SystemExit, Exception) as exc:
        log = (pdir / "build.log").read_text() if (pdir / "build.log").is_file() else ""
        print(f"gate: {label} build failed ({type(exc).__name__}: {exc})")
        print("\n".join(log.strip().splitlines()[-20:]))
        return None
    log = (pdir / "build.log").read_text()
    sorry = sorted(set(re.findall(r"sorry: (.*)", log)))
    for s in sorry:
        print(f"gate: iverilog: sorry: {s}")
    failed, broken, probes = [], [], []
    t0, cpu0 = time.monotonic(), 0.0
    for name, verdict, _reason, _dt, cpu in run_cases(runner, WRAPPER, build, cases, pdir,
                                                       suffix=f"@{label}", plusargs=["-sdf-warn"]):
        cpu0 += cpu
        if verdict != "pass":
            failed.append(name)
        if verdict == "error":
            broken.append(name)
        slog = (pdir / name / "sim.log")
        slog = slog.read_text() if slog.is_file() else ""
        errs = [ln for ln in slog.splitlines() if "SDF ERROR" in ln or "SDF WARNING" in ln]
        if errs:
            print(f"gate: {name}: {len(errs)} SDF errors or warnings (delays not applied), "
                  f"first: {errs[0].strip()}")
            broken.append(name)
        m = PROBE_RE.search(slog)
        if m and int(m.group(1)):
            probes.append((int(m.group(2)), int(m.group(3))))
    probe = (min(p[0] for p in probes), max(p[1] for p in probes)) if probes else None
    return failed, broken, time.monotonic() - t0, cpu0, probe


def main():
    ap = argparse.ArgumentParser(
        description="the logic bench's cases on sib_ctrl's routed netlist with the kit's cell "
                    "models and the SDF delays in Icarus: one line a case, then "
                    "`gate_failures = N`; exit non-zero only when the bench cannot run",
        epilog="-k makes a partial (development) run, which exits non-zero")
    ap.add_argument("--netlist", required=True, help="the routed netlist (module sib_ctrl)")
    ap.add_argument("--sdf", required=True, help="the slow corner's SDF: every case")
    ap.add_argument("--sdf-fast", default="", help="the fast corner's SDF: the cases of "
                    "--fast-cases")
    ap.add_argument("--fast-cases", default="all",
                    help="`all` (default) or comma-separated case names for the fast SDF, "
                         f"such as {','.join(R2_R8)} (R2 and R8 only)")
    ap.add_argument("--pass", dest="only", choices=("both", "slow", "fast"), default="both",
                    help="run both passes (default), or one of them: two processes at once "
                         "(the flow bench), each printing its own gate_failures")
    ap.add_argument("-k", default="", help="run only the cases whose names hold this")
    ap.add_argument("--keep", default="", help="folder to keep the builds and the logs in")
    a = ap.parse_args()
    if a.only == "fast" and not a.sdf_fast:
        print("gate: --pass fast needs --sdf-fast")
        print("gate_failures = nan")
        return 1

    missing = [f for f in needed_files(False) if not f.is_file()]
    netlist, sdf = Path(a.netlist), Path(a.sdf)
    sdf_fast = Path(a.sdf_fast) if a.sdf_fast else None
    missing += [p for p in (netlist, sdf, sdf_fast) if p is not None and not p.is_file()]
    src = cell_dir()
    if src is None:
        print("gate: FLOW_HOME is not set: no cell models")
        print("gate_failures = nan")
        return 1
    missing += [src / f for f in CELL_FILES if not (src / f).is_file()]
    for f in missing:
        print(f"gate: missing {f}")
    cases = discover() if CASES.is_dir() else []
    if not cases:
        print("gate: no case in tests/cases/")
    if missing or not cases:
        print("gate_failures = nan")
        return 1
    try:
        rtl = rtl_ports((ROOT / "rtl" / f"{TOP}.sv").read_text())
        net = netlist_ports(netlist.read_text())
    except ValueError as exc:
        print(f"gate: {exc}")
        print("gate_failures = nan")
        return 1
    bad = [f"{n} ({rtl[n][0]} {rtl[n][1]} bits; netlist: "
           f"{' '.join(map(str, net[n][:2])) if n in net else 'none'})"
           for n in rtl if n not in net or net[n][:2] != rtl[n]]
    bad += [f"{n} (not in the RTL)" for n in net if n not in rtl]
    if bad:
        print(f"gate: the netlist's ports differ from rtl/{TOP}.sv: {', '.join(bad)}")
        print("gate_failures = nan")
        return 1

    from cocotb_tools.runner import get_runner

    work_ctx = tempfile.TemporaryDirectory(prefix="sib_gate_") if not a.keep else None
    work = Path(a.keep) if a.keep else Path(work_ctx.name)
    work.mkdir(parents=True, exist_ok=True)
    cells = prepare_cells(src, work / "cells")
    chosen = [(m, f) for m, f in cases if a.k in f[len("case_"):]]
    names = [f[len("case_"):] for _, f in chosen]
    fast_names = names if a.fast_cases == "all" else [n for n in a.fast_cases.split(",") if n]
    unknown = [n for n in fast_names if n not in [f[len("case_"):] for _, f in cases]]
    if unknown:
        print(f"gate: --fast-cases names no case: {', '.join(unknown)}")
        print("gate_failures = nan")
        return 1
    passes = [("slow", sdf, max, chosen)]
    if sdf_fast is not None:
        passes.append(("fast", sdf_fast, min, [(m, f) for m, f in chosen
                                               if f[len("case_"):] in fast_names]))
        left = [n for n in names if n not in fast_names]
        if left:
            print(f"gate: not run at the fast SDF (left out by --fast-cases): "
                  f"{', '.join(left)}")
    else:
        print("gate: no fast SDF given: every case at the slow SDF only")
    if a.only != "both":
        other = "fast" if a.only == "slow" else "slow"
        print(f"gate: the {other} pass is not run here (--pass {a.only}): another run takes it")
        passes = [x for x in passes if x[0] == a.only]
    print(f"gate: netlist {netlist.name}, cells {', '.join(CELL_FILES)} of the asap7 platform, "
          f"iverilog -gspecify; timing checks not simulated")

    runner = get_runner("icarus")
    failed, broken, cpu_all = [], [], 0.0
    t0 = time.monotonic()
    for label, path, worst, todo in passes:
        r = gate_pass(runner, label, netlist, path, worst, cells, rtl, net, todo, work)
        if r is None:
            print("gate_failures = nan")
            return 1
        f, b, wall, cpu, probe = r
        failed += f
        broken += b
        cpu_all += cpu
        print(f"gate: {label}: {len(todo)} cases, {len(f)} failed: {', '.join(f) or 'none'}; "
              f"{wall:.0f} s wall, {cpu:.0f} s CPU")
        if probe is None:
            print(f"gate: {label}: the delay probe saw no output change within 2 ns after a "
                  f"reference edge (delays not applied, or longer than half a period)")
            broken.append(f"probe@{label}")
            print(f"gate_out_delay_min_ps_{label} = nan")
        else:
            print(f"gate_out_delay_min_ps_{label} = {probe[0]}")
            print(f"gate_out_delay_max_ps_{label} = {probe[1]}")
            if probe[0] <= 0:
                print(f"gate: {label}: an output changed at the refclk edge itself: the SDF's "
                      f"delays are not applied")
                broken.append(f"probe@{label}")
    me = resource.getrusage(resource.RUSAGE_SELF)
    print(f"gate_cpu_s = {cpu_all + me.ru_utime + me.ru_stime:.0f}")
    print(f"gate: {time.monotonic() - t0:.0f} s wall in all")
    if broken:
        print(f"gate: could not run: {', '.join(broken)}")
        print("gate_failures = nan")
    else:
        print(f"gate_failures = {len(failed)}")
    if work_ctx is not None:
        work_ctx.cleanup()
    return 1 if (broken or a.k) else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write the sequencer's gate-level Verilog from Yosys as a transistor-level SPICE subcircuit.

Usage (from the project root): python3 scripts/seq_spice.py build/saver_seq.v build/saver_seq.spice
Instances are the kit's standard cells, with pins in the order of the kit's SPICE file.

With --def, for the routed layout's schematic (LVS):
    python3 scripts/seq_spice.py FLOW/6_final.v build/saver_seq_final.spice --def FLOW/6_final.def
the DEF's placed cells must be the netlist's and more: a cell that only the DEF holds joins the
subcircuit on the supplies if the kit gives it devices (decap cells), and is left out if it has
none (taps, fills). A DEF cell with devices and signal pins stops the run, as does a netlist
cell that the DEF lacks.
"""
import os
import re
import sys

MODULE = "saver_seq"
PORTS = ["vdd", "vss", "clk", "pd", "bias_en", "bias_en_b", "clamp", "clamp_b", "ready"]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
# Output pins of sky130_fd_sc_hd; only these may be left open (conb_1 LO, Q_N).
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK", "Z"}
CELL_PREFIX = "sky130_fd_sc_hd__"
BANNED = re.compile(r"(_lp\b|_lp_|probe|lpflow|dlclkp)")

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\d+\])?"


def fail(msg):
    sys.exit(f"seq_spice: {msg}")


def kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE file."""
    pins = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            pins[words[0]] = [w for w in words[1:] if "=" not in w]
        i += 1
    return pins


def kit_devices(path):
    """Number of element lines in every .subckt of the kit's SPICE file."""
    count, name = {}, None
    with open(path) as f:
        for line in f:
            word = line.split()[0].lower() if line.split() else ""
            if word == ".subckt":
                name = line.split()[1]
                count[name] = 0
            elif word == ".ends":
                name = None
            elif name and word[:1] in ("x", "m", "r", "c", "d", "q"):
                count[name] += 1
    return count


def def_components(path):
    """{instance: cell} of the COMPONENTS section of a DEF file, escapes removed."""
    with open(path) as f:
        text = f.read()
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not m:
        fail(f"no COMPONENTS section in {path}")
    comps = {}
    for stmt in m.group(2).split(";"):
        words = stmt.split()
        if words and words[0] == "-" and len(words) >= 3:
            comps[words[1].replace("\\", "")] = words[2]
    if len(comps) != int(m.group(1)):
        fail(f"{path} declares {m.group(1)} components and lists {len(comps)}")
    return comps


NODES = {}


def clean(name):
    """cnt[3] -> cnt_3, escaped names reduced to word characters."""
    n = name[1:] if name.startswith("\\") else name
    n = re.sub(r"\[(\d+)\]$", r"_\1", n)
    return re.sub(r"[^A-Za-z0-9_]", "_", n)


def node(name):
    """SPICE node of a Verilog net; constants and name clashes stop the run."""
    verilog = re.sub(r"\s+", "", name)
    if re.search(r"'[bdhBDH]|^\d", verilog):
        fail(f"constant net {verilog!r}: map constants to conb_1 in synthesis")
    n = clean(verilog)
    if n in ("vdd", "vss") or n.startswith("nc_"):
        fail(f"net {verilog!r} clashes with a reserved node name")
    if NODES.setdefault(n, verilog) != verilog:
        fail(f"nets {NODES[n]!r} and {verilog!r} both map to node {n}")
    return n


def parse(path):
    with open(path) as f:
        text = f.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.replace("endmodule", "endmodule;")
    ports, insts, alias = None, [], {}
    for stmt in (s.strip() for s in text.split(";")):
        if not stmt or stmt == "endmodule":
            continue
        m = re.fullmatch(r"module\s+(\w+)\s*\((.*)\)", stmt, flags=re.S)
        if m:
            if m.group(1) != MODULE or ports is not None:
                fail(f"unexpected module {m.group(1)!r}")
            ports = [p.strip() for p in m.group(2).split(",")]
            continue
        if re.fullmatch(r"(input|output|inout|wire)\s+(\[\d+:\d+\]\s*)?[\w\\\s,\[\]$]+", stmt):
            continue
        m = re.fullmatch(rf"assign\s+({IDENT})\s*=\s*({IDENT})", stmt)
        if m:
            alias[node(m.group(1))] = node(m.group(2))
            continue
        m = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", stmt, flags=re.S)
        if m:
            conns = {}
            body = m.group(3).strip()
            for c in filter(None, (c.strip() for c in body.split(",") if body)):
                pm = re.fullmatch(rf"\.(\w+)\s*\(\s*({IDENT})?\s*\)", c)
                if not pm:
                    fail(f"unparsed connection {c!r} in {m.group(2)}")
                if pm.group(2):
                    conns[pm.group(1)] = node(pm.group(2))
            insts.append((m.group(1), m.group(2), conns))
            continue
        fail(f"unparsed statement: {stmt[:80]!r}")
    if ports is None:
        fail(f"no module {MODULE} in {path}")
    return ports, insts, alias


def layout_only(path, insts, pins, devices, names):
    """Lines for the DEF's cells that the netlist lacks and that hold devices."""
    comps = def_components(path)
    verilog = {iname.strip().lstrip("\\"): ctype for ctype, iname, _ in insts}
    for iname, ctype in verilog.items():
        if comps.get(iname) != ctype:
            fail(f"{iname} ({ctype}) of the netlist is {comps.get(iname, 'missing')} in {path}")
    lines, skipped = [], {}
    for iname, ctype in sorted(comps.items()):
        if iname in verilog:
            continue
        if not ctype.startswith(CELL_PREFIX) or ctype not in pins:
            fail(f"{iname} of {path}: {ctype} is not a kit standard cell")
        if not devices.get(ctype):
            skipped[ctype] = skipped.get(ctype, 0) + 1
            continue
        if not set(pins[ctype]) <= set(SUPPLY):
            fail(f"{iname} of {path}: {ctype} has devices and signal pins, but no netlist connection")
        inst = "X" + clean(iname)
        if inst in names:
            fail(f"duplicate instance name {inst}")
        names.add(inst)
        lines.append(f"{inst} " + " ".join(SUPPLY[p] for p in pins[ctype]) + f" {ctype}")
    left = ", ".join(f"{n} {c[len(CELL_PREFIX):]}" for c, n in sorted(skipped.items()))
    return [f"* layout only, with no devices, left out: {left or 'none'}"] + lines


def main():
    args = sys.argv[1:]
    layout_def = None
    if len(args) == 4 and args[2] == "--def":
        layout_def = args[3]
        args = args[:2]
    if len(args) != 2:
        fail("usage: seq_spice.py <gate-level .v> <output .spice> [--def <placed .def>]")
    src, dst = args
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    kit = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    pins = kit_pins(kit)
    ports, insts, alias = parse(src)
    if sorted(ports) != sorted(PORTS[2:]):
        fail(f"ports {ports} differ from {PORTS[2:]}")
    if not insts:
        fail("no cell instances")

    def resolve(n):
        seen = set()
        while n in alias:
            if n in seen:
                fail(f"assign loop at {n}")
            seen.add(n)
            n = alias[n]
        return n

    # Port aliases must end on the port name itself.
    rename = {}
    for lhs in list(alias):
        root = resolve(lhs)
        if lhs in PORTS and root in PORTS and root != lhs:
            fail(f"ports {lhs} and {root} are shorted")
        if lhs in PORTS:
            if rename.setdefault(root, lhs) != lhs:
                fail(f"ports {lhs} and {rename[root]} are shorted")

    lines = [f"* Generated by scripts/seq_spice.py from {src}"
             + (f" and {layout_def}" if layout_def else "") + "; do not edit.",
             f".subckt {MODULE} " + " ".join(PORTS)]
    names = set()
    for ctype, iname, conns in insts:
        if not ctype.startswith(CELL_PREFIX) or ctype not in pins:
            fail(f"{iname}: {ctype} is not a kit standard cell")
        if BANNED.search(ctype):
            fail(f"{iname}: {ctype} is not allowed")
        inst = "X" + clean(iname.strip())
        if inst in names:
            fail(f"duplicate instance name {inst}")
        names.add(inst)
        extra = set(conns) - set(pins[ctype])
        if extra:
            fail(f"{iname}: pins {sorted(extra)} not on {ctype}")
        nodes = []
        for p in pins[ctype]:
            if p in SUPPLY:
                if p in conns:
                    fail(f"{iname}: supply pin {p} connected in the netlist")
                nodes.append(SUPPLY[p])
            elif p in conns:
                n = resolve(conns[p])
                nodes.append(rename.get(n, n))
            elif p in OUTPUT_PINS:
                nodes.append(f"nc_{inst}_{p}")
            else:
                fail(f"{iname}: input pin {p} of {ctype} is unconnected")
        lines.append(f"{inst} " + " ".join(nodes) + f" {ctype}")
    if layout_def:
        lines += layout_only(layout_def, insts, pins, kit_devices(kit), names)
    lines.append(f".ends {MODULE}")
    used = {n for line in lines[2:-1] if not line.startswith("*") for n in line.split()[1:-1]}
    for p in PORTS[2:]:
        if p not in used:
            fail(f"port {p} reaches no cell")

    tmp = dst + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, dst)


if __name__ == "__main__":
    main()

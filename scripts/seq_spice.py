#!/usr/bin/env python3
"""Write the sequencer's gate-level Verilog from Yosys as a transistor-level SPICE subcircuit.

Usage (from the project root): python3 scripts/seq_spice.py build/saver_seq.v build/saver_seq.spice
Instances are the kit's standard cells, with pins in the order of the kit's SPICE file.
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


def main():
    if len(sys.argv) != 3:
        fail("usage: seq_spice.py <gate-level .v> <output .spice>")
    src, dst = sys.argv[1], sys.argv[2]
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

    lines = [f"* Generated by scripts/seq_spice.py from {src}; do not edit.",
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
    lines.append(f".ends {MODULE}")
    used = {n for line in lines[2:-1] for n in line.split()[1:-1]}
    for p in PORTS[2:]:
        if p not in used:
            fail(f"port {p} reaches no cell")

    tmp = dst + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, dst)


if __name__ == "__main__":
    main()

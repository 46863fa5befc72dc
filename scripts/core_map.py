#!/usr/bin/env python3
"""Names the devices of the extracted cfta after the schematic's.

Magic numbers the devices of the drawn core X0, X1, ... and keeps the schematic's net
names, flattened (xgm1/d1 becomes xgm1_d1). A drawn unit is matched to the schematic
device with the same model, the same gate net and the same pair of drain and source nets;
a unit with every terminal on one net is a dummy.

    core_map.py EXTRACTED.spice OUTPUT    writes 'X17 xgm1.xmt' lines, one per drawn device
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8")
MIM = "sky130_fd_pr__cap_mim_m3_1"


class MapError(Exception):
    pass


def subckts(text):
    """{name: (ports, [device words])} of every .subckt in a SPICE text."""
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        lines = [line.split() for line in match[3].split("\n")]
        found[match[1].lower()] = (match[2].split(), [w for w in lines if w and w[0][0] in "xXmMcC"])
    return found


def schematic_cells():
    text = "\n".join(p.read_text() for p in sorted((ROOT / "spice").glob("cfta*.spice")))
    return subckts(text)


def params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def schematic_devices(cells):
    """Flattened schematic devices of cfta: [(path, model, d, g, s, l)] and MIMs [(path, top, bottom)]."""
    if "cfta" not in cells:
        raise MapError("no .subckt cfta in spice/")
    mos, mim = [], []
    for words in cells["cfta"][1]:
        inst, cell = words[0].lower(), words[-1].lower()
        if cell not in cells:
            raise MapError(f"cfta: {inst} is a {cell}, which spice/ does not hold")
        ports, body = cells[cell]
        nets = dict(zip(ports, words[1:-1]))

        def net(n):
            return nets.get(n, f"{inst}_{n}")

        for dev in body:
            name = dev[0].lower()
            if len(dev) > 5 and MOS.fullmatch(dev[5]):
                mos.append((f"{inst}.{name}", dev[5], net(dev[1]), net(dev[2]), net(dev[3]),
                            params(dev[6:]).get("l")))
            elif len(dev) > 3 and dev[3] == MIM:
                mim.append((f"{inst}.{name}", net(dev[1]), net(dev[2])))
    return mos, mim


def extracted_devices(text):
    """Devices of the extracted cfta: [(name, model, d, g, s, l)] and MIMs [(name, top, bottom)]."""
    cells = subckts(text)
    if "cfta" not in cells:
        raise MapError("the extracted netlist has no .subckt cfta")
    mos, mim = [], []
    for dev in cells["cfta"][1]:
        if len(dev) > 5 and MOS.fullmatch(dev[5]):
            mos.append((dev[0], dev[5], dev[1], dev[2], dev[3], params(dev[6:]).get("l")))
        elif len(dev) > 3 and dev[3] == MIM:
            mim.append((dev[0], dev[1], dev[2]))
        elif dev[0][0] in "xX":
            raise MapError(f"extracted device {dev[0]} is neither a MOS nor a MIM")
    if not mos:
        raise MapError("the extracted cfta has no MOS device")
    return mos, mim


def same_l(a, b):
    try:
        return abs(float(a) - float(b)) <= 1e-3 * float(b)
    except (TypeError, ValueError):
        return False


def core_map(extracted_text, cells=None):
    """{extracted name: schematic path, or 'dummy'}; every schematic device must be drawn."""
    sch_mos, sch_mim = schematic_devices(cells or schematic_cells())
    ext_mos, ext_mim = extracted_devices(extracted_text)
    mapping, drawn = {}, set()
    for name, model, d, g, s, l in ext_mos:
        if d == g == s:
            mapping[name] = "dummy"
            continue
        hits = [p for p, m, sd, sg, ss, sl in sch_mos
                if m == model and sg == g and {sd, ss} == {d, s} and same_l(l, sl)]
        if not hits:
            raise MapError(f"extracted {name} ({model} d={d} g={g} s={s} l={l}) has no schematic device")
        # parallel schematic devices share one operating point; the first name stands for all
        mapping[name] = hits[0]
        drawn.update(hits)
    for name, top, bottom in ext_mim:
        hits = [p for p, st, sb in sch_mim if (st, sb) == (top, bottom)]
        if not hits:
            raise MapError(f"extracted MIM {name} ({top}, {bottom}) has no schematic capacitor")
        mapping[name] = hits[0]
        drawn.update(hits)
    missing = [p for p, *_ in sch_mos if p not in drawn] + [p for p, *_ in sch_mim if p not in drawn]
    if missing:
        raise MapError(f"schematic devices not drawn: {', '.join(missing[:5])}")
    return mapping


def read_map(path):
    """{extracted name (lower case): schematic path} from a map file."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise MapError(f"{path}:{number}: not 'NAME PATH'")
        found[words[0].lower()] = words[1]
    if not found:
        raise MapError(f"{path}: no devices")
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: core_map.py EXTRACTED.spice OUTPUT")
    try:
        mapping = core_map(Path(sys.argv[1]).read_text())
    except (MapError, OSError) as err:
        sys.exit(f"core_map: {err}")
    lines = [f"# Generated by scripts/core_map.py from {sys.argv[1]}; do not edit."]
    lines += [f"{name} {path}" for name, path in mapping.items()]
    Path(sys.argv[2]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

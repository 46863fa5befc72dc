#!/usr/bin/env python3
"""Names the devices of an extracted drawn cell after the schematic's.

The cell is saver_filter (the core with C1 and C2; schematic paths xcore.xgm1.xmt, xc1a,
...) or cfta (the core alone; xgm1.xmt, ...). Magic numbers the drawn devices X0, X1, ...
and keeps the schematic's net names, flattened (xcore/xgm1/t becomes xcore_xgm1_t). A drawn
MOS unit is matched to the schematic device with the same model, the same gate net, the
same pair of drain and source nets and the same length. A drawn MIM takes one schematic
capacitor with the same plates and size, and each capacitor is taken once, so C1's two units
need two drawn ones. A device with every terminal on one net is a dummy.

    core_map.py EXTRACTED.spice OUTPUT    writes 'X17 xcore.xgm1.xmt' lines, one per drawn device
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8")
MIM = "sky130_fd_pr__cap_mim_m3_1"
# Drawn cells, the enclosing one first: a netlist that holds both is judged as the filter
DRAWN_CELLS = ("saver_filter", "cfta")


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
    paths = sorted((ROOT / "spice").glob("cfta*.spice")) + [ROOT / "spice/saver_filter.spice"]
    return subckts("\n".join(p.read_text() for p in paths))


def params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def schematic_devices(cells, top="cfta"):
    """Flattened schematic devices of top: [(path, model, d, g, s, l)] and MIMs
    [(path, top plate, bottom plate, w, l)]."""
    if top not in cells:
        raise MapError(f"no .subckt {top} in spice/")
    mos, mim = [], []

    def walk(cell, nets, path, inner):
        def net(n):
            return nets.get(n, f"{inner}{n}")

        for dev in cells[cell][1]:
            name = dev[0].lower()
            if len(dev) > 5 and MOS.fullmatch(dev[5]):
                mos.append((path + name, dev[5], net(dev[1]), net(dev[2]), net(dev[3]),
                            params(dev[6:]).get("l")))
            elif len(dev) > 3 and dev[3] == MIM:
                size = params(dev[4:])
                mim.append((path + name, net(dev[1]), net(dev[2]), size.get("w"), size.get("l")))
            elif name[0] == "x":
                words = [w for w in dev[1:] if "=" not in w]
                sub = words[-1].lower()
                if sub not in cells:
                    raise MapError(f"{top}: {path}{name} is a {sub}, which spice/ does not hold")
                ports = cells[sub][0]
                if len(ports) != len(words) - 1:
                    raise MapError(f"{top}: {path}{name} has {len(words) - 1} nets, {sub} {len(ports)} ports")
                walk(sub, dict(zip(ports, (net(n) for n in words[:-1]))), f"{path}{name}.",
                     f"{inner}{name}_")

    walk(top, {p: p for p in cells[top][0]}, "", "")
    return mos, mim


def extracted_devices(text):
    """The drawn cell of an extracted netlist and its devices: (cell, [(name, model, d, g, s, l)],
    [(name, top plate, bottom plate, w, l)])."""
    cells = subckts(text)
    found = [c for c in DRAWN_CELLS if c in cells]
    if not found:
        raise MapError(f"the extracted netlist has no .subckt {' or '.join(DRAWN_CELLS)}")
    cell = found[0]
    mos, mim = [], []
    for dev in cells[cell][1]:
        if len(dev) > 5 and MOS.fullmatch(dev[5]):
            mos.append((dev[0], dev[5], dev[1], dev[2], dev[3], params(dev[6:]).get("l")))
        elif len(dev) > 3 and dev[3] == MIM:
            size = params(dev[4:])
            mim.append((dev[0], dev[1], dev[2], size.get("w"), size.get("l")))
        elif dev[0][0] in "xX":
            raise MapError(f"extracted device {dev[0]} is neither a MOS nor a MIM")
    if not mos:
        raise MapError(f"the extracted {cell} has no MOS device")
    return cell, mos, mim


def same_l(a, b):
    try:
        return abs(float(a) - float(b)) <= 1e-3 * float(b)
    except (TypeError, ValueError):
        return False


def same_size(a, b):
    """Two (w, l) pairs of a MIM, either way round."""
    return (same_l(a[0], b[0]) and same_l(a[1], b[1])) or (same_l(a[0], b[1]) and same_l(a[1], b[0]))


def core_map(extracted_text, cells=None):
    """{extracted name: schematic path, or 'dummy'}; every schematic device must be drawn."""
    cell, ext_mos, ext_mim = extracted_devices(extracted_text)
    sch_mos, sch_mim = schematic_devices(cells or schematic_cells(), cell)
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
    free = list(sch_mim)
    for name, top, bottom, w, l in ext_mim:
        if top == bottom:
            mapping[name] = "dummy"
            continue
        hits = [i for i, (p, st, sb, sw, sl) in enumerate(free)
                if (st, sb) == (top, bottom) and same_size((w, l), (sw, sl))]
        if not hits:
            raise MapError(f"extracted MIM {name} ({top}, {bottom}, w={w} l={l}) has no schematic"
                           " capacitor left")
        mapping[name] = free.pop(hits[0])[0]
    missing = [p for p, *_ in sch_mos if p not in drawn] + [p for p, *_ in free]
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

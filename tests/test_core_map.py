"""Tests of scripts/core_map.py and the drawn-core probes of scripts/saturation_list.py, on the
core alone (cfta) and on the filter (saver_filter: the core, C1 and C2)."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import core_map  # noqa: E402
import measure  # noqa: E402

CELLS = core_map.subckts("""\
.subckt cfta vdd vss a b
xp vdd vss a b pair
.ends cfta
.subckt pair vdd vss in out
xm1 out in t vss sky130_fd_pr__nfet_01v8 w=2 l=1
xm2 t vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
xc t vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair
""")

DRAWN = """\
.subckt cfta vdd vss a b
X0 b a xp_t vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 xp_t a b vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 vss vdd xp_t vss sky130_fd_pr__nfet_01v8 w=2 l=4
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X4 xp_t vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 a vss 1.5f
.ends
"""


FILTER_CELLS = core_map.subckts("""\
.subckt saver_filter vdd vss iin z1 z2
xcore vdd vss iin z1 cfta
xc2 z2 vss sky130_fd_pr__cap_mim_m3_1 w=46.2 l=46.2
xc1a z1 vss sky130_fd_pr__cap_mim_m3_1 w=46.2 l=46.2
xc1b z1 vss sky130_fd_pr__cap_mim_m3_1 w=46.2 l=46.2
.ends saver_filter
""")
FILTER_CELLS.update(CELLS)

# Flat, as Magic draws the filter: the core's nets under xcore_, units D A B A D
FILTER = """\
.subckt saver_filter vdd vss iin z1 z2
X0 z1 iin xcore_xp_t vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 xcore_xp_t iin z1 vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 vss vdd xcore_xp_t vss sky130_fd_pr__nfet_01v8 w=2 l=4
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X4 xcore_xp_t vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=46.2 w=46.2
X6 z1 vss sky130_fd_pr__cap_mim_m3_1 l=46.2 w=46.2
X7 z2 vss sky130_fd_pr__cap_mim_m3_1 l=46.2 w=46.2
X8 z1 vss sky130_fd_pr__cap_mim_m3_1 l=46.2 w=46.2
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=46.2 w=46.2
C0 z1 vss 60f
.ends
"""


def test_units_dummies_and_swapped_ends():
    found = core_map.core_map(DRAWN, CELLS)
    assert found == {"X0": "xp.xm1", "X1": "xp.xm1", "X2": "xp.xm2", "X3": "dummy", "X4": "xp.xc"}


def test_wrong_gate_or_length_fails():
    with pytest.raises(core_map.MapError, match="X2"):
        core_map.core_map(DRAWN.replace("X2 vss vdd", "X2 vss a"), CELLS)
    with pytest.raises(core_map.MapError, match="X2"):
        core_map.core_map(DRAWN.replace("w=2 l=4", "w=2 l=2"), CELLS)


def test_undrawn_device_fails():
    text = "\n".join(line for line in DRAWN.splitlines() if not line.startswith("X2 "))
    with pytest.raises(core_map.MapError, match="not drawn"):
        core_map.core_map(text, CELLS)


def test_garbled_netlist_fails():
    with pytest.raises(core_map.MapError):
        core_map.core_map("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", CELLS)
    with pytest.raises(core_map.MapError):
        core_map.core_map(".subckt cfta a b\n.ends\n", CELLS)


def test_filter_known_answer():
    found = core_map.core_map(FILTER, FILTER_CELLS)
    assert found == {"X0": "xcore.xp.xm1", "X1": "xcore.xp.xm1", "X2": "xcore.xp.xm2",
                     "X3": "dummy", "X4": "xcore.xp.xc", "X5": "dummy", "X6": "xc1a",
                     "X7": "xc2", "X8": "xc1b", "X9": "dummy"}
    # a netlist with the core's subcircuit beside the filter is judged as the filter
    assert core_map.core_map(DRAWN + FILTER, FILTER_CELLS) == found


def test_filter_unit_count_and_nets_must_match():
    # C1 and C2 exchanged in the layout only: two units on z2
    with pytest.raises(core_map.MapError, match="X8"):
        core_map.core_map(FILTER.replace("X6 z1", "X6 z2").replace("X7 z2", "X7 z1")
                          .replace("X8 z1", "X8 z2"), FILTER_CELLS)
    # one C1 unit left out
    with pytest.raises(core_map.MapError, match="not drawn: xc1b"):
        core_map.core_map(FILTER.replace("X8 z1", "X8 vss"), FILTER_CELLS)
    # a unit of another size
    with pytest.raises(core_map.MapError, match="X7"):
        core_map.core_map(FILTER.replace("X7 z2 vss sky130_fd_pr__cap_mim_m3_1 l=46.2 w=46.2",
                                         "X7 z2 vss sky130_fd_pr__cap_mim_m3_1 l=40 w=40"), FILTER_CELLS)
    # core nets not flattened under xcore
    with pytest.raises(core_map.MapError, match="X0"):
        core_map.core_map(FILTER.replace("xcore_xp_t", "xp_t"), FILTER_CELLS)


def test_block_of_drawn_filter_device():
    drawn = {"x0": "xcore.xbias.xmncx", "x5": "xcore.xgm2.xmt", "x7": "xc1a", "x9": "dummy"}
    assert measure.block_of("xdut.x0", drawn) == "xbias"
    assert measure.block_of("xdut.x5", drawn) == "xgm2"
    assert measure.block_of("xdut.x7", drawn) == "filter"
    assert measure.block_of("xdut.x9", drawn) == "filter"
    assert measure.block_of("xdut.cw1", drawn) == "filter"
    with pytest.raises(measure.MeasureError):
        measure.block_of("xdut.x99", drawn)
    with pytest.raises(measure.MeasureError):
        measure.block_of("xdut.x0")


def test_block_of_drawn_device():
    drawn = {"x17": "xgm1.xmt", "x3": "dummy"}
    assert measure.block_of("xdut.xcore.x17", drawn) == "xgm1"
    assert measure.block_of("xdut.xcore.xgm2.xmt", drawn) == "xgm2"
    with pytest.raises(measure.MeasureError):
        measure.block_of("xdut.xcore.x99", drawn)
    with pytest.raises(measure.MeasureError):
        measure.block_of("xdut.xcore.x17")


def test_read_map(tmp_path):
    path = tmp_path / "map.txt"
    path.write_text("# header\nX17 xgm1.xmt\nX3 dummy\n")
    assert core_map.read_map(path) == {"x17": "xgm1.xmt", "x3": "dummy"}
    path.write_text("X17\n")
    with pytest.raises(core_map.MapError):
        core_map.read_map(path)


def run_check(cells, inc):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "saturation_list.py"), "--check",
                           str(cells), str(inc)], capture_output=True, text=True).returncode


def test_saturation_check_follows_the_devices(tmp_path):
    import saturation_list
    cells = tmp_path / "cells.spice"
    cells.write_text(DRAWN)
    inc = tmp_path / "sat.inc"
    inc.write_text(f"* devices {saturation_list.digest(DRAWN)}\nlet satmin = 10\n")
    assert run_check(cells, inc) == 0
    cells.write_text(DRAWN.replace("X0 b a", "X0 a b").replace("X1 xp_t a b", "X1 xp_t b a"))
    assert run_check(cells, inc) != 0
    cells.write_text(DRAWN)
    inc.write_text("let satmin = 10\n")
    assert run_check(cells, inc) != 0


def test_saturation_probes_of_the_filter(tmp_path, monkeypatch):
    import saturation_list
    monkeypatch.setattr(core_map, "schematic_cells", lambda: FILTER_CELLS)
    for text, probe in ((FILTER, "@m.xdut.x0."), (DRAWN, "@m.xdut.xcore.x0.")):
        net = tmp_path / "extracted.spice"
        net.write_text(text)
        inc = tmp_path / "sat.inc"
        saturation_list.write(net, inc)
        lines = inc.read_text().splitlines()
        assert lines[0].startswith("* Generated by scripts/saturation_list.py")
        assert lines[1] == f"* devices {saturation_list.digest(text)}"
        # X0 and X1 only: X2's gate is on vdd, X3 is a dummy
        probes = {w.split("[")[0] for line in lines for w in line.split() if w.startswith("abs(@m.")}
        assert probes == {f"abs({probe}msky130_fd_pr__nfet_01v8",
                          f"abs({probe.replace('x0', 'x1')}msky130_fd_pr__nfet_01v8"}
    # the simulated filter must be the one the probes were made from
    cells = tmp_path / "cells.spice"
    cells.write_text(FILTER)
    assert run_check(cells, inc) != 0
    saturation_list.write(cells, inc)
    assert run_check(cells, inc) == 0
    cells.write_text(FILTER.replace("X6 z1", "X6 vss").replace("X5 vss", "X5 z1"))
    assert run_check(cells, inc) != 0

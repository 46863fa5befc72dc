"""Tests of scripts/core_map.py and the drawn-core probes of scripts/saturation_list.py."""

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

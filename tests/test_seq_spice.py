"""scripts/seq_spice.py --def: the routed sequencer's schematic for the macro's LVS."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "seq_spice.py"
CASE = ROOT / "tests" / "cases" / "seq_def"


def run(tmp_path, netlist=None, placed=None):
    out = tmp_path / "seq.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(netlist or CASE / "saver_seq.v"), str(out),
                           "--def", str(placed or CASE / "placed.def")], capture_output=True, text=True)
    return done, (out.read_text() if out.exists() else None)


def test_decap_joins_taps_and_fills_left_out(tmp_path):
    done, text = run(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = text.splitlines()
    assert "XDECAP_1 vss vss vdd vdd sky130_fd_sc_hd__decap_3" in lines
    assert "* layout only, with no devices, left out: 1 fill_1, 1 tapvpwrvgnd_1" in lines
    assert "Xoutput3 clk vss vss vdd vdd clamp sky130_fd_sc_hd__buf_1" in lines
    assert sum(1 for ln in lines if ln.startswith("X")) == 6


def edited(tmp_path, old, new):
    path = tmp_path / "placed.def"
    text = (CASE / "placed.def").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    # a netlist cell that the layout lacks
    ("    - _5_ sky130_fd_sc_hd__buf_1 + PLACED ( 7820 0 ) N ;\n", ""),
    # a netlist cell placed as another cell
    ("- _4_ sky130_fd_sc_hd__inv_1", "- _4_ sky130_fd_sc_hd__buf_1"),
    # a layout cell with devices and signal pins that the netlist lacks
    ("- DECAP_1 sky130_fd_sc_hd__decap_3", "- DECAP_1 sky130_fd_sc_hd__buf_1"),
    # a count that does not match the list
    ("COMPONENTS 8 ;", "COMPONENTS 9 ;"),
    # no COMPONENTS section
    ("END COMPONENTS", "END PARTS"),
])
def test_layout_that_disagrees_fails(tmp_path, old, new):
    done, text = run(tmp_path, placed=edited(tmp_path, old, new))
    assert done.returncode != 0 and "seq_spice:" in (done.stderr + done.stdout)
    assert text is None

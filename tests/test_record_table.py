"""Tests of scripts/record_table.py."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "record_table.py"

VALUES = """\
row,where,value,unit,netlist
q,tt,0.71,,schematic
q,ss_cold,0.74,,schematic
zin,tt,40,Ohm,schematic
q_mismatch,tt sample 1,0.70,,schematic
q_mismatch,tt sample 2,0.74,,schematic
q_mismatch,tt sample 3,0.72,,schematic
"""


def run(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), "--title", "T", "--command", "c"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_each_row_at_each_corner(tmp_path):
    code, out, _ = run(tmp_path, VALUES)
    assert code == 0
    assert "| row | unit | tt | ss_cold |" in out
    assert "| q |  | 0.71 | 0.74 |" in out
    # zin was not run at ss_cold: an empty cell, not a zero
    assert "| zin | Ohm | 40 |  |" in out


def test_sample_spread(tmp_path):
    _, out, _ = run(tmp_path, VALUES)
    # mean 0.72, sample sigma 0.02
    assert "| q_mismatch |  | 3 | 0.7 | 0.74 | 0.72 | 0.02 |" in out


def test_samples_in_either_order(tmp_path):
    lines = VALUES.split("\n")
    swapped = "\n".join(lines[:4] + [lines[6], lines[5], lines[4]] + lines[7:])
    _, out, _ = run(tmp_path, swapped)
    assert "| q_mismatch |  | 3 | 0.7 | 0.74 | 0.72 | 0.02 |" in out


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", "row,where,value,unit,netlist\n",
                                  VALUES.replace("0.74,,schematic", "nan-ish,,schematic", 1)])
def test_garbled_values_fail(tmp_path, text):
    code, out, err = run(tmp_path, text)
    assert code != 0 and out == "" and err


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.csv"), "--title", "T",
                           "--command", "c"], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""

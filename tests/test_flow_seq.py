"""Tests of the report reader of scripts/flow_seq.sh (--read).

tests/cases/flow_good holds short cases written in the formats of the flow's 6_finish.rpt,
5_2_route.log and 5_route_drc.rpt (finish_report.txt, route_log.txt, route_drc.txt) with
made-up figures; flow_bad has a garbled finish report and no route log.
Other faults are written here from the good set.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_seq.sh"
GOOD = ROOT / "tests" / "cases" / "flow_good"
BAD = ROOT / "tests" / "cases" / "flow_bad"
NAMES = ("finish_report.txt", "route_log.txt", "route_drc.txt")


def read(folder, finish=None):
    """Run the reader on folder's reports, or on another finish report."""
    args = [str(Path(folder) / name) for name in NAMES]
    if finish:
        args[0] = str(finish)
    return subprocess.run(["bash", str(SCRIPT), "--read", *args], capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in stdout.splitlines())}


def copy_good(tmp_path):
    for name in NAMES:
        shutil.copy(GOOD / name, tmp_path / name)
    return tmp_path


def assert_fails(run):
    assert run.returncode != 0
    assert run.stdout == ""
    assert "flow_seq.sh:" in run.stderr


# Known answers

def test_good_set():
    run = read(GOOD)
    assert run.returncode == 0, run.stderr
    assert run.stdout == (GOOD / "expected.txt").read_text()
    fig = figures(run.stdout)
    # setup from the max section, hold from the min one, sign kept
    assert fig == {"setup_slack_ns": 41.37, "hold_slack_ns": -0.04, "route_violations": 2}


def test_swapped_sections_swap_figures(tmp_path):
    d = copy_good(tmp_path)
    rpt = d / "finish_report.txt"
    text = rpt.read_text().replace("-path_delay min", "-path_delay TMP")
    text = text.replace("-path_delay max", "-path_delay min").replace("-path_delay TMP", "-path_delay max")
    rpt.write_text(text)
    fig = figures(read(d).stdout)
    assert fig["setup_slack_ns"] == -0.04
    assert fig["hold_slack_ns"] == 41.37


def test_clean_route(tmp_path):
    d = copy_good(tmp_path)
    (d / "route_drc.txt").write_text("")
    log = d / "route_log.txt"
    log.write_text(log.read_text().replace("Number of violations = 2.", "Number of violations = 0."))
    assert figures(read(d).stdout)["route_violations"] == 0


# Missing and garbled reports

@pytest.mark.parametrize("name", NAMES)
def test_missing_report(tmp_path, name):
    d = copy_good(tmp_path)
    (d / name).unlink()
    assert_fails(read(d))


def test_bad_set():
    assert_fails(read(BAD))
    assert_fails(read(GOOD, finish=BAD / "finish_report.txt"))


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("finish_report.txt", "41.37   slack (MET)", "No paths found."),
        ("finish_report.txt", "-0.04   slack (VIOLATED)", "-0.04   slack (VIOLATED)\n   0.11   slack (MET)"),
        ("finish_report.txt", "finish report_checks -path_delay min", "finish report_checks"),
        ("route_log.txt", "[INFO DRT-0198] Complete detail routing.", "[ERROR DRT-0001] stopped."),
        ("route_log.txt", "Number of violations = 2.", "Number of violations = two."),
        ("route_log.txt", "Number of violations = 2.", "Number of violations = 1."),
        ("route_drc.txt", "on Layer met2", "met2"),
    ],
)
def test_garbled_report(tmp_path, name, old, new):
    d = copy_good(tmp_path)
    path = d / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert_fails(read(d))


# Work folder

@pytest.mark.parametrize("folder", [".", "flow/saver_seq", "doc/flow_run"])
def test_refuses_tracked_tree(folder):
    run = subprocess.run(["bash", str(SCRIPT), folder], capture_output=True, text=True, cwd=ROOT)
    assert_fails(run)
    assert "tracked tree" in run.stderr
    assert not (ROOT / "doc" / "flow_run").exists()

"""Tests of scripts/datasheet_plots.py and scripts/datasheet_table.py.

The ds_* files in tests/cases are made-up runs in the wrdata and values.csv formats:
ds_ac.txt holds |h| of 1, 1, 1, 0.5, 0.1, 0.1, 0.01, 0.01, 0.01, 0.001, 0.001 (real and
imaginary columns, signs mixed) and ds_ac_mag.txt the same as one magnitude column;
ds_noise.txt is 20 pA/rtHz from 10 kHz to 2 MHz, with 1000 pA/rtHz below 10 kHz and
10000 pA/rtHz at 3 MHz so that a wrong lower end or range shows at once.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["MPLBACKEND"] = "Agg"

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PLOTS = ROOT / "scripts" / "datasheet_plots.py"
TABLE = ROOT / "scripts" / "datasheet_table.py"

sys.path.insert(0, str(PLOTS.parent))
import datasheet_plots  # noqa: E402

MAG = [1, 1, 1, 0.5, 0.1, 0.1, 0.01, 0.01, 0.01, 0.001, 0.001]


def make_run(tmp_path):
    """A spec folder as signoff leaves it, from the case files."""
    spec = tmp_path / "spec"
    for corner in ("tt", "ss_cold", "ff_hot"):
        (spec / "ac" / corner).mkdir(parents=True)
        shutil.copy(CASES / "ds_ac.txt", spec / "ac" / corner / "ac.txt")
    (spec / "noise" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "ds_noise.txt", spec / "noise" / "tt" / "noise.txt")
    (spec / "wake" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "ds_wake.txt", spec / "wake" / "tt" / "wake.txt")
    shutil.copy(CASES / "ds_values.csv", spec / "values.csv")
    (tmp_path / "tuning.csv").write_text("scale,ibias_ua,f0_mhz,q\n0.5,5,1.0,0.74\n1,10,2.0,0.73\n")
    (tmp_path / "thd.csv").write_text("amplitude_ua,thd_db\n1,-55\n5,-41\n")
    return spec


def plot(tmp_path, *extra):
    spec = make_run(tmp_path)
    out = tmp_path / "png"
    args = ["--config", str(CASES / "ds_config.toml"), "--spec", str(spec), "--out", str(out),
            "--tuning", str(tmp_path / "tuning.csv"), "--thd", str(tmp_path / "thd.csv"), *extra]
    done = subprocess.run([sys.executable, str(PLOTS), *args], capture_output=True, text=True, cwd=tmp_path)
    return done, out


# ---------------------------------------------------------------- plots

@pytest.mark.parametrize("name", ["ds_ac.txt", "ds_ac_mag.txt"])
def test_response_magnitude(name):
    f, db = datasheet_plots.magnitude_db(CASES / name)
    assert f[3] == pytest.approx(3e5)
    assert db == pytest.approx(20 * np.log10(MAG), abs=1e-9)
    assert db[3] == pytest.approx(-6.0206, abs=1e-4)


def test_running_noise_from_10k():
    f, density = datasheet_plots.noise_density(CASES / "ds_noise.txt")
    ff, rms = datasheet_plots.running_noise(f, density, 10e3)
    assert ff[0] == 10e3 and rms[0] == 0
    # 20 pA/rtHz over 10 kHz..1 MHz and 10 kHz..2 MHz
    assert rms[ff == 1e6][0] == pytest.approx(20e-12 * np.sqrt(0.99e6), rel=1e-9)
    assert rms[ff == 2e6][0] == pytest.approx(28.213e-9, rel=1e-4)
    assert np.all(np.diff(rms) >= 0)


def test_running_noise_between_points():
    f = np.array([1e3, 1e5, 1e6])
    d = np.array([10e-12, 10e-12, 10e-12])
    ff, rms = datasheet_plots.running_noise(f, d, 10e3)
    assert ff[0] == 10e3
    assert rms[-1] == pytest.approx(10e-12 * np.sqrt(0.99e6), rel=1e-9)


def test_wake_columns():
    t, ilp, ready = datasheet_plots.wake_wave(CASES / "ds_wake.txt")
    assert t[5] == pytest.approx(7e-6)
    assert ilp[5] == pytest.approx(-5e-6) and ready[5] == 0
    assert ready[8] == pytest.approx(1.8)


def test_captions_name_run_and_view(tmp_path):
    spec = make_run(tmp_path)
    args = datasheet_plots.argparse.Namespace(
        config=str(CASES / "ds_config.toml"), spec=str(spec), run="signoff run",
        wake_spec=None, wake_run=None, tuning=str(tmp_path / "tuning.csv"), thd=str(tmp_path / "thd.csv"))
    data = datasheet_plots.gather(args, set(datasheet_plots.PLOTS))
    assert data["response"][1] == "signoff run, extracted filter, tt, ss_cold, ff_hot"
    assert data["noise"][4] == "signoff run, extracted filter, tt"
    assert data["wake"][3] == "signoff run, extracted filter, schematic sequencer, tt"
    assert data["tuning"][1] == "model, tuning.csv"
    assert data["thd"][1] == "model, thd.csv"


def test_all_plots_written(tmp_path):
    done, out = plot(tmp_path)
    assert done.returncode == 0, done.stderr
    for name in ("response", "noise", "wake", "tuning", "thd"):
        png = out / f"{name}.png"
        assert png.read_bytes()[:4] == b"\x89PNG"
        assert 0 < png.stat().st_size < 300_000


@pytest.mark.parametrize("drop", ["ac/ss_cold/ac.txt", "noise/tt/noise.txt", "wake/tt/wake.txt", "values.csv"])
def test_missing_run_file_fails(tmp_path, drop):
    spec = make_run(tmp_path)
    (spec / drop).unlink()
    out = tmp_path / "png"
    done = subprocess.run([sys.executable, str(PLOTS), "--config", str(CASES / "ds_config.toml"),
                           "--spec", str(spec), "--out", str(out), "--tuning", str(tmp_path / "tuning.csv"),
                           "--thd", str(tmp_path / "thd.csv")], capture_output=True, text=True)
    assert done.returncode != 0 and "datasheet_plots:" in done.stderr
    # nothing drawn at all, not even the plots whose inputs were there
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("which", ["--tuning", "--thd"])
def test_missing_model_record_fails(tmp_path, which):
    done, out = plot(tmp_path, which, str(tmp_path / "nothere.csv"))
    assert done.returncode != 0 and "nothere.csv" in done.stderr
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("text", ["", "scale,ibias_ua,q,f0_mhz\n1,10,0.7,2\n1,10,0.7,2\n",
                                  "scale,ibias_ua,f0_mhz,q\n1,10,2.0,0.73\n2,20,four,0.72\n",
                                  "scale,ibias_ua,f0_mhz,q\n1,10,2.0\n2,20,4.0,0.72\n",
                                  "scale,ibias_ua,f0_mhz,q\n1,10,2.0,nan\n2,20,4.0,0.72\n"])
def test_garbled_model_record_fails(tmp_path, text):
    bad = tmp_path / "bad.csv"
    bad.write_text(text)
    done, out = plot(tmp_path, "--tuning", str(bad))
    assert done.returncode != 0 and "bad.csv" in done.stderr
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("case", ["ac_garbled.txt", "ac_no_header.txt", "ac_short.txt", "noise_garbled.txt"])
def test_garbled_wrdata_fails(tmp_path, case):
    spec = make_run(tmp_path)
    target = spec / ("noise/tt/noise.txt" if case.startswith("noise") else "ac/tt/ac.txt")
    shutil.copy(CASES / case, target)
    done = subprocess.run([sys.executable, str(PLOTS), "--config", str(CASES / "ds_config.toml"),
                           "--spec", str(spec), "--out", str(tmp_path / "png"), "--only", "response,noise"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "datasheet_plots:" in done.stderr


def test_bench_without_values_fails(tmp_path):
    spec = make_run(tmp_path)
    text = (CASES / "ds_values.csv").read_text()
    (spec / "values.csv").write_text("\n".join(l for l in text.splitlines() if not l.startswith("dr,")) + "\n")
    done = subprocess.run([sys.executable, str(PLOTS), "--config", str(CASES / "ds_config.toml"),
                           "--spec", str(spec), "--out", str(tmp_path / "png"), "--only", "noise"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "bench 'noise'" in done.stderr


# ---------------------------------------------------------------- table

DOC = "# x\n\n<!-- datasheet-table begin -->\nstale line\n<!-- datasheet-table end -->\n\ntext\n\n" \
      "<!-- datasheet-figures begin -->\nstale line\n<!-- datasheet-figures end -->\n"


def table(tmp_path, values=None, doc=DOC, report=True):
    path = tmp_path / "datasheet.md"
    path.write_text(doc)
    pending = tmp_path / "pending"
    pending.write_text("saver_biquad:spec:dr        43.3 dB at tt against 48\n")
    args = ["--config", str(CASES / "ds_config.toml"), "--values", str(values or CASES / "ds_values.csv"),
            "--run", "signoff run", "--area", str(CASES / "ds_area.json"), "--pending", str(pending),
            "--doc", str(path)]
    if report:
        args += ["--report", str(CASES / "ds_report.json")]
    done = subprocess.run([sys.executable, str(TABLE), *args], capture_output=True, text=True)
    return done, path.read_text()


def test_table_known_rows(tmp_path):
    done, text = table(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "stale line" not in text and text.startswith("# x\n") and "\ntext\n" in text
    assert "| f0 | 1.9 to 2.1 | 2.05 | n/s | n/s | MHz | signoff run, extracted filter | met |" in text
    assert "| f0_corners | 1.6 to 2.4 | 2.05 | 1.98 | 2.1 | MHz | signoff run, extracted filter | met |" in text
    assert "| q_mismatch | 0.64 to 0.78 | 0.72 to 0.75 (2 samples) |  |  |  |" in text
    assert ("| thd | at most -40 | -41.5 | not measured | not measured | dB |"
            " signoff run, extracted filter, schematic sequencer | met |") in text
    assert "| dr | at least 48 | 43.3 | not measured | not measured | dB | signoff run, extracted filter | missed, pending |" in text
    assert "| ilp_offset | no limit | not measured | not measured | not measured | uA |  | stretch, not judged |" in text
    assert "67836 um^2" in text
    assert "| saver_biquad:spec:dr | 43.3 dB at tt against 48 |" in text


def test_table_rows_at_conditions(tmp_path):
    """A row with 'at' takes its cells from "CORNER temp=.. vdd=..", a range where there are two."""
    done, text = table(tmp_path)
    assert done.returncode == 0, done.stderr
    assert ("| zin_hot at temp 85, vdd 1.62 | at most 50 | 45 | 47 | not measured | Ohm |"
            " signoff run, extracted filter | met |") in text
    # the two temperatures come in either order in values.csv
    assert ("| zin_two at temp -20/85, vdd 1.62 | at most 50 | not measured | 30 to 47 | 40 to 50 | Ohm |"
            " signoff run, extracted filter | met |") in text


def test_table_rows_in_limits_order(tmp_path):
    _, text = table(tmp_path)
    names = [line.split("|")[1].strip() for line in text.splitlines() if line.startswith("| ")]
    assert names[:8] == ["row", "f0", "f0_corners", "q_mismatch", "thd", "dr", "wake", "ilp_offset"]


def test_table_rerun_is_stable(tmp_path):
    _, first = table(tmp_path)
    done, second = table(tmp_path, doc=first)
    assert done.returncode == 0 and second == first


@pytest.mark.parametrize("bad", [
    "row,where,value,unit,netlist\nnot_a_row,tt,1,,configured\n",
    "row,where,value,unit,netlist\nf0,tt,2.0,MHz,layout\n",
    "row,where,value,unit,netlist\nthd,tt,-41,dB,configured\n",
    "row,where,value,unit,netlist\nf0,tt,two,MHz,configured\n",
    "row,where,value\nf0,tt,2.0\n",
    ""])
def test_table_garbled_values_fail(tmp_path, bad):
    values = tmp_path / "values.csv"
    values.write_text(bad)
    done, text = table(tmp_path, values=values)
    assert done.returncode != 0 and "datasheet_table:" in done.stderr
    assert text == DOC


def test_table_missing_values_fails(tmp_path):
    done, text = table(tmp_path, values=tmp_path / "nothere.csv")
    assert done.returncode != 0 and "nothere.csv" in done.stderr
    assert text == DOC


def test_table_needs_markers(tmp_path):
    doc = DOC.replace("<!-- datasheet-figures end -->\n", "")
    done, text = table(tmp_path, doc=doc)
    assert done.returncode != 0 and text == doc


def test_table_two_areas(tmp_path):
    second = tmp_path / "macro.json"
    second.write_text('{"figures": {"saver_biquad.area_um2": 128026.4, "saver_biquad.wiring_fF": 6700}}')
    path = tmp_path / "datasheet.md"
    path.write_text(DOC)
    pending = tmp_path / "pending"
    pending.write_text("saver_biquad:spec:dr        43.3 dB at tt against 48\n")
    args = ["--config", str(CASES / "ds_config.toml"), "--values", str(CASES / "ds_values.csv"),
            "--run", "signoff run", "--area", str(CASES / "ds_area.json"), "--area", str(second),
            "--pending", str(pending), "--doc", str(path)]
    done = subprocess.run([sys.executable, str(TABLE), *args], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = path.read_text()
    assert "cfta area (cfta.area_um2 of its `signoff run`): 67836 um^2." in text
    assert "saver_biquad area (saver_biquad.area_um2 of its `signoff run`): 128026 um^2." in text


@pytest.mark.parametrize("which, text", [
    ("--area", '{"figures": {"cfta.wiring_fF": 4573.0}}'),
    ("--area", '{"figures": {"cfta.area_um2": 0}}'),
    ("--area", "not json"),
    ("--report", '{"checks": {}}'),
    ("--report", '{"checks": {"spec": {"items": [{"name": "f0", "status": "pass"}]}}}'),
    ("--pending", "saver_biquad:spec:dr\n")])
def test_table_garbled_side_files_fail(tmp_path, which, text):
    bad = tmp_path / "bad"
    bad.write_text(text)
    path = tmp_path / "datasheet.md"
    path.write_text(DOC)
    pending = tmp_path / "pending"
    pending.write_text("saver_biquad:spec:dr        43.3 dB at tt against 48\n")
    args = {"--config": str(CASES / "ds_config.toml"), "--values": str(CASES / "ds_values.csv"),
            "--run": "signoff run", "--area": str(CASES / "ds_area.json"), "--pending": str(pending),
            "--report": str(CASES / "ds_report.json"), "--doc": str(path)}
    args[which] = str(bad)
    done = subprocess.run([sys.executable, str(TABLE), *[x for kv in args.items() for x in kv]],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "datasheet_table:" in done.stderr
    assert path.read_text() == DOC

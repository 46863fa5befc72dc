"""Tests of scripts/records_csv.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import records_csv  # noqa: E402

RECORD = """# T

| input peak (uA) | ilp fundamental (uA) | THD (dB) |
|---|---|---|
| 1 | 0.978 | -69.3 |
| 5 | 4.769 | -41.1 |
"""


def test_known_columns_in_order():
    text = records_csv.columns(RECORD, [("THD (dB)", "thd_db"), ("input peak (uA)", "amplitude_ua")])
    assert text == "thd_db,amplitude_ua\n-69.3,1\n-41.1,5\n"


def test_missing_heading_or_table_fails():
    with pytest.raises(records_csv.RecordError):
        records_csv.columns(RECORD, [("THD", "thd_db")])
    with pytest.raises(records_csv.RecordError):
        records_csv.columns("# T\n\nno table here\n", [("THD (dB)", "thd_db")])


def test_garbled_cell_fails():
    with pytest.raises(records_csv.RecordError):
        records_csv.columns(RECORD.replace("-41.1", "n/a"), [("THD (dB)", "thd_db")])
    with pytest.raises(records_csv.RecordError):
        records_csv.columns(RECORD.replace("| 5 | 4.769 | -41.1 |", "| 5 | -41.1 |"), [("THD (dB)", "x")])


def test_missing_file_writes_nothing(tmp_path):
    out = tmp_path / "x.csv"
    assert records_csv.main([str(tmp_path / "none.md"), str(out), "a=b"]) == 1
    assert not out.exists()

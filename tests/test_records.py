"""Tests of the record writers: tools/datasheet.py and tools/efficiency_sweep.py on short tables."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "tools"))

import datasheet  # noqa: E402
import efficiency_sweep  # noqa: E402

VALUES = """row,where,value,unit,netlist
efficiency,ff amp=3.8,83.8,%,schematic
efficiency,tt amp=3.8,85.0,%,schematic
efficiency,ss amp=3.8,88.4,%,schematic
cold_start,tt,10.7,us,schematic
"""
ROWS = {
    "efficiency": {"name": "efficiency", "figure": "eff.eff_pct", "min": 60, "unit": "%", "about": "Efficiency"},
    "cold_start": {"name": "cold_start", "figure": "model.coldstart_us", "max": 40, "unit": "us", "about": "Cold"},
    "phase_margin": {"name": "phase_margin", "figure": "loop.pm_deg", "min": 45, "unit": "deg", "about": "PM"},
}


def test_datasheet_row_spans_every_corner_in_both_orders(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    table = datasheet.table(datasheet.read_values(path), ROWS)
    assert "| Efficiency | >= 60 | 83.8 | 85 | 88.4 | % | schematic |" in table
    assert "| Cold | <= 40 | 10.7 | 10.7 | 10.7 | us | model |" in table
    assert "| PM | >= 45 | | | | deg | not measured in this run |" in table
    reordered = tmp_path / "reordered.csv"
    lines = VALUES.splitlines()
    reordered.write_text("\n".join([lines[0], lines[3], lines[2], lines[1], lines[4]]) + "\n")
    assert "| 83.8 | 85 | 88.4 |" in datasheet.table(datasheet.read_values(reordered), ROWS)


def test_datasheet_names_the_one_load_of_a_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nreverse_charge,tt amp=3.8,3.2,%,schematic\n")
    rows = datasheet.rows_of()
    table = datasheet.table(datasheet.read_values(path), {name: rows[name] for name in ("reverse_charge", "efficiency")})
    assert "| Reverse charge per cycle over forward charge, after trim, 14 MHz, at 20 mA | <= 5 | 3.2 |" in table
    assert "| Efficiency at 20 mA, 3.8 V, 14 MHz | >= 60 |" in table


def test_datasheet_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("85.0", "eighty"))
    with pytest.raises(SystemExit, match="no number"):
        datasheet.read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(SystemExit, match="not a values table"):
        datasheet.read_values(path)


def test_sweep_summary_finds_the_least_and_the_misses():
    rows = [
        {"sweep": "load", "eff_pct": "80.0", "iload_ma": "0.5", "amp_v": "3.8", "status": "ok"},
        {"sweep": "load", "eff_pct": "86.0", "iload_ma": "20", "amp_v": "3.8", "status": "ok"},
        {"sweep": "amp", "eff_pct": "71.0", "iload_ma": "20", "amp_v": "5.0", "status": "ok"},
        {"sweep": "amp", "eff_pct": "", "iload_ma": "20", "amp_v": "4.8", "status": "not settled within 20.0 us"},
    ]
    for order in (rows, rows[::-1]):
        settled, failed, load, amp = efficiency_sweep.summary(order)
        assert len(settled) == 3 and len(failed) == 1
        assert load[0] == 80.0 and load[1]["iload_ma"] == "0.5"
        assert amp[0] == 71.0


def test_datasheet_reads_the_runs_that_gave_a_value(tmp_path):
    row = {"name": "regulation_low", "figure": "regulation.vout_min", "min": 3.201, "unit": "V", "about": "Low"}
    for point, text in (("tt_amp_3.8", "vout_min = 3.296\n"), ("ss_amp_3.8", "vout_min = 3.292\n"),
                        ("tt_amp_5.0", "error: start check\n"), ("tt_amp_3.8_sample_1", "vout_min = 3.1\n")):
        folder = tmp_path / "spec" / "regulation" / point
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    found, runs = datasheet.partial_values(tmp_path, row)
    assert runs == 3
    assert sorted(found) == [("ss amp 3.8", 3.292), ("tt amp 3.8", 3.296)]
    table = datasheet.table({}, {"regulation_low": row}, tmp_path)
    assert "| Low | >= 3.201 | 3.292 | 3.296 | 3.296 | V | schematic, 2 of 3 runs gave a value |" in table

"""Tests of the datasheet's table of rows."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table  # noqa: E402

LIMITS = """
[[spec]]
name = "step_trimmed"
figure = "trim.step_mv"
min = 13.5
max = 16.5
unit = "mV"
about = "Step after trim"

[[spec]]
name = "step_trimmed_mismatch"
figure = "trim.step_mv"
min = 13.5
max = 16.5
unit = "mV"
samples = 10
about = "Step after trim, mismatch"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "checks"
about = "Logic bench failures"
"""

OWN = """
[[spec]]
name = "dead_time"
figure = "pulse.dead_ns"
min = 7
max = 15
unit = "ns"
about = "Dead time"
"""

VALUES = """row,where,value,unit,netlist
step_trimmed,ss_cold,14.5,mV,configured
step_trimmed,tt,15.0,mV,configured
step_trimmed,ff_hot,15.4,mV,configured
step_trimmed_mismatch,tt sample 1,14.2,mV,configured
step_trimmed_mismatch,tt sample 2,15.8,mV,configured
step_trimmed_mismatch,tt sample 3,14.9,mV,configured
logic_bench,tt,0,checks,schematic
"""


def write_config(folder):
    (folder / "havlic.limits.toml").write_text(LIMITS)
    (folder / "havlic.toml").write_text(OWN)
    return folder / "havlic.toml"


def line_of(text, about):
    return next(line for line in text.splitlines() if line.startswith(f"| {about} |"))


def test_least_typical_and_greatest(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    text = datasheet_table.table(datasheet_table.read_rows(write_config(tmp_path)), datasheet_table.read_values(values))
    assert line_of(text, "Step after trim").split(" | ")[2:5] == ["14.5", "15", "15.4"]
    assert "ff_hot, ss_cold, tt" in line_of(text, "Step after trim")
    assert "extracted core" in line_of(text, "Step after trim")
    assert line_of(text, "Dead time").endswith("| schematic |") or "not measured" in line_of(text, "Dead time")


def test_typical_of_samples_is_their_median_in_any_order(tmp_path):
    values = tmp_path / "values.csv"
    lines = VALUES.splitlines()
    values.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    text = datasheet_table.table(datasheet_table.read_rows(write_config(tmp_path)), datasheet_table.read_values(values))
    row = line_of(text, "Step after trim, mismatch").split(" | ")
    assert row[2:5] == ["14.2", "14.9", "15.8"]
    assert "10 samples each" in row[6]


def test_locked_rows_come_first_and_unmeasured_rows_show(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    text = datasheet_table.table(datasheet_table.read_rows(write_config(tmp_path)), datasheet_table.read_values(values))
    abouts = [line.split(" | ")[0][2:] for line in text.splitlines()[2:]]
    assert abouts == ["Step after trim", "Step after trim, mismatch", "Logic bench failures", "Dead time"]
    assert "not measured" in line_of(text, "Dead time")
    assert "RTL and model" in line_of(text, "Logic bench failures")


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nstep_trimmed,tt,fifteen,mV,configured\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(values)


def test_missing_files_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_rows(tmp_path / "havlic.toml")


def test_wrong_header_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("name,value\nstep,15\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(values)


def test_statistic_row_takes_its_one_value_as_typical(tmp_path):
    config = write_config(tmp_path)
    (tmp_path / "havlic.toml").write_text(OWN + """
[[spec]]
name = "step_sigma"
figure = "step_raw.step_mv"
max = 0.04
unit = "ratio"
samples = 30
statistic = "sigma/mean"
about = "Step sigma"
""")
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\nstep_sigma,"tt, sigma/mean of 30 samples",0.03,ratio,schematic\n')
    text = datasheet_table.table(datasheet_table.read_rows(config), datasheet_table.read_values(values))
    row = line_of(text, "Step sigma").split(" | ")
    assert row[2:5] == ["0.03", "0.03", "0.03"]
    assert row[6] == "tt, 30 samples each, sigma/mean"
    assert row[7].startswith("extracted core")

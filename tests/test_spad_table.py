"""SPAD integration table tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import spad_table  # noqa: E402

# tests/cases/spad_values.csv is a made-up sweep of two capacitances and two resistances at two
# corners, with the closing decision at ss_cold, 200 fF and 5 kOhm missing as from a failed run.
CONFIG = ROOT / "sweeps" / "integration.toml"
GRID = ["--corners", "ss_cold,ff_hot", "--junction", "100f,200f", "--series", "1k,5k", "--config", str(CONFIG)]


def run(capsys, values, *extra):
    status = spad_table.main([str(values), *GRID, *extra])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


# SPICE numbers

@pytest.mark.parametrize("text, value", [("150f", 1.5e-13), ("1k", 1e3), ("500", 500.0), ("5K", 5e3), ("1meg", 1e6),
                                         ("2.2e-13", 2.2e-13)])
def test_spice_numbers(text, value):
    assert spad_table.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "fF", "1kk", "1 k", "x5"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(spad_table.SweepError, match="not a SPICE number"):
        spad_table.spice_number(text)


# values

def test_known_values_read_back():
    values = spad_table.read_values(CASES / "spad_values.csv")
    assert len(values) == 23
    assert values[("dead_time", "ss_cold", 2e-13, 1e3)] == pytest.approx(16.5012)
    assert values[("gate_open_edge", "ff_hot", 1e-13, 5e3)] == pytest.approx(-0.15)


def test_places_in_either_order_of_settings():
    corner, settings = spad_table.parse_where("ff_hot spad_series=5k spad_junction=150f")
    assert corner == "ff_hot"
    assert settings == {"spad_series": "5k", "spad_junction": "150f"}


@pytest.mark.parametrize("where, message", [("spad_junction=100f spad_series=1k", "names no corner"),
                                            ("ff_hot spad_junction=", "not NAME=VALUE"), ("", "names no corner")])
def test_garbled_places_fail(where, message):
    with pytest.raises(spad_table.SweepError, match=message):
        spad_table.parse_where(where)


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("lines, message", [
    (["row,where,value,unit,netlist", "dead_time,ff_hot spad_junction=100f spad_series=1k,eleven,ns,schematic"],
     "has no number"),
    (["row,where,value,unit,netlist", "dead_time,ff_hot spad_junction=100f,10.9,ns,schematic"], "sets no"),
    (["row,where,value,unit,netlist", "dead_time,ff_hot spad_junction=100f spad_series=1k,nan,ns,schematic"], "is nan"),
    (["row,where,value,unit,netlist", "dead_time,ff_hot spad_junction=100f spad_series=1k,10.9,ns,schematic",
      "dead_time,ff_hot spad_series=1k spad_junction=100f,10.8,ns,schematic"], "appears twice"),
    (["row,place,number", "dead_time,ff_hot,10.9"], "not a signoff values table"),
    ([""], "not a signoff values table"),
])
def test_broken_values_fail(tmp_path, lines, message):
    with pytest.raises(spad_table.SweepError, match=message):
        spad_table.read_values(write(tmp_path, lines))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(spad_table.SweepError, match="does not exist"):
        spad_table.read_values(tmp_path / "values.csv")


# table

def test_table_marks_values_beyond_their_rows(capsys):
    print("the 200 fF dead times lie over 15 ns, and one opening decision over 0.35 ns")
    status, out, err = run(capsys, CASES / "spad_values.csv")
    lines = [line for line in out.splitlines() if line.startswith("|")]
    assert lines[2] == "| 100 | 1 | 11.40 | 10.87 | 0.077 | -0.175 | 0.075 | -0.175 |"
    assert lines[4] == "| 200 | 1 | **16.50** | **15.10** | 0.081 | -0.170 | 0.079 | -0.172 |"
    assert lines[5] == "| 200 | 5 | **16.47** | **15.07** | **0.362** | -0.140 | failed | -0.142 |"
    assert status == 1
    assert "1 runs gave no value: gate_close_edge at ss_cold, 200 fF, 5 kOhm" in err


def test_table_follows_the_grid_order(capsys):
    print("the corners and the grid in the other order")
    status = spad_table.main([str(CASES / "spad_values.csv"), "--corners", "ff_hot,ss_cold", "--junction", "200f,100f",
                              "--series", "5k,1k", "--config", str(CONFIG)])
    swapped = [line for line in capsys.readouterr().out.splitlines() if line.startswith("|")]
    assert status == 1
    assert swapped[0].index("Dead time, ff_hot") < swapped[0].index("Dead time, ss_cold")
    assert swapped[2] == "| 200 | 5 | **15.07** | **16.47** | -0.140 | **0.362** | -0.142 | failed |"
    assert swapped[5] == "| 100 | 1 | 10.87 | 11.40 | -0.175 | 0.077 | -0.175 | 0.075 |"


def test_complete_sweep_passes_and_writes(capsys, tmp_path):
    lines = (CASES / "spad_values.csv").read_text().splitlines()
    lines.append("gate_close_edge,ss_cold spad_junction=200f spad_series=5k,0.3520,ns,schematic")
    out_path = tmp_path / "table.md"
    status, out, err = run(capsys, write(tmp_path, lines), "--out", str(out_path))
    assert status == 0
    assert out_path.read_text() == out
    assert "| 200 | 5 | **16.47** | **15.07** | **0.362** | -0.140 | **0.352** | -0.142 |" in out


def test_missing_grid_point_fails(capsys):
    status = spad_table.main([str(CASES / "spad_values.csv"), "--corners", "tt", "--junction", "100f", "--series", "1k",
                              "--config", str(CONFIG)])
    assert status == 1
    assert "3 runs gave no value" in capsys.readouterr().err


@pytest.mark.parametrize("extra, message", [(["--junction", ","], "no junction capacitance given"),
                                            (["--config", "absent.toml"], "absent.toml does not exist")])
def test_broken_settings_fail(capsys, extra, message):
    status, out, err = run(capsys, CASES / "spad_values.csv", *extra)
    assert status == 1
    assert out == ""
    assert message in err

"""SPAD integration table tests."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import spad_table  # noqa: E402

# tests/cases/spad_sweep is a made-up run folder of two capacitances and two resistances at two
# corners. Its gate profile runs at 5 kOhm with 200 fF at ss_cold and at ff_hot, and with 100 fF
# at ff_hot, failed as a decision outside the sweep does.
SWEEP = CASES / "spad_sweep"
CONFIG = ROOT / "sweeps" / "integration.toml"
GRID = ["--corners", "ss_cold,ff_hot", "--junction", "100f,200f", "--series", "1k,5k", "--config", str(CONFIG)]


def run(capsys, runs, *extra):
    status = spad_table.main([str(runs), *GRID, *extra])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def table_lines(text):
    return [line for line in text.splitlines() if line.startswith("|")]


# SPICE numbers

@pytest.mark.parametrize("text, value", [("150f", 1.5e-13), ("1k", 1e3), ("500", 500.0), ("500.0", 500.0),
                                         ("5K", 5e3), ("1meg", 1e6), ("2.2e-13", 2.2e-13)])
def test_spice_numbers(text, value):
    assert spad_table.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "fF", "1kk", "1 k", "x5"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(spad_table.SweepError, match="not a SPICE number"):
        spad_table.spice_number(text)


# run folders

def test_folder_names_read_back():
    assert spad_table.parse_folder("ss_cold_spad_junction_150f_spad_series_500.0") == ("ss_cold", 1.5e-13, 500.0)
    assert spad_table.parse_folder("tt_spad_junction_100f_spad_series_5k") == ("tt", 1e-13, 5e3)


@pytest.mark.parametrize("name", ["ss_cold", "ss_cold_spad_series_1k_spad_junction_100f", "ss_cold_spad_junction__spad_series_1k"])
def test_garbled_folder_names_fail(name):
    with pytest.raises(spad_table.SweepError):
        spad_table.parse_folder(name)


def test_known_values_read_back():
    values = spad_table.read_values(SWEEP, spad_table.read_rows(CONFIG))
    assert values[("dead_time", "ss_cold", 2e-13, 1e3)] == (pytest.approx(16.5012), None)
    assert values[("gate_open_edge", "ff_hot", 2e-13, 1e3)] == (pytest.approx(-0.1702), None)
    assert values[("gate_close_edge", "ss_cold", 1e-13, 5e3)] == (pytest.approx(0.1001), None)
    value, reason = values[("gate_close_edge", "ff_hot", 2e-13, 5e3)]
    assert value is None
    assert reason.endswith("the opening sweep has all counted, so its decision lies outside the sweep")


def copy_sweep(tmp_path):
    runs = tmp_path / "spec"
    shutil.copytree(SWEEP, runs)
    return runs


@pytest.mark.parametrize("text, message", [("dead_ns = 11.4\ndead_ns = 11.5\n", "printed dead_ns 2 times"),
                                           ("dead_ns = eleven\n", "which is no number"),
                                           ("dead_ns = nan\n", "printed dead_ns = nan")])
def test_garbled_run_fails(tmp_path, text, message):
    runs = copy_sweep(tmp_path)
    (runs / "pulse" / "ff_hot_spad_junction_100f_spad_series_1k" / "run.log").write_text(text)
    with pytest.raises(spad_table.SweepError, match=message):
        spad_table.read_values(runs, spad_table.read_rows(CONFIG))


def test_missing_run_folder_fails():
    with pytest.raises(spad_table.SweepError, match="does not exist"):
        spad_table.read_values(SWEEP / "absent", spad_table.read_rows(CONFIG))


# table

def test_table_marks_values_beyond_their_rows(capsys):
    print("the 200 fF dead times lie over 15 ns, and three gate profile runs at 5 kOhm failed")
    status, out, err = run(capsys, SWEEP)
    lines = table_lines(out)
    assert lines[2] == "| 100 | 1 | 11.40 | 10.87 | 0.077 | -0.175 | 0.075 | -0.175 |"
    assert lines[3] == "| 100 | 5 | 11.39 | 10.84 | 0.102 | failed | 0.100 | failed |"
    assert lines[4] == "| 200 | 1 | **16.50** | **15.10** | 0.081 | -0.170 | 0.079 | -0.172 |"
    assert lines[5] == "| 200 | 5 | **16.47** | **15.07** | failed | failed | failed | failed |"
    assert status == 1
    assert "6 runs gave no value" in err
    assert "- gate_close_edge at ss_cold, 200 fF, 5 kOhm: measure gate_profile failed: the opening sweep" in out


def test_table_follows_the_grid_order(capsys):
    print("the corners and the grid in the other order")
    status = spad_table.main([str(SWEEP), "--corners", "ff_hot,ss_cold", "--junction", "200f,100f", "--series", "5k,1k",
                              "--config", str(CONFIG)])
    swapped = table_lines(capsys.readouterr().out)
    assert status == 1
    assert swapped[0].index("Dead time, ff_hot") < swapped[0].index("Dead time, ss_cold")
    assert swapped[3] == "| 200 | 1 | **15.10** | **16.50** | -0.170 | 0.081 | -0.172 | 0.079 |"
    assert swapped[5] == "| 100 | 1 | 10.87 | 11.40 | -0.175 | 0.077 | -0.175 | 0.075 |"


def test_complete_sweep_passes_and_writes(capsys, tmp_path):
    runs = tmp_path / "spec"
    (runs / "pulse").mkdir(parents=True)
    (runs / "gate_profile").mkdir()
    (runs / "pulse" / "tt_spad_junction_100f_spad_series_1k").mkdir()
    (runs / "pulse" / "tt_spad_junction_100f_spad_series_1k" / "run.log").write_text("dead_ns = 11.2438\n")
    (runs / "gate_profile" / "tt_spad_junction_100f_spad_series_1k").mkdir()
    (runs / "gate_profile" / "tt_spad_junction_100f_spad_series_1k" / "post.log").write_text(
        "open_offset_ns = -0.0748\nclose_offset_ns = -0.0764\n")
    out_path = tmp_path / "table.md"
    status = spad_table.main([str(runs), "--corners", "tt", "--junction", "100f", "--series", "1k", "--config",
                              str(CONFIG), "--out", str(out_path)])
    out = capsys.readouterr().out
    assert status == 0
    assert out_path.read_text() == out
    assert table_lines(out)[2] == "| 100 | 1 | 11.24 | -0.075 | -0.076 |"


def test_missing_grid_point_fails(capsys):
    status = spad_table.main([str(SWEEP), "--corners", "tt", "--junction", "100f", "--series", "1k", "--config",
                              str(CONFIG)])
    assert status == 1
    assert "3 runs gave no value" in capsys.readouterr().err


@pytest.mark.parametrize("extra, message", [(["--junction", ","], "no junction capacitance given"),
                                            (["--config", "absent.toml"], "absent.toml does not exist")])
def test_broken_settings_fail(capsys, extra, message):
    status, out, err = run(capsys, SWEEP, *extra)
    assert status == 1
    assert out == ""
    assert message in err

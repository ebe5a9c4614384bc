"""Model parameter and agreement tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_parameters as blocks  # noqa: E402

# Figures of tests/cases/block_runs.txt
STEPS_MV = {0: 12.0, 1: 12.4, 2: 12.8, 4: 13.6, 8: 15.2}
QUIET = {"dead_ns": 11.0, "pulse_ns": 2.5, "step_noise_mv": 0.0, "ktc_mv": 0.0, "droop_mv_per_us": 0.0}


def case_levels(name="block_runs.txt"):
    text = (CASES / name).read_text()
    measured = {}
    for code in blocks.BLOCK_CODES:
        measured[code] = blocks.parse_block_run(text, code, blocks.BLOCK_PULSES)
    return measured


# block runs

def test_block_run_levels_read_back():
    levels = case_levels()[0]
    assert levels["reset_int"] == pytest.approx(0.206)
    assert levels["before_out"] == pytest.approx(0.8671)
    assert levels["after_out"] == pytest.approx(0.9151)


def test_step_is_the_mean_over_the_pulses():
    measured = case_levels()
    for code, step in STEPS_MV.items():
        assert blocks.step_mv(measured[code], blocks.BLOCK_PULSES) == pytest.approx(step, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("block_runs_garbled.txt", "garbled"),
    ("block_runs_short.txt", "garbled"),
    ("block_runs_unset.txt", "no value for after_out"),
])
def test_broken_block_run_fails(case, message):
    with pytest.raises(blocks.ModelError, match=message):
        blocks.parse_block_run((CASES / case).read_text(), 0, blocks.BLOCK_PULSES)


def test_absent_block_run_fails():
    with pytest.raises(blocks.ModelError, match="0 level lines"):
        blocks.parse_block_run((CASES / "block_runs.txt").read_text(), 3, blocks.BLOCK_PULSES)


@pytest.mark.parametrize("case, message", [
    ("block_runs_unsettled.txt", "still moved"),
    ("block_runs_falling.txt", "fell or stayed"),
])
def test_unsettled_or_falling_staircase_fails(case, message):
    levels = blocks.parse_block_run((CASES / case).read_text(), 0, blocks.BLOCK_PULSES)
    with pytest.raises(blocks.ModelError, match=message):
        blocks.step_mv(levels, blocks.BLOCK_PULSES)


# parameter extraction

def test_known_parameters():
    parameters = blocks.extract_parameters(case_levels(), QUIET, vdd=3.3, seed=5)
    assert parameters["charge_main_fc"] == pytest.approx(24.0, abs=1e-4)
    for group, charge in enumerate((0.8, 1.6, 3.2, 6.4)):
        assert parameters[f"charge_group_fc{group}"] == pytest.approx(charge, abs=1e-4)
    assert parameters["cap_pf"] == 2.0
    assert parameters["vrst_v"] == pytest.approx(0.206)
    assert parameters["reset_pedestal_mv"] == pytest.approx(-0.9, abs=1e-6)
    assert parameters["buffer_shift_v"] == pytest.approx(0.662, abs=1e-9)
    assert parameters["int_max_v"] == pytest.approx(2.55)
    assert parameters["seed"] == 5


def test_missing_block_code_fails():
    measured = case_levels()
    del measured[4]
    with pytest.raises(blocks.ModelError, match="no block run for code 4"):
        blocks.extract_parameters(measured, QUIET, vdd=3.3, seed=1)


def test_non_finite_level_fails():
    measured = case_levels()
    measured[2]["before_out"] = float("nan")
    with pytest.raises(blocks.ModelError, match="code 2 has no finite before_out"):
        blocks.extract_parameters(measured, QUIET, vdd=3.3, seed=1)


def test_unknown_process_fails():
    with pytest.raises(blocks.ModelError, match="process 'sf'"):
        blocks.process_figures("sf")


def test_model_reads_the_written_file(tmp_path):
    parameters = blocks.extract_parameters(case_levels(), QUIET, vdd=3.3, seed=1)
    path = tmp_path / "case.params"
    path.write_text(blocks.parameter_text(parameters, "Block runs of tests/cases/block_runs.txt"))
    image = blocks.build_model(tmp_path)
    steps, code = blocks.run_model(image, path, tmp_path / "model.log", code=8)
    assert code == 8
    assert steps[8] == pytest.approx(15.2, abs=1e-4)


# agreement

def test_known_error():
    assert model_bench.error_pct(136.0, 134.0) == pytest.approx(1.49254, abs=1e-4)


def test_error_is_against_the_transistors_in_both_orders():
    assert model_bench.error_pct(134.0, 136.0) == pytest.approx(1.47059, abs=1e-4)
    assert model_bench.error_pct(268.0, 134.0) == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistor", [(136.0, 0.0), (136.0, -134.0), (float("nan"), 134.0), (None, 134.0)])
def test_meaningless_heights_fail(model, transistor):
    with pytest.raises(blocks.ModelError):
        model_bench.error_pct(model, transistor)


def test_whole_circuit_height():
    height = model_bench.parse_whole_run((CASES / "whole_run.txt").read_text(), vddl=1.2)
    assert height == pytest.approx(134.147, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("whole_run_residue.txt", "residue0 high"),
    ("whole_run_garbled.txt", "garbled"),
    ("block_runs.txt", "0 level lines"),
])
def test_broken_whole_run_fails(case, message):
    with pytest.raises(blocks.ModelError, match=message):
        model_bench.parse_whole_run((CASES / case).read_text(), vddl=1.2)

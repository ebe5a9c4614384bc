"""Trim procedure tests."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_parameters as blocks  # noqa: E402
import trim_procedure  # noqa: E402


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return blocks.build_model(tmp_path_factory.mktemp("procedure"))


def procedure(image, tmp_path, case, code=None):
    return blocks.run_model(image, CASES / case, tmp_path / "procedure.log", code=code)


# procedure bench on the model

@pytest.mark.parametrize("case, chosen, step", [
    ("procedure_upper.params", 10, 15.1),
    ("procedure_lower.params", 9, 14.9),
    ("procedure_scan.params", 7, 14.8),
])
def test_procedure_picks_the_nearest_code(image, tmp_path, case, chosen, step):
    steps, code = procedure(image, tmp_path, case)
    assert code == chosen
    assert steps[code] == pytest.approx(step, abs=1e-4)
    assert blocks.nearest_code(steps) == chosen


def test_procedure_steps_are_known(image, tmp_path):
    steps, _ = procedure(image, tmp_path, "procedure_upper.params")
    for code in range(16):
        assert steps[code] == pytest.approx(11.1 + 0.4 * code, abs=1e-4)


def test_one_code_gives_its_staircase(image, tmp_path):
    steps, code = procedure(image, tmp_path, "procedure_upper.params", code=15)
    assert (code, sorted(steps)) == (15, [15])
    assert steps[15] * 8 == pytest.approx(136.8, abs=1e-3)


@pytest.mark.parametrize("case", ["model_garbled.params", "model_missing.params", "absent.params"])
def test_broken_parameters_stop_the_procedure(image, tmp_path, case):
    with pytest.raises(blocks.ModelError, match="the model stopped"):
        procedure(image, tmp_path, case)


# output of the procedure bench

def test_output_without_a_choice_fails(image, tmp_path):
    procedure(image, tmp_path, "procedure_upper.params")
    text = (tmp_path / "procedure.log").read_text()
    with pytest.raises(blocks.ModelError, match="no chosen code"):
        blocks.parse_model_output(text.replace("chosen_code", "chosen"))


def test_output_with_a_garbled_step_fails(image, tmp_path):
    procedure(image, tmp_path, "procedure_upper.params")
    text = (tmp_path / "procedure.log").read_text()
    with pytest.raises(blocks.ModelError, match="garbled step"):
        blocks.parse_model_output(text.replace("code 3 step 12.3", "code 3 step 12.x3"))


def test_output_with_a_missing_code_fails(image, tmp_path):
    procedure(image, tmp_path, "procedure_upper.params")
    lines = (tmp_path / "procedure.log").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("trim procedure: code 12 "))
    with pytest.raises(blocks.ModelError, match="not \\[0, 1"):
        blocks.parse_model_output(text)


# nearest code

def ramp(start):
    return {code: start + 0.4 * code for code in range(16)}


def test_nearest_code_in_both_orders():
    assert blocks.nearest_code(ramp(11.1)) == 10
    assert blocks.nearest_code(ramp(11.3)) == 9


def test_nearest_code_on_a_falling_trim():
    steps = {code: 18.1 - 0.4 * code for code in range(16)}
    assert blocks.nearest_code(steps) == 8


def test_nearest_code_keeps_the_lower_on_a_tie():
    steps = ramp(11.2)
    steps[9], steps[10] = 14.75, 15.25
    assert blocks.nearest_code(steps) == 9


@pytest.mark.parametrize("broken", ["missing", "nan", "text"])
def test_broken_steps_fail(broken):
    steps = ramp(11.1)
    if broken == "missing":
        del steps[5]
    else:
        steps[5] = math.nan if broken == "nan" else "14.7"
    with pytest.raises(blocks.ModelError):
        blocks.nearest_code(steps)


# figures that do not bear on the code

FRONT_END = {"dead_ns": 11.2438, "pulse_ns": 2.751}


def test_front_end_inside_the_spacing_passes():
    trim_procedure.check_not_bearing(FRONT_END)


@pytest.mark.parametrize("change, message", [
    ({"dead_ns": 25.0}, "dead_ns is 25.0, not between 0"),
    ({"dead_ns": 31.2}, "dead_ns is 31.2, not between 0"),
    ({"pulse_ns": -2.751}, "pulse_ns is -2.751, not between 0"),
    ({"pulse_ns": 12.0}, "outlasts the dead time"),
    ({"dead_ns": None}, "dead_ns is None"),
])
def test_front_end_that_would_bear_fails(change, message):
    with pytest.raises(blocks.ModelError, match=message):
        trim_procedure.check_not_bearing({**FRONT_END, **change})


def test_missing_front_end_figure_fails():
    with pytest.raises(blocks.ModelError, match="pulse_ns is None"):
        trim_procedure.check_not_bearing({"dead_ns": 11.2438})


def test_title_names_what_does_not_bear():
    title = trim_procedure.parameter_title("ss_cold sample 7")
    assert title.startswith("Block runs and hold at ss_cold sample 7, 27 C, 3.3 V, 1.2 V.")
    assert "dead_ns, pulse_ns, ktc_mv do not bear on the chosen code" in title
    assert "\n" not in title


def edited(tmp_path, name, value):
    """A copy of the noisy case with one parameter changed."""
    lines = (CASES / "procedure_noisy.params").read_text().splitlines()
    lines = [f"{name} = {value}" if line.split("=")[0].strip() == name else line for line in lines]
    path = tmp_path / f"{name}_{value}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name, value", [("ktc_mv", 0), ("ktc_mv", 0.5), ("dead_ns", 24.9), ("pulse_ns", 1.2)])
def test_procedure_ignores_what_does_not_bear(image, tmp_path, name, value):
    print(f"the procedure with {name} = {value} against the noisy case")
    reference, code = procedure(image, tmp_path, "procedure_noisy.params")
    steps, chosen = blocks.run_model(image, edited(tmp_path, name, value), tmp_path / "edited.log")
    assert chosen == code
    assert steps == pytest.approx(reference, abs=1e-9)


@pytest.mark.parametrize("name, value", [("step_noise_mv", 0.05), ("droop_mv_per_us", 0.5)])
def test_procedure_follows_what_bears(image, tmp_path, name, value):
    print(f"the procedure with {name} = {value} against the noisy case")
    reference, _ = procedure(image, tmp_path, "procedure_noisy.params")
    steps, _ = blocks.run_model(image, edited(tmp_path, name, value), tmp_path / "edited.log")
    assert max(abs(steps[code] - reference[code]) for code in range(16)) > 1e-3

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


def procedure(image, tmp_path, case, seed=trim_procedure.LIGHT_SEED):
    steps, code, _ = blocks.run_procedure(image, CASES / case, tmp_path / "procedure.log", seed)
    return steps, code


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
    print("the model bench's path, 64 photons injected at code 15")
    steps, code = blocks.run_model(image, CASES / "procedure_upper.params", tmp_path / "procedure.log", 15)
    assert (code, sorted(steps)) == (15, [15])
    assert steps[15] * 8 == pytest.approx(136.8, abs=1e-3)


@pytest.mark.parametrize("case", ["model_garbled.params", "model_missing.params", "absent.params"])
def test_broken_parameters_stop_the_procedure(image, tmp_path, case):
    with pytest.raises(blocks.ModelError, match="the model stopped"):
        procedure(image, tmp_path, case)


@pytest.mark.parametrize("plusargs", [[], ["+seed=0"], ["+seed=light"]])
def test_procedure_without_a_seed_stops(image, tmp_path, plusargs):
    with pytest.raises(blocks.ModelError, match="the model stopped"):
        blocks.run_image(image, CASES / "procedure_upper.params", tmp_path / "procedure.log", plusargs)
    assert "give +seed=SEED" in (tmp_path / "procedure.log").read_text()


# output of the procedure bench

def test_output_without_a_choice_fails(image, tmp_path):
    procedure(image, tmp_path, "procedure_upper.params")
    text = (tmp_path / "procedure.log").read_text()
    with pytest.raises(blocks.ModelError, match="no chosen code"):
        blocks.parse_model_output(text.replace("chosen_code", "chosen"))


def test_output_with_a_garbled_step_fails(image, tmp_path):
    procedure(image, tmp_path, "procedure_upper.params")
    text = (tmp_path / "procedure.log").read_text()
    with pytest.raises(blocks.ModelError, match="garbled code line"):
        blocks.parse_model_output(text.replace("code 3 step 12.3", "code 3 step 12.x3"))


def test_output_with_a_missing_code_fails(image, tmp_path):
    procedure(image, tmp_path, "procedure_upper.params")
    lines = (tmp_path / "procedure.log").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("trim procedure: code 12 "))
    with pytest.raises(blocks.ModelError, match="not \\[0, 1"):
        blocks.parse_model_output(text)


# exposures under the light

def exposure_text(image, tmp_path):
    procedure(image, tmp_path, "procedure_upper.params")
    return (tmp_path / "procedure.log").read_text()


def test_exposures_read_back(image, tmp_path):
    exposures = blocks.parse_exposures(exposure_text(image, tmp_path))
    assert sorted(exposures) == list(range(16))
    for exposure in exposures.values():
        assert 64 <= exposure["photons"] - exposure["lost"] <= 71


@pytest.mark.parametrize("edit, message", [
    (lambda line: line.replace(" us apart", "us apart"), "garbled code line"),
    (lambda line: line.replace(" photons,", " photon,"), "garbled code line"),
    (lambda line: "", "exposures for codes \\[0, 1, 2, 3, 4, 6"),
    (lambda line: line.replace("photons, ", "photons, 100") , "impossible exposure"),
])
def test_broken_exposure_fails(image, tmp_path, edit, message):
    lines = exposure_text(image, tmp_path).splitlines()
    lines = [edit(line) if line.startswith("trim procedure: code 5 read ") else line for line in lines]
    with pytest.raises(blocks.ModelError, match=message):
        blocks.parse_exposures("\n".join(lines))


def test_known_exposure_line():
    text = "trim procedure: code 0 read 23.760 us apart, 68 photons, 4 lost in the dead time\n"
    lines = [text.replace("code 0", f"code {code}") for code in range(16)]
    exposures = blocks.parse_exposures("".join(lines))
    assert exposures[15] == {"span_us": 23.76, "photons": 68, "lost": 4}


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


def test_front_end_durations_pass():
    trim_procedure.check_front_end(FRONT_END)


@pytest.mark.parametrize("change, message", [
    ({"dead_ns": 0.0}, "dead_ns is 0.0, not a duration"),
    ({"dead_ns": math.nan}, "dead_ns is nan, not a duration"),
    ({"pulse_ns": -2.751}, "pulse_ns is -2.751, not a duration"),
    ({"pulse_ns": 12.0}, "outlasts the dead time"),
    ({"dead_ns": None}, "dead_ns is None"),
])
def test_front_end_that_the_model_refuses_fails(change, message):
    with pytest.raises(blocks.ModelError, match=message):
        trim_procedure.check_front_end({**FRONT_END, **change})


def test_missing_front_end_figure_fails():
    with pytest.raises(blocks.ModelError, match="pulse_ns is None"):
        trim_procedure.check_front_end({"dead_ns": 11.2438})


def spans(*values):
    return {code: {"span_us": value, "photons": 66, "lost": 2} for code, value in enumerate(values)}


def test_known_droop_shift():
    print("0.004 mV/us over 30 us is 0.12 mV of height, 0.015 mV a step")
    longest, shift = trim_procedure.check_droop(-0.004, spans(21.0, 30.0))
    assert longest == pytest.approx(30.0)
    assert shift == pytest.approx(0.015, rel=1e-9)


def test_droop_shift_takes_the_longest_in_both_orders():
    assert trim_procedure.check_droop(1e-3, spans(30.0, 21.0))[0] == pytest.approx(30.0)
    assert trim_procedure.check_droop(1e-3, spans(21.0, 30.0))[0] == pytest.approx(30.0)


@pytest.mark.parametrize("droop", [0.0081, -0.0081])
def test_droop_that_would_bear_fails(droop):
    with pytest.raises(blocks.ModelError, match="moves a step by 0.0304 mV over the longest 30.000 us"):
        trim_procedure.check_droop(droop, spans(21.0, 30.0))


@pytest.mark.parametrize("droop, exposures, message", [
    (math.nan, spans(21.0), "not a finite rate"),
    (None, spans(21.0), "not a finite rate"),
    (0.0, {}, "no exposures"),
])
def test_broken_droop_check_fails(droop, exposures, message):
    with pytest.raises(blocks.ModelError, match=message):
        trim_procedure.check_droop(droop, exposures)


def test_title_names_what_does_not_bear():
    title = trim_procedure.parameter_title("ss_cold sample 7")
    assert title.startswith("Block runs and hold at ss_cold sample 7, 27 C, 3.3 V, 1.2 V.")
    assert "dead_ns, pulse_ns, ktc_mv do not bear on the chosen code" in title
    assert "\n" not in title


def edited(tmp_path, changes, case="procedure_noisy.params"):
    """A copy of a case with some parameters changed."""
    lines = (CASES / case).read_text().splitlines()
    lines = [f"{line.split('=')[0].strip()} = {changes[line.split('=')[0].strip()]}"
             if line.split("=")[0].strip() in changes else line for line in lines]
    path = tmp_path / ("_".join(f"{name}_{value}" for name, value in changes.items()) + ".params")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_edited(image, tmp_path, changes, seed=trim_procedure.LIGHT_SEED, case="procedure_noisy.params"):
    return blocks.run_procedure(image, edited(tmp_path, changes, case), tmp_path / "edited.log", seed)


@pytest.mark.parametrize("changes, seed", [
    ({"ktc_mv": 0}, trim_procedure.LIGHT_SEED),
    ({"ktc_mv": 0.5}, trim_procedure.LIGHT_SEED),
    ({"dead_ns": 24.9}, trim_procedure.LIGHT_SEED),
    ({"dead_ns": 150}, trim_procedure.LIGHT_SEED),
    ({"pulse_ns": 1.2}, trim_procedure.LIGHT_SEED),
    ({}, 17),
])
def test_steps_do_not_follow_the_light_or_the_front_end(image, tmp_path, changes, seed):
    print(f"the procedure with {changes or 'the same figures'} and light seed {seed}, droop held at 0")
    reference, code, _ = run_edited(image, tmp_path, {"droop_mv_per_us": 0})
    steps, chosen, _ = run_edited(image, tmp_path, {"droop_mv_per_us": 0, **changes}, seed)
    assert chosen == code
    assert steps == pytest.approx(reference, abs=1e-9)


@pytest.mark.parametrize("changes, seed", [({"dead_ns": 24.9}, trim_procedure.LIGHT_SEED), ({}, 17)])
def test_droop_over_another_exposure_stays_inside_the_tolerance(image, tmp_path, changes, seed):
    print(f"the noisy case's droop with {changes or 'the same figures'} and light seed {seed}")
    reference, code, _ = run_edited(image, tmp_path, {})
    steps, chosen, exposures = run_edited(image, tmp_path, changes, seed)
    assert chosen == code
    assert steps == pytest.approx(reference, abs=trim_procedure.DROOP_TOLERANCE_MV)
    trim_procedure.check_droop(-3.2227e-05, exposures)


@pytest.mark.parametrize("changes", [{"step_noise_mv": 0.05}, {"droop_mv_per_us": 0.5}])
def test_procedure_follows_what_bears(image, tmp_path, changes):
    print(f"the procedure with {changes} against the noisy case")
    reference, _, _ = run_edited(image, tmp_path, {})
    steps, _, _ = run_edited(image, tmp_path, changes)
    assert max(abs(steps[code] - reference[code]) for code in range(16)) > 1e-3


def test_light_takes_about_22_us_a_code(image, tmp_path):
    print("3 Mcps behind an 11.24 ns dead time count 2.90 Mcps, so 64 counted photons take 22.1 us")
    _, _, exposures = run_edited(image, tmp_path, {})
    mean = sum(exposure["span_us"] for exposure in exposures.values()) / 16
    assert mean == pytest.approx(22.1, abs=2.5)


def test_dead_time_loses_the_paralysable_share(image, tmp_path):
    print("behind a 150 ns dead time, 3 Mcps lose 1 - exp(-0.45), 36 % of the photons")
    _, _, exposures = run_edited(image, tmp_path, {"dead_ns": 150})
    photons = sum(exposure["photons"] for exposure in exposures.values())
    lost = sum(exposure["lost"] for exposure in exposures.values())
    assert lost / photons == pytest.approx(1 - math.exp(-0.45), abs=0.06)


def test_front_end_that_counts_too_little_stops_the_procedure(image, tmp_path):
    print("behind a 2 us dead time, 3 Mcps count 0.007 Mcps, and the first exposure runs out")
    with pytest.raises(blocks.ModelError, match="the model stopped"):
        run_edited(image, tmp_path, {"dead_ns": 2000})
    assert "wraps from" in (tmp_path / "edited.log").read_text()


# crossed supplies of the check

@pytest.mark.parametrize("vdd, vddl, crossed", [
    (3.0, 1.08, (3.6, 1.32)),
    (3.6, 1.32, (3.0, 1.08)),
    (3.3, 1.2, None),
    (3.0, 1.32, None),
    (3.6, 1.08, None),
])
def test_crossed_supplies_take_the_opposite_ends(vdd, vddl, crossed):
    print(f"check at {vdd} V and {vddl} V crosses to {crossed}")
    assert trim_procedure.crossed_supplies(vdd, vddl) == crossed

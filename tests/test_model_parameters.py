"""Model parameter and agreement tests."""

import shutil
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


@pytest.mark.parametrize("change, message", [
    ({"droop_mv_per_us": None}, "droop_mv_per_us is not a finite number"),
    ({"ktc_mv": float("nan")}, "ktc_mv is not a finite number"),
    ({"dead_ns": "11.2"}, "dead_ns is not a finite number"),
])
def test_broken_figure_fails(change, message):
    with pytest.raises(blocks.ModelError, match=message):
        blocks.extract_parameters(case_levels(), {**QUIET, **change}, vdd=3.3, seed=1)


def test_missing_figure_fails():
    figures = dict(QUIET)
    del figures["pulse_ns"]
    with pytest.raises(blocks.ModelError, match="measured figures"):
        blocks.extract_parameters(case_levels(), figures, vdd=3.3, seed=1)


def test_figures_pass_as_measured():
    figures = {"dead_ns": 11.2438, "pulse_ns": 2.751, "step_noise_mv": 0.0963872, "ktc_mv": 0.157824,
               "droop_mv_per_us": -3.2227e-05}
    parameters = blocks.extract_parameters(case_levels(), figures, vdd=3.3, seed=1)
    assert {name: parameters[name] for name in blocks.FIGURES} == figures


def test_model_reads_the_written_file(tmp_path):
    parameters = blocks.extract_parameters(case_levels(), QUIET, vdd=3.3, seed=1)
    path = tmp_path / "case.params"
    path.write_text(blocks.parameter_text(parameters, "Block runs of tests/cases/block_runs.txt"))
    image = blocks.build_model(tmp_path)
    steps, code = blocks.run_model(image, path, tmp_path / "model.log", code=8)
    assert code == 8
    assert steps[8] == pytest.approx(15.2, abs=1e-4)


def test_model_reads_a_measured_droop(tmp_path):
    print("a droop in exponent form, which moves 64 photons by under 1e-4 mV")
    parameters = blocks.extract_parameters(case_levels(), {**QUIET, "droop_mv_per_us": -3.2227e-05}, vdd=3.3, seed=1)
    path = tmp_path / "case.params"
    path.write_text(blocks.parameter_text(parameters, "Block runs of tests/cases/block_runs.txt, measured droop"))
    assert "droop_mv_per_us = -3.2227e-05" in path.read_text()
    image = blocks.build_model(tmp_path)
    steps, _ = blocks.run_model(image, path, tmp_path / "model.log", code=8)
    assert steps[8] == pytest.approx(15.2, abs=1e-4)


# counter rig

def test_block_runs_pump_and_holds_do_not():
    print("block runs switch the first pulses on, holds switch every pulse off")
    block = blocks.block_run_lines(8, 27, 3.3, 1.2)
    check = blocks.block_run_lines(8, 27, 3.3, 1.2, blocks.CHECK_PULSES)
    hold = blocks.hold_run_lines(8, 27, 3.3, 1.2)
    assert "alterparam early=1" in block and "alterparam late=0" in block
    assert "alterparam early=1" in check and "alterparam late=1" in check
    assert "alterparam early=0" in hold and "alterparam late=0" in hold
    assert "alterparam t3=1" in hold and "alterparam t0=0" in hold


def test_pump_pulses_follow_early_and_late():
    source = blocks.pump_source()
    assert source.count("{vddl*early}") == 2 * blocks.BLOCK_PULSES
    assert source.count("{vddl*late}") == 2 * (blocks.CHECK_PULSES - blocks.BLOCK_PULSES)
    assert "{vddl}" not in source


def test_late_pulses_move_past_the_run_while_off():
    source = blocks.pump_source()
    print("pump source:", source)
    assert source.count("(1 - late) * 1e-3}") == 4 * (blocks.CHECK_PULSES - blocks.BLOCK_PULSES)
    assert "{900e-9 + (1 - late) * 1e-3}" in source
    assert "500n 0 500.1n {vddl*early}" in source


def test_code_outside_the_trim_fails():
    with pytest.raises(blocks.ModelError, match="16 is not a trim code"):
        blocks.hold_run_lines(16, 27, 3.3, 1.2)


# hold

def test_known_droop():
    print("int rising 3.2227 uV over 100 us is a droop of -3.2227e-5 mV/us")
    rate = blocks.droop_rate((CASES / "hold_run.txt").read_text(), 8)
    assert rate == pytest.approx(-3.2227e-05, rel=1e-6)


def test_falling_int_droops_positive():
    rate = blocks.droop_rate((CASES / "hold_run_falling.txt").read_text(), 8)
    assert rate == pytest.approx(0.018, rel=1e-6)


@pytest.mark.parametrize("case, code, message", [
    ("hold_run_garbled.txt", 8, "garbled"),
    ("hold_run_inconsistent.txt", 8, "rise of -3.2227e-06 V"),
    ("hold_run_off_grid.txt", 8, "at 101000 ns, not 102000 ns"),
    ("hold_run.txt", 15, "0 level lines"),
    ("block_runs.txt", 8, "0 level lines"),
])
def test_broken_hold_fails(case, code, message):
    with pytest.raises(blocks.ModelError, match=message):
        blocks.droop_rate((CASES / case).read_text(), code)


# front end

def test_known_front_end_times():
    print("a node listing named photon beside the events")
    times = blocks.frontend_times((CASES / "frontend_run.txt").read_text(), vdd=3.3, vddl=1.2)
    assert times["dead_ns"] == pytest.approx(11.2438, abs=1e-6)
    assert times["pulse_ns"] == pytest.approx(2.7510, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("frontend_run_garbled.txt", "garbled"),
    ("frontend_run_unset.txt", "no value for sense_release"),
    ("frontend_run_backwards.txt", "pulse_ns -2.751, which is no duration"),
    ("frontend_run_slow_rails.txt", "supply at 3 V, not 3.3 V"),
    ("hold_run.txt", "0 level lines"),
])
def test_broken_front_end_run_fails(case, message):
    with pytest.raises(blocks.ModelError, match=message):
        blocks.frontend_times((CASES / case).read_text(), vdd=3.3, vddl=1.2)


def test_front_end_checks_the_low_rail():
    with pytest.raises(blocks.ModelError, match="supply_low at 1.08 V, not 1.2 V"):
        blocks.frontend_times((CASES / "frontend_run_slow_rails.txt").read_text(), vdd=3.0, vddl=1.2)


def deck_lines(tmp_path, monkeypatch, write_deck, celsius, vdd, vddl):
    """A deck's lines, written over a netlist that holds the core alone, and the lines after its header."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt havlic_core int\n.ends\n")
    lines = write_deck(tmp_path, tmp_path / "header.spice", netlist, celsius, vdd, vddl).splitlines()
    header = lines.index(f".include {tmp_path / 'header.spice'}")
    return lines, lines[header + 1:]


def test_front_end_deck_sets_its_conditions(tmp_path, monkeypatch):
    lines, after_header = deck_lines(tmp_path, monkeypatch, blocks.frontend_deck, 0.0, 3.0, 1.08)
    assert after_header[2:4] == [".param vdd=3 vddl=1.08", ".temp 0"]
    assert not any("havlic_core.sp" in line for line in lines)
    assert any(line.endswith("circuits/havlic_oneshot.sp") for line in lines)


# temperature

def test_temperature_as_asked_passes():
    blocks.check_temperature((CASES / "frontend_run.txt").read_text(), 27.0, "the case")


@pytest.mark.parametrize("case, celsius, message", [
    ("frontend_run_slow_rails.txt", 27.0, "ran at 0 C, not 27 C"),
    ("hold_run.txt", 27.0, "printed no analysis temperature"),
])
def test_other_temperature_fails(case, celsius, message):
    with pytest.raises(blocks.ModelError, match=message):
        blocks.check_temperature((CASES / case).read_text(), celsius, "the case")


# noise

def test_known_noise_figures():
    print("spectra of the noise bench at tt, 27 C")
    figures = blocks.noise_figures(CASES / "noise_run", 27.0)
    assert figures["step_noise_mv"] == pytest.approx(0.0963872, rel=1e-5)
    assert figures["ktc_mv"] == pytest.approx(0.157824, rel=1e-5)


@pytest.mark.parametrize("damage, message", [
    ("missing", "noise_reset.txt does not exist"),
    ("garbled", "noise_pump.txt: line 3 is not all numbers"),
])
def test_broken_spectra_fail(tmp_path, damage, message):
    folder = tmp_path / "noise_run"
    shutil.copytree(CASES / "noise_run", folder)
    if damage == "missing":
        (folder / "noise_reset.txt").unlink()
    else:
        lines = (folder / "noise_pump.txt").read_text().splitlines()
        lines[2] = lines[2].replace("e", "x", 1)
        (folder / "noise_pump.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.ModelError, match=message):
        blocks.noise_figures(folder, 27.0)


def test_noise_bench_splits_into_circuit_and_control():
    circuit, control = blocks.noise_bench()
    assert any(line.startswith("xcore ") for line in circuit)
    assert circuit[-1].strip() == ".end"
    assert not any(line.strip().lower() in (".control", ".endc") for line in circuit + control)
    assert control[0].strip() == "set num_threads=1"
    assert sum(line.startswith("noise ") for line in control) == 4
    assert sum(line.startswith("wrdata ") for line in control) == len(blocks.NOISE_SPECTRA)


def test_noise_deck_sets_its_conditions(tmp_path, monkeypatch):
    lines, after_header = deck_lines(tmp_path, monkeypatch, blocks.noise_deck, 27.0, 3.3, 1.2)
    assert after_header[2:4] == [".param vdd=3.3 vddl=1.2", ".temp 27"]
    assert any(line.startswith("xcore_reset ") for line in lines)
    assert not any(line.strip().lower() == ".control" for line in lines)


def test_noise_bench_without_control_fails():
    with pytest.raises(blocks.ModelError, match="no single .control section"):
        blocks.noise_bench(CASES / "noise_bench_no_control.sp")


# bench end

class FakeSession:
    def __init__(self):
        self.closed = False

    def __enter__(self):
        return self

    def __exit__(self, *problem):
        self.closed = True


def test_bench_prints_its_figures_and_closes(capsys):
    session = FakeSession()

    def measure(sessions):
        sessions.enter_context(session)
        return {"code": 8, "step_mv": 15.27281, "droop_mv_per_us": -3.2227e-05}

    assert blocks.run_bench("case bench", measure) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:3] == ["code = 8", "step_mv = 15.2728", "droop_mv_per_us = -3.2227e-05"]
    assert printed[3].startswith("cpu_s = ")
    assert session.closed


def test_bench_reports_its_failure_and_closes(capsys):
    session = FakeSession()

    def measure(sessions):
        sessions.enter_context(session)
        raise blocks.ModelError("the hold at code 8 echoed 0 level lines, not one")

    assert blocks.run_bench("case bench", measure) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.strip() == "case bench failed: the hold at code 8 echoed 0 level lines, not one"
    assert session.closed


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


# whole run retry

class ScriptedSession:
    """A session that fails its first runs with the given messages and then prints a run."""

    def __init__(self, *failures):
        self.failures = list(failures)
        self.sent = []

    def command(self, lines, what):
        self.sent.append(lines)
        if self.failures:
            raise blocks.ModelError(f"ngspice failed while {what}: {self.failures.pop(0)}")
        return "whole run printed"


def test_whole_run_keeps_the_longer_cap_when_it_runs_through():
    session = ScriptedSession()
    assert model_bench.run_whole(session) == "whole run printed"
    print("sent:", session.sent)
    assert len(session.sent) == 1
    assert session.sent[0][1] == f"tran 0.15n {model_bench.STOP_NS:g}n"


def test_whole_run_that_stops_short_runs_again_at_the_shorter_cap():
    session = ScriptedSession("doAnalyses: TRAN:  Timestep too small; time = 1.1407e-06, timestep = 2.5e-22")
    assert model_bench.run_whole(session) == "whole run printed"
    print("sent:", session.sent)
    assert [lines[1] for lines in session.sent] == [f"tran 0.15n {model_bench.STOP_NS:g}n",
                                                    f"tran 0.1n {model_bench.STOP_NS:g}n"]


@pytest.mark.parametrize("failures", [
    ("error: no such vector out",),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06", "doAnalyses: TRAN:  Timestep too small; time = 2e-06"),
])
def test_whole_run_fails_on_other_errors_and_on_a_second_stop(failures):
    session = ScriptedSession(*failures)
    with pytest.raises(blocks.ModelError):
        model_bench.run_whole(session)
    assert len(session.sent) == len(failures)


# operating point retry

def test_shunt_goes_just_before_the_first_transient():
    lines = ["alterparam vdd=3.3", "reset", "option temp=27", "tran 1n 300n 0 5n", "tran 1n 10n"]
    print("shunted lines:", blocks.shunted(lines))
    assert blocks.shunted(lines) == ["alterparam vdd=3.3", "reset", "option temp=27", "option rshunt=1e+15",
                                     "tran 1n 300n 0 5n", "tran 1n 10n"]


def test_a_run_without_a_transient_cannot_be_retried():
    with pytest.raises(blocks.ModelError, match="without a transient"):
        blocks.shunted(["op", "print v(int)"])


def test_a_failed_operating_point_is_recognised():
    assert blocks.OPERATING_POINT_FAILED.search("Error: Transient op failed, timestep too small")
    assert blocks.OPERATING_POINT_FAILED.search("Error: The operating point could not be simulated successfully.")
    assert not blocks.OPERATING_POINT_FAILED.search("Error: measure failed")

"""Staircase measurement tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

STEP = 0.015
BASE = 0.2
SUPPLY = 1.2


def settling(elapsed):
    """A column-buffer step: 60 % in a 20 ns ramp, then the rest with a 30 ns time constant."""
    ramp = 0.6 * np.clip(elapsed / 20e-9, 0, 1)
    tail = np.where(elapsed > 20e-9, 0.4 * (1 - np.exp(-(elapsed - 20e-9) / 30e-9)), 0)
    return np.where(elapsed > 0, ramp + tail, 0)


def staircase(steps, spacing=200e-9, start=100e-9, tail=500e-9, glitch=0.003, droop=0.002, noise=0.0002):
    """A buffer output with the given steps in volts, glitches every 73 ns, a droop per 100 us and fixed noise."""
    end = start + spacing * max(len(steps) - 1, 0) + tail
    time = np.arange(0, end, 0.25e-9)
    out = np.full_like(time, BASE)
    for index, step in enumerate(steps):
        out += step * settling(time - start - index * spacing)

    # Add 2 ns glitches of alternating sign
    phase = np.mod(time, 73e-9)
    sign = np.where(np.mod(np.floor(time / 73e-9), 2) == 0, 1, -1)
    out += np.where(phase < 2e-9, glitch * sign, 0)

    # Add droop and fixed-seed noise
    out -= droop * time / 100e-6
    out += np.random.default_rng(7).normal(0, noise, len(time))
    return time, out


def residue_bits(residue, length, supply=SUPPLY):
    return [np.full(length, supply if residue >> bit & 1 else 0.0) for bit in range(3)]


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<16}" for name in names)
    rows = [" " + "".join(f"{value:.8e}  " for value in row) for row in table]
    path.write_text("\n".join([header, *rows]) + "\n")


# staircase figures

def test_known_staircase():
    time, out = staircase([STEP] * 30)
    rises, levels = measure.settled_levels(time, out)
    figures = measure.staircase_figures(levels)
    assert len(rises) == 30
    assert figures["step_mv"] == pytest.approx(15.0, abs=0.1)
    assert figures["first_mean_mv"] == pytest.approx(15.0, abs=0.1)
    assert figures["last_mean_mv"] == pytest.approx(15.0, abs=0.1)
    assert figures["inl_step"] < 0.03


def test_double_step_reads_double():
    time, out = staircase([2 * STEP] * 12)
    _, levels = measure.settled_levels(time, out)
    assert measure.staircase_figures(levels)["step_mv"] == pytest.approx(30.0, abs=0.2)


def test_first_and_last_means_keep_their_order():
    steps = np.linspace(0.014, 0.016, 30)
    time, out = staircase(steps)
    _, levels = measure.settled_levels(time, out)
    figures = measure.staircase_figures(levels)
    assert figures["first_mean_mv"] == pytest.approx(np.mean(steps[:10]) * 1e3, abs=0.05)
    assert figures["last_mean_mv"] == pytest.approx(np.mean(steps[-10:]) * 1e3, abs=0.05)
    assert figures["step_mv"] == pytest.approx(np.mean(steps) * 1e3, abs=0.05)


def test_falling_steps_are_not_rises():
    time, out = staircase([-STEP] * 6)
    assert measure.find_rises(time, out) == []


def test_only_rises_count_among_falls():
    time, out = staircase([STEP] * 5 + [-STEP] * 3 + [STEP] * 2)
    rises = measure.find_rises(time, out)
    assert len(rises) == 7
    assert rises[4] < 100e-9 + 5 * 200e-9 < rises[5]


def test_glitches_alone_are_not_rises():
    time, out = staircase([], tail=2e-6, glitch=0.004)
    assert measure.find_rises(time, out) == []


def levels_with(deviations, count=20):
    """Levels of 15 mV steps with deviations in steps at given indices, end levels on the line."""
    levels = BASE + STEP * np.arange(count + 1)
    for index, deviation in deviations.items():
        levels[index] += deviation * STEP
    return levels


@pytest.mark.parametrize("deviations", [
    {5: 0.3, 15: -0.2},
    {5: -0.2, 15: 0.3},
    {5: -0.3, 15: 0.2},
    {5: 0.2, 15: -0.3},
], ids=["positive_larger_first", "positive_larger_last", "negative_larger_first", "negative_larger_last"])
def test_inl_picks_the_largest_deviation(deviations):
    assert measure.staircase_figures(levels_with(deviations))["inl_step"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1], ids=["bulge_up", "bulge_down"])
def test_inl_from_waveform(sign):
    steps = [STEP] * 20
    steps[4] += sign * 0.4 * STEP
    steps[14] -= sign * 0.4 * STEP
    time, out = staircase(steps)
    _, levels = measure.settled_levels(time, out)
    assert measure.staircase_figures(levels)["inl_step"] == pytest.approx(0.4, abs=0.03)


# counting

@pytest.mark.parametrize("photons", range(80, 97))
def test_each_photon_adds_an_eighth(photons):
    time, out = staircase([STEP] * (photons // 8))
    steps, rises, residue = measure.count_steps(time, out, residue_bits(photons % 8, len(time)), SUPPLY)
    assert (rises, residue) == (photons // 8, photons % 8)
    assert steps == photons / 8


def test_untrimmed_rises_round_to_whole_steps():
    time, out = staircase([0.011, 0.019, 0.0125, 0.0175])
    steps, rises, _ = measure.count_steps(time, out, residue_bits(0, len(time)), SUPPLY)
    assert (steps, rises) == (4, 4)


def test_double_rise_counts_two_steps():
    time, out = staircase([STEP, 2 * STEP, STEP])
    steps, rises, _ = measure.count_steps(time, out, residue_bits(0, len(time)), SUPPLY)
    assert (steps, rises) == (4, 3)


def test_residue_threshold_follows_supply():
    bits = [np.full(10, 0.7), np.full(10, 0.0), np.full(10, 0.7)]
    assert measure.read_residue(bits, 1.08) == 5
    assert measure.read_residue(bits, 2.0) == 0


def test_residue_bit_near_half_is_undecided():
    bits = [np.full(10, 1.2), np.full(10, 0.62), np.full(10, 0.0)]
    with pytest.raises(measure.MeasureError, match="bit 1 ends at 0.620 V"):
        measure.read_residue(bits, 1.2)


def test_half_step_rise_is_undecided():
    time, out = staircase([STEP, 0.0225])
    with pytest.raises(measure.MeasureError, match="too near a half"):
        measure.count_steps(time, out, residue_bits(0, len(time)), SUPPLY)


@pytest.mark.parametrize("spacing", [70e-9, 90e-9])
def test_close_rises_are_undecided(spacing):
    time, out = staircase([STEP] * 4, spacing=spacing)
    with pytest.raises(measure.MeasureError, match="closer than|longer than one rise"):
        measure.settled_levels(time, out)


def test_record_cut_after_last_rise_is_undecided():
    time, out = staircase([STEP] * 4, tail=60e-9)
    with pytest.raises(measure.MeasureError, match="before it settles"):
        measure.settled_levels(time, out)


# bad input files

@pytest.mark.parametrize("case, name, message", [
    ("measure_garbled", "count.txt", "not all numbers"),
    ("measure_empty", "count.txt", "is empty"),
    ("measure_header_only", "staircase.txt", "no waveform"),
    ("measure_missing_column", "count.txt", "no column residue2"),
    ("measure_short_line", "staircase.txt", "line 3 has 1 fields"),
    ("measure_backwards", "staircase.txt", "time runs backwards"),
])
def test_bad_file_fails(case, name, message):
    columns = ["out", "residue0", "residue1", "residue2"] if name == "count.txt" else ["out"]
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_waveform(CASES / case / name, columns)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not exist"):
        measure.read_waveform(tmp_path / "count.txt", ["out"])


# command line

def run_cli(folder, *arguments, vddl=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDDL", None)
    if vddl is not None:
        environment["SIGNOFF_VDDL"] = vddl
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if " = " in line)}


def test_cli_count(tmp_path):
    time, out = staircase([STEP] * 10)
    bits = residue_bits(3, len(time), supply=1.08)
    write_wrdata(tmp_path / "count.txt", {"time": time, "v(out)": out, "v(residue0)": bits[0],
                                          "v(residue1)": bits[1], "v(residue2)": bits[2]})
    done = run_cli(tmp_path, "count", vddl="1.08")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"steps": 10.375, "rises": 10, "residue": 3}


def test_cli_staircase(tmp_path):
    time, out = staircase([STEP] * 12)
    write_wrdata(tmp_path / "staircase.txt", {"time": time, "out": out})
    done = run_cli(tmp_path, "staircase", "--pulses", "12")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["step_mv"] == pytest.approx(15.0, abs=0.1)


def test_cli_staircase_wrong_pulse_count_fails(tmp_path):
    time, out = staircase([STEP] * 12)
    write_wrdata(tmp_path / "staircase.txt", {"time": time, "out": out})
    done = run_cli(tmp_path, "staircase", "--pulses", "13")
    assert done.returncode != 0
    assert "found 12 rises, not the 13" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("case", ["measure_garbled", "measure_empty", "measure_missing_column"])
def test_cli_bad_file_fails(case):
    done = run_cli(CASES / case, "count")
    assert done.returncode != 0
    assert "measure count failed" in done.stderr


def test_cli_missing_file_fails(tmp_path):
    done = run_cli(tmp_path, "count")
    assert done.returncode != 0
    assert "does not exist" in done.stderr


# photon records

GATE_RAMP = 100e-12
AVALANCHE_RAMP = 20e-12
AVALANCHE_LENGTH = 1e-9
COUNT_DELAY = 3e-9
BIT_RAMP = 100e-12
RISE_DELAY = 30e-9
NS = 1e-9


def ramp(time, center, width):
    return np.clip((time - center) / width + 0.5, 0, 1)


def photon_record(gates, photons, advances, end, rise_delays=None, extra_rises=(), supply=SUPPLY,
                  count_delay=COUNT_DELAY):
    """Gate pin, avalanche state, residue bits and a staircase that rises after each wrap, as the macro gives them."""
    breaks = [edge + side * GATE_RAMP / 2 for gate in gates for edge in gate for side in (-1, 1)]
    breaks += [photon + shift + side * AVALANCHE_RAMP / 2 for photon in photons
               for shift in (0, AVALANCHE_LENGTH) for side in (-1, 1)]
    breaks += [photon + count_delay + side * BIT_RAMP / 2 for photon in photons for side in (-1, 1)]
    time = np.union1d(np.arange(0, end, 0.25e-9), [moment for moment in breaks if 0 < moment < end])

    # Draw the gate and the avalanche state
    gate = supply * sum((ramp(time, opening, GATE_RAMP) - ramp(time, closing, GATE_RAMP) for opening, closing in gates),
                        np.zeros_like(time))
    avalanche = sum((ramp(time, photon, AVALANCHE_RAMP) - ramp(time, photon + AVALANCHE_LENGTH, AVALANCHE_RAMP)
                     for photon in photons), np.zeros_like(time))

    # Advance the counter after each photon
    bits = [np.zeros_like(time) for _ in range(3)]
    residue = 0
    wraps = []
    for photon, advance in zip(photons, advances):
        new = (residue + advance) % 8
        if residue + advance >= 8:
            wraps.append(photon)
        for bit in range(3):
            bits[bit] += ((new >> bit & 1) - (residue >> bit & 1)) * supply * ramp(time, photon + count_delay, BIT_RAMP)
        residue = new

    # Step the staircase after each wrap
    delays = rise_delays if rise_delays is not None else [RISE_DELAY] * len(wraps)
    starts = [wrap + delay for wrap, delay in zip(wraps, delays) if delay is not None] + list(extra_rises)
    out = BASE + sum((STEP * settling(time - start) for start in starts), np.zeros_like(time))
    out += np.random.default_rng(7).normal(0, 0.0002, len(time))
    return {"time": time, "out": out, "residue0": bits[0], "residue1": bits[1], "residue2": bits[2],
            "gate": gate, "avalanche": avalanche}


def gated_advances(gates, photons, open_decision=0.0, close_decision=0.0):
    """A photon counts when it falls between an opening and a closing, each moved by its decision offset."""
    return [int(any(opening + open_decision < photon < closing + close_decision for opening, closing in gates))
            for photon in photons]


def write_record(path, wave):
    write_wrdata(path, {"time": wave["time"], **{f"v({name})": wave[name] for name in measure.EVENT_COLUMNS}})


# crossings and residue

def test_crossings_interpolate_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_crossing_on_a_sample_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.5, 1.0, 0.0])
    assert measure.crossings(time, value, 0.5, rising=True) == pytest.approx([1.0])
    assert measure.crossings(time, value, 0.5, rising=False) == pytest.approx([2.5])


def residue_wave(volts):
    time = np.array([0.0, 10 * NS, 10.1 * NS, 20 * NS])
    return {"time": time, **{f"residue{bit}": np.array(volts[bit]) for bit in range(3)}}


def test_residue_at_reads_the_given_time():
    wave = residue_wave([[0, 0, 1.2, 1.2], [1.2, 1.2, 0, 0], [0, 0, 0, 0]])
    assert measure.residue_at(wave, 5 * NS, SUPPLY) == 2
    assert measure.residue_at(wave, 15 * NS, SUPPLY) == 1


def test_residue_at_threshold_follows_supply():
    wave = residue_wave([[0.7] * 4, [0.0] * 4, [0.7] * 4])
    assert measure.residue_at(wave, 5 * NS, 1.08) == 5
    assert measure.residue_at(wave, 5 * NS, 2.0) == 0


def test_residue_during_a_transition_is_undecided():
    wave = residue_wave([[0, 0, 1.2, 1.2], [0] * 4, [0] * 4])
    with pytest.raises(measure.MeasureError, match="bit 0 is 0.600 V at 10.05 ns"):
        measure.residue_at(wave, 10.05 * NS, SUPPLY)


def test_residue_outside_the_record_fails():
    wave = residue_wave([[0] * 4] * 3)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.residue_at(wave, -1 * NS, SUPPLY)


# gating

GATES = [(400 * NS, 600 * NS), (800 * NS, 803.9 * NS), (1000 * NS, 1003.9 * NS),
         (1200 * NS, 1400 * NS), (1600 * NS, 1603.9 * NS), (1800 * NS, 1803.9 * NS)]
FILLERS_FIRST = [(425 + 25 * index) * NS for index in range(7)]
FILLERS_SECOND = [(1225 + 25 * index) * NS for index in range(7)]


def gating_photons(margin=0.5 * NS):
    """Seven fillers, a photon before an opening and one after, seven fillers, one after a closing and one before."""
    return (FILLERS_FIRST + [800 * NS - margin, 1000 * NS + margin]
            + FILLERS_SECOND + [1603.9 * NS + margin, 1803.9 * NS - margin])


def gating_record(photons=None, advances=None, **options):
    photons = photons if photons is not None else gating_photons()
    advances = advances if advances is not None else gated_advances(GATES, photons)
    return photon_record(GATES, photons, advances, 2050 * NS, **options)


def test_gating_clean_record():
    figures = measure.gating_figures(gating_record(), SUPPLY)
    assert figures == pytest.approx({"wrong": 0, "photons": 18, "tests": 4, "farthest_test_ns": 0.5})


@pytest.mark.parametrize("count_delay", [0.5 * NS, 20 * NS], ids=["fast_counter", "slow_counter"])
def test_gating_reads_the_residue_before_each_photon(count_delay):
    figures = measure.gating_figures(gating_record(count_delay=count_delay), SUPPLY)
    assert (figures["wrong"], figures["tests"]) == (0, 4)


def test_gating_swapped_gate_edges_change_the_answer():
    wave = gating_record()
    wave["gate"] = SUPPLY - wave["gate"]
    assert measure.gating_figures(wave, SUPPLY)["wrong"] == 18


@pytest.mark.parametrize("index, advance", [(7, 1), (8, 0), (16, 1), (17, 0)],
                         ids=["counted_before_opening", "lost_after_opening", "counted_after_closing",
                              "lost_before_closing"])
def test_gating_one_misjudged_photon(index, advance):
    photons = gating_photons()
    advances = gated_advances(GATES, photons)
    advances[index] = advance
    assert measure.gating_figures(gating_record(photons, advances), SUPPLY)["wrong"] == 1


def test_gating_double_count_is_wrong():
    photons = gating_photons()
    advances = gated_advances(GATES, photons)
    advances[3] = 2
    assert measure.gating_figures(gating_record(photons, advances), SUPPLY)["wrong"] == 1


@pytest.mark.parametrize("delays, wrong", [
    ([None, RISE_DELAY], 1),
    ([RISE_DELAY, None], 1),
    ([-10 * NS, RISE_DELAY], 2),
    ([160 * NS, RISE_DELAY], 2),
    ([RISE_DELAY, 120 * NS], 0),
], ids=["first_wrap_without_rise", "last_wrap_without_rise", "rise_too_early", "rise_too_late", "rise_late_in_window"])
def test_gating_wraps_match_rises(delays, wrong):
    assert measure.gating_figures(gating_record(rise_delays=delays), SUPPLY)["wrong"] == wrong


@pytest.mark.parametrize("extra", [300 * NS, 1150 * NS, 1990 * NS],
                         ids=["before_wraps", "between_wraps", "after_wraps"])
def test_gating_extra_rise_is_wrong(extra):
    assert measure.gating_figures(gating_record(extra_rises=[extra]), SUPPLY)["wrong"] == 1


def test_gating_wrap_from_a_wrong_photon_still_wants_its_rise():
    photons = gating_photons()
    advances = gated_advances(GATES, photons)
    advances[7] = 1
    assert measure.gating_figures(gating_record(photons, advances), SUPPLY)["wrong"] == 1
    lost = gating_record(photons, advances, rise_delays=[None, RISE_DELAY])
    assert measure.gating_figures(lost, SUPPLY)["wrong"] == 2


def test_gating_farthest_test_photon():
    figures = measure.gating_figures(gating_record(gating_photons(margin=0.51 * NS)), SUPPLY)
    assert figures["farthest_test_ns"] == pytest.approx(0.51, abs=1e-6)
    assert figures["tests"] == 4


def test_gating_one_far_test_photon_fails():
    photons = gating_photons()
    photons[8] += 0.05 * NS
    with pytest.raises(measure.MeasureError, match="0.550 ns from its nearest edge"):
        measure.gating_figures(gating_record(photons), SUPPLY)


def test_gating_without_test_photons_fails():
    photons = gating_photons(margin=2 * NS)
    with pytest.raises(measure.MeasureError, match="no photon lies within 1 ns"):
        measure.gating_figures(gating_record(photons), SUPPLY)


def test_gating_photon_at_the_end_of_the_record_fails():
    photons = gating_photons() + [2049.5 * NS]
    with pytest.raises(measure.MeasureError, match="at 2049.50 ns is followed within 1 ns"):
        measure.gating_figures(gating_record(photons, gated_advances(GATES, photons)), SUPPLY)


def test_gating_without_photons_fails():
    with pytest.raises(measure.MeasureError, match="no photon"):
        measure.gating_figures(gating_record([], []), SUPPLY)


# gate profile

SWEEP = [round(-0.5 + 0.1 * index, 3) * NS for index in range(11)]


def profile_record(open_offsets, close_offsets, open_decision, close_decision, overrides=None):
    """One 3.9 ns gate every 100 ns and one photon in each, first across openings, then across closings."""
    gates = [((100 + 100 * index) * NS, (103.9 + 100 * index) * NS)
             for index in range(len(open_offsets) + len(close_offsets))]
    photons = ([opening + offset for (opening, _), offset in zip(gates, open_offsets)]
               + [closing + offset for (_, closing), offset in zip(gates[len(open_offsets):], close_offsets)])
    advances = gated_advances(gates, photons, open_decision, close_decision)
    for index, advance in (overrides or {}).items():
        advances[index] = advance
    return photon_record(gates, photons, advances, gates[-1][1] + 100 * NS)


@pytest.mark.parametrize("open_decision, close_decision", [(0.25, -0.25), (-0.25, 0.25), (0.05, -0.35), (-0.35, 0.15)])
def test_gate_profile_reads_signed_offsets(open_decision, close_decision):
    wave = profile_record(SWEEP, SWEEP, open_decision * NS, close_decision * NS)
    figures = measure.gate_profile_figures(wave, SUPPLY)
    assert figures == pytest.approx({"open_offset_ns": open_decision, "close_offset_ns": close_decision,
                                     "profile_wrong": 0, "photons": 22}, abs=1e-6)


@pytest.mark.parametrize("offsets, decision, expected", [
    ([-0.6, -0.3, -0.25, 0.2, 0.5], -0.2, -0.025),
    ([-0.5, -0.2, 0.25, 0.3, 0.6], 0.2, 0.025),
], ids=["near_below", "near_above"])
@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_gate_profile_takes_the_midpoint_of_unequal_gaps(offsets, decision, expected, order):
    sweep = [offset * NS for offset in offsets[::order]]
    figures = measure.gate_profile_figures(profile_record(sweep, sweep, decision * NS, decision * NS), SUPPLY)
    assert figures["open_offset_ns"] == pytest.approx(expected, abs=1e-6)
    assert figures["close_offset_ns"] == pytest.approx(expected, abs=1e-6)
    assert figures["profile_wrong"] == 0


def test_gate_profile_counts_photons_on_the_wrong_side():
    # Count one photon early at the opening and one late at the closing.
    wave = profile_record(SWEEP, SWEEP, 0.05 * NS, 0.05 * NS, overrides={4: 1, 11 + 9: 1})
    figures = measure.gate_profile_figures(wave, SUPPLY)
    assert figures["open_offset_ns"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["close_offset_ns"] == pytest.approx(0.25, abs=1e-6)
    assert figures["profile_wrong"] == 2 + 3


def test_gate_profile_double_count_fails():
    with pytest.raises(measure.MeasureError, match="advanced the residue by 2"):
        measure.gate_profile_figures(profile_record(SWEEP, SWEEP, 0, 0, overrides={7: 2}), SUPPLY)


@pytest.mark.parametrize("open_decision, close_decision, message", [
    (-0.7, 0.0, "opening sweep has all counted"),
    (0.7, 0.0, "opening sweep has none counted"),
    (0.0, 0.7, "closing sweep has all counted"),
    (0.0, -0.7, "closing sweep has none counted"),
])
def test_gate_profile_decision_outside_the_sweep_fails(open_decision, close_decision, message):
    wave = profile_record(SWEEP, SWEEP, open_decision * NS, close_decision * NS)
    with pytest.raises(measure.MeasureError, match=message):
        measure.gate_profile_figures(wave, SUPPLY)


def test_gate_profile_without_closing_photons_fails():
    with pytest.raises(measure.MeasureError, match="closing sweep has no photons"):
        measure.gate_profile_figures(profile_record(SWEEP, [], 0, 0), SUPPLY)


# retrigger

DEAD_TIME = 10.05 * NS
SECONDS = [round(9.5 + 0.1 * index, 3) * NS for index in range(11)]


def retrigger_record(seconds=SECONDS, overrides=None, period=200 * NS, tail=200 * NS):
    """Pairs every period, each second photon counted once it comes after the dead time."""
    firsts = [(100 * NS + period * index) for index in range(len(seconds))]
    photons = [moment for first, second in zip(firsts, seconds) for moment in (first, first + second)]
    advances = [advance for second in seconds for advance in (1, int(second > DEAD_TIME))]
    for index, advance in (overrides or {}).items():
        advances[index] = advance
    return photon_record([(0, photons[-1] + tail)], photons, advances, photons[-1] + tail)


def test_retrigger_clean_sweep():
    assert measure.retrigger_figures(retrigger_record(), SUPPLY) == {"wrong": 0, "pairs": 11, "doubles": 5}


@pytest.mark.parametrize("overrides, wrong, doubles", [
    ({2 * 8 + 1: 2}, 1, 4),
    ({2 * 2 + 1: 2}, 1, 5),
    ({2 * 3: 0}, 1, 5),
    ({2 * 9: 0, 2 * 9 + 1: 0}, 1, 4),
    ({2 * 4 + 1: 3}, 1, 5),
], ids=["double_becomes_three", "single_becomes_three", "first_lost", "pair_lost", "second_adds_three"])
def test_retrigger_wrong_increments(overrides, wrong, doubles):
    figures = measure.retrigger_figures(retrigger_record(overrides=overrides), SUPPLY)
    assert figures == {"wrong": wrong, "pairs": 11, "doubles": doubles}


@pytest.mark.parametrize("dead_time, message", [(5 * NS, "0 pairs counted once and 11 twice"),
                                                (15 * NS, "11 pairs counted once and 0 twice")])
def test_retrigger_sweep_that_misses_the_dead_time_fails(dead_time, message):
    overrides = {2 * index + 1: int(second > dead_time) for index, second in enumerate(SECONDS)}
    with pytest.raises(measure.MeasureError, match=message):
        measure.retrigger_figures(retrigger_record(overrides=overrides), SUPPLY)


def test_retrigger_pairs_split_at_40_ns():
    seconds = [10 * NS, 39 * NS, 10.2 * NS]
    assert measure.retrigger_figures(retrigger_record(seconds), SUPPLY)["pairs"] == 3
    with pytest.raises(measure.MeasureError, match="has no second within 40 ns"):
        measure.retrigger_figures(retrigger_record([10 * NS, 41 * NS, 10.2 * NS]), SUPPLY)


def test_retrigger_third_photon_fails():
    with pytest.raises(measure.MeasureError, match="a third within 40 ns"):
        measure.retrigger_figures(retrigger_record(SECONDS, period=45 * NS), SUPPLY)


def test_retrigger_record_cut_after_last_pair_fails():
    with pytest.raises(measure.MeasureError, match="ends before the last pair"):
        measure.retrigger_figures(retrigger_record(tail=0.5 * NS), SUPPLY)


# photon records on the command line

EVENT_COMMANDS = ["gating", "gate_profile", "retrigger"]


@pytest.mark.parametrize("command", EVENT_COMMANDS)
@pytest.mark.parametrize("case, message", [
    ("measure_events_garbled", "line 4 is not all numbers"),
    ("measure_events_empty", "is empty"),
    ("measure_events_missing_column", "no column avalanche"),
])
def test_bad_photon_record_fails(command, case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_waveform(CASES / case / f"{command}.txt", measure.EVENT_COLUMNS)
    done = run_cli(CASES / case, command)
    assert done.returncode != 0
    assert f"measure {command} failed" in done.stderr and message in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("command", EVENT_COMMANDS)
def test_cli_missing_photon_record_fails(tmp_path, command):
    done = run_cli(tmp_path, command)
    assert done.returncode != 0
    assert f"{command}.txt does not exist" in done.stderr


def test_cli_gating(tmp_path):
    write_record(tmp_path / "gating.txt", gating_record(supply=1.08))
    done = run_cli(tmp_path, "gating", vddl="1.08")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"wrong": 0, "photons": 18, "tests": 4, "farthest_test_ns": 0.5},
                                                 abs=1e-4)


def test_cli_gating_with_lost_rise(tmp_path):
    write_record(tmp_path / "record.txt", gating_record(rise_delays=[RISE_DELAY, None]))
    done = run_cli(tmp_path, "gating", "--file", str(tmp_path / "record.txt"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["wrong"] == 1
    assert "has no rise" in done.stdout


def test_cli_gate_profile(tmp_path):
    write_record(tmp_path / "gate_profile.txt", profile_record(SWEEP, SWEEP, 0.25 * NS, -0.35 * NS))
    done = run_cli(tmp_path, "gate_profile")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"open_offset_ns": 0.25, "close_offset_ns": -0.35,
                                                  "profile_wrong": 0, "photons": 22}, abs=1e-4)


def test_cli_sweeps_read_a_record_without_out(tmp_path):
    wave = profile_record(SWEEP, SWEEP, 0.25 * NS, -0.35 * NS)
    columns = {"time": wave["time"], **{f"v({name})": wave[name] for name in measure.SWEEP_COLUMNS}}
    write_wrdata(tmp_path / "gate_profile.txt", columns)
    done = run_cli(tmp_path, "gate_profile")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["open_offset_ns"] == pytest.approx(0.25, abs=1e-4)


def test_cli_gating_needs_out(tmp_path):
    wave = profile_record(SWEEP, SWEEP, 0.25 * NS, -0.35 * NS)
    columns = {"time": wave["time"], **{f"v({name})": wave[name] for name in measure.SWEEP_COLUMNS}}
    write_wrdata(tmp_path / "gating.txt", columns)
    done = run_cli(tmp_path, "gating")
    assert done.returncode != 0
    assert "no column out" in done.stderr


def test_cli_gate_profile_outside_the_sweep_fails(tmp_path):
    write_record(tmp_path / "gate_profile.txt", profile_record(SWEEP, SWEEP, 0.7 * NS, 0))
    done = run_cli(tmp_path, "gate_profile")
    assert done.returncode != 0
    assert "opening sweep has none counted" in done.stderr


def test_cli_retrigger(tmp_path):
    write_record(tmp_path / "retrigger.txt", retrigger_record(overrides={2 * 4 + 1: 2}))
    done = run_cli(tmp_path, "retrigger")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"wrong": 1, "pairs": 11, "doubles": 5}


def test_cli_bad_supply_fails(tmp_path):
    write_record(tmp_path / "retrigger.txt", retrigger_record())
    done = run_cli(tmp_path, "retrigger", vddl="high")
    assert done.returncode != 0
    assert "not a voltage" in done.stderr

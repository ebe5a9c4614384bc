#!/usr/bin/env python3
"""Staircase and photon measurements."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

NOMINAL_STEP = 0.015
BIT_MARGIN = 0.1
ROUNDING_MARGIN = 0.1

# Rise detection
# A rise is found where a 20 ns running median of out climbs by more than 6 mV over 50 ns, so glitches shorter
# than 10 ns and falling steps never count. Each settled level is the median of out in a 15 ns window that ends
# 20 ns before the next rise starts, and the last one sits at the same delay after its rise, so every level has
# settled alike and a slow droop shifts neighbouring levels by the same amount.
GRID = 0.5e-9
SMOOTH = 10e-9
LAG = 50e-9
RISE_THRESHOLD = 0.006
MERGE_GAP = 20e-9
LEVEL_GAP = 20e-9
LEVEL_WINDOW = 15e-9
MIN_SPACING = 100e-9

# Photon timing
# A photon's time is the avalanche state's rising crossing of half its 1 V swing, and a gate edge is the gate pin's
# crossing of half the logic supply. The residue is read 1 ns before a photon, when the one before it has settled.
AVALANCHE_LEVEL = 0.5
READ_LEAD = 1e-9
EDGE_REACH = 1e-9
TEST_LIMIT = 0.52e-9
WRAP_RISE_EARLIEST = 5e-9
WRAP_RISE_LATEST = 150e-9
PAIR_SPACING = 40e-9
EVENT_COLUMNS = ["out", "residue0", "residue1", "residue2", "gate", "avalanche"]
# The sweeps judge each photon by the residue alone, so their records may come from the front end without out.
SWEEP_COLUMNS = ["residue0", "residue1", "residue2", "gate", "avalanche"]


class MeasureError(Exception):
    """A waveform that can't be read or a figure that can't be decided."""


def read_waveform(path, columns):
    """Read an ngspice wrdata file into {column: array}, with time first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Name the columns from the header
    names = [name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name for name in lines[0].split()]
    names = [name.lower() for name in names]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the header does not start with time")
    missing = [column for column in ("time", *columns) if column not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header ({' '.join(names)})")

    # Read the numbers
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not all numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: the waveform spans no time")
    return {name: table[:, names.index(name)] for name in ("time", *columns)}


def _uniform(time, value):
    """Resample onto an even grid, so windows are counted in samples."""
    grid = np.arange(time[0], time[-1] + GRID / 2, GRID)
    return grid, np.interp(grid, time, value)


def _running_median(value, half):
    padded = np.pad(value, half, mode="edge")
    windows = np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1)
    return np.median(windows, axis=1)


def find_rises(time, value):
    """Start times of the rises, in seconds."""
    grid, level = _uniform(time, value)
    smooth = _running_median(level, round(SMOOTH / GRID))
    lag = round(LAG / GRID)
    if len(smooth) <= lag:
        return []

    # Mark where the smoothed level has climbed over the lag
    climb = smooth[lag:] - smooth[:-lag]
    above = np.concatenate([np.zeros(lag, dtype=bool), climb > RISE_THRESHOLD])

    # Collect runs of marked samples, merging short gaps
    edges = np.diff(above.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if above[0]:
        starts.insert(0, 0)
    if above[-1]:
        ends.append(len(above))
    runs = []
    for start, end in zip(starts, ends):
        if runs and (start - runs[-1][1]) * GRID < MERGE_GAP:
            runs[-1][1] = end
        else:
            runs.append([start, end])

    # Refuse a climb too long for one rise, as rises that run together can't be told apart
    for start, end in runs:
        if (end - start) * GRID > MIN_SPACING:
            raise MeasureError(f"out climbs for {(end - start) * GRID * 1e9:.0f} ns from {grid[start] * 1e9:.1f} ns, "
                               f"longer than one rise")
    return [grid[start] for start, _ in runs]


def _level(grid, level, end):
    """Median of the level in the window that ends at the given time."""
    inside = (grid >= end - LEVEL_WINDOW) & (grid <= end)
    if not np.any(inside):
        raise MeasureError(f"no samples in the level window before {end * 1e9:.1f} ns")
    return float(np.median(level[inside]))


def settled_levels(time, value):
    """Rise start times and the settled levels, one before the first rise and one after each."""
    rises = find_rises(time, value)
    if not rises:
        return [], [_level(*_uniform(time, value), time[-1])]
    grid, level = _uniform(time, value)

    # Check that each level had time to settle
    for earlier, later in zip(rises, rises[1:]):
        if later - earlier < MIN_SPACING:
            raise MeasureError(f"rises at {earlier * 1e9:.1f} and {later * 1e9:.1f} ns are closer than "
                               f"{MIN_SPACING * 1e9:.0f} ns, so the level between them has not settled")
    if rises[0] - LEVEL_GAP - LEVEL_WINDOW < time[0]:
        raise MeasureError(f"the first rise at {rises[0] * 1e9:.1f} ns leaves no settled level before it")

    # Take the last level at the usual delay after its rise, or at the end of the record
    spacing = float(np.median(np.diff(rises))) if len(rises) > 1 else math.inf
    last_end = min(rises[-1] + spacing - LEVEL_GAP, time[-1])
    if last_end - rises[-1] < MIN_SPACING - LEVEL_GAP:
        raise MeasureError(f"the record ends {(time[-1] - rises[-1]) * 1e9:.1f} ns after the last rise, before it settles")

    ends = [rise - LEVEL_GAP for rise in rises] + [last_end]
    return rises, [_level(grid, level, end) for end in ends]


def read_residue(bits, supply):
    """The counter state from the last samples of its bits, least significant first."""
    residue = 0
    for weight, bit in enumerate(bits):
        volts = float(bit[-1])
        if abs(volts - supply / 2) < BIT_MARGIN * supply:
            raise MeasureError(f"residue bit {weight} ends at {volts:.3f} V, too near half of {supply:.3f} V to read")
        residue += (volts > supply / 2) << weight
    return residue


def count_steps(time, out, bits, supply):
    """steps, rises and residue: each rise in whole steps plus the residue in eighths."""
    rises, levels = settled_levels(time, out)
    whole = 0
    for index, (before, after) in enumerate(zip(levels, levels[1:])):
        ratio = (after - before) / NOMINAL_STEP
        nearest = round(ratio)
        if abs(abs(ratio - nearest) - 0.5) < ROUNDING_MARGIN:
            raise MeasureError(f"the rise at {rises[index] * 1e9:.1f} ns is {ratio:.2f} steps, too near a half to round")
        whole += nearest
    residue = read_residue(bits, supply)
    return whole + residue / 8, len(rises), residue


def staircase_figures(levels):
    """INL against the line through the end levels, in mean steps, and the step figures in mV."""
    levels = np.asarray(levels, dtype=float)
    count = len(levels) - 1
    if count < 2:
        raise MeasureError(f"a staircase needs at least two rises, and {count} were found")
    step = (levels[-1] - levels[0]) / count
    if step <= 0:
        raise MeasureError("the staircase does not climb")
    line = levels[0] + step * np.arange(count + 1)
    deviation = levels - line
    worst = int(np.argmax(np.abs(deviation)))
    steps = np.diff(levels)
    edge = min(10, count)
    return {
        "inl_step": abs(deviation[worst]) / step,
        "step_mv": step * 1e3,
        "first_mean_mv": float(np.mean(steps[:edge])) * 1e3,
        "last_mean_mv": float(np.mean(steps[-edge:])) * 1e3,
    }


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, interpolated between samples."""
    above = np.asarray(value) >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = time[index], time[index + 1]
    first, second = value[index], value[index + 1]
    return [float(t) for t in start + (level - first) / (second - first) * (end - start)]


def residue_at(wave, t, supply):
    """The counter state at a given time, from its bits interpolated between samples."""
    time = wave["time"]
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"the residue is wanted at {t * 1e9:.2f} ns, outside the record "
                           f"({time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns)")
    residue = 0
    for weight in range(3):
        volts = float(np.interp(t, time, wave[f"residue{weight}"]))
        if abs(volts - supply / 2) < BIT_MARGIN * supply:
            raise MeasureError(f"residue bit {weight} is {volts:.3f} V at {t * 1e9:.2f} ns, too near half of "
                               f"{supply:.3f} V to read")
        residue += (volts > supply / 2) << weight
    return residue


def photon_times(wave):
    """Photon times, where the avalanche state rises through half its swing."""
    return crossings(wave["time"], wave["avalanche"], AVALANCHE_LEVEL, rising=True)


def gate_edges(wave, supply):
    """Opening and closing times of the gate pin."""
    time, gate = wave["time"], wave["gate"]
    return crossings(time, gate, supply / 2, rising=True), crossings(time, gate, supply / 2, rising=False)


def gate_is_high(wave, supply, openings, closings, t):
    """Whether the gate is open at a given time, judged from its last edge at or before it."""
    last_opening = max((edge for edge in openings if edge <= t), default=None)
    last_closing = max((edge for edge in closings if edge <= t), default=None)
    if last_opening is None and last_closing is None:
        return bool(wave["gate"][0] >= supply / 2)
    if last_closing is None:
        return True
    return last_opening is not None and last_opening > last_closing


def increments(wave, starts, supply):
    """Residue before each start time and the counter's advance until the next start, mod 8."""
    end = wave["time"][-1]
    readings = [start - READ_LEAD for start in starts] + [end - READ_LEAD]
    for start, reading in zip(starts, readings[1:]):
        if reading <= start:
            raise MeasureError(f"the photon at {start * 1e9:.2f} ns is followed within {READ_LEAD * 1e9:.0f} ns "
                               f"by another photon or the end of the record, so its count can't be read")
    residues = [residue_at(wave, reading, supply) for reading in readings]
    return [(before, (after - before) % 8) for before, after in zip(residues, residues[1:])]


def match_wraps(wraps, rises):
    """Wraps with no rise and rises with no wrap, matching each wrap in order to the next rise in its window."""
    unmatched_wraps, unmatched_rises = [], []
    pending = list(rises)
    for wrap in wraps:
        while pending and pending[0] < wrap + WRAP_RISE_EARLIEST:
            unmatched_rises.append(pending.pop(0))
        if pending and pending[0] <= wrap + WRAP_RISE_LATEST:
            pending.pop(0)
        else:
            unmatched_wraps.append(wrap)
    return unmatched_wraps, unmatched_rises + pending


def gating_figures(wave, supply):
    """wrong, photons, tests and farthest_test_ns, judging every photon against the gate pin."""
    photons = photon_times(wave)
    if not photons:
        raise MeasureError("the record holds no photon")
    openings, closings = gate_edges(wave, supply)
    edges = openings + closings
    print(f"measure: {len(photons)} photons, {len(openings)} gate openings, {len(closings)} closings")

    # Judge each photon's increment against the gate
    wrong = 0
    wraps = []
    for photon, (before, increment) in zip(photons, increments(wave, photons, supply)):
        inside = gate_is_high(wave, supply, openings, closings, photon)
        if increment != (1 if inside else 0):
            wrong += 1
            print(f"measure: the photon at {photon * 1e9:.2f} ns {'inside' if inside else 'outside'} the gate "
                  f"advanced the residue by {increment}")
        if before + increment >= 8:
            wraps.append(photon)

    # Match each wrap to one staircase rise
    rises = find_rises(wave["time"], wave["out"])
    lost, extra = match_wraps(wraps, rises)
    print(f"measure: {len(wraps)} wraps, {len(rises)} rises")
    for wrap in lost:
        print(f"measure: the wrap at {wrap * 1e9:.2f} ns has no rise {WRAP_RISE_EARLIEST * 1e9:.0f} to "
              f"{WRAP_RISE_LATEST * 1e9:.0f} ns after it")
    for rise in extra:
        print(f"measure: the rise at {rise * 1e9:.2f} ns follows no wrap")

    # Find the test photons near an edge
    distances = [min((abs(photon - edge) for edge in edges), default=math.inf) for photon in photons]
    tests = [distance for distance in distances if distance <= EDGE_REACH]
    if not tests:
        raise MeasureError(f"no photon lies within {EDGE_REACH * 1e9:.0f} ns of a gate edge")
    farthest = max(tests)
    if farthest > TEST_LIMIT:
        raise MeasureError(f"a test photon lies {farthest * 1e9:.3f} ns from its nearest edge, farther than "
                           f"{TEST_LIMIT * 1e9:.2f} ns, so the test is easier than 0.5 ns")
    return {
        "wrong": wrong + len(lost) + len(extra),
        "photons": len(photons),
        "tests": len(tests),
        "farthest_test_ns": farthest * 1e9,
    }


def decision_point(offsets, counted, counts_late):
    """Midpoint between the last offset on one side and the first on the other, and the photons on the wrong side."""
    late = [offset for offset, count in zip(offsets, counted) if count == counts_late]
    early = [offset for offset, count in zip(offsets, counted) if count != counts_late]
    if not late or not early:
        return None, 0
    point = (max(early) + min(late)) / 2
    wrong = sum(1 for offset in late if offset <= point) + sum(1 for offset in early if offset >= point)
    return point, wrong


def gate_profile_sweeps(wave, supply):
    """Each photon's offset from its nearest gate edge and whether it counted, by edge, and the photon count."""
    photons = photon_times(wave)
    if not photons:
        raise MeasureError("the record holds no photon")
    openings, closings = gate_edges(wave, supply)
    print(f"measure: {len(photons)} photons, {len(openings)} gate openings, {len(closings)} closings")

    # Sort the photons by their nearest edge
    sweeps = {"opening": ([], []), "closing": ([], [])}
    for photon, (_, increment) in zip(photons, increments(wave, photons, supply)):
        if increment not in (0, 1):
            raise MeasureError(f"the photon at {photon * 1e9:.2f} ns advanced the residue by {increment}")
        nearest = min([(abs(photon - edge), edge, "opening") for edge in openings]
                      + [(abs(photon - edge), edge, "closing") for edge in closings], default=None)
        if nearest is None or nearest[0] > EDGE_REACH:
            continue
        offsets, counted = sweeps[nearest[2]]
        offsets.append(photon - nearest[1])
        counted.append(increment == 1)
    return sweeps, len(photons)


def gate_profile_figures(wave, supply):
    """open_offset_ns, close_offset_ns, profile_wrong and photons from photons swept across the gate edges."""
    sweeps, photon_count = gate_profile_sweeps(wave, supply)

    # Find each edge's decision point
    figures = {}
    profile_wrong = 0
    for name, sweep, counts_late in (("open_offset_ns", "opening", True), ("close_offset_ns", "closing", False)):
        offsets, counted = sweeps[sweep]
        print(f"measure: {len(offsets)} photons near {sweep} edges, {sum(counted)} counted")
        point, wrong = decision_point(offsets, counted, counts_late)
        if point is None:
            state = "no photons" if not offsets else "all counted" if all(counted) else "none counted"
            raise MeasureError(f"the {sweep} sweep has {state}, so its decision lies outside the sweep")
        figures[name] = point * 1e9
        profile_wrong += wrong
    figures["profile_wrong"] = profile_wrong
    figures["photons"] = photon_count
    return figures


def retrigger_figures(wave, supply):
    """wrong, pairs and doubles from photon pairs swept across the end of the dead time."""
    photons = photon_times(wave)
    if not photons:
        raise MeasureError("the record holds no photon")

    # Group the photons into pairs
    pairs = []
    for photon in photons:
        if pairs and photon - pairs[-1][-1] < PAIR_SPACING:
            if len(pairs[-1]) == 2:
                raise MeasureError(f"the photon at {photon * 1e9:.2f} ns is a third within "
                                   f"{PAIR_SPACING * 1e9:.0f} ns")
            pairs[-1].append(photon)
        else:
            pairs.append([photon])
    for pair in pairs:
        if len(pair) == 1:
            raise MeasureError(f"the photon at {pair[0] * 1e9:.2f} ns has no second within "
                               f"{PAIR_SPACING * 1e9:.0f} ns")
    if wave["time"][-1] - READ_LEAD <= pairs[-1][1]:
        raise MeasureError("the record ends before the last pair's count can be read")
    print(f"measure: {len(pairs)} pairs, seconds {min(b - a for a, b in pairs) * 1e9:.2f} to "
          f"{max(b - a for a, b in pairs) * 1e9:.2f} ns after their firsts")

    # Judge each pair's increment
    wrong = 0
    doubles = 0
    for (first, second), (_, increment) in zip(pairs, increments(wave, [pair[0] for pair in pairs], supply)):
        if increment == 2:
            doubles += 1
        elif increment != 1:
            wrong += 1
            print(f"measure: the pair at {first * 1e9:.2f} ns, {(second - first) * 1e9:.2f} ns apart, advanced "
                  f"the residue by {increment}")
    singles = len(pairs) - doubles - wrong
    if singles == 0 or doubles == 0:
        raise MeasureError(f"{singles} pairs counted once and {doubles} twice, so the sweep did not cross "
                           f"the end of the dead time")
    return {"wrong": wrong, "pairs": len(pairs), "doubles": doubles}


def _signoff_file(name, given):
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, and no --file was given")
    return Path(folder) / name


def _logic_supply():
    try:
        return float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDDL is {os.environ['SIGNOFF_VDDL']!r}, not a voltage") from None


def _show(name, value):
    print(f"{name} = {value:.6g}")


def run_count(arguments):
    path = _signoff_file("count.txt", arguments.file)
    supply = _logic_supply()
    print(f"measure: reading {path}")
    wave = read_waveform(path, ["out", "residue0", "residue1", "residue2"])
    print(f"measure: {len(wave['time'])} samples over {wave['time'][-1] * 1e6:.3f} us, logic supply {supply:g} V")
    steps, rises, residue = count_steps(wave["time"], wave["out"], [wave[f"residue{bit}"] for bit in range(3)], supply)
    _show("steps", steps)
    _show("rises", rises)
    _show("residue", residue)


def run_staircase(arguments):
    path = _signoff_file("staircase.txt", arguments.file)
    print(f"measure: reading {path}")
    wave = read_waveform(path, ["out"])
    print(f"measure: {len(wave['time'])} samples over {wave['time'][-1] * 1e6:.3f} us")
    rises, levels = settled_levels(wave["time"], wave["out"])
    print(f"measure: {len(rises)} rises found")
    if arguments.pulses is not None and len(rises) != arguments.pulses:
        raise MeasureError(f"found {len(rises)} rises, not the {arguments.pulses} pulses given")
    for name, value in staircase_figures(levels).items():
        _show(name, value)


def _run_events(arguments, figures, columns):
    path = _signoff_file(f"{arguments.command}.txt", arguments.file)
    supply = _logic_supply()
    print(f"measure: reading {path}")
    wave = read_waveform(path, columns)
    print(f"measure: {len(wave['time'])} samples over {wave['time'][-1] * 1e6:.3f} us, logic supply {supply:g} V")
    for name, value in figures(wave, supply).items():
        _show(name, value)


def run_gating(arguments):
    _run_events(arguments, gating_figures, EVENT_COLUMNS)


def run_gate_profile(arguments):
    _run_events(arguments, gate_profile_figures, SWEEP_COLUMNS)


def run_retrigger(arguments):
    _run_events(arguments, retrigger_figures, SWEEP_COLUMNS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the waveforms that a bench wrote into $SIGNOFF_DIR.")
    commands = parser.add_subparsers(dest="command", required=True)
    count = commands.add_parser("count", help="steps, rises and residue from count.txt")
    count.add_argument("--file", help="read this file instead of $SIGNOFF_DIR/count.txt")
    count.set_defaults(run=run_count)
    staircase = commands.add_parser("staircase", help="INL and step figures from staircase.txt")
    staircase.add_argument("--pulses", type=int, help="the number of rises that must be found")
    staircase.add_argument("--file", help="read this file instead of $SIGNOFF_DIR/staircase.txt")
    staircase.set_defaults(run=run_staircase)
    for name, run, summary in (
        ("gating", run_gating, "wrong, photons, tests and farthest_test_ns from gating.txt"),
        ("gate_profile", run_gate_profile, "edge offsets and profile_wrong from gate_profile.txt"),
        ("retrigger", run_retrigger, "wrong, pairs and doubles from retrigger.txt"),
    ):
        events = commands.add_parser(name, help=summary)
        events.add_argument("--file", help=f"read this file instead of $SIGNOFF_DIR/{name}.txt")
        events.set_defaults(run=run)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"measure {arguments.command} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

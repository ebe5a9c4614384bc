#!/usr/bin/env python3
"""SPAD integration table from a sweep."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

# Rows of the sweep, in the table's order, with their heading and decimals
ROWS = (("dead_time", "Dead time", 2), ("gate_open_edge", "Opening decision", 3),
        ("gate_close_edge", "Closing decision", 3))
JUNCTION = "spad_junction"
SERIES = "spad_series"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SweepError(Exception):
    """A values table, a configuration or a setting that can't be read."""


def say(message):
    print(f"spad table: {message}", file=sys.stderr, flush=True)


def spice_number(text):
    """A SPICE number such as 150f, 1k or 500, without a unit."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise SweepError(f"{text!r} is not a SPICE number")
    # Round to 12 digits, so that 150f read from two places gives one key
    return float(f"{float(match[1]) * SUFFIXES.get(match[2], 1.0):.12g}")


def read_rows(config):
    """Each sweep row's bench, figure, least and greatest value, None where the row has no bound."""
    config = Path(config)
    if not config.is_file():
        raise SweepError(f"{config} does not exist")
    rows = {row.get("name"): row for row in tomllib.loads(config.read_text()).get("spec", [])}
    missing = [name for name, _, _ in ROWS if name not in rows]
    if missing:
        raise SweepError(f"{config} has no row {', '.join(missing)}")
    settings = {}
    for name, _, _ in ROWS:
        bench, _, figure = str(rows[name].get("figure", "")).partition(".")
        if not bench or not figure:
            raise SweepError(f"{config}: row {name} names no BENCH.FIGURE")
        settings[name] = {"bench": bench, "figure": figure, "limits": (rows[name].get("min"), rows[name].get("max"))}
    return settings


def parse_folder(name):
    """The corner, junction and series of a run folder such as 'ff_hot_spad_junction_150f_spad_series_500.0'."""
    match = re.fullmatch(rf"(.+?)_{JUNCTION}_([^_]+)_{SERIES}_([^_]+)", name)
    if not match:
        raise SweepError(f"the run folder {name!r} names no corner, {JUNCTION} and {SERIES}")
    return match[1], spice_number(match[2]), spice_number(match[3])


def read_run(folder, figure):
    """The figure that one run printed, or None with the run's reason for giving none."""
    printed = []
    reasons = []
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.fullmatch(rf"\s*{re.escape(figure)}\s*=\s*(\S+)\s*", line)
            if match:
                printed.append(match[1])
            elif re.search(r"\b(failed|error)\b", line, re.I):
                reasons.append(line.strip())
    if len(printed) > 1:
        raise SweepError(f"{folder} printed {figure} {len(printed)} times")
    if not printed:
        return None, reasons[-1] if reasons else f"printed no {figure}"
    try:
        value = float(printed[0])
    except ValueError:
        raise SweepError(f"{folder} printed {figure} = {printed[0]}, which is no number") from None
    if not math.isfinite(value):
        raise SweepError(f"{folder} printed {figure} = {value}")
    return value, None


def read_values(runs, rows):
    """Each (row, corner, junction, series) with its value or the reason that its run gave none."""
    runs = Path(runs)
    if not runs.is_dir():
        raise SweepError(f"{runs} does not exist")
    values = {}
    for name, _, _ in ROWS:
        bench = runs / rows[name]["bench"]
        if not bench.is_dir():
            continue
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner, junction, resistance = parse_folder(folder.name)
            values[(name, corner, junction, resistance)] = read_run(folder, rows[name]["figure"])
    return values


def cell(value, decimals, limits):
    """A value to its decimals, in bold beyond its row's limits, or 'failed' where the run gave none."""
    if value is None:
        return "failed"
    least, greatest = limits
    text = f"{value:.{decimals}f}"
    beyond = (least is not None and value < least) or (greatest is not None and value > greatest)
    return f"**{text}**" if beyond else text


def table(values, rows, corners, junctions, series):
    """The markdown table, one line for each junction and series, and each failure with its reason."""
    heading = ["Junction (fF)", "Series (kOhm)"]
    for _, title, _ in ROWS:
        heading += [f"{title}, {corner} (ns)" for corner in corners]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    failed = []
    for junction in junctions:
        for resistance in series:
            entries = [f"{junction * 1e15:g}", f"{resistance * 1e-3:g}"]
            for name, _, decimals in ROWS:
                for corner in corners:
                    value, reason = values.get((name, corner, junction, resistance), (None, "no run"))
                    if value is None:
                        failed.append(f"{name} at {corner}, {junction * 1e15:g} fF, {resistance * 1e-3:g} kOhm: {reason}")
                    entries.append(cell(value, decimals, rows[name]["limits"]))
            lines.append("| " + " | ".join(entries) + " |")
    return "\n".join(lines) + "\n", failed


def grid(text, what):
    items = [item for item in text.split(",") if item.strip()]
    if not items:
        raise SweepError(f"no {what} given")
    return [spice_number(item) for item in items]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the sweep's run folder, spec/ under signoff's --out")
    parser.add_argument("--config", default="sweeps/integration.toml", help="the sweep's configuration, for its rows")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--junction", required=True, help="junction capacitances as given to --at, such as 100f,150f")
    parser.add_argument("--series", required=True, help="series resistances as given to --at, such as 500,1k")
    parser.add_argument("--out", help="also write the table and its failures to this file")
    options = parser.parse_args(arguments)

    try:
        corners = [corner.strip() for corner in options.corners.split(",") if corner.strip()]
        if not corners:
            raise SweepError("no corner given")
        junctions, series = grid(options.junction, "junction capacitance"), grid(options.series, "series resistance")
        rows = read_rows(options.config)
        values = read_values(options.runs, rows)
        say(f"read {sum(value is not None for value, _ in values.values())} values from {options.runs}")
        text, failed = table(values, rows, corners, junctions, series)
    except SweepError as problem:
        say(f"failed: {problem}")
        return 1

    # Print the table and its failures, and write them where asked
    if failed:
        text += "\nRuns that gave no value:\n\n" + "".join(f"- {failure}\n" for failure in failed)
    print(text, end="")
    if options.out:
        Path(options.out).write_text(text)
        say(f"wrote {options.out}")
    if failed:
        say(f"{len(failed)} runs gave no value")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

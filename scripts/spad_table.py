#!/usr/bin/env python3
"""SPAD integration table from a sweep."""

import argparse
import csv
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


def read_limits(config):
    """Each sweep row's least and greatest value, None where the row has no bound."""
    config = Path(config)
    if not config.is_file():
        raise SweepError(f"{config} does not exist")
    rows = {row.get("name"): row for row in tomllib.loads(config.read_text()).get("spec", [])}
    missing = [name for name, _, _ in ROWS if name not in rows]
    if missing:
        raise SweepError(f"{config} has no row {', '.join(missing)}")
    return {name: (rows[name].get("min"), rows[name].get("max")) for name, _, _ in ROWS}


def parse_where(where):
    """The corner and the parameter settings of a values.csv place such as 'ff_hot spad_junction=150f spad_series=1k'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise SweepError(f"the place {where!r} names no corner")
    settings = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        if not name or not value:
            raise SweepError(f"the place {where!r} holds {word!r}, not NAME=VALUE")
        settings[name] = value
    return words[0], settings


def read_values(path):
    """Each (row, corner, junction, series) with its value, from a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} does not exist")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SweepError(f"{path} is not a signoff values table")
        for line in reader:
            if line["row"] not in {name for name, _, _ in ROWS}:
                continue
            corner, settings = parse_where(line["where"] or "")
            if JUNCTION not in settings or SERIES not in settings:
                raise SweepError(f"{path}: {line['row']} at {line['where']!r} sets no {JUNCTION} and {SERIES}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SweepError(f"{path}: {line['row']} at {line['where']} has no number: {line['value']!r}") from None
            if not math.isfinite(value):
                raise SweepError(f"{path}: {line['row']} at {line['where']} is {value}")
            key = (line["row"], corner, spice_number(settings[JUNCTION]), spice_number(settings[SERIES]))
            if key in values:
                raise SweepError(f"{path}: {line['row']} at {line['where']} appears twice")
            values[key] = value
    return values


def cell(value, decimals, limits):
    """A value to its decimals, in bold beyond its row's limits, or 'failed' where the run gave none."""
    if value is None:
        return "failed"
    least, greatest = limits
    text = f"{value:.{decimals}f}"
    beyond = (least is not None and value < least) or (greatest is not None and value > greatest)
    return f"**{text}**" if beyond else text


def table(values, limits, corners, junctions, series):
    """The markdown table, one line for each junction and series, and the grid points with no value."""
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
                    value = values.get((name, corner, junction, resistance))
                    if value is None:
                        failed.append(f"{name} at {corner}, {junction * 1e15:g} fF, {resistance * 1e-3:g} kOhm")
                    entries.append(cell(value, decimals, limits[name]))
            lines.append("| " + " | ".join(entries) + " |")
    return "\n".join(lines) + "\n", failed


def grid(text, what):
    items = [item for item in text.split(",") if item.strip()]
    if not items:
        raise SweepError(f"no {what} given")
    return [spice_number(item) for item in items]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of the sweep's signoff run")
    parser.add_argument("--config", default="sweeps/integration.toml", help="the sweep's configuration, for the limits")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--junction", required=True, help="junction capacitances as given to --at, such as 100f,150f")
    parser.add_argument("--series", required=True, help="series resistances as given to --at, such as 500,1k")
    parser.add_argument("--out", help="also write the table to this file")
    options = parser.parse_args(arguments)

    try:
        corners = [corner.strip() for corner in options.corners.split(",") if corner.strip()]
        if not corners:
            raise SweepError("no corner given")
        junctions, series = grid(options.junction, "junction capacitance"), grid(options.series, "series resistance")
        limits = read_limits(options.config)
        values = read_values(options.values)
        say(f"read {len(values)} values from {options.values}")
        text, failed = table(values, limits, corners, junctions, series)
    except SweepError as problem:
        say(f"failed: {problem}")
        return 1

    # Print the table, and write it where asked, before naming the runs that gave no value
    print(text, end="")
    if options.out:
        Path(options.out).write_text(text)
        say(f"wrote {options.out}")
    if failed:
        say(f"{len(failed)} runs gave no value: {'; '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

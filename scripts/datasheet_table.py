#!/usr/bin/env python3
"""Datasheet's table of rows from a sign-off run."""

import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

START = "<!-- rows start -->"
END = "<!-- rows end -->"

# What each bench simulates
# signoff's netlist column says "schematic" wherever any block of a bench is a schematic, so the benches
# that hold the counter core, whose extracted netlist they simulate, are named here.
BENCH_SOURCES = {
    "logic": "RTL and model, Icarus",
    "flow": "routed prescaler, OpenROAD",
    "model": "model against the whole circuit, extracted core",
}
CORE_BENCHES = {"trim", "step_raw", "staircase", "reset", "droop", "noise", "column", "burst", "fullscale", "gating",
                "power"}


class TableError(Exception):
    """A run folder, a file or a line that can't be read."""


def read_rows(config):
    """Each row's settings, the locked specification's first, then the configuration's own."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config} does not exist")
    rows = []
    for path in [*sorted(config.parent.glob("*.limits.toml")), config]:
        rows += tomllib.loads(path.read_text()).get("spec", [])
    if not rows:
        raise TableError(f"{config} and its limits name no row")
    return rows


def read_values(path):
    """Each row's values as (where, value, netlist) from a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path} is not a signoff values table")
        values = {}
        for line in reader:
            try:
                number = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: {line['row']} at {line['where']} has no number: {line['value']!r}") from None
            values.setdefault(line["row"], []).append((line["where"], number, line["netlist"]))
    return values


def corner_of(where):
    """The corner of a values.csv place such as 'tt', 'ss_cold sample 3' or 'tt, sigma/mean of 30 samples'."""
    return where.split()[0].rstrip(",")


def typical(found):
    """The value at tt, or the median of the tt samples, or the tt statistic, or None."""
    exact = [value for where, value, _ in found if where == "tt"]
    if exact:
        return exact[0]
    samples = [value for where, value, _ in found if where.startswith("tt sample")]
    if samples:
        return statistics.median(samples)
    statistics_at_tt = [value for where, value, _ in found if corner_of(where) == "tt"]
    return statistics_at_tt[0] if len(statistics_at_tt) == 1 else None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def over_text(row, found):
    """The corners and samples that a row's values cover."""
    corners = sorted({corner_of(where) for where, _, _ in found})
    text = ", ".join(corners)
    if row.get("samples"):
        text += f", {row['samples']} samples each"
    if row.get("statistic"):
        text += f", {row['statistic']}"
    if row.get("at"):
        text += ", " + ", ".join(f"{key} {value}" for key, value in row["at"].items())
    return text


def source_text(row):
    """What the row's bench simulates."""
    bench = row["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if bench in CORE_BENCHES:
        return "extracted core, other blocks schematic"
    return "schematic"


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(rows, values):
    """The markdown table of every row, with its least, typical and greatest value."""
    lines = ["| Row | Limit | Min | Typical | Max | Unit | Over | From |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], [])
        about = row.get("about", row["name"])
        if not found:
            lines.append(f"| {about} | {limit_text(row)} | | | | {row.get('unit', '')} | not measured | |")
            continue
        numbers = [value for _, value, _ in found]
        lines.append(f"| {about} | {limit_text(row)} | {number(min(numbers))} | {number(typical(found))} | "
                     f"{number(max(numbers))} | {row.get('unit', '')} | {over_text(row, found)} | "
                     f"{source_text(row)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run, holding values.csv")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--config", default="signoff/havlic.toml")
    parser.add_argument("--run", required=True, help="words that name the run")
    arguments = parser.parse_args()
    try:
        rows = read_rows(arguments.config)
        values = read_values(Path(arguments.spec) / "values.csv")
        block = table(rows, values)
    except TableError as problem:
        print(f"datasheet_table: {problem}", file=sys.stderr)
        return 1

    # Replace the block between the markers
    datasheet = Path(arguments.datasheet)
    text = datasheet.read_text()
    if START not in text or END not in text:
        print(f"datasheet_table: {datasheet} has no rows markers", file=sys.stderr)
        return 1
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    datasheet.write_text(f"{head}{START}\nThe table below is written by scripts/datasheet_table.py from the values "
                         f"that {arguments.run} wrote. Typical is the value at tt, or the median of the tt samples. "
                         f"From says what was simulated: the extracted counter core with the other blocks as "
                         f"schematics, the schematics alone, the model or the logic.\n\n{block}\n{END}{tail}")
    print(f"datasheet_table: {datasheet} now holds {len(rows)} rows from {arguments.spec}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

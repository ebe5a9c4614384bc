#!/usr/bin/env python3
"""Results block of the README or the datasheet."""
import argparse
import sys
import tomllib
from pathlib import Path

START = "<!-- results start -->"
END = "<!-- results end -->"


def read_table(path):
    """The rows of a spec/table.md that signoff wrote."""
    table = Path(path)
    if not table.is_file():
        sys.exit(f"readme_results: {table} does not exist")
    rows = table.read_text().strip()
    if not rows.startswith("| Row |"):
        sys.exit(f"readme_results: {table} is not a signoff table")
    return rows


def run_minutes(folder):
    """Minutes from a run folder's first file to its last, the run's time on its one core."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        sys.exit(f"readme_results: {folder} holds too few files to time")
    return (max(times) - min(times)) / 60


def bench_times(spec_folder, config):
    """A table of each bench's runs, minutes and rows, from the run folders under spec_folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        sys.exit(f"readme_results: {spec_folder} does not exist")
    rows_of = {}
    for path in [Path(config), *Path(config).parent.glob("*.limits.toml")]:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows_of.setdefault(spec["figure"].split(".")[0], []).append(spec["name"])

    # Time every run of every bench
    lines = ["| Bench | Runs | Core-minutes | Rows |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [run for run in bench.iterdir() if run.is_dir()]
        if not runs:
            sys.exit(f"readme_results: {bench} holds no run")
        minutes = sum(run_minutes(run) for run in runs)
        total += minutes
        rows = ", ".join(sorted(set(rows_of.get(bench.name, [])))) or "none"
        lines.append(f"| {bench.name} | {len(runs)} | {minutes:.1f} | {rows} |")
    lines.append(f"| all | | {total:.1f} | |")
    return "\n".join(lines), total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md that signoff wrote")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="words that name the run, such as its command")
    parser.add_argument("--config", default="signoff/havlic.toml", help="the configuration that names the rows")
    parser.add_argument("--rows-only", action="store_true", help="leave out the bench times, as the datasheet does")
    arguments = parser.parse_args()
    rows = read_table(arguments.table)
    times, total = bench_times(Path(arguments.table).parent, arguments.config)

    # Replace the block between the markers
    readme = Path(arguments.readme)
    text = readme.read_text()
    if START not in text or END not in text:
        sys.exit(f"readme_results: {readme} has no results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    if arguments.rows_only:
        block = (f"{START}\nThe table below is copied by scripts/readme_results.py from the table that "
                 f"{arguments.run} wrote. Status says whether each figure comes from the schematic, an "
                 f"extracted layout or the model.\n\n{rows}\n{END}")
    else:
        block = (f"{START}\nThe tables below are copied by scripts/readme_results.py from the table that "
                 f"{arguments.run} wrote, and from the times of its run folders. Status says whether each "
                 f"figure comes from the schematic, an extracted layout or the model.\n\n{rows}\n\n"
                 f"Each bench's core-minutes add up the time of its runs, from the first file of a run's folder "
                 f"to its last, with every run on a core of its own.\n\n{times}\n{END}")
    readme.write_text(head + block + tail)
    print(f"readme_results: {readme} now holds {rows.count(chr(10)) - 1} rows from {arguments.table}, "
          f"and {total:.1f} core-minutes of runs")


if __name__ == "__main__":
    main()

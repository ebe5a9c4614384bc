#!/usr/bin/env python3
"""README results block."""
import argparse
import sys
from pathlib import Path

START = "<!-- results start -->"
END = "<!-- results end -->"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md that signoff wrote")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="words that name the run, such as its command")
    arguments = parser.parse_args()

    # Read the table signoff wrote
    table = Path(arguments.table)
    if not table.is_file():
        sys.exit(f"readme_results: {table} does not exist")
    rows = table.read_text().strip()
    if not rows.startswith("| Row |"):
        sys.exit(f"readme_results: {table} is not a signoff table")

    # Replace the block between the markers
    readme = Path(arguments.readme)
    text = readme.read_text()
    if START not in text or END not in text:
        sys.exit(f"readme_results: {readme} has no results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    block = (f"{START}\nThe table below is copied by scripts/readme_results.py from the table that "
             f"{arguments.run} wrote. Status says whether each figure comes from the schematic, an "
             f"extracted layout or the model.\n\n{rows}\n{END}")
    readme.write_text(head + block + tail)
    print(f"readme_results: {readme} now holds {rows.count(chr(10)) - 1} rows from {table}")


if __name__ == "__main__":
    main()

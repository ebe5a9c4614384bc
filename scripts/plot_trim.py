#!/usr/bin/env python3
"""Trim characteristic plot."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_sweep(path):
    """Codes and steps of one corner's trim_sweep.csv."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"code", "step_mv"}:
        raise ValueError(f"{path}: not a trim sweep")
    return [int(row["code"]) for row in rows], [float(row["step_mv"]) for row in rows]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", nargs="+", help="CORNER=path of each corner's trim_sweep.csv")
    parser.add_argument("--png", required=True, help="picture to write")
    parser.add_argument("--title", default="Step against trim code, 27 C, 3.3 V and 1.2 V, extracted core")
    arguments = parser.parse_args()

    # Draw one line a corner
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for sweep in arguments.sweeps:
        corner, _, path = sweep.partition("=")
        if not path or not Path(path).is_file():
            sys.exit(f"plot_trim: {sweep!r} names no sweep file")
        try:
            codes, steps = read_sweep(path)
        except ValueError as error:
            sys.exit(f"plot_trim: {error}")
        axes.plot(codes, steps, marker="o", markersize=3, label=corner)
        print(f"plot_trim: {corner} from {steps[0]:.2f} to {steps[-1]:.2f} mV")

    # Mark the specification's window
    axes.axhspan(13.5, 16.5, color="0.9", zorder=0, label="15 mV ± 1.5 mV")
    axes.set_xlabel("trim code")
    axes.set_ylabel("step (mV)")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot_trim: wrote {arguments.png}")


if __name__ == "__main__":
    main()

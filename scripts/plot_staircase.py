#!/usr/bin/env python3
"""Staircase plot."""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_columns(path):
    # Read an ngspice wrdata file with one header line of names
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path}: no waveform")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file with time and out")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="80 photons, whole circuit with the extracted core, tt")
    arguments = parser.parse_args()

    try:
        columns = read_columns(arguments.waves)
        time, out = columns["time"], columns["out"]
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"plot_staircase: {error}")

    # Draw out against time in microseconds
    print(f"plot_staircase: {len(time)} points from {arguments.waves}")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time * 1e6, out, linewidth=1.0)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("out (V)")
    axes.set_title(arguments.title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot_staircase: wrote {arguments.png}")


if __name__ == "__main__":
    main()

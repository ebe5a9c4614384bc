#!/usr/bin/env python3
"""Gate profile plot."""

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="gate_profile.txt that the gate_profile bench wrote")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--supply", type=float, default=1.2, help="the logic supply of the run, in V")
    parser.add_argument("--label", default="front end, schematic, tt", help="what was simulated, for the legend")
    arguments = parser.parse_args()

    # Sort the photons by their nearest gate edge
    try:
        wave = measure.read_waveform(arguments.waves, measure.SWEEP_COLUMNS)
        sweeps, photons = measure.gate_profile_sweeps(wave, arguments.supply)
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"plot_gate_profile: {error}")
    for name, (offsets, _) in sweeps.items():
        if not offsets:
            sys.exit(f"plot_gate_profile: no photon near a gate {name} edge in {arguments.waves}")

    # Draw counted or not against the offset from each edge, in ns
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100, sharey=True)
    for side, (name, (offsets, counted)) in zip(axes, sweeps.items()):
        side.step(sorted(offset * 1e9 for offset in offsets),
                  [count for _, count in sorted(zip(offsets, counted))], where="mid", color="tab:blue")
        side.plot([offset * 1e9 for offset in offsets], [int(count) for count in counted], "o", markersize=3,
                  color="tab:blue", label=arguments.label)
        side.axvline(0.0, color="grey", linewidth=0.8, linestyle="--")
        side.set_xlabel(f"photon after the {name} edge (ns)")
        side.set_yticks([0, 1], ["not counted", "counted"])
        side.grid(alpha=0.3)
    axes[0].legend(loc="center right", fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot_gate_profile: {photons} photons from {arguments.waves}, wrote {arguments.png}")


if __name__ == "__main__":
    main()

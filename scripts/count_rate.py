#!/usr/bin/env python3
"""Counted rate against photon rate."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

import model_parameters as blocks

ROOT = blocks.ROOT
BUILD = ROOT / "build" / "count_rate"
PICTURE = ROOT / "doc" / "count_rate.png"
SOURCES = ("rtl/prescaler.sv", "rtl/havlic_model.sv", "tests/model/count_rate.sv")

# The bench includes the model's pins from tests/havlic_model_pins.svh.
INCLUDE_FOLDER = "tests"

# Photon rates in Mcps, log-spaced, each with a fixed seed
LOWEST_MCPS = 1.0
HIGHEST_MCPS = 300.0
POINTS = 15
FIRST_SEED = 101

# Photons at each rate
# The counted share falls as exp(-rate * dead time), so the high rates send more photons to keep
# about 2000 counted and a standard error near 2 %.
MINIMUM_PHOTONS = 4000
COUNTED_TARGET = 2000

# A point fails beyond this many standard errors of its binomial count.
TOLERANCE_ERRORS = 4.0

RUN_TIMEOUT_S = 300
NUMBER = blocks.NUMBER
CSV_COLUMNS = ("rate_mcps", "seed", "photons", "counted", "counted_mcps", "formula_mcps", "deviation", "standard_error",
               "standard_errors")


class CountRateError(Exception):
    """A build, a run or a bench line that can't be had."""


def say(message):
    print(f"count rate: {message}", flush=True)


def rates():
    """The photon rates in Mcps, log-spaced from the lowest to the highest."""
    ratio = (HIGHEST_MCPS / LOWEST_MCPS) ** (1.0 / (POINTS - 1))
    return [round(LOWEST_MCPS * ratio ** index, 6) for index in range(POINTS)]


def paralysable_rate(rate_mcps, dead_ns):
    """Counted rate in Mcps of a Poisson stream behind a paralysable dead time."""
    return rate_mcps * math.exp(-rate_mcps * dead_ns * 1e-3)


def photons_for(rate_mcps, dead_ns):
    return max(MINIMUM_PHOTONS, math.ceil(COUNTED_TARGET * math.exp(rate_mcps * dead_ns * 1e-3)))


def dead_time(text):
    """dead_ns from a model parameter file, in ns."""
    found = re.findall(r"(?m)^dead_ns\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise CountRateError(f"the parameters hold {len(found)} dead_ns lines, not one")
    if not re.fullmatch(NUMBER, found[0]) or not float(found[0]) > 0:
        raise CountRateError(f"the parameters give dead_ns = {found[0]}, not a positive number")
    return float(found[0])


def parse_run(text, rate_mcps, photons):
    """The counted photons from the bench's result line, checked against the run's settings."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("rate ")]
    if len(lines) != 1:
        raise CountRateError(f"the bench at {rate_mcps:.6f} Mcps printed {len(lines)} result lines, not one")
    match = re.fullmatch(rf"rate ({NUMBER}) Mcps photons (\d+) counted (\d+)", lines[0])
    if not match:
        raise CountRateError(f"the bench at {rate_mcps:.6f} Mcps printed a garbled result line: {lines[0]}")
    echoed, sent, counted = float(match[1]), int(match[2]), int(match[3])
    if not math.isclose(echoed, rate_mcps, rel_tol=1e-6):
        raise CountRateError(f"the bench ran at {echoed:g} Mcps, not {rate_mcps:.6f} Mcps")
    if sent != photons:
        raise CountRateError(f"the bench at {rate_mcps:.6f} Mcps sent {sent} photons, not {photons}")
    if counted > sent:
        raise CountRateError(f"the bench at {rate_mcps:.6f} Mcps counted {counted} of {sent} photons")
    return counted


def compare(rate_mcps, photons, counted, dead_ns):
    """One point's counted rate, the formula's and their deviation, relative and in standard errors."""
    # The counted rate is the photon rate times the counted share, which leaves out the spread
    # of the time that a fixed count of photons takes.
    share = math.exp(-rate_mcps * dead_ns * 1e-3)
    counted_mcps = rate_mcps * counted / photons
    formula_mcps = paralysable_rate(rate_mcps, dead_ns)
    deviation = counted_mcps / formula_mcps - 1.0
    standard_error = math.sqrt((1.0 - share) / (share * photons))
    return {"rate_mcps": rate_mcps, "photons": photons, "counted": counted, "counted_mcps": counted_mcps,
            "formula_mcps": formula_mcps, "deviation": deviation, "standard_error": standard_error,
            "standard_errors": deviation / standard_error}


def check_points(points, tolerance=TOLERANCE_ERRORS):
    """The point of largest deviation, and the points beyond the tolerance."""
    if not points:
        raise CountRateError("no points to check")
    largest = max(points, key=lambda point: abs(point["deviation"]))
    failed = [point for point in points if abs(point["standard_errors"]) > tolerance]
    return largest, failed


def build(work):
    """Compile the model with the count-rate bench in Icarus."""
    image = work / "count_rate.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / INCLUDE_FOLDER), "-o", str(image),
               *(str(ROOT / source) for source in SOURCES)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise CountRateError("iverilog is not installed") from None
    (work / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CountRateError(f"the bench did not build, see {work / 'build.log'}")
    return image


def run(image, parameters, index, rate_mcps, seed, photons):
    """Run one rate in its own folder and return the counted photons."""
    folder = BUILD / f"rate_{index:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    command = ["vvp", "-n", str(image), f"+params={parameters}", f"+rate_mcps={rate_mcps:.6f}",
               f"+seed={seed}", f"+photons={photons}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise CountRateError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise CountRateError(f"the bench at {rate_mcps:.6f} Mcps ran past {RUN_TIMEOUT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|WARNING)", done.stdout + done.stderr):
        raise CountRateError(f"the bench at {rate_mcps:.6f} Mcps stopped, see {log}")
    return parse_run(done.stdout, rate_mcps, photons)


def write_csv(path, points):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_COLUMNS)
        writer.writeheader()
        for point in points:
            writer.writerow({name: point[name] if isinstance(point[name], int) else f"{point[name]:.6g}"
                             for name in CSV_COLUMNS})


def plot(path, points, dead_ns):
    """Counted rate against photon rate, with the formula and 1/dead time."""
    # Draw the formula over the whole axis
    lowest, highest = LOWEST_MCPS / 1.2, HIGHEST_MCPS * 1.2
    curve = [lowest * (highest / lowest) ** (step / 400) for step in range(401)]
    knee_mcps = 1e3 / dead_ns
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.plot(curve, curve, color="0.6", linestyle=":", linewidth=1.0, label="no dead time, n = λ")
    axes.plot(curve, [paralysable_rate(rate, dead_ns) for rate in curve], color="C0", linewidth=1.2,
              label=f"paralysable, n = λ·exp(−λτ), τ = {dead_ns:g} ns")

    # Draw the model's points with one standard error
    errors = [point["formula_mcps"] * point["standard_error"] for point in points]
    axes.errorbar([point["rate_mcps"] for point in points], [point["counted_mcps"] for point in points],
                  yerr=errors, color="C3", marker="o", markersize=4, linestyle="none", capsize=2,
                  label="model, Poisson photons, gate open")

    # Mark 1/dead time
    axes.axvline(knee_mcps, color="0.4", linestyle="--", linewidth=0.8)
    axes.text(knee_mcps * 1.05, 1.2, f"1/τ = {knee_mcps:.1f} Mcps", fontsize=8, color="0.3")

    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(lowest, highest)
    axes.set_ylim(0.8, 100.0)
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("photon rate λ (Mcps)")
    axes.set_ylabel("counted rate n (Mcps)")
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, required=True,
                        help="model parameter file, as the model bench writes it at tt")
    arguments = parser.parse_args(argv)

    # Read the parameters and their dead time
    source = arguments.parameters.resolve()
    if not source.is_file():
        raise CountRateError(f"{arguments.parameters} does not exist")
    text = source.read_text()
    dead_ns = dead_time(text)
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    parameters = BUILD / "count_rate.params"
    parameters.write_text(text)
    title = text.splitlines()[0].lstrip("# ").strip() if text.startswith("#") else source.name
    say(f"parameters from {source}, {title}, dead time {dead_ns:g} ns")

    # Build the bench
    say(f"building the bench in {BUILD.relative_to(ROOT)}")
    image = build(BUILD)

    # Run the rates, one thread a run
    plan = [(index, rate, FIRST_SEED + index, photons_for(rate, dead_ns)) for index, rate in enumerate(rates())]
    workers = min(len(plan), len(os.sched_getaffinity(0)))
    say(f"running {len(plan)} rates from {LOWEST_MCPS:g} to {HIGHEST_MCPS:g} Mcps on {workers} workers")

    def measure(step):
        index, rate, seed, photons = step
        counted = run(image, parameters, index, rate, seed, photons)
        point = compare(rate, photons, counted, dead_ns)
        point["seed"] = seed
        say(f"{rate:8.3f} Mcps, {counted} of {photons} photons counted, {point['counted_mcps']:.3f} Mcps, "
            f"formula {point['formula_mcps']:.3f} Mcps, {100 * point['deviation']:+.2f} %")
        return point

    with ThreadPoolExecutor(max_workers=workers) as pool:
        points = list(pool.map(measure, plan))

    # Write the points
    table = BUILD / "count_rate.csv"
    write_csv(table, points)
    say(f"wrote {table.relative_to(ROOT)}")

    # Compare with the paralysable formula
    largest, failed = check_points(points)
    worst = max(points, key=lambda point: abs(point["standard_errors"]))
    say(f"largest deviation from the formula {100 * largest['deviation']:+.2f} % at {largest['rate_mcps']:.3f} Mcps, "
        f"largest in standard errors {worst['standard_errors']:+.2f} at {worst['rate_mcps']:.3f} Mcps")

    # Stop before the picture if a point strays
    if failed:
        raise CountRateError(f"{len(failed)} points lie beyond {TOLERANCE_ERRORS:g} standard errors of the formula, "
                             f"the first at {failed[0]['rate_mcps']:.3f} Mcps, so {PICTURE.relative_to(ROOT)} is left as it was")
    say(f"every point lies within {TOLERANCE_ERRORS:g} standard errors of the formula")

    # Plot
    plot(PICTURE, points, dead_ns)
    say(f"wrote {PICTURE.relative_to(ROOT)}, made by scripts/count_rate.py")
    say(f"caption: counted rate against Poisson photon rate, gate open, from the model with the parameters of "
        f"{title} (dead time {dead_ns:g} ns), with the paralysable dead-time curve")
    say(f"{blocks.child_cpu_seconds():.1f} CPU-seconds")


if __name__ == "__main__":
    try:
        main()
    except (CountRateError, blocks.ModelError, OSError) as error:
        sys.exit(f"count rate: {error}")

#!/usr/bin/env python3
"""Noise estimate at 100 steps from .noise spectra."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
INTEGRATOR = 2.0e-12
TRANSRESISTANCE = 1.0e6
PULSES = 100
PULSE_WIDTH = 10e-9
EXPOSURE = 80e-6
COMB_POINTS = 16
LOW_POINTS = 4000
SILENT_RATIO = 0.5

# ngspice has no periodic noise analysis, and its devices are silent in a transient. Each term is therefore an
# estimate from a .noise run at the operating point that the circuit holds while the term builds up.
NOTE = "estimate from .noise at the operating points, as ngspice has no periodic noise analysis"


class NoiseError(Exception):
    """A spectrum that can't be read or an estimate that can't be made."""


def read_spectrum(path, columns=2):
    """Frequency and density columns of an ngspice wrdata file, header first."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split()[0].lower() != "frequency":
        raise NoiseError(f"{path}: the header does not start with frequency")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != columns:
            raise NoiseError(f"{path}: line {number} has {len(words)} fields, not {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path}: line {number} is not all numbers") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise NoiseError(f"{path}: line {number} holds a value that is negative or not finite")
        rows.append(values)
    if len(rows) < 10:
        raise NoiseError(f"{path} holds {len(rows)} points, too few for a spectrum")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise NoiseError(f"{path}: the frequencies do not climb from above zero")
    return table


def integrated_power(frequency, density):
    """Integral of density squared over the recorded band, in V^2."""
    return float(np.trapezoid(np.asarray(density) ** 2, frequency))


def _interpolate_power(frequency, power, grid):
    """Power density on a new grid, interpolated in log-log between the recorded points."""
    floor = np.max(power) * 1e-30 + 1e-300
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, floor))))


def pulse_train_gain(grid, pulses=PULSES, width=PULSE_WIDTH, spacing=EXPOSURE / PULSES):
    """|H(f)|^2 of the charge gathered by a train of equal windows, in s^2."""
    window = (width * np.sinc(grid * width)) ** 2
    numerator = np.sin(math.pi * grid * pulses * spacing) ** 2
    denominator = np.sin(math.pi * grid * spacing) ** 2
    comb = np.full_like(grid, float(pulses) ** 2)
    apart = denominator > 1e-18
    comb[apart] = numerator[apart] / denominator[apart]
    return window * comb


def pump_charge_variance(frequency, current_density, pulses=PULSES, width=PULSE_WIDTH, exposure=EXPOSURE):
    """Variance of the pumped charge in C^2 from a one-sided current noise density in A/sqrt(Hz).

    The current noise is gathered only inside each pulse window, so its spectrum is weighted by the
    train's |H(f)|^2 and integrated over the recorded band. Flicker noise below 1/exposure adds up
    coherently over all pulses, and white noise adds up pulse by pulse.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(current_density, dtype=float) ** 2
    spacing = exposure / pulses
    resolution = 1.0 / (pulses * spacing) / COMB_POINTS

    # Resolve the flicker region on a log grid and the comb on a linear one.
    split = min(max(frequency[0] * 10, 20 * resolution), frequency[-1])
    low = np.geomspace(frequency[0], split, LOW_POINTS)
    high = np.arange(split, frequency[-1], resolution)
    grid = np.concatenate([low, high[1:]])
    gain = pulse_train_gain(grid, pulses, width, spacing)
    return float(np.trapezoid(_interpolate_power(frequency, power, grid) * gain, grid))


def resistor_noise_ratio(table, kelvin):
    """Measured over expected thermal density of the check resistor, taken in the flat mid band."""
    frequency, density, resistance = table[:, 0], table[:, 1], table[:, 2]
    band = (frequency >= 1e3) & (frequency <= 1e6)
    if not np.any(band):
        raise NoiseError("the check resistor's spectrum does not cover 1 kHz to 1 MHz")
    expected = math.sqrt(4 * BOLTZMANN * kelvin * float(np.median(resistance[band])))
    return float(np.median(density[band])) / expected


def estimate(folder, celsius):
    """Each noise term and the total at 100 steps, in mV rms."""
    folder = Path(folder)
    check = read_spectrum(folder / "noise_check.txt", columns=3)
    ratio = resistor_noise_ratio(check, celsius + 273.15)
    if ratio < SILENT_RATIO:
        raise NoiseError(f"the rppd check resistor shows {ratio:.2f} of its thermal noise, so its model is silent")

    reset = read_spectrum(folder / "noise_reset.txt")
    buffer = read_spectrum(folder / "noise_buffer.txt")
    pump = read_spectrum(folder / "noise_pump.txt")
    ktc = math.sqrt(integrated_power(reset[:, 0], reset[:, 1]))
    buffered = math.sqrt(integrated_power(buffer[:, 0], buffer[:, 1]))
    charge = math.sqrt(pump_charge_variance(pump[:, 0], pump[:, 1] / TRANSRESISTANCE))
    pumped = charge / INTEGRATOR
    total = math.sqrt(ktc ** 2 + buffered ** 2 + pumped ** 2)
    return {
        "rppd_noise_ratio": ratio,
        "ktc_mv": ktc * 1e3,
        "pump_mv": pumped * 1e3,
        "buffer_mv": buffered * 1e3,
        "total_mv": total * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate the noise at 100 steps from the noise bench's spectra.")
    parser.add_argument("--dir", help="read the spectra from this folder instead of $SIGNOFF_DIR")
    parser.add_argument("--temp", type=float, help="temperature in C instead of $SIGNOFF_TEMP")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise NoiseError("SIGNOFF_DIR is not set, and no --dir was given")
        celsius = arguments.temp
        if celsius is None:
            try:
                celsius = float(os.environ.get("SIGNOFF_TEMP", "27"))
            except ValueError:
                raise NoiseError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}, not a temperature") from None
        print(f"noise: reading the spectra in {folder} at {celsius:g} C")
        print(f"noise: {NOTE}")
        print(f"noise: {PULSES} pulses of {PULSE_WIDTH * 1e9:g} ns over {EXPOSURE * 1e6:g} us "
              f"on {INTEGRATOR * 1e12:g} pF")
        figures = estimate(folder, celsius)
    except NoiseError as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

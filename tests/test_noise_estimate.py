"""Tests of the noise estimate."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_estimate  # noqa: E402

FREQUENCY = np.geomspace(1.0, 1e9, 181)
KELVIN = 300.15


def write(path, columns):
    lines = ["frequency density" + (" resistance" if len(columns) == 3 else "")]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_bench(folder, pump_current=1e-12, buffer_density=1e-8, reset_density=1e-9, resistance=2e5):
    thermal = math.sqrt(4 * noise_estimate.BOLTZMANN * KELVIN * resistance)
    flat = np.ones_like(FREQUENCY)
    write(folder / "noise_pump.txt", [FREQUENCY, flat * pump_current * noise_estimate.TRANSRESISTANCE])
    write(folder / "noise_buffer.txt", [FREQUENCY, flat * buffer_density])
    write(folder / "noise_reset.txt", [FREQUENCY, flat * reset_density])
    write(folder / "noise_check.txt", [FREQUENCY, flat * thermal, flat * resistance])


def test_white_current_adds_pulse_by_pulse():
    print("white current noise over 100 pulses")
    density = 1e-12
    variance = noise_estimate.pump_charge_variance(FREQUENCY, np.full_like(FREQUENCY, density))
    expected = 100 * density ** 2 * 10e-9 / 2
    assert variance == pytest.approx(expected, rel=0.03)


def test_slow_current_adds_coherently():
    print("noise below 1/exposure over 100 pulses")
    density = np.where(FREQUENCY < 1e3, 1e-12, 1e-18)
    variance = noise_estimate.pump_charge_variance(FREQUENCY, density)
    expected = (1e-12) ** 2 * 1e3 * (100 * 10e-9) ** 2
    assert variance == pytest.approx(expected, rel=0.05)


def test_flat_voltage_integrates_over_band():
    print("flat voltage density over the band")
    assert noise_estimate.integrated_power(FREQUENCY, np.full_like(FREQUENCY, 1e-8)) == pytest.approx(
        1e-16 * (1e9 - 1), rel=1e-6)


def test_estimate_sums_terms(tmp_path):
    print("estimate from a written bench")
    write_bench(tmp_path)
    figures = noise_estimate.estimate(tmp_path, KELVIN - 273.15)
    pump = math.sqrt(100 * 1e-24 * 10e-9 / 2) / 2e-12 * 1e3
    buffer = math.sqrt(1e-16 * (1e9 - 1)) * 1e3
    reset = math.sqrt(1e-18 * (1e9 - 1)) * 1e3
    assert figures["pump_mv"] == pytest.approx(pump, rel=0.03)
    assert figures["buffer_mv"] == pytest.approx(buffer, rel=1e-3)
    assert figures["ktc_mv"] == pytest.approx(reset, rel=1e-3)
    assert figures["total_mv"] == pytest.approx(math.sqrt(pump ** 2 + buffer ** 2 + reset ** 2), rel=0.03)
    assert figures["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-3)


def test_main_prints_figures(tmp_path, capsys):
    print("command line run")
    write_bench(tmp_path)
    assert noise_estimate.main(["--dir", str(tmp_path), "--temp", "27"]) == 0
    output = capsys.readouterr().out
    assert "estimate from .noise" in output
    assert "total_mv = " in output


def test_silent_resistor_fails(tmp_path):
    print("silent resistor model")
    write_bench(tmp_path)
    write(tmp_path / "noise_check.txt", [FREQUENCY, np.full_like(FREQUENCY, 1e-12), np.full_like(FREQUENCY, 2e5)])
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.estimate(tmp_path, 27)


def test_missing_spectrum_fails(tmp_path):
    print("missing spectrum")
    write_bench(tmp_path)
    (tmp_path / "noise_pump.txt").unlink()
    assert noise_estimate.main(["--dir", str(tmp_path), "--temp", "27"]) == 1


def test_garbled_spectrum_fails(tmp_path):
    print("garbled spectrum")
    write_bench(tmp_path)
    text = (tmp_path / "noise_buffer.txt").read_text().splitlines()
    text[5] = "1.0e3 nan-ish"
    (tmp_path / "noise_buffer.txt").write_text("\n".join(text) + "\n")
    assert noise_estimate.main(["--dir", str(tmp_path), "--temp", "27"]) == 1


def test_short_spectrum_fails(tmp_path):
    print("truncated spectrum")
    write_bench(tmp_path)
    text = (tmp_path / "noise_reset.txt").read_text().splitlines()
    (tmp_path / "noise_reset.txt").write_text("\n".join(text[:4]) + "\n")
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.estimate(tmp_path, 27)

"""Tests of the extracted-netlist merge."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_units  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def value(line, key):
    field = next(field for field in line.split() if field.startswith(key + "="))
    return float(field.split("=", 1)[1])


def test_parallel_units_become_one_instance():
    text, before, after = merge_units.merge((CASES / "extracted_units.spice").read_text())
    merged = devices(text)
    assert (before, after) == (5, 2)
    assert value(merged["X0"], "m") == 4
    assert value(merged["X3"], "m") == 1
    assert "X4" not in merged


def test_flipped_unit_keeps_its_areas_on_its_own_terminals():
    text, _, _ = merge_units.merge((CASES / "extracted_units.spice").read_text())
    unit = devices(text)["X0"]

    # Node a holds 0.1 pF in every unit, X1 flipped, so its mean is 0.1 pF and not 0.2.
    assert value(unit, "ad") == pytest.approx(0.1e-12)
    assert value(unit, "as") == pytest.approx((0.3 + 0.5 + 2 * 0.3) / 4 * 1e-12)
    assert value(unit, "pd") == pytest.approx(1e-6)
    assert value(unit, "ps") == pytest.approx((3 + 5 + 2 * 3) / 4 * 1e-6)


def test_other_lines_are_copied():
    text, _, _ = merge_units.merge((CASES / "extracted_units.spice").read_text())
    assert "C0 a vss 1.5f" in text
    assert "C1 b c 0.25f" in text
    assert "X5 a vss cap_cmim l=10u w=10u" in text
    assert text.rstrip().endswith(".ends cell")


def test_garbled_parameter_fails():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(".subckt c a b\nX0 a b a a sg13_hv_pmos ad=zz pd=1u as=1p ps=1u w=1u l=1u\n.ends c\n")


def test_missing_size_fails():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(".subckt c a b\nX0 a b a b sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=1u\n.ends c\n")


def test_missing_ends_fails():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge("X0 a b a b sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(Path(merge_units.__file__)), str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "does not exist" in result.stderr

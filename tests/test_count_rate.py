"""Count rate measurement tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import count_rate  # noqa: E402

DEAD_NS = 11.244

# Bench output as the count-rate bench prints it
RUN = """havlic_model: parameters from build/count_rate/count_rate.params
count rate: 4000 photons at 17.320508 Mcps, seed 108, clk 100 MHz, dead time 11.244 ns
count rate: 414 pumps and residue 6 after 231.6 us
rate 17.320508 Mcps photons 4000 counted 3318
"""


# parse of the bench's lines

def test_result_line_gives_the_count():
    assert count_rate.parse_run(RUN, 17.320508, 4000) == 3318


@pytest.mark.parametrize("line", [
    "rate 17.320508 Mcps photons 4000 counted",
    "rate 17.320508 Mcps photons 4000 counted 33x8",
    "rate 17.320508 photons 4000 counted 3318",
])
def test_garbled_result_line_fails(line):
    text = RUN.replace("rate 17.320508 Mcps photons 4000 counted 3318", line)
    with pytest.raises(count_rate.CountRateError, match="garbled"):
        count_rate.parse_run(text, 17.320508, 4000)


def test_missing_result_line_fails():
    text = "\n".join(RUN.splitlines()[:-1])
    with pytest.raises(count_rate.CountRateError, match="0 result lines"):
        count_rate.parse_run(text, 17.320508, 4000)


def test_second_result_line_fails():
    with pytest.raises(count_rate.CountRateError, match="2 result lines"):
        count_rate.parse_run(RUN + RUN.splitlines()[-1] + "\n", 17.320508, 4000)


@pytest.mark.parametrize("rate, photons, message", [
    (20.0, 4000, "not 20"),
    (17.320508, 5000, "not 5000"),
])
def test_result_of_another_run_fails(rate, photons, message):
    with pytest.raises(count_rate.CountRateError, match=message):
        count_rate.parse_run(RUN, rate, photons)


def test_more_counted_than_sent_fails():
    text = RUN.replace("counted 3318", "counted 4001")
    with pytest.raises(count_rate.CountRateError, match="counted 4001 of 4000"):
        count_rate.parse_run(text, 17.320508, 4000)


# paralysable formula

@pytest.mark.parametrize("rate, expected", [
    (50.0, 28.4977),
    (200.0, 21.1052),
])
def test_formula_known_answer(rate, expected):
    assert count_rate.paralysable_rate(rate, DEAD_NS) == pytest.approx(expected, rel=1e-4)
    assert count_rate.paralysable_rate(rate, 2 * DEAD_NS) != pytest.approx(expected, rel=0.05)


def test_formula_peaks_at_one_over_the_dead_time():
    knee = 1e3 / DEAD_NS
    peak = count_rate.paralysable_rate(knee, DEAD_NS)
    assert peak == pytest.approx(knee / 2.718281828, rel=1e-6)
    assert count_rate.paralysable_rate(0.9 * knee, DEAD_NS) < peak
    assert count_rate.paralysable_rate(1.1 * knee, DEAD_NS) < peak


# check of the points against the formula

def points_from(dead_ns, photons=4000):
    """Points whose counts follow the formula at a given dead time, below and above 1/dead time."""
    points = []
    for rate in (20.0, 50.0, 150.0, 250.0):
        counted = round(photons * count_rate.paralysable_rate(rate, dead_ns) / rate)
        points.append(count_rate.compare(rate, photons, counted, DEAD_NS))
    return points


def test_points_on_the_formula_pass():
    largest, failed = count_rate.check_points(points_from(DEAD_NS))
    assert failed == []
    assert abs(largest["deviation"]) < 0.01


@pytest.mark.parametrize("dead_ns", [DEAD_NS / 2, DEAD_NS * 2])
def test_points_off_by_a_factor_of_two_fail(dead_ns):
    _, failed = count_rate.check_points(points_from(dead_ns))
    assert [point["rate_mcps"] for point in failed] == [20.0, 50.0, 150.0, 250.0]


def test_no_points_fail():
    with pytest.raises(count_rate.CountRateError, match="no points"):
        count_rate.check_points([])


# parameter file

def test_parameters_give_their_dead_time():
    assert count_rate.dead_time((ROOT / "tests/cases/model_nominal.params").read_text()) == 10.0
    assert count_rate.dead_time("cap_pf = 2\ndead_ns = 11.244\n") == 11.244


def test_parameters_without_a_dead_time_fail():
    with pytest.raises(count_rate.CountRateError, match="0 dead_ns lines"):
        count_rate.dead_time("cap_pf = 2.0\n")


def test_parameters_with_two_dead_times_fail():
    with pytest.raises(count_rate.CountRateError, match="2 dead_ns lines"):
        count_rate.dead_time("dead_ns = 10\ndead_ns = 11\n")


@pytest.mark.parametrize("value", ["ten", "-10", "0"])
def test_parameters_with_a_garbled_dead_time_fail(value):
    with pytest.raises(count_rate.CountRateError, match="not a positive number"):
        count_rate.dead_time(f"dead_ns = {value}\n")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(count_rate.CountRateError, match="does not exist"):
        count_rate.main(["--parameters", str(tmp_path / "absent.params")])

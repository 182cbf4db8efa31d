# =============================================================================
# test_trim.py  Tests of the two-point trim and the reading
# =============================================================================

import math

import pytest

from wastherm.trim import Trim, two_point_trim, worst_error
from wastherm.waveform import MeasurementError


def linear_count(temperature):
    """A count that rises by 1.5 a kelvin and reads 415 at 10 °C."""
    return 400 + 1.5 * temperature


def test_hand_trim():
    # 195 counts over 65 K is 1/3 K a count, and 500 lies 70 counts above 430
    line = two_point_trim([(10, 430), (75, 625)])
    assert line.slope == pytest.approx(1 / 3)
    assert line.reading(500) == pytest.approx(10 + 70 / 3)
    assert line.reading(430) == pytest.approx(10)
    assert line.reading(625) == pytest.approx(75)


def test_linear_count_reads_back_exactly():
    sweep = [(temperature, linear_count(temperature)) for temperature in range(0, 90, 5)]
    line = two_point_trim(sweep)
    for temperature, count in sweep:
        assert line.reading(count) == pytest.approx(temperature, abs=1e-9)
    assert worst_error(line, sweep).error == pytest.approx(0, abs=1e-9)


def test_count_fraction_trims_alike():
    cycles = 1024
    sweep = [(temperature, linear_count(temperature) / cycles) for temperature in (0, 10, 40, 75, 85)]
    line = two_point_trim(sweep, full_scale=1)
    assert line.reading(linear_count(40) / cycles) == pytest.approx(40)
    assert line.slope == pytest.approx(cycles / 1.5)


def test_other_trim_temperatures():
    sweep = [(temperature, linear_count(temperature)) for temperature in (0, 25, 60, 85)]
    line = two_point_trim(sweep, temperatures=(25, 60))
    assert line.reading(linear_count(85)) == pytest.approx(85)


def test_trim_pair_in_either_order():
    forward = two_point_trim([(10, 430), (75, 625)])
    backward = two_point_trim([(75, 625), (10, 430)])
    swapped_temperatures = two_point_trim([(75, 625), (10, 430)], temperatures=(75, 10))
    assert forward == backward == swapped_temperatures


def test_trim_takes_only_the_trim_points():
    # the curvature at 0 and 85 °C must not move the line
    sweep = [(0, 390), (10, 430), (40, 520), (75, 625), (85, 650)]
    assert two_point_trim(sweep) == two_point_trim([(10, 430), (75, 625)])


def test_equal_counts_fail():
    with pytest.raises(MeasurementError, match="no slope"):
        two_point_trim([(10, 500), (75, 500)])


def test_falling_count_fails():
    # counts of the two trim conversions swapped
    with pytest.raises(MeasurementError, match="falls"):
        two_point_trim([(10, 625), (75, 430)])


@pytest.mark.parametrize("points", [
    [(10, 430), (75, math.nan)],
    [(10, math.inf), (75, 625)],
    [(10, 430), (75, None)],
    [(10, 430), (75, "625")],
    [(10, 430), (75,)],
    [(10, 430, 1), (75, 625, 1)],
    [(10, 430)],
    [],
    None,
    "10 430 75 625",
])
def test_missing_or_garbled_trim_fails(points):
    with pytest.raises(MeasurementError):
        two_point_trim(points)


@pytest.mark.parametrize("count", [5000, 1025, 1024.5, -1, -0.5])
def test_count_outside_the_conversion_is_refused(count):
    # 5000 would read 3204 °C from this line without the check
    line = two_point_trim([(10, 430), (75, 523)])
    with pytest.raises(MeasurementError, match="outside the conversion's range of 0 to 1024"):
        line.reading(count)


def test_counts_at_both_ends_of_the_range_read():
    line = two_point_trim([(10, 430), (75, 523)])
    assert line.reading(0) == pytest.approx(10 - 430 * 65 / 93)
    assert line.reading(1024) == pytest.approx(10 + 594 * 65 / 93)


@pytest.mark.parametrize("points", [[(10, 430), (75, 1100)], [(10, -3), (75, 523)]])
def test_trim_count_outside_the_conversion_fails(points):
    with pytest.raises(MeasurementError, match="outside the conversion's range"):
        two_point_trim(points)


def test_fraction_trim_refuses_a_ones_count():
    line = two_point_trim([(10, 0.42), (75, 0.51)], full_scale=1)
    assert line.reading(0.51) == pytest.approx(75)
    with pytest.raises(MeasurementError, match="range of 0 to 1"):
        line.reading(430)
    with pytest.raises(MeasurementError, match="range of 0 to 1"):
        two_point_trim([(10, 430), (75, 523)], full_scale=1)


@pytest.mark.parametrize("full_scale", [0, -1024, math.nan, None])
def test_garbled_full_scale_fails(full_scale):
    with pytest.raises(MeasurementError):
        two_point_trim([(10, 430), (75, 523)], full_scale=full_scale)


def test_doubled_trim_point_fails():
    with pytest.raises(MeasurementError, match="different counts"):
        two_point_trim([(10, 430), (10, 431), (75, 625)])


def test_equal_trim_temperatures_fail():
    with pytest.raises(MeasurementError, match="do not differ"):
        two_point_trim([(10, 430), (75, 625)], temperatures=(10, 10))


def test_worst_error_keeps_sign_and_place():
    # readings in error by +0.9 at 85 °C, -1.2 at 0 °C and +0.1 at 40 °C
    line = Trim(1.0, -10.0)
    points = [(85, 95.9), (0, 8.8), (40, 50.1)]
    worst = worst_error(line, points)
    assert worst.error == pytest.approx(-1.2)
    assert worst.temperature == 0
    assert worst_error(line, list(reversed(points))) == worst


def test_worst_error_tie_in_either_order():
    line = Trim(1.0, 0.0)
    points = [(85, 84.5), (0, 0.5)]
    assert worst_error(line, points) == worst_error(line, points[::-1]) == (0.5, 0)


def test_worst_error_scales_with_slope():
    # a slope twice as steep doubles an error of one count
    points = [(20, 21)]
    assert worst_error(Trim(1.0, 0.0), points).error == pytest.approx(1)
    assert worst_error(Trim(2.0, -20.0), points).error == pytest.approx(2)


def test_worst_error_without_points_fails():
    with pytest.raises(MeasurementError, match="no reading points"):
        worst_error(Trim(1.0, 0.0), [])
    with pytest.raises(MeasurementError):
        worst_error(Trim(1.0, 0.0), [(20, math.nan)])


def test_reading_of_garbled_count_fails():
    with pytest.raises(MeasurementError):
        Trim(1.0, 0.0).reading(None)
    with pytest.raises(MeasurementError):
        Trim(1.0, 0.0).reading(math.nan)


@pytest.mark.parametrize("temperatures", [(10,), (10, 40, 75), (10, None), None])
def test_garbled_trim_temperatures_fail(temperatures):
    with pytest.raises(MeasurementError):
        two_point_trim([(10, 430), (40, 520), (75, 625)], temperatures=temperatures)

# =============================================================================
# test_power.py  Tests of the mean supply power
# =============================================================================

import pytest

from wastherm.power import mean_power, peak_magnitude
from wastherm.waveform import MeasurementError


def test_constant_draw():
    time = [0.0, 1e-3, 2e-3]
    assert mean_power(time, [1.2] * 3, [2e-6] * 3, 0.0, 2e-3) == pytest.approx(2.4e-6)


def test_window_takes_only_its_part():
    # 1 uA for the first half, 3 uA for the second, with a sharp step at 1 ms
    time = [0.0, 1e-3, 1e-3, 2e-3]
    amps = [1e-6, 1e-6, 3e-6, 3e-6]
    assert mean_power(time, [1.0] * 4, amps, 0.0, 2e-3) == pytest.approx(2e-6)
    assert mean_power(time, [1.0] * 4, amps, 1e-3, 2e-3) == pytest.approx(3e-6)
    assert mean_power(time, [1.0] * 4, amps, 0.5e-3, 1e-3) == pytest.approx(1e-6)


def test_current_pulses_average_out():
    # 10 uA for 1 us in every 10 us is 1 uA on average
    time, amps = [], []
    for cycle in range(10):
        start = cycle * 10e-6
        time += [start, start + 1e-6, start + 1e-6 + 1e-12, start + 10e-6 - 1e-12]
        amps += [10e-6, 10e-6, 0.0, 0.0]
    assert mean_power(time, [1.0] * len(time), amps, 0.0, time[-1]) == pytest.approx(1e-6, rel=1e-3)


def test_window_outside_record_fails():
    with pytest.raises(MeasurementError):
        mean_power([0.0, 1.0], [1.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(MeasurementError):
        mean_power([0.0, 1.0], [1.0, 1.0], [1.0, 1.0], 0.5, 0.5)


def test_peak_takes_the_largest_magnitude_inside_the_window():
    # a 2 nA pulse before the window, then 0.3 nA of leakage and a -0.5 nA dip
    time = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
    amps = [2e-9, 0.0, 0.3e-9, -0.5e-9, 0.1e-9, 0.1e-9]
    assert peak_magnitude(time, amps, 2e-6, 5e-6) == pytest.approx(0.5e-9)
    assert peak_magnitude(time, list(reversed(amps)), 0.0, 3e-6) == pytest.approx(0.5e-9)
    assert peak_magnitude(time, amps, 0.0, 5e-6) == pytest.approx(2e-9)


def test_peak_counts_the_window_ends():
    # the window starts half way down the 2 nA pulse's falling side
    time = [0.0, 1e-6, 2e-6]
    assert peak_magnitude(time, [2e-9, 0.0, 0.0], 0.5e-6, 2e-6) == pytest.approx(1e-9)


def test_peak_window_outside_record_fails():
    with pytest.raises(MeasurementError):
        peak_magnitude([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(MeasurementError):
        peak_magnitude([0.0, 1.0], [1.0, 1.0], 0.7, 0.2)

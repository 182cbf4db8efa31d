# =============================================================================
# test_convert.py  Tests of the conversion command's readers
# =============================================================================

from pathlib import Path

import pytest

from wastherm.convert import clock_edges
from wastherm.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_clock_edges_rise_at_half_period_and_every_period():
    points = clock_edges(30e-6, 5e-9).split()
    times = [float(word) for word in points[0::2]]
    levels = points[1::2]
    assert times[:5] == pytest.approx([0.0, 5e-6, 5.005e-6, 10e-6, 10.005e-6])
    assert levels[:5] == ["0", "0", "{vddd}", "{vddd}", "0"]
    # three whole periods below 30 us, each with four points, after the start
    assert len(times) == 1 + 3 * 4
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_clock_held_low_until_its_first_edge():
    points = clock_edges(60e-6, 5e-9, first=25e-6).split()
    times = [float(word) for word in points[0::2]]
    levels = points[1::2]
    assert times[:3] == pytest.approx([0.0, 25e-6, 25.005e-6])
    assert levels[:3] == ["0", "0", "{vddd}"]
    # rising edges at 25, 35, 45 and 55 us
    assert len(times) == 1 + 4 * 4

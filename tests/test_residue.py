# =============================================================================
# test_residue.py  Tests of the integrator state readings
# =============================================================================

import pytest

from wastherm.residue import phase1_states, residue
from wastherm.waveform import MeasurementError

PERIOD = 10e-6
SUPPLY = 1.2


def record(states):
    """clk rising at 5 us and every period on; out takes state k at the fall of clk after the edge at 25 + 10k us."""
    time, clock, out, vcm = [], [], [], []
    level = 0.0
    for cycle in range(len(states) + 3):
        rise = PERIOD / 2 + cycle * PERIOD
        for when, high in ((rise - 1e-9, False), (rise, True), (rise + PERIOD / 2 - 1e-9, True), (rise + PERIOD / 2, False)):
            index = cycle - 2
            if not high and when >= rise + PERIOD / 2 and 0 <= index < len(states):
                level = states[index]
            time.append(when)
            clock.append(SUPPLY if high else 0.0)
            out.append(0.4 + level)
            vcm.append(0.4)
    return time, clock, out, vcm


def test_states_are_read_after_each_transfer():
    # the reset falls just after the edge at 25 us, which starts transfer 0
    wanted = [0.045, -0.010, 0.035, -0.020]
    time, clock, out, vcm = record(wanted)
    found = phase1_states(time, clock, out, vcm, 25.2e-6, len(wanted), SUPPLY)
    assert found == pytest.approx(wanted, abs=1e-12)


def test_a_release_one_period_late_shifts_the_states():
    wanted = [0.045, -0.010, 0.035, -0.020]
    time, clock, out, vcm = record(wanted)
    assert phase1_states(time, clock, out, vcm, 35.2e-6, 3, SUPPLY) == pytest.approx(wanted[1:], abs=1e-12)


def test_too_few_edges_are_refused():
    time, clock, out, vcm = record([0.01, 0.02])
    with pytest.raises(MeasurementError, match="edges"):
        phase1_states(time, clock, out, vcm, 25.2e-6, 5, SUPPLY)


def test_a_reading_outside_phase_1_is_refused():
    time, clock, out, vcm = record([0.01, 0.02])
    with pytest.raises(MeasurementError, match="phase 1"):
        phase1_states(time, clock, out, vcm, 25.2e-6, 2, SUPPLY, before=6e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_residue_takes_the_largest_magnitude(order):
    measured = [0.0, 1e-3, -3e-3, 2e-3][::order]
    modelled = [0.0, 0.0, 0.0, 0.0]
    index, difference = residue(measured, modelled)
    assert difference == -3e-3
    assert index == (2 if order == 1 else 1)


def test_residue_keeps_its_sign():
    assert residue([0.010], [0.0125]) == (0, pytest.approx(-2.5e-3))


def test_residue_of_unequal_lists_is_refused():
    with pytest.raises(MeasurementError):
        residue([0.0, 1.0], [0.0])
    with pytest.raises(MeasurementError):
        residue([], [])
    with pytest.raises(MeasurementError, match="finite"):
        residue([float("nan")], [0.0])

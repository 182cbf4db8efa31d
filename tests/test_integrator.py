# =============================================================================
# test_integrator.py  Tests of the integrator states at the end of phase 1
# =============================================================================

import pytest

from wastherm.integrator import phase_one_states, states_line
from wastherm.waveform import MeasurementError

PERIOD = 10e-6
SUPPLY = 1.2
VCM = 0.45


def conversion(steps, reset=0.002, kick=0.03):
    """clk, out and vcm of a conversion whose transfer k moves out by steps[k].

    The first rising edge lies just before the reset release. Each transfer
    takes out to its new state within phase 2, and vcm is kicked in the first
    microsecond after every edge, so a read on the wrong side of an edge or
    while a phase settles gives another value.
    """
    time, clock, out, vcm = [], [], [], []
    state = reset
    for cycle in range(len(steps) + 2):
        edge = PERIOD / 2 + cycle * PERIOD
        fall = edge + PERIOD / 2
        before = state
        if cycle < len(steps):
            state += steps[cycle]
        for when, level, value, common in (
                (edge - PERIOD / 2 + 10e-9, 0.0, before, VCM),
                (edge - 10e-9, 0.0, before, VCM),
                (edge + 10e-9, SUPPLY, before, VCM + kick),
                (edge + 1e-6, SUPPLY, state, VCM),
                (fall - 10e-9, SUPPLY, state, VCM),
                (fall + 10e-9, 0.0, state, VCM - kick),
                (fall + 1e-6, 0.0, state, VCM)):
            time.append(when)
            clock.append(level)
            out.append(VCM + value)
            vcm.append(common)
    return time, clock, out, vcm


STEPS = [0.045, -0.062, 0.045, 0.045, -0.062, 0.045, -0.062, 0.045]


def expected(steps, reset=0.002):
    states = [reset]
    for step in steps:
        states.append(states[-1] + step)
    return states


def test_states_follow_each_transfer():
    time, clock, out, vcm = conversion(STEPS)
    release = PERIOD / 2 + 20e-9
    states = phase_one_states(time, clock, out, vcm, release, len(STEPS), SUPPLY)
    assert states == pytest.approx(expected(STEPS), abs=1e-9)


def test_sign_is_out_less_vcm():
    time, clock, out, vcm = conversion(STEPS)
    swapped = phase_one_states(time, clock, vcm, out, PERIOD / 2 + 20e-9, len(STEPS), SUPPLY)
    assert swapped == pytest.approx([-state for state in expected(STEPS)], abs=1e-9)


def test_read_after_the_edge_is_refused():
    time, clock, out, vcm = conversion(STEPS)
    with pytest.raises(MeasurementError, match="end of phase 1"):
        phase_one_states(time, clock, out, vcm, PERIOD / 2 + 20e-9, len(STEPS), SUPPLY, before=-20e-9)


def test_states_start_at_the_edge_before_the_release():
    # a release one period later skips the reset state and the first transfer
    time, clock, out, vcm = conversion(STEPS)
    states = phase_one_states(time, clock, out, vcm, 1.5 * PERIOD + 20e-9, len(STEPS) - 1, SUPPLY)
    assert states == pytest.approx(expected(STEPS)[1:], abs=1e-9)


def test_too_few_edges_fail():
    time, clock, out, vcm = conversion(STEPS)
    with pytest.raises(MeasurementError, match="rising clock edges"):
        phase_one_states(time, clock, out, vcm, PERIOD / 2 + 20e-9, len(STEPS) + 2, SUPPLY)


def test_release_without_an_edge_before_it_fails():
    time, clock, out, vcm = conversion(STEPS)
    with pytest.raises(MeasurementError, match="just before the reset release"):
        phase_one_states(time, clock, out, vcm, 4e-6, len(STEPS), SUPPLY)


def test_unequal_columns_and_a_dead_clock_fail():
    time, clock, out, vcm = conversion(STEPS)
    with pytest.raises(MeasurementError, match="equally long"):
        phase_one_states(time, clock, out[:-1], vcm, PERIOD / 2 + 20e-9, len(STEPS), SUPPLY)
    with pytest.raises(MeasurementError, match="fewer than two"):
        phase_one_states(time, [0.0] * len(time), out, vcm, PERIOD / 2 + 20e-9, len(STEPS), SUPPLY)


def test_states_line_in_millivolts():
    assert states_line([0.0012345, -0.062]) == "integrator_states_mv: [1.2345, -62.0000]"

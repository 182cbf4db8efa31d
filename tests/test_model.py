# =============================================================================
# test_model.py  Tests of the real-number model and its controller
# =============================================================================

import math
from dataclasses import replace

import pytest

from wastherm.core_fit import CoreFit
from wastherm.count import ones
from wastherm.model import (ModelParameters, parse_conversions, parse_transfers, run_conversions, run_model,
                            steered_states)
from wastherm.waveform import MeasurementError

CORE = CoreFit(vg0=0.979, vbe_tr=0.6236, eta=4.26, m=1.0, r=1.057, tr=27.0, vbe_residual=0.0, dvbe_residual=0.0)
TYPICAL = ModelParameters(CORE, alpha=9.0, cint_ratio=10.0, gain=1e6, vos=0.0, vc=0.0, leak=0.0, cu=24.6e-15,
                          cint_dvbe_ratio=10.0, cross_vbe=0.0, cross_dvbe=0.0)


def balance(parameters, temperature):
    """μ of the charge balance with the OTA's offset."""
    vbe, dvbe, vos, alpha = parameters.core.vbe(temperature), parameters.core.dvbe(temperature), parameters.vos, parameters.alpha
    return alpha * (dvbe + vos) / (vbe + alpha * dvbe + (alpha - 1) * vos)


@pytest.mark.parametrize("temperature", [0.0, 27.0, 85.0])
def test_count_follows_the_balance(temperature):
    # a first-order incremental loop ends within one count of cycles·μ
    bits, _ = run_model(TYPICAL, temperature, 1024)
    assert abs(ones(bits, 1024) - 1024 * balance(TYPICAL, temperature)) <= 1.0


def test_steps_follow_the_core_curve():
    # with a large gain, each step is the transferred charge over C_int
    temperature = 60.0
    bits, outputs = run_model(TYPICAL, temperature, 16)
    for index in range(1, 15):
        step = outputs[index + 1] - outputs[index]
        if bits[index]:
            assert step == pytest.approx(-CORE.vbe(temperature) / 10.0, rel=1e-4)
        else:
            assert step == pytest.approx(9 * CORE.dvbe(temperature) / 10.0, rel=1e-4)


def test_cross_terms_and_integrating_ratios_enter_their_own_transfers():
    # 0.3 % of VBE into every ΔVBE transfer, 1 % of ΔVBE into every VBE
    # transfer, and C_int larger by 1 % in ΔVBE transfers alone
    temperature = 60.0
    coupled = replace(TYPICAL, cross_vbe=-0.003, cross_dvbe=0.01, cint_dvbe_ratio=10.1)
    bits, outputs = run_model(coupled, temperature, 16)
    vbe, dvbe = CORE.vbe(temperature), CORE.dvbe(temperature)
    assert 0 in bits[1:15] and 1 in bits[1:15]
    for index in range(1, 15):
        step = outputs[index + 1] - outputs[index]
        if bits[index]:
            assert step == pytest.approx((-vbe + 0.01 * dvbe) / 10.0, rel=1e-4)
        else:
            assert step == pytest.approx((9 * dvbe - 0.003 * vbe) / 10.1, rel=1e-4)


def test_count_rises_with_temperature():
    cold, _ = run_model(TYPICAL, 0.0, 1024)
    hot, _ = run_model(TYPICAL, 85.0, 1024)
    assert ones(hot, 1024) - ones(cold, 1024) >= 100


def test_ota_offset_enters_as_the_balance_says():
    # 10 mV moves μ by about 0.05, some 50 counts in 1024
    shifted = replace(TYPICAL, vos=0.01)
    plain, _ = run_model(TYPICAL, 27.0, 1024)
    bits, _ = run_model(shifted, 27.0, 1024)
    assert abs(ones(bits, 1024) - 1024 * balance(shifted, 27.0)) <= 1.0
    assert ones(bits, 1024) - ones(plain, 1024) >= 40


def test_finite_gain_leaks_the_step():
    # at a gain of 100 a VBE step shrinks by C_int·(1 + 1/A) / (C_int·(1 + 1/A) + C_u/A)
    low = replace(TYPICAL, gain=100.0)
    bits, outputs = run_model(low, 27.0, 8)
    closed = 10.0 * (1 + 1 / 100.0)
    index = next(index for index in range(1, 7) if bits[index])
    expected = (closed * outputs[index] - CORE.vbe(27.0)) / (closed + 1 / 100.0)
    assert outputs[index + 1] == pytest.approx(expected, rel=1e-6)


def test_one_cycle_delay():
    # each transfer follows the sign of the output left by the one before it
    bits, outputs = run_model(TYPICAL, 27.0, 64)
    assert bits[0] == 0
    for index in range(1, 64):
        assert bits[index] == int(outputs[index] > 0.0)


def test_comparator_offset_moves_the_threshold():
    bits, outputs = run_model(replace(TYPICAL, vc=0.02), 27.0, 32)
    for index in range(1, 32):
        assert bits[index] == int(outputs[index] > 0.02)


def test_reset_leaves_the_offset():
    _, outputs = run_model(replace(TYPICAL, vos=0.005), 27.0, 2)
    assert outputs[0] == pytest.approx(0.005, rel=1e-5)


def test_parameter_that_is_not_finite_is_refused():
    with pytest.raises(MeasurementError, match="vos"):
        run_model(replace(TYPICAL, vos=math.nan), 27.0, 8)


def test_missing_parameter_is_refused():
    with pytest.raises(MeasurementError):
        parse_transfers("error: give +temp_c +vg0 +vbe_tr +eta +m +r +tr_c +tn +alpha +cint_ratio +gain +vos +vc +leak +cu +cycles\n", 128)


def test_missing_model_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        run_model(TYPICAL, 27.0, 8, model=tmp_path / "none.vvp")


def test_short_or_garbled_output_is_refused():
    with pytest.raises(MeasurementError):
        parse_transfers("transfer 0 0 0.0\ntransfer 1 1 0.04\n", 3)
    with pytest.raises(MeasurementError):
        parse_transfers("transfer 0 x 0.0\n", 1)
    with pytest.raises(MeasurementError):
        parse_transfers("transfer 1 0 0.0\n", 1)


def test_leak_lowers_every_step_by_its_charge():
    # 10 pA for a 10 us cycle on C_int = 10·24.6 fF is 40.65 uV a transfer
    leaky = replace(TYPICAL, leak=10e-12)
    bits, plain = run_model(TYPICAL, 27.0, 16)
    _, lowered = run_model(leaky, 27.0, 16)
    states = steered_states(leaky, 27.0, bits)
    reference = steered_states(TYPICAL, 27.0, bits)
    for index, (low, high) in enumerate(zip(states, reference)):
        assert high - low == pytest.approx((index + 1) * 10e-12 * 10e-6 / (10 * 24.6e-15), rel=1e-3)


def test_leak_of_the_other_sign_raises_the_steps():
    bits, _ = run_model(TYPICAL, 27.0, 8)
    states = steered_states(replace(TYPICAL, leak=-10e-12), 27.0, bits)
    reference = steered_states(TYPICAL, 27.0, bits)
    assert states[-1] - reference[-1] == pytest.approx(8 * 10e-12 * 10e-6 / (10 * 24.6e-15), rel=1e-3)


def test_steered_states_follow_the_given_decisions():
    # all ones walks the output down by VBE/10 a transfer, whatever the comparator says
    decisions = [1] * 6 + [0] * 6
    states = steered_states(TYPICAL, 27.0, decisions)
    assert states[0] == pytest.approx(-CORE.vbe(27.0) / 10.0, rel=1e-4)
    assert states[5] - states[4] == pytest.approx(-CORE.vbe(27.0) / 10.0, rel=1e-4)
    assert states[11] - states[10] == pytest.approx(9 * CORE.dvbe(27.0) / 10.0, rel=1e-4)


def test_steered_states_follow_the_core_slope():
    # tn of 1 %/K makes the ΔVBE step 1.58 times larger at 85 C than with tn = 0
    sloped = replace(TYPICAL, core=replace(CORE, tn=0.01))
    steep = steered_states(sloped, 85.0, [0, 0])
    flat = steered_states(TYPICAL, 85.0, [0, 0])
    assert (steep[1] - steep[0]) / (flat[1] - flat[0]) == pytest.approx(1.58, rel=1e-6)


def test_decisions_that_are_not_bits_are_refused():
    with pytest.raises(MeasurementError):
        steered_states(TYPICAL, 27.0, [0, 2, 1])
    with pytest.raises(MeasurementError):
        steered_states(TYPICAL, 27.0, [])


def test_model_lines_without_their_states_are_refused():
    with pytest.raises(MeasurementError, match="states"):
        parse_transfers("transfer 0 0 1e-3\ntransfer 1 1 2e-3\nstate 0 2e-3\n", 2)
    with pytest.raises(MeasurementError):
        parse_transfers("transfer 0 0 1e-3\nstate 1 2e-3\n", 1)
# -----------------------------------------------------------------------------
# Many conversions in one run
# -----------------------------------------------------------------------------

def test_points_run_converts_as_single_runs():
    # unequal offsets, a low gain and a comparator offset, so any state left
    # over from the conversion before would show
    points = [(replace(TYPICAL, gain=300.0, vc=0.004, vos=vos), temperature)
              for vos, temperature in ((0.003, 85.0), (-0.002, 0.0), (0.0, 42.25))]
    together = run_conversions(points, 1024)
    assert len(together) == 3
    for (parameters, temperature), (bits, outputs) in zip(points, together):
        assert (bits, outputs) == run_model(parameters, temperature, 1024)
    assert ones(together[0][0], 1024) > ones(together[2][0], 1024) > ones(together[1][0], 1024)


def test_points_that_differ_in_more_than_offset_are_refused():
    with pytest.raises(MeasurementError, match="differ"):
        run_conversions([(TYPICAL, 10.0), (replace(TYPICAL, gain=1e3), 20.0)], 8)


def test_no_points_are_refused():
    with pytest.raises(MeasurementError, match="no points"):
        run_conversions([], 8)


def test_conversions_out_of_step_are_refused():
    text = ("conversion 0 1.0e+01 0.0\ntransfer 0 0 0.0\nstate 0 4.5e-02\n"
            "conversion 1 2.5e+01 0.0\ntransfer 0 1 0.0\nstate 0 -6.2e-02\n")
    assert parse_conversions(text, [10.0, 25.0], 1) == [([0], [0.0]), ([1], [0.0])]
    with pytest.raises(MeasurementError, match="asked"):
        parse_conversions(text, [10.0, 20.0], 1)
    with pytest.raises(MeasurementError, match="2 conversions, 3 asked"):
        parse_conversions(text, [10.0, 25.0, 30.0], 1)
    with pytest.raises(MeasurementError, match="transfers"):
        parse_conversions(text, [10.0, 25.0], 2)
    with pytest.raises(MeasurementError, match="before the first"):
        parse_conversions("transfer 0 0 0.0\n" + text, [10.0, 25.0], 1)
    with pytest.raises(MeasurementError, match="stopped"):
        parse_conversions(text + 'error: line 3 of the points file is not "temp_c vos"\n', [10.0, 25.0], 1)

# =============================================================================
# test_model.py  Tests of the real-number model and its controller
# =============================================================================

import pytest

from wastherm.count import expected_ones, ones
from wastherm.model import parse_transfers, run_model
from wastherm.waveform import MeasurementError

TYPICAL = {"vbe": 0.62, "dvbe": 0.0538, "alpha": 9.0, "cint_ratio": 10.0, "gain": 1e4, "offset": 0.0}


def test_count_near_mu():
    bits, _ = run_model(**TYPICAL, cycles=128)
    assert abs(ones(bits, 128) - expected_ones(0.62, 0.0538, 9.0, 128)) <= 1.0


def test_count_follows_delta_vbe():
    low, _ = run_model(**(TYPICAL | {"dvbe": 0.048}), cycles=128)
    high, _ = run_model(**(TYPICAL | {"dvbe": 0.060}), cycles=128)
    assert ones(high, 128) - ones(low, 128) >= 4


def test_one_cycle_delay():
    # Each transfer follows the sign of the output left by the one before it
    bits, outputs = run_model(**TYPICAL, cycles=64)
    assert bits[0] == 0
    for index in range(1, 64):
        assert bits[index] == int(outputs[index] > 0.0)


def test_steps_have_opposite_signs():
    bits, outputs = run_model(**TYPICAL, cycles=16)
    for index in range(15):
        step = outputs[index + 1] - outputs[index]
        if bits[index]:
            assert step == pytest.approx(-0.062, rel=0.01)
        else:
            assert step == pytest.approx(9 * 0.0538 / 10, rel=0.01)


def test_offset_moves_the_threshold():
    bits, outputs = run_model(**(TYPICAL | {"offset": 0.02}), cycles=32)
    for index in range(1, 32):
        assert bits[index] == int(outputs[index] > 0.02)


def test_missing_parameter_is_refused():
    with pytest.raises(MeasurementError):
        parse_transfers("error: give +vbe +dvbe +alpha +cint_ratio +gain +offset +cycles\n", 128)


def test_short_or_garbled_output_is_refused():
    with pytest.raises(MeasurementError):
        parse_transfers("transfer 0 0 0.0\ntransfer 1 1 0.04\n", 3)
    with pytest.raises(MeasurementError):
        parse_transfers("transfer 0 x 0.0\n", 1)
    with pytest.raises(MeasurementError):
        parse_transfers("transfer 1 0 0.0\n", 1)

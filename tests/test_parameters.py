# =============================================================================
# test_parameters.py  Tests of the model parameters from block runs
# =============================================================================

import pytest

from wastherm.core_fit import CoreFit
from wastherm.parameters import (SWEEP, BlockRuns, cycle_leak, lowest_gain, point_rows, sweep_fault,
                                 sweep_rows, transfer_values)
from wastherm.waveform import MeasurementError

CORE = CoreFit(vg0=0.979, vbe_tr=0.6236, eta=4.26, m=1.0, r=1.057, tr=27.0, vbe_residual=0.0, dvbe_residual=0.0)


def offset_line(temperature):
    return 40e-6 + 0.2e-6 * temperature


def points(core=CORE):
    return tuple((temperature, core.vbe(temperature), core.dvbe(temperature), offset_line(temperature))
                 for temperature in SWEEP)


def write_sweep(path, rows):
    path.write_text("".join(" ".join(f"{temperature:.10e} {value:.10e}" for value in values) + "\n"
                            for temperature, *values in rows))
    return path


def test_sweep_is_read_back(tmp_path):
    rows = sweep_rows(write_sweep(tmp_path / "blocks_sweep.dat", points()))
    assert [row[0] for row in rows] == SWEEP
    assert rows[5][1] == pytest.approx(CORE.vbe(25.0), rel=1e-9)
    assert rows[-1][3] == pytest.approx(offset_line(85.0), rel=1e-9)


def test_sweep_with_a_missing_temperature_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not at"):
        sweep_rows(write_sweep(tmp_path / "blocks_sweep.dat", points()[:-1]))


def test_garbled_or_missing_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "blocks_sweep.dat", points())
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasurementError, match="unreadable"):
        sweep_rows(path)
    with pytest.raises(MeasurementError, match="no such"):
        sweep_rows(tmp_path / "none.dat")


def test_core_fit_from_the_runs():
    runs = BlockRuns(points(), gain=6500.0, alpha=9.0, cint_ratio=10.0, vc=-2e-4, leak=0.0, cu=24.6e-15,
                     cint_dvbe_ratio=10.0, cross_vbe=0.0, cross_dvbe=0.0)
    core = runs.core()
    assert (core.vg0, core.eta, core.r) == (pytest.approx(0.979, abs=1e-9), pytest.approx(4.26, abs=1e-7),
                                           pytest.approx(1.057, abs=1e-12))


def test_offset_between_and_at_the_points():
    runs = BlockRuns(points(), gain=6500.0, alpha=9.0, cint_ratio=10.0, vc=-2e-4, leak=0.0, cu=24.6e-15,
                     cint_dvbe_ratio=10.0, cross_vbe=0.0, cross_dvbe=0.0)
    assert runs.offset(27.0) == pytest.approx(offset_line(27.0), rel=1e-9)
    assert runs.offset(0.0) == pytest.approx(offset_line(0.0), rel=1e-9)
    assert runs.offset(85.0) == pytest.approx(offset_line(85.0), rel=1e-9)
    parameters = runs.parameters(62.5)
    assert parameters.vos == pytest.approx(offset_line(62.5), rel=1e-9)
    assert (parameters.gain, parameters.alpha, parameters.cint_ratio, parameters.vc) == (6500.0, 9.0, 10.0, -2e-4)


def test_offset_outside_the_sweep_fails():
    runs = BlockRuns(points(), gain=6500.0, alpha=9.0, cint_ratio=10.0, vc=0.0, leak=0.0, cu=24.6e-15,
                     cint_dvbe_ratio=10.0, cross_vbe=0.0, cross_dvbe=0.0)
    with pytest.raises(MeasurementError, match="outside"):
        runs.offset(90.0)


TRANSFER = ("q_a1 = 12.602\nalpha = 9.0189\ncint_ratio = 10.017\ncint_dvbe_ratio = 10.024\n"
            "cross_vbe = -0.0028664\ncross_dvbe = 0.010309\ncu_ff = 24.98\n")


def test_charge_transfer_values_are_read():
    found = transfer_values(TRANSFER)
    assert found == pytest.approx({"alpha": 9.0189, "cint_ratio": 10.017, "cint_dvbe_ratio": 10.024,
                                   "cross_vbe": -0.0028664, "cross_dvbe": 0.010309, "cu": 24.98e-15})


def test_charge_transfer_without_a_value_or_with_none_transferred_is_refused():
    with pytest.raises(MeasurementError, match="cint_dvbe_ratio"):
        transfer_values(TRANSFER.replace("cint_dvbe_ratio", "ratio"))
    with pytest.raises(MeasurementError, match="cu_ff"):
        transfer_values(TRANSFER.replace("24.98", "0"))
    with pytest.raises(MeasurementError, match="alpha"):
        transfer_values(TRANSFER.replace("9.0189", "nan"))
    with pytest.raises(MeasurementError, match="cross_vbe"):
        transfer_values(TRANSFER.replace("-0.0028664", "inf"))


def test_charge_transfer_cross_terms_may_be_of_either_sign():
    found = transfer_values(TRANSFER.replace("-0.0028664", "0.0028664").replace("0.010309", "-0.010309"))
    assert (found["cross_vbe"], found["cross_dvbe"]) == pytest.approx((0.0028664, -0.010309))


def point_text(rows):
    return "".join(f"point {temperature:g} {vbe:.10e} {dvbe:.10e} {offset:.10e}\n" for temperature, vbe, dvbe, offset in rows)


def test_power_up_points_are_read_back():
    rows = point_rows("gain = 1\n" + point_text(points()))
    assert rows[17][1] == pytest.approx(CORE.vbe(85.0), rel=1e-9)


def test_garbled_or_short_power_up_points_fail():
    with pytest.raises(MeasurementError, match="unreadable"):
        point_rows(point_text(points()).replace("point 5 ", "point 5 x ", 1))
    with pytest.raises(MeasurementError, match="not at"):
        point_rows(point_text(points()[1:]))


def test_live_sweep_has_no_fault():
    assert sweep_fault(points(), 27.0, CORE.vbe(27.0), CORE.dvbe(27.0)) is None


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_off_the_powered_state_is_found(order):
    # a VBE 5 mV off at 27 C in one order, ΔVBE 1 mV off in the other
    vbe, dvbe = CORE.vbe(27.0), CORE.dvbe(27.0)
    shifted = (vbe + 5e-3, dvbe) if order > 0 else (vbe, dvbe - 1e-3)
    assert "powered-up" in sweep_fault(points(), 27.0, *shifted)


def test_dead_point_in_the_sweep_is_found():
    rows = list(points())
    rows[12] = (rows[12][0], 0.186, 0.041, 0.006)
    assert "bends" in sweep_fault(tuple(rows), 27.0, CORE.vbe(27.0), CORE.dvbe(27.0))


# -----------------------------------------------------------------------------
# OTA gain over the swing and leakage into the summing node
# -----------------------------------------------------------------------------

SWING = """swing 0.080405 0.360072 5446.5 0.620288
swing 0.037072 0.403397 5895.36 0.620288
swing -0.006262 0.446724 6403.39 0.620288
"""


@pytest.mark.parametrize("text", [SWING, "\n".join(reversed(SWING.splitlines()))])
def test_lowest_gain_of_the_swing_either_order(text):
    assert lowest_gain(text, 0.6203, 3) == (5446.5, 0.360072)


def test_swing_with_a_dead_core_is_refused():
    with pytest.raises(MeasurementError, match="VBE"):
        lowest_gain(SWING.replace("0.620288\nswing -0.006262", "0.31\nswing -0.006262"), 0.6203, 3)


def test_swing_that_is_short_or_garbled_is_refused():
    with pytest.raises(MeasurementError, match="3 asked"):
        lowest_gain(SWING.splitlines()[0], 0.6203, 3)
    with pytest.raises(MeasurementError, match="unreadable"):
        lowest_gain(SWING.replace("5895.36", "gain"), 0.6203, 3)


def test_cycle_leak_is_the_mean_of_both_phases():
    # phase 1 for half the cycle, the mean of the two transfers for the other half
    text = ("phase1_pa           =  1.000000e+00 from= 2.8e-04 to= 3.0e-04\n"
            "dvbe_pa             =  3.000000e+00 from= 5.8e-04 to= 6.0e-04\n"
            "vbe_pa              =  5.000000e+00 from= 8.8e-04 to= 9.0e-04\n")
    assert cycle_leak(text) == pytest.approx(2.5e-12)
    assert cycle_leak(text.replace("1.000000e+00", "5.000000e+00")) == pytest.approx(4.5e-12)


def test_cycle_leak_without_a_phase_is_refused():
    with pytest.raises(MeasurementError, match="vbe_pa"):
        cycle_leak("phase1_pa = 1\ndvbe_pa = 3\n")

# =============================================================================
# test_core_fit.py  Tests of the fit of VBE and ΔVBE over temperature
# =============================================================================

import math
from dataclasses import replace

import pytest

from wastherm.core_fit import CoreFit, fit_core, thermal_voltage
from wastherm.waveform import MeasurementError

TRUTH = CoreFit(vg0=1.17, vbe_tr=0.6236, eta=3.8, m=1.0, r=1.004, tr=27.0, vbe_residual=0.0, dvbe_residual=0.0)


def run(core, temperatures=range(0, 90, 5)):
    return [(temperature, core.vbe(temperature), core.dvbe(temperature)) for temperature in temperatures]


def test_thermal_voltage_by_hand():
    # 8.617333e-5 V/K at 300.15 K, and ln 8 of it is the ideal ΔVBE
    assert thermal_voltage(27) == pytest.approx(25.8649e-3, rel=1e-5)
    assert thermal_voltage(27) * math.log(8) == pytest.approx(53.785e-3, rel=1e-4)


def test_curve_by_hand():
    # with η = m the curve is a line that reaches 0 V at twice Tr
    line = CoreFit(1.2, 0.6, 1.0, 1.0, 1.0, 27.0, 0.0, 0.0)
    assert line.vbe(27) == pytest.approx(0.6)
    assert line.vbe(-273.15 + 2 * 300.15) == pytest.approx(0.0, abs=1e-12)
    assert line.vbe(-273.15 + 0.5 * 300.15) == pytest.approx(0.9)

    # η − m = 2 at e·Tr lowers VBE by 2·kT/q below that line
    hot = -273.15 + math.e * 300.15
    curved = CoreFit(1.2, 0.6, 3.0, 1.0, 1.0, 27.0, 0.0, 0.0)
    assert curved.vbe(hot) == pytest.approx(line.vbe(hot) - 2 * thermal_voltage(hot))

    # r = 2 makes the density ratio 16
    assert CoreFit(1.2, 0.6, 3.0, 1.0, 2.0, 27.0, 0.0, 0.0).dvbe(27) == pytest.approx(thermal_voltage(27) * math.log(16))


def test_fit_returns_its_parameters():
    found = fit_core(run(TRUTH))
    assert found.vg0 == pytest.approx(1.17, abs=1e-9)
    assert found.vbe_tr == pytest.approx(0.6236, abs=1e-12)
    assert found.eta == pytest.approx(3.8, abs=1e-7)
    assert found.m == 1.0
    assert found.r == pytest.approx(1.004, abs=1e-12)
    assert found.tr == 27.0
    assert found.vbe_residual < 1e-12
    assert found.dvbe_residual < 1e-12


@pytest.mark.parametrize("tn", [1.5e-4, -2e-4])
def test_fit_returns_the_slope_of_dvbe(tn):
    # the pair's ΔVBE/(kT/q) rises 1.4 % from 0 to 85 C with tn = 1.6e-4 per kelvin
    truth = replace(TRUTH, tn=tn)
    found = fit_core(run(truth))
    assert found.tn == pytest.approx(tn, rel=1e-9)
    assert found.r == pytest.approx(1.004, abs=1e-12)
    assert found.dvbe_residual < 1e-12
    assert found.dvbe(85) / found.dvbe(0) == pytest.approx(358.15 / 273.15 * (1 + 58 * tn) / (1 - 27 * tn), rel=1e-12)


def test_three_temperatures_fix_the_fit():
    found = fit_core(run(TRUTH, (0, 27, 85)))
    assert (found.vg0, found.eta) == (pytest.approx(1.17, abs=1e-9), pytest.approx(3.8, abs=1e-7))


def test_other_reference_and_current_exponent():
    truth = CoreFit(1.21, 0.58, 4.2, 0.0, 0.97, 50.0, 0.0, 0.0)
    found = fit_core(run(truth), tr=50.0, m=0.0)
    assert found.vg0 == pytest.approx(1.21, abs=1e-9)
    assert found.vbe_tr == pytest.approx(0.58, abs=1e-12)
    assert found.eta == pytest.approx(4.2, abs=1e-7)
    assert found.r == pytest.approx(0.97, abs=1e-12)


def test_fit_is_least_squares():
    # +0.1 mV on one point leaves a residual, but smaller than the shift
    points = run(TRUTH)
    points[3] = (points[3][0], points[3][1] + 1e-4, points[3][2])
    found = fit_core(points)
    assert 0 < found.vbe_residual < 1e-4
    assert found.vg0 != pytest.approx(1.17, abs=1e-9)


def test_points_in_either_order():
    points = run(TRUTH)
    points[5] = (points[5][0], points[5][1] + 2e-4, points[5][2] - 1e-4)
    assert fit_core(points) == fit_core(points[::-1])


def test_too_few_points_fail():
    with pytest.raises(MeasurementError, match="at least 3"):
        fit_core(run(TRUTH, (0, 85)))
    with pytest.raises(MeasurementError):
        fit_core([])


def test_repeated_temperature_fails():
    points = run(TRUTH, (0, 27, 85))
    with pytest.raises(MeasurementError, match="more than once"):
        fit_core(points + [points[1]])


@pytest.mark.parametrize("bad", [
    (27, math.nan, 0.055),
    (27, 0.62, math.inf),
    (math.nan, 0.62, 0.055),
    (27, None, 0.055),
    (27, "0.62", 0.055),
    (27, 0.62),
    (27, 0.62, 0.055, 0.0),
])
def test_non_finite_or_garbled_point_fails(bad):
    points = run(TRUTH, (0, 40, 85)) + [bad]
    with pytest.raises(MeasurementError):
        fit_core(points)


def test_swapped_columns_fail():
    # ΔVBE printed where VBE belongs
    points = [(temperature, dvbe, vbe) for temperature, vbe, dvbe in run(TRUTH)]
    with pytest.raises(MeasurementError, match="0 < ΔVBE < VBE"):
        fit_core(points)


def test_rising_vbe_fails():
    # temperatures reversed against their voltages
    points = run(TRUTH)
    reversed_run = [(temperature, vbe, dvbe) for (temperature, _, _), (_, vbe, dvbe) in zip(points, points[::-1])]
    with pytest.raises(MeasurementError, match="rises"):
        fit_core(reversed_run)


def test_garbled_run_fails():
    for run_text in (None, "0 0.66 0.05", 42):
        with pytest.raises(MeasurementError):
            fit_core(run_text)
    with pytest.raises(MeasurementError, match="absolute zero"):
        fit_core(run(TRUTH, (0, 27, 85)) + [(-300, 0.9, 0.01)])

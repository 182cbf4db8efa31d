# =============================================================================
# test_settle.py  Tests of the settling time
# =============================================================================

import math

import pytest

from wastherm.settle import main, settling_time
from wastherm.waveform import MeasurementError


def exponential(tau, final=200e-9, stop=400e-6, steps=4000):
    time = [stop * index / steps for index in range(steps + 1)]
    return time, [final * (1 - math.exp(-when / tau)) for when in time]


def test_rising_exponential():
    # within 1% after ln(100) time constants
    time, values = exponential(20e-6)
    assert settling_time(time, values) == pytest.approx(20e-6 * math.log(100), rel=0.01)


def test_overshoot_from_above():
    time = [index * 1e-6 for index in range(401)]
    values = [1.0 + 0.5 * math.exp(-when / 10e-6) for when in time]
    assert settling_time(time, values) == pytest.approx(10e-6 * math.log(50), rel=0.01)


def test_late_excursion_counts():
    time, values = exponential(5e-6)
    values = [value * (0.9 if 250e-6 < when < 251e-6 else 1.0) for when, value in zip(time, values)]
    assert settling_time(time, values) == pytest.approx(251e-6, abs=0.2e-6)


def test_dead_core_fails():
    time = [0.0, 1e-6, 2e-6]
    with pytest.raises(MeasurementError, match="never started"):
        settling_time(time, [0.0, 0.0, 0.0])


def test_still_moving_fails():
    time, values = exponential(300e-6)
    with pytest.raises(MeasurementError, match="still moving"):
        settling_time(time, values)


def test_command_reads_its_file(tmp_path, monkeypatch, capsys):
    time, values = exponential(20e-6)
    (tmp_path / "startup.dat").write_text("".join(f"{when:.9e} {value:.9e}\n" for when, value in zip(time, values)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["startup.dat"]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("settle_us = ")
    assert float(printed.split("=")[1]) == pytest.approx(20 * math.log(100), rel=0.01)


def test_command_fails_on_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "startup.dat").write_text("0.0 1.0\n1e-6 abc\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["startup.dat"]) == 1
    assert main(["missing.dat"]) == 1

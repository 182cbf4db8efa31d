# =============================================================================
# test_settle.py  Tests of the settling time
# =============================================================================

import math

import pytest

from wastherm.settle import main, power_up_time, ramp_end, settling_time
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


def write_record(path, time, current, vbe):
    path.write_text("".join(f"{when:.9e} {amps:.9e} {when:.9e} {volts:.9e}\n"
                            for when, amps, volts in zip(time, current, vbe)))


def test_command_reads_its_file(tmp_path, monkeypatch, capsys):
    time, values = exponential(20e-6)
    write_record(tmp_path / "startup.dat", time, values, [0.62] * len(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["startup.dat"]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("settle_us = ")
    assert float(printed.split("=")[1]) == pytest.approx(20 * math.log(100), rel=0.01)


def test_command_fails_on_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "startup.dat").write_text("0.0 1.0 0.0 0.6\n1e-6 abc 1e-6 0.6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["startup.dat"]) == 1
    assert main(["missing.dat"]) == 1


def test_ramp_end_of_a_linear_ramp():
    time = [index * 1e-6 for index in range(201)]
    supply = [min(1.2, 1.2 * when / 100e-6) for when in time]
    assert ramp_end(time, supply) == pytest.approx(100e-6, abs=1e-6)


def test_dead_supply_fails():
    with pytest.raises(MeasurementError, match="supply"):
        ramp_end([0.0, 1e-6], [0.0, 0.0])


def ramp_record(path, ramp, tau):
    # the current follows the supply up, then settles with time constant tau
    lines = []
    for index in range(16001):
        when = index * 0.1e-6
        supply = min(1.2, 1.2 * when / ramp)
        current = 200e-9 * (1 - math.exp(-max(0.0, when - ramp) / tau)) if when > ramp else 0.0
        vbe = 0.62 * supply / 1.2
        lines.append(f"{when:.9e} {current:.9e} {when:.9e} {vbe:.9e} {when:.9e} {supply:.9e}\n")
    path.write_text("".join(lines))


def test_command_times_from_the_end_of_the_ramp(tmp_path, monkeypatch, capsys):
    ramp_record(tmp_path / "ramp.dat", 500e-6, 20e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ramp.dat", "--supply"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["ramp_end_us"]) == pytest.approx(500, abs=0.5)
    assert float(printed["after_ramp_us"]) == pytest.approx(20 * math.log(100), rel=0.01)
    assert float(printed["settle_us"]) == pytest.approx(500 + 20 * math.log(100), rel=0.01)


def test_current_settled_before_the_ramp_ends(tmp_path, monkeypatch, capsys):
    time = [index * 1e-6 for index in range(1601)]
    lines = [f"{when:.9e} {200e-9:.9e} {when:.9e} 0.62 {when:.9e} {min(1.2, 1.2 * when / 1e-3):.9e}\n" for when in time]
    (tmp_path / "ramp.dat").write_text("".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ramp.dat", "--supply"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["after_ramp_us"]) == 0


def test_command_needs_the_supply_column(tmp_path, monkeypatch):
    time, values = exponential(20e-6)
    write_record(tmp_path / "startup.dat", time, values, [0.62] * len(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["startup.dat", "--supply"]) == 1


def test_command_needs_the_vbe_column(tmp_path, monkeypatch):
    time, values = exponential(20e-6)
    (tmp_path / "startup.dat").write_text("".join(f"{when:.9e} {value:.9e}\n" for when, value in zip(time, values)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["startup.dat"]) == 1


# -----------------------------------------------------------------------------
# Live core
# -----------------------------------------------------------------------------

def test_live_core_passes():
    time, values = exponential(20e-6)
    assert power_up_time(time, values, [0.62] * len(time)) == pytest.approx(20e-6 * math.log(100), rel=0.01)


@pytest.mark.parametrize("final, vbe, message", [
    (2e-15, 0.002, "below 100 nA, so the core has not started"),
    (60e-9, 0.62, "below 100 nA"),
    (2e-6, 0.62, "above 1000 nA"),
    (200e-9, 0.35, "VBE ends at 0.35 V"),
])
def test_core_off_its_design_point_fails(final, vbe, message):
    time, values = exponential(20e-6, final=final)
    with pytest.raises(MeasurementError, match=message):
        power_up_time(time, values, [vbe] * len(time))


def test_window_edges_pass():
    time = [0.0, 1e-6, 2e-6]
    for final in (100e-9, 1e-6):
        assert power_up_time(time, [final] * 3, [0.41] * 3) == 0.0


def test_dead_core_record_has_no_settling_time(tmp_path, monkeypatch, capsys):
    # a dead core's leakage is flat, so it never leaves its band; the figure
    # has no value, which fails the row, where a garbled file stops the bench
    time = [index * 0.1e-6 for index in range(4001)]
    write_record(tmp_path / "startup.dat", time, [2e-15] * len(time), [0.002] * len(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["startup.dat"]) == 0
    captured = capsys.readouterr()
    assert captured.out.split() == ["settle_us", "=", "nan"]
    assert "the core has not started" in captured.err


def test_dead_core_after_a_ramp_fails_the_command(tmp_path, monkeypatch, capsys):
    lines = []
    for index in range(6101):
        when = index * 0.1e-6
        supply = min(1.2, 1.2 * when / 10e-6)
        lines.append(f"{when:.9e} 2e-15 {when:.9e} 0.002 {when:.9e} {supply:.9e}\n")
    (tmp_path / "ramp.dat").write_text("".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ramp.dat", "--supply"]) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["settle_us = nan", "ramp_end_us = nan", "after_ramp_us = nan"]
    assert "the core has not started" in captured.err

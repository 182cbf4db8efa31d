# =============================================================================
# test_powered.py  Tests of the power-up run in front of a small-signal bench
# =============================================================================

import pytest

from wastherm.powered import bench_body, control_section, figures
from wastherm.waveform import MeasurementError

DECK = """Title line of a bench
vdd vdda 0 {vdd}
vhigh high 0 dc {vdd}
vref ref 0 0.45
lbias out summing 1e9
.control
ac dec 10 1 1g
.endc
.end
"""


def test_body_drops_title_control_and_end():
    body = bench_body(DECK)
    assert "Title line" not in body
    assert ".control" not in body and "ac dec" not in body and ".end" not in body
    assert "lbias out summing 1e9" in body


def test_control_section_is_kept_whole():
    assert control_section(DECK) == ".control\nac dec 10 1 1g\n.endc"


def test_unclosed_or_missing_control_fails():
    with pytest.raises(MeasurementError):
        bench_body("title\n.control\nop\n")
    with pytest.raises(MeasurementError):
        control_section("title\nr1 a 0 1k\n.end\n")


def test_figures_take_name_value_lines_only():
    log = ("crossover_vbe       =  1.328561e+06\n"
           "gain_db = -10.5\n"
           "v(vbe) = 6.67e-01\n"
           "Error: measure  phase_dvbe  find(FIND) : bad syntax of WHEN\n"
           "margin_vbe_deg = 73.8138\n")
    assert figures(log) == [("crossover_vbe", 1.328561e6), ("gain_db", -10.5), ("margin_vbe_deg", 73.8138)]


def test_no_figures_fails():
    with pytest.raises(MeasurementError):
        figures("Note: Simulation executed from .control section\n")


def fake_runs(monkeypatch, failures):
    """run_powered with the simulator replaced, failing with each of failures in turn."""
    import wastherm.powerup as powerup

    bodies = []

    def simulate(corner, name, body, transient_op=False):
        bodies.append((name, body))
        if len(bodies) <= len(failures):
            raise MeasurementError(failures[len(bodies) - 1])
        return "gain_db = 77.2\n"

    monkeypatch.setattr(powerup, "powered_state", lambda corner, body: {"v(out)": 0.47})
    monkeypatch.setattr(powerup, "simulate", simulate)
    _, log = powerup.run_powered(None, "bench", bench_body(DECK), control_section(DECK))
    return figures(log), bodies


def test_transient_operating_point_is_rerun_with_gmin_stepping(monkeypatch):
    found, bodies = fake_runs(monkeypatch, ["ngspice failed on bench (Transient op finished)"])
    assert found == [("gain_db", 77.2)]
    assert [name for name, _ in bodies] == ["bench", "bench_retry"]
    assert ".option noopiter" not in bodies[0][1] and ".option noopiter" in bodies[1][1]
    assert ".nodeset v(out)=0.47" in bodies[1][1]


def test_other_failures_and_a_second_transient_are_not_rerun(monkeypatch):
    with pytest.raises(MeasurementError, match="Timestep too small"):
        fake_runs(monkeypatch, ["ngspice failed on bench (Timestep too small)"])
    with pytest.raises(MeasurementError, match="Transient op"):
        fake_runs(monkeypatch, ["ngspice failed (Transient op finished)"] * 2)

# =============================================================================
# test_powerup.py  Tests of the power-up state and its nodesets
# =============================================================================

import subprocess

import pytest

from wastherm import powerup
from wastherm.powerup import Corner, nodesets, power_up_body, simulate, with_trace
from wastherm.waveform import MeasurementError

BODY = """vdd vdda 0 {vdd}
vhigh high 0 dc {vdd}
vlogic vddd 0 {vddd}
vref ref 0 0.45
lbias out summing 1e9
"""


def test_power_up_ramps_supplies_and_shorts_inductors():
    lines = power_up_body(BODY).splitlines()
    assert "vdd vdda 0 pwl(0 0 10u {vdd})" in lines
    assert "vhigh high 0 pwl(0 0 10u {vdd})" in lines
    assert "vlogic vddd 0 pwl(0 0 10u {vddd})" in lines
    # a source at another value is left alone
    assert "vref ref 0 0.45" in lines
    assert "r_short_lbias out summing 1" in lines
    assert not any(line.startswith("lbias") for line in lines)


def test_inductor_without_nodes_fails():
    with pytest.raises(MeasurementError):
        power_up_body("lbroken out\n")


def test_nodesets_skip_supply_branches_and_device_nodes():
    voltages = {"time": 3e-4, "v(vbe)": 0.6236, "v(vdda)": 1.2, "v(xcore.cb)": 0.61,
                "v(xcore.xqb.qnpn13g2#collector)": 0.6, "i(vdda)": -2e-6}
    lines = nodesets(voltages).splitlines()
    assert lines == [".nodeset v(vbe)=0.6236", ".nodeset v(xcore.cb)=0.61"]


def test_corner_needs_signoff_settings():
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        Corner({})
    with pytest.raises(MeasurementError, match="not a number"):
        Corner({"SIGNOFF_DIR": "x", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "high", "SIGNOFF_TEMP": "27"})


def test_corner_takes_the_logic_supply():
    corner = Corner({"SIGNOFF_DIR": "x", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.08",
                     "SIGNOFF_VDDD": "1.08", "SIGNOFF_TEMP": "0"})
    assert (corner.vdd, corner.vddd, corner.temp) == (1.08, 1.08, 0.0)


# -----------------------------------------------------------------------------
# Progress of long runs
# -----------------------------------------------------------------------------

# stands in for ngspice: writes two time points as its trace does, then waits
SLOW_NGSPICE = """#!/bin/sh
printf '\\033[H\\tExecution trace (remove with the "delete" command)\\033[K\\n        time:   1.5e-05\\033[K\\n'
printf '\\033[H\\tExecution trace (remove with the "delete" command)\\033[K\\n        time: 0.000275\\033[K\\n'
sleep {seconds}
echo done
"""


def fake_corner(tmp_path, monkeypatch, seconds):
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text(SLOW_NGSPICE.format(seconds=seconds))
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setattr(powerup, "PROGRESS", 0.2)
    folder = tmp_path / "run"
    folder.mkdir()
    return Corner({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"})


def test_long_run_reports_the_simulated_time(tmp_path, monkeypatch, capsys):
    corner = fake_corner(tmp_path, monkeypatch, 1)
    assert "done" in simulate(corner, "slow", "* nothing")
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("ngspice: slow at tt, log ")
    assert len(lines) >= 3
    assert all(line.startswith("ngspice: slow, simulated 275.0 us after ") for line in lines[1:])


def test_long_run_times_out(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path, monkeypatch, 5)
    with pytest.raises(subprocess.TimeoutExpired):
        simulate(corner, "slow", "* nothing", timeout=0.5)


def test_run_with_progress_traces_the_time(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path, monkeypatch, 0)
    simulate(corner, "slow", "v1 a 0 1\n.control\ntran 20n 1.6m 0 100n uic\nwrdata x.dat v(a)\n.endc", progress=True)
    deck = (tmp_path / "run" / "slow.sp").read_text().splitlines()
    assert deck[-6:] == [".control", "trace time", "tran 20n 1.6m 0 100n uic", "wrdata x.dat v(a)", ".endc", ".end"]


def test_trace_goes_first_in_the_control_section():
    body = "v1 a 0 1\n  .CONTROL\nsave v(a)\ntran 20n 1.6m\n.endc"
    assert with_trace(body).splitlines() == ["v1 a 0 1", "  .CONTROL", "trace time", "save v(a)", "tran 20n 1.6m", ".endc"]


@pytest.mark.parametrize("body", [".tran 1n 1u", "tran 1n 1u", "* .control"])
def test_trace_needs_a_control_section(body):
    with pytest.raises(MeasurementError):
        with_trace(body)

# =============================================================================
# test_injector.py  Tests of the injector search and the start-up figures
# =============================================================================

import math
from pathlib import Path

import pytest

from wastherm.injector import figures, probe
from wastherm.probes import netlist_name
from wastherm.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = (ROOT / "cells/ptat_core.sp").read_text()


def test_schematic_core():
    text = (ROOT / "cells/ptat_core.sp").read_text()
    assert netlist_name(text, "ptat_core", "xmsi", schematic=text) == "xmsi"


def test_renumbered_core_with_swapped_channel():
    # source and drain swapped, and the line continued, as an extractor may write it
    text = (ROOT / "tests/cases/ptat_core_renumbered.sp").read_text()
    assert netlist_name(text, "ptat_core", "xmsi", schematic=SCHEMATIC) == "x9"
    assert probe("x9") == "@n.xdut.x9.nsg13_lv_pmos[ids]"


def test_missing_injector_fails():
    text = (ROOT / "tests/cases/ptat_core_renumbered.sp").read_text()
    with pytest.raises(MeasurementError, match="xmsi"):
        netlist_name(text.replace("X9 vdda", "X9 other"), "ptat_core", "xmsi", schematic=SCHEMATIC)
    with pytest.raises(MeasurementError, match="ptat_core"):
        netlist_name("* empty\n", "ptat_core", "xmsi", schematic=SCHEMATIC)


def test_figures_of_a_known_start_up():
    time = [index * 1e-6 for index in range(401)]
    current = [200e-9 * (1 - math.exp(-when / 5e-6)) for when in time]
    # the injector leaks 0.3 nA after 250 us, and pulses to 2 nA at 100 us, before the window
    inject = [(-2e-9 if 100e-6 <= when <= 101e-6 else 0.0) + (-0.3e-9 if when > 250e-6 else 0.0) for when in time]
    vbe = [0.62] * len(time)
    dvbe = [0.055] * len(time)
    found = dict(figures(time, current, inject, vbe, dvbe))
    assert found["settle_us"] == pytest.approx(5 * math.log(100), rel=0.02)
    assert found["injector_na"] == pytest.approx(0.3)
    assert found["vbe_mv"] == pytest.approx(620)
    assert found["dvbe_mv"] == pytest.approx(55)


@pytest.mark.parametrize("final, vbe, message", [
    (2e-15, 0.002, "core has not started"),
    (60e-9, 0.62, "below 100 nA"),
    (2e-6, 0.62, "above 1000 nA"),
    (200e-9, 0.35, "VBE ends at 0.35 V"),
])
def test_core_off_its_design_point_fails(final, vbe, message):
    time = [index * 1e-6 for index in range(401)]
    current = [final] * len(time) if final < 1e-12 else [final * (1 - math.exp(-when / 5e-6)) for when in time]
    with pytest.raises(MeasurementError, match=message):
        figures(time, current, [0.0] * len(time), [vbe] * len(time), [0.055] * len(time))

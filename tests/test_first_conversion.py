# =============================================================================
# test_first_conversion.py  Tests of the first-conversion figures
# =============================================================================

import pytest

from wastherm.convert import COUNT_PINS, PERIOD, WAVES
from wastherm.first_conversion import CYCLES, START_AT, STOP, figures
from wastherm.waveform import MeasurementError

SUPPLY = 1.2
STEP = 20e-9
BITS = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 0]


def record(release_cycle=7, bits=BITS, pins=None):
    """Every column of a first conversion whose int_rst falls just after edge release_cycle."""
    release = PERIOD / 2 + release_cycle * PERIOD + 10e-9
    done_at = release + CYCLES * PERIOD + 10e-9
    pins = sum(bits) if pins is None else pins
    wave = {name: [] for name in WAVES}
    time = []
    for index in range(int(STOP / STEP) + 1):
        when = index * STEP
        time.append(when)
        phase = (when - PERIOD / 2) % PERIOD
        transfer = int((when - release + 10e-9) // PERIOD)
        wave["clk"].append(SUPPLY if when >= PERIOD / 2 and phase < PERIOD / 2 else 0.0)
        wave["sel"].append(SUPPLY * bits[transfer] if 0 <= transfer < CYCLES else 0.0)
        wave["rst"].append(0.0 if release <= when < done_at else SUPPLY)
        wave["vdda"].append(SUPPLY)
        wave["idda"].append(1.5e-6 if when < START_AT else 1.6e-6)
        wave["inject"].append(0.0)
        wave["done"].append(SUPPLY if done_at <= when < done_at + PERIOD else 0.0)
        for bit, pin in enumerate(reversed(COUNT_PINS)):
            wave[pin].append(SUPPLY * (pins >> bit & 1) if when >= done_at else 0.0)
        wave["vcm"].append(0.45)
        wave["out"].append(0.45 + 0.001 * max(0, transfer + 1))
        wave["vddd"].append(SUPPLY)
        wave["iddd"].append(2e-9 if release <= when < release + CYCLES * PERIOD else 0.5e-9)
    return time, wave


def test_figures_of_a_clean_conversion():
    time, wave = record()
    found, bits, states = figures(time, wave, SUPPLY)
    found = dict(found)
    assert found["done_edges"] == CYCLES
    assert found["count_transistors"] == sum(BITS) == found["count_pins"]
    assert found["pins_less_sel"] == 0
    # idle window before start, vdda only
    assert found["idle_power_uw"] == pytest.approx(1.8, rel=1e-3)
    # vddd over the transfers only
    assert found["vddd_power_uw"] == pytest.approx(2.4e-3, rel=1e-2)
    assert bits == BITS
    # the state after transfer k is read at the end of the next phase 1
    assert len(states) == CYCLES
    assert states[0] == pytest.approx(0.001, abs=1e-9)
    assert states[-1] == pytest.approx(0.001 * CYCLES, abs=1e-9)


def test_wrong_count_on_the_pins_shows():
    time, wave = record(pins=sum(BITS) + 2)
    assert dict(figures(time, wave, SUPPLY)[0])["pins_less_sel"] == 2


def test_conversion_before_start_fails():
    time, wave = record(release_cycle=3)
    with pytest.raises(MeasurementError, match="before start"):
        figures(time, wave, SUPPLY)


def test_conversion_that_never_starts_fails():
    time, wave = record()
    wave["rst"] = [SUPPLY] * len(time)
    with pytest.raises(MeasurementError, match="int_rst never falls"):
        figures(time, wave, SUPPLY)

# =============================================================================
# first_conversion.py  First conversion with the clock running from power-up
# =============================================================================

import subprocess
import sys
from pathlib import Path

from .convert import COUNT_PINS, PERIOD, whole_circuit
from .count import done_edges, ones, pins_count, reset_release, transfer_bits
from .model import steered_states
from .parameters import block_runs
from .power import mean_power
from .powerup import Corner
from .residue import phase1_states, residue
from .waveform import MeasurementError

# The Makefile builds the co-simulated controller for this length.
CYCLES = 16
COSIM = Path(f"build/rtl/wastherm_ctrl_cosim_{CYCLES}.vvp")

# Power-up sequence
# The supplies ramp over 10 us and the clock runs from time zero. rst_n is
# released mid-cycle soon after the ramp, long before the core has settled.
# start is asserted at the power-up wait of the datasheet, 50 us after the
# end of the supply ramp. The slowest core settles 9.3 us after the end of a
# 10 us ramp (power_up, ss_cold, 19.3 us from the start of the ramp) and
# 11.7 us after a 1 us ramp (supply-ramp record, ss_cold), so the wait is
# more than four times the worst.
RAMP_END = 10e-6
CLOCK_START = 0.0
RESET_RELEASE = 12.5e-6
POWER_UP_WAIT = 50e-6
START_AT = RAMP_END + POWER_UP_WAIT
STOP = START_AT + (CYCLES + 4) * PERIOD

# Idle window, the last two clock periods before start
IDLE_FROM = START_AT - 2 * PERIOD

# Figures
#   done_edges        rising clk edges from the fall of int_rst to the rise of done
#   count_transistors ones read from the analog sel over the transfers
#   count_pins        count on the pins a quarter period after done rises
#   pins_less_sel     count_pins less count_transistors
#   idle_power_uw     mean vdda power over the idle window, clock running, before start
#   vddd_power_uw     mean vddd power over the transfers: the logic drivers of sel and
#                     int_rst, which drive the clock generator's gates and their wire
#                     loads; the co-simulated controller and its bridges draw nothing
#   model_residue_mv  largest difference of the integrator state, v(out) - v(vcm) at
#                     the end of each phase 1, from the model's with the same decisions


def figures(time, wave, supply):
    release = reset_release(time, wave["rst"], supply)
    if release < START_AT:
        raise MeasurementError(f"int_rst falls at {release:g} s, before start is asserted at {START_AT:g} s")
    bits = transfer_bits(time, wave["clk"], wave["sel"], release, CYCLES, supply)
    count = ones(bits, CYCLES)
    edges, finish = done_edges(time, wave["clk"], wave["done"], release, supply)
    on_pins = pins_count(time, [wave[pin] for pin in COUNT_PINS], finish + PERIOD / 4, supply)
    idle = mean_power(time, wave["vdda"], wave["idda"], IDLE_FROM, START_AT)
    logic = mean_power(time, wave["vddd"], wave["iddd"], release, release + CYCLES * PERIOD)
    states = phase1_states(time, wave["clk"], wave["out"], wave["vcm"], release, CYCLES, supply)
    found = [("done_edges", edges), ("count_transistors", count), ("count_pins", on_pins),
             ("pins_less_sel", on_pins - count), ("idle_power_uw", idle * 1e6), ("vddd_power_uw", logic * 1e6)]
    return found, bits, states


def main():
    try:
        corner = Corner()
        time, wave = whole_circuit(corner, COSIM, STOP, clock_start=CLOCK_START, reset_release=RESET_RELEASE,
                                   start_at=START_AT)
        found, bits, states = figures(time, wave, corner.vddd)
        for name, value in found:
            print(f"{name} = {value:.6g}")
        print(f"transfers of the transistors: {''.join(map(str, bits))}")

        # Model with its parameters from block runs, steered by the same decisions
        runs, _ = block_runs(corner)
        modelled = steered_states(runs.parameters(corner.temp), corner.temp, bits)
        index, difference = residue(states, modelled)
        print(f"model_residue_mv = {abs(difference) * 1e3:.4g}")
        print(f"model_residue_transfer = {index}")
        print("states of the transistors, mV: " + " ".join(f"{state * 1e3:.4f}" for state in states))
        print("states of the model, mV:       " + " ".join(f"{state * 1e3:.4f}" for state in modelled))
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

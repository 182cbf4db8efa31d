# =============================================================================
# convert.py  Transistor conversion against the model at one corner
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

from .count import done_edges, expected_ones, ones, pins_count, reset_release, transfer_bits
from .model import describe, run_model, steered_states
from .parameters import block_runs, swing_gain
from .power import mean_power, peak_magnitude
from .powerup import Corner, simulate
from .probes import netlist_name
from .residue import phase1_levels, phase1_states, residue
from .waveform import MeasurementError, read_wrdata

CYCLES = 128
PERIOD = 10e-6
COSIM = Path("build/rtl/wastherm_ctrl_cosim.vvp")
COUNT_PINS = [f"count{bit}" for bit in range(10, -1, -1)]

# columns of convert.dat, in order
WAVES = ["clk", "sel", "rst", "vdda", "idda", "inject", "done", *COUNT_PINS, "out", "vcm", "vddd", "iddd"]

# Power-up, reset and start
# The core is given 250 us to start before the controller leaves reset, which
# is more than the power_up limit allows it. The clock is held low until three
# cycles before the release, because every clk edge costs the solver about a
# thousand time points and the idle phase 1 powers up the same way.
CLOCK_START = 225e-6
RESET_RELEASE = 250e-6
START_AT = 262.5e-6
CONVERSION_START = 280e-6

# Swing margin
# The comparator's offset limit of 18 mV and twice the 14.3 mV sigma of vcm
# under mismatch, by which the integrator's swing can move in a mismatch
# sample (error budget, Section 3).
SWING_MARGIN = 0.047

# Solver
# At the default charge tolerance of 10 fC the whole circuit stalls ngspice
# where a phase starts. A stall at 0.1 fC reruns the conversion once at
# 0.01 fC (design failure note "Whole-circuit transient stalls at a phase
# edge").
CHARGE_TOLERANCES = (1e-16, 1e-17)

# -----------------------------------------------------------------------------
# Whole circuit
# -----------------------------------------------------------------------------

def clock_edges(stop, rise, first=0.0):
    """PWL points of clk, every edge listed, rising at PERIOD/2 and then each PERIOD from first on.

    A periodic pulse source stalled ngspice at the start of one particular clk
    edge, whatever the tolerances, corner or circuit (design failure note
    "Whole-circuit transient stalls at a phase edge"). Edges listed one by one
    run through.
    """
    points, edge = ["0 0"], math.ceil((first - PERIOD / 2) / PERIOD - 1e-9)
    while (rising := PERIOD / 2 + edge * PERIOD) < stop:
        falling = rising + PERIOD / 2
        points += [f"{rising:.9g} 0", f"{rising + rise:.9g} {{vddd}}", f"{falling:.9g} {{vddd}}", f"{falling + rise:.9g} 0"]
        edge += 1
    return " ".join(points)


def conversion_deck(corner, stop, charge_tolerance, clock_start=CLOCK_START, reset_release=RESET_RELEASE,
                    start_at=START_AT):
    rise = 5e-9
    injector = f"@n.xtop.xcore.{netlist_name(corner.netlist.read_text(), 'ptat_core', 'xmsi')}.nsg13_lv_pmos[ids]"
    return f"""
.include "{Path.cwd() / 'cells/wastherm.sp'}"
.model wastherm_ctrl_cosim d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]

* Supplies, ramped over 10 us
Vdda vdda_source 0 pwl(0 0 10u {{vdd}})
Rdda vdda_source vdda 1
Vddd vddd_source 0 pwl(0 0 10u {{vddd}})
Rddd vddd_source vddd 1

* Clock, reset and start through pad resistance
Vclk clk_source 0 pwl({clock_edges(stop, rise, clock_start)})
Rclk clk_source clk 200
Vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + rise} {{vddd}})
Rrst rst_source rst_n 1k
Vstart start_source 0 pwl(0 0 {start_at} 0 {start_at + rise} {{vddd}} {start_at + PERIOD} {{vddd}} {start_at + PERIOD + rise} 0)
Rstart start_source start 1k

Xtop vdda 0 vddd clk rst_n start
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done busy wastherm
Rdone done 0 1meg
Rbusy busy 0 1meg

* Charge tolerance, see the design failure note "Whole-circuit transient
* stalls at a phase edge"
.option chgtol={charge_tolerance:g}

.control
save v(clk) v(xtop.sel_drive) v(xtop.rst_drive) v(vdda) i(vdda) {injector}
+ v(done) {' '.join(f'v({pin})' for pin in COUNT_PINS)} v(xtop.out) v(xtop.vcm) v(vddd) i(vddd)
* From all nodes at zero (uic), as the supply ramp starts; see the design
* failure note "Whole-circuit transient stalls at a phase edge".
tran 20n {stop} 0 100n uic
* wrdata drops device probes and expressions without a word, so both are
* named vectors first
let idda = -i(vdda)
let inject = {injector}
let iddd = -i(vddd)
wrdata convert.dat v(clk) v(xtop.sel_drive) v(xtop.rst_drive) v(vdda) idda inject
+ v(done) {' '.join(f'v({pin})' for pin in COUNT_PINS)} v(xtop.out) v(xtop.vcm) v(vddd) iddd
.endc
"""


def whole_circuit(corner, controller, stop, progress=False, **timing):
    """Columns of the whole circuit run to stop with the co-simulated controller, as (time, {name: values}).

    A stall at the first charge tolerance runs once more at the second.
    """
    if not controller.is_file():
        raise MeasurementError(f"{controller} is missing; run make")
    link = corner.folder / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(controller.resolve())
    for attempt, charge_tolerance in enumerate(CHARGE_TOLERANCES, 1):
        try:
            simulate(corner, "convert", conversion_deck(corner, stop, charge_tolerance, **timing), progress=progress)
            break
        except MeasurementError as error:
            if "Timestep too small" not in str(error) or attempt == len(CHARGE_TOLERANCES):
                raise
            print(f"note: attempt {attempt} stalled with chgtol={charge_tolerance:g}; "
                  f"rerun with {CHARGE_TOLERANCES[attempt]:g}", file=sys.stderr)
    print(f"solver_attempts = {attempt}")
    return read_wrdata(corner.folder / "convert.dat", WAVES)


def main():
    try:
        corner = Corner()
        if not COSIM.is_file():
            raise MeasurementError(f"{COSIM} is missing; run make")

        # Model, with its parameters from block runs at this corner
        runs, voltages = block_runs(corner)
        parameters = runs.parameters(corner.temp)
        found = {name: voltages.get(f"v({name})", 0.0) for name in ("vbe", "dvbe")}
        print(f"vbe = {found['vbe']:.6g}")
        print(f"dvbe = {found['dvbe']:.6g}")
        for name, value in describe(parameters).items():
            print(f"model_{name} = {value:.8g}")
        print(f"ota_gain_db = {20 * math.log10(parameters.gain):.4g}")
        print(f"count_ideal = {expected_ones(found['vbe'], found['dvbe'], parameters.alpha, CYCLES):.4f}")
        model_bits, _ = run_model(parameters, corner.temp, CYCLES)
        model_count = ones(model_bits, CYCLES)
        print(f"count_model = {model_count}")

        # Transistors
        stop = CONVERSION_START + (CYCLES + 1.5) * PERIOD
        time, wave = whole_circuit(corner, COSIM, stop, progress=True)
        release = reset_release(time, wave["rst"], corner.vddd)
        bits = transfer_bits(time, wave["clk"], wave["sel"], release, CYCLES, corner.vddd)
        count = ones(bits, CYCLES)
        edges, finish = done_edges(time, wave["clk"], wave["done"], release, corner.vddd)
        on_pins = pins_count(time, [wave[pin] for pin in COUNT_PINS], finish + PERIOD / 4, corner.vddd)
        power = mean_power(time, wave["vdda"], wave["idda"], release, release + CYCLES * PERIOD)
        inject = peak_magnitude(time, wave["inject"], release, release + CYCLES * PERIOD)
        # Integrator state against the model with the same decisions
        states = phase1_states(time, wave["clk"], wave["out"], wave["vcm"], release, CYCLES, corner.vddd)
        index, difference = residue(states, steered_states(parameters, corner.temp, bits))
        print(f"model_residue_mv = {abs(difference) * 1e3:.4g}")
        print(f"model_residue_transfer = {index}")
        print(f"state_end_mv = {states[-1] * 1e3:.5g}")
        # OTA gain over the settled outputs, widened by the swing margin
        levels = phase1_levels(time, wave["clk"], wave["out"], release, CYCLES, corner.vddd)
        gain, where = swing_gain(corner, min(levels) - SWING_MARGIN, max(levels) + SWING_MARGIN)
        print(f"out_low_v = {min(levels):.5g}")
        print(f"out_high_v = {max(levels):.5g}")
        print(f"ota_swing_gain_db = {20 * math.log10(gain):.4g}")
        print(f"ota_swing_gain_at_v = {where:.4g}")

        print(f"count_transistors = {count}")
        print(f"count_error = {count - model_count}")
        print(f"done_edges = {edges}")
        print(f"count_pins = {on_pins}")
        print(f"pins_less_sel = {on_pins - count}")
        print(f"power_uw = {power * 1e6:.5g}")
        print(f"startup_na = {inject * 1e9:.4g}")
        print(f"transfers of the transistors: {''.join(map(str, bits))}")
        print(f"transfers of the model:       {''.join(map(str, model_bits))}")
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

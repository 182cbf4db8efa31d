# =============================================================================
# parameters.py  Model parameters from block runs at one corner
# =============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

from .core_fit import fit_core
from .model import ModelParameters
from .powered import bench_body
from .powerup import deck_lines, nodesets, power_up_body, powered_state, run_powered, simulate
from .probes import for_netlist
from .waveform import MeasurementError, finite, finite_rows, parse_values, read_wrdata

SWEEP = [float(temperature) for temperature in range(0, 90, 5)]
COMPARATOR_BENCH = Path("benches/comparator_offset.sp")
LEAK_BENCH = Path("benches/summing_leak.sp")
TRANSFER_BENCH = Path("benches/charge_transfer.sp")
TRANSFER_RATIOS = ("alpha", "cint_ratio", "cint_dvbe_ratio")
TRANSFER_CROSS = ("cross_vbe", "cross_dvbe")
COMPARATOR_RETRY = 1e-17

# The swing run writes its points to a file of their own, because ngspice's
# notes on stderr break into its stdout lines in the log.
SWING_FILE = "ota_swing.txt"

# Core, sampling front end and OTA in unity feedback
# The front end is held in phase 1 with its reset open, and Vinject closes
# the loop at DC, so out less vcm is the OTA's input offset as in the
# ota_offset bench. Plates left floating stall the operating-point search.
BLOCKS = """
Xcore vdda 0 vbe dvbe vbp vcp ibias ptat_core
Xfront vdda 0 vbp vbe dvbe inn out vcm vdda vdda 0 0 0 0 vdda 0 sc_frontend
Xota vdda 0 vbp vcp ibias vcm inn out ota
Vdda vdda 0 {vdd}
Vinject inn out dc 0 ac 1
"""

# The operating point is printed, because for a few mismatch samples ngspice
# reaches it only by its transient fallback, which is then checked against
# the powered-up state.
GAIN = """
.control
op
let vbe_op = v(vbe)
let dvbe_op = v(dvbe)
echo "vbe_op = $&vbe_op"
echo "dvbe_op = $&dvbe_op"
ac dec 1 1 1
let gain_v = mag(v(out)) / mag(v(inn))
echo "gain = $&gain_v"
.endc
"""

# The sweep starts from nodesets of the powered-up state at the corner's
# temperature and steps 5 C at a time. Run after the gain in one deck, it
# left the live core for a few mismatch samples (design failure note
# "Temperature sweep of the core leaves its live state"), so a sweep that
# fails, misses the powered-up state or bends is replaced by a power-up
# transient at each temperature, about 80 s against a few seconds.
SWEEP_CONTROL = f"""
.control
dc temp {SWEEP[0]:g} {SWEEP[-1]:g} {SWEEP[1] - SWEEP[0]:g}
let offset_v = v(out) - v(vcm)
wrdata blocks_sweep.dat v(vbe) v(dvbe) offset_v
.endc
"""

POWER_UP_EACH = f"""
.control
foreach temperature {' '.join(f'{temperature:g}' for temperature in SWEEP)}
option temp=$temperature
tran 100n 100u 99u uic
let last = length(time) - 1
let vbe_end = v(vbe)[last]
let dvbe_end = v(dvbe)[last]
let offset_end = v(out)[last] - v(vcm)[last]
echo "point $temperature $&vbe_end $&dvbe_end $&offset_end"
destroy all
end
.endc
"""

# the powered-up state and the sweep must agree within these, in volts
POWERED_MATCH = (2e-3, 0.5e-3)

# largest second difference of VBE and ΔVBE over the 5 C steps, in volts
BEND = (1e-3, 0.3e-3)


@dataclass(frozen=True)
class BlockRuns:
    """What the block runs at one corner and sample give the model.

    points holds (temperature in °C, VBE, ΔVBE, V_os) rows in volts. VBE
    and ΔVBE are read at the core's ports with the front end and the OTA
    attached, V_os as the OTA's output less vcm in unity feedback. gain is
    the OTA's open-loop gain at the corner's temperature, vc the
    comparator's offset there. leak is the mean current into the summing
    node over a cycle there, in amperes. alpha, the integrating capacitance
    of each transfer, the cross terms and cu, the capacitance of C_u, are
    the charges that the front end transfers.
    """

    points: tuple
    gain: float
    alpha: float
    cint_ratio: float
    vc: float
    leak: float
    cu: float
    cint_dvbe_ratio: float
    cross_vbe: float
    cross_dvbe: float

    def core(self):
        return fit_core([(temperature, vbe, dvbe) for temperature, vbe, dvbe, _ in self.points])

    def offset(self, temperature):
        """V_os at a temperature, linear between the swept points."""
        rows = sorted(self.points)
        for (low, *_, below), (high, *_, above) in zip(rows, rows[1:]):
            if low <= temperature <= high:
                return below + (above - below) * (temperature - low) / (high - low)
        raise MeasurementError(f"{temperature:g} °C lies outside the swept {rows[0][0]:g} to {rows[-1][0]:g} °C")

    def parameters(self, temperature, core=None):
        """ModelParameters for a conversion at one temperature."""
        return ModelParameters(core or self.core(), self.alpha, self.cint_ratio, self.gain,
                               self.offset(temperature), self.vc, self.leak, self.cu,
                               self.cint_dvbe_ratio, self.cross_vbe, self.cross_dvbe)


# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

def charge_transfer(corner):
    """The charges that the front end alone transfers, from its charge-transfer bench (see transfer_values)."""
    return transfer_values(simulate(corner, "charge_transfer", deck_lines(TRANSFER_BENCH)))


def transfer_values(text):
    """alpha, both integrating ratios and both cross terms over C_u, and C_u in farads, from the charge-transfer log."""
    found = parse_values(text, [*TRANSFER_RATIOS, *TRANSFER_CROSS, "cu_ff"], "the charge-transfer run")
    for name, value in found.items():
        if not finite(value, name) > 0 and name not in TRANSFER_CROSS:
            raise MeasurementError(f"the charge-transfer run gives {name} = {value:g}")
    found["cu"] = found.pop("cu_ff") * 1e-15
    return found


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def sweep_rows(path):
    """(temperature, VBE, ΔVBE, V_os) rows of the block sweep, checked against SWEEP."""
    temperatures, columns = read_wrdata(path, ["vbe", "dvbe", "offset"])
    return checked(zip(temperatures, columns["vbe"], columns["dvbe"], columns["offset"]))


def point_rows(text):
    """(temperature, VBE, ΔVBE, V_os) rows from the 'point' lines of the power-up runs."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["point"]:
            continue
        if len(words) != 5:
            raise MeasurementError(f"unreadable power-up line '{line}'")
        try:
            rows.append(tuple(float(word) for word in words[1:]))
        except ValueError:
            raise MeasurementError(f"unreadable power-up line '{line}'") from None
    return checked(rows)


def checked(rows):
    rows = finite_rows(rows, 4, "a sweep point")
    found = [round(temperature, 6) for temperature, *_ in rows]
    if found != SWEEP:
        raise MeasurementError(f"the sweep ran at {found} °C, not at {SWEEP}")
    return tuple(rows)


def sweep_fault(rows, temperature, vbe, dvbe):
    """Why a sweep is not the live core, or None.

    The sweep must pass through the powered-up VBE and ΔVBE at the corner's
    temperature, and bend no more than a live core can.
    """
    for column, powered, match, bend in ((1, vbe, POWERED_MATCH[0], BEND[0]), (2, dvbe, POWERED_MATCH[1], BEND[1])):
        name = ("VBE", "ΔVBE")[column - 1]
        values = [row[column] for row in rows]
        for (low, *_), (high, *_), below, above in zip(rows, rows[1:], values, values[1:]):
            if low <= temperature <= high:
                found = below + (above - below) * (temperature - low) / (high - low)
                if abs(found - powered) > match:
                    return f"the sweep gives {name} = {found:.6g} V at {temperature:g} °C, the powered-up state {powered:.6g} V"
        steps = [later - earlier for earlier, later in zip(values, values[1:])]
        worst = max(abs(later - earlier) for earlier, later in zip(steps, steps[1:]))
        if worst > bend:
            return f"{name} bends by {worst * 1e3:.3g} mV between 5 °C steps"
    return None


def comparator_offset(corner):
    """V_c in volts, from the comparator offset bench run at this corner and sample.

    The bench stalls where the strobe falls at some corners and temperatures
    (ss at 27 °C) even at its own charge tolerance of 0.1 fC, and runs
    through at 0.01 fC, so a stall is run once more there.
    """
    body = bench_body(COMPARATOR_BENCH.read_text())
    try:
        log = simulate(corner, "comparator_offset", body)
    except MeasurementError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"note: the comparator offset run stalled (comparator_offset.log); rerun with chgtol={COMPARATOR_RETRY:g}",
              file=sys.stderr)
        log = simulate(corner, "comparator_offset_retry", f"{body}\n.option chgtol={COMPARATOR_RETRY:g}")
    return parse_values(log, ["offset_mv"], "the comparator offset run")["offset_mv"] * 1e-3


def swing_gain(corner, low, high, points=7):
    """Lowest open-loop gain of the OTA, in V/V, and the output where it lies, over outputs from low to high volts.

    The integrator's state is set by vinject between the summing node and
    the output, so the OTA sees its own input common mode and load while its
    output moves. At each of the points, evenly spread over the range with
    both ends among them, an operating point and an AC run give the gain as
    the gain run does. A DC sweep with the tight tolerances that a gain from
    differences of its points needs did not converge at ss_cold.
    """
    if not high > low:
        raise MeasurementError(f"the output range {low:g} to {high:g} V is empty")
    voltages = powered_state(corner, BLOCKS)
    vcm = voltages["v(vcm)"]
    levels = [vcm - (low + (high - low) * index / (points - 1)) for index in range(points)]
    control = f"""
.control
foreach level {' '.join(f'{level:.6f}' for level in levels)}
alter vinject dc = $level
op
let out_op = v(out)
let vbe_op = v(vbe)
set out_text = "$&out_op"
set vbe_text = "$&vbe_op"
ac dec 1 1 1
let gain_v = mag(v(out)) / mag(v(inn))
echo "swing $level $out_text $&gain_v $vbe_text" >> {SWING_FILE}
destroy all
end
.endc
"""
    lines = corner.folder / SWING_FILE
    lines.unlink(missing_ok=True)
    simulate(corner, "ota_swing", BLOCKS + "\n" + nodesets(voltages) + "\n" + control, transient_op=True)
    if not lines.is_file():
        raise MeasurementError(f"the swing run wrote no {SWING_FILE}")
    return lowest_gain(lines.read_text(), voltages["v(vbe)"], points)


def lowest_gain(text, vbe, points):
    """(gain, output) of the swing line with the lowest gain, each checked to hold the live core's VBE."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["swing"]:
            continue
        try:
            _, out, gain, core = (float(word) for word in words[1:5])
        except ValueError:
            raise MeasurementError(f"unreadable swing line '{line}'") from None
        if abs(core - vbe) > POWERED_MATCH[0]:
            raise MeasurementError(f"at {out:.4f} V out the core's VBE is {core:.6g} V, the powered-up state {vbe:.6g} V")
        found.append((finite(gain, "the OTA's gain"), out))
    if len(found) != points:
        raise MeasurementError(f"the swing run gave {len(found)} points, {points} asked")
    return min(found)


def summing_leak(corner):
    """Mean current into the summing node over a cycle, from the leakage bench.

    Phase 1 and phase 2 last half a cycle each. The two transfers of phase 2
    leak alike within a few percent, so their mean stands for both.
    """
    body = for_netlist(deck_lines(LEAK_BENCH), corner.netlist.read_text(), ["sc_frontend"])
    return cycle_leak(simulate(corner, "summing_leak", body))


def cycle_leak(text):
    """Mean current into the summing node over a cycle, in amperes, from the leakage log."""
    found = parse_values(text, ["phase1_pa", "dvbe_pa", "vbe_pa"], "the leakage run")
    leak = (found["phase1_pa"] + (found["dvbe_pa"] + found["vbe_pa"]) / 2) / 2
    return finite(leak, "the leakage") * 1e-12


def block_runs(corner):
    """BlockRuns at the corner and sample that signoff hands the command, and the powered-up voltages."""
    voltages, log = run_powered(corner, "gain", BLOCKS, GAIN, transient_op=True)
    found = parse_values(log, ["gain", "vbe_op", "dvbe_op"], "the gain run")
    for name, match in zip(("vbe", "dvbe"), POWERED_MATCH):
        if abs(found[f"{name}_op"] - voltages[f"v({name})"]) > match:
            raise MeasurementError(f"the gain run's operating point has {name} = {found[f'{name}_op']:.6g} V, "
                                   f"the powered-up state {voltages[f'v({name})']:.6g} V")
    gain = found["gain"]
    try:
        simulate(corner, "blocks", BLOCKS + "\n" + nodesets(voltages) + "\n" + SWEEP_CONTROL)
        rows = sweep_rows(corner.folder / "blocks_sweep.dat")
        fault = sweep_fault(rows, corner.temp, voltages["v(vbe)"], voltages["v(dvbe)"])
    except MeasurementError:
        fault = "the temperature sweep stopped (blocks.log)"
    if fault:
        print(f"note: {fault}; each temperature powers up on its own", file=sys.stderr)
        rows = point_rows(simulate(corner, "blocks_power_up", power_up_body(BLOCKS) + POWER_UP_EACH))
        if again := sweep_fault(rows, corner.temp, voltages["v(vbe)"], voltages["v(dvbe)"]):
            raise MeasurementError(f"the power-up runs are not the live core either: {again}")
    transfer = charge_transfer(corner)
    leak = summing_leak(corner)
    return BlockRuns(rows, gain, vc=comparator_offset(corner), leak=leak, **transfer), voltages

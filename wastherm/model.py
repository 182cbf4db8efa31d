# =============================================================================
# model.py  Runs the real-number model and reads its transfers
# =============================================================================

import subprocess
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

from .core_fit import CoreFit
from .waveform import MeasurementError, finite

MODEL = Path("build/model/wastherm_model_run.vvp")


@dataclass(frozen=True)
class ModelParameters:
    """Parameters of the model at one corner and mismatch sample.

    core is the fitted VBE(T) and ΔVBE(T). alpha is the ΔVBE capacitor over
    C_u, and cint_ratio and cint_dvbe_ratio the integrating capacitance over
    C_u in a VBE and a ΔVBE transfer. cross_vbe and cross_dvbe are the parts
    of VBE and ΔVBE, in units of C_u, that the other group's bottom plate
    adds to a ΔVBE and a VBE transfer. gain is the OTA's open-loop gain
    in V/V, vos the OTA's input offset and vc the comparator's, in volts.
    leak is the mean current into the summing node over a cycle, in
    amperes, and cu the capacitance of C_u, in farads.
    """

    core: CoreFit
    alpha: float
    cint_ratio: float
    gain: float
    vos: float
    vc: float
    leak: float
    cu: float
    cint_dvbe_ratio: float
    cross_vbe: float
    cross_dvbe: float

    def arguments(self, temperature):
        values = {"temp_c": temperature, "vg0": self.core.vg0, "vbe_tr": self.core.vbe_tr, "eta": self.core.eta,
                  "m": self.core.m, "r": self.core.r, "tr_c": self.core.tr, "tn": self.core.tn, "alpha": self.alpha,
                  "cint_ratio": self.cint_ratio, "cint_dvbe_ratio": self.cint_dvbe_ratio,
                  "cross_vbe": self.cross_vbe, "cross_dvbe": self.cross_dvbe, "gain": self.gain, "vos": self.vos,
                  "vc": self.vc, "leak": self.leak, "cu": self.cu}
        return {name: finite(value, f"the model parameter {name}") for name, value in values.items()}


def run_model(parameters, temperature, cycles, model=MODEL):
    """The sel bit and the output before each transfer, from the compiled model."""
    bits, outputs, _ = _simulate(parameters, temperature, cycles, model)
    return bits, outputs


def steered_states(parameters, temperature, decisions, model=MODEL):
    """The output less vcm after each transfer, with sel taken from the decisions of another run."""
    if not decisions or any(bit not in (0, 1) for bit in decisions):
        raise MeasurementError("the decisions must be a list of 0 and 1")
    bits, _, states = _simulate(parameters, temperature, len(decisions), model,
                                ["+decisions=" + "".join(map(str, decisions))])
    if bits != list(decisions):
        raise MeasurementError("the model did not take the decisions it was given")
    return states


def _simulate(parameters, temperature, cycles, model, extra=()):
    model = Path(model)
    if not model.is_file():
        raise MeasurementError(f"{model} is missing; run make")
    arguments = parameters.arguments(temperature)
    command = ["vvp", "-n", str(model), *(f"+{name}={value:.12g}" for name, value in arguments.items()),
               f"+cycles={cycles}", *extra]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise MeasurementError(f"vvp stopped with exit code {done.returncode}: {done.stderr.strip()}")
    return parse_transfers(done.stdout, cycles)


def run_conversions(points, cycles, model=MODEL):
    """(bits, outputs) of a conversion at each (parameters, temperature) point, from one run of the model.

    The points may differ in temperature and V_os alone, which the model
    takes from a points file. Each conversion starts from reset as a run of
    its own does.
    """
    model = Path(model)
    if not model.is_file():
        raise MeasurementError(f"{model} is missing; run make")
    points = list(points)
    if not points:
        raise MeasurementError("no points to convert at")
    common = None
    lines = []
    for parameters, temperature in points:
        arguments = parameters.arguments(temperature)
        lines.append(f"{arguments.pop('temp_c'):.12g} {arguments.pop('vos'):.12g}")
        if common is None:
            common = arguments
        elif arguments != common:
            raise MeasurementError("the points of one model run differ in more than temperature and V_os")

    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "points.txt"
        path.write_text("\n".join(lines) + "\n")
        command = ["vvp", "-n", str(model), *(f"+{name}={value:.12g}" for name, value in common.items()),
                   f"+cycles={cycles}", f"+points={path}"]
        done = subprocess.run(command, capture_output=True, text=True, timeout=120 + len(points))
    if done.returncode != 0:
        raise MeasurementError(f"vvp stopped with exit code {done.returncode}: {done.stderr.strip()}")
    return parse_conversions(done.stdout, [temperature for _, temperature in points], cycles)


def parse_conversions(text, temperatures, cycles):
    """(bits, outputs) of each conversion of a points run, checked against the temperatures asked."""
    found, chunk = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["error:"]:
            raise MeasurementError("the model stopped: " + line)
        if words[:1] == ["conversion"]:
            if len(words) != 4:
                raise MeasurementError(f"unreadable model line '{line}'")
            found.append((words, chunk := []))
        elif words[:1] in (["transfer"], ["state"]):
            if not found:
                raise MeasurementError(f"model transfer before the first conversion: '{line}'")
            chunk.append(line)
    if len(found) != len(temperatures):
        raise MeasurementError(f"the model made {len(found)} conversions, {len(temperatures)} asked")
    results = []
    for index, ((words, chunk), temperature) in enumerate(zip(found, temperatures)):
        try:
            number, converted = int(words[1]), float(words[2])
        except ValueError:
            raise MeasurementError(f"unreadable model line '{' '.join(words)}'") from None
        if number != index or abs(converted - temperature) > 1e-9 * max(1.0, abs(temperature)):
            raise MeasurementError(f"model conversion {number} at {converted:g} °C, conversion {index} "
                                   f"at {temperature:g} °C asked")
        results.append(parse_transfers("\n".join(chunk), cycles)[:2])
    return results


def parse_transfers(text, cycles):
    """Bits and outputs before each transfer, and the output after each, from the model's lines."""
    bits, outputs, states = [], [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["error:"]:
            raise MeasurementError("the model stopped: " + line)
        if words[:1] == ["transfer"]:
            if len(words) != 4 or words[2] not in ("0", "1"):
                raise MeasurementError(f"unreadable model line '{line}'")
            if int(words[1]) != len(bits):
                raise MeasurementError(f"model transfer {words[1]} out of order")
            bits.append(int(words[2]))
            outputs.append(float(words[3]))
        elif words[:1] == ["state"]:
            if len(words) != 3 or int(words[1]) != len(states) or len(states) >= len(bits):
                raise MeasurementError(f"unreadable or misplaced model line '{line}'")
            states.append(float(words[2]))
    if len(bits) != cycles or len(states) != cycles:
        raise MeasurementError(f"the model gave {len(bits)} transfers and {len(states)} states, {cycles} asked")
    return bits, outputs, states


def describe(parameters):
    """name = value lines of every parameter, for a bench's log."""
    values = asdict(parameters)
    core = values.pop("core")
    return {**{name: core[name] for name in ("vg0", "vbe_tr", "eta", "m", "r", "tr", "tn")}, **values}

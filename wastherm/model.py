# =============================================================================
# model.py  Runs the real-number model and reads its transfers
# =============================================================================

import subprocess
from pathlib import Path

from .waveform import MeasurementError

MODEL = Path("build/model/wastherm_model_run.vvp")


def run_model(vbe, dvbe, alpha, cint_ratio, gain, offset, cycles, model=MODEL):
    """The sel bit and the output before each transfer, from the compiled model."""
    model = Path(model)
    if not model.is_file():
        raise MeasurementError(f"{model} is missing; run make")
    arguments = {"vbe": vbe, "dvbe": dvbe, "alpha": alpha, "cint_ratio": cint_ratio, "gain": gain, "offset": offset}
    command = ["vvp", "-n", str(model), *(f"+{name}={value:.9g}" for name, value in arguments.items()), f"+cycles={cycles}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return parse_transfers(done.stdout, cycles)


def parse_transfers(text, cycles):
    bits, outputs = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["error:"]:
            raise MeasurementError("the model stopped: " + line)
        if words[:1] != ["transfer"]:
            continue
        if len(words) != 4 or words[2] not in ("0", "1"):
            raise MeasurementError(f"unreadable model line '{line}'")
        if int(words[1]) != len(bits):
            raise MeasurementError(f"model transfer {words[1]} out of order")
        bits.append(int(words[2]))
        outputs.append(float(words[3]))
    if len(bits) != cycles:
        raise MeasurementError(f"the model gave {len(bits)} transfers, {cycles} asked")
    return bits, outputs

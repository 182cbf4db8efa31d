# =============================================================================
# powered.py  A small-signal bench run from the state its circuit powers up to
# =============================================================================
#
# The self-biased core has a second state at zero current, and ngspice's own
# operating-point search finds neither it nor the live state from all nodes
# at zero at some corners. A bench that needs an operating point is therefore
# run twice: first as a transient from all nodes at zero with the supplies on
# (its .control section swapped for a power-up run), then as written, with the
# final node voltages of the first run as nodesets. The power-up run ramps each
# supply source ({vdd} or {vddd}) from zero over 10 us, as the start-up bench
# does, since a step from all nodes at zero stalls the solver at the first
# time point at some corners. An inductor is a short at
# DC, and a bench uses one as a path for DC alone, so the power-up run holds
# each as 1 ohm, which reaches the DC state at once instead of after the
# inductor's own slow swing. The figures are the "name = number" lines of the
# second run.

import re
import subprocess
import sys
from pathlib import Path

from .convert import Corner, nodesets, simulate
from .waveform import MeasurementError, read_raw_last

POWER_UP = """
.control
set filetype=ascii
tran 100n 300u 299u uic
write power_up.raw
.endc
"""

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def bench_body(text):
    """The deck without its title line, its .control section and its .end."""
    lines = text.splitlines()[1:]
    body, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            body.append(line)
    if inside:
        raise MeasurementError("the deck opens a .control section that it never closes")
    return "\n".join(body)


def power_up_body(body):
    """The body with its supplies ramped and each inductor held as 1 ohm."""
    lines = []
    for line in body.splitlines():
        words = line.split()
        if len(words) in (4, 5) and words[0][0].lower() == "v" and words[-1].lower() in ("{vdd}", "{vddd}") \
                and (len(words) == 4 or words[3].lower() == "dc"):
            line = f"{words[0]} {words[1]} {words[2]} pwl(0 0 10u {words[-1]})"
        elif words and words[0][0].lower() == "l":
            if len(words) < 4:
                raise MeasurementError(f"an inductor line without two nodes and a value: {line.strip()}")
            line = f"r_short_{words[0]} {words[1]} {words[2]} 1"
        lines.append(line)
    return "\n".join(lines)


def control_section(text):
    found = re.search(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b", text)
    if not found:
        raise MeasurementError("the deck has no .control section to run")
    return found[0]


def figures(log_text):
    found = [(name.lower(), float(value)) for name, value in _FIGURE.findall(log_text)]
    if not found:
        raise MeasurementError("the bench printed no figures")
    return found


def main(arguments=sys.argv[1:]):
    try:
        if len(arguments) != 1:
            raise MeasurementError("usage: python -m wastherm.powered DECK")
        deck = Path(arguments[0])
        if not deck.is_file():
            raise MeasurementError(f"{deck}: no such deck")
        text = deck.read_text()
        body, control = bench_body(text), control_section(text)
        corner = Corner()
        simulate(corner, "power_up", power_up_body(body) + POWER_UP)
        voltages = read_raw_last(corner.folder / "power_up.raw")
        log = simulate(corner, deck.stem, body + "\n" + nodesets(voltages) + "\n" + control)
        lines = [f"{name} = {value:.6g}" for name, value in figures(log)]
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

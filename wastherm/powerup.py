# =============================================================================
# powerup.py  Powered-up state of a self-biased circuit, as nodesets
# =============================================================================
#
# The self-biased core has a second state at zero current, and ngspice's own
# operating-point search finds neither it nor the live state from all nodes
# at zero at some corners. A run that needs an operating point is therefore
# made twice: first as a transient from all nodes at zero with its supplies
# ramped over 10 us, then as written, with the final node voltages of the
# first run as nodesets. A step from zero stalls the solver at the first time
# point at some corners, hence the ramp. An inductor is a short at DC, and
# benches use one as a path for DC alone, so the power-up run holds each as
# 1 ohm, which reaches the DC state at once instead of after the inductor's
# own slow swing.

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .waveform import MeasurementError, read_raw_last

POWER_UP = """
.control
set filetype=ascii
tran 100n 300u 299u uic
write power_up.raw
.endc
"""

_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                     r"Unable to open|is not a valid", re.M)
_TRANSIENT_OP = re.compile(r"Transient op finished", re.M)

# From the power-up nodesets, the first Newton iteration on the extracted
# front end ends for some corners where every gmin and source stepping then
# fails, and ngspice falls back to a transient, which can leave latches
# metastable. Starting with gmin stepping reaches the operating point there.
OP_RETRY = ".option noopiter"
_REACHED = re.compile(r"time:\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)")

# seconds between progress lines of a long run
PROGRESS = 30


class Corner:
    """What signoff tells a command about the corner it runs at."""

    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vddd = float(environment.get("SIGNOFF_VDDD", environment["SIGNOFF_VDD"]))
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.name = environment.get("SIGNOFF_CORNER", "")
        except KeyError as missing:
            raise MeasurementError(f"{missing} is not set; run this through signoff") from None
        except ValueError as error:
            raise MeasurementError(f"a corner setting is not a number: {error}") from None


def simulate(corner, name, body, timeout=60 * 60, transient_op=False, progress=False):
    """Write and run one deck in the run folder, and return its log's text.

    An operating point that ngspice reaches only by its transient fallback
    fails the run, unless transient_op is set by a caller that checks the
    state against the powered-up one. With progress set, the time that the
    transient has reached is printed every PROGRESS seconds.
    """
    if progress:
        body = with_trace(body)
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"* {name} at {corner.name}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n"
                    f"{body}\n.end\n")
    with open(log, "w") as stream:
        code = _run_with_progress(["ngspice", "-b", deck.name], corner, name, stream, log, timeout)
    text = log.read_text(errors="replace")
    found = _ERRORS.search(text) or (None if transient_op else _TRANSIENT_OP.search(text))
    if code != 0 or found:
        reason = ", ".join(([found[0].strip()] if found else []) + ([f"exit code {code}"] if code else []))
        raise MeasurementError(f"ngspice failed on {name} ({reason}); see {log}")
    return text


def with_trace(body):
    """The body with the time of every accepted time point written to the log.

    signoff's start-up file sets norefvalue, which silences ngspice's own
    print of the time that a transient has reached, and unset does not bring
    it back. A trace only prints, where a breakpoint that pauses the run
    changes its time steps (a pause every 5000 time points moved the
    conversion's waveforms from the 11360th time point on). It costs about
    90 bytes of log a time point.
    """
    found = re.search(r"(?im)^[ \t]*\.control\b.*$", body)
    if not found:
        raise MeasurementError("a run that reports its progress needs a .control section")
    return body[:found.end()] + "\ntrace time" + body[found.end():]


def _run_with_progress(command, corner, name, stream, log, timeout):
    """Exit code of ngspice, with a line on stderr at its start and every PROGRESS seconds.

    signoff keeps a command's output in its command.log until the command
    ends, so these lines are read there (make convert follows that file). The
    simulated time is the last that the trace wrote to the log.
    """
    started = time.monotonic()
    print(f"ngspice: {name} at {corner.name or 'this corner'}, log {log}", file=sys.stderr, flush=True)
    process = subprocess.Popen(command, cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    while True:
        elapsed = time.monotonic() - started
        try:
            return process.wait(timeout=min(PROGRESS, max(timeout - elapsed, 0.1)))
        except subprocess.TimeoutExpired:
            elapsed = time.monotonic() - started
            if elapsed >= timeout:
                process.kill()
                process.wait()
                raise subprocess.TimeoutExpired(command, timeout) from None
            with open(log, "rb") as reading:
                reading.seek(max(0, log.stat().st_size - 4096))
                reached = _REACHED.findall(reading.read().decode(errors="replace"))
            where = f"simulated {float(reached[-1]) * 1e6:.1f} us" if reached else "no time point yet"
            print(f"ngspice: {name}, {where} after {elapsed / 60:.1f} min", file=sys.stderr, flush=True)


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


def nodesets(voltages):
    """.nodeset lines for every node voltage but the supply's and internal device nodes."""
    return "\n".join(f".nodeset v({name[2:-1]})={value:.9g}" for name, value in voltages.items()
                     if name.startswith("v(") and "#" not in name and name != "v(vdda)")


def powered_state(corner, body):
    """Final node voltages of the power-up transient of a deck body."""
    simulate(corner, "power_up", power_up_body(body) + POWER_UP)
    return read_raw_last(corner.folder / "power_up.raw")


def run_powered(corner, name, body, control, transient_op=False):
    """The power-up state, and the log of the body run from it with its own control section.

    A run whose operating point fell back to a transient is run once more
    with gmin stepping first (OP_RETRY).
    """
    voltages = powered_state(corner, body)
    start = body + "\n" + nodesets(voltages)
    try:
        return voltages, simulate(corner, name, start + "\n" + control, transient_op=transient_op)
    except MeasurementError as error:
        if "Transient op" not in str(error):
            raise
        print(f"note: the operating point of {name} fell back to a transient; rerun with gmin stepping first ({OP_RETRY})",
              file=sys.stderr)
        return voltages, simulate(corner, f"{name}_retry", start + "\n" + OP_RETRY + "\n" + control,
                                  transient_op=transient_op)


def deck_lines(path):
    """A whole deck without its title line and its .end, for simulate."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")

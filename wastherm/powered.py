# =============================================================================
# powered.py  A small-signal bench run from the state its circuit powers up to
# =============================================================================

import re
import sys
from pathlib import Path

from .powerup import Corner, run_powered
from .probes import for_netlist
from .waveform import MeasurementError, figures, report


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


def control_section(text):
    found = re.search(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b", text)
    if not found:
        raise MeasurementError("the deck has no .control section to run")
    return found[0]


def run(arguments):
    """Run a deck from the powered-up state, with its probes into the named cells taken to the netlist."""
    if not arguments:
        raise MeasurementError("usage: python -m wastherm.powered DECK [CELL ...]")
    deck = Path(arguments[0])
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such deck")
    corner = Corner()
    text = deck.read_text()
    if arguments[1:]:
        text = for_netlist(text, corner.netlist.read_text(), arguments[1:])
    _, log = run_powered(corner, deck.stem, bench_body(text), control_section(text))
    return figures(log)


def main(arguments=sys.argv[1:]):
    return report(lambda: run(arguments))


if __name__ == "__main__":
    sys.exit(main())

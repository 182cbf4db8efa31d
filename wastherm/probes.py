# =============================================================================
# probes.py  Device probes of a bench on an extracted netlist
# =============================================================================
#
# An extracted cell numbers its devices afresh, and only a device alone on
# its nets keeps its schematic name. A bench names its probes as in the
# schematic, and each name is taken here to the netlist's device on the same
# nets. Parallel units on the same nets are interchangeable, so they are paired
# in order.

import re
import sys
from pathlib import Path

from .powerup import Corner, deck_lines, simulate
from .waveform import MeasurementError, figures, report

_PROBE = re.compile(r"@(\w)\.(x\w+)\.(x\w+)\.", re.I)


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def subcircuits(text):
    """Instance lines of each subcircuit, as word lists, by subcircuit name."""
    found, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split("$")[0].lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = []
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            found[current].append(words)
    return found


def device_groups(lines):
    """Instance names grouped by subcircuit model and nets.

    A MOS channel has no direction, and an extractor may write its source
    first, so drain and source are taken as a pair.
    """
    groups = {}
    for words in lines:
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise MeasurementError(f"instance {words[0]} has no nets and model")
        model, nets = plain[-1], plain[:-1]
        if model.endswith("mos") and len(nets) == 4:
            nets = sorted(nets[0::2][:2]) + nets[1::2]
        groups.setdefault((model, tuple(nets)), []).append(words[0])
    return groups


def device_map(schematic, netlist, cell):
    """Schematic instance name of each device of a cell to the netlist's name."""
    ours, theirs = subcircuits(schematic).get(cell), subcircuits(netlist).get(cell)
    if ours is None or theirs is None:
        raise MeasurementError(f"subcircuit {cell} is missing from the {'schematic' if ours is None else 'netlist'}")
    netlist_groups = device_groups(theirs)
    mapping = {}
    for key, names in device_groups(ours).items():
        found = netlist_groups.get(key, [])
        if len(found) != len(names):
            continue
        for name, other in zip(sorted(names, key=_natural), sorted(found, key=_natural)):
            mapping[name] = other
    return mapping


def netlist_name(netlist, cell, name, schematic=None):
    """The netlist's name of one schematic device of a cell."""
    schematic = schematic if schematic is not None else Path(f"cells/{cell}.sp").read_text()
    mapping = device_map(schematic, netlist, cell)
    if name not in mapping:
        raise MeasurementError(f"the netlist of {cell} has no device on the nets of {name}")
    return mapping[name]


def instances(deck):
    """Top-level instance name of the deck to its subcircuit name."""
    found = {}
    for words in subcircuits(".subckt top\n" + deck + "\n.ends\n")["top"]:
        plain = [word for word in words[1:] if "=" not in word]
        if plain:
            found[words[0]] = plain[-1]
    return found


def translate(deck, maps):
    """The deck with each probe @k.xinstance.xdevice. taken to the netlist's device."""
    placed = instances(deck)

    def swap(match):
        kind, instance, device = match[1], match[2].lower(), match[3].lower()
        mapping = maps.get(placed.get(instance))
        if mapping is None:
            return match[0]
        if device not in mapping:
            raise MeasurementError(f"probe {match[0]} names no device that the netlist has on the same nets")
        return f"@{kind}.{match[2]}.{mapping[device]}."

    return _PROBE.sub(swap, deck)


def for_netlist(deck, netlist, cells):
    """The deck with the probes into the named cells taken to the netlist's devices."""
    return translate(deck, {cell: device_map(Path(f"cells/{cell}.sp").read_text(), netlist, cell) for cell in cells})


def run(arguments):
    """Run a deck, with its probes taken to the netlist, as run.sp in the run folder."""
    if len(arguments) < 2:
        raise MeasurementError("usage: python -m wastherm.probes DECK CELL [CELL ...]")
    deck = Path(arguments[0])
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such deck")
    corner = Corner()
    return figures(simulate(corner, "run", for_netlist(deck_lines(deck), corner.netlist.read_text(), arguments[1:])))


def main(arguments=sys.argv[1:]):
    return report(lambda: run(arguments))


if __name__ == "__main__":
    sys.exit(main())

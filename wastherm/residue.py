# =============================================================================
# residue.py  Integrator state of the transistors against the model
# =============================================================================

import math

from .waveform import MeasurementError, crossings, value_at

# Phase 1 is read this long before the rising clk edge that ends it, after
# the output has settled and before the clock generator opens any switch.
BEFORE_EDGE = 50e-9


def phase1_states(time, clock, out, vcm, release, cycles, supply, before=BEFORE_EDGE):
    """out less vcm at the end of the phase 1 after each of the first transfers, in volts.

    release is the fall of int_rst, shortly after the rising clk edge that
    starts the first transfer, as for the transfer bits. Transfer k ends at
    the fall of clk, and its state is read just before rising edge k + 1.
    """
    outs = phase1_levels(time, clock, out, release, cycles, supply, before)
    references = phase1_levels(time, clock, vcm, release, cycles, supply, before)
    return [level - reference for level, reference in zip(outs, references)]


def phase1_levels(time, clock, wave, release, cycles, supply, before=BEFORE_EDGE):
    """A waveform at the end of the phase 1 after each of the first transfers."""
    edges = crossings(time, clock, supply / 2)
    if len(edges) < 2:
        raise MeasurementError("the clock has fewer than two rising edges")
    period = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))[(len(edges) - 1) // 2]
    if not 0 < before < period / 2:
        raise MeasurementError(f"the state must be read within phase 1, not {before:g} s before the edge")
    edges = [edge for edge in edges if edge >= release - period / 4]
    if len(edges) < cycles + 1:
        raise MeasurementError(f"only {len(edges)} rising clock edges after the reset release, {cycles + 1} needed")
    return [value_at(time, wave, edge - before) for edge in edges[1:cycles + 1]]


def residue(measured, modelled):
    """(index, difference) of the transfer where the measured state lies farthest from the model's."""
    if not measured or len(measured) != len(modelled):
        raise MeasurementError(f"{len(measured)} measured and {len(modelled)} modelled states; equal and non-zero needed")
    differences = [a - b for a, b in zip(measured, modelled)]
    if not all(map(math.isfinite, differences)):
        raise MeasurementError("a state is not a finite number")
    index = max(range(len(differences)), key=lambda at: abs(differences[at]))
    return index, differences[index]

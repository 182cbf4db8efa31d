# =============================================================================
# integrator.py  Integrator state at the end of each phase 1
# =============================================================================

from .waveform import MeasurementError, crossings, value_at

# Read before the rising clk edge that ends phase 1, ahead of the clock
# generator's delay, so that no switch has moved yet.
READ_BEFORE = 50e-9


def phase_one_states(time, clock, out, vcm, release, cycles, supply, before=READ_BEFORE):
    """v(out) - v(vcm) at the end of the phase 1 before each of cycles + 1 rising clk edges.

    The first edge is the one just before the reset release, so the first
    state is the reset state and state k the one that transfer k leaves.
    """
    if not len(time) == len(clock) == len(out) == len(vcm):
        raise MeasurementError("time, clk, out and vcm must be equally long")
    edges = crossings(time, clock, supply / 2)
    if len(edges) < 2:
        raise MeasurementError("the clock has fewer than two rising edges")
    period = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))[(len(edges) - 1) // 2]
    if not 0 < before < period / 4:
        raise MeasurementError(f"a read {before:g} s before the edge does not lie in the end of phase 1")
    edges = [edge for edge in edges if edge >= release - period / 4]
    if len(edges) < cycles + 1:
        raise MeasurementError(f"only {len(edges)} rising clock edges after the reset release, {cycles + 1} needed")
    if edges[0] > release:
        raise MeasurementError(f"no rising clock edge just before the reset release at {release:g} s")
    states = []
    for edge in edges[:cycles + 1]:
        when = edge - before
        states.append(value_at(time, out, when) - value_at(time, vcm, when))
    return states


def states_line(states):
    """The states in millivolts as one list line of the log."""
    return "integrator_states_mv: [" + ", ".join(f"{state * 1e3:.4f}" for state in states) + "]"

# =============================================================================
# reading.py  Trimmed reading of the model over 0 to 85 °C
# =============================================================================

import sys

from .count import ones
from .model import describe, run_conversions
from .parameters import block_runs
from .powerup import Corner
from .trim import two_point_trim, worst_error
from .waveform import report

CYCLES = 1024

# The reading error is a sawtooth with a period of one count, about 0.7 C.
# Between two count steps it falls by 1 C for every degree, so the grid reads
# the worst error low by at most its step. A 5 C grid sampled the sawtooth at
# arbitrary phases.
STEP = 0.25
GRID = [index * STEP for index in range(round(85 / STEP) + 1)]


def conversions(runs, core, temperatures=GRID, cycles=CYCLES):
    """(temperature, ones count) of a full model conversion at each temperature, in one run of the model."""
    temperatures = list(temperatures)
    results = run_conversions([(runs.parameters(temperature, core), temperature) for temperature in temperatures],
                              cycles)
    return [(temperature, ones(bits, cycles)) for temperature, (bits, _) in zip(temperatures, results)]


def write_table(path, points, trim):
    lines = ["temperature_c,count,reading_c,error_c"]
    for temperature, count in points:
        reading = trim.reading(count)
        lines.append(f"{temperature:g},{count:g},{reading:.4f},{reading - temperature:.4f}")
    path.write_text("\n".join(lines) + "\n")


def figures():
    corner = Corner()
    runs, _ = block_runs(corner)
    core = runs.core()
    found = list(describe(runs.parameters(corner.temp, core)).items())
    found += [("vbe_residual_mv", core.vbe_residual * 1e3), ("dvbe_residual_mv", core.dvbe_residual * 1e3)]

    points = conversions(runs, core)
    trim = two_point_trim(points)
    worst = worst_error(trim, points)
    write_table(corner.folder / "trim.csv", points, trim)
    return found + [("count_0c", points[0][1]), ("count_85c", points[-1][1]), ("step_c", trim.slope),
                    ("worst_at_c", worst.temperature), ("error_signed_c", worst.error), ("error_c", abs(worst.error))]


def main():
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# theta.py  Split factor of the flat split-collector core
# =============================================================================

import sys

from .waveform import MeasurementError, read_values, report, run_folder


def split_factor(beta_a, beta_b, beta_4, mirror_ratio=1.0, reference_gain=1.0):
    """theta that makes IC_a / IC_b equal M exactly.

    b (reference_gain) is the mirror's output into CB over its reference
    current, and each beta is taken at its own device's current density:
        b (1 - theta) = (M + M/beta_a + 1/beta_b) / (beta_4 (M/beta_a + 1/beta_b))
    """
    if min(beta_a, beta_b, beta_4) <= 0 or mirror_ratio <= 0 or reference_gain <= 0:
        raise MeasurementError("betas, M and b must be positive")
    loss = mirror_ratio / beta_a + 1 / beta_b
    return 1 - (mirror_ratio + loss) / (reference_gain * beta_4 * loss)


def figures():
    """theta of the beta bench's run, with M = b = 1 as in the core."""
    found = read_values(run_folder() / "run.log", ["beta_a", "beta_b", "beta_4"])
    return [("theta", split_factor(found["beta_a"], found["beta_b"], found["beta_4"]))]


def main():
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# ratio.py  Collector-current ratio error of the PTAT core
# =============================================================================

import sys

from .waveform import MeasurementError, read_values, report, run_folder


def ratio_error_pct(collector_a, collector_b, mirror_ratio=1.0):
    """Deviation of IC_a / IC_b from the mirror ratio M, in percent of M."""
    if collector_a <= 0 or collector_b <= 0:
        raise MeasurementError(f"collector currents {collector_a:g} A and {collector_b:g} A must be positive")
    return 100.0 * abs(collector_a / collector_b - mirror_ratio) / mirror_ratio


def improvement(uncompensated_pct, compensated_pct):
    """How many times smaller the compensated ratio error is than the one at theta = 0."""
    if uncompensated_pct < 0 or compensated_pct < 0:
        raise MeasurementError("ratio errors are magnitudes and cannot be negative")
    if compensated_pct == 0:
        raise MeasurementError("the compensated error is exactly zero, which no simulation gives; check the probes")
    return uncompensated_pct / compensated_pct


def figures():
    names = ["ic_a", "ic_b", "ic_a_theta0", "ic_b_theta0"]
    found = read_values(run_folder() / "run.log", names)
    compensated = ratio_error_pct(found["ic_a"], found["ic_b"])
    uncompensated = ratio_error_pct(found["ic_a_theta0"], found["ic_b_theta0"])
    return [("error_pct", compensated), ("error_theta0_pct", uncompensated),
            ("improvement", improvement(uncompensated, compensated))]


def main():
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())

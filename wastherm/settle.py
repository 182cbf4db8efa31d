# =============================================================================
# settle.py  Settling time of the PTAT current after power-up
# =============================================================================

import argparse
import sys

from .waveform import CircuitFailed, MeasurementError, read_wrdata, report, run_folder

# Live core
# A core that never started leaks femtoamperes and settles at once, so a
# settling time alone passes it. Qb carries 170, 206 and 273 nA at the end of
# the startup bench at ss_cold, tt and ff_hot, with VBE of 0.668, 0.624 and
# 0.533 V (extracted core). The window leaves room for mismatch and the
# crossings on either side, and a core stuck far off its design point fails.
CURRENT_WINDOW = (100e-9, 1e-6)
VBE_MIN = 0.4


def settling_time(time, values, tolerance=0.01, tail=0.05):
    """Time after which the waveform stays within tolerance of its final value.

    The final value is the mean of the last share 'tail' of the record, which
    must itself lie within the band, or the record is too short to tell.
    """
    if len(time) != len(values) or len(time) < 2:
        raise MeasurementError("time and values must be equally long, with two samples or more")
    last = [value for when, value in zip(time, values) if when >= time[-1] - tail * (time[-1] - time[0])]
    final = sum(last) / len(last)
    if final == 0:
        raise MeasurementError("the final value is zero, so the circuit never started")
    band = abs(final) * tolerance
    if any(abs(value - final) > band for value in last):
        raise MeasurementError("the waveform is still moving at the end of the record")
    for index in range(len(time) - 1, -1, -1):
        if abs(values[index] - final) > band:
            if index == len(time) - 1:
                raise MeasurementError("the waveform ends outside its band")
            before, after = values[index] - final, values[index + 1] - final
            edge = band if before > 0 else -band
            share = (before - edge) / (before - after)
            return time[index] + share * (time[index + 1] - time[index])
    return time[0]


def check_started(current, vbe):
    """Fail unless Qb's final current and VBE are those of a started core."""
    low, high = CURRENT_WINDOW
    if not current >= low:
        raise CircuitFailed(f"Qb ends at {current * 1e9:.4g} nA, below {low * 1e9:g} nA, so the core has not started")
    if not current <= high:
        raise CircuitFailed(f"Qb ends at {current * 1e9:.4g} nA, above {high * 1e9:g} nA, "
                               "so the core is far off its design point")
    if not vbe > VBE_MIN:
        raise CircuitFailed(f"VBE ends at {vbe:.4g} V, not above {VBE_MIN:g} V, so Qb does not conduct")


def power_up_time(time, current, vbe, tolerance=0.01):
    """Settling time of Qb's current, from a record that ends with the core started."""
    if len(vbe) != len(time):
        raise MeasurementError("time and VBE must be equally long")
    check_started(current[-1], vbe[-1])
    return settling_time(time, current, tolerance)


def ramp_end(time, supply, tolerance=1e-5):
    """First instant at which the supply reaches its final value, the last sample's."""
    if len(time) != len(supply) or len(time) < 2:
        raise MeasurementError("time and supply must be equally long, with two samples or more")
    final = supply[-1]
    if final <= 0:
        raise MeasurementError("the supply ends at or below zero")
    return next(when for when, value in zip(time, supply) if value >= final * (1 - tolerance))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print settle_us of a PTAT current record.")
    parser.add_argument("data", help="wrdata file of Qb's current and VBE, relative to SIGNOFF_DIR")
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--supply", action="store_true",
                        help="the file holds the supply source as a third vector; also print the time from the end of its ramp")
    arguments = parser.parse_args(argv)

    def figures():
        names = ["current", "vbe", "supply"] if arguments.supply else ["current", "vbe"]
        time, columns = read_wrdata(run_folder() / arguments.data, names)
        settle = power_up_time(time, columns["current"], columns["vbe"], arguments.tolerance)
        found = [("settle_us", settle * 1e6)]
        if arguments.supply:
            # A current already inside its band when the ramp ends has waited
            # zero time for it.
            end = ramp_end(time, columns["supply"])
            found += [("ramp_end_us", end * 1e6), ("after_ramp_us", max(0.0, settle - end) * 1e6)]
        return found

    return report(figures, ["settle_us", "ramp_end_us", "after_ramp_us"] if arguments.supply else ["settle_us"])


if __name__ == "__main__":
    sys.exit(main())

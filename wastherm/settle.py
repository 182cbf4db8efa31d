# =============================================================================
# settle.py  Settling time of the PTAT current after power-up
# =============================================================================

import argparse
import sys

from .waveform import MeasurementError, read_wrdata, report, run_folder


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print settle_us of a PTAT current record.")
    parser.add_argument("data", help="wrdata file of one vector, relative to SIGNOFF_DIR")
    parser.add_argument("--tolerance", type=float, default=0.01)
    arguments = parser.parse_args(argv)

    def figures():
        time, columns = read_wrdata(run_folder() / arguments.data, ["current"])
        return [("settle_us", settling_time(time, columns["current"], arguments.tolerance) * 1e6)]

    return report(figures)


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# trim.py  Two-point trim from count to temperature
# =============================================================================

import math
from dataclasses import dataclass
from typing import NamedTuple

from .waveform import MeasurementError, finite, finite_rows

TRIM_TEMPERATURES = (10.0, 75.0)

# ones count of a conversion whose every cycle integrates VBE
FULL_SCALE = 1024

# a sweep point counts as a trim point within this many degrees
MATCH = 1e-6


@dataclass(frozen=True)
class Trim:
    """Straight line from a count to °C.

    The count is the ones count of a conversion or its fraction of the
    cycles, and full_scale is the count of a conversion of ones alone (1024,
    or 1 for a fraction). Readings must use the same kind of count as the
    trim.
    """

    slope: float
    offset: float
    full_scale: float = FULL_SCALE

    def reading(self, count):
        """Temperature in °C that the line gives for a count."""
        return self.offset + self.slope * checked_count(count, self.full_scale)


def checked_count(count, full_scale=FULL_SCALE):
    """The count, refused where a conversion cannot give it."""
    count = finite(count, "the count")
    if not 0 <= count <= full_scale:
        raise MeasurementError(f"a count of {count:g} lies outside the conversion's range of 0 to {full_scale:g}")
    return count


class Worst(NamedTuple):
    error: float
    temperature: float


def two_point_trim(points, temperatures=TRIM_TEMPERATURES, full_scale=FULL_SCALE):
    """The line through the counts at the two trim temperatures.

    points holds (temperature in °C, count) pairs in any order. It can be a
    whole sweep, from which the points at the trim temperatures are taken.
    """
    rows = sorted(finite_rows(points, 2, "a trim point"))
    low, high = sorted(finite_rows([temperatures], 2, "the trim temperatures")[0])
    if high - low <= 2 * MATCH:
        raise MeasurementError(f"the trim temperatures {low:g} and {high:g} °C do not differ")
    full_scale = finite(full_scale, "the full-scale count")
    if full_scale <= 0:
        raise MeasurementError(f"a full-scale count of {full_scale:g} leaves no range to convert in")
    count_low, count_high = (checked_count(_count_at(rows, temperature), full_scale) for temperature in (low, high))

    # The count of a PTAT loop rises with temperature, so a flat or falling
    # pair means swapped or stale conversions, not a sensor to trim.
    if count_high == count_low:
        raise MeasurementError(f"the counts at {low:g} and {high:g} °C are both {count_low:g}, so the trim has no slope")
    if count_high < count_low:
        raise MeasurementError(f"the count falls from {count_low:g} at {low:g} °C to {count_high:g} at {high:g} °C")

    slope = (high - low) / (count_high - count_low)
    return Trim(slope, low - slope * count_low, full_scale)


def _count_at(rows, temperature):
    counts = {count for when, count in rows if math.isclose(when, temperature, rel_tol=0, abs_tol=MATCH)}
    if not counts:
        raise MeasurementError(f"no count at the trim temperature {temperature:g} °C")
    if len(counts) > 1:
        raise MeasurementError(f"{len(counts)} different counts at the trim temperature {temperature:g} °C")
    return counts.pop()


def worst_error(trim, points):
    """The reading error of largest magnitude over (temperature, count) points.

    The error is the reading less the true temperature and keeps its sign.
    Of equal magnitudes the one at the lowest temperature is given, so the
    order of the points never changes the answer.
    """
    rows = sorted(finite_rows(points, 2, "a reading point"))
    if not rows:
        raise MeasurementError("no reading points, so there is no worst error")
    errors = [Worst(trim.reading(count) - temperature, temperature) for temperature, count in rows]
    return max(errors, key=lambda worst: abs(worst.error))

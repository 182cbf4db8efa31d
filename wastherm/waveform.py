# =============================================================================
# waveform.py  Waveform and log readers for ngspice output
# =============================================================================

import math
import numbers
import os
import re
import subprocess
import sys
from pathlib import Path


class MeasurementError(ValueError):
    pass


class CircuitFailed(MeasurementError):
    """The circuit did not do what its figures measure, so they have no value.

    A bench that meets one prints each of its figures as nan, which fails
    every row on them, where a measurement error stops the bench as one that
    could not run.
    """


def finite(value, what):
    """value as a float; a bool, text, None, NaN or infinity is a measurement error."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{what} is {value!r}, not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {value}, not a finite number")
    return float(value)


def finite_rows(rows, width, what):
    """rows as tuples of exactly width finite floats each."""
    try:
        rows = [tuple(row) for row in rows]
    except TypeError:
        raise MeasurementError(f"{what}: expected rows of {width} numbers, got {rows!r}") from None
    for row in rows:
        if len(row) != width:
            raise MeasurementError(f"{what}: {row!r} holds {len(row)} values, expected {width}")
    return [tuple(finite(value, what) for value in row) for row in rows]


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, which holds a time and a value column for each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    time, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)} for {', '.join(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        time.append(values[0])
        for column, value in zip(columns, values[1::2]):
            column.append(value)
    if len(time) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, dict(zip(names, columns))


_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def figures(log_text):
    """Every 'name = number' line of a log, in order."""
    found = [(name.lower(), float(value)) for name, value in _FIGURE.findall(log_text)]
    if not found:
        raise MeasurementError("the bench printed no figures")
    return found


def read_values(path, names):
    """The last value printed as 'name = number' for each of names in a log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    return parse_values(path.read_text(errors="replace"), names, str(path))


def parse_values(text, names, source="the log"):
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{source}: {match[1]} is '{match[2]}', not a number") from None
    if missing := [name for name in names if name not in found]:
        raise MeasurementError(f"{source}: no value printed for {', '.join(missing)}")
    return found


def read_raw_last(path):
    """Every vector's last value in an ASCII raw file of one real analysis."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: not an ASCII raw file") from None
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) < count + 1 or len(numbers) % (count + 1):
        raise MeasurementError(f"{path}: the values do not fill whole points of {count} vectors")
    last = numbers[-count:]
    try:
        return {name.lower(): float(value) for name, value in zip(names, last)}
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a real number") from None


def value_at(time, values, when):
    """Linear interpolation of a waveform at one instant inside it."""
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising=True):
    """Instants at which a waveform crosses a level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def run_folder():
    """The folder of the signoff run that called a post step."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def report(figures, names=()):
    """Print figures for signoff, or the error that stopped them; return the exit code.

    A simulation that times out or a file that cannot be read stops the
    figures as a measurement error does. A circuit that failed prints each
    of names as nan, with the reason as a note.
    """
    try:
        lines = [f"{name} = {value:.6g}" for name, value in figures()]
    except CircuitFailed as failure:
        if not names:
            print(f"error: {failure}", file=sys.stderr)
            return 1
        print(f"note: {failure}", file=sys.stderr)
        print("\n".join(f"{name} = nan" for name in names))
        return 0
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0

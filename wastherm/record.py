# =============================================================================
# record.py  Text records of the sweeps and the noise estimate
# =============================================================================
#
# The verdict of every row is signoff's own, copied from the lines that
# 'signoff sim' prints. This module only lays them out and, for the mismatch
# sweep, takes the mean and sigma of the figures that each sample printed.
# The noise record lists what the noise bench printed, with units.

import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from .waveform import MeasurementError

BLOCKS = {
    "ratio":             "core",
    "startup":           "core",
    "supply":            "core",
    "core_loop":         "core",
    "beta":              "core",
    "startup_mismatch":  "core",
    "supply_ramp":       "core",
    "ota_loop":          "OTA with front end",
    "ota_offset":        "OTA with front end",
    "comparator":        "comparator",
    "comparator_offset": "comparator",
    "clockgen":          "clock generator",
}

# Figures of the noise bench, in the order of the record
NOISE = [
    ("vbe_v",             "V",          "VBE of Qb at the operating point"),
    ("dvbe_v",            "V",          "ΔVBE at E1 at the operating point"),
    ("cu_ff",             "fF",         "C_u, one cap_cmim unit at this corner"),
    ("alpha",             "",           "α, ΔVBE capacitor over C_u"),
    ("dvbe_band_mhz",     "MHz",        "end of the wide band on ΔVBE, 1/(4·R_on·α·C_u)"),
    ("dvbe_noise_uv",     "µV rms",     "ΔVBE noise, 48.8 Hz to the end of its wide band"),
    ("dvbe_noise_low_uv", "µV rms",     "ΔVBE noise, 1 to 48.8 Hz"),
    ("vbe_band_mhz",      "MHz",        "end of the wide band on VBE, 1/(4·R_on·C_u)"),
    ("vbe_noise_uv",      "µV rms",     "VBE noise, 48.8 Hz to the end of its wide band"),
    ("vbe_noise_low_uv",  "µV rms",     "VBE noise, 1 to 48.8 Hz"),
    ("ota_noise_uv",      "µV rms",     "OTA noise at the summing node, 48.8 Hz to the end of the VBE wide band"),
    ("ota_noise_low_uv",  "µV rms",     "OTA noise at the summing node, 1 to 48.8 Hz"),
    ("ktc_dvbe_uv",       "µV rms",     "kT/C of one sampling of α·C_u"),
    ("ktc_vbe_uv",        "µV rms",     "kT/C of one sampling of C_u"),
    ("counts_per_kelvin", "",           "count slope of a 1024-cycle conversion"),
    ("ota_count_noise",   "counts rms", "the OTA's share of the count noise"),
    ("count_noise",       "counts rms", "estimated noise of a 1024-cycle count"),
    ("reading_noise_c",   "°C rms",     "estimated noise of one reading"),
]

_ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
_PRINTED = re.compile(r"^[a-z_]+ [a-z_]+[^:]*: ")
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def load_config(path, seen=None):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise MeasurementError(f"{path} includes itself")
    seen.add(path.resolve())
    if not path.is_file():
        raise MeasurementError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    rows = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(load_config(name, seen))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def row_lines(text, source):
    """(row, status, detail) of every 'row' line that signoff sim printed."""
    found = []
    for line in text.splitlines():
        if line.startswith("row "):
            match = _ROW.match(line)
            if not match:
                raise MeasurementError(f"{source}: unreadable row line '{line}'")
            found.append(match.groups())
    if not found:
        raise MeasurementError(f"{source}: no row lines, so signoff sim judged nothing")
    if "Not a sign-off." not in text:
        raise MeasurementError(f"{source}: signoff sim did not finish")
    return found


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    return path.read_text(errors="replace")


def sample_figures(folder, names):
    """Each sample's printed figures, from the logs in its run folder."""
    folder = Path(folder)
    samples = sorted(folder.glob("*sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise MeasurementError(f"{folder}: no sample folders")
    found = {name: [] for name in names}
    failed = []
    for sample in samples:
        values = {}
        for log in ("run.log", "post.log", "command.log"):
            if (sample / log).is_file():
                for line in (sample / log).read_text(errors="replace").splitlines():
                    match = _FIGURE.match(line)
                    if match and match[1].lower() in names:
                        values[match[1].lower()] = float(match[2])
        if missing := [name for name in names if name not in values]:
            failed.append(f"{sample.name} printed no {', '.join(missing)}")
        for name, value in values.items():
            if math.isfinite(value):
                found[name].append(value)
    return found, failed


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def table(header, rows):
    """A plain text table with columns padded to their widest entry."""
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header, ["-" * width for width in widths]] + rows]
    return "\n".join(lines)


def banner(title, command, generated_first=False):
    generated = f"Generated by '{command}' (python -m wastherm.record); do not edit by hand."
    return f"{generated}\n{title}\n" if generated_first else f"{title}\n{generated}\n"


def bench_of(row, rows):
    figure = rows.get(row, {}).get("figure", "")
    if "." not in figure:
        raise MeasurementError(f"row {row} is not in the configuration, or its figure names no bench")
    return figure.split(".", 1)[0]


def held_here(row, rows, corner):
    corners = rows[row].get("corners")
    return corners is None or corner in corners


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def crossings(config, logs, notes):
    """Rows of each crossing, from one signoff sim log a crossing (LABEL=PATH)."""
    rows = load_config(config)
    lines, printed, unmet = [], [], 0
    for label, path in logs:
        crossing = label.split("/")[-1]
        text = read_log(path)
        printed += [line for line in text.splitlines() if _PRINTED.match(line)]
        for row, status, detail in row_lines(text, path):
            bench = bench_of(row, rows)
            note = "" if held_here(row, rows, crossing) else "held at " + ", ".join(rows[row]["corners"]) + " only"
            if not status.startswith("met") and not note:
                unmet += 1
            lines.append([BLOCKS.get(bench, bench), bench, crossing, row, status, note, detail])
    body = table(["Block", "Bench", "Crossing", "Row", "Status", "Note", "Figures"], lines)
    body += "\n\n" + "".join(f"{note}\n" for note in notes)
    body += "\nFigures printed by each run:\n\n" + "\n".join(printed) + "\n"
    return body, unmet


def ramps(logs):
    """Start-up after each supply ramp, one signoff sim log a case (CORNER/RAMP=PATH)."""
    lines, unmet = [], 0
    for label, path in logs:
        corner, ramp = label.split("/")
        text = read_log(path)
        for row, status, detail in row_lines(text, path):
            if not status.startswith("met"):
                unmet += 1
            figures = re.search(r"^supply_ramp [^:]*: (.*)$", text, re.M)
            lines.append([ramp, corner, status, figures[1] if figures else detail])
    return table(["Ramp", "Corner", "Status (after_ramp_us at most 200)", "Figures"], lines), unmet


def worst_value(values, low=None, high=None):
    """The value nearest to or farthest beyond the limits, or farthest from the mean where there are none."""
    if low is None and high is None:
        mean = statistics.fmean(values)
        return max(values, key=lambda value: abs(value - mean))
    margins = [value - low for value in values] if high is None else [high - value for value in values] \
        if low is None else [min(value - low, high - value) for value in values]
    return values[min(range(len(values)), key=margins.__getitem__)]


def mismatch(config, log, folder, extra):
    """Mean, sigma and worst case of each sampled row, and of extra figures (BENCH.NAME)."""
    rows = load_config(config)
    text = read_log(log)
    lines, failures, unmet = [], [], 0
    verdicts = {row: (status, detail) for row, status, detail in row_lines(text, log)}
    figures = [(row, rows[row]["figure"]) for row in verdicts] + [(None, figure) for figure in extra]
    for row, figure in figures:
        bench, name = figure.split(".", 1)
        values, failed = sample_figures(Path(folder) / bench, [name])
        values = values[name]
        failures += [f"{bench}: {line}" for line in failed]
        if row is not None:
            status = verdicts[row][0]
            unmet += not status.startswith("met")
            limit = ", ".join(f"{key} {rows[row][key]}" for key in ("min", "max") if key in rows[row])
        else:
            status, limit = "no limit", ""
        if len(values) < 2:
            raise MeasurementError(f"{figure}: fewer than two samples gave a value")
        mean = statistics.fmean(values)
        worst = worst_value(values, rows[row].get("min") if row else None, rows[row].get("max") if row else None)
        lines.append([figure, row or "", len(values), f"{mean:.5g}", f"{statistics.stdev(values):.4g}",
                      f"{min(values):.5g}", f"{max(values):.5g}", f"{worst:.5g}", limit, status])
    body = table(["Figure", "Row", "Samples", "Mean", "Sigma", "Least", "Greatest", "Worst", "Limit", "Status"], lines)
    if failures:
        body += "\n\nSamples that gave no value:\n" + "\n".join(f"  {line}" for line in failures)
    return body + "\n", unmet + len(failures)


def noise(logs):
    """The noise bench's figures at each corner, one signoff sim log a corner (CORNER=PATH)."""
    lines = []
    for corner, path in logs:
        text = read_log(path)
        if "Not a sign-off." not in text:
            raise MeasurementError(f"{path}: signoff sim did not finish")
        found = re.search(rf"^noise {re.escape(corner)}: (.*)$", text, re.M)
        if not found:
            raise MeasurementError(f"{path}: no figures of the noise bench at {corner}")
        values = {}
        for pair in found[1].split(", "):
            name, equals, value = pair.partition("=")
            try:
                values[name] = float(value) if equals else None
            except ValueError:
                values[name] = None
        for name, unit, meaning in NOISE:
            if values.get(name) is None or not math.isfinite(values[name]):
                raise MeasurementError(f"{path}: the noise bench printed no number for {name} at {corner}")
            lines.append([corner, name, f"{values[name]:.5g}", unit, meaning])
    return table(["Corner", "Figure", "Value", "Unit", "Meaning"], lines) + "\n"


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def labelled(words):
    pairs = []
    for word in words:
        if "=" not in word:
            raise MeasurementError(f"'{word}' is not LABEL=PATH")
        label, path = word.split("=", 1)
        pairs.append((label, path))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the text record of a sweep.")
    parser.add_argument("kind", choices=["crossings", "ramps", "mismatch", "noise"])
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="the make target that runs the sweep")
    parser.add_argument("--config")
    parser.add_argument("--folder", help="signoff sim run folder of the mismatch sweep (its spec/)")
    parser.add_argument("--figure", action="append", default=[], help="extra BENCH.NAME for the mismatch sweep")
    parser.add_argument("--note", action="append", default=[])
    parser.add_argument("logs", nargs="+", help="LABEL=PATH of signoff sim logs")
    arguments = parser.parse_args(argv)
    try:
        logs = labelled(arguments.logs)
        if arguments.kind == "crossings":
            body, unmet = crossings(arguments.config, logs, arguments.note)
        elif arguments.kind == "ramps":
            body, unmet = ramps(logs)
        elif arguments.kind == "noise":
            body, unmet = noise(logs), 0
        else:
            if len(logs) != 1 or not arguments.folder:
                raise MeasurementError("the mismatch record takes one log and --folder")
            body, unmet = mismatch(arguments.config, logs[0][1], arguments.folder, arguments.figure)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = banner(arguments.title, arguments.command, generated_first=arguments.kind == "noise") + "\n" + body
    if arguments.note and arguments.kind != "crossings":
        text += "\n" + "\n".join(arguments.note) + "\n"
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"{arguments.out}: {unmet} case(s) not met or not measured")
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main())

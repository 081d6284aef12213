"""Bench records: wrdata files, manifests and windows over them."""
import math
import os

import numpy as np


class MeasError(Exception):
    pass


# a whole record ends at its stop to within wrdata's printed digits
STOP_TOLERANCE = 1e-6


class Record:
    def __init__(self, path, scale, x, columns):
        self.path = path
        self.scale = scale
        self.x = x
        self.columns = columns

    def column(self, name, complex_values=False):
        key = name.lower()
        if key not in self.columns:
            known = ", ".join(self.columns) or "none"
            raise MeasError(f"{self.path}: no column {name} (columns: {known})")
        values = self.columns[key]
        if complex_values and not np.iscomplexobj(values):
            raise MeasError(f"{self.path}: column {name} is real, a complex pair was expected")
        if not complex_values and np.iscomplexobj(values):
            raise MeasError(f"{self.path}: column {name} is a complex pair, a real column was expected")
        return values

    def span(self):
        return self.x[0], self.x[-1]


def plain_number(text, where):
    try:
        number = float(text)
    except ValueError:
        raise MeasError(f"{where}: {text} is not a plain number") from None
    if not math.isfinite(number):
        raise MeasError(f"{where}: {text} is not finite")
    return number


def number_row(fields, width, where):
    """One row of a wrdata file, as finite numbers."""
    if len(fields) != width:
        raise MeasError(f"{where}: {len(fields)} fields, header has {width}")
    try:
        row = [float(field) for field in fields]
    except ValueError:
        raise MeasError(f"{where}: not a row of numbers") from None
    if not all(math.isfinite(value) for value in row):
        raise MeasError(f"{where}: value not finite")
    return row


def read_record(path, scale):
    if not os.path.isfile(path):
        raise MeasError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise MeasError(f"{path}: no header line of vector names")

    names = [name.lower() for name in lines[0].split()]
    if names[0] != scale:
        raise MeasError(f"{path}: first column is {names[0]}, expected {scale}")
    if len(names) < 2:
        raise MeasError(f"{path}: no vector besides {scale}")

    # A run that dies while writing leaves its last line without a newline, and possibly cut inside a number.
    if not text.endswith("\n"):
        raise MeasError(f"{path}: the last line is cut (no newline at the end)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        rows.append(number_row(fields, len(names), f"{path} line {number}"))
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two rows of data")
    data = np.array(rows)

    x = data[:, 0]
    if np.any(np.diff(x) < 0):
        raise MeasError(f"{path}: {scale} column decreases (more than one block of data?)")
    if scale == "frequency" and (x[0] <= 0 or np.any(np.diff(x) <= 0)):
        raise MeasError(f"{path}: frequency column is not positive and rising")

    # A complex vector is written as two adjacent columns under one name.
    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            values = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            values = data[:, index]
            index += 1
        if name in columns or name == scale:
            raise MeasError(f"{path}: vector {name} appears more than once")
        columns[name] = values
    return Record(path, scale, x, columns)


class Line:
    def __init__(self, manifest, number, fields):
        self.manifest = manifest
        self.number = number
        self.fields = fields

    def where(self):
        return f"{self.manifest.path} line {self.number}"

    def text(self, key):
        if key not in self.fields:
            raise MeasError(f"{self.where()}: no key {key}")
        return self.fields[key]

    def value(self, key):
        return plain_number(self.text(key), f"{self.where()}: {key}")

    def choice(self, key, allowed):
        text = self.text(key)
        if text not in allowed:
            raise MeasError(f"{self.where()}: {key}={text}, expected one of {', '.join(allowed)}")
        return text

    def record(self, key, scale):
        record = self.manifest.record(self.text(key), scale)
        stop = self.value("stop")
        if stop <= 0:
            raise MeasError(f"{self.where()}: stop={stop:g} is not positive")
        last = float(record.x[-1])
        if abs(last - stop) > STOP_TOLERANCE * stop:
            side = "short of" if last < stop else "past"
            raise MeasError(f"{record.path}: ends at {scale} {last:g}, {side} stop={stop:g} of {self.where()}")
        return record

    def label(self, *keys):
        return " ".join(f"{key}={self.fields[key]}" for key in keys if key in self.fields)


class Manifest:
    def __init__(self, directory, bench):
        self.directory = directory
        self.bench = bench
        self.path = os.path.join(directory, f"{bench}.manifest")
        self.records = {}
        if not os.path.isfile(self.path):
            raise MeasError(f"{self.path}: missing")
        with open(self.path) as handle:
            text = handle.read().splitlines()

        self.lines = []
        for number, line in enumerate(text, start=1):
            if not line.strip():
                continue
            fields = {}
            for field in line.split():
                key, equals, value = field.partition("=")
                if not equals or not key or not value:
                    raise MeasError(f"{self.path} line {number}: {field} is not key=value")
                if key in fields:
                    raise MeasError(f"{self.path} line {number}: key {key} given twice")
                fields[key] = value
            self.lines.append(Line(self, number, fields))
        if not self.lines:
            raise MeasError(f"{self.path}: no condition lines")

    def record(self, name, scale):
        path = os.path.join(self.directory, name)
        if path not in self.records:
            self.records[path] = read_record(path, scale)
        record = self.records[path]
        if record.scale != scale:
            raise MeasError(f"{path}: read as {record.scale}, needed as {scale}")
        return record


# Windows

def check_window(record, start, end, what):
    # wrdata prints ten significant digits and a uic transient may start its record a few tenths of a ns late.
    first, last = record.span()
    slack = 1e-5 * (last - first)
    if not end > start:
        raise MeasError(f"{record.path}: {what} window [{start:g}, {end:g}] is empty")
    if start < first - slack or end > last + slack:
        raise MeasError(
            f"{record.path}: {what} window [{start:g}, {end:g}] is not covered by the record [{first:g}, {last:g}]"
        )


def window(record, values, start, end, what):
    check_window(record, start, end, what)
    x = record.x
    first, last = record.span()
    start = max(start, first)
    end = min(end, last)
    inside = (x > start) & (x < end)
    times = np.concatenate(([start], x[inside], [end]))
    samples = np.concatenate(([np.interp(start, x, values)], values[inside], [np.interp(end, x, values)]))
    return times, samples


def mean(record, values, start, end, what):
    times, samples = window(record, values, start, end, what)
    return float(np.trapezoid(samples, times) / (times[-1] - times[0]))


def extreme(record, values, start, end, what, highest):
    _, samples = window(record, values, start, end, what)
    return float(samples.max() if highest else samples.min())


# Levels

RIPPLE_SHARE = 0.01
SETTLED_CYCLES = 5


class Level:
    """Mean of a window, with its peak-to-peak spread and the drift from its first half to its second."""

    def __init__(self, record, values, start, end, what):
        _, samples = window(record, values, start, end, what)
        middle = 0.5 * (start + end)
        self.what = what
        self.start = start
        self.end = end
        self.mean = mean(record, values, start, end, what)
        self.spread = float(samples.max() - samples.min())
        self.drift = mean(record, values, middle, end, what) - mean(record, values, start, middle, what)

    def ripple_problem(self, nominal, unit="V"):
        if self.spread > RIPPLE_SHARE * abs(nominal):
            return (
                f"{self.what} ripples by {self.spread:.4g} {unit} peak to peak, "
                f"more than 1% of nominal {nominal:.4g} {unit}"
            )
        return None

    def flatness_problems(self, band, unit="V"):
        # A final value that still moves or swings is not one that the output settled to.
        limit = 0.1 * band
        problems = []
        if self.spread > limit:
            problems.append(f"{self.what} spreads by {self.spread:.4g} {unit}, more than a tenth of the band ({limit:.4g} {unit})")
        if abs(self.drift) > limit:
            problems.append(f"{self.what} drifts by {self.drift:.4g} {unit}, more than a tenth of the band ({limit:.4g} {unit})")
        return problems


def check_outlasts(line, tau, event, event_name, start, what):
    # the margin only absorbs the decimal printing of the manifest's times
    if start - event < SETTLED_CYCLES * tau * (1 - 1e-9):
        raise MeasError(
            f"{line.where()}: {what} starts {(start - event) * 1e6:.4g} us after {event_name}, "
            f"less than {SETTLED_CYCLES} tau ({SETTLED_CYCLES * tau * 1e6:.4g} us)"
        )


def settle_time(record, values, start, end, target, band, hold, what):
    """Time from which values stay within band of target up to end, or None if they leave it after end - hold.

    An output that rings through the band leaves it up to the end; hold, the span over which the
    final value is averaged, keeps such a record from passing as settled just before the end.
    """
    times, samples = window(record, values, start, end, what)
    excess = np.abs(samples - target) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return times[0]
    last = outside[-1]
    if last == len(samples) - 1:
        return None
    fraction = excess[last] / (excess[last] - excess[last + 1])
    settled = float(times[last] + fraction * (times[last + 1] - times[last]))
    return None if settled > end - hold else settled


def at_frequency(record, values, frequency, what):
    first, last = record.span()
    if not first <= frequency <= last:
        raise MeasError(f"{record.path}: {what} at {frequency:g} Hz is outside the sweep [{first:g}, {last:g}]")
    return float(np.interp(np.log10(frequency), np.log10(record.x), values))


def within(value, nominal, share):
    return abs(value - nominal) <= share * abs(nominal)

"""Waveform files written by ngspice's wrdata with one time scale and vector names."""

import math
from pathlib import Path


class MeasurementError(Exception):
    """A waveform or figure that cannot be measured."""


class Waveform:
    def __init__(self, columns):
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise MeasurementError(f"vector {name} is missing") from None

    @property
    def time(self):
        return self["time"]

    def at(self, name, when):
        """Linear interpolation of a vector at a time inside the record."""
        time, values = self.time, self[name]
        if not time[0] <= when <= time[-1]:
            raise MeasurementError(f"{when:g} s lies outside the record")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        span = time[high] - time[low]
        if span <= 0:
            return values[low]
        share = (when - time[low]) / span
        return values[low] + share * (values[high] - values[low])

    def crossings(self, name, level, direction, start=None, stop=None):
        """Times where a vector crosses a level, rising (+1) or falling (-1)."""
        if direction not in (1, -1):
            raise ValueError("direction is +1 or -1")
        time, values = self.time, self[name]
        found = []
        for index in range(1, len(time)):
            if start is not None and time[index] < start:
                continue
            if stop is not None and time[index - 1] > stop:
                break
            before = (values[index - 1] - level) * direction
            after = (values[index] - level) * direction
            if before < 0 <= after:
                share = -before / (after - before)
                found.append(time[index - 1] + share * (time[index] - time[index - 1]))
        return found

    def first_crossing(self, name, level, direction, start=None, stop=None):
        found = self.crossings(name, level, direction, start, stop)
        if not found:
            sense = "rising" if direction > 0 else "falling"
            raise MeasurementError(f"{name} never crosses {level:g} {sense}")
        return found[0]

    def average(self, name, start, stop):
        """Time average of a vector between two times, by the trapezoid rule."""
        if stop <= start:
            raise MeasurementError("empty averaging interval")
        time, values = self.time, self[name]
        if start < time[0] or stop > time[-1]:
            raise MeasurementError("averaging interval outside the record")
        points = [(start, self.at(name, start))]
        points += [(t, v) for t, v in zip(time, values) if start < t < stop]
        points.append((stop, self.at(name, stop)))
        area = 0.0
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            area += 0.5 * (v0 + v1) * (t1 - t0)
        return area / (stop - start)


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    names = lines[0]
    if names[0] != "time":
        raise MeasurementError(f"{path} does not start with a time column")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number} has {len(fields)} fields, not {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number} is not numeric") from None
        if any(math.isnan(value) or math.isinf(value) for value in row):
            raise MeasurementError(f"{path}:{number} holds a NaN or an infinity")
        rows.append(row)
    time = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path} has time running backwards")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return Waveform(columns)


def read_values(path):
    """Read `name = number` lines that a deck printed to a file of its own."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, sep, text = line.partition("=")
        if not sep:
            raise MeasurementError(f"{path}:{number} is not a `name = number` line")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number} is not numeric") from None
        if math.isnan(value) or math.isinf(value):
            raise MeasurementError(f"{path}:{number} holds a NaN or an infinity")
        values[name.strip()] = value
    return values

"""Wave files and crossings."""

import csv
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


class Wave:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise MeasureError(f"{self.path}: no column {key}")
        return self.data[:, self.names.index(key)]

    @property
    def time(self):
        if self.names[0] != "time":
            raise MeasureError(f"{self.path}: first column is {self.names[0]}, not time")
        return self.data[:, 0]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wave(path):
    """Read a file written by ngspice's wrdata with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")

    # read vector names
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    names = [name.lower() for name in numbered[0][1]]
    if len(names) < 2 or any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: line {numbered[0][0]} is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: header repeats a vector name")

    # parse rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a field that is not a number")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)

    # check values and time order
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: {names[column]} is not finite in data row {row + 1}")
    if names[0] == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return Wave(path, names, data)


def crossings(time, value, level, edge="any"):
    """Times where value crosses level, by linear interpolation between samples.

    A rising crossing goes from below the level to at or above it, a falling
    one from above to at or below it."""
    before = value[:-1] - level
    after = value[1:] - level
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    if edge == "rise":
        hits = rising
    elif edge == "fall":
        hits = falling
    elif edge == "any":
        hits = rising | falling
    else:
        raise ValueError(f"unknown edge {edge}")
    index = np.nonzero(hits)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, when):
    """Value at a time, interpolated between samples; the time must lie inside the data."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e9:.4g} ns is outside the data ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    return float(np.interp(when, time, value))


def window(time, value, start, end):
    """Samples inside [start, end], with interpolated samples at both ends."""
    if not start < end:
        raise MeasureError(f"window {start * 1e9:.4g} to {end * 1e9:.4g} ns is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"window {start * 1e9:.4g} to {end * 1e9:.4g} ns is outside the data")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return times, values


def window_mean(time, value, start, end):
    """Time average over [start, end] by the trapezoid rule."""
    times, values = window(time, value, start, end)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (end - start))


def clock_edges(wave, vdd):
    """Rising 50% crossings of v(clk)."""
    return crossings(wave.time, wave["v(clk)"], vdd / 2, "rise")


def edge_near(edges, nominal, tolerance=2e-9):
    """The clock edge nearest a nominal time, and the edge after it (or 10 ns later)."""
    if len(edges) == 0:
        raise MeasureError("v(clk) has no rising crossing")
    nearest = edges[np.argmin(np.abs(edges - nominal))]
    if abs(nearest - nominal) > tolerance:
        raise MeasureError(f"no rising edge of v(clk) within {tolerance * 1e9:g} ns of {nominal * 1e9:g} ns")
    later = edges[edges > nearest]
    following = later[0] if len(later) else nearest + 10e-9
    return float(nearest), float(following)


def env_text(name):
    text = os.environ.get(name)
    if not text:
        raise MeasureError(f"environment variable {name} is not set")
    return text


def env_float(name):
    text = env_text(name)
    try:
        number = float(text)
    except ValueError:
        raise MeasureError(f"{name}={text} is not a number")
    if not math.isfinite(number):
        raise MeasureError(f"{name}={text} is not finite")
    return number


def run_file(name):
    """Path of a file in the run folder."""
    return os.path.join(env_text("SIGNOFF_DIR"), name)


def read_table(path, columns):
    """Rows of a CSV file with a header line, as dictionaries of text, with their line numbers."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    numbered = [(number, [field.strip() for field in fields]) for number, fields in enumerate(lines, 1)
                if any(field.strip() for field in fields)]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    header = [name.lower() for name in numbered[0][1]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: header lacks column {missing[0]}")
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        row = dict(zip(header, fields))
        row["line"] = number
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def field_float(path, row, name):
    try:
        number = float(row[name])
    except ValueError:
        raise MeasureError(f"{path}: line {row['line']}: {name} {row[name]!r} is not a number")
    if not math.isfinite(number):
        raise MeasureError(f"{path}: line {row['line']}: {name} is not finite")
    return number


def field_int(path, row, name, low, high):
    text = row[name]
    if not text.isdigit() or not low <= int(text) <= high:
        raise MeasureError(f"{path}: line {row['line']}: {name} {text!r} is not an integer from {low} to {high}")
    return int(text)


def main(name, measure):
    """Print the figures of a measurement, or a one-line reason and exit with 1."""
    try:
        figures = measure()
        for figure, number in figures:
            if not isinstance(number, int) and not math.isfinite(number):
                raise MeasureError(f"{figure} is not finite")
    except MeasureError as error:
        sys.stdout.flush()
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, number in figures:
        if isinstance(number, int):
            print(f"{figure} = {number}")
        else:
            print(f"{figure} = {number:.6g}")

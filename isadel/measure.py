"""Waveform measurements of the pump and detector benches"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class NoZero(MeasureError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as {name: array}"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a value that is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise on every line")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_schedule(path, names):
    """The 'name value' lines that a deck echoes, as {name: value}; every one of names must be there"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no schedule")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {number} is not 'name value'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds no number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def column(data, name):
    """A column found by its name without regard to case"""
    for key, values in data.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column '{name}' among {', '.join(data)}")


def integrate(time, values, start, stop):
    """Trapezoid integral of values over [start, stop], the ends interpolated"""
    if not start < stop:
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty")

    # Allow a femtosecond at either end, where a window's sum and ngspice's last time point can
    # differ in the last digit
    slack = 1e-15
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window [{start:g}, {stop:g}] leaves the data [{time[0]:g}, {time[-1]:g}]")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((t[1:] - t[:-1]) * (y[1:] + y[:-1]) / 2))


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated"""
    above = values > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in found:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        times.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return times


def pulses(time, values, level):
    """(rise, fall) of every whole high pulse, at level"""
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    found = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after:
            found.append((rise, after[0]))
    return found


def zero(points):
    """x at which y changes sign, interpolated in the bracket nearest to x = 0.

    points is a list of (x, y); raises NoZero when no neighbouring pair changes sign.
    """
    if len(points) < 2:
        raise MeasureError(f"a zero search needs two points or more, not {len(points)}")
    for x, y in points:
        if not (math.isfinite(x) and math.isfinite(y)):
            raise MeasureError(f"point ({x}, {y}) is not finite")
    ordered = sorted(points)
    if len({x for x, _ in ordered}) != len(ordered):
        raise MeasureError("two points share one x")

    # Take the brackets with a sign change, the one nearest to zero first
    brackets = []
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if y0 == 0:
            brackets.append((abs(x0), x0))
        elif y0 * y1 < 0:
            x = x0 - y0 * (x1 - x0) / (y1 - y0)
            brackets.append((abs(x), x))
    if ordered[-1][1] == 0:
        brackets.append((abs(ordered[-1][0]), ordered[-1][0]))
    if not brackets:
        span = f"[{ordered[0][0]:g}, {ordered[-1][0]:g}]"
        raise NoZero(f"no sign change over {span}: y runs from {ordered[0][1]:g} to {ordered[-1][1]:g}")
    return min(brackets)[1]


def skew_for(charge, current):
    """Skew that cancels a net charge per cycle, for a pump of differential current 2 x current"""
    if not current > 0:
        raise MeasureError(f"pump current {current:g} A is not positive")
    return -charge / (2 * current)


def worst(values):
    """The value of largest magnitude, with its sign"""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"value {value} is not finite")
    return max(values, key=abs)

"""Charge pump waveform figures"""

from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(up)", "v(dn)", "i(vsump)", "i(vsumn)")

# Pulse starts of benches/cp.sp in ns, 1 ns wide for UP and DN alone and 100 ps for both
SCHEDULE = {"up": (32.0, 42.0, 52.0), "dn": (62.0, 72.0, 82.0), "both": (92.0, 102.0, 112.0)}
WIDTH_NS = {"up": 1.0, "dn": 1.0, "both": 0.1}
IDLE_NS = (10.0, 30.0)
WINDOW_NS = (-2.0, 8.0)
FLAT_NS = (0.3, 0.8)
PERIOD_NS = 10.0


class CpDataError(Exception):
    pass


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked against COLUMNS"""
    path = Path(path)
    if not path.is_file():
        raise CpDataError(f"waveform file {path} not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise CpDataError(f"{path} is empty")
    header = lines[0].split()
    if tuple(name.lower() for name in header) != COLUMNS:
        raise CpDataError(f"{path}: columns {header} are not {list(COLUMNS)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(COLUMNS) for row in rows):
        raise CpDataError(f"{path}: expected at least two rows of {len(COLUMNS)} numbers")
    try:
        rows = np.array(rows, dtype=float)
    except ValueError as error:
        raise CpDataError(f"{path}: {error}") from None
    if not np.all(np.isfinite(rows)):
        raise CpDataError(f"{path}: holds a value that is not a finite number")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise CpDataError(f"{path}: time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(COLUMNS)}


def charge(time, current, start, stop):
    """Trapezoidal integral of current from start to stop (s), which must lie inside the data"""
    # Allow a femtosecond at either end, where ngspice's last time point and the window's sum differ
    # in the last digit
    slack = 1e-15
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise CpDataError(f"window {start:g} to {stop:g} s lies outside the waveform "
                          f"({time[0]:g} to {time[-1]:g} s)")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def worst(values):
    """The value of largest magnitude, with its sign"""
    values = list(values)
    if not values:
        raise CpDataError("no values to take the worst of")
    return max(values, key=abs)


def figures(data):
    """The figures that benches/cp.sp prints, taken again from its waveform"""
    time = data["time"]
    nano = 1e-9

    # Idle drift of each node
    idle = [edge * nano for edge in IDLE_NS]
    drift = {node: charge(time, data[f"i(vsum{node})"], *idle) / (idle[1] - idle[0]) for node in "pn"}

    # Mean charge of each kind of pulse, less the drift
    mean = {}
    flat = []
    for kind, starts in SCHEDULE.items():
        for node in "pn":
            current = data[f"i(vsum{node})"]
            charges = []
            for start in starts:
                begin, end = ((start + offset) * nano for offset in WINDOW_NS)
                charges.append(charge(time, current, begin, end) - drift[node] * (end - begin))
                if kind != "both":
                    low, high = ((start + offset) * nano for offset in FLAT_NS)
                    flat.append(abs(charge(time, current, low, high) / (high - low) - drift[node]))
            mean[kind, node] = float(np.mean(charges))

    icp = float(np.mean(flat))
    up = mean["up", "p"] - mean["up", "n"]
    down = mean["dn", "n"] - mean["dn", "p"]
    both = mean["both", "p"] - mean["both", "n"]
    return {
        "q_up_p_fc": 1e15 * mean["up", "p"], "q_up_n_fc": 1e15 * mean["up", "n"],
        "q_dn_p_fc": 1e15 * mean["dn", "p"], "q_dn_n_fc": 1e15 * mean["dn", "n"],
        "q_both_fc": 1e15 * both, "icp_ua": 1e6 * icp,
        "q_mismatch_pct": 200 * (up - down) / (up + down),
        "phase_err_ps": 1e12 * abs(both) / (2 * icp),
        "pair_err_ps": 1e12 * abs(drift["p"] - drift["n"]) * PERIOD_NS * nano / (2 * icp),
    }

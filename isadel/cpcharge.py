"""Charge pump waveform figures"""

import numpy as np

from . import measure

COLUMNS = ("time", "v(up)", "v(dn)", "i(vsump)", "i(vsumn)")

# Pulse starts of benches/cp.sp in ns, 1 ns wide for UP and DN alone and 100 ps for both
SCHEDULE = {"up": (32.0, 42.0, 52.0), "dn": (62.0, 72.0, 82.0), "both": (92.0, 102.0, 112.0)}
WIDTH_NS = {"up": 1.0, "dn": 1.0, "both": 0.1}
IDLE_NS = (10.0, 30.0)
WINDOW_NS = (-2.0, 8.0)
FLAT_NS = (0.3, 0.8)
PERIOD_NS = 10.0


class CpDataError(measure.MeasureError):
    pass


def read(path):
    """Columns of the bench's wrdata file, checked against COLUMNS"""
    try:
        data = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise CpDataError(str(error)) from None
    if tuple(name.lower() for name in data) != COLUMNS:
        raise CpDataError(f"{path}: columns {list(data)} are not {list(COLUMNS)}")
    return {name: values for name, values in zip(COLUMNS, data.values())}


def charge(time, current, start, stop):
    """Integral of current from start to stop (s), which must lie inside the data"""
    try:
        return measure.integrate(time, current, start, stop)
    except measure.MeasureError as error:
        raise CpDataError(str(error)) from None


def worst(values):
    """The value of largest magnitude, with its sign"""
    try:
        return measure.worst(values)
    except measure.MeasureError as error:
        raise CpDataError(str(error)) from None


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

"""Charge per pulse and the phase error it implies, from the cp bench's waveforms"""

import os
import sys
from pathlib import Path

import numpy as np

from isadel import measure

# Window of each pulse's charge, and the quiet stretch before it that gives the baseline
BEFORE = 0.5e-9
AFTER = 3e-9
QUIET = 2e-9
NAMES = ("supply", "period", "icp")


def overlaps(pulse, others):
    return any(rise < pulse[1] + 1e-9 and fall > pulse[0] - 1e-9 for rise, fall in others)


def charge(time, current, pulse):
    """Charge of one pulse above the mean current of the quiet stretch before it"""
    rise, fall = pulse
    baseline = measure.integrate(time, current, rise - BEFORE - QUIET, rise - BEFORE) / QUIET
    start, stop = rise - BEFORE, fall + AFTER
    return measure.integrate(time, current, start, stop) - baseline * (stop - start), baseline


def analyse(data, schedule):
    """Charges per pulse on each summing node, in coulombs, and the phase error they imply"""
    time = measure.column(data, "time")
    level = schedule["supply"] / 2
    up = measure.pulses(time, measure.column(data, "v(up)"), level)
    down = measure.pulses(time, measure.column(data, "v(dn)"), level)
    currents = {"p": measure.column(data, "i(vsump)"), "n": measure.column(data, "i(vsumn)")}

    # Sort the pulses into UP alone, DN alone and both together
    groups = {
        "up": [pulse for pulse in up if not overlaps(pulse, down)],
        "dn": [pulse for pulse in down if not overlaps(pulse, up)],
        "both": [pulse for pulse in up if overlaps(pulse, down)],
    }
    for name, found in groups.items():
        if not found:
            raise measure.MeasureError(f"no {name} pulse in the waveforms")

    # Charge per pulse on each node, averaged over the pulses of a group
    figures, quiet = {}, []
    for name, found in groups.items():
        for node, current in currents.items():
            measured = [charge(time, current, pulse) for pulse in found]
            figures[f"{name}_{node}"] = float(np.mean([value for value, _ in measured]))
            quiet += [(node, base) for _, base in measured]
        figures[f"{name}_width"] = float(np.mean([fall - rise for rise, fall in found]))

    # Differential charge of each group, and the pump current it shows
    for name in groups:
        figures[f"{name}_diff"] = figures[f"{name}_p"] - figures[f"{name}_n"]
    icp_up = figures["up_diff"] / (2 * figures["up_width"])
    icp_down = -figures["dn_diff"] / (2 * figures["dn_width"])
    if not (icp_up > 0 and icp_down > 0):
        raise measure.MeasureError(f"pump currents {icp_up:g} A (UP) and {icp_down:g} A (DN) are not both positive")
    figures["icp_up"], figures["icp_dn"] = icp_up, icp_down
    figures["mismatch"] = (icp_up - icp_down) / ((icp_up + icp_down) / 2)

    # Phase error: both high for the reset time, plus the quiet difference over a period
    quiet_diff = (np.mean([base for node, base in quiet if node == "p"])
                  - np.mean([base for node, base in quiet if node == "n"]))
    figures["quiet_diff"] = float(quiet_diff)
    pump = (icp_up + icp_down) / 2
    figures["phase_pump"] = measure.skew_for(figures["both_diff"], pump)
    figures["phase_cm"] = measure.skew_for(quiet_diff * schedule["period"], pump)
    figures["phase"] = figures["phase_pump"] + figures["phase_cm"]
    return figures


def report(figures):
    lines = []
    for name in ("up", "dn", "both"):
        for node in ("p", "n"):
            lines.append(f"charge_{name}_{node}_fc = {figures[f'{name}_{node}'] * 1e15:.5f}")
    lines += [
        f"charge_both_diff_fc = {figures['both_diff'] * 1e15:.5f}",
        f"icp_up_ua = {figures['icp_up'] * 1e6:.4f}",
        f"icp_dn_ua = {figures['icp_dn'] * 1e6:.4f}",
        f"mismatch_pct = {abs(figures['mismatch']) * 100:.3f}",
        f"quiet_diff_na = {figures['quiet_diff'] * 1e9:.4f}",
        f"phase_err_ps = {abs(figures['phase']) * 1e12:.4f}",
        f"phase_err_signed_ps = {figures['phase'] * 1e12:.4f}",
        f"phase_pump_ps = {figures['phase_pump'] * 1e12:.4f}",
        f"phase_cm_ps = {figures['phase_cm'] * 1e12:.4f}",
    ]
    return "\n".join(lines)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = analyse(measure.read_wrdata(run / "cp.dat"), measure.read_schedule(run / "cp.schedule", NAMES))
    except measure.MeasureError as error:
        print(f"cp: {error}")
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

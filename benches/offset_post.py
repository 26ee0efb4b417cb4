"""Detector-path offset from the offset bench's waveforms"""

import os
import sys
from pathlib import Path

import numpy as np

from isadel import measure

# Cycles measured, the window of each relative to its REF edge at the buffer input, and the
# quiet stretch after its pulses: it starts a margin after the later pulse ends and must last a
# least time. The pulses start about 2.5 ns after the buffer inputs on the extracted cells.
MEASURED = (2, 3, 4, 5, 6, 7)
WINDOW = (-1e-9, 9e-9)
MARGIN = 1e-9
LEAST_QUIET = 2e-9
NAMES = ("period", "first", "supply", "icp") + tuple(f"s{cycle}" for cycle in range(1, 8))


def only_pulse(time, values, level, start, stop):
    """The one whole pulse that rises inside [start, stop]"""
    found = [(rise, fall) for rise, fall in measure.pulses(time, values, level) if start <= rise < stop]
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} pulses between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, not one")
    return found[0]


def analyse(data, schedule):
    """Skew of zero net charge per cycle and its three terms, in seconds"""
    time = measure.column(data, "time")
    up, down = measure.column(data, "v(up)"), measure.column(data, "v(dn)")
    net = measure.column(data, "i(vsump)") - measure.column(data, "i(vsumn)")
    period, level = schedule["period"], schedule["supply"] / 2

    # Net charge, pulse widths and quiet current of each measured cycle
    charges, widths, quiet = [], [], []
    for cycle in MEASURED:
        edge = schedule["first"] + cycle * period
        skew = schedule[f"s{cycle}"]
        start, stop = edge + WINDOW[0], edge + WINDOW[1]
        charges.append((skew, measure.integrate(time, net, start, stop)))
        up_pulse = only_pulse(time, up, level, start, stop)
        down_pulse = only_pulse(time, down, level, start, stop)
        widths.append((skew, (up_pulse[1] - up_pulse[0]) - (down_pulse[1] - down_pulse[0])))
        calm = max(up_pulse[1], down_pulse[1]) + MARGIN
        if stop - calm < LEAST_QUIET:
            raise measure.MeasureError(f"the pulses of cycle {cycle} leave only {(stop - calm) * 1e9:.2f} ns of quiet")
        quiet.append(measure.integrate(time, net, calm, stop) / (stop - calm))

    # Zero of the charge, and its slope from the two cycles nearest zero skew
    total = measure.zero(charges)
    ordered = sorted(charges, key=lambda point: abs(point[0]))[:2]
    (s0, q0), (s1, q1) = sorted(ordered)
    slope = (q1 - q0) / (s1 - s0)
    if not slope > 0:
        raise measure.MeasureError(f"net charge falls with skew ({slope:g} C/s), so the pump is reversed")

    # Split the skew into its terms: the skew of equal pulse widths, the quiet current over a
    # whole period, and the pump paths as what remains
    timing = measure.zero(widths)
    common = -float(np.mean(quiet)) * period / slope
    return {
        "skew": total,
        "timing": timing,
        "common": common,
        "pump": total - timing - common,
        "slope": slope,
        "quiet": float(np.mean(quiet)),
    }


def report(figures, icp):
    lines = [
        f"skew_ps = {abs(figures['skew']) * 1e12:.4f}",
        f"skew_signed_ps = {figures['skew'] * 1e12:.4f}",
        f"term_pump_ps = {abs(figures['pump']) * 1e12:.4f}",
        f"term_cm_ps = {abs(figures['common']) * 1e12:.4f}",
        f"term_timing_ps = {abs(figures['timing']) * 1e12:.4f}",
        f"term_pump_signed_ps = {figures['pump'] * 1e12:.4f}",
        f"term_cm_signed_ps = {figures['common'] * 1e12:.4f}",
        f"term_timing_signed_ps = {figures['timing'] * 1e12:.4f}",
        f"slope_ua = {figures['slope'] * 1e6:.4f}",
        f"slope_ratio = {figures['slope'] / (2 * icp):.4f}",
        f"quiet_na = {figures['quiet'] * 1e9:.4f}",
    ]
    return "\n".join(lines)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = measure.read_wrdata(run / "offset.dat")
        schedule = measure.read_schedule(run / "offset.schedule", NAMES)
        figures = analyse(data, schedule)
    except measure.NoZero as error:
        print(f"offset: no zero of the net charge over the bench's skew range: {error}")
        return 1
    except measure.MeasureError as error:
        print(f"offset: {error}")
        return 1
    print(report(figures, schedule["icp"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Sigma predictions against the Monte Carlo probe"""

import json
import math
from pathlib import Path

from .inputs import InputError, digest, figure, pick
from .report import wiring_of
from .verdict import compare


def read_probe(path, line):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} not found; run tools/vcdl_probe.py")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not valid JSON: {error}") from None
    if pick(data, "netlist_sha1", path) != digest(line.netlist):
        raise InputError(f"{path} was made from another netlist than {line.source}; run tools/vcdl_probe.py again")
    wiring, wanted = wiring_of(data, path), line.report["wiring"]
    if set(wiring) != set(wanted) or any(not math.isclose(wiring[net], wanted[net], rel_tol=1e-9, abs_tol=1e-12)
                                         for net in wanted):
        raise InputError(f"{path} was run with other wiring than the sizing report; run tools/vcdl_probe.py again")
    line.montecarlo = {"rise": figure(data, "sigma.rise", path), "fall": figure(data, "sigma.fall", path),
                       "slow_end": figure(data, "slow_end.relative_sigma", path),
                       "samples": int(figure(data, "samples", path))}


def comparisons(line):
    """Sigma predictions against the probe, empty where no probe was read"""
    if not line.montecarlo:
        return []
    report = line.report
    base = f"vcdl{line.cells}:tt"
    return [compare(f"{base}:sigma_rise:montecarlo", report["sigma"]["rise"], line.montecarlo["rise"]),
            compare(f"{base}:sigma_fall:montecarlo", report["sigma"]["fall"], line.montecarlo["fall"]),
            compare(f"{base}:slow_end_sigma:montecarlo", report["corners"]["tt"]["sigma_slow_end"],
                    line.montecarlo["slow_end"])]

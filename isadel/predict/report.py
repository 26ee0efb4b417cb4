"""Sizing report of a line"""

import json
from dataclasses import dataclass, field
from pathlib import Path

from .inputs import InputError, figure, pick

WIRING_NETS = ("inner", "tap", "buffer", "phase", "detector")

# Source nodes of the cells; a report gives either all four or none
SOURCE_NETS = ("source_n1", "source_n2", "source_p1", "source_p2")

CORNER_FIELDS = ("slow_end_ps", "fast_end_ps", "vcn_lock", "delay_ps.rise", "delay_ps.fall", "supply_ua",
                 "gm_us.starve_n", "gm_us.starve_p", "gm_us.const_n", "gm_us.const_p",
                 "tt_controls.vcn", "tt_controls.vcp", "tt_controls.delay_ps.rise", "tt_controls.delay_ps.fall",
                 "tt_controls.supply_ua", "sigma_slow_end")


def load_report(path, corners):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} not found; write it with 'isadel size vcdl'")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise InputError(f"{path} holds no report")
    report = {"cells": int(figure(data, "cells", path)), "fref": figure(data, "fref", path),
              "lock_delay_ps": figure(data, "lock_delay_ps", path),
              "sigma": {edge: figure(data, f"sigma.{edge}.sigma", path) for edge in ("rise", "fall")},
              "sigma_worst": figure(data, "sigma_worst", path),
              "params": {group: pick(data, f"params.{group}", path) for group in ("cell", "bias")},
              "command": pick(data, "command", path), "corners": {}}
    rows = pick(data, "corners", path)
    if not isinstance(rows, list):
        raise InputError(f"{path}: field corners is not a list")
    for index, row in enumerate(rows):
        name = pick(data, f"corners.{index}.corner", path)
        report["corners"][name] = {key: figure(data, f"corners.{index}.{key}", path) for key in CORNER_FIELDS}
        for key in ("vbn", "vsg_p"):
            if isinstance(row.get("bias"), dict) and key in row["bias"]:
                report["corners"][name][f"bias.{key}"] = figure(data, f"corners.{index}.bias.{key}", path)
    missing = [corner.name for corner in corners if corner.name not in report["corners"]]
    if missing:
        raise InputError(f"{path}: no row for corner {', '.join(missing)}")
    report["wiring"] = wiring_of(data, path)
    return report


def wiring_of(data, path):
    """Wiring of each net in fF, as the model adds it"""
    found = pick(data, "wiring_ff", path)
    if not isinstance(found, dict):
        raise InputError(f"{path}: field wiring_ff is {found!r}, not a table of nets")
    unknown = sorted(set(found) - set(WIRING_NETS) - set(SOURCE_NETS))
    if unknown:
        raise InputError(f"{path}: wiring_ff has net {', '.join(unknown)}, which the testbench cannot place")
    sources = [net for net in SOURCE_NETS if net in found]
    if sources and len(sources) != len(SOURCE_NETS):
        missing = sorted(set(SOURCE_NETS) - set(sources))
        raise InputError(f"{path}: wiring_ff gives {', '.join(sources)} but not {', '.join(missing)}")
    wiring = {net: figure(data, f"wiring_ff.{net}", path) for net in (*WIRING_NETS, *sources)}
    negative = [net for net, value in wiring.items() if value < 0]
    if negative:
        raise InputError(f"{path}: wiring_ff.{negative[0]} is negative")
    return wiring


# Line under comparison
@dataclass
class Line:
    cells: int
    report: dict
    netlist: Path
    source: Path = None
    schematic: dict = field(default_factory=dict)
    extracted: dict = field(default_factory=dict)
    montecarlo: dict = field(default_factory=dict)
    comparisons: list = field(default_factory=list)

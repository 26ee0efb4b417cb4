"""Predictions against ngspice on the written netlist"""

from pathlib import Path

from ..lookup import LookupError as TableError
from ..size import model
from ..size.model import ModelError, Tables
from .bench import Point, line_deck, lone_devices, point_figures, timing
from .inputs import InputError, blocks, values
from .topology import LONE
from .verdict import compare


def bias_voltages(report, corner, lut):
    row = report["corners"][corner.name]
    if "bias.vbn" in row and "bias.vsg_p" in row:
        return row["bias.vbn"], row["bias.vsg_p"]
    try:
        tables = Tables.load(lut, model.Corner(corner.name, corner.process, corner.vdd, corner.temp))
        found = model.bias(tables, report["params"], corner.vdd)
    except (ModelError, TableError) as error:
        raise InputError(f"bias voltages at {corner.name}: {error}") from None
    return found.vbn, found.vsg_p


def schematic_points(report, corner, cells):
    row = report["corners"][corner.name]
    vdd = corner.vdd
    return [
        Point("slow", model.SWING, vdd - model.SWING, timing(cells)),
        Point("fast", vdd - model.SWING, model.SWING, timing(cells)),
        Point("lock", row["vcn_lock"], vdd - row["vcn_lock"], timing(cells, True), True),
        Point("ttlock", row["tt_controls.vcn"], row["tt_controls.vcp"], timing(cells, True), True),
    ]


def schematic_jobs(lines, corners, lut, work):
    jobs, plan = [], {}
    for line in lines:
        for corner in corners:
            row = line.report["corners"][corner.name]
            bias_n, bias_p = bias_voltages(line.report, corner, lut)
            points = schematic_points(line.report, corner, line.cells)
            lone = lone_devices(line.netlist, line.cells, corner.vdd, bias_n, bias_p, row["vcn_lock"],
                                corner.vdd - row["vcn_lock"])
            name = f"vcdl{line.cells}_{corner.name}"
            deck = line_deck(line.netlist, line.cells, corner.process, corner, points, line.report["wiring"],
                             lone=lone)
            jobs.append((name, Path(work) / name, deck, 900))
            plan[name] = (line, corner, points, lone)
    return jobs, plan


def read_schematic(plan, results, work):
    for name, (line, corner, points, lone) in plan.items():
        output, seconds = results[name]
        source = str(Path(work) / name / f"{name}.out")
        found = {"seconds": seconds}
        gm = values(output, [f"gm_{role}" for role in lone["probes"]], source)
        found["gm"] = {role: gm[f"gm_{role}"] for role in lone["probes"]}
        parts = blocks(output, source)
        for point in points:
            text = parts.get((None, point.name))
            if text is None:
                raise InputError(f"{source}: no output for point {point.name}")
            found[point.name] = point_figures(text, point, line.cells, corner.vdd, source)
        line.schematic[corner.name] = found


def comparisons(line, corner):
    """Predictions of one corner against the schematic runs, empty where none ran"""
    report = line.report
    row = report["corners"][corner.name]
    base = f"vcdl{line.cells}:{corner.name}"
    predicted = {
        "slow_end": (row["slow_end_ps"], "ps"), "fast_end": (row["fast_end_ps"], "ps"),
        "lock_rise": (row["delay_ps.rise"], "ps"), "lock_fall": (row["delay_ps.fall"], "ps"),
        "lock_mean": (report["lock_delay_ps"], "ps"), "lock_supply": (row["supply_ua"], "uA"),
        "tt_rise": (row["tt_controls.delay_ps.rise"], "ps"), "tt_fall": (row["tt_controls.delay_ps.fall"], "ps"),
        "tt_supply": (row["tt_controls.supply_ua"], "uA"),
        **{f"gm_{role}": (row[f"gm_us.{role}"], "uS") for role in LONE},
    }
    simulated = line.schematic.get(corner.name)
    if not simulated:
        return []
    measured = {
        "slow_end": simulated["slow"]["mean"] * 1e12, "fast_end": simulated["fast"]["mean"] * 1e12,
        "lock_rise": simulated["lock"]["rise"] * 1e12, "lock_fall": simulated["lock"]["fall"] * 1e12,
        "lock_mean": simulated["lock"]["mean"] * 1e12, "lock_supply": simulated["lock"]["supply"] * 1e6,
        "tt_rise": simulated["ttlock"]["rise"] * 1e12, "tt_fall": simulated["ttlock"]["fall"] * 1e12,
        "tt_supply": simulated["ttlock"]["supply"] * 1e6,
        **{f"gm_{role}": simulated["gm"][role] * 1e6 for role in LONE},
    }
    return [compare(f"{base}:{key}:schematic", value, measured[key], unit)
            for key, (value, unit) in predicted.items()]

"""Line predictions against ngspice"""

import fnmatch
import hashlib
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .lookup import LookupError as TableError
from .size import model
from .size.model import ModelError, Tables
from .size.vcdl import HARMONIC, PHASE_LOAD, SizeError
from .size.vcdl import corners as spec_corners
from .spice import SpiceError, run

LINES = (16, 15)
LIMIT = 0.2
INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
OPTIONS = ".options klu reltol=1e-3 abstol=1e-12 vntol=1e-6"
MAX_STEP = "30p"
PERIOD = 10e-9
RISE_AT = 1.05e-9
FALL_AT = 6.05e-9
IBIAS = "1u"
DONE = "isadel-predict-done"
PREFIX = "isadel:predict:"
WIRING_NETS = ("inner", "tap", "buffer", "phase", "detector")

# Source nodes of the cells; a report gives either all four or none
SOURCE_NETS = ("source_n1", "source_n2", "source_p1", "source_p2")

# Nodes inside a cell, by wiring net
CELL_NODES = {"inner": "m", "source_n1": "sn1", "source_n2": "sn2", "source_p1": "sp1", "source_p2": "sp2"}

# Devices of the first inverter of a cell, by role
LONE = {"starve_n": "XSN1", "starve_p": "XSP1", "const_n": "XCN1", "const_p": "XCP1"}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
MARKER = re.compile(r"^isadel-(sample|point) (\S+)$")


class InputError(Exception):
    pass


# Values printed by ngspice
def number(text, source, line):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{source}: garbled line '{line.strip()}'") from None
    if not math.isfinite(value):
        raise InputError(f"{source}: '{line.strip()}' is not a finite number")
    return value


def values(output, names, source):
    """The named 'name = number' lines of an output; a name that is missing, garbled or printed twice
    with two values fails"""
    wanted = {name.lower() for name in names}
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        value = number(match.group(2), source, line)
        if name in found and found[name] != value:
            raise InputError(f"{source}: {name} printed twice, {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise InputError(f"{source}: no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def blocks(output, source):
    """{(sample, point): text} from the markers that the decks echo"""
    found, key, sample = {}, None, None
    for line in output.splitlines():
        match = MARKER.match(line.strip())
        if match:
            if match.group(1) == "sample":
                sample = match.group(2)
                key = (sample, None)
            else:
                key = (sample, match.group(2))
            if key in found:
                raise InputError(f"{source}: {' '.join(str(part) for part in key if part)} appears twice")
            found[key] = []
            continue
        if key is not None:
            found[key].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


# Comparison
@dataclass
class Comparison:
    item: str
    predicted: float
    simulated: float
    unit: str = ""

    @property
    def error(self):
        return self.simulated / self.predicted - 1

    @property
    def miss(self):
        return abs(self.error) > LIMIT

    def row(self):
        return (f"{PREFIX}{self.item}   predicted {self.predicted:.4g}{' ' + self.unit if self.unit else ''}, "
                f"simulated {self.simulated:.4g}{' ' + self.unit if self.unit else ''} ({100 * self.error:+.1f} %)")


def compare(item, predicted, simulated, unit=""):
    for label, value in (("predicted", predicted), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{item}: {label} value {value!r} is not a number")
    if predicted == 0:
        raise InputError(f"{item}: predicted value is zero, so no relative error exists")
    return Comparison(item, float(predicted), float(simulated), unit)


# Pending rows
def pending_rows(path):
    """{key: reason} of the isadel:predict rows"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} not found")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(PREFIX):
            rows[words[0][len(PREFIX):]] = words[1].strip() if len(words) > 1 else ""
    return rows


def judge(comparisons, rows, judged):
    """Misses that no row lists, and rows that list no miss among the items that were judged"""
    misses = [one for one in comparisons if one.miss]
    unlisted = [one for one in misses if not any(fnmatch.fnmatchcase(one.item, key) for key in rows)]
    stale, unjudged = [], []
    for key in rows:
        if not any(fnmatch.fnmatchcase(item, key) for item in judged):
            unjudged.append(key)
        elif not any(fnmatch.fnmatchcase(one.item, key) for one in misses):
            stale.append(key)
    return misses, unlisted, stale, unjudged


# Sizing report
def pick(data, path, source):
    """A field of the report by its dotted path; a missing field or a non-number fails"""
    value = data
    for part in path.split("."):
        if isinstance(value, list):
            value = value[int(part)] if part.isdigit() and int(part) < len(value) else None
        elif isinstance(value, dict):
            value = value.get(part)
        else:
            value = None
        if value is None:
            raise InputError(f"{source}: field {path} is missing")
    return value


def figure(data, path, source):
    value = pick(data, path, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{source}: field {path} is {value!r}, not a number")
    return float(value)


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


# Line netlist
def subcircuits(netlist):
    """{name: (ports, device lines as words)} of every subcircuit, names in lower case"""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = (words[2:], [])
        elif head == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def connections(words):
    """Nodes and model of one element line"""
    kind = words[0][0].upper()
    if kind == "X":
        plain = [word for word in words[1:] if "=" not in word]
        return [node.lower() for node in plain[:-1]], plain[-1].lower()
    if kind == "M":
        return [node.lower() for node in words[1:5]], words[5].lower()
    return [node.lower() for node in words[1:3]], None


@dataclass
class Structure:
    ports: list
    cells: dict = field(default_factory=dict)
    buffers: dict = field(default_factory=dict)
    inner: dict = field(default_factory=dict)
    bodies: dict = field(default_factory=dict)


def structure(netlist, cells):
    """Cells (Xc<i>) and tap buffers (Xb<k>) of the line subcircuit with their nodes, and the inner nodes
    of the subcircuits that they instantiate"""
    found = subcircuits(netlist)
    name = f"vcdl{cells}"
    if name not in found:
        raise InputError(f"{netlist} has no subcircuit {name}")
    ports, body = found[name]
    result = Structure(ports)
    for words in body:
        nodes, model_name = connections(words)
        match = re.fullmatch(r"x([cb])(\d+)", words[0].lower())
        if match and model_name:
            group = result.cells if match.group(1) == "c" else result.buffers
            group[int(match.group(2))] = (model_name, nodes)
    for model_name, _ in [*result.cells.values(), *result.buffers.values()]:
        if model_name not in found:
            raise InputError(f"{netlist}: {model_name} is instantiated in {name} but not defined")
        sub_ports, sub_body = found[model_name]
        nodes = {node for words in sub_body for node in connections(words)[0]}
        result.inner[model_name] = nodes - {port.lower() for port in sub_ports}
        result.bodies[model_name] = sub_body
    return result


def port_nodes(ports, cells, phase_load):
    """Instance nodes for the line's ports, and the loads that the testbench puts on them"""
    nodes, loads = [], []
    for port in ports:
        upper = port.upper()
        if upper in ("IN", "VCP", "VCN", "IBIAS", "VDD"):
            nodes.append(upper.lower())
        elif upper == "VSS":
            nodes.append("0")
        elif re.fullmatch(r"TAP\d+", upper):
            nodes.append(upper.lower())
            if phase_load:
                loads.append(f"C{upper.lower()} {upper.lower()} 0 {phase_load:g}")
        elif re.fullmatch(r"PD\d+", upper):
            nodes.append(upper.lower())
            loads.append(f"C{upper.lower()} {upper.lower()} 0 {model.DETECTOR_LOAD:g}")
        else:
            raise InputError(f"port {port} of vcdl{cells} has no place in the testbench")
    return nodes, loads


def farads(femto):
    return f"{femto * 1e-15:.6g}"


def wire_loads(layout, cells, wiring):
    """The report's wiring as capacitors on the line's nets: the inner node M (and, where the report gives
    them, the source nodes) of every cell, every cell output D<k>, the inner node X of every tap buffer,
    and the TAP and PD outputs"""
    name = f"vcdl{cells}"
    if sorted(layout.cells) != list(range(cells + 2)):
        raise InputError(f"{name} has cells {sorted(layout.cells)}, not Xc0 to Xc{cells + 1}")
    if not layout.buffers:
        raise InputError(f"{name} has no tap buffer Xb<k>")
    loads = []
    for index, (model_name, nodes) in sorted(layout.cells.items()):
        if f"d{index}" not in nodes:
            raise InputError(f"{name}: cell Xc{index} does not drive D{index}")
        for net, node in CELL_NODES.items():
            if net not in wiring:
                continue
            if node not in layout.inner[model_name]:
                raise InputError(f"{name}: {model_name} has no inner node {node.upper()}")
            loads.append(f"Cw{node}_{index} x1.xc{index}.{node} 0 {farads(wiring[net])}")

    # Give the last dummy's output half the tap wiring, because the model counts it so
    for index in range(cells + 2):
        share = 0.5 if index == cells + 1 else 1.0
        loads.append(f"Cwd_{index} x1.d{index} 0 {farads(share * wiring['tap'])}")
    for index, (model_name, nodes) in sorted(layout.buffers.items()):
        if f"d{index}" not in nodes:
            raise InputError(f"{name}: tap buffer Xb{index} does not sit on D{index}")
        if "x" not in layout.inner[model_name]:
            raise InputError(f"{name}: {model_name} has no inner node X")
        loads.append(f"Cwx_{index} x1.xb{index}.x 0 {farads(wiring['buffer'])}")
    for port in layout.ports:
        net = port.lower()
        if re.fullmatch(r"tap\d+", net):
            loads.append(f"Cw{net} {net} 0 {farads(wiring['phase'])}")
        elif re.fullmatch(r"pd\d+", net):
            loads.append(f"Cw{net} {net} 0 {farads(wiring['detector'])}")
    return loads


def device_lines(netlist, cells):
    """Device lines of the line's delay cell, as words, by instance name"""
    layout = structure(netlist, cells)
    if 0 not in layout.cells:
        raise InputError(f"{netlist}: vcdl{cells} has no cell Xc0")
    return {words[0].upper(): words for words in layout.bodies[layout.cells[0][0]]}


@dataclass
class Point:
    name: str
    vcn: float
    vcp: float
    stop: float
    current: bool = False


def timing(cells, current=False):
    """Run length for both edges through a line at its longest legal cell delay (1.8 T over the line),
    and one period of current after the rising edge reaches the last tap. The length never rests on
    the prediction under test, because a fast end twice slower than predicted must read as a miss."""
    reach = (cells + 1) * HARMONIC * PERIOD / cells
    stop = FALL_AT + reach + 0.5e-9
    if current:
        stop = max(stop, RISE_AT + reach + PERIOD + 0.5e-9)
    return stop


def point_lines(point, cells, half):
    lines = [f"echo isadel-point {point.name}", f"alter vcn dc={point.vcn:.6g}", f"alter vcp dc={point.vcp:.6g}",
             f"tran 2p {point.stop:.4g} 0 {MAX_STEP}"]
    for edge, letter in (("rise", "r"), ("fall", "f")):
        lines += [f"meas tran {letter}{tap} when v(x1.d{tap})={half:.6g} {edge}=1" for tap in range(cells + 1)]

    # Integrate the supply over one period from the first rising edge at the last tap
    if point.current:
        lines += [f"meas tran window when v(x1.d{cells})={half:.6g} rise=1", f"let window_end = window + {PERIOD:g}",
                  "meas tran charge integ i(vdd) from=$&window to=$&window_end"]
    return lines


def snapshot(netlist, folder):
    """Copy the netlist into the run folder and return the copy. The netlists are rewritten while the
    runs wait in the pool, so every deck reads the netlist as it was when it was planned."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(netlist).name
    copy.write_text(Path(netlist).read_text())
    return copy


def digest(path):
    return hashlib.sha1(Path(path).read_bytes()).hexdigest()


def line_deck(netlist, cells, section, corner, points, wiring, seeds=None, lone=None):
    """Testbench of one line with the report's wiring on its nets: the points in turn, for each seed when
    seeds are given"""
    layout = structure(netlist, cells)
    nodes, loads = port_nodes(layout.ports, cells, PHASE_LOAD.get(cells, 0.0))
    wires = wire_loads(layout, cells, wiring)
    vdd = corner.vdd
    library = kit.model_library("sky130A")
    text = [f"* vcdl{cells} at {corner.name} ({section})", f'.lib "{library}" {section}', f".temp {corner.temp}",
            OPTIONS, f'.include "{Path(netlist).resolve()}"',
            f"Vdd vdd 0 {vdd}", f"Vcn vcn 0 {points[0].vcn:.6g}", f"Vcp vcp 0 {points[0].vcp:.6g}",
            f"Ib vdd ibias {IBIAS}", f"Vin in 0 pulse(0 {vdd} 1n 100p 100p 4.9n {PERIOD:g})",
            f"X1 {' '.join(nodes)} vcdl{cells}", *loads, *wires,
            ".save " + " ".join(f"v(x1.d{tap})" for tap in range(cells + 1)) + " i(vdd)"]
    control = [".control"]

    # Lone devices of the netlist's size at the model's bias, for their gm
    if lone:
        text += lone["lines"]
        control += ["op", *[f"let gm_{role} = {probe}" for role, probe in lone["probes"].items()],
                    "print " + " ".join(f"gm_{role}" for role in lone["probes"])]
    for seed in seeds or [None]:
        if seed is not None:
            control += [f"echo isadel-sample {seed}", f"setseed {seed}", "reset"]
        for point in points:
            control += point_lines(point, cells, vdd / 2)
    control += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(text + control)


def lone_devices(netlist, cells, vdd, bias_n, bias_p, vcn, vcp):
    """Each starving and constant device alone, gate at its control or bias, drain at VDD/2"""
    found = device_lines(netlist, cells)
    gates = {"starve_n": vcn, "const_n": bias_n, "starve_p": vcp, "const_p": vdd - bias_p}

    # Feed the lone PMOS devices from their own supply, because the line's current is read at Vdd
    lines, probes = [f"Vlone vlone 0 {vdd:.6g}"], {}
    for role, name in LONE.items():
        if name not in found:
            raise InputError(f"{netlist}: the cell of vcdl{cells} has no device {name}")
        words = list(found[name])
        model_name = words[5]
        tag = role.replace("_", "")
        if role.endswith("_n"):
            words[1:5] = [f"d{tag}", f"g{tag}", "0", "0"]
        else:
            words[1:5] = [f"d{tag}", f"g{tag}", "vlone", "vlone"]
        words[0] = f"X{tag}"
        lines += [f"Vg{tag} g{tag} 0 {gates[role]:.6g}", f"Vd{tag} d{tag} 0 {vdd / 2:.6g}", " ".join(words)]
        probes[role] = f"@m.x{tag}.m{model_name}[gm]"
    return {"lines": lines, "probes": probes}


def edges(text, cells, source):
    names = [f"{letter}{tap}" for letter in "rf" for tap in range(cells + 1)]
    found = values(text, names, source)
    return ([found[f"r{tap}"] for tap in range(cells + 1)], [found[f"f{tap}"] for tap in range(cells + 1)])


def delays(times):
    return [later - earlier for earlier, later in zip(times, times[1:])]


def point_figures(text, point, cells, vdd, source):
    """Mean rising and falling cell delay from tap 0 to tap N, and the supply current, of one point"""
    rise, fall = edges(text, cells, source)
    result = {"rise": (rise[-1] - rise[0]) / cells, "fall": (fall[-1] - fall[0]) / cells,
              "rise_taps": rise, "fall_taps": fall}
    result["mean"] = (result["rise"] + result["fall"]) / 2
    if min(result["rise"], result["fall"]) <= 0:
        raise InputError(f"{source}: edges out of order at {point.name}")
    if point.current:
        window = values(text, ["window", "charge"], source)
        if window["window"] + PERIOD > point.stop:
            raise InputError(f"{source}: the current window at {point.name} ends after the run")
        result["supply"] = -window["charge"] / PERIOD
    return result


def run_decks(jobs, workers, log=print):
    """Run (name, folder, deck, timeout) jobs on a few single-thread ngspice processes; {name: (output, s)}"""
    def one(job):
        name, folder, deck, timeout = job
        started = time.monotonic()
        output = run(deck, folder, name, timeout=timeout, init=INIT, marker=DONE)
        seconds = time.monotonic() - started
        log(f"  {name}: done in {seconds:.0f} s")
        return name, output, seconds

    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        for future in futures:
            try:
                name, output, seconds = future.result()
                results[name] = (output, seconds)
            except SpiceError as error:
                failures.append(str(error))
    if failures:
        raise InputError("; ".join(failures))
    return results


# Schematic part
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


# Extracted part
def bench_names(cells):
    return [f"tau{cells}_ps_c1", f"tau{cells}_ps_c3", f"tau{cells}_ps_lk", f"idd{cells}_ua_lk"]


def read_extracted(folder, lines, corners):
    folder = Path(folder)
    report = folder / "report.json"
    if not report.is_file():
        raise InputError(f"{report} not found; run 'signoff run signoff/dllcore.toml' first")
    try:
        json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{report} is not valid JSON: {error}") from None
    for corner in corners:
        log = folder / "spec" / "vcdl_delay" / corner.name / "run.log"
        if not log.is_file():
            raise InputError(f"{log} not found: signoff left no vcdl_delay run at {corner.name}")
        text = log.read_text(errors="replace")
        for line in lines:
            found = values(text, bench_names(line.cells), str(log))
            line.extracted[corner.name] = dict(zip(("slow", "fast", "ttlock", "supply"), found.values()))


# Monte Carlo part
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


# Comparisons
def comparisons(line, corners):
    found = []
    report = line.report
    for corner in corners:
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
        if simulated:
            measured = {
                "slow_end": simulated["slow"]["mean"] * 1e12, "fast_end": simulated["fast"]["mean"] * 1e12,
                "lock_rise": simulated["lock"]["rise"] * 1e12, "lock_fall": simulated["lock"]["fall"] * 1e12,
                "lock_mean": simulated["lock"]["mean"] * 1e12, "lock_supply": simulated["lock"]["supply"] * 1e6,
                "tt_rise": simulated["ttlock"]["rise"] * 1e12, "tt_fall": simulated["ttlock"]["fall"] * 1e12,
                "tt_supply": simulated["ttlock"]["supply"] * 1e6,
                **{f"gm_{role}": simulated["gm"][role] * 1e6 for role in LONE},
            }
            for key, (value, unit) in predicted.items():
                found.append(compare(f"{base}:{key}:schematic", value, measured[key], unit))
        extracted = line.extracted.get(corner.name)
        if extracted:
            tt_mean = (row["tt_controls.delay_ps.rise"] + row["tt_controls.delay_ps.fall"]) / 2
            for key, value, unit, measured in (
                    ("slow_end", row["slow_end_ps"], "ps", extracted["slow"]),
                    ("fast_end", row["fast_end_ps"], "ps", extracted["fast"]),
                    ("tt_mean", tt_mean, "ps", extracted["ttlock"]),
                    ("tt_supply", row["tt_controls.supply_ua"], "uA", extracted["supply"])):
                found.append(compare(f"{base}:{key}:extracted", value, measured, unit))
    if line.montecarlo:
        base = f"vcdl{line.cells}:tt"
        found += [compare(f"{base}:sigma_rise:montecarlo", report["sigma"]["rise"], line.montecarlo["rise"]),
                  compare(f"{base}:sigma_fall:montecarlo", report["sigma"]["fall"], line.montecarlo["fall"]),
                  compare(f"{base}:slow_end_sigma:montecarlo", report["corners"]["tt"]["sigma_slow_end"],
                          line.montecarlo["slow_end"])]
    return found


# Tables
def side_by_side(line):
    """Rows of (corner, quantity, unit, predicted, schematic, error, extracted, error); the Monte Carlo
    figures take the schematic columns"""
    by_item = {one.item: one for one in line.comparisons}
    rows = []
    for key in dict.fromkeys(":".join(one.item.split(":")[1:3]) for one in line.comparisons):
        base = f"vcdl{line.cells}:{key}"
        schematic = by_item.get(f"{base}:schematic") or by_item.get(f"{base}:montecarlo")
        extracted = by_item.get(f"{base}:extracted")
        first = schematic or extracted
        rows.append((*key.split(":"), first.unit, first.predicted,
                     schematic.simulated if schematic else None, schematic.error if schematic else None,
                     extracted.simulated if extracted else None, extracted.error if extracted else None))
    return rows


def cell(value, error=False):
    if value is None:
        return "not run"
    return f"{100 * value:+.1f} %" if error else f"{value:.4g}"


def text_table(rows):
    header = ("Corner", "Quantity", "Unit", "Predicted", "Schematic with wiring", "Error", "Extracted", "Error")
    body = [(row[0], row[1], row[2], cell(row[3]), cell(row[4]), cell(row[5], True), cell(row[6]),
             cell(row[7], True)) for row in rows]
    widths = [max(len(str(entry[index])) for entry in [header, *body]) for index in range(len(header))]
    return "\n".join("  ".join(str(entry[index]).ljust(widths[index]) for index in range(len(header)))
                     for entry in [header, *body])


def span(names):
    return ", ".join(names) if len(names) <= 2 else f"{names[0]} to {names[-1]}"


def wiring_table(line):
    """Rows of the wiring that the decks add, by net"""
    layout = structure(line.netlist, line.cells)
    last = line.cells + 1
    wiring = line.report["wiring"]
    taps = [port.upper() for port in layout.ports if re.fullmatch(r"TAP\d+", port.upper())]
    detectors = [port.upper() for port in layout.ports if re.fullmatch(r"PD\d+", port.upper())]
    cells = sorted(layout.cells)
    rows = [("Inner node M of every cell", span([f"x1.xc{index}.m" for index in cells]), wiring["inner"])]
    rows += [(f"Source node {CELL_NODES[net].upper()} of every cell",
              span([f"x1.xc{index}.{CELL_NODES[net]}" for index in cells]), wiring[net])
             for net in SOURCE_NETS if net in wiring]
    return rows + [
        ("Cell outputs", span([f"x1.d{index}" for index in range(last)]) + f", half on x1.d{last}", wiring["tap"]),
        ("Inner node X of every tap buffer", span([f"x1.xb{index}.x" for index in sorted(layout.buffers)]),
         wiring["buffer"]),
        ("Phase outputs", span(taps), wiring["phase"]),
        ("Detector outputs", span(detectors), wiring["detector"]),
    ]


def markdown(line, corners, command, extracted_run, misses):
    rows = side_by_side(line)
    name = f"vcdl{line.cells}"
    out = [f"# {name} predictions against ngspice", "",
           f"This page is generated by `{command}` and is not edited by hand. It sets every prediction of "
           f"reports/size_{name}.json beside ngspice on the schematic netlist ({line.source}, SHA-1 "
           f"{digest(line.netlist)[:12]}) with the report's wiring added, beside the extracted line from the "
           f"figures that `signoff run` leaves, and, for the cell delay sigma, beside the "
           f"{line.montecarlo.get('samples', 30)}-sample Monte Carlo run of reports/probe_{name}.json.", "",
           "## Testbench", "",
           "The schematic decks drive IN with a 100 MHz clock, feed IBIAS with 1 uA from VDD and load the "
           "outputs as the vcdl_delay testbench does. Delays are the mean tap-to-tap delay from tap 0 to tap N "
           "at the line's own tap nodes. The slow end has VCN = 0.25 V and VCP = VDD - 0.25 V, and the fast "
           "end the reverse. The lock point is the corner's predicted lock VCN, where the mean must come "
           "out at T/N, and the tt controls are the lock voltages of tt held at every corner. Supply currents "
           "are averaged over one period after the first rising edge reaches tap N. Each gm is taken from an "
           "operating point of one device of the netlist's size, gate at its control or bias voltage and "
           "drain at VDD/2.", "",
           "The predictions include the wiring of the extracted layout, so every deck adds the report's "
           "wiring_ff as a capacitor to ground on each net that the model charges. The last dummy's output "
           "takes half the tap wiring, as in the model's supply current.", "",
           "| Net | Nodes | Wiring (fF) |", "|---|---|---|"]
    out += [f"| {label} | {nodes} | {value:.4g} |" for label, nodes, value in wiring_table(line)]
    out += ["", "## Results", "",
            f"A prediction misses when the simulated value is more than {LIMIT:.0%} off it. The extracted "
            "figures are read from the vcdl_delay runs of `signoff run`, whose lock point (lk) holds the tt lock "
            "controls at every corner, so they stand beside the tt controls predictions.", ""]
    if line.schematic:
        minutes = sum(found["seconds"] for found in line.schematic.values()) / 60
        out += [f"The schematic runs of {name} took {minutes:.1f} thread-minutes of ngspice.", ""]
    if not extracted_run:
        out += ["The extracted part was not run, so the Extracted columns are empty.", ""]
    out += ["| Corner | Quantity | Unit | Predicted | Schematic with wiring | Error | Extracted | Error |",
            "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        out.append("| " + " | ".join([row[0], row[1].replace("_", " "), row[2], cell(row[3]), cell(row[4]),
                                      cell(row[5], True), cell(row[6]), cell(row[7], True)]) + " |")
    out += ["", "## Misses", ""]
    mine = [one for one in misses if one.item.startswith(f"{name}:")]
    if mine:
        out += ["Each miss must stand in signoff/pending as the row given here.", "", "```"]
        out += [one.row() for one in mine] + ["```"]
    else:
        out.append(f"No prediction misses by more than {LIMIT:.0%}.")
    return "\n".join(out) + "\n"


# Command
def command_text(args):
    words = ["isadel predict"]
    if args.schematic_only:
        words.append("--schematic-only")
    if list(args.cells) != list(LINES):
        words += ["--cells", *map(str, args.cells)]
    return " ".join(words)


def main(args):
    sys.stdout.reconfigure(line_buffering=True)
    started = time.monotonic()
    command = command_text(args)
    try:
        corners = spec_corners(args.spec)
        lines = []
        for cells in args.cells:
            netlist = Path(args.netlists) / f"vcdl{cells}.spice"
            if not netlist.is_file():
                raise InputError(f"{netlist} not found; write it with 'isadel size vcdl --cells {cells}'")
            report = load_report(Path(args.reports) / f"size_vcdl{cells}.json", corners)
            if report["cells"] != cells:
                raise InputError(f"size_vcdl{cells}.json is the report of {report['cells']} cells")
            lines.append(Line(cells, report, snapshot(netlist, args.work), netlist))
            print(f"isadel predict: vcdl{cells} wiring from the sizing report, "
                  + ", ".join(f"{net} {value:.4g} fF" for net, value in report["wiring"].items()))
        rows = pending_rows(args.pending)

        # Simulate the schematic at every corner
        jobs, plan = schematic_jobs(lines, corners, args.lut, args.work)
        print(f"isadel predict: {len(jobs)} schematic runs on {args.jobs} single-thread ngspice processes")
        results = run_decks(jobs, args.jobs)
        read_schematic(plan, results, args.work)
        thread_seconds = sum(seconds for _, seconds in results.values())

        # Read the extracted figures and the Monte Carlo probes
        if args.schematic_only:
            print("isadel predict: the extracted part was not run (--schematic-only); no figure of signoff run "
                  "was read, and the extracted items were not judged")
        else:
            read_extracted(args.signoff, lines, corners)
        for line in lines:
            read_probe(Path(args.reports) / f"probe_vcdl{line.cells}.json", line)
            line.comparisons = comparisons(line, corners)
    except (InputError, SizeError, kit.KitError) as error:
        print(f"isadel predict: {error}", file=sys.stderr)
        print("isadel predict: FAIL (an input is missing or unreadable, or a simulation failed)", file=sys.stderr)
        return 2

    # Print and write the tables
    everything = [one for line in lines for one in line.comparisons]
    judged = [one.item for one in everything]
    misses, unlisted, stale, unjudged = judge(everything, rows, judged)
    for line in lines:
        print(f"\nvcdl{line.cells}")
        print(text_table(side_by_side(line)))
        path = Path(args.out) / f"predict_vcdl{line.cells}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(markdown(line, corners, command, not args.schematic_only, misses))
        print(f"isadel predict: wrote {path}")
    print(f"\nMisses beyond {LIMIT:.0%}: {len(misses)}")
    for one in misses:
        print("  " + one.row())
    for one in unlisted:
        print(f"isadel predict: {one.item} misses and is not listed in {args.pending}")
    for key in stale:
        print(f"isadel predict: {PREFIX}{key} is listed in {args.pending} but nothing misses there any more")
    for key in unjudged:
        print(f"isadel predict: {PREFIX}{key} was not judged in this run")
    print(f"isadel predict: {thread_seconds / 60:.1f} thread-minutes of ngspice, "
          f"{(time.monotonic() - started) / 60:.1f} minutes in all")
    if unlisted or stale:
        print("isadel predict: FAIL")
        return 1
    print("isadel predict: PASS" + (" (schematic part only)" if args.schematic_only else ""))
    return 0


if __name__ == "__main__":
    from .cli import main as cli

    sys.exit(cli(["predict", *sys.argv[1:]]))

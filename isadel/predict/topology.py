"""Line netlist as the testbench sees it"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..size import model
from .inputs import InputError

# Nodes inside a cell, by wiring net
CELL_NODES = {"inner": "m", "source_n1": "sn1", "source_n2": "sn2", "source_p1": "sp1", "source_p2": "sp2"}

# Devices of the first inverter of a cell, by role
LONE = {"starve_n": "XSN1", "starve_p": "XSP1", "const_n": "XCN1", "const_p": "XCP1"}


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

"""Delay cell, tap buffer and bias"""

from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from . import export, primitives, tech, templates
from .tech import PITCH

# Channel tracks of the delay cell and the bias, from the NMOS row up
CHANNEL = ["sn", "data_n", "shield", "VCN", "shield", "VBN", "shield", "VBP", "shield", "VCP", "shield", "data_p", "sp"]
SHIELDS = [index for index, name in enumerate(CHANNEL) if name == "shield"]

# Tap buffer tracks, from its NMOS row up
BUFFER_CHANNEL = ["A", "X", "Y", "P"]


class Kit:
    """The canvas, the laygo2 module and the project's templates and grids"""

    def __init__(self):
        self.canvas = primitives.Canvas()
        self.vias, self.grids, self.laygo2 = tech.load_tech()
        self.canvas.via1()
        self.canvas.via2()
        self.templates = {}
        self.placement = self.grids["placement_cell"]
        self.metal12 = self.grids["routing_12"]
        self.metal23 = self.grids["routing_23"]

    def template(self, drawn):
        name = drawn.cell.name
        if name not in self.templates:
            self.templates[name] = templates.native(self.laygo2, drawn)
        return self.templates[name]

    def device(self, entry, tie, height=None):
        kind = "n" if "nfet" in entry["kind"] else "p"
        return self.canvas.mos(kind, entry["w"], entry["l"], entry["nf"], tie, height)


@dataclass
class Rows:
    """Heights of the NMOS and PMOS rows, in nm"""

    n: int
    p: int

    def channel_base(self):
        return self.n // PITCH

    def height(self, tracks):
        return self.n + tracks * PITCH + self.p


def least_height(kit, entries):
    return max(kit.device(entry, True).height for entry in entries)


def widest(entries, kind):
    return max(entry["w"] for entry in entries if kind in entry["kind"])


class Builder:
    """A laygo2 design with the grid helpers that every cell uses"""

    def __init__(self, kit, name):
        self.kit = kit
        self.laygo2 = kit.laygo2
        self.design = kit.laygo2.object.database.Design(name=name, libname=tech.LIBNAME)
        self.via1s = set()
        self.count = 0

    def place(self, drawn, x, y, transform="R0"):
        if x % PITCH or y % PITCH:
            raise ValueError(f"{self.design.name}: {drawn.cell.name} at ({x}, {y}) nm is off the placement grid")
        self.count += 1
        instance = self.kit.template(drawn).generate(name=f"I{self.count}", transform=transform)
        self.design.place(inst=instance, grid=self.kit.placement, mn=[x // PITCH, y // PITCH])
        return instance

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        rect = self.laygo2.object.physical.Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose])
        self.design.append(rect)
        return rect

    def track(self, layer, x0, x1, y, width):
        """A horizontal wire whose ends are given exactly"""
        return self.rect(layer, x0, y - width // 2, x1, y + width // 2)

    def drop(self, pin, n):
        """Run a pin's met1 to track n and put via1 there"""
        m, start = templates.pin_point(pin)
        self.design.route(grid=self.kit.metal12, mn=[[m, start], [m, n]], via_tag=[False, True])
        self.via1s.add((m, n))
        return m

    def via1(self, m, n):
        self.design.via(grid=self.kit.metal12, mn=[m, n])
        self.via1s.add((m, n))

    def segment(self, n, m0, m1, left=None, right=None):
        """Met2 on track n from column m0 to m1, or out to the x given as left or right"""
        x0 = tech.column(m0) - tech.MET2_END if left is None else left
        x1 = tech.column(m1) + tech.MET2_END if right is None else right
        return self.track("met2", x0, x1, tech.column(n), tech.MET2_WIDTH)

    def riser(self, m, n0, n1, vias=(True, True)):
        """Met3 on column m from track n0 to n1"""
        return self.design.route(grid=self.kit.metal23, mn=[[m, n0], [m, n1]], via_tag=list(vias))

    def label(self, layer, text, x, y, half=100):
        pin = self.laygo2.object.physical.Pin(
            xy=np.array([[x - half, y - half], [x + half, y + half]]), layer=[layer, "pin"], netname=text)
        self.design.append(pin)

    def free_column(self, low, high, tracks, avoid=()):
        """The first column in [low, high] without via1 on the tracks and two columns from those avoided"""
        for m in range(low, high + 1):
            if any((m, n) in self.via1s for n in tracks):
                continue
            if any(abs(m - other) < 2 for other in avoid):
                continue
            return m
        raise ValueError(f"{self.design.name}: no free column in {low}..{high} for tracks {tracks}")

    def write(self):
        return export.write_design(self.kit.canvas, self.design, self.design.name)


def place_row(builder, devices, y, transform, start=1):
    """Place devices left to right from column start; returns instances and the next free column"""
    placed = []
    column = start
    for drawn in devices:
        placed.append(builder.place(drawn, column * PITCH, y, transform))
        column += drawn.width // PITCH
    return placed, column


def pins_named(instance, prefix):
    return [pin for name, pin in instance.pins.items() if name.startswith(prefix)]


def rails(builder, width, height, nwell_low):
    """VSS rail and p-tap at the bottom, VDD rail and n-tap at the top, n-well over the PMOS row"""
    kit = builder.kit
    columns = width // PITCH
    builder.place(kit.canvas.rail("p", columns), 0, 0)
    builder.place(kit.canvas.rail("n", columns), 0, height, "MX")
    builder.rect("nwell", -180, nwell_low, width + 180, height)


def row_heights(kit, params):
    """Row heights shared by the delay cell and the bias, so that their channels line up"""
    entries = list(params["cell"].values()) + list(params["bias"].values())
    n = least_height(kit, [entry for entry in entries if "nfet" in entry["kind"]])
    p = least_height(kit, [entry for entry in entries if "pfet" in entry["kind"]])
    return Rows(n, p)


def nwell_low(height, rows, widest_p):
    return height - (tech.DIFF_START + tech.nm(widest_p) + tech.NWELL_DIFF)


def dcell(kit, params, rows, least_columns=0):
    cell = params["cell"]
    builder = Builder(kit, "dcell")
    height = rows.height(len(CHANNEL))
    base = rows.channel_base()
    track = {name: base + index for index, name in enumerate(CHANNEL)}

    # Place both stages in each row
    order_p = [("input_p", False), ("starve_p", True), ("const_p", True)] * 2
    order_n = [("input_n", False), ("starve_n", True), ("const_n", True)] * 2
    devices_p = [kit.device(cell[role], tie, rows.p) for role, tie in order_p]
    devices_n = [kit.device(cell[role], tie, rows.n) for role, tie in order_n]
    placed_p, end_p = place_row(builder, devices_p, height, "MX")
    placed_n, end_n = place_row(builder, devices_n, 0, "R0")
    columns = max(end_p, end_n, least_columns - 2) + 2
    width = columns * PITCH

    # Run every pin to its track
    users = defaultdict(list)
    gates = {("p", 1): "VCP", ("p", 2): "VBP", ("n", 1): "VCN", ("n", 2): "VBN"}
    for row, placed in (("p", placed_p), ("n", placed_n)):
        data, local = f"data_{row}", f"s{row}"
        for index, instance in enumerate(placed):
            stage, role = index // 3 + 1, index % 3
            into, out = ("A", "M") if stage == 1 else ("M", "Y")
            if role == 0:
                targets = {"G": (data, into), "S": (local, f"{local}{stage}"), "D": (data, out)}
            else:
                gate = gates[(row, role)]
                targets = {"G": (gate, gate), "D": (local, f"{local}{stage}")}
            for prefix, (name, net) in targets.items():
                for pin in pins_named(instance, prefix):
                    m = builder.drop(pin, track[name])
                    users[(name, net)].append(m)

    # Full-width buses and shields
    for name in ("VCN", "VBN", "VBP", "VCP"):
        builder.segment(track[name], 0, 0, left=0, right=width)
    for index in SHIELDS:
        builder.segment(base + index, 0, 0, left=0, right=width)

    # Local nodes between each stage's devices
    for name in ("sp", "sn"):
        for stage in (1, 2):
            found = users[(name, f"{name}{stage}")]
            builder.segment(track[name], min(found), max(found))

    # Join the data tracks of the two rows with met3
    join_a = 0
    join_y = columns - 2
    low = max(max(users[("data_p", "A")]), max(users[("data_n", "A")])) + 2
    high = min(min(users[("data_p", "Y")]), min(users[("data_n", "Y")])) - 2
    join_m = builder.free_column(low, high, [track["data_p"], track["data_n"]], avoid=(join_a, join_y))
    for name in ("data_p", "data_n"):
        builder.segment(track[name], 0, max(users[(name, "A")]), left=0)
        found = users[(name, "M")] + [join_m]
        builder.segment(track[name], min(found), max(found))
        builder.segment(track[name], min(users[(name, "Y")]), 0, right=width)
    for m in (join_a, join_m, join_y):
        builder.riser(m, track["data_n"], track["data_p"])

    # Tie the shields to the VSS rail in column 0
    builder.design.route(grid=kit.metal12, mn=[[0, 0], [0, base + SHIELDS[-1]]])
    for index in SHIELDS:
        builder.via1(0, base + index)

    # Rails, wells and labels
    rails(builder, width, height, nwell_low(height, rows, widest(cell.values(), "pfet")))
    builder.label("met2", "A", 100, tech.column(track["data_p"]))
    builder.label("met2", "Y", width - 100, tech.column(track["data_p"]))
    for name in ("VCP", "VCN", "VBP", "VBN"):
        builder.label("met2", name, 100, tech.column(track[name]))
    builder.label("met1", "VDD", 100, height - 200)
    builder.label("met1", "VSS", 100, 200)

    builder.width, builder.height = width, height
    builder.track_of = track
    builder.join_y = join_y
    return builder


def buffer_rows(kit, params):
    entries = list(params["buffer"].values())
    n = least_height(kit, [entry for entry in entries if "nfet" in entry["kind"]])
    p = least_height(kit, [entry for entry in entries if "pfet" in entry["kind"]])
    return Rows(n, p)


def buffer_devices(kit, params, rows):
    """First inverter, phase output inverter and detector output inverter, both rows"""
    buffer = params["buffer"]
    devices_n = [kit.device(buffer[role], True, rows.n) for role in ("inv1_n", "inv2_n", "inv2_n")]
    devices_p = [kit.device(buffer[role], True, rows.p) for role in ("inv1_p", "inv2_p", "inv2_p")]
    return devices_n, devices_p


def buffer_columns(kit, params):
    """Columns that a tap buffer needs: its NMOS and PMOS side by side, with the spare columns"""
    devices_n, devices_p = buffer_devices(kit, params, buffer_rows(kit, params))
    used = sum(drawn.width for drawn in devices_n + devices_p) // PITCH
    return 1 + used + 6


def tapbuf(kit, params, columns, input_column=None):
    """Split buffer: X drives the phase output Y and the detector output P.

    The NMOS and PMOS sit in different columns, so any pin reaches any track.
    """
    builder = Builder(kit, "tapbuf")
    rows = buffer_rows(kit, params)
    height = rows.height(len(BUFFER_CHANNEL))
    base = rows.channel_base()
    track = {name: base + index for index, name in enumerate(BUFFER_CHANNEL)}
    top = height // PITCH - 1
    input_column = columns - 2 if input_column is None else input_column

    # Place the NMOS, then the PMOS to their right
    devices_n, devices_p = buffer_devices(kit, params, rows)
    placed_n, end_n = place_row(builder, devices_n, 0, "R0")
    placed_p, end_p = place_row(builder, devices_p, height, "MX", start=end_n)
    if end_p + 2 > columns:
        raise ValueError(f"tapbuf needs {end_p + 2} columns but the delay cell gives {columns}")
    width = columns * PITCH

    # Run the pins to the A, X, Y and P tracks
    users = defaultdict(list)
    for placed in (placed_n, placed_p):
        for instance, gate, drain in zip(placed, ("A", "X", "X"), ("X", "Y", "P")):
            for pin in pins_named(instance, "G"):
                users[gate].append(builder.drop(pin, track[gate]))
            for pin in pins_named(instance, "D"):
                users[drain].append(builder.drop(pin, track[drain]))

    # Input riser from the top edge, output risers to the bottom edge
    phase_column = builder.free_column(1, columns - 2, [track["Y"]], avoid=(input_column,))
    detector_column = builder.free_column(1, columns - 2, [track["P"]], avoid=(input_column, phase_column))
    users["A"].append(input_column)
    users["Y"].append(phase_column)
    users["P"].append(detector_column)
    for name, found in users.items():
        builder.segment(track[name], min(found), max(found))
    builder.riser(input_column, track["A"], top, vias=(True, False))
    builder.riser(phase_column, track["Y"], 0, vias=(True, False))
    builder.riser(detector_column, track["P"], 0, vias=(True, False))

    # Rails, wells and labels
    rails(builder, width, height, nwell_low(height, rows, widest(params["buffer"].values(), "pfet")))
    builder.label("met3", "A", tech.column(input_column), height - 200)
    builder.label("met3", "Y", tech.column(phase_column), 200)
    builder.label("met3", "P", tech.column(detector_column), 200)
    builder.label("met1", "VDD", 100, height - 200)
    builder.label("met1", "VSS", 100, 200)

    builder.width, builder.height = width, height
    builder.input_column = input_column
    builder.phase_column, builder.detector_column = phase_column, detector_column
    return builder


def vbias(kit, params, rows):
    """Diode NMOS and mirror NMOS on IBIAS, diode PMOS giving VBP, on the delay cell's channel"""
    bias = params["bias"]
    builder = Builder(kit, "vbias")
    height = rows.height(len(CHANNEL))
    base = rows.channel_base()
    track = {name: base + index for index, name in enumerate(CHANNEL)}

    # Place the mirror, then the NMOS diode with the PMOS diode over it; the mirror's drain
    # climbs to VBP, so no PMOS may sit over the mirror
    devices_n = [kit.device(bias[role], True, rows.n) for role in ("mirror_n", "diode_n")]
    diode_p = kit.device(bias["diode_p"], True, rows.p)
    (mirror_n, diode_n), end_n = place_row(builder, devices_n, 0, "R0")
    shared = 1 + devices_n[0].width // PITCH
    (diode_p,), end_p = place_row(builder, [diode_p], height, "MX", start=shared)
    columns = max(end_n, end_p) + 1
    width = columns * PITCH

    # Run the pins to the IBIAS and VBP tracks
    for instance, gate, drain in ((diode_n, "VBN", "VBN"), (mirror_n, "VBN", "VBP"), (diode_p, "VBP", "VBP")):
        for pin in pins_named(instance, "G"):
            builder.drop(pin, track[gate])
        for pin in pins_named(instance, "D"):
            builder.drop(pin, track[drain])
    for name in ("VCN", "VBN", "VBP", "VCP"):
        builder.segment(track[name], 0, 0, left=0, right=width)
    for index in SHIELDS:
        builder.segment(base + index, 0, 0, left=0, right=width)

    # Tie the shields to the VSS rail in column 0
    builder.design.route(grid=kit.metal12, mn=[[0, 0], [0, base + SHIELDS[-1]]])
    for index in SHIELDS:
        builder.via1(0, base + index)

    # Rails, wells and labels
    rails(builder, width, height, nwell_low(height, rows, widest(bias.values(), "pfet")))
    builder.label("met2", "IBIAS", 100, tech.column(track["VBN"]))
    builder.label("met2", "VBP", 100, tech.column(track["VBP"]))
    builder.label("met1", "VDD", 100, height - 200)
    builder.label("met1", "VSS", 100, 200)

    builder.width, builder.height = width, height
    builder.track_of = track
    return builder

"""Delay cell, tap loads, bias and rings"""

from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from . import export, primitives, tech, templates
from .primitives import Drawn
from .tech import PITCH

# Control groups on met2 over each row, counted from the rail; the track next to a rail is too
# close to it for a gate via, so each group starts one track in
CONTROLS_N = ["shield", "VCN", "shield", "VBN", "shield"]
CONTROLS_P = ["shield", "VCP", "shield", "VBP", "shield"]

# Outputs of each load on a tap
TAP_OUTPUTS = {"tapbuf": ("Y", "P"), "tapbuf_phase": ("Y",), "tapload": ()}

# Rings around a block, in nm from the edge of its placed cells; ring cells sit on the placement grid
GUARD_OUTER = 3 * PITCH
GUARD_WIDTH = 500
WELL_OUTER = 6 * PITCH
WELL_TAP = 620
WELL_INSET = 380
EDGE = WELL_OUTER + WELL_INSET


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
    """Heights of the bias rows and of the input devices between them, in nm"""

    n: int
    p: int
    input_n: int = 0
    input_p: int = 0
    well_p: int = 0
    well_input: int = 0


class Tracks:
    """Tracks of the delay cell and the bias, counted from the VSS rail.

    The bias devices sit on the rails under their controls. The input devices fill a middle
    band: their sources run down to sn and up to sp, and their gates and drains meet on the
    data track between them, so the data path stays short. Local nodes keep two pitches from
    the nearest shield.
    """

    def __init__(self, rows):
        n_rows, p_rows = rows.n // PITCH, rows.p // PITCH
        input_n, input_p = rows.input_n // PITCH, rows.input_p // PITCH
        self.n_pin = n_rows - 1
        self.sn = max(n_rows, len(CONTROLS_N) + 1) + 1
        self.data = self.sn + input_n
        self.sp = self.data + input_p
        self.top = self.sp + max(p_rows, len(CONTROLS_P) + 3)
        self.p_pin = self.top - p_rows + 1
        self.height = (self.top + 1) * PITCH
        well_bias = self.height - (tech.DIFF_START + rows.well_p + tech.NWELL_DIFF)
        well_input = (self.sp + 1) * PITCH - (tech.DIFF_START + rows.well_input + tech.NWELL_DIFF)
        self.nwell_low = min(well_bias, well_input)
        self.named = {}
        self.shields = []
        for index, name in enumerate(CONTROLS_N):
            self._add(name, 1 + index)
        for index, name in enumerate(CONTROLS_P):
            self._add(name, self.top - 2 - index)

    def _add(self, name, n):
        if name == "shield":
            self.shields.append(n)
        else:
            self.named[name] = n

    def __getitem__(self, name):
        return self.named[name]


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
        if start == n:
            self.via1(m, n)
        else:
            self.design.route(grid=self.kit.metal12, mn=[[m, start], [m, n]], via_tag=[False, True])
        return m

    def column_wire(self, m, n0, n1):
        """Met1 on column m from track n0 to n1, without vias"""
        self.design.route(grid=self.kit.metal12, mn=[[m, n0], [m, n1]], via_tag=[False, False])

    def tie_shields(self, m, shields):
        """Join the met2 shields to the VSS rail with met1 on column m"""
        self.design.route(grid=self.kit.metal12, mn=[[m, 0], [m, max(shields)]])
        for n in shields:
            self.via1(m, n)

    def via1(self, m, n):
        self.design.via(grid=self.kit.metal12, mn=[m, n])

    def segment(self, n, m0, m1, left=None, right=None):
        """Met2 on track n from column m0 to m1, or out to the x given as left or right"""
        x0 = tech.column(m0) - tech.MET2_END if left is None else left
        x1 = tech.column(m1) + tech.MET2_END if right is None else right
        return self.track("met2", x0, x1, tech.column(n), tech.MET2_WIDTH)

    def data_wire(self, n, m0, m1, left=None, right=None):
        """Met3 on track n from column m0 to m1, or out to the x given as left or right"""
        x0 = tech.column(m0) - tech.MET3_END if left is None else left
        x1 = tech.column(m1) + tech.MET3_END if right is None else right
        return self.track("met3", x0, x1, tech.column(n), tech.MET3_WIDTH)

    def via2(self, m, n):
        self.design.via(grid=self.kit.metal23, mn=[m, n])

    def riser(self, m, n0, n1, vias=(True, True)):
        """Met3 on column m from track n0 to n1"""
        return self.design.route(grid=self.kit.metal23, mn=[[m, n0], [m, n1]], via_tag=list(vias))

    def label(self, layer, text, x, y, half=100):
        pin = self.laygo2.object.physical.Pin(
            xy=np.array([[x - half, y - half], [x + half, y + half]]), layer=[layer, "pin"], netname=text)
        self.design.append(pin)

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
    """Bias row heights shared by the delay cell and the bias, so that their tracks line up"""
    cell = params["cell"]
    bias = [entry for role, entry in cell.items() if not role.startswith("input")] + list(params["bias"].values())
    n = least_height(kit, [entry for entry in bias if "nfet" in entry["kind"]])
    p = least_height(kit, [entry for entry in bias if "pfet" in entry["kind"]])
    input_n = kit.device(cell["input_n"], "down").height
    input_p = kit.device(cell["input_p"], "down").height
    well = max(tech.nm(entry["w"]) for entry in bias if "pfet" in entry["kind"])
    return Rows(n, p, input_n, input_p, well, tech.nm(cell["input_p"]["w"]))


def nwell_low(height, rows, widest_p):
    return height - (tech.DIFF_START + tech.nm(widest_p) + tech.NWELL_DIFF)


def device_columns(drawn, nf):
    """Columns of the gate and of each source and drain stripe, from the device's left edge"""
    span = (drawn.width // PITCH - 2) // nf
    return [0] + [1 + index * span for index in range(nf + 1)]


def dcell(kit, params, rows, buffer_need=0):
    cell = params["cell"]
    builder = Builder(kit, "dcell")
    tracks = Tracks(rows)
    height = tracks.height
    users = defaultdict(list)
    gates = {"starve_n": "VCN", "const_n": "VBN", "starve_p": "VCP", "const_p": "VBP"}

    # Place the bias devices of each stage on their rails, both rows starting at the same column
    starts, column = [], 1
    for stage in (1, 2):
        starts.append(column)
        ends = []
        for kind, y, transform in (("n", 0, "R0"), ("p", height, "MX")):
            local = f"s{kind}"
            roles = [f"starve_{kind}", f"const_{kind}"]
            devices = [kit.device(cell[role], True, getattr(rows, kind)) for role in roles]
            placed, end = place_row(builder, devices, y, transform, start=column)
            ends.append(end)
            for role, instance in zip(roles, placed):
                for pin in pins_named(instance, "G"):
                    builder.drop(pin, tracks[gates[role]])
                for pin in pins_named(instance, "D"):
                    users[(local, f"{local}{stage}")].append(builder.drop(pin, getattr(tracks, local)))
        column = max(ends)

    # Place each input pair over its stage in shared columns, the sources facing the local
    # nodes and the gates and drains facing the data track
    inputs = {kind: kit.device(cell[f"input_{kind}"], "down") for kind in "np"}
    pair_width = max(drawn.width for drawn in inputs.values()) // PITCH

    # Move the second pair right as far as the tap buffer allows, because the output carries
    # the tap load and the inner node does not
    tap_offset = device_columns(inputs["p"], cell["input_p"]["nf"])[2]
    second = max(starts[1], min(column - buffer_need - tap_offset, column - pair_width))
    for stage, first in zip((1, 2), (starts[0], second)):
        into, out = ("A", "M") if stage == 1 else ("M", "Y")
        for kind, y, transform in (("n", tracks.sn * PITCH, "R0"), ("p", (tracks.sp + 1) * PITCH, "MX")):
            local = f"s{kind}"
            pair = builder.place(inputs[kind], first * PITCH, y, transform)
            for pin in pins_named(pair, "S"):
                users[(local, f"{local}{stage}")].append(builder.drop(pin, getattr(tracks, local)))
            for pin in pins_named(pair, "D"):
                users[("data", out)].append(builder.drop(pin, tracks.data))
            if kind == "p" and stage == 2:
                drains_p = [templates.pin_point(pin)[0] for pin in pins_named(pair, "D")]
        builder.column_wire(first, tracks.data - 1, tracks.data + 1)
        builder.via1(first, tracks.data)
        users[("data", into)].append(first)
    column = max(column, second + pair_width)

    # Tap the output over the first PMOS drain, which the tap buffer input sits over
    tap_column = min(drains_p)
    columns = max(column + 1, tap_column + buffer_need + 1)
    width = columns * PITCH

    # Data nets on met3 over the middle track, local nodes on met2; vias in neighbouring
    # columns share a met2 strap, because their met2 pads are closer than the spacing rule
    for (name, net), found in users.items():
        if name != "data":
            continue
        found = sorted(set(found))
        for m in found:
            builder.via2(m, tracks.data)
        for left, right in zip(found, found[1:]):
            if right - left == 1:
                builder.segment(tracks.data, left, right)
    builder.data_wire(tracks.data, 0, max(users[("data", "A")]), left=0)
    found = users[("data", "M")]
    builder.data_wire(tracks.data, min(found), max(found))
    builder.data_wire(tracks.data, min(users[("data", "Y")]), 0, right=width)
    builder.riser(tap_column, tracks.data, tracks.data + 1, vias=(False, False))
    for name in ("sn", "sp"):
        for stage in (1, 2):
            found = users[(name, f"{name}{stage}")]
            builder.segment(getattr(tracks, name), min(found), max(found))

    # Full-width controls and shields, the shields tied to VSS in the last column
    for name in ("VCN", "VBN", "VBP", "VCP"):
        builder.segment(tracks[name], 0, 0, left=0, right=width)
    for n in tracks.shields:
        builder.segment(n, 0, 0, left=0, right=width)
    builder.tie_shields(columns - 1, tracks.shields)

    # Rails, wells and labels
    rails(builder, width, height, tracks.nwell_low)
    builder.label("met3", "A", 100, tech.column(tracks.data))
    builder.label("met3", "Y", width - 100, tech.column(tracks.data))
    for name in ("VCP", "VCN", "VBP", "VBN"):
        builder.label("met2", name, 100, tech.column(tracks[name]))
    builder.label("met1", "VDD", 100, height - 200)
    builder.label("met1", "VSS", 100, 200)

    builder.width, builder.height = width, height
    builder.tracks = tracks
    builder.tap_column = tap_column
    return builder


def buffer_rows(kit, params):
    entries = list(params["buffer"].values())
    n = least_height(kit, [entry for entry in entries if "nfet" in entry["kind"]])
    p = least_height(kit, [entry for entry in entries if "pfet" in entry["kind"]])
    return Rows(n, p)


def buffer_pairs(kit, params, rows):
    """NMOS and PMOS of the first inverter, the phase output inverter and the detector output inverter"""
    buffer = params["buffer"]
    roles = (("inv1_n", "inv1_p"), ("inv2_n", "inv2_p"), ("inv2_n", "inv2_p"))
    return [(kit.device(buffer[role_n], True, rows.n), kit.device(buffer[role_p], True, rows.p))
            for role_n, role_p in roles]


def buffer_columns(kit, params):
    """Columns that the tap buffer's inverters take from the input gate on"""
    pairs = buffer_pairs(kit, params, buffer_rows(kit, params))
    return sum(max(drawn_n.width, drawn_p.width) for drawn_n, drawn_p in pairs) // PITCH + 1


def tapbuf(kit, params, columns, input_column, name="tapbuf", cellname=None):
    """Load on a tap, of the delay cell's width: the split buffer, the phase buffer or the dummy input.

    Each inverter's NMOS and PMOS share columns. The input arrives from the delay cell over the
    first gate column and lands on the PMOS gate pin.
    """
    builder = Builder(kit, cellname or name)
    rows = buffer_rows(kit, params)
    n_rows, p_rows = rows.n // PITCH, rows.p // PITCH
    outputs, inner = n_rows, n_rows + 1
    n_pin, p_pin = n_rows - 1, n_rows + 2
    height = (n_rows + 2 + p_rows) * PITCH
    top = height // PITCH - 1
    width = columns * PITCH
    stages = [("A", "X")] + [("X", output) for output in TAP_OUTPUTS[name]]

    # Place the inverters from the input column on
    users = defaultdict(list)
    risers = {}
    column = input_column
    for (drawn_n, drawn_p), (gate, drain) in zip(buffer_pairs(kit, params, rows), stages):
        placed_n = builder.place(drawn_n, column * PITCH, 0, "R0")
        placed_p = builder.place(drawn_p, column * PITCH, height, "MX")
        builder.column_wire(column, n_pin, p_pin)
        if gate == "X":
            builder.via1(column, inner)
            users[gate].append(column)
        else:
            builder.via1(column, p_pin)
        if name == "tapload":
            # Tie each drain to its own rail, so the dummy input draws no current
            for pin in pins_named(placed_n, "D"):
                builder.column_wire(templates.pin_point(pin)[0], 0, n_pin)
            for pin in pins_named(placed_p, "D"):
                builder.column_wire(templates.pin_point(pin)[0], p_pin, top)
        else:
            track = inner if drain == "X" else outputs
            for instance in (placed_n, placed_p):
                for pin in pins_named(instance, "D"):
                    users[drain].append(builder.drop(pin, track))
        if drain != "X":
            risers[drain] = min(templates.pin_point(pin)[0] for pin in pins_named(placed_n, "D"))
        column += max(drawn_n.width, drawn_p.width) // PITCH
    if column + 1 > columns:
        raise ValueError(f"{name} needs {column + 1} columns from input column {input_column} but the delay cell gives {columns}")

    # X on the inner track, the outputs down to the bottom edge and the input up to the top edge
    if users["X"]:
        builder.segment(inner, min(users["X"]), max(users["X"]))
    for output in TAP_OUTPUTS[name]:
        builder.segment(outputs, min(users[output]), max(users[output]))
        builder.riser(risers[output], outputs, 0, vias=(True, False))
    builder.riser(input_column, p_pin, top, vias=(True, False))

    # Rails, wells and labels
    rails(builder, width, height, nwell_low(height, rows, widest(params["buffer"].values(), "pfet")))
    builder.label("met3", "A", tech.column(input_column), height - 200)
    for output in TAP_OUTPUTS[name]:
        builder.label("met3", output, tech.column(risers[output]), 200)
    builder.label("met1", "VDD", 100, height - 200)
    builder.label("met1", "VSS", 100, 200)

    builder.width, builder.height = width, height
    builder.input_column = input_column
    builder.phase_column = risers.get("Y")
    builder.detector_column = risers.get("P")
    return builder


def vbias(kit, params, rows):
    """Diode NMOS and mirror NMOS on IBIAS, diode PMOS giving VBP, on the delay cell's tracks"""
    bias = params["bias"]
    builder = Builder(kit, "vbias")
    tracks = Tracks(rows)
    height = tracks.height

    # Place the mirror on the rail, the NMOS diode over it in the middle band when it fits there,
    # and the PMOS diode at the first column that keeps its sources off the mirror's drains,
    # which climb to VBP
    mirror = kit.device(bias["mirror_n"], True, rows.n)
    (mirror_n,), end_n = place_row(builder, [mirror], 0, "R0")
    taken = {1 + m for m in device_columns(mirror, bias["mirror_n"]["nf"])}
    climbing = set(list(sorted(taken))[2::2])
    banded = kit.device(bias["diode_n"], "down")
    if banded.height <= rows.input_n:
        offsets = device_columns(banded, bias["diode_n"]["nf"])
        start = next(c for c in range(1, end_n + 1) if not taken & {c + m for m in offsets})
        diode_n = builder.place(banded, start * PITCH, tracks.sn * PITCH, "R0")
        end_n = max(end_n, start + banded.width // PITCH)
        for pin in pins_named(diode_n, "S"):
            m = templates.pin_point(pin)[0]
            builder.column_wire(m, 0, tracks.sn)
    else:
        (diode_n,), end_n = place_row(builder, [kit.device(bias["diode_n"], True, rows.n)], 0, "R0", start=end_n)
    diode = kit.device(bias["diode_p"], True, rows.p)
    offsets = device_columns(diode, bias["diode_p"]["nf"])[1::2]
    start = next(c for c in range(1, end_n + 2) if not climbing & {c + m for m in offsets})
    (diode_p,), end_p = place_row(builder, [diode], height, "MX", start=start)
    columns = max(end_n, end_p) + 1
    width = columns * PITCH

    # Run the pins to the IBIAS and VBP tracks
    for instance, gate, drain in ((diode_n, "VBN", "VBN"), (mirror_n, "VBN", "VBP"), (diode_p, "VBP", "VBP")):
        for pin in pins_named(instance, "G"):
            builder.drop(pin, tracks[gate])
        for pin in pins_named(instance, "D"):
            builder.drop(pin, tracks[drain])
    for name in ("VCN", "VBN", "VBP", "VCP"):
        builder.segment(tracks[name], 0, 0, left=0, right=width)
    for n in tracks.shields:
        builder.segment(n, 0, 0, left=0, right=width)
    builder.tie_shields(0, tracks.shields)

    # Rails, wells and labels
    rails(builder, width, height, tracks.nwell_low)
    builder.label("met2", "IBIAS", 100, tech.column(tracks["VBN"]))
    builder.label("met2", "VBP", 100, tech.column(tracks["VBP"]))
    builder.label("met1", "VDD", 100, height - 200)
    builder.label("met1", "VSS", 100, 200)

    builder.width, builder.height = width, height
    builder.tracks = tracks
    return builder


def guard_ring(builder, box):
    """Closed p+ tap ring tied to VSS around the box"""
    x0, y0, x1, y1 = box
    ring = builder.kit.canvas.cached(f"guard_ring_{builder.design.name}", lambda name: _ring(
        builder.kit.canvas, name, "p", x1 - x0 + 2 * GUARD_OUTER, y1 - y0 + 2 * GUARD_OUTER, GUARD_WIDTH, 0))
    builder.place(ring, x0 - GUARD_OUTER, y0 - GUARD_OUTER)


def well_ring(builder, box):
    """Closed n-well ring with its n-tap, tied to VDD, outside the guard ring"""
    x0, y0, x1, y1 = box
    ring = builder.kit.canvas.cached(f"well_ring_{builder.design.name}", lambda name: _ring(
        builder.kit.canvas, name, "n", x1 - x0 + 2 * WELL_OUTER, y1 - y0 + 2 * WELL_OUTER, WELL_TAP, WELL_INSET))
    builder.place(ring, x0 - WELL_OUTER, y0 - WELL_OUTER)


def _ring(canvas, name, kind, width, height, band, well):
    cell = canvas.layout.create_cell(name)
    canvas.tap_ring(cell, kind, (0, 0, width, height), band, well)
    return Drawn(cell, width, height)

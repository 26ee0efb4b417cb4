"""Folded delay line"""

import operator

from ... import netlist, params as parameters
from .. import cells, tech
from ..cells import EDGE, GUARD_OUTER, GUARD_WIDTH, WELL_OUTER, WELL_TAP
from ..primitives import Drawn
from ..tech import HALF, PITCH, RAIL_HEIGHT

# Free columns left of the cells, and the column that both detector routes share, two columns
# from the cells' met3 and as far from the n-well ring as that allows. One column gives both
# routes the same surroundings.
MARGIN = 2
DETECTOR_COLUMN = 0
INPUT_VIA = 3

# Straps right of the turn that join the controls of both rows, two columns apart, starting
# with a VSS strap on the shields so that the turn wire does not run beside a control
STRAPS = ("shield", "VCN", "VBN", "VBP", "VCP")


class Fold:
    """Placement of a line in two rows that share the VSS rail in the middle.

    The bottom row runs left to right, mirrored so that its VSS rail is on top, with its tap
    loads below it. The top row is the bottom row's arrangement turned by 180 degrees: it runs
    right to left with its tap loads above it. Both rows end at the same x on the right, where
    the turn wire climbs from the last cell of the bottom row to the first of the top row.
    """

    def __init__(self, total, width, height, load_height, bias_width):
        self.total = total
        self.bottom = total // 2
        self.width = width
        self.right = MARGIN * PITCH + max((total - self.bottom) * width, self.bottom * width + bias_width)
        self.start = self.right - self.bottom * width
        self.bias_x = self.start - bias_width
        self.middle = load_height + height
        self.top = 2 * self.middle
        self.load_height = load_height

    def in_bottom(self, index):
        return index < self.bottom

    def x(self, index):
        """Left edge of the slot of cell index"""
        if self.in_bottom(index):
            return self.right - (self.bottom - index) * self.width
        return self.right - (index - self.bottom + 1) * self.width

    def track(self, index, n):
        """Line track of track n of the delay cell in the row of cell index"""
        if self.in_bottom(index):
            return self.middle // PITCH - 1 - n
        return self.middle // PITCH + n

    def load_track(self, index, n):
        """Line track of track n of the tap load of cell index"""
        if self.in_bottom(index):
            return n
        return self.top // PITCH - 1 - n

    def column(self, index, m, mirrored=False):
        """Line column of column m of the cell or load in the slot of cell index"""
        if mirrored:
            m = self.width // PITCH - 1 - m
        x = self.x(index)
        if self.in_bottom(index):
            return x // PITCH + m
        return (x + self.width) // PITCH - 1 - m

    def place(self, builder, drawn, index, load=False, mirrored=False):
        x = self.x(index)
        if self.in_bottom(index):
            if load and mirrored:
                return builder.place(drawn, x + self.width, 0, "MY")
            y, transform = (0, "R0") if load else (self.middle, "MX")
            return builder.place(drawn, x, y, transform)
        if load and mirrored:
            return builder.place(drawn, x, self.top, "MX")
        y, transform = (self.top, "R180") if load else (self.middle, "MY")
        return builder.place(drawn, x + self.width, y, transform)


def pin_tracks(lengths, low, high, blocked):
    """Tracks of the tap 0 and tap N pins that give both detector routes the same length.

    lengths(n0, n1) returns both lengths for pins on tracks n0 and n1. The tap N pin sits at
    least two tracks above the tap 0 pin, so that the two met3 routes keep their spacing, and
    neither pin runs over a blocked track.
    """
    best = None
    for n0 in range(low, high):
        for gap in range(2, 7):
            n1 = n0 + gap
            if n1 >= high or {n0, n1} & blocked:
                continue
            first, second = lengths(n0, n1)
            key = (abs(first - second), gap)
            if best is None or key < best[0]:
                best = (key, n0, n1)
    return best[1], best[2]


def line(kit, params, name):
    spec = parameters.line(params, name)
    active = spec["cells"]
    total = active + spec["dummies"]
    loads = netlist.tap_loads(name, active)
    builder = cells.Builder(kit, name)

    # Build the cells; every tap load takes the delay cell's width
    rows = cells.row_heights(kit, params)
    need = cells.buffer_columns(kit, params)
    delay = cells.dcell(kit, params, rows, buffer_need=need)
    columns = delay.width // PITCH
    parts = {"dcell": delay, "vbias": cells.vbias(kit, params, rows)}
    for kind in sorted(set(loads)):
        parts[kind] = cells.tapbuf(kit, params, columns, input_column=delay.tap_column, name=kind)

    # The split buffer drawn facing the other way, for placing mirrored about its input
    if delay.tap_column >= need - 1:
        parts["tapbuf_mirrored"] = cells.tapbuf(kit, params, columns, input_column=columns - 1 - delay.tap_column,
                                                cellname="tapbuf_mirrored")
    drawn = {kind: Drawn(part.write(), part.width, part.height) for kind, part in parts.items()}
    buffer = parts["tapbuf"]
    fold = Fold(total, delay.width, delay.height, buffer.height, parts["vbias"].width)
    tracks = delay.tracks
    top = fold.top

    # Mirror the end buffers where that brings their detector outputs closer together
    ends = {0: -1, active: top // PITCH}
    choices = [(False, False)]
    if "tapbuf_mirrored" in parts:
        choices += [(True, False), (False, True), (True, True)]

    def detector_columns(choice):
        return [fold.column(index, parts["tapbuf_mirrored" if flip else "tapbuf"].detector_column, flip)
                for index, flip in zip(ends, choice)]

    mirrored = dict(zip(ends, min(choices, key=lambda choice: abs(operator.sub(*detector_columns(choice))))))
    starts = dict(zip(ends, detector_columns(tuple(mirrored.values()))))

    # Place the bias left of the first cell, the cells in two rows and a load on every tap
    builder.place(drawn["vbias"], fold.bias_x, fold.middle, "MX")
    for index in range(total):
        fold.place(builder, drawn["dcell"], index)
    for index, kind in enumerate(loads):
        flip = mirrored.get(index, False)
        fold.place(builder, drawn["tapbuf_mirrored" if flip else kind], index, load=True, mirrored=flip)
        input_track = fold.load_track(index, buffer.height // PITCH - 1)
        builder.riser(fold.column(index, delay.tap_column), fold.track(index, tracks.data), input_track,
                      vias=(False, False))

    # Turn from the last cell of the bottom row up to the first of the top row
    turn = fold.right // PITCH - 1
    last = fold.bottom - 1
    low, high = fold.track(last, tracks.data), fold.track(last + 1, tracks.data)
    builder.riser(turn, low, high, vias=(False, False))

    # Phase outputs out over the rings, down from the bottom row and up from the top row
    edges = (tech.index_of(-EDGE + HALF), tech.index_of(top + EDGE - HALF))
    for index, kind in enumerate(loads):
        if kind == "tapload":
            continue
        flip = mirrored.get(index, False)
        m = fold.column(index, parts["tapbuf_mirrored" if flip else kind].phase_column, flip)
        edge = edges[0] if fold.in_bottom(index) else edges[1]
        builder.riser(m, fold.load_track(index, 0), edge, vias=(False, False))
        builder.label("met3", f"TAP{index}", tech.column(m), tech.column(edge))

    # Detector outputs: past the outer rail, along met2 to the column left of the cells, on met3
    # up or down that column and out to two neighbouring pins at the left edge. The pin heights
    # make both routes equally long.
    def lengths(n0, n1):
        return [PITCH + tech.column(starts[index]) - tech.column(DETECTOR_COLUMN) + abs(end - pin) * PITCH
                + tech.column(DETECTOR_COLUMN) + EDGE for (index, end), pin in zip(ends.items(), (n0, n1))]

    # Keep the pins off the tracks of the input and the controls, which run out under them
    exits = [fold.track(0, tracks.data)]
    exits += [fold.track(index, tracks[signal]) for signal in ("VCN", "VBN", "VCP") for index in (0, total - 1)]
    pins = pin_tracks(lengths, 1, top // PITCH - 1, set(exits))
    for (index, end), pin in zip(ends.items(), pins):
        builder.riser(starts[index], fold.load_track(index, 0), end, vias=(False, True))
        builder.segment(end, DETECTOR_COLUMN, starts[index])
        builder.riser(DETECTOR_COLUMN, end, pin, vias=(True, False))
        builder.track("met3", -EDGE, tech.column(DETECTOR_COLUMN) + tech.MET3_WIDTH // 2, tech.column(pin),
                      tech.MET3_WIDTH)
        builder.label("met3", f"PD{index}", -EDGE + 200, tech.column(pin))

    # Input on met2 under the detector routes, then met3 into the first cell
    data = fold.track(0, tracks.data)
    builder.segment(data, 0, INPUT_VIA, left=-EDGE)
    builder.via2(INPUT_VIA, data)
    builder.data_wire(data, INPUT_VIA, 0, right=fold.start + HALF)
    builder.label("met2", "IN", -EDGE + 200, tech.column(data))

    # Controls and shields of both rows out to the left edge, so that each detector route
    # crosses the same wires; the pins are on the bottom row
    lefts = {0: fold.bias_x, total - 1: fold.x(total - 1)}
    for index, left in lefts.items():
        for n in [tracks[signal] for signal in ("VCN", "VBN", "VCP")] + tracks.shields:
            builder.segment(fold.track(index, n), 0, 0, left=-EDGE, right=left + HALF)
    for signal, net in (("VCP", "VCP"), ("VCN", "VCN"), ("VBN", "IBIAS")):
        builder.label("met2", net, -EDGE + 200, tech.column(fold.track(0, tracks[signal])))

    # Controls and shields of both rows on to the straps
    strap_columns = [turn + 2 * (position + 1) for position in range(len(STRAPS))]
    right = (strap_columns[-1] + 2) * PITCH
    for signal in ("VCN", "VBN", "VBP", "VCP"):
        for index in (0, total - 1):
            builder.segment(fold.track(index, tracks[signal]), turn, strap_columns[-1])
    for n in tracks.shields:
        for index in (0, total - 1):
            builder.segment(fold.track(index, n), turn, strap_columns[-1])
    for signal, column in zip(STRAPS, strap_columns):
        ours = tracks.shields if signal == "shield" else [tracks[signal]]
        found = sorted(fold.track(index, n) for n in ours for index in (0, total - 1))
        builder.riser(column, found[0], found[-1], vias=(False, False))
        for n in found:
            builder.via2(column, n)

    # VSS rails out to the guard ring. VDD rails over it to the n-well ring on the right only,
    # so that no VDD wire crosses the detector routes.
    ring_middle = GUARD_OUTER - GUARD_WIDTH // 2
    for rail_low, rail_high in ((0, RAIL_HEIGHT), (fold.middle - RAIL_HEIGHT, fold.middle + RAIL_HEIGHT),
                                (top - RAIL_HEIGHT, top)):
        builder.rect("met1", -ring_middle, rail_low, right + ring_middle, rail_high)
    builder.label("met1", "VSS", -PITCH, RAIL_HEIGHT // 2)
    ring_column = round((right + WELL_OUTER - WELL_TAP // 2 - HALF) / PITCH)
    for rail in (fold.load_height, top - fold.load_height):
        vdd = tech.index_of(rail - HALF)
        builder.rect("met1", MARGIN * PITCH, rail - RAIL_HEIGHT, right + PITCH, rail + RAIL_HEIGHT)
        builder.design.route(grid=kit.metal12, mn=[[right // PITCH, vdd], [ring_column, vdd]], via_tag=[True, True])
    builder.label("met1", "VDD", MARGIN * PITCH + 200, fold.load_height - RAIL_HEIGHT // 2)

    # Rings
    box = (0, 0, right, top)
    cells.guard_ring(builder, box)
    cells.well_ring(builder, box)

    builder.width, builder.height = right, top
    builder.box = box
    builder.fold = fold
    builder.parts = parts
    builder.routes = {"turn": (high - low) * PITCH}
    for index, length in zip(ends, lengths(*pins)):
        builder.routes[f"PD{index}"] = length
    return builder

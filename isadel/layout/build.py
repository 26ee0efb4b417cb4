"""Delay line layout"""

import sys
from pathlib import Path

import klayout.db as kdb

from .. import kit as kits, params as parameters
from . import cells, tech
from .primitives import Drawn
from .tech import HALF, PITCH

# Rings around the line, in nm from the edge of the placed cells; ring cells sit on the placement grid
GUARD_OUTER = 3 * PITCH
GUARD_WIDTH = 500
WELL_OUTER = 6 * PITCH
WELL_TAP = 620
WELL_INSET = 380
EDGE = WELL_OUTER + WELL_INSET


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


def line(kit, params, name):
    spec = parameters.line(params, name)
    active = spec["cells"]
    total = active + spec["dummies"]
    builder = cells.Builder(kit, name)

    # Build the cells; the tap buffer takes the delay cell's width
    rows = cells.row_heights(kit, params)
    delay = cells.dcell(kit, params, rows, buffer_need=cells.buffer_columns(kit, params))
    columns = delay.width // PITCH
    buffer = cells.tapbuf(kit, params, columns, input_column=delay.tap_column)
    bias = cells.vbias(kit, params, rows)
    drawn = {}
    for part in (delay, buffer, bias):
        cell = part.write()
        drawn[part.design.name] = Drawn(cell, part.width, part.height)

    # Place the bias, the delay cells and, mirrored above them, the tap buffers
    start = bias.width
    row_top = delay.height
    top = row_top + buffer.height
    builder.place(drawn["vbias"], 0, 0)
    for index in range(total):
        builder.place(drawn["dcell"], start + index * delay.width, 0)
    for index in range(active + 1):
        builder.place(drawn["tapbuf"], start + index * delay.width, top, "MX")
    right = start + total * delay.width
    box = (0, 0, right, top)

    # Carry each tap up to its buffer, and the buffer outputs out over the rings
    tracks = delay.tracks
    first = start // PITCH
    edge = tech.index_of(top + EDGE - HALF)
    for index in range(active + 1):
        offset = first + index * columns
        builder.riser(offset + delay.tap_column, tracks.data, tech.index_of(row_top + HALF), vias=(False, False))
        outputs = [(buffer.phase_column, f"TAP{index}")]
        if index in (0, active):
            outputs.append((buffer.detector_column, f"PD{index}"))
        for column, net in outputs:
            m = offset + column
            builder.riser(m, tech.index_of(top - HALF), edge, vias=(False, False))
            builder.label("met3", net, tech.column(m), tech.column(edge))

    # Bring the input, controls and shields out to the left edge
    outside = -EDGE
    for signal in ("VCN", "VBN", "VCP"):
        builder.segment(tracks[signal], 0, 0, left=outside, right=HALF)
    for n in tracks.shields:
        builder.segment(n, 0, 0, left=outside, right=HALF)
    builder.data_wire(tracks.data, 0, 0, left=outside, right=start + HALF)
    builder.label("met3", "IN", outside + 200, tech.column(tracks.data))
    for signal, net in (("VCP", "VCP"), ("VCN", "VCN"), ("VBN", "IBIAS")):
        builder.label("met2", net, outside + 200, tech.column(tracks[signal]))

    # Supplies: VSS rails out to the guard ring, VDD rail over it to the n-well ring
    ring_middle = GUARD_OUTER - GUARD_WIDTH // 2
    for low, high in ((0, tech.RAIL_HEIGHT), (top - tech.RAIL_HEIGHT, top)):
        builder.rect("met1", -ring_middle, low, right + ring_middle, high)
    builder.label("met1", "VSS", -PITCH, tech.RAIL_HEIGHT // 2)
    vdd = tech.index_of(row_top - HALF)
    well_middle = WELL_OUTER - WELL_TAP // 2
    ends = ((-1, -well_middle), (right // PITCH, right + well_middle))
    builder.rect("met1", tech.column(-1) - PITCH // 2, row_top - tech.RAIL_HEIGHT, right + PITCH, row_top)
    for rail_end, ring_x in ends:
        ring_column = round((ring_x - HALF) / PITCH)
        builder.design.route(grid=kit.metal12, mn=[[rail_end, vdd], [ring_column, vdd]], via_tag=[True, True])
    builder.label("met1", "VDD", -HALF, row_top - tech.RAIL_HEIGHT // 2)

    # Rings
    guard_ring(builder, box)
    well_ring(builder, box)

    builder.width, builder.height = right, top
    builder.box = box
    builder.parts = {"dcell": delay, "tapbuf": buffer, "vbias": bias}
    return builder


def write(kit, top, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    kit.canvas.layout.write(str(path), options)
    return path


def main(args):
    try:
        loaded = parameters.load_for(args.params, args.kit, args.cells)
    except (kits.KitError, parameters.ParamError) as error:
        print(f"isadel layout: {error}", file=sys.stderr)
        return 2

    # Draw each line on a canvas of its own
    for name in args.cells:
        try:
            kit = cells.Kit()
            built = line(kit, loaded[name], name)
        except ModuleNotFoundError as error:
            print(f"isadel layout: {error}; the layout needs laygo2 0.6.9 with numpy, PyYAML and matplotlib",
                  file=sys.stderr)
            return 2
        except ValueError as error:
            print(f"isadel layout: {name}: {error}", file=sys.stderr)
            return 2
        top = built.write()
        path = write(kit, top, Path(args.out) / f"{name}.gds")
        width, height = (built.width + 2 * EDGE) / 1000, (built.height + 2 * EDGE) / 1000
        print(f"isadel layout: wrote {path} ({width:.2f} x {height:.2f} um, {width * height:.0f} um2)")
    return 0

"""Guard-ring rule"""

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import CheckError, load, microns

TAP = (65, 44)
PSDM = (94, 20)

# Conductors from the tap upwards, each with the cut that lands on the one below
STACK = [
    ("licon", (66, 44), "li1", (67, 20)),
    ("mcon", (67, 44), "met1", (68, 20)),
    ("via", (68, 44), "met2", (69, 20)),
    ("via2", (69, 44), "met3", (70, 20)),
]
LABEL_PURPOSES = (5, 16, 20)
NET = "VSS"


@dataclass
class Ring:
    hole: db.Region
    inner: db.Box
    connected: bool
    cells: list = field(default_factory=list)


@dataclass
class Result:
    passed: bool = False
    cells: int = 0
    rings: int = 0
    problems: list = field(default_factory=list)

    def report(self):
        lines = list(self.problems)
        lines.append("guardring PASS" if self.passed else "guardring FAIL")
        return "\n".join(lines)


def delay_cells(layout, top, name):
    if not layout.has_cell(name):
        return []
    index = layout.cell(name).cell_index()
    if top.cell_index() == index:
        return [(top.name, top.bbox())]

    found = []
    walk = db.RecursiveInstanceIterator(layout, top)
    walk.targets = [index]
    while not walk.at_end():
        box = (walk.trans() * walk.inst_trans()) * walk.inst_cell().bbox()
        parents = [top.name] + [layout.cell(element.cell_inst().cell_index).name for element in walk.path()]
        found.append(("/".join(parents + [name]), box))
        walk.next()
    return found


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def texts(layout, top, layer):
    return db.Texts(top.begin_shapes_rec(layout.layer(*layer)))


def vss_taps(layout, top, taps):
    # Extract flat so labels placed in any subcell name the net in top coordinates
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    extractor.register(taps, "ptap")
    extractor.connect(taps)
    below = taps
    conductors = []
    for cut_name, cut_layer, metal_name, metal_layer in STACK:
        cut = region(layout, top, cut_layer)
        metal = region(layout, top, metal_layer)
        extractor.register(cut, cut_name)
        extractor.register(metal, metal_name)
        extractor.connect(cut)
        extractor.connect(metal)
        extractor.connect(below, cut)
        extractor.connect(cut, metal)
        conductors.append(metal)
        below = metal

    # Attach labels from the label, pin and drawing purposes
    for metal, (_, _, metal_name, metal_layer) in zip(conductors, STACK):
        for purpose in LABEL_PURPOSES:
            labels = texts(layout, top, (metal_layer[0], purpose))
            if labels.is_empty():
                continue
            extractor.register(labels, f"{metal_name}_{purpose}")
            extractor.connect(metal, labels)
    extractor.extract_netlist()

    # Collect tap shapes of every net that carries the VSS label
    found = db.Region()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        return found
    for net in circuit.each_net():
        names = {part.strip() for part in net.name.split(",")} if net.name else set()
        if NET in names:
            found += extractor.shapes_of_net(net, taps, True)
    return found


def rings(taps, vss):
    found = []
    for polygon in taps.each_merged():
        if polygon.holes() == 0:
            continue
        connected = not db.Region(polygon).overlapping(vss).is_empty()
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            found.append(Ring(db.Region(hole), hole.bbox(), connected))
    return found


def where(box, dbu):
    return (f"({microns(box.left, dbu)}, {microns(box.bottom, dbu)})"
            f"-({microns(box.right, dbu)}, {microns(box.top, dbu)})")


def gaps(ring):
    cells = db.Box()
    for box in ring.cells:
        cells += box
    return {
        "left": cells.left - ring.inner.left,
        "right": ring.inner.right - cells.right,
        "bottom": cells.bottom - ring.inner.bottom,
        "top": ring.inner.top - cells.top,
    }


def check(gds, top="vcdl16", cell="dcell", max_spacing=10.0):
    result = Result()
    try:
        layout, top_cell = load(gds, top)
        dbu = layout.dbu
        limit = round(max_spacing / dbu)

        # Find delay cells
        cells = delay_cells(layout, top_cell, cell)
        result.cells = len(cells)
        if not cells:
            result.problems.append(f"no instance of {cell} under {top}, so nothing is checked")
            return result

        # Build p+ tap rings and their VSS connection
        taps = (region(layout, top_cell, TAP) & region(layout, top_cell, PSDM)).merged()
        found = rings(taps, vss_taps(layout, top_cell, taps))
        result.rings = len(found)

        # Group cells by the rings that enclose them
        enclosing = []
        for _, box in cells:
            around = [ring for ring in found if not box.empty() and (db.Region(box) - ring.hole).is_empty()]
            for ring in around:
                ring.cells.append(box)
            enclosing.append(around)

        # Judge each cell against its rings, reporting the innermost when none is good
        for (path, box), around in zip(cells, enclosing):
            place = f"{path} at {where(box, dbu)}"
            if box.empty():
                result.problems.append(f"{path}: the delay cell is empty, so its extent is unknown")
                continue
            if not around:
                result.problems.append(f"{place}: no closed p+ tap ring (tap AND psdm) encloses it")
                continue
            if any(ring.connected and max(gaps(ring).values()) <= limit for ring in around):
                continue
            ring = min(around, key=lambda ring: ring.inner.area())
            ring_place = f"ring with inner edge {where(ring.inner, dbu)}"
            if not ring.connected:
                result.problems.append(f"{place}: {ring_place} is not connected to {NET}")
            for side, gap in gaps(ring).items():
                if gap > limit:
                    result.problems.append(
                        f"{place}: {ring_place} is {microns(gap, dbu)} um from the cells on the {side} "
                        f"side, above {max_spacing:g} um")
        result.passed = not result.problems
    except CheckError as error:
        result.problems.append(str(error))
    except Exception as error:
        result.problems.append(f"check stopped: {type(error).__name__}: {error}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isadel.checks.guardring",
                                     description="p+ guard ring around every delay cell, tied to VSS")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cell", default="dcell")
    parser.add_argument("--max-spacing", type=float, default=10.0)
    args = parser.parse_args(argv)

    print(f"guardring: {args.gds} top {args.top}, delay cell {args.cell}, max spacing {args.max_spacing:g} um",
          flush=True)
    result = check(args.gds, args.top, args.cell, args.max_spacing)
    if result.cells:
        print(f"guardring: {result.cells} delay cells, {result.rings} p+ tap rings")
    print(result.report())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

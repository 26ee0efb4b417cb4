"""Implant enclosure rule"""

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import CheckError, load, microns

DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
ENCLOSURE = 0.125
PLACES = 3


@dataclass
class Result:
    passed: bool = False
    shapes: int = 0
    problems: list = field(default_factory=list)

    def report(self):
        lines = list(self.problems)
        lines.append("implant PASS" if self.passed else "implant FAIL")
        return "\n".join(lines)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def places(shapes, dbu):
    centres = sorted((shape.bbox().center().x, shape.bbox().center().y) for shape in shapes.each())
    shown = ", ".join(f"({microns(x, dbu)}, {microns(y, dbu)})" for x, y in centres[:PLACES])
    more = len(centres) - PLACES
    return shown + (f" and {more} more" if more > 0 else "")


def short_edges(own, other, difftap, limit):
    """Edges of the diffusion and tap under own implant that lie closer than limit to its edge.

    An edge that butts on diffusion or tap under the other implant alone is exempt, because the
    two implants meet on it. Returns the edges and the least enclosure found, in database units.
    """
    covered = (difftap & own).merged()
    butting = covered.edges() & ((difftap & other) - own).merged().edges()
    pairs = own.enclosing_check(covered, limit, False, db.Region.Euclidian)
    short = db.Edges()
    least = None
    for pair in pairs.each():
        edge = db.Edges([pair.second]) - butting
        if edge.is_empty():
            continue
        short += edge
        distance = pair.distance()
        least = distance if least is None else min(least, distance)
    return short.merged(), least


def check(gds, top, enclosure=ENCLOSURE):
    result = Result()
    try:
        layout, top_cell = load(gds, top)
        dbu = layout.dbu
        limit = round(enclosure / dbu)

        # Gather diffusion, tap and both implants
        difftap = (region(layout, top_cell, DIFF) + region(layout, top_cell, TAP)).merged()
        nsdm, psdm = region(layout, top_cell, NSDM), region(layout, top_cell, PSDM)
        result.shapes = difftap.count()
        if difftap.is_empty():
            raise CheckError(f"{top} holds no diffusion or tap, so nothing is checked")

        # Find diffusion and tap under no implant
        bare = difftap - nsdm - psdm
        if not bare.is_empty():
            result.problems.append(f"{top}: {bare.count()} pieces of diffusion or tap under neither nsdm nor psdm at "
                                   f"{places(bare, dbu)}")

        # Find diffusion and tap under both implants
        both = (difftap & nsdm & psdm).merged()
        if not both.is_empty():
            result.problems.append(f"{top}: {both.count()} pieces of diffusion or tap under both nsdm and psdm at "
                                   f"{places(both, dbu)}")

        # Measure the enclosure by each implant
        for rule, name, own, other in (("nsd.5a", "nsdm", nsdm, psdm), ("psd.5a", "psdm", psdm, nsdm)):
            short, least = short_edges(own, other, difftap, limit)
            if short.is_empty():
                continue
            result.problems.append(
                f"{top}: {rule}: {short.count()} edges of diffusion or tap enclosed by {name} by less than "
                f"{enclosure:g} um (least {microns(least, dbu)} um) at {places(short, dbu)}")
        result.passed = not result.problems
    except CheckError as error:
        result.problems.append(str(error))
    except Exception as error:
        result.problems.append(f"check stopped: {type(error).__name__}: {error}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isadel.checks.implant",
                                     description="diffusion and tap enclosed by their nsdm or psdm implant")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--enclosure", type=float, default=ENCLOSURE)
    args = parser.parse_args(argv)

    print(f"implant: {args.gds} top {args.top}, enclosure {args.enclosure:g} um", flush=True)
    result = check(args.gds, args.top, args.enclosure)
    if result.shapes:
        print(f"implant: {result.shapes} pieces of diffusion and tap")
    print(result.report())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

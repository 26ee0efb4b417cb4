"""Guard-ring test layouts"""

import sys
from pathlib import Path

import klayout.db as db

NWELL = (64, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
MET3_PIN = (70, 16)

CELL = db.DBox(0, 0, 4.0, 6.0)
RING_WIDTH = 1.0
SPACING = 2.0
CUT = 0.17


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.dcell = self.layout.create_cell("dcell")
        self.box(self.dcell, NWELL, CELL)

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, box):
        cell.shapes(self.layout.layer(*layer)).insert(box)

    def place(self, parent, child, x, y, rotation=0, columns=1):
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        if columns == 1:
            parent.insert(db.DCellInstArray(child.cell_index(), trans))
        else:
            step = db.DVector(CELL.width(), 0)
            parent.insert(db.DCellInstArray(child.cell_index(), trans, step, db.DVector(0, 0), columns, 1))

    def line(self, parent, x, y, count=4):
        for index in range(count):
            self.place(parent, self.dcell, x + index * CELL.width(), y)
        return db.DBox(x, y, x + count * CELL.width(), y + CELL.height())

    def ring(self, cell, cells, left=SPACING, right=SPACING, bottom=SPACING, top=SPACING,
             gap=False, label="VSS", label_layer=MET1_LABEL, contacts=True, implant=PSDM, stack=False,
             via2=True):
        inner = db.DBox(cells.left - left, cells.bottom - bottom, cells.right + right, cells.top + top)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        sides = [
            db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
            db.DBox(outer.left, inner.top, outer.right, outer.top),
            db.DBox(outer.left, inner.bottom, inner.left, inner.top),
            db.DBox(inner.right, inner.bottom, outer.right, inner.top),
        ]

        # Draw tap, with a slot in its top side for an open ring
        if gap:
            middle = inner.center().x
            top_side = sides.pop(1)
            sides += [db.DBox(top_side.left, top_side.bottom, middle - 0.25, top_side.top),
                      db.DBox(middle + 0.25, top_side.bottom, top_side.right, top_side.top)]
        for side in sides:
            self.box(cell, TAP, side)
            self.box(cell, LI1, side)
            self.box(cell, MET1, side)
        self.box(cell, implant, outer.enlarged(0.125, 0.125))

        # Place contacts along the bottom side
        row = (outer.bottom + inner.bottom) / 2
        points = [db.DPoint(inner.left + 1.0 + index, row) for index in range(int(inner.width()) - 1)]
        for point in points:
            square = db.DBox(point.x - CUT / 2, point.y - CUT / 2, point.x + CUT / 2, point.y + CUT / 2)
            if contacts:
                self.box(cell, LICON, square)
            self.box(cell, MCON, square)

        # Label on met1, or carry the net up to met3 and label there
        if not stack:
            cell.shapes(self.layout.layer(*label_layer)).insert(db.DText(label, db.DTrans(points[0] - db.DPoint())))
            return inner
        strip = db.DBox(outer.left, outer.bottom, outer.right, inner.bottom)
        self.box(cell, MET2, strip)
        self.box(cell, MET3, strip)
        for point in points:
            square = db.DBox(point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1)
            self.box(cell, VIA, square)
            if via2:
                self.box(cell, VIA2, square)
        cell.shapes(self.layout.layer(*MET3_PIN)).insert(db.DText(label, db.DTrans(points[-1] - db.DPoint())))
        return inner

    def write(self, path):
        self.layout.write(str(path))


def ring(drawing, **options):
    drawing.ring(drawing.top, drawing.line(drawing.top, 0, 0), **options)


def two_lines(drawing, first, second):
    lines = [drawing.line(drawing.top, 0, 0), drawing.line(drawing.top, 0, 20.0)]
    for box, guarded in zip(lines, (first, second)):
        if guarded:
            drawing.ring(drawing.top, box)


def nested(drawing, inner_contacts, outer_contacts, far=SPACING + RING_WIDTH + 2.0):
    cells = drawing.line(drawing.top, 0, 0)
    drawing.ring(drawing.top, cells, contacts=inner_contacts)
    drawing.ring(drawing.top, cells, left=far, right=far, bottom=far, top=far, contacts=outer_contacts)


def hierarchy(drawing, gap=False):
    # Row of dcells as an array, inside a block that is rotated into the top
    row = drawing.cell("row")
    drawing.place(row, drawing.dcell, 0, 0, columns=5)
    block = drawing.cell("block")
    drawing.place(block, row, 3.0, 3.0)
    guard = drawing.cell("guard")
    cells = db.DBox(3.0, 3.0, 3.0 + 5 * CELL.width(), 3.0 + CELL.height())
    drawing.ring(guard, cells.moved(db.DVector(-1.0, -1.0)), gap=gap, left=SPACING - 1.0, bottom=SPACING - 1.0,
                 right=SPACING + 1.0, top=SPACING + 1.0)
    drawing.place(block, guard, 1.0, 1.0)
    drawing.place(drawing.top, block, 50.0, -10.0, rotation=90)


def spacing(drawing, side, value):
    ring(drawing, **{side: value})


CASES = {
    "ring": lambda drawing: ring(drawing),
    "gap": lambda drawing: ring(drawing, gap=True),
    "no_ring": lambda drawing: drawing.line(drawing.top, 0, 0),
    "label_pin": lambda drawing: ring(drawing, label_layer=MET1_PIN),
    "label_drawing": lambda drawing: ring(drawing, label_layer=MET1),
    "vdd": lambda drawing: ring(drawing, label="VDD"),
    "no_contacts": lambda drawing: ring(drawing, contacts=False),
    "nplus": lambda drawing: ring(drawing, implant=NSDM),
    "stack": lambda drawing: ring(drawing, stack=True),
    "stack_open": lambda drawing: ring(drawing, stack=True, via2=False),
    "first_only": lambda drawing: two_lines(drawing, True, False),
    "second_only": lambda drawing: two_lines(drawing, False, True),
    "both": lambda drawing: two_lines(drawing, True, True),
    "nested_outer_tied": lambda drawing: nested(drawing, False, True),
    "nested_inner_tied": lambda drawing: nested(drawing, True, False),
    "nested_outer_far": lambda drawing: nested(drawing, False, True, far=10.0 + 0.01),
    "hierarchy": lambda drawing: hierarchy(drawing),
    "hierarchy_gap": lambda drawing: hierarchy(drawing, gap=True),
    "empty": lambda drawing: drawing.ring(drawing.top, CELL),
    "empty_dcell": lambda drawing: (drawing.dcell.clear_shapes(), ring(drawing)),
}
for side in ("left", "right", "bottom", "top"):
    CASES[f"near_{side}"] = lambda drawing, side=side: spacing(drawing, side, 10.0 - 0.01)
    CASES[f"far_{side}"] = lambda drawing, side=side: spacing(drawing, side, 10.0 + 0.01)
CASES["limit_left"] = lambda drawing: spacing(drawing, "left", 10.0)


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in CASES.items():
        drawing = Drawing()
        build(drawing)
        drawing.write(folder / f"{name}.gds")

    # Corrupt inputs: text in place of GDS, and a GDS cut short
    (folder / "garbled.gds").write_bytes(b"not a GDS stream\n" * 16)
    whole = (folder / "ring.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    return folder


if __name__ == "__main__":
    target = write_all(sys.argv[1] if len(sys.argv) > 1 else ".")
    print(f"make_cases: wrote {len(CASES) + 2} layouts to {target}")

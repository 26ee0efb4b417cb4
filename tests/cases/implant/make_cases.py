"""Implant enclosure test layouts"""

import sys
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)

DEVICE = db.DBox(0, 0, 1.0, 0.5)
RULE = 0.125
SHORT = 0.124


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, box, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(box)

    def device(self, x=0.0, y=0.0, layer=DIFF, implant=NSDM, left=RULE, right=RULE, bottom=RULE, top=RULE,
               cell=None):
        shape = DEVICE.moved(x, y)
        self.box(layer, shape, cell)
        if implant:
            self.box(implant, db.DBox(shape.left - left, shape.bottom - bottom, shape.right + right,
                                      shape.top + top), cell)
        return shape

    def write(self, path):
        self.layout.write(str(path))


def good(implant, layer=DIFF):
    drawing = Drawing()
    drawing.device(layer=layer, implant=implant)
    return drawing


def short(side, implant=NSDM, layer=DIFF, enclosure=SHORT):
    drawing = Drawing()
    drawing.device(layer=layer, implant=implant, **{side: enclosure})
    return drawing


def butting(gap=0.0):
    """N+ diffusion butting a p+ tap on its right, the implants meeting halfway across any gap"""
    drawing = Drawing()
    diff = drawing.device(right=gap / 2)
    tap = DEVICE.moved(diff.right + gap, 0)
    drawing.box(TAP, tap)
    drawing.box(PSDM, db.DBox(tap.left - gap / 2, tap.bottom - RULE, tap.right + RULE, tap.top + RULE))
    return drawing


def both(enclosure):
    """One diffusion under both implants"""
    drawing = Drawing()
    drawing.device(left=enclosure, right=enclosure, bottom=enclosure, top=enclosure)
    drawing.device(implant=PSDM, left=enclosure, right=enclosure, bottom=enclosure, top=enclosure)
    return drawing


def two(first, second):
    """Two n+ devices side by side, each short on its right by its own amount"""
    drawing = Drawing()
    drawing.device(right=first)
    drawing.device(x=3.0, right=second)
    return drawing


def bare():
    drawing = Drawing()
    drawing.device(implant=None)
    drawing.device(x=3.0)
    return drawing


def hierarchy(enclosure):
    """A device short on its right, placed twice in a subcell, mirrored about each axis"""
    drawing = Drawing()
    child = drawing.layout.create_cell("mos")
    drawing.device(cell=child, right=enclosure)
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1.0, 0, True, 5.0, 0)))
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1.0, 180, True, 8.0, 0)))
    return drawing


def implant_only():
    drawing = Drawing()
    drawing.box(NSDM, db.DBox(0, 0, 1.0, 1.0))
    return drawing


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {
        "good_n": good(NSDM),
        "good_p": good(PSDM),
        "good_ntap": good(NSDM, TAP),
        "good_ptap": good(PSDM, TAP),
        "butting": butting(),
        "near_butting": butting(0.05),
        "bare": bare(),
        "both": both(RULE),
        "both_short": both(SHORT),
        "hierarchy_good": hierarchy(RULE),
        "hierarchy_short": hierarchy(SHORT),
        "worst_first": two(0.085, SHORT),
        "worst_second": two(SHORT, 0.085),
        "implant_only": implant_only(),
    }
    for side in ("left", "right", "bottom", "top"):
        cases[f"short_n_{side}"] = short(side)
        cases[f"short_p_{side}"] = short(side, PSDM)
    cases["short_ntap"] = short("right", NSDM, TAP)
    cases["short_ptap"] = short("right", PSDM, TAP)
    for name, drawing in cases.items():
        drawing.write(folder / f"{name}.gds")

    # Broken inputs
    (folder / "garbled.gds").write_text("this is not a GDS stream\n")
    whole = (folder / "good_n.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    return folder


if __name__ == "__main__":
    print(f"implant cases written to {write_all(sys.argv[1] if len(sys.argv) > 1 else 'implant_cases')}")

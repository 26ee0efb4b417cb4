"""laygo2 designs written with klayout.db"""

import klayout.db as kdb
import numpy as np

# Rotation and mirror flag of each laygo2 transform
TRANSFORMS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


def box_of(xy, hextension=0, vextension=0):
    xy = np.asarray(xy)
    x0, x1 = int(xy[:, 0].min()) - hextension, int(xy[:, 0].max()) + hextension
    y0, y1 = int(xy[:, 1].min()) - vextension, int(xy[:, 1].max()) + vextension
    return kdb.Box(x0, y0, x1, y1)


def write_design(canvas, design, cellname=None):
    """Draw a laygo2 Design as a cell of the canvas and return it"""
    layout = canvas.layout
    cell = layout.create_cell(cellname or design.cellname)

    # Copy wires and pins
    for rect in design.rects.values():
        name, purpose = rect.layer[0], rect.layer[1]
        cell.shapes(canvas.layer(name, purpose)).insert(
            box_of(rect.xy, int(rect.hextension), int(rect.vextension)))
    for pin in design.pins.values():
        name = pin.layer[0]
        box = box_of(pin.xy)
        cell.shapes(canvas.layer(name, "pin")).insert(box)
        cell.shapes(canvas.layer(name, "label")).insert(kdb.Text(pin.netname, kdb.Trans(box.center())))
    for text in design.texts.values():
        xy = np.asarray(text.xy).reshape(-1)
        cell.shapes(canvas.layer(text.layer[0], text.layer[1])).insert(
            kdb.Text(text.text, kdb.Trans(int(xy[0]), int(xy[1]))))

    # Place instances and vias
    for instance in design.instances.values():
        child = layout.cell(instance.cellname)
        if child is None:
            raise KeyError(f"no drawn cell {instance.cellname} for instance {instance.name}")
        xy = np.asarray(instance.xy).reshape(-1)
        rotation, mirror = TRANSFORMS[instance.transform]
        trans = kdb.Trans(rotation, mirror, int(xy[0]), int(xy[1]))
        cell.insert(kdb.CellInstArray(child.cell_index(), trans))
    return cell

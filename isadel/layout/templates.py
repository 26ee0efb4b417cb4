"""laygo2 templates of the drawn primitives"""

import numpy as np

from . import tech


def native(laygo2, drawn, name=None):
    """A NativeInstanceTemplate with the bbox and pins of a primitive"""
    pins = {}
    for pin, (layer, (x0, y0, x1, y1)) in drawn.pins.items():
        pins[pin] = laygo2.object.physical.Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=pin)
    return laygo2.object.template.NativeInstanceTemplate(
        libname=tech.LIBNAME, cellname=name or drawn.cell.name,
        bbox=np.array([[0, 0], [drawn.width, drawn.height]]), pins=pins)


def pin_box(pin):
    """A placed pin's box as (x0, y0, x1, y1), whatever the instance's mirroring"""
    xy = np.asarray(pin.xy)
    return int(xy[:, 0].min()), int(xy[:, 1].min()), int(xy[:, 0].max()), int(xy[:, 1].max())


def pin_point(pin):
    """The grid point [m, n] at the middle of a placed pin"""
    x0, y0, x1, y1 = pin_box(pin)
    return [tech.index_of((x0 + x1) // 2), tech.index_of((y0 + y1) // 2)]

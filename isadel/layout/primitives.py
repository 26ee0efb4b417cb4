"""Devices, taps, rings and vias drawn with klayout.db"""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .tech import HALF, PITCH, snap


@dataclass
class Drawn:
    """A primitive cell, its size in nm and its pins as {name: (layer, box)}"""

    cell: object
    width: int
    height: int
    pins: dict = field(default_factory=dict)


class Canvas:
    """One klayout layout that holds every primitive and every built cell"""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.drawn = {}

    def layer(self, name, purpose="drawing"):
        number, datatype = tech.gds_layer(name, purpose)
        return self.layout.layer(number, datatype)

    def box(self, cell, name, x0, y0, x1, y1, purpose="drawing"):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        cell.shapes(self.layer(name, purpose)).insert(kdb.Box(x0, y0, x1, y1))

    def square(self, cell, name, x, y, size):
        half = size // 2
        self.box(cell, name, x - half, y - half, x + half, y + half)

    def label(self, cell, name, text, x, y):
        cell.shapes(self.layer(name, "label")).insert(kdb.Text(text, kdb.Trans(snap(x), snap(y))))

    def cached(self, name, draw):
        if name not in self.drawn:
            self.drawn[name] = draw(name)
        return self.drawn[name]

    # Vias, centred on their origin
    def via1(self):
        def draw(name):
            cell = self.layout.create_cell(name)
            self.square(cell, "via1", 0, 0, 150)
            self.box(cell, "met1", -130, -160, 130, 160)
            self.box(cell, "met2", -160, -140, 160, 140)
            return Drawn(cell, 0, 0)
        return self.cached("via1_stack", draw)

    def via2(self):
        def draw(name):
            cell = self.layout.create_cell(name)
            self.square(cell, "via2", 0, 0, 200)
            self.box(cell, "met2", -190, -140, 190, 140)
            self.box(cell, "met3", -165, -165, 165, 165)
            return Drawn(cell, 0, 0)
        return self.cached("via2_stack", draw)

    # Contacts along a line
    def contacts(self, cell, name, size, space, x0, y0, x1, y1):
        """Centre a row or column of cuts in the box, as many as fit"""
        horizontal = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, (length - size) // (size + space) + 1)
        start = (length - (count * size + (count - 1) * space)) // 2
        places = []
        for index in range(count):
            low = start + index * (size + space)
            if horizontal:
                cx, cy = x0 + low + size // 2, (y0 + y1) // 2
            else:
                cx, cy = (x0 + x1) // 2, y0 + low + size // 2
            cx, cy = snap(cx), snap(cy)
            self.square(cell, name, cx, cy, size)
            places.append((cx, cy))
        return places

    # Transistor
    def mos(self, kind, w, l, nf, tie, height=None):
        """One nfet or pfet of nf fingers with its rail side at the bottom.

        Column 0 holds the gate contact, and the source and drain stripes follow one finger pitch
        apart. Drains, and sources unless tied, end in pins on the track under the top edge.
        Tied sources run down into the rail; with tie "down" they end in pins on the bottom track.
        """
        w, l = tech.nm(w), tech.nm(l)
        span = -(-(l + tech.LICON + 2 * tech.LICON_GATE) // PITCH)
        pitch = span * PITCH
        diff_top = tech.DIFF_START + w
        bar_low = diff_top + tech.BAR_GAP
        bar_high = bar_low + tech.BAR_HEIGHT
        least = tech.up_to_pitch(bar_high + 400)
        height = max(height or 0, least)
        columns = 2 + nf * span
        width = columns * PITCH
        mode = {True: "t", False: "f", "down": "d"}[tie]
        name = f"{kind}fet_lvt_w{w}_l{l}_nf{nf}_{mode}_h{height}"

        def draw(name):
            cell = self.layout.create_cell(name)
            pin_y = height - HALF
            cut, stripe, end = tech.LICON // 2, tech.STRIPE_WIDTH // 2, tech.PIN_END
            stripes = [tech.column(1 + index * span) for index in range(nf + 1)]

            # Diffusion and implants
            left, right = stripes[0] - tech.SD_EXTRA, stripes[-1] + tech.SD_EXTRA
            self.box(cell, "diff", left, tech.DIFF_START, right, diff_top)
            # Run the implant past the right edge, which is only 85 nm from the last stripe's diffusion,
            # so that a device at the end of a row or beside a narrower one keeps its 0.125 um enclosure
            implant = "nsdm" if kind == "n" else "psdm"
            self.box(cell, implant, 0, tech.IMPLANT_SPLIT, max(width, right + tech.IMPLANT_DIFF), diff_top + tech.IMPLANT_DIFF)
            self.box(cell, "lvtn", 0, tech.DIFF_START - tech.LVTN_GATE, width, diff_top + tech.LVTN_GATE)
            if kind == "p":
                self.box(cell, "nwell", 0, 0, width, diff_top + tech.NWELL_DIFF)

            # Gates, the bar joining them and its contact
            gate_right = 0
            for index in range(nf):
                middle = stripes[index] + pitch // 2
                low = snap(middle - l / 2)
                self.box(cell, "poly", low, tech.DIFF_START - tech.ENDCAP, low + l, bar_high)
                gate_right = low + l
            # Shift the contact right off its track so that it clears a wider neighbour's pdiff by 0.235 um
            track_x = tech.column(0)
            gate_x, gate_y = track_x + tech.GATE_SHIFT, (bar_low + bar_high) // 2
            pad = tech.LICON // 2 + tech.POLY_LICON
            self.box(cell, "poly", gate_x - pad, bar_low, gate_right, bar_high)
            self.box(cell, "poly", gate_x - pad, gate_y - pad, gate_x + pad, gate_y + pad)
            self.square(cell, "licon", gate_x, gate_y, tech.LICON)
            npc = tech.LICON // 2 + tech.NPC_LICON
            self.box(cell, "npc", gate_x - npc, gate_y - npc, gate_x + npc, gate_y + npc)
            self.box(cell, "li1", gate_x - cut, gate_y - 175, gate_x + cut, gate_y + 175)
            self.square(cell, "mcon", gate_x, gate_y, tech.MCON)
            self.box(cell, "met1", track_x - stripe, gate_y - cut - tech.MET1_MCON_END, track_x + stripe, pin_y + end)
            pins = {"G": ("met1", (track_x - stripe, pin_y - end, track_x + stripe, pin_y + end))}

            # Source and drain stripes
            low_cut = tech.DIFF_START + tech.DIFF_LICON_END
            high_cut = diff_top - tech.DIFF_LICON_END
            for index, x in enumerate(stripes):
                cuts = self.contacts(cell, "licon", tech.LICON, tech.LICON_SPACE, x - cut, low_cut, x + cut, high_cut)
                li_low = cuts[0][1] - cut - tech.LI_LICON_END
                li_high = cuts[-1][1] + cut + tech.LI_LICON_END
                self.box(cell, "li1", x - cut, li_low, x + cut, li_high)
                mcons = self.contacts(cell, "mcon", tech.MCON, tech.MCON_SPACE, x - cut, li_low, x + cut, li_high)
                metal_low = mcons[0][1] - cut - tech.MET1_MCON_END
                metal_high = mcons[-1][1] + cut + tech.MET1_MCON_END
                source = index % 2 == 0
                pin = f"{'S' if source else 'D'}{index // 2}"
                if source and tie == "down":
                    self.box(cell, "met1", x - stripe, HALF - end, x + stripe, metal_high)
                    pins[pin] = ("met1", (x - stripe, HALF - end, x + stripe, HALF + end))
                elif source and tie:
                    self.box(cell, "met1", x - stripe, 0, x + stripe, metal_high)
                else:
                    self.box(cell, "met1", x - stripe, metal_low, x + stripe, pin_y + end)
                    pins[pin] = ("met1", (x - stripe, pin_y - end, x + stripe, pin_y + end))
            self.box(cell, "boundary", 0, 0, width, height)
            return Drawn(cell, width, height, pins)

        return self.cached(name, draw)

    # Rail with its tap row, drawn at the bottom edge
    def rail(self, kind, columns):
        width = columns * PITCH

        def draw(name):
            cell = self.layout.create_cell(name)
            self.box(cell, "tap", 0, 0, width, tech.TAP_HEIGHT)
            middle = tech.RAIL_CUT
            self.box(cell, "li1", 0, middle - 85, width, middle + 85)
            for index in range(columns):
                self.square(cell, "licon", tech.column(index), middle, tech.LICON)
                self.square(cell, "mcon", tech.column(index), middle, tech.MCON)
            self.box(cell, "met1", 0, 0, width, tech.RAIL_HEIGHT)
            implant = "psdm" if kind == "p" else "nsdm"
            self.box(cell, implant, -130, -130, width + 130, tech.IMPLANT_SPLIT)
            if kind == "n":
                self.box(cell, "nwell", -180, -180, width + 180, tech.IMPLANT_SPLIT)
            return Drawn(cell, width, tech.RAIL_HEIGHT, {})

        return self.cached(f"{kind}tap_rail_{columns}", draw)

    # Guard rings, drawn around a box given in nm
    def tap_ring(self, cell, kind, box, width, well=0):
        """A closed ring of tap with its implant, licon, li1, mcon and met1 (and n-well when kind is n)"""
        x0, y0, x1, y1 = box
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
        implant = "psdm" if kind == "p" else "nsdm"
        for sx0, sy0, sx1, sy1 in sides:
            self.box(cell, "tap", sx0, sy0, sx1, sy1)
            self.box(cell, implant, sx0 - 130, sy0 - 130, sx1 + 130, sy1 + 130)
            self.box(cell, "li1", sx0 + 50, sy0 + 50, sx1 - 50, sy1 - 50)
            self.box(cell, "met1", sx0 + 30, sy0 + 30, sx1 - 30, sy1 - 30)
            if well:
                self.box(cell, "nwell", sx0 - well, sy0 - well, sx1 + well, sy1 + well)

        # Cuts along each side, kept clear of the corners where two sides cross
        inset = width // 2
        corner = width + 100
        for sx0, sy0, sx1, sy1 in sides[:2]:
            self.contacts(cell, "licon", tech.LICON, tech.LICON_SPACE, sx0 + corner, sy0 + inset - 85, sx1 - corner, sy0 + inset + 85)
            self.contacts(cell, "mcon", tech.MCON, tech.MCON_SPACE, sx0 + corner, sy0 + inset - 85, sx1 - corner, sy0 + inset + 85)
        for sx0, sy0, sx1, sy1 in sides[2:]:
            self.contacts(cell, "licon", tech.LICON, tech.LICON_SPACE, sx0 + inset - 85, sy0 + corner, sx0 + inset + 85, sy1 - corner)
            self.contacts(cell, "mcon", tech.MCON, tech.MCON_SPACE, sx0 + inset - 85, sy0 + corner, sx0 + inset + 85, sy1 - corner)
        for cx, cy in ((x0 + inset, y0 + inset), (x1 - inset, y0 + inset), (x0 + inset, y1 - inset), (x1 - inset, y1 - inset)):
            self.square(cell, "licon", cx, cy, tech.LICON)
            self.square(cell, "mcon", cx, cy, tech.MCON)

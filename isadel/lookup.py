"""Table lookup in the manner of the gm/ID starter kit"""

import json
import math
from pathlib import Path

import numpy as np

from .lut import QUANTITIES

AXES = ("l", "w", "vsb", "vgs", "vds")

# Quantities that scale with W; they are interpolated per um of width
WIDE = {"id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd"}
DERIVED = ("gm_id", "ft", "gain", "jd")


class LookupError(Exception):
    pass


def _bracket(grid, value, axis):
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise LookupError(f"{axis} = {value:g} lies outside the table ({grid[0]:g} to {grid[-1]:g})")
    if len(grid) == 1:
        return 0, 0, 0.0
    upper = int(np.clip(np.searchsorted(grid, value, side="right"), 1, len(grid) - 1))
    lower = upper - 1
    return lower, upper, float((value - grid[lower]) / (grid[upper] - grid[lower]))


def _reduce(array, axis, bracket):
    lower, upper, fraction = bracket
    low, high = np.take(array, lower, axis=axis), np.take(array, upper, axis=axis)
    with np.errstate(invalid="ignore"):
        return low + (high - low) * fraction


class Table:
    """One device at one corner and temperature, magnitudes only (a pfet reads like an nfet)"""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LookupError(f"table {path} not found; build it with 'isadel lut'")
        try:
            with np.load(path) as data:
                self.axes = {axis: np.asarray(data[f"axis_{axis}"], dtype=float) for axis in AXES}
                self.data = {name: np.asarray(data[name], dtype=float) for name in QUANTITIES}
                self.junctions = {name: np.asarray(data[name], dtype=float)
                                  for name in ("cj_area", "cj_perimeter", "cj_gate_edge")}
        except (KeyError, ValueError, OSError) as error:
            raise LookupError(f"table {path} is unreadable: {error}") from None
        self.path = path
        per_width = self.axes["w"].reshape(1, -1, 1, 1, 1)
        for name in WIDE:
            self.data[name] = self.data[name] / per_width

    @classmethod
    def load(cls, folder, device, corner="tt", temp=27):
        return cls(Path(folder) / device / f"{corner}_{temp}C.npz")

    def _array(self, name):
        """Per-width array of a stored or derived quantity"""
        data = self.data
        with np.errstate(divide="ignore", invalid="ignore"):
            if name == "gm_id":
                return data["gm"] / data["id"]
            if name == "ft":
                return data["gm"] / (2 * math.pi * data["cgg"])
            if name == "gain":
                return data["gm"] / data["gds"]
            if name == "jd":
                return data["id"]
        if name not in data:
            raise LookupError(f"unknown quantity '{name}': the table has {', '.join(QUANTITIES + DERIVED)}")
        return data[name]

    def curve(self, name, l, w, vds, vsb=0.0):
        """The quantity against the table's VGS axis at one L, W, VDS and VSB"""
        array = self._array(name)
        for axis, value in (("l", l), ("w", w), ("vsb", vsb)):
            array = _reduce(array, 0, _bracket(self.axes[axis], value, axis))
        array = _reduce(array, 1, _bracket(self.axes["vds"], vds, "vds"))
        return array * (w if name in WIDE else 1.0)

    def at(self, name, l, w, vgs, vds, vsb=0.0):
        curve = self.curve(name, l, w, vds, vsb)
        lower, upper, fraction = _bracket(self.axes["vgs"], vgs, "vgs")
        return float(curve[lower] + (curve[upper] - curve[lower]) * fraction)

    def vgs_for(self, gm_id, l, w, vds, vsb=0.0):
        """VGS at which gm/ID takes the value, on the strong-inversion side of its peak"""
        ratio = self.curve("gm_id", l, w, vds, vsb)
        valid = np.isfinite(ratio)
        peak = int(np.nanargmax(np.where(valid, ratio, -np.inf)))
        falling = ratio[peak:]
        grid = self.axes["vgs"][peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise LookupError(f"gm/ID = {gm_id:g} /V is outside {falling[-1]:.2f} to {falling[0]:.2f} /V at "
                              f"L = {l:g} um, VDS = {vds:g} V")
        return float(np.interp(gm_id, falling[::-1], grid[::-1]))

    def lookup(self, name, gm_id, l, vds, vsb=0.0, w=1.0):
        """A quantity at a given gm/ID instead of a given VGS"""
        return self.at(name, l, w, self.vgs_for(gm_id, l, w, vds, vsb), vds, vsb)

    def width_for(self, gm_id, l, current, vds, vsb=0.0, rounds=12):
        """Width that carries the current at the gm/ID; repeated because the binned models vary with W"""
        low, high = self.axes["w"][0], self.axes["w"][-1]
        width = float(np.clip(1.0, low, high))
        for _ in range(rounds):
            density = self.lookup("jd", gm_id, l, vds, vsb, float(np.clip(width, low, high)))
            if density <= 0:
                raise LookupError(f"no current at gm/ID = {gm_id:g} /V, L = {l:g} um")
            wanted = current / density
            if abs(wanted - width) <= 1e-4 * width:
                return wanted
            width = wanted
        return width

    def junction(self, vdb):
        """Drain junction per um^2 of area, per um of perimeter and per um of gate edge, in F"""
        bracket = _bracket(self.axes["vds"], vdb, "vdb")
        return {name.removeprefix("cj_"): float(_reduce(values[0], 0, bracket))
                for name, values in self.junctions.items()}


def pelgrom(folder):
    path = Path(folder) / "pelgrom.json"
    if not path.is_file():
        raise LookupError(f"{path} not found; build it with 'isadel lut'")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LookupError(f"{path} is not valid JSON: {error}") from None

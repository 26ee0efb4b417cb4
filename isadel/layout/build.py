"""isadel layout"""

import sys
from pathlib import Path

import klayout.db as kdb

from .. import blocks, kit as kits, params as parameters
from . import cells
from .cells import EDGE
from .generators import flat, vcdl

# Generator of each line; blocks are drawn flat from their own parameter files
GENERATORS = {"vcdl16": vcdl.line, "vcdl15": vcdl.line}


def write(kit, top, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    kit.canvas.layout.write(str(path), options)
    return path


def main(args):
    lines = [name for name in args.cells if not blocks.known(name)]
    try:
        loaded = parameters.load_for(args.params, args.kit, lines)
        for name in args.cells:
            if blocks.known(name):
                loaded[name] = blocks.build(name, args.params)[0]
    except (kits.KitError, parameters.ParamError) as error:
        print(f"isadel layout: {error}", file=sys.stderr)
        return 2
    missing = [name for name in lines if name not in GENERATORS]
    if missing:
        print(f"isadel layout: no generator for {', '.join(missing)}", file=sys.stderr)
        return 2

    # Draw each cell on a canvas of its own
    for name in args.cells:
        try:
            kit = cells.Kit()
            draw = flat.draw if blocks.known(name) else GENERATORS[name]
            built = draw(kit, loaded[name], name)
        except ModuleNotFoundError as error:
            print(f"isadel layout: {error}; the layout needs laygo2 0.6.9 with numpy, PyYAML and matplotlib",
                  file=sys.stderr)
            return 2
        except ValueError as error:
            print(f"isadel layout: {name}: {error}", file=sys.stderr)
            return 2
        top = built.write()
        path = write(kit, top, Path(args.out) / f"{name}.gds")
        margin = getattr(built, "margin", EDGE)
        width, height = (built.width + 2 * margin) / 1000, (built.height + 2 * margin) / 1000
        print(f"isadel layout: wrote {path} ({width:.2f} x {height:.2f} um, {width * height:.0f} um2)")
        if built.routes:
            routes = ", ".join(f"{net} {length / 1000:.2f} um" for net, length in built.routes.items())
            print(f"isadel layout: {name} routes: {routes}")
        if getattr(built, "wires", None):
            longest = max(built.wires, key=built.wires.get)
            total = sum(built.wires.values()) / 1000
            print(f"isadel layout: {name} wiring: {total:.1f} um in {built.pairs} row pairs, "
                  f"longest net {longest} {built.wires[longest] / 1000:.1f} um")
    return 0

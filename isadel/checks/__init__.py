"""Project layout checks"""

from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


def load(path, top):
    """Read a GDS file and return the layout and its cell top"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} as GDS: {error}") from None
    if not layout.has_cell(top):
        raise CheckError(f"{path} has no cell {top}")
    return layout, layout.cell(top)


def microns(value, dbu):
    return f"{value * dbu:.3f}"

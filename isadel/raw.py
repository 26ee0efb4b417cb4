"""ngspice raw files"""

from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Every plot of a binary raw file as a list of {vector name: array}"""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path} not found")
    data = path.read_bytes()
    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"raw file {path} holds no plot")
    return plots


def _plot(data, offset, path):
    marker = data.find(b"Binary:\n", offset)
    if marker < 0:
        raise RawError(f"{path}: no binary section after byte {offset} (ASCII raw files are not read)")
    header = data[offset:marker].decode("latin-1").splitlines()

    # Read counts, flags and names
    fields, names = {}, []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1] for row in header[index + 1:] if row.strip()]
            break
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header without variable and point counts") from None
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read")
    if len(names) != count:
        raise RawError(f"{path}: header names {len(names)} vectors but counts {count}")

    # Unpack the point-major block of doubles
    start = marker + len(b"Binary:\n")
    size = count * points * 8
    if start + size > len(data):
        raise RawError(f"{path}: cut short ({len(data) - start} of {size} data bytes)")
    block = np.frombuffer(data, dtype="<f8", count=count * points, offset=start).reshape(points, count)
    return {name: block[:, column].copy() for column, name in enumerate(names)}, start + size

"""Process kit lookup"""

import os
from pathlib import Path

SUPPORTED = ("sky130A",)


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set, so no process kit can be found")
    return Path(root)


def kit_path(name):
    # Refuse kits that the tool has no tables or rules for
    if name not in SUPPORTED:
        raise KitError(f"unknown kit '{name}': isadel supports {', '.join(SUPPORTED)}")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' is not installed under {pdk_root()}")
    return path


def model_library(name):
    lib = kit_path(name) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise KitError(f"kit '{name}' has no combined model library at {lib}")
    return lib

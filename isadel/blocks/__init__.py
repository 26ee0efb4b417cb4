"""Flat blocks beside the delay lines"""

import importlib

from .. import circuit
from ..params import ParamError, path_for

# Module of each block
MODULES = {"pfd": "isadel.blocks.pfd", "dll_ctrl": "isadel.blocks.dll_ctrl"}


def known(name):
    return name in MODULES


def module(name):
    return importlib.import_module(MODULES[name])


def build(name, path=None):
    """The block's cell from its parameter file (default params/NAME.yaml), with the file's path"""
    if not known(name):
        raise ParamError(f"unknown block '{name}'")
    path = path_for(name, path)
    block = module(name)
    params = circuit.load(path, block.ROLES)
    return block.cell(params), path

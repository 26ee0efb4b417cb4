"""Parameter file of the delay lines"""

from pathlib import Path

import yaml

from . import kit
from .kit import SUPPORTED as SUPPORTED_KITS

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# Device roles and their kinds
ROLES = {
    "cell": {"input_n": NFET, "input_p": PFET, "starve_n": NFET, "starve_p": PFET,
             "const_n": NFET, "const_p": PFET},
    "buffer": {"inv1_n": NFET, "inv1_p": PFET, "inv2_n": NFET, "inv2_p": PFET},
    "bias": {"diode_n": NFET, "mirror_n": NFET, "diode_p": PFET},
}

MIN_W = 0.42
MIN_L = {NFET: 0.15, PFET: 0.35}
VDD_RANGE = (1.0, 1.95)


class ParamError(Exception):
    pass


def check_size(where, entry, kind):
    """w, l and nf of one device entry, checked against the models of its kind"""
    if not isinstance(entry, dict):
        raise ParamError(f"{where}: expected a mapping with w, l and nf")
    for key in ("w", "l", "nf"):
        if key not in entry:
            raise ParamError(f"{where}: missing '{key}'")
    w, l, nf = entry["w"], entry["l"], entry["nf"]
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (w, l)) \
            or not isinstance(nf, int) or isinstance(nf, bool):
        raise ParamError(f"{where}: w and l must be numbers and nf an integer")
    if w < MIN_W:
        raise ParamError(f"{where}: w = {w} um is under {MIN_W} um, which has no model")
    if l < MIN_L[kind]:
        raise ParamError(f"{where}: l = {l} um is under {MIN_L[kind]} um for {kind}")
    if nf < 1:
        raise ParamError(f"{where}: nf must be at least 1")
    return {"w": float(w), "l": float(l), "nf": nf}


def check_device(group, role, entry):
    kind = ROLES[group][role]
    return {"kind": kind, **check_size(f"{group}.{role}", entry, kind)}


def read_mapping(path):
    """The YAML mapping of a parameter file"""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"parameter file {path} not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise ParamError(f"parameter file {path} is not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise ParamError(f"parameter file {path} holds no mapping")
    return data


def load(path):
    path = Path(path)
    data = read_mapping(path)

    # Check the kit and every device
    params = {"kit": data.get("kit"), "vdd": data.get("vdd"), "fref": data.get("fref")}
    if params["kit"] not in SUPPORTED_KITS:
        raise ParamError(f"{path}: kit '{params['kit']}' is not one of {', '.join(SUPPORTED_KITS)}")
    for group, roles in ROLES.items():
        entries = data.get(group)
        if not isinstance(entries, dict):
            raise ParamError(f"{path}: missing section '{group}'")
        params[group] = {role: check_device(group, role, entries.get(role)) for role in roles}
        extra = set(entries) - set(roles)
        if extra:
            raise ParamError(f"{path}: unknown device {group}.{sorted(extra)[0]}")

    # Check supply and lines
    vdd = params["vdd"]
    if not isinstance(vdd, (int, float)) or not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise ParamError(f"{path}: vdd = {vdd} is outside the 1.8 V devices' range {VDD_RANGE}")
    lines = data.get("lines")
    if not isinstance(lines, dict) or not lines:
        raise ParamError(f"{path}: missing section 'lines'")
    params["lines"] = {}
    for name, line in lines.items():
        if not isinstance(line, dict) or not isinstance(line.get("cells"), int) or not isinstance(line.get("dummies"), int):
            raise ParamError(f"{path}: line {name} needs integer cells and dummies")
        if line["dummies"] != 2 or line["cells"] < 2:
            raise ParamError(f"{path}: line {name} needs at least 2 cells and exactly 2 dummies")
        params["lines"][name] = {"cells": line["cells"], "dummies": line["dummies"]}
    return params


def line(params, cell):
    if cell not in params["lines"]:
        raise ParamError(f"unknown cell '{cell}': the parameter file has {', '.join(params['lines'])}")
    return params["lines"][cell]


def path_for(cell, given=None):
    """The parameter file given on the command line, else the cell's own file"""
    return Path(given) if given else Path("params") / f"{cell}.yaml"


def load_for(path, kit_name, cells):
    """Check the kit and load the parameter file of each named line, as {cell: params}"""
    kit.kit_path(kit_name)
    loaded = {}
    for name in cells:
        if not path and not path_for(name).is_file():
            raise ParamError(f"unknown cell '{name}': there is no parameter file {path_for(name)}")
        params = load(path_for(name, path))
        line(params, name)
        loaded[name] = params
    return loaded

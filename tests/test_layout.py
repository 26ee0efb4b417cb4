"""Delay line layout"""

import argparse
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from isadel import netlist, params as parameters
from isadel.layout import build

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "params"
POLY, DIFF = (66, 20), (65, 20)
LABEL_LAYERS = {(68, 5), (69, 5), (70, 5)}


def run_layout(cells, out, params=None, kit="sky130A"):
    args = argparse.Namespace(cells=list(cells), params=params and str(params), kit=kit, out=str(out))
    return build.main(args)


def read(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def instance_counts(layout, top):
    counts = Counter()
    walk = kdb.RecursiveInstanceIterator(layout, top)
    while not walk.at_end():
        counts[walk.inst_cell().name] += 1
        walk.next()
    return counts


def top_labels(layout, top):
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in LABEL_LAYERS:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found.add(shape.text.string)
    return found


def gate_sizes(layout, top):
    """(l, w) in nm of every finger, from poly over diffusion"""
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    gates = (poly & diff).merged()
    return Counter((polygon.bbox().width(), polygon.bbox().height()) for polygon in gates.each())


def expected_gates(params, name):
    """(l, w) of every finger that the netlist of the line holds"""
    sizes = Counter()
    text = "\n".join(netlist.dcell(params) + netlist.tapbuf(params) + netlist.vbias(params) + netlist.line(params, name))
    per_cell, subckt = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            subckt, per_cell[words[1]] = words[1], Counter()
        elif line.startswith("X") and "sky130_fd_pr__" in line:
            values = dict(word.split("=") for word in words if "=" in word)
            key = (round(float(values["L"]) * 1000), round(float(values["W"]) * 1000))
            per_cell[subckt][key] += int(values["m"])
        elif line.startswith("X") and subckt == name:
            for key, count in per_cell[words[-1]].items():
                sizes[key] += count
    return sizes


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print("building vcdl16 and vcdl15")
    assert run_layout(["vcdl16", "vcdl15"], out) == 0
    return out


@pytest.mark.parametrize("name", ["vcdl16", "vcdl15"])
def test_line_has_its_top_cell_ports_and_cells(built, name):
    params = parameters.load(PARAMS / f"{name}.yaml")
    active = params["lines"][name]["cells"]
    layout, top = read(built / f"{name}.gds", name)
    assert top is not None, f"{name}.gds has no cell {name}"
    assert [cell.name for cell in layout.top_cells()] == [name]

    print(f"{name}: checking port labels")
    ports = set(netlist.ports(name, active).split())
    assert ports <= top_labels(layout, top), f"missing labels {sorted(ports - top_labels(layout, top))}"

    print(f"{name}: checking cell counts")
    counts = instance_counts(layout, top)
    assert counts["dcell"] == active + 2
    assert counts["tapbuf"] == active + 1
    assert counts["vbias"] == 1

    print(f"{name}: checking gate sizes against the netlist")
    assert gate_sizes(layout, top) == expected_gates(params, name)


def test_sizes_follow_the_parameter_file(tmp_path):
    data = yaml.safe_load((PARAMS / "vcdl15.yaml").read_text())
    data["cell"]["input_n"] = {"w": 1.0, "l": 0.18, "nf": 2}
    data["cell"]["input_p"] = {"w": 1.26, "l": 0.5, "nf": 3}
    data["cell"]["starve_n"] = {"w": 0.42, "l": 2.0, "nf": 2}
    data["buffer"]["inv2_p"] = {"w": 0.84, "l": 0.35, "nf": 2}
    data["bias"]["diode_p"] = {"w": 0.6, "l": 1.0, "nf": 1}
    path = tmp_path / "vcdl.yaml"
    path.write_text(yaml.safe_dump(data))

    print("building vcdl15 from changed sizes")
    assert run_layout(["vcdl15"], tmp_path, params=path) == 0
    layout, top = read(tmp_path / "vcdl15.gds", "vcdl15")
    assert gate_sizes(layout, top) == expected_gates(parameters.load(path), "vcdl15")


def cli(*words):
    environment = dict(os.environ)
    return subprocess.run([sys.executable, "-m", "isadel.cli", "layout", *words], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def test_unknown_cell_fails(tmp_path):
    result = cli("vcdl99", "--out", str(tmp_path))
    assert result.returncode != 0
    assert "unknown cell 'vcdl99'" in result.stderr
    assert not list(tmp_path.iterdir())


def test_unknown_kit_fails(tmp_path):
    result = cli("vcdl16", "--kit", "nokit", "--out", str(tmp_path))
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr


def test_missing_parameter_file_fails(tmp_path):
    result = cli("vcdl16", "--params", str(tmp_path / "absent.yaml"), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "not found" in result.stderr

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
from isadel.layout import build, parasitics

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "params"
POLY, DIFF = (66, 20), (65, 20)
MET2, MET3, MET3_LABEL = (69, 20), (70, 20), (70, 5)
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
    blocks = netlist.subcircuits(params, name) + [netlist.line(params, name)]
    text = "\n".join(line for block in blocks for line in block)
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
    inner = "tapbuf_phase" if name == "vcdl16" else "tapload"
    assert counts["dcell"] == active + 2
    assert counts["tapbuf"] + counts["tapbuf_mirrored"] == 2
    assert counts[inner] == active - 1
    assert counts["vbias"] == 1

    print(f"{name}: checking gate sizes against the netlist")
    assert gate_sizes(layout, top) == expected_gates(params, name)


def tap_points(layout, top, kinds):
    """Line x and y of the input (label A) of every instance of the tap loads named"""
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        if cell.name in kinds:
            labels = [shape.text for shape in cell.shapes(layout.layer(*MET3_LABEL)).each() if shape.is_text()]
            (label,) = [text for text in labels if text.string == "A"]
            found.append(instance.trans * kdb.Point(label.trans.disp))
    return sorted(found, key=lambda point: (point.y, point.x))


@pytest.mark.parametrize("name", ["vcdl16", "vcdl15"])
def test_tap_0_and_tap_n_end_side_by_side(built, name):
    layout, top = read(built / f"{name}.gds", name)
    width = layout.cell("dcell").bbox().width() - 360
    inner = "tapbuf_phase" if name == "vcdl16" else "tapload"
    first, last = tap_points(layout, top, ("tapbuf", "tapbuf_mirrored"))
    others = tap_points(layout, top, (inner,))
    middle = top.bbox().center().y
    print(f"{name}: tap 0 input at ({first.x / 1000:.2f}, {first.y / 1000:.2f}) um, "
          f"tap N input at ({last.x / 1000:.2f}, {last.y / 1000:.2f}) um, {abs(first.x - last.x) / 1000:.2f} um apart")

    # One split buffer in each row, both left of every other tap load and within a cell width
    assert first.y < middle < last.y
    assert abs(first.x - last.x) < width
    assert max(first.x, last.x) < min(point.x for point in others)

    # The rows fold back: the other loads reach from the left end to the right end in both rows
    rows = [[point.x for point in others if (point.y < middle) == below] for below in (True, False)]
    print(f"{name}: {len(rows[0])} loads in the bottom row, {len(rows[1])} in the top row")
    assert rows[0] and rows[1]
    assert abs(max(rows[0]) - max(rows[1])) < width


def route(layout, top, net):
    """Top-level met2 and met3 boxes reached from the met3 pin of net through via2"""
    boxes = {layer: [shape.bbox() for shape in top.shapes(layout.layer(*layer)).each() if shape.is_box()]
             for layer in (MET2, MET3)}
    vias = [instance.trans.disp for instance in top.each_inst() if instance.cell.name == "via2_stack"]
    (pin,) = [shape.text.trans.disp for shape in top.shapes(layout.layer(*MET3_LABEL)).each()
              if shape.is_text() and shape.text.string == net]
    reached = {(MET3, box) for box in boxes[MET3] if box.contains(pin)}
    grown = True
    while grown:
        grown = False
        for layer, box in list(reached):
            other = MET2 if layer == MET3 else MET3
            joined = [(layer, found) for found in boxes[layer] if found.touches(box)]
            joined += [(other, found) for via in vias if box.contains(via) for found in boxes[other] if found.contains(via)]
            for item in joined:
                if item not in reached:
                    reached.add(item)
                    grown = True
    return reached


def length(boxes):
    return sum(max(box.width(), box.height()) for _, box in boxes)


@pytest.mark.parametrize("name, count", [("vcdl16", 16), ("vcdl15", 15)])
def test_detector_routes_have_equal_lengths(built, name, count):
    layout, top = read(built / f"{name}.gds", name)
    nets = ("PD0", f"PD{count}")
    routes = {net: route(layout, top, net) for net in nets}
    lengths = {net: length(boxes) for net, boxes in routes.items()}
    pins = {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(*MET3_LABEL)).each()
            if shape.is_text() and shape.text.string in nets}
    print(f"{name}: " + ", ".join(f"{net} {len(routes[net])} wires, {value / 1000:.2f} um" for net, value in lengths.items()))
    print(f"{name}: pins " + ", ".join(f"{net} at ({pin.x / 1000:.2f}, {pin.y / 1000:.2f}) um" for net, pin in pins.items()))

    # Both routes end on met3 at the left edge, next to each other, and share no wire
    first, second = lengths.values()
    assert abs(first - second) <= 1000
    assert all(len(boxes) == 4 for boxes in routes.values())
    edge = top.bbox().left
    assert all(min(box.left for _, box in boxes) == edge for boxes in routes.values())
    assert pins[nets[0]].x == pins[nets[1]].x < edge + 1000
    assert 0 < pins[nets[1]].y - pins[nets[0]].y <= 3000
    assert not routes[nets[0]] & routes[nets[1]]


@pytest.mark.parametrize("name", ["vcdl16", "vcdl15"])
def test_turn_climbs_between_the_rows_only(built, name):
    layout, top = read(built / f"{name}.gds", name)
    right = max(box.right for box in (instance.bbox() for instance in top.each_inst() if instance.cell.name == "dcell"))
    turns = [shape.bbox() for shape in top.shapes(layout.layer(*MET3)).each()
             if shape.bbox().left < right < shape.bbox().right + 460 and shape.bbox().height() > shape.bbox().width()]
    height = layout.cell("dcell").bbox().height() - 260
    print(f"{name}: turn wire {', '.join(f'{box.height() / 1000:.2f} um' for box in turns)} long, "
          f"delay cell {height / 1000:.2f} um tall")
    assert len(turns) == 1
    assert turns[0].height() < height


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


def test_net_capacitance_sums_every_piece_of_a_net():
    text = "\n".join([
        "* pieces of D8 as Magic names them",
        "C0 D8__a_1_2t0 VSS__label1xt3 1.5f",
        "Cw1 D8__a_1_2t1 VSS 2e-15",
        "C2 D8__a_1_2t0 D8__a_1_2t1 9f",
        "C3 PD0__label2xn0 D8 250a",
        "R0 D8__a_1_2t0 D8__a_1_2t1 12.5",
    ])
    found = parasitics.capacitances(text)
    print(f"D8: {dict(found['d8'])}")
    assert found["d8"]["vss"] == pytest.approx(3.5)
    assert found["d8"]["pd0"] == found["pd0"]["d8"] == pytest.approx(0.25)
    assert "d8" not in found["d8"]

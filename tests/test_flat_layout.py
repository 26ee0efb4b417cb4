"""Flat cell layout"""

import argparse
import sys
import types
from collections import Counter
from dataclasses import dataclass, replace

import klayout.db as kdb
import pytest
import yaml

import flat_cells
from isadel import blocks, circuit
from isadel.layout import build, cells
from isadel.layout.generators import flat

POLY, DIFF, NWELL = (66, 20), (65, 20), (64, 20)
LABELS = {(68, 5), (69, 5), (70, 5)}
NAMED = ["flat_dffr", "flat_mirror", "flat_ota5", "flat_switch", "flat_pfd", "flat_rails"]


def draw(cell, out):
    kit = cells.Kit()
    built = flat.draw(kit, cell)
    path = build.write(kit, built.write(), out / f"{cell.name}.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    return built, layout, layout.cell(cell.name)


def labels(layout, top):
    found = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in LABELS:
            found.update(shape.text.string for shape in top.shapes(index).each() if shape.is_text())
    return found


def drawn_gates(layout, top):
    """(kind, l, w) in nm of every finger, from poly over diffusion, p where it lies in the n-well"""
    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    gates = region(POLY) & region(DIFF)
    well = region(NWELL)
    found = Counter()
    for kind, part in (("p", gates.inside(well)), ("n", gates.outside(well))):
        for polygon in part.each():
            box = polygon.bbox()
            found[(kind, box.width(), box.height())] += 1
    return found


def listed_gates(cell):
    found = Counter()
    for device in cell.devices:
        found[(device.kind, round(device.l * 1000), round(device.w * 1000))] += device.nf
    return found


@pytest.mark.parametrize("name", NAMED)
def test_cell_is_drawn_with_its_devices_and_port_labels(tmp_path, name):
    cell = flat_cells.CELLS[name]
    print(f"{name}: drawing {len(cell.devices)} devices")
    built, layout, top = draw(cell, tmp_path)
    assert top is not None and [found.name for found in layout.top_cells()] == [name]
    print(f"{name}: {built.pairs} row pairs, {built.width / 1000:.2f} x {built.height / 1000:.2f} um")

    print(f"{name}: checking port labels")
    found = labels(layout, top)
    assert set(cell.ports) <= set(found), f"missing labels {sorted(set(cell.ports) - set(found))}"
    assert all(found[port] == 1 for port in cell.ports)

    print(f"{name}: checking gates against the device list")
    assert drawn_gates(layout, top) == listed_gates(cell)

    print(f"{name}: checking the outline")
    assert built.width <= flat.MAX_COLUMNS * 460
    if name != "flat_mirror":
        assert max(built.width, built.height) <= flat.MOST_ASPECT * min(built.width, built.height)


def test_signal_ports_sit_on_met2_at_an_edge(tmp_path):
    cell = flat_cells.CELLS["flat_pfd"]
    built, layout, top = draw(cell, tmp_path)
    texts = {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(69, 5)).each()}
    signals = [port for port in cell.ports if port not in ("VDD", "VSS")]
    print("flat_pfd: " + ", ".join(f"{port} at ({texts[port].x / 1000:.2f}, {texts[port].y / 1000:.2f}) um"
                                   for port in signals))
    assert set(signals) <= set(texts)
    assert all(texts[port].x in (100, built.width - 100) for port in signals)


def test_large_cell_is_stacked_in_pairs_joined_on_met3(tmp_path):
    cell = flat_cells.CELLS["flat_pfd"]
    built, layout, top = draw(cell, tmp_path)
    risers = [shape.bbox() for shape in top.shapes(layout.layer(70, 20)).each() if shape.bbox().height() > 2000]
    print(f"flat_pfd: {built.pairs} row pairs, {len(risers)} tall met3 wires")
    assert built.pairs > 1
    assert risers


def test_lines_do_not_move(tmp_path):
    print("drawing vcdl15 and a flat cell on canvases of their own")
    args = argparse.Namespace(cells=["vcdl15"], params=None, kit="sky130A", out=str(tmp_path / "line"))
    assert build.main(args) == 0
    draw(flat_cells.CELLS["flat_switch"], tmp_path)
    assert build.main(argparse.Namespace(**{**vars(args), "out": str(tmp_path / "again")})) == 0
    first, second = kdb.Layout(), kdb.Layout()
    first.read(str(tmp_path / "line" / "vcdl15.gds"))
    second.read(str(tmp_path / "again" / "vcdl15.gds"))
    for index in first.layer_indexes():
        info = first.get_info(index)
        one = kdb.Region(first.top_cell().begin_shapes_rec(index))
        two = kdb.Region(second.top_cell().begin_shapes_rec(second.layer(info)))
        assert (one ^ two).is_empty(), f"vcdl15 differs on {info}"


# Refused cells
def inverter_cell():
    cell = circuit.Cell("inv", ["A", "Y", "VDD", "VSS"])
    flat_cells.inverter(cell, "i", "A", "Y")
    return cell


def refused(cell):
    kit = cells.Kit()
    with pytest.raises(flat.LayoutError) as caught:
        flat.draw(kit, cell)
    print(f"refused: {caught.value}")
    return str(caught.value)


def test_bulk_off_its_rail_is_refused():
    cell = inverter_cell()
    cell.devices[1] = replace(cell.devices[1], b="VDD")
    assert "i_n has its bulk on VDD" in refused(cell)
    cell = inverter_cell()
    cell.devices[0] = replace(cell.devices[0], b="A")
    assert "i_p has its bulk on A" in refused(cell)


def test_unknown_kind_is_refused():
    cell = inverter_cell()
    cell.devices[0] = replace(cell.devices[0], kind="x")
    assert "kind 'x'" in refused(cell)


def test_empty_cell_is_refused():
    assert "has no devices" in refused(circuit.Cell("empty", ["VDD", "VSS"]))


def test_garbled_cells_are_refused():
    assert "expected an isadel.circuit.Cell" in refused({"devices": []})
    cell = inverter_cell()
    cell.ports.remove("VDD")
    assert "VDD must be" in refused(cell)
    cell = inverter_cell()
    cell.ports.append("EN")
    assert "port EN reaches no device" in refused(cell)
    cell = inverter_cell()
    cell.devices[1] = replace(cell.devices[1], nf=0)
    assert "nf = 0" in refused(cell)
    cell = inverter_cell()
    cell.devices[1] = replace(cell.devices[1], w=0.41)
    assert "under the least size" in refused(cell)
    cell = inverter_cell()
    cell.devices[0] = replace(cell.devices[0], l=0.34)
    assert "under the least size" in refused(cell)


# Channel routing
@dataclass
class Pins:
    """A row seen by the router: its pins only"""

    kind: str
    found: dict
    height: int = 2300

    @property
    def rail(self):
        return flat.RAILS[self.kind]

    def pins(self):
        return dict(self.found)

    def routed(self):
        return {column: net for column, net in self.found.items() if net != self.rail}


def check_channel(pair):
    lower, upper = pair.lower.routed(), pair.upper.routed()
    for column in set(lower) & set(upper):
        first, second = lower[column], upper[column]
        if first != second and first in pair.track and second in pair.track:
            assert pair.track[first] < pair.track[second] or (second, column) in pair.drops


def test_channel_keeps_lower_nets_below_upper_ones():
    pair = flat.Pair(0, Pins("n", {1: "A", 4: "B", 7: "C"}), Pins("p", {1: "B", 4: "C", 9: "A"}))
    flat.route_channel(pair, {}, [])
    print(f"tracks {pair.track}, drops {pair.drops}")
    assert pair.track["A"] < pair.track["B"] < pair.track["C"]
    assert not pair.drops
    check_channel(pair)


def test_channel_breaks_a_cycle_on_met3():
    pair = flat.Pair(0, Pins("n", {3: "A", 9: "B"}), Pins("p", {3: "B", 9: "A"}))
    flat.route_channel(pair, {}, [])
    print(f"tracks {pair.track}, drops {pair.drops}, {pair.tracks} tracks")
    assert len(pair.drops) == 1
    check_channel(pair)


def test_channel_refuses_a_cycle_with_no_room_for_met3():
    pair = flat.Pair(0, Pins("n", {3: "A", 9: "B"}), Pins("p", {3: "B", 9: "A"}))
    with pytest.raises(flat.LayoutError, match="cycle that met3 cannot break"):
        flat.route_channel(pair, {}, [2, 10])


def test_pin_on_its_own_rail_keeps_other_nets_off_its_track():
    pair = flat.Pair(0, Pins("n", {2: "VSS", 5: "A"}), Pins("p", {2: "B", 7: "B", 5: "A"}))
    flat.route_channel(pair, {}, [])
    print(f"tracks {pair.track}, direct {pair.direct}")
    assert pair.track["B"] > 0
    assert pair.direct == [5]


def switching_neighbours(pair, switching):
    """Switching and other signal nets on neighbouring tracks whose spans overlap"""
    found = []
    for net, index in pair.track.items():
        for other, place in pair.track.items():
            if net in switching and other not in switching | {"VDD", "VSS"} and abs(place - index) == 1:
                (first, last), (start, end) = pair.spans[net], pair.spans[other]
                if min(last, end) >= max(first, start):
                    found.append((net, other))
    return found


def test_switching_nets_get_shielded_bands():
    lower = Pins("n", {1: "UP", 3: "A", 5: "DN", 7: "B", 9: "A", 11: "UP", 13: "DN"})
    upper = Pins("p", {1: "UPB", 3: "B", 5: "DNB", 7: "C", 10: "C", 12: "UPB", 14: "DNB"})
    switching = {"UP", "UPB", "DN", "DNB"}
    pair = flat.Pair(0, lower, upper)
    flat.route_channel(pair, {}, [], switching, 16)
    shields = [index for index, *_ in pair.shields]
    print(f"tracks {pair.track}, shields {pair.shields}, drops {pair.drops}")
    assert switching_neighbours(pair, switching) == []
    assert shields and not set(shields) & set(pair.track.values())
    for net in switching:
        for other in "ABC":
            low, high = sorted((pair.track[net], pair.track[other]))
            assert any(low < shield < high for shield in shields)
    assert all((first, last, column) == (0, 14, 0) for _, first, last, column in pair.shields)
    check_channel(pair)


def test_channel_without_switching_nets_has_no_shield():
    for switching in (set(), {"UP"}):
        pair = flat.Pair(0, Pins("n", {1: "A", 4: "B", 6: "A"}), Pins("p", {1: "B", 4: "C", 8: "C"}))
        flat.route_channel(pair, {}, [], switching, 10)
        print(f"switching {switching}: tracks {pair.track}, shields {pair.shields}")
        assert pair.shields == []


def test_only_switching_nets_and_rails_need_no_shield():
    pair = flat.Pair(0, Pins("n", {1: "UP", 4: "VDD"}), Pins("p", {1: "UPB", 4: "UP", 6: "VDD"}))
    flat.route_channel(pair, {}, [], {"UP", "UPB"}, 10)
    print(f"tracks {pair.track}, shields {pair.shields}")
    assert pair.shields == []


def test_crossing_between_bands_drops_on_met3():
    # UP must sit under A at column 3 and over B at column 9, so one band breaks a constraint
    lower = Pins("n", {3: "UP", 9: "B", 12: "A"})
    upper = Pins("p", {3: "A", 9: "UP", 12: "B"})
    pair = flat.Pair(0, lower, upper)
    flat.route_channel(pair, {}, [], {"UP"}, 16)
    print(f"tracks {pair.track}, shields {pair.shields}, drops {pair.drops}")
    assert len(pair.drops) == 1
    assert switching_neighbours(pair, {"UP"}) == []
    check_channel(pair)


def test_crossing_between_bands_without_met3_room_is_refused():
    lower = Pins("n", {3: "UP", 9: "B", 12: "A"})
    upper = Pins("p", {3: "A", 9: "UP", 12: "B"})
    with pytest.raises(flat.LayoutError, match="no met3 column to keep switching net"):
        flat.route_channel(flat.Pair(0, lower, upper), {}, [2, 4, 8, 10, 13], {"UP"}, 16)


def test_shield_needs_a_free_edge_column():
    lower = Pins("n", {0: "A", 2: "UP", 4: "A"})
    upper = Pins("p", {2: "B", 5: "B", 7: "UP", 9: "C"})
    for width, refused in ((11, False), (10, True)):
        pair = flat.Pair(0, lower, upper)
        if refused:
            with pytest.raises(flat.LayoutError, match="both edge columns hold pins"):
                flat.route_channel(pair, {}, [], {"UP"}, width)
        else:
            flat.route_channel(pair, {}, [], {"UP"}, width)
            print(f"width {width}: shields {pair.shields}")
            assert [column for *_, column in pair.shields] == [width - 1]


def test_switching_cell_is_drawn_with_shields(tmp_path):
    cell = flat_cells.CELLS["flat_switch"]
    quiet = flat.best_plan(cells.Kit(), cell)
    noisy = replace(cell, switching={"EN", "ENB"})
    layout = flat.best_plan(cells.Kit(), noisy)
    print(f"flat_switch: {layout.width} columns, shields {[pair.shields for pair in layout.pairs]}")
    assert not any(pair.shields for pair in quiet.pairs)
    assert any(pair.shields for pair in layout.pairs)
    for pair in layout.pairs:
        assert switching_neighbours(pair, noisy.switching) == []
    built, drawn, top = draw(noisy, tmp_path)
    assert labels(drawn, top) == labels(*draw(cell, tmp_path / "plain")[1:])


# Choice among plans
@dataclass
class Outline:
    width: int
    height_um: float
    wire: float

    def size(self):
        return self.width * 460, self.height_um * 1000

    def aspect(self):
        width, height = self.size()
        return max(width, height) / min(width, height)

    def wiring(self):
        return self.wire


def test_plan_just_past_the_width_limit_is_not_picked():
    widest = flat.MAX_COLUMNS
    inside, outside = Outline(widest, widest * 0.46, 200), Outline(widest + 1, (widest + 1) * 0.46, 100)
    assert flat.pick([[outside, inside]]) is inside
    assert flat.pick([[inside, outside]]) is inside


def test_plan_just_past_the_aspect_limit_is_not_picked():
    square = Outline(40, 40 * 0.46 / flat.MOST_ASPECT, 200)
    flatter = Outline(40, 40 * 0.46 / flat.MOST_ASPECT - 0.01, 100)
    assert flat.pick([[flatter, square]]) is square
    assert flat.pick([[square, flatter]]) is square
    assert flat.pick([[flatter]]) is None


def test_further_pair_must_save_a_tenth_of_the_wiring():
    one = Outline(40, 18, 100)
    saving = Outline(30, 24, 100 * (1 - flat.PAIR_SAVING) - 1)
    short = Outline(30, 24, 100 * (1 - flat.PAIR_SAVING) + 1)
    assert flat.pick([[one], [saving]]) is saving
    assert flat.pick([[one], [short]]) is one
    assert flat.pick([[one], [short, saving]]) is saving
    assert flat.pick([[one], [saving, short]]) is saving


def test_cell_that_cannot_be_narrower_may_be_flat():
    forced = 80
    widest = int((1 + flat.NARROW_SLACK) * forced)
    narrow, wider = Outline(widest, 5, 100), Outline(widest + 1, 5, 90)
    assert narrow.aspect() > flat.MOST_ASPECT
    assert flat.pick([[narrow]], forced) is narrow
    assert flat.pick([[wider]], forced) is None
    assert flat.pick([[wider, narrow]], forced) is narrow
    assert flat.pick([[narrow]]) is None


def test_forced_width_raises_the_width_limit():
    forced = flat.MAX_COLUMNS + 20
    fits, wider = Outline(forced, forced * 0.46, 100), Outline(forced + 1, forced * 0.46, 90)
    assert flat.pick([[fits]]) is None
    assert flat.pick([[fits]], forced) is fits
    assert flat.pick([[wider, fits]], forced) is fits
    assert flat.pick([[fits, wider]], forced) is fits


def test_matched_devices_share_a_row_side_by_side():
    cell = flat_cells.CELLS["flat_mirror"]
    devices, groups = grouped(cell)
    order = [device.name for device in devices]
    print(f"flat_mirror: drawn in the order {order}")
    assert order.index("M2") == order.index("M1") + 1
    assert order.index("P2") == order.index("P1") + 1
    assert groups[order.index("M1")] == groups[order.index("M2")] != groups[order.index("M3")]
    kit = cells.Kit()
    layout = flat.best_plan(kit, cell)
    rows = {slot.device.name: (pair.index, row.kind) for pair in layout.pairs
            for row in (pair.lower, pair.upper) for slot in row.slots}
    assert rows["M1"] == rows["M2"] and rows["P1"] == rows["P2"]

    # The M1 and M2 row sets the width, so the cell may be flatter than MOST_ASPECT
    spans = [slot.drawn.width // 460 for pair in layout.pairs for row in (pair.lower, pair.upper)
             for slot in row.slots if slot.device.name in ("M1", "M2")]
    print(f"flat_mirror: {layout.width} columns, M1 and M2 take {sum(spans)}")
    assert layout.width <= (1 + flat.NARROW_SLACK) * (sum(spans) + 2)


def grouped(cell):
    devices, groups, _ = flat.grouped(cell.devices, [0] * len(cell.devices))
    return devices, groups


def test_logic_sharing_an_input_is_not_matched():
    devices, groups = grouped(flat_cells.CELLS["flat_dffr"])
    named = dict(zip((device.name for device in devices), groups))
    assert named["nm_nb"] != named["ns_nb"]
    assert named["is_n"] != named["iq_n"]


def test_pair_on_a_shared_source_is_matched_at_any_length():
    devices, groups = grouped(flat_cells.CELLS["flat_ota5"])
    named = dict(zip((device.name for device in devices), groups))
    assert named["M1"] == named["M2"]
    assert named["M3"] == named["M4"] != named["M1"]


# Blocks listed alike
def test_blocks_listed_alike_are_found():
    cell = flat_cells.CELLS["flat_pfd"]
    segments, marks = flat.twins(cell.devices)
    print(f"flat_pfd: segments {marks}")
    assert marks == [(0, 0), (0, 1), None]
    assert segments.count(0) == segments.count(1) == 28


def test_blocks_that_differ_are_not_alike():
    first = flat_cells.CELLS["flat_dffr"].devices
    second = list(first)
    assert flat.alike(first, second)
    second[3] = replace(second[3], w=second[3].w + 0.01)
    assert not flat.alike(first, second) and not flat.alike(second, first)
    second = list(first)
    second[5] = replace(second[5], g=second[0].g)
    assert not flat.alike(first, second) and not flat.alike(second, first)
    assert not flat.alike(first, first[:-1]) and not flat.alike(first[:-1], first)
    assert flat.twins(flat_cells.CELLS["flat_ota5"].devices)[1] == [None]


def test_copies_are_drawn_alike():
    cell = flat_cells.CELLS["flat_pfd"]
    layout = flat.best_plan(cells.Kit(), cell)
    wires = layout.wires
    inner = sorted(net[2:] for net in wires if net.startswith("u_"))
    print("flat_pfd: " + ", ".join(f"{net} {wires['u_' + net] / 1000:.2f}/{wires['d_' + net] / 1000:.2f} um"
                                   for net in inner))
    assert all(wires["u_" + net] == wires["d_" + net] for net in inner)
    rows = [[slot.device.name for slot in row.slots] for pair in layout.pairs for row in (pair.lower, pair.upper)]
    assert [[name[2:] for name in row] for row in rows if row and row[0].startswith("u_")] == \
        [[name[2:] for name in row] for row in rows if row and row[0].startswith("d_")]

    # The reset logic that both copies drive sits between them
    owner = {name[:2]: index for index, row in enumerate(rows) for name in row}
    print(f"flat_pfd: UP {wires['UP'] / 1000:.2f} um, DN {wires['DN'] / 1000:.2f} um")
    assert owner["u_"] < owner["nr"] < owner["d_"]


# isadel layout on a block
def test_layout_command_draws_a_block_flat(tmp_path, monkeypatch):
    module = types.ModuleType("isadel_test_block")
    module.ROLES = {"n1": "n", "p1": "p"}

    def cell(params):
        made = circuit.Cell("testblock", ["A", "Y", "VDD", "VSS"])
        made.add("N1", "n", "Y", "A", "VSS", "VSS", params["devices"]["n1"])
        made.add("P1", "p", "Y", "A", "VDD", "VDD", params["devices"]["p1"])
        return made

    module.cell = cell
    monkeypatch.setitem(sys.modules, "isadel_test_block", module)
    monkeypatch.setitem(blocks.MODULES, "testblock", "isadel_test_block")
    params = tmp_path / "testblock.yaml"
    params.write_text(yaml.safe_dump({"kit": "sky130A", "vdd": 1.2, "devices": {
        "n1": {"w": 0.84, "l": 0.15, "nf": 2}, "p1": {"w": 1.0, "l": 0.35, "nf": 3}}}))

    print("isadel layout testblock")
    args = argparse.Namespace(cells=["testblock"], params=str(params), kit="sky130A", out=str(tmp_path))
    assert build.main(args) == 0
    layout = kdb.Layout()
    layout.read(str(tmp_path / "testblock.gds"))
    top = layout.cell("testblock")
    assert drawn_gates(layout, top) == Counter({("n", 150, 840): 2, ("p", 350, 1000): 3})
    assert {"A", "Y", "VDD", "VSS"} <= set(labels(layout, top))


def test_layout_command_refuses_a_garbled_block_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(blocks.MODULES, "testblock", "isadel_test_block")
    monkeypatch.setitem(sys.modules, "isadel_test_block", types.SimpleNamespace(ROLES={"n1": "n"}, cell=None))
    params = tmp_path / "testblock.yaml"
    params.write_text("kit: sky130A\nvdd: 1.2\ndevices: [n1\n")
    args = argparse.Namespace(cells=["testblock"], params=str(params), kit="sky130A", out=str(tmp_path))
    assert build.main(args) == 2
    assert "not valid YAML" in capsys.readouterr().err
    assert not (tmp_path / "testblock.gds").exists()

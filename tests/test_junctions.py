"""Source and drain junctions of the netlist devices"""

from pathlib import Path

import klayout.db as kdb
import pytest

from isadel import geometry, kit, netlist, params as parameters
from isadel.layout import tech
from isadel.layout.primitives import Canvas
from isadel.spice import measures, run

ROOT = Path(__file__).resolve().parents[1]
SIZES = parameters.load(ROOT / "params" / "vcdl16.yaml")
ROLES = [(group, role) for group in parameters.ROLES for role in parameters.ROLES[group]]
DIFF, POLY = (65, 20), (66, 20)

# Junction capacitance of the nfet_01v8_lvt bins at tt (cjs, cjsws and cjswgs in
# combined/continuous/models_fet.spice, with sw_func_nsd_pw_cj = 1 at tt), in F/m^2 and F/m.
# The gate edge is w less 2 x dwj, and dwj falls back to wint = 26 nm.
CJ = 1.21e-3
CJSW = 3.230311424e-11
CJSWG = 1.795291232e-10
DWJ = 26e-9

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def written(line):
    """Size and junction fields of a device line"""
    values = dict(word.split("=") for word in line.split() if "=" in word)
    return {key: float(value) for key, value in values.items()}


def drawn_junctions(entry):
    """Area in um^2 and perimeter in um of the drawn sources and drains, from diff less poly"""
    kind = "n" if "nfet" in entry["kind"] else "p"
    canvas = Canvas()
    drawn = canvas.mos(kind, entry["w"], entry["l"], entry["nf"], False)
    diff = kdb.Region(drawn.cell.begin_shapes_rec(canvas.layout.layer(*DIFF)))
    poly = kdb.Region(drawn.cell.begin_shapes_rec(canvas.layout.layer(*POLY)))
    islands = list((diff - poly).merged().each())
    assert len(islands) == entry["nf"] + 1, f"{len(islands)} islands for {entry['nf']} fingers"

    # Name each island after the pin on its stripe
    totals = {"S": [0, 0], "D": [0, 0]}
    for island in islands:
        box = island.bbox()
        names = [name for name, (_, (x0, _, x1, _)) in drawn.pins.items()
                 if name[0] in "SD" and box.left < (x0 + x1) / 2 < box.right]
        assert len(names) == 1, f"island {box} holds pins {names}"
        totals[names[0][0]][0] += island.area()
        totals[names[0][0]][1] += island.perimeter()
    return {"AD": totals["D"][0] / 1e6, "AS": totals["S"][0] / 1e6,
            "PD": totals["D"][1] / 1e3, "PS": totals["S"][1] / 1e3}


def test_starve_n_junctions():
    # A fixed device, so that the hand figures below hold whatever the sizing chooses
    entry = dict(SIZES["cell"]["starve_n"], w=2.0, l=0.5, nf=2)

    # Finger pitch 0.92 um from (0.5 + 0.17 + 2 x 0.055) um on the 0.46 um grid. The drain is the
    # inner island, 0.92 - 0.5 = 0.42 um wide; the sources are the end islands,
    # 0.46 - 0.25 + 0.145 = 0.355 um wide. Each of the m = 2 copies carries half.
    drain_area = 0.42 * 2.0 / 2
    source_area = 2 * 0.355 * 2.0 / 2
    drain_perimeter = 2 * (0.42 + 2.0) / 2
    source_perimeter = 2 * 2 * (0.355 + 2.0) / 2
    print(f"starve_n computed in the test: AD {drain_area:g} AS {source_area:g} "
          f"PD {drain_perimeter:g} PS {source_perimeter:g}")
    assert (drain_area, source_area, drain_perimeter, source_perimeter) == pytest.approx((0.42, 0.71, 2.42, 4.71))

    line = netlist.device("SN1", "SN1", "VCN", "VSS", "VSS", entry)
    print(line)
    values = written(line)
    assert (values["AD"], values["AS"], values["PD"], values["PS"]) == pytest.approx(
        (drain_area, source_area, drain_perimeter, source_perimeter))
    assert values["m"] == values["mult"] == 2


@pytest.mark.parametrize("group, role", ROLES, ids=[f"{group}.{role}" for group, role in ROLES])
def test_netlist_matches_drawn_device(group, role):
    entry = SIZES[group][role]
    values = written(netlist.device("X", "d", "g", "s", "b", entry))
    drawn = drawn_junctions(entry)
    print(f"{role} (w {entry['w']:g}, l {entry['l']:g}, nf {entry['nf']}): "
          + ", ".join(f"{key} {values[key] * entry['nf']:.4g} netlist, {drawn[key]:.4g} drawn" for key in drawn))
    for key, value in drawn.items():
        assert values[key] * entry["nf"] == pytest.approx(value, rel=0.01), key


def test_layout_constant_moves_netlist(monkeypatch):
    entry = dict(SIZES["cell"]["starve_n"], w=2.0, l=0.5, nf=2)
    before = geometry.junctions(entry["w"], entry["l"], entry["nf"])
    monkeypatch.setattr(tech, "SD_EXTRA", tech.SD_EXTRA + 100)
    after = geometry.junctions(entry["w"], entry["l"], entry["nf"])
    print(f"SD_EXTRA + 100 nm: AS {before.source_area:g} -> {after.source_area:g} um^2, "
          f"PS {before.source_perimeter:g} -> {after.source_perimeter:g} um")

    # Both end islands grow by 0.1 um, shared over two copies
    assert after.source_area == pytest.approx(before.source_area + 0.1 * 2.0)
    assert after.source_perimeter == pytest.approx(before.source_perimeter + 0.2)
    assert (after.drain_area, after.drain_perimeter) == (before.drain_area, before.drain_perimeter)
    drawn = drawn_junctions(entry)
    assert drawn["AS"] == pytest.approx(after.source_area * entry["nf"], rel=0.01)


def test_ngspice_sees_the_junctions(tmp_path):
    entry = SIZES["cell"]["starve_n"]
    line = netlist.device("1", "d", "g", "0", "0", entry)
    bare = " ".join(word for word in netlist.device("2", "d", "g", "0", "0", entry).split()
                    if word.split("=")[0] not in ("AD", "AS", "PD", "PS"))
    device = "m.x{}.msky130_fd_pr__nfet_01v8_lvt"

    # Hold drain, source and bulk at 0 V, so that the junctions sit at zero bias, and run at the
    # models' tnom of 30 C, so that cj takes no temperature factor
    deck = "\n".join([
        "* Junctions of one starving NMOS with and without AD, AS, PD and PS",
        f".lib {kit.model_library('sky130A')} tt",
        ".temp 30",
        "Vd d 0 0",
        "Vg g 0 0",
        line,
        bare,
        ".control",
        "op",
        f"let drain_with = @{device.format(1)}[capbd]",
        f"let source_with = @{device.format(1)}[capbs]",
        f"let drain_without = @{device.format(2)}[capbd]",
        'echo "drain_with = $&drain_with"',
        'echo "source_with = $&source_with"',
        'echo "drain_without = $&drain_without"',
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    print(f"running ngspice in {tmp_path}")
    print(line)
    values = measures(run(deck, tmp_path), ["drain_with", "source_with", "drain_without"])

    # ngspice reports capbd and capbs of all m copies
    copies = entry["nf"]
    edge = entry["w"] * 1e-6 - 2 * DWJ
    sizes = written(line)

    def junction(area, perimeter):
        # perMod = 1: the gate edge comes off the perimeter and counts at cjswg instead
        return copies * (area * 1e-12 * CJ + (perimeter * 1e-6 - edge) * CJSW + edge * CJSWG)

    drain = junction(sizes["AD"], sizes["PD"])
    source = junction(sizes["AS"], sizes["PS"])
    print(f"capbd {values['drain_with'] * 1e15:.3f} fF, model card {drain * 1e15:.3f} fF")
    print(f"capbs {values['source_with'] * 1e15:.3f} fF, model card {source * 1e15:.3f} fF")
    assert values["drain_with"] == pytest.approx(drain, rel=0.02)
    assert values["source_with"] == pytest.approx(source, rel=0.02)

    # Without PD the drain keeps a sidewall term of minus one finger width, so the rise is
    # AD x cj + PD x cjsw per copy
    rise = values["drain_with"] - values["drain_without"]
    expected = copies * (sizes["AD"] * 1e-12 * CJ + sizes["PD"] * 1e-6 * CJSW)
    print(f"capbd rises by {rise * 1e15:.3f} fF, area x cj + perimeter x cjsw {expected * 1e15:.3f} fF")
    assert rise == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("name", ["vcdl16", "vcdl15"])
def test_every_line_device_matches_its_drawing(name):
    sizes = parameters.load(ROOT / "params" / f"{name}.yaml")
    checked = 0
    for block in netlist.subcircuits(sizes, name):
        cell = block[0].split()[1]
        for line in block[1:-1]:
            words = line.split()
            values = written(line)
            entry = {"kind": words[5], "w": values["W"], "l": values["L"], "nf": int(values["m"])}
            drawn = drawn_junctions(entry)
            for key, value in drawn.items():
                assert values[key] * entry["nf"] == pytest.approx(value, rel=0.01), f"{cell} {words[0]} {key}"
            checked += 1
        print(f"{name} {cell}: junctions match the drawn devices")
    print(f"{name}: {checked} device lines checked")
    assert checked

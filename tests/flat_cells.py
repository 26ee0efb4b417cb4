"""Synthetic flat cells for the layout generator"""

import argparse
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isadel import circuit  # noqa: E402

N_MIN = {"w": 0.42, "l": 0.15, "nf": 1}
P_MIN = {"w": 0.42, "l": 0.35, "nf": 1}


def size(w, l, nf=1):
    return {"w": w, "l": l, "nf": nf}


def inverter(cell, name, a, y, n=N_MIN, p=P_MIN):
    cell.add(f"{name}_p", "p", y, a, "VDD", "VDD", p)
    cell.add(f"{name}_n", "n", y, a, "VSS", "VSS", n)


def nand(cell, name, a, b, y, n=N_MIN, p=P_MIN):
    middle = f"{name}_x"
    cell.add(f"{name}_pa", "p", y, a, "VDD", "VDD", p)
    cell.add(f"{name}_pb", "p", y, b, "VDD", "VDD", p)
    cell.add(f"{name}_na", "n", y, a, middle, "VSS", n)
    cell.add(f"{name}_nb", "n", middle, b, "VSS", "VSS", n)


def gate_pass(cell, name, a, b, on, off, n=N_MIN, p=P_MIN):
    """Transmission gate from a to b, closed when on is high and off is low"""
    cell.add(f"{name}_n", "n", b, on, a, "VSS", n)
    cell.add(f"{name}_p", "p", b, off, a, "VDD", p)


def flip_flop(cell, prefix="", d="D", clock="CK", reset="RN", q="Q"):
    """Master-slave flip-flop on transmission gates; RN low clears Q through a NAND in each latch"""
    def net(name):
        return f"{prefix}{name}"

    inverter(cell, net("ick"), clock, net("ckb"))
    inverter(cell, net("ick2"), net("ckb"), net("cki"))
    inverter(cell, net("id"), d, net("db"))
    gate_pass(cell, net("t1"), net("db"), net("m1"), net("ckb"), net("cki"))
    nand(cell, net("nm"), net("m1"), reset, net("mb"))
    inverter(cell, net("im"), net("mb"), net("mf"))
    gate_pass(cell, net("t2"), net("mf"), net("m1"), net("cki"), net("ckb"))
    gate_pass(cell, net("t3"), net("mb"), net("s1"), net("cki"), net("ckb"))
    nand(cell, net("ns"), net("s1"), reset, net("sb"))
    inverter(cell, net("is"), net("sb"), net("sf"))
    gate_pass(cell, net("t4"), net("sf"), net("s1"), net("ckb"), net("cki"))
    inverter(cell, net("iq"), net("sb"), q)


def dff_r():
    cell = circuit.Cell("flat_dffr", ["D", "CK", "RN", "Q", "VDD", "VSS"])
    flip_flop(cell)
    return cell


def mirror():
    """Wide-swing cascode mirror with a long cascode-bias diode, and a PMOS mirror of its output"""
    cell = circuit.Cell("flat_mirror", ["IIN", "IBC", "OUT", "VDD", "VSS"])
    cell.add("M1", "n", "X1", "IIN", "VSS", "VSS", size(1.0, 4.0, 4))
    cell.add("M3", "n", "IIN", "VBC", "X1", "VSS", size(1.0, 2.0, 2))
    cell.add("M2", "n", "X2", "IIN", "VSS", "VSS", size(1.0, 4.0, 4))
    cell.add("M4", "n", "MID", "VBC", "X2", "VSS", size(1.0, 2.0, 2))
    cell.add("M5", "n", "VBC", "VBC", "VSS", "VSS", size(0.5, 8.0, 1))
    cell.add("MB", "n", "IBC", "IBC", "VSS", "VSS", size(0.42, 8.0, 1))
    cell.add("P1", "p", "MID", "MID", "VDD", "VDD", size(1.0, 2.0, 6))
    cell.add("P2", "p", "OUT", "MID", "VDD", "VDD", size(1.0, 2.0, 6))
    return cell


def amplifier():
    cell = circuit.Cell("flat_ota5", ["INP", "INN", "OUT", "VBN", "VDD", "VSS"])
    cell.add("M1", "n", "X", "INP", "TAIL", "VSS", size(2.0, 0.5, 2))
    cell.add("M2", "n", "OUT", "INN", "TAIL", "VSS", size(2.0, 0.5, 2))
    cell.add("M5", "n", "TAIL", "VBN", "VSS", "VSS", size(1.0, 1.0, 4))
    cell.add("M3", "p", "X", "X", "VDD", "VDD", size(1.5, 1.0, 2))
    cell.add("M4", "p", "OUT", "X", "VDD", "VDD", size(1.5, 1.0, 2))
    return cell


def switch():
    """Transmission gate with half-size shorted dummies on both sides, driven by its own inverter"""
    cell = circuit.Cell("flat_switch", ["A", "B", "EN", "VDD", "VSS"])
    inverter(cell, "ien", "EN", "ENB")
    half_n, half_p = size(0.42, 0.15, 1), size(0.5, 0.35, 1)
    whole_n, whole_p = size(0.84, 0.15, 1), size(1.0, 0.35, 1)
    cell.add("DNA", "n", "A", "ENB", "A", "VSS", half_n)
    cell.add("DPA", "p", "A", "EN", "A", "VDD", half_p)
    gate_pass(cell, "tg", "A", "B", "EN", "ENB", whole_n, whole_p)
    cell.add("DNB", "n", "B", "ENB", "B", "VSS", half_n)
    cell.add("DPB", "p", "B", "EN", "B", "VDD", half_p)
    return cell


def phase_detector():
    """Two flip-flops with a NAND reset and a delay, large enough to need several row pairs"""
    cell = circuit.Cell("flat_pfd", ["REF", "FB", "RST_N", "UP", "DN", "VDD", "VSS"])
    flip_flop(cell, "u_", d="VDD", clock="REF", reset="RSTI", q="UP")
    flip_flop(cell, "d_", d="VDD", clock="FB", reset="RSTI", q="DN")
    nand(cell, "nr", "UP", "DN", "R1")
    inverter(cell, "ir1", "R1", "R2")
    inverter(cell, "ir2", "R2", "R3", p=size(0.42, 0.7))
    nand(cell, "na", "R3", "RST_N", "RSTI")
    return cell


def always_on():
    """A switch whose NMOS gate sits on VDD and PMOS gate on VSS, so each row reaches the other rail"""
    cell = circuit.Cell("flat_rails", ["A", "B", "VDD", "VSS"])
    cell.add("N1", "n", "B", "VDD", "A", "VSS", size(0.84, 0.15))
    cell.add("P1", "p", "B", "VSS", "A", "VDD", size(0.84, 0.35))
    cell.add("N2", "n", "VSS", "A", "VSS", "VSS", size(0.42, 0.15))
    return cell


def scrambled(seed, count, small=False):
    """Devices of mixed sizes on nets drawn at random, rails included, from a fixed seed"""
    chooser = random.Random(seed)
    nets = [f"N{index}" for index in range(max(4, count // 2))]
    ports = nets[:4]
    cell = circuit.Cell(f"flat_mixed{seed}", ports + ["VDD", "VSS"])
    for index in range(count):
        kind = chooser.choice("np")
        if small:
            shape = size(chooser.choice((0.42, 0.6)), 0.15 if kind == "n" else 0.35, chooser.randint(1, 2))
        else:
            lengths = (0.15, 0.5, 1.0, 2.0, 8.0) if kind == "n" else (0.35, 1.0, 4.0, 8.0)
            shape = size(chooser.choice((0.42, 0.6, 1.0, 2.0, 3.5)), chooser.choice(lengths), chooser.randint(1, 8))
        pool = nets + ["VDD", "VSS"]
        drain, gate, source = (chooser.choice(pool) for _ in range(3))
        bulk = "VSS" if kind == "n" else "VDD"
        cell.add(f"M{index}", kind, drain, gate, source, bulk, shape)
    return cell


CELLS = {cell.name: cell for cell in (dff_r(), mirror(), amplifier(), switch(), phase_detector(), always_on(),
                                      scrambled(1, 12), scrambled(2, 24), scrambled(3, 40), scrambled(4, 60),
                                      scrambled(5, 30, small=True), scrambled(6, 50, small=True),
                                      scrambled(149, 59, small=True), scrambled(162, 22, small=True),
                                      scrambled(191, 51, small=True))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the synthetic flat cells' netlists and layouts")
    parser.add_argument("--out", default="build/flat")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)

    from isadel.layout import build, cells
    from isadel.layout.generators import flat

    for name in args.cells:
        cell = CELLS[name]
        path = circuit.write(cell, args.out, "tests/flat_cells.py")
        kit = cells.Kit()
        built = flat.draw(kit, cell)
        gds = build.write(kit, built.write(), Path(args.out) / f"{name}.gds")
        width, height = built.width / 1000, built.height / 1000
        longest = max(built.wires, key=built.wires.get)
        print(f"{name}: {len(cell.devices)} devices, {built.pairs} row pairs, {width:.2f} x {height:.2f} um "
              f"({width * height:.0f} um2), wiring {sum(built.wires.values()) / 1000:.1f} um, "
              f"longest {longest} {built.wires[longest] / 1000:.1f} um; wrote {path} and {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

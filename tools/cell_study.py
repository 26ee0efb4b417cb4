#!/usr/bin/env python3
"""Schematic study of the starved-plus-restoring delay cell"""

import argparse
import json
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isadel import kit  # noqa: E402
from isadel.params import NFET, PFET  # noqa: E402
from isadel.size.vcdl import corners as spec_corners  # noqa: E402
from isadel.spice import SpiceError, measures, run  # noqa: E402

CHAIN = 6
MONTE_CARLO_CHAIN = 10
SEEDS = range(1, 16)
SWING = 0.25
POINTS = (SWING, 0.65, 0.75, 0.85)
INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DONE = "cell-study-done"
MISSING = -999
ROLES_N = ("input_n", "starve_n", "const_n", "restore_n", "inv1_n", "inv2_n", "diode_n")


class StudyError(Exception):
    pass


def device(name, drain, gate, source, bulk, role, entry):
    w, l, nf = entry
    kind = NFET if role in ROLES_N else PFET
    area = w * 0.29
    return (f"X{name} {drain} {gate} {source} {bulk} {kind} W={w:g} L={l:g} AD={area:.4g} AS={area:.4g} "
            f"PD={2 * w + 0.58:.4g} PS={2 * w + 0.58:.4g} m={nf} mult={nf}")


def cell_lines(sizes, wiring):
    """Delay cell, tap buffer and bias; the swapped stack puts the current devices on M"""
    if sizes["topology"] == "swapped":
        stage = [device("SP1", "M", "VCP", "SP1", "VDD", "starve_p", sizes["starve_p"]),
                 device("CP1", "M", "VBP", "SP1", "VDD", "const_p", sizes["const_p"]),
                 device("IP1", "SP1", "A", "VDD", "VDD", "input_p", sizes["input_p"]),
                 device("IN1", "SN1", "A", "VSS", "VSS", "input_n", sizes["input_n"]),
                 device("SN1", "M", "VCN", "SN1", "VSS", "starve_n", sizes["starve_n"]),
                 device("CN1", "M", "VBN", "SN1", "VSS", "const_n", sizes["const_n"])]
    elif sizes["topology"] == "standard":
        stage = [device("SP1", "SP1", "VCP", "VDD", "VDD", "starve_p", sizes["starve_p"]),
                 device("CP1", "SP1", "VBP", "VDD", "VDD", "const_p", sizes["const_p"]),
                 device("IP1", "M", "A", "SP1", "VDD", "input_p", sizes["input_p"]),
                 device("IN1", "M", "A", "SN1", "VSS", "input_n", sizes["input_n"]),
                 device("SN1", "SN1", "VCN", "VSS", "VSS", "starve_n", sizes["starve_n"]),
                 device("CN1", "SN1", "VBN", "VSS", "VSS", "const_n", sizes["const_n"])]
    else:
        raise StudyError(f"unknown topology '{sizes['topology']}'")
    return [
        ".subckt dcell A Y VCP VCN VBP VBN VDD VSS", *stage,
        device("RP", "Y", "M", "VDD", "VDD", "restore_p", sizes["restore_p"]),
        device("RN", "Y", "M", "VSS", "VSS", "restore_n", sizes["restore_n"]),
        f"Cm M VSS {wiring['inner']}f", f"Csn SN1 VSS {wiring['source']}f", f"Csp SP1 VSS {wiring['source']}f",
        ".ends dcell",
        ".subckt tapbuf A Y VDD VSS",
        device("P1", "X", "A", "VDD", "VDD", "inv1_p", sizes["inv1_p"]),
        device("N1", "X", "A", "VSS", "VSS", "inv1_n", sizes["inv1_n"]),
        device("P2", "Y", "X", "VDD", "VDD", "inv2_p", sizes["inv2_p"]),
        device("N2", "Y", "X", "VSS", "VSS", "inv2_n", sizes["inv2_n"]),
        f"Cx X VSS {wiring['buffer']}f", ".ends tapbuf",
        ".subckt vbias IBIAS VBP VDD VSS",
        device("DN", "IBIAS", "IBIAS", "VSS", "VSS", "diode_n", sizes["diode_n"]),
        device("MN", "VBP", "IBIAS", "VSS", "VSS", "diode_n", sizes["diode_n"]),
        device("DP", "VBP", "VBP", "VDD", "VDD", "diode_p", sizes["diode_p"]), ".ends vbias",
    ]


def chain_deck(sizes, wiring, corner, section, cells):
    vdd = corner.vdd
    text = [f"* cell study chain at {corner.name}", f'.lib "{kit.model_library("sky130A")}" {section}',
            f".temp {corner.temp}", ".options klu reltol=1e-3 abstol=1e-12 vntol=1e-6",
            *cell_lines(sizes, wiring),
            f"Vcells vcells 0 {vdd}", f"Vbuffers vbuffers 0 {vdd}", f"Vbias vbias 0 {vdd}",
            "Vcn vcn 0 0.6", "Vcp vcp 0 0.6", "Ib vbias ibias 1u", "Xbias ibias vbp vbias 0 vbias",
            f"Vin in 0 pulse(0 {vdd} 1n 150p 150p 4.85n 10n)"]
    for index in range(cells):
        source = "in" if index == 0 else f"d{index - 1}"
        text += [f"Xc{index} {source} d{index} vcp vcn vbp ibias vcells 0 dcell",
                 f"Xb{index} d{index} y{index} vbuffers 0 tapbuf",
                 f"Cw{index} d{index} 0 {wiring['tap']}f", f"Cy{index} y{index} 0 {10 + wiring['phase']}f"]
    return text


def corner_deck(sizes, wiring, corner):
    """Rise and fall delay, tap edge, M drop and supply at each control point, VCP = VDD - VCN"""
    vdd, half = corner.vdd, corner.vdd / 2
    control = [".control"]
    for index, vcn in enumerate(points(corner)):
        control += [f"alter vcn dc = {vcn}", f"alter vcp dc = {vdd - vcn}", "tran 2p 61n 0 20p"]
        wanted = {f"{edge}{index}": f"trig v(d1) val={half} {edge}=2 targ v(d{CHAIN - 1}) val={half} {edge}=2"
                  for edge in ("rise", "fall")}
        wanted.update({
            f"edge{index}": f"trig v(d3) val={0.1 * vdd} rise=2 targ v(d3) val={0.9 * vdd} rise=2",
            f"at{index}": f"when v(d2) = {half} rise=2",
            f"qcells{index}": "integ i(vcells) from=20n to=30n",
            f"qbuffers{index}": "integ i(vbuffers) from=20n to=30n",
        })

        # Keep a failed measure quiet and marked, because a slow candidate may not finish its edges
        for name, how in wanted.items():
            control += [f"let {name} = {MISSING}", f"meas tran {name} {how} > /dev/null", f'echo "{name} = $&{name}"']
        control += [f"let drop{index} = {MISSING}", f"if at{index} > 0", f"let after{index} = at{index} + 50e-12",
                    f"meas tran drop{index} find v(xc3.m) at = $&after{index} > /dev/null", "end",
                    f'echo "drop{index} = $&drop{index}"']
    control += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(chain_deck(sizes, wiring, corner, corner.process, CHAIN) + control)


def monte_carlo_deck(sizes, wiring, corner, vcn):
    half = corner.vdd / 2
    control = [".control", f"alter vcn dc = {vcn}", f"alter vcp dc = {corner.vdd - vcn}"]
    for seed in SEEDS:
        control += [f"setseed {seed}", "reset", "tran 2p 41n 0 20p"]
        for edge in ("rise", "fall"):
            for tap in range(1, MONTE_CARLO_CHAIN - 1):
                name = f"{edge}_{seed}_{tap}"
                control += [f"let {name} = {MISSING}", f"meas tran {name} when v(d{tap}) = {half} {edge}=2 > /dev/null",
                            f'echo "{name} = $&{name}"']
    control += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(chain_deck(sizes, wiring, corner, "tt_mm", MONTE_CARLO_CHAIN) + control)


def points(corner):
    return [*POINTS, corner.vdd - SWING]


def optional(output, name):
    value = measures(output, [name])[name]
    return None if value == MISSING else value


def corner_figures(output, corner):
    rows = []
    for index, vcn in enumerate(points(corner)):
        row = {"vcn": vcn}
        for edge in ("rise", "fall"):
            value = optional(output, f"{edge}{index}")
            row[f"{edge}_ps"] = None if value is None else 1e12 * value / (CHAIN - 2)
        edge = optional(output, f"edge{index}")
        drop = optional(output, f"drop{index}")
        row["tap_edge_ps"] = None if edge is None else 1e12 * edge
        row["m_after_50ps_v"] = drop
        for part in ("cells", "buffers"):
            charge = optional(output, f"q{part}{index}")
            row[f"{part}_ua"] = None if charge is None else -1e6 * charge / 10e-9 / CHAIN
        rows.append(row)
    return rows


def monte_carlo_figures(output):
    """Relative sigma of the cell delays on each edge, over the samples whose edges all arrived"""
    spread, lost = {}, set()
    for edge in ("rise", "fall"):
        relative = []
        for seed in SEEDS:
            names = [f"{edge}_{seed}_{tap}" for tap in range(1, MONTE_CARLO_CHAIN - 1)]
            times = [optional(output, name) for name in names]
            if None in times:
                lost.add(seed)
                continue
            delays = [later - earlier for earlier, later in zip(times, times[1:])]
            mean = sum(delays) / len(delays)
            relative += [delay / mean - 1 for delay in delays]
        spread[edge] = statistics.pstdev(relative) if relative else None
    spread["lost_seeds"] = sorted(lost)
    return spread


def study(name, sizes, wiring, corners, work, lock_vcn):
    """One candidate at every corner, and its mismatch at tt"""
    folder = Path(work) / name
    tt = next(corner for corner in corners if corner.name == "tt")

    def one(corner):
        output = run(corner_deck(sizes, wiring, corner), folder, corner.name, timeout=900, init=INIT, marker=DONE,
                     failed_measures=True)
        return corner.name, corner_figures(output, corner)

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        found = dict(pool.map(one, corners))
    output = run(monte_carlo_deck(sizes, wiring, tt, lock_vcn), folder, "monte_carlo", timeout=900, init=INIT,
                 marker=DONE, failed_measures=True)
    return {"corners": found, "sigma": monte_carlo_figures(output), "sigma_vcn": lock_vcn}


def percent(value):
    return "none" if value is None else f"{value:.2%}"


def number(value, digits=0):
    return "none" if value is None else f"{value:.{digits}f}"


def markdown(results, command):
    lines = ["# Starved-plus-restoring cell study", "",
             f"This page is generated by `{command}` from `params/cell_study.yaml`. Each candidate runs as a chain "
             f"of {CHAIN} cells with two-inverter tap buffers, 10 fF on every phase output and the listed wiring as "
             "capacitors, with VCP = VDD − VCN. Delays are the mean over the four inner cells, timed at the tap "
             "nodes; 'none' means that the edge did not reach the end of the chain within the run. The tap edge "
             "is the 10 to 90 % rise of tap 3, and M after 50 ps is the inner node of cell 3, 50 ps after its "
             f"input crossed VDD/2. Sigma is over {len(SEEDS)} tt_mm seeds of a {MONTE_CARLO_CHAIN}-cell chain.", ""]
    for name, result in results.items():
        sigma = result["sigma"]
        lost = ", ".join(str(seed) for seed in sigma["lost_seeds"]) or "none"
        lines += [f"## {name}", "", f"Relative cell-delay sigma at VCN = {result['sigma_vcn']:.2f} V: rise "
                  f"{percent(sigma['rise'])}, fall {percent(sigma['fall'])}; seeds that lost an edge: {lost}.", "",
                  "| Corner | VCN (V) | Rise (ps) | Fall (ps) | Tap edge (ps) | M after 50 ps (V) | Cell (uA) | Buffer (uA) |",
                  "|---|---|---|---|---|---|---|---|"]
        for corner, rows in result["corners"].items():
            for row in rows:
                lines.append(f"| {corner} | {row['vcn']:.2f} | {number(row['rise_ps'])} | {number(row['fall_ps'])} | "
                             f"{number(row['tap_edge_ps'])} | {number(row['m_after_50ps_v'], 3)} | "
                             f"{number(row['cells_ua'], 2)} | {number(row['buffers_ua'], 2)} |")
        lines.append("")
    return "\n".join(lines)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} not found")
    data = yaml.safe_load(path.read_text())
    if not isinstance(data, dict) or not isinstance(data.get("candidates"), dict):
        raise StudyError(f"{path} holds no candidates")
    common = data.get("common", {})
    wiring = data.get("wiring", {})
    missing = {"inner", "tap", "source", "buffer", "phase"} - set(wiring)
    if missing:
        raise StudyError(f"{path}: wiring lacks {', '.join(sorted(missing))}")
    return {name: {**common, **sizes} for name, sizes in data["candidates"].items()}, wiring


def main(argv=None):
    parser = argparse.ArgumentParser(description="schematic study of the delay cell candidates")
    parser.add_argument("--sizes", default=str(ROOT / "params" / "cell_study.yaml"))
    parser.add_argument("--work", default=str(ROOT / "build" / "cell_study"))
    parser.add_argument("--out", default=str(ROOT / "reports"))
    parser.add_argument("--vcn", type=float, default=0.75, help="VCN of the mismatch run")
    parser.add_argument("only", nargs="*", help="candidates to run; all when none is given")
    args = parser.parse_args(argv)
    command = "python tools/cell_study.py" + ("" if not args.only else " " + " ".join(args.only))
    try:
        candidates, wiring = load(args.sizes)
        unknown = set(args.only) - set(candidates)
        if unknown:
            raise StudyError(f"unknown candidates: {', '.join(sorted(unknown))}")
        corners = spec_corners()
        results = {}
        for name in args.only or candidates:
            print(f"cell study: {name}", flush=True)
            results[name] = study(name, candidates[name], wiring, corners, args.work, args.vcn)
    except (StudyError, SpiceError, kit.KitError) as error:
        print(f"cell study: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "cell_study.json").write_text(json.dumps(results, indent=1) + "\n")
    (out / "cell_study.md").write_text(markdown(results, command) + "\n")
    print(f"cell study: wrote {out / 'cell_study.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Testbench decks of a line and their runs"""

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..size.vcdl import HARMONIC, PHASE_LOAD
from ..spice import SpiceError, run
from .inputs import InputError, values
from .topology import LONE, device_lines, port_nodes, structure, wire_loads

INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
OPTIONS = ".options klu reltol=1e-3 abstol=1e-12 vntol=1e-6"
MAX_STEP = "30p"
PERIOD = 10e-9
RISE_AT = 1.05e-9
FALL_AT = 6.05e-9
IBIAS = "1u"
DONE = "isadel-predict-done"


@dataclass
class Point:
    name: str
    vcn: float
    vcp: float
    stop: float
    current: bool = False


def timing(cells, current=False):
    """Run length for both edges through a line at its longest legal cell delay (1.8 T over the line),
    and one period of current after the rising edge reaches the last tap. The length never rests on
    the prediction under test, because a fast end twice slower than predicted must read as a miss."""
    reach = (cells + 1) * HARMONIC * PERIOD / cells
    stop = FALL_AT + reach + 0.5e-9
    if current:
        stop = max(stop, RISE_AT + reach + PERIOD + 0.5e-9)
    return stop


def point_lines(point, cells, half):
    lines = [f"echo isadel-point {point.name}", f"alter vcn dc={point.vcn:.6g}", f"alter vcp dc={point.vcp:.6g}",
             f"tran 2p {point.stop:.4g} 0 {MAX_STEP}"]
    for edge, letter in (("rise", "r"), ("fall", "f")):
        lines += [f"meas tran {letter}{tap} when v(x1.d{tap})={half:.6g} {edge}=1" for tap in range(cells + 1)]

    # Integrate the supply over one period from the first rising edge at the last tap
    if point.current:
        lines += [f"meas tran window when v(x1.d{cells})={half:.6g} rise=1", f"let window_end = window + {PERIOD:g}",
                  "meas tran charge integ i(vdd) from=$&window to=$&window_end"]
    return lines


def snapshot(netlist, folder):
    """Copy the netlist into the run folder and return the copy. The netlists are rewritten while the
    runs wait in the pool, so every deck reads the netlist as it was when it was planned."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(netlist).name
    copy.write_text(Path(netlist).read_text())
    return copy


def line_deck(netlist, cells, section, corner, points, wiring, seeds=None, lone=None):
    """Testbench of one line with the report's wiring on its nets: the points in turn, for each seed when
    seeds are given"""
    layout = structure(netlist, cells)
    nodes, loads = port_nodes(layout.ports, cells, PHASE_LOAD.get(cells, 0.0))
    wires = wire_loads(layout, cells, wiring)
    vdd = corner.vdd
    library = kit.model_library("sky130A")
    text = [f"* vcdl{cells} at {corner.name} ({section})", f'.lib "{library}" {section}', f".temp {corner.temp}",
            OPTIONS, f'.include "{Path(netlist).resolve()}"',
            f"Vdd vdd 0 {vdd}", f"Vcn vcn 0 {points[0].vcn:.6g}", f"Vcp vcp 0 {points[0].vcp:.6g}",
            f"Ib vdd ibias {IBIAS}", f"Vin in 0 pulse(0 {vdd} 1n 100p 100p 4.9n {PERIOD:g})",
            f"X1 {' '.join(nodes)} vcdl{cells}", *loads, *wires,
            ".save " + " ".join(f"v(x1.d{tap})" for tap in range(cells + 1)) + " i(vdd)"]
    control = [".control"]

    # Lone devices of the netlist's size at the model's bias, for their gm
    if lone:
        text += lone["lines"]
        control += ["op", *[f"let gm_{role} = {probe}" for role, probe in lone["probes"].items()],
                    "print " + " ".join(f"gm_{role}" for role in lone["probes"])]
    for seed in seeds or [None]:
        if seed is not None:
            control += [f"echo isadel-sample {seed}", f"setseed {seed}", "reset"]
        for point in points:
            control += point_lines(point, cells, vdd / 2)
    control += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(text + control)


def lone_devices(netlist, cells, vdd, bias_n, bias_p, vcn, vcp):
    """Each starving and constant device alone, gate at its control or bias, drain at VDD/2"""
    found = device_lines(netlist, cells)
    gates = {"starve_n": vcn, "const_n": bias_n, "starve_p": vcp, "const_p": vdd - bias_p}

    # Feed the lone PMOS devices from their own supply, because the line's current is read at Vdd
    lines, probes = [f"Vlone vlone 0 {vdd:.6g}"], {}
    for role, name in LONE.items():
        if name not in found:
            raise InputError(f"{netlist}: the cell of vcdl{cells} has no device {name}")
        words = list(found[name])
        model_name = words[5]
        tag = role.replace("_", "")
        if role.endswith("_n"):
            words[1:5] = [f"d{tag}", f"g{tag}", "0", "0"]
        else:
            words[1:5] = [f"d{tag}", f"g{tag}", "vlone", "vlone"]
        words[0] = f"X{tag}"
        lines += [f"Vg{tag} g{tag} 0 {gates[role]:.6g}", f"Vd{tag} d{tag} 0 {vdd / 2:.6g}", " ".join(words)]
        probes[role] = f"@m.x{tag}.m{model_name}[gm]"
    return {"lines": lines, "probes": probes}


def edges(text, cells, source):
    names = [f"{letter}{tap}" for letter in "rf" for tap in range(cells + 1)]
    found = values(text, names, source)
    return ([found[f"r{tap}"] for tap in range(cells + 1)], [found[f"f{tap}"] for tap in range(cells + 1)])


def delays(times):
    return [later - earlier for earlier, later in zip(times, times[1:])]


def point_figures(text, point, cells, vdd, source):
    """Mean rising and falling cell delay from tap 0 to tap N, and the supply current, of one point"""
    rise, fall = edges(text, cells, source)
    result = {"rise": (rise[-1] - rise[0]) / cells, "fall": (fall[-1] - fall[0]) / cells,
              "rise_taps": rise, "fall_taps": fall}
    result["mean"] = (result["rise"] + result["fall"]) / 2
    if min(result["rise"], result["fall"]) <= 0:
        raise InputError(f"{source}: edges out of order at {point.name}")
    if point.current:
        window = values(text, ["window", "charge"], source)
        if window["window"] + PERIOD > point.stop:
            raise InputError(f"{source}: the current window at {point.name} ends after the run")
        result["supply"] = -window["charge"] / PERIOD
    return result


def run_decks(jobs, workers, log=print):
    """Run (name, folder, deck, timeout) jobs on a few single-thread ngspice processes; {name: (output, s)}"""
    def one(job):
        name, folder, deck, timeout = job
        started = time.monotonic()
        output = run(deck, folder, name, timeout=timeout, init=INIT, marker=DONE)
        seconds = time.monotonic() - started
        log(f"  {name}: done in {seconds:.0f} s")
        return name, output, seconds

    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        for future in futures:
            try:
                name, output, seconds = future.result()
                results[name] = (output, seconds)
            except SpiceError as error:
                failures.append(str(error))
    if failures:
        raise InputError("; ".join(failures))
    return results

"""isadel size vcdl"""

import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from .. import kit, netlist, params as parameters
from ..lookup import LookupError as TableError
from ..lookup import pelgrom as read_pelgrom
from ..spice import SpiceError, measures, run
from . import model
from .model import SWING, Corner, Line, ModelError, Tables

SPEC = Path("signoff/dllcore.limits.toml")
WIRING = Path("params/wiring.yaml")
PAIR = (16, 15)
RANGE = (0.85, 1.15)
HARMONIC = 1.8
SIGMA_LIMIT = 0.023
BUDGET = {16: 66e-6, 15: 38e-6}
PHASE_LOAD = {16: 10e-15, 15: 0.0}

# Fixed choices: lengths in um, and the widest finger that the rows of the layout take
STARVE_L = 1.0
CONST_L = {"n": 2.0, "p": 1.0}
INPUT_W_MAX = 8.0
FINGER_MAX = 3.0
DIODE_GM_ID = {"n": 8.0, "p": 8.0}
BUFFER = {
    "inv1_n": (0.42, 0.15), "inv1_p": (0.42, 0.35),
    "inv2_n": (0.42, 0.15), "inv2_p": (0.42, 0.35),
}

# Margin of the range rules. The extracted lines run slower than the calibration chain, which carries the
# wiring as lumped capacitors; extracted over chain was 1.02 to 1.12, mean 1.07, over the 15 points
# (5 corners, slow end, middle and fast end) of the sizes of commit d730a85, so predictions take 1.07.
MARGIN = 0.03
EXTRACTION = 1.07

# The starving devices are sized at the middle of the control (LOCK_VCN) for a cell delay of MID_SPEED
# times the faster line's lock delay, so that the fast end keeps the starving devices' extra current.
# Both lines of the pair get the same cell; each locks a little below the middle of the swing.
LOCK_VCN = 0.6
MID_SPEED = 0.88
CALIBRATION_ROUNDS = 6
CALIBRATION_TOLERANCE = 0.03
BETA_MAX = 8.0

# One control of a lock file; the name without a corner holds the tt lock
LOCK_LINE = re.compile(r"\.csparam\s+(vc[np])(\d+)_lock(?:_([a-z][a-z0-9_]*))?\s*=\s*(\S+)")

# Input drive, the fully-on current of each input device over the stage's effective current at lock
DRIVES = (8.0, 10.0, 12.0, 14.0, 16.0)


class SizeError(Exception):
    pass


def corners(spec=SPEC):
    path = Path(spec)
    if not path.is_file():
        raise SizeError(f"specification {path} not found")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    found = [Corner(c["name"], c["process"], float(c["vdd"]), int(c["temp"])) for c in data.get("corner", [])]
    if not any(corner.name == "tt" for corner in found):
        raise SizeError(f"{path} has no tt corner")
    return found


def device(kind, w, l, nf=1):
    return {"kind": kind, "w": round(w, 2), "l": round(l, 2), "nf": int(nf)}


def fingers(kind, total, l):
    """Split a total width into equal fingers no wider than FINGER_MAX"""
    count = max(1, math.ceil(total / FINGER_MAX - 1e-9))
    width = max(parameters.MIN_W, total / count)
    return device(kind, math.ceil(width * 100) / 100, l, count)


def input_devices(pelgrom, tables, vdd, sigma, current):
    """Input pair: the threshold budget split as the Pelgrom coefficients, and a switch that passes the
    given current fully on; the least capacitance that holds both"""
    a_n = pelgrom["nfet_01v8_lvt"]["a_vt_mv_um"] * 1e-3
    a_p = pelgrom["pfet_01v8_lvt"]["a_vt_mv_um"] * 1e-3
    scale = (a_n + a_p) / (sigma * vdd) ** 2
    chosen = []
    for kind, table, coefficient, wanted in ((parameters.NFET, tables.n, a_n, current["n"]),
                                              (parameters.PFET, tables.p, a_p, current["p"])):
        area = coefficient * scale
        best = None
        steps = round((1.0 - parameters.MIN_L[kind]) / 0.01)
        for step in range(steps + 1):
            length = round(parameters.MIN_L[kind] + 0.01 * step, 2)
            try:
                density = table.at("id", length, 1.0, vdd, vdd / 2)
            except TableError as error:
                raise SizeError(f"input device: {error}") from None
            width = max(parameters.MIN_W, wanted / density, area / length)
            if width > INPUT_W_MAX:
                continue
            count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
            entry = device(kind, math.ceil(width / count * 100) / 100, length, count)
            cost = model.gate(tables, entry, vdd) + model.drain(tables, entry, vdd)
            if best is None or cost < best[0]:
                best = (cost, entry)
        if best is None:
            raise SizeError(f"no {kind} input device up to {INPUT_W_MAX} um carries {wanted * 1e6:.1f} uA")
        chosen.append(best[1])
    return tuple(chosen)


def bias_devices(tables):
    """Diodes at the length of the constant devices that they bias, so that the mirror ratio holds over
    the corners, at a moderate gm/ID"""
    try:
        w_n = tables.n.width_for(DIODE_GM_ID["n"], CONST_L["n"], model.IBIAS, 0.6)
        w_p = tables.p.width_for(DIODE_GM_ID["p"], CONST_L["p"], model.IBIAS, 0.6)
    except TableError as error:
        raise SizeError(f"bias diodes: {error}") from None
    diode_n = fingers(parameters.NFET, w_n, CONST_L["n"])
    return {"diode_n": diode_n, "mirror_n": dict(diode_n), "diode_p": fingers(parameters.PFET, w_p, CONST_L["p"])}


def width_for_current(table, l, vgs, vds, current):
    """Total width that carries the current at the bias, with the per-um current of the right bin"""
    width = 1.0
    for _ in range(8):
        finger = min(FINGER_MAX, max(parameters.MIN_W, width / max(1, math.ceil(width / FINGER_MAX - 1e-9))))
        density = table.at("id", l, finger, vgs, vds) / finger
        if density <= 0:
            raise SizeError(f"no current at VGS = {vgs:.3f} V, L = {l} um")
        width = current / density
    if width < parameters.MIN_W:
        raise SizeError(f"{current * 1e6:.2f} uA at L = {l} um needs a device narrower than {parameters.MIN_W} um, "
                        "so the reference is too slow for these cells")
    return width


class Design:
    """One line's sizes and its model at every corner"""

    def __init__(self, cells, fref, folder, wiring, pelgrom, spec=SPEC):
        self.cells = cells
        self.fref = fref
        self.period = 1 / fref
        self.lock_delay = self.period / cells
        self.sizing_delay = MID_SPEED * self.period / max(PAIR)
        self.corners = corners(spec)
        self.tables = {corner.name: Tables.load(folder, corner) for corner in self.corners}
        self.wiring = wiring
        self.pelgrom = pelgrom
        self.phase_load = PHASE_LOAD.get(cells, 0.0)
        self.budget = BUDGET.get(cells)
        self.fast_limit = RANGE[0] * self.period / max(PAIR)
        self.slow_limit = RANGE[1] * self.period / min(PAIR)
        self.harmonic_limit = HARMONIC * self.period / cells
        self.k, self.beta, self.crowbar, self.buffer_crowbar = 0.25, 5.0, 0.15, 0.05
        self.corrections = {}
        self.drive = DRIVES[0]
        self.calibration = {}

    @property
    def tt(self):
        return next(corner for corner in self.corners if corner.name == "tt")

    @property
    def buffers(self):
        """Tap buffers and split buffers (with the detector inverter) of the line"""
        return (self.cells + 1, 2) if self.cells == max(PAIR) else (2, 2)

    def line(self, params, corner):
        return Line(params, corner, self.tables[corner.name], self.cells, self.k, self.wiring,
                    self.phase_load, self.crowbar, self.buffer_crowbar, self.beta, self.corrections.get(corner.name))

    # Sizing
    def size(self, sigma_input):
        return self.size_at(sigma_input, self.drive)

    def size_at(self, sigma_input, drive):
        tt = self.tt
        tables = self.tables["tt"]
        vdd = tt.vdd
        input_n, input_p = input_devices(self.pelgrom, tables, vdd, sigma_input, {"n": 40e-6, "p": 40e-6})
        params = {
            "kit": "sky130A", "vdd": vdd, "fref": self.fref,
            "cell": {"input_n": input_n, "input_p": input_p},
            "buffer": {role: device(parameters.NFET if role.endswith("_n") else parameters.PFET, w, l)
                       for role, (w, l) in BUFFER.items()},
            "bias": bias_devices(tables),
            "lines": {f"vcdl{self.cells}": {"cells": self.cells, "dummies": 2}},
        }

        # Start from unit current devices, then set the input drive, the slow end and the lock point
        params["cell"].update({
            "starve_n": fingers(parameters.NFET, 1.0, STARVE_L), "starve_p": fingers(parameters.PFET, 1.0, STARVE_L),
            "const_n": fingers(parameters.NFET, 1.0, CONST_L["n"]), "const_p": fingers(parameters.PFET, 1.0, CONST_L["p"])})
        slow_target = self.harmonic_limit
        for _ in range(12):
            for _ in range(4):
                line = self.line(params, tt)
                target = drive * self.k * vdd * (line.nodes.inner + line.nodes.tap) / self.sizing_delay
                params["cell"]["input_n"], params["cell"]["input_p"] = input_devices(
                    self.pelgrom, tables, vdd, sigma_input, {"n": target, "p": target})
                self.place(params, slow_target)
            worst = self.slow_window(params)
            if worst is None:
                raise SizeError("the slow end cannot meet the range rule at every corner")
            wanted = slow_target / worst[0]
            if abs(wanted / slow_target - 1) < 1e-4:
                break
            slow_target = wanted
        if self.slow_window(params) is None:
            raise SizeError("no slow end meets the range rule at every corner")
        return params

    def place(self, params, slow_target):
        """Constant devices for the slow end at tt, starving devices for the sizing delay at VCN = LOCK_VCN"""
        tt = self.tt
        vdd = tt.vdd
        tables = self.tables["tt"]
        line = self.line(params, tt)
        scale = self.k * vdd * (line.nodes.inner + line.nodes.tap)

        # Equal currents on both sides keep the rising and falling delays equal; each side's source
        # current is what the stage needs with its input device in series
        cell = params["cell"]
        slow = line.stage_currents(SWING)
        effective = scale * line.factor(SWING) / slow_target
        sources = self.sources(slow, effective, "slow end")
        const = {"n": sources["n"] - slow.starve_n, "p": sources["p"] - slow.starve_p}
        if min(const.values()) <= 0:
            raise SizeError("the starving devices alone are faster than the slow end")
        cell["const_n"] = fingers(parameters.NFET, width_for_current(
            tables.n, CONST_L["n"], line.bias.vbn, vdd / 2, const["n"]), CONST_L["n"])
        cell["const_p"] = fingers(parameters.PFET, width_for_current(
            tables.p, CONST_L["p"], line.bias.vsg_p, vdd / 2, const["p"]), CONST_L["p"])

        line = self.line(params, tt)
        flow = line.stage_currents(LOCK_VCN)
        effective = scale * line.factor(LOCK_VCN) / self.sizing_delay
        sources = self.sources(flow, effective, "lock point")
        starve = {"n": sources["n"] - flow.const_n, "p": sources["p"] - flow.const_p}
        if min(starve.values()) <= 0:
            raise SizeError(f"a cell delay of {self.sizing_delay * 1e12:.1f} ps lies beyond the slow end at tt")
        cell["starve_n"] = fingers(parameters.NFET, width_for_current(
            tables.n, STARVE_L, LOCK_VCN, vdd / 2, starve["n"]), STARVE_L)
        cell["starve_p"] = fingers(parameters.PFET, width_for_current(
            tables.p, STARVE_L, LOCK_VCN, vdd / 2, starve["p"]), STARVE_L)

    def sources(self, flow, effective, where):
        """Source current of each side that gives the effective stage current through its input device"""
        found = {}
        for side, full in (("n", flow.full_n), ("p", flow.full_p)):
            found[side] = model.source_for(effective, full, self.beta)
            if found[side] is None:
                raise SizeError(f"the {side} input device cannot pass the {where}'s {effective * 1e6:.1f} uA")
        return found

    def slow_window(self, params):
        """Worst ratios of the slow end to its upper and lower limits, with the margin; None when no slow
        end at tt can meet both"""
        high, low = 0.0, 0.0
        for corner in self.corners:
            line = self.line(params, corner)
            slow = line.slow_end()
            high = max(high, slow * (1 + MARGIN) / self.harmonic_limit)
            low = max(low, self.slow_limit / (slow * (1 - MARGIN)))
        if low * high > 1:
            return None
        return high, low

    # Calibration against simulated chains at every corner
    def calibrate(self, params, folder):
        """k and beta from the tt runs, then each corner's correction at both ends of the control"""
        jobs = [(corner, {"slow": SWING, "fast": corner.vdd - SWING, "lock": corner.vdd / 2}) for corner in self.corners]
        workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda job: self.simulate(params, folder, *job), jobs))
        simulated = {corner.name: delays for (corner, _), (delays, _) in zip(jobs, results)}
        charges = next(charge for (corner, _), (_, charge) in zip(jobs, results) if corner.name == "tt")

        # Fit beta on the shape at tt, and k on its level
        tt = self.tt
        points = {"slow": SWING, "fast": tt.vdd - SWING, "lock": tt.vdd / 2}

        def unit(corner, beta):
            return Line(params, corner, self.tables[corner.name], self.cells, 1.0, self.wiring, self.phase_load, beta=beta)

        best = None
        for step in range(201):
            beta = BETA_MAX * step / 200
            line = unit(tt, beta)
            logs = [math.log(simulated["tt"][name] / line.delay(vcn)) for name, vcn in points.items()]
            level = sum(logs) / len(logs)
            error = sum((value - level) ** 2 for value in logs)
            if best is None or error < best[0]:
                best = (error, beta, math.exp(level))
        _, beta, k = best

        # Correct each corner at both ends for what k and beta leave
        corrections = {}
        for corner in self.corners:
            line = unit(corner, beta)
            corrections[corner.name] = {name: EXTRACTION * simulated[corner.name][name] / (k * line.delay(vcn)) for name, vcn in
                                        (("slow", SWING), ("lock", corner.vdd / 2), ("fast", corner.vdd - SWING))}
        nodes = unit(tt, beta).nodes
        cells_charge = tt.vdd * (4 * nodes.inner + 4 * nodes.tap - nodes.parts["gates"])
        buffer_charge = tt.vdd * 4 * (nodes.buffer_inner + nodes.phase + nodes.second_gates + nodes.detector)
        return {"k": k, "beta": beta, "corrections": corrections, "simulated": simulated,
                "crowbar": -charges["qcells"] / cells_charge - 1,
                "buffer_crowbar": -charges["qbuffers"] / buffer_charge - 1}

    def simulate(self, params, folder, corner, points):
        line = self.line(params, corner)
        names = [f"{edge}{index}_{point}" for point in points for edge in ("rise", "fall") for index in (1, 2)]
        output = run(calibration_deck(params, line, points), Path(folder), f"calibrate_{self.cells}_{corner.name}",
                     timeout=300, init="set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n",
                     marker="calibration done")
        values = measures(output, names + ["qcells", "qbuffers"])
        delays = {point: sum(values[f"{edge}{index}_{point}"] for edge in ("rise", "fall") for index in (1, 2)) / 4
                  for point in points}
        return delays, {"qcells": values["qcells"], "qbuffers": values["qbuffers"]}

    def run(self, folder, log=print, start=None):
        """Size at the weakest input drive whose simulated fast end meets the range rule at every corner.
        A start report gives the drive and calibration to begin from, so that a run that only checks
        committed sizes settles in one round."""
        drives = DRIVES
        if start:
            self.k, self.beta, self.drive = start["k"], start["beta"], start["input_drive"]
            self.crowbar, self.buffer_crowbar = start["crowbar"], start["buffer_crowbar"]
            self.corrections = start["corrections"]
            drives = [drive for drive in DRIVES if drive >= self.drive]
        reason = "no drive was tried"
        for drive in drives:
            self.drive = drive
            saved = (self.k, self.beta, self.crowbar, self.buffer_crowbar, self.corrections)
            try:
                params = self.settle(folder, log)
            except SizeError as error:
                log(f"isadel size vcdl: input drive {drive:g}: {error}")
                reason = str(error)
                self.k, self.beta, self.crowbar, self.buffer_crowbar, self.corrections = saved
                continue
            late = {name: EXTRACTION * delays["fast"] for name, delays in self.calibration["simulated"].items()
                    if EXTRACTION * delays["fast"] * (1 + MARGIN) > self.fast_limit}
            if not late:
                return params
            reason = "the fast end stays at " + ", ".join(f"{name} {value * 1e12:.0f} ps" for name, value in late.items())
            log(f"isadel size vcdl: input drive {drive:g}: {reason}")
        raise SizeError(f"no input drive from {drives[0]:g} to {DRIVES[-1]:g} times the lock current meets the range "
                        f"rule at {self.fref / 1e6:g} MHz (fast end at most {self.fast_limit * 1e12:.0f} ps); "
                        f"the last drive gave: {reason}")

    def settle(self, folder, log):
        """Size and calibrate in turn until a calibration run agrees with the one that the sizes were made
        with; those sizes and that calibration are kept"""
        sigma_input = 0.019
        for round_number in range(1, CALIBRATION_ROUNDS + 1):
            for _ in range(6):
                params = self.size(sigma_input)
                worst = self.sigma_worst(params)
                if worst <= SIGMA_LIMIT * 0.97:
                    break
                sigma_input *= 0.9
            else:
                raise SizeError(f"the cell sigma stays at {worst:.4f} above {SIGMA_LIMIT}")
            found = self.calibrate(params, folder)
            moved = max([abs(found["k"] / self.k - 1), abs(found["beta"] - self.beta) / max(self.beta, 0.1)]
                        + [abs(found["corrections"][name][end] / self.corrections.get(name, {}).get(end, 1.0) - 1)
                           for name in found["corrections"] for end in ("slow", "lock", "fast")])
            ends = ", ".join(f"{name} {value['slow']:.2f}/{value['lock']:.2f}/{value['fast']:.2f}"
                             for name, value in found["corrections"].items())
            log(f"isadel size vcdl: drive {self.drive:g}, round {round_number}: k = {found['k']:.3f}, "
                f"beta = {found['beta']:.2f}, corrections (slow/middle/fast) {ends}; moved {moved:.1%}")
            self.calibration = found
            if moved < CALIBRATION_TOLERANCE:
                return params

            # Damp the step after the first round, because a resized cell rounds its widths
            if not self.corrections:
                self.k, self.beta, self.corrections = found["k"], found["beta"], found["corrections"]
            else:
                self.k = (self.k + found["k"]) / 2
                self.beta = (self.beta + found["beta"]) / 2
                self.corrections = {name: {end: (self.corrections[name][end] + value[end]) / 2 for end in value}
                                    for name, value in found["corrections"].items()}
            self.crowbar, self.buffer_crowbar = found["crowbar"], found["buffer_crowbar"]
        raise SizeError(f"the calibration did not settle within {CALIBRATION_ROUNDS} rounds")

    def sigma_worst(self, params):
        line = self.line(params, self.tt)
        sigma = model.sigma_cell(line, self.pelgrom, LOCK_VCN)
        return max(edge["sigma"] for edge in sigma.values())

    # Report
    def report(self, params):
        rows, broken, spread_misses = [], [], []
        tt_lock = self.line(params, self.tt).lock(self.lock_delay)
        if tt_lock is None:
            raise SizeError("no lock control at tt")
        for corner in self.corners:
            line = self.line(params, corner)
            lock = line.lock(self.lock_delay)

            # The benches hold the tt lock voltages at every corner
            at_tt_lock = tt_lock
            row = {
                "corner": corner.name,
                "slow_end_ps": line.slow_end() * 1e12,
                "fast_end_ps": line.fast_end() * 1e12,
                "sigma_slow_end": model.sigma_slow_end(line, self.pelgrom),
                "vcn_lock": lock,
                "tt_controls": {"vcn": at_tt_lock, "vcp": self.tt.vdd - at_tt_lock,
                                "delay_ps": {edge: value * 1e12 for edge, value in line.delays_at(
                                    at_tt_lock, self.tt.vdd - at_tt_lock).items()},
                                "supply_ua": line.supply(self.fref, *self.buffers)["total"] * 1e6},
            }
            if lock is not None:
                flow = line.stage_currents(lock)
                row.update({
                    "share": line.share(lock),
                    "kdl_ns_per_v": line.gain(lock) * 1e9,
                    "const_ua": (flow.const_n + flow.const_p) / 2 * 1e6,
                    "starve_ua": (flow.starve_n + flow.starve_p) / 2 * 1e6,
                    "gm_us": {role: value * 1e6 for role, value in line.gm(lock).items()},
                    "supply_ua": line.supply(self.fref, *self.buffers)["total"] * 1e6,
                })
                row["delay_ps"] = {edge: value * 1e12 for edge, value in line.delays(lock).items()}
            rows.append(row)

            # Range rules on the nominal line, then again with the bias devices' 3 sigma on the slow end
            if corner.process == "ss" and row["fast_end_ps"] > self.fast_limit * 1e12:
                broken.append(f"{corner.name}: fast end {row['fast_end_ps']:.0f} ps above {self.fast_limit * 1e12:.0f} ps")
            if row["slow_end_ps"] < self.slow_limit * 1e12:
                broken.append(f"{corner.name}: slow end {row['slow_end_ps']:.0f} ps below {self.slow_limit * 1e12:.0f} ps")
            if row["slow_end_ps"] > self.harmonic_limit * 1e12:
                broken.append(f"{corner.name}: slow end {row['slow_end_ps']:.0f} ps above "
                              f"{self.harmonic_limit * 1e12:.0f} ps ({HARMONIC} T over the line)")
            spread = 3 * row["sigma_slow_end"]
            if row["slow_end_ps"] * (1 - spread) < self.slow_limit * 1e12:
                spread_misses.append(f"{corner.name}: slow end {row['slow_end_ps']:.0f} ps less 3 sigma "
                                     f"({spread:.1%}) is below {self.slow_limit * 1e12:.0f} ps")
            if row["slow_end_ps"] * (1 + spread) > self.harmonic_limit * 1e12:
                spread_misses.append(f"{corner.name}: slow end {row['slow_end_ps']:.0f} ps plus 3 sigma "
                                     f"({spread:.1%}) is above {self.harmonic_limit * 1e12:.0f} ps")
            if lock is None:
                broken.append(f"{corner.name}: no lock control inside {SWING} V to VDD - {SWING} V")

        # Mismatch, current and the doubled-length fault at the tt lock point
        tt_line = self.line(params, self.tt)
        lock = rows[[c.name for c in self.corners].index("tt")]["vcn_lock"]
        if lock is None:
            raise SizeError("no lock control at tt")
        sigma = model.sigma_cell(tt_line, self.pelgrom, lock)
        worst = max(edge["sigma"] for edge in sigma.values())
        if worst > SIGMA_LIMIT:
            broken.append(f"cell sigma {worst:.4f} above {SIGMA_LIMIT}")
        supply = tt_line.supply(self.fref, *self.buffers)
        over = self.budget is not None and supply["total"] > self.budget
        return {
            "cells": self.cells,
            "fref": self.fref,
            "lock_delay_ps": self.lock_delay * 1e12,
            "limits_ps": {"fast_end": self.fast_limit * 1e12, "slow_end": self.slow_limit * 1e12,
                          "line_slowest": self.harmonic_limit * 1e12},
            "k": self.k,
            "beta": self.beta,
            "extraction": EXTRACTION,
            "input_drive": self.drive,
            "corrections": self.corrections,
            "crowbar": self.crowbar,
            "buffer_crowbar": self.buffer_crowbar,
            "calibration": self.calibration.get("simulated", {}),
            "nodes_ff": {name: value * 1e15 for name, value in vars(tt_line.nodes).items() if isinstance(value, float)},
            "wiring_ff": {name.removeprefix("wire_"): value * 1e15 for name, value in tt_line.nodes.parts.items()
                          if name.startswith("wire_")},
            "corners": rows,
            "lock_tt": {"vcn": lock, "vcp": self.tt.vdd - lock},
            "sigma": {edge: {"sigma": value["sigma"], "terms": value["terms"]} for edge, value in sigma.items()},
            "sigma_worst": worst,
            "dnl": dnl_figures(worst, self.cells),
            "fault_dnl": fault_dnl(tt_line, lock, self.cells) if self.cells == max(PAIR) else None,
            "supply_ua": {part: value * 1e6 for part, value in supply.items()},
            "budget_ua": None if self.budget is None else self.budget * 1e6,
            "over_budget": over,
            "broken": broken,
            "spread_misses": spread_misses,
        }


def dnl_figures(sigma, cells, samples=30, limit=0.1):
    """Chance that every cell delay of every sample stays within the DNL limit, both edges"""
    single = math.erfc(limit / sigma / math.sqrt(2))
    draws = samples * cells * 2
    return {"sigma": sigma, "limit_in_sigma": limit / sigma, "draws": draws,
            "pass_probability": (1 - single) ** draws}


def fault_dnl(line, vcn, cells, victim=8):
    """DNL of the line when the first starving NMOS of one cell is drawn at twice its length"""
    cell = line.params["cell"]
    faulted = dict(cell["starve_n"], l=cell["starve_n"]["l"] * 2)
    vds = line.vdd / 2
    flow = line.stage_currents(vcn)
    weak = model.Currents(model.at(line.tables, "id", faulted, vcn, vds), flow.const_n, flow.starve_p, flow.const_p,
                          flow.full_n, flow.full_p, line.beta).n
    scale = line.k * line.vdd
    nominal = line.delays(vcn, flow)["rise"]
    slow = line.factor(vcn) * scale * (line.nodes.inner / weak + line.nodes.tap / flow.p)
    mean = (nominal * (cells - 1) + slow) / cells
    return {"cell": victim, "device": f"Xc{victim + 1}.XSN1", "dnl": abs(slow - mean) / mean,
            "faulted_ps": slow * 1e12, "nominal_ps": nominal * 1e12}


def write_params(params, path, command):
    cell_roles = ("input_n", "input_p", "starve_n", "starve_p", "const_n", "const_p")
    lines = [f"# Generated by '{command}'; edit the sizing, not this file", f"kit: {params['kit']}",
             f"vdd: {params['vdd']}", f"fref: {params['fref']:.4g}", "", "# Devices, in um; w is the width of one finger"]
    for group, roles in (("cell", cell_roles), ("buffer", tuple(BUFFER)), ("bias", ("diode_n", "mirror_n", "diode_p"))):
        lines.append(f"{group}:")
        for role in roles:
            entry = params[group][role]
            lines.append(f"  {role + ':':10s}{{w: {entry['w']:g}, l: {entry['l']:g}, nf: {entry['nf']}}}")
        lines.append("")
    lines.append("lines:")
    for name, line in params["lines"].items():
        lines.append(f"  {name}: {{cells: {line['cells']}, dummies: {line['dummies']}}}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def calibration_deck(params, line, points):
    """Four cells with split tap buffers at one corner, run at each control point; the wiring of the
    line's nets is added as capacitors, and the supply charge of one period is taken at the last point"""
    nodes = line.nodes.parts
    vdd = line.vdd
    library = kit.model_library("sky130A")
    cell_lines = netlist.dcell(params)
    cell_lines.insert(-1, f"Cwire M VSS {nodes['wire_inner']:.4g}")

    # The source nodes carry wiring too; it lends each edge charge at its start, most at the slow end
    for node in ("SN1", "SN2", "SP1", "SP2"):
        value = nodes[f"wire_source_{node[1].lower()}{node[2]}"]
        cell_lines.insert(-1, f"Cw{node} {node} VSS {value:.4g}")
    buffer_lines = netlist.tapbuf(params)
    buffer_lines.insert(-1, f"Cwire X VSS {nodes['wire_buffer']:.4g}")
    text = ["* delay cell calibration chain", f".lib {library} {line.corner.process}", f".temp {line.corner.temp}",
            ".options klu reltol=1e-3 abstol=1e-12 vntol=1e-6",
            *cell_lines, *buffer_lines, *netlist.vbias(params),
            f"Vcells vcells 0 {vdd}", f"Vbuffers vbuffers 0 {vdd}", f"Vbias vbias 0 {vdd}",
            f"Vcn vcn 0 {vdd / 2}", f"Vcp vcp 0 {vdd / 2}",
            "Ib vbias ibias 1u", "Xbias ibias vbp vbias 0 vbias",
            f"Vin in 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)"]
    for index in range(4):
        a = "in" if index == 0 else f"d{index - 1}"
        text.append(f"Xc{index} {a} d{index} vcp vcn vbp ibias vcells 0 dcell")
        text.append(f"Xb{index} d{index} y{index} p{index} vbuffers 0 tapbuf")
        text.append(f"Cw{index} d{index} 0 {nodes['wire_tap']:.4g}")
        text.append(f"Cy{index} y{index} 0 {line.phase_load + nodes['wire_phase']:.4g}")
        text.append(f"Cp{index} p{index} 0 {model.DETECTOR_LOAD + nodes['wire_detector']:.4g}")
    half = vdd / 2
    text.append(".control")
    for point, vcn in points.items():
        text += [f"alter vcn dc = {vcn}", f"alter vcp dc = {vdd - vcn}", "tran 2p 32n 0 20p"]
        for edge in ("rise", "fall"):
            for index in (1, 2):
                text.append(f"meas tran {edge}{index}_{point} trig v(d{index - 1}) val={half} {edge}=1 "
                            f"targ v(d{index}) val={half} {edge}=1")

    text += ["meas tran qcells integ i(vcells) from=21n to=31n",
             "meas tran qbuffers integ i(vbuffers) from=21n to=31n",
             "echo calibration done", ".endc", ".end", ""]
    return "\n".join(text)


def lock_text(report, corners, command):
    """The lock file of one line for the benches"""
    cells = report["cells"]
    name = f"vcdl{cells}"
    found = {row["corner"]: row["vcn_lock"] for row in report["corners"]}
    tt = report["lock_tt"]
    lines = [f"* Generated by '{command}'; lock controls of {name} at tt and at each corner, for the benches",
             f".csparam vcn{cells}_lock = {tt['vcn']:.4f}",
             f".csparam vcp{cells}_lock = {tt['vcp']:.4f}",
             "* Each corner at its own lock point, VCP = VDD - VCN"]
    for corner in corners:
        vcn = found.get(corner.name)
        if vcn is None:
            raise SizeError(f"{name} has no lock control at {corner.name}")
        lines += [f".csparam vcn{cells}_lock_{corner.name} = {vcn:.4f}",
                  f".csparam vcp{cells}_lock_{corner.name} = {corner.vdd - vcn:.4f}"]
    return "\n".join(lines) + "\n"


def read_lock(path, cells, corners=None):
    """VCN and VCP by corner from a lock file, "tt" from the names without a corner. With corners given,
    every one of them must be there and no other."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} not found; write it with 'isadel size vcdl --cells {cells}'")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = LOCK_LINE.fullmatch(text)
        if not match:
            raise SizeError(f"{path}:{number}: not a lock control: {text}")
        control, owner, corner, value = match.groups()
        if int(owner) != cells:
            raise SizeError(f"{path}:{number}: {control}{owner} is not a control of vcdl{cells}")
        try:
            value = float(value)
        except ValueError:
            raise SizeError(f"{path}:{number}: {value} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise SizeError(f"{path}:{number}: {value} is not a control voltage")
        key = (corner or "", control)
        if key in found:
            raise SizeError(f"{path}:{number}: {text.split()[1]} is given twice")
        found[key] = value

    # Pair up each corner's controls
    names = sorted({corner for corner, _ in found})
    result = {}
    for corner in names:
        missing = [control for control in ("vcn", "vcp") if (corner, control) not in found]
        label = f"{corner} lock" if corner else "tt lock (no corner in the name)"
        if missing:
            raise SizeError(f"{path} has no {' and '.join(missing)} at the {label}")
        result[corner or "tt"] = (found[(corner, "vcn")], found[(corner, "vcp")])
    if "" not in names:
        raise SizeError(f"{path} does not hold vcn{cells}_lock and vcp{cells}_lock")
    if "tt" in names and result["tt"] != (found[("", "vcn")], found[("", "vcp")]):
        raise SizeError(f"{path}: the tt names and the _tt names hold different controls")

    # Hold the corners to the specification's
    if corners is not None:
        wanted = {corner.name: corner for corner in corners}
        stray = sorted(set(result) - set(wanted))
        if stray:
            raise SizeError(f"{path} holds corners that the specification lacks: {', '.join(stray)}")
        absent = [name for name in wanted if name not in names]
        if absent:
            raise SizeError(f"{path} has no lock controls at {', '.join(absent)}")
        for name, (vcn, vcp) in result.items():
            if max(vcn, vcp) >= wanted[name].vdd:
                raise SizeError(f"{path}: the {name} controls {vcn} V and {vcp} V are not below VDD "
                                f"{wanted[name].vdd} V")
    return result


def load_wiring(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"wiring file {path} not found; write it with tools/wiring.py")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SizeError(f"wiring file {path} is not valid YAML: {error}") from None
    if not isinstance(data, dict) or cell_name not in data:
        raise SizeError(f"wiring file {path} has no entry for {cell_name}")
    return data[cell_name]


def load_start(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"start report {path} not found")
    try:
        report = json.loads(path.read_text())
        start = {key: report[key] for key in ("k", "beta", "input_drive", "crowbar", "buffer_crowbar", "corrections")}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SizeError(f"start report {path} is unreadable: {error}") from None
    return start


def check_args(args):
    if args.cells < 2:
        raise SizeError(f"--cells {args.cells}: a line needs at least 2 active cells")
    if args.dummies != 2:
        raise SizeError(f"--dummies {args.dummies}: a line has exactly 2 dummies, one at each end")
    if not args.fref > 0:
        raise SizeError(f"--fref {args.fref:g}: the reference frequency must be positive")


def table_text(report):
    """The sizing report as a short Markdown page"""
    name = f"vcdl{report['cells']}"
    lines = [f"# {name} sizing report", "",
             f"Generated by `{report['command']}`. Cell delay at lock {report['lock_delay_ps']:.1f} ps, "
             f"k = {report['k']:.3f}, beta = {report['beta']:.2f}, input drive {report['input_drive']:g} times the "
             f"lock current, crowbar charge {report['crowbar']:.2f} (cells) and "
             f"{report['buffer_crowbar']:.2f} (tap buffers) of C·VDD.", "",
             f"Corrections of the calibration chains, with the extraction factor of {report['extraction']:.2f}, "
             "at the slow end, the middle and the fast end: " + ", ".join(
                 f"{name} {value['slow']:.2f}/{value['lock']:.2f}/{value['fast']:.2f}"
                 for name, value in sorted(report["corrections"].items())) + ".",
             "",
             "| Corner | Slow end (ps) | Fast end (ps) | Slow end 3 sigma | VCN at lock (V) | Share | K_DL (ns/V) | Supply (uA) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in report["corners"]:
        lock = row["vcn_lock"]
        cells = [row["corner"], f"{row['slow_end_ps']:.0f}", f"{row['fast_end_ps']:.0f}",
                 f"{3 * row['sigma_slow_end']:.1%}"]
        if lock is None:
            cells += ["none", "", "", ""]
        else:
            cells += [f"{lock:.3f}", f"{row['share']:.2f}", f"{row['kdl_ns_per_v']:.1f}", f"{row['supply_ua']:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    supply = report["supply_ua"]
    budget = report["budget_ua"]
    lines += ["", f"Lock controls at tt: VCN = {report['lock_tt']['vcn']:.3f} V, VCP = {report['lock_tt']['vcp']:.3f} V.",
              f"Supply current at the tt lock point: {supply['total']:.1f} uA (cells {supply['cells']:.1f}, "
              f"tap buffers {supply['buffers']:.1f}, bias {supply['bias']:.1f})"
              + (f" against a budget of {budget:.0f} uA" if budget else "")
              + (", over the budget." if report["over_budget"] else "."),
              f"Cell delay sigma {report['sigma_worst']:.2%} (limit {SIGMA_LIMIT:.1%}); all "
              f"{report['dnl']['draws']} cell delays of 30 samples stay below a DNL of 0.1 with a probability of "
              f"{report['dnl']['pass_probability']:.3f}."]
    if report["fault_dnl"]:
        fault = report["fault_dnl"]
        lines.append(f"Starving NMOS of cell {fault['cell']} at twice its length: rising delay {fault['faulted_ps']:.0f} ps "
                     f"against {fault['nominal_ps']:.0f} ps, DNL {fault['dnl']:.3f}.")
    lines += ["", "Rules not met: " + ("; ".join(report["broken"]) if report["broken"] else "none") + ".",
              "", "Slow end with the bias devices' 3 sigma (finding R6), not met at: "
              + ("; ".join(report["spread_misses"]) if report["spread_misses"] else "no corner") + "."]
    return "\n".join(lines) + "\n"


def main(args):
    command = (f"isadel size vcdl --cells {args.cells} --dummies {args.dummies} --fref {args.fref:g}")
    name = f"vcdl{args.cells}"
    try:
        check_args(args)
        kit.kit_path(args.kit)
        wiring = load_wiring(args.wiring, name) if Path(args.wiring).is_file() else {}
        if not wiring:
            print(f"isadel size vcdl: no wiring for {name} in {args.wiring}, so only the devices count", file=sys.stderr)
        design = Design(args.cells, args.fref, args.lut, wiring, read_pelgrom(args.lut), args.spec)
        params = design.run(Path(args.work) / name, start=load_start(args.start) if args.start else None)
        report = design.report(params)
    except (SizeError, ModelError, TableError, SpiceError, kit.KitError) as error:
        print(f"isadel size vcdl: {error}", file=sys.stderr)
        return 2
    report["command"] = command
    report["params"] = {group: params[group] for group in ("cell", "buffer", "bias")}
    print(table_text(report))
    if report["broken"]:
        print(f"isadel size vcdl: {len(report['broken'])} rules not met, so nothing was written", file=sys.stderr)
        return 1

    try:
        lock = lock_text(report, design.corners, command)
    except SizeError as error:
        print(f"isadel size vcdl: {error}, so nothing was written", file=sys.stderr)
        return 1

    # Write the sizes, the lock controls, the netlist and the report
    path = write_params(params, Path(args.params_out) / f"{name}.yaml", command)
    (Path(args.params_out) / f"{name}.lock.spice").write_text(lock)
    loaded = parameters.load(path)
    netlist_path = netlist.write(loaded, name, args.netlist_out, path)
    out = Path(args.report_out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"size_{name}.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    (out / f"size_{name}.md").write_text(table_text(report))
    print(f"isadel size vcdl: wrote {path}, {netlist_path} and {out}/size_{name}.json")
    return 0

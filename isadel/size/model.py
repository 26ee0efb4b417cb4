"""Delay, current and mismatch of a line from the tables"""

import math
from dataclasses import dataclass, field

from .. import geometry
from ..lookup import LookupError as TableError
from ..lookup import Table

IBIAS = 1e-6
SWING = 0.25
DETECTOR_LOAD = 2e-15
SWING_POINTS = 7

# Device roles on the two edge paths; a rising cell edge is timed by the NMOS side of the first
# inverter and the PMOS side of the second, a falling edge by the other two
EDGES = {"rise": ("n", "p"), "fall": ("p", "n")}


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: int


@dataclass
class Tables:
    n: Table
    p: Table

    def of(self, entry):
        return self.n if "nfet" in entry["kind"] else self.p

    @classmethod
    def load(cls, folder, corner):
        try:
            return cls(Table.load(folder, "nfet_01v8_lvt", corner.process, corner.temp),
                       Table.load(folder, "pfet_01v8_lvt", corner.process, corner.temp))
        except TableError as error:
            raise ModelError(str(error)) from None


def at(tables, quantity, entry, vgs, vds):
    """A W-proportional quantity of a whole device (every finger)"""
    try:
        return tables.of(entry).at(quantity, entry["l"], entry["w"], vgs, vds) * entry["nf"]
    except TableError as error:
        raise ModelError(f"{entry['kind']} {entry['w']}/{entry['l']} um: {error}") from None


def swing(vdd, points=SWING_POINTS):
    return [vdd * index / (points - 1) for index in range(points)]


def gate(tables, entry, vdd):
    """Gate charge over a full swing divided by VDD, along an inverter's path (VDS falls as VGS rises)"""
    return sum(at(tables, "cgg", entry, vgs, vdd - vgs) for vgs in swing(vdd)) / SWING_POINTS


def drain(tables, entry, vdd):
    """Drain junction and the gate-drain overlap over a full swing, the overlap doubled because gate and
    drain swing apart"""
    finger = geometry.junctions(entry["w"], entry["l"], entry["nf"])
    width = entry["w"]
    sidewall = finger.drain_perimeter - width
    junction = 0.0
    for vdb in swing(vdd):
        per = tables.of(entry).junction(vdb)
        junction += finger.drain_area * per["area"] + sidewall * per["perimeter"] + width * per["gate_edge"]
    overlap = sum(at(tables, "cgd", entry, vgs, vdd - vgs) for vgs in swing(vdd))
    return (junction * entry["nf"] + 2 * overlap) / SWING_POINTS


def diode_voltage(tables, entry, current):
    """Gate-source voltage of a diode-connected device carrying the current"""
    low, high = 0.05, 1.25
    if at(tables, "id", entry, high, high) < current:
        raise ModelError(f"{entry['kind']} {entry['w']}/{entry['l']} um cannot carry {current * 1e6:.2f} uA as a diode")
    for _ in range(50):
        middle = (low + high) / 2
        if at(tables, "id", entry, middle, middle) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass
class Bias:
    vbn: float
    vsg_p: float
    mirror: float


def bias(tables, params, vdd):
    devices = params["bias"]
    vbn = diode_voltage(tables, devices["diode_n"], IBIAS)
    vsg = vdd / 2
    for _ in range(6):
        mirror = at(tables, "id", devices["mirror_n"], vbn, max(0.05, vdd - vsg))
        vsg = diode_voltage(tables, devices["diode_p"], mirror)
    return Bias(vbn, vsg, mirror)


@dataclass
class Nodes:
    """Switched capacitance of one delay cell and one tap buffer, in F"""

    inner: float
    tap: float
    last: float
    tap_gates: float
    buffer_inner: float
    phase: float
    detector: float
    second_gates: float = 0.0
    parts: dict = field(default_factory=dict)


def wire(wiring, group, indices=None):
    values = wiring.get(group, {}) if wiring else {}
    if indices is not None:
        values = {index: value for index, value in values.items() if index in indices}
    if not values:
        return 0.0
    ordered = sorted(values.values())
    return ordered[len(ordered) // 2] * 1e-15


def nodes(tables, params, vdd, wiring, cells, phase_load):
    cell, buffer = params["cell"], params["buffer"]
    drains = drain(tables, cell["input_n"], vdd) + drain(tables, cell["input_p"], vdd)
    gates = gate(tables, cell["input_n"], vdd) + gate(tables, cell["input_p"], vdd)
    tap_gates = gate(tables, buffer["inv1_n"], vdd) + gate(tables, buffer["inv1_p"], vdd)
    first_drains = drain(tables, buffer["inv1_n"], vdd) + drain(tables, buffer["inv1_p"], vdd)
    second_gates = gate(tables, buffer["inv2_n"], vdd) + gate(tables, buffer["inv2_p"], vdd)
    second_drains = drain(tables, buffer["inv2_n"], vdd) + drain(tables, buffer["inv2_p"], vdd)
    active = range(1, cells + 1)
    wires = {
        "inner": wire(wiring, "inner", active),
        "tap": wire(wiring, "tap", active),
        "buffer": wire(wiring, "buffer"),
        "phase": wire(wiring, "phase"),
        "detector": wire(wiring, "detector"),
        **{f"source_{side}": wire(wiring, f"source_{side}", active) for side in ("n1", "n2", "p1", "p2")},
    }
    return Nodes(
        inner=drains + gates + wires["inner"],
        tap=drains + gates + tap_gates + wires["tap"],
        last=drains + wires["tap"] / 2,
        tap_gates=tap_gates,
        buffer_inner=first_drains + second_gates + wires["buffer"],
        phase=second_drains + phase_load + wires["phase"],
        detector=second_drains + DETECTOR_LOAD + wires["detector"],
        second_gates=second_gates,
        parts={"drains": drains, "gates": gates, "tap_gates": tap_gates, **{f"wire_{k}": v for k, v in wires.items()}},
    )


@dataclass
class Currents:
    """Source currents of each side, with the input device in series: the input passes at most full
    (fully on), weighed by beta, so that a slow stage is set by its sources and a fast one by its input"""

    starve_n: float
    const_n: float
    starve_p: float
    const_p: float
    full_n: float = math.inf
    full_p: float = math.inf
    beta: float = 0.0

    @property
    def source_n(self):
        return self.starve_n + self.const_n

    @property
    def source_p(self):
        return self.starve_p + self.const_p

    @property
    def n(self):
        return 1 / (1 / self.source_n + self.beta / self.full_n)

    @property
    def p(self):
        return 1 / (1 / self.source_p + self.beta / self.full_p)


def source_for(effective, full, beta):
    """Source current that gives the effective current, or None when the input device cannot"""
    rest = 1 / effective - beta / full
    return None if rest <= 0 else 1 / rest


def full_current(tables, entry, vdd):
    return at(tables, "id", entry, vdd, vdd / 2)


def currents(tables, params, vdd, vcn, vcp, biased, beta=0.0):
    cell = params["cell"]
    vds = vdd / 2
    return Currents(
        starve_n=at(tables, "id", cell["starve_n"], vcn, vds),
        const_n=at(tables, "id", cell["const_n"], biased.vbn, vds),
        starve_p=at(tables, "id", cell["starve_p"], vdd - vcp, vds),
        const_p=at(tables, "id", cell["const_p"], biased.vsg_p, vds),
        full_n=full_current(tables, cell["input_n"], vdd),
        full_p=full_current(tables, cell["input_p"], vdd),
        beta=beta,
    )


@dataclass
class Line:
    """One line at one corner"""

    params: dict
    corner: Corner
    tables: Tables
    cells: int
    k: float
    wiring: dict
    phase_load: float
    crowbar: float = 0.0
    buffer_crowbar: float = 0.0
    beta: float = 0.0
    correction: dict = None

    def __post_init__(self):
        vdd = self.corner.vdd
        self.bias = bias(self.tables, self.params, vdd)
        self.nodes = nodes(self.tables, self.params, vdd, self.wiring, self.cells, self.phase_load)

    @property
    def vdd(self):
        return self.corner.vdd

    def controls(self, vcn):
        return vcn, self.vdd - vcn

    def stage_currents(self, vcn):
        return currents(self.tables, self.params, self.vdd, *self.controls(vcn), self.bias, self.beta)

    def delays_at(self, vcn, vcp):
        """Rising and falling cell delay at controls given apart"""
        return self.delays(vcn, currents(self.tables, self.params, self.vdd, vcn, vcp, self.bias, self.beta))

    def factor(self, vcn):
        """Correction from the calibration runs at this corner, piecewise linear in VCN through the slow
        end, the middle of the swing and the fast end"""
        if not self.correction:
            return 1.0
        knots = ((SWING, self.correction["slow"]), (self.vdd / 2, self.correction["lock"]),
                 (self.vdd - SWING, self.correction["fast"]))
        vcn = min(knots[-1][0], max(knots[0][0], vcn))
        for (low, first), (high, second) in zip(knots, knots[1:]):
            if vcn <= high:
                return first + (second - first) * (vcn - low) / (high - low)
        return knots[-1][1]

    def delays(self, vcn, flow=None):
        """Rising and falling cell delay at VCN, with VCP = VDD - VCN"""
        flow = flow or self.stage_currents(vcn)
        scale = self.k * self.vdd
        side = {"n": flow.n, "p": flow.p}
        if min(side.values()) <= 0:
            raise ModelError(f"no current at VCN = {vcn:.3f} V")
        factor = self.factor(vcn)
        return {edge: factor * scale * (self.nodes.inner / side[first] + self.nodes.tap / side[second])
                for edge, (first, second) in EDGES.items()}

    def delay(self, vcn):
        values = self.delays(vcn)
        return (values["rise"] + values["fall"]) / 2

    def slow_end(self):
        return self.delay(SWING)

    def fast_end(self):
        return self.delay(self.vdd - SWING)

    def lock(self, target):
        """VCN at which the mean cell delay equals the target, or None outside the swing"""
        low, high = SWING, self.vdd - SWING
        if not self.delay(high) <= target <= self.delay(low):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self.delay(middle) > target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def gain(self, vcn, step=0.005):
        """K_DL, the change of the whole line's delay per volt of VCN, in s/V"""
        return self.cells * (self.delay(vcn - step) - self.delay(vcn + step)) / (2 * step)

    def share(self, vcn):
        flow = self.stage_currents(vcn)
        return (flow.starve_n / flow.source_n + flow.starve_p / flow.source_p) / 2

    def gm(self, vcn):
        cell = self.params["cell"]
        vcp = self.vdd - vcn
        return {
            "starve_n": at(self.tables, "gm", cell["starve_n"], vcn, self.vdd / 2),
            "starve_p": at(self.tables, "gm", cell["starve_p"], self.vdd - vcp, self.vdd / 2),
            "const_n": at(self.tables, "gm", cell["const_n"], self.bias.vbn, self.vdd / 2),
            "const_p": at(self.tables, "gm", cell["const_p"], self.bias.vsg_p, self.vdd / 2),
        }

    def supply(self, fref, buffers, split_buffers):
        """Supply current of the line at a clock of fref, in A, by part; the switched charge does not
        depend on the controls"""
        nodes = self.nodes
        total_cells = self.cells + 2
        switched = total_cells * nodes.inner + (total_cells - 1) * nodes.tap + nodes.last
        cells = fref * self.vdd * switched * (1 + self.crowbar)

        # Every buffer has its phase inverter; a split buffer also drives the detector inverter
        charge = buffers * (nodes.buffer_inner + nodes.phase) + split_buffers * (nodes.second_gates + nodes.detector)
        tap_buffers = fref * self.vdd * charge * (1 + self.buffer_crowbar)
        static = IBIAS + self.bias.mirror
        return {"cells": cells, "buffers": tap_buffers, "bias": static, "total": cells + tap_buffers + static}


def sigma_vth(pelgrom, entry):
    device = "nfet_01v8_lvt" if "nfet" in entry["kind"] else "pfet_01v8_lvt"
    area = entry["w"] * entry["l"] * entry["nf"]
    return pelgrom[device]["a_vt_mv_um"] * 1e-3 / math.sqrt(area)


def sigma_cell(line, pelgrom, vcn, sensitivity=1.0):
    """Relative sigma of one cell delay on each edge, and the terms of the worse one"""
    cell = line.params["cell"]
    flow = line.stage_currents(vcn)
    gm = line.gm(vcn)
    delays = line.delays(vcn, flow)
    scale = line.k * line.vdd
    side = {"n": (flow.n, flow.source_n, flow.starve_n, flow.const_n),
            "p": (flow.p, flow.source_p, flow.starve_p, flow.const_p)}
    result = {}
    for edge, (first, second) in EDGES.items():
        terms = {}

        # Input devices: one threshold against a ramp of about VDD in each inverter
        terms[f"input_{first}"] = sensitivity * sigma_vth(pelgrom, cell[f"input_{first}"]) / line.vdd
        terms[f"input_{second}"] = sensitivity * sigma_vth(pelgrom, cell[f"input_{second}"]) / line.vdd

        # Current devices, weighted by the share of the cell delay that their stage takes
        for stage, (kind, node) in enumerate(((first, line.nodes.inner), (second, line.nodes.tap)), 1):
            total, source, starving, constant = side[kind]
            weight = scale * node / total / delays[edge]

            # A source device moves the stage current by its own part, less what the input device takes
            for role in (f"starve_{kind}", f"const_{kind}"):
                relative = gm[role] * sigma_vth(pelgrom, cell[role]) / source * (total / source)
                terms[f"{role}_{stage}"] = weight * relative
        result[edge] = {"sigma": math.sqrt(sum(value ** 2 for value in terms.values())), "terms": terms}
    return result


def sigma_slow_end(line, pelgrom):
    """Relative sigma of the mean cell delay at the slow end from the bias devices"""
    devices = line.params["bias"]
    cell = line.params["cell"]
    flow = line.stage_currents(SWING)
    vdd = line.vdd
    tables = line.tables

    # Gain of each side's current to each bias threshold, through the diodes' gm/ID
    def ratio(entry, vgs, vds):
        return at(tables, "gm", entry, vgs, vds) / at(tables, "id", entry, vgs, vds)

    b = line.bias
    const_n = ratio(cell["const_n"], b.vbn, vdd / 2) * flow.const_n / flow.source_n * flow.n / flow.source_n
    const_p = ratio(cell["const_p"], b.vsg_p, vdd / 2) * flow.const_p / flow.source_p * flow.p / flow.source_p
    mirror = ratio(devices["mirror_n"], b.vbn, max(0.05, vdd - b.vsg_p))
    diode_n = sigma_vth(pelgrom, devices["diode_n"])
    mirror_n = sigma_vth(pelgrom, devices["mirror_n"])
    diode_p = sigma_vth(pelgrom, devices["diode_p"])

    # The slow end moves by half the relative change of each side's current
    from_diode_n = 0.5 * (const_n + const_p * mirror / ratio(devices["diode_p"], b.vsg_p, b.vsg_p)) * diode_n
    from_mirror = 0.5 * const_p * mirror / ratio(devices["diode_p"], b.vsg_p, b.vsg_p) * mirror_n
    from_diode_p = 0.5 * const_p * diode_p
    return math.sqrt(from_diode_n ** 2 + from_mirror ** 2 + from_diode_p ** 2)

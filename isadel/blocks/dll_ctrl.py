"""Loop control cell, charge pump part"""

from ..circuit import Cell
from ..params import ParamError

PORTS = ["UP", "UPB", "DN", "DNB", "RST_N", "IBN", "VCM_IN", "SUMP", "SUMN", "VDD", "VSS"]

ROLES = {
    # Bias from IBN
    "mirror_n": "n", "mirror_p": "p",
    "cascode_ref_n": "n",
    "cascode_bias_n": "n", "cascode_bias_p": "p",
    "startup_n": "n", "weak_pull_n": "n", "weak_ref_p": "p",

    # Pump sources
    "source_n": "n", "source_p": "p",
    "cascode_n": "n", "cascode_p": "p",

    # Switches, reset switches and dummies
    "switch_n": "n", "switch_p": "p",
    "dummy_n": "n", "dummy_p": "p",
    "inverter_n": "n", "inverter_p": "p",

    # Dump buffer
    "buffer_tail_p": "p", "buffer_input_p": "p", "buffer_load_n": "n",

    # Common-mode loop
    "cm_tail_p": "p", "cm_input_p": "p", "cm_diode_n": "n",
    "cm_sink_n": "n", "cm_source_p": "p",
}

# Devices that must share the unit's geometry, so that nf alone sets the mirror ratio
UNITS = {"source_n": "mirror_n", "source_p": "mirror_p", "cascode_n": "cascode_ref_n"}

# Paths of the pump: the P source of each path feeds one summing node and its N source
# drains the other
PATHS = {"UP": ("SUMP", "SUMN"), "DN": ("SUMN", "SUMP")}


def check(devices):
    for role, unit in UNITS.items():
        if (devices[role]["w"], devices[role]["l"]) != (devices[unit]["w"], devices[unit]["l"]):
            raise ParamError(f"devices.{role}: w and l must equal those of {unit}, whose nf sets the ratio")
    for kind in ("n", "p"):
        switch, dummy = devices[f"switch_{kind}"], devices[f"dummy_{kind}"]
        if dummy["l"] != switch["l"] or 2 * dummy["w"] * dummy["nf"] != switch["w"] * switch["nf"]:
            raise ParamError(f"devices.dummy_{kind}: must be half of switch_{kind} (same l, half of w x nf)")


def doubled(size):
    return dict(size, nf=2 * size["nf"])


def gate(cell, name, a, b, on, off, devices):
    # Transmission gate from a to b, on while `on` is high
    cell.add(f"{name}_N", "n", a, on, b, "VSS", devices["switch_n"])
    cell.add(f"{name}_P", "p", a, off, b, "VDD", devices["switch_p"])


def dummies(cell, name, node, on, off, devices):
    # Shorted half-size devices on the summing node, driven by the opposite phase, cancel the charge
    # that the switch edges push into it
    cell.add(f"{name}_DN", "n", node, off, node, "VSS", devices["dummy_n"])
    cell.add(f"{name}_DP", "p", node, on, node, "VDD", devices["dummy_p"])


def bias(cell, devices):
    # Take IBN into a wide-swing cascode pair
    cell.add("REF_N", "n", "NREF", "IBN", "VSS", "VSS", devices["mirror_n"])
    cell.add("REF_NC", "n", "IBN", "VCN", "NREF", "VSS", devices["cascode_ref_n"])

    # PMOS reference at the full pump current, pulled by a copy of an NMOS source, so that the P and
    # N sources differ by little more than their own mismatch and the dump buffer has little to absorb
    cell.add("PULL_P", "n", "NPULL", "IBN", "VSS", "VSS", devices["source_n"])
    cell.add("PULL_PC", "n", "VBP", "VCN", "NPULL", "VSS", devices["cascode_n"])
    cell.add("REF_P", "p", "PREF", "VBP", "VDD", "VDD", devices["source_p"])
    cell.add("REF_PC", "p", "VBP", "VCP", "PREF", "VDD", devices["cascode_p"])

    # Cascode gates
    cell.add("FEED_CN", "p", "VCN", "VBP", "VDD", "VDD", devices["mirror_p"])
    cell.add("BIAS_CN", "n", "VCN", "VCN", "VSS", "VSS", devices["cascode_bias_n"])
    cell.add("FEED_CP", "n", "VCP", "IBN", "VSS", "VSS", devices["mirror_n"])
    cell.add("BIAS_CP", "p", "VCP", "VCP", "VDD", "VDD", devices["cascode_bias_p"])

    # Lift VCN when the bias starts with it at ground and IBN rises. Once the bias runs, IBN sits
    # below VCN and this device is off.
    cell.add("START", "n", "VDD", "IBN", "VCN", "VSS", devices["startup_n"])

    # Weak-inversion PMOS bias for the amplifier tails and the fixed common-mode sources, which
    # leaves them more headroom than VBP would
    cell.add("WEAK_PULL", "n", "VBW", "IBN", "VSS", "VSS", devices["weak_pull_n"])
    cell.add("WEAK_REF", "p", "VBW", "VBW", "VDD", "VDD", devices["weak_ref_p"])


def pump(cell, devices):
    for path, (source_node, sink_node) in PATHS.items():
        on, off = path, f"{path}B"

        # Always-on sources
        cell.add(f"SRC_{path}_P", "p", f"PS_{path}", "VBP", "VDD", "VDD", devices["source_p"])
        cell.add(f"CAS_{path}_P", "p", f"PO_{path}", "VCP", f"PS_{path}", "VDD", devices["cascode_p"])
        cell.add(f"SRC_{path}_N", "n", f"NS_{path}", "IBN", "VSS", "VSS", devices["source_n"])
        cell.add(f"CAS_{path}_N", "n", f"NO_{path}", "VCN", f"NS_{path}", "VSS", devices["cascode_n"])

        # Steering to the summing nodes or to DUMP
        gate(cell, f"SW_{path}_P", f"PO_{path}", source_node, on, off, devices)
        gate(cell, f"DMP_{path}_P", f"PO_{path}", "DUMP", off, on, devices)
        dummies(cell, f"SW_{path}_P", source_node, on, off, devices)
        gate(cell, f"SW_{path}_N", f"NO_{path}", sink_node, on, off, devices)
        gate(cell, f"DMP_{path}_N", f"NO_{path}", "DUMP", off, on, devices)
        dummies(cell, f"SW_{path}_N", sink_node, on, off, devices)


def dump_buffer(cell, devices):
    # Keep the buffer to one stage, because a two-stage version oscillated after a supply ramp. The
    # split half follows the mean of the summing nodes and the full device closes on DUMP.
    cell.add("BUF_TAIL", "p", "BT", "VBW", "VDD", "VDD", devices["buffer_tail_p"])
    cell.add("BUF_INP", "p", "BL", "SUMP", "BT", "VDD", devices["buffer_input_p"])
    cell.add("BUF_INN", "p", "BL", "SUMN", "BT", "VDD", devices["buffer_input_p"])
    cell.add("BUF_FB", "p", "DUMP", "DUMP", "BT", "VDD", doubled(devices["buffer_input_p"]))
    cell.add("BUF_LD", "n", "BL", "BL", "VSS", "VSS", devices["buffer_load_n"])
    cell.add("BUF_LO", "n", "DUMP", "BL", "VSS", "VSS", devices["buffer_load_n"])


def common_mode(cell, devices):
    # Sense the summing-node mean against VCM_IN. The reference side feeds the diode of the sink
    # pair, so a rise of the mean raises the sinks.
    cell.add("CM_TAIL", "p", "CT", "VBW", "VDD", "VDD", devices["cm_tail_p"])
    cell.add("CM_INP", "p", "CML", "SUMP", "CT", "VDD", devices["cm_input_p"])
    cell.add("CM_INN", "p", "CML", "SUMN", "CT", "VDD", devices["cm_input_p"])
    cell.add("CM_REF", "p", "CMC", "VCM_IN", "CT", "VDD", doubled(devices["cm_input_p"]))
    cell.add("CM_DIODE", "n", "CMC", "CMC", "VSS", "VSS", devices["cm_diode_n"])

    # Load the sensing side alike, so that both sides of the pair see the same drain voltage
    cell.add("CM_LOAD", "n", "CML", "CML", "VSS", "VSS", devices["cm_diode_n"])

    # Build the controlled sink pair and the fixed source pair from two long devices in series each,
    # for matching
    for node in ("SUMP", "SUMN"):
        side = node[-1]
        cell.add(f"CM_SINK_{side}", "n", node, "CMC", f"CMS_{side}", "VSS", devices["cm_sink_n"])
        cell.add(f"CM_SINK_{side}2", "n", f"CMS_{side}", "CMC", "VSS", "VSS", devices["cm_sink_n"])
        cell.add(f"CM_SRC_{side}", "p", node, "VBW", f"CMP_{side}", "VDD", devices["cm_source_p"])
        cell.add(f"CM_SRC_{side}2", "p", f"CMP_{side}", "VBW", "VDD", "VDD", devices["cm_source_p"])


def reset(cell, devices):
    cell.add("RST_INV_N", "n", "RST", "RST_N", "VSS", "VSS", devices["inverter_n"])
    cell.add("RST_INV_P", "p", "RST", "RST_N", "VDD", "VDD", devices["inverter_p"])
    for node in ("SUMP", "SUMN"):
        gate(cell, f"RST_{node}", "VCM_IN", node, "RST", "RST_N", devices)
        dummies(cell, f"RST_{node}", node, "RST", "RST_N", devices)


def cell(params):
    devices = params["devices"]
    check(devices)
    built = Cell("dll_ctrl", list(PORTS))
    bias(built, devices)
    pump(built, devices)
    dump_buffer(built, devices)
    common_mode(built, devices)
    reset(built, devices)

    # Keep the switch drives apart from the bias and cascode nets in the layout
    built.switching = {"UP", "UPB", "DN", "DNB", "RST_N", "RST"}
    return built

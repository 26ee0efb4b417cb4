"""Phase-frequency detector"""

from ..circuit import Cell

PORTS = ["REF", "FB", "RST_N", "UP", "UPB", "DN", "DNB", "VDD", "VSS"]

ROLES = {
    "clock_p": "p",
    "clock_n": "n",
    "enable_p": "p",
    "enable_n": "n",
    "eval_n": "n",
    "restore_p": "p",
    "reset_n": "n",
    "out_p": "p",
    "out_n": "n",
    "pass_p": "p",
    "pass_n": "n",
    "logic_p": "p",
    "logic_n": "n",
}


def flip_flop(cell, devices, prefix, clock, hold, state, output):
    """Dynamic flip-flop with D tied high: output falls on a rising clock edge and rises again once
    the state node is discharged"""
    above, below = f"P{prefix}", f"N{prefix}"

    # Precharge the state node while the clock is low and hold is released. The hold device sits
    # at VDD, so that the node between the two stays at VDD and shares no charge into the state
    # node once it has been discharged.
    cell.add(f"{prefix}PE", "p", above, hold, "VDD", "VDD", devices["enable_p"])
    cell.add(f"{prefix}PC", "p", state, clock, above, "VDD", devices["clock_p"])
    cell.add(f"{prefix}NH", "n", state, hold, "VSS", "VSS", devices["enable_n"])

    # Evaluate on the rising clock, restore once the state node is discharged
    cell.add(f"{prefix}PR", "p", output, state, "VDD", "VDD", devices["restore_p"])
    cell.add(f"{prefix}NE", "n", output, state, below, "VSS", devices["eval_n"])
    cell.add(f"{prefix}NC", "n", below, clock, "VSS", "VSS", devices["clock_n"])


def inverter(cell, devices, prefix, a, y, kind="logic"):
    cell.add(f"{prefix}P", "p", y, a, "VDD", "VDD", devices[f"{kind}_p"])
    cell.add(f"{prefix}N", "n", y, a, "VSS", "VSS", devices[f"{kind}_n"])


def outputs(cell, devices, prefix, node, true, complement):
    # Take the complement through an always-on pass gate, whose delay stands in for the inverter
    # on the true output, so that both cross mid-supply close together
    inverter(cell, devices, f"{prefix}O", node, true, "out")
    cell.add(f"{prefix}TP", "p", complement, "VSS", node, "VDD", devices["pass_p"])
    cell.add(f"{prefix}TN", "n", complement, "VDD", node, "VSS", devices["pass_n"])


def cell(params):
    devices = params["devices"]
    pfd = Cell("pfd", list(PORTS))

    # Arming, cleared while RST_N is low and set by the first rising REF edge after it
    inverter(pfd, devices, "IC", "RST_N", "CLR")
    flip_flop(pfd, devices, "A", "REF", "CLR", "XA", "QBA")
    inverter(pfd, devices, "IA", "QBA", "ARM")
    inverter(pfd, devices, "IH", "ARM", "HOLD")

    # FB clocks an unused copy of the arming flip-flop and its first inverter, so that both inputs
    # load alike in every state
    flip_flop(pfd, devices, "F", "FB", "CLR", "XF", "QBF")
    inverter(pfd, devices, "IF", "QBF", "ARMF")

    # UP and DN flip-flops, held until armed. Released while REF is still high, the UP flip-flop
    # cannot fire before REF has fallen and precharged its state node.
    flip_flop(pfd, devices, "U", "REF", "HOLD", "XU", "QBU")
    flip_flop(pfd, devices, "D", "FB", "HOLD", "XD", "QBD")

    # Discharge both state nodes while UP and DN are high. Each stack has its own output at the
    # bottom, so that UP and DN carry the same gate load in the same places and the detector
    # keeps no offset of its own.
    pfd.add("URT", "n", "XU", "DN", "RU", "VSS", devices["reset_n"])
    pfd.add("URB", "n", "RU", "UP", "VSS", "VSS", devices["reset_n"])
    pfd.add("DRT", "n", "XD", "UP", "RD", "VSS", devices["reset_n"])
    pfd.add("DRB", "n", "RD", "DN", "VSS", "VSS", devices["reset_n"])

    # Outputs
    outputs(pfd, devices, "U", "QBU", "UP", "UPB")
    outputs(pfd, devices, "D", "QBD", "DN", "DNB")
    return pfd

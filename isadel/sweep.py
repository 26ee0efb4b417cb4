"""Devices and runs of the table sweeps"""

from . import spice

# Devices of the tool, with their length grids in um
DEVICES = {
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": "n", "lmin": 0.15,
                      "lengths": (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p", "lmin": 0.35,
                      "lengths": (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)},
}

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class LutError(Exception):
    pass


def run_ngspice(folder, deck_text, timeout):
    try:
        return spice.run(deck_text, folder, "sweep", timeout, init=SPICEINIT, marker="isadel-lut-done")
    except spice.SpiceError as error:
        raise LutError(str(error)) from None

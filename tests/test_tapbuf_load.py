"""Phase-output load against the detector output of a tap buffer"""

import os
from pathlib import Path

import pytest

from isadel import netlist, params as parameters
from isadel.spice import SpiceError, measures, run

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["t_p_free", "t_p_loaded", "t_y_free", "t_y_loaded", "t_pf_free", "t_pf_loaded"]


def deck(netlist_text, load):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f"""* tap buffer with and without a phase-output load
.lib {library} tt
{netlist_text}
VDD vdd 0 1.2
VIN a 0 pulse(0 1.2 1n 100p 100p 4.9n 10n)
XFREE a y_free p_free vdd 0 tapbuf
XLOAD a y_load p_load vdd 0 tapbuf
CLOAD y_load 0 {load}
.tran 2p 12n
.control
run
meas tran t_p_free trig v(a) val=0.6 rise=1 targ v(p_free) val=0.6 rise=1
meas tran t_p_loaded trig v(a) val=0.6 rise=1 targ v(p_load) val=0.6 rise=1
meas tran t_y_free trig v(a) val=0.6 rise=1 targ v(y_free) val=0.6 rise=1
meas tran t_y_loaded trig v(a) val=0.6 rise=1 targ v(y_load) val=0.6 rise=1
meas tran t_pf_free trig v(a) val=0.6 fall=1 targ v(p_free) val=0.6 fall=1
meas tran t_pf_loaded trig v(a) val=0.6 fall=1 targ v(p_load) val=0.6 fall=1
.endc
.end
"""


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    sizes = parameters.load(ROOT / "params/vcdl16.yaml")
    text = "\n".join(netlist.tapbuf(sizes))
    print("simulating a tap buffer with 10 fF on its phase output")
    output = run(deck(text, "10f"), tmp_path_factory.mktemp("tapbuf"))
    return measures(output, NAMES)


def test_load_reaches_phase_output(figures):
    shift = (figures["t_y_loaded"] - figures["t_y_free"]) * 1e12
    print(f"phase output moved {shift:.1f} ps")
    assert shift > 20


def test_detector_edge_keeps_its_timing(figures):
    # The detector compares rising edges
    rising = (figures["t_p_loaded"] - figures["t_p_free"]) * 1e12
    falling = (figures["t_pf_loaded"] - figures["t_pf_free"]) * 1e12
    print(f"detector output moved {rising:.2f} ps rising, {falling:.2f} ps falling")
    assert abs(rising) <= 2.0


def test_missing_measure_fails():
    with pytest.raises(SpiceError):
        measures("p_free = 1e-10\n", NAMES)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SpiceError):
        run("* garbled\nXBAD a b nosuchcell\n.tran 1p 1n\n.end\n", tmp_path)

"""Phase-output load against the detector output of a tap buffer"""

import os
from pathlib import Path

import pytest

from isadel import netlist, params as parameters
from isadel.spice import SpiceError, measures, run

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["t_p_free", "t_p_loaded", "t_y_free", "t_y_loaded", "t_pf_free", "t_pf_loaded"]
LOADS = ["tapbuf", "tapbuf_phase", "tapload"]
INPUT_NAMES = [f"{edge}_{load}" for edge in ("rise", "fall", "charge") for load in LOADS]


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


def input_deck(subcircuits):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    measures = []
    for load in LOADS:
        measures += [
            f"meas tran rise_{load} trig v(s) val=0.6 rise=1 targ v(a_{load}) val=0.6 rise=1",
            f"meas tran fall_{load} trig v(s) val=0.6 fall=1 targ v(a_{load}) val=0.6 fall=1",
            f"meas tran charge_{load} integ i(v_{load}) from=1n to=11n",
        ]
    measures = "\n".join(measures)
    return f"""* tap loads of the split buffer, the phase buffer and the dummy input, each driven through 100 kohm
.lib {library} tt
{subcircuits}
VIN s 0 pulse(0 1.2 1n 100p 100p 4.9n 10n)
V_tapbuf vdd_tapbuf 0 1.2
V_tapbuf_phase vdd_tapbuf_phase 0 1.2
V_tapload vdd_tapload 0 1.2
R_tapbuf s a_tapbuf 100k
R_tapbuf_phase s a_tapbuf_phase 100k
R_tapload s a_tapload 100k
X_tapbuf a_tapbuf y_tapbuf p_tapbuf vdd_tapbuf 0 tapbuf
X_tapbuf_phase a_tapbuf_phase y_tapbuf_phase vdd_tapbuf_phase 0 tapbuf_phase
X_tapload a_tapload vdd_tapload 0 tapload
.tran 2p 12n
.control
run
{measures}
.endc
.end
"""


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    sizes = parameters.load(ROOT / "params/vcdl15.yaml")
    text = "\n".join(netlist.tapbuf(sizes) + netlist.tapbuf(sizes, "tapbuf_phase") + netlist.tapload(sizes))
    print("simulating the three tap loads behind 100 kohm each")
    output = run(input_deck(text), tmp_path_factory.mktemp("taploads"))
    return measures(output, INPUT_NAMES)


@pytest.mark.parametrize("load", ["tapbuf_phase", "tapload"])
def test_tap_sees_the_split_buffer_input(inputs, load):
    # A dummy input's devices sit in the linear region once on, so it loads the tap a little
    # more than a switching inverter near the threshold
    for edge, bound in (("rise", 0.10), ("fall", 0.10)):
        reference, found = inputs[f"{edge}_tapbuf"], inputs[f"{edge}_{load}"]
        print(f"{load} {edge}: RC delay {found * 1e12:.1f} ps against {reference * 1e12:.1f} ps for tapbuf "
              f"({(found / reference - 1) * 100:+.1f} %)")
        assert abs(found / reference - 1) <= bound


def test_dummy_input_draws_no_current(inputs):
    charges = {load: -inputs[f"charge_{load}"] for load in LOADS}
    print("charge from the supply per 10 ns period: "
          + ", ".join(f"{load} {charge * 1e15:.3f} fC" for load, charge in charges.items()))
    assert abs(charges["tapload"]) < 0.01 * charges["tapbuf_phase"]
    assert charges["tapbuf_phase"] < charges["tapbuf"]


def test_missing_measure_fails():
    with pytest.raises(SpiceError):
        measures("p_free = 1e-10\n", NAMES)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SpiceError):
        run("* garbled\nXBAD a b nosuchcell\n.tran 1p 1n\n.end\n", tmp_path)

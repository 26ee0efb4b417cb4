"""Charge pump waveform figures and the characterisation helpers"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from isadel import cpcharge
from isadel.cpcharge import CpDataError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cp_characterise  # noqa: E402

ICP = 0.5e-6
STEP = 5e-12


def synthetic(path, up_scale=1.0, drift=(0.0, 0.0)):
    """A waveform of ideal pulses: each path moves ICP for its pulse, both paths cancel when both are high"""
    steps = round(120e-9 / STEP)
    time = np.arange(steps + 1) * STEP
    index = np.arange(steps + 1)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for kind, starts in cpcharge.SCHEDULE.items():
        for start in starts:
            first, last = round(start * 1e-9 / STEP), round((start + cpcharge.WIDTH_NS[kind]) * 1e-9 / STEP)
            inside = (index >= first) & (index < last)
            if kind in ("up", "both"):
                up[inside] = 1.2
            if kind in ("dn", "both"):
                down[inside] = 1.2
    up_on, down_on = up > 0, down > 0
    sump = ICP * (up_scale * up_on - down_on) + drift[0]
    sumn = ICP * (down_on - up_scale * up_on) + drift[1]
    rows = np.column_stack([time, up, down, sump, sumn])
    lines = [" ".join(cpcharge.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_pulses_give_icp_times_width(tmp_path):
    found = cpcharge.figures(cpcharge.read(synthetic(tmp_path / "cp.dat")))
    print(found)
    assert found["q_up_p_fc"] == pytest.approx(0.5, rel=2e-3)
    assert found["q_up_n_fc"] == pytest.approx(-0.5, rel=2e-3)
    assert found["q_dn_n_fc"] == pytest.approx(0.5, rel=2e-3)
    assert found["icp_ua"] == pytest.approx(0.5, rel=1e-6)
    assert abs(found["q_both_fc"]) < 1e-6 and abs(found["q_mismatch_pct"]) < 1e-3


def test_stronger_up_path_shows_in_mismatch_and_both(tmp_path):
    found = cpcharge.figures(cpcharge.read(synthetic(tmp_path / "cp.dat", up_scale=1.04)))
    print(found)
    assert found["q_mismatch_pct"] == pytest.approx(4 / 1.02, rel=0.01)
    assert found["q_both_fc"] == pytest.approx(2 * 0.04 * 0.05, rel=0.02)


def test_drift_is_taken_out_and_its_difference_kept(tmp_path):
    found = cpcharge.figures(cpcharge.read(synthetic(tmp_path / "cp.dat", drift=(1e-9, -1e-9))))
    print(found)
    assert found["q_up_p_fc"] == pytest.approx(0.5, rel=2e-3)
    assert found["pair_err_ps"] == pytest.approx(1e12 * 2e-9 * 10e-9 / (2 * ICP), rel=1e-3)


def test_schedule_matches_the_bench():
    deck = (ROOT / "benches" / "cp.sp").read_text()
    sources = {}
    for name in ("up", "dn"):
        text = re.search(rf"^V{name} {name} 0 pwl\((.*?)\)", deck, re.MULTILINE | re.DOTALL).group(1)
        points = text.replace("\n+", " ").split()
        times = [float(value.rstrip("n")) for value in points[0::2] if value.endswith("n")]
        sources[name] = [times[index] for index in range(0, len(times), 4)]
    print(sources)
    assert sources["up"] == list(cpcharge.SCHEDULE["up"] + cpcharge.SCHEDULE["both"])
    assert sources["dn"] == list(cpcharge.SCHEDULE["dn"] + cpcharge.SCHEDULE["both"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(CpDataError, match="no such waveform file"):
        cpcharge.read(tmp_path / "none.dat")


@pytest.mark.parametrize("text, words", [
    ("", "no data"),
    ("time v(up) v(dn) i(vsumn) i(vsump)\n0 0 0 0 0\n1e-9 0 0 0 0\n", "are not"),
    ("time v(up) v(dn) i(vsump) i(vsumn)\n0 0 0 0 0\n1e-9 0 x 0 0\n", "not a number"),
    ("time v(up) v(dn) i(vsump) i(vsumn)\n0 0 0 0 0\n1e-9 0 0 0\n", "fields"),
    ("time v(up) v(dn) i(vsump) i(vsumn)\n0 0 0 0 0\n1e-9 0 0 nan 0\n", "not finite"),
    ("time v(up) v(dn) i(vsump) i(vsumn)\n2e-9 0 0 0 0\n1e-9 0 0 0 0\n", "does not rise"),
])
def test_garbled_file_fails(tmp_path, text, words):
    path = tmp_path / "cp.dat"
    path.write_text(text)
    with pytest.raises(CpDataError) as error:
        cpcharge.read(path)
    print(error.value)
    assert words in str(error.value)


def test_short_waveform_fails(tmp_path):
    path = synthetic(tmp_path / "cp.dat")
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 115e-9]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    with pytest.raises(CpDataError, match="leaves the data"):
        cpcharge.figures(cpcharge.read(path))


def test_window_just_past_the_end_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.ones(3)
    assert cpcharge.charge(time, current, 0.0, 2e-9) == pytest.approx(2e-9)
    with pytest.raises(CpDataError):
        cpcharge.charge(time, current, 0.0, 2e-9 + 1e-14)


@pytest.mark.parametrize("values", [[1.0, -3.0], [-3.0, 1.0]])
def test_worst_keeps_the_sign_of_the_largest(values):
    assert cpcharge.worst(values) == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(CpDataError):
        cpcharge.worst([])


@pytest.mark.parametrize("values", [[0.2, -0.5, 0.1], [0.1, -0.5, 0.2]])
def test_spread_in_both_orders(values):
    found = cp_characterise.spread(values)
    assert found["worst"] == -0.5
    assert found["mean"] == pytest.approx(-0.2 / 3)


def test_spread_of_one_sample_fails():
    with pytest.raises(cp_characterise.CharacteriseError):
        cp_characterise.spread([0.1])


def test_mismatch_is_taken_out_of_matching_devices_only():
    text = ("XSW_UP_P_N a b c VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=2 mult=2\n"
            "XSRC_UP_P a b c VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 m=5 mult=5\n")
    found = cp_characterise.without_mismatch(text, r"XSW_").splitlines()
    assert found[0].endswith("m=2 mult=1e12") and found[1].endswith("m=5 mult=5")
    with pytest.raises(cp_characterise.CharacteriseError, match="no device matches"):
        cp_characterise.without_mismatch(text, r"XBUF_")

"""Charge-pump bench post-processing on synthetic waveforms"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from isadel import measure

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cp_post", ROOT / "benches" / "cp_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

VDD, PERIOD = 1.2, 10e-9
SCHEDULE = {"supply": VDD, "period": PERIOD, "icp": 0.5e-6}


def pulse(time, start, width, edge=20e-12):
    rise = np.clip((time - (start - edge / 2)) / edge, 0, 1)
    fall = np.clip((time - (start + width - edge / 2)) / edge, 0, 1)
    return rise - fall


def waveforms(up_current=0.5e-6, down_current=0.5e-6, quiet_p=0.0, quiet_n=0.0, both=100e-12):
    """Two UP pulses of 1 ns, two DN pulses of 1 ns and two of both for the reset time"""
    time = np.arange(0, 70e-9, 2e-12)
    up, down = np.zeros_like(time), np.zeros_like(time)
    for start in (5e-9, 15e-9):
        up += pulse(time, start, 1e-9)
    for start in (25e-9, 35e-9):
        down += pulse(time, start, 1e-9)
    for start in (45e-9, 55e-9):
        up += pulse(time, start, both)
        down += pulse(time, start, both)
    sump = up_current * up - down_current * down + quiet_p
    sumn = -up_current * up + down_current * down + quiet_n
    return {"time": time, "v(up)": VDD * up, "v(dn)": VDD * down, "i(vsump)": sump, "i(vsumn)": sumn}


def test_charges_match_current_times_width():
    figures = post.analyse(waveforms(), SCHEDULE)
    assert figures["up_p"] == pytest.approx(0.5e-6 * 1e-9, rel=1e-3)
    assert figures["up_n"] == pytest.approx(-0.5e-6 * 1e-9, rel=1e-3)
    assert figures["dn_p"] == pytest.approx(-0.5e-6 * 1e-9, rel=1e-3)
    assert figures["icp_up"] == pytest.approx(0.5e-6, rel=1e-3)
    assert figures["phase"] == pytest.approx(0, abs=1e-15)


def test_phase_error_against_a_hand_calculation():
    # DN 5 % stronger: both high for 100 ps leave -2 x 0.025 uA x 100 ps = -5 aC, which the
    # pump cancels with +5 aC / (2 x 0.5125 uA) = 4.88 ps more UP. A quiet 0.2 nA into SUMP
    # over 10 ns is 2 aC more, 1.95 ps less UP.
    figures = post.analyse(waveforms(down_current=0.525e-6, quiet_p=0.2e-9), SCHEDULE)
    pump = (0.5e-6 + 0.525e-6) / 2
    assert figures["mismatch"] == pytest.approx((0.5 - 0.525) / 0.5125, rel=1e-3)
    assert figures["phase_pump"] == pytest.approx(5e-18 / (2 * pump), rel=0.02)
    assert figures["phase_cm"] == pytest.approx(-2e-18 / (2 * pump), rel=0.02)


def test_mismatch_sign_follows_the_stronger_path():
    stronger_up = post.analyse(waveforms(up_current=0.51e-6), SCHEDULE)
    stronger_down = post.analyse(waveforms(down_current=0.51e-6), SCHEDULE)
    assert stronger_up["mismatch"] > 0 > stronger_down["mismatch"]


def test_swapped_pump_fails():
    # UP sinking from SUMP is a reversed pump
    with pytest.raises(measure.MeasureError):
        data = waveforms()
        data["i(vsump)"], data["i(vsumn)"] = -data["i(vsump)"], -data["i(vsumn)"]
        post.analyse(data, SCHEDULE)


def test_missing_group_fails():
    data = waveforms()
    data["v(dn)"] = np.zeros_like(data["v(dn)"])
    with pytest.raises(measure.MeasureError):
        post.analyse(data, SCHEDULE)


def test_script_fails_without_waveforms(tmp_path):
    print("cp_post: run in an empty folder")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cp_post.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cp:" in result.stdout

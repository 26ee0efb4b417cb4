"""Offset bench post-processing on synthetic waveforms"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from isadel import measure

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("offset_post", ROOT / "benches" / "offset_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

PERIOD, FIRST, VDD = 10e-9, 5e-9, 1.2
SKEWS = (0.0, -120e-12, -40e-12, -10e-12, 10e-12, 40e-12, 120e-12)


def schedule(skews=SKEWS, icp=0.5e-6):
    values = {"period": PERIOD, "first": FIRST, "supply": VDD, "icp": icp}
    values.update({f"s{index}": skew for index, skew in enumerate(skews, start=1)})
    return values


def pulse(time, start, width, edge=20e-12):
    """A trapezoid from 0 to 1 that is width wide at half height"""
    rise = np.clip((time - (start - edge / 2)) / edge, 0, 1)
    fall = np.clip((time - (start + width - edge / 2)) / edge, 0, 1)
    return rise - fall


def waveforms(skews=SKEWS, up_current=0.5e-6, down_current=0.5e-6, reset=100e-12, delay_offset=0.0,
              quiet_current=0.0):
    """UP, DN and the summing-node currents of an ideal PFD and pump.

    FB lags REF by the cycle's skew; the UP path is delay_offset slower than the DN path, so UP
    pulses end at the same reset but start late. quiet_current flows into SUMP at all times.
    """
    time = np.arange(0, 85e-9, 2e-12)
    up, down = np.zeros_like(time), np.zeros_like(time)
    for cycle, skew in enumerate(skews, start=1):
        ref = FIRST + cycle * PERIOD + delay_offset
        fb = FIRST + cycle * PERIOD + skew
        end = max(ref, fb) + reset
        up += pulse(time, ref, end - ref)
        down += pulse(time, fb, end - fb)
    sump = up_current * up - down_current * down + quiet_current
    sumn = -up_current * up + down_current * down
    return {"time": time, "v(up)": VDD * up, "v(dn)": VDD * down, "i(vsump)": sump, "i(vsumn)": sumn}


def test_ideal_pump_locks_at_zero_skew():
    figures = post.analyse(waveforms(), schedule())
    assert figures["skew"] == pytest.approx(0, abs=0.05e-12)
    assert figures["slope"] == pytest.approx(2 * 0.5e-6, rel=1e-3)


def test_each_term_against_a_hand_calculation():
    # Pump: DN paths 5 % stronger move the zero by 5 % of the 100 ps reset, the way that widens
    # UP. Common mode: 0.25 nA into SUMP for 10 ns is 2.5 aC, which 1 uA cancels in 2.5 ps less
    # UP. Timing: an UP path 3 ps slow needs FB 3 ps later for equal widths.
    figures = post.analyse(waveforms(down_current=0.525e-6, quiet_current=0.25e-9, delay_offset=3e-12), schedule())
    assert figures["timing"] == pytest.approx(3e-12, abs=0.1e-12)
    assert figures["common"] == pytest.approx(-2.5e-12, rel=0.03)
    assert figures["pump"] == pytest.approx(5.0e-12, rel=0.05)
    assert figures["skew"] == pytest.approx(figures["pump"] + figures["common"] + figures["timing"])


def quiet_for(skew):
    """Quiet current into SUMP that an ideal 0.5 uA pump cancels at this skew"""
    return -skew * 2 * 0.5e-6 / PERIOD


def test_zero_just_inside_the_skew_range():
    figures = post.analyse(waveforms(quiet_current=quiet_for(119e-12)), schedule())
    assert figures["skew"] == pytest.approx(119e-12, rel=0.02)


def test_zero_past_the_skew_range_fails():
    with pytest.raises(measure.NoZero):
        post.analyse(waveforms(quiet_current=quiet_for(121e-12)), schedule())


def test_reversed_pump_fails():
    data = waveforms()
    data["i(vsump)"], data["i(vsumn)"] = -data["i(vsump)"], -data["i(vsumn)"]
    with pytest.raises(measure.MeasureError):
        post.analyse(data, schedule())


def test_missing_pulse_fails():
    data = waveforms()
    data["v(dn)"] = np.zeros_like(data["v(dn)"])
    with pytest.raises(measure.MeasureError):
        post.analyse(data, schedule())


def test_schedule_refuses_gaps_and_garble(tmp_path):
    path = tmp_path / "offset.schedule"
    path.write_text("period 1e-8\nfirst 5e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_schedule(path, post.NAMES)
    path.write_text("period ten\n")
    with pytest.raises(measure.MeasureError):
        measure.read_schedule(path, post.NAMES)
    with pytest.raises(measure.MeasureError):
        measure.read_schedule(tmp_path / "absent", post.NAMES)


def test_script_fails_without_waveforms(tmp_path):
    print("offset_post: run in an empty folder")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset_post.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "offset:" in result.stdout


def test_deck_schedule_matches_the_script():
    # Every name the script reads is echoed by the deck
    deck = (ROOT / "benches" / "offset.sp").read_text()
    for name in post.NAMES:
        assert f'echo "{name} $&{name}"' in deck


def test_quiet_stretch_just_long_enough():
    # Pulses ending 5.8 ns after the later edge leave 9 - 0.12 - 5.8 - 1 = 2.08 ns of quiet in the
    # cycle of 120 ps skew
    figures = post.analyse(waveforms(reset=5.8e-9), schedule())
    assert figures["skew"] == pytest.approx(0, abs=0.05e-12)


def test_quiet_stretch_too_short_fails():
    with pytest.raises(measure.MeasureError):
        post.analyse(waveforms(reset=5.9e-9), schedule())

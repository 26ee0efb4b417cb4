"""Schematic Monte Carlo probe"""

import argparse
import math
import shutil
import sys
from pathlib import Path

import pytest

from isadel import predict
from isadel.size.model import Corner

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import vcdl_probe  # noqa: E402

CASES = ROOT / "tests" / "cases" / "predict"
WIRING = {"inner": 4.364, "tap": 4.756, "buffer": 1.47, "phase": 1.288, "detector": 13.985}


def taps(start, delays):
    times = [start]
    for delay in delays:
        times.append(times[-1] + delay)
    return times


def point(rise_delays, fall_delays, supply=80e-6):
    rise, fall = taps(1e-9, rise_delays), taps(6e-9, fall_delays)
    cells = len(rise_delays)
    return {"rise_taps": rise, "fall_taps": fall, "rise": (rise[-1] - rise[0]) / cells,
            "fall": (fall[-1] - fall[0]) / cells, "mean": 0.5 * ((rise[-1] - rise[0]) + (fall[-1] - fall[0])) / cells,
            "supply": supply}


def sample_output(seed, rise, fall, slow_rise, slow_fall):
    lines = [f"isadel-sample {seed}", "isadel-point lock"]
    lines += [f"r{tap} = {value:.6e}" for tap, value in enumerate(rise)]
    lines += [f"f{tap} = {value:.6e}" for tap, value in enumerate(fall)]
    lines += [f"window = {rise[-1]:.6e}", "charge = -8.0e-13 from= 1e-8 to= 2e-8", "isadel-point slow"]
    lines += [f"r{tap} = {value:.6e}" for tap, value in enumerate(slow_rise)]
    lines += [f"f{tap} = {value:.6e}" for tap, value in enumerate(slow_fall)]
    return "\n".join(lines)


# DNL and the worse edge, in both orders
@pytest.mark.parametrize("rise, fall, edge", [([100, 100, 100, 112], [100, 100, 100, 104], "rise"),
                                              ([100, 100, 100, 104], [100, 100, 100, 112], "fall")])
def test_worse_edge_is_taken(rise, fall, edge):
    found = vcdl_probe.sample_figures(point([d * 1e-12 for d in rise], [d * 1e-12 for d in fall]),
                                      point([1e-9] * 4, [1e-9] * 4))
    print(f"DNL rise {found['dnl_rise']:.4f}, fall {found['dnl_fall']:.4f}, worse {found['dnl_edge']}")
    assert found["dnl_edge"] == edge
    assert found["dnl"] == pytest.approx(9 / 103)


def test_dnl_is_taken_about_the_mean():
    print("DNL of 90, 100, 110 ps")
    assert vcdl_probe.dnl([90, 100, 110]) == pytest.approx(0.1)


@pytest.mark.parametrize("order", [(2000, 2001), (2001, 2000)])
def test_worst_sample_in_both_orders(order):
    figures = {2000: {"dnl": 0.031}, 2001: {"dnl": 0.044}}
    samples = {seed: figures[seed] for seed in order}
    seed, found = vcdl_probe.worst(samples)
    print(f"order {order}: worst seed {seed}")
    assert seed == 2001 and found["dnl"] == 0.044


def test_pooled_sigma_about_each_sample_mean():
    groups = [[99, 101], [198, 202]]
    print("pooled sigma of two samples with means 100 and 200")
    assert vcdl_probe.pooled_sigma(groups) == pytest.approx(math.sqrt(2 * (0.01 ** 2 + 0.01 ** 2) / 2))


def test_summary_of_slow_end_and_current():
    samples = {}
    for seed, slow in ((2000, 950), (2001, 1000), (2002, 1050)):
        figures = vcdl_probe.sample_figures(point([600e-12, 610e-12], [620e-12, 630e-12]),
                                            point([slow * 1e-12] * 2, [slow * 1e-12] * 2))
        samples[seed] = figures
    found = vcdl_probe.summary(samples)
    print("slow end:", found["slow_end"])
    assert found["slow_end"]["mean_ps"] == pytest.approx(1000)
    assert found["slow_end"]["sigma_ps"] == pytest.approx(50)
    assert (found["slow_end"]["min_ps"], found["slow_end"]["max_ps"]) == pytest.approx((950, 1050))
    assert found["supply_ua"]["mean"] == pytest.approx(80)


# Reading the runs
def test_samples_read_from_output():
    rise, fall = taps(1e-9, [600e-12] * 4), taps(6e-9, [610e-12] * 4)
    slow_rise, slow_fall = taps(1e-9, [1e-9] * 4), taps(6e-9, [1.02e-9] * 4)
    text = sample_output(2000, rise, fall, slow_rise, slow_fall)
    points = [predict.Point("lock", 0.6, 0.6, 30e-9, True), predict.Point("slow", 0.25, 0.95, 30e-9)]
    samples = vcdl_probe.read({"run": (text, 1.0)}, points, 4, 1.2, "work")
    print("sample 2000:", {key: value for key, value in samples[2000].items() if not key.endswith("_ps")})
    assert samples[2000]["slow_end_ps"] == pytest.approx(1010)
    assert samples[2000]["supply_ua"] == pytest.approx(80)
    assert samples[2000]["tau_ps"] == pytest.approx(605)


def test_sample_with_missing_edge_fails():
    rise, fall = taps(1e-9, [600e-12] * 4), taps(6e-9, [610e-12] * 4)
    text = sample_output(2003, rise, fall, rise, fall)
    text = text.replace("isadel-point slow\nr0", "isadel-point slow\nnothing")
    points = [predict.Point("lock", 0.6, 0.6, 30e-9, True), predict.Point("slow", 0.25, 0.95, 30e-9)]
    print("reading a sample whose slow run lost the rising edge at tap 0")
    with pytest.raises(predict.InputError, match="seed 2003.*r0"):
        vcdl_probe.read({"run": (text, 1.0)}, points, 4, 1.2, "work")


def test_lock_file_needs_both_controls(tmp_path):
    path = tmp_path / "vcdl16.lock.spice"
    path.write_text("* lock\n.csparam vcn16_lock = 0.5995\n.csparam vcp16_lock = 0.6005\n")
    print("reading", path)
    assert vcdl_probe.lock_controls(path, 16) == (0.5995, 0.6005)
    path.write_text("* lock\n.csparam vcn16_lock = 0.5995\n")
    with pytest.raises(vcdl_probe.ProbeError):
        vcdl_probe.lock_controls(path, 16)
    with pytest.raises(vcdl_probe.ProbeError):
        vcdl_probe.lock_controls(tmp_path / "none.spice", 16)


# Wiring and lock controls of the runs
def test_every_sample_deck_carries_the_wiring(tmp_path):
    corner = Corner("tt", "tt", 1.2, 27)
    seeds = list(range(2000, 2005))
    batch, points = vcdl_probe.jobs(2, CASES / "vcdl2.spice", corner, (0.6, 0.6), WIRING, seeds, 2, tmp_path)
    print("runs:", [job[0] for job in batch], "points:", [point.name for point in points])
    assert [job[0] for job in batch] == ["vcdl2_seeds_2000_2002", "vcdl2_seeds_2003_2004"]
    for _, _, deck, _ in batch:
        wires = [line for line in deck.splitlines() if line.startswith("Cw")]
        assert len(wires) == 4 + 4 + 3 + 3 + 2
        assert "Cwm_3 x1.xc3.m 0 4.364e-15" in wires and "Cwx_1 x1.xb1.x 0 1.47e-15" in wires
        assert "Cwpd2 pd2 0 1.3985e-14" in wires


def probe_tree(tmp_path, report, lock):
    """Folders of one line for plan(): the stub netlist, a sizing report, a lock file and a spec"""
    for folder in ("netlists", "reports", "params"):
        (tmp_path / folder).mkdir()
    shutil.copy(CASES / "vcdl16.spice", tmp_path / "netlists" / "vcdl16.spice")
    shutil.copy(CASES / report, tmp_path / "reports" / "size_vcdl16.json")
    (tmp_path / "params" / "vcdl16.lock.spice").write_text(
        f"* lock\n.csparam vcn16_lock = {lock[0]}\n.csparam vcp16_lock = {lock[1]}\n")
    (tmp_path / "spec.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    return argparse.Namespace(netlists=tmp_path / "netlists", params=tmp_path / "params",
                              reports=tmp_path / "reports", spec=tmp_path / "spec.toml", work=tmp_path / "work",
                              seed=2000, samples=4, chunks=2)


def test_lock_file_of_another_sizing_run_fails(tmp_path):
    args = probe_tree(tmp_path, "report_vcdl16.json", (0.6100, 0.5900))
    print("planning with a lock file 10 mV off the report's tt lock")
    with pytest.raises(vcdl_probe.ProbeError, match="locks at 0.6000 V"):
        vcdl_probe.plan(16, args)


def test_report_without_wiring_fails(tmp_path):
    args = probe_tree(tmp_path, "report_no_wiring.json", (0.6000, 0.6000))
    print("planning from a sizing report without wiring_ff")
    with pytest.raises(predict.InputError, match="wiring_ff is missing"):
        vcdl_probe.plan(16, args)

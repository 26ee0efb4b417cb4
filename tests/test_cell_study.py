"""Cell study figures and the quiet failed measures of spice.run"""

import sys
from pathlib import Path

import pytest

from isadel import spice
from isadel.size.vcdl import corners as spec_corners

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cell_study  # noqa: E402
from cell_study import MISSING, StudyError  # noqa: E402

SEEDS = list(cell_study.SEEDS)
TAPS = range(1, cell_study.MONTE_CARLO_CHAIN - 1)


def tt():
    return next(corner for corner in spec_corners(ROOT / "signoff" / "dllcore.limits.toml") if corner.name == "tt")


def monte_carlo_output(delays_of, lost=()):
    """Printed edge times of every seed, each cell taking the delay that delays_of gives it"""
    lines = []
    for edge in ("rise", "fall"):
        for seed in SEEDS:
            time = 10e-9
            for tap in TAPS:
                value = MISSING if seed in lost and tap == TAPS[-1] else time
                lines.append(f"{edge}_{seed}_{tap} = {value:.12e}")
                time += delays_of(edge, seed, tap)
    return "\n".join(lines) + "\n"


def test_equal_cells_give_no_spread():
    print("cell study: equal cell delays")
    found = cell_study.monte_carlo_figures(monte_carlo_output(lambda edge, seed, tap: 600e-12))
    assert found["rise"] == pytest.approx(0, abs=1e-9)
    assert found["fall"] == pytest.approx(0, abs=1e-9)
    assert found["lost_seeds"] == []


def test_spread_against_hand_calculation():
    # Alternate cells 5 % slow and 5 % fast on rising edges. Seven cells lie between the eight timed
    # taps, four slow and three fast, so the mean is 600 ps x 7.05 / 7 and the spread follows by hand.
    print("cell study: alternating cell delays against the hand figure")

    def delays(edge, seed, tap):
        if edge == "fall":
            return 600e-12
        return 600e-12 * (1.05 if tap % 2 else 0.95)

    mean = (4 * 1.05 + 3 * 0.95) / 7
    expected = ((4 * (1.05 / mean - 1) ** 2 + 3 * (0.95 / mean - 1) ** 2) / 7) ** 0.5
    assert expected == pytest.approx(0.0491, abs=1e-4)
    found = cell_study.monte_carlo_figures(monte_carlo_output(delays))
    assert found["rise"] == pytest.approx(expected, rel=1e-6)
    assert found["fall"] == pytest.approx(0, abs=1e-9)

    # The same spread on the falling edges lands in the falling figure, not the rising one
    swapped = cell_study.monte_carlo_figures(monte_carlo_output(
        lambda edge, seed, tap: delays("rise" if edge == "fall" else "fall", seed, tap)))
    assert swapped["fall"] == pytest.approx(expected, rel=1e-6)
    assert swapped["rise"] == pytest.approx(0, abs=1e-9)


def test_lost_edge_drops_its_seed():
    print("cell study: a seed whose edge did not arrive")
    found = cell_study.monte_carlo_figures(monte_carlo_output(lambda edge, seed, tap: 600e-12, lost=(3, 7)))
    assert found["lost_seeds"] == [3, 7]
    assert found["rise"] == pytest.approx(0, abs=1e-9)


def test_every_seed_lost_gives_no_figure():
    print("cell study: every seed lost")
    found = cell_study.monte_carlo_figures(monte_carlo_output(lambda edge, seed, tap: 600e-12, lost=SEEDS))
    assert found["rise"] is None and found["fall"] is None


def test_missing_line_fails():
    print("cell study: a printed edge missing")
    text = monte_carlo_output(lambda edge, seed, tap: 600e-12)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("rise_1_2 "))
    with pytest.raises(spice.SpiceError):
        cell_study.monte_carlo_figures(text)


def corner_output(corner, rise=600e-12, fall=700e-12, charge=-60e-15):
    lines = []
    for index, _ in enumerate(cell_study.points(corner)):
        lines += [f"rise{index} = {rise * (cell_study.CHAIN - 2):.9e}", f"fall{index} = {fall * (cell_study.CHAIN - 2):.9e}",
                  f"edge{index} = 150e-12", f"at{index} = 12e-9", f"drop{index} = 1.1",
                  f"qcells{index} = {charge:.6e}", f"qbuffers{index} = {MISSING}"]
    return "\n".join(lines) + "\n"


def test_corner_figures_against_hand_calculation():
    # A delay over the four inner cells, and 60 fC over 10 ns and six cells is 1 uA a cell
    print("cell study: corner figures against the hand figures")
    corner = tt()
    rows = cell_study.corner_figures(corner_output(corner), corner)
    assert len(rows) == len(cell_study.points(corner))
    first = rows[0]
    assert first["rise_ps"] == pytest.approx(600, rel=1e-6)
    assert first["fall_ps"] == pytest.approx(700, rel=1e-6)
    assert first["cells_ua"] == pytest.approx(1.0, rel=1e-6)
    assert first["buffers_ua"] is None
    assert first["tap_edge_ps"] == pytest.approx(150)


def test_corner_figures_garbled_fail():
    print("cell study: garbled corner output")
    corner = tt()
    text = corner_output(corner).replace("rise0 = ", "rise0 : ")
    with pytest.raises(spice.SpiceError):
        cell_study.corner_figures(text, corner)


def test_candidates_missing_file_and_wiring(tmp_path):
    print("cell study: candidate files")
    with pytest.raises(StudyError):
        cell_study.load(tmp_path / "none.yaml")
    path = tmp_path / "sizes.yaml"
    path.write_text("wiring: {inner: 1, tap: 1}\ncandidates: {one: {topology: standard}}\n")
    with pytest.raises(StudyError, match="wiring lacks"):
        cell_study.load(path)
    path.write_text("wiring: {inner: 1, tap: 1, source: 1, buffer: 1, phase: 1}\n")
    with pytest.raises(StudyError, match="no candidates"):
        cell_study.load(path)
    candidates, _ = cell_study.load(ROOT / "params" / "cell_study.yaml")
    assert {"wide_sources", "narrow_sources", "swapped_stack"} <= set(candidates)
    assert all(sizes["input_n"] == [0.42, 0.15, 1] for sizes in candidates.values())


def test_unknown_topology_fails():
    print("cell study: unknown topology")
    sizes = dict(cell_study.load(ROOT / "params" / "cell_study.yaml")[0]["wide_sources"], topology="folded")
    with pytest.raises(StudyError, match="unknown topology"):
        cell_study.cell_lines(sizes, {"inner": 1, "tap": 1, "source": 1, "buffer": 1, "phase": 1})


def test_swapped_stack_puts_current_devices_on_m():
    print("cell study: the two stacks")
    candidates, wiring = cell_study.load(ROOT / "params" / "cell_study.yaml")
    standard = "\n".join(cell_study.cell_lines(candidates["strong_restore"], wiring))
    swapped = "\n".join(cell_study.cell_lines(candidates["swapped_stack"], wiring))
    assert "XSN1 SN1 VCN VSS VSS" in standard and "XIN1 M A SN1 VSS" in standard
    assert "XSN1 M VCN SN1 VSS" in swapped and "XIN1 SN1 A VSS VSS" in swapped


def fake_ngspice(tmp_path, monkeypatch, text):
    """A stand-in for ngspice that prints the given text and exits 0"""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "\nEOF\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")


def test_failed_measure_fails_unless_allowed(tmp_path, monkeypatch):
    print("spice.run: a failed measure")
    fake_ngspice(tmp_path, monkeypatch, "Error: measure  rise0  trig(TARG) : out of interval\n"
                 " meas tran rise0 trig v(d1) val=0.6 rise=2 targ v(d5) val=0.6 rise=2 failed!\nrise0 = -999\ndone")
    with pytest.raises(spice.SpiceError, match="measure"):
        spice.run("* deck\n", tmp_path / "one", marker="done")
    output = spice.run("* deck\n", tmp_path / "two", marker="done", failed_measures=True)
    assert spice.measures(output, ["rise0"])["rise0"] == MISSING


def test_other_errors_fail_even_when_measures_may(tmp_path, monkeypatch):
    print("spice.run: other errors with failed measures allowed")
    fake_ngspice(tmp_path, monkeypatch, "Error: measure  rise0  trig(TARG) : out of interval\n"
                 "doAnalyses: TRAN:  Timestep too small; time = 9e-08\ndone")
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.run("* deck\n", tmp_path / "three", marker="done", failed_measures=True)

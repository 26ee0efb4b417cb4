"""Wiring capacitance per net from an extracted netlist"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"
sys.path.insert(0, str(ROOT / "tools"))

import wiring  # noqa: E402


def test_nets_sum_their_pieces_and_both_sides():
    print("summing the small line")
    totals = wiring.net_capacitance(CASES / "line.spice")

    # Pieces of one net join, a capacitor between its own pieces is left out, and coupling counts on
    # both nets it joins
    assert totals["d0"] == pytest.approx(2 + 1.5 + 0.5)
    assert totals["d1"] == pytest.approx(3 + 0.5)
    assert totals["xc0_m"] == pytest.approx(4)


def test_groups_by_index():
    table = wiring.groups(wiring.net_capacitance(CASES / "line.spice"))
    print(f"groups: {table}")
    assert table["tap"] == {0: 4.0, 1: 3.5}
    assert table["inner"] == {0: 4.0, 1: 4.5}
    assert table["source_n1"] == {0: 1.0}
    assert table["buffer"] == {}


@pytest.mark.parametrize("case, words", [
    ("bare.spice", "no capacitors"),
    ("garbled.spice", "is not a number"),
    ("short.spice", "unreadable capacitor"),
])
def test_bad_extraction_fails(case, words):
    print(f"reading {case}")
    with pytest.raises(wiring.WiringError, match=words):
        wiring.net_capacitance(CASES / case)


def test_missing_group_fails():
    with pytest.raises(wiring.WiringError, match="no 'inner' nets"):
        wiring.groups({"d0": 1.0})

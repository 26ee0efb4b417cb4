"""vcdl_delay deck on stub lines with known tap edges"""

from pathlib import Path

import pytest

from isadel.size import vcdl
from isadel.spice import SpiceError, run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "vcdl_delay.sp"
SPEC = ROOT / "signoff" / "dllcore.limits.toml"

# Rise and fall cell delays of each stub line, in ps, unequal in both orders
DELAYS = {16: (600.0, 700.0), 15: (650.0, 560.0)}
PORTS = {16: ["in", "vcp", "vcn", "ib", "vdd", "vss"] + [f"ph{k}" for k in range(17)] + ["pd0", "pd16"],
         15: ["in", "vcp", "vcn", "ib", "vdd", "vss", "ph0", "ph15", "pd0", "pd15"]}
EDGE = 50e-12
TOLERANCE_PS = 0.5


def tap_edges(cells, tap, second_rise=True):
    """Edge times of one tap: it rises 1.5 ns + k x 10 ns and falls 6.5 ns + k x 10 ns after IN starts,
    each delayed by the tap's own count of cells"""
    rise, fall = (value * 1e-12 for value in DELAYS[cells])
    edges = [(1.5e-9 + tap * rise, 1), (6.5e-9 + tap * fall, 0)]
    if second_rise:
        edges += [(11.5e-9 + tap * rise, 1), (16.5e-9 + tap * fall, 0)]
    return sorted(edges)


def stub(cells, broken_tap=None):
    """A line whose tap nodes are PWL sources and whose supply draws 100 uA at 1.2 V, IBIAS aside"""
    lines = [f".subckt vcdl{cells} " + " ".join(PORTS[cells]), "Rload vdd vss 12k", "Rbias ib vss 100k"]
    lines += [f"Rout{k} {port} vss 1meg" for k, port in enumerate(PORTS[cells][6:])]
    for tap in range(cells + 1):
        points = ["0 0"]
        level = 0
        for time, new in tap_edges(cells, tap, second_rise=tap != broken_tap):
            points += [f"{time:.6e} {{{level}*vdd}}", f"{time + EDGE:.6e} {{{new}*vdd}}"]
            level = new
        lines.append(f"Vd{tap} d{tap} 0 pwl(" + " ".join(points) + ")")
    lines.append(".ends")
    return lines


def hand(cells):
    """What the deck must print at lc, by hand from the stub's edges"""
    rise, fall = DELAYS[cells]
    high = 5000.0 + cells * (fall - rise)
    return {f"rise{cells}_ps_lc": rise, f"fall{cells}_ps_lc": fall,
            f"high{cells}_ps_lc": high, f"low{cells}_ps_lc": 10000.0 - high}


def lock_files(folder, corners, drop=None):
    """Lock files from the sizing's own writer, with different controls at each corner"""
    params = folder / "params"
    params.mkdir(parents=True, exist_ok=True)
    controls = {}
    for cells in DELAYS:
        rows = [{"corner": corner.name, "vcn_lock": 0.40 + 0.05 * index + 0.001 * cells}
                for index, corner in enumerate(corners)]
        controls.update({(cells, row["corner"]): row["vcn_lock"] for row in rows})
        report = {"cells": cells, "lock_tt": {"vcn": controls[(cells, "tt")], "vcp": 1.2 - controls[(cells, "tt")]},
                  "corners": rows}
        text = vcdl.lock_text(report, corners, "test")
        if drop:
            text = "\n".join(line for line in text.splitlines() if drop not in line) + "\n"
        (params / f"vcdl{cells}.lock.spice").write_text(text)
    return controls


def run_deck(folder, vdd, temp, broken=None):
    text = DECK.read_text().replace("$ROOT", str(folder))
    title, rest = text.split("\n", 1)
    extra = [f".param vdd={vdd}", f".temp {temp}"]
    for cells in DELAYS:
        extra += stub(cells, broken_tap=cells if broken == cells else None)
    deck = "\n".join([title] + extra + [rest])
    # Missing edges are the deck's own to mark, as the bench's may_fail lets it
    output = run(deck, folder / "run", name="vcdl_delay", timeout=300, failed_measures=True)
    figures = {}
    for line in output.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            try:
                figures[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    return output, figures


def matches(printed, expected):
    return abs(printed - expected) <= TOLERANCE_PS


@pytest.fixture(scope="module")
def corners():
    return vcdl.corners(SPEC)


# Every corner of the specification, so that a corner missing from the deck's table fails here
@pytest.mark.parametrize("name", [corner.name for corner in vcdl.corners(SPEC)])
def test_each_corner_runs_at_its_own_lock_controls(tmp_path, corners, name):
    corner = next(corner for corner in corners if corner.name == name)
    controls = lock_files(tmp_path, corners)
    print(f"running the deck at VDD {corner.vdd} V and {corner.temp} C")
    output, figures = run_deck(tmp_path, corner.vdd, corner.temp)
    for cells in DELAYS:
        said = [line for line in output.splitlines() if line.startswith(f"vcdl{cells} at lc: {name} lock controls")]
        print(said)
        assert len(said) == 1
        words = said[0].split()
        assert float(words[words.index("VCN") + 1]) == pytest.approx(controls[(cells, name)], abs=1e-4)
        assert float(words[words.index("VCP") + 1]) == pytest.approx(corner.vdd - controls[(cells, name)], abs=1e-4)
        for figure, value in hand(cells).items():
            print(f"  {figure} printed {figures.get(figure)}, by hand {value}")
            assert matches(figures[figure], value)


def test_phases_and_edges_match_a_hand_calculation(tmp_path, corners):
    lock_files(tmp_path, corners)
    _, figures = run_deck(tmp_path, 1.2, 27)
    for cells in DELAYS:
        rise, fall = DELAYS[cells]
        expected = hand(cells)
        for figure, value in expected.items():
            print(f"{figure}: printed {figures[figure]:.2f}, by hand {value:.2f}")
            assert matches(figures[figure], value)

        # A rise delay taken from the falling edges, or a phase taken the other way round, must fail
        assert not matches(fall, expected[f"rise{cells}_ps_lc"])
        assert not matches(rise, expected[f"fall{cells}_ps_lc"])
        assert not matches(expected[f"low{cells}_ps_lc"], expected[f"high{cells}_ps_lc"])

        # The old points still print their own figures from the same edges
        assert matches(figures[f"tau{cells}_ps_lk"], (rise + fall) / 2)
        assert figures[f"idd{cells}_ua_lk"] == pytest.approx(101.0, rel=1e-3)


def test_supply_and_temperature_of_no_corner_leave_lc_out(tmp_path, corners):
    lock_files(tmp_path, corners)
    output, figures = run_deck(tmp_path, 1.2, -40)
    print([line for line in output.splitlines() if "lc" in line])
    assert "no corner at VDD 1.2 V and -40 C, lc figures left out" in output
    assert not [name for name in figures if name.endswith("_lc")]
    for cells in DELAYS:
        for point in ("c1", "c3", "lk"):
            assert f"tau{cells}_ps_{point}" in figures


def test_missing_edge_at_tap_n_leaves_that_lines_lc_out(tmp_path, corners):
    lock_files(tmp_path, corners)
    output, figures = run_deck(tmp_path, 1.14, 85, broken=15)
    assert "vcdl15 at lc: measures missing, figures left out" in output
    assert not [name for name in figures if name.startswith(("rise15", "fall15", "high15", "low15"))]
    for figure, value in hand(16).items():
        assert matches(figures[figure], value)


def test_lock_file_without_the_corner_fails_the_run(tmp_path, corners):
    lock_files(tmp_path, corners, drop="_lock_ss_hot")
    print("running at ss_hot with no ss_hot controls in the lock files")
    with pytest.raises(SpiceError, match="vcn16_lock_ss_hot"):
        run_deck(tmp_path, 1.14, 85)

    # The figures are left out as well, in case the error were let through
    output = (tmp_path / "run" / "vcdl_delay.out").read_text()
    assert "vcdl16 at lc: no ss_hot lock controls in the lock file, lc figures left out" in output
    assert "_lc = " not in output

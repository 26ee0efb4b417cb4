"""Guard-ring rule tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from isadel.checks import guardring

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "tests" / "cases" / "guardring" / "make_cases.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("make_cases", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder = module.write_all(tmp_path_factory.mktemp("guardring"))
    print(f"\nguardring cases written to {folder}")
    return folder


def run(cases, name, **options):
    result = guardring.check(cases / f"{name}.gds", top=options.pop("top", "top"), **options)
    print(f"\n--- {name} {options}\n{result.report()}")
    return result


def command(*args):
    completed = subprocess.run([sys.executable, "-m", "isadel.checks.guardring", *map(str, args)],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"\n--- guardring {' '.join(map(str, args))} (exit {completed.returncode})\n"
          f"{completed.stdout}{completed.stderr}")
    return completed


# Pass closed rings tied to VSS
@pytest.mark.parametrize("name", [
    "ring", "label_pin", "label_drawing", "stack", "both", "hierarchy", "nested_outer_tied", "nested_inner_tied",
    "near_left", "near_right", "near_bottom", "near_top", "limit_left",
])
def test_pass(cases, name):
    result = run(cases, name)
    assert result.passed and not result.problems
    assert result.cells >= 4


# Fail open, missing or n+ rings
@pytest.mark.parametrize("name", ["gap", "no_ring", "nplus", "hierarchy_gap"])
def test_no_closed_ring(cases, name):
    result = run(cases, name)
    assert not result.passed
    assert result.problems and all("no closed p+ tap ring" in problem for problem in result.problems)
    assert len(result.problems) == result.cells


# Fail rings not tied to VSS
@pytest.mark.parametrize("name", ["vdd", "no_contacts", "stack_open"])
def test_not_connected(cases, name):
    result = run(cases, name)
    assert not result.passed
    assert result.problems and all("not connected to VSS" in problem for problem in result.problems)


# Fail an inner edge just past the limit on each side
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_too_far(cases, side):
    result = run(cases, f"far_{side}")
    assert not result.passed
    assert len(result.problems) == 4
    assert all(f"10.010 um from the cells on the {side} side" in problem for problem in result.problems)


def test_limit_option(cases):
    assert run(cases, "far_left", max_spacing=10.02).passed
    assert not run(cases, "near_left", max_spacing=9.98).passed


def test_outer_ring_too_far(cases):
    result = run(cases, "nested_outer_far")
    assert not result.passed
    assert all("not connected to VSS" in problem for problem in result.problems)


# Fail when one line of two is guarded, in both orders
@pytest.mark.parametrize("name, bare_line", [("first_only", "20.000"), ("second_only", "0.000")])
def test_one_line_guarded(cases, name, bare_line):
    result = run(cases, name)
    assert not result.passed
    assert result.cells == 8
    assert len(result.problems) == 4
    assert all(f", {bare_line})-(" in problem for problem in result.problems)


def test_hierarchy_paths(cases):
    result = run(cases, "hierarchy_gap")
    assert result.cells == 5
    assert all(problem.startswith("top/block/row/dcell at ") for problem in result.problems)


# Fail when there is nothing to check
def test_no_delay_cell(cases):
    result = run(cases, "empty")
    assert not result.passed and "no instance of dcell" in result.problems[0]
    result = run(cases, "ring", cell="nocell")
    assert not result.passed and "no instance of nocell" in result.problems[0]


def test_delay_cell_as_top(cases):
    result = run(cases, "ring", top="dcell")
    assert not result.passed and result.cells == 1
    assert result.problems == [
        "dcell at (0.000, 0.000)-(4.000, 6.000): no closed p+ tap ring (tap AND psdm) encloses it"]


def test_empty_delay_cell(cases):
    result = run(cases, "empty_dcell")
    assert not result.passed
    assert len(result.problems) == 4 and all("delay cell is empty" in problem for problem in result.problems)


def test_crash_fails(cases, monkeypatch):
    def broken(*args):
        raise RuntimeError("extraction broke")
    monkeypatch.setattr(guardring, "vss_taps", broken)
    result = run(cases, "ring")
    assert not result.passed
    assert "extraction broke" in result.problems[0]


# Run the command line
def test_command_pass(cases):
    completed = command(cases / "ring.gds", "--top", "top")
    assert completed.returncode == 0
    assert completed.stdout.splitlines()[-1] == "guardring PASS"


def test_command_fail(cases):
    completed = command(cases / "far_bottom.gds", "--top", "top", "--cell", "dcell", "--max-spacing", "10.0")
    assert completed.returncode == 1
    assert "bottom side" in completed.stdout
    assert completed.stdout.splitlines()[-1] == "guardring FAIL"


@pytest.mark.parametrize("name, message", [
    ("missing", "no GDS file"),
    ("garbled", "cannot read"),
    ("truncated", "cannot read"),
])
def test_bad_input(cases, name, message):
    completed = command(cases / f"{name}.gds", "--top", "top")
    assert completed.returncode != 0
    assert message in completed.stdout
    assert completed.stdout.splitlines()[-1] == "guardring FAIL"


def test_missing_top(cases):
    completed = command(cases / "ring.gds", "--top", "notop")
    assert completed.returncode != 0
    assert "has no cell notop" in completed.stdout
    assert completed.stdout.splitlines()[-1] == "guardring FAIL"

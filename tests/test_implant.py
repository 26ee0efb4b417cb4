"""Implant enclosure rule tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from isadel.checks import implant

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "tests" / "cases" / "implant" / "make_cases.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("make_implant_cases", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder = module.write_all(tmp_path_factory.mktemp("implant"))
    print(f"\nimplant cases written to {folder}")
    return folder


def run(cases, name, **options):
    result = implant.check(cases / f"{name}.gds", top=options.pop("top", "top"), **options)
    print(f"\n--- {name} {options}\n{result.report()}")
    return result


def command(*args):
    completed = subprocess.run([sys.executable, "-m", "isadel.checks.implant", *map(str, args)],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"\n--- implant {' '.join(map(str, args))} (exit {completed.returncode})\n"
          f"{completed.stdout}{completed.stderr}")
    return completed


# Pass an enclosure of exactly 0.125 um and a butting edge
@pytest.mark.parametrize("name", ["good_n", "good_p", "good_ntap", "good_ptap", "butting", "hierarchy_good"])
def test_pass(cases, name):
    result = run(cases, name)
    assert result.passed and not result.problems


# Fail 0.124 um on each side, for each implant, on diffusion and on tap
@pytest.mark.parametrize("side, where", [
    ("left", "(0.000, 0.250)"), ("right", "(1.000, 0.250)"), ("bottom", "(0.500, 0.000)"), ("top", "(0.500, 0.500)"),
])
@pytest.mark.parametrize("kind, rule", [("n", "nsd.5a"), ("p", "psd.5a")])
def test_short_side(cases, side, where, kind, rule):
    result = run(cases, f"short_{kind}_{side}")
    assert not result.passed
    assert len(result.problems) == 1
    assert result.problems[0].startswith(f"top: {rule}: 1 edges")
    assert f"(least 0.124 um) at {where}" in result.problems[0]


@pytest.mark.parametrize("name, rule", [("short_ntap", "nsd.5a"), ("short_ptap", "psd.5a")])
def test_short_tap(cases, name, rule):
    result = run(cases, name)
    assert not result.passed
    assert result.problems[0].startswith(f"top: {rule}: 1 edges")


def test_limit_option(cases):
    assert run(cases, "short_n_right", enclosure=0.124).passed
    assert not run(cases, "good_n", enclosure=0.126).passed


# Fail implants that meet short of a butting edge
def test_near_butting(cases):
    result = run(cases, "near_butting")
    assert not result.passed
    assert [problem.split(":")[1].strip() for problem in result.problems] == ["nsd.5a", "psd.5a"]
    assert all("(least 0.025 um)" in problem for problem in result.problems)


def test_bare_diffusion(cases):
    result = run(cases, "bare")
    assert not result.passed
    assert result.problems == ["top: 1 pieces of diffusion or tap under neither nsdm nor psdm at (0.500, 0.250)"]


# Fail diffusion under both implants, and still measure each enclosure there
def test_both_implants(cases):
    result = run(cases, "both")
    assert not result.passed
    assert result.problems == ["top: 1 pieces of diffusion or tap under both nsdm and psdm at (0.500, 0.250)"]
    result = run(cases, "both_short")
    assert not result.passed
    assert [problem.split(":")[1].strip() for problem in result.problems[1:]] == ["nsd.5a", "psd.5a"]
    assert all("4 edges" in problem and "(least 0.124 um)" in problem for problem in result.problems[1:])


def test_hierarchy_mirrored(cases):
    result = run(cases, "hierarchy_short")
    assert not result.passed
    assert "2 edges" in result.problems[0]
    assert "at (6.000, -0.250), (7.000, 0.250)" in result.problems[0]


# Report the least enclosure whichever device holds it
@pytest.mark.parametrize("name", ["worst_first", "worst_second"])
def test_least_enclosure(cases, name):
    result = run(cases, name)
    assert not result.passed
    assert "2 edges" in result.problems[0] and "(least 0.085 um)" in result.problems[0]


# Fail when there is nothing to check
def test_no_diffusion(cases):
    result = run(cases, "implant_only")
    assert not result.passed
    assert result.problems == ["top holds no diffusion or tap, so nothing is checked"]


def test_crash_fails(cases, monkeypatch):
    def broken(*args):
        raise RuntimeError("enclosure broke")
    monkeypatch.setattr(implant, "short_edges", broken)
    result = run(cases, "good_n")
    assert not result.passed
    assert "enclosure broke" in result.problems[0]


# Run the command line
def test_command_pass(cases):
    completed = command(cases / "good_n.gds", "--top", "top")
    assert completed.returncode == 0
    assert completed.stdout.splitlines()[-1] == "implant PASS"


def test_command_fail(cases):
    completed = command(cases / "short_p_top.gds", "--top", "top")
    assert completed.returncode == 1
    assert "psd.5a" in completed.stdout
    assert completed.stdout.splitlines()[-1] == "implant FAIL"


@pytest.mark.parametrize("name, message", [
    ("missing", "no GDS file"),
    ("garbled", "cannot read"),
    ("truncated", "cannot read"),
])
def test_bad_input(cases, name, message):
    completed = command(cases / f"{name}.gds", "--top", "top")
    assert completed.returncode != 0
    assert message in completed.stdout
    assert completed.stdout.splitlines()[-1] == "implant FAIL"


def test_missing_top(cases):
    completed = command(cases / "good_n.gds", "--top", "notop")
    assert completed.returncode != 0
    assert "has no cell notop" in completed.stdout
    assert completed.stdout.splitlines()[-1] == "implant FAIL"


# Keep the enclosure on a device drawn alone, whose right edge ends no row
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("nf", [1, 3])
def test_device_alone(tmp_path, kind, nf):
    from isadel.layout.primitives import Canvas

    canvas = Canvas()
    drawn = canvas.mos(kind, 0.84, 0.35, nf, tie=True)
    path = tmp_path / "device.gds"
    canvas.layout.write(str(path))
    result = implant.check(path, top=drawn.cell.name)
    print(f"\n--- {drawn.cell.name}\n{result.report()}")
    assert result.passed

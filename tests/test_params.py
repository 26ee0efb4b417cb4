"""Parameter file of the delay lines"""

from pathlib import Path

import pytest

from isadel import params as parameters
from isadel.params import NFET, PFET, ParamError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "params"


def load(name):
    print(f"loading {name}")
    return parameters.load(CASES / name)


def test_valid_file_loads():
    sizes = load("valid.yaml")
    assert sizes["vdd"] == 1.2
    assert sizes["cell"]["starve_p"] == {"kind": PFET, "w": 1.5, "l": 1.1, "nf": 1}
    assert sizes["cell"]["const_n"] == {"kind": NFET, "w": 0.42, "l": 1.2, "nf": 3}
    assert sizes["bias"]["diode_p"]["nf"] == 2
    assert sizes["lines"] == {"vcdl16": {"cells": 16, "dummies": 2}, "vcdl15": {"cells": 15, "dummies": 2}}


def test_project_files_load():
    for cell in ("vcdl16", "vcdl15"):
        sizes = load(ROOT / "params" / f"{cell}.yaml")
        assert set(sizes["lines"]) == {cell}


def test_every_role_has_its_kind():
    sizes = load("valid.yaml")
    for group in ("cell", "buffer", "bias"):
        for role, entry in sizes[group].items():
            assert entry["kind"] == (PFET if role.endswith("_p") else NFET), f"{group}.{role}"


@pytest.mark.parametrize("name, role, key, value", [
    ("pfet_l_at.yaml", "input_p", "l", 0.35),
    ("pfet_l_at.yaml", "const_p", "l", 0.35),
    ("nfet_w_at.yaml", "starve_n", "w", 0.42),
])
def test_limit_exactly_met_loads(name, role, key, value):
    assert load(name)["cell"][role][key] == value


@pytest.mark.parametrize("name, words", [
    ("pfet_l_under.yaml", "cell.input_p: l = 0.349 um is under 0.35 um"),
    ("nfet_l_under.yaml", "cell.input_n: l = 0.149 um is under 0.15 um"),
    ("nfet_w_under.yaml", "cell.starve_n: w = 0.419 um is under 0.42 um"),
    ("vdd_over.yaml", "vdd = 1.96 is outside"),
    ("vdd_under.yaml", "vdd = 0.99 is outside"),
    ("garbled.yaml", "is not valid YAML"),
    ("no_such_file.yaml", "not found"),
])
def test_bad_file_fails(name, words):
    with pytest.raises(ParamError) as error:
        load(name)
    print(f"  {error.value}")
    assert words in str(error.value)


def test_unknown_kit_in_file_fails():
    with pytest.raises(ParamError):
        load("kit_nokit.yaml")


def test_unknown_line_fails():
    sizes = load("valid.yaml")
    with pytest.raises(ParamError, match="unknown cell 'vcdl99'"):
        parameters.line(sizes, "vcdl99")

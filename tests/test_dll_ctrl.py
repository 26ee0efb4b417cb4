"""dll_ctrl charge pump cell"""

import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from isadel import blocks, circuit, kit, spice
from isadel.blocks import dll_ctrl
from isadel.params import ParamError

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "params" / "dll_ctrl.yaml"
PORTS = "UP UPB DN DNB RST_N IBN VCM_IN SUMP SUMN VDD VSS".split()
INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def sizes():
    return yaml.safe_load(PARAMS.read_text())


def write(tmp_path, data, name="case.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data))
    return path


def load(path):
    print(f"loading {path.name}")
    return circuit.load(path, dll_ctrl.ROLES)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    command = [sys.executable, "-m", "isadel.cli", "netlist", "dll_ctrl", "--out", str(out)]
    print("running", " ".join(command[2:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return out / "dll_ctrl.spice"


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            values = dict(field.split("=") for field in fields[6:])
            found[fields[0][1:]] = {"nodes": fields[1:5], "model": fields[5], "w": float(values["W"]),
                                    "l": float(values["L"]), "m": int(values["m"])}
    return found


# Netlist

def test_netlist_has_the_ports_in_order(netlist):
    header = [line for line in netlist.read_text().splitlines() if line.startswith(".subckt")]
    print(header)
    assert header == [".subckt dll_ctrl " + " ".join(PORTS)]


def test_bulks_models_and_limits(netlist):
    for name, device in devices(netlist).items():
        bulk = device["nodes"][3]
        if device["model"].endswith("pfet_01v8_lvt"):
            assert bulk == "VDD" and device["l"] >= 0.35, name
        else:
            assert device["model"].endswith("nfet_01v8_lvt"), name
            assert bulk == "VSS" and device["w"] >= 0.42, name


def test_up_and_down_paths_are_drawn_alike(netlist):
    found = devices(netlist)
    swap = {"UP": "DN", "UPB": "DNB", "SUMP": "SUMN", "SUMN": "SUMP"}
    up = {name: device for name, device in found.items() if "_UP_" in name or name.endswith("_UP")}
    assert len(up) >= 16
    for name, device in up.items():
        twin = found[name.replace("_UP", "_DN")]
        nodes = [swap.get(node, re.sub(r"_UP$", "_DN", node)) for node in device["nodes"]]
        print(name, device["nodes"], twin["nodes"])
        assert twin["nodes"] == nodes and (twin["w"], twin["l"], twin["m"]) == (device["w"], device["l"], device["m"])


def test_every_summing_node_switch_has_its_dummies(netlist):
    found = devices(netlist)
    for name, device in found.items():
        match = re.match(r"(SW_\w+|RST_SUM[PN])_([NP])$", name)
        if match:
            dummy = found[f"{match.group(1)}_D{match.group(2)}"]
            node = device["nodes"][2]
            assert dummy["nodes"][0] == dummy["nodes"][2] == node
            assert dummy["nodes"][1] != device["nodes"][1]
            assert 2 * dummy["w"] * dummy["m"] == device["w"] * device["m"]


# Parameter file

def test_project_file_loads():
    loaded = load(PARAMS)
    assert loaded["values"]["icp"] == pytest.approx(0.5e-6)
    assert set(loaded["devices"]) == set(dll_ctrl.ROLES)


def test_nfet_width_at_the_limit_loads(tmp_path):
    data = sizes()
    data["devices"]["switch_n"]["w"] = 0.42
    assert load(write(tmp_path, data))["devices"]["switch_n"]["w"] == 0.42


@pytest.mark.parametrize("change, words", [
    (lambda data: data["devices"].pop("cm_sink_n"), "devices.cm_sink_n: expected a mapping"),
    (lambda data: data["devices"].update(spare_n={"w": 1, "l": 1, "nf": 1}), "unknown device spare_n"),
    (lambda data: data["devices"]["mirror_n"].update(w=0.41), "w = 0.41 um is under 0.42 um"),
    (lambda data: data["devices"]["switch_p"].update(l=0.34), "l = 0.34 um is under 0.35 um"),
    (lambda data: data.update(kit="nokit"), "kit 'nokit' is not one of"),
])
def test_bad_file_fails(tmp_path, change, words):
    data = sizes()
    change(data)
    with pytest.raises(ParamError) as error:
        load(write(tmp_path, data))
    print(error.value)
    assert words in str(error.value)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("kit: sky130A\ndevices: {mirror_n: {w: 0.42, l: [12\n")
    with pytest.raises(ParamError, match="not valid YAML"):
        load(path)


@pytest.mark.parametrize("role, key, value, words", [
    ("dummy_n", "nf", 2, "must be half of switch_n"),
    ("dummy_p", "l", 0.4, "must be half of switch_p"),
    ("source_n", "l", 12.5, "must equal those of mirror_n"),
    ("cascode_n", "w", 0.5, "must equal those of cascode_ref_n"),
])
def test_block_refuses_broken_ratios(tmp_path, role, key, value, words):
    data = sizes()
    data["devices"][role][key] = value
    with pytest.raises(ParamError) as error:
        blocks.build("dll_ctrl", write(tmp_path, data))
    print(error.value)
    assert words in str(error.value)


# Hand calculation against ngspice

@pytest.fixture(scope="module")
def bench(netlist, tmp_path_factory):
    kit.model_library("sky130A")
    deck = (ROOT / "benches" / "cp.sp").read_text().splitlines()
    head = [deck[0], f".lib {kit.model_library('sky130A')} tt", ".temp 27", ".param vdd=1.2",
            f".include {netlist}"]
    text = "\n".join(head + deck[1:]).replace(".endc", "echo cp-test-done\n.endc", 1)
    print("running benches/cp.sp at tt")
    output = spice.run(text + "\n", tmp_path_factory.mktemp("cp"), timeout=120, init=INIT, marker="cp-test-done")
    return spice.measures(output, ["q_up_p_fc", "q_up_n_fc", "q_dn_p_fc", "q_dn_n_fc", "icp_ua", "idd_ua"])


def test_pump_current_is_the_mirror_ratio_times_ibn(bench):
    data = sizes()
    ratio = data["devices"]["source_n"]["nf"] / data["devices"]["mirror_n"]["nf"]
    expected = 1e6 * ratio * data["values"]["ibn"]
    print(f"icp {bench['icp_ua']:.4f} uA against {expected:.4f} uA")
    assert bench["icp_ua"] == pytest.approx(expected, rel=0.05)


def test_charge_per_pulse_is_icp_times_width(bench):
    expected = bench["icp_ua"] * 1.0
    for name in ("q_up_p_fc", "q_dn_n_fc"):
        print(f"{name} {bench[name]:.4f} fC against {expected:.4f} fC")
        assert bench[name] == pytest.approx(expected, rel=0.05)
    for name in ("q_up_n_fc", "q_dn_p_fc"):
        assert bench[name] == pytest.approx(-expected, rel=0.05)


def test_supply_current_within_budget(bench):
    print(f"idd {bench['idd_ua']:.3f} uA")
    assert 0.5 < bench["idd_ua"] <= 2.5

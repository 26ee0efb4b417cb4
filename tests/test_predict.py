"""Prediction check"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from isadel import predict
from isadel.size.model import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "predict"
CORNERS = [Corner("tt", "tt", 1.2, 27), Corner("ff_cold", "ff", 1.26, -40)]
WIRING = {"inner": 4.364, "tap": 4.756, "buffer": 1.47, "phase": 1.288, "detector": 13.985}


def line_of(report=None):
    netlist = CASES / "vcdl16.spice"
    return predict.Line(16, report or predict.load_report(CASES / "report_vcdl16.json", CORNERS), netlist, netlist)


def meas_output(rise, fall, extra=()):
    """ngspice output of one point, as the decks print it"""
    lines = ["isadel-point lock"]
    lines += [f"r{tap}                  =  {value:.6e}" for tap, value in enumerate(rise)]
    lines += [f"f{tap}                  =  {value:.6e}" for tap, value in enumerate(fall)]
    return "\n".join([*lines, *extra, predict.DONE])


# Limit of 20 %
@pytest.mark.parametrize("simulated, miss", [(120.01, True), (79.99, True), (119.99, False), (80.01, False),
                                             (120.0, False), (80.0, False)])
def test_limit_both_directions(simulated, miss):
    print(f"predicted 100, simulated {simulated}: miss expected {miss}")
    assert predict.compare("x:tt:q:schematic", 100.0, simulated).miss is miss


def test_limit_on_negative_error_text():
    one = predict.compare("vcdl16:tt:slow_end:schematic", 980.0, 456.0, "ps")
    print(one.row())
    assert one.row() == "isadel:predict:vcdl16:tt:slow_end:schematic   predicted 980 ps, simulated 456 ps (-53.5 %)"


@pytest.mark.parametrize("predicted, simulated", [(0.0, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, None)])
def test_compare_refuses_non_numbers(predicted, simulated):
    print(f"compare {predicted!r} with {simulated!r}")
    with pytest.raises(predict.InputError):
        predict.compare("x:tt:q:schematic", predicted, simulated)


# Pending rows
def test_pending_rows_read_only_own_prefix():
    rows = predict.pending_rows(CASES / "pending")
    print("rows:", rows)
    assert set(rows) == {"vcdl16:tt:slow_end:schematic", "vcdl16:*:fast_end:extracted"}


def test_unlisted_miss_fails():
    rows = {"vcdl16:tt:slow_end:schematic": ""}
    found = [predict.compare("vcdl16:tt:slow_end:schematic", 980, 456),
             predict.compare("vcdl16:tt:fast_end:schematic", 145, 300)]
    misses, unlisted, stale, _ = predict.judge(found, rows, [one.item for one in found])
    print("unlisted:", [one.item for one in unlisted])
    assert [one.item for one in misses] == ["vcdl16:tt:slow_end:schematic", "vcdl16:tt:fast_end:schematic"]
    assert [one.item for one in unlisted] == ["vcdl16:tt:fast_end:schematic"]
    assert stale == []


def test_listed_row_without_miss_fails():
    rows = predict.pending_rows(CASES / "pending")
    found = [predict.compare("vcdl16:tt:slow_end:schematic", 980, 456),
             predict.compare("vcdl16:ff_cold:fast_end:extracted", 145, 150)]
    _, unlisted, stale, unjudged = predict.judge(found, rows, [one.item for one in found])
    print("stale:", stale)
    assert unlisted == [] and stale == ["vcdl16:*:fast_end:extracted"] and unjudged == []


def test_row_of_part_not_run_is_not_judged():
    rows = predict.pending_rows(CASES / "pending")
    found = [predict.compare("vcdl16:tt:slow_end:schematic", 980, 456)]
    _, unlisted, stale, unjudged = predict.judge(found, rows, [one.item for one in found])
    print("not judged:", unjudged)
    assert unlisted == [] and stale == [] and unjudged == ["vcdl16:*:fast_end:extracted"]


def test_missing_pending_file_fails(tmp_path):
    print("reading a pending file that does not exist")
    with pytest.raises(predict.InputError):
        predict.pending_rows(tmp_path / "pending")


# Sizing report
def test_report_loads():
    report = predict.load_report(CASES / "report_vcdl16.json", CORNERS)
    print("corners:", list(report["corners"]))
    assert report["corners"]["ff_cold"]["gm_us.const_p"] == 126.0
    assert report["sigma"] == {"rise": 0.020, "fall": 0.019}


def test_report_missing_field_fails():
    print("loading a report without gm_us.starve_p at ff_cold")
    with pytest.raises(predict.InputError, match="corners.1.gm_us.starve_p"):
        predict.load_report(CASES / "report_no_gm.json", CORNERS)


def test_report_garbled_fails():
    print("loading a cut-off report")
    with pytest.raises(predict.InputError, match="not valid JSON"):
        predict.load_report(CASES / "report_garbled.json", CORNERS)


def test_report_missing_corner_fails():
    print("loading a report against a corner that it lacks")
    with pytest.raises(predict.InputError, match="ss_hot"):
        predict.load_report(CASES / "report_vcdl16.json", [*CORNERS, Corner("ss_hot", "ss", 1.14, 85)])


# Figures of signoff run
def test_extracted_figures_read():
    line = line_of()
    predict.read_extracted(CASES / "signoff_ok", [line], CORNERS)
    print("tt:", line.extracted["tt"])
    assert line.extracted["tt"] == {"slow": 1010.5, "fast": 150.2, "ttlock": 640.1, "supply": 95.3}


def test_extracted_figure_missing_fails():
    print("reading a run log without idd16_ua_lk")
    with pytest.raises(predict.InputError, match="idd16_ua_lk"):
        predict.read_extracted(CASES / "signoff_missing", [line_of()], CORNERS)


def test_extracted_figure_garbled_fails():
    print("reading a run log with a garbled tau16_ps_c1")
    with pytest.raises(predict.InputError, match="garbled"):
        predict.read_extracted(CASES / "signoff_garbled", [line_of()], CORNERS)


def test_extracted_without_report_fails(tmp_path):
    print("reading a signoff folder without report.json")
    with pytest.raises(predict.InputError, match="report.json"):
        predict.read_extracted(tmp_path, [line_of()], CORNERS)


# Simulator output
def test_garbled_simulator_line_fails():
    text = (CASES / "ngspice_garbled.out").read_text()
    print("reading r0 to r2 from an output with '1.98-09'")
    with pytest.raises(predict.InputError, match="garbled"):
        predict.values(text, ["r0", "r1", "r2"], "ngspice_garbled.out")


def test_value_printed_twice_with_two_values_fails():
    print("reading a value printed twice")
    with pytest.raises(predict.InputError, match="twice"):
        predict.values("a = 1\na = 2\n", ["a"], "output")


def test_missing_edge_fails():
    rise = [1e-9 + 0.6e-9 * tap for tap in range(17)]
    fall = [6e-9 + 0.6e-9 * tap for tap in range(17)]
    text = meas_output(rise, fall).replace("f16 ", "x16 ")
    point = predict.Point("lock", 0.6, 0.6, 30e-9)
    print("reading a point without the falling edge at tap 16")
    with pytest.raises(predict.InputError, match="f16"):
        predict.point_figures(predict.blocks(text, "out")[(None, "lock")], point, 16, 1.2, "out")


def test_point_figures_and_current_window():
    rise = [1e-9 + 0.6e-9 * tap for tap in range(17)]
    fall = [6e-9 + 0.7e-9 * tap for tap in range(17)]
    point = predict.Point("lock", 0.6, 0.6, 22e-9, True)
    window = (f"window = {rise[-1]:.6e}", "charge = -1.0e-12 from= 1e-8 to= 2e-8")
    found = predict.point_figures(predict.blocks(meas_output(rise, fall, window), "out")[(None, "lock")],
                                  point, 16, 1.2, "out")
    print(f"rise {found['rise']:.3e}, fall {found['fall']:.3e}, supply {found['supply']:.3e}")
    assert found["rise"] == pytest.approx(0.6e-9) and found["fall"] == pytest.approx(0.7e-9)
    assert found["supply"] == pytest.approx(100e-6)

    # A window that runs past the end of the run fails
    short = predict.Point("lock", 0.6, 0.6, 18e-9, True)
    with pytest.raises(predict.InputError, match="ends after the run"):
        predict.point_figures(predict.blocks(meas_output(rise, fall, window), "out")[(None, "lock")],
                              short, 16, 1.2, "out")


# Monte Carlo probe report
def test_probe_of_another_netlist_fails(tmp_path):
    line = line_of()
    probe = {"netlist_sha1": predict.digest(line.netlist), "samples": 30, "wiring_ff": dict(WIRING),
             "sigma": {"rise": 0.02, "fall": 0.017}, "slow_end": {"relative_sigma": 0.0085}}
    path = tmp_path / "probe_vcdl16.json"
    path.write_text(json.dumps(probe))
    predict.read_probe(path, line)
    print("probe read:", line.montecarlo)
    assert line.montecarlo["fall"] == 0.017

    # A probe of an older netlist is refused
    probe["netlist_sha1"] = "0" * 40
    path.write_text(json.dumps(probe))
    with pytest.raises(predict.InputError, match="another netlist"):
        predict.read_probe(path, line)

    # So is a probe run with other wiring, or without any
    probe["netlist_sha1"] = predict.digest(line.netlist)
    probe["wiring_ff"]["tap"] = 5.682
    path.write_text(json.dumps(probe))
    with pytest.raises(predict.InputError, match="other wiring"):
        predict.read_probe(path, line)
    del probe["wiring_ff"]
    path.write_text(json.dumps(probe))
    with pytest.raises(predict.InputError, match="wiring_ff is missing"):
        predict.read_probe(path, line)


def test_probe_missing_sigma_fails(tmp_path):
    line = line_of()
    path = tmp_path / "probe_vcdl16.json"
    path.write_text(json.dumps({"netlist_sha1": predict.digest(line.netlist), "samples": 30, "wiring_ff": WIRING,
                                "sigma": {"rise": 0.02}, "slow_end": {"relative_sigma": 0.0085}}))
    print("reading a probe report without the falling sigma")
    with pytest.raises(predict.InputError, match="sigma.fall"):
        predict.read_probe(path, line)


# Testbench wiring
def test_ports_from_netlist_and_unknown_port(tmp_path):
    netlist = tmp_path / "vcdl15.spice"
    netlist.write_text(".subckt vcdl15 IN VCP VCN IBIAS VDD VSS TAP0 TAP15 PD0 PD15\n.ends vcdl15\n")
    ports = predict.structure(netlist, 15).ports
    nodes, loads = predict.port_nodes(ports, 15, 0.0)
    print("nodes:", nodes, "loads:", loads)
    assert nodes == ["in", "vcp", "vcn", "ibias", "vdd", "0", "tap0", "tap15", "pd0", "pd15"]
    assert loads == ["Cpd0 pd0 0 2e-15", "Cpd15 pd15 0 2e-15"]
    with pytest.raises(predict.InputError, match="VB"):
        predict.port_nodes([*ports, "VB"], 15, 0.0)


def test_table_says_extracted_not_run():
    line = line_of()
    line.comparisons = [predict.compare("vcdl16:tt:slow_end:schematic", 980, 456, "ps")]
    text = predict.markdown(line, CORNERS, "isadel predict --schematic-only", False, line.comparisons)
    print(text)
    assert "extracted part was not run" in text and "| not run | not run |" in text
    assert "isadel:predict:vcdl16:tt:slow_end:schematic" in text


# Wiring on the line's nets
def wire_lines(deck):
    return sorted(line for line in deck.splitlines() if line.startswith("Cw"))


def case_deck(netlist=CASES / "vcdl2.spice", wiring=WIRING):
    point = predict.Point("lock", 0.6, 0.6, predict.timing(2, True), True)
    return predict.line_deck(netlist, 2, "tt", CORNERS[0], [point], wiring)


def test_wiring_lands_on_line_nets():
    found = wire_lines(case_deck())
    print("\n".join(found))
    assert found == sorted([
        "Cwm_0 x1.xc0.m 0 4.364e-15", "Cwm_1 x1.xc1.m 0 4.364e-15", "Cwm_2 x1.xc2.m 0 4.364e-15",
        "Cwm_3 x1.xc3.m 0 4.364e-15",
        "Cwd_0 x1.d0 0 4.756e-15", "Cwd_1 x1.d1 0 4.756e-15", "Cwd_2 x1.d2 0 4.756e-15", "Cwd_3 x1.d3 0 2.378e-15",
        "Cwx_0 x1.xb0.x 0 1.47e-15", "Cwx_1 x1.xb1.x 0 1.47e-15", "Cwx_2 x1.xb2.x 0 1.47e-15",
        "Cwtap0 tap0 0 1.288e-15", "Cwtap1 tap1 0 1.288e-15", "Cwtap2 tap2 0 1.288e-15",
        "Cwpd0 pd0 0 1.3985e-14", "Cwpd2 pd2 0 1.3985e-14"])


def test_source_wiring_lands_on_every_cell():
    wiring = {**WIRING, "source_n1": 4.855, "source_n2": 4.766, "source_p1": 5.1, "source_p2": 5.0}
    found = [line for line in wire_lines(case_deck(wiring=wiring)) if line.startswith("Cws")]
    print("\n".join(found))
    assert len(found) == 4 * 4
    assert "Cwsn1_0 x1.xc0.sn1 0 4.855e-15" in found and "Cwsp2_3 x1.xc3.sp2 0 5e-15" in found


def test_source_wiring_on_cell_without_the_node_fails(tmp_path):
    wiring = {**WIRING, "source_n1": 4.855, "source_n2": 4.766, "source_p1": 5.1, "source_p2": 5.0}
    netlist = tmp_path / "vcdl2.spice"
    netlist.write_text(rename((CASES / "vcdl2.spice").read_text(), "vcdl2_dcell", "SP2", "S2"))
    print("placing source wiring on a cell whose node SP2 is named S2")
    with pytest.raises(predict.InputError, match="no inner node SP2"):
        case_deck(netlist, wiring)


def test_report_wiring_read():
    report = predict.load_report(CASES / "report_vcdl16.json", CORNERS)
    print("wiring:", report["wiring"])
    assert report["wiring"] == WIRING


@pytest.mark.parametrize("case, message", [("report_no_wiring.json", "wiring_ff is missing"),
                                           ("report_wiring_garbled.json", "wiring_ff.tap is '4.756 fF'")])
def test_report_wiring_missing_or_garbled_fails(case, message):
    print("loading", case)
    with pytest.raises(predict.InputError, match=message):
        predict.load_report(CASES / case, CORNERS)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["wiring_ff"].pop("detector"), "wiring_ff.detector is missing"),
    (lambda data: data["wiring_ff"].update(buffer=-1.47), "wiring_ff.buffer is negative"),
    (lambda data: data["wiring_ff"].update(last=1.0), "net last"),
    (lambda data: data["wiring_ff"].update(inner=None), "wiring_ff.inner is missing"),
    (lambda data: data["wiring_ff"].update(phase=True), "wiring_ff.phase is True"),
    (lambda data: data.update(wiring_ff=[4.364, 4.756]), "not a table of nets"),
    (lambda data: data["wiring_ff"].update(source_n1=4.855, source_p1=5.1), "but not source_n2, source_p2"),
])
def test_report_wiring_refusals(tmp_path, change, message):
    data = json.loads((CASES / "report_vcdl16.json").read_text())
    change(data)
    path = tmp_path / "size_vcdl16.json"
    path.write_text(json.dumps(data))
    print("wiring_ff:", data["wiring_ff"])
    with pytest.raises(predict.InputError, match=message):
        predict.load_report(path, CORNERS)


def rename(text, subckt, old, new):
    """The netlist with one node renamed inside one subcircuit"""
    head = text.index(f".subckt {subckt} ")
    tail = text.index(f".ends {subckt}", head)
    return text[:head] + re.sub(rf"\b{old}\b", new, text[head:tail]) + text[tail:]


@pytest.mark.parametrize("change, message", [
    (lambda text: rename(text, "vcdl2_dcell", "M", "MID"), "vcdl2_dcell has no inner node M"),
    (lambda text: rename(text, "vcdl2_tapbuf_phase", "X", "XI"), "vcdl2_tapbuf_phase has no inner node X"),
    (lambda text: text.replace("Xc3 D2 D3 VCP VCN VBP IBIAS VDD VSS vcdl2_dcell\n", ""), "not Xc0 to Xc3"),
    (lambda text: text.replace("Xb1 D1 TAP1", "Xb1 D2 TAP1"), "Xb1 does not sit on D1"),
    (lambda text: text.replace("Xc1 D0 D1", "Xc1 D0 D9"), "Xc1 does not drive D1"),
    (lambda text: text.replace("vcdl2_dcell\nXc2", "dcell\nXc2"), "dcell is instantiated"),
])
def test_wiring_refuses_netlist_without_its_nets(tmp_path, change, message):
    text = (CASES / "vcdl2.spice").read_text()
    garbled = change(text)
    assert garbled != text
    netlist = tmp_path / "vcdl2.spice"
    netlist.write_text(garbled)
    print(f"expecting '{message}'")
    with pytest.raises(predict.InputError, match=message):
        case_deck(netlist)


@pytest.mark.parametrize("cells, counts", [(16, {"m": 18, "d": 18, "x": 17, "tap": 17, "pd": 2}),
                                           (15, {"m": 17, "d": 17, "x": 2, "tap": 2, "pd": 2})])
def test_wiring_on_committed_netlists(cells, counts):
    netlist = ROOT / "netlists" / f"vcdl{cells}.spice"
    point = predict.Point("lock", 0.6, 0.6, predict.timing(cells, True), True)
    found = wire_lines(predict.line_deck(netlist, cells, "tt", CORNERS[0], [point], WIRING))
    kinds = {}
    for line in found:
        kind = next(kind for kind in ("tap", "pd", "m", "d", "x") if line[2:].startswith(kind))
        kinds[kind] = kinds.get(kind, 0) + 1
    print(f"vcdl{cells}:", kinds)
    assert kinds == counts


def test_lone_devices_stay_off_the_line_supply():
    lone = predict.lone_devices(CASES / "vcdl2.spice", 2, 1.2, 0.5, 0.65, 0.6, 0.6)
    print("\n".join(lone["lines"]))
    assert not any("vdd" in line.lower().split() for line in lone["lines"])
    assert "Vlone vlone 0 1.2" in lone["lines"]


# One small ngspice run: the lone devices of the committed netlist at tt
def test_lone_device_gm_runs(tmp_path):
    netlist = ROOT / "netlists" / "vcdl16.spice"
    lone = predict.lone_devices(netlist, 16, 1.2, 0.5, 0.65, 0.6, 0.6)
    deck = "\n".join(["* lone devices", f'.lib "{predict.kit.model_library("sky130A")}" tt', ".temp 27",
                      "Vdd vdd 0 1.2", *lone["lines"], ".control", "op",
                      *[f"let gm_{role} = {probe}" for role, probe in lone["probes"].items()],
                      "print " + " ".join(f"gm_{role}" for role in lone["probes"]), f"echo {predict.DONE}",
                      ".endc", ".end", ""])
    print("running ngspice on the four lone devices")
    output = predict.run(deck, tmp_path, "lone", timeout=120, init=predict.INIT, marker=predict.DONE)
    found = predict.values(output, [f"gm_{role}" for role in predict.LONE], "lone")
    print({name: f"{value * 1e6:.1f} uS" for name, value in found.items()})
    assert all(10e-6 < value < 1e-3 for value in found.values())


def test_command_line_help():
    print("isadel predict --help")
    done = subprocess.run([sys.executable, "-m", "isadel.cli", "predict", "--help"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "--schematic-only" in done.stdout

"""Tables, lookup and Pelgrom fit against direct ngspice runs"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from isadel import kit, lookup, lut, mismatch, raw

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = kit.model_library("sky130A")
MODELS = {"nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt", "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt"}
SMALL = ["--corners", "tt", "--temps", "27", "--lengths", "0.35", "0.5", "0.75", "--widths", "1", "2"]


def cli(*args, env=None):
    command = [sys.executable, "-m", "isadel.cli", "lut", *map(str, args)]
    print("running", " ".join(command[2:]))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900, env=env)


def ngspice(folder, text):
    """A direct run, written here apart from the tool's own decks"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "direct.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def printed(output, name):
    return [float(value) for value in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)]


@pytest.fixture(scope="session")
def table(tmp_path_factory):
    out = tmp_path_factory.mktemp("lut") / "lut"
    done = cli(*SMALL, "--samples", 60, "--out", out)
    print(done.stdout[-1500:])
    assert done.returncode == 0, done.stderr
    return out


# Table against a direct operating point
def direct_op(tmp_path, device, w, l, vgs, vds):
    sign = 1 if device.startswith("n") else -1
    model = MODELS[device]
    output = ngspice(tmp_path / device, "\n".join([
        "* direct operating point", f'.lib "{LIBRARY}" tt', ".temp 27",
        f"vg g 0 {sign * vgs}", f"vd d 0 {sign * vds}",
        f"X1 d g 0 0 {model} W={w} L={l}",
        ".control", "op",
        f"print @m.x1.m{model}[gm] @m.x1.m{model}[id] @m.x1.m{model}[cgg]",
        ".endc", ".end", ""]))
    gm, current, cgg = (printed(output, f"@m.x1.m{model}[{q}]")[0] for q in ("gm", "id", "cgg"))
    return abs(gm / current), cgg


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("point, tolerance", [((1.0, 0.5, 0.6, 0.6), 0.01), ((1.5, 0.6, 0.61, 0.55), 0.05)],
                         ids=["on-grid", "between-grid"])
def test_table_matches_direct_op(table, tmp_path, device, point, tolerance):
    w, l, vgs, vds = point
    gm_id, cgg = direct_op(tmp_path, device, w, l, vgs, vds)
    data = lookup.Table.load(table, device)
    got = data.at("gm_id", l, w, vgs, vds), data.at("cgg", l, w, vgs, vds)
    print(f"{device} W/L {w}/{l} VGS {vgs} VDS {vds}: gm/ID {got[0]:.3f} against {gm_id:.3f} /V, "
          f"Cgg {got[1] * 1e15:.4f} against {cgg * 1e15:.4f} fF")
    assert got[0] == pytest.approx(gm_id, rel=tolerance)
    assert got[1] == pytest.approx(cgg, rel=tolerance)


def test_devices_are_not_swapped(table):
    # The lvt PMOS has the lower threshold, so at 0.6 V it sits deeper in strong inversion
    nfet, pfet = (lookup.Table.load(table, device) for device in MODELS)
    assert nfet.at("vth", 0.5, 1.0, 0.6, 0.6) > pfet.at("vth", 0.5, 1.0, 0.6, 0.6) + 0.1
    assert nfet.at("gm_id", 0.5, 1.0, 0.6, 0.6) > 1.5 * pfet.at("gm_id", 0.5, 1.0, 0.6, 0.6)


def test_derived_quantities(table):
    data = lookup.Table.load(table, "nfet_01v8_lvt")
    gm, current, gds, cgg = (data.at(q, 0.5, 2.0, 0.7, 0.6) for q in ("gm", "id", "gds", "cgg"))
    assert data.at("gm_id", 0.5, 2.0, 0.7, 0.6) == pytest.approx(gm / current, rel=1e-6)
    assert data.at("ft", 0.5, 2.0, 0.7, 0.6) == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-6)
    assert data.at("gain", 0.5, 2.0, 0.7, 0.6) == pytest.approx(gm / gds, rel=1e-6)
    assert data.at("jd", 0.5, 2.0, 0.7, 0.6) == pytest.approx(current / 2.0, rel=1e-6)


def test_gm_id_lookup_inverts(table):
    data = lookup.Table.load(table, "nfet_01v8_lvt")
    vgs = data.vgs_for(12.0, 0.5, 1.0, 0.6)
    print(f"gm/ID 12 /V at VGS = {vgs:.4f} V")
    assert data.at("gm_id", 0.5, 1.0, vgs, 0.6) == pytest.approx(12.0, rel=0.02)
    width = data.width_for(12.0, 0.5, 8e-6, 0.6)
    print(f"8 uA at gm/ID 12 /V needs W = {width:.3f} um")
    assert data.lookup("jd", 12.0, 0.5, 0.6, w=width) * width == pytest.approx(8e-6, rel=0.01)


def test_stronger_inversion_needs_less_width(table):
    data = lookup.Table.load(table, "pfet_01v8_lvt")
    assert data.width_for(8.0, 0.5, 5e-6, 0.6) < data.width_for(14.0, 0.5, 5e-6, 0.6)


def test_junction_per_area_and_perimeter(table):
    # The kit's cj and cjsw at zero bias are in the fF/um^2 and tenths of fF/um range
    for device in MODELS:
        cap = lookup.Table.load(table, device).junction(0.0)
        print(device, {name: f"{value * 1e15:.4f} fF" for name, value in cap.items()})
        assert 0.3e-15 < cap["area"] < 3e-15
        assert 0.01e-15 < cap["perimeter"] < 0.5e-15
        reverse = lookup.Table.load(table, device).junction(1.2)
        assert reverse["area"] < cap["area"]


@pytest.mark.parametrize("call", [
    lambda data: data.at("gm_id", 0.2, 1.0, 0.6, 0.6),
    lambda data: data.at("gm_id", 0.5, 1.0, 0.6, 1.5),
    lambda data: data.at("nothing", 0.5, 1.0, 0.6, 0.6),
    lambda data: data.vgs_for(60.0, 0.5, 1.0, 0.6),
], ids=["length-outside", "vds-outside", "unknown-quantity", "gm-id-unreachable"])
def test_lookup_refuses(table, call):
    with pytest.raises(lookup.LookupError):
        call(lookup.Table.load(table, "nfet_01v8_lvt"))


def test_missing_and_garbled_table(table, tmp_path):
    with pytest.raises(lookup.LookupError, match="not found"):
        lookup.Table.load(tmp_path, "nfet_01v8_lvt")
    bad = tmp_path / "nfet_01v8_lvt" / "tt_27C.npz"
    bad.parent.mkdir()
    bad.write_bytes(b"not a table")
    with pytest.raises(lookup.LookupError, match="unreadable"):
        lookup.Table(bad)
    with pytest.raises(lookup.LookupError):
        lookup.pelgrom(tmp_path)


def test_index_names_the_runs(table):
    index = json.loads((table / "index.json").read_text())
    assert index["kit"] == "sky130A" and index["vdd"] == 1.2
    assert set(index["thread_seconds"]) >= {"nfet_01v8_lvt_tt_27C", "pfet_01v8_lvt_tt_27C"}


# Pelgrom coefficients
def direct_sigma(tmp_path, device, w, l, seeds):
    sign = 1 if device.startswith("n") else -1
    model = MODELS[device]
    lines = ["* direct mismatch run", f'.lib "{LIBRARY}" tt_mm', ".temp 27",
             f"vg g 0 {sign * 0.6}", f"vd d 0 {sign * 0.05}", f"X1 d g 0 0 {model} W={w} L={l}", ".control"]
    for seed in seeds:
        lines += [f"setseed {seed}", "reset", "op", f"print @m.x1.m{model}[vth]"]
    output = ngspice(tmp_path / f"mc_{device}", "\n".join(lines + [".endc", ".end", ""]))
    values = printed(output, f"@m.x1.m{model}[vth]")
    assert len(values) == len(seeds)
    return float(np.std(values, ddof=1))


@pytest.mark.parametrize("device, w, l", [("nfet_01v8_lvt", 0.42, 0.15), ("pfet_01v8_lvt", 0.42, 0.35)])
def test_pelgrom_against_direct_run(table, tmp_path, device, w, l):
    # 60 other seeds give an independent sigma; two estimates of 60 and 240 draws differ by about 10 % (1 sigma)
    fit = lookup.pelgrom(table)[device]
    predicted = fit["a_vt_mv_um"] / math.sqrt(w * l)
    measured = 1e3 * direct_sigma(tmp_path, device, w, l, range(1, 61))
    print(f"{device} {w}/{l} um: sigma Vth {predicted:.2f} mV from A_VT = {fit['a_vt_mv_um']:.2f} mV um, "
          f"{measured:.2f} mV in a direct 60-sample run")
    assert predicted == pytest.approx(measured, rel=0.25)


def test_pelgrom_against_model_card(table):
    # The kit scales one Vth draw by sw_mm_vth0 / sqrt(W L) (W and L in um), so A_VT is that coefficient
    text = (LIBRARY.parent / "continuous" / "models_global.spice").read_text()
    fit = lookup.pelgrom(table)
    for device, model in MODELS.items():
        card = 1e3 * float(re.search(rf"sw_mm_vth0_{model}\s*=\s*(\S+)", text).group(1))
        print(f"{device}: A_VT {fit[device]['a_vt_mv_um']:.3f} fitted, {card:.3f} mV um on the model card")
        assert fit[device]["a_vt_mv_um"] == pytest.approx(card, rel=0.15)


def test_multiplier_needs_mult(tmp_path):
    # m copies share one draw, sized for one copy unless mult says how many there are
    model = MODELS["nfet_01v8_lvt"]
    lines = ["* m against mult", f'.lib "{LIBRARY}" tt_mm', ".temp 27", "vg g 0 0.6", "vd d 0 0.05",
             f"X1 d g 0 0 {model} W=1 L=1 m=4", f"X2 d g 0 0 {model} W=1 L=1 m=4 mult=4", ".control"]
    for seed in range(1, 61):
        lines += [f"setseed {seed}", "reset", "op", f"print @m.x1.m{model}[vth] @m.x2.m{model}[vth]"]
    output = ngspice(tmp_path / "mult", "\n".join(lines + [".endc", ".end", ""]))
    alone, counted = (np.std(printed(output, f"@m.x{index}.m{model}[vth]"), ddof=1) for index in (1, 2))
    print(f"sigma Vth of 4 x 1/1 um: {1e3 * alone:.2f} mV with m alone, {1e3 * counted:.2f} mV with mult = 4")
    assert 1.5 < alone / counted < 2.6


def test_pelgrom_fit_recovers_known_sigma():
    # Draws with exactly 6 mV um for Vth and 1 %um for beta over two areas
    rng = np.random.default_rng(7)
    draws = {}
    geometries = mismatch.GEOMETRIES["nfet_01v8_lvt"]
    for first in (0, 200):
        batch = mismatch.Batch("nfet_01v8_lvt", first, 200, 1.2)
        values = {}
        for seed in batch.seeds:
            row = []
            for w, l in geometries:
                scale = 1 / math.sqrt(w * l)
                row.append((0.5 + 6e-3 * scale * rng.standard_normal(), 1e-5 * (1 + 0.01 * scale * rng.standard_normal())))
            values[seed] = np.array(row)
        draws[batch] = values
    fit = mismatch.fit(draws)["nfet_01v8_lvt"]
    assert fit["samples"] == 400
    assert fit["a_vt_mv_um"] == pytest.approx(6.0, rel=0.05)
    assert fit["a_beta_pct_um"] == pytest.approx(1.0, rel=0.05)


def test_mismatch_parse_refuses_gaps():
    batch = mismatch.Batch("nfet_01v8_lvt", 5, 2, 1.2)
    model = MODELS["nfet_01v8_lvt"]
    good = "\n".join(f"isadel-sample {seed}\n" + "\n".join(
        f"@m.x{index}.m{model}[{q}] = 1.0e-01" for index in range(4) for q in ("vth", "gm")) for seed in (5, 6))
    assert set(mismatch.parse(batch, good)) == {5, 6}
    with pytest.raises(lut.LutError, match="seed 6"):
        mismatch.parse(batch, good.split("isadel-sample 6")[0])
    with pytest.raises(lut.LutError, match="unreadable"):
        mismatch.parse(batch, good.replace("1.0e-01", "1.0e-0x", 1))


# Bad input
@pytest.mark.parametrize("args, message", [
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--dev", "nfet_01v8_lvt", "nodevice"], "unknown device 'nodevice'"),
    (["--dev", "pfet_01v8_lvt", "--lengths", "0.34", "0.5"], "under its minimum of 0.35"),
    (["--dev", "nfet_01v8_lvt", "--lengths", "0.149"], "under its minimum of 0.15"),
    (["--widths", "0.41"], "under 0.42"),
    (["--vdd", "1.96"], "outside the rating"),
    (["--vdd", "0.99"], "outside the rating"),
    (["--corners", "sf"], "unknown corner"),
    (["--samples", "1"], "at least 2 samples"),
], ids=["nokit", "device", "pfet-length", "nfet-length", "width", "vdd-over", "vdd-under", "corner", "samples"])
def test_bad_input_fails_without_table(tmp_path, args, message):
    out = tmp_path / "lut"
    done = cli(*args, "--out", out)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists() and not out.with_name("lut.partial").exists()


def test_limits_are_accepted():
    lut.check("sky130A", ["pfet_01v8_lvt"], 1.95, lengths=[0.35], widths=[0.42])
    lut.check("sky130A", ["nfet_01v8_lvt"], 1.0, lengths=[0.15])


@pytest.mark.parametrize("root", ["", "empty"], ids=["unset", "missing-kit"])
def test_missing_kit(tmp_path, root):
    env = dict(os.environ, PDK_ROOT=str(tmp_path) if root else "")
    done = cli("--out", tmp_path / "lut", env=env)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr or "is not installed" in done.stderr
    assert not (tmp_path / "lut").exists()


FAKE = {
    "fails": "#!/bin/sh\necho 'Error: a fault'\nexit 1\n",
    "silent": "#!/bin/sh\nexit 0\n",
    "no-raw": "#!/bin/sh\necho isadel-lut-done\nexit 0\n",
    "cut-short": "#!/bin/sh\necho 'Circuit: *'\nexit 0\n",
}


@pytest.mark.parametrize("behaviour", list(FAKE))
def test_broken_ngspice_fails_without_table(tmp_path, behaviour):
    # A stand-in ngspice on PATH, ahead of the real one
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE[behaviour])
    fake.chmod(0o755)
    out = tmp_path / "lut"
    out.mkdir()
    (out / "old.txt").write_text("an earlier table")
    env = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    done = cli(*SMALL, "--samples", 2, "--out", out, env=env)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "isadel lut:" in done.stderr and "Traceback" not in done.stderr
    assert (out / "old.txt").exists() and not out.with_name("lut.partial").exists()


def test_raw_reader_refuses_garbled(tmp_path):
    path = tmp_path / "cut.raw"
    header = ("Title: t\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
              "Variables:\n\t0\tv(v-sweep)\tvoltage\n\t1\tx\tcurrent\nBinary:\n")
    body = np.arange(6, dtype="<f8").tobytes()
    path.write_bytes(header.encode() + body)
    assert raw.read(path)[0]["x"].tolist() == [1.0, 3.0, 5.0]
    path.write_bytes(header.encode() + body[:-8])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(path)
    path.write_bytes(b"Title: t\nNo. Points: 3\n")
    with pytest.raises(raw.RawError, match="no binary section"):
        raw.read(path)
    with pytest.raises(raw.RawError, match="not found"):
        raw.read(tmp_path / "none.raw")

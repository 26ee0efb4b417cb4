"""Serial run of the table benchmark against the tool's own sweep"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from isadel import kit, lut, raw

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import lut_benchmark  # noqa: E402

LIBRARY = kit.model_library("sky130A")
DEVICE = "nfet_01v8_lvt"
PROBE = "@m.x17.msky130_fd_pr__nfet_01v8_lvt[id]"


def serial_sweeps(folder, jobs):
    folder.mkdir()
    (folder / ".spiceinit").write_text(lut.SPICEINIT)
    (folder / "serial.sp").write_text(lut_benchmark.serial_deck(jobs, LIBRARY, 1.2, folder))
    print("running one serial ngspice process over", ", ".join(job.name for job in jobs))
    done = subprocess.run(["ngspice", "-b", "serial.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0 and "isadel-serial-done" in done.stdout, done.stdout[-2000:]
    return folder


def current(path, probe):
    vectors = raw.read(path)[-1]
    return next(value for name, value in vectors.items() if probe in name)


def test_serial_run_covers_the_same_grid(tmp_path):
    jobs = [lut.Job(DEVICE, "tt", 27), lut.Job(DEVICE, "tt", -40)]
    serial = serial_sweeps(tmp_path / "serial", jobs)
    assert len(list(serial.glob("*_sweep*.raw"))) == len(jobs) * len(lut.VSB)

    # The tool's own sweep of the cold job, W = 1 um and L = 0.5 um
    grid = lut.axes(DEVICE, 1.2)
    arrays, _ = lut.build_one(jobs[1], LIBRARY, grid, tmp_path / "tool", 600)
    tool = arrays["id"][4, 1]
    for position in range(len(lut.VSB)):
        cold = current(serial / f"tt_-40C_0_sweep{position}.raw", PROBE.replace("@m.x", "@m.x0"))
        warm = current(serial / f"tt_27C_0_sweep{position}.raw", PROBE.replace("@m.x", "@m.x0"))
        cold = cold.reshape(len(grid["vgs"]), len(grid["vds"]))
        print(f"VSB {lut.VSB[position]} V: ID at VGS = VDS = 0.6 V, {1e6 * cold[24, 12]:.4f} uA serial, "
              f"{1e6 * tool[position, 24, 12]:.4f} uA from isadel lut")
        assert np.allclose(cold, tool[position], rtol=1e-5, atol=1e-15)
        assert not np.allclose(warm.reshape(cold.shape), cold, rtol=1e-2)


def test_renamed_lines_stay_apart():
    assert lut_benchmark.renamed("X3 d g 0 b model W=1 L=1", 1) == "X13 d_1 g_1 0 b_1 model W=1 L=1"
    assert lut_benchmark.renamed("dc vd 0 1.3 0.05 vg 0 1.3 0.025", 0) == "dc vd_0 0 1.3 0.05 vg_0 0 1.3 0.025"
    assert lut_benchmark.renamed("save @m.x2.mmodel[gm]", 1) == "save @m.x12.mmodel[gm]"

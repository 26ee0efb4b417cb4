#!/usr/bin/env python3
"""isadel lut against one serial ngspice run"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isadel import kit, lut  # noqa: E402


def renamed(line, tag):
    """A line of a lut deck with its sources, nodes and devices made unique to one device"""
    words = line.split()
    if line.startswith("X"):
        words[0] = f"X{tag}{words[0][1:]}"
        words[1:5] = [f"{node}_{tag}" if node != "0" else node for node in words[1:5]]
    elif line.startswith(("vg ", "vd ", "vb ")):
        words[0:2] = [f"{words[0]}_{tag}", f"{words[1]}_{tag}"]
    elif line.startswith("alter vb "):
        words[1] = f"vb_{tag}"
    elif line.startswith("dc "):
        words[1], words[5] = f"vd_{tag}", f"vg_{tag}"
    text = " ".join(words)
    return text.replace("@m.x", f"@m.x{tag}")


def serial_deck(jobs, library, vdd, folder):
    """One ngspice process over the whole grid: one circuit per corner with both devices, each
    temperature set with option temp. ngspice loads every further circuit more slowly than the one
    before, so the corners are loaded once each rather than once for each device and temperature."""
    control = [".control", "set filetype=binary"]
    corners = list(dict.fromkeys(job.corner for job in jobs))
    for corner in corners:
        circuit, commands = [f"* {corner}", f'.lib "{library}" {corner}', ".temp 27"], []
        for tag, device in enumerate(dict.fromkeys(job.device for job in jobs if job.corner == corner)):
            text = lut.deck(lut.Job(device, corner, 27), library, lut.axes(device, vdd))
            head, _, rest = text.partition(".control\n")
            circuit += [renamed(line, tag) for line in head.splitlines()[3:] if line.strip()]
            commands.append([renamed(line, tag) for line in rest.split(".endc")[0].splitlines()
                             if line not in ("set filetype=binary", "echo isadel-lut-done")])
        (folder / f"{corner}.cir").write_text("\n".join(circuit) + "\n.end\n")
        control.append(f"source {corner}.cir")
        control += [line for lines in commands for line in lines if line.startswith("save ")]
        for temp in dict.fromkeys(job.temp for job in jobs if job.corner == corner):
            control.append(f"option temp={temp}")
            for tag, lines in enumerate(commands):
                for line in (line for line in lines if not line.startswith("save ")):
                    if line.startswith("write sweep"):
                        line = line.replace("write sweep", f"write {corner}_{temp}C_{tag}_sweep")
                    control.append(line)
        control.append("remcirc")
    control += ["echo isadel-serial-done", ".endc"]
    return "* isadel lut grid in one serial ngspice run\n" + "\n".join(control) + "\n.end\n"


def timed(command, cwd, env=None):
    print("running", " ".join(map(str, command)), flush=True)
    started = time.monotonic()
    done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    seconds = time.monotonic() - started
    if done.returncode != 0:
        sys.exit(f"failed (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return seconds, done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", default="0,1", help="cores for isadel lut (taskset list)")
    parser.add_argument("--serial-core", default="0")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--work", default="build/lut_benchmark")
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    library = kit.model_library("sky130A")
    jobs = [lut.Job(device, corner, temp) for device in lut.DEVICES for corner in lut.CORNERS for temp in lut.TEMPS]

    # Parallel tables, without the Monte Carlo part, on the given cores
    threads = len(args.cores.split(","))
    parallel, _ = timed(["taskset", "-c", args.cores, sys.executable, "-m", "isadel.cli", "lut", "--vdd", str(args.vdd),
                         "--samples", "0", "--jobs", str(threads), "--out", str(work / "lut")], ROOT)

    # The same grid in one ngspice process on one core
    serial_dir = work / "serial"
    serial_dir.mkdir()
    (serial_dir / ".spiceinit").write_text(lut.SPICEINIT)
    (serial_dir / "serial.sp").write_text(serial_deck(jobs, library, args.vdd, serial_dir))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(serial_dir), OMP_NUM_THREADS="1")
    serial, output = timed(["taskset", "-c", args.serial_core, "ngspice", "-b", "serial.sp"], serial_dir, env)
    written = len(list(serial_dir.glob("*_sweep*.raw")))
    expected = len(jobs) * len(lut.VSB)
    if "isadel-serial-done" not in output or written != expected:
        sys.exit(f"the serial run wrote {written} of {expected} sweeps")

    size = sum(path.stat().st_size for path in (work / "lut").rglob("*") if path.is_file())
    print(f"| isadel lut, {len(jobs)} sweeps, {threads} threads on cores {args.cores} | {parallel:.0f} s |")
    print(f"| one serial ngspice run of the same grid, core {args.serial_core} | {serial:.0f} s |")
    print(f"| ratio | {serial / parallel:.2f} |")
    print(f"| table size without the Monte Carlo part | {size / 1e6:.1f} MB |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

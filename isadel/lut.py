"""gm/ID tables from ngspice sweeps"""

import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, mismatch, raw
from .params import VDD_RANGE

# The tools and tests reach the sweep's names through this module as well
from .sweep import DEVICES, SPICEINIT, LutError, run_ngspice  # noqa: F401

WMIN = 0.42
WIDTHS = (0.42, 1.0, 2.0, 4.0)
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 85)
VSB = (0.0, 0.2, 0.4)
VGS_STEP = 0.025
VDS_STEP = 0.05

# Operating-point quantities per swept device; cgs and cgd are stored with their sign turned
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd")
NEGATED = {"cgs", "cgd"}

# Junction probes: gate edge only, plus area, plus perimeter (um^2 and um, with PD counting the gate edge)
JUNCTION_W, JUNCTION_L = 1.0, 0.5
JUNCTION_AREA, JUNCTION_PERIMETER = 10.0, 20.0
JUNCTIONS = (("edge", 0.0, JUNCTION_W), ("area", JUNCTION_AREA, JUNCTION_W),
             ("perimeter", 0.0, JUNCTION_W + JUNCTION_PERIMETER))

@dataclass(frozen=True)
class Job:
    device: str
    corner: str
    temp: int

    @property
    def name(self):
        return f"{self.device}_{self.corner}_{self.temp}C"


def sweep_top(vdd):
    """Sweep limit: 5 % over the supply, up to the next VDS step"""
    return round(math.ceil(1.05 * vdd / VDS_STEP - 1e-9) * VDS_STEP, 6)


def axes(device, vdd, lengths=None, widths=None):
    top = sweep_top(vdd)
    return {
        "l": np.array(lengths or DEVICES[device]["lengths"], dtype=float),
        "w": np.array(widths or WIDTHS, dtype=float),
        "vsb": np.array(VSB),
        "vgs": np.round(np.arange(0, top + VGS_STEP / 2, VGS_STEP), 6),
        "vds": np.round(np.arange(0, top + VDS_STEP / 2, VDS_STEP), 6),
    }


def check(kit_name, devices, vdd, lengths=None, widths=None):
    """Refuse bad input before any run starts"""
    kit.model_library(kit_name)
    if not devices:
        raise LutError("no device given")
    for device in devices:
        if device not in DEVICES:
            raise LutError(f"unknown device '{device}': isadel lut knows {', '.join(DEVICES)}")
    if not isinstance(vdd, (int, float)) or not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise LutError(f"vdd = {vdd} V is outside the rating of the 1.8 V devices ({VDD_RANGE[0]} to {VDD_RANGE[1]} V)")
    for device in devices:
        least = DEVICES[device]["lmin"]
        short = [value for value in (lengths or ()) if value < least - 1e-9]
        if short:
            raise LutError(f"{device}: L = {short[0]:g} um is under its minimum of {least:g} um")
    narrow = [value for value in (widths or ()) if value < WMIN - 1e-9]
    if narrow:
        raise LutError(f"W = {narrow[0]:g} um is under {WMIN} um, which has no model")


def instance(index, device, w, l, ad=None, pd=None):
    extra = f" ad={ad:g} pd={pd:g}" if ad is not None else ""
    return f"X{index} d g 0 b {DEVICES[device]['model']} W={w:g} L={l:g}{extra}"


def probe(index, device, quantity):
    return f"@m.x{index}.m{DEVICES[device]['model']}[{quantity}]"


def deck(job, library, grid):
    """One corner and temperature of one device: every L and W in parallel on shared nodes"""
    device = DEVICES[job.device]
    sign = 1 if device["polarity"] == "n" else -1
    top = float(grid["vgs"][-1])
    vds_top = float(grid["vds"][-1])
    lines = [f"* isadel lut {job.device} {job.corner} {job.temp} C",
             f'.lib "{library}" {job.corner}', f".temp {job.temp}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]

    # Swept devices, then the junction probes
    index = 0
    for l in grid["l"]:
        for w in grid["w"]:
            lines.append(instance(index, job.device, w, l))
            index += 1
    swept = index
    for label, ad, pd in JUNCTIONS:
        lines.append(instance(index, job.device, JUNCTION_W, JUNCTION_L, ad, pd))
        index += 1

    # Save only what the tables hold
    saves = [probe(i, job.device, q) for i in range(swept) for q in QUANTITIES]
    saves += [probe(i, job.device, "capbd") for i in range(swept, index)]
    lines += [".control", "set filetype=binary"]
    for chunk in range(0, len(saves), 20):
        lines.append("save " + " ".join(saves[chunk:chunk + 20]))

    # One DC sweep per source-bulk voltage
    for position, vsb in enumerate(grid["vsb"]):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        lines.append(f"dc vd 0 {sign * vds_top:g} {sign * VDS_STEP:g} vg 0 {sign * top:g} {sign * VGS_STEP:g}")
        lines.append(f"write sweep{position}.raw")
        lines.append("destroy all")
    lines += ["echo isadel-lut-done", ".endc", ".end", ""]
    return "\n".join(lines)


def collect(job, folder, grid):
    """Arrays of one run, shaped (L, W, VSB, VGS, VDS) and (VSB, VDS) for the junctions"""
    shape = (len(grid["vgs"]), len(grid["vds"]))
    swept = len(grid["l"]) * len(grid["w"])
    tables = {q: np.empty((swept, len(grid["vsb"])) + shape) for q in QUANTITIES}
    junctions = {label: np.empty((len(grid["vsb"]), shape[1])) for label, _, _ in JUNCTIONS}
    for position in range(len(grid["vsb"])):
        try:
            plots = raw.read(folder / f"sweep{position}.raw")
        except raw.RawError as error:
            raise LutError(f"{job.name}: {error}") from None
        # ngspice wraps some device quantities as v(...) or i(...) in the raw file
        vectors = {re.sub(r"^[iv]\((@.*)\)$", r"\1", name): value for name, value in plots[-1].items()}
        for i in range(swept):
            for q in QUANTITIES:
                key = probe(i, job.device, q)
                if key not in vectors or vectors[key].size != shape[0] * shape[1]:
                    raise LutError(f"{job.name}: sweep {position} lacks {key} or has the wrong length")
                tables[q][i, position] = vectors[key].reshape(shape)
        for offset, (label, _, _) in enumerate(JUNCTIONS):
            key = probe(swept + offset, job.device, "capbd")
            if key not in vectors:
                raise LutError(f"{job.name}: sweep {position} lacks {key}")
            # The junction does not depend on VGS, so keep the VGS = 0 row
            junctions[label][position] = vectors[key].reshape(shape)[0]

    # Store magnitudes, so that both polarities read alike
    out = {}
    for q in QUANTITIES:
        values = -tables[q] if q in NEGATED else tables[q]
        if DEVICES[job.device]["polarity"] == "p" and q in ("id", "gm", "gds", "gmbs", "vth"):
            values = np.abs(values)
        out[q] = values.reshape((len(grid["l"]), len(grid["w"])) + values.shape[1:]).astype(np.float32)
        if not np.all(np.isfinite(out[q])):
            raise LutError(f"{job.name}: {q} holds values that are not finite")
    edge = junctions["edge"]
    out["cj_area"] = ((junctions["area"] - edge) / JUNCTION_AREA).astype(np.float32)
    out["cj_perimeter"] = ((junctions["perimeter"] - edge) / JUNCTION_PERIMETER).astype(np.float32)
    out["cj_gate_edge"] = (edge / JUNCTION_W).astype(np.float32)
    if np.any(out["cj_area"] <= 0) or np.any(out["cj_perimeter"] <= 0):
        raise LutError(f"{job.name}: junction capacitance is not positive")
    return out


def build_one(job, library, grid, work, timeout):
    folder = work / job.name
    started = time.monotonic()
    run_ngspice(folder, deck(job, library, grid), timeout)
    arrays = collect(job, folder, grid)
    for path in folder.glob("*.raw"):
        path.unlink()
    return arrays, time.monotonic() - started


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def build(kit_name, devices, vdd, out, corners=CORNERS, temps=TEMPS, lengths=None, widths=None,
          jobs=None, samples=60, timeout=900, log=print):
    """Every table and the Pelgrom fit into out, or nothing at all"""
    check(kit_name, devices, vdd, lengths, widths)
    for corner in corners:
        if corner not in CORNERS:
            raise LutError(f"unknown corner '{corner}': isadel lut knows {', '.join(CORNERS)}")
    library = kit.model_library(kit_name)
    out = Path(out)
    partial = out.with_name(out.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    jobs = max(1, jobs or cores())
    grids = {device: axes(device, vdd, lengths, widths) for device in devices}
    todo = [Job(device, corner, temp) for device in devices for corner in corners for temp in temps]
    mc = mismatch.jobs(devices, samples, vdd) if samples else []
    log(f"isadel lut: {len(todo)} sweeps and {len(mc)} Monte Carlo runs on {jobs} threads, into {out}")

    # Spread the runs over the cores, sweeps first because they are longer
    work = partial / "runs"
    started = time.monotonic()
    tables, draws, seconds = {}, {}, {}
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(build_one, job, library, grids[job.device], work, timeout): job for job in todo}
            futures.update({pool.submit(mismatch.run, batch, library, work, timeout): batch for batch in mc})
            try:
                for done, future in enumerate(as_completed(futures), 1):
                    item = futures[future]
                    found = tables if isinstance(item, Job) else draws
                    found[item], seconds[item.name] = future.result()
                    log(f"  [{done}/{len(futures)}] {item.name}: {seconds[item.name]:.1f} s")
            except BaseException:
                for future in futures:
                    future.cancel()
                raise

        # Write the tables, the fit and an index, then move them into place
        for job, arrays in tables.items():
            folder = partial / job.device
            folder.mkdir(parents=True, exist_ok=True)
            np.savez_compressed(folder / f"{job.corner}_{job.temp}C.npz", **arrays,
                                **{f"axis_{key}": value for key, value in grids[job.device].items()})
        if draws:
            (partial / "pelgrom.json").write_text(json.dumps(mismatch.fit(draws), indent=2) + "\n")
        index = {"kit": kit_name, "vdd": vdd, "devices": list(devices), "corners": list(corners),
                 "temps": list(temps), "library": str(library), "quantities": list(QUANTITIES),
                 "junctions": {"area": "F/um^2", "perimeter": "F/um", "gate_edge": "F/um"},
                 "thread_seconds": {name: round(value, 1) for name, value in sorted(seconds.items())},
                 "wall_seconds": round(time.monotonic() - started, 1), "threads": jobs}
        (partial / "index.json").write_text(json.dumps(index, indent=2) + "\n")
        shutil.rmtree(work)
        shutil.rmtree(out, ignore_errors=True)
        partial.rename(out)
    except BaseException:
        shutil.rmtree(partial, ignore_errors=True)
        raise

    size = sum(path.stat().st_size for path in out.rglob("*") if path.is_file())
    log(f"isadel lut: wrote {out} ({size / 1e6:.1f} MB) in {index['wall_seconds']:.0f} s, "
        f"{sum(seconds.values()) / 60:.1f} thread-minutes")
    return index


def main(args):
    try:
        build(args.kit, args.dev, args.vdd, args.out, corners=args.corners, temps=args.temps,
              lengths=args.lengths, widths=args.widths, jobs=args.jobs, samples=args.samples)
    except (kit.KitError, LutError) as error:
        print(f"isadel lut: {error}", file=sys.stderr)
        return 2
    return 0

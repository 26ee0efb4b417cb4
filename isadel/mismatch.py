"""Pelgrom coefficients from the kit's mismatch models"""

import re
import time
from dataclasses import dataclass

import numpy as np

from .sweep import DEVICES, LutError, run_ngspice

# Geometries of the sweep, (W, L) in um
GEOMETRIES = {
    "nfet_01v8_lvt": ((0.42, 0.15), (0.84, 0.5), (2.0, 1.0), (4.0, 2.0)),
    "pfet_01v8_lvt": ((0.42, 0.35), (0.84, 0.5), (2.0, 1.0), (4.0, 2.0)),
}
SEED_BASE = 1000
BATCH = 15
VDS_LINEAR = 0.05
SAMPLE = re.compile(r"^isadel-sample (\d+)$")
VALUE = re.compile(r"^@m\.x(\d+)\.m\S+\[(vth|gm)\]\s*=\s*(\S+)$")


@dataclass(frozen=True)
class Batch:
    device: str
    first: int
    count: int
    vdd: float

    @property
    def name(self):
        return f"mismatch_{self.device}_{self.first}"

    @property
    def seeds(self):
        return range(self.first, self.first + self.count)


def jobs(devices, samples, vdd=1.2):
    if samples < 2:
        raise LutError(f"the mismatch sweep needs at least 2 samples, not {samples}")
    return [Batch(device, SEED_BASE + start, min(BATCH, samples - start), vdd)
            for device in devices for start in range(0, samples, BATCH)]


def deck(batch, library):
    """Every geometry of one device, each sample with its own seed and a new draw"""
    model = DEVICES[batch.device]["model"]
    sign = 1 if DEVICES[batch.device]["polarity"] == "n" else -1
    lines = [f"* isadel mismatch {batch.device} seeds {batch.first} to {batch.first + batch.count - 1}",
             f'.lib "{library}" tt_mm', ".temp 27",
             f"vg g 0 {sign * batch.vdd:g}", f"vd d 0 {sign * VDS_LINEAR:g}"]
    for index, (w, l) in enumerate(GEOMETRIES[batch.device]):
        lines.append(f"X{index} d g 0 0 {model} W={w:g} L={l:g}")
    probes = [f"@m.x{index}.m{model}[{quantity}]"
              for index in range(len(GEOMETRIES[batch.device])) for quantity in ("vth", "gm")]

    # Draw each sample from its own seed, so that the batches can be split any way
    lines.append(".control")
    for seed in batch.seeds:
        lines += [f"setseed {seed}", "reset", "op", f"echo isadel-sample {seed}", "print " + " ".join(probes)]
    lines += ["echo isadel-lut-done", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(batch, output):
    """{seed: array of (vth, gm) per geometry}"""
    count = len(GEOMETRIES[batch.device])
    found, seed = {}, None
    for line in output.splitlines():
        line = line.strip()
        match = SAMPLE.match(line)
        if match:
            seed = int(match.group(1))
            found[seed] = np.full((count, 2), np.nan)
            continue
        match = VALUE.match(line)
        if match and seed is not None:
            try:
                value = float(match.group(3))
            except ValueError:
                raise LutError(f"{batch.name}: unreadable value in '{line}'") from None
            found[seed][int(match.group(1)), 0 if match.group(2) == "vth" else 1] = value
    missing = [s for s in batch.seeds if s not in found or not np.all(np.isfinite(found[s]))]
    if missing:
        raise LutError(f"{batch.name}: no complete result for seed {missing[0]}")
    return {seed: np.abs(found[seed]) for seed in batch.seeds}


def run(batch, library, work, timeout):
    started = time.monotonic()
    output = run_ngspice(work / batch.name, deck(batch, library), timeout)
    return parse(batch, output), time.monotonic() - started


def fit(draws):
    """Pooled Pelgrom fit per device: sigma = A / sqrt(W L), for one device and not for a pair"""
    result = {}
    for device in sorted({batch.device for batch in draws}):
        samples = {}
        for batch, values in draws.items():
            if batch.device == device:
                samples.update(values)
        stack = np.array([samples[seed] for seed in sorted(samples)])
        geometries = GEOMETRIES[device]
        if stack.shape[0] < 2:
            raise LutError(f"{device}: the Pelgrom fit needs at least 2 samples")
        areas = []
        vth_sum = beta_sum = 0.0
        for index, (w, l) in enumerate(geometries):
            vth, gm = stack[:, index, 0], stack[:, index, 1]
            beta = gm / gm.mean() - 1
            vth_sum += np.sum((vth - vth.mean()) ** 2) * w * l
            beta_sum += np.sum(beta ** 2) * w * l
            areas.append({"w_um": w, "l_um": l, "vth_mean_mv": round(1e3 * float(vth.mean()), 2),
                          "sigma_vth_mv": round(1e3 * float(vth.std(ddof=1)), 3),
                          "sigma_beta_pct": round(100 * float(beta.std(ddof=1)), 4)})
        freedom = stack.shape[0] * len(geometries) - len(geometries)
        result[device] = {
            "a_vt_mv_um": round(1e3 * float(np.sqrt(vth_sum / freedom)), 3),
            "a_beta_pct_um": round(100 * float(np.sqrt(beta_sum / freedom)), 4),
            "samples": int(stack.shape[0]), "seeds": [int(min(samples)), int(max(samples))],
            "section": "tt_mm", "temp": 27, "vds_v": VDS_LINEAR, "areas": areas,
        }
    return result

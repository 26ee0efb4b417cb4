#!/usr/bin/env python3
"""Schematic characterisation of the dll_ctrl charge pump"""

import argparse
import json
import os
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isadel import blocks, circuit, cpcharge, kit, spice  # noqa: E402
from isadel.params import ParamError  # noqa: E402

CORNERS = {"tt": ("tt", 1.20, 27), "ss_cold": ("ss", 1.14, -40), "ss_hot": ("ss", 1.14, 85),
           "ff_cold": ("ff", 1.26, -40), "ff_hot": ("ff", 1.26, 85)}
BENCH = ROOT / "benches" / "cp.sp"
VCM_IN = 0.45
SEEDS = range(1, 31)

# Figures that benches/cp.sp prints
BENCH_FIGURES = ("q_up_p_fc", "q_up_n_fc", "q_dn_p_fc", "q_dn_n_fc", "q_both_fc", "icp_ua", "idd_ua",
                 "q_mismatch_pct", "phase_err_ps", "pair_err_ps")
EXTRA_FIGURES = ("dump_err_mv", "dump_pre_mv", "dump_low_mv", "dump_high_mv", "i_cm_src_na", "i_cm_sink_na")
SAMPLE_FIGURES = ("q_mismatch_pct", "q_both_fc", "phase_err_ps", "pair_err_ps", "icp_ua")

# Device groups whose mismatch is taken out one at a time in the worst samples
GROUPS = {
    "steering switches": r"X(SW|DMP)_(UP|DN)_[PN]_[NP]$",
    "summing-node dummies": r"X(SW|RST)_\w+_D[NP]$",
    "pump sources and cascodes": r"X(SRC|CAS)_",
    "bias": r"X(REF|PULL|FEED|BIAS|START|WEAK)_",
    "dump buffer": r"XBUF_",
    "common-mode loop": r"XCM_",
}

# Common-mode cases with 0.15 pF on each summing node: start of SUMP and SUMN, reset release (s), stop (s)
SETTLE_CASES = {"step_up": (0.48, 0.48, None, 250e-6), "step_down": (0.42, 0.42, None, 250e-6),
                "reset": (0.30, 0.60, 2e-6, 20e-6)}
LOAD_F = 0.15e-12

# One thread a run, and the start-up file that signoff gives its own runs
INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class CharacteriseError(Exception):
    pass


def header(corner, netlist, section=None, title="* dll_ctrl charge pump"):
    process, vdd, temp = CORNERS[corner]
    library = kit.model_library("sky130A")
    return [title, f".lib {library} {section or process}", f".temp {temp}", f".param vdd={vdd}",
            f".include {netlist}"]


def bench_body(extra=(), seed=None):
    """benches/cp.sp without its title, with a seed set before the run and lines added at its end"""
    lines = BENCH.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip() == ".endc":
            body += list(extra)
        body.append(line)
        if line.strip() == ".control" and seed is not None:
            body += [f"setseed {seed}", "reset"]
    if ".control" not in [line.strip() for line in body]:
        raise CharacteriseError(f"{BENCH} has no .control section")
    return body


def extra_lines():
    starts = " ".join(f"{start:g}" for kind in cpcharge.SCHEDULE.values() for start in kind)
    return [
        "* Dump node against VCM_IN: idle mean, worst just before a pulse, extremes",
        "meas tran dump_idle avg v(xdut.dump) from=10n to=30n",
        "meas tran dump_min min v(xdut.dump) from=30n to=120n",
        "meas tran dump_max max v(xdut.dump) from=30n to=120n",
        "let worst_pre = 0",
        f"foreach start {starts}",
        "  let t_pre = $start*1e-9 - 50e-12",
        "  meas tran v_pre find v(xdut.dump) at=$&t_pre",
        "  if abs(v_pre - 0.45) > abs(worst_pre)",
        "    let worst_pre = v_pre - 0.45",
        "  end",
        "end",
        f"let dump_err_mv = 1e3*(dump_idle - {VCM_IN})",
        "let dump_pre_mv = 1e3*worst_pre",
        f"let dump_low_mv = 1e3*(dump_min - {VCM_IN})",
        f"let dump_high_mv = 1e3*(dump_max - {VCM_IN})",
        "print dump_err_mv dump_pre_mv dump_low_mv dump_high_mv",
        "* Common-mode pair currents at the operating point",
        "op",
        "let i_cm_src_na = 1e9*abs(@m.xdut.xcm_src_p.msky130_fd_pr__pfet_01v8_lvt[id])",
        "let i_cm_sink_na = 1e9*abs(@m.xdut.xcm_sink_p.msky130_fd_pr__nfet_01v8_lvt[id])",
        "print i_cm_src_na i_cm_sink_na",
    ]


def settle_deck(corner, netlist, case):
    start_p, start_n, release, stop = SETTLE_CASES[case]
    reset = f"pwl(0 0 {release:g} 0 {release + 60e-12:g} {{vdd}})" if release else "{vdd}"
    lines = header(corner, netlist, title="* dll_ctrl common-mode loop and reset with 0.15 pF on the summing nodes")
    lines += [
        ".options reltol=1e-4 abstol=1e-14 chgtol=1e-20 vntol=1e-7",
        f".ic v(sump)={start_p} v(sumn)={start_n}",
        "Vdd vdd 0 {vdd}", "Ibn vdd ibn 0.1u", f"Vcm vcm 0 {VCM_IN}",
        f"Csump sump 0 {LOAD_F:g}", f"Csumn sumn 0 {LOAD_F:g}",
        "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
        f"Vrst rst_n 0 {reset}",
        "Xdut up upb dn dnb rst_n ibn vcm sump sumn vdd 0 dll_ctrl",
        ".control",
        f"tran 1n {stop:g} 0 100n",
        "let cm = (v(sump) + v(sumn))/2",
        "let dm = v(sump) - v(sumn)",
    ]
    if release:
        # Time to bring both nodes within 1 mV of VCM_IN, then the step at release and the drift after
        lines += [
            f"meas tran t_p when v(sump)={VCM_IN - 1e-3} rise=1",
            f"meas tran t_n when v(sumn)={VCM_IN + 1e-3} fall=1",
            "let reset_ns = 1e9*t_p",
            "if t_n > t_p",
            "  let reset_ns = 1e9*t_n",
            "end",
            f"meas tran cm_rel find cm at={release + 100e-9:g}",
            f"meas tran dm_rel find dm at={release + 100e-9:g}",
            f"meas tran cm_end find cm at={stop:g}",
            f"meas tran dm_end find dm at={stop:g}",
            f"let release_cm_mv = 1e3*(cm_rel - {VCM_IN})",
            "let release_dm_mv = 1e3*dm_rel",
            f"let end_cm_mv = 1e3*(cm_end - {VCM_IN})",
            "let end_dm_mv = 1e3*dm_end",
            "print reset_ns release_cm_mv release_dm_mv end_cm_mv end_dm_mv",
        ]
    else:
        # Time to come within 2 mV of the final mean and to cover 1 - 1/e of the way there, how far the
        # mean went past its final value (negative when it never did) and the final error
        sign = 1 if start_p > VCM_IN else -1
        edge = "fall" if sign > 0 else "rise"
        extreme = "min" if sign > 0 else "max"
        lines += [
            f"meas tran cm_end find cm at={stop:g}",
            f"let level_settle = cm_end + {sign * 2e-3}",
            f"let level_e = cm_end + ({start_p} - cm_end)/2.718281828",
            f"meas tran t_settle when cm=$&level_settle {edge}=1",
            f"meas tran t_e when cm=$&level_e {edge}=1",
            f"meas tran cm_{extreme} {extreme} cm from=0 to={stop:g}",
            "let settle_us = 1e6*t_settle",
            "let tau_us = 1e6*t_e",
            f"let beyond_mv = {sign}e3*(cm_end - cm_{extreme})",
            f"let end_cm_mv = 1e3*(cm_end - {VCM_IN})",
            "print settle_us tau_us beyond_mv end_cm_mv",
        ]
    return lines + [".endc", ".end"]


SETTLE_FIGURES = {"step_up": ("settle_us", "tau_us", "beyond_mv", "end_cm_mv"),
                  "step_down": ("settle_us", "tau_us", "beyond_mv", "end_cm_mv"),
                  "reset": ("reset_ns", "release_cm_mv", "release_dm_mv", "end_cm_mv", "end_dm_mv")}


def without_mismatch(text, pattern):
    """The netlist with the mismatch of every device whose name matches taken out"""
    lines, found = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and re.match(pattern, fields[0]):
            # The kit divides its mismatch term by sqrt(l*w*mult), so a huge mult leaves the device
            # nominal while m still sets the fingers
            line, count = re.subn(r"\bmult=\d+\b", "mult=1e12", line)
            if count != 1:
                raise CharacteriseError(f"device {fields[0]} has no single mult to replace")
            found += 1
        lines.append(line)
    if not found:
        raise CharacteriseError(f"no device matches {pattern}")
    return "\n".join(lines) + "\n"


def spread(values):
    values = list(values)
    if len(values) < 2:
        raise CharacteriseError("a spread needs at least two samples")
    return {"mean": statistics.mean(values), "sigma": statistics.stdev(values), "worst": cpcharge.worst(values)}


class Runner:
    def __init__(self, work, netlist, jobs):
        self.work, self.netlist, self.jobs = Path(work), Path(netlist), jobs

    def run(self, lines, folder, names, marker="figures done"):
        folder = self.work / folder
        text = "\n".join(lines)
        text = text.replace(".endc", f"echo {marker}\n.endc", 1)
        start = time.time()
        output = spice.run(text + "\n", folder, name="run", timeout=900, init=INIT, marker=marker)
        seconds = time.time() - start
        return spice.measures(output, names), seconds, folder

    def corner(self, corner):
        print(f"cp bench at {corner}", flush=True)
        lines = header(corner, self.netlist) + bench_body()
        found, seconds, folder = self.run(lines, f"corner/{corner}", BENCH_FIGURES)
        again = cpcharge.figures(cpcharge.read(folder / "cp.dat"))
        extra, _, _ = self.run(header(corner, self.netlist) + bench_body(extra_lines()), f"extra/{corner}",
                               EXTRA_FIGURES)
        return {**found, **extra, "seconds": seconds,
                "python_check_fc": max(abs(again[name] - found[name]) for name in found if name.endswith("_fc"))}

    def sample(self, seed, netlist=None, folder=None):
        lines = header("tt", netlist or self.netlist, section="tt_mm") + bench_body(seed=seed)
        found, _, _ = self.run(lines, folder or f"mc/{seed}", SAMPLE_FIGURES)
        print(f"sample {seed}: q_both {found['q_both_fc']:+.4f} fC", flush=True)
        return found

    def settle(self, corner, case):
        print(f"common-mode {case} at {corner}", flush=True)
        found, _, _ = self.run(settle_deck(corner, self.netlist, case), f"settle/{corner}_{case}",
                               SETTLE_FIGURES[case])
        return found

    def contributions(self, seeds):
        text = self.netlist.read_text()
        rows = {}
        for name, pattern in GROUPS.items():
            stem = re.sub(r"\W+", "_", name)
            path = self.work / "groups" / f"{stem}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(without_mismatch(text, pattern))
            with ThreadPoolExecutor(self.jobs) as pool:
                found = pool.map(lambda seed: self.sample(seed, path, f"groups/{path.stem}/{seed}")["q_both_fc"],
                                 seeds)
                rows[name] = dict(zip(seeds, found))
        return rows


def write_netlist(params, out):
    cell, source = blocks.build("dll_ctrl", params)
    Path(out).mkdir(parents=True, exist_ok=True)
    return circuit.write(cell, out, source), cell


def report(results, cell, params_path, command):
    lines = ["# dll_ctrl charge pump, schematic characterisation", ""]
    lines += [f"The figures below are the schematic of `dll_ctrl` from `{params_path}`, written by "
              f"`{command}`. The cell stops at the summing nodes, so SUMP and SUMN are held at "
              f"VCM_IN = {VCM_IN} V by voltage sources in `benches/cp.sp` and carry 0.15 pF each in the "
              "common-mode runs. Charges are signed as charge into the node.", ""]

    # Devices
    counts = {}
    for device in cell.devices:
        counts.setdefault((device.kind, device.w, device.l, device.nf), []).append(device.name)
    lines += ["## Devices", "", f"The cell holds {len(cell.devices)} devices.", "",
              "| Devices | Kind | W (um) | L (um) | nf |", "|---|---|---|---|---|"]
    for (kind, w, l, nf), names in counts.items():
        lines.append(f"| {', '.join(names)} | {'nfet' if kind == 'n' else 'pfet'}_01v8_lvt | {w:g} | {l:g} | {nf} |")

    # Corners
    corners = results["corners"]
    lines += ["", "## Corners", "", "`benches/cp.sp` on the schematic at each corner, with the dump node and "
              "the common-mode pair read by added lines.", ""]
    lines += ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in BENCH_FIGURES + EXTRA_FIGURES + ("python_check_fc", "seconds"):
        lines.append(f"| {name} | " + " | ".join(f"{corners[c][name]:.4g}" for c in corners) + " |")
    lines += ["", "python_check_fc is the largest difference between the bench's charges and the same charges "
              "integrated again from its `cp.dat` by `isadel.cpcharge`. seconds is the wall time of one bench "
              "run on one thread, with the model library loaded by `.lib`."]

    # Mismatch
    samples = results["samples"]
    lines += ["", "## Mismatch", "", f"{len(samples)} samples of the `tt_mm` models at tt (seeds "
              f"{min(samples)} to {max(samples)}, `setseed` then `reset`, one ngspice process a seed).", "",
              "| Figure | Mean | Sigma | Worst |", "|---|---|---|---|"]
    for name in SAMPLE_FIGURES:
        stats = spread(sample[name] for sample in samples.values())
        lines.append(f"| {name} | {stats['mean']:.4g} | {stats['sigma']:.4g} | {stats['worst']:.4g} |")
    if results.get("groups"):
        seeds = list(next(iter(results["groups"].values())))
        lines += ["", "q_both_fc of the samples with the largest magnitude, with the mismatch of one group of "
                  "devices taken out at a time:", "",
                  "| Mismatch taken out of | " + " | ".join(f"seed {seed}" for seed in seeds) + " |",
                  "|---|" + "---|" * len(seeds),
                  "| none | " + " | ".join(f"{samples[seed]['q_both_fc']:.4f}" for seed in seeds) + " |"]
        for name, row in results["groups"].items():
            lines.append(f"| {name} | " + " | ".join(f"{row[seed]:.4f}" for seed in seeds) + " |")

    # Common mode
    settle = results["settle"]
    lines += ["", "## Common-mode loop and reset", "", "With 0.15 pF from each summing node to ground and no "
              "pulses. In step_up and step_down both nodes start 30 mV above or below VCM_IN with RST_N high. "
              "In reset, SUMP starts at 0.30 V and SUMN at 0.60 V with RST_N low until 2 us.", ""]
    lines += ["| Case | Figure | " + " | ".join(settle) + " |", "|---|---|" + "---|" * len(settle)]
    for case, names in SETTLE_FIGURES.items():
        for name in names:
            lines.append(f"| {case} | {name} | " + " | ".join(f"{settle[c][case][name]:.4g}" for c in settle) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default="params/dll_ctrl.yaml")
    parser.add_argument("--work", default="build/cp", help="folder for the netlist and every run")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--samples", type=int, default=len(SEEDS))
    parser.add_argument("--worst", type=int, default=3, help="samples whose q_both is split by device group")
    parser.add_argument("--out", default="reports")
    args = parser.parse_args(argv)

    try:
        netlist, cell = write_netlist(args.params, Path(args.work) / "netlist")
        runner = Runner(args.work, netlist.resolve(), args.jobs)
        results = {"corners": {}, "settle": {}, "samples": {}, "groups": {}}
        with ThreadPoolExecutor(args.jobs) as pool:
            for corner, found in zip(args.corners, pool.map(runner.corner, args.corners)):
                results["corners"][corner] = found
            cases = [(corner, case) for corner in args.corners for case in SETTLE_CASES]
            for (corner, case), found in zip(cases, pool.map(lambda pair: runner.settle(*pair), cases)):
                results["settle"].setdefault(corner, {})[case] = found
            seeds = list(SEEDS)[:args.samples]
            for seed, found in zip(seeds, pool.map(runner.sample, seeds)):
                results["samples"][seed] = found
        worst = sorted(results["samples"], key=lambda seed: -abs(results["samples"][seed]["q_both_fc"]))
        if args.worst:
            results["groups"] = runner.contributions(worst[:args.worst])
    except (CharacteriseError, ParamError, kit.KitError, spice.SpiceError, cpcharge.CpDataError) as error:
        print(f"cp_characterise: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cores = ",".join(str(core) for core in sorted(os.sched_getaffinity(0)))
    # Name the work folder generically, so that no path of this machine lands in the report
    words = list(argv or sys.argv[1:])
    for index, word in enumerate(words[:-1]):
        if word == "--work":
            words[index + 1] = "DIR"
    command = f"taskset -c {cores} python tools/cp_characterise.py " + " ".join(words)
    (out / "cp.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    (out / "cp.md").write_text(report(results, cell, args.params, command.strip()))
    print(f"cp_characterise: wrote {out / 'cp.md'} and {out / 'cp.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

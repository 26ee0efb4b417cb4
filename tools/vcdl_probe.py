#!/usr/bin/env python3
"""Schematic Monte Carlo probe of the lines"""

import argparse
import json
import math
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isadel import predict  # noqa: E402
from isadel.size import model  # noqa: E402
from isadel.size.vcdl import SizeError, corners as spec_corners, read_lock  # noqa: E402

SEED = 2000
SAMPLES = 30
CHUNKS = 3
DNL_LIMIT = 0.1
LOCK_TOLERANCE = 1e-4


class ProbeError(Exception):
    pass


def lock_controls(path, cells):
    """VCN and VCP of the tt lock from the lock file that the benches include"""
    try:
        return read_lock(path, cells)["tt"]
    except SizeError as error:
        raise ProbeError(str(error)) from None


def dnl(delays):
    mean = sum(delays) / len(delays)
    return max(abs(delay - mean) / mean for delay in delays)


def sample_figures(lock, slow):
    """DNL on each edge and the worse one, the mean cell delays and the current of one sample"""
    rise, fall = predict.delays(lock["rise_taps"]), predict.delays(lock["fall_taps"])
    result = {"dnl_rise": dnl(rise), "dnl_fall": dnl(fall), "tau_rise_ps": 1e12 * lock["rise"],
              "tau_fall_ps": 1e12 * lock["fall"], "slow_end_ps": 1e12 * slow["mean"],
              "supply_ua": 1e6 * lock["supply"], "rise_ps": [1e12 * value for value in rise],
              "fall_ps": [1e12 * value for value in fall]}
    result["tau_ps"] = (result["tau_rise_ps"] + result["tau_fall_ps"]) / 2
    result["dnl"] = max(result["dnl_rise"], result["dnl_fall"])
    result["dnl_edge"] = "rise" if result["dnl_rise"] >= result["dnl_fall"] else "fall"
    return result


def worst(samples):
    """Seed and figures of the sample with the largest DNL"""
    seed = max(samples, key=lambda key: samples[key]["dnl"])
    return seed, samples[seed]


def pooled_sigma(groups):
    """Sigma of the cell delay relative to its own sample's mean, pooled over the samples"""
    total, freedom = 0.0, 0
    for delays in groups:
        mean = sum(delays) / len(delays)
        total += sum((delay / mean - 1) ** 2 for delay in delays)
        freedom += len(delays) - 1
    if freedom < 1:
        raise ProbeError("the sigma needs at least two cells")
    return math.sqrt(total / freedom)


def summary(samples):
    slow = [one["slow_end_ps"] for one in samples.values()]
    supply = [one["supply_ua"] for one in samples.values()]
    tau = [one["tau_ps"] for one in samples.values()]
    seed, figures = worst(samples)
    mean_slow = statistics.fmean(slow)
    return {
        "worst_dnl": {"seed": seed, "dnl": figures["dnl"], "edge": figures["dnl_edge"]},
        "sigma": {edge: pooled_sigma([one[f"{edge}_ps"] for one in samples.values()]) for edge in ("rise", "fall")},
        "slow_end": {"mean_ps": mean_slow, "sigma_ps": statistics.stdev(slow),
                     "relative_sigma": statistics.stdev(slow) / mean_slow, "min_ps": min(slow), "max_ps": max(slow)},
        "supply_ua": {"mean": statistics.fmean(supply), "min": min(supply), "max": max(supply)},
        "tau_ps": {edge: statistics.fmean(one[f"tau_{edge}_ps"] for one in samples.values()) for edge in ("rise", "fall")},
        "tau_mean_ps": {"mean": statistics.fmean(tau), "min": min(tau), "max": max(tau)},
    }


def jobs(cells, netlist, corner, controls, wiring, seeds, chunks, work):
    vdd = corner.vdd
    points = [predict.Point("lock", *controls, predict.timing(cells, True), True),
              predict.Point("slow", model.SWING, vdd - model.SWING, predict.timing(cells))]
    size = math.ceil(len(seeds) / chunks)
    result = []
    for start in range(0, len(seeds), size):
        part = seeds[start:start + size]
        name = f"vcdl{cells}_seeds_{part[0]}_{part[-1]}"
        deck = predict.line_deck(netlist, cells, "tt_mm", corner, points, wiring, seeds=part)
        result.append((name, Path(work) / name, deck, 1800))
    return result, points


def read(results, points, cells, vdd, work):
    samples = {}
    for name, (output, _) in results.items():
        source = str(Path(work) / name / f"{name}.out")
        parts = predict.blocks(output, source)
        for seed in sorted({key[0] for key in parts if key[0] is not None}, key=int):
            found = {}
            for point in points:
                text = parts.get((seed, point.name))
                if text is None:
                    raise ProbeError(f"{source}: seed {seed} has no output for point {point.name}")
                found[point.name] = predict.point_figures(text, point, cells, vdd, f"{source}, seed {seed}")
            samples[int(seed)] = sample_figures(found["lock"], found["slow"])
    return samples


def sources(wiring):
    found = [f"{wiring[net]:.4g} fF on {predict.CELL_NODES[net].upper()}" for net in predict.SOURCE_NETS
             if net in wiring]
    return f" The source nodes of every cell carry {', '.join(found)}." if found else ""


def markdown(name, result, command):
    slow, sigma, supply, top = result["slow_end"], result["sigma"], result["supply_ua"], result["worst_dnl"]
    tau, wiring = result["tau_mean_ps"], result["wiring_ff"]
    return "\n".join([
        f"# {name} schematic probe", "",
        f"This page is generated by `{command}` and is not edited by hand. The schematic netlist of {name} "
        f"is run with the kit's mismatch models (tt_mm) for {result['samples']} samples, seeds "
        f"{result['seeds'][0]} to {result['seeds'][-1]}, one `setseed` and `reset` per sample. Each sample "
        f"sends one rising and one falling edge through the line at the tt lock controls (VCN = "
        f"{result['controls']['vcn']:.4f} V, VCP = {result['controls']['vcp']:.4f} V) and then averages the "
        "supply current over one period, and sends both edges again at the slow end (VCN = 0.25 V, "
        "VCP = 0.95 V). Delays are timed at the line's own tap nodes, tap 0 to tap N.", "",
        "The line carries the wiring of reports/size_" + name + ".json as capacitors to ground, as the "
        "prediction check does, so that the cells run at the lock delay of "
        f"{result['lock_delay_ps']:.0f} ps. The wiring is {wiring['inner']:.4g} fF on the inner node M of every "
        f"cell, {wiring['tap']:.4g} fF on every cell output (half on the last dummy's), "
        f"{wiring['buffer']:.4g} fF on the inner node X of every tap buffer, {wiring['phase']:.4g} fF on every "
        f"TAP output and {wiring['detector']:.4g} fF on every PD output." + sources(wiring), "",
        "| Figure | Value |", "|---|---|",
        f"| Worst DNL over the samples | {top['dnl']:.4f} (seed {top['seed']}, {top['edge']}) |",
        f"| Sigma of the relative cell delay, rising | {sigma['rise']:.2%} |",
        f"| Sigma of the relative cell delay, falling | {sigma['fall']:.2%} |",
        f"| Mean cell delay at lock, rising and falling | {result['tau_ps']['rise']:.1f} ps, {result['tau_ps']['fall']:.1f} ps |",
        f"| Mean cell delay at lock, both edges | {tau['mean']:.1f} ps ({tau['min']:.1f} ps to {tau['max']:.1f} ps) |",
        f"| Slow end mean | {slow['mean_ps']:.1f} ps |",
        f"| Slow end sigma | {slow['sigma_ps']:.1f} ps ({slow['relative_sigma']:.2%}) |",
        f"| Slow end least and greatest | {slow['min_ps']:.1f} ps, {slow['max_ps']:.1f} ps |",
        f"| Supply current at lock, mean | {supply['mean']:.1f} uA |",
        f"| Supply current at lock, least and greatest | {supply['min']:.1f} uA, {supply['max']:.1f} uA |",
        "",
        "The sigma is taken about each sample's own mean cell delay, so that it holds the cells' own mismatch. "
        "The spread of the slow end holds the bias devices' mismatch, which moves every cell of a sample "
        "together, and the average of the cells' own mismatch over the line.", "",
        f"The runs took {result['thread_minutes']:.1f} thread-minutes of ngspice.", ""])


def plan(cells, args):
    """The line's ngspice runs and what is needed to read them"""
    name = f"vcdl{cells}"
    source = Path(args.netlists) / f"{name}.spice"
    if not source.is_file():
        raise ProbeError(f"{source} not found")
    corner = next(corner for corner in spec_corners(args.spec) if corner.name == "tt")
    report = predict.load_report(Path(args.reports) / f"size_{name}.json", [corner])
    if report["cells"] != cells:
        raise ProbeError(f"size_{name}.json is the report of {report['cells']} cells")
    netlist = predict.snapshot(source, Path(args.work) / name)
    lock_file = Path(args.params) / f"{name}.lock.spice"
    controls = lock_controls(lock_file, cells)

    # Refuse a lock file and a report of two different sizing runs
    row = report["corners"]["tt"]
    expected = (row["tt_controls.vcn"], row["tt_controls.vcp"])
    if any(abs(found - wanted) > LOCK_TOLERANCE for found, wanted in zip(controls, expected)):
        raise ProbeError(f"{lock_file} holds VCN = {controls[0]:.4f} V and VCP = {controls[1]:.4f} V, but "
                         f"size_{name}.json locks at {expected[0]:.4f} V and {expected[1]:.4f} V")
    seeds = list(range(args.seed, args.seed + args.samples))
    work = Path(args.work) / name
    batch, points = jobs(cells, netlist, corner, controls, report["wiring"], seeds, args.chunks, work)
    print(f"{name}: seeds {seeds[0]} to {seeds[-1]} in {len(batch)} ngspice runs, VCN = {controls[0]:.4f} V, "
          f"VCP = {controls[1]:.4f} V, wiring " + ", ".join(f"{net} {value:.4g} fF"
                                                            for net, value in report["wiring"].items()))
    return {"name": name, "netlist": netlist, "source": source, "corner": corner, "controls": controls, "seeds": seeds,
            "work": work, "jobs": batch, "points": points, "wiring": report["wiring"],
            "lock_delay_ps": report["lock_delay_ps"]}


def collect(cells, line, results, command, log=print):
    name, seeds = line["name"], line["seeds"]
    mine = {job[0]: results[job[0]] for job in line["jobs"]}
    samples = read(mine, line["points"], cells, line["corner"].vdd, line["work"])
    if sorted(samples) != seeds:
        missing = sorted(set(seeds) - set(samples))
        raise ProbeError(f"{name}: no figures for seeds {missing}")
    for seed in seeds:
        one = samples[seed]
        log(f"  {name} seed {seed}: mean cell delay {one['tau_ps']:.1f} ps (rise {one['tau_rise_ps']:.1f}, "
            f"fall {one['tau_fall_ps']:.1f}), DNL {one['dnl']:.4f} ({one['dnl_edge']}), "
            f"slow end {one['slow_end_ps']:.1f} ps, supply {one['supply_ua']:.1f} uA")
    controls = line["controls"]
    return {"generated_by": command, "cell": name, "netlist": str(line["source"]),
            "netlist_sha1": predict.digest(line["netlist"]), "section": "tt_mm",
            "samples": len(seeds), "seeds": seeds, "controls": {"vcn": controls[0], "vcp": controls[1]},
            "wiring_ff": line["wiring"], "lock_delay_ps": line["lock_delay_ps"],
            "thread_minutes": sum(seconds for _, seconds in mine.values()) / 60,
            **summary(samples), "per_sample": {str(seed): samples[seed] for seed in seeds}}


def main(argv=None):
    parser = argparse.ArgumentParser(description="schematic Monte Carlo probe of the delay lines")
    parser.add_argument("--cells", type=int, nargs="+", default=[16, 15])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED, help="first seed")
    parser.add_argument("--chunks", type=int, default=CHUNKS, help="ngspice runs per line")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--netlists", default="netlists")
    parser.add_argument("--params", default="params")
    parser.add_argument("--reports", default="reports", help="folder of the sizing reports")
    parser.add_argument("--spec", default="signoff/dllcore.limits.toml")
    parser.add_argument("--work", default="build/probe")
    parser.add_argument("--out", default="reports")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    args.command = "python tools/vcdl_probe.py" + ("" if args.cells == [16, 15] else " --cells " +
                                                   " ".join(map(str, args.cells)))
    if args.samples < 2:
        parser.error("the probe needs at least 2 samples")

    # Plan every line, then run all samples on one pool of single-thread processes
    try:
        lines = {cells: plan(cells, args) for cells in args.cells}
        results = predict.run_decks([job for line in lines.values() for job in line["jobs"]], args.jobs)
    except (ProbeError, predict.InputError, SizeError) as error:
        print(f"vcdl_probe: FAIL: {error}", file=sys.stderr)
        return 2

    status = 0
    for cells, line in lines.items():
        try:
            result = collect(cells, line, results, args.command)
        except (ProbeError, predict.InputError) as error:
            print(f"vcdl_probe: FAIL: {error}", file=sys.stderr)
            status = 2
            continue
        name = line["name"]
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / f"probe_{name}.json").write_text(json.dumps(result, indent=1) + "\n")
        (out / f"probe_{name}.md").write_text(markdown(name, result, args.command))
        top, sigma, slow = result["worst_dnl"], result["sigma"], result["slow_end"]
        print(f"{name}: mean cell delay {result['tau_mean_ps']['mean']:.1f} ps against {result['lock_delay_ps']:.1f} ps, "
              f"worst DNL {top['dnl']:.4f} (seed {top['seed']}), sigma {sigma['rise']:.2%} rising and "
              f"{sigma['fall']:.2%} falling, slow end {slow['mean_ps']:.1f} ps +- {slow['sigma_ps']:.1f} ps "
              f"({slow['min_ps']:.1f} to {slow['max_ps']:.1f}), supply {result['supply_ua']['mean']:.1f} uA, "
              f"{result['thread_minutes']:.1f} thread-minutes")
        print(f"{name}: wrote {out}/probe_{name}.json and {out}/probe_{name}.md")
        if top["dnl"] > DNL_LIMIT:
            print(f"{name}: worst DNL {top['dnl']:.4f} is above {DNL_LIMIT}")
    return status


if __name__ == "__main__":
    sys.exit(main())

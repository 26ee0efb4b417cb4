"""isadel predict"""

import sys
import time
from pathlib import Path

from .. import kit
from ..size.vcdl import SizeError
from ..size.vcdl import corners as spec_corners
from . import extracted, montecarlo, schematic
from .bench import run_decks, snapshot
from .inputs import InputError
from .report import Line, load_report
from .verdict import LIMIT, PREFIX, judge, pending_rows
from .writer import markdown, side_by_side, text_table

LINES = (16, 15)


def comparisons(line, corners):
    """Every comparison of a line, corner by corner, and the Monte Carlo items last"""
    found = []
    for corner in corners:
        found += schematic.comparisons(line, corner)
        found += extracted.comparisons(line, corner)
    return found + montecarlo.comparisons(line)


def command_text(args):
    words = ["isadel predict"]
    if args.schematic_only:
        words.append("--schematic-only")
    if list(args.cells) != list(LINES):
        words += ["--cells", *map(str, args.cells)]
    return " ".join(words)


def main(args):
    sys.stdout.reconfigure(line_buffering=True)
    started = time.monotonic()
    command = command_text(args)
    try:
        corners = spec_corners(args.spec)
        lines = []
        for cells in args.cells:
            netlist = Path(args.netlists) / f"vcdl{cells}.spice"
            if not netlist.is_file():
                raise InputError(f"{netlist} not found; write it with 'isadel size vcdl --cells {cells}'")
            report = load_report(Path(args.reports) / f"size_vcdl{cells}.json", corners)
            if report["cells"] != cells:
                raise InputError(f"size_vcdl{cells}.json is the report of {report['cells']} cells")
            lines.append(Line(cells, report, snapshot(netlist, args.work), netlist))
            print(f"isadel predict: vcdl{cells} wiring from the sizing report, "
                  + ", ".join(f"{net} {value:.4g} fF" for net, value in report["wiring"].items()))
        rows = pending_rows(args.pending)

        # Simulate the schematic at every corner
        jobs, plan = schematic.schematic_jobs(lines, corners, args.lut, args.work)
        print(f"isadel predict: {len(jobs)} schematic runs on {args.jobs} single-thread ngspice processes")
        results = run_decks(jobs, args.jobs)
        schematic.read_schematic(plan, results, args.work)
        thread_seconds = sum(seconds for _, seconds in results.values())

        # Read the extracted figures and the Monte Carlo probes
        if args.schematic_only:
            print("isadel predict: the extracted part was not run (--schematic-only); no figure of signoff run "
                  "was read, and the extracted items were not judged")
        else:
            extracted.read_extracted(args.signoff, lines, corners)
        for line in lines:
            montecarlo.read_probe(Path(args.reports) / f"probe_vcdl{line.cells}.json", line)
            line.comparisons = comparisons(line, corners)
    except (InputError, SizeError, kit.KitError) as error:
        print(f"isadel predict: {error}", file=sys.stderr)
        print("isadel predict: FAIL (an input is missing or unreadable, or a simulation failed)", file=sys.stderr)
        return 2

    # Print and write the tables
    everything = [one for line in lines for one in line.comparisons]
    judged = [one.item for one in everything]
    misses, unlisted, stale, unjudged = judge(everything, rows, judged)
    for line in lines:
        print(f"\nvcdl{line.cells}")
        print(text_table(side_by_side(line)))
        path = Path(args.out) / f"predict_vcdl{line.cells}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(markdown(line, corners, command, not args.schematic_only, misses))
        print(f"isadel predict: wrote {path}")
    print(f"\nMisses beyond {LIMIT:.0%}: {len(misses)}")
    for one in misses:
        print("  " + one.row())
    for one in unlisted:
        print(f"isadel predict: {one.item} misses and is not listed in {args.pending}")
    for key in stale:
        print(f"isadel predict: {PREFIX}{key} is listed in {args.pending} but nothing misses there any more")
    for key in unjudged:
        print(f"isadel predict: {PREFIX}{key} was not judged in this run")
    print(f"isadel predict: {thread_seconds / 60:.1f} thread-minutes of ngspice, "
          f"{(time.monotonic() - started) / 60:.1f} minutes in all")
    if unlisted or stale:
        print("isadel predict: FAIL")
        return 1
    print("isadel predict: PASS" + (" (schematic part only)" if args.schematic_only else ""))
    return 0

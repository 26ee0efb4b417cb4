"""Predictions against the extracted lines that signoff left"""

import json
from pathlib import Path

from .inputs import InputError, values
from .verdict import compare


def bench_names(cells):
    return [f"tau{cells}_ps_c1", f"tau{cells}_ps_c3", f"tau{cells}_ps_lk", f"idd{cells}_ua_lk"]


def read_extracted(folder, lines, corners):
    folder = Path(folder)
    report = folder / "report.json"
    if not report.is_file():
        raise InputError(f"{report} not found; run 'signoff run signoff/dllcore.toml' first")
    try:
        json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{report} is not valid JSON: {error}") from None
    for corner in corners:
        log = folder / "spec" / "vcdl_delay" / corner.name / "run.log"
        if not log.is_file():
            raise InputError(f"{log} not found: signoff left no vcdl_delay run at {corner.name}")
        text = log.read_text(errors="replace")
        for line in lines:
            found = values(text, bench_names(line.cells), str(log))
            line.extracted[corner.name] = dict(zip(("slow", "fast", "ttlock", "supply"), found.values()))


def comparisons(line, corner):
    """Predictions of one corner against the extracted line, empty where signoff was not read"""
    row = line.report["corners"][corner.name]
    base = f"vcdl{line.cells}:{corner.name}"
    extracted = line.extracted.get(corner.name)
    if not extracted:
        return []
    tt_mean = (row["tt_controls.delay_ps.rise"] + row["tt_controls.delay_ps.fall"]) / 2
    return [compare(f"{base}:{key}:extracted", value, measured, unit) for key, value, unit, measured in (
        ("slow_end", row["slow_end_ps"], "ps", extracted["slow"]),
        ("fast_end", row["fast_end_ps"], "ps", extracted["fast"]),
        ("tt_mean", tt_mean, "ps", extracted["ttlock"]),
        ("tt_supply", row["tt_controls.supply_ua"], "uA", extracted["supply"]))]

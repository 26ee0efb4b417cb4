"""Comparisons and the pending list"""

import fnmatch
import math
from dataclasses import dataclass
from pathlib import Path

from .inputs import InputError

LIMIT = 0.2
PREFIX = "isadel:predict:"


# Comparison
@dataclass
class Comparison:
    item: str
    predicted: float
    simulated: float
    unit: str = ""

    @property
    def error(self):
        return self.simulated / self.predicted - 1

    @property
    def miss(self):
        return abs(self.error) > LIMIT

    def row(self):
        return (f"{PREFIX}{self.item}   predicted {self.predicted:.4g}{' ' + self.unit if self.unit else ''}, "
                f"simulated {self.simulated:.4g}{' ' + self.unit if self.unit else ''} ({100 * self.error:+.1f} %)")


def compare(item, predicted, simulated, unit=""):
    for label, value in (("predicted", predicted), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{item}: {label} value {value!r} is not a number")
    if predicted == 0:
        raise InputError(f"{item}: predicted value is zero, so no relative error exists")
    return Comparison(item, float(predicted), float(simulated), unit)


# Pending rows
def pending_rows(path):
    """{key: reason} of the isadel:predict rows"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} not found")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(PREFIX):
            rows[words[0][len(PREFIX):]] = words[1].strip() if len(words) > 1 else ""
    return rows


def judge(comparisons, rows, judged):
    """Misses that no row lists, and rows that list no miss among the items that were judged"""
    misses = [one for one in comparisons if one.miss]
    unlisted = [one for one in misses if not any(fnmatch.fnmatchcase(one.item, key) for key in rows)]
    stale, unjudged = [], []
    for key in rows:
        if not any(fnmatch.fnmatchcase(item, key) for item in judged):
            unjudged.append(key)
        elif not any(fnmatch.fnmatchcase(one.item, key) for one in misses):
            stale.append(key)
    return misses, unlisted, stale, unjudged

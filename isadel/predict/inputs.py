"""Reading of simulator output and report fields"""

import hashlib
import math
import re
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
MARKER = re.compile(r"^isadel-(sample|point) (\S+)$")


class InputError(Exception):
    pass


# Values printed by ngspice
def number(text, source, line):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{source}: garbled line '{line.strip()}'") from None
    if not math.isfinite(value):
        raise InputError(f"{source}: '{line.strip()}' is not a finite number")
    return value


def values(output, names, source):
    """The named 'name = number' lines of an output; a name that is missing, garbled or printed twice
    with two values fails"""
    wanted = {name.lower() for name in names}
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        value = number(match.group(2), source, line)
        if name in found and found[name] != value:
            raise InputError(f"{source}: {name} printed twice, {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise InputError(f"{source}: no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def blocks(output, source):
    """{(sample, point): text} from the markers that the decks echo"""
    found, key, sample = {}, None, None
    for line in output.splitlines():
        match = MARKER.match(line.strip())
        if match:
            if match.group(1) == "sample":
                sample = match.group(2)
                key = (sample, None)
            else:
                key = (sample, match.group(2))
            if key in found:
                raise InputError(f"{source}: {' '.join(str(part) for part in key if part)} appears twice")
            found[key] = []
            continue
        if key is not None:
            found[key].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


# Report fields
def pick(data, path, source):
    """A field of the report by its dotted path; a missing field or a non-number fails"""
    value = data
    for part in path.split("."):
        if isinstance(value, list):
            value = value[int(part)] if part.isdigit() and int(part) < len(value) else None
        elif isinstance(value, dict):
            value = value.get(part)
        else:
            value = None
        if value is None:
            raise InputError(f"{source}: field {path} is missing")
    return value


def figure(data, path, source):
    value = pick(data, path, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{source}: field {path} is {value!r}, not a number")
    return float(value)


def digest(path):
    return hashlib.sha1(Path(path).read_bytes()).hexdigest()

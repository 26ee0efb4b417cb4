"""ngspice batch runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

FAULT = re.compile(r"^\s*error.*$|^.*(could not find a valid modelname|timestep too small).*$", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*error: measure\b|^.*\bmeas\b.*\bfailed!\s*$", re.I)
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class SpiceError(Exception):
    pass


def run(deck, folder, name="run", timeout=600, init=None, marker=None, failed_measures=False):
    """Run a deck in batch mode; init is the text of a start-up file, marker a line the deck must reach.
    failed_measures lets a deck that marks its own missing measures go on past them."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    # Keep each run on one thread, with its own start-up file if one is given
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if init is not None:
        (folder / ".spiceinit").write_text(init)
        env["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice on {path} ran past {timeout} s") from None
    output = done.stdout + done.stderr
    log = folder / f"{name}.out"
    log.write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice failed on {path} (exit {done.returncode}); see {log}")
    if not output.strip():
        raise SpiceError(f"ngspice printed nothing for {path}")
    lines = output.splitlines()
    if failed_measures:
        lines = [line for line in lines if not FAILED_MEASURE.match(line)]
    fault = FAULT.search("\n".join(lines))
    if fault:
        raise SpiceError(f"ngspice reported '{fault.group(0).strip()[:120]}' for {path}; see {log}")
    if marker and marker not in output:
        raise SpiceError(f"ngspice stopped before the end of {path}; see {log}")
    return output


def measures(output, names):
    found = {key: float(value) for key, value in MEASURE.findall(output)}
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name] for name in names}

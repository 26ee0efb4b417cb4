"""ngspice batch runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class SpiceError(Exception):
    pass


def run(deck, folder, name="run", timeout=600):
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    # Keep each run on one thread
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice on {path} ran past {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    if done.returncode != 0 or re.search(r"^\s*Error|could not find a valid modelname", output, re.MULTILINE):
        raise SpiceError(f"ngspice failed on {path} (exit {done.returncode}); see {folder / (name + '.out')}")
    return output


def measures(output, names):
    found = {key: float(value) for key, value in MEASURE.findall(output)}
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name] for name in names}

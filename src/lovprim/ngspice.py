import os
import re
import subprocess
from pathlib import Path

TROUBLE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small",
                     re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)", re.MULTILINE)


class SimulationError(Exception):
    pass


def run_batch(folder, deck, spice):
    """Run ngspice on deck in folder with one thread and the .spiceinit in spice, and return its log.

    The log is written beside the deck, with the deck's stem. A non-zero exit or an
    error reported in the log raises SimulationError.
    """
    folder = Path(folder)
    path = folder / f"{Path(deck).stem}.log"
    environment = os.environ | {"SPICE_USERINIT_DIR": str(spice), "OMP_NUM_THREADS": "1"}
    with open(path, "wb") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    text = path.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {done.returncode}")
    if TROUBLE.search(text):
        raise SimulationError(f"{path}: ngspice reported an error")
    return text


def printed(log, names, where):
    """The named figures of a log as numbers, each printed exactly once."""
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name, []).append(value)
    values = {}
    for name in names:
        lines = found.get(name, [])
        if len(lines) != 1:
            raise SimulationError(f"{where}: {name} printed {len(lines)} times")
        try:
            values[name] = float(lines[0])
        except ValueError:
            raise SimulationError(f"{where}: {name} is not a number: {lines[0]}") from None
    return values

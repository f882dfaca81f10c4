# ngspice runs for command benches
import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"unable to open|measure .*failed|could not find|cannot open shared library|"
                     r"failed to load simulation binary|mismatched xspice/co-simulator", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def figures(text, wanted):
    """The last value printed as 'name = number' for each wanted name, which must all be finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in wanted:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    broken = [name for name in wanted if not math.isfinite(found[name])]
    if broken:
        raise SimulationError(f"ngspice printed no finite value for {', '.join(broken)}")
    return {name: found[name] for name in wanted}


def run_log(deck, folder, name):
    """Write the deck into the folder, run ngspice on one thread, and return its log. No time limit is set
    here, so a slower machine gives the same verdict later; signoff's own limit for each bench is the guard."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {path.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        line = next((line for line in log.splitlines() if FAILURE.search(line)), f"exit code {done.returncode}")
        raise SimulationError(f"{path}: {line.strip()}")
    return log


def run(deck, folder, name, wanted):
    """Run the deck as run_log does, and return the wanted figures."""
    return figures(run_log(deck, folder, name), wanted)


def run_log_retrying(attempts, folder):
    """Run each (name, deck, setting) in turn until one is not stopped on a time step too small, and return
    that run's log and setting. Any other failure, or a stop in the last attempt, raises."""
    attempts = list(attempts)
    for count, (name, deck, setting) in enumerate(attempts):
        try:
            return run_log(deck, folder, name), setting
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or count == len(attempts) - 1:
                raise
            print(f"{name}: time step too small, running again with {attempts[count + 1][2]}", flush=True)

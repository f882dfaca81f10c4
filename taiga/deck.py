# Deck benches run under signoff as commands, so that a run that ngspice stops on a time step too small is run again
import argparse
import os
import re
import sys
from pathlib import Path

from . import closed_loop, ngspice

# Each later attempt is at least as accurate as the first: trapezoidal integration, a tighter tolerance, or both.
ATTEMPTS = ("", ".option method=trap", ".option reltol=5e-4", ".option method=trap reltol=5e-4",
            ".option reltol=2e-4", ".option method=trap reltol=2e-4")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
MEASURED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def compose(deck, header, netlist, extra=""):
    """The deck with the kit header and the cell netlist, its includes made absolute and the header's
    parameters restated after the deck's own, as signoff composes a deck bench."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match[1]):
            line = f".include {(deck.parent / match[1]).resolve()}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    params = [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]
    text = [lines[0], f".include {header}", f".include {netlist}", *body, *params]
    if extra:
        text.append(extra)
    return "\n".join(text + [".end"]) + "\n"


def printed(log):
    """Every 'name = number' line that the deck printed, as signoff reads a deck's log."""
    found = {}
    for line in log.splitlines():
        match = MEASURED.match(line)
        if match:
            found[match[1]] = match[2]
    return found


def run(deck):
    header, netlist, folder = closed_loop.environment()
    runs = [(deck.stem if not count else f"{deck.stem}_attempt{count + 1}", compose(deck, header, netlist, extra),
             f"'{extra}'" if extra else "the configured options") for count, extra in enumerate(ATTEMPTS)]
    log, setting = ngspice.run_log_retrying(runs, folder)
    if setting != runs[0][2]:
        print(f"{deck.stem}: finished with {setting}", flush=True)
    return printed(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taiga.deck")
    parser.add_argument("deck", type=Path)
    args = parser.parse_args(argv)
    try:
        figures = run(args.deck.resolve())
    except ngspice.SimulationError as error:
        print(f"deck bench failed: {error}", file=sys.stderr)
        return 1
    if not figures:
        print(f"deck bench failed: {args.deck} printed no figure", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

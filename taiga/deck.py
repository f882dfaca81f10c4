# Deck benches run under signoff as commands, so that a run that ngspice stops on a time step too small is run again
import argparse
import os
import re
import sys
from pathlib import Path

from . import closed_loop, ngspice, nodes

# Each later attempt is at least as accurate as the first: trapezoidal integration, a tighter tolerance, or both.
ATTEMPTS = ("", ".option method=trap", ".option reltol=5e-4", ".option method=trap reltol=5e-4",
            ".option reltol=2e-4", ".option method=trap reltol=2e-4", ".option reltol=1e-4")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
MEASURED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def compose(deck, header, netlist, extra="", tail=()):
    """The deck with the kit header and the cell netlist, its includes made absolute and the header's
    parameters restated after the deck's own, as signoff composes a deck bench, then the tail lines."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match[1]):
            line = f".include {(deck.parent / match[1]).resolve()}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
        if match and Path(match[1]).name == "taiga_pump.spice":
            body.extend(closed_loop.controller_lines(netlist, header))
    params = [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]
    text = [lines[0], f".include {header}", f".include {netlist}", *body, *params]
    if extra:
        text.append(extra)
    return "\n".join(text + list(tail) + [".end"]) + "\n"


def bench_text(text, folder=None, depth=0):
    """The project's own lines of a composed deck, with its includes from benches/ and spice/ read in."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        path = (folder / match[1] if folder and not os.path.isabs(match[1]) else Path(match[1])).resolve() if match else None
        if path and path.parent.name in ("benches", "spice") and path.parent.parent == closed_loop.ROOT and depth < 8:
            lines.append(bench_text(path.read_text(), path.parent, depth + 1))
        elif not match:
            lines.append(line)
    return "\n".join(lines)


def highest_node_lines(deck, header, netlist, cells):
    """Lines that watch every node of the cells, found in the netlist that this run simulates."""
    composed = bench_text(compose(deck, header, netlist))
    top = (closed_loop.ROOT / "spice/taiga_pump.spice").read_text()
    try:
        watched = nodes.probes(netlist.read_text(), top, composed, cells)
        return nodes.highest_node_block(watched)
    except nodes.NetlistError as error:
        raise ngspice.SimulationError(f"can't list the nodes of {', '.join(cells)}: {error}") from None


def printed(log):
    """Every 'name = number' line that the deck printed, as signoff reads a deck's log."""
    found = {}
    for line in log.splitlines():
        match = MEASURED.match(line)
        if match:
            found[match[1]] = match[2]
    return found


def run(deck, highest=()):
    header, netlist, folder = closed_loop.environment()
    tail = highest_node_lines(deck, header, netlist, highest) if highest else ()
    runs = [(deck.stem if not count else f"{deck.stem}_attempt{count + 1}", compose(deck, header, netlist, extra, tail),
             f"'{extra}'" if extra else "the configured options") for count, extra in enumerate(ATTEMPTS)]
    log, setting = ngspice.run_log_retrying(runs, folder)
    if setting != runs[0][2]:
        print(f"{deck.stem}: finished with {setting}", flush=True)
    return printed(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taiga.deck")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--highest", nargs="+", default=(), metavar="CELL",
                        help="also print vmax_v, the highest voltage on any node of these cells")
    args = parser.parse_args(argv)
    try:
        figures = run(args.deck.resolve(), args.highest)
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

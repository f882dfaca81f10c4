# Branch capacitance of the pump core
import math
import os
import sys
from pathlib import Path

from taiga import ngspice, nodes

# pumping capacitor of each branch: top plate, driven bottom plate
BRANCHES = {
    "1": (("X1", "PLA1"), ("Y1", "PLB1")),
    "2": (("X2", "PLA2"), ("Y2", "PLB2")),
}
FREQUENCY = 1e6


def subcircuit(text, name):
    """The element lines of one subcircuit, continuation lines joined, in their own case."""
    inside = False
    body = []
    for line in nodes.logical_lines(text, lower=False):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise ValueError(f"no subcircuit {name} in the netlist")


def terminals(line):
    """Name, nodes and the rest of a two-terminal capacitor line, or None for any other element."""
    words = line.split()
    kind = words[0][0].upper()
    if kind == "C" and len(words) >= 4:
        return words[0], words[1:3], words[3:]
    if kind == "X":
        named = nodes.positional(words)
        if len(named) == 3 and named[-1].lower() == "cap_cmim":
            return words[0], named[:2], words[3:]
    return None


def branch_elements(lines, top, bottom):
    """Capacitors that join the two plates of a branch, MIM or parasitic, as (name, top plate first, rest)."""
    pair = {top.lower(), bottom.lower()}
    found = []
    for line in lines:
        element = terminals(line)
        if element and {node.lower() for node in element[1]} == pair:
            name, nodes, rest = element
            found.append((name, nodes[0].lower() == top.lower(), rest))
    mims = [item for item in found if item[0][0].upper() == "X"]
    if not mims:
        raise ValueError(f"no cap_cmim between {top} and {bottom}")
    return found


def drawn_elements(lines, top, bottom):
    """MIM capacitors with a plate on the branch's plate drive, as (name, other plate first, rest).

    The plate drive is a port, so it keeps its name in any extraction, and a unit whose top plate
    reaches no pumped node still counts as drawn."""
    found = []
    for line in lines:
        element = terminals(line)
        if element and element[0][0].upper() == "X":
            name, nets, rest = element
            on_drive = [net.lower() == bottom.lower() for net in nets]
            if any(on_drive) and not all(on_drive):
                found.append((name, not on_drive[0], rest))
    if not found:
        raise ValueError(f"no cap_cmim on {bottom}")
    return found


def deck(header, lines, elements=branch_elements):
    """An AC deck that drives each branch's top plate with its bottom plate grounded."""
    out = ["Pump core branch capacitance", f".include {header}"]
    names = []
    for stage, branches in BRANCHES.items():
        for side, (top, bottom) in zip("ab", branches):
            net = f"t{stage}{side}"
            names.append(net)
            out.append(f"v{net} {net} 0 dc 0 ac 1")
            for index, (name, top_first, rest) in enumerate(elements(lines, top, bottom)):
                nodes = f"{net} 0" if top_first else f"0 {net}"
                out.append(f"{name[0]}{net}_{index} {nodes} {' '.join(rest)}")
    out.append(".control")
    out.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
    for net in names:
        out.append(f"let c{net} = 1e12*abs(imag(i(v{net})))/(2*pi*{FREQUENCY})")
        out.append(f"echo c{net}_pf = $&c{net}")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n", names


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"branch bench failed: {error} is not set", file=sys.stderr)
        return 1
    try:
        lines = subcircuit(netlist.read_text(), "cp_core")
        text, names = deck(header, lines)
        found = ngspice.run(text, folder, "branches", [f"c{net}_pf" for net in names])
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"branch bench failed: {error}", file=sys.stderr)
        return 1

    # Print each stage's branches and their difference
    worst = 0.0
    for stage in BRANCHES:
        a, b = found[f"ct{stage}a_pf"], found[f"ct{stage}b_pf"]
        mismatch = 100 * (a - b) / (0.5 * (a + b))
        worst = max(worst, abs(mismatch))
        print(f"stage{stage}_a_pf = {a:.5f}")
        print(f"stage{stage}_b_pf = {b:.5f}")
        print(f"stage{stage}_mismatch_pct = {mismatch:.4f}")
    print(f"mismatch_pct = {worst:.4f}")
    return 0 if math.isfinite(worst) else 1


if __name__ == "__main__":
    sys.exit(main())

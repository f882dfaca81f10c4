# Every node of chosen cells, as a bench names it
import re

TWO_TERMINAL = "crldv"


class NetlistError(ValueError):
    pass


def logical_lines(text, lower=True):
    """Lines with '+' continuations joined and comments dropped, in lower case unless told otherwise."""
    lines = []
    for raw in (text.lower() if lower else text).splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each .subckt's ports and body lines, by name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not line.startswith("."):
            found[current][1].append(words)
    return found


def positional(words):
    """The words of an instance line after its name and before its first parameter: nets, then the model."""
    named = []
    for word in words[1:]:
        if "=" in word:
            break
        named.append(word)
    return named


def device_nets(words):
    """The nets of one device line."""
    kind = words[0][0]
    if kind == "x":
        named = positional(words)
        if len(named) < 2:
            raise NetlistError(f"instance with no nets: {' '.join(words)}")
        return named[:-1]
    if kind == "m":
        return words[1:5]
    if kind in TWO_TERMINAL:
        return words[1:3]
    raise NetlistError(f"device kind '{kind}' is not known here: {' '.join(words)}")


def cell_nets(text, cell):
    """Ports and internal nets of a cell, each in the order first seen."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    ports, body = cells[cell]
    internal = []
    for words in body:
        for net in device_nets(words):
            if net not in ports and net not in internal:
                internal.append(net)
    return ports, internal


def instance_of(text, top, cell):
    """The instance name and nets of the one instance of cell inside top."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    found = [words for words in cells[top][1] if words[0].startswith("x") and positional(words)[-1] == cell]
    if len(found) != 1:
        raise NetlistError(f"{top} holds {len(found)} instances of {cell}, not one")
    return found[0][0], device_nets(found[0])


def bench_instance(deck_text, top):
    """The instance name and nets of the top cell in a bench deck."""
    for line in logical_lines(deck_text):
        words = line.split()
        if words[0].startswith("x") and positional(words)[-1] == top:
            return words[0], positional(words)[:-1]
    raise NetlistError(f"the bench has no instance of {top}")


def probes(netlist_text, top_text, deck_text, cells, top="taiga_pump"):
    """The bench's name of every node of each cell, ground left out, each node once."""
    top_ports, _ = subcircuits(top_text)[top]
    dut, dut_nets = bench_instance(deck_text, top)
    if len(dut_nets) != len(top_ports):
        raise NetlistError(f"{dut} has {len(dut_nets)} nets, {top} has {len(top_ports)} ports")
    outside = dict(zip(top_ports, dut_nets))
    names = []
    for cell in cells:
        instance, nets = instance_of(top_text, top, cell)
        ports, internal = cell_nets(netlist_text, cell)
        if len(nets) != len(ports):
            raise NetlistError(f"{instance} has {len(nets)} nets, {cell} has {len(ports)} ports")
        for net in nets:
            names.append(outside.get(net, f"{dut}.{net}"))
        names.extend(f"{dut}.{instance}.{net}" for net in internal)
    unique = []
    for name in names:
        if name not in ("0", "gnd") and name not in unique:
            unique.append(name)
    return unique


def highest_node_block(nodes, figure="vmax_v"):
    """ngspice lines that save every node and print the highest voltage among them and where it is."""
    if not nodes:
        raise NetlistError("no node to watch")
    bad = [node for node in nodes if not re.fullmatch(r"[\w.\[\]#]+", node)]
    if bad:
        raise NetlistError(f"node names ngspice can't take in v(): {bad}")
    lines = [f".save v({node})" for node in nodes]
    lines += [".control", f"let {figure} = -1e9", "let watched = 0"]
    for node in nodes:
        lines += [f"let node_peak = vecmax(v({node}))",
                  "let watched = watched + 1",
                  f"if node_peak > {figure}",
                  f"  let {figure} = node_peak",
                  f"  set highest_node = \"{node}\"",
                  "end"]
    lines += [f"echo \"{figure} = $&{figure}\"", "echo \"nodes_watched = $&watched\"",
              "echo \"highest node: $highest_node\"", "meas tran highest_node_peak max v($highest_node)", ".endc"]
    return lines

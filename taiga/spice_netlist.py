"""Yosys JSON netlist to a SPICE subcircuit of sg13g2 standard cells."""

import argparse
import json
import os
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    """The input can't be written as a trustworthy SPICE netlist."""


def read_subckt_ports(path):
    """Return {cell: [port, ...]} from the .subckt lines of a SPICE library."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"can't read cell library {path}: {error}")

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            if words[1] in ports:
                raise NetlistError(f"cell {words[1]} is defined twice in {path}")
            ports[words[1]] = pins
    if not ports:
        raise NetlistError(f"no .subckt lines in {path}")
    return ports


def attribute_set(module, key):
    """True when a Yosys attribute (a binary string or a number) is non-zero."""
    value = module.get("attributes", {}).get(key)
    if value is None:
        return False
    text = str(value)
    return int(text, 2) != 0 if text and set(text) <= {"0", "1"} else bool(text)


def pick_top(modules):
    """Return (name, module) of the top module of a Yosys JSON design."""
    tops = [name for name, module in modules.items() if attribute_set(module, "top")]
    if not tops:
        tops = [name for name, module in modules.items()
                if not attribute_set(module, "blackbox") and module.get("cells")]
    if len(tops) != 1:
        raise NetlistError(f"expected one top module, found {tops or 'none'}")
    return tops[0], modules[tops[0]]


def sanitize(name):
    """Turn a Verilog name into a SPICE node name."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_names(module):
    """Map each net bit to a node name, ports first, then public wires."""
    names = {}
    taken = set(SUPPLY_PINS)
    port_list = []

    for port, info in module["ports"].items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        for index, bit in enumerate(bits):
            node = sanitize(port) if len(bits) == 1 else f"{sanitize(port)}_{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to constant {bit!r}; add a buffer or tie cell in synthesis")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} share one net; add a buffer in synthesis")
            if node in taken:
                raise NetlistError(f"port name {node} clashes with another node")
            names[bit] = node
            taken.add(node)
            port_list.append(node)

    for wire, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            node = sanitize(wire) if len(bits) == 1 else f"{sanitize(wire)}_{index}"
            while node in taken:
                node += "_"
            names[bit] = node
            taken.add(node)
    return names, port_list, taken


def convert(design, library, top_name=None):
    """Return the SPICE text for a Yosys JSON design."""
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("no modules in the JSON netlist")
    if top_name:
        if top_name not in modules:
            raise NetlistError(f"module {top_name} not in the JSON netlist")
        module = modules[top_name]
    else:
        top_name, module = pick_top(modules)
    if not isinstance(module.get("ports"), dict) or not isinstance(module.get("cells"), dict):
        raise NetlistError(f"module {top_name} has no ports or cells")

    names, port_list, taken = bit_names(module)

    def node(bit, where):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is driven by {bit!r}")
        if bit not in names:
            name = f"n{bit}"
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
        return names[bit]

    lines = [f".subckt {sanitize(top_name)} {' '.join(SUPPLY_PINS + tuple(port_list))}"]
    drivers = {}
    for count, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell.get("type", "")
        if kind not in library:
            raise NetlistError(f"cell {cell_name} is of unknown type {kind!r}")
        pins = library[kind]
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})

        # every connected pin must exist in the library cell
        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"pin {pin} of {kind} ({cell_name}) is not in the cell library")

        # name each instance after the net it drives, so benches can reach a register's inside by a fixed path
        driven = [connections[pin][0] for pin in pins
                  if directions.get(pin) == "output" and len(connections.get(pin) or []) == 1 and isinstance(connections[pin][0], int)]
        instance = f"X{node(driven[0], f'output of {cell_name}')}" if driven else f"X{count}"
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
                continue
            bits = connections.get(pin)
            if bits is None or len(bits) == 0:
                if directions.get(pin) == "output":
                    nodes.append(f"nc_{instance}_{pin}")
                    continue
                raise NetlistError(f"input {pin} of {kind} ({cell_name}) is not connected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {kind} ({cell_name}) has {len(bits)} bits")
            nodes.append(node(bits[0], f"pin {pin} of {cell_name}"))
            if directions.get(pin) == "output":
                if not isinstance(bits[0], int):
                    raise NetlistError(f"output {pin} of {cell_name} drives a constant")
                if bits[0] in drivers:
                    raise NetlistError(f"net {names[bits[0]]} has two drivers")
                drivers[bits[0]] = cell_name
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    # every output port needs a driver
    for port, info in module["ports"].items():
        if info.get("direction") == "output":
            for bit in info["bits"]:
                if bit not in drivers:
                    raise NetlistError(f"output port {port} has no driving cell")

    lines.append(f".ends {sanitize(top_name)}")
    header = [f"* {sanitize(top_name)}, sg13g2 standard cells",
              f"* {len(module['cells'])} cells, ports in the order of the cell library's .subckt lines"]
    return "\n".join(header + lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("spice_out")
    parser.add_argument("--cells", help="standard-cell SPICE library (default: the kit's under PDK_ROOT)")
    parser.add_argument("--top", help="top module (default: the one Yosys marks as top)")
    args = parser.parse_args(argv)

    try:
        cells = args.cells
        if cells is None:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set and no --cells was given")
            cells = os.path.join(os.environ["PDK_ROOT"], STDCELL_SPICE)
        library = read_subckt_ports(cells)
        try:
            with open(args.json_netlist) as handle:
                design = json.load(handle)
        except (OSError, ValueError) as error:
            raise NetlistError(f"can't read {args.json_netlist}: {error}")
        text = convert(design, library, args.top)
    except NetlistError as error:
        print(f"spice_netlist: error: {error}", file=sys.stderr)
        return 1

    with open(args.spice_out, "w") as handle:
        handle.write(text)
    print(f"spice_netlist: wrote {args.spice_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

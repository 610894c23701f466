#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}

# Cell outputs that Yosys may leave unconnected (the unused side of a tie cell, the
# spare output of a flop). Any other missing pin is an error.
FLOATING_OUTPUTS = {"HI", "LO", "Q_N"}


class NetlistError(Exception):
    pass


# YOSYS JSON

def read_json(path):
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    try:
        design = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: not a JSON netlist: {error}") from None
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path}: no 'modules' object, not a Yosys JSON netlist")
    return design["modules"]


def flag(attributes, name):
    # Yosys writes integer attributes as binary strings
    value = attributes.get(name, 0)
    if isinstance(value, str):
        return "1" in value
    return bool(value)


def choose_module(modules, top, source):
    if top:
        if top not in modules:
            raise NetlistError(f"module {top} not found in {source}")
        return top, modules[top]
    designs = {name: module for name, module in modules.items()
               if not flag(module.get("attributes", {}), "blackbox")}
    marked = [name for name, module in designs.items() if flag(module.get("attributes", {}), "top")]
    if len(marked) == 1:
        return marked[0], designs[marked[0]]
    if len(designs) == 1:
        return next(iter(designs.items()))
    raise NetlistError(f"{len(designs)} modules in {source} and none marked top, choose one with --top")


def field(record, key, kind, where):
    value = record.get(key)
    if not isinstance(value, kind):
        raise NetlistError(f"{where}: '{key}' missing or malformed")
    return value


# CELL LIBRARY

def read_cell_ports(path):
    if not path.is_file():
        raise NetlistError(f"cell library not found: {path}")
    ports = {}
    current = None
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if current is not None and line.startswith("+"):
            ports[current].extend(line[1:].split())
            continue
        current = None
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1]
            ports[current] = fields[2:]
    return ports


# NET NAMES

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Names:
    """Hands out SPICE names that differ in more than case."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved}

    def take(self, base):
        candidate = base
        suffix = 1
        while candidate.lower() in self.used:
            candidate = f"{base}_{suffix}"
            suffix += 1
        self.used.add(candidate.lower())
        return candidate


def net_names(name, module, power, ground):
    """Maps each Yosys bit number to a node: the port's name, else a named wire, else net<bit>."""
    where = f"module {name}"
    ports = field(module, "ports", dict, where)
    names = Names([power, ground])
    nodes = {}

    for port, record in ports.items():
        bits = field(record, "bits", list, f"{where}: port {port}")
        if len(bits) != 1:
            raise NetlistError(f"port {port} is a bus, only scalar ports can be mapped")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to the constant {bit!r}, insert a tie cell")
        if bit in nodes:
            raise NetlistError(f"ports {nodes[bit]} and {port} are shorted, insert a buffer")
        if port.lower() in names.used:
            raise NetlistError(f"port {port} clashes with another port or a supply in SPICE, which ignores case")
        names.used.add(port.lower())
        nodes[bit] = port

    wires = field(module, "netnames", dict, where)
    for wire, record in sorted(wires.items(), key=lambda item: (bool(item[1].get("hide_name")), item[0])):
        if record.get("hide_name"):
            continue
        bits = field(record, "bits", list, f"{where}: net {wire}")
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in nodes:
                base = wire if len(bits) == 1 else f"{wire}[{index}]"
                nodes[bit] = names.take(spice_name(base))
    return nodes, names


# CONVERSION

def convert(name, module, cell_ports, power, ground, source):
    nodes, names = net_names(name, module, power, ground)

    def node(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where}: constant {bit!r}, the tie cells must carry every constant")
        if bit not in nodes:
            nodes[bit] = names.take(f"net{bit}")
        return nodes[bit]

    lines = [
        f"* Generated by scripts/netlist_spice.py from {source}, do not edit",
        " ".join([".subckt", name] + list(module["ports"]) + [power, ground]),
    ]
    labels = Names()
    cells = field(module, "cells", dict, f"module {name}")
    for number, (instance, record) in enumerate(cells.items()):
        cell = record.get("type")
        where = f"{instance} ({cell})"
        if cell not in cell_ports:
            raise NetlistError(f"{where}: cell not found in the cell library")
        pins = field(record, "connections", dict, where)
        order = cell_ports[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"{where}: pin {', '.join(unknown)} is not a port of the cell")

        terminals = []
        for pin in order:
            if pin in POWER_PINS:
                if pin in pins:
                    raise NetlistError(f"{where}: power pin {pin} is wired in the netlist")
                terminals.append(power if POWER_PINS[pin] == "power" else ground)
            elif pin in pins:
                bits = pins[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(f"{where}: pin {pin} must be one bit, found {bits!r}")
                terminals.append(node(bits[0], f"{where}: pin {pin}"))
            elif pin in FLOATING_OUTPUTS:
                terminals.append(names.take(f"nc_{number}_{pin}"))
            else:
                raise NetlistError(f"{where}: cannot map cell port {pin}")

        label = f"X{number}" if record.get("hide_name") else "X" + spice_name(instance)
        lines.append(" ".join([labels.take(label)] + terminals + [cell]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def default_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit."
    )
    parser.add_argument("netlist", type=Path, help="JSON netlist from Yosys write_json")
    parser.add_argument("output", type=Path, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the one marked top)")
    parser.add_argument("--cells", type=Path, default=default_cells(),
                        help="cell SPICE library (default: sky130_fd_sc_hd under $PDK_ROOT)")
    parser.add_argument("--power", default="dvdd", help="node for VPWR and VPB")
    parser.add_argument("--ground", default="vss", help="node for VGND and VNB")
    arguments = parser.parse_args(argv)

    try:
        if arguments.cells is None:
            raise NetlistError("PDK_ROOT is not set and --cells is not given")
        modules = read_json(arguments.netlist)
        name, module = choose_module(modules, arguments.top, arguments.netlist)
        text = convert(name, module, read_cell_ports(arguments.cells), arguments.power,
                       arguments.ground, arguments.netlist)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

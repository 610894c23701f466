#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}

# Cell outputs that Yosys may leave unconnected (the unused side of a tie cell, the
# spare output of a flop). Any other missing pin is an error.
FLOATING_OUTPUTS = {"HI", "LO", "Q_N"}

DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1"}

TOKEN = re.compile(
    r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\];,.=:{}])
    """,
    re.VERBOSE | re.DOTALL,
)


class NetlistError(Exception):
    pass


# VERILOG READER

class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"{self.text!r} (line {self.line})"


def tokenize(text, source):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            bad_line = text.splitlines()[line - 1] if text.splitlines() else ""
            raise NetlistError(f"{source}:{line}: cannot parse: {bad_line.strip()!r}")
        kind = match.lastgroup
        chunk = match.group()
        if kind == "escaped":
            tokens.append(Token("name", chunk[1:], line))
        elif kind in ("number", "name", "symbol"):
            tokens.append(Token(kind, chunk, line))
        line += chunk.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def peek(self):
        if self.index >= len(self.tokens):
            line = self.tokens[-1].line if self.tokens else 1
            return Token("end", "end of file", line)
        return self.tokens[self.index]

    def next(self):
        token = self.peek()
        if token.kind == "end":
            raise NetlistError(f"{self.source}: unexpected end of file")
        self.index += 1
        return token

    def fail(self, token, what):
        raise NetlistError(f"{self.source}:{token.line}: expected {what}, found {token.text!r}")

    def expect(self, text):
        token = self.next()
        if token.text != text:
            self.fail(token, repr(text))
        return token

    def name(self):
        token = self.next()
        if token.kind != "name":
            self.fail(token, "a name")
        return token.text

    def number(self):
        token = self.next()
        if token.kind != "number" or not token.text.isdigit():
            self.fail(token, "a bit index")
        return int(token.text)

    def net(self):
        # A scalar net or one bit of a bus. Constants and concatenations are refused
        # because the tie cells must already carry every constant.
        if self.peek().kind != "name":
            self.fail(self.peek(), "a net name or bit select")
        base = self.name()
        if self.peek().text == "[":
            self.next()
            bit = self.number()
            self.expect("]")
            return f"{base}[{bit}]"
        return base

    def separator(self):
        # True after a comma, False after the closing parenthesis of a list
        token = self.next()
        if token.text == ",":
            return True
        if token.text == ")":
            return False
        self.fail(token, "',' or ')'")

    def modules(self):
        found = {}
        while self.peek().kind != "end":
            token = self.next()
            if token.text != "module":
                self.fail(token, "'module'")
            module = self.module()
            found[module["name"]] = module
        return found

    def module(self):
        module = {"name": self.name(), "ports": [], "buses": {}, "instances": [], "aliases": []}
        if self.peek().text == "(":
            self.next()
            module["ports"].append(self.name())
            while self.separator():
                module["ports"].append(self.name())
        self.expect(";")

        while True:
            token = self.next()
            if token.text == "endmodule":
                return module
            if token.text in DECLARATIONS:
                self.declaration(module)
            elif token.text == "assign":
                left = self.net()
                self.expect("=")
                right = self.net()
                self.expect(";")
                module["aliases"].append((left, right, token.line))
            elif token.kind == "name":
                self.instance(module, token)
            else:
                self.fail(token, "a declaration, assign or cell instance")

    def declaration(self, module):
        width = None
        if self.peek().text == "[":
            self.next()
            high = self.number()
            self.expect(":")
            low = self.number()
            self.expect("]")
            width = (high, low)
        while True:
            name = self.name()
            if width is not None:
                module["buses"][name] = width
            token = self.next()
            if token.text == ";":
                return
            if token.text != ",":
                self.fail(token, "',' or ';'")

    def instance(self, module, cell_token):
        name = self.name()
        self.expect("(")
        pins = {}
        while True:
            self.expect(".")
            pin = self.name()
            self.expect("(")
            if self.peek().text == ")":
                net = None
            else:
                net = self.net()
            self.expect(")")
            if pin in pins:
                raise NetlistError(f"{self.source}:{cell_token.line}: pin {pin} of {name} connected twice")
            pins[pin] = net
            if not self.separator():
                break
        self.expect(";")
        module["instances"].append(
            {"cell": cell_token.text, "name": name, "pins": pins, "line": cell_token.line}
        )


def read_verilog(path):
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    tokens = tokenize(path.read_text(), str(path))
    return Parser(tokens, str(path)).modules()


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

class Nets:
    """Resolves assign aliases and turns Verilog names into unique SPICE node names."""

    def __init__(self, reserved):
        self.parent = {}
        self.spice = {}
        self.used = set(reserved)

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, keep, other):
        keep, other = self.find(keep), self.find(other)
        if keep != other:
            self.parent[other] = keep

    def node(self, net):
        root = self.find(net)
        if root not in self.spice:
            self.spice[root] = self.unique(re.sub(r"[^A-Za-z0-9_]", "_", root))
        return self.spice[root]

    def unique(self, base):
        candidate = base
        suffix = 1
        while candidate.lower() in self.used:
            candidate = f"{base}_{suffix}"
            suffix += 1
        self.used.add(candidate.lower())
        return candidate

    def fix(self, net, node):
        self.spice[self.find(net)] = node
        self.used.add(node.lower())


# CONVERSION

def convert(module, cell_ports, power, ground, source):
    for port in module["ports"]:
        if port in module["buses"]:
            raise NetlistError(f"port {port} is a bus, only scalar ports can be mapped")
    if len(set(p.lower() for p in module["ports"])) != len(module["ports"]):
        raise NetlistError("port names differ only in case, which SPICE cannot tell apart")

    # Ports keep their own names. Aliases are resolved so that a port never becomes an
    # internal name, and two ports joined by an assign are refused.
    nets = Nets([power, ground])
    ports = set(module["ports"])
    for left, right, line in module["aliases"]:
        left_root, right_root = nets.find(left), nets.find(right)
        if left_root in ports and right_root in ports and left_root != right_root:
            raise NetlistError(f"line {line}: ports {left} and {right} are shorted, insert a buffer")
        if right_root in ports:
            nets.join(right, left)
        else:
            nets.join(left, right)
    for port in module["ports"]:
        nets.fix(port, port)

    lines = [
        f"* Generated by scripts/netlist_spice.py from {source}, do not edit",
        " ".join([".subckt", module["name"]] + module["ports"] + [power, ground]),
    ]
    instance_names = Nets([])
    for instance in module["instances"]:
        cell = instance["cell"]
        where = f"line {instance['line']}: {instance['name']} ({cell})"
        if cell not in cell_ports:
            raise NetlistError(f"{where}: cell not found in the cell library")
        order = cell_ports[cell]
        unknown = sorted(set(instance["pins"]) - set(order))
        if unknown:
            raise NetlistError(f"{where}: pin {', '.join(unknown)} is not a port of the cell")

        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                if pin in instance["pins"]:
                    raise NetlistError(f"{where}: power pin {pin} is wired in the netlist")
                nodes.append(power if POWER_PINS[pin] == "power" else ground)
            elif instance["pins"].get(pin) is not None:
                nodes.append(nets.node(instance["pins"][pin]))
            elif pin in FLOATING_OUTPUTS:
                nodes.append(nets.unique(f"nc_{instance['name']}_{pin}"))
            else:
                raise NetlistError(f"{where}: cannot map cell port {pin}")

        label = instance_names.unique("X" + re.sub(r"[^A-Za-z0-9_]", "_", instance["name"]))
        lines.append(" ".join([label] + nodes + [cell]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def default_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a gate-level Verilog netlist as a SPICE subcircuit of kit cells."
    )
    parser.add_argument("netlist", type=Path, help="gate-level Verilog from Yosys")
    parser.add_argument("output", type=Path, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only module)")
    parser.add_argument("--cells", type=Path, default=default_cells(),
                        help="cell SPICE library (default: sky130_fd_sc_hd under $PDK_ROOT)")
    parser.add_argument("--power", default="dvdd", help="node for VPWR and VPB")
    parser.add_argument("--ground", default="vss", help="node for VGND and VNB")
    arguments = parser.parse_args(argv)

    try:
        if arguments.cells is None:
            raise NetlistError("PDK_ROOT is not set and --cells is not given")
        modules = read_verilog(arguments.netlist)
        if arguments.top:
            if arguments.top not in modules:
                raise NetlistError(f"module {arguments.top} not found in {arguments.netlist}")
            module = modules[arguments.top]
        elif len(modules) == 1:
            module = next(iter(modules.values()))
        else:
            raise NetlistError(f"{len(modules)} modules in {arguments.netlist}, choose one with --top")
        text = convert(module, read_cell_ports(arguments.cells), arguments.power,
                       arguments.ground, arguments.netlist)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

POWER = {"VDD": "vdd", "VSS": "vss"}
BUFFER = ("sg13g2_buf_1", "A", "X")
SCRIPT = "flow/netlist_to_spice.py"

TOKEN = re.compile(
    r"\\(?P<escaped>\S+)"
    r"|(?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)"
    r"|(?P<number>\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<symbol>[()\[\]:;,.={}])"
)


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


def read_subcircuits(path):
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    if not cells:
        raise NetlistError(f"no subcircuits in {path}")
    return cells


def read_cell_ports(path):
    return {name: ports for name, (ports, _) in read_subcircuits(path).items()}


def read_empty_cells(path):
    return {name for name, (_, body) in read_subcircuits(path).items() if not body}


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"cannot read netlist near {text[position:position + 30]!r}")
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()


class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None)
        return self.tokens[self.index]

    def take(self, value=None, kind=None):
        token = self.peek()
        if token == (None, None):
            raise NetlistError("netlist ends early")
        if value is not None and token[1] != value:
            raise NetlistError(f"expected {value!r}, found {token[1]!r}")
        if kind is not None and token[0] not in kind:
            raise NetlistError(f"expected {' or '.join(kind)}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def identifier(self):
        return self.take(kind=("name", "escaped"))

    def range(self):
        self.take("[")
        high = int(self.take(kind=("number",)))
        self.take(":")
        low = int(self.take(kind=("number",)))
        self.take("]")
        return high, low

    def reference(self):
        kind, value = self.peek()
        if kind == "constant":
            raise NetlistError(f"constant {value} in the netlist, expected a tie cell")
        if value == "{":
            raise NetlistError("concatenation in the netlist")
        name = self.identifier()
        if self.peek()[1] != "[":
            return name, None
        self.take("[")
        index = int(self.take(kind=("number",)))
        if self.peek()[1] == ":":
            raise NetlistError(f"part select of {name} in the netlist")
        self.take("]")
        return name, index

    def module(self):
        self.take("module")
        module = Module(self.identifier())
        self.take("(")
        while self.peek()[1] != ")":
            module.ports.append(self.identifier())
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        while self.peek()[1] != "endmodule":
            self.statement(module)
        self.take("endmodule")
        if self.peek() != (None, None):
            raise NetlistError(f"more than one module, or text after endmodule: {self.peek()[1]!r}")
        return module

    def statement(self, module):
        keyword = self.identifier()
        if keyword in ("input", "output", "inout", "wire"):
            width = self.range() if self.peek()[1] == "[" else None
            while True:
                name = self.identifier()
                module.nets.add(name)
                if keyword != "wire":
                    module.directions[name] = keyword
                if width is not None:
                    module.widths[name] = width
                if self.peek()[1] != ",":
                    break
                self.take(",")
            self.take(";")
        elif keyword == "assign":
            left = self.reference()
            self.take("=")
            right = self.reference()
            self.take(";")
            module.assigns.append((left, right))
        else:
            name = self.identifier()
            self.take("(")
            pins = {}
            while self.peek()[1] != ")":
                self.take(".")
                pin = self.identifier()
                self.take("(")
                if self.peek()[1] == ")":
                    raise NetlistError(f"pin {pin} of {name} is left open")
                if pin in pins:
                    raise NetlistError(f"pin {pin} of {name} is connected twice")
                pins[pin] = self.reference()
                self.take(")")
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
            self.take(";")
            module.instances.append(Instance(keyword, name, pins))


def parse_netlist(text):
    module = Parser(text).module()
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
    return module


def bits(module, name):
    if name not in module.widths:
        return [(name, None)]
    high, low = module.widths[name]
    return [(name, index) for index in range(min(high, low), max(high, low) + 1)]


def bit_key(module, reference):
    name, index = reference
    if name not in module.nets:
        raise NetlistError(f"net {name} is not declared")
    if index is None and name in module.widths:
        high, low = module.widths[name]
        if high != low:
            raise NetlistError(f"bus {name} connected to a single pin")
        index = low
    if index is not None:
        if name not in module.widths:
            raise NetlistError(f"{name}[{index}] indexes a net that is not a bus")
        high, low = module.widths[name]
        if not min(high, low) <= index <= max(high, low):
            raise NetlistError(f"{name}[{index}] is outside the bus")
    return (name, index)


def net_key(module, reference, aliases):
    key = bit_key(module, reference)
    return aliases.get(key, key)


def spice_name(key):
    name, index = key
    text = name if index is None else f"{name}{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text.replace("[", "").replace("]", ""))


def to_spice(module, cells, source="", empty=frozenset()):
    supplies = {port: POWER[port] for port in module.ports if port in POWER}
    signals = [port for port in module.ports if port not in supplies]
    port_bits = [bit for port in signals for bit in bits(module, port)]
    direction = {bit: module.directions[bit[0]] for bit in port_bits}

    # synthesis drops a buffer between two ports and leaves an assign, which is
    # replaced by a kit buffer so that every port of the subcircuit is its own net;
    # in a routed netlist an assign only names a port's net (as after tie repair),
    # so the net takes the port's name, and two ports on one net are an error
    instances = list(module.instances)
    aliases = {}
    for number, (left, right) in enumerate(module.assigns):
        left, right = bit_key(module, left), bit_key(module, right)
        if supplies:
            if direction.get(left) != "output" or right in direction or right in aliases or right[0] in supplies:
                raise NetlistError(f"assign {spice_name(left)} = {spice_name(right)} joins two ports or a supply")
            aliases[right] = left
            continue
        if direction.get(left) != "output" or right not in direction:
            raise NetlistError(f"assign {spice_name(left)} = {spice_name(right)} left in the netlist")
        cell, inside, outside = BUFFER
        instances.append(Instance(cell, f"port_buffer_{number}", {inside: right, outside: left}))

    # cells without devices (fill) draw no current and have no signal, so they are left out
    dropped = {}
    kept = []
    for instance in instances:
        if instance.cell in empty and all(pin in POWER for pin in instance.pins):
            dropped[instance.cell] = dropped.get(instance.cell, 0) + 1
        else:
            kept.append(instance)

    # names
    names = {(net, None): node for net, node in supplies.items()}
    references = [reference for instance in kept for reference in instance.pins.values()]
    for key in port_bits + [net_key(module, reference, aliases) for reference in references]:
        if key in names and key[0] in supplies:
            continue
        name = spice_name(key)
        if name.lower() in POWER.values() and key not in names:
            raise NetlistError(f"net {name} clashes with a supply")
        if names.setdefault(key, name) != name or list(names.values()).count(name) > 1:
            raise NetlistError(f"two nets are both named {name}")

    # instances
    lines = []
    used = set()
    labels = set()
    for instance in kept:
        label = "X" + spice_name((instance.name, None))
        if label in labels:
            raise NetlistError(f"two instances are both named {label}")
        labels.add(label)
        if instance.cell not in cells:
            raise NetlistError(f"unknown cell {instance.cell} ({instance.name})")
        order = cells[instance.cell]
        for pin in instance.pins:
            if pin not in order:
                raise NetlistError(f"{instance.cell} has no pin {pin} ({instance.name})")
        nodes = []
        for pin in order:
            if pin in instance.pins:
                key = net_key(module, instance.pins[pin], aliases)
                if pin in POWER and supplies and key != (pin, None):
                    raise NetlistError(f"supply pin {pin} of {instance.name} is on {spice_name(key)}")
                used.add(key)
                nodes.append(names[key])
            elif pin in POWER and not supplies:
                nodes.append(POWER[pin])
            else:
                raise NetlistError(f"pin {pin} of {instance.name} is not connected")
        lines.append(f"{label} {' '.join(nodes)} {instance.cell}")
    for key in port_bits:
        if key not in used:
            raise NetlistError(f"port {names[key]} reaches no cell")
    for net in supplies:
        if (net, None) not in used:
            raise NetlistError(f"supply {net} reaches no cell")

    header = [f"* generated by {SCRIPT}" + (f" from {source}" if source else "")]
    if dropped:
        counts = ", ".join(f"{count} {cell}" for cell, count in sorted(dropped.items()))
        header.append(f"* left out, as their subcircuits hold no devices: {counts}")
    header.append("")
    subckt = [f".subckt {module.name}"]
    for name in [names[key] for key in port_bits] + list(POWER.values()):
        if len(subckt[-1]) + len(name) > 78:
            subckt.append("+")
        subckt[-1] += " " + name
    return "\n".join(header + subckt + lines + [f".ends {module.name}", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cells", type=Path)
    arguments = parser.parse_args()

    cells_path = arguments.cells
    if cells_path is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("PDK_ROOT is not set")
        cells_path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    try:
        cells = read_cell_ports(cells_path)
        empty = read_empty_cells(cells_path)
        module = parse_netlist(arguments.netlist.read_text())
        text = to_spice(module, cells, str(arguments.netlist), empty)
    except (OSError, NetlistError) as error:
        sys.exit(f"{arguments.netlist}: {error}")
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()

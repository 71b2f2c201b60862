#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gates_to_spice.py  Gate netlist to kit-cell SPICE
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL_LIBRARY = "sky130_fd_sc_hd"
DEFAULT_PDK = "sky130A"

POWER_PINS = {
    "VPWR": "vdd",
    "VPB":  "vdd",
    "VGND": "vss",
    "VNB":  "vss",
}
SUPPLY_NODES = ("vdd", "vss")
RESERVED_NODES = {"vdd", "vss", "0", "gnd"}


class ConversionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cell SPICE
# ------------------------------------------------------------------------------
@dataclass
class KitCell:
    name: str
    pins: list
    inputs: set


def spice_logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_kit_cells(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConversionError(f"cannot read kit cell SPICE {path}: {error.strerror}")

    cells = {}
    current = None
    gate_nodes = set()
    driven_nodes = set()
    for line in spice_logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = KitCell(fields[1], fields[2:], set())
            gate_nodes, driven_nodes = set(), set()
        elif keyword == ".ends" and current is not None:
            # Pin direction is not written in the cell SPICE. A pin that
            # reaches only transistor gates is taken as an input.
            current.inputs = {pin for pin in current.pins
                              if pin in gate_nodes and pin not in driven_nodes
                              and pin not in POWER_PINS}
            cells[current.name] = current
            current = None
        elif current is not None and keyword[0] in "xmrcd":
            nodes = [token for token in fields[1:] if "=" not in token]
            model = nodes.pop() if nodes else ""
            if "fet" in model and len(nodes) >= 4:
                drain, gate, source = nodes[0], nodes[1], nodes[2]
                gate_nodes.add(gate)
                driven_nodes.update((drain, source))
            else:
                driven_nodes.update(nodes)

    if not cells:
        raise ConversionError(f"no .subckt found in kit cell SPICE {path}")
    return cells


def default_cell_spice(pdk):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ConversionError("PDK_ROOT is not set and --cells was not given")
    path = Path(pdk_root) / pdk / "libs.ref" / CELL_LIBRARY / "spice" / f"{CELL_LIBRARY}.spice"
    if not path.is_file():
        raise ConversionError(f"kit cell SPICE not found: {path} (check PDK_ROOT and --pdk)")
    return path


# ------------------------------------------------------------------------------
# Gate netlist
# ------------------------------------------------------------------------------
TOKEN_PATTERN = re.compile(r"""
      (?P<space>\s+)
    | (?P<line_comment>//[^\n]*)
    | (?P<block_comment>/\*.*?\*/)
    | (?P<attribute>\(\*.*?\*\))
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<identifier>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[(),;.\[\]:=#{}])
""", re.VERBOSE | re.DOTALL)

SKIPPED_TOKENS = {"space", "line_comment", "block_comment", "attribute"}


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class NetRef:
    name: str = None
    index: int = None
    constant: str = None


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    connections: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if match is None:
            raise ConversionError(f"{source}:{line}: cannot parse at {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind not in SKIPPED_TOKENS:
            if kind == "escaped":
                kind, value = "identifier", value[1:]
            tokens.append(Token(kind, value, line))
        line += value.count("\n") if kind in SKIPPED_TOKENS else 0
        position = match.end()
    return tokens


class NetlistParser:

    def __init__(self, text, source):
        self.source = source
        self.tokens = tokenize(text, source)
        self.position = 0

    def error(self, message, token=None):
        token = token or self.peek()
        if token is None:
            line = self.tokens[-1].line if self.tokens else 1
            return ConversionError(f"{self.source}:{line}: unexpected end of file")
        return ConversionError(f"{self.source}:{token.line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, kind=None, text=None):
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of file")
        if (kind and token.kind != kind) or (text and token.text != text):
            wanted = repr(text) if text else kind
            raise self.error(f"expected {wanted}, found {token.text!r}", token)
        self.position += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.kind == "symbol" and token.text == text:
            self.position += 1
            return True
        return False

    def parse(self):
        modules = {}
        while self.peek() is not None:
            token = self.take("identifier", "module")
            module = self.parse_module(token)
            if module.name in modules:
                raise self.error(f"module {module.name} defined twice", token)
            modules[module.name] = module
        if not modules:
            raise ConversionError(f"{self.source}: no module found")
        return modules

    def parse_module(self, start):
        module = Module(self.take("identifier").text)
        if self.accept("#"):
            raise self.error("module parameters are not supported")
        self.take("symbol", "(")
        if not self.accept(")"):
            while True:
                token = self.take("identifier")
                if token.text in ("input", "output", "inout"):
                    raise self.error("ANSI port declarations are not supported", token)
                module.ports.append(token.text)
                if self.accept(")"):
                    break
                self.take("symbol", ",")
        self.take("symbol", ";")

        while True:
            token = self.take("identifier")
            keyword = token.text
            if keyword == "endmodule":
                break
            if keyword in ("input", "output", "inout", "wire"):
                self.parse_declaration(module, keyword)
            elif keyword == "assign":
                raise self.error("assign statement left in the netlist (map it to a cell)", token)
            elif keyword in ("reg", "always", "initial", "parameter", "localparam",
                             "generate", "function", "task", "supply0", "supply1"):
                raise self.error(f"'{keyword}' is not allowed in a gate netlist", token)
            else:
                module.instances.append(self.parse_instance(token))

        for port in module.ports:
            if port not in module.directions:
                raise self.error(f"port {port} of module {module.name} has no direction", start)
        return module

    def parse_range(self):
        if not self.accept("["):
            return None
        msb = int(self.take("number").text)
        self.take("symbol", ":")
        lsb = int(self.take("number").text)
        self.take("symbol", "]")
        return (msb, lsb)

    def parse_declaration(self, module, keyword):
        bit_range = self.parse_range()
        while True:
            token = self.take("identifier")
            name = token.text
            if keyword != "wire":
                if name not in module.ports:
                    raise self.error(f"{name} is declared {keyword} but is not a port", token)
                if name in module.directions:
                    raise self.error(f"port {name} declared twice", token)
                module.directions[name] = keyword
            previous = module.ranges.get(name, bit_range)
            if previous != bit_range:
                raise self.error(f"{name} declared with two different widths", token)
            module.ranges[name] = bit_range
            if self.accept(";"):
                return
            self.take("symbol", ",")

    def parse_instance(self, cell_token):
        if self.accept("#"):
            raise self.error(f"parameters on cell {cell_token.text} are not supported")
        name_token = self.take("identifier")
        instance = Instance(cell_token.text, name_token.text, name_token.line)
        self.take("symbol", "(")
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    raise self.error(f"instance {instance.name}: only named pin connections are supported")
                pin = self.take("identifier")
                if pin.text in instance.connections:
                    raise self.error(f"instance {instance.name}: pin {pin.text} connected twice", pin)
                self.take("symbol", "(")
                instance.connections[pin.text] = None if self.accept(")") else self.parse_net()
                if instance.connections[pin.text] is not None:
                    self.take("symbol", ")")
                if self.accept(")"):
                    break
                self.take("symbol", ",")
        self.take("symbol", ";")
        return instance

    def parse_net(self):
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of file")
        if token.kind == "constant":
            self.position += 1
            width, _, value = token.text.partition("'")
            digits = value.lstrip("sS")[1:].replace("_", "")
            if width not in ("", "1") or digits not in ("0", "1"):
                raise self.error(f"constant {token.text} is not a single 0 or 1 bit", token)
            return NetRef(constant=digits)
        if token.kind != "identifier":
            raise self.error(f"expected a net name, found {token.text!r}", token)
        self.position += 1
        net = NetRef(name=token.text)
        if self.accept("["):
            net.index = int(self.take("number").text)
            if self.accept(":"):
                raise self.error(f"part select of {token.text} on a one-bit pin", token)
            self.take("symbol", "]")
        return net


def parse_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConversionError(f"cannot read gate netlist {path}: {error.strerror}")
    return NetlistParser(text, str(path)).parse()


# ------------------------------------------------------------------------------
# SPICE writer
# ------------------------------------------------------------------------------
def range_bits(bit_range):
    msb, lsb = bit_range
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


class NodeNames:

    def __init__(self):
        self.names = {}
        self.taken = set(RESERVED_NODES)

    def claim(self, key, wanted):
        base = re.sub(r"[^A-Za-z0-9_]", "_", wanted.replace("]", ""))
        name = base
        suffix = 1
        while name.lower() in self.taken:
            name = f"{base}_{suffix}"
            suffix += 1
        self.taken.add(name.lower())
        self.names[key] = name
        return name

    def get(self, key, wanted):
        return self.names[key] if key in self.names else self.claim(key, wanted)


def bit_key(module, net, context):
    if net.name not in module.ranges:
        raise ConversionError(f"{context}: net {net.name} is not declared")
    bit_range = module.ranges[net.name]
    if bit_range is None:
        if net.index is not None:
            raise ConversionError(f"{context}: {net.name} is a scalar but is indexed")
        return (net.name, None), net.name
    if net.index is None:
        if len(range_bits(bit_range)) != 1:
            raise ConversionError(f"{context}: vector {net.name} on a one-bit pin")
        net = NetRef(name=net.name, index=bit_range[0])
    if net.index not in range_bits(bit_range):
        raise ConversionError(f"{context}: {net.name}[{net.index}] is outside the declared range")
    return (net.name, net.index), f"{net.name}[{net.index}]"


def convert(module, cells, netlist_path):
    nodes = NodeNames()

    port_nodes = []
    for port in module.ports:
        bit_range = module.ranges[port]
        bits = [None] if bit_range is None else range_bits(bit_range)
        for index in bits:
            wanted = port if index is None else f"{port}[{index}]"
            if wanted.lower() in RESERVED_NODES:
                raise ConversionError(f"port {port} clashes with a supply node name")
            name = nodes.claim((port, index), wanted)
            if name != re.sub(r"[^A-Za-z0-9_]", "_", wanted.replace("]", "")):
                raise ConversionError(f"port {wanted} clashes with another port after renaming")
            port_nodes.append(name)

    instance_names = NodeNames()
    body = []
    for instance in module.instances:
        context = f"{netlist_path}:{instance.line}: instance {instance.name}"
        cell = cells.get(instance.cell)
        if cell is None:
            raise ConversionError(f"{context}: unknown cell {instance.cell} (not in the kit cell SPICE)")

        for pin in instance.connections:
            if pin not in cell.pins:
                raise ConversionError(f"{context}: pin {pin} is not a pin of {cell.name} "
                                      f"(kit pins: {' '.join(cell.pins)})")
            if pin in POWER_PINS:
                raise ConversionError(f"{context}: supply pin {pin} is connected in the netlist")

        terminals = []
        for pin in cell.pins:
            if pin in POWER_PINS:
                terminals.append(POWER_PINS[pin])
                continue
            net = instance.connections.get(pin)
            if net is None:
                if pin in cell.inputs:
                    raise ConversionError(f"{context}: input pin {pin} of {cell.name} is not connected")
                terminals.append(nodes.claim(("", instance.name, pin), f"{instance.name}_{pin}_nc"))
            elif net.constant is not None:
                terminals.append("vdd" if net.constant == "1" else "vss")
            else:
                key, wanted = bit_key(module, net, context)
                terminals.append(nodes.get(key, wanted))

        element = "X" + instance_names.claim(instance.name, instance.name)
        body.append(" ".join([element] + terminals + [cell.name]))

    return [f".subckt {module.name} {' '.join(port_nodes + list(SUPPLY_NODES))}"] + body + [f".ends {module.name}"]


def render(module, lines, netlist_path):
    rule = "* " + "-" * 78
    header = [
        rule,
        f"* {module.name}.spice  Generated by scripts/gates_to_spice.py, do not edit",
        rule,
        f"* Converted from {netlist_path}. The instances are {CELL_LIBRARY} cells,",
        "* so the kit cell SPICE must also be included.",
        "",
    ]
    return "\n".join(header + lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a gate netlist to kit-cell SPICE.")
    parser.add_argument("netlist", help="gate netlist (Verilog) written by synthesis")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only module)")
    parser.add_argument("--pdk", default=os.environ.get("PDK", DEFAULT_PDK),
                        help=f"PDK variant under PDK_ROOT (default: {DEFAULT_PDK})")
    parser.add_argument("--cells", help="kit cell SPICE (default: from PDK_ROOT and --pdk)")
    args = parser.parse_args(argv)

    try:
        cell_spice = Path(args.cells) if args.cells else default_cell_spice(args.pdk)
        cells = read_kit_cells(cell_spice)
        modules = parse_netlist(args.netlist)

        if args.top:
            if args.top not in modules:
                raise ConversionError(f"{args.netlist}: module {args.top} not found")
            module = modules[args.top]
        elif len(modules) == 1:
            module = next(iter(modules.values()))
        else:
            raise ConversionError(f"{args.netlist}: {len(modules)} modules found, choose one with --top")

        text = render(module, convert(module, cells, args.netlist), args.netlist)
        output = Path(args.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        staging = output.with_name(output.name + ".tmp")
        staging.write_text(text)
        staging.replace(output)
    except ConversionError as error:
        print(f"gates_to_spice.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

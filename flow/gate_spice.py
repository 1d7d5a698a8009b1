import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
CELL_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"
CELL_VERILOG = STDCELL / "verilog/sg13g2_stdcell.v"
POWER_PINS = ("VDD", "VSS")

TOKEN = re.compile(r"\s*(?:(\\\S+)\s|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+)"
                   r"|(\d+)|([()\[\];,.:{}=]))")


class NetlistError(Exception):
    pass


@dataclass
class Cell:
    pins: list        # SPICE order, power pins included
    inputs: set
    outputs: set


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    wires: set = field(default_factory=set)
    instances: list = field(default_factory=list)   # (cell type, name, {pin: net}, line)


# CELL LIBRARY

def read_cells(spice_path, verilog_path):
    pins = {}
    for line in _read(spice_path).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]

    directions = {}
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", _read(verilog_path), flags=re.S)
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S):
        name, body = match.group(1), match.group(3)
        inputs, outputs = set(), set()
        for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
            listed = {word.strip() for word in names.split(",") if word.strip()}
            (outputs if kind == "output" else inputs).update(listed)
        directions[name] = (inputs, outputs)

    cells = {}
    for name, order in pins.items():
        if name not in directions:
            continue
        inputs, outputs = directions[name]
        power = set(order) - inputs - outputs
        if power - set(POWER_PINS) or (inputs | outputs) - set(order):
            raise NetlistError(f"{name}: SPICE pins {order} do not match the Verilog model's "
                               f"{sorted(inputs | outputs)} plus {'/'.join(POWER_PINS)}")
        cells[name] = Cell(order, inputs, outputs)
    if not cells:
        raise NetlistError(f"no cell found in both {spice_path} and {verilog_path}")
    return cells


def _read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None


# VERILOG PARSER

class Tokens:
    def __init__(self, text):
        text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
        text = re.sub(r"//[^\n]*", "", text)
        self.items = []
        position, line = 0, 1
        while True:
            while position < len(text) and text[position].isspace():
                line += text[position] == "\n"
                position += 1
            if position == len(text):
                break
            match = TOKEN.match(text, position)
            if not match or match.end() == position:
                raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
            kind = match.lastindex
            value = match.group(kind)
            if kind == 1:
                value = value[1:]
            self.items.append((value, kind, line))
            line += match.group(0).count("\n")
            position = match.end()
        self.index = 0

    def peek(self):
        return self.items[self.index][0] if self.index < len(self.items) else None

    def line(self):
        return self.items[min(self.index, len(self.items) - 1)][2] if self.items else 0

    def take(self, expected=None):
        if self.index == len(self.items):
            raise NetlistError(f"unexpected end of netlist, {expected or 'more'} expected")
        value, kind, line = self.items[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"line {line}: {expected!r} expected, found {value!r}")
        self.index += 1
        return value

    def name(self):
        value, kind, line = self.items[self.index] if self.index < len(self.items) else (None, 0, 0)
        if kind not in (1, 2):
            raise NetlistError(f"line {self.line()}: a name expected, found {value!r}")
        self.index += 1
        return value


def parse_module(text, top):
    tokens = Tokens(text)
    modules = {}
    while tokens.peek() is not None:
        module = _module(tokens)
        modules[module.name] = module
    if top not in modules:
        raise NetlistError(f"module {top} not found (found {sorted(modules) or 'none'})")
    if len(modules) > 1:
        raise NetlistError(f"netlist must be flat, found modules {sorted(modules)}")
    return modules[top]


def _module(tokens):
    tokens.take("module")
    module = Module(tokens.name(), [])
    tokens.take("(")
    while tokens.peek() != ")":
        module.ports.append(tokens.name())
        if tokens.peek() == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")

    while tokens.peek() != "endmodule":
        word = tokens.peek()
        if word is None:
            raise NetlistError("endmodule missing")
        if word in ("input", "output", "inout", "wire"):
            tokens.take()
            for bit in _declared(tokens):
                module.wires.add(bit)
                if word != "wire":
                    module.directions[bit] = word
        elif word == "assign":
            raise NetlistError(f"line {tokens.line()}: assign has no SPICE equivalent; "
                               "buffer the net in synthesis (insbuf)")
        else:
            module.instances.append(_instance(tokens))
    tokens.take("endmodule")

    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        if module.directions[port] == "inout":
            raise NetlistError(f"port {port} is inout, which a gate netlist cannot drive")
    return module


def _declared(tokens):
    high = low = None
    if tokens.peek() == "[":
        tokens.take("[")
        high = int(tokens.take())
        tokens.take(":")
        low = int(tokens.take())
        tokens.take("]")
    names = [tokens.name()]
    while tokens.peek() == ",":
        tokens.take(",")
        names.append(tokens.name())
    tokens.take(";")
    if high is None:
        return names
    step = 1 if high >= low else -1
    return [f"{name}[{bit}]" for name in names for bit in range(low, high + step, step)]


def _instance(tokens):
    line = tokens.line()
    cell = tokens.name()
    name = tokens.name()
    tokens.take("(")
    connections = {}
    while tokens.peek() != ")":
        tokens.take(".")
        pin = tokens.name()
        tokens.take("(")
        net = None
        if tokens.peek() != ")":
            net = _net(tokens)
        tokens.take(")")
        if pin in connections:
            raise NetlistError(f"line {line}: pin {pin} of {name} connected twice")
        connections[pin] = net
        if tokens.peek() == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")
    return cell, name, connections, line


def _net(tokens):
    value, kind, line = tokens.items[tokens.index]
    if kind == 3:
        raise NetlistError(f"line {line}: constant {value} on a cell pin; "
                           "map constants to tie cells in synthesis (hilomap)")
    if value == "{":
        raise NetlistError(f"line {line}: concatenation on a cell pin is not supported")
    net = tokens.name()
    if tokens.peek() == "[":
        tokens.take("[")
        net = f"{net}[{tokens.take()}]"
        tokens.take("]")
    return net


# SPICE

def spice_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return cleaned if cleaned[0].isalpha() or cleaned[0] == "_" else "n" + cleaned


def convert(text, top, cells, power, ground, cell_spice):
    module = parse_module(text, top)

    drivers = {port: "input port" for port in module.ports
               if module.directions[port] == "input"}
    readers = set()
    lines = []
    for cell_type, name, connections, line in module.instances:
        if cell_type not in cells:
            raise NetlistError(f"line {line}: {name} is a {cell_type}, which is not a cell of "
                               f"{cell_spice}")
        cell = cells[cell_type]
        unknown = set(connections) - cell.inputs - cell.outputs
        if unknown:
            raise NetlistError(f"line {line}: {cell_type} has no pin {', '.join(sorted(unknown))}")

        nodes = []
        for pin in cell.pins:
            net = connections.get(pin)
            if pin not in cell.inputs | cell.outputs:
                nodes.append(power if pin == "VDD" else ground)
                continue
            if net is None and pin in cell.inputs:
                raise NetlistError(f"line {line}: input {pin} of {name} ({cell_type}) is "
                                   "unconnected and would float")
            if net is None:
                nodes.append(f"{name}.{pin}.open")
                continue
            if net not in module.wires:
                raise NetlistError(f"line {line}: net {net} of {name} is not declared")
            if pin in cell.outputs:
                if net in drivers:
                    raise NetlistError(f"net {net} is driven by {drivers[net]} and by {name}.{pin}")
                drivers[net] = f"{name}.{pin}"
            if pin in cell.inputs:
                readers.add((net, f"{name}.{pin}"))
            nodes.append(net)
        lines.append((name, nodes, cell_type))

    for net, reader in sorted(readers):
        if net not in drivers:
            raise NetlistError(f"net {net} into {reader} has no driver and would float")
    for port in module.ports:
        if module.directions[port] == "output" and port not in drivers:
            raise NetlistError(f"output {port} has no driver")

    for supply in (power, ground):
        if supply in module.wires:
            raise NetlistError(f"supply {supply} is also a net of the netlist")

    # ngspice folds case, so names must stay distinct after cleaning and folding
    mapping = {}
    seen = {}
    for net in sorted(module.wires | {node for _, nodes, _ in lines for node in nodes}):
        if net in (power, ground):
            mapped = net
        else:
            mapped = spice_name(net)
        folded = mapped.lower()
        if folded in seen and seen[folded] != net:
            raise NetlistError(f"nets {seen[folded]} and {net} both become {mapped} in SPICE")
        seen[folded] = net
        mapping[net] = mapped

    out = [f"* {top}: gate-level netlist converted by flow/gate_spice.py",
           f".include {cell_spice}",
           "",
           f".subckt {top} {' '.join(mapping[port] for port in module.ports)} {power} {ground}"]
    for name, nodes, cell_type in lines:
        out.append(f"X{spice_name(name)} {' '.join(mapping[node] for node in nodes)} "
                   f"{cell_type}")
    out.append(f".ends {top}")
    return "\n".join(out) + "\n", len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="gate-level Verilog from Yosys to an ngspice subcircuit on the kit's cells")
    parser.add_argument("netlist", help="flat gate-level Verilog written by Yosys")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="vddc")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)

    try:
        if not args.pdk_root:
            raise NetlistError("PDK_ROOT is not set")
        pdk = Path(args.pdk_root).resolve()
        cell_spice = pdk / CELL_SPICE
        cells = read_cells(cell_spice, pdk / CELL_VERILOG)
        text, count = convert(_read(args.netlist), args.top, cells, args.power, args.ground,
                              cell_spice)
    except NetlistError as error:
        print(f"gate_spice: {args.netlist}: {error}", file=sys.stderr)
        return 1

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"{args.top}: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

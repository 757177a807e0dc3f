#!/usr/bin/env python3
"""Turn a synthesised gate-level Verilog module into an ngspice subcircuit of kit standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PHYSICAL_ONLY = re.compile(r"^sg13g2_(fill|decap|tap)")
POWER_PINS = {"VDD": "vdd", "VSS": "vss"}
RAILS = {"0": "vss", "1": "vdd"}

# A cell may leave these unconnected (yosys then leaves the pin out); any other pin must be connected.
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO", "SH"}


class NetlistError(Exception):
    pass


def kit_pin_order(path):
    """Pins of every subcircuit in the kit's standard-cell SPICE, in their own order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no kit cell netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return cells


# Verilog reading

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=])
  | (?P<other>\S)
""", re.VERBOSE)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    result = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "other":
            raise NetlistError(f"unexpected character {value!r} in the netlist")
        if kind == "escaped":
            kind, value = "name", value[1:]
        result.append((kind, value))
    return result


class Reader:
    def __init__(self, items):
        self.items = items
        self.position = 0

    def peek(self):
        if self.position >= len(self.items):
            return (None, None)
        return self.items[self.position]

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            raise NetlistError("the netlist ends early")
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return value

    def name(self):
        kind, value = self.peek()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        self.position += 1
        return value

    def integer(self):
        kind, value = self.peek()
        if kind != "number":
            raise NetlistError(f"expected a number, found {value!r}")
        self.position += 1
        return int(value)


def constant_bits(text):
    """Bits of a sized constant, least significant first."""
    size, _, rest = text.partition("'")
    base = rest.lstrip("sS")[0].lower()
    digits = rest.lstrip("sS")[1:].replace("_", "").lower()
    if any(digit in "xz" for digit in digits):
        raise NetlistError(f"constant {text} holds x or z")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(size) if size else max(value.bit_length(), 1)
    return [("const", str((value >> bit) & 1)) for bit in range(width)]


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.ranges = {}
        self.directions = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        """Bits of a declared net, least significant first."""
        if name not in self.ranges:
            raise NetlistError(f"{self.name}: net {name} is not declared")
        span = self.ranges[name]
        if span is None:
            return [("net", name)]
        high, low = span
        step = 1 if high >= low else -1
        return [("net", f"{name}[{index}]") for index in range(low, high + step, step)]


def read_range(reader):
    if reader.peek()[1] != "[":
        return None
    reader.take("[")
    high = reader.integer()
    reader.take(":")
    low = reader.integer()
    reader.take("]")
    return (high, low)


def read_expression(reader, module):
    """Bits of a net expression, least significant first."""
    kind, value = reader.peek()
    if kind == "constant":
        reader.take()
        return constant_bits(value)
    if value == "{":
        reader.take("{")
        parts = [read_expression(reader, module)]
        while reader.peek()[1] == ",":
            reader.take(",")
            parts.append(read_expression(reader, module))
        reader.take("}")
        return [bit for part in reversed(parts) for bit in part]
    name = reader.name()
    if reader.peek()[1] != "[":
        return module.bits(name)
    reader.take("[")
    high = reader.integer()
    low = high
    if reader.peek()[1] == ":":
        reader.take(":")
        low = reader.integer()
    reader.take("]")
    declared = module.bits(name)
    if module.ranges[name] is None:
        raise NetlistError(f"{module.name}: {name} is not a bus")
    step = 1 if high >= low else -1
    wanted = [f"{name}[{index}]" for index in range(low, high + step, step)]
    known = {bit for _, bit in declared}
    for bit in wanted:
        if bit not in known:
            raise NetlistError(f"{module.name}: {bit} is outside its declared range")
    return [("net", bit) for bit in wanted]


def read_module(reader):
    module = Module(reader.name())
    if reader.peek()[1] == "(":
        reader.take("(")
        while reader.peek()[1] != ")":
            module.ports.append(reader.name())
            if reader.peek()[1] == ",":
                reader.take(",")
        reader.take(")")
    reader.take(";")

    while True:
        keyword = reader.name()
        if keyword == "endmodule":
            return module
        if keyword in ("input", "output", "inout", "wire"):
            span = read_range(reader)
            names = [reader.name()]
            while reader.peek()[1] == ",":
                reader.take(",")
                names.append(reader.name())
            reader.take(";")
            for name in names:
                if name in module.ranges and module.ranges[name] != span:
                    raise NetlistError(f"{module.name}: {name} declared with two widths")
                module.ranges[name] = span
                if keyword != "wire":
                    module.directions[name] = keyword
        elif keyword == "assign":
            left = read_expression(reader, module)
            reader.take("=")
            right = read_expression(reader, module)
            reader.take(";")
            if len(left) != len(right):
                raise NetlistError(f"{module.name}: assign of {len(right)} bits to {len(left)}")
            module.assigns.extend(zip(left, right))
        else:
            instance = reader.name()
            reader.take("(")
            pins = {}
            while reader.peek()[1] != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                bits = [] if reader.peek()[1] == ")" else read_expression(reader, module)
                reader.take(")")
                if len(bits) > 1:
                    raise NetlistError(f"{module.name}: {instance}.{pin} gets {len(bits)} bits")
                if pin in pins:
                    raise NetlistError(f"{module.name}: {instance}.{pin} connected twice")
                pins[pin] = bits[0] if bits else None
                if reader.peek()[1] == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            module.instances.append((keyword, instance, pins))


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    reader = Reader(tokens(path.read_text()))
    modules = {}
    while reader.peek()[0] is not None:
        if reader.name() != "module":
            raise NetlistError(f"{path}: text outside a module")
        module = read_module(reader)
        modules[module.name] = module
    if not modules:
        raise NetlistError(f"{path} holds no module")
    return modules


# SPICE writing

def spice_name(text):
    """A node or instance name that ngspice reads as one word; a leading digit could make node 0."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return name if re.match(r"[A-Za-z_]", name) else "n" + name


def port_net(name, index):
    """Port bit names: key[3] is key3, as in the rest of the macro's netlists."""
    return name if index is None else f"{name}{index}"


class Nets:
    """Nets joined by assigns; ports and rails keep their own names."""

    def __init__(self):
        self.parent = {}
        self.fixed = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def fix(self, bit, name):
        self.fixed[self.find(bit)] = name

    def fixed_name(self, bit):
        return self.fixed.get(self.find(bit))

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        self.parent[second] = first
        if second in self.fixed:
            self.fixed[first] = self.fixed.pop(second)


def convert(module, cells):
    nets = Nets()
    port_names = []
    port_of_bit = {}
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"{module.name}: port {port} has no direction")
        span = module.ranges[port]
        if span is None:
            names = [(("net", port), port_net(port, None))]
        else:
            names = [(bit, port_net(port, int(bit[1].rsplit("[", 1)[1][:-1])))
                     for bit in module.bits(port)]
        for bit, name in names:
            port_names.append(name)
            port_of_bit[bit] = name
            nets.fix(bit, name)
    for value, rail in RAILS.items():
        nets.fix(("const", value), rail)
    # ngspice folds case, so names are compared in lower case
    lowered = [name.lower() for name in port_names]
    if len(set(lowered)) != len(lowered) or set(lowered) & {"vdd", "vss"}:
        raise NetlistError(f"{module.name}: two ports map to one SPICE name")

    # Two ports, or a port and a rail, can't share a node inside a subcircuit, so such an assign
    # becomes a kit buffer or tie cell instead of a join.
    extra = []
    for left, right in module.assigns:
        left_fixed, right_fixed = nets.fixed_name(left), nets.fixed_name(right)
        if left_fixed and right_fixed and left_fixed != right_fixed:
            if left not in port_of_bit or module.directions[left[1].split("[")[0]] != "output":
                raise NetlistError(f"{module.name}: assign drives {left[1]}, which is not an output")
            if right[0] == "const":
                tie = ("sg13g2_tiehi", "L_HI") if right[1] == "1" else ("sg13g2_tielo", "L_LO")
                extra.append((tie[0], f"tie_{left_fixed}", {tie[1]: left}))
            else:
                extra.append(("sg13g2_buf_1", f"feed_{left_fixed}", {"A": right, "X": left}))
        else:
            nets.join(left, right)

    used = set(lowered) | {"vdd", "vss"}
    internal = {}

    def net_name(bit):
        if bit is None:
            return None
        fixed = nets.fixed_name(bit)
        if fixed:
            return fixed
        root = nets.find(bit)
        if root not in internal:
            name = spice_name(root[1])
            while name.lower() in used:
                name += "_"
            used.add(name.lower())
            internal[root] = name
        return internal[root]

    lines = []
    instance_names = set()
    dropped = 0
    for cell, instance, pins in module.instances + extra:
        if PHYSICAL_ONLY.match(cell):
            dropped += 1
            continue
        if cell not in cells:
            raise NetlistError(f"{module.name}: {instance} is a {cell}, which the kit does not have")
        order = cells[cell]
        for pin in pins:
            if pin not in order and pin not in POWER_PINS:
                raise NetlistError(f"{module.name}: {cell} has no pin {pin} ({instance})")
        name = "x" + spice_name(instance)
        while name.lower() in instance_names:
            name += "_"
        instance_names.add(name.lower())
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            node = net_name(pins.get(pin))
            if node is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"{module.name}: input {pin} of {instance} is unconnected")
                node = spice_name(f"open_{name[1:]}_{pin}")
                while node.lower() in used:
                    node += "_"
                used.add(node.lower())
            nodes.append(node)
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    return port_names, lines, dropped


def wrap(words, width=100):
    lines = []
    current = ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current = f"{current} {word}" if current else word
    lines.append(current)
    return lines


def subcircuit(module, cells, source):
    ports, body, dropped = convert(module, cells)
    header = [f"* {module.name} in kit cells, converted from {source} by tools/netlist_spice.py"]
    if dropped:
        header.append(f"* {dropped} physical-only cells left out")
    return "\n".join(header + wrap([".subckt", module.name] + ports + ["vdd", "vss"]) + body
                     + [f".ends {module.name}"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from synthesis")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only one, or the last)")
    parser.add_argument("--cells", help="kit standard-cell SPICE (default: from $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.cells:
            kit = Path(arguments.cells)
        elif os.environ.get("PDK_ROOT"):
            kit = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
        else:
            raise NetlistError("PDK_ROOT is not set and no --cells was given")
        cells = kit_pin_order(kit)
        modules = read_verilog(arguments.netlist)
        top = arguments.top or list(modules)[-1]
        if top not in modules:
            raise NetlistError(f"{arguments.netlist} has no module {top}")
        text = subcircuit(modules[top], cells, Path(arguments.netlist).name)
    except NetlistError as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

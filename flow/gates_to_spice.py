#!/usr/bin/env python3
import argparse
import os
import re
import sys

STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
DEFAULT_CELL_SPICE = os.path.join(STDCELL, "spice/sg13g2_stdcell.spice")
DEFAULT_CELL_VERILOG = os.path.join(STDCELL, "verilog/sg13g2_stdcell.v")
TIE_CELLS = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}
BUFFER_CELL = ("sg13g2_buf_1", "A", "X")


class ConversionError(Exception):
    pass


# CELL LIBRARY

def read_cell_pins(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise ConversionError("cannot read cell library %s: %s" % (path, error.strerror))
    cells = read_cell_pins_from_text(text)
    if not cells:
        raise ConversionError("no .subckt found in cell library %s" % path)
    return cells


def read_cell_pins_from_text(text):
    """Pin order of every .subckt, continuation lines joined."""
    cells = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return cells


def read_cell_outputs(path):
    """Output pin names per cell from the kit's Verilog models, empty if unavailable."""
    outputs = {}
    if not path or not os.path.exists(path):
        return outputs
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", open(path).read(), flags=re.S)
    for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
        names = set()
        for declaration in re.finditer(r"\boutput\b([^;]*);", match.group(2)):
            body = re.sub(r"\[[^\]]*\]|\breg\b|\bwire\b", " ", declaration.group(1))
            names.update(n.strip() for n in body.split(",") if n.strip())
        outputs[match.group(1)] = names
    return outputs


# VERILOG PARSING

TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=#])
  | (?P<other>.)
""", re.S | re.X)


def tokenize(text):
    tokens = []
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "other":
            raise ConversionError("line %d: unexpected character %r" % (line, value))
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
                kind = "name"
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else ("end", "", self.last_line())

    def last_line(self):
        return self.tokens[-1][2] if self.tokens else 0

    def take(self, value=None, kind=None):
        token = self.peek()
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            expected = value if value is not None else kind
            found = token[1] if token[0] != "end" else "end of file"
            raise ConversionError("line %d: expected %s, found %r" % (token[2], expected, found))
        self.position += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value:
            self.position += 1
            return True
        return False


def parse_constant(text, line):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)", text)
    if not match:
        return [str(int(text) & 1)] if text.isdigit() else None
    width = int(match.group(1)) if match.group(1) else None
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "").lower()
    if any(c in "xz?" for c in digits):
        raise ConversionError("line %d: undefined constant %s (x or z) cannot be built from cells" % (line, text))
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = width or max(1, value.bit_length())
    return [str((value >> bit) & 1) for bit in reversed(range(width))]


def parse_module(text, top=None):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek()[0] != "end":
        if parser.peek()[1] == "module":
            modules.append(parse_one_module(parser))
        else:
            token = parser.take()
            raise ConversionError("line %d: expected module, found %r" % (token[2], token[1]))
    if not modules:
        raise ConversionError("no module found in the gate netlist")
    if top is None:
        if len(modules) > 1:
            raise ConversionError("netlist holds %d modules, flatten it or name the top" % len(modules))
        return modules[0]
    for module in modules:
        if module["name"] == top:
            return module
    raise ConversionError("module %s not found in the gate netlist" % top)


def parse_one_module(parser):
    parser.take("module")
    module = {"name": parser.take(kind="name")[1], "ports": [], "directions": {},
              "widths": {}, "instances": [], "assigns": []}
    if parser.accept("("):
        while not parser.accept(")"):
            module["ports"].append(parser.take(kind="name")[1])
            parser.accept(",")
    parser.take(";")

    while not parser.accept("endmodule"):
        kind, value, line = parser.peek()
        if kind == "end":
            raise ConversionError("line %d: missing endmodule" % line)
        if value in ("input", "output", "inout", "wire"):
            parse_declaration(parser, module)
        elif value == "assign":
            parser.take()
            left = parse_expression(parser, module)
            parser.take("=")
            right = parse_expression(parser, module)
            parser.take(";")
            if len(left) != len(right):
                raise ConversionError("line %d: assign of %d bits to %d bits" % (line, len(right), len(left)))
            module["assigns"].extend(zip(left, right, [line] * len(left)))
        elif kind == "name":
            parse_instance(parser, module)
        else:
            raise ConversionError("line %d: unexpected %r in module %s" % (line, value, module["name"]))

    for port in module["ports"]:
        if port not in module["directions"]:
            raise ConversionError("port %s has no direction" % port)
    return module


def parse_range(parser):
    if not parser.accept("["):
        return None
    high = int(parser.take(kind="number")[1])
    parser.take(":")
    low = int(parser.take(kind="number")[1])
    parser.take("]")
    return high, low


def parse_declaration(parser, module):
    direction = parser.take()[1]
    parser.accept("wire")
    bits = parse_range(parser)
    while True:
        name = parser.take(kind="name")[1]
        if direction != "wire":
            module["directions"][name] = direction
        if bits is not None:
            module["widths"][name] = bits
        if parser.accept(";"):
            return
        parser.take(",")


def bits_of(name, module):
    if name not in module["widths"]:
        return [name]
    high, low = module["widths"][name]
    step = -1 if high >= low else 1
    return ["%s[%d]" % (name, bit) for bit in range(high, low + step, step)]


def parse_expression(parser, module):
    kind, value, line = parser.peek()
    if value == "{":
        parser.take()
        bits = []
        while True:
            bits.extend(parse_expression(parser, module))
            if parser.accept("}"):
                return bits
            parser.take(",")
    if kind == "number":
        parser.take()
        constant = parse_constant(value, line)
        return ["'" + bit for bit in constant]
    if kind == "name":
        parser.take()
        if parser.peek()[1] == "[":
            parser.take("[")
            high = int(parser.take(kind="number")[1])
            if parser.accept(":"):
                low = int(parser.take(kind="number")[1])
                parser.take("]")
                step = -1 if high >= low else 1
                return ["%s[%d]" % (value, bit) for bit in range(high, low + step, step)]
            parser.take("]")
            return ["%s[%d]" % (value, high)]
        return bits_of(value, module)
    raise ConversionError("line %d: expected a net, found %r" % (line, value or "end of file"))


def parse_instance(parser, module):
    _, cell, line = parser.take(kind="name")
    if parser.peek()[1] == "#":
        raise ConversionError("line %d: parameterised instance of %s is not a kit cell" % (line, cell))
    name = parser.take(kind="name")[1]
    parser.take("(")
    pins = {}
    while not parser.accept(")"):
        if parser.peek()[1] != ".":
            raise ConversionError("line %d: instance %s must use named pin connections" % (line, name))
        parser.take(".")
        pin = parser.take(kind="name")[1]
        parser.take("(")
        net = [] if parser.peek()[1] == ")" else parse_expression(parser, module)
        parser.take(")")
        if len(net) > 1:
            raise ConversionError("line %d: pin %s of %s gets %d bits" % (line, pin, name, len(net)))
        if net:
            pins[pin] = net[0]
        parser.accept(",")
    parser.take(";")
    module["instances"].append({"cell": cell, "name": name, "pins": pins, "line": line})


# NET RESOLUTION

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Namer:
    """Unique SPICE names, compared without case because ngspice folds case."""

    def __init__(self, reserved=()):
        self.used = {n.lower() for n in reserved}
        self.names = {}

    def __call__(self, key, wanted):
        if key in self.names:
            return self.names[key]
        base = spice_name(wanted)
        name = base
        suffix = 1
        while name.lower() in self.used:
            name = "%s_%d" % (base, suffix)
            suffix += 1
        self.used.add(name.lower())
        self.names[key] = name
        return name


def convert(verilog_text, cell_pins, cell_outputs=None, top=None, supplies=("VDD", "VSS"), wire_load=None):
    cell_outputs = cell_outputs or {}
    module = parse_module(verilog_text, top)
    ports = []
    for port in module["ports"]:
        ports.extend(bits_of(port, module))
    direction = {}
    for port in module["ports"]:
        for bit in bits_of(port, module):
            direction[bit] = module["directions"][port]

    for power in supplies:
        if power.lower() in {spice_name(p).lower() for p in ports}:
            raise ConversionError("port %s clashes with the supply name %s" % (power, power))

    # Assigns become aliases of one net. Where an alias would short two ports,
    # a buffer from the driving side is placed instead.
    nets = Nets()
    for left, right, _ in module["assigns"]:
        nets.join(left, right)
    for port in ports:
        nets.find(port)
    for instance in module["instances"]:
        for net in instance["pins"].values():
            nets.find(net)

    classes = {}
    for net in list(nets.parent):
        classes.setdefault(nets.find(net), []).append(net)

    namer = Namer(reserved=supplies)
    for port in ports:
        namer(port, port)

    representative = {}
    buffers = []
    ties = {}
    for members in classes.values():
        constants = sorted({m[1:] for m in members if m.startswith("'")})
        member_ports = [p for p in ports if p in members]
        inputs = [p for p in member_ports if direction[p] == "input"]
        if len(constants) > 1:
            raise ConversionError("net %s is tied to both 0 and 1" % ", ".join(member_ports or members))
        if len(inputs) > 1:
            raise ConversionError("input ports %s are assigned to each other" % ", ".join(inputs))
        if constants and inputs:
            raise ConversionError("input port %s is assigned a constant" % inputs[0])
        if constants:
            driver = member_ports[0] if member_ports else None
            name = namer(driver or ("tie", constants[0]), driver or "tie_" + ("hi" if constants[0] == "1" else "lo"))
            ties[constants[0]] = name
        else:
            named = [m for m in members if not re.fullmatch(r"_\d+_", m)]
            driver = (inputs or member_ports or sorted(named or members))[0]
            name = namer(driver, driver)
        for member in members:
            representative[member] = name
        others = [p for p in member_ports if p != driver]
        for port in others:
            buffers.append((name, namer(port, port)))

    lines = [".subckt %s %s %s" % (module["name"], " ".join(namer(p, p) for p in ports), " ".join(supplies))]
    instance_namer = Namer()

    def emit(cell, name, connections, line):
        if cell not in cell_pins:
            where = " (line %d)" % line if line else ""
            raise ConversionError("cell %s of instance %s%s is not in the cell library" % (cell, name, where))
        order = cell_pins[cell]
        for pin in connections:
            if pin not in order:
                raise ConversionError("instance %s: cell %s has no pin %s" % (name, cell, pin))
        nodes = []
        for pin in order:
            if pin in supplies:
                nodes.append(pin)
            elif pin in connections:
                nodes.append(connections[pin])
            elif pin in cell_outputs.get(cell, ()):
                nodes.append(namer(("open", name, pin), "open_%s_%s" % (name, pin)))
            else:
                raise ConversionError("instance %s: input pin %s of %s is not connected" % (name, pin, cell))
        lines.append("X%s %s %s" % (instance_namer(name, name), " ".join(nodes), cell))

    for instance in module["instances"]:
        connections = {pin: representative[net] for pin, net in instance["pins"].items()}
        emit(instance["cell"], instance["name"], connections, instance["line"])

    for value, net in sorted(ties.items()):
        cell, pin = TIE_CELLS[value]
        emit(cell, "tie_" + ("hi" if value == "1" else "lo"), {pin: net}, None)

    for index, (source, target) in enumerate(buffers):
        cell, pin_in, pin_out = BUFFER_CELL
        emit(cell, "port_buffer_%d" % index, {pin_in: source, pin_out: target}, None)

    # WIRE LOADS
    if wire_load:
        wired = sorted({node for line in lines[1:] for node in line.split()[1:-1]} - set(supplies))
        for index, net in enumerate(wired):
            lines.append("CW%d %s %s %s" % (index, net, supplies[1], wire_load))

    lines.append(".ends %s" % module["name"])
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(
        description="Convert a Yosys gate netlist over sg13g2_stdcell into a SPICE subcircuit.")
    arguments.add_argument("netlist", help="gate-level Verilog from Yosys")
    arguments.add_argument("output", help="SPICE file to write")
    arguments.add_argument("--top", help="module to convert when the file holds several")
    arguments.add_argument("--cell-spice", default=DEFAULT_CELL_SPICE, help="SPICE library of the cells")
    arguments.add_argument("--cell-verilog", default=DEFAULT_CELL_VERILOG, help="Verilog models for pin directions")
    arguments.add_argument("--wire-load", help="capacitance from every net to the ground supply, such as 1f")
    options = arguments.parse_args(argv)
    try:
        try:
            text = open(options.netlist).read()
        except OSError as error:
            raise ConversionError("cannot read %s: %s" % (options.netlist, error.strerror))
        spice = convert(text, read_cell_pins(options.cell_spice), read_cell_outputs(options.cell_verilog),
                        options.top, wire_load=options.wire_load)
    except ConversionError as error:
        sys.stderr.write("gates_to_spice: error: %s: %s\n" % (options.netlist, error))
        return 1
    header = "* %s from %s\n" % (os.path.basename(options.output), os.path.basename(options.netlist))
    with open(options.output, "w") as handle:
        handle.write(header + spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())

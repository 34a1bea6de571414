#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
DEFAULT_CELL_SPICE = os.path.join(STDCELL, "spice/sg13g2_stdcell.spice")
SUPPLIES = {"VDD": "VDDD", "VSS": "VSSD"}  # cell pin to subckt port


class ConversionError(Exception):
    pass


# CELL LIBRARY

def read_cell_pins(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise ConversionError("cannot read cell library %s: %s" % (path, error.strerror))
    cells = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise ConversionError("no .subckt found in cell library %s" % path)
    return cells


# NAMES

class Namer:
    """Unique SPICE names, compared without case because ngspice folds case."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved}
        self.names = {}

    def __call__(self, key, wanted):
        if key not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", wanted)
            name, suffix = base, 0
            while name.lower() in self.used:
                suffix += 1
                name = "%s_%d" % (base, suffix)
            self.used.add(name.lower())
            self.names[key] = name
        return self.names[key]


def bit_names(name, entry):
    bits = entry["bits"]
    if len(bits) == 1:
        return [(bits[0], name)]
    indices = [entry.get("offset", 0) + index for index in range(len(bits))]
    if entry.get("upto"):
        indices.reverse()
    return [(bit, "%s[%d]" % (name, index)) for bit, index in zip(bits, indices)]


def is_set(attributes, name):
    value = str(attributes.get(name, "0"))
    return set(value) <= {"0", "1"} and "1" in value


def find_top(design, top):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise ConversionError("not a Yosys JSON netlist (no modules)")
    if top:
        if top not in modules:
            raise ConversionError("module %s not found" % top)
        return top, modules[top]
    found = [name for name, module in modules.items() if is_set(module.get("attributes", {}), "top")]
    found = found or [name for name, module in modules.items()
                      if not is_set(module.get("attributes", {}), "blackbox")]
    if len(found) != 1:
        raise ConversionError("cannot tell the top module among %s, name it with --top" % ", ".join(found or ["none"]))
    return found[0], modules[found[0]]


# CONVERSION
# Constants and shorted ports are refused rather than patched here, because ties and
# port buffers are placed by hilomap and insbuf in synth.tcl.

def convert(design, cell_pins, top=None, wire_load=None):
    name, module = find_top(design, top)
    try:
        return write_subckt(name, module, cell_pins, wire_load)
    except (KeyError, TypeError, AttributeError) as error:
        raise ConversionError("module %s is not a valid Yosys JSON netlist (%s: %s)"
                              % (name, type(error).__name__, error))


def write_subckt(module_name, module, cell_pins, wire_load):
    nets = Namer(reserved=SUPPLIES.values())
    ports = []
    port_of_bit = {}
    for port, entry in module["ports"].items():
        for bit, name in bit_names(port, entry):
            if not isinstance(bit, int):
                raise ConversionError("port %s is tied to constant %s" % (name, bit))
            if bit in port_of_bit:
                raise ConversionError("ports %s and %s are the same net" % (port_of_bit[bit], name))
            if name.lower() in (supply.lower() for supply in SUPPLIES.values()):
                raise ConversionError("port %s clashes with the supply port of that name" % name)
            port_of_bit[bit] = name
            ports.append(nets(bit, name))

    # NET NAMES
    for name, entry in sorted(module.get("netnames", {}).items()):
        if not entry.get("hide_name"):
            for bit, bit_name in bit_names(name, entry):
                if isinstance(bit, int):
                    nets(bit, bit_name)

    # INSTANCES
    lines = [".subckt %s %s %s" % (module_name, " ".join(ports), " ".join(SUPPLIES.values()))]
    instances = Namer()
    hidden = 0
    for cell_name, cell in module.get("cells", {}).items():
        if cell.get("hide_name"):
            hidden += 1
        instance = instances(cell_name, "u%d" % hidden if cell.get("hide_name") else cell_name)
        kind = cell["type"]
        if kind not in cell_pins:
            raise ConversionError("cell %s of instance %s is not in the cell library" % (kind, cell_name))
        connections = cell["connections"]
        for pin, bits in connections.items():
            if pin in SUPPLIES:
                raise ConversionError("instance %s: supply pin %s is connected in the netlist" % (cell_name, pin))
            if pin not in cell_pins[kind]:
                raise ConversionError("instance %s: cell %s has no pin %s" % (cell_name, kind, pin))
            if len(bits) > 1:
                raise ConversionError("instance %s: pin %s gets %d bits" % (cell_name, pin, len(bits)))
            if bits and not isinstance(bits[0], int):
                raise ConversionError("instance %s: pin %s is tied to constant %s" % (cell_name, pin, bits[0]))
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                bit = connections[pin][0]
                nodes.append(nets(bit, "n%d" % bit))
            elif cell.get("port_directions", {}).get(pin) == "output":
                nodes.append(nets(("open", cell_name, pin), "open_%s_%s" % (instance, pin)))
            else:
                raise ConversionError("instance %s: input pin %s of %s is not connected" % (cell_name, pin, kind))
        lines.append("X%s %s %s" % (instance, " ".join(nodes), kind))

    # WIRE LOADS
    if wire_load:
        wired = sorted({node for line in lines[1:] for node in line.split()[1:-1]} - set(SUPPLIES.values()))
        for index, net in enumerate(wired):
            lines.append("CW%d %s %s %s" % (index, net, SUPPLIES["VSS"], wire_load))

    lines.append(".ends %s" % module_name)
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(
        description="Convert a Yosys JSON netlist over sg13g2_stdcell into a SPICE subcircuit.")
    arguments.add_argument("netlist", help="JSON netlist written by Yosys write_json")
    arguments.add_argument("output", help="SPICE file to write")
    arguments.add_argument("--top", help="module to convert when the file holds several")
    arguments.add_argument("--cell-spice", default=DEFAULT_CELL_SPICE, help="SPICE library of the cells")
    arguments.add_argument("--wire-load", help="capacitance from every net to the ground supply, such as 1f")
    options = arguments.parse_args(argv)
    try:
        try:
            with open(options.netlist) as handle:
                design = json.load(handle)
        except OSError as error:
            raise ConversionError("cannot read it: %s" % error.strerror)
        except ValueError as error:
            raise ConversionError("not valid JSON: %s" % error)
        spice = convert(design, read_cell_pins(options.cell_spice), options.top, options.wire_load)
    except ConversionError as error:
        sys.stderr.write("gates_to_spice: error: %s: %s\n" % (options.netlist, error))
        return 1

    # The deck is renamed into place, so a failed write never leaves half a netlist.
    header = "* %s from %s\n" % (os.path.basename(options.output), os.path.basename(options.netlist))
    partial = options.output + ".partial"
    try:
        with open(partial, "w") as handle:
            handle.write(header + spice)
        os.replace(partial, options.output)
    except OSError as error:
        if os.path.exists(partial):
            os.remove(partial)
        sys.stderr.write("gates_to_spice: error: cannot write %s: %s\n" % (options.output, error.strerror))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

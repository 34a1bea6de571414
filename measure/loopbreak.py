#!/usr/bin/env python3
"""Cut feedback loops open inside a netlisted cell for loop-gain measurements.

Each --cut NET=INSTANCE:INDEX,... moves the named terminals (INDEX 1-based among the
instance's nodes) from NET to a new net NET_drive. NET, where it is not a port already,
and NET_drive become ports of a new subcircuit CELL_loop, in the order of the cuts, so
that the bench can join each pair through its own probe.
"""
import argparse
import sys


def split_cards(text):
    cards = []
    for raw in text.splitlines():
        if raw.startswith("+") and cards:
            cards[-1] += " " + raw[1:].strip()
        else:
            cards.append(raw.rstrip())
    return cards


def parse_pins(pins):
    wanted = {}
    for pin in pins:
        name, _, index = pin.partition(":")
        if not index.isdigit() or int(index) < 1:
            raise ValueError(f"pin '{pin}' is not INSTANCE:INDEX")
        wanted.setdefault(name.lower(), set()).add(int(index))
    return wanted


def cut(text, cell, cuts):
    """cuts: a list of (NET, [INSTANCE:INDEX, ...]), applied in one pass."""
    cards = split_cards(text)
    plans = [(net, f"{net}_drive", parse_pins(pins)) for net, pins in cuts]
    if len({net for net, _, _ in plans}) != len(plans):
        raise ValueError("a net is cut twice")

    out, inside, found, moved = [], False, False, set()
    for card in cards:
        fields = card.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports = fields[2:]
            for net, drive, _ in plans:
                if net not in ports:
                    ports.append(net)
                ports.append(drive)
            out.append(" ".join([".subckt", f"{cell}_loop"] + ports))
            inside, found = True, True
            continue
        if inside and fields and fields[0].lower() == ".ends":
            inside = False
            out.append(card)
            continue
        if inside and fields:
            name = fields[0].lower()
            for net, drive, wanted in plans:
                for index in wanted.get(name, ()):
                    if index >= len(fields) or fields[index] != net:
                        raise ValueError(f"{fields[0]} has no node {index} on net {net}")
                    fields[index] = drive
                    moved.add((net, name, index))
            card = " ".join(fields)
        out.append(card)

    if not found:
        raise ValueError(f"no .subckt {cell} in the netlist")
    missing = {(net, n, i) for net, _, wanted in plans for n, s in wanted.items() for i in s} - moved
    if missing:
        raise ValueError("instances not found: " + ", ".join(sorted(n for _, n, _ in missing)))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--cut", action="append", required=True, help="NET=INSTANCE:INDEX,...")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        cuts = []
        for spec in args.cut:
            net, _, pins = spec.partition("=")
            if not net or not pins:
                raise ValueError(f"cut '{spec}' is not NET=INSTANCE:INDEX,...")
            cuts.append((net, [p for p in pins.split(",") if p]))
        with open(args.netlist) as handle:
            text = handle.read()
        result = cut(text, args.cell, cuts)
    except (OSError, ValueError) as error:
        sys.exit(f"loopbreak: {error}")
    with open(args.output, "w") as handle:
        handle.write(result)


if __name__ == "__main__":
    main()

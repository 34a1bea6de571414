#!/usr/bin/env python3
"""Cut a feedback loop open inside a netlisted cell for a loop-gain measurement.

The terminals named by --pins (INSTANCE:INDEX, 1-based among the instance's nodes)
move from --net to a new net NET_drive. Both nets become ports of a new subcircuit
CELL_loop, so that the bench can join them through its own probe.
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


def cut(text, cell, net, pins):
    cards = split_cards(text)
    wanted = {}
    for pin in pins:
        name, _, index = pin.partition(":")
        if not index.isdigit() or int(index) < 1:
            raise ValueError(f"pin '{pin}' is not INSTANCE:INDEX")
        wanted.setdefault(name.lower(), set()).add(int(index))

    out, inside, found, moved = [], False, False, set()
    drive = f"{net}_drive"
    for card in cards:
        fields = card.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            if net not in fields[2:]:
                fields.append(net)
            out.append(" ".join([".subckt", f"{cell}_loop"] + fields[2:] + [drive]))
            inside, found = True, True
            continue
        if inside and fields and fields[0].lower() == ".ends":
            inside = False
            out.append(card)
            continue
        if inside and fields and fields[0].lower() in wanted:
            name = fields[0].lower()
            for index in wanted[name]:
                if index >= len(fields) or fields[index] != net:
                    raise ValueError(f"{fields[0]} has no node {index} on net {net}")
                fields[index] = drive
                moved.add((name, index))
            card = " ".join(fields)
        out.append(card)

    if not found:
        raise ValueError(f"no .subckt {cell} in the netlist")
    missing = {(n, i) for n, s in wanted.items() for i in s} - moved
    if missing:
        raise ValueError("instances not found: " + ", ".join(sorted(n for n, _ in missing)))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--net", required=True)
    parser.add_argument("--pins", required=True, help="comma-separated INSTANCE:INDEX")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        result = cut(text, args.cell, args.net, [p for p in args.pins.split(",") if p])
    except (OSError, ValueError) as error:
        sys.exit(f"loopbreak: {error}")
    with open(args.output, "w") as handle:
        handle.write(result)


if __name__ == "__main__":
    main()

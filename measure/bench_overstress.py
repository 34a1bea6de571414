import os
import re

import numpy as np

from measure import scenario
from measure.wave import MeasureError, emit

RATING = 3.3
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def read_raw(path):
    """Vectors of a binary ngspice raw file as {name: array}."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing, the simulation wrote no data")
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = blob[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    for number, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [header[number + 1 + k].split()[1].lower() for k in range(count)]
    if not count or not points or len(names) != count:
        raise MeasureError(f"{path}: header not understood")
    data = np.frombuffer(blob[marker + 8:], dtype=np.float64, count=count * points)
    data = data.reshape(points, count)
    return {name: data[:, k] for k, name in enumerate(names)}


def flatten(text):
    """Every sg13_hv device of a deck as (path, model, drain, gate, source) with flat node names."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    subckts, top, current = {}, [], None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports = [f for f in fields[2:] if "=" not in f]
            current = subckts.setdefault(fields[1].lower(), (ports, []))
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (current[1] if current else top).append(fields)
    devices = []

    def walk(body, prefix, mapping):
        for fields in body:
            nodes = [f for f in fields[1:] if "=" not in f]
            model = nodes[-1].lower()
            nodes = [mapping.get(n.lower(), prefix + n.lower()) if n != "0" else "0" for n in nodes[:-1]]
            path = prefix + fields[0].lower()
            if model in HV_MODELS:
                devices.append((path, model, nodes[0], nodes[1], nodes[2]))
            elif model in subckts:
                ports, inner = subckts[model]
                walk(inner, path + ".", dict(zip((p.lower() for p in ports), nodes)))

    walk(top, "", {})
    return devices


def evaluate(devices, vectors):
    def voltage(node):
        if node == "0":
            return 0.0
        key = node if node in vectors else f"v({node})"
        if key not in vectors:
            raise MeasureError(f"node {node} is not in the raw file")
        return vectors[key]

    over = []
    for path, model, drain, gate, source in devices:
        d, g, s = voltage(drain), voltage(gate), voltage(source)
        worst = max(np.max(np.abs(g - s)), np.max(np.abs(g - d)), np.max(np.abs(d - s)))
        if worst > RATING:
            over.append((path, model, float(worst)))
    return over


def main():
    folder = scenario.run_dir()
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(folder, "cells.spice")) as handle:
        deck = handle.read() + "\n" + deck
    devices = flatten(deck)
    if not devices:
        raise MeasureError("no sg13_hv device found in the deck")
    over = evaluate(devices, read_raw(os.path.join(folder, "overstress.raw")))
    with open(os.path.join(folder, "overstress.txt"), "w") as handle:
        for path, model, worst in sorted(over, key=lambda item: -item[2]):
            handle.write(f"{path} {model} {worst:.3f}\n")
    emit("hv_devices", len(devices))
    emit("devices_over_rating", len(over))
    emit("worst_terminal_v", max((w for _, _, w in over), default=0.0))


if __name__ == "__main__":
    scenario.main_guard(main)

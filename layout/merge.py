"""Merge parallel MOS units of an extracted netlist into one instance each, with m units."""
import argparse
import re

AREA_KEYS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = re.compile(r"^sg13_(hv|lv)_[np]mos$")


def value(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def parse(line):
    """Name, nodes, model and parameters of a MOS instance line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    words = [f for f in fields[1:] if "=" not in f]
    if len(words) != 5 or not MOS.match(words[4]):
        return None
    params = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
    return fields[0], words[:4], words[4], params


def merge(lines):
    """Lines with each group of parallel MOS units replaced by its first unit, m times over.

    Units are parallel when model, gate, bulk, the drain-source pair and every parameter but the
    diffusion areas and perimeters agree. Source and drain may be swapped between units, so each
    unit's diffusion is added to the side it connects to and averaged over the group.
    """
    groups = {}
    order = []
    for line in lines:
        device = parse(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        others = tuple(sorted((k, v) for k, v in params.items() if k not in AREA_KEYS + ("m",)))
        key = (model, frozenset((drain, source)), gate, bulk, others)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "params": params, "units": 0, "sums": dict.fromkeys(AREA_KEYS, 0.0)}
            order.append(key)
        group = groups[key]
        units = int(params.get("m", "1"))
        group["units"] += units
        same = drain == group["nodes"][0]
        for k in AREA_KEYS:
            group["sums"][k] += units * value(params[k if same else SWAPPED[k]])
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for k in AREA_KEYS:
            params[k] = "%.6g" % (group["sums"][k] / group["units"])
        params["m"] = str(group["units"])
        words = [group["name"], *group["nodes"], group["model"]]
        out.append(" ".join(words + ["%s=%s" % kv for kv in params.items()]))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.source) as f:
        lines = f.read().splitlines()
    merged = merge(lines)
    if merged and merged[0].startswith("*"):
        merged[0] += ", parallel MOS units merged by layout/merge.py"
    with open(args.output, "w") as f:
        f.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()

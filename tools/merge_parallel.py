#!/usr/bin/env python3
# ==============================================================================
# merge_parallel.py        parallel devices of an extraction as one instance
# ==============================================================================
"""Writes an extracted netlist again with its parallel identical devices as
one instance with m, so that a finger costs the simulator nothing.

MOS fingers merge where model, W, L, gate, bulk and the pair of source and
drain nets agree; their junction areas and perimeters are averaged after each
finger is turned to one orientation, so that m times the mean is the sum.
Capacitors merge where model, size and plates agree. Resistors and wiring
capacitors pass through: ngspice does not apply m to every instance of the
kit's fixed-width poly resistor subcircuits, so each stays an instance.
"""
import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_device(line):
    """Name, nodes, model and parameters of one X line."""
    tokens = line.split()
    params = {}
    while tokens and "=" in tokens[-1]:
        key, text = tokens.pop().split("=", 1)
        params[key.lower()] = text
    if len(tokens) < 3:
        raise NetlistError(f"device with no model: {line!r}")
    return tokens[0], tokens[1:-1], tokens[-1], params


def kind(model, nodes):
    if "fet" in model:
        if len(nodes) != 4:
            raise NetlistError(f"{model} with {len(nodes)} nodes")
        return "mos"
    if "res" in model:
        if len(nodes) != 3:
            raise NetlistError(f"{model} with {len(nodes)} nodes")
        return "res"
    if "cap" in model:
        if len(nodes) != 2:
            raise NetlistError(f"{model} with {len(nodes)} nodes")
        return "cap"
    raise NetlistError(f"unknown device model {model}")


def merge(lines):
    """The lines of one netlist with parallel devices merged, and the counts
    of devices before and after."""
    groups = {}
    order = []
    out = []
    before = 0
    kept = 0
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        before += 1
        name, nodes, model, params = parse_device(line)
        device = kind(model, nodes)
        if device == "res":
            out.append(line)
            kept += 1
            continue
        sizes = tuple(sorted((key, value(text)) for key, text in params.items()
                             if key not in JUNCTION and key != "m"))
        count = value(params.get("m", "1"))
        junction = {key: value(params[key]) for key in JUNCTION if key in params}
        if device == "mos":
            drain, gate, source, bulk = nodes
            if drain > source:
                drain, source = source, drain
                junction = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]: number
                            for key, number in junction.items()}
            key = (device, model, gate, bulk, drain, source, sizes)
            nodes = [drain, gate, source, bulk]
        else:
            key = (device, model, *nodes, sizes)
        if key not in groups:
            groups[key] = dict(name=name, nodes=nodes, model=model, params=params, count=0.0,
                               junction={}, slot=len(out))
            order.append(key)
            out.append(None)
        group = groups[key]
        group["count"] += count
        for key_name, number in junction.items():
            group["junction"][key_name] = group["junction"].get(key_name, 0.0) + number * count
    for key in order:
        group = groups[key]
        params = {name: text for name, text in group["params"].items()
                  if name not in JUNCTION and name != "m"}
        for name, total in sorted(group["junction"].items()):
            params[name] = f"{total / group['count']:.6g}"
        if group["count"] != 1:
            params["m"] = f"{group['count']:g}"
        fields = " ".join(f"{name}={text}" for name, text in params.items())
        out[group["slot"]] = f"{group['name']} {' '.join(group['nodes'])} {group['model']} {fields}"
    return out, before, len(order) + kept


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    try:
        lines = args.netlist.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.netlist} holds no subcircuit")
        merged, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    header = f"* parallel devices merged by tools/merge_parallel.py: {before} devices as {after}"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join([merged[0], header, *merged[1:]]) + "\n")
    print(f"merge_parallel: {args.netlist}: {before} devices as {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# net_capacitance.py       wiring capacitance of chosen nets of an extraction
# ==============================================================================
"""Prints the wiring capacitance of each named net of an extracted netlist:
every capacitor with one plate on the net, to ground or to another net,
counted once for that net."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_parallel import NetlistError, value    # noqa: E402


def net_capacitance(lines, nets):
    """Total capacitance in farads on each of nets, from the C lines."""
    totals = {net: 0.0 for net in nets}
    seen = False
    for line in lines:
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"capacitor with no value: {line!r}")
        seen = True
        first, second, farads = fields[1], fields[2], value(fields[3])
        for net in {first, second}:
            if net in totals:
                totals[net] += farads
    if not seen:
        raise NetlistError("no capacitor in the netlist")
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()
    try:
        totals = net_capacitance(args.netlist.read_text().splitlines(), args.nets)
    except (OSError, NetlistError) as error:
        print(f"net_capacitance: {error}", file=sys.stderr)
        return 1
    for net, farads in totals.items():
        print(f"{net:<8} {farads * 1e15:9.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

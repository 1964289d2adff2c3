#!/usr/bin/env python3
# ==============================================================================
# break_loop.py            loop-gain deck with g2 split, from spice/
# ==============================================================================
"""Loop-gain deck for benches/blocks/loops_tb.sp.

Every MOSFET gate on g2 moves to g2l and the drains stay on g2, so each local
loop passes through the 0 V source placed across the split. The blocks are
read from spice/ on every run.

usage: break_loop.py BENCH HEADER OUT
"""

import pathlib
import re
import sys

BLOCKS = {
    "rx_frontend":    "spice/rx_frontend.spice",
    "replica_driver": "spice/replica_driver.spice",
}
BENCH_HEADER = "build/corners/typical.spice"
NODE = "g2"


def fail(message):
    print(f"error: break_loop.py: {message}")
    sys.exit(1)


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Join '+' continuations, keeping the physical lines of each statement."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    return statements


def split_gates(text, subckt):
    lines = text.splitlines()
    inside = False
    gates = drains = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == subckt
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x") and len(words) > 5 and "fet_" in words[5]:
            if words[1] == NODE:
                drains += 1
            if words[2] == NODE:
                lines[index] = re.sub(rf"^(\S+\s+\S+\s+){NODE}(\s)", rf"\g<1>{NODE}l\2", line)
                gates += 1
    if gates == 0 or drains == 0:
        fail(f"{subckt}: {gates} gates and {drains} drains on {NODE}, expected both")
    return "\n".join(lines) + "\n", gates


def instances(netlist, master):
    names = []
    for statement in logical_lines(netlist):
        words = " ".join(line.lstrip("+") for line in statement).split()
        if words and words[0].lower().startswith("x") and words[-1] == master:
            names.append(words[0])
    return names


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 4:
        fail("usage: break_loop.py BENCH HEADER OUT")
    bench, header, out = (pathlib.Path(arg) for arg in argv[1:])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)

    text = bench.read_text()
    netlist = text.split("\n.control", 1)[0]
    if BENCH_HEADER not in netlist:
        fail(f"{bench} does not include {BENCH_HEADER}")
    netlist = netlist.replace(BENCH_HEADER, str(header))

    sources = []
    for master, path in BLOCKS.items():
        include = f".include {path}"
        if include not in netlist:
            fail(f"{bench} does not include {path}")
        copy, gates = split_gates(pathlib.Path(path).read_text(), master)
        banner = f"* {master} from {path}, {gates} gates moved from {NODE} to {NODE}l\n"
        netlist = netlist.replace(include, banner + copy)
        for name in instances(netlist, master):
            tag = name[1:]
            sources.append(f"vbreak_{tag} {name}.{NODE}l {name}.{NODE} dc 0 ac 0")
            sources.append(f"ibreak_{tag} 0 {name}.{NODE} dc 0 ac 0")
    if not sources:
        fail("no instance to break")

    title, body = netlist.split("\n", 1)
    note = f"* written by tools/break_loop.py from {bench}, do not edit\n"
    deck = title + "\n" + note + body.rstrip() + "\n\n* loop breaks\n" + "\n".join(sources) + "\n\n.end\n"
    out.write_text(deck)


if __name__ == "__main__":
    main(sys.argv)

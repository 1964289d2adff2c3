#!/usr/bin/env python3
# ==============================================================================
# run_cost.py              CPU seconds of a CI run, per bench and corner
# ==============================================================================
"""CPU seconds of a CI run from the kernel's process accounting file.

Every process that the run started is charged to one row: a bench at a
corner, a fault, pytest, the installation, signoff itself or the rest. A
process belongs to the row of its nearest ancestor that names one: a fault's
own signoff run, a command bench's shell or a deck's ngspice. accounting
stores no folder or argument, so each of those is matched to the run folder
that signoff wrote for it, by the start of the folder's command file and,
for decks, the end of its log.
"""

import argparse
import collections
import datetime
import pathlib
import subprocess
import sys

import numpy as np
from scipy import optimize

# accounting clock ticks a second (AHZ)
TICKS = 100.0

# a run starts within this many seconds of its command file
START_SLACK = 2.0
UNFIT = 1e9

SIGNOFF = "python3"


class CostError(RuntimeError):
    pass


Process = collections.namedtuple("Process", "pid ppid name cpu start end")


def processes(path):
    """Records of the accounting file, oldest first, through dump-acct."""
    result = subprocess.run(["dump-acct", str(path)], stdout=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise CostError(f"dump-acct {path} exited {result.returncode}")
    return records(result.stdout, path)


def records(text, path="accounting"):
    """Processes of dump-acct's text, oldest first."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = [field.strip() for field in line.split("|")]
        if len(fields) != 15 or fields[1] != "v3":
            raise CostError(f"{path}: record {number} is not a v3 record: {line!r}")
        try:
            start = datetime.datetime.strptime(fields[14], "%a %b %d %H:%M:%S %Y").replace(
                tzinfo=datetime.timezone.utc).timestamp()
            cpu = (float(fields[2]) + float(fields[3])) / TICKS
            elapsed = float(fields[4]) / TICKS
            found.append(Process(int(fields[9]), int(fields[10]), fields[0], cpu, start,
                                 start + elapsed))
        except ValueError as error:
            raise CostError(f"{path}: record {number}: {error}") from None
    if not found:
        raise CostError(f"{path} holds no process")
    return sorted(found, key=lambda process: process.start)


def parents(found):
    """Index of each process's parent: the newest process of that pid alive at its start.

    Start times are whole seconds, so a child can seem to start a second
    before its parent.
    """
    by_pid = collections.defaultdict(list)
    for index, process in enumerate(found):
        by_pid[process.pid].append(index)
    links = {}
    for index, process in enumerate(found):
        candidates = [other for other in by_pid.get(process.ppid, ())
                      if found[other].start <= process.start + 1
                      and found[other].end >= process.start - 1 and other != index]
        links[index] = max(candidates, key=lambda other: found[other].start) if candidates else None
    return links


def chain(index, links):
    """The process and its ancestors, nearest first."""
    seen = []
    while index is not None and index not in seen:
        seen.append(index)
        index = links[index]
    return seen


def folders(out):
    """Run folders of a signoff output folder: (kind, bench, corner, start, end, folder)."""
    runs = []
    for command in sorted(out.glob("spec/*/*/*.log.cmd")):
        folder = command.parent
        log = command.with_suffix("")
        bench, corner = folder.parent.name, folder.name
        kind = "command" if command.name == "command.log.cmd" else "deck"
        end = log.stat().st_mtime if log.exists() else command.stat().st_mtime
        runs.append((kind, bench, corner, command.stat().st_mtime, end, folder))
    for command in sorted(out.glob("faults/*/run.log.cmd")):
        runs.append(("fault", command.parent.name, "", command.stat().st_mtime,
                     command.with_suffix("").stat().st_mtime, command.parent))
    if not runs:
        raise CostError(f"{out} holds no run folder of signoff")
    return runs


def miss(process, run):
    """How far a process's start and end lie from a run folder's, in seconds.

    Accounting keeps whole seconds of the start, so half a second is added
    to both ends of the process.
    """
    _, _, _, start, end, _ = run
    if not -START_SLACK <= process.start + 0.5 - start <= START_SLACK:
        return None
    return abs(process.start + 0.5 - start) + abs(process.end + 0.5 - end)


def assign(found, heads, runs):
    """Run folder of each head process: the pairing of least total miss, kind by kind.

    Several decks often start in the same second, so a process taking the
    nearest folder first can leave a later one without any.
    """
    kinds = {"ngspice": "deck", "python": "command", SIGNOFF: "fault"}
    owner = {}
    for kind in ("deck", "command", "fault"):
        members = [head for head in heads if kinds.get(found[head].name) == kind]
        folders = [number for number, run in enumerate(runs) if run[0] == kind]
        if not members:
            continue
        cost = np.full((len(members), max(len(folders), 1)), UNFIT)
        for row, head in enumerate(members):
            for column, number in enumerate(folders):
                value = miss(found[head], runs[number])
                if value is not None:
                    cost[row, column] = value
        rows, columns = optimize.linear_sum_assignment(cost)
        paired = {members[row]: folders[column] for row, column in zip(rows, columns)
                  if column < len(folders) and cost[row, column] < UNFIT}
        for head in members:
            if head in paired:
                run_kind, bench, corner, *_ = runs[paired[head]]
                owner[head] = ((f"fault {bench}", "") if run_kind == "fault"
                               else (bench, corner.split("_sample_")[0]))
            elif kind == "fault":
                # signoff's own helpers, such as a lock check in a copy
                owner[head] = ("signoff", "")
            else:
                raise CostError(f"no {kind} run folder fits {found[head].name} (pid "
                                f"{found[head].pid}) started at {found[head].start:.0f}")
    return owner


def charge(found, links, runs, root=None):
    """CPU seconds, ngspice processes and span (first start, last end) by row.

    Only root (a pid) and its descendants count, where root is given.
    """
    rows = collections.defaultdict(lambda: [0.0, 0, float("inf"), float("-inf")])
    places = {}
    for index in range(len(found)):
        ancestry = chain(index, links)
        # the root is still running, so it has no record of its own
        if root is not None and not any(root in (found[other].pid, found[other].ppid)
                                        for other in ancestry):
            continue
        # the outermost signoff is the sign-off itself
        tops = [position for position, other in enumerate(ancestry)
                if found[other].name == SIGNOFF]
        if not tops:
            places[index] = ("install, build and pytest", "")
        elif tops[-1] == 0:
            places[index] = ("signoff", "")
        else:
            places[index] = ancestry[tops[-1] - 1]
    owner = assign(found, {place for place in places.values() if isinstance(place, int)}, runs)
    for index, place in places.items():
        row = owner.get(place, ("signoff", "")) if isinstance(place, int) else place
        process = found[index]
        figures = rows[row]
        figures[0] += process.cpu
        figures[1] += process.name == "ngspice"
        figures[2] = min(figures[2], process.start)
        figures[3] = max(figures[3], process.end)
    return rows


def table(rows, total_wall=None):
    """Rows by bench and corner, then each bench's and the whole run's totals."""
    lines = [f"{'row':34} {'corner':10} {'ngspice runs':>12} {'CPU s':>9} {'wall s':>8}"]
    for (name, corner), (cpu, count, start, end) in sorted(rows.items()):
        lines.append(f"{name:34} {corner:10} {count:12d} {cpu:9.1f} {end - start:8.0f}")
    benches = collections.defaultdict(lambda: [0.0, 0, float("inf"), float("-inf")])
    for (name, _), (cpu, count, start, end) in rows.items():
        total = benches["faults" if name.startswith("fault ") else name]
        total[0] += cpu
        total[1] += count
        total[2] = min(total[2], start)
        total[3] = max(total[3], end)
    lines.append("")
    lines.append(f"{'bench':34} {'':10} {'ngspice runs':>12} {'CPU min':>9} {'wall min':>8}")
    for name, (cpu, count, start, end) in sorted(benches.items()):
        lines.append(f"{name:34} {'':10} {count:12d} {cpu / 60:9.1f} {(end - start) / 60:8.1f}")
    cpu = sum(figures[0] for figures in rows.values())
    lines.append(f"whole run: {cpu / 60:.1f} CPU minutes"
                 + (f", {total_wall / 60:.1f} minutes of wall time" if total_wall else "")
                 + f", {sum(figures[1] for figures in rows.values())} ngspice runs")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("accounting", type=pathlib.Path, help="process accounting file")
    parser.add_argument("out", type=pathlib.Path, nargs="+",
                        help="signoff output folders (build/signoff/NAME)")
    parser.add_argument("--wall", type=float, help="wall seconds of the run, for the last line")
    parser.add_argument("--root", type=int, help="count only this process and its descendants")
    args = parser.parse_args(argv)
    found = processes(args.accounting)
    runs = [run for out in args.out for run in folders(out)]
    print(table(charge(found, parents(found), runs, args.root), args.wall))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CostError, OSError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ==============================================================================
# crossed_corners.py       block testbenches at crossed corners
# ==============================================================================
"""Run the block testbenches at corners that the locked set does not hold."""

import argparse
import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corners  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossed"
TYPICAL = "build/corners/typical.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# The rescap crossings keep the supply and temperature of the locked corner
# with the same transistors, so only the resistor and capacitor models move.
CROSSINGS = {
    "ss_high_supply_cold": {"process": "ss", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    "ff_low_supply_hot":   {"process": "ff", "vdd": 1.71, "temp": 105, "res": "low",  "cap": "low"},
    "ff_rescap_high":      {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    "ss_rescap_low":       {"process": "ss", "vdd": 1.71, "temp": 105, "res": "low",  "cap": "low"},
}

# each block's shortest bench, longest run first
BENCHES = {
    "slicer_tb":       "slicer",
    "replica_tb":      "replica_driver",
    "tx_driver_tb":    "tx_driver",
    "bias_tb":         "bias",
    "clock_buffer_tb": "clock_buffer",
    "rx_frontend_tb":  "rx_frontend",
    "pad_esd_tb":      "pad_esd",
    "frontend":        "rx_frontend",
}


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def prepare(name, corner, benches):
    header = OUT / "corners" / f"{name}.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(corners.header(dict(corner, name=name)))
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    decks = []
    for bench in benches:
        if bench == "frontend":
            # The sign-off deck takes its header from signoff, so the header
            # goes in under its title line.
            title, body = (ROOT / "benches/frontend.sp").read_text().split("\n", 1)
            text = f"{title}\n.include {header}\n" + body.replace("../spice/", "spice/")
        else:
            text = (ROOT / "benches/blocks" / f"{bench}.sp").read_text()
            if TYPICAL not in text:
                raise SystemExit(f"crossed_corners.py: {bench}.sp does not include {TYPICAL}")
            text = text.replace(TYPICAL, str(header))
        deck = folder / f"{bench}.sp"
        deck.write_text(text)
        decks.append(deck)
    return decks


def clean(log):
    if not log.is_file():
        return False
    text = log.read_text(errors="replace")
    if not text.rstrip().endswith("exit 0"):
        return False
    return not re.search(r"^error|simulation\(s\) aborted", text, re.IGNORECASE | re.MULTILINE)


def simulate(deck):
    log = deck.with_suffix(".log")
    start = time.monotonic()
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle,
                              stderr=subprocess.STDOUT, cwd=ROOT).returncode
    seconds = time.monotonic() - start
    # the exit status goes into the log, so a later judge-only pass sees it
    with open(log, "a") as handle:
        handle.write(f"\nexit {code}\n")
    return deck, clean(log), seconds


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def value(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*({NUMBER})", text, re.MULTILINE)
    return float(match.group(1)) if match else None


def printed_vector(text, name):
    """Rows of a one-vector ngspice print table, or an empty list."""
    match = re.search(rf"^Index\s+\S+\s+{re.escape(name)}\s*\n-+\n((?:\d+\s+.*\n)+)", text, re.MULTILINE)
    if not match:
        return []
    return [float(row.split()[-1]) for row in match.group(1).splitlines()]


def slicer_figures(text, corner, frontend_delay_ps):
    thresholds = {int(code): float(mv) for code, mv in
                  re.findall(rf"^thr_code (\d+) mv ({NUMBER})", text, re.MULTILINE)}
    trim0 = re.search(rf"^trim0_mv ({NUMBER})", text, re.MULTILINE)
    trim31 = re.search(rf"^trim31_mv ({NUMBER})", text, re.MULTILINE)
    step = re.search(rf"^thr_step_max_mv ({NUMBER})", text, re.MULTILINE)
    resolved = re.search(r"^overdrive_mv 1 clk_to_q_ps.*resolved (\d)", text, re.MULTILINE)
    reach = min(-float(trim0.group(1)), float(trim31.group(1))) if trim0 and trim31 else None
    return [
        ("trim reach, smaller side", "mV", reach, ">=", 35),
        ("threshold at code 0, magnitude", "mV", -thresholds[0] if 0 in thresholds else None, ">=", 90),
        ("threshold at code 63", "mV", thresholds.get(63), ">=", 90),
        ("largest threshold step", "mV", float(step.group(1)) if step else None, "<=", 5),
        ("resolves 1 mV overdrive", "", float(resolved.group(1)) if resolved else None, ">=", 1),
    ]


def replica_figures(text, corner, frontend_delay_ps):
    return [("main tap to echo skew, rising", "ps", value(text, "skew_main_rise_ps"), "abs<=", 8),
            ("main tap to echo skew, falling", "ps", value(text, "skew_main_fall_ps"), "abs<=", 8)]


def tx_driver_figures(text, corner, frontend_delay_ps):
    skew = value(text, "line_skew")
    leak = printed_vector(text, "ileak")
    return [
        ("worst line against txd", "ps", abs(skew) if skew is not None else None, "<=", 8),
        ("pad current with en low, worst", "uA", max(abs(x) for x in leak) * 1e6 if leak else None, "<=", 5),
    ]


def bias_figures(text, corner, frontend_delay_ps):
    operating = re.search(rf"currents uA .* rx ({NUMBER})", text)
    started = re.search(rf"start-up\s+ib_rx ({NUMBER}) uA at 3 us", text)
    share = float(started.group(1)) / float(operating.group(1)) if operating and started else None
    return [("ib_rx at 3 us, share of operating current", "", share, ">=", 0.95)]


def clock_buffer_figures(text, corner, frontend_delay_ps):
    blocks = re.split(r"^vdd = ", text, flags=re.MULTILINE)[1:]
    chosen = None
    for block in blocks:
        if abs(float(block.split()[0]) - corner["vdd"]) < 1e-3:
            chosen = "vdd = " + block
    if chosen is None:
        return [("duty-cycle error, worst output", "ps", None, "<=", 10),
                ("delay against the far pulse's centre", "ps", None, "abs<=", 40)]
    duty = [value(chosen, name) for name in ("dutyerr", "dutyerrb")]
    tracking = value(text, "tracking")
    duty_ps = max(abs(x) for x in duty) * 1e12 if None not in duty else None
    tracking_ps = tracking * 1e12 if tracking is not None else None
    return [("duty-cycle error, worst output", "ps", duty_ps, "<=", 10),
            ("delay against the far pulse's centre", "ps", tracking_ps, "abs<=", 40)]


def rx_frontend_figures(text, corner, frontend_delay_ps):
    return [
        ("input resistance at 1 MHz", "ohm", value(text, "rin_lf"), "within", (44, 56)),
        ("transimpedance at 1 MHz", "ohm", value(text, "zt_lf"), ">=", 220),
        ("worst S11 to 1.6 GHz", "dB", value(text, "s11_worst"), "<=", -12),
        ("pad level against vdd (1.75 to 1.85 V)", "V/V", value(text, "pad_vdd"), "abs<=", 0.04),
    ]


def frontend_figures(text, corner, frontend_delay_ps):
    return [
        ("input resistance, sign-off bench", "ohm", value(text, "rin_ohm"), "within", (44, 56)),
        ("worst S11 to 1.6 GHz, sign-off bench", "dB", value(text, "s11_worst_db"), "<=", -12),
        ("pad capacitance with wire, sign-off bench", "fF", value(text, "pad_cap_ff"), ">=", 200),
        ("pad level against vdd, +/-25 mV", "V/V", value(text, "pad_level_per_vdd"), "abs<=", 0.04),
    ]


def pad_esd_figures(text, corner, frontend_delay_ps):
    levels = re.findall(rf"^pad_cap_(\S+) ({NUMBER})", text, re.MULTILINE)
    smallest = min(float(farad) for _, farad in levels) * 1e15 if len(levels) == 3 else None
    return [("pad capacitance, 0.6 to 1.0 V, smallest", "fF", smallest, ">=", 200)]


FIGURES = {
    "slicer_tb":       slicer_figures,
    "replica_tb":      replica_figures,
    "tx_driver_tb":    tx_driver_figures,
    "bias_tb":         bias_figures,
    "clock_buffer_tb": clock_buffer_figures,
    "rx_frontend_tb":  rx_frontend_figures,
    "pad_esd_tb":      pad_esd_figures,
    "frontend":        frontend_figures,
}


def judge(figure, test, bar):
    if figure is None:
        return "not measured"
    if test == ">=":
        met = figure >= bar
    elif test == "<=":
        met = figure <= bar
    elif test == "abs<=":
        met = abs(figure) <= bar
    else:
        met = bar[0] <= figure <= bar[1]
    return "met" if met else "missed"


def target_text(test, bar, unit):
    if test == "within":
        return f"{bar[0]} to {bar[1]} {unit}".strip()
    words = {">=": "at least", "<=": "at most", "abs<=": "within +/-"}[test]
    return f"{words} {bar} {unit}".strip()


def figures(name, corner, passed):
    folder = OUT / name
    texts = {}
    for bench in BENCHES:
        log = folder / f"{bench}.log"
        texts[bench] = log.read_text(errors="replace") if log.is_file() else ""
    delay = value(texts["rx_frontend_tb"], "delay_ps") if passed.get("rx_frontend_tb") else None
    rows = []
    for bench, block in BENCHES.items():
        # A run with an ngspice error is a failure, but the figures that it
        # printed before the error are still listed.
        if not passed.get(bench):
            rows.append((block, name, "bench run", "", None, "no ngspice error", "failed"))
        text = texts[bench]
        found = FIGURES[bench](text, corner, delay)
        for label, unit, figure, test, bar in found:
            rows.append((block, name, label, unit, figure, target_text(test, bar, unit), judge(figure, test, bar)))
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="crossings or locked corners to run")
    parser.add_argument("--bench", nargs="*", choices=list(BENCHES), help="benches to run")
    parser.add_argument("--locked", action="store_true", help="also run the four locked corners")
    parser.add_argument("--judge-only", action="store_true", help="read the logs of an earlier run")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    selection = dict(CROSSINGS)
    if args.locked:
        selection.update(corners.corners(ROOT / corners.LIMITS))
    if args.only:
        unknown = set(args.only) - set(selection)
        if unknown:
            raise SystemExit(f"crossed_corners.py: unknown corner {', '.join(sorted(unknown))}")
        selection = {name: selection[name] for name in args.only}

    benches = args.bench or list(BENCHES)
    if not args.judge_only:
        decks = []
        for name, corner in selection.items():
            decks += [(name, deck) for deck in prepare(name, corner, benches)]
        # The slicer runs take longest, so they are queued first.
        decks.sort(key=lambda item: list(BENCHES).index(item[1].stem))
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {pool.submit(simulate, deck): name for name, deck in decks}
            for job in concurrent.futures.as_completed(jobs):
                deck, ok, seconds = job.result()
                print(f"{jobs[job]:22s} {deck.stem:16s} {'ran' if ok else 'FAILED':6s} {seconds:6.1f} s", flush=True)

    # Benches not run this time are judged from the logs of an earlier run.
    passed = {name: {bench: clean(OUT / name / f"{bench}.log") for bench in BENCHES} for name in selection}

    rows = []
    for name, corner in selection.items():
        rows += figures(name, corner, passed[name])

    results = OUT / "results.csv"
    results.parent.mkdir(parents=True, exist_ok=True)
    with open(results, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "corner", "figure", "unit", "value", "target", "verdict"])
        for block, name, label, unit, figure, target, verdict in rows:
            writer.writerow([block, name, label, unit, "" if figure is None else f"{figure:.4g}", target, verdict])

    for block, name, label, unit, figure, target, verdict in rows:
        shown = "-" if figure is None else f"{figure:.4g} {unit}".strip()
        print(f"{block:15s} {name:20s} {label:42s} {shown:14s} {target:22s} {verdict}")
    print(f"results in {results}")
    return 0 if all(row[-1] == "met" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# plot_margin_scan.py      slicer threshold scans of the logic bench
# ==============================================================================
"""Plot the error-free threshold codes that each end's margin scan found on
the even and the odd slicer, for every lane case of a logic bench run.

Reads the case files that benches/logic/run.py leaves in its results folder.
"""

import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import plot_file  # noqa: E402
from winbidi import model  # noqa: E402

CODES = 64
MID_CODE = 32
SLICERS = ("even", "odd")
ENDS = (("a", "tab:blue", -0.2), ("b", "tab:red", 0.2))
ORDER = ("geometry", "lane", "phase", "dc_error", "dc_range")
ERRORS = "#f2c4c4"


def scans(results):
    """(case name, case, reports) of every case file holding both ends' scans."""
    found = []
    for path in sorted(results.glob("*.json")):
        data = json.loads(path.read_text())
        reports = data.get("reports", {}) if isinstance(data, dict) else {}
        if all(f"margin_{slicer}" in reports.get(end, {}) for end, _, _ in ENDS
               for slicer in SLICERS):
            found.append((data["case"]["name"], data["case"], reports))

    def rank(entry):
        group = next((index for index, prefix in enumerate(ORDER) if entry[0].startswith(prefix)),
                     len(ORDER))
        return group, entry[0]

    return sorted(found, key=rank)


def draw(axis, cases, slicer, step):
    for row, (name, _, reports) in enumerate(cases):
        for end, colour, shift in ENDS:
            margin = reports[end][f"margin_{slicer}"]
            place = row + shift
            axis.barh(place, CODES, left=-0.5, height=0.36, color=ERRORS, linewidth=0)
            if margin["found"]:
                axis.barh(place, margin["high"] - margin["low"] + 1, left=margin["low"] - 0.5,
                          height=0.36, color=colour, linewidth=0)
        stopped = [end for end, _, _ in ENDS if reports[end].get("state", "run") != "run"
                   and not reports[end][f"margin_{slicer}"]["found"]]
        if stopped:
            faults = sorted({fault for end in stopped for fault in reports[end].get("faults", [])})
            ends = " and ".join(end.upper() for end in stopped)
            axis.text(MID_CODE, row, f"{'ends' if len(stopped) > 1 else 'end'} {ends} stopped "
                      f"({', '.join(faults) or reports[stopped[0]]['state']}) before the scan",
                      fontsize=7, ha="center", va="center",
                      bbox=dict(facecolor="white", edgecolor="none", pad=1))
    axis.axvline(MID_CODE, color="black", linewidth=0.7, linestyle="--")
    axis.set_xlim(-0.5, CODES - 0.5)
    axis.set_xlabel("threshold code")
    axis.set_title(f"{slicer} slicer", fontsize=9)
    axis.grid(axis="x", alpha=0.3)
    if step:
        top = axis.secondary_xaxis(
            "top", functions=(lambda code: 1e3 * step * (code - MID_CODE),
                              lambda millivolts: millivolts / (1e3 * step) + MID_CODE))
        top.set_xlabel("threshold from mid code (mV)", fontsize=8)
        top.tick_params(labelsize=7)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", type=pathlib.Path, help="results folder of a logic bench run")
    parser.add_argument("--png", type=pathlib.Path, default=ROOT / "doc/plots/margin_scan.png")
    parser.add_argument("--parameters", type=pathlib.Path,
                        default=ROOT / "tests/cases/model_typical.json",
                        help="the model parameters that the run used")
    parser.add_argument("--run", required=True, help="the run that wrote the results, for the title")
    args = parser.parse_args(argv)

    cases = scans(args.results)
    if not cases:
        raise SystemExit(f"plot_margin_scan: no margin scans in {args.results}")
    params = model.load_parameters(args.parameters)
    step = params["slicer"]["threshold_step_v"]
    header = params["header"]

    figure, axes = plt.subplots(1, 2, figsize=(8, 1.6 + 0.17 * len(cases)), dpi=100, sharey=True)
    for axis, slicer in zip(axes, SLICERS):
        draw(axis, cases, slicer, step)
    axes[0].set_yticks(range(len(cases)), [name for name, _, _ in cases], fontsize=7)
    axes[0].set_ylim(len(cases) - 0.5, -0.5)
    for label, (_, case, _) in zip(axes[0].get_yticklabels(), cases):
        if case.get("phase_b_ui") is not None:
            label.set_fontweight("bold")
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour) for _, colour, _ in ENDS]
    handles.append(plt.Rectangle((0, 0), 1, 1, color=ERRORS))
    figure.legend(handles, ["end A error-free", "end B error-free", "errors"], fontsize=7,
                  loc="lower center", ncol=3, frameon=False)

    figure.suptitle(
        f"Margin scan of both ends' slicers, logic bench on the model, {header['corner']} corner\n"
        f"{args.run}, parameters {args.parameters.name}, {header['source']}, "
        f"lane-geometry cases in bold", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    plot_file.save(figure, args.png, "tools/plot_margin_scan.py")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

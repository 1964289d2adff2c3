#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py              slicer-input eye of a lane run, model beside it
# ==============================================================================
"""Fold the slicer input (sum less ref) of both ends over two UI, and set the
model's values at the same sampling instants beside the transistors'.

Reads the eye.npz that benches/lane.py leaves in its run folder.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import plot_file  # noqa: E402


def fold(time, value, instants, unit_interval):
    """Traces of two UI centred on each sampling instant."""
    offsets = np.linspace(-unit_interval, unit_interval, 201)
    traces = [np.interp(instant + offsets, time, value) for instant in instants
              if time[0] <= instant - unit_interval and instant + unit_interval <= time[-1]]
    return offsets, np.array(traces)


def inner_eye(values, bits):
    ones, zeros = values[bits == 1], values[bits == 0]
    return float(ones.min()), float(zeros.max())


def draw_transistors(axis, data, end, unit_interval):
    offsets, traces = fold(data["time"], data[f"difference_{end}"], data[f"instants_{end}"],
                           unit_interval)
    axis.plot(1e12 * offsets, 1e3 * traces.T, color="tab:blue", alpha=0.15, linewidth=0.8)
    axis.plot(np.zeros(len(data[f"values_{end}"])), 1e3 * data[f"values_{end}"], ".",
              color="tab:red", markersize=3)
    axis.axvline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time from sampling instant (ps)")
    axis.grid(alpha=0.3)


def draw_samples(axis, data, end):
    """Values at the compared instants: transistors and model, ones and zeros apart."""
    bits = data[f"bits_{end}"].astype(int)
    sources = (("transistors", data[f"values_{end}"], -0.2, "tab:red"),
               ("model", data[f"model_values_{end}"], 0.2, "tab:green"))
    rng = np.random.default_rng(1)
    for label, values, place, colour in sources:
        spread = place + rng.uniform(-0.12, 0.12, values.size)
        axis.plot(spread, 1e3 * values, ".", color=colour, markersize=3,
                  label=f"{label}, eye {1e3 * (np.subtract(*inner_eye(values, bits))):.0f} mV")
        low, high = inner_eye(values, bits)
        axis.hlines(1e3 * np.array([low, high]), place - 0.15, place + 0.15, color=colour,
                    linewidth=1)
    axis.set_xticks([-0.2, 0.2], ["transistors", "model"])
    axis.set_xlim(-0.5, 0.5)
    axis.legend(fontsize=7, loc="center")
    axis.grid(alpha=0.3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--run", help="the run that wrote the data, for the title")
    args = parser.parse_args(argv)

    data = np.load(args.data)
    unit_interval = float(data["unit_interval"])
    with_model = all(f"model_values_{end}" in data for end in ("a", "b"))
    columns = 2 if with_model else 1
    figure, axes = plt.subplots(2, columns, figsize=(4.2 * columns, 6.4), dpi=100,
                                sharey="row", squeeze=False,
                                gridspec_kw=dict(width_ratios=[2, 1][:columns]))
    for row, (end, far) in enumerate(zip(("a", "b"), ("B", "A"))):
        draw_transistors(axes[row, 0], data, end, unit_interval)
        axes[row, 0].set_title(f"end {end.upper()}, data from end {far}, transistors")
        axes[row, 0].set_ylabel("sum - ref (mV)")
        if with_model:
            draw_samples(axes[row, 1], data, end)
            axes[row, 1].set_title(f"end {end.upper()} at the sampling instants")
    title = f"Slicer-input eye, {str(data['corner'])} corner, {str(data['source'])} lane run"
    netlists = plot_file.netlists(args.data.parent)
    lines = [title, ", ".join(filter(None, (args.run, netlists)))]
    figure.suptitle("\n".join(filter(None, lines)))
    figure.tight_layout()
    plot_file.save(figure, args.png, "tools/plot_eye.py")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

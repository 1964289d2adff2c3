#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py              slicer-input eye of a lane run
# ==============================================================================
"""Fold the slicer input (sum less ref) of both ends over two UI.

Reads the eye.npz that benches/lane.py leaves in its run folder.
"""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def fold(time, value, instants, unit_interval):
    """Traces of two UI centred on each sampling instant."""
    offsets = np.linspace(-unit_interval, unit_interval, 201)
    traces = [np.interp(instant + offsets, time, value) for instant in instants
              if time[0] <= instant - unit_interval and instant + unit_interval <= time[-1]]
    return offsets, np.array(traces)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    args = parser.parse_args(argv)

    data = np.load(args.data)
    unit_interval = float(data["unit_interval"])
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100, sharey=True)
    for axis, end, far in zip(axes, ("a", "b"), ("B", "A")):
        offsets, traces = fold(data["time"], data[f"difference_{end}"], data[f"instants_{end}"],
                               unit_interval)
        axis.plot(1e12 * offsets, 1e3 * traces.T, color="tab:blue", alpha=0.15, linewidth=0.8)
        axis.plot(np.zeros(len(data[f"values_{end}"])), 1e3 * data[f"values_{end}"], ".",
                  color="tab:red", markersize=3)
        axis.axvline(0, color="grey", linewidth=0.5)
        axis.set_title(f"end {end.upper()}, data from end {far}")
        axis.set_xlabel("time from sampling instant (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("sum - ref (mV)")
    figure.suptitle(f"Slicer-input eye, {str(data['corner'])} corner, {str(data['source'])} lane run")
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

#!/usr/bin/env python3
# ==============================================================================
# plot_bathtubs.py         model bathtubs of every corner, one figure
# ==============================================================================
"""Plot the model's bathtub at each corner's own parameters, the worst lane
phase bold and the other phases faint, at the parameters' own rate.

Reads the parameters.json that the model bench leaves in each corner's run
folder (spec/model/<corner>/ under the sign-off folder).
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import plot_file  # noqa: E402
from winbidi import model  # noqa: E402

CORNERS = ("typical", "slow", "slow_cold", "fast")
FLOOR = -30


def draw(axis, params):
    eye = model.statistical_eye(params)
    scale = 1 / eye["unit_interval"]
    for result in eye["results"]:
        if result is not eye["worst"]:
            axis.plot(eye["times"] * scale, np.log10(np.maximum(result["bathtub"], 1e-30)),
                      color="tab:blue", alpha=0.2, linewidth=0.6)
    worst = eye["worst"]
    axis.plot(eye["times"] * scale, np.log10(np.maximum(worst["bathtub"], 1e-30)),
              color="tab:red", linewidth=1.6)
    axis.axhline(np.log10(params["assumptions"]["ber"]), color="black", linewidth=0.8,
                 linestyle="--")
    axis.set_title(f"{params['header']['corner']}: eye {worst['width']:.3f} UI, "
                   f"worst phase {worst['phase']:+.3f} UI", fontsize=9)
    axis.set_ylim(FLOOR, 0)
    axis.grid(alpha=0.3)
    return eye


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=pathlib.Path, nargs="+",
                        help="parameter files, one for each corner")
    parser.add_argument("--png", type=pathlib.Path, default=ROOT / "doc/plots/bathtub_corners.png")
    parser.add_argument("--run", required=True, help="the run that wrote the parameters, for the title")
    args = parser.parse_args(argv)

    loaded = [model.load_parameters(path) for path in args.parameters]
    sources = {plot_file.netlists(path.parent) or params["header"]["source"]
               for path, params in zip(args.parameters, loaded)}
    loaded.sort(key=lambda params: CORNERS.index(params["header"]["corner"])
                if params["header"]["corner"] in CORNERS else len(CORNERS))
    rates = {round(1e-9 / params["unit_interval_s"], 3) for params in loaded}
    if len(rates) != 1:
        raise SystemExit(f"plot_bathtubs: the files hold different rates ({sorted(rates)} Gb/s)")

    columns = 2 if len(loaded) > 1 else 1
    rows = -(-len(loaded) // columns)
    figure, axes = plt.subplots(rows, columns, figsize=(8, 2.6 * rows + 1.0), dpi=100,
                                sharex=True, sharey=True, squeeze=False)
    for axis, params in zip(axes.flat, loaded):
        draw(axis, params)
    for axis in axes.flat[len(loaded):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("sampling time from the far cursor (UI)")
    for axis in axes[:, 0]:
        axis.set_ylabel("log10 error probability")

    assumptions = loaded[0]["assumptions"]
    figure.suptitle(
        f"Model bathtub at {rates.pop():g} Gb/s, every corner, worst lane phase in red\n"
        f"Parameters from the model bench in {args.run}, {' / '.join(sorted(sources))}\n"
        f"Estimate at {assumptions['lanes']} lanes, "
        f"{1e3 * assumptions['supply_noise_vpp']:.0f} mV pp supply noise, "
        f"{1e12 * assumptions['random_jitter_s']:.0f} ps rms jitter, "
        f"{1e3 * assumptions['slicer_noise_v']:.0f} mV rms slicer noise, "
        f"BER target {assumptions['ber']:g} dashed", fontsize=8)
    figure.tight_layout()
    plot_file.save(figure, args.png, "tools/plot_bathtubs.py")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

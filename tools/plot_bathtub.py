#!/usr/bin/env python3
# ==============================================================================
# plot_bathtub.py          model bathtub of one corner's parameters
# ==============================================================================
"""Plot the model's bathtub at every lane phase, the worst phase drawn bold.

Reads a parameter file that benches/model.py wrote with --write-parameters.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winbidi import model  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=pathlib.Path, nargs="?",
                        default=ROOT / "tests/cases/model_typical.json")
    parser.add_argument("png", type=pathlib.Path, nargs="?",
                        default=ROOT / "doc/plots/bathtub_typical.png")
    args = parser.parse_args(argv)

    params = model.load_parameters(args.parameters)
    header = params["header"]
    unit_interval = params["unit_interval_s"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.8), dpi=90, sharey=True)
    for axis, rate in zip(axes, (1 / unit_interval, 2e9)):
        eye = model.statistical_eye(params, 1 / rate)
        scale = 1 / eye["unit_interval"]
        for result in eye["results"]:
            worst = result is eye["worst"]
            axis.plot(eye["times"] * scale, np.log10(np.maximum(result["bathtub"], 1e-30)),
                      color="tab:red" if worst else "tab:blue", alpha=1.0 if worst else 0.2,
                      linewidth=1.6 if worst else 0.7)
        axis.axhline(np.log10(params["assumptions"]["ber"]), color="black", linewidth=0.8,
                     linestyle="--")
        codes = eye["worst"]["codes"]
        axis.set_title(f"{rate / 1e9:.1f} Gb/s, eye {eye['worst']['width']:.3f} UI "
                       f"(phase {eye['worst']['phase']:+.3f} UI)\ncodes "
                       + " ".join(f"{tap} {codes[tap]}" for tap in model.TAPS), fontsize=8)
        axis.set_xlabel("sampling time from the far cursor (UI)")
        axis.set_ylim(-30, 0)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("log10 error probability")
    assumptions = params["assumptions"]
    figure.suptitle(
        f"Model bathtub (estimate), {header['corner']} corner, every lane phase, the worst in red. "
        f"{assumptions['lanes']} lanes, {1e3 * assumptions['supply_noise_vpp']:.0f} mV pp supply, "
        f"{1e12 * assumptions['random_jitter_s']:.0f} ps rms jitter, "
        f"{1e3 * assumptions['slicer_noise_v']:.0f} mV rms slicer noise.\n"
        f"Parameters: {header['source']}, written by\n{header['generated_by']}", fontsize=7)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

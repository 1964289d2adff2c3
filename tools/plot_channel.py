#!/usr/bin/env python3
# ==============================================================================
# plot_channel.py          channel loss and crosstalk plot
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import plot_file  # noqa: E402
from winbidi import channel  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "channel.png"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel loss and crosstalk of the ladder model.")
    parser.add_argument("png", type=Path, nargs="?", default=OUTPUT)
    args = parser.parse_args(argv)

    ladder = channel.load()
    frequency = np.linspace(10e6, 3.2e9, 320)
    network = channel.network(ladder, frequency)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    gigahertz = frequency / 1e9
    axes.plot(gigahertz, channel.decibels(channel.through(network)), label="insertion (S21)")
    axes.plot(gigahertz, channel.decibels(channel.near_end_crosstalk(network)), label="NEXT, one neighbour")
    axes.plot(gigahertz, channel.decibels(channel.far_end_crosstalk(network)), label="FEXT, one neighbour")
    axes.axvline(0.8, color="grey", linestyle=":", linewidth=1, label="Nyquist of 1.6 Gb/s")

    axes.set_title(f"Channel loss and crosstalk, {ladder.length * 1e3:g} mm trace, "
                   f"{ladder.pad_capacitance * 1e15:g} fF pads, 50 ohm ports\n"
                   "scikit-rf model of channel/ladder.toml, the same at every corner (no simulator run)",
                   fontsize=10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_xlim(0, 3.2)
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="lower right")
    figure.tight_layout()
    plot_file.save(figure, args.png, "tools/plot_channel.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())

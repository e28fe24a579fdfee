#!/usr/bin/env python3
"""Plot the oscillator tuning curves from a run of benches/vco.sp."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from vco_curves import points_path, read_points

WINDOW = (0.20, 0.90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of bench vco, or the signoff output folder above it")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-o", "--output", help="default doc/tuning_CORNER.png")
    args = parser.parse_args()

    try:
        bands = read_points(points_path(args.run, args.corner))
    except ValueError as error:
        raise SystemExit(f"plot_tuning: {error}")
    vdd = bands[0][-1][0]

    fig, ax = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    ax.axvspan(*WINDOW, color="0.9", label="tuning window")
    for band, points in sorted(bands.items()):
        vctrl = [point[0] for point in points]
        freq = [point[1] / 1e9 for point in points]
        ax.plot(vctrl, freq, marker="o", markersize=3, label=f"band {band}")
    ax.set_title(f"vco, {args.corner} (extracted core)", fontsize=9)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_xlim(0, vdd)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=3, loc="upper left")
    fig.tight_layout()

    output = Path(args.output or f"doc/tuning_{args.corner}.png")
    output.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(output)


if __name__ == "__main__":
    main()

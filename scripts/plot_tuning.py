#!/usr/bin/env python3
"""Plot the oscillator tuning curves from a run of benches/vco.sp."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TUNING_POINTS = [0.0, 0.20, 0.43, 0.67, 0.90]
FOLD_POINTS = [0.95, 1.00, 1.05, 1.10]
WINDOW = (0.20, 0.90)


def read_log(path):
    path = Path(path)
    folder = path if path.is_dir() else path.parent
    log = folder / "run.log" if path.is_dir() else path
    text = log.read_text(errors="replace")

    figures = {}
    for band, point, value in re.findall(r"^f_b(\d)_v(\d)_ghz = (\S+)", text, re.M):
        figures[int(band), int(point)] = float(value)
    fold = {}
    for band, point, value in re.findall(r"^f_b(\d)_r(\d)_ghz = (\S+)", text, re.M):
        fold[int(band), FOLD_POINTS[int(point)]] = float(value)

    # the last point sits at the supply, which the deck header gives
    vdd = 1.2
    deck = folder / "run.sp"
    if deck.exists():
        match = re.search(r"^\.param vdd=(\S+)", deck.read_text(), re.M)
        if match:
            vdd = float(match.group(1))
    return figures, fold, vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the tt corner, or its run.log")
    parser.add_argument("-o", "--output", default="doc/tuning_tt.png")
    args = parser.parse_args()

    figures, fold, vdd = read_log(args.run)
    if not figures:
        raise SystemExit(f"no tuning figures in {args.run}")

    fig, ax = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    ax.axvspan(*WINDOW, color="0.9", label="tuning window")
    for band in range(8):
        points = {v: figures.get((band, point), np.nan) for point, v in enumerate(TUNING_POINTS + [vdd])}
        points.update({v: f for (b, v), f in fold.items() if b == band})
        vctrl = np.array(sorted(points))
        freq = np.array([points[v] for v in vctrl])
        ax.plot(vctrl, freq, marker="o", markersize=3, label=f"band {band}")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_xlim(0, vdd)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=3, loc="upper left")
    fig.tight_layout()

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.output)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Plot the closed-loop phase noise by source from the phase_noise.csv of a bench model run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fumelo.model.noise import read_spectra

STYLES = {"total": ("black", "-", 1.6), "oscillator": ("tab:blue", "--", 1.0),
          "pump": ("tab:red", "--", 1.0), "resistor": ("tab:green", "--", 1.0),
          "divider_pfd": ("tab:purple", "--", 1.0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's corner folder, or its phase_noise.csv")
    parser.add_argument("output", nargs="?", default="doc/phase_noise_tt.png")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    source = Path(args.run)
    if source.is_dir():
        source = source / "phase_noise.csv"
    try:
        offsets, spectra = read_spectra(source)
    except ValueError as error:
        raise SystemExit(f"plot_phase_noise: {error}")

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, level in spectra.items():
        color, line, width = STYLES.get(name, ("gray", ":", 1.0))
        axis.semilogx(offsets, level, color=color, linestyle=line, linewidth=width, label=name)
    axis.set_title(f"phase noise at 8 GHz by source, {args.corner} (model estimate)", fontsize=9)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_ylim(max(min(level.min() for level in spectra.values()), -180) - 5,
                  max(level.max() for level in spectra.values()) + 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()

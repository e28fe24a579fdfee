import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fumelo.measure import crossings, phase_errors, read_wrdata

PHASE_BOUND_PS = 15


def mid_swing(value):
    return 0.5 * (np.min(value) + np.max(value))


def pump_enable_time(deck):
    """Time at which the run's deck enables the phase detector."""
    if not deck.is_file():
        sys.exit(f"{deck}: deck not found, so the start of the comparison is unknown")
    match = re.search(r"^vpump pump_en 0 pwl\(0 0 (\S+) ", deck.read_text(), re.M)
    if not match:
        sys.exit(f"{deck}: no pwl on vpump, so the start of the comparison is unknown")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="plot the control voltage and phase error of a loop run")
    parser.add_argument("run", help="run folder holding the deck run.sp and loop.txt")
    parser.add_argument("output", nargs="?", default="doc/lock_tt.png")
    args = parser.parse_args()

    folder = Path(args.run)
    if not folder.is_dir():
        sys.exit(f"{folder}: not a run folder")
    start = pump_enable_time(folder / "run.sp")
    signals = read_wrdata(folder / "loop.txt", ["ref", "fb", "vctrl"])

    ref_time, ref = signals["ref"]
    fb_time, fb = signals["fb"]
    ref_edges = crossings(ref_time, ref, mid_swing(ref), "rise")
    fb_edges = crossings(fb_time, fb, mid_swing(fb), "rise")
    ref_edges = ref_edges[ref_edges > start]
    if ref_edges.size == 0:
        sys.exit(f"{folder}: no reference edge after the phase detector is enabled at {start * 1e9:.3f} ns")
    errors = phase_errors(ref_edges, fb_edges)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    time, vctrl = signals["vctrl"]
    upper.plot(time * 1e9, vctrl, color="tab:blue", linewidth=0.8)
    upper.axvline(start * 1e9, color="gray", linestyle=":", linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, alpha=0.3)

    lower.plot(ref_edges * 1e9, errors * 1e12, "o-", color="tab:red", markersize=3, linewidth=0.8)
    for bound in (-PHASE_BOUND_PS, PHASE_BOUND_PS):
        lower.axhline(bound, color="gray", linestyle="--", linewidth=0.8)
    lower.axhline(0, color="black", linewidth=0.5)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)

    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

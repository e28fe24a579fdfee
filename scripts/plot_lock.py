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


def run_errors(path, names, start=0.0):
    """Reference edges after start and the phase error at each, fb minus ref."""
    signals = read_wrdata(path, names)
    ref_time, ref = signals[names[0]]
    fb_time, fb = signals[names[1]]
    ref_edges = crossings(ref_time, ref, mid_swing(ref), "rise")
    fb_edges = crossings(fb_time, fb, mid_swing(fb), "rise")
    ref_edges = ref_edges[ref_edges > start]
    if ref_edges.size == 0 or fb_edges.size == 0:
        sys.exit(f"{path}: no reference or fb edge to compare after {start * 1e9:.3f} ns")
    return ref_edges, phase_errors(ref_edges, fb_edges)


def main():
    parser = argparse.ArgumentParser(description="plot the phase error of the loop bench's two runs")
    parser.add_argument("run", help="the bench's corner folder, holding settle/ and closed/")
    parser.add_argument("output", nargs="?", default="doc/lock_tt.png")
    args = parser.parse_args()

    folder = Path(args.run)
    if not folder.is_dir():
        sys.exit(f"{folder}: not a run folder")
    settle_ref, settle = run_errors(folder / "settle" / "loop.txt", ["refp", "fb", "fs", "vctrl", "c1", "tau"])
    start = pump_enable_time(folder / "closed" / "run.sp")
    closed_ref, closed = run_errors(folder / "closed" / "loop.txt", ["ref", "fb", "vctrl"], start)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100)
    upper.plot(np.arange(settle.size), settle * 1e12, "o-", color="tab:red", markersize=2, linewidth=0.8)
    upper.set_title("settling run: fitted oscillator and dividers", fontsize=9)
    upper.set_xlabel("reference cycle")

    lower.plot(np.arange(closed.size), closed * 1e12, "o-", color="tab:blue", markersize=3, linewidth=0.8)
    lower.set_title("transistor run: whole deck from the settled state", fontsize=9)
    lower.set_xlabel("reference cycle")
    for axis in (upper, lower):
        for bound in (-PHASE_BOUND_PS, PHASE_BOUND_PS):
            axis.axhline(bound, color="gray", linestyle="--", linewidth=0.8)
        axis.axhline(0, color="black", linewidth=0.5)
        axis.set_ylabel("phase error (ps)")
        axis.grid(True, alpha=0.3)

    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

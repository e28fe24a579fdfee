import argparse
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


def main():
    parser = argparse.ArgumentParser(description="plot the control voltage and phase error of a loop run")
    parser.add_argument("run", help="run folder holding loop.txt, or a wrdata file of ref, fb and vctrl")
    parser.add_argument("output", nargs="?", default="doc/lock_tt.png")
    args = parser.parse_args()

    source = Path(args.run)
    if source.is_dir():
        source = source / "loop.txt"
    signals = read_wrdata(source, ["ref", "fb", "vctrl"])

    ref_time, ref = signals["ref"]
    fb_time, fb = signals["fb"]
    ref_edges = crossings(ref_time, ref, mid_swing(ref), "rise")
    fb_edges = crossings(fb_time, fb, mid_swing(fb), "rise")
    errors = phase_errors(ref_edges, fb_edges)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    time, vctrl = signals["vctrl"]
    upper.plot(time * 1e9, vctrl, color="tab:blue", linewidth=0.8)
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

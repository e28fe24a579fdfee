import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fumelo.characterise import envelope
from fumelo.measure import read_wrdata

PPM_BOUND = 40
T_RUN = 0.2e-9


def model_trace(path):
    if not path.is_file():
        sys.exit(f"{path}: not found, so the relock bench has not finished in this folder")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        sys.exit(f"{path}: expected two finite columns of time and ppm")
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description="plot the relock bench's model and the whole deck's restart")
    parser.add_argument("run", help="the relock bench's corner folder, holding relock_model.txt and wake/")
    parser.add_argument("output", nargs="?", default="doc/relock_tt.png")
    args = parser.parse_args()

    folder = Path(args.run)
    if not folder.is_dir():
        sys.exit(f"{folder}: not a run folder")
    time, ppm = model_trace(folder / "relock_model.txt")
    tank_t, tank = read_wrdata(folder / "wake" / "wake.txt", ["refp", "fb", "pump_en", "vctrl", "c1", "tank", "c2g"])["tank"]
    times, peaks = envelope(tank_t, tank, T_RUN)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=90)
    upper.plot(time * 1e6, ppm, color="tab:blue", linewidth=0.8)
    upper.axhspan(-PPM_BOUND, PPM_BOUND, color="tab:green", alpha=0.2)
    upper.set_ylim(-400, 400)
    upper.set_xlim(0, 3)
    upper.set_xlabel("time after run rises (us)")
    upper.set_ylabel("frequency error (ppm)")
    upper.set_title("model: fb frequency over ten cycles after wake-up, 40 ppm band", fontsize=9)

    lower.semilogy((times - T_RUN) * 1e9, peaks * 1e3, color="tab:red", linewidth=0.8)
    lower.set_xlabel("time after run rises (ns)")
    lower.set_ylabel("tank envelope (mV)")
    lower.set_title("whole deck: differential tank envelope from the seeded noise start", fontsize=9)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)

    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

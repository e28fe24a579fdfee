import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fumelo.measure import (crossings, freq_error_ppm, phase_error_ps, phase_errors,
                            read_wrdata, settle_time)

DECK = Path(__file__).resolve().parent.parent / "benches" / "loop_behav.sp"
PERIOD = 4e-9
THRESHOLD = 0.6


def write_deck(folder, kvco, lead):
    text = DECK.read_text()
    for name, value in (("kvco", kvco), ("lead", lead)):
        if value is None:
            continue
        text, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            sys.exit(f"{DECK} has no single line '.param {name}=...'")
    deck = folder / DECK.name
    deck.write_text(text)
    return deck


def main():
    parser = argparse.ArgumentParser(description="run the behavioural loop and measure its lock")
    parser.add_argument("--out", default="build/behav", help="run folder")
    parser.add_argument("--kvco", help="oscillator gain, for example 75meg (Hz/V)")
    parser.add_argument("--lead", help="lead of the first reference edge, for example 100p")
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, args.kvco, args.lead)

    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"ngspice failed with status {result.returncode}, see {folder / 'ngspice.log'}")

    signals = read_wrdata(folder / "loop_behav.txt", ["ref", "fb", "vctrl"])
    ref = crossings(*signals["ref"], THRESHOLD, "rise")
    fb = crossings(*signals["fb"], THRESHOLD, "rise")
    errors = phase_errors(ref, fb)

    print("cycle  time_ns  phase_error_ps")
    for cycle, (time, error) in enumerate(zip(ref, errors), start=1):
        print(f"{cycle:5d}  {time * 1e9:7.1f}  {error * 1e12:14.3f}")

    print(f"freq_error_ppm = {abs(freq_error_ppm(fb, PERIOD, cycles=10)):.3f}")
    print(f"phase_error_ps = {phase_error_ps(ref, fb, cycles=5):.3f}")
    try:
        settled = settle_time(ref, errors, 15e-12)
        print(f"settle_15ps_ns = {settled * 1e9:.1f}")
    except ValueError:
        print("phase error never settles within 15 ps")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Spur from ripple on vdd_vco, from the supply pushing that bench vco printed at each corner."""

import argparse
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from fumelo.spur import supply_ripple_v, supply_spur_dbc  # noqa: E402

F_RIPPLE = 250e6
LEVELS_DBC = (-45.0, -50.0)


def run_log(folder):
    """The run.log of a vco run folder, or of the one corner run under a signoff output folder."""
    folder = Path(folder)
    if (folder / "run.log").is_file():
        return folder / "run.log"
    logs = sorted(folder.glob("spec/vco/*/run.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder}: {len(logs)} vco run logs, expected one")
    return logs[0]


def pushing_hz_v(folder):
    path = run_log(folder)
    values = [line.split("=", 1)[1].split() for line in path.read_text(errors="replace").splitlines()
              if line.split("=", 1)[0].strip() == "pushing_mhz_v"]
    if len(values) != 1 or not values[0]:
        raise ValueError(f"{path}: {len(values)} lines of pushing_mhz_v, expected one")
    try:
        return float(values[0][0]) * 1e6
    except ValueError:
        raise ValueError(f"{path}: pushing_mhz_v {values[0][0]!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER", help="bench vco run of each corner")
    parser.add_argument("--ripple-mv", type=float, default=1.0)
    args = parser.parse_args(argv)

    print(f"# narrow-band FM sideband at {F_RIPPLE / 1e6:.0f} MHz from the pushing of bench vco "
          "(extracted oscillator core), calculated")
    print("corner,pushing_mhz_v,spur_dbc_at_" + f"{args.ripple_mv:g}mv," +
          ",".join(f"ripple_mv_at_{-level:.0f}dbc" for level in LEVELS_DBC))
    for run in args.runs:
        corner, separator, folder = run.partition("=")
        if not separator or not corner or not folder:
            raise SystemExit(f"supply_spur: {run!r} is not CORNER=FOLDER")
        try:
            pushing = pushing_hz_v(folder)
            spur = supply_spur_dbc(pushing, args.ripple_mv * 1e-3, F_RIPPLE)
            ripples = [supply_ripple_v(pushing, level, F_RIPPLE) * 1e3 for level in LEVELS_DBC]
        except ValueError as error:
            raise SystemExit(f"supply_spur: {error}")
        print(f"{corner},{pushing / 1e6:.1f},{spur:.2f}," + ",".join(f"{ripple:.2f}" for ripple in ripples))
    return 0


if __name__ == "__main__":
    sys.exit(main())

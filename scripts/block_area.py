#!/usr/bin/env python3
"""Device area of every analog block from its schematic, and the outlines of the drawn pfdcp and vco_core."""

import argparse
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from fumelo.area import block_areas  # noqa: E402

BLOCKS = ["bias", "clkbuf", "pfdcp", "lpf", "vco", "cml_div2", "cml_div2_low", "cml2cmos", "tspc_div2",
          "tspc_div2_set", "outbuf", "fumelo"]


def outline_um2(gds):
    """Width, height and area of the top cell's bounding box in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height(), box.width() * box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--analog", default=str(root / "analog"))
    parser.add_argument("--gds", help="drawn pfdcp, read with the klayout module")
    parser.add_argument("--vco-gds", help="drawn vco_core, read with the klayout module")
    args = parser.parse_args()

    try:
        areas = block_areas(args.analog, BLOCKS)
    except (OSError, ValueError) as error:
        raise SystemExit(f"block_area: {error}")

    print("# device area from the schematics in um2: gates, rppd bodies, MIM plates and pnp emitters, no wiring")
    print("block,instances,devices,mos_um2,rppd_um2,cap_cmim_um2,pnp_um2,total_um2")
    instances = areas["fumelo"].children
    for name in BLOCKS:
        area = areas[name]
        count = 1 if name == "fumelo" else instances.get(name, 0)
        print(f"{name},{count},{area.devices},{area.mos * 1e12:.0f},{area.rppd * 1e12:.0f},"
              f"{area.cap_cmim * 1e12:.0f},{area.pnp * 1e12:.0f},{area.total * 1e12:.0f}")

    for cell, gds in (("pfdcp", args.gds), ("vco_core", args.vco_gds)):
        if not gds:
            continue
        if not Path(gds).is_file():
            raise SystemExit(f"block_area: no layout {gds}")
        width, height, area = outline_um2(gds)
        print(f"{cell}_outline_um = {width:.2f} x {height:.2f}")
        print(f"{cell}_outline_um2 = {area:.0f}")


if __name__ == "__main__":
    main()

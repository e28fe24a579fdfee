#!/usr/bin/env python3
"""Draw the routed controller's wiring into a PNG (doc/ctrl_routed.png is made by `make flow-plot`)."""

import argparse
import os

import klayout.lay as lay

# routing and supply layers only; the cells and the metal fill would hide the wires
SHOWN = {"Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=560)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        raise SystemExit(f"plot_routed: no layout {args.gds}")

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    for entry in view.each_layer():
        entry.visible = entry.name in {f"{layer}.drawing" for layer in SHOWN}
    view.max_hier()

    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draw a GDS into a PNG with the kit's layer colours (doc/layout_pfdcp.png and doc/ctrl_routed.png are made by
`make layout-plot` and `make flow-plot`)."""

import argparse
import os

import klayout.lay as lay

HIDDEN = {"TEXT", "HeatTrans", "HeatRes", "Substrate", "PolyRes"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    parser.add_argument("--layers", help="only these drawing layers, with commas between them")
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        raise SystemExit(f"plot_layout: no layout {args.gds}")

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    shown = {f"{layer}.drawing" for layer in args.layers.split(",")} if args.layers else None
    for entry in view.each_layer():
        if shown is not None:
            entry.visible = entry.name in shown
        elif entry.source_name in HIDDEN or entry.name.split(".")[0] in HIDDEN:
            entry.visible = False
    view.max_hier()

    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Renders a GDS to a PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=1000)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"plot_layout: no such layout: {args.gds}")
    colours = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        sys.exit(f"plot_layout: no layer properties at {colours}")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(str(colours))
    view.max_hier()

    # the kit's device markers and texts say nothing at this scale
    view.set_config("text-visible", "false")
    for layer in view.each_layer():
        if layer.source_layer in (51, 52, 63):
            layer.visible = False
    cell = view.active_cellview().cell
    box = cell.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = round(args.pixels * box.height() / box.width())
    view.save_image(args.png, args.pixels, height)


if __name__ == "__main__":
    main()

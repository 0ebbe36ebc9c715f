#!/usr/bin/env python3
"""Draw a GDS cell into a small PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE_PX = 1600
MAX_PIXELS = 300000


def plot(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no such file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: the top cell is empty")
    scale = min(LONG_SIDE_PX / max(box.width(), box.height()), (MAX_PIXELS / (box.width() * box.height())) ** 0.5)
    width = max(int(box.width() * scale), 64)
    height = max(int(box.height() * scale), 64)
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py CELL.gds OUT.png")
    plot(sys.argv[1], sys.argv[2])

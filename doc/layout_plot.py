#!/usr/bin/env python3
# ==========================================================================
# layout_plot.py  picture of a drawn block from its GDS
# ==========================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Shown layers: wells, diffusion, poly, li, met1 to met4, capm and rpm; the
# implants and markers would hide the devices.
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20),
    (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20),
    (68, 5), (69, 5), (70, 5), (71, 5),
}


def main():
    parser = argparse.ArgumentParser(description="draw a GDS block as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("layout_plot: PDK_ROOT is not set")
    properties = Path(kit) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"layout_plot: no layer properties at {properties}")
    if not Path(args.gds).is_file():
        sys.exit(f"layout_plot: no layout {args.gds}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()

    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()

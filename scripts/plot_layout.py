#!/usr/bin/env python3
"""Render a GDS layout to a PNG with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# GDS layer, datatype: Activ, GatPoly, PolyRes, Metal1, Metal2, Metal3
SHOWN = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0)}


def render(gds, png, width, height):
    layer_file = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_file))
    view.max_hier()

    for layer in view.each_layer():
        shown = (layer.source_layer, layer.source_datatype) in SHOWN
        layer.visible = shown
        if shown:
            layer.dither_pattern = 0 if layer.source_layer in (1, 5, 128) else 2
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=760)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        sys.exit(f"plot_layout: {args.gds} does not exist; make builds it from the layout script")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.png, args.width, args.height)
    print(f"plot_layout: wrote {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1:])

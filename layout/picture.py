#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a drawn block to a PNG picture.")
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"picture: {args.gds}: no such layout (make layout)", file=sys.stderr)
        return 1

    # Open the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Frame the cell with a small margin, at its own aspect ratio
    box = view.active_cellview().cell.dbbox().enlarged(0.3, 0.3)
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(args.output, args.width, height, 0, 0, 0, box, False)
    print(f"picture: wrote {args.output}, {args.width} x {height} pixels, {Path(args.output).stat().st_size // 1024} KB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

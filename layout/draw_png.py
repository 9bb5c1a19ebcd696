# Layout picture
"""Draws a GDS cell with the kit's layer colours into a PNG."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--width", type=int, default=560, help="pixels")
    parser.add_argument("--height", type=int, default=1100, help="pixels")
    options = parser.parse_args(argv)
    for path in (options.gds, LAYER_PROPERTIES):
        if not path.is_file():
            print(f"error: {path} is missing", file=sys.stderr)
            return 1

    # load the cell with every level shown
    view = lay.LayoutView()
    view.load_layout(str(options.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    print(f"drawing {options.out}")
    view.save_image(str(options.out), options.width, options.height)
    if not options.out.is_file() or options.out.stat().st_size == 0:
        print(f"error: no picture written to {options.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

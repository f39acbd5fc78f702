#!/usr/bin/env python3
"""PNG of a layout from its GDS, for the datasheet. Needs KLayout's Python module ($PYTHON_EXE).

usage: $PYTHON_EXE doc/plots/layout_png.py [--layers LYP] build/layout/fbi_core.gds doc/plots/core_layout.png [width_px]

--layers draws in a layer properties file's colours, without texts (the routed sequencer, in the flow
platform's sg13g2.lyp).
"""
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv):
    layers = None
    if len(argv) > 2 and argv[1] == "--layers":
        layers, argv = Path(argv[2]), [argv[0], *argv[3:]]
        if not layers.is_file():
            print(f"layout_png.py: no layer properties {layers}", file=sys.stderr)
            return 1
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"layout_png.py: no layout {gds}", file=sys.stderr)
        return 1
    width = int(argv[3]) if len(argv) == 4 else 900

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if layers:
        view.set_config("text-visible", "false")
        view.load_layout(str(gds), str(layers), True)
    else:
        view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    print(f"{png}: {box.width():.0f} um x {box.height():.0f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

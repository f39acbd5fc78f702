#!/usr/bin/env python3
"""PNG of the routed sequencer from the ORFS flow's GDS, in the kit's layer colours. Needs KLayout's Python module.

usage: $PYTHON_EXE doc/plots/flow_png.py build/flow/results/ihp-sg13g2/fbi_seq/base/6_final.gds \
    doc/plots/sequencer_routed.png [width_px]
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 600
    if not gds.is_file():
        print(f"flow_png.py: no layout {gds}", file=sys.stderr)
        return 1
    colours = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    if not colours.is_file():
        print(f"flow_png.py: no layer properties {colours}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), str(colours), True)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    die = view.active_cellview().cell.dbbox()
    print(f"{png}: die {die.width():.1f} um x {die.height():.1f} um, {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Adds the resistor markers that Magic does not write to a GDS file, in place."""
import sys

import klayout.db as db

GATPOLY, POLYRES, NSD, PSD, EXTBLOCK = (5, 0), (128, 0), (7, 0), (14, 0), (111, 0)

# Both poly resistors need EXTBlock over heads and body, and rhigh needs nSD there as well, with the
# kit cell's 0.18 um overlap.
MARKERS = {"rhigh": (NSD, EXTBLOCK), "rppd": (EXTBLOCK,)}

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
overlap = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in MARKERS:
        continue
    body = db.Region()
    for layer in (GATPOLY, POLYRES):
        body += db.Region(cell.shapes(layout.layer(*layer)))
    if body.is_empty():
        sys.exit(f"{path}: {cell.name} has no resistor body")
    cover = db.Region(body.bbox()).sized(overlap)
    # nSD must equal pSD on rhigh, so a bent body takes the shape of its own pSD (Rhi.b).
    implant = db.Region(cell.shapes(layout.layer(*PSD)))
    for layer in MARKERS[kind]:
        shape = implant if layer == NSD and not implant.is_empty() else cover
        cell.shapes(layout.layer(*layer)).insert(shape)

layout.write(path)

"""Add EXTBlock over every rppd of a GDS written by Magic, in place."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# the kit's rule Rppd.d: EXTBlock encloses the resistor's GatPoly by 0.18 um
ENCLOSURE_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    added = 0
    for cell in layout.each_cell():
        poly = db.Region(cell.begin_shapes_rec(gatpoly))
        markers = db.Region(cell.begin_shapes_rec(polyres))
        if markers.is_empty():
            continue
        bodies = (poly.interacting(markers) + markers).merged()
        grown = bodies.sized(int(round(ENCLOSURE_UM / layout.dbu))).merged()
        existing = db.Region(cell.begin_shapes_rec(extblock))
        cell.shapes(extblock).insert(grown - existing)
        added += bodies.count()
        break
    layout.write(path)
    return added


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: extblock.py GDS ...")
    for path in sys.argv[1:]:
        print(f"{path}: EXTBlock over {add_extblock(path)} resistor bodies")

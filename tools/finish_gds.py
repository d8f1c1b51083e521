import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def add_resistor_layers(source, target, enclosure=0.18):
    """Add the EXTBlock and nSD that Magic leaves off its poly resistors.

    Every Magic rhigh cell gets both, and every rppd cell gets EXTBlock, over
    its whole poly (the body on PolyRes, the heads on GatPoly) grown by the kit's 0.18 um.
    """
    layout = db.Layout()
    layout.read(source)
    grow = int(round(enclosure / layout.dbu))
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*POLYRES)
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        bodies = db.Region(cell.shapes(marker))
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cover = (heads + bodies).merged().sized(grow)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(cover)
        if kind == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(cover)
    layout.write(target)


if __name__ == "__main__":
    add_resistor_layers(sys.argv[1], sys.argv[2])

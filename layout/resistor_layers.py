import sys

import klayout.db as db

# KIT LAYERS
GATPOLY = (5, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# Magic writes an rhigh with pSD alone, as an rppd. The kit's PCell puts nSD
# over its body and heads 0.18 um beyond the poly, and EXTBlock over that and
# the SalBlock. Only the resistor's own poly is sized, so that a guard ring's
# pSD, which merges with the resistor's, stays p+. Gaps under 0.31 um between
# neighbouring units are closed (EXTB.b).
#
# The layout is flattened first: Magic reads a resistor only where its layers
# lie in one cell, and these would otherwise sit in the top cell alone.
def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(-1, True)
    dbu = layout.dbu
    close = round(0.155 / dbu)
    bodies = region(layout, top, POLYRES)
    heads = region(layout, top, GATPOLY).interacting(bodies.sized(round(0.01 / dbu)))
    implant = (bodies + heads).merged().sized(round(0.18 / dbu)).sized(close).sized(-close)
    block = (implant + region(layout, top, SALBLOCK).interacting(bodies)).merged().sized(close).sized(-close)
    top.shapes(layout.layer(*NSD)).insert(implant)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    return implant.count()


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: nSD and EXTBlock over {add_layers(path)} resistor implants")

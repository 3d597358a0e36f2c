import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, GATPOLY, SALBLOCK, POLYRES = (1, 0), (14, 0), (5, 0), (28, 0), (128, 0)


# An rhigh as Magic writes it (body 0.5 by 20 um, heads 0.43 um, pSD 0.18 um beyond the poly), beside a
# substrate tie whose pSD merges with the resistor's, and a pMOS-like pSD island with gate poly and no body.
def resistor_beside_tie():
    return {
        POLYRES: [(0, 0.43, 0.5, 20.43)],
        GATPOLY: [(0, 0, 0.5, 0.43), (0, 20.43, 0.5, 20.86), (10, 0, 10.13, 2)],
        SALBLOCK: [(-0.2, 0.43, 0.7, 20.43)],
        PSD: [(-0.18, -0.18, 0.68, 21.04), (-2, -0.18, -0.18, 21.04), (9, 0, 11, 2)],
        ACTIV: [(-1.5, 0, -0.5, 20), (9.5, 0.2, 10.6, 1.8)],
    }


# Two units at the generator's 0.98 um pitch, inside a subcell as Magic writes them
def unit_pair():
    shapes = {POLYRES: [], GATPOLY: [], SALBLOCK: [], PSD: []}
    for x in (0, 0.98):
        shapes[POLYRES].append((x, 0.43, x + 0.5, 20.43))
        shapes[GATPOLY] += [(x, 0, x + 0.5, 0.43), (x, 20.43, x + 0.5, 20.86)]
        shapes[SALBLOCK].append((x - 0.2, 0.43, x + 0.7, 20.43))
        shapes[PSD].append((x - 0.18, -0.18, x + 0.68, 21.04))
    return shapes


def write(path, shapes, in_subcell=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    holder = layout.create_cell("rhigh_units") if in_subcell else top
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            holder.shapes(index).insert(db.DBox(*box))
    if in_subcell:
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(db.DVector(5, 5))))
    layout.write(str(path))


if __name__ == "__main__":
    write(Path(sys.argv[1]) / "resistor_beside_tie.gds", resistor_beside_tie())
    write(Path(sys.argv[1]) / "unit_pair.gds", unit_pair(), in_subcell=True)

import os
import sys

import klayout.db as db

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def clean():
    # boxes in um: layer -> list of (x1, y1, x2, y2)
    shapes = {
        # substrate tie and an N+ strip whose far end is 12 um from it
        ACTIV: [(0, 0, 2, 2), (4, 0, 14, 2), (134, 4, 136, 6)],
        PSD: [(0, 0, 2, 2)],
        CONT: [(0.92, 0.92, 1.08, 1.08)],
        NWELL: [(130, 0, 140, 10)],  # N+ in an NWell is no part of LU.b
        # wide lines with neighbours at the least space, and one at 0.20 um over a run of 0.9 um
        M1: [(0, 10, 5, 10.5), (0, 10.72, 5, 10.92), (10, 10, 15, 10.5), (10, 10.7, 10.9, 10.9),
             (0.5, 0.5, 1.5, 1.5)],
        M2: [(0, 20, 5, 20.5), (0, 20.74, 5, 20.94), (30, 0, 50, 12), (30, 12.6, 50, 24.6)],
        M3: [(0, 30, 5, 30.5), (0, 30.74, 5, 30.94)],
        M4: [(0, 40, 5, 40.5), (0, 40.74, 5, 40.94)],
        M5: [(0, 50, 5, 50.5), (0, 50.74, 5, 50.94)],
        TM2: [(60, 0, 120, 6), (60, 11, 120, 14)],
    }
    return shapes


def changed(layer, old, new):
    shapes = clean()
    shapes[layer] = [new if box == old else box for box in shapes[layer]]
    return shapes


CASES = {
    "clean": clean(),
    "lu_far": changed(ACTIV, (4, 0, 14, 2), (4, 0, 26, 2)),  # far end 24 um from the tie
    "m1_space": changed(M1, (0, 10.72, 5, 10.92), (0, 10.70, 5, 10.90)),  # 0.20 um
    "m3_space": changed(M3, (0, 30.74, 5, 30.94), (0, 30.72, 5, 30.92)),  # 0.22 um
    "m2_wide10_space": changed(M2, (30, 12.6, 50, 24.6), (30, 12.5, 50, 24.5)),  # 0.5 um
    "topmetal2_space": changed(TM2, (60, 11, 120, 14), (60, 10, 120, 13)),  # 4 um
}


def write(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write(name, shapes, folder)
    with open(os.path.join(folder, "unreadable.gds"), "wb") as garbled:
        garbled.write(b"\x00\x06\x00\x02\x02\x58 not a stream file\n" * 4)


if __name__ == "__main__":
    main(sys.argv[1])

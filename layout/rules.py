import math
import sys

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0)}
TOPMETAL2 = (134, 0)

# RULES, UM
LU_B_REACH = 20.0
WIDE_RULES = {"m1": (0.3, 1.0, 0.22), "m2": (0.39, 1.0, 0.24), "m3": (0.39, 1.0, 0.24),
              "m4": (0.39, 1.0, 0.24), "m5": (0.39, 1.0, 0.24)}
WIDE10_RULE = (10.0, 10.0, 0.6)
TOPMETAL2_RULE = (5.0, 50.0, 5.0)
CIRCLE_POINTS = 256  # inscribed, so the reach is short by at most 2 nm at 20 um


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def grown(shapes, reach, dbu):
    radius = reach / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    return shapes.minkowski_sum(circle).merged()


def latchup(layout, cell):
    dbu = layout.dbu
    layer = lambda name: region(layout, cell, name)

    # Kit derivations
    chip = db.Region(cell.bbox())
    digisub = layer(DIGISUB)
    pwell = chip - layer(PWELL_BLOCK) - layer(NWELL) - (digisub - digisub.sized(-1))
    activ = layer(ACTIV)
    nactiv = activ - (layer(PSD) + layer(NSD_BLOCK))
    ptap = (activ & layer(PSD)) & pwell
    nact_fet = nactiv & pwell

    # The kit's deck counts any p+ in PWell as a tie. Here a tie must also have a contact under
    # Metal1, because a p+ island that is not wired ties nothing.
    ties = ptap.interacting(layer(CONT) & layer(METAL["m1"]) & ptap)

    if nact_fet.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return None, nact_fet.count()
    # Every part of the N+ must be in reach. The kit's deck flags only N+ shapes with no part in reach.
    violations = nact_fet.interacting(nact_fet - grown(ties, LU_B_REACH, dbu)).count()

    # Worst reach by bisection to 5 nm
    low, high = 0.0, 2 * (chip.bbox().width() + chip.bbox().height()) * dbu
    while high - low > 0.005:
        middle = (low + high) / 2
        if (nact_fet - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high, violations


def wide_space(metal, wide_source, width, run, space, dbu):
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    # Unshielded, because the wide line's own metal edge would otherwise hide it from its neighbour.
    # Both lines of a wide pair report the same space, so spaces are counted once.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                   round((run + 0.001) / dbu), None, False)
    return pairs.polygons().merged().count()


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py GDS CELL", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except Exception as error:
        print(f"cannot read {argv[1]}: {error}", file=sys.stderr)
        print("RULES ERROR")
        return 2
    if not layout.has_cell(argv[2]):
        print(f"{argv[1]} has no cell {argv[2]}", file=sys.stderr)
        print("RULES ERROR")
        return 2
    cell = layout.cell(argv[2])
    dbu = layout.dbu
    figures = {}

    worst, lu_b_violations = latchup(layout, cell)
    figures["lu_b_worst_um"] = worst
    figures["lu_b_violations"] = lu_b_violations

    for name, layer in METAL.items():
        metal = region(layout, cell, layer)
        figures[f"{name}_wide_space_violations"] = wide_space(metal, metal, *WIDE_RULES[name], dbu)
        figures[f"{name}_wide10_space_violations"] = wide_space(metal, metal, *WIDE10_RULE, dbu)

    # Inductor turns are no wide line, as in the kit's deck
    topmetal2 = region(layout, cell, TOPMETAL2)
    wide_source = topmetal2 - region(layout, cell, IND)
    figures["topmetal2_wide_space_violations"] = wide_space(topmetal2, wide_source, *TOPMETAL2_RULE, dbu)

    for name, value in figures.items():
        if value is None:
            print(f"{name} = failed")
        elif isinstance(value, float):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value}")
    violations = sum(value for name, value in figures.items() if name.endswith("violations"))
    if violations or worst is None:
        print(f"RULES FAIL: {violations} violations")
        return 1
    print("RULES PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

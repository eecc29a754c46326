"""Own measurement of LU.b and the wide-line spacing rules of SG13G2 on a drawn GDS."""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_REACH_UM = 20.0
CIRCLE_POINTS = 256

# WIDE-LINE SPACING: (rule, layers, wider than, run above, space), all in um
WIDE_RULES = [
    ("M1 wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mx wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mx very wide", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2 wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius):
    # inscribed polygon, so the reach it grants is never more than the rule's
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    nplus = activ - psd - nwell
    ties = (activ & psd - nwell).interacting(cont)
    if nplus.is_empty():
        return []
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle(LATCHUP_REACH_UM / dbu), True))
    reach.merge()
    uncovered = nplus - reach
    return [("LU.b", polygon.bbox().to_dtype(dbu)) for polygon in uncovered.each()]


def on_wide(edge, wide):
    # the edge's midpoint, one grid step inside its own shape, lies on a wide part
    middle = edge.p1 + (edge.p2 - edge.p1) * 0.5
    normal = db.Vector(edge.dy(), -edge.dx())
    length = math.hypot(normal.x, normal.y)
    inside = middle + normal * (2 / length)
    return not wide.interacting(db.Region(db.Box(inside, inside).enlarged(1, 1))).is_empty()


def wide_spacing(layout, top):
    dbu = layout.dbu
    found = []
    for rule, names, width, run, space in WIDE_RULES:
        half = int(round(width / 2 / dbu))
        for name in names:
            metal = region(layout, top, METALS[name])
            if metal.is_empty():
                continue

            # parts strictly wider than the limit survive an opening by half of it plus one grid step
            wide = metal.sized(-(half + 1)).sized(half + 1) & metal
            if wide.is_empty():
                continue
            pairs = metal.space_check(int(round(space / dbu)), False, db.Region.Euclidian,
                                      None, int(round(run / dbu)) + 1, None)
            for pair in pairs.each():
                if on_wide(pair.first, wide) or on_wide(pair.second, wide):
                    found.append((f"{rule} ({name})", pair.bbox().to_dtype(dbu)))
    return found


def measure(path, cell_name=None):
    layout, top = load(path, cell_name)
    return top.name, latchup(layout, top) + wide_spacing(layout, top)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        name, violations = measure(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for rule, box in violations:
        print(f"{name}: {rule} at {box}")
    print(f"own_rule_violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

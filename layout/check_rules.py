"""Two of the kit's rules measured on a GDS: latch-up tie distance (LU.b) and the space beside wide lines.

Usage: python3 layout/check_rules.py GDS [--cell NAME]
Exit 0 when clean, 1 on a violation, 2 when the file, the cell or a needed layer is missing.
"""

import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH_UM = 20.0

# layer, name, wider than, space, run above (um)
WIDE_RULES = [((8, 0), "Metal1", 0.30, 0.22, 1.0)]
for number, name in ((10, "Metal2"), (30, "Metal3"), (50, "Metal4"), (67, "Metal5")):
    WIDE_RULES += [((number, 0), name, 0.39, 0.24, 1.0), ((number, 0), name, 10.0, 0.60, 10.0)]
WIDE_RULES.append(((134, 0), "TopMetal2", 5.0, 5.0, 50.0))


class Missing(Exception):
    pass


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, sides=64):
    """Polygon inside a circle of the radius, so that the reach it gives is never too long."""
    step = 2 * math.pi / sides
    return db.Polygon([db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
                       for i in range(sides)])


def places(found, dbu):
    return [f"({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f})" for box in
            (item.bbox() for item in found.each())]


def lu_b(layout, cell):
    """N+ Activ outside NWell farther than 20 um from every substrate tie (pSD Activ outside NWell)."""
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise Missing("no Activ (1/0) in the cell")
    psd, nwell = region(layout, cell, PSD), region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = ties.minkowski_sum(circle(round(TIE_REACH_UM / layout.dbu))) if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    return [f"LU.b: N+ farther than {TIE_REACH_UM:g} um from a substrate tie at {place}"
            for place in places(far, layout.dbu)]


def wide_space(layout, cell):
    """Space under the limit between a line wider than the threshold and any shape, over a run above the limit."""
    if layout.find_layer(8, 0) is None or region(layout, cell, (8, 0)).is_empty():
        raise Missing("no Metal1 (8/0) in the cell")
    failures = []
    for number, name, wider, space, run in WIDE_RULES:
        metal = region(layout, cell, number)
        if metal.is_empty():
            continue
        half = round(wider / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = wide.separation_check(metal, round(space / layout.dbu), False, db.Metrics.Projection,
                                      None, round(run / layout.dbu) + 1, None, False)
        for pair in pairs.each():
            box = pair.bbox()
            failures.append(f"{name} wider than {wider:g} um: space under {space:g} um over a run above {run:g} um "
                            f"at ({box.center().x * layout.dbu:.2f}, {box.center().y * layout.dbu:.2f})")
    return failures


def check(path, name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Missing(f"cannot read {path}: {error}")
    if name:
        if not layout.has_cell(name):
            raise Missing(f"no cell {name} in {path}")
        cell = layout.cell(name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Missing(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return lu_b(layout, cell) + wide_space(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        failures = check(args.gds, args.cell)
    except Missing as problem:
        print(f"check_rules: {problem}", file=sys.stderr)
        return 2
    for failure in failures:
        print(failure)
    if failures:
        print(f"check_rules: {len(failures)} violations in {args.gds}", file=sys.stderr)
        return 1
    print(f"check_rules: LU.b and wide-line spacing clean in {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

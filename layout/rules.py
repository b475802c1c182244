"""The project's own check of two of the kit's rules on a drawn core (Layout section of the plan).

  LU.b   every N+ area outside an NWell lies within 20 um of a substrate tie
         (P+ Activ outside an NWell)
  wide   spacing beside wide lines: Metal1 0.22 um beside lines wider than 0.3 um;
         Metal2 to Metal5 0.24 um beside lines wider than 0.39 um with a run over
         1 um, and 0.6 um where both width and run pass 10 um; TopMetal2 5 um beside
         lines wider than 5 um with a run over 50 um

Prints one line a rule with the worst case (the farthest N+ point, the smallest
spacing) and exits 1 on any violation, 2 on an input it cannot judge: a missing
or unreadable file, or a core without Activ, pSD, NWell or Metal1 to Metal5.

    python3 layout/rules.py build/layout/array.gds
"""
import math
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
REQUIRED = ["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
LU_B = 20.0
# (rule, layer, spacing, wider than, run over), um
WIDE = [("M1.wide", "Metal1", 0.22, 0.3, 0.0)]
for _n in range(2, 6):
    WIDE += [(f"M{_n}.wide", f"Metal{_n}", 0.24, 0.39, 1.0), (f"M{_n}.wide10", f"Metal{_n}", 0.6, 10.0, 10.0)]
WIDE += [("TM2.wide", "TopMetal2", 5.0, 5.0, 50.0)]


class InputError(Exception):
    pass


def read(path):
    """{layer name: merged Region} of the single top cell, flattened, in nm."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise InputError(f"{path}: not a readable layout ({str(error).splitlines()[0][:120]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected one")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise InputError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        regions[name] = region.merged()
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        raise InputError(f"{path}: no shapes on {', '.join(missing)}")
    return regions


def point_to_polygon(x, y, polygon):
    if polygon.inside(db.Point(round(x), round(y))):
        return 0.0
    best = math.inf
    for edge in polygon.each_edge():
        ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        length2 = (bx - ax) ** 2 + (by - ay) ** 2
        t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((x - ax) * (bx - ax) + (y - ay) * (by - ay)) / length2))
        best = min(best, math.hypot(x - ax - t * (bx - ax), y - ay - t * (by - ay)))
    return best


def latchup(r):
    """(violations, worst distance um, where) of LU.b."""
    outside = r["Activ"] - r["NWell"]
    ties = outside & r["pSD"]
    nplus = outside - r["pSD"] - r["GatPoly"]
    if nplus.is_empty():
        return 0, 0.0, None
    far = nplus - ties.sized(round(LU_B * 1000), round(LU_B * 1000), 2) if not ties.is_empty() else nplus
    if far.is_empty():
        return 0, 0.0, None
    worst, where = -1.0, None
    tie_polygons = list(ties.each())
    for polygon in far.each():
        for point in polygon.each_point_hull():
            d = min((point_to_polygon(point.x, point.y, tie) for tie in tie_polygons), default=math.inf)
            if d > LU_B * 1000 + 1 and (d > worst or (d == worst and (point.x, point.y) < where)):
                worst, where = d, (point.x, point.y)
    if where is None:
        return 0, 0.0, None
    return far.count(), worst / 1000, (where[0] / 1000, where[1] / 1000)


def wide_spacing(region, space, width, run):
    """(violations, smallest spacing um, where) beside the parts of region wider than width."""
    if region.is_empty():
        return 0, None, None
    half = round(width * 1000 / 2)
    wide = region.sized(-half).sized(half) & region            # the parts wider than width
    if wide.is_empty():
        return 0, None, None
    pairs = region.space_check(round(space * 1000), False, db.Metrics.Projection, None,
                               round(run * 1000) + 1 if run else None, None)
    near_wide = wide.sized(1)
    found = []
    for pair in pairs.each():
        edges = db.Edges([pair.first, pair.second])
        if not edges.inside_part(near_wide).is_empty() or not edges.interacting(wide).is_empty():
            box = pair.bbox()
            found.append((pair.distance() / 1000, box.center().x / 1000, box.center().y / 1000))
    if not found:
        return 0, None, None
    found.sort()
    return len(found), found[0][0], found[0][1:]


def check(path):
    """Lines of the report and the count of violations."""
    r = read(path)
    lines, total = [], 0
    count, worst, where = latchup(r)
    total += count
    if count and math.isinf(worst):
        lines.append(f"LU.b: {count} N+ area(s) and no substrate tie at all, first at ({where[0]:.3f}, {where[1]:.3f})")
    elif count:
        lines.append(f"LU.b: {count} N+ area(s) beyond {LU_B:g} um of a substrate tie; farthest point "
                     f"{worst:.2f} um from one at ({where[0]:.3f}, {where[1]:.3f})")
    else:
        lines.append(f"LU.b: every N+ area outside an NWell within {LU_B:g} um of a substrate tie")
    for rule, layer, space, width, run in WIDE:
        if r[layer].is_empty():
            lines.append(f"{rule}: no {layer} shapes")
            continue
        count, smallest, at = wide_spacing(r[layer], space, width, run)
        total += count
        condition = f"beside lines wider than {width:g} um" + (f", run over {run:g} um" if run else "")
        if count:
            lines.append(f"{rule}: {count} spacing(s) under {space:g} um {condition}; smallest "
                         f"{smallest:.3f} um at ({at[0]:.3f}, {at[1]:.3f})")
        else:
            lines.append(f"{rule}: clean ({space:g} um {condition})")
    return lines, total


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        lines, total = check(argv[1])
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"rules: {total} violation(s) in {argv[1]}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Own measure of LU.b and the wide-line spaces on a flattened GDS.

LU.b holds for every point of the N+ area, so its farthest point from a tie decides.
The kit's deck passes an N+ shape once any part of it comes within 20 um of a tie.
A tie is p+ Activ in the p-well with a contact under Metal1, as the kit's LVS connects it.
A line is wide where the kit's opening keeps it (down by half the width limit and up
again), so its width is the least width of that part. The run is the length over which
the wide part and its neighbour face each other, and it must pass the limit by 1 nm.
"""

import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD_block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell_block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "RecogDiode": (99, 31),
    "TopMetal2": (134, 0),
}

LUB_LIMIT_UM = 20.0

# rule, layer, wider than, run above, space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# The disk's vertices lie on the circle, so the sums fall a little short of the true
# disk and the farthest distance comes out long by under 1 nm at 20 um.
DISK_POINTS = 512


class CannotRun(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"unreadable {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise CannotRun(f"no top cell {top_name} in {path}")

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


def disk(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
        for k in range(DISK_POINTS)
    ]
    return db.Polygon(points)


def grown(ties, radius):
    """Ties grown by a disk, built as a band along each edge and a disk on each vertex.

    Region.minkowski_sum takes about a second a call on a tie ring, and the bisection
    calls it twenty times, so we build the same sum from its pieces.
    """
    shapes = ties.dup()
    base = disk(radius)
    for edge in ties.edges().each():
        length = edge.length()
        side = db.Vector(round(-edge.dy() / length * radius), round(edge.dx() / length * radius))
        shapes.insert(db.Polygon([edge.p1 + side, edge.p2 + side, edge.p2 - side, edge.p1 - side]))
        shapes.insert(base.moved(edge.p1.x, edge.p1.y))
    return shapes.merged()


def beyond(nplus, ties, radius):
    """N+ left over outside every tie grown by radius (dbu)."""
    if radius <= 0:
        return nplus - ties
    return nplus - grown(ties, radius)


def latchup(dbu, r):
    # N+ and ties as the kit's deck and LVS derive them
    not_pwell = r["NWell"] + r["PWell_block"]
    nplus = (r["Activ"] - r["pSD"] - r["nSD_block"] - not_pwell).merged()
    ptap = (r["Activ"] & r["pSD"]) - not_pwell - r["GatPoly"] - r["RecogDiode"]
    landed = r["Cont"] & r["Metal1"]
    ties = ptap.merged().overlapping(landed & ptap).merged()

    if nplus.is_empty():
        return 0.0, 0, None
    if ties.is_empty():
        raise CannotRun("N+ area but no contacted substrate tie")

    # farthest N+ point by bisection on the grown ties
    low = 0
    high = (nplus + ties).bbox().width() + (nplus + ties).bbox().height()
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    left = beyond(nplus, ties, low)
    place = next(left.each()).bbox().center() if not left.is_empty() else None

    outside = beyond(nplus, ties, round(LUB_LIMIT_UM / dbu))
    violations = nplus.interacting(outside).count()
    return high * dbu, violations, place


def wide_spaces(dbu, r):
    """Edge pairs next to wide lines, up to twice each limit, as (rule, layer, space, limit, place)."""
    found = []
    for rule, layer, width, run, space in WIDE_RULES:
        metal = r[layer]
        lines = metal - r["IND"] if layer == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(2 * space / dbu), metrics=db.Metrics.Euclidian,
            min_projection=round(run / dbu) + 1)
        for pair in pairs.each():
            found.append((rule, layer, pair.distance() * dbu, space, pair.bbox().center()))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args()

    try:
        dbu, regions = load(arguments.gds, arguments.top)
        lub_max, lub_violations, lub_place = latchup(dbu, regions)
        spaces = wide_spaces(dbu, regions)
    except CannotRun as error:
        print(f"rules: cannot run, {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Python exits 1 on an uncaught error, which would read as a broken rule.
        print(f"rules: cannot run, {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    # figures
    print(f"lub_max_um = {lub_max:.3f}")
    print(f"lub_violations = {lub_violations}")
    tightest = min((space for _, _, space, _, _ in spaces), default=math.inf)
    print(f"wide_space_min_um = {tightest:.3f}")
    failed = lub_violations
    for layer in dict.fromkeys(layer for _, layer, _, _, _ in WIDE_RULES):
        here = [item for item in spaces if item[1] == layer]
        if here:
            print(f"wide_space_min_um.{layer} = {min(item[2] for item in here):.3f}")
        count = sum(1 for item in here if item[2] < item[3] - 1e-9)
        print(f"wide_space_violations.{layer} = {count}")
        failed += count

    # worst place, by margin relative to its limit
    candidates = [((space - limit) / limit, rule, layer, space, limit, place)
                  for rule, layer, space, limit, place in spaces]
    if lub_place is not None:
        candidates.append(((LUB_LIMIT_UM - lub_max) / LUB_LIMIT_UM, "LU.b", "N+ Activ",
                           lub_max, LUB_LIMIT_UM, lub_place))
    if candidates:
        _, rule, layer, value, limit, place = min(candidates, key=lambda item: item[0])
        print(f"worst = {rule} on {layer} at ({place.x * dbu:.3f}, {place.y * dbu:.3f}) um, "
              f"{value:.3f} um against {limit:.3f} um")
    else:
        print("worst = none")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

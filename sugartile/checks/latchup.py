import math

import klayout.db as db

from .common import Layout, Result

# The search runs on a grid ten times finer than the file's, so that rounding the disc's
# vertices and the boolean's cut points costs a tenth of a database unit each.
SCALE = 10
SIDES = 1024
STEPS = 64

# ERROR BOUND
# The disc is a 1024-gon whose edges stay outside the circle of radius d after rounding, so any
# N+ point that it leaves uncovered is farther than d from a tie. A covered point is at most
# d / cos(pi / 1024) + 2 fine units away, and the bisection ends on a one-unit bracket.
# Allowing one more unit for the boolean's rounding, the reported distance is at most 1 fine
# unit above the true one and at most 4.7e-6 of it plus 4 fine units below: with a 1 nm
# database unit, within 0.5 nm at 20 um.


def turn(origin, first, second):
    return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])


def convex_hull(points):
    """Counter-clockwise hull of (x, y) points, without collinear points."""
    points = sorted(set(points))
    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and turn(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and turn(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return lower[:-1] + upper[:-1]


def disc(radius):
    """A 1024-gon on the fine grid that contains the disc of this radius, counter-clockwise.

    Its vertices sit half a step off the axes, so that Manhattan distances meet a flat edge.
    Rounding dents a small polygon, and the edge merge below needs it convex, so the hull is taken.
    """
    outer = radius / math.cos(math.pi / SIDES) + 1
    angles = [2 * math.pi * (step + 0.5) / SIDES for step in range(SIDES)]
    return convex_hull([(round(outer * math.cos(angle)), round(outer * math.sin(angle))) for angle in angles])


def lowest_first(points):
    start = min(range(len(points)), key=lambda index: (points[index][1], points[index][0]))
    return points[start:] + points[:start]


def convex_sum(first, second):
    """Minkowski sum of two convex polygons given as counter-clockwise (x, y) lists, by merging their edges."""
    first, second = lowest_first(first), lowest_first(second)
    first, second = first + first[:2], second + second[:2]
    points = []
    i = j = 0
    while i < len(first) - 2 or j < len(second) - 2:
        points.append((first[i][0] + second[j][0], first[i][1] + second[j][1]))
        cross = ((first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1])
                 - (first[i + 1][1] - first[i][1]) * (second[j + 1][0] - second[j][0]))
        if cross >= 0 and i < len(first) - 2:
            i += 1
        if cross <= 0 and j < len(second) - 2:
            j += 1
    return points


def reach(pieces, radius):
    """Everything within the disc of this radius of the ties, given as convex pieces."""
    shape = disc(radius)
    return db.Region([db.Polygon([db.Point(x, y) for x, y in convex_sum(piece, shape)]) for piece in pieces])


def convex_pieces(region):
    """The region cut into convex pieces, each a counter-clockwise (x, y) list.

    KLayout's own Minkowski sum takes seconds on a ring against a 1024-gon, so the pieces are
    summed here instead.
    """
    pieces = []
    for polygon in region.each():
        for piece in polygon.decompose_convex():
            pieces.append([(point.x, point.y) for point in piece.each_point()][::-1])
    return pieces


def worst_distance(nplus, ties):
    """Greatest distance from a point of nplus to the nearest tie, in fine units, and where it is."""
    box = nplus.bbox() + ties.bbox()
    pieces = convex_pieces(ties)
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    for _ in range(STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if (nplus - reach(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    left = nplus - reach(pieces, low) if low else nplus
    return high, left.bbox()


def check(path):
    layout = Layout(path)
    layout.require("latchup", ["Activ"])
    kit = layout.kit
    limit = kit.rule("LU_b")

    # N+ AND SUBSTRATE TIES
    activ, select, well = layout.region("Activ"), layout.region("pSD"), layout.region("NWell")
    nplus = (activ - well) - select
    ties = (activ & select) - well
    if nplus.is_empty():
        return Result("latchup", layout.name, True, None, None, "no N+ area",
                      ["no Activ outside NWell without pSD"])
    areas = nplus.count()
    if ties.is_empty():
        return Result("latchup", layout.name, False, None, None, "N+ area but no substrate tie",
                      [f"{areas} N+ areas, no Activ under pSD outside NWell"])

    # FARTHEST N+ POINT
    scale = db.ICplxTrans(float(SCALE))
    distance, where = worst_distance(nplus.transformed(scale), ties.transformed(scale))
    worst = layout.um(distance / SCALE)
    margin = limit - worst
    place = layout.place(where, SCALE)
    lines = [f"{areas} N+ areas, {ties.count()} substrate ties",
             f"farthest N+ point {worst:.3f} um from a tie, near {place}",
             f"LU.b limit {limit:g} um"]
    return Result("latchup", layout.name, margin >= 0, worst, margin,
                  f"worst N+ to tie {worst:.3f} um near {place}", lines)

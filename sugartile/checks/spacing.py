import klayout.db as db

from .common import CheckError, Layout, Result

# Rule keys in the kit's DRC rule file: (layers, least width, least run, space).
RULES = [
    (("Metal1",), "M1_e_w", "M1_e_cr", "M1_e"),
    (("Metal1",), "M1_f_w", "M1_f_cr", "M1_f"),
    (("Metal2", "Metal3", "Metal4", "Metal5"), "Mn_e_w", "Mn_e_cr", "Mn_e"),
    (("Metal2", "Metal3", "Metal4", "Metal5"), "Mn_f_w", "Mn_f_cr", "Mn_f"),
    (("TopMetal2",), "TM2_bR_w", "TM2_bR_cr", "TM2_bR"),
]
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Shapes are doubled before the wide parts are cut out, so that half of any rule width is a
# whole unit and a line exactly as wide as the rule drops out, as the rule's "wider than" needs.
SCALE = 2
# Gaps are searched out to twice the largest wide-line space of their layer, which bounds the
# report of a passing cell.
WINDOW = 2


def intervals_merged(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def intervals_cut(intervals, holes):
    for hole_low, hole_high in holes:
        kept = []
        for low, high in intervals:
            if hole_high <= low or hole_low >= high:
                kept.append((low, high))
                continue
            if hole_low > low:
                kept.append((low, hole_low))
            if hole_high < high:
                kept.append((hole_high, high))
        intervals = kept
    return intervals


def intervals_common(first, second):
    common = []
    for low, high in first:
        for other_low, other_high in second:
            if min(high, other_high) > max(low, other_low):
                common.append((max(low, other_low), min(high, other_high)))
    return common


class Pair:
    """Two facing, antiparallel metal edges: the gap between them and how far it runs clear beside a wide part."""

    def __init__(self, pair, metal, wide_edges):
        first, second = pair.first, pair.second
        # The wide-line rules are about parallel runs, so edges at an angle are left to the kit's deck.
        self.parallel = first.dx() * second.dy() - first.dy() * second.dx() == 0
        if not self.parallel:
            return
        length = first.length()
        self.along = (first.dx() / length, first.dy() / length)
        self.distance = abs((second.p1.x - first.p1.x) * self.along[1] - (second.p1.y - first.p1.y) * self.along[0])
        self.box = pair.bbox()
        span_first, span_second = self.span(first), self.span(second)
        low, high = max(span_first[0], span_second[0]), min(span_first[1], span_second[1])

        # SHIELDING
        # Metal inside the gap blocks the view across it, so those stretches are taken out. This
        # is done here rather than by the space check's own shielding, which keeps a pair whole
        # when only part of it is blocked.
        clear = [(low, high)] if high > low else []
        if clear:
            gap = db.Region(self.strip(first, second, low, high))
            clear = intervals_cut(clear, [self.span_points(list(piece.each_point_hull()))
                                          for piece in (metal & gap).each()])

        # RUN BESIDE A WIDE PART
        self.run = 0.0
        for edge in (first, second):
            wide = [self.span(piece) for piece in (db.Edges([edge]) & wide_edges).each()]
            for low_end, high_end in intervals_merged(intervals_common(clear, wide)):
                self.run = max(self.run, high_end - low_end)

    def span_points(self, points):
        positions = [point.x * self.along[0] + point.y * self.along[1] for point in points]
        return min(positions), max(positions)

    def span(self, edge):
        return self.span_points([edge.p1, edge.p2])

    def strip(self, first, second, low, high):
        normal = (-self.along[1], self.along[0])
        offset_first = first.p1.x * normal[0] + first.p1.y * normal[1]
        offset_second = second.p1.x * normal[0] + second.p1.y * normal[1]
        corners = [(low, offset_first), (high, offset_first), (high, offset_second), (low, offset_second)]
        return db.Polygon([db.Point(round(u * self.along[0] + v * normal[0]), round(u * self.along[1] + v * normal[1]))
                           for u, v in corners])


def layer_pairs(metal, width, run, space, window):
    """Every gap under one rule on one layer: (margin, space, place box), in scaled units."""
    wide = metal.sized(-width // 2).sized(width // 2)
    if wide.is_empty():
        return []
    wide_edges = metal.edges() & wide.edges()
    found = []
    for pair in metal.space_check(window, False, db.Region.Projection, None, None, None, False).each():
        gap = Pair(pair, metal, wide_edges)
        if gap.parallel and gap.run > run:
            found.append((gap.distance - space, gap.distance, gap.box))
    return found


def layer_rules(kit):
    """Each layer's rules as (key, width, run, space) in um, in the order of RULES."""
    rules = {}
    for names, width_key, run_key, space_key in RULES:
        for name in names:
            rules.setdefault(name, []).append((space_key, *(kit.rule(key) for key in (width_key, run_key, space_key))))
    return rules


def check(path):
    layout = Layout(path)
    if all(layout.region(name).is_empty() for name in METALS):
        raise CheckError(f"top cell {layout.name} has no metal on {', '.join(METALS)}")
    scale = db.ICplxTrans(float(SCALE))

    # GAPS UNDER EACH RULE
    lines = []
    worst = None
    for name, rules in layer_rules(layout.kit).items():
        metal = layout.region(name)
        if metal.is_empty():
            continue
        metal = metal.transformed(scale)
        window = WINDOW * layout.units(max(space for _, _, _, space in rules)) * SCALE
        for key, width, run, space in rules:
            units = [layout.units(value) * SCALE for value in (width, run, space)]
            found = layer_pairs(metal, *units, window)
            if not found:
                continue
            margin, distance, box = min(found, key=lambda item: item[0])
            gap = dict(margin=layout.um(margin / SCALE), distance=layout.um(distance / SCALE), layer=name,
                       key=key, space=space, place=layout.place(box, SCALE))
            count = f"{len(found)} gap{'s' if len(found) != 1 else ''}"
            lines.append(f"{name} {key} ({space:g} um beside wider than {width:g} um over more than {run:g} um): "
                         f"{count}, least {gap['distance']:.3f} um near {gap['place']}, margin {gap['margin']:+.3f} um")
            if worst is None or gap["margin"] < worst["margin"]:
                worst = gap

    if worst is None:
        return Result("spacing", layout.name, True, None, None,
                      f"no gap beside a wide line within {WINDOW} times the rule", lines)
    summary = (f"least space {worst['distance']:.3f} um beside wide {worst['layer']} near {worst['place']} "
               f"({worst['key']} {worst['space']:g} um)")
    return Result("spacing", layout.name, worst["margin"] >= 0, worst["distance"], worst["margin"], summary, lines)

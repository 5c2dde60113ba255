import klayout.db as db

from .common import Layout, Result, least_distance

GUARDS = {"nmos": "substrate", "pmos": "well"}


def hole_region(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def least_width(region):
    box = region.bbox()
    return least_distance(region.width_check(max(box.width(), box.height()) + 1))


def least_space(region):
    box = region.bbox()
    return least_distance(region.space_check(box.width() + box.height() + 1))


class Ring:
    """One tie-diffusion polygon with a hole, or an open tie loop found around a device."""

    def __init__(self, tie, polygon, metal):
        self.tie = tie
        self.box = polygon.bbox()
        self.holes = polygon.holes()
        region = db.Region(polygon)
        self.width = least_width(region)
        self.gap = None
        self.hole = hole_region(polygon, 0) if self.holes == 1 else None
        if self.holes == 0:
            self.closed = False
            self.gap = least_space(region)
            self.reason = "tie diffusion open"
        elif self.holes > 1:
            self.closed = False
            self.reason = f"{self.holes} holes in the tie diffusion"
        else:
            # Metal1 need not cover the whole diffusion (our rings keep it back from the
            # inner edge), but the Metal1 over the diffusion must close on itself around the hole.
            cover = region & metal
            self.closed = any((self.hole - hole_region(piece, index)).is_empty()
                              for piece in cover.each() for index in range(piece.holes()))
            if self.closed:
                self.reason = "closed"
            elif cover.is_empty():
                self.reason = "no Metal1 over the tie diffusion"
            else:
                self.gap = least_space(cover)
                self.reason = "Metal1 over the tie diffusion open"

    def encloses(self, device):
        return self.hole is not None and (device - self.hole).is_empty()

    def describe(self, layout):
        text = f"{self.tie}-tie ring at {layout.place(self.box)}: {self.reason}"
        if self.gap is not None:
            text += f", gap {layout.um(self.gap):.3f} um"
        if self.width is not None:
            text += f", least width {layout.um(self.width):.3f} um"
        return text


def check(path):
    layout = Layout(path)
    layout.require("ring", ["Activ", "Metal1", "GatPoly"])
    activ, select, well = layout.region("Activ"), layout.region("pSD"), layout.region("NWell")
    metal, poly = layout.region("Metal1"), layout.region("GatPoly")

    # TIES AND DEVICES
    ties = {"substrate": (activ & select) - well, "well": (activ & well) - select}
    devices = {"nmos": (poly & activ) - well, "pmos": poly & activ & well}

    # RINGS
    rings = [Ring(tie, polygon, metal) for tie, region in ties.items() for polygon in region.each()
             if polygon.holes() > 0]
    closed = [ring for ring in rings if ring.closed]

    # DEVICES IN RINGS
    lines = [ring.describe(layout) for ring in rings]
    present = enclosed = 0
    loops = []
    for flavour, region in devices.items():
        tie = GUARDS[flavour]
        for polygon in region.each():
            present += 1
            device = db.Region(polygon)
            if any(ring.tie == tie and ring.encloses(device) for ring in closed):
                enclosed += 1
                continue
            place = layout.place(polygon.bbox())
            wrong = [ring for ring in closed if ring.tie != tie and ring.encloses(device)]
            if wrong:
                lines.append(f"{flavour} device at {place} is in a {wrong[0].tie}-tie ring, not a {tie}-tie ring")
                continue
            lines.append(f"{flavour} device at {place} is not inside a closed {tie}-tie ring")
            # A tie without a hole that still spans the device is a ring with a side missing.
            for polygon_tie in ties[tie].each():
                if polygon_tie.holes() == 0 and polygon.bbox().inside(polygon_tie.bbox()):
                    loop = Ring(tie, polygon_tie, metal)
                    if all(loop.box != other.box for other in loops):
                        loops.append(loop)
                        lines.append(loop.describe(layout))

    # MARGIN
    gaps = [ring.gap for ring in rings + loops if ring.gap is not None]
    widths = [ring.width for ring in closed if ring.width is not None]
    passed = enclosed == present and len(closed) == len(rings)
    count = f"{len(rings)} ring{'s' if len(rings) != 1 else ''}, {enclosed} of {present} devices enclosed"
    if gaps:
        gap = layout.um(max(gaps))
        return Result("ring", layout.name, False, gap, -gap, f"{count}, open by {gap:.3f} um", lines)
    if widths:
        width = layout.um(min(widths))
        return Result("ring", layout.name, passed, width, width, f"{count}, least ring width {width:.3f} um", lines)
    return Result("ring", layout.name, passed, None, None, count, lines)

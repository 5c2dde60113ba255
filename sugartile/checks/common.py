import os
from dataclasses import dataclass, field

import klayout.db as db

from .. import kit as kits

# A GDS stream opens with a HEADER record: length 6, record type 0, data type 2.
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """A layout that a check cannot run on: unreadable, ambiguous or missing a layer it needs."""


@dataclass
class Result:
    check: str
    cell: str
    passed: bool
    figure: float | None  # um, the measured figure
    margin: float | None  # um, negative on a violation
    summary: str
    lines: list = field(default_factory=list)

    def headline(self):
        margin = "n/a" if self.margin is None else f"{self.margin:+.3f} um"
        verdict = "PASS" if self.passed else "FAIL"
        return f"{self.cell}  {self.summary}  margin {margin}  {verdict}"


class Layout:
    """The only top cell of one GDS file, read flattened, layer by layer."""

    def __init__(self, path):
        self.path = str(path)
        if not os.path.isfile(self.path):
            raise CheckError("no such file")
        with open(self.path, "rb") as handle:
            if handle.read(4) != GDS_HEADER:
                raise CheckError("not a GDS file (no GDS header record)")
        self.layout = db.Layout()
        try:
            self.layout.read(self.path)
        except Exception as error:
            raise CheckError(f"unreadable GDS: {error}") from error
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"expected one top cell, found {len(tops)} ({names})")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self.kit = kits.load()
        self._regions = {}

    def region(self, name):
        """Merged drawing shapes of one kit layer over the whole hierarchy, in database units."""
        if name not in self._regions:
            index = self.layout.find_layer(*self.kit.layer(name))
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def require(self, check, names):
        missing = [name for name in names if self.region(name).is_empty()]
        if missing:
            raise CheckError(f"top cell {self.name} has no {', '.join(missing)} shapes, "
                             f"which the {check} check needs")

    def units(self, microns):
        return round(microns / self.dbu)

    def um(self, units):
        return units * self.dbu

    def place(self, box, scale=1):
        """Centre of a box, in um, as text."""
        centre = box.center()
        return f"({self.um(centre.x / scale):.3f}, {self.um(centre.y / scale):.3f})"


def least_distance(pairs):
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else None

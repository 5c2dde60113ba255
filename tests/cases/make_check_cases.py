import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

import klayout.db as db  # noqa: E402

from sugartile.kit import load  # noqa: E402

KIT = load()


class Case:
    """One small GDS of rectangles in um, in a top cell named after the file."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*KIT.layer(layer))
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def sides(self, layer, left, bottom, right, top, width):
        """Four rectangles that close a ring of this width inside the given outline."""
        self.box(layer, left, bottom, right, bottom + width)
        self.box(layer, left, top - width, right, top)
        self.box(layer, left, bottom + width, left + width, top - width)
        return self.box(layer, right - width, bottom + width, right, top - width)

    def write(self, folder):
        self.layout.write(os.path.join(folder, f"{self.name}.gds"))


# RINGS
def substrate_ring(case, x, y, size=6.0, width=0.8):
    case.sides("Activ", x, y, x + size, y + size, width)
    case.sides("pSD", x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1, width + 0.2)
    return case.sides("Metal1", x, y, x + size, y + size, width)


def well_ring(case, x, y, size=6.0, width=0.8):
    case.box("NWell", x - 0.5, y - 0.5, x + size + 0.5, y + size + 0.5)
    case.sides("Activ", x, y, x + size, y + size, width)
    return case.sides("Metal1", x, y, x + size, y + size, width)


def nmos(case, x, y):
    """A device whose gate sits 2.8 to 3.2 um right and 2.5 to 3.5 um up from (x, y)."""
    case.box("Activ", x + 2.0, y + 2.5, x + 4.0, y + 3.5)
    return case.box("GatPoly", x + 2.8, y + 2.2, x + 3.2, y + 3.8)


def pmos(case, x, y):
    nmos(case, x, y)
    return case.box("pSD", x + 1.8, y + 2.3, x + 4.2, y + 3.7)


def cut_ring(case, x, gap):
    """A substrate ring whose Metal1 is cut across its right side, diffusion left whole."""
    case.sides("Activ", x, 0, x + 6, 6, 0.8)
    case.sides("pSD", x - 0.1, -0.1, x + 6.1, 6.1, 1.0)
    case.box("Metal1", x, 0, x + 6, 0.8).box("Metal1", x, 5.2, x + 6, 6).box("Metal1", x, 0.8, x + 0.8, 5.2)
    case.box("Metal1", x + 5.2, 0.8, x + 6, 3 - gap / 2).box("Metal1", x + 5.2, 3 + gap / 2, x + 6, 5.2)
    return nmos(case, x, 0)


def ring_cases():
    yield nmos(substrate_ring(Case("ring_nmos"), 0, 0), 0, 0)
    yield pmos(well_ring(Case("ring_pmos"), 0, 0), 0, 0)

    case = Case("ring_side_missing")
    case.box("Activ", 0, 0, 6, 0.8).box("Activ", 0, 5.2, 6, 6).box("Activ", 0, 0.8, 0.8, 5.2)
    case.box("pSD", -0.1, -0.1, 6.1, 0.9).box("pSD", -0.1, 5.1, 6.1, 6.1).box("pSD", -0.1, 0.9, 0.9, 5.1)
    case.box("Metal1", 0, 0, 6, 0.8).box("Metal1", 0, 5.2, 6, 6).box("Metal1", 0, 0.8, 0.8, 5.2)
    yield nmos(case, 0, 0)

    yield cut_ring(Case("ring_metal_cut"), 0, 0.5)
    yield nmos(nmos(substrate_ring(Case("ring_device_outside"), 0, 0), 0, 0), 7, 0)

    # A p+ ring around a PMOS: a closed substrate tie, outside the device's NWell.
    case = substrate_ring(Case("ring_wrong_tie"), 0, 0)
    yield pmos(case.box("NWell", 1.5, 1.5, 4.5, 4.5), 0, 0)

    # least width and largest gap, each drawn in both orders
    case = Case("ring_widths_narrow_last")
    yield nmos(substrate_ring(nmos(substrate_ring(case, 0, 0, width=0.8), 0, 0), 10, 0, width=0.6), 10, 0)
    case = Case("ring_widths_narrow_first")
    yield nmos(substrate_ring(nmos(substrate_ring(case, 0, 0, width=0.6), 0, 0), 10, 0, width=0.8), 10, 0)
    yield cut_ring(cut_ring(Case("ring_cuts_wide_last"), 0, 0.3), 10, 0.6)
    yield cut_ring(cut_ring(Case("ring_cuts_wide_first"), 0, 0.6), 10, 0.3)


# FOOTPRINTS
# Two plates of 50 um by 100 um (10000 um2 of MIM) in a box of 12490 or 12510 um2, wide and tall.
def plates(name, width, height):
    case = Case(name).box("MIM", 0, 0, 50, 100).box("MIM", 50.6, 0, 100.6, 100)
    return case.box("Metal1", 0, 0, width, height)


def footprint_cases():
    for side, ratio in (("under", 1.249), ("over", 1.251)):
        yield plates(f"footprint_{side}_wide", 10000 * ratio / 100, 100)
        yield plates(f"footprint_{side}_tall", 100.6, 10000 * ratio / 100.6)
    yield Case("footprint_no_mim").box("Metal1", 0, 0, 10, 10)


# FILES NO CHECK CAN RUN ON
def broken_cases():
    yield Case("only_metal1").box("Metal1", 0, 0, 1, 1)
    case = nmos(substrate_ring(Case("two_tops"), 0, 0), 0, 0)
    case.box("Metal1", 0, 0, 1, 1, cell=case.layout.create_cell("other_top"))
    yield case


def write_garbled(folder):
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"this is a text file with a GDS name\n" * 4)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 tests/cases/make_check_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for group in (ring_cases(), footprint_cases(), broken_cases()):
        for case in group:
            case.write(folder)
    write_garbled(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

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


# TIES AND N+
def tie(case, x=0.0, y=0.0):
    return case.box("Activ", x, y, x + 1, y + 1).box("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)


def latchup_cases():
    yield tie(Case("lu_19_99")).box("Activ", 5, 0, 20.99, 1)
    yield tie(Case("lu_20_01")).box("Activ", 5, 0, 21.01, 1)

    # Two N+ areas whose farthest points lie 5 and 15 um from the tie
    yield tie(Case("lu_near_first")).box("Activ", 3, 0, 6, 1).box("Activ", -15, 0, -12, 1)
    yield tie(Case("lu_far_first")).box("Activ", 13, 0, 16, 1).box("Activ", -5, 0, -2, 1)

    yield tie(Case("lu_corner")).box("Activ", 11, 15, 13, 17)
    yield Case("lu_no_tie").box("Activ", 0, 0, 2, 1)
    yield tie(Case("lu_no_nplus"))


# WIDE LINES
def pair(case, layer, width, space, run, x=0.0, other=0.2):
    """A line of this width, and above it a narrower one at this space, both as long as the run."""
    case.box(layer, x, 0, x + run, width)
    return case.box(layer, x, width + space, x + run, width + space + other)


def spacing_cases():
    for layer, tag, wide, narrow, low, high in (("Metal1", "m1_e", 0.31, 0.29, 0.215, 0.225),
                                                ("Metal2", "mn_e", 0.40, 0.38, 0.235, 0.245)):
        yield pair(Case(f"{tag}_fail"), layer, wide, low, 1.1)
        yield pair(Case(f"{tag}_pass"), layer, wide, high, 1.1)
        yield pair(Case(f"{tag}_narrow"), layer, narrow, low, 1.1)
        yield pair(Case(f"{tag}_short"), layer, wide, low, 0.9)

    yield pair(Case("m1_f_fail"), "Metal1", 10.1, 0.595, 10.1)
    yield pair(Case("m1_f_pass"), "Metal1", 10.1, 0.605, 10.1)
    yield pair(Case("m1_f_narrow"), "Metal1", 9.9, 0.595, 10.1)
    yield pair(Case("m1_f_short"), "Metal1", 10.1, 0.595, 9.9)
    yield pair(Case("mn_f_fail"), "Metal4", 10.1, 0.595, 10.1)

    yield pair(Case("tm2_fail"), "TopMetal2", 5.1, 4.99, 50.1, other=2.0)
    yield pair(Case("tm2_pass"), "TopMetal2", 5.1, 5.01, 50.1, other=2.0)
    yield pair(Case("tm2_narrow"), "TopMetal2", 4.9, 4.99, 50.1, other=2.0)
    yield pair(Case("tm2_short"), "TopMetal2", 5.1, 4.99, 49.9, other=2.0)

    # A notch of 0.215 um, 1.5 um deep, between two wide parts of one polygon
    case = Case("m1_notch").box("Metal1", 0, 0, 3, 0.5)
    yield case.box("Metal1", 0, 0.5, 0.4, 2).box("Metal1", 0.615, 0.5, 3, 2)

    # A narrow line between the wide line and a third line hides the third one
    yield pair(Case("m1_shielded"), "Metal1", 0.5, 0.25, 2).box("Metal1", 0, 1.165, 2, 1.365)

    yield pair(Case("m1_hand"), "Metal1", 0.5, 0.23, 2)
    yield pair(pair(Case("m1_least_first"), "Metal1", 0.5, 0.23, 2), "Metal1", 0.5, 0.26, 2, x=5)
    yield pair(pair(Case("m1_least_last"), "Metal1", 0.5, 0.26, 2), "Metal1", 0.5, 0.23, 2, x=5)
    yield pair(pair(Case("layers_metal1_least"), "Metal1", 0.5, 0.23, 2), "Metal2", 0.5, 0.27, 2)
    yield pair(pair(Case("layers_metal2_least"), "Metal1", 0.5, 0.25, 2), "Metal2", 0.5, 0.25, 2)


# FILES NO CHECK CAN RUN ON
def broken_cases():
    yield Case("only_metal1").box("Metal1", 0, 0, 1, 1)
    yield Case("only_activ").box("Activ", 0, 0, 1, 1)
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
    for group in (ring_cases(), latchup_cases(), spacing_cases(), broken_cases()):
        for case in group:
            case.write(folder)
    write_garbled(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

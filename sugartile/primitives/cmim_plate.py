import math

from .. import spice
from ..cell import Cell, count, size
from ..errors import DesignError
from ..tiler import Box
from .pair import Pair

# The cmim PCell spaces its TopVia1 cuts 0.84 um apart, more than the TV1_b rule.
PCELL_VIA_SPACE = 0.84


def cmim_specs(kit):
    """cap_cmim capacitance per um2 and per um of perimeter in F, from the kit's F/m2 and F/m figures."""
    area = float(kit.device_params["cmim_caspec"].rstrip("m")) * 1e-3 * 1e-12
    perimeter = float(kit.device_params["cmim_cpspec"].rstrip("p")) * 1e-12 * 1e-6
    return area, perimeter


def plate_capacitance(kit, width, length):
    """cap_cmim capacitance in F of a plate in um."""
    area, perimeter = cmim_specs(kit)
    return area * width * length + perimeter * 2 * (width + length)


def least_side(kit):
    """Least MIM side whose two TopVia1 cuts give TopMetal1 its least width."""
    cut, enclosure, over = kit.rule("TV1_a"), kit.rule("Mim_d"), kit.rule("TV1_d")
    cuts = max(1, math.ceil((kit.rule("TM1_a") - 2 * over + PCELL_VIA_SPACE) / (cut + PCELL_VIA_SPACE)))
    return max(kit.rule("Mim_a"), 2 * enclosure + cuts * cut + (cuts - 1) * PCELL_VIA_SPACE)


class Plates:
    """Equal cap_cmim plates filling an area of Metal5, their tops joined on TopMetal1."""

    def __init__(self, kit, width, height, columns, rows):
        self.kit = kit
        self.width, self.height = width, height
        self.columns, self.rows = columns, rows
        edge, gap = kit.rule("Mim_c"), kit.rule("Mim_b")
        self.gap = gap
        self.plate_width = math.floor((width - 2 * edge - (columns - 1) * gap) / columns * 100 + 1e-6) / 100
        self.plate_length = math.floor((height - 2 * edge - (rows - 1) * gap) / rows * 100 + 1e-6) / 100
        least = least_side(kit)
        if min(self.plate_width, self.plate_length) < least - 1e-9:
            raise DesignError(f"plates of {self.plate_width:g} x {self.plate_length:g} um are under the least "
                              f"side of {least:g} um: give a larger area or fewer plates")
        if self.plate_width * self.plate_length > kit.rule("Mim_g") + 1e-9:
            raise DesignError(f"a plate of {self.plate_width:g} x {self.plate_length:g} um is over the kit's "
                              f"{kit.rule('Mim_g'):g} um2: use more plates")
        most = float(kit.device_params["cmim_maxC"].rstrip("p")) * 1e-12
        if plate_capacitance(kit, self.plate_width, self.plate_length) > most:
            raise DesignError(f"a plate of {self.plate_width:g} x {self.plate_length:g} um is over the kit's "
                              f"{most * 1e12:g} pF: use more plates")

    def add_to(self, subckt, top="TOP", bottom="BOT"):
        for index in range(self.columns * self.rows):
            subckt.cmim(f"C{index + 1}", top, bottom, self.plate_width, self.plate_length)

    def capacitance(self):
        return self.columns * self.rows * plate_capacitance(self.kit, self.plate_width, self.plate_length)

    def draw(self, tiler, left, bottom):
        """Draws the plates with the area's lower left corner at (left, bottom), in nm."""
        kit = tiler.kit
        edge, gap = kit.nm("Mim_c"), kit.nm("Mim_b")
        width, length = round(self.plate_width * 1000), round(self.plate_length * 1000)
        used_x = self.columns * width + (self.columns - 1) * gap
        used_y = self.rows * length + (self.rows - 1) * gap
        area = Box(left, bottom, left + round(self.width * 1000), bottom + round(self.height * 1000))
        start_x = left + edge + (area.width - 2 * edge - used_x) // 2 // 5 * 5
        start_y = bottom + edge + (area.height - 2 * edge - used_y) // 2 // 5 * 5
        cell = tiler.device("cmim", w=self.plate_width, l=self.plate_length)
        tops = tiler.shapes(cell, "TopMetal1")
        if len(tops) != 1:
            raise DesignError(f"cmim PCell gave {len(tops)} TopMetal1 shapes")
        top = tops[0]
        plates = {}
        for column in range(self.columns):
            for row in range(self.rows):
                x = start_x + column * (width + gap)
                y = start_y + row * (length + gap)
                tiler.place(cell, x, y)
                plates[column, row] = top.moved(x, y)
        tiler.rect("Metal5", area)

        # TOP PLATES JOINED
        for (column, row), plate in plates.items():
            if (column + 1, row) in plates:
                tiler.rect("TopMetal1", Box(plate.right, plate.bottom, plates[column + 1, row].left, plate.top))
            if (column, row + 1) in plates:
                tiler.rect("TopMetal1", Box(plate.left, plate.top, plate.right, plates[column, row + 1].bottom))
        self.area = area
        self.tops = plates
        return self


def plate_grid(params, kit):
    columns = count(params.get("columns", 1), "plate columns")
    rows = count(params.get("rows", 1), "plate rows")
    return columns, rows


class CmimPlate(Cell):
    """One or more equal cap_cmim plates on Metal5 and TopMetal1 filling an area, free below Metal5."""

    kind = "cmim_plate"
    ports = ("TOP", "BOT")

    def check(self):
        unknown = set(self.params) - {"width", "height", "columns", "rows"}
        if unknown:
            raise DesignError(f"cmim_plate takes width, height, columns and rows, not {sorted(unknown)}")
        width = size(self.params.get("width"), "area width")
        height = size(self.params.get("height"), "area height")
        columns, rows = plate_grid(self.params, self.kit)
        self.plates = Plates(self.kit, width, height, columns, rows)

    def subckts(self):
        top = spice.Subckt(self.name, self.ports)
        self.plates.add_to(top)
        return [top]

    def draw(self, tiler):
        plates = self.plates.draw(tiler, 0, 0)
        tiler.pin("BOT", "Metal5", plates.area)
        tiler.pin("TOP", "TopMetal1", plates.tops[0, 0])


class CmimOverPair(Cell):
    """A pair with its guard ring centred under cap_cmim plates, to show devices working under MIM.

    The plate area is a parameter, so the netlist needs no layout, and the tiler refuses an
    area that the pair does not fit under.
    """

    kind = "cmim_over_pair"

    def check(self):
        unknown = set(self.params) - {"pair", "width", "height", "columns", "rows"}
        if unknown:
            raise DesignError(f"cmim_over_pair takes pair, width, height, columns and rows, not {sorted(unknown)}")
        if not isinstance(self.params.get("pair"), dict):
            raise DesignError("cmim_over_pair needs the pair's parameters as a dict")
        self.pair = Pair(f"{self.name}_pair", kit=self.kit_name, **self.params["pair"])
        width = size(self.params.get("width"), "area width")
        height = size(self.params.get("height"), "area height")
        columns, rows = plate_grid(self.params, self.kit)
        self.plates = Plates(self.kit, width, height, columns, rows)
        self.ports = (*self.pair.ports, "TOP", "BOT")

    def subckts(self):
        top = spice.Subckt(self.name, self.ports)
        pair = self.pair.subckts()[0]
        top.lines += pair.lines
        top.lvs_devices += pair.lvs_devices
        self.plates.add_to(top)
        return [top]

    def rows(self):
        return self.pair.rows()

    def draw(self, tiler):
        self.pair.draw(tiler)
        box = tiler.top.bbox()
        width, height = round(self.plates.width * 1000), round(self.plates.height * 1000)
        if box.width() > width or box.height() > height:
            raise DesignError(f"the pair ({box.width() / 1000:g} x {box.height() / 1000:g} um) does not fit "
                              f"under {self.plates.width:g} x {self.plates.height:g} um of plates")
        left = (box.left + (box.width() - width) // 2) // 5 * 5
        bottom = (box.bottom + (box.height() - height) // 2) // 5 * 5
        plates = self.plates.draw(tiler, left, bottom)
        tiler.pin("BOT", "Metal5", plates.area)
        tiler.pin("TOP", "TopMetal1", plates.tops[0, 0])

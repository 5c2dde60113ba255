from ..errors import DesignError
from ..primitives.block import DeviceBlock
from ..tiler import Box, snap_up

# Bus order, outward from the rings. Each hold node and the membrane lie between quiet rails, and
# the two switching nets go outermost.
UPPER = ("refractory", "VSS", "adaptation", "VREST", "IIN", "VDD", "fire_n", "SPIKE")
LOWER = ("refractory", "VRFR", "adaptation", "VADP", "IIN", "VBLEAK", "fire_n", "SPIKE")
# Ports labelled on a bus; VSS and VDD are labelled on their rings.
BUS_PORTS = ("VREST", "VBLEAK", "VRFR", "VADP", "IIN", "SPIKE")


# PLATES
class PlateRules:
    """The rule values in nm that the plate row uses."""

    def __init__(self, kit):
        self.wide_space = kit.nm("Mn_e")
        self.sheet_space = kit.nm("Mn_f")
        self.metal_space = kit.nm("Mn_b")
        self.mim_space = kit.nm("Mim_b")
        self.mim_margin = kit.nm("Mim_c")
        self.top_via = kit.nm("TV1_a")
        self.top_via_m5 = kit.nm("TV1_c")
        self.top_via_tm1 = kit.nm("TV1_d")
        self.top_metal = kit.nm("TM1_a")
        self.top_space = kit.nm("TM1_b")
        # How far a via's pad reaches along a line past the via's centre.
        self.reach = kit.nm("Vn_a") // 2 + kit.nm("Mn_c1")


class PlateRow:
    """The plates in one row, their bottoms level, their Metal5 sheets (one per run of plates with the same bottom net),
    and a Metal5 island with a TopVia1 below the row for each top net. Coordinates are relative to the
    lower left corner of the row's bounding box until placed."""

    def __init__(self, kit, plates):
        self.rules = r = PlateRules(kit)
        self.plates = []

        # Below the MIM: the sheet's margin, a Metal5 space, the island, and the TopMetal1 over the island's via.
        self.island = r.top_via + 2 * r.top_via_m5
        self.mim_bottom = r.mim_margin + r.wide_space + self.island + (r.top_via_tm1 - r.top_via_m5)
        x = r.mim_margin
        previous = None
        for name, top, bottom, width, length in plates:
            w, l = round(width * 1000), round(length * 1000)
            if previous is not None:
                x += self.gap(previous, (top, bottom))
            self.plates.append(dict(name=name, top=top, bottom=bottom, width=width, length=length,
                                    box=Box(x, self.mim_bottom, x + w, self.mim_bottom + l)))
            x += w
            previous = (top, bottom)
        self.width = x + r.mim_margin
        self.height = max(plate["box"].top for plate in self.plates) + r.mim_margin

    def gap(self, left, right):
        r = self.rules
        if left[1] != right[1]:
            return 2 * r.mim_margin + r.sheet_space
        if left[0] != right[0]:
            # The PCell keeps TopMetal1 80 nm inside the MIM's sides.
            return max(r.mim_space, r.top_space - 2 * 80)
        return r.mim_space

    def draw(self, tiler, ox, oy):
        r = self.rules
        for plate in self.plates:
            plate["box"] = plate["box"].moved(ox, oy)
            cell = tiler.device("cmim", w=plate["width"], l=plate["length"])
            metal = tiler.shapes(cell, "TopMetal1")
            mim = tiler.shapes(cell, "MIM")
            if len(metal) != 1 or len(mim) != 1:
                raise DesignError(f"cmim PCell for {plate['name']} gave {len(metal)} TopMetal1 and {len(mim)} MIM shapes")
            dx, dy = plate["box"].left - mim[0].left, plate["box"].bottom - mim[0].bottom
            tiler.place(cell, dx, dy)
            plate["top_metal"] = metal[0].moved(dx, dy)
        self.mim_bottom += oy

        # SHEETS, one per run of plates on one bottom net
        self.sheets = []
        run = []
        for plate in self.plates + [None]:
            if run and (plate is None or plate["bottom"] != run[-1]["bottom"]):
                box = Box(run[0]["box"].left, run[0]["box"].bottom, run[-1]["box"].right,
                          max(plate["box"].top for plate in run))
                sheet = tiler.rect("Metal5", box.grown(r.mim_margin))
                self.sheets.append((run[-1]["bottom"], sheet))
                run = []
            if plate is not None:
                run.append(plate)

        # TOPS of one net joined on TopMetal1
        for left, right in zip(self.plates, self.plates[1:]):
            if left["top"] == right["top"]:
                a, b = left["top_metal"], right["top_metal"]
                tiler.rect("TopMetal1", Box(a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top)))

        # ISLANDS: each run of plates joined on TopMetal1 comes down through a Metal5 island below its last plate
        self.islands = []
        for index, plate in enumerate(self.plates):
            if index + 1 < len(self.plates) and self.plates[index + 1]["top"] == plate["top"]:
                continue
            box = plate["box"]
            if box.width < r.top_metal:
                raise DesignError(f"plate {plate['name']} is narrower than a TopMetal1 line")
            x = box.centre_x // 10 * 10
            island_top = self.mim_bottom - r.mim_margin - r.wide_space
            island = tiler.rect("Metal5", Box(x - self.island // 2, island_top - self.island,
                                              x + self.island // 2, island_top))
            y = island.centre_y
            half = r.top_via // 2
            tiler.rect("TopVia1", Box(x - half, y - half, x + half, y + half))
            reach = half + r.top_via_tm1
            tab = r.top_metal // 2
            tiler.rect("TopMetal1", Box(x - tab, y - reach, x + tab, plate["top_metal"].bottom + tab))
            self.islands.append((plate["top"], x, y))
        self.box = Box(ox, oy, ox + self.width, oy + self.height)
        return self

    def band(self, sheet, x_wanted):
        """A point for a Via4 in a sheet's margin below the plates, near x_wanted."""
        edge = self.rules.reach + self.rules.metal_space
        x = min(max(x_wanted, sheet.left + edge), sheet.right - edge)
        return x, self.mim_bottom - self.rules.mim_margin // 2


def draw_lif(cell, tiler):
    """The neuron's devices as one block, the plate row drawn over it, and the plate nets dropped on
    Metal4 from their buses to the plates."""
    block = DeviceBlock(tiler, cell.layout_devices(), UPPER, LOWER)
    rules, region = block.rules, block.region

    # PLATES: the row is placed so that the block sits inside it, at its right end and above its islands.
    row = PlateRow(tiler.kit, cell.plates)
    last = row.plates[-1]["box"]
    ox = snap_up(region.right - last.right + 2 * rules.pitch, 10)
    oy = snap_up(region.bottom - row.mim_bottom - 500, 10)
    if region.left < ox or region.top > oy + row.height or region.right > ox + row.width:
        raise DesignError(f"the devices and buses ({region.width / 1000:g} x {region.height / 1000:g} um) "
                          f"do not fit under the plates ({row.width / 1000:g} x {row.height / 1000:g} um)")
    row.draw(tiler, ox, oy)

    # Drops on Metal4 from each plate net's bus to its plate.
    for net, x, y in row.islands:
        block.drop(net, x, y)
    for net, sheet in row.sheets:
        wanted = sheet.right - 2 * rules.pitch if net != "SPIKE" else sheet.left + 2 * rules.pitch
        block.drop(net, *row.band(sheet, wanted))
    buses = block.finish()
    for net in BUS_PORTS:
        tiler.pin(net, "Metal3", buses[net])

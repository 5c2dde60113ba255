from . import pcells
from .errors import DesignError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")


def _db():
    try:
        import pya
    except ImportError:
        import klayout.db as pya
    return pya


class Box:
    """A rectangle in nm."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = int(left), int(bottom), int(right), int(top)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre_x(self):
        return (self.left + self.right) // 2

    @property
    def centre_y(self):
        return (self.bottom + self.top) // 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def __repr__(self):
        return f"Box({self.left}, {self.bottom}, {self.right}, {self.top})"


def snap(value, grid=5):
    return int(round(value / grid)) * grid


def snap_up(value, grid=5):
    return -((-int(value)) // grid) * grid


class Tiler:
    """Places the kit's PCells in one top cell and draws the wiring between them, in nm."""

    def __init__(self, kit, name):
        pya = _db()
        self.pya = pya
        self.kit = kit
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pins = {}
        # Each substrate or well tie drawn: its model, pin and drawn shape, for the LVS view.
        self.ties = []

    # LAYERS
    def layer(self, name, purpose="drawing"):
        number, datatype = self.kit.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def rect(self, name, box, purpose="drawing"):
        if box.width <= 0 or box.height <= 0:
            raise DesignError(f"empty {name} rectangle {box}")
        self.top.shapes(self.layer(name, purpose)).insert(self.pya.Box(box.left, box.bottom, box.right, box.top))
        return box

    # PCELLS
    def device(self, name, **params):
        return pcells.device(self.layout, name, **params)

    def place(self, cell, x, y):
        self.top.insert(self.pya.CellInstArray(cell.cell_index(), self.pya.Trans(int(x), int(y))))

    def shapes(self, cell, name, purpose="drawing", dx=0, dy=0):
        """The rectangles of one layer of a placed PCell, sorted left to right."""
        region = self.pya.Region(cell.begin_shapes_rec(self.layer(name, purpose))).merged()
        boxes = [Box(p.bbox().left + dx, p.bbox().bottom + dy, p.bbox().right + dx, p.bbox().top + dy)
                 for p in region.each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def extent(self, layers=("Activ", "GatPoly", "Metal1", "Metal2", "Metal3"), within=None, empty=False):
        """Bounding box of the named layers over the whole cell, or over what lies within a box.
        Where nothing is drawn that is an error, or None if empty is allowed."""
        region = self.pya.Region()
        for name in layers:
            region += self.pya.Region(self.top.begin_shapes_rec(self.layer(name)))
        if within is not None:
            region &= self.pya.Region(self.pya.Box(within.left, within.bottom, within.right, within.top))
        box = region.bbox()
        if box.empty():
            if empty:
                return None
            raise DesignError("nothing drawn yet")
        return Box(box.left, box.bottom, box.right, box.top)

    # WIRING
    def via(self, level, x, y, horizontal_below=False, horizontal_above=True):
        """One via between Metal(level) and Metal(level+1), centred at (x, y), with both landing pads."""
        size = self.kit.nm("V1_a") if level == 1 else self.kit.nm("Vn_a")
        below_side = self.kit.nm("V1_c") if level == 1 else self.kit.nm("Vn_c")
        below_end = self.kit.nm("V1_c1") if level == 1 else self.kit.nm("Vn_c1")
        above_side = self.kit.nm("Mn_c")
        above_end = self.kit.nm("Mn_c1")
        half = size // 2
        cut = Box(x - half, y - half, x - half + size, y - half + size)
        self.rect(VIAS[level - 1], cut)
        self.rect(METALS[level - 1], self._pad(cut, below_side, below_end, horizontal_below, METALS[level - 1]))
        self.rect(METALS[level], self._pad(cut, above_side, above_end, horizontal_above, METALS[level]))
        return cut

    def _pad(self, cut, side, end, horizontal, metal):
        minimum = self.kit.nm("M1_a") if metal == "Metal1" else self.kit.nm("Mn_a")
        if horizontal:
            pad = cut.grown(end, side)
        else:
            pad = cut.grown(side, end)
        grow_x = max(0, (minimum - pad.width + 1) // 2)
        grow_y = max(0, (minimum - pad.height + 1) // 2)
        return pad.grown(snap_up(grow_x), snap_up(grow_y))

    def contact(self, x, y, on="GatPoly"):
        """One contact from poly to Metal1, centred at (x, y), with its poly and Metal1 pads."""
        size = self.kit.nm("Cnt_a")
        half = size // 2
        cut = Box(x - half, y - half, x - half + size, y - half + size)
        self.rect("Cont", cut)
        poly = cut.grown(self.kit.nm("Cnt_d"))
        if on == "GatPoly":
            self.rect("GatPoly", poly)
        self.rect("Metal1", cut.grown(self.kit.nm("M1_c1"), 0))
        return poly

    # PORTS
    def pin(self, name, metal, box):
        """A port, labelled on its metal in the top cell."""
        self.rect(metal, box, "pin")
        number, datatype = self.kit.layer(metal, "text")
        text = self.pya.Text(name, self.pya.Trans(box.centre_x, box.centre_y))
        self.top.shapes(self.layout.layer(number, datatype)).insert(text)
        self.pins.setdefault(name, []).append((metal, box))

    def tie(self, model, pin, shape, **sizes):
        """Records one tie for the LVS view: a ring (inner width and height, thickness) or a strap
        (length and thickness), in nm."""
        self.ties.append(dict(model=model, pin=pin, shape=shape, **{key: int(value) for key, value in sizes.items()}))

    def write(self, path):
        self.layout.write(path)

from .. import spice
from ..cell import Cell, count, size
from ..errors import DesignError
from ..tiler import Box, snap_up
from .row import Row, arrange, strip_nets

TAPS = {"nmos": "ptap1", "pmos": "ntap1"}
# Magic reads a parasitic pnpMPA where the p+ devices' pSD comes within 50 nm of the n+ ring
# (clean from 70 nm in our runs), so the pSD keeps 100 nm from it.
PMOS_PSD_ROOM = 100


def tap_offset(length, kit):
    """Distance from a tap PCell's end to its first contact, as the PCell's contact array places it."""
    cut = kit.nm("Cnt_a")
    space = kit.nm("Cnt_b")
    over = kit.nm("Cnt_c")
    count = (length - 2 * over + space) // (cut + space)
    used = count * (cut + space) - space + 2 * over
    return over + ((length - used) // 2) // 5 * 5


def tap_width(flavour, kit):
    """Least width of a ring side: the PCell's least size, and 1 um for ntap1 whose nBuLay must be 1 um wide."""
    least = round(kit.device_limit(f"{TAPS[flavour]}_minLW") * 1000)
    if flavour == "pmos":
        least = max(least, kit.nm("NBL_a"))
    return least


def side_length(wanted, thickness, kit):
    """The least ring side length, not under wanted, whose end contacts keep their spacing to the corner's."""
    corner = tap_offset(thickness, kit)
    length = snap_up(wanted, 10)
    while corner + tap_offset(length, kit) < kit.nm("Cnt_b"):
        length += 10
    return length


class Ring:
    """A closed ring of tap PCells around an inner box, with Metal1 over the whole ring."""

    def __init__(self, tiler, flavour, inner):
        kit = tiler.kit
        self.tiler = tiler
        self.flavour = flavour
        self.thickness = tap_width(flavour, kit)
        inner = Box(inner.left // 5 * 5, inner.bottom // 5 * 5, snap_up(inner.right), snap_up(inner.top))
        width = side_length(inner.width, self.thickness, kit)
        height = side_length(inner.height, self.thickness, kit)
        left = inner.left - (width - inner.width) // 2 // 5 * 5
        bottom = inner.bottom - (height - inner.height) // 2 // 5 * 5
        self.inner = Box(left, bottom, left + width, bottom + height)
        self.outer = self.inner.grown(self.thickness)

    def metal_inset(self):
        return metal_inset(self.thickness, self.tiler.kit)

    def draw(self, label=None):
        tiler, inner, outer, t = self.tiler, self.inner, self.outer, self.thickness
        tap = TAPS[self.flavour]
        sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 Box(outer.left, inner.top, outer.right, outer.top),
                 Box(outer.left, inner.bottom, inner.left, inner.top),
                 Box(inner.right, inner.bottom, outer.right, inner.top)]
        for side in sides:
            cell = tiler.device(tap, w=side.width / 1000, l=side.height / 1000)
            active = tiler.shapes(cell, "Activ")
            if len(active) != 1 or active[0].width != side.width or active[0].height != side.height:
                raise DesignError(f"{tap} PCell did not draw {side.width} x {side.height} nm")
            tiler.place(cell, side.left, side.bottom)
        # Metal1 stops at the inner contacts, which leaves the devices more room under the wide-line rule.
        inset = self.metal_inset()
        for side in (Box(outer.left, outer.bottom, outer.right, inner.bottom - inset),
                     Box(outer.left, inner.top + inset, outer.right, outer.top),
                     Box(outer.left, outer.bottom, inner.left - inset, outer.top),
                     Box(inner.right + inset, outer.bottom, outer.right, outer.top)):
            tiler.rect("Metal1", side)
        if self.flavour == "pmos":
            tiler.rect("NWell", outer.grown(tiler.kit.nm("NW_e")))
        if not label:
            raise DesignError("a ring needs the label of its pin")
        tiler.pin(label, "Metal1", Box(outer.left, outer.bottom, outer.right, inner.bottom - inset))
        tiler.tie(tap, label, "ring", width=inner.width, height=inner.height, thickness=t)
        return self


def metal_inset(thickness, kit):
    """How far the ring's Metal1 stays back from its inner edge: the tap PCell's own Metal1 ends M1_c1 past its contacts."""
    return tap_offset(thickness, kit) - kit.nm("M1_c1")


def ring_clearance(kit, flavour):
    """Least room, layer by layer, from what the ring guards to the ring's inner edge."""
    metal = kit.nm("M1_e") - metal_inset(tap_width(flavour, kit), kit)
    room = {"Activ": kit.nm("Act_b"), "GatPoly": kit.nm("Gat_d"), "Cont": kit.nm("Cnt_e"), "Metal1": metal}
    if flavour == "pmos":
        room["pSD"] = PMOS_PSD_ROOM
    return room


def enclose(tiler, flavour, label, least=None, within=None, extra=0):
    """Puts a body ring around everything drawn so far (or what of it lies within a box), at least
    as large as least and extra nm clear of its own clearances, and labels it.

    Metal2 and Metal3 may run over the ring, so only the layers that meet it set its size.
    """
    inner = None
    for layer, room in ring_clearance(tiler.kit, flavour).items():
        box = tiler.extent([layer], within, empty=True)
        if box is None:
            continue
        box = box.grown(room + extra)
        inner = box if inner is None else inner.union(box)
    if inner is None:
        raise DesignError("nothing to enclose in a ring")
    if least is not None:
        inner = inner.union(Box(inner.centre_x - least.width // 2, inner.centre_y - least.height // 2,
                                inner.centre_x + least.width // 2, inner.centre_y + least.height // 2))
    return Ring(tiler, flavour, inner).draw(label=label)


def lone_device(cell, spec, what):
    """Width, length and fingers of the one device that a ring or strap cell holds."""
    if not isinstance(spec, dict) or set(spec) - {"w", "l", "fingers"}:
        raise DesignError(f"{what} must give w, l and fingers of one device, not {spec!r}")
    fingers = count(spec.get("fingers", 2), f"fingers of the {what} device", even=True, least=2)
    width, length = cell.mos_size(cell.flavour, spec.get("w"), spec.get("l"), fingers)
    return width, length, fingers


def draw_lone_device(tiler, flavour, width, length, fingers):
    """Draws that device as one row at the origin, with its D, G and S labelled."""
    sequence = arrange({"M": fingers // 2})
    row = Row(tiler, flavour, width / fingers, length, sequence, {"M": "G"},
              strip_nets(sequence, "S", {"M": "D"}), top_gates=["G"]).draw(0, 0, ["S", "D"])
    tiler.pin("G", "Metal1", row.gate_buses["G"])
    for net in ("D", "S"):
        tiler.pin(net, "Metal3", row.buses[net])
    return row


class GuardRing(Cell):
    """A closed substrate (nmos) or well (pmos) tie ring, around one guarded device when one is given."""

    kind = "guard_ring"

    def check(self):
        params = self.params
        unknown = set(params) - {"flavour", "width", "height", "guarded"}
        if unknown:
            raise DesignError(f"guard_ring takes flavour, width, height and guarded, not {sorted(unknown)}")
        if params.get("flavour") not in TAPS:
            raise DesignError(f"guard_ring flavour must be nmos or pmos, not {params.get('flavour')!r}")
        self.flavour = params["flavour"]
        self.width = size(params.get("width"), "inner width")
        self.height = size(params.get("height"), "inner height")
        least = tap_width(self.flavour, self.kit) / 1000
        if self.flavour == "pmos":
            # The nBuLay of the n+ ring leaves a hole of the inner size less twice its enclosure.
            least = self.kit.rule("NBL_b") + 2 * self.kit.rule("NW_e")
        for value, what in ((self.width, "inner width"), (self.height, "inner height")):
            if value < least - 1e-9:
                raise DesignError(f"guard_ring {what} {value:g} um is under {least:g} um")
        self.guarded = params.get("guarded")
        self.ports = ("RING",)
        if self.guarded is not None:
            self.device = lone_device(self, self.guarded, "guarded")
            self.ports = ("D", "G", "S", "RING")

    def subckts(self):
        top = spice.Subckt(self.name, self.ports)
        if self.guarded is not None:
            top.mos("M1", self.flavour, "D", "G", "S", "RING", *self.device)
        return [top]

    def rows(self):
        if self.guarded is None:
            return []
        width, length, fingers = self.device
        return [(self.flavour, width / fingers, length, "S", "RING")]

    def draw(self, tiler):
        least = Box(0, 0, round(self.width * 1000), round(self.height * 1000))
        if self.guarded is None:
            Ring(tiler, self.flavour, least).draw(label="RING")
            return
        draw_lone_device(tiler, self.flavour, *self.device)
        enclose(tiler, self.flavour, "RING", least)

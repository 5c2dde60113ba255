from .. import spice
from ..cell import Cell, size
from ..errors import DesignError
from ..tiler import Box
from .guard_ring import TAPS, draw_lone_device, lone_device, metal_inset, ring_clearance, tap_width


class StrapRow(Cell):
    """A row of substrate (nmos) or well (pmos) ties under a Metal1 strap, with one served device beside it if given."""

    kind = "strap_row"

    def check(self):
        params = self.params
        unknown = set(params) - {"flavour", "length", "served"}
        if unknown:
            raise DesignError(f"strap_row takes flavour, length and served, not {sorted(unknown)}")
        if params.get("flavour") not in TAPS:
            raise DesignError(f"strap_row flavour must be nmos or pmos, not {params.get('flavour')!r}")
        self.flavour = params["flavour"]
        self.length = size(params.get("length"), "strap length")
        least = tap_width(self.flavour, self.kit) / 1000
        if self.length < least - 1e-9:
            raise DesignError(f"strap length {self.length:g} um is under the tie's least {least:g} um")
        self.served = params.get("served")
        self.ports = ("STRAP",)
        if self.served is not None:
            self.device = lone_device(self, self.served, "served")
            self.ports = ("D", "G", "S", "STRAP")

    def subckts(self):
        top = spice.Subckt(self.name, self.ports)
        if self.served is not None:
            top.mos("M1", self.flavour, "D", "G", "S", "STRAP", *self.device)
        return [top]

    def rows(self):
        if self.served is None:
            return []
        width, length, fingers = self.device
        return [(self.flavour, width / fingers, length, "S", "STRAP")]

    def draw(self, tiler):
        kit = tiler.kit
        thickness = tap_width(self.flavour, kit)
        length = round(self.length * 1000)
        top, left = 0, 0
        if self.served is not None:
            draw_lone_device(tiler, self.flavour, *self.device)
            top = min(tiler.extent([layer]).bottom - room
                      for layer, room in ring_clearance(kit, self.flavour).items())
            content = tiler.extent()
            left = content.left
            length = max(length, content.width)
        strap = Box(left, top - thickness, left + length, top)
        strap = Box(strap.left // 5 * 5, strap.bottom // 5 * 5, (strap.right + 4) // 5 * 5, strap.top // 5 * 5)
        cell = tiler.device(TAPS[self.flavour], w=strap.width / 1000, l=strap.height / 1000)
        tiler.place(cell, strap.left, strap.bottom)
        metal = Box(strap.left, strap.bottom, strap.right, strap.top - metal_inset(thickness, kit))
        tiler.rect("Metal1", metal)
        if self.flavour == "pmos":
            tiler.rect("NWell", tiler.extent(["Activ"]).grown(kit.nm("NW_e")).union(
                tiler.extent(["Activ"]).grown(kit.nm("NW_c"))))
        tiler.pin("STRAP", "Metal1", metal)
        tiler.tie(TAPS[self.flavour], "STRAP", "strap", length=strap.width, thickness=strap.height)

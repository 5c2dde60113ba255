from .. import spice
from ..cell import Cell, count
from ..errors import DesignError
from .guard_ring import enclose
from .row import Row, arrange, strip_nets


class Pair(Cell):
    """Two matched devices on one diffusion with a dummy finger at each end.

    Fingers go in pairs that share a drain, so both ends of the row are source. From four
    fingers each the pairs are placed about a common centre (A A B B B B A A); with two
    fingers each the row is A A B B.
    """

    kind = "pair"
    ports = ("DA", "DB", "GA", "GB", "S", "B")

    def check(self):
        params = self.params
        unknown = set(params) - {"flavour", "w", "l", "fingers"}
        if unknown:
            raise DesignError(f"pair takes flavour, w, l and fingers, not {sorted(unknown)}")
        self.fingers = count(params.get("fingers"), "fingers per device", even=True, least=2)
        self.w, self.l = self.mos_size(params.get("flavour"), params.get("w"), params.get("l"), self.fingers)
        self.flavour = params["flavour"]

    def subckts(self):
        top = spice.Subckt(self.name, self.ports)
        for device, drain, gate in (("A", "DA", "GA"), ("B", "DB", "GB")):
            top.mos(f"M{device}", self.flavour, drain, gate, "S", "B", self.w, self.l, self.fingers)
        return [top]

    def rows(self):
        return [(self.flavour, self.w / self.fingers, self.l, "S", "B")]

    def draw(self, tiler):
        sequence = arrange({"A": self.fingers // 2, "B": self.fingers // 2})
        nets = strip_nets(sequence, "S", {"A": "DA", "B": "DB"})
        row = Row(tiler, self.flavour, self.w / self.fingers, self.l, sequence,
                  {"A": "GA", "B": "GB"}, nets, top_gates=["GA"]).draw(0, 0, ["S", "DA", "DB"])
        for net in ("DA", "DB", "S"):
            tiler.pin(net, "Metal3", row.buses[net])
        for net in ("GA", "GB"):
            tiler.pin(net, "Metal1", row.gate_buses[net])
        enclose(tiler, self.flavour, "B")

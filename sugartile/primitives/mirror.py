from .. import spice
from ..cell import Cell, count
from ..errors import DesignError
from .guard_ring import enclose
from .row import Row, arrange, strip_nets


class Mirror(Cell):
    """A diode-connected reference and outputs of integer ratio, interdigitated on one diffusion."""

    kind = "mirror"

    def check(self):
        params = self.params
        unknown = set(params) - {"flavour", "w", "l", "fingers", "ratios"}
        if unknown:
            raise DesignError(f"mirror takes flavour, w, l, fingers and ratios, not {sorted(unknown)}")
        self.fingers = count(params.get("fingers"), "fingers of the reference", even=True, least=2)
        self.w, self.l = self.mos_size(params.get("flavour"), params.get("w"), params.get("l"), self.fingers)
        self.flavour = params["flavour"]
        ratios = params.get("ratios", [1])
        if not isinstance(ratios, (list, tuple)) or not ratios:
            raise DesignError(f"ratios must be a list of whole numbers, not {ratios!r}")
        self.ratios = [count(ratio, "output ratio") for ratio in ratios]
        self.outputs = ["OUT"] + [f"OUT{index}" for index in range(2, len(self.ratios) + 1)]
        self.ports = ("IREF", *self.outputs, "S", "B")

    def subckts(self):
        top = spice.Subckt(self.name, self.ports)
        top.mos("MREF", self.flavour, "IREF", "IREF", "S", "B", self.w, self.l, self.fingers)
        for index, (output, ratio) in enumerate(zip(self.outputs, self.ratios)):
            top.mos(f"MOUT{index + 1}", self.flavour, output, "IREF", "S", "B",
                    self.w * ratio, self.l, self.fingers * ratio)
        return [top]

    def rows(self):
        return [(self.flavour, self.w / self.fingers, self.l, "S", "B")]

    def draw(self, tiler):
        units = {"REF": self.fingers // 2}
        drains = {"REF": "IREF"}
        for output, ratio in zip(self.outputs, self.ratios):
            units[output] = self.fingers * ratio // 2
            drains[output] = output
        sequence = arrange(units)
        nets = strip_nets(sequence, "S", drains)
        gates = {device: "IREF" for device in units}
        row = Row(tiler, self.flavour, self.w / self.fingers, self.l, sequence, gates, nets,
                  top_gates=["IREF"], diode="IREF").draw(0, 0, ["S", *self.outputs])
        tiler.pin("IREF", "Metal1", row.gate_buses["IREF"])
        for net in ("S", *self.outputs):
            tiler.pin(net, "Metal3", row.buses[net])
        enclose(tiler, self.flavour, "B")

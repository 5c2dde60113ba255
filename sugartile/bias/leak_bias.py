import os

from .. import spice
from ..cell import Cell, count, read_json
from ..errors import DesignError
from ..primitives.block import DeviceBlock

PARAMETERS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "leak_bias.json")
PORTS = ("VDD", "VSS", "VREST", "VBLEAK", "VRFR", "VADP")


class LeakBias(Cell):
    """The neuron's bias cell: a self-biased reference and the rails VREST, VBLEAK, VRFR and VADP,
    from VDD and VSS alone. Its devices, their nets and the bus order come from a parameters file."""

    kind = "leak_bias"
    ports = PORTS

    def check(self):
        unknown = set(self.params) - {"parameters"}
        if unknown:
            raise DesignError(f"leak_bias takes a parameters file, not {sorted(unknown)}")
        path = self.params.get("parameters", PARAMETERS)
        values = read_json(path, "bias cell parameters")
        if not isinstance(values, dict) or set(values) - {"about", "devices", "upper", "lower"}:
            raise DesignError(f"{path} must hold devices, upper and lower (and about)")
        devices = values.get("devices")
        if not isinstance(devices, dict) or not devices:
            raise DesignError("the bias cell's parameters list no devices")
        self.devices = []
        nets = set()
        for name, spec in devices.items():
            if not isinstance(spec, dict) or set(spec) != {"flavour", "w", "l", "ng", "d", "g", "s", "b"}:
                raise DesignError(f"device {name} needs flavour, w, l, ng, d, g, s and b")
            fingers = count(spec["ng"], f"{name} fingers")
            if fingers != 1:
                raise DesignError(f"the bias cell draws single-finger devices, and {name} has {fingers}")
            width, length = self.mos_size(spec["flavour"], spec["w"], spec["l"], fingers)
            terminals = tuple(spec[key] for key in "dgsb")
            if not all(isinstance(net, str) and net.replace("_", "").isalnum() for net in terminals):
                raise DesignError(f"device {name} has a net that is not a name: {terminals}")
            body = {"nmos": "VSS", "pmos": "VDD"}[spec["flavour"]]
            if terminals[3] != body:
                raise DesignError(f"device {name} must have its bulk on {body}, not {terminals[3]}")
            self.devices.append((name, spec["flavour"], width, length, terminals))
            nets.update(terminals)
        missing = set(PORTS) - nets
        if missing:
            raise DesignError(f"no device reaches the ports {sorted(missing)}")
        self.upper = values.get("upper", [])
        self.lower = values.get("lower", [])
        for order, what in ((self.upper, "upper"), (self.lower, "lower")):
            if not isinstance(order, list) or len(set(order)) != len(order):
                raise DesignError(f"{what} must list each bus net once")

    def subckts(self):
        top = spice.Subckt(self.name, self.ports)
        for name, flavour, width, length, (drain, gate, source, body) in self.devices:
            top.mos(name, flavour, drain, gate, source, body, width, length)
        return [top]

    def draw(self, tiler):
        # Nets the parameters leave out of the bus order go outermost, in name order.
        strips = {net for *_, (drain, _, source, _) in self.devices for net in (drain, source)} | {"VSS", "VDD"}
        gates = {gate for *_, (_, gate, _, _) in self.devices}
        upper = self.upper + sorted(strips - set(self.upper))
        lower = self.lower + sorted(gates - set(self.lower))
        block = DeviceBlock(tiler, self.devices, upper, lower)
        buses = block.finish()
        for net in ("VREST", "VBLEAK", "VRFR", "VADP"):
            if net not in buses:
                raise DesignError(f"port {net} has no bus to be labelled on")
            tiler.pin(net, "Metal3", buses[net])

import math
import os

from .. import spice
from ..cell import Cell, count, read_json, size
from ..errors import DesignError
from ..primitives.cmim_plate import cmim_specs, least_side, plate_capacitance
from .floorplan import draw_lif

PARAMETERS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "lif.json")

# CONNECTIONS
# Every NMOS that touches the membrane or the first inverter returns to VREST, so that its gate
# sits below its source when it is off. The hold nodes are charged by PMOS devices whose source is
# SPIKE and whose gate is fire_n: they conduct only once the second inverter has switched, and at
# rest their gate sits 1.2 V above both terminals. The adaptation node discharges through a PMOS
# to VSS, whose current falls by e for every few tens of millivolts that the node falls.
TOPOLOGY = {
    "leak": ("IIN", "VBLEAK", "VREST", "VSS"),
    "inv1_n": ("fire_n", "IIN", "VREST", "VSS"),
    "inv1_p": ("fire_n", "IIN", "VDD", "VDD"),
    "inv2_n": ("SPIKE", "fire_n", "VSS", "VSS"),
    "inv2_p": ("SPIKE", "fire_n", "VDD", "VDD"),
    "reset": ("IIN", "refractory", "VREST", "VSS"),
    "rfr_charge": ("refractory", "fire_n", "SPIKE", "VDD"),
    "rfr_discharge": ("refractory", "VRFR", "VSS", "VSS"),
    "adp_pump": ("adaptation", "fire_n", "SPIKE", "VDD"),
    "adp_leak": ("VSS", "VADP", "adaptation", "VDD"),
    "adp_sink": ("IIN", "adaptation", "VREST", "VSS"),
}
BODY_FLAVOUR = {"VSS": "nmos", "VDD": "pmos"}
PORTS = ("VDD", "VSS", "VREST", "VBLEAK", "VRFR", "VADP", "IIN", "SPIKE")
# Hold plates (at most 3 pF in all, design review DR-13) go from an inner node to VSS.
HOLD_NODES = ("refractory", "adaptation")
HOLD_MOST_PF = 3.0


def read_parameters(path=PARAMETERS):
    """The neuron's shared parameters, from its JSON file."""
    values = read_json(path, "neuron parameters")
    if not isinstance(values, dict):
        raise DesignError(f"{path} must hold one JSON object")
    return values


def plate_side(kit, capacitance):
    """Side in um, on the 10 nm grid, of a square cap_cmim plate of that capacitance in F."""
    area, perimeter = cmim_specs(kit)
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    return round(side * 100) / 100


def plate_width(kit, capacitance, length):
    """Width in um, on the 10 nm grid, of a cap_cmim plate of that capacitance in F and that length in um.

    C = a w l + 2 p (w + l), so w = (C - 2 p l) / (a l + 2 p).
    """
    area, perimeter = cmim_specs(kit)
    width = (capacitance - 2 * perimeter * length) / (area * length + 2 * perimeter)
    return round(width * 100) / 100


def read_holds(values):
    """Hold plates as (node, capacitance in F), from the parameters' optional list."""
    holds = values.get("hold_plates", [])
    if not isinstance(holds, list):
        raise DesignError("hold_plates must be a list of plates")
    plates = []
    for plate in holds:
        if not isinstance(plate, dict) or set(plate) != {"node", "pf"}:
            raise DesignError(f"a hold plate gives its node and pf, not {plate!r}")
        if plate["node"] not in HOLD_NODES:
            raise DesignError(f"a hold plate sits on {' or '.join(HOLD_NODES)}, not {plate['node']!r}")
        plates.append((plate["node"], size(plate["pf"], "hold plate pf") * 1e-12))
    if len({node for node, _ in plates}) != len(plates):
        raise DesignError("one hold plate per node")
    total = sum(capacitance for _, capacitance in plates) * 1e12
    if total > HOLD_MOST_PF + 1e-9:
        raise DesignError(f"hold plates of {total:g} pF in all are over {HOLD_MOST_PF:g} pF (design review DR-13)")
    return plates


class Lif(Cell):
    """Axon-Hillock leaky integrate-and-fire neuron with refractory hold and spike-frequency adaptation."""

    kind = "lif"
    ports = PORTS

    def check(self):
        values = read_parameters(self.params.get("parameters", PARAMETERS))
        unknown = set(self.params) - {"parameters"}
        if unknown:
            raise DesignError(f"lif takes a parameters file, not {sorted(unknown)}")
        for key in ("vdd", "cmem_pf", "cmem_plates", "cfb_pf", "devices", "bias"):
            if key not in values:
                raise DesignError(f"neuron parameters lack {key}")
        self.vdd = size(values["vdd"], "vdd")
        self.cmem = size(values["cmem_pf"], "cmem_pf") * 1e-12
        self.cfb = size(values["cfb_pf"], "cfb_pf") * 1e-12
        self.cmem_plates = count(values["cmem_plates"], "cmem_plates")
        devices = values["devices"]
        if not isinstance(devices, dict) or set(devices) != set(TOPOLOGY):
            raise DesignError(f"neuron parameters must size exactly the devices {sorted(TOPOLOGY)}")
        self.devices = {}
        for name, spec in devices.items():
            if not isinstance(spec, dict) or set(spec) != {"flavour", "w", "l", "ng"}:
                raise DesignError(f"device {name} needs flavour, w, l and ng")
            fingers = count(spec["ng"], f"{name} fingers")
            width, length = self.mos_size(spec["flavour"], spec["w"], spec["l"], fingers)
            body = TOPOLOGY[name][3]
            if spec["flavour"] != BODY_FLAVOUR[body]:
                raise DesignError(f"device {name} has its body on {body}, so it must be {BODY_FLAVOUR[body]}, "
                                  f"not {spec['flavour']}")
            self.devices[name] = (spec["flavour"], width, length, fingers)
        self.bias = values["bias"]
        self.holds = read_holds(values)
        # PLATES
        # The Cmem plates are square, and every other plate takes their length, so that the plates
        # stand side by side in one row that fills a rectangle.
        self.cmem_side = plate_side(self.kit, self.cmem / self.cmem_plates)
        self.plates = [(f"cmem{index + 1}", "IIN", "VSS", self.cmem_side, self.cmem_side)
                       for index in range(self.cmem_plates)]
        for node, capacitance in self.holds:
            self.plates.append((f"c{node}", node, "VSS", plate_width(self.kit, capacitance, self.cmem_side),
                                self.cmem_side))
        self.plates.append(("cfb", "IIN", "SPIKE", plate_width(self.kit, self.cfb, self.cmem_side), self.cmem_side))
        least = least_side(self.kit)
        most = float(self.kit.device_params["cmim_maxC"].rstrip("p")) * 1e-12
        for name, _, _, width, length in self.plates:
            if min(width, length) < least:
                raise DesignError(f"plate {name} of {width:g} x {length:g} um is under {least:g} um on a side")
            if width * length > self.kit.rule("Mim_g") + 1e-9 or plate_capacitance(self.kit, width, length) > most:
                raise DesignError(f"plate {name} of {width:g} x {length:g} um is over the kit's {most * 1e12:g} pF "
                                  f"or {self.kit.rule('Mim_g'):g} um2: use more plates")

    def plate_capacitances(self):
        """Drawn Cmem and Cfb in F, from the kit's area and perimeter figures."""
        drawn = {(top, bottom): 0.0 for _, top, bottom, _, _ in self.plates}
        for _, top, bottom, width, length in self.plates:
            drawn[top, bottom] += plate_capacitance(self.kit, width, length)
        return drawn["IIN", "VSS"], drawn["IIN", "SPIKE"]

    def subckts(self):
        top = spice.Subckt(self.name, self.ports)
        for name, (flavour, width, length, fingers) in self.devices.items():
            top.mos(name, flavour, *TOPOLOGY[name], width, length, fingers)
        for name, plate_top, bottom, width, length in self.plates:
            top.cmim(name, plate_top, bottom, width, length)
        return [top]

    def layout_devices(self):
        """(name, flavour, width, length, (drain, gate, source, body)) of each transistor."""
        return [(name, flavour, width, length, TOPOLOGY[name])
                for name, (flavour, width, length, fingers) in self.devices.items()]

    def draw(self, tiler):
        for name, (*_, fingers) in self.devices.items():
            if fingers != 1:
                raise DesignError(f"the neuron's layout draws single-finger devices, and {name} has {fingers}")
        draw_lif(self, tiler)

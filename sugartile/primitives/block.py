import math

from ..errors import DesignError
from ..tiler import Box, snap_up
from .guard_ring import enclose, tap_width

RING_GAP = 1000     # between the p+ ring and the n+ ring's well, in nm
BUS_ROOM = 400      # from a ring to its nearest bus
# The p+ ring's pSD reaches 120 nm inside its diffusion and must keep pSD.j (0.3 um) from an NMOS
# gate, whose poly ends only Act_b (0.21 um) plus its end cap from the ring: 100 nm more room.
NMOS_GATE_ROOM = 100


class Rules:
    """The rule values in nm that the device block uses."""

    def __init__(self, kit):
        self.via1 = kit.nm("V1_a")
        self.m1_space = kit.nm("M1_b")
        self.m1_area = kit.rule("M1_d")
        self.metal = kit.nm("Mn_a")
        self.metal_space = kit.nm("Mn_b")
        self.metal_area = kit.rule("Mn_d")
        self.activ_space = kit.nm("Act_b")
        # A Metal2, Metal3 or Metal4 line as wide as a via's side pad, and the pitch of such lines.
        self.line = kit.nm("Vn_a") + 2 * kit.nm("Mn_c")
        self.line = max(self.line, self.metal)
        self.pitch = snap_up(self.line + self.metal_space + 10, 10)
        # How far a via's pad reaches along a line past the via's centre.
        self.reach = kit.nm("Vn_a") // 2 + kit.nm("Mn_c1")


# DEVICES
class Device:
    """One single-finger transistor, placed with its diffusion's lower left corner at (x, y)."""

    def __init__(self, tiler, name, flavour, width, length, nets):
        self.name = name
        self.flavour = flavour
        self.drain, self.gate_net, self.source, _ = nets
        self.cell = tiler.device(flavour, w=width, l=length, ng=1)
        active = tiler.shapes(self.cell, "Activ")
        if not active:
            raise DesignError(f"{flavour} PCell for {name} drew no diffusion")
        self.active = active[0]
        for box in active[1:]:
            self.active = self.active.union(box)

    @property
    def width(self):
        return self.active.width

    def place(self, tiler, x, y):
        dx, dy = x - self.active.left, y - self.active.bottom
        tiler.place(self.cell, dx, dy)
        strips = tiler.shapes(self.cell, "Metal1", dx=dx, dy=dy)
        gates = tiler.shapes(self.cell, "GatPoly", dx=dx, dy=dy)
        if len(strips) != 2 or len(gates) != 1:
            raise DesignError(f"{self.name}: the PCell gave {len(strips)} strips and {len(gates)} gates, "
                              "expected 2 and 1")
        self.strips = strips
        self.gate = gates[0]
        return self


def draw_strips(tiler, rules, device):
    """Widens each strip for its via and lengthens it upward to the least Metal1 area, then places
    the via to Metal2 near its top. Returns (x, via y, net) per strip."""
    pad = rules.via1 + 2 * tiler.kit.nm("V1_c")
    least = max(rules.via1 + 2 * tiler.kit.nm("V1_c1"), snap_up(math.ceil(rules.m1_area * 1e6 / pad), 10))
    ends = []
    for strip, net in zip(device.strips, (device.source, device.drain)):
        half = snap_up(pad, 10) // 2
        box = Box(strip.centre_x - half, strip.bottom, strip.centre_x + half, max(strip.top, strip.bottom + least))
        tiler.rect("Metal1", box)
        y = box.top - rules.via1 // 2 - tiler.kit.nm("V1_c1")
        tiler.via(1, box.centre_x, y, horizontal_below=False, horizontal_above=False)
        ends.append((box.centre_x, y, net))
    return ends


def draw_gate(tiler, rules, device, contact_y):
    """Contacts the gate below the diffusion and places its via to Metal2 there."""
    gate = device.gate
    x = gate.centre_x
    poly = tiler.contact(x, contact_y)
    if gate.bottom > poly.top:
        tiler.rect("GatPoly", Box(gate.left, poly.top, gate.right, gate.bottom))
    # A Metal1 pad of the least area around the contact and the via.
    half = rules.via1 // 2 + tiler.kit.nm("V1_c1")
    side = rules.via1 // 2 + tiler.kit.nm("V1_c")
    height = snap_up(math.ceil(rules.m1_area * 1e6 / (2 * half)), 10)
    tiler.rect("Metal1", Box(x - half, contact_y + side - height, x + half, contact_y + side))
    tiler.via(1, x, contact_y, horizontal_below=True, horizontal_above=False)
    return x, contact_y, device.gate_net


def place_group(tiler, rules, devices, x, y):
    """Places devices left to right from (x, y) with their diffusions' bottoms on y, and returns the
    strip and gate ends."""
    strips, gates = [], []
    for device in devices:
        device.place(tiler, x, y)
        x += device.width + rules.activ_space + 90
    # Every gate contact sits one Metal1 space below the lowest strip, with its pad.
    side = rules.via1 // 2 + tiler.kit.nm("V1_c")
    contact_y = min(strip.bottom for device in devices for strip in device.strips) - rules.m1_space - side
    for device in devices:
        strips += draw_strips(tiler, rules, device)
        gates.append(draw_gate(tiler, rules, device, contact_y))
    return strips, gates


# WIRING
def line(tiler, rules, metal, x, y0, y1):
    """A vertical line of a via pad's width from y0 to y1, past both ends by a via's reach."""
    half = rules.line // 2
    low, high = min(y0, y1) - rules.reach, max(y0, y1) + rules.reach
    return tiler.rect(metal, Box(x - half, low, x + half, high))


class DeviceBlock:
    """Single-finger devices in a p+ ring on VSS and an n+ ring on VDD. Strips go up and gates down on
    Metal2 to one Metal3 bus per net, and a net with buses on both sides is joined on Metal4 left of
    the rings. Drops to other layers are added before the buses are drawn."""

    def __init__(self, tiler, devices, upper_order, lower_order):
        kit = tiler.kit
        self.tiler = tiler
        self.rules = rules = Rules(kit)
        groups = {"nmos": [], "pmos": []}
        for name, flavour, width, length, nets in devices:
            groups[flavour].append(Device(tiler, name, flavour, width, length, nets))
        bodies = {flavour: {nets[3] for name, kind, _, _, nets in devices if kind == flavour} for flavour in groups}
        if bodies != {"nmos": {"VSS"}, "pmos": {"VDD"}}:
            raise DesignError(f"the block ties NMOS bulks to VSS and PMOS bulks to VDD, not {bodies}")

        # DEVICES AND RINGS
        strips, gates = place_group(tiler, rules, groups["nmos"], 0, 0)
        ring_n = enclose(tiler, "nmos", "VSS", extra=NMOS_GATE_ROOM)
        # The n+ ring's inner edge keeps its clearance from the PMOS, and the p+ ring stays RING_GAP from the n+ ring's well.
        start = ring_n.outer.right + RING_GAP + kit.nm("NW_e") + tap_width("pmos", kit) + 1000
        p_strips, p_gates = place_group(tiler, rules, groups["pmos"], start, 0)
        zone = Box(start - 1000, ring_n.outer.bottom - 5000, ring_n.outer.right + 10 ** 6, ring_n.outer.top + 5000)
        ring_p = enclose(tiler, "pmos", "VDD", within=zone)
        if ring_p.outer.left - kit.nm("NW_e") - ring_n.outer.right < RING_GAP:
            raise DesignError("the n+ ring came closer to the p+ ring than planned")
        strips += p_strips
        gates += p_gates

        # Each ring reaches its rail's bus through a via stack at its top left corner, clear of the strips.
        for ring, net, x in ((ring_n, "VSS", ring_n.outer.left + ring_n.thickness // 2),
                             (ring_p, "VDD", ring_p.outer.right - ring_p.thickness // 2)):
            y = (ring.inner.top + ring.metal_inset() + ring.outer.top) // 2
            tiler.via(1, x, y, horizontal_below=False, horizontal_above=False)
            strips.append((x, y, net))

        # BUSES
        top = max(ring_n.outer.top, ring_p.outer.top) + BUS_ROOM
        bottom = min(ring_n.outer.bottom, ring_p.outer.bottom) - BUS_ROOM
        upper_nets = [net for net in upper_order if any(end[2] == net for end in strips)]
        lower_nets = [net for net in lower_order if any(end[2] == net for end in gates)]
        missing = {end[2] for end in strips} - set(upper_nets) | {end[2] for end in gates} - set(lower_nets)
        if missing:
            raise DesignError(f"no bus for {sorted(missing)}")
        self.upper = {net: top + index * rules.pitch for index, net in enumerate(upper_nets)}
        self.lower = {net: bottom - index * rules.pitch for index, net in enumerate(lower_nets)}

        # Joiners on Metal4, left of the rings, for nets with a bus on both sides.
        joined = [net for net in upper_nets if net in self.lower]
        self.joiner_x = {net: ring_n.outer.left - 600 - index * rules.pitch for index, net in enumerate(joined)}
        self.region = Box(min(self.joiner_x.values(), default=ring_n.outer.left) - rules.pitch,
                          self.lower[lower_nets[-1]] - rules.pitch if lower_nets else bottom,
                          ring_p.outer.right + kit.nm("NW_e"),
                          self.upper[upper_nets[-1]] + rules.pitch if upper_nets else top)
        self.strips, self.gates = strips, gates
        self.drops = []

    def drop(self, net, x, y):
        """A Metal4 line from the net's bus to (x, y), with a via there up to Metal5."""
        side = self.lower if net in self.lower else self.upper
        if net not in side:
            raise DesignError(f"net {net} has no bus")
        self.tiler.via(3, x, side[net], horizontal_below=True, horizontal_above=False)
        line(self.tiler, self.rules, "Metal4", x, side[net], y)
        self.tiler.via(4, x, y, horizontal_below=False, horizontal_above=True)
        self.drops.append((x, net, side))

    def finish(self):
        """Draws the Metal2 lines, the joiners and the Metal3 buses, and returns each net's first bus."""
        tiler, rules = self.tiler, self.rules
        columns = sorted(list(self.joiner_x.values()) + [x for x, _, _ in self.drops])
        for a, b in zip(columns, columns[1:]):
            if b - a < rules.pitch:
                raise DesignError(f"two Metal4 lines at x {a} and {b} nm are closer than {rules.pitch} nm")

        # Strips and gates up or down on Metal2 to their buses.
        for ends, buses in ((self.strips, self.upper), (self.gates, self.lower)):
            for x, y, net in ends:
                bus_y = buses[net]
                tiler.via(2, x, bus_y, horizontal_below=False, horizontal_above=True)
                line(tiler, rules, "Metal2", x, y, bus_y)
        for net, x in self.joiner_x.items():
            for y in (self.upper[net], self.lower[net]):
                tiler.via(3, x, y, horizontal_below=True, horizontal_above=False)
            line(tiler, rules, "Metal4", x, self.upper[net], self.lower[net])

        # Bus lines on Metal3, long enough for the least area.
        least = snap_up(math.ceil(rules.metal_area * 1e6 / rules.metal), 10)
        buses = {}
        for ends, side in ((self.strips, self.upper), (self.gates, self.lower)):
            for net, y in side.items():
                xs = [end[0] for end in ends if end[2] == net]
                xs += [x for x, dropped, dropped_side in self.drops if dropped == net and dropped_side is side]
                if net in self.joiner_x:
                    xs.append(self.joiner_x[net])
                left, right = min(xs) - rules.reach, max(xs) + rules.reach
                if right - left < least:
                    right = left + least
                half = rules.metal // 2
                buses.setdefault(net, tiler.rect("Metal3", Box(left, y - half, right, y + half)))
        return buses

import math

from ..errors import DesignError
from ..primitives.guard_ring import enclose, tap_width
from ..tiler import Box, snap_up
from .lif import TOPOLOGY

# Bus order, outward from the rings. Each hold node and the membrane lie between quiet rails, and
# the two switching nets go outermost.
UPPER = ("refractory", "VSS", "adaptation", "VREST", "IIN", "VDD", "fire_n", "SPIKE")
LOWER = ("refractory", "VRFR", "adaptation", "VADP", "IIN", "VBLEAK", "fire_n", "SPIKE")
# Ports labelled on a bus; VSS and VDD are labelled on their rings.
BUS_PORTS = ("VREST", "VBLEAK", "VRFR", "VADP", "IIN", "SPIKE")
RING_GAP = 1000     # between the p+ ring and the n+ ring, in nm
# The p+ ring's pSD reaches 120 nm inside its diffusion and must keep pSD.j (0.3 um) from an NMOS
# gate, whose poly ends only Act_b (0.21 um) plus its end cap from the ring: 100 nm more room.
NMOS_GATE_ROOM = 100
BUS_ROOM = 400      # from a ring to its nearest bus


class Rules:
    """The rule values in nm that the floorplan uses."""

    def __init__(self, kit):
        self.via1 = kit.nm("V1_a")
        self.m1_space = kit.nm("M1_b")
        self.m1_area = kit.rule("M1_d")
        self.metal = kit.nm("Mn_a")
        self.metal_space = kit.nm("Mn_b")
        self.wide_space = kit.nm("Mn_e")
        self.sheet_space = kit.nm("Mn_f")
        self.metal_area = kit.rule("Mn_d")
        self.mim_space = kit.nm("Mim_b")
        self.mim_margin = kit.nm("Mim_c")
        self.top_via = kit.nm("TV1_a")
        self.top_via_m5 = kit.nm("TV1_c")
        self.top_via_tm1 = kit.nm("TV1_d")
        self.top_metal = kit.nm("TM1_a")
        self.top_space = kit.nm("TM1_b")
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
        self.bottom = y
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


# PLATES
class PlateRow:
    """The plates in one row, their Metal5 sheets (one per run of plates with the same bottom net),
    and a Metal5 island with a TopVia1 below the row for each top net. Coordinates are relative to the
    lower left corner of the row's bounding box until placed."""

    def __init__(self, rules, plates):
        self.rules = rules
        self.plates = []
        r = rules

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
        if len({plate["box"].height for plate in self.plates}) != 1:
            raise DesignError("the plates in one row must have one length")
        self.width = x + r.mim_margin
        self.height = self.plates[0]["box"].top + r.mim_margin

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
                box = Box(run[0]["box"].left, run[0]["box"].bottom, run[-1]["box"].right, run[-1]["box"].top)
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


# WIRING
def line(tiler, rules, metal, x, y0, y1):
    """A vertical line of a via pad's width from y0 to y1, past both ends by a via's reach."""
    half = rules.line // 2
    low, high = min(y0, y1) - rules.reach, max(y0, y1) + rules.reach
    return tiler.rect(metal, Box(x - half, low, x + half, high))


def draw_lif(cell, tiler):
    """Single-finger devices in a p+ and an n+ ring, strips up and gates down on Metal2 to one Metal3
    bus per net, nets with buses on both sides joined on Metal4, and the plate nets dropped on Metal4
    to the plate row drawn over it all."""
    kit = tiler.kit
    rules = Rules(kit)
    groups = {"nmos": [], "pmos": []}
    for name, (flavour, width, length, fingers) in cell.devices.items():
        if fingers != 1:
            raise DesignError(f"the neuron's layout draws single-finger devices, and {name} has {fingers}")
        groups[flavour].append(Device(tiler, name, flavour, width, length, TOPOLOGY[name]))
    bodies = {flavour: {TOPOLOGY[device.name][3] for device in devices} for flavour, devices in groups.items()}
    if bodies != {"nmos": {"VSS"}, "pmos": {"VDD"}}:
        raise DesignError(f"the layout ties NMOS bulks to VSS and PMOS bulks to VDD, not {bodies}")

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
    upper_nets = [net for net in UPPER if any(end[2] == net for end in strips)]
    lower_nets = [net for net in LOWER if any(end[2] == net for end in gates)]
    missing = {end[2] for end in strips} - set(upper_nets) | {end[2] for end in gates} - set(lower_nets)
    if missing:
        raise DesignError(f"no bus for {sorted(missing)}")
    upper = {net: top + index * rules.pitch for index, net in enumerate(upper_nets)}
    lower = {net: bottom - index * rules.pitch for index, net in enumerate(lower_nets)}

    # Joiners on Metal4, left of the rings, for nets with a bus on both sides.
    joined = [net for net in upper_nets if net in lower]
    joiner_x = {net: ring_n.outer.left - 600 - index * rules.pitch for index, net in enumerate(joined)}

    # PLATES: the row is placed so that the rings and buses sit inside it, at its right end and above its islands.
    row = PlateRow(rules, cell.plates)
    region = Box(min(joiner_x.values(), default=ring_n.outer.left) - rules.pitch, lower[lower_nets[-1]] - rules.pitch,
                 ring_p.outer.right + kit.nm("NW_e"), upper[upper_nets[-1]] + rules.pitch)
    last = row.plates[-1]["box"]
    ox = snap_up(region.right - last.right + 2 * rules.pitch, 10)
    oy = snap_up(region.bottom - row.mim_bottom - 500, 10)
    if region.left < ox or region.top > oy + row.height or region.right > ox + row.width:
        raise DesignError(f"the devices and buses ({region.width / 1000:g} x {region.height / 1000:g} um) "
                          f"do not fit under the plates ({row.width / 1000:g} x {row.height / 1000:g} um)")
    row.draw(tiler, ox, oy)

    # Drops on Metal4 from each plate net's bus to its plate.
    drops = {}
    for net, x, y in row.islands:
        drops.setdefault(net, []).append((x, y))
    for net, sheet in row.sheets:
        wanted = sheet.right - 2 * rules.pitch if net != "SPIKE" else sheet.left + 2 * rules.pitch
        drops.setdefault(net, []).append(row.band(sheet, wanted))
    columns = sorted([x for x in joiner_x.values()] + [x for points in drops.values() for x, _ in points])
    for a, b in zip(columns, columns[1:]):
        if b - a < rules.pitch:
            raise DesignError(f"two Metal4 lines at x {a} and {b} nm are closer than {rules.pitch} nm")
    for net, points in drops.items():
        bus_y = lower.get(net, upper.get(net))
        if bus_y is None:
            raise DesignError(f"plate net {net} has no bus")
        for x, y in points:
            tiler.via(3, x, bus_y, horizontal_below=True, horizontal_above=False)
            line(tiler, rules, "Metal4", x, bus_y, y)
            tiler.via(4, x, y, horizontal_below=False, horizontal_above=True)
            (strips if net in upper and net not in lower else gates).append((x, bus_y, net, "drop"))

    # Strips and gates up or down on Metal2 to their buses.
    for ends, buses in ((strips, upper), (gates, lower)):
        for end in ends:
            x, y, net = end[:3]
            if len(end) == 4:
                continue
            bus_y = buses[net]
            tiler.via(2, x, bus_y, horizontal_below=False, horizontal_above=True)
            line(tiler, rules, "Metal2", x, y, bus_y)
    for net, x in joiner_x.items():
        for y in (upper[net], lower[net]):
            tiler.via(3, x, y, horizontal_below=True, horizontal_above=False)
        line(tiler, rules, "Metal4", x, upper[net], lower[net])

    # Bus lines on Metal3, long enough for the least area.
    least = snap_up(math.ceil(rules.metal_area * 1e6 / rules.metal), 10)
    buses = {}
    for ends, side in ((strips, upper), (gates, lower)):
        for net, y in side.items():
            xs = [end[0] for end in ends if end[2] == net]
            if net in joiner_x:
                xs.append(joiner_x[net])
            left, right = min(xs) - rules.reach, max(xs) + rules.reach
            if right - left < least:
                right = left + least
            half = rules.metal // 2
            buses.setdefault(net, tiler.rect("Metal3", Box(left, y - half, right, y + half)))
    for net in BUS_PORTS:
        tiler.pin(net, "Metal3", buses[net])

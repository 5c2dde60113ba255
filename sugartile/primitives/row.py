from ..errors import DesignError
from ..tiler import Box, snap_up

DUMMY = "dummy"


def arrange(units):
    """Orders two-finger units of several devices about a common centre.

    units maps a device to its number of units. Half of each device's units go left of the
    centre, spread in proportion, and the right half mirrors them; odd units sit in the middle.
    """
    halves = {device: number // 2 for device, number in units.items()}
    keys = []
    for order, (device, half) in enumerate(halves.items()):
        keys += [((index + 0.5) / half, order, device) for index in range(half)]
    left = [device for _, _, device in sorted(keys)]
    middle = [device for device, number in units.items() if number % 2]
    return left + middle + left[::-1]


def strip_nets(sequence, source, drains):
    """Net of each source or drain strip for a row of units, with a dummy finger at each end."""
    nets = [source, source]
    for device in sequence:
        nets += [drains[device], source]
    return nets + [source]


def finger_devices(sequence):
    fingers = [DUMMY]
    for device in sequence:
        fingers += [device, device]
    return fingers + [DUMMY]


class Row:
    """One diffusion of interdigitated fingers from a single kit PCell, wired by the tiler.

    Gates are contacted above the diffusion for the nets in top_gates and below it for the
    rest, so each gate net gets its own Metal1 bus. Every strip is brought up on Metal2 to a
    horizontal Metal3 bus of its net, except the dummies' outer strips, which are strapped to
    the source on Metal1 below the diffusion together with the dummy gates.
    """

    def __init__(self, tiler, flavour, finger_width, length, sequence, gate_nets, strip_net_names,
                 top_gates, diode=None):
        self.tiler = tiler
        self.kit = tiler.kit
        self.flavour = flavour
        self.sequence = sequence
        self.fingers = finger_devices(sequence)
        self.gate_nets = [gate_nets[device] if device != DUMMY else strip_net_names[0] for device in self.fingers]
        self.strip_nets = strip_net_names
        self.top_gates = set(top_gates)
        self.diode = diode
        total = len(self.fingers)
        self.cell = tiler.device(flavour, w=round(finger_width * total, 4), l=length, ng=total)
        self.buses = {}
        self.gate_buses = {}

    def draw(self, x, y, bus_order):
        tiler, kit = self.tiler, self.kit
        tiler.place(self.cell, x, y)
        strips = tiler.shapes(self.cell, "Metal1", dx=x, dy=y)
        gates = tiler.shapes(self.cell, "GatPoly", dx=x, dy=y)
        if len(strips) != len(self.strip_nets) or len(gates) != len(self.fingers):
            raise DesignError(f"{self.flavour} PCell gave {len(strips)} strips and {len(gates)} gates, "
                              f"expected {len(self.strip_nets)} and {len(self.fingers)}")
        self.gates = gates
        bus_nets = [net for net in bus_order if net in self.strip_nets[1:-1] and net != self.diode]

        # STRIPS
        # Strips that carry a via are widened over their whole height, which avoids notches at
        # the via pads, and lengthened where a short finger leaves them under the least area.
        via_width = kit.nm("V1_a") + 2 * kit.nm("V1_c")
        least_height = max(kit.nm("V1_a") + 2 * kit.nm("V1_c1"), snap_up(kit.rule("M1_d") * 1e6 / via_width, 10))
        widened = []
        for strip, net in zip(strips, self.strip_nets):
            if net not in bus_nets:
                widened.append(strip)
                continue
            grow_x = (via_width - strip.width + 1) // 2
            grow_y = max(0, (least_height - strip.height + 1) // 2)
            box = strip.grown(snap_up(grow_x), snap_up(grow_y))
            widened.append(tiler.rect("Metal1", box))
        self.strips = strips = widened
        strip_top = max(s.top for s in strips)
        strip_bottom = min(s.bottom for s in strips)
        metal_space = kit.nm("M1_b")
        half_cut = kit.nm("Cnt_a") // 2
        top_contact = strip_top + metal_space + half_cut
        bottom_contact = strip_bottom - metal_space - half_cut

        # GATE CONTACTS
        # A dummy is contacted on the side that its neighbour leaves free, where its strap goes.
        last = len(self.fingers) - 1
        dummy_above = {index: self.gate_nets[neighbour] not in self.top_gates
                       for index, neighbour in ((0, 1), (last, last - 1))}
        pads = {}
        for finger, (gate, net) in enumerate(zip(gates, self.gate_nets)):
            dummy = finger in dummy_above
            above = dummy_above[finger] if dummy else net in self.top_gates
            centre = top_contact if above else bottom_contact
            poly = tiler.contact(gate.centre_x, centre)
            neck = Box(gate.left, min(gate.top, poly.bottom), gate.right, poly.bottom) if above else \
                Box(gate.left, poly.top, gate.right, max(gate.bottom, poly.top))
            if neck.height > 0:
                tiler.rect("GatPoly", neck)
            if not dummy:
                pads.setdefault(net, []).append((gate.centre_x, centre))

        # GATE BUSES
        metal_end = kit.nm("M1_c1")
        for net, points in pads.items():
            centre = points[0][1]
            left = min(p[0] for p in points) - half_cut - metal_end
            right = max(p[0] for p in points) + half_cut + metal_end
            self.gate_buses[net] = tiler.rect("Metal1", Box(left, centre - half_cut, right, centre + half_cut))

        # DIODE CONNECTION
        if self.diode:
            bus = self.gate_buses[self.diode]
            for strip, net in zip(strips, self.strip_nets):
                if net == self.diode:
                    tiler.rect("Metal1", Box(strip.left, strip.top, strip.right, bus.bottom))

        # DUMMY STRAPS
        for index, (first, second) in ((0, (strips[0], strips[1])), (last, (strips[-2], strips[-1]))):
            if dummy_above[index]:
                tiler.rect("Metal1", Box(first.left, first.top, second.right, top_contact + half_cut))
            else:
                tiler.rect("Metal1", Box(first.left, bottom_contact - half_cut, second.right, first.bottom))

        # STRIPS TO METAL3
        via_y = (strips[1].bottom + strips[1].top) // 2
        bus_pitch = kit.nm("Mn_a") + kit.nm("Mn_b")
        # Buses alternate above and below the vias, which keeps the row short.
        bus_y = {net: via_y + (index // 2 + 1) * bus_pitch * (-1 if index % 2 else 1)
                 for index, net in enumerate(bus_nets)}
        metal_half = kit.nm("Mn_a") // 2
        via_reach = kit.nm("Vn_a") // 2 + kit.nm("Mn_c1")
        least_length = snap_up(kit.rule("Mn_d") * 1e6 / kit.nm("Mn_a"), 10)
        reach = {}
        for strip, net in list(zip(strips, self.strip_nets))[1:-1]:
            if net not in bus_y:
                continue
            tiler.via(1, strip.centre_x, via_y, horizontal_above=False)
            tiler.via(2, strip.centre_x, bus_y[net], horizontal_below=False, horizontal_above=True)
            top = max(via_y, bus_y[net]) + via_reach
            bottom = min(via_y, bus_y[net]) - via_reach
            if top - bottom < least_length:
                if bus_y[net] > via_y:
                    bottom = top - least_length
                else:
                    top = bottom + least_length
            tiler.rect("Metal2", Box(strip.centre_x - metal_half, bottom, strip.centre_x + metal_half, top))
            reach.setdefault(net, []).append(strip.centre_x)
        for net, xs in reach.items():
            left, right = min(xs) - via_reach, max(xs) + via_reach
            short = max(0, least_length - (right - left))
            left -= snap_up(short // 2 + 1)
            right += snap_up(short // 2 + 1)
            self.buses[net] = tiler.rect("Metal3", Box(left, bus_y[net] - metal_half, right, bus_y[net] + metal_half))
        return self

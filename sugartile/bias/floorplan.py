"""The bias cell's floorplan: rows of strands, each strand one diffusion from one kit PCell, under
one ring per flavour, joined by Metal3 tracks and Metal4 columns, with the plates drawn over them.

A strand's fingers all share one gate net. Its strips alternate between fingers, so a run of
fingers with no strip of its own outside the strand is a series stack, and a strip that no other
device, plate or port uses is left unwired. Gates are contacted below the diffusion on one Metal1
line; wired strips rise on Metal1 to a via line above it. Each row has one Metal3 track per gate
net below it and one per strip net above it, every track as long as the cell is wide; a net with
more than one track is joined by a Metal4 column. The rings reach VDD and VSS through a via stack
on their left sides, and each plate's top comes down to a track of its net on Metal4.
"""
import math

from ..errors import DesignError
from ..neuron.floorplan import PlateRow
from ..primitives.block import RING_GAP, Rules
from ..primitives.guard_ring import enclose, tap_width
from ..tiler import Box, snap_up

# Between the diffusions of two strands in one row, in nm: a PMOS PCell's pSD reaches 180 nm past its
# diffusion, and two pSD shapes keep pSD.b (0.31 um) apart.
STRAND_GAP = {"nmos": 500, "pmos": 700}
VIA_RISE = 500          # from the highest strip of a row to its via line, past a dummy's strap
RING_ROOM = 1000        # from a row's devices to the ring of the other flavour, beyond the well gap
PLATE_ROOM = 2000       # from the last column to the first plate


class Strand:
    """The description of one strand: its fingers' names, the nets of its strips (one more than
    fingers) and its one gate net. With dummies, a shorted finger is drawn at each end on the end
    strip's net; it is in the drawing and the LVS view, not in the netlist."""

    def __init__(self, flavour, finger, length, gate, strips, names, dummies=False):
        if len(strips) != len(names) + 1:
            raise DesignError(f"a strand of {len(names)} fingers needs {len(names) + 1} strip nets, not {len(strips)}")
        if dummies and strips[0] != strips[-1]:
            raise DesignError(f"a strand with dummies ends on one net at both sides, not {strips[0]} and {strips[-1]}")
        self.flavour, self.finger, self.length, self.gate = flavour, finger, length, gate
        self.strips, self.names, self.dummies = list(strips), list(names), dummies

    def devices(self):
        """(name, drain, gate, source) of each finger, from left to right."""
        return [(name, self.strips[k], self.gate, self.strips[k + 1]) for k, name in enumerate(self.names)]


def wired_nets(rows, plates, ports):
    """The nets that need metal: every net on two or more strips or gates, on a plate or a port."""
    uses = {}
    for _, strands in rows:
        for strand in strands:
            for net in strand.strips:
                uses[net] = uses.get(net, 0) + 1
            uses[strand.gate] = uses.get(strand.gate, 0) + 2
    for _, top, bottom, _, _ in plates:
        uses[top] = uses.get(top, 0) + 2
        uses[bottom] = uses.get(bottom, 0) + 2
    for port in ports:
        uses[port] = uses.get(port, 0) + 2
    return {net for net, count in uses.items() if count > 1}


class Drawn:
    """One strand placed: its PCell, strips and gates in cell coordinates."""

    def __init__(self, tiler, strand):
        self.strand = strand
        ends = [strand.strips[0]] if strand.dummies else []
        self.nets = ends + strand.strips + ([strand.strips[-1]] if strand.dummies else [])
        self.total = len(self.nets) - 1
        self.cell = tiler.device(strand.flavour, w=round(strand.finger * self.total, 4), l=strand.length,
                                 ng=self.total)
        active = tiler.shapes(self.cell, "Activ")
        if not active:
            raise DesignError(f"{strand.flavour} PCell drew no diffusion")
        self.active = active[0]
        for box in active[1:]:
            self.active = self.active.union(box)

    def place(self, tiler, x, y):
        dx, dy = x - self.active.left, y - self.active.bottom
        tiler.place(self.cell, dx, dy)
        self.strips = tiler.shapes(self.cell, "Metal1", dx=dx, dy=dy)
        self.gates = tiler.shapes(self.cell, "GatPoly", dx=dx, dy=dy)
        if len(self.strips) != self.total + 1 or len(self.gates) != self.total:
            raise DesignError(f"{self.strand.flavour} PCell gave {len(self.strips)} strips and {len(self.gates)} gates, "
                              f"expected {self.total + 1} and {self.total}")
        self.box = self.active.moved(dx, dy)
        return self


class Layout:
    """Draws the rows (NMOS first, from the bottom), the rings, tracks, columns and plates."""

    def __init__(self, tiler, rows, plates, ports):
        self.tiler = tiler
        self.kit = kit = tiler.kit
        self.rules = Rules(kit)
        self.wired = wired_nets(rows, plates, ports)
        self.rows = rows
        self.plates = plates
        self.ports = ports
        self.side = kit.nm("V1_a") // 2 + kit.nm("V1_c")
        self.half_cut = kit.nm("Cnt_a") // 2
        self.tracks = []        # (net, y) of every Metal3 track

    # LINES
    def line(self, metal, x, y_from, y_to):
        """A vertical line from a via at y_from to one at y_to, lengthened past y_from for the least area."""
        r = self.rules
        least = snap_up(math.ceil(r.metal_area * 1e6 / r.line), 10)
        low, high = min(y_from, y_to) - r.reach, max(y_from, y_to) + r.reach
        short = least - (high - low)
        if short > 0:
            if y_to > y_from:
                low -= short
            else:
                high += short
        half = r.line // 2
        return self.tiler.rect(metal, Box(x - half, low, x + half, high))

    # ROWS
    def draw_row(self, strands, floor):
        """Places one row's strands with their diffusions' bottoms level, its lowest track at or over floor.
        Returns the y of its highest track."""
        tiler, kit, r = self.tiler, self.kit, self.rules
        drawn = [Drawn(tiler, strand) for strand in strands]
        # Heights relative to the diffusions' bottom, read from an unplaced PCell.
        lows, highs = [], []
        for d in drawn:
            strips = tiler.shapes(d.cell, "Metal1")
            lows.append(min(s.bottom for s in strips) - d.active.bottom)
            highs.append(max(s.top for s in strips) - d.active.bottom)
        contact = min(lows) - kit.nm("M1_b") - self.side
        via_line = max(highs) + VIA_RISE
        gate_nets = []
        for d in drawn:
            if d.strand.gate not in gate_nets:
                gate_nets.append(d.strand.gate)
        strip_nets = []
        for d in drawn:
            for net in d.strand.strips:
                if net in self.wired and net not in strip_nets:
                    strip_nets.append(net)
        y = floor + len(gate_nets) * r.pitch - contact
        lower = {net: y + contact - (index + 1) * r.pitch for index, net in enumerate(gate_nets)}
        upper = {net: y + via_line + (index + 1) * r.pitch for index, net in enumerate(strip_nets)}
        x = 0
        for d in drawn:
            d.place(tiler, x, y)
            x = d.box.right + STRAND_GAP[d.strand.flavour]
        for d in drawn:
            self.draw_strand(d, y + contact, y + via_line, lower, upper)
        self.tracks += [(net, ty) for net, ty in lower.items()] + [(net, ty) for net, ty in upper.items()]
        self.drawn += drawn
        return max(list(upper.values()) + list(lower.values()))

    def draw_strand(self, d, contact_y, via_y, lower, upper):
        tiler, kit, r = self.tiler, self.kit, self.rules
        strand = d.strand
        half_cut = self.half_cut
        last = d.total - 1
        dummy = {0, last} if strand.dummies else set()

        # STRIPS up to the via line on Metal1, then Metal2 to their track.
        pad = snap_up(r.via1 + 2 * kit.nm("V1_c"), 10)
        top_of_pad = via_y + r.via1 // 2 + kit.nm("V1_c1")
        # A strip that stays unwired is widened and lengthened upward to the least Metal1 area.
        least = snap_up(math.ceil(r.m1_area * 1e6 / pad), 10)
        for index, (strip, net) in enumerate(zip(d.strips, d.nets)):
            if net not in self.wired or (strand.dummies and index in (0, d.total)):
                if strip.width * strip.height < r.m1_area * 1e6:
                    tiler.rect("Metal1", Box(strip.centre_x - pad // 2, strip.bottom, strip.centre_x + pad // 2,
                                             max(strip.top, strip.bottom + least)))
                continue
            tiler.rect("Metal1", Box(strip.centre_x - pad // 2, strip.bottom, strip.centre_x + pad // 2, top_of_pad))
            tiler.via(1, strip.centre_x, via_y, horizontal_below=False, horizontal_above=False)
            tiler.via(2, strip.centre_x, upper[net], horizontal_below=False, horizontal_above=True)
            self.line("Metal2", strip.centre_x, via_y, upper[net])

        # GATES contacted below on one Metal1 line; a dummy's gate is contacted above and strapped.
        top_contact = max(s.top for s in d.strips) + kit.nm("M1_b") + half_cut
        xs = []
        for index, gate in enumerate(d.gates):
            above = index in dummy
            centre = top_contact if above else contact_y
            poly = tiler.contact(gate.centre_x, centre)
            neck = Box(gate.left, min(gate.top, poly.bottom), gate.right, poly.bottom) if above else \
                Box(gate.left, poly.top, gate.right, max(gate.bottom, poly.top))
            if neck.height > 0:
                tiler.rect("GatPoly", neck)
            if not above:
                xs.append(gate.centre_x)
        for index, (first, second) in ((0, (d.strips[0], d.strips[1])), (last, (d.strips[-2], d.strips[-1]))):
            if index in dummy:
                tiler.rect("Metal1", Box(first.left, first.top, second.right, top_contact + half_cut))
        metal_end = kit.nm("M1_c1")
        tiler.rect("Metal1", Box(min(xs) - half_cut - metal_end, contact_y - half_cut,
                                 max(xs) + half_cut + metal_end, contact_y + half_cut))
        # One via to Metal2 at the first gate, on a Metal1 pad of the least area.
        x = xs[0]
        half = r.via1 // 2 + kit.nm("V1_c1")
        height = snap_up(math.ceil(r.m1_area * 1e6 / (2 * half)), 10)
        tiler.rect("Metal1", Box(x - half, contact_y + self.side - height, x + half, contact_y + self.side))
        tiler.via(1, x, contact_y, horizontal_below=True, horizontal_above=False)
        tiler.via(2, x, lower[strand.gate], horizontal_below=False, horizontal_above=True)
        self.line("Metal2", x, contact_y, lower[strand.gate])

    # THE WHOLE CELL
    def draw(self):
        tiler, kit, r = self.tiler, self.kit, self.rules
        self.drawn = []
        nmos = [strands for flavour, strands in self.rows if flavour == "nmos"]
        pmos = [strands for flavour, strands in self.rows if flavour == "pmos"]
        if not nmos or not pmos or [f for f, _ in self.rows] != ["nmos"] * len(nmos) + ["pmos"] * len(pmos):
            raise DesignError("the bias cell's rows are NMOS rows from the bottom, then PMOS rows")
        floor = 0
        for strands in nmos:
            floor = self.draw_row(strands, floor) + r.pitch
        ring_n = enclose(tiler, "nmos", "VSS")
        # The PMOS rows start clear of the n+ ring's well gap; the lowest PMOS layer is the gate via's pad.
        clear = ring_n.outer.top + RING_GAP + kit.nm("NW_e") + tap_width("pmos", kit) + RING_ROOM
        first = len({s.gate for s in pmos[0]})
        floor = max(floor, clear + 1000 - first * r.pitch)
        start_pmos = len(self.drawn)
        for strands in pmos:
            floor = self.draw_row(strands, floor) + r.pitch
        zone = Box(-10 ** 6, clear - 500, 10 ** 7, 10 ** 7)
        ring_p = enclose(tiler, "pmos", "VDD", within=zone)
        if ring_p.outer.bottom - kit.nm("NW_e") - ring_n.outer.top < RING_GAP:
            raise DesignError("the n+ ring came closer to the p+ ring than planned")
        if any(d.box.bottom < zone.bottom for d in self.drawn[start_pmos:]):
            raise DesignError("a PMOS strand lies below its ring's zone")

        # TRACKS span both rings; each ring reaches its rail's first track through a via stack on its left side.
        left = min(ring_n.outer.left, ring_p.outer.left)
        right = max(ring_n.outer.right, ring_p.outer.right)
        for ring, net in ((ring_n, "VSS"), (ring_p, "VDD")):
            ys = [y for track, y in self.tracks if track == net and ring.inner.bottom < y < ring.inner.top]
            if not ys:
                raise DesignError(f"no {net} track crosses its ring")
            x = (ring.outer.left + ring.inner.left - ring.metal_inset()) // 2
            tiler.via(1, x, ys[0], horizontal_below=False, horizontal_above=False)
            tiler.via(2, x, ys[0], horizontal_below=False, horizontal_above=True)
            self.line("Metal2", x, ys[0], ys[0])
        half = r.metal // 2
        self.track_boxes = {}
        for net, y in self.tracks:
            box = tiler.rect("Metal3", Box(left - r.reach, y - half, right + r.reach, y + half))
            self.track_boxes.setdefault(net, []).append(box)

        # COLUMNS on Metal4 for every net with two or more tracks, from the left.
        x = 0
        self.columns = {}
        for net in sorted(self.track_boxes, key=lambda n: min(b.centre_y for b in self.track_boxes[n])):
            boxes = self.track_boxes[net]
            if len(boxes) < 2:
                continue
            x += r.pitch
            ys = [b.centre_y for b in boxes]
            for y in ys:
                tiler.via(3, x, y, horizontal_below=True, horizontal_above=False)
            self.line("Metal4", x, min(ys), max(ys))
            self.columns[net] = x
        band = x

        # PLATES over the NMOS rows, right of the columns; each top comes down on Metal4 to its nearest track.
        if self.plates:
            row = PlateRow(kit, self.plates)
            ox = snap_up(band + PLATE_ROOM, 10)
            oy = snap_up(ring_n.outer.bottom, 10)
            if ox + row.width > right:
                raise DesignError(f"the plates ({row.width / 1000:g} um) do not fit right of the columns")
            row.draw(tiler, ox, oy)
            drops = []
            for net, x, y in row.islands:
                self.drop(net, x, y)
                drops.append(x)
            for net, sheet in row.sheets:
                wanted = sheet.left + 2 * r.pitch
                while any(abs(wanted - x) < 2 * r.pitch for x in drops):
                    wanted += r.pitch
                self.drop(net, *row.band(sheet, wanted))
        self.ring_n, self.ring_p = ring_n, ring_p

    def drop(self, net, x, y):
        """A Metal4 line from the nearest track of the net to (x, y), with a via there up to Metal5."""
        if net not in self.track_boxes:
            raise DesignError(f"net {net} has no track for its plate")
        track = min(self.track_boxes[net], key=lambda b: abs(b.centre_y - y))
        if not track.left < x < track.right:
            raise DesignError(f"the plate of {net} lies beyond its track")
        self.tiler.via(3, x, track.centre_y, horizontal_below=True, horizontal_above=False)
        self.line("Metal4", x, track.centre_y, y)
        self.tiler.via(4, x, y, horizontal_below=False, horizontal_above=True)

    def label(self, net):
        """Labels a port on its first track."""
        if net not in self.track_boxes:
            raise DesignError(f"port {net} has no track to be labelled on")
        self.tiler.pin(net, "Metal3", self.track_boxes[net][0])


def draw(tiler, rows, plates, ports):
    layout = Layout(tiler, rows, plates, ports)
    layout.draw()
    for net in ports:
        if net not in ("VDD", "VSS"):
            layout.label(net)
    return layout

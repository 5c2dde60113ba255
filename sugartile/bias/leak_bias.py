from .. import spice
from ..cell import Cell, count
from ..errors import DesignError
from .floorplan import Strand, draw

PORTS = ("VDD", "VSS", "VREST", "VBLEAK", "VRFR")
BODY = {"nmos": "VSS", "pmos": "VDD"}

# The circuit is the whole cell of the study on the schematic (doc/leak_bias/cell_1): the reference of
# attempt 3, the VBLEAK and VRFR loops, and the VREST rail of attempt 5. Its plates, top net first.
PLATES = (
    ("CH", "h", "VSS", 5.0, 5.0),
    ("C_VB", "rail_vb", "VSS", 6.0, 6.0),
    ("C_IREF", "rail_iref", "VSS", 6.0, 6.0),
    ("C_REST", "VREST", "VSS", 14.0, 14.0),
    ("C_HOLD", "rail_top", "VSS", 8.0, 8.0),
)


def alternate(start, other, count):
    """The strips after start for count single fingers between start and other, in turn."""
    return [other if k % 2 == 0 else start for k in range(count)]


def pairs(start, end, count, middle, name):
    """Strips and names for count units of two fingers in series from VDD to end, going on from start."""
    strips, names, here = [], [], start
    for k in range(1, count + 1):
        there = end if here == "VDD" else "VDD"
        strips += [f"{middle}_{k}", there]
        names += [f"{name}_{k}_s1", f"{name}_{k}_s2"] if here == "VDD" else [f"{name}_{k}_s2", f"{name}_{k}_s1"]
        here = there
    return strips, names


def stack(nets, name):
    """Strips and names of fingers in series through the nets given."""
    return list(nets), [f"{name}{k}" for k in range(1, len(nets))]


class LeakBias(Cell):
    """The neuron's bias cell: a self-biased reference and the rails VREST, VBLEAK and VRFR, from VDD and
    VSS alone. rfr_pairs sets the VRFR loop's feed in 48ths of the core current, feed_fingers the VREST
    rail's two feeds in 24ths, and rail_scale the width of the rail's bias stack and of its follower M1
    against the study's attempt 5 (4 cuts VREST's mismatch from 14 mV to 6 mV sigma on the schematic)."""

    kind = "leak_bias"
    ports = PORTS

    def check(self):
        unknown = set(self.params) - {"rfr_pairs", "feed_fingers", "rail_scale"}
        if unknown:
            raise DesignError(f"leak_bias takes rfr_pairs, feed_fingers and rail_scale, not {sorted(unknown)}")
        self.rfr_pairs = count(self.params.get("rfr_pairs", 3), "rfr_pairs")
        self.feed_fingers = count(self.params.get("feed_fingers", 5), "feed_fingers")
        self.rail_scale = count(self.params.get("rail_scale", 4), "rail_scale")
        for value, what in ((self.rfr_pairs, "rfr_pairs"), (self.feed_fingers, "feed_fingers"),
                            (self.rail_scale, "rail_scale")):
            if value > 12:
                raise DesignError(f"{what} of {value} is over 12, more than the row holds")
        self.layout_rows = self.design()
        for _, strands in self.layout_rows:
            for strand in strands:
                self.mos_size(strand.flavour, strand.finger, strand.length, 1)
        self.plates = PLATES

    # CIRCUIT
    def design(self):
        """The rows from the bottom: (flavour, strands)."""
        def nmos(finger, length, gate, strips, names, dummies=False):
            return Strand("nmos", finger, length, gate, strips, names, dummies)

        def pmos(finger, length, gate, strips, names, dummies=False):
            return Strand("pmos", finger, length, gate, strips, names, dummies)

        rows = []
        # CASCODED NMOS MIRROR: two units of two long fingers each for a1, gv and c1, as A B B C C A. Its
        # 10 um fingers take no dummies, which would make this the widest row by 21 um.
        strips = ["a1", "a1_1", "VSS", "gv_1", "gv", "gv_2", "VSS", "c1_1", "c1", "c1_2", "VSS", "a1_2", "a1"]
        names = ["NA_1_s1", "NA_1_s2", "NB_1_s2", "NB_1_s1", "NB_2_s1", "NB_2_s2",
                 "NC_1_s2", "NC_1_s1", "NC_2_s1", "NC_2_s2", "NA_2_s2", "NA_2_s1"]
        rows.append(("nmos", [nmos(0.3, 10.0, "gv", strips, names)]))
        # The sinks of the VBLEAK and VRFR loops, long copies of the mirror in series.
        sink = ["VBLEAK", "k1", "k2", "k3", "k4", "k5", "VSS", "ks5", "ks4", "ks3", "ks2", "ks1", "VRFR"]
        names = [f"NS{k}" for k in range(1, 7)] + [f"NRS{k}" for k in range(6, 0, -1)]
        rows.append(("nmos", [nmos(0.15, 10.0, "gv", sink, names)]))
        # Short devices: the mirror's cascodes, the start-up's pull-down, the loops and the rail.
        bias = ["rail_vb", "rail_bias_1", "rail_bias_2", "rail_bias_3", "rail_bias_4", "VSS",
                "rail_pull_4", "rail_pull_3", "rail_pull_2", "rail_pull_1", "rail_gate"]
        bias_names = [f"bias{k}_rail" for k in range(1, 6)] + [f"pull{k}_rail" for k in range(5, 0, -1)]
        shift, shift_names = stack(["VDD", "rail_shift_1", "rail_shift_2", "rail_shift_3", "rail_gate"], "shift")
        scale = self.rail_scale
        follower = ["VREST"] + ["rail_m1_drain", "VREST"] * scale
        rows.append(("nmos", [
            nmos(0.15, 0.13, "d2", ["d2", "gv"], ["NB2"]),
            nmos(0.15, 0.13, "d2", ["vp", "a1"], ["NA2"]),
            nmos(0.15, 0.13, "d2", ["gr", "c1"], ["NC2"]),
            nmos(0.15, 0.13, "VSS", ["h", "VSS"], ["NH"]),
            nmos(0.15, 0.13, "VRFR", ["zr", "VSS"], ["NRR"]),
            nmos(0.5, 2.0, "y", ["x", "z"], ["NK"]),
            nmos(0.5, 2.0, "VBLEAK", ["z", "VREST"], ["NR"]),
            nmos(0.5, 2.0, "x", ["VDD", "y"], ["NF"]),
            nmos(0.5, 2.0, "yr", ["xr", "zr"], ["NRK"]),
            nmos(0.5, 2.0, "xr", ["VDD", "yr"], ["NRF"]),
            nmos(0.15 * scale, 0.13, "rail_iref", ["rail_iref", "rail_vb"], ["cascode_diode_rail"]),
            nmos(0.15 * scale, 0.13, "rail_vb", bias, bias_names),
            nmos(0.15, 0.13, "rail_top", shift, [f"{name}_rail" for name in shift_names]),
            nmos(2.5, 0.13, "rail_vb", follower, [f"m1_rail_{k}" for k in range(1, 2 * scale + 1)]),
            nmos(2.0, 0.13, "rail_iref", ["rail_top", "rail_m1_drain"], ["cascode_rail"]),
            nmos(1.0, 0.13, "rail_gate", ["VREST", "VSS"], ["m2_1_rail"]),
        ]))
        # PMOS FINGERS ON THE GATE LINE vp: the diode, the start-up's feed, the rail's feeds, the loops' feeds.
        n = self.feed_fingers
        # An odd number of fingers starts on the drain, so that the second feed starts on VDD.
        start, other = ("rail_top", "VDD") if n % 2 else ("VDD", "rail_top")
        feeds = [start] + alternate(start, other, n) + alternate("VDD", "rail_iref", n)
        feed_names = [f"PFT_{k}" for k in range(1, n + 1)] + [f"PFR_{k}" for k in range(1, n + 1)]
        loops = ["VDD", "h", "VDD"]
        loop_names = ["PH_1", "PH_2"]
        strips, names = pairs("VDD", "x", 2, "x", "PX")
        loops += strips
        loop_names += names
        strips, names = pairs(loops[-1], "xr", self.rfr_pairs, "xr", "PRX")
        loops += strips
        loop_names += names
        rows.append(("pmos", [
            pmos(0.3, 2.0, "vp", ["VDD"] + alternate("VDD", "vp", 24), [f"PA_{k}" for k in range(1, 25)],
                 dummies=True),
            pmos(0.3, 2.0, "vp", feeds, feed_names),
            pmos(0.3, 2.0, "vp", loops, loop_names),
        ]))
        # The current-setting side of the mirror: 192 fingers from s in four rows.
        for part in range(4):
            names = [f"PB_{48 * part + k}" for k in range(1, 49)]
            rows.append(("pmos", [pmos(0.3, 2.0, "vp", ["s"] + alternate("s", "d2", 48), names, dummies=True)]))
        # The triode stack, the kick, the loops' diodes and the rail's clamp.
        triode, triode_names = stack(["VDD"] + [f"r{k}" for k in range(1, 8)] + ["s"], "PR")
        rows.append(("pmos", [
            pmos(0.15, 10.0, "gr", triode, triode_names),
            pmos(0.15, 10.0, "h", ["d2", "vp"], ["PS"]),
            pmos(0.15, 10.0, "VBLEAK", ["VBLEAK", "y"], ["PT"]),
            pmos(0.15, 10.0, "VRFR", ["VRFR", "yr"], ["PRT"]),
            pmos(1.5, 1.0, "VSS", ["VSS", "VREST"], ["clamp_rail"]),
        ]))
        # The triode stack's gate stack: 48 long fingers in series from VDD to its diode on gr.
        gate = ["VDD"] + [f"q{k}" for k in range(1, 48)] + ["gr"]
        for part in range(4):
            nets = gate[12 * part:12 * part + 13]
            rows.append(("pmos", [pmos(0.15, 10.0, "gr", nets, [f"PG{12 * part + k}" for k in range(1, 13)])]))
        return rows

    def subckts(self):
        top = spice.Subckt(self.name, self.ports)
        for _, strands in self.layout_rows:
            for strand in strands:
                for name, drain, gate, source in strand.devices():
                    top.mos(name, strand.flavour, drain, gate, source, BODY[strand.flavour],
                            strand.finger, strand.length)
        for name, plate_top, bottom, width, length in self.plates:
            top.cmim(name, plate_top, bottom, width, length)
        return [top]

    def rows(self):
        """The strands with a dummy at each end, for the LVS view: both dummies sit on the end strips' net."""
        return [(strand.flavour, strand.finger, strand.length, strand.strips[0], BODY[strand.flavour])
                for _, strands in self.layout_rows for strand in strands if strand.dummies]

    # LAYOUT
    def draw(self, tiler):
        draw(tiler, self.layout_rows, self.plates, self.ports)

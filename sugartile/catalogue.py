from .bias import LeakBias
from .neuron import Lif
from .primitives import KINDS

# SIGN-OFF CELLS
# The small sizes are the ones that the neuron's leak, its replica and its bias mirrors use.
CELLS = {
    "pair_n_leak": ("pair", dict(flavour="nmos", w=0.5, l=2.0, fingers=2)),
    "pair_n_wide": ("pair", dict(flavour="nmos", w=4.0, l=0.5, fingers=4)),
    "pair_p_leak": ("pair", dict(flavour="pmos", w=0.5, l=2.0, fingers=2)),
    "pair_p_wide": ("pair", dict(flavour="pmos", w=4.0, l=0.5, fingers=4)),
    "mirror_n_bias": ("mirror", dict(flavour="nmos", w=0.5, l=2.0, fingers=2, ratios=[1])),
    "mirror_n_ratio": ("mirror", dict(flavour="nmos", w=1.0, l=1.0, fingers=2, ratios=[2, 4])),
    "mirror_p_bias": ("mirror", dict(flavour="pmos", w=0.5, l=2.0, fingers=2, ratios=[1])),
    "mirror_p_ratio": ("mirror", dict(flavour="pmos", w=1.0, l=1.0, fingers=2, ratios=[2, 4])),
    "guard_ring_n": ("guard_ring", dict(flavour="nmos", width=0.78, height=0.78,
                                        guarded=dict(w=2.0, l=0.13, fingers=2))),
    "guard_ring_n_wide": ("guard_ring", dict(flavour="nmos", width=0.78, height=0.78,
                                             guarded=dict(w=4.0, l=1.0, fingers=4))),
    "guard_ring_p": ("guard_ring", dict(flavour="pmos", width=1.98, height=1.98,
                                        guarded=dict(w=2.0, l=0.13, fingers=2))),
    "guard_ring_p_wide": ("guard_ring", dict(flavour="pmos", width=1.98, height=1.98,
                                             guarded=dict(w=4.0, l=1.0, fingers=4))),
    "cmim_plate_cfb": ("cmim_plate", dict(width=27.0, height=27.0)),
    "cmim_plate_cmem": ("cmim_plate", dict(width=117.2, height=58.9, columns=2)),
    "cmim_over_pair": ("cmim_over_pair", dict(pair=dict(flavour="nmos", w=4.0, l=0.5, fingers=4),
                                              width=11.2, height=3.6, columns=2)),
    "strap_row_n": ("strap_row", dict(flavour="nmos", length=2.0, served=dict(w=2.0, l=0.13, fingers=2))),
    "strap_row_n_long": ("strap_row", dict(flavour="nmos", length=20.0, served=dict(w=4.0, l=1.0, fingers=4))),
    "strap_row_p": ("strap_row", dict(flavour="pmos", length=2.0, served=dict(w=2.0, l=0.13, fingers=2))),
    "strap_row_p_long": ("strap_row", dict(flavour="pmos", length=20.0, served=dict(w=4.0, l=1.0, fingers=4))),
    "lif": ("lif", {}),
    "leak_bias": ("leak_bias", {}),
}


# CELLS HELD ON THE SCHEMATIC
# Their netlists are built and simulated, and their layouts are not drawn yet.
SCHEMATIC_ONLY = {}

# CELLS WHOSE DEVICES SIT IN A GUARD RING
RINGED = {name for name, (kind, _) in CELLS.items() if kind in ("pair", "mirror", "guard_ring", "cmim_over_pair", "lif",
                                                                     "leak_bias")}


def build(name, kind=None, params=None, kit="ihp-sg13g2"):
    """The cell of that name from the catalogue, or one made from a kind and its parameters."""
    kinds = dict(KINDS, lif=Lif, leak_bias=LeakBias)
    if kind is None:
        if name not in CELLS and name not in SCHEMATIC_ONLY:
            raise KeyError(f"no cell named {name} in the catalogue")
        kind, params = CELLS.get(name) or SCHEMATIC_ONLY[name]
    if kind not in kinds:
        raise KeyError(f"no cell kind {kind}")
    return kinds[kind](name, kit=kit, **params)
